#include "playback/solver.h"

#include "common/error.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <optional>
#include <string>
#include <vector>

using namespace dd;
using namespace dd::playback;
using dd::test::error_of;

namespace {

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.rfind(prefix, 0) == 0;
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// rc step

constexpr double rc_volts = 1.0;
constexpr double rc_rise = 0.1e-9;
constexpr double rc_ohms = 1e3;
constexpr double rc_farads = 1e-12;

const std::vector<double> rc_grid = time_grid({0, rc_rise}, 0, 3e-9, 1e-12);

// v(out) for a 1 V ramp over 100 ps through R into C
std::vector<double> ramp_into_rc(double ohms)
{
    Circuit circuit;
    circuit.voltage_source("in", "0", PwlTable({0, rc_rise}, {0, rc_volts}, "ramp"));
    circuit.resistor("in", "out", ohms);
    circuit.capacitor("out", "0", rc_farads);
    return transient(circuit, rc_grid).node(circuit, "out");
}

// v(t) of C for the ramp, by superposing two ramps of slope V/tr started at 0 and tr
double ramp_response(double t, double tau)
{
    double slope = rc_volts / rc_rise;
    auto ramp = [&](double since) { return since <= 0 ? 0.0 : slope * (since - tau + tau * std::exp(-since / tau)); };
    return ramp(t) - ramp(t - rc_rise);
}

std::size_t sample_near(const std::vector<double>& time, double at)
{
    std::size_t best = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (std::fabs(time[i] - at) < std::fabs(time[best] - at))
            best = i;
    }
    return best;
}

// constant source into an rc started from an empty capacitor

constexpr double step_volts = 1.0;
constexpr double step_ohms = 1e3;
constexpr double step_farads = 1e-12;
constexpr double step_h = 100e-9;   // 100 RC
constexpr int step_count = 20;

std::vector<double> empty_capacitor_run(bool backward_euler_start)
{
    Circuit circuit;
    circuit.voltage_source("in", "0", step_volts);
    circuit.resistor("in", "out", step_ohms);
    circuit.capacitor("out", "0", step_farads);
    std::vector<double> grid;
    for (int n = 0; n <= step_count; ++n)
        grid.push_back(n * step_h);
    TransientOptions options;
    options.backward_euler_start = backward_euler_start;
    options.capacitor_voltages = std::vector<double>{0.0};
    return transient(circuit, grid, options).node(circuit, "out");
}

// table conductance

// 10 mS up to 1 V and 2.5 mS above, extended both ways
PwlTable bend_table()
{
    return PwlTable({0, 1, 5}, {0, 10e-3, 20e-3}, "bend");
}

// a source through 200 ohm into the bend conductance from node n to ground
Circuit bend_circuit(std::optional<PwlTable> source_in_time)
{
    Circuit circuit;
    if (source_in_time)
        circuit.voltage_source("in", "0", *source_in_time);
    else
        circuit.voltage_source("in", "0", 4.0);
    circuit.resistor("in", "n", 200);
    circuit.table_current("n", "0", "n", "0", bend_table());
    return circuit;
}

// 0 V at the operating point, rising to 4 V at 1 ns and held there
PwlTable late_four_volts()
{
    return PwlTable({0, 1e-9}, {0, 4}, "late step");
}

TransientOptions newton_count(int iterations)
{
    TransientOptions options;
    options.newton.iterations = iterations;
    return options;
}

const PwlTable uneven_extend({-1, 0, 0.5, 2}, {3, -1, 4, 7.5}, "uneven");
const PwlTable uneven_hold({-1, 0, 0.5, 2}, {3, -1, 4, 7.5}, "uneven", PwlTable::Ends::Hold);

constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();
constexpr double infinite = std::numeric_limits<double>::infinity();

}

// rc step

TEST(SolverRc, RampMatchesClosedForm)
{
    std::vector<double> v = ramp_into_rc(rc_ohms);
    std::vector<double> v_doubled = ramp_into_rc(2 * rc_ohms);
    double tau = rc_ohms * rc_farads;

    // the backward Euler start errs by about h^2 V / (2 tr tau) = 5 uV, which then decays with tau
    constexpr double bound = 20e-6;
    for (double at : {0.05e-9, 0.1e-9, 0.5e-9, 1e-9, 2e-9, 3e-9}) {
        std::size_t i = sample_near(rc_grid, at);
        double t = rc_grid[i];
        ASSERT_NEAR(t, at, 0.5e-12);
        double expected = ramp_response(t, tau);
        EXPECT_NEAR(v[i], expected, bound) << "t = " << t;
        EXPECT_GT(std::fabs(v_doubled[i] - expected), 10 * bound) << "t = " << t;
        EXPECT_NEAR(v_doubled[i], ramp_response(t, 2 * tau), bound) << "t = " << t;
    }
}

// be start against tr ringing

TEST(SolverRc, TrapezoidalAloneRingsOnLargeStep)
{
    // a = h / 2RC = 50. With the start current V/R, v1 (1 + a) = v0 (1 - a) + 2 a V, so from 0 V
    // v1 = 2a/(1+a) V = 100/51 V and the error v - V is multiplied by -(a-1)/(a+1) = -49/51 a step
    double a = step_h / (2 * step_ohms * step_farads);
    ASSERT_DOUBLE_EQ(a, 50);
    std::vector<double> v = empty_capacitor_run(false);
    ASSERT_EQ(v.size(), static_cast<std::size_t>(step_count + 1));
    EXPECT_DOUBLE_EQ(v[0], 0);
    EXPECT_NEAR(v[1], 2 * a / (1 + a) * step_volts, 1e-9);
    EXPECT_GT(v[1] - step_volts, 0.5);

    double factor = -(a - 1) / (a + 1);
    double error = -step_volts;
    for (int n = 1; n <= step_count; ++n) {
        error *= factor;
        EXPECT_NEAR(v[n] - step_volts, error, 1e-9) << "step " << n;
        EXPECT_LT((v[n] - step_volts) * (v[n - 1] - step_volts), 0) << "step " << n;
    }

    // (49/51)^17 = 0.507, so the first 17 steps all stay over 0.5 V off
    for (int n = 1; n <= 17; ++n)
        EXPECT_GT(std::fabs(v[n] - step_volts), 0.5) << "step " << n;
}

TEST(SolverRc, BackwardEulerStartDoesNotRing)
{
    // first step C v1 / h = (V - v1) / R gives v1 = 2a/(1+2a) V = 100/101 V, an error of
    // -V/(1+2a), which the trapezoidal steps after it shrink by 49/51 each
    double a = step_h / (2 * step_ohms * step_farads);
    std::vector<double> v = empty_capacitor_run(true);
    ASSERT_EQ(v.size(), static_cast<std::size_t>(step_count + 1));
    EXPECT_DOUBLE_EQ(v[0], 0);
    EXPECT_NEAR(v[1], 2 * a / (1 + 2 * a) * step_volts, 1e-9);
    EXPECT_LT(v[1], step_volts);

    double limit = step_volts / (1 + 2 * a);
    double factor = -(a - 1) / (a + 1);
    double error = -limit;
    for (int n = 1; n <= step_count; ++n) {
        EXPECT_NEAR(v[n] - step_volts, error, 1e-9) << "step " << n;
        EXPECT_LE(std::fabs(v[n] - step_volts), limit * (1 + 1e-9)) << "step " << n;
        error *= factor;
    }
}

// newton on a pwl conductance

TEST(SolverNewton, BendOperatingPointInThreeSolves)
{
    // KCL at n: (v - 4)/200 + i(v) = 0, Newton from 0 V everywhere
    //   solve 1: the source row sets in = 4 V. At n = 0 V, i = 0 and di/dv = 10 mS, so
    //            (v - 4)/200 + 0.01 v = 0 and v = 4/3 V. Balance there is
    //            -2/300 + 0.01 + (1/3)/400 = 1/240 A, so not done
    //   solve 2: at 4/3 V, i = 10 mA + (v - 1)/400 with 2.5 mS, the answer's own segment, so
    //            2 (v - 4) + 4 + (v - 1) = 0 and v = 5/3 V, an update of 1/3 V
    //   solve 3: update and balance at rounding level, done
    // the time point after the operating point starts on the answer and takes one solve
    Circuit circuit = bend_circuit(std::nullopt);
    TransientResult result = transient(circuit, {0, 1e-9});
    EXPECT_NEAR(result.node(circuit, "n")[0], 5.0 / 3.0, 1e-12);
    EXPECT_NEAR(result.node(circuit, "n")[1], 5.0 / 3.0, 1e-12);
    EXPECT_NEAR(result.node(circuit, "in")[0], 4.0, 1e-12);
    EXPECT_EQ(result.most_iterations, 3);
    EXPECT_EQ(result.total_iterations, 4);
}

TEST(SolverNewton, CountLimitOnTheHardPoint)
{
    // the operating point at 0 V takes one solve and the step to 4 V at 1 ns the three above
    Circuit circuit = bend_circuit(late_four_volts());
    std::vector<double> grid{0, 1e-9};

    TransientResult passed = transient(circuit, grid, newton_count(3));
    EXPECT_EQ(passed.most_iterations, 3);
    EXPECT_NEAR(passed.node(circuit, "n")[1], 5.0 / 3.0, 1e-12);

    try {
        transient(circuit, grid, newton_count(2));
        ADD_FAILURE() << "no error with a limit of 2";
    } catch (const NoConvergence& error) {
        EXPECT_DOUBLE_EQ(error.time(), 1e-9);
        EXPECT_TRUE(contains(error.what(), "at 1e-09 s")) << error.what();
        EXPECT_TRUE(contains(error.what(), "within 2 solves")) << error.what();
    }

    EXPECT_EQ(error_of([&] { transient(circuit, grid, newton_count(0)); }), "the Newton count limit must be at least 1");
}

TEST(SolverNewton, MostIterationsIsTheGreatestInEitherOrder)
{
    // hardest first: the operating point at 4 V takes 3, the step after it 1
    Circuit first = bend_circuit(std::nullopt);
    TransientResult hard_first = transient(first, {0, 1e-9});
    EXPECT_EQ(hard_first.most_iterations, 3);
    EXPECT_EQ(hard_first.total_iterations, 4);

    // hardest last: 1 at 0 V, then 3 at 1 ns
    Circuit last = bend_circuit(late_four_volts());
    TransientResult hard_last = transient(last, {0, 1e-9});
    EXPECT_EQ(hard_last.most_iterations, 3);
    EXPECT_EQ(hard_last.total_iterations, 4);

    // hardest in the middle: 1, 3, 1
    TransientResult hard_middle = transient(last, {0, 1e-9, 2e-9});
    EXPECT_EQ(hard_middle.most_iterations, 3);
    EXPECT_EQ(hard_middle.total_iterations, 5);
}

// pwl table

TEST(PwlTable, ValuesInsideAndBeyondEnds)
{
    // segment slopes -4, 10 and 7/3
    EXPECT_NEAR(uneven_extend.value(-0.5), 1, 1e-12);
    EXPECT_NEAR(uneven_extend.value(0.25), 1.5, 1e-12);
    EXPECT_NEAR(uneven_extend.value(0), -1, 1e-12);
    EXPECT_NEAR(uneven_extend.value(0.5), 4, 1e-12);
    EXPECT_NEAR(uneven_extend.value(1.25), 5.75, 1e-12);
    EXPECT_NEAR(uneven_extend.value(-1), 3, 1e-12);
    EXPECT_NEAR(uneven_extend.value(2), 7.5, 1e-12);

    // extended
    EXPECT_NEAR(uneven_extend.value(-2), 7, 1e-12);
    EXPECT_NEAR(uneven_extend.value(3), 59.0 / 6.0, 1e-12);

    // held
    EXPECT_NEAR(uneven_hold.value(-2), 3, 1e-12);
    EXPECT_NEAR(uneven_hold.value(3), 7.5, 1e-12);
    EXPECT_NEAR(uneven_hold.value(-1), 3, 1e-12);
    EXPECT_NEAR(uneven_hold.value(2), 7.5, 1e-12);
    EXPECT_NEAR(uneven_hold.value(0.25), 1.5, 1e-12);
    EXPECT_NEAR(uneven_hold.value(1.25), 5.75, 1e-12);
}

TEST(PwlTable, SlopesTakeTheRightSegment)
{
    for (const PwlTable* table : {&uneven_extend, &uneven_hold}) {
        EXPECT_NEAR(table->slope(-0.5), -4, 1e-12);
        EXPECT_NEAR(table->slope(0.25), 10, 1e-12);
        EXPECT_NEAR(table->slope(1.25), 7.0 / 3.0, 1e-12);
        EXPECT_NEAR(table->slope(-1), -4, 1e-12);
        EXPECT_NEAR(table->slope(0), 10, 1e-12);
        EXPECT_NEAR(table->slope(0.5), 7.0 / 3.0, 1e-12);
    }

    // last breakpoint and beyond
    EXPECT_NEAR(uneven_extend.slope(2), 7.0 / 3.0, 1e-12);
    EXPECT_NEAR(uneven_extend.slope(3), 7.0 / 3.0, 1e-12);
    EXPECT_NEAR(uneven_extend.slope(-2), -4, 1e-12);
    EXPECT_EQ(uneven_hold.slope(2), 0);
    EXPECT_EQ(uneven_hold.slope(3), 0);
    EXPECT_EQ(uneven_hold.slope(-2), 0);
}

TEST(PwlTable, GarbledTablesFail)
{
    const std::string what = "pulldown of sg13g2_IOPadOut4mA";
    auto build = [&](std::vector<double> x, std::vector<double> y) {
        return error_of([&] { PwlTable table(x, y, what); });
    };
    std::vector<std::string> messages{
        build({}, {}),
        build({1}, {2}),
        build({0, 1, 2}, {0, 1}),
        build({0, not_a_number, 2}, {0, 1, 2}),
        build({0, 1, 2}, {0, infinite, 2}),
        build({0, 1, 1}, {0, 1, 2}),
        build({0, 2, 1}, {0, 1, 2}),
    };
    for (const std::string& message : messages)
        EXPECT_TRUE(starts_with(message, what + ": ")) << message;
    EXPECT_EQ(build({0, 1}, {0, 1}), "no error");

    EXPECT_TRUE(PwlTable().empty());
    EXPECT_NE(error_of([] { PwlTable().value(0); }), "no error");
}

// circuit and run input

TEST(SolverInput, EmptyTablesRefused)
{
    Circuit circuit;
    EXPECT_NE(error_of([&] { circuit.voltage_source("in", "0", PwlTable()); }), "no error");
    EXPECT_NE(error_of([&] { circuit.table_current("n", "0", "n", "0", PwlTable()); }), "no error");
    EXPECT_NE(error_of([&] { circuit.table_current("n", "0", "n", "0", bend_table(), PwlTable()); }), "no error");
    EXPECT_TRUE(circuit.sources().empty());
    EXPECT_TRUE(circuit.currents().empty());
}

TEST(SolverInput, BadGridsRefused)
{
    Circuit circuit = bend_circuit(std::nullopt);
    EXPECT_NE(error_of([&] { transient(circuit, {}); }), "no error");
    EXPECT_NE(error_of([&] { transient(circuit, {0}); }), "no error");
    EXPECT_NE(error_of([&] { transient(circuit, {0, 1e-9, 1e-9}); }), "no error");
    EXPECT_NE(error_of([&] { transient(circuit, {0, 2e-9, 1e-9}); }), "no error");
    EXPECT_NE(error_of([&] { transient(circuit, {0, not_a_number}); }), "no error");
}

TEST(SolverInput, FloatingNodeWithCurrentFails)
{
    // 1 mA pushed into a node reached only through a capacitor
    Circuit pushed = bend_circuit(std::nullopt);
    pushed.capacitor("float", "0", 1e-12);
    pushed.table_current("0", "float", "in", "0", PwlTable({0, 5}, {1e-3, 1e-3}, "push"));
    std::string message = error_of([&] { transient(pushed, {0, 1e-9}); });
    EXPECT_TRUE(contains(message, "singular at 0 s")) << message;

    // the given capacitor voltage sets the floating node
    Circuit held = bend_circuit(std::nullopt);
    held.capacitor("float", "0", 1e-12);
    TransientOptions options;
    options.capacitor_voltages = std::vector<double>{0.5};
    TransientResult result = transient(held, {0, 1e-9}, options);
    EXPECT_NEAR(result.node(held, "float")[0], 0.5, 1e-12);
    EXPECT_NEAR(result.node(held, "float")[1], 0.5, 1e-12);
}

TEST(SolverInput, SingularCircuitsFailAtTheOperatingPoint)
{
    // a node reached only through a capacitor has no DC path
    Circuit capacitor_only = bend_circuit(std::nullopt);
    capacitor_only.capacitor("float", "0", 1e-12);
    std::string capacitor_message = error_of([&] { transient(capacitor_only, {0, 1e-9}); });

    // two nodes tied to each other and nothing else
    Circuit island = bend_circuit(std::nullopt);
    island.resistor("left", "right", 1e3);
    std::string island_message = error_of([&] { transient(island, {0, 1e-9}); });

    // Eigen's partial-pivoting LU keeps a zero pivot and its triangular solve skips a zero
    // right-hand side, so a floating node without current would get a finite step
    EXPECT_TRUE(contains(capacitor_message, "singular at 0 s")) << capacitor_message;
    EXPECT_TRUE(contains(island_message, "singular at 0 s")) << island_message;
}

TEST(SolverInput, CapacitorVoltagesOfWrongLength)
{
    Circuit circuit = bend_circuit(std::nullopt);
    circuit.capacitor("n", "0", 1e-12);
    TransientOptions options;
    options.capacitor_voltages = std::vector<double>{};
    EXPECT_NE(error_of([&] { transient(circuit, {0, 1e-9}, options); }), "no error");
    options.capacitor_voltages = std::vector<double>{0, 0};
    EXPECT_NE(error_of([&] { transient(circuit, {0, 1e-9}, options); }), "no error");
    options.capacitor_voltages = std::vector<double>{0};
    EXPECT_EQ(error_of([&] { transient(circuit, {0, 1e-9}, options); }), "no error");
}

// time grid

TEST(TimeGrid, BreakpointsKeptAndSpansSplitEvenly)
{
    // spans 0.3, 0.7 and 1.0 at a step of 0.25 take 2, 3 and 4 steps
    std::vector<double> grid = time_grid({1.0, 0.3}, 0, 2, 0.25);
    ASSERT_EQ(grid.size(), 10u);
    EXPECT_EQ(grid[0], 0);
    EXPECT_EQ(grid[2], 0.3);
    EXPECT_EQ(grid[5], 1.0);
    EXPECT_EQ(grid[9], 2);
    EXPECT_NEAR(grid[1], 0.15, 1e-15);
    EXPECT_NEAR(grid[3], 0.3 + 0.7 / 3, 1e-15);
    EXPECT_NEAR(grid[4], 0.3 + 1.4 / 3, 1e-15);
    EXPECT_NEAR(grid[6], 1.25, 1e-15);
    for (std::size_t i = 1; i < grid.size(); ++i) {
        EXPECT_GT(grid[i], grid[i - 1]);
        EXPECT_LE(grid[i] - grid[i - 1], 0.25);
    }
}

TEST(TimeGrid, WholeNumberOfStepsKept)
{
    // 2.1 / 0.3 rounds to 7.000000000000001, which must still give 7 steps and not 8
    ASSERT_GT(2.1 / 0.3, 7.0);
    std::vector<double> grid = time_grid({}, 0, 2.1, 0.3);
    ASSERT_EQ(grid.size(), 8u);
    EXPECT_EQ(grid.back(), 2.1);
    for (std::size_t i = 1; i < grid.size(); ++i)
        EXPECT_NEAR(grid[i] - grid[i - 1], 0.3, 1e-15);

    ASSERT_GT(1e-9 / 1e-11, 100.0);
    EXPECT_EQ(time_grid({}, 0, 1e-9, 1e-11).size(), 101u);

    // 0.3 / 0.1 rounds the other way
    ASSERT_LT(0.3 / 0.1, 3.0);
    EXPECT_EQ(time_grid({}, 0, 0.3, 0.1).size(), 4u);
}

TEST(TimeGrid, BreakpointsOutsideIgnored)
{
    std::vector<double> grid = time_grid({-1, 0, 0.5, 0.5, 1, 3}, 0, 1, 0.5);
    EXPECT_EQ(grid, (std::vector<double>{0, 0.5, 1}));
    grid = time_grid({-1, 3}, 1, 2, 0.4);
    EXPECT_EQ(grid.size(), 4u);
    EXPECT_EQ(grid.front(), 1);
    EXPECT_EQ(grid.back(), 2);
}

TEST(TimeGrid, BadArgumentsRefused)
{
    EXPECT_NE(error_of([] { time_grid({}, 1, 1, 0.1); }), "no error");
    EXPECT_NE(error_of([] { time_grid({}, 2, 1, 0.1); }), "no error");
    EXPECT_NE(error_of([] { time_grid({}, 0, 1, 0); }), "no error");
    EXPECT_NE(error_of([] { time_grid({}, 0, 1, -0.1); }), "no error");
    EXPECT_NE(error_of([] { time_grid({}, not_a_number, 1, 0.1); }), "no error");
    EXPECT_NE(error_of([] { time_grid({}, 0, not_a_number, 0.1); }), "no error");
    EXPECT_NE(error_of([] { time_grid({}, 0, 1, not_a_number); }), "no error");
    EXPECT_NE(error_of([] { time_grid({}, 0, infinite, 0.1); }), "no error");
    EXPECT_NE(error_of([] { time_grid({}, 0, 1, infinite); }), "no error");
}

// tables in time hold their end values

TEST(SolverHold, ScaleHeldPastItsEnd)
{
    // c = 1 V gives table(1 V) = 1 mA into 1 kohm, so v(m) = scale(t) volts. The scale and the
    // source are given with extended ends and must still hold
    Circuit circuit;
    circuit.voltage_source("c", "0", 1.0);
    circuit.table_current("0", "m", "c", "0", PwlTable({0, 2}, {0, 2e-3}, "drive"),
                          PwlTable({0, 1e-9}, {0, 1}, "scale"));
    circuit.resistor("m", "0", 1e3);
    circuit.voltage_source("s", "0", PwlTable({0, 1e-9}, {0, 2}, "source"));
    circuit.resistor("s", "0", 1e3);

    EXPECT_EQ(circuit.breakpoints(), (std::vector<double>{0, 1e-9}));
    std::vector<double> grid = time_grid(circuit.breakpoints(), 0, 3e-9, 0.25e-9);
    TransientResult result = transient(circuit, grid);
    const std::vector<double>& m = result.node(circuit, "m");
    const std::vector<double>& s = result.node(circuit, "s");
    for (std::size_t i = 0; i < grid.size(); ++i) {
        double scale = std::min(grid[i] / 1e-9, 1.0);
        EXPECT_NEAR(m[i], scale, 1e-12) << "t = " << grid[i];
        EXPECT_NEAR(s[i], 2 * scale, 1e-12) << "t = " << grid[i];
    }
    EXPECT_EQ(grid.back(), 3e-9);
    EXPECT_NEAR(m.back(), 1.0, 1e-12);
}

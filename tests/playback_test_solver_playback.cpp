#include "playback/solver_playback.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "ibis/format.h"
#include "playback_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

using namespace dd;
using measure::Edge;
using playback::Circuit;
using playback::Coefficients;
using playback::SolverComparison;
using bench::Load;
using bench::Method;
using bench::Route;
using bench::Timing;
using test::error_of;

namespace {

constexpr double vddq = 3.3;
constexpr Load every_load[] = {Load::Vss, Load::Fixed, Load::Var, Load::Half, Load::Cap, Load::Cap1p, Load::Cap10p};

bench::Supplies supplies()
{
    return test::typical_supplies();
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.rfind(prefix, 0) == 0;
}

std::uint64_t bits(double value)
{
    std::uint64_t out = 0;
    std::memcpy(&out, &value, sizeof out);
    return out;
}

// spice_value

TEST(SpiceValue, PlainNumbers)
{
    EXPECT_EQ(playback::spice_value("0"), 0.0);
    EXPECT_EQ(playback::spice_value("50"), 50.0);
    EXPECT_EQ(playback::spice_value("-3.25"), -3.25);
    EXPECT_EQ(playback::spice_value("+7"), 7.0);
    EXPECT_EQ(playback::spice_value("1e12"), 1e12);
    EXPECT_EQ(playback::spice_value("1.29480e-13"), 1.2948e-13);
    EXPECT_EQ(playback::spice_value("2.5E-3"), 2.5e-3);
    EXPECT_EQ(playback::spice_value(".5"), 0.5);
}

TEST(SpiceValue, EverySuffixInBothCases)
{
    struct Suffix {
        const char* lower;
        double expected;   // of 2.5 with the suffix
    };
    // M is milli, as in SPICE; mega is meg
    for (const Suffix& suffix : {Suffix{"f", 2.5e-15}, Suffix{"p", 2.5e-12}, Suffix{"n", 2.5e-9}, Suffix{"u", 2.5e-6},
                                 Suffix{"m", 2.5e-3}, Suffix{"k", 2.5e3}, Suffix{"meg", 2.5e6}, Suffix{"g", 2.5e9},
                                 Suffix{"t", 2.5e12}}) {
        std::string lower = suffix.lower;
        std::string upper = lower;
        for (char& c : upper)
            c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
        EXPECT_DOUBLE_EQ(playback::spice_value("2.5" + lower), suffix.expected) << lower;
        EXPECT_DOUBLE_EQ(playback::spice_value("2.5" + upper), suffix.expected) << upper;
    }
    EXPECT_DOUBLE_EQ(playback::spice_value("1M"), 1e-3);
    EXPECT_DOUBLE_EQ(playback::spice_value("1Meg"), 1e6);
    EXPECT_DOUBLE_EQ(playback::spice_value("1mEg"), 1e6);
    EXPECT_DOUBLE_EQ(playback::spice_value("-4.7k"), -4.7e3);
    EXPECT_DOUBLE_EQ(playback::spice_value("1e-3k"), 1.0);
}

TEST(SpiceValue, GarbledInputThrows)
{
    for (const char* text : {"", "abc", "5x", "1e", "nan", "k", "1.5kk", "1megk", "inf"})
        EXPECT_THROW(playback::spice_value(text), Error) << '"' << text << '"';
    EXPECT_TRUE(contains(error_of([] { playback::spice_value("5x"); }), "5x"));
}

// add_elements

std::string node_name(const Circuit& circuit, int node)
{
    return circuit.names().at(static_cast<std::size_t>(node));
}

TEST(AddElements, ResistorsCapacitorsAndSourcesAreAdded)
{
    const std::string text = "* test load\n"
                             "rload pad 0 50\n"
                             "\n"
                             "   \n"
                             "cload pad 0 5p\n"
                             "  * indented comment\n"
                             "vhalf half 0 1.65\n"
                             "Rbig half rail 1Meg\n"
                             "CBIG rail 0 2n";
    Circuit circuit;
    ASSERT_EQ(error_of([&] { playback::add_elements(circuit, text, "test_load.sp"); }), "no error");

    ASSERT_EQ(circuit.resistors().size(), 2u);
    EXPECT_EQ(node_name(circuit, circuit.resistors()[0].a), "pad");
    EXPECT_EQ(node_name(circuit, circuit.resistors()[0].b), "0");
    EXPECT_EQ(circuit.resistors()[0].b, 0);
    EXPECT_EQ(circuit.resistors()[0].ohms, 50.0);
    EXPECT_EQ(node_name(circuit, circuit.resistors()[1].a), "half");
    EXPECT_EQ(node_name(circuit, circuit.resistors()[1].b), "rail");
    EXPECT_DOUBLE_EQ(circuit.resistors()[1].ohms, 1e6);

    ASSERT_EQ(circuit.capacitors().size(), 2u);
    EXPECT_EQ(node_name(circuit, circuit.capacitors()[0].a), "pad");
    EXPECT_EQ(node_name(circuit, circuit.capacitors()[0].b), "0");
    EXPECT_DOUBLE_EQ(circuit.capacitors()[0].farads, 5e-12);
    EXPECT_EQ(node_name(circuit, circuit.capacitors()[1].a), "rail");
    EXPECT_DOUBLE_EQ(circuit.capacitors()[1].farads, 2e-9);

    ASSERT_EQ(circuit.sources().size(), 1u);
    EXPECT_EQ(node_name(circuit, circuit.sources()[0].plus), "half");
    EXPECT_EQ(node_name(circuit, circuit.sources()[0].minus), "0");
    EXPECT_EQ(circuit.sources()[0].volts, 1.65);
    EXPECT_FALSE(circuit.sources()[0].in_time);

    EXPECT_TRUE(circuit.currents().empty());
    EXPECT_EQ(circuit.names(), (std::vector<std::string>{"0", "pad", "half", "rail"}));
}

TEST(AddElements, EmptyTextAddsNothing)
{
    Circuit circuit;
    playback::add_elements(circuit, "", "empty.sp");
    playback::add_elements(circuit, "* only a comment\n\n", "empty.sp");
    EXPECT_TRUE(circuit.resistors().empty());
    EXPECT_TRUE(circuit.capacitors().empty());
    EXPECT_TRUE(circuit.sources().empty());
}

TEST(AddElements, BadLinesNameTheFileAndLine)
{
    struct Bad {
        const char* line;
        const char* why;
    };
    for (const Bad& bad : {Bad{"lload pad 0 1n", "inductor"}, Bad{"bload pad 0 i = 1m", "behavioural source"},
                           Bad{"iload pad 0 1m", "current source"}, Bad{".param x = 1", "control line"},
                           Bad{"+ 1 2", "continuation"}, Bad{"rload pad 50", "too few fields"},
                           Bad{"rload pad", "too few fields"}, Bad{"rload pad 0 50 tc=1", "too many fields"},
                           Bad{"vhalf half 0 dc 1.65", "too many fields"}, Bad{"rload pad 0 5x", "bad value"},
                           Bad{"cload pad 0 abc", "bad value"}, Bad{"vhalf half 0 nan", "bad value"}}) {
        std::string text = "* load\nrload pad 0 50\n" + std::string(bad.line) + "\ncload pad 0 5p\n";
        Circuit circuit;
        std::string message = error_of([&] { playback::add_elements(circuit, text, "load_test.sp"); });
        EXPECT_TRUE(starts_with(message, "load_test.sp:3: ")) << bad.why << ": " << message;
    }
}

// the circuit's own check of a value still applies
TEST(AddElements, ZeroResistorFails)
{
    Circuit circuit;
    EXPECT_THROW(playback::add_elements(circuit, "rload pad 0 0", "zero.sp"), Error);
}

// hand-made resistor model, as in the deck test

const std::string rc_pad = "rc_model";

// the coefficients switch over one 1 ps row, 120 ps after the edge's start and so clear of the
// end of the c2p ramp; the deck test's 100 ps has a case of its own
constexpr double step_at = 120e-12;
constexpr double ramp_end_step = 100e-12;
constexpr double step_width = 1e-12;
constexpr double table_end = 1e-9;
constexpr double c_load = 5e-12;
constexpr double c_comp = 0.5e-12;
constexpr double r_load = 50;

// pull-up and pull-down differ, so that a swapped edge shows
constexpr double r_up = 300;
constexpr double r_down = 200;

// the clamps leak 1 pS, far below the drivers
constexpr double leak = 1e-12;

ibis::Waveform waveform(double v_fixture, const std::vector<double>& times)
{
    ibis::Waveform out;
    out.r_fixture = 50;
    out.v_fixture = v_fixture;
    for (double time : times)
        out.rows.push_back({time, 0});
    return out;
}

// the V-t rows sit on the coefficients' times, so that the solver's step is the one a written
// model of these tables would get
ibis::Model resistor_model(double pullup_ohm, double pulldown_ohm, double switch_at = step_at)
{
    ibis::Model model = test::resistor_model(rc_pad, pullup_ohm, pulldown_ohm, c_comp, leak);
    std::vector<double> times{0, switch_at, switch_at + step_width, table_end};
    model.rising = {waveform(0, times), waveform(vddq, times)};
    model.falling = {waveform(0, times), waveform(vddq, times)};
    return model;
}

// on is how far the edge's own driver is turned on; the other driver is off by as much
Coefficients step(Edge edge, double switch_at = step_at)
{
    return test::step_coefficients(edge, switch_at, switch_at + step_width, table_end);
}

// the rail of a load's resistor, none for the cap load
std::optional<double> load_rail(Load load, double iovdd)
{
    switch (load) {
    case Load::Vss: return 0.0;
    case Load::Fixed: return vddq;
    case Load::Var: return iovdd;
    case Load::Half: return vddq / 2;
    case Load::Cap: return std::nullopt;
    }
    return std::nullopt;
}

// the pad's resting levels with one driver fully on, from the divider of driver and load
struct Swing {
    double low = 0;
    double high = 0;
};

Swing resistor_swing(Load load, double iovdd)
{
    std::optional<double> rail = load_rail(load, iovdd);
    double g_load = rail ? 1 / r_load : 0;
    double v_load = rail ? *rail : 0;
    return {g_load * v_load / (1 / r_down + g_load), (iovdd / r_up + g_load * v_load) / (1 / r_up + g_load)};
}

// each load's delays at mid-swing of its nominal point, as the transistor runs would give them
playback::Thresholds mid_swing(Load load)
{
    Swing swing = resistor_swing(load, vddq);
    double level = 0.5 * (swing.low + swing.high);
    playback::Thresholds thresholds;
    thresholds.level_rise = level;
    thresholds.level_fall = level;
    thresholds.fraction_rise = level / vddq;
    thresholds.fraction_fall = level / vddq;
    return thresholds;
}

// the nominal point and the lowest of the sweep, so that a supply left at nominal shows
std::vector<bench::SweepPoint> two_points()
{
    std::vector<bench::SweepPoint> points = bench::vddq_points(vddq);
    return {points[0], points[1]};
}

const bench::EdgePoint& edge_of(const bench::PointResult& point, Edge edge)
{
    return edge == Edge::Rise ? point.rise : point.fall;
}

// ctest runs each test in a process of its own and scratch_dir empties its folder, so the folder
// is named after the test as well
std::string scratch_name(const std::string& run)
{
    const ::testing::TestInfo* info = ::testing::UnitTest::GetInstance()->current_test_info();
    std::string name = "playback_solver_" + run;
    if (info)
        name += std::string("_") + info->test_suite_name() + "_" + info->name();
    std::replace(name.begin(), name.end(), '/', '_');
    return name;
}

// both runs of one load
struct LoadRun {
    bench::SweepResult ngspice;
    bench::SweepResult solver;
    std::vector<playback::SolvedPoint> solved;
};

const LoadRun& rc_run(Load load)
{
    static std::map<Load, LoadRun> runs;
    auto found = runs.find(load);
    if (found != runs.end())
        return found->second;

    ibis::Model model = resistor_model(r_up, r_down);
    Coefficients rise = step(Edge::Rise);
    Coefficients fall = step(Edge::Fall);
    std::vector<bench::SweepPoint> points = two_points();
    playback::Thresholds thresholds = mid_swing(load);

    spice::Runner runner(test::pool_options(test::scratch_dir(scratch_name(std::string("rc_") + bench::load_name(load)))));
    spice::Result result =
        runner.run(playback::playback_job(rc_pad, model, rise, fall, load, points, thresholds, supplies()));

    LoadRun run;
    run.ngspice = playback::read_playback(rc_pad, load, points, thresholds, result, supplies());
    run.solver = playback::playback_sweep(rc_pad, load, thresholds, supplies());
    playback::DeckTables tables = playback::deck_tables(model, rise, fall);
    double solver_step = playback::solver_step(model);
    for (const bench::SweepPoint& point : points) {
        run.solved.push_back(
            playback::solve_playback_point(rc_pad, tables, load, point, thresholds, supplies(), solver_step));
        run.solver.points.push_back(run.solved.back().result);
    }
    return runs.emplace(load, run).first->second;
}

// time from the trigger to the middle of the step, taken as an ideal step
double step_after_trigger()
{
    return step_at + 0.5 * step_width - 0.5 * Timing::ramp;
}

// the time from the step to the crossing of an RC charge from 0 V through the pull-up into the
// cap load, and of the discharge that follows through the pull-down from wherever the charge got to
struct ClosedForm {
    double rise = 0;
    double fall = 0;
};

ClosedForm closed_form(double pullup_ohm, double pulldown_ohm, double comp, double iovdd, double level)
{
    double tau_up = pullup_ohm * (c_load + comp);
    double tau_down = pulldown_ohm * (c_load + comp);
    double high = iovdd * (1 - std::exp(-(Timing::fall - Timing::rise) / tau_up));
    return {tau_up * std::log(iovdd / (iovdd - level)), tau_down * std::log(high / level)};
}

double of_edge(const ClosedForm& form, Edge edge)
{
    return edge == Edge::Rise ? form.rise : form.fall;
}

class SolverAgainstDeck : public ::testing::TestWithParam<Load> {};

TEST_P(SolverAgainstDeck, DelaysWithinTheSolverLimit)
{
    Load load = GetParam();
    const LoadRun& run = rc_run(load);
    ASSERT_EQ(run.ngspice.points.size(), run.solver.points.size());

    int compared = 0;
    for (std::size_t p = 0; p < run.ngspice.points.size(); ++p) {
        const bench::PointResult& deck = run.ngspice.points[p];
        const bench::PointResult& own = run.solver.points[p];
        EXPECT_EQ(own.point.index, deck.point.index);
        EXPECT_EQ(own.point.iovdd, deck.point.iovdd);
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            for (Method method : {Method::A, Method::B}) {
                const bench::MethodDelay& deck_delay = edge_of(deck, edge).method(method);
                const bench::MethodDelay& own_delay = edge_of(own, edge).method(method);
                std::string what = std::string(bench::load_name(load)) + " point " + two_digits(deck.point.index) + " "
                                   + measure::edge_name(edge) + " (" + bench::method_name(method) + ")";
                EXPECT_EQ(own_delay.threshold, deck_delay.threshold) << what;
                ASSERT_EQ(own_delay.own.has_value(), deck_delay.meas.has_value()) << what << ": " << deck_delay.excluded;
                if (!deck_delay.meas)
                    continue;
                ++compared;
                double allowed = playback::solver_allowed_error(*deck_delay.meas);
                std::cout << what << ": ngspice " << fixed(*deck_delay.meas * 1e12, 3) << " ps by .measure, "
                          << fixed(*deck_delay.own * 1e12, 3) << " ps by the own code, own solver "
                          << fixed(*own_delay.own * 1e12, 3) << " ps\n";
                EXPECT_LE(std::fabs(*own_delay.own - *deck_delay.meas), allowed) << what << " against .measure";
                EXPECT_LE(std::fabs(*own_delay.own - *deck_delay.own), playback::solver_allowed_error(*deck_delay.own))
                    << what << " against the own crossing code";
            }
        }
    }

    // every delay of the nominal point crosses, by construction of the thresholds
    EXPECT_GE(compared, 4);

    std::vector<SolverComparison> comparisons =
        playback::solver_comparisons({run.ngspice}, {run.solver}, supplies());
    EXPECT_EQ(comparisons.size(), 2u * static_cast<std::size_t>(compared));
    for (const SolverComparison& comparison : comparisons) {
        EXPECT_FALSE(comparison.lower_bound);
        EXPECT_LE(comparison.ratio, 1.0);
    }
}

INSTANTIATE_TEST_SUITE_P(EveryLoad, SolverAgainstDeck, ::testing::ValuesIn(every_load),
                         [](const ::testing::TestParamInfo<Load>& info) { return std::string(bench::load_name(info.param)); });

TEST(SolverClosedForm, CapLoad)
{
    const LoadRun& run = rc_run(Load::Cap);
    for (std::size_t p = 0; p < run.ngspice.points.size(); ++p) {
        const bench::PointResult& deck = run.ngspice.points[p];
        const bench::PointResult& own = run.solver.points[p];
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            for (Method method : {Method::A, Method::B}) {
                const bench::MethodDelay& deck_delay = edge_of(deck, edge).method(method);
                const bench::MethodDelay& own_delay = edge_of(own, edge).method(method);
                ASSERT_TRUE(deck_delay.meas && own_delay.own) << deck_delay.excluded;
                double expected =
                    of_edge(closed_form(r_up, r_down, c_comp, deck.point.iovdd, own_delay.threshold), edge);
                double solver = *own_delay.own - step_after_trigger();
                double ngspice = *deck_delay.meas - step_after_trigger();
                std::cout << "point " << two_digits(deck.point.index) << " " << measure::edge_name(edge) << " ("
                          << bench::method_name(method) << "): closed form " << fixed(expected * 1e12, 2)
                          << " ps after the step, ngspice " << fixed(ngspice * 1e12, 2) << " ps, own solver "
                          << fixed(solver * 1e12, 2) << " ps\n";
                EXPECT_NEAR(solver, expected, 0.01 * expected);
                EXPECT_NEAR(ngspice, expected, 0.01 * expected);
            }
        }
    }
}

// a doubled resistor, a lost C_comp or the other edge's resistor moves the closed form by more
// than the 1 % the solver is held to
TEST(SolverClosedForm, ToleranceTellsTheWrongModelsApart)
{
    const bench::PointResult& own = rc_run(Load::Cap).solver.points.front();
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const bench::MethodDelay& delay = edge_of(own, edge).a;
        ASSERT_TRUE(delay.own);
        double solved = *delay.own - step_after_trigger();
        for (ClosedForm wrong : {closed_form(2 * r_up, 2 * r_down, c_comp, vddq, delay.threshold),
                                 closed_form(r_up, r_down, 0, vddq, delay.threshold),
                                 closed_form(r_down, r_up, c_comp, vddq, delay.threshold)}) {
            double expected = of_edge(wrong, edge);
            EXPECT_GT(std::fabs(solved - expected), 0.01 * expected) << measure::edge_name(edge);
        }
    }
}

// an unseen load's playback at a doubled spacing: the deck and the own solver move the fall edge
// alike, and it starts from the level the pad reached over the whole spacing
TEST(SolverDoubledSpacing, CapLoadAtThirtyNanoseconds)
{
    ibis::Model model = resistor_model(r_up, r_down);
    Coefficients rise = step(Edge::Rise);
    Coefficients fall = step(Edge::Fall);
    bench::EdgeTiming doubled = bench::edge_timing(1);
    std::vector<bench::SweepPoint> nominal{two_points().front()};
    playback::Thresholds thresholds = mid_swing(Load::Cap);

    spice::Runner runner(test::pool_options(test::scratch_dir(scratch_name("rc_cap_doubled"))));
    spice::Result result = runner.run(playback::playback_job(rc_pad, model, rise, fall, Load::Cap, nominal, thresholds, supplies(),
                                                             bench::Sweep::Vddq, doubled));
    bench::SweepResult deck =
        playback::read_playback(rc_pad, Load::Cap, nominal, thresholds, result, supplies(), bench::Sweep::Vddq, doubled);
    playback::DeckTables tables = playback::deck_tables(model, rise, fall, doubled);
    playback::SolvedPoint solved = playback::solve_playback_point(rc_pad, tables, Load::Cap, nominal.front(), thresholds, supplies(),
                                                                  playback::solver_step(model), playback::NewtonLimits{}, doubled);
    bench::SweepResult own = playback::playback_sweep(rc_pad, Load::Cap, thresholds, supplies(), bench::Sweep::Vddq, doubled);
    own.points.push_back(solved.result);

    // 62 ns in steps of at most 0.5 ps
    EXPECT_GE(solved.steps, 124000u);
    EXPECT_LT(solved.steps, 124100u);
    EXPECT_EQ(deck.timing.doublings, 1);

    std::vector<SolverComparison> comparisons = playback::solver_comparisons({deck}, {own}, supplies());
    EXPECT_EQ(comparisons.size(), 8u);
    for (const SolverComparison& comparison : comparisons) {
        EXPECT_FALSE(comparison.lower_bound);
        EXPECT_LE(comparison.ratio, 1.0);
    }

    double tau_up = r_up * (c_load + c_comp);
    double tau_down = r_down * (c_load + c_comp);
    double high = vddq * (1 - std::exp(-doubled.spacing() / tau_up));
    const bench::MethodDelay& fall_delay = own.points.front().fall.a;
    ASSERT_TRUE(fall_delay.own && deck.points.front().fall.a.meas);
    double expected = tau_down * std::log(high / fall_delay.threshold);
    EXPECT_NEAR(*fall_delay.own - step_after_trigger(), expected, 0.01 * expected);
    EXPECT_NEAR(*deck.points.front().fall.a.meas - step_after_trigger(), expected, 0.01 * expected);

    // the solver's sweep must carry the playback's timing
    bench::SweepResult first = own;
    first.timing = {};
    EXPECT_TRUE(contains(error_of([&] { playback::solver_comparisons({deck}, {first}, supplies()); }), "15 ns"));
}

TEST(SolverClosedForm, StepsOnTheHalfPicosecondGrid)
{
    const LoadRun& run = rc_run(Load::Cap);
    for (const playback::SolvedPoint& solved : run.solved) {
        // 32 ns in steps of at most 0.5 ps
        EXPECT_GE(solved.steps, 64000u);
        EXPECT_LT(solved.steps, 64100u);
        EXPECT_GE(solved.most_iterations, 1);
        EXPECT_GT(solved.cpu_seconds, 0.0);
    }
}

// the deck test's model switches 100 ps after each edge, just where the c2p ramp ends. The Ku and
// Kd corner is the number the deck writes, the c2p corner the sum of Timing's edge and ramp, and
// the two differ in the last bit. A step that short gives the 5.5 pF a conductance near 1e12 S,
// and the pad's balance cannot then reach the residual bound
TEST(SolverCornerOnRampEnd, DeckTestModelIntoTheCapLoad)
{
    ibis::Model model = resistor_model(r_up, r_down, ramp_end_step);
    Coefficients rise = step(Edge::Rise, ramp_end_step);
    Coefficients fall = step(Edge::Fall, ramp_end_step);
    playback::DeckTables tables = playback::deck_tables(model, rise, fall);
    std::vector<bench::SweepPoint> points{two_points().front()};
    playback::Thresholds thresholds = mid_swing(Load::Cap);
    double solver_step = playback::solver_step(model);

    Circuit circuit = playback::playback_circuit(tables, Load::Cap, points.front(), supplies());
    std::vector<double> grid = playback::time_grid(circuit.breakpoints(), 0, Timing::stop, solver_step);
    double smallest = INFINITY;
    double smallest_at = 0;
    for (std::size_t i = 1; i < grid.size(); ++i) {
        if (grid[i] - grid[i - 1] < smallest) {
            smallest = grid[i] - grid[i - 1];
            smallest_at = grid[i];
        }
    }
    EXPECT_GT(smallest, 1e-18) << "at " << spice_number(smallest_at) << " s";

    std::optional<playback::SolvedPoint> solved;
    std::string message = error_of([&] {
        solved = playback::solve_playback_point(rc_pad, tables, Load::Cap, points.front(), thresholds, supplies(), solver_step);
    });
    ASSERT_TRUE(solved) << "smallest step " << smallest << " s at " << spice_number(smallest_at) << " s: " << message;

    spice::Runner runner(test::pool_options(test::scratch_dir(scratch_name("corner"))));
    spice::Result result =
        runner.run(playback::playback_job(rc_pad, model, rise, fall, Load::Cap, points, thresholds, supplies()));
    bench::SweepResult deck = playback::read_playback(rc_pad, Load::Cap, points, thresholds, result, supplies());
    ASSERT_EQ(deck.points.size(), 1u);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const bench::MethodDelay& deck_delay = edge_of(deck.points.front(), edge).a;
        const bench::MethodDelay& own_delay = edge_of(solved->result, edge).a;
        ASSERT_TRUE(deck_delay.meas && own_delay.own) << measure::edge_name(edge);
        EXPECT_LE(std::fabs(*own_delay.own - *deck_delay.meas), playback::solver_allowed_error(*deck_delay.meas))
            << measure::edge_name(edge);
    }
}

// playback_circuit against the deck text

const std::string trimmed_pad = "sg13g2_IOPadOut4mA";

struct Trimmed {
    ibis::Model model;
    Coefficients rise;
    Coefficients fall;
    playback::DeckTables tables;
};

const Trimmed& trimmed()
{
    static const Trimmed out = [] {
        Trimmed t;
        t.model = ibis::parse_ibis_file(test::case_path("playback/out4ma_trimmed.ibs")).model;
        t.rise = playback::switching_coefficients(t.model, Edge::Rise, trimmed_pad);
        t.fall = playback::switching_coefficients(t.model, Edge::Fall, trimmed_pad);
        t.tables = playback::deck_tables(t.model, t.rise, t.fall);
        return t;
    }();
    return out;
}

playback::Thresholds trimmed_thresholds()
{
    playback::Thresholds thresholds;
    thresholds.level_rise = 1.6;
    thresholds.level_fall = 1.7;
    thresholds.fraction_rise = 0.45;
    thresholds.fraction_fall = 0.55;
    return thresholds;
}

// the numbers of the continuation lines under the line that begins with head
std::vector<double> continued_numbers(const std::string& deck, const std::string& head)
{
    std::vector<std::string> lines = split_lines(deck);
    auto line = std::find_if(lines.begin(), lines.end(), [&head](const std::string& text) { return starts_with(text, head); });
    if (line == lines.end())
        throw Error("the deck has no line " + head);
    std::vector<double> numbers;
    for (++line; line != lines.end() && starts_with(*line, "+"); ++line) {
        std::string text = line->substr(1);
        for (char& c : text) {
            if (c == ',' || c == ')')
                c = ' ';
        }
        for (const std::string& word : split_words(text)) {
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0')
                throw Error("not a plain number under " + head + ": " + word);
            numbers.push_back(value);
        }
    }
    return numbers;
}

struct Pairs {
    std::vector<double> x;
    std::vector<double> y;
};

Pairs pairs(const std::vector<double>& numbers)
{
    if (numbers.size() % 2 != 0)
        throw Error("an odd count of numbers in a table");
    Pairs out;
    for (std::size_t i = 0; i < numbers.size(); i += 2) {
        out.x.push_back(numbers[i]);
        out.y.push_back(numbers[i + 1]);
    }
    return out;
}

// the words of the deck's line that begins with head
std::vector<std::string> line_words(const std::string& deck, const std::string& head, std::size_t from = 0)
{
    for (const std::string& line : split_lines(deck.substr(from))) {
        if (starts_with(line, head))
            return split_words(line);
    }
    throw Error("the deck has no line " + head);
}

double deck_number(const std::string& word)
{
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0')
        throw Error("not a plain number in the deck: " + word);
    return value;
}

void expect_bitwise(const std::vector<double>& deck, const std::vector<double>& circuit, const std::string& what)
{
    ASSERT_EQ(deck.size(), circuit.size()) << what;
    for (std::size_t i = 0; i < deck.size(); ++i) {
        EXPECT_EQ(bits(deck[i]), bits(circuit[i]))
            << what << " entry " << i << ": deck " << spice_number(deck[i]) << ", circuit " << spice_number(circuit[i]);
    }
}

const Circuit::TableCurrent* find_current(const Circuit& circuit, const std::string& a, const std::string& b,
                                          const std::string& c, const std::string& d, bool scaled)
{
    const Circuit::TableCurrent* found = nullptr;
    for (const Circuit::TableCurrent& current : circuit.currents()) {
        if (node_name(circuit, current.a) == a && node_name(circuit, current.b) == b && node_name(circuit, current.c) == c
            && node_name(circuit, current.d) == d && current.scale.has_value() == scaled) {
            if (found)
                throw Error("two table currents from " + a + " to " + b);
            found = &current;
        }
    }
    return found;
}

const Circuit::VoltageSource* find_source(const Circuit& circuit, const std::string& plus, const std::string& minus)
{
    const Circuit::VoltageSource* found = nullptr;
    for (const Circuit::VoltageSource& source : circuit.sources()) {
        if (node_name(circuit, source.plus) == plus && node_name(circuit, source.minus) == minus) {
            if (found)
                throw Error("two voltage sources from " + plus + " to " + minus);
            found = &source;
        }
    }
    return found;
}

int count_resistors(const Circuit& circuit, const std::string& a, const std::string& b, double ohms)
{
    int count = 0;
    for (const Circuit::Resistor& r : circuit.resistors())
        count += node_name(circuit, r.a) == a && node_name(circuit, r.b) == b && bits(r.ohms) == bits(ohms);
    return count;
}

int count_capacitors(const Circuit& circuit, const std::string& a, const std::string& b, double farads)
{
    int count = 0;
    for (const Circuit::Capacitor& c : circuit.capacitors())
        count += node_name(circuit, c.a) == a && node_name(circuit, c.b) == b && bits(c.farads) == bits(farads);
    return count;
}

class PlaybackCircuit : public ::testing::TestWithParam<Load> {};

// point 03 of the sweep, away from nominal, so that a supply held at nominal shows
TEST_P(PlaybackCircuit, SameNumbersAsTheDeck)
{
    Load load = GetParam();
    const Trimmed& model = trimmed();
    std::vector<bench::SweepPoint> points = bench::vddq_points(vddq);
    const bench::SweepPoint& point = points[3];
    ASSERT_NE(point.iovdd, vddq);

    std::string deck = playback::playback_job(trimmed_pad, model.model, model.rise, model.fall, load, {points[0], point},
                                              trimmed_thresholds(), supplies())
                           .deck;
    Circuit circuit = playback::playback_circuit(model.tables, load, point, supplies());

    // the four tables and the two coefficients
    struct Table {
        const char* head;
        const char* a;
        const char* b;
        const char* c;
        const char* d;
        bool scaled;
        const char* scale_head;
    };
    for (const Table& table :
         {Table{"bpulldown pad iovss i = v(kd) * pwl(v(pad, iovss),", "pad", "iovss", "pad", "iovss", true, "vkd kd 0 pwl("},
          Table{"bpullup pad iovdd i = v(ku) * pwl(v(iovdd, pad),", "pad", "iovdd", "iovdd", "pad", true, "vku ku 0 pwl("},
          Table{"bgndclamp pad iovss i = pwl(v(pad, iovss),", "pad", "iovss", "pad", "iovss", false, nullptr},
          Table{"bpowerclamp pad iovdd i = pwl(v(iovdd, pad),", "pad", "iovdd", "iovdd", "pad", false, nullptr}}) {
        const Circuit::TableCurrent* current = find_current(circuit, table.a, table.b, table.c, table.d, table.scaled);
        ASSERT_NE(current, nullptr) << table.head;
        Pairs rows = pairs(continued_numbers(deck, table.head));
        EXPECT_EQ(rows.x.size(), model.model.pulldown.size()) << table.head;
        expect_bitwise(rows.x, current->table.x(), std::string(table.head) + " voltage");
        expect_bitwise(rows.y, current->table.y(), std::string(table.head) + " current");
        if (table.scaled) {
            Pairs scale = pairs(continued_numbers(deck, table.scale_head));
            EXPECT_GT(scale.x.size(), 20u) << table.scale_head;
            expect_bitwise(scale.x, current->scale->x(), std::string(table.scale_head) + " time");
            expect_bitwise(scale.y, current->scale->y(), std::string(table.scale_head) + " value");
        }
    }
    EXPECT_EQ(circuit.currents().size(), 4u);

    // C_comp and the shunt
    std::vector<std::string> ccomp = line_words(deck, "ccomp ");
    ASSERT_EQ(ccomp.size(), 4u);
    EXPECT_EQ(count_capacitors(circuit, ccomp[1], ccomp[2], deck_number(ccomp[3])), 1) << "ccomp " << ccomp[3];
    EXPECT_EQ(bits(deck_number(ccomp[3])), bits(model.tables.c_comp));
    std::vector<std::string> shunt = line_words(deck, "rshunt ");
    ASSERT_EQ(shunt.size(), 4u);
    EXPECT_EQ(count_resistors(circuit, shunt[1], shunt[2], deck_number(shunt[3])), 1) << "rshunt " << shunt[3];

    // the supplies at the point: iovdd by the point's alter, the fixed rail at nominal
    std::size_t block = deck.find("\n* point " + two_digits(point.index) + ",");
    ASSERT_NE(block, std::string::npos);
    std::vector<std::string> alter = line_words(deck, "alter viovdd dc=", block);
    ASSERT_EQ(alter.size(), 3u);
    double point_iovdd = deck_number(alter[2].substr(3));
    const Circuit::VoltageSource* iovdd = find_source(circuit, "iovdd", "0");
    ASSERT_NE(iovdd, nullptr);
    EXPECT_EQ(bits(iovdd->volts), bits(point_iovdd));
    EXPECT_FALSE(iovdd->in_time);

    for (const char* head : {"vfixed ", "viovss ", "vvss "}) {
        std::vector<std::string> words = line_words(deck, head);
        ASSERT_EQ(words.size(), 4u) << head;
        const Circuit::VoltageSource* source = find_source(circuit, words[1], words[2]);
        ASSERT_NE(source, nullptr) << head;
        EXPECT_EQ(bits(source->volts), bits(deck_number(words[3]))) << head;
        EXPECT_FALSE(source->in_time) << head;
    }
    EXPECT_EQ(find_source(circuit, "fixed", "0")->volts, supplies().iovdd);

    // c2p, whose times the deck writes in picoseconds
    std::vector<std::string> c2p = line_words(deck, "vc2p c2p vss pwl(");
    std::vector<double> c2p_numbers;
    for (std::size_t i = 3; i < c2p.size(); ++i) {
        std::string word = c2p[i];
        if (starts_with(word, "pwl("))
            word = word.substr(4);
        if (!word.empty() && word.back() == ')')
            word.pop_back();
        c2p_numbers.push_back(playback::spice_value(word));
    }
    Pairs c2p_pairs = pairs(c2p_numbers);
    const Circuit::VoltageSource* c2p_source = find_source(circuit, "c2p", "vss");
    ASSERT_NE(c2p_source, nullptr);
    ASSERT_TRUE(c2p_source->in_time);
    ASSERT_EQ(c2p_source->in_time->x().size(), c2p_pairs.x.size());
    for (std::size_t i = 0; i < c2p_pairs.x.size(); ++i) {
        EXPECT_DOUBLE_EQ(c2p_source->in_time->x()[i], c2p_pairs.x[i]) << "c2p time " << i;
        EXPECT_DOUBLE_EQ(c2p_source->in_time->y()[i], c2p_pairs.y[i]) << "c2p value " << i;
    }

    // the load's element from decks/load_<load>.sp
    std::string name = std::string("load_") + bench::load_name(load) + ".sp";
    std::string element = read_file(project_root() + "/decks/" + name);
    std::size_t half = element.find("{{half}}");
    if (half != std::string::npos)
        element.replace(half, 8, spice_number(vddq / 2));
    std::size_t resistors = 1;
    std::size_t capacitors = 1;
    std::size_t sources = 5;
    for (const std::string& line : split_lines(element)) {
        std::vector<std::string> words = split_words(line);
        if (words.empty() || words[0][0] == '*')
            continue;
        ASSERT_EQ(words.size(), 4u) << name << ": " << line;
        EXPECT_TRUE(contains(deck, "\n" + line + "\n")) << name << ": " << line;
        double value = playback::spice_value(words[3]);
        switch (std::tolower(static_cast<unsigned char>(words[0][0]))) {
        case 'r':
            EXPECT_EQ(count_resistors(circuit, words[1], words[2], value), 1) << line;
            ++resistors;
            break;
        case 'c':
            EXPECT_EQ(count_capacitors(circuit, words[1], words[2], value), 1) << line;
            ++capacitors;
            break;
        case 'v': {
            const Circuit::VoltageSource* source = find_source(circuit, words[1], words[2]);
            ASSERT_NE(source, nullptr) << line;
            EXPECT_EQ(bits(source->volts), bits(value)) << line;
            ++sources;
            break;
        }
        default: FAIL() << name << " holds an element the test does not know: " << line;
        }
    }
    EXPECT_EQ(circuit.resistors().size(), resistors);
    EXPECT_EQ(circuit.capacitors().size(), capacitors);
    EXPECT_EQ(circuit.sources().size(), sources);
}

INSTANTIATE_TEST_SUITE_P(EveryLoad, PlaybackCircuit, ::testing::ValuesIn(every_load),
                         [](const ::testing::TestParamInfo<Load>& info) { return std::string(bench::load_name(info.param)); });

TEST(PlaybackCircuitLoads, ElementsByHand)
{
    const playback::DeckTables& tables = trimmed().tables;
    bench::SweepPoint point = bench::vddq_points(vddq)[1];

    Circuit cap = playback::playback_circuit(tables, Load::Cap, point, supplies());
    EXPECT_EQ(count_capacitors(cap, "pad", "0", playback::spice_value("5p")), 1);
    EXPECT_DOUBLE_EQ(playback::spice_value("5p"), 5e-12);

    Circuit half = playback::playback_circuit(tables, Load::Half, point, supplies());
    EXPECT_EQ(count_resistors(half, "pad", "half", 50), 1);
    ASSERT_NE(find_source(half, "half", "0"), nullptr);
    EXPECT_EQ(find_source(half, "half", "0")->volts, 1.65);

    Circuit var = playback::playback_circuit(tables, Load::Var, point, supplies());
    EXPECT_EQ(count_resistors(var, "pad", "iovdd", 50), 1);
    EXPECT_EQ(find_source(var, "iovdd", "0")->volts, point.iovdd);

    Circuit fixed_load = playback::playback_circuit(tables, Load::Fixed, point, supplies());
    EXPECT_EQ(count_resistors(fixed_load, "pad", "fixed", 50), 1);
    EXPECT_EQ(find_source(fixed_load, "fixed", "0")->volts, vddq);

    Circuit vss = playback::playback_circuit(tables, Load::Vss, point, supplies());
    EXPECT_EQ(count_resistors(vss, "pad", "0", 50), 1);
}

// pwl() of a B source extends its end segments, a PWL source holds its end values
TEST(PlaybackCircuitLoads, TablesExtendAndCoefficientsHold)
{
    const Trimmed& model = trimmed();
    Circuit circuit = playback::playback_circuit(model.tables, Load::Cap, bench::vddq_points(vddq).front(), supplies());
    const Circuit::TableCurrent* pulldown = find_current(circuit, "pad", "iovss", "pad", "iovss", true);
    ASSERT_NE(pulldown, nullptr);
    const std::vector<double>& x = pulldown->table.x();
    const std::vector<double>& y = pulldown->table.y();
    std::size_t n = x.size();
    double slope = (y[n - 1] - y[n - 2]) / (x[n - 1] - x[n - 2]);
    EXPECT_NEAR(pulldown->table.value(x[n - 1] + 1), y[n - 1] + slope, 1e-12);
    double first_slope = (y[1] - y[0]) / (x[1] - x[0]);
    EXPECT_NEAR(pulldown->table.value(x[0] - 1), y[0] - first_slope, 1e-12);

    const playback::PwlTable& kd = *pulldown->scale;
    EXPECT_EQ(kd.value(Timing::stop), kd.y().back());
    EXPECT_EQ(kd.value(Timing::stop + 1e-9), kd.y().back());
    EXPECT_EQ(kd.slope(Timing::stop), 0.0);
    EXPECT_EQ(kd.value(-1e-9), kd.y().front());
}

// the VSS sweep is played back too; where its grounds sit is checked in VssPlaybackCircuit
TEST(PlaybackCircuitLoads, VssSweepPointIsBuilt)
{
    const playback::DeckTables& tables = trimmed().tables;
    std::vector<bench::SweepPoint> points = bench::vss_points(vddq);
    ASSERT_NE(points[1].vss, 0.0);
    for (Load load : every_load)
        EXPECT_NO_THROW(playback::playback_circuit(tables, load, points[1], supplies())) << bench::load_name(load);
}

// solver_comparisons and worst_solver

constexpr double ps = 1e-12;

bench::MethodDelay& delay_of(bench::PointResult& point, Edge edge, Method method)
{
    bench::EdgePoint& edge_point = edge == Edge::Rise ? point.rise : point.fall;
    return method == Method::A ? edge_point.a : edge_point.b;
}

bench::PointResult hand_point(int index, double iovdd, double ngspice, double solver, bool is_solver)
{
    bench::PointResult point;
    point.point.index = index;
    point.point.iovdd = iovdd;
    point.point.swept = iovdd;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        for (Method method : {Method::A, Method::B}) {
            bench::MethodDelay& delay = delay_of(point, edge, method);
            delay.threshold = method == Method::A ? 1.65 : 0.5 * iovdd;
            if (is_solver) {
                delay.own = solver;
            } else {
                delay.meas = ngspice;
                delay.own = ngspice;
            }
        }
    }
    return point;
}

// two loads of two points, every delay 100 ps in both
std::vector<bench::SweepResult> hand_runs(bool is_solver)
{
    std::vector<bench::SweepResult> runs;
    for (Load load : {Load::Vss, Load::Cap}) {
        bench::SweepResult run;
        run.pad = "hand_pad";
        run.load = load;
        run.nominal = vddq;
        run.points = {hand_point(0, vddq, 100 * ps, 100 * ps, is_solver), hand_point(1, 2.55, 100 * ps, 100 * ps, is_solver)};
        runs.push_back(run);
    }
    return runs;
}

bench::MethodDelay& hand_delay(std::vector<bench::SweepResult>& runs, std::size_t run, std::size_t point, Edge edge,
                               Method method)
{
    return delay_of(runs.at(run).points.at(point), edge, method);
}

const SolverComparison& find_comparison(const std::vector<SolverComparison>& comparisons, Load load, int point, Edge edge,
                                        Method method, Route route)
{
    const SolverComparison* found = nullptr;
    for (const SolverComparison& comparison : comparisons) {
        if (comparison.load == load && comparison.point == point && comparison.edge == edge && comparison.method == method
            && comparison.route == route) {
            if (found)
                throw Error("two comparisons of one delay");
            found = &comparison;
        }
    }
    if (!found)
        throw Error("no comparison of the delay");
    return *found;
}

TEST(SolverComparisons, EveryDelayOfBothRoutes)
{
    std::vector<SolverComparison> comparisons = playback::solver_comparisons(hand_runs(false), hand_runs(true), supplies());
    ASSERT_EQ(comparisons.size(), 32u);
    for (Load load : {Load::Vss, Load::Cap}) {
        for (int point : {0, 1}) {
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                for (Method method : {Method::A, Method::B}) {
                    for (Route route : {Route::Measure, Route::Own}) {
                        const SolverComparison& comparison = find_comparison(comparisons, load, point, edge, method, route);
                        EXPECT_FALSE(comparison.lower_bound);
                        EXPECT_EQ(comparison.error, 0.0);
                        EXPECT_EQ(comparison.ratio, 0.0);
                        EXPECT_EQ(comparison.ngspice, 100 * ps);
                        EXPECT_EQ(comparison.solver, 100 * ps);
                    }
                }
            }
        }
    }
}

TEST(SolverComparisons, ErrorIsSolverLessNgspice)
{
    std::vector<bench::SweepResult> ngspice = hand_runs(false);
    std::vector<bench::SweepResult> solver = hand_runs(true);
    hand_delay(ngspice, 1, 1, Edge::Fall, Method::B).meas = 200 * ps;
    hand_delay(ngspice, 1, 1, Edge::Fall, Method::B).own = 200.25 * ps;
    hand_delay(solver, 1, 1, Edge::Fall, Method::B).own = 200.5 * ps;
    hand_delay(solver, 0, 0, Edge::Rise, Method::A).own = 99.5 * ps;

    std::vector<SolverComparison> comparisons = playback::solver_comparisons(ngspice, solver, supplies());
    const SolverComparison& late = find_comparison(comparisons, Load::Cap, 1, Edge::Fall, Method::B, Route::Measure);
    EXPECT_NEAR(late.error, 0.5 * ps, 1e-18);
    EXPECT_NEAR(late.ratio, 0.25, 1e-9);
    EXPECT_NEAR(find_comparison(comparisons, Load::Cap, 1, Edge::Fall, Method::B, Route::Own).error, 0.25 * ps, 1e-18);
    const SolverComparison& early = find_comparison(comparisons, Load::Vss, 0, Edge::Rise, Method::A, Route::Own);
    EXPECT_NEAR(early.error, -0.5 * ps, 1e-18);
    EXPECT_NEAR(early.ratio, 0.5, 1e-9);

    // the others stay untouched
    EXPECT_EQ(find_comparison(comparisons, Load::Cap, 1, Edge::Fall, Method::A, Route::Measure).error, 0.0);
    EXPECT_EQ(find_comparison(comparisons, Load::Vss, 0, Edge::Fall, Method::A, Route::Own).error, 0.0);
}

// one delay of the cap load at point 1, falling, method (a), by .measure
double ratio_of(double ngspice, double solver)
{
    std::vector<bench::SweepResult> deck = hand_runs(false);
    std::vector<bench::SweepResult> own = hand_runs(true);
    hand_delay(deck, 1, 1, Edge::Fall, Method::A).meas = ngspice;
    hand_delay(own, 1, 1, Edge::Fall, Method::A).own = solver;
    std::vector<SolverComparison> comparisons = playback::solver_comparisons(deck, own, supplies());
    return find_comparison(comparisons, Load::Cap, 1, Edge::Fall, Method::A, Route::Measure).ratio;
}

// below 100 ps the 1 ps floor holds; 1 % of 50 ps would give twice these ratios
TEST(SolverComparisons, OnePicosecondRuleAt50ps)
{
    EXPECT_NEAR(ratio_of(50 * ps, 50.999 * ps), 0.999, 1e-6);
    EXPECT_LT(ratio_of(50 * ps, 50.999 * ps), 1.0);
    EXPECT_NEAR(ratio_of(50 * ps, 51.001 * ps), 1.001, 1e-6);
    EXPECT_GT(ratio_of(50 * ps, 51.001 * ps), 1.0);
    EXPECT_LT(ratio_of(50 * ps, 49.001 * ps), 1.0);
    EXPECT_GT(ratio_of(50 * ps, 48.999 * ps), 1.0);
    EXPECT_EQ(playback::solver_allowed_error(50 * ps), 1 * ps);
}

// above 100 ps 1 % of the ngspice delay holds
TEST(SolverComparisons, OnePercentRuleAt500ps)
{
    EXPECT_NEAR(ratio_of(500 * ps, 504.99 * ps), 0.998, 1e-6);
    EXPECT_LT(ratio_of(500 * ps, 504.99 * ps), 1.0);
    EXPECT_NEAR(ratio_of(500 * ps, 505.01 * ps), 1.002, 1e-6);
    EXPECT_GT(ratio_of(500 * ps, 505.01 * ps), 1.0);
    EXPECT_LT(ratio_of(500 * ps, 495.01 * ps), 1.0);
    EXPECT_GT(ratio_of(500 * ps, 494.99 * ps), 1.0);
    EXPECT_NEAR(playback::solver_allowed_error(500 * ps), 5 * ps, 1e-24);
}

// c2p crosses half of vdd 50 ps into its 100 ps ramp, so the run's 15 ns leave 14.95 ns after
// the trigger on either edge
TEST(SolverComparisons, OneSidedDelayIsALowerBoundAtTheRunEnd)
{
    constexpr double bound = 14.95e-9;
    std::vector<bench::SweepResult> ngspice = hand_runs(false);
    std::vector<bench::SweepResult> solver = hand_runs(true);
    bench::MethodDelay& no_deck = hand_delay(ngspice, 0, 1, Edge::Rise, Method::A);
    no_deck.meas.reset();
    no_deck.own.reset();
    hand_delay(solver, 0, 1, Edge::Rise, Method::A).own = 1e-9;
    hand_delay(ngspice, 1, 0, Edge::Fall, Method::B).meas = 1e-9;
    hand_delay(ngspice, 1, 0, Edge::Fall, Method::B).own = 1e-9;
    hand_delay(solver, 1, 0, Edge::Fall, Method::B).own.reset();

    std::vector<SolverComparison> comparisons = playback::solver_comparisons(ngspice, solver, supplies());
    ASSERT_EQ(comparisons.size(), 32u);
    for (Route route : {Route::Measure, Route::Own}) {
        const SolverComparison& only_solver = find_comparison(comparisons, Load::Vss, 1, Edge::Rise, Method::A, route);
        EXPECT_TRUE(only_solver.lower_bound);
        EXPECT_FALSE(only_solver.ngspice);
        EXPECT_EQ(only_solver.solver, 1e-9);
        EXPECT_NEAR(only_solver.error, 1e-9 - bound, 1e-18);
        EXPECT_NEAR(only_solver.ratio, 13.95e-9 / (0.01 * bound), 1e-9);

        const SolverComparison& only_deck = find_comparison(comparisons, Load::Cap, 0, Edge::Fall, Method::B, route);
        EXPECT_TRUE(only_deck.lower_bound);
        EXPECT_EQ(only_deck.ngspice, 1e-9);
        EXPECT_FALSE(only_deck.solver);
        EXPECT_NEAR(only_deck.error, bound - 1e-9, 1e-18);
        EXPECT_NEAR(only_deck.ratio, 1395.0, 1e-6);
    }
    EXPECT_NEAR(playback::run_end(Edge::Rise) - (Timing::rise + 50 * ps), bound, 1e-18);
    EXPECT_NEAR(playback::run_end(Edge::Fall) - (Timing::fall + 50 * ps), bound, 1e-18);
}

TEST(SolverComparisons, NoDelayInEitherGivesNoComparison)
{
    std::vector<bench::SweepResult> ngspice = hand_runs(false);
    std::vector<bench::SweepResult> solver = hand_runs(true);
    hand_delay(ngspice, 1, 1, Edge::Rise, Method::B).meas.reset();
    hand_delay(ngspice, 1, 1, Edge::Rise, Method::B).own.reset();
    hand_delay(solver, 1, 1, Edge::Rise, Method::B).own.reset();

    std::vector<SolverComparison> comparisons = playback::solver_comparisons(ngspice, solver, supplies());
    EXPECT_EQ(comparisons.size(), 30u);
    EXPECT_THROW(find_comparison(comparisons, Load::Cap, 1, Edge::Rise, Method::B, Route::Measure), Error);
    EXPECT_THROW(find_comparison(comparisons, Load::Cap, 1, Edge::Rise, Method::B, Route::Own), Error);
    EXPECT_NO_THROW(find_comparison(comparisons, Load::Cap, 1, Edge::Rise, Method::A, Route::Own));
}

TEST(SolverComparisons, LoadsMatchedByNameInAnyOrder)
{
    std::vector<bench::SweepResult> ngspice = hand_runs(false);
    std::vector<bench::SweepResult> solver = hand_runs(true);
    hand_delay(solver, 1, 0, Edge::Rise, Method::A).own = 103 * ps;
    std::reverse(solver.begin(), solver.end());
    std::vector<SolverComparison> comparisons = playback::solver_comparisons(ngspice, solver, supplies());
    ASSERT_EQ(comparisons.size(), 32u);
    EXPECT_NEAR(find_comparison(comparisons, Load::Cap, 0, Edge::Rise, Method::A, Route::Measure).error, 3 * ps, 1e-18);
    EXPECT_EQ(find_comparison(comparisons, Load::Vss, 0, Edge::Rise, Method::A, Route::Measure).error, 0.0);
}

TEST(SolverComparisons, MismatchesThrow)
{
    std::vector<bench::SweepResult> ngspice = hand_runs(false);

    std::vector<bench::SweepResult> missing_load = hand_runs(true);
    missing_load[1].load = Load::Fixed;
    EXPECT_TRUE(contains(error_of([&] { playback::solver_comparisons(ngspice, missing_load, supplies()); }), "cap"));

    std::vector<bench::SweepResult> fewer_points = hand_runs(true);
    fewer_points[0].points.pop_back();
    EXPECT_THROW(playback::solver_comparisons(ngspice, fewer_points, supplies()), Error);

    std::vector<bench::SweepResult> more_points = hand_runs(true);
    more_points[1].points.push_back(more_points[1].points.back());
    more_points[1].points.back().point.index = 2;
    EXPECT_THROW(playback::solver_comparisons(ngspice, more_points, supplies()), Error);

    std::vector<bench::SweepResult> other_index = hand_runs(true);
    other_index[1].points[1].point.index = 2;
    EXPECT_THROW(playback::solver_comparisons(ngspice, other_index, supplies()), Error);

    std::vector<bench::SweepResult> swapped_points = hand_runs(true);
    std::swap(swapped_points[0].points[0], swapped_points[0].points[1]);
    EXPECT_THROW(playback::solver_comparisons(ngspice, swapped_points, supplies()), Error);

    std::vector<bench::SweepResult> other_supply = hand_runs(true);
    other_supply[0].points[1].point.iovdd = 2.6;
    EXPECT_THROW(playback::solver_comparisons(ngspice, other_supply, supplies()), Error);

    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        for (Method method : {Method::A, Method::B}) {
            std::vector<bench::SweepResult> other_threshold = hand_runs(true);
            hand_delay(other_threshold, 1, 1, edge, method).threshold += 0.1;
            EXPECT_THROW(playback::solver_comparisons(ngspice, other_threshold, supplies()), Error)
                << measure::edge_name(edge) << " (" << bench::method_name(method) << ")";
        }
    }
}

// c2p ramps 100 ps from vss to vss + vdd, so its midpoint comes 50 ps into the ramp at any vss
TEST(TriggerTime, MidRampOnEitherEdgeAndAnyVss)
{
    bench::SweepPoint point;
    point.iovdd = 3.3;
    for (double vss : {0.0, -0.25, 0.25}) {
        point.vss = vss;
        EXPECT_NEAR(playback::trigger_time(Edge::Rise, point, supplies()), 1.05e-9, 1e-21) << vss;
        EXPECT_NEAR(playback::trigger_time(Edge::Fall, point, supplies()), 16.05e-9, 1e-21) << vss;
    }
}

// the loads must match both ways, or a solver run would go uncompared
TEST(SolverComparisons, ExtraSolverLoadThrows)
{
    std::vector<bench::SweepResult> ngspice = hand_runs(false);
    std::vector<bench::SweepResult> solver = hand_runs(true);
    solver.push_back(solver.front());
    solver.back().load = Load::Half;
    std::string message = error_of([&] { playback::solver_comparisons(ngspice, solver, supplies()); });
    EXPECT_TRUE(contains(message, "half")) << message;
}

SolverComparison ranked(Edge edge, int point, double ratio)
{
    SolverComparison comparison;
    comparison.edge = edge;
    comparison.point = point;
    comparison.ratio = ratio;
    return comparison;
}

TEST(WorstSolver, LargestRatioWhicheverComesFirst)
{
    std::vector<SolverComparison> comparisons = {ranked(Edge::Rise, 0, 0.3), ranked(Edge::Rise, 1, 0.7),
                                                 ranked(Edge::Fall, 2, 0.9), ranked(Edge::Fall, 3, 0.2)};
    EXPECT_EQ(playback::worst_solver(comparisons, Edge::Rise).point, 1);
    EXPECT_EQ(playback::worst_solver(comparisons, Edge::Fall).point, 2);
    std::reverse(comparisons.begin(), comparisons.end());
    EXPECT_EQ(playback::worst_solver(comparisons, Edge::Rise).point, 1);
    EXPECT_EQ(playback::worst_solver(comparisons, Edge::Fall).point, 2);
    EXPECT_EQ(playback::worst_solver(comparisons, Edge::Rise).ratio, 0.7);
}

TEST(WorstSolver, EqualRatiosPickTheFirst)
{
    std::vector<SolverComparison> comparisons = {ranked(Edge::Fall, 5, 0.8), ranked(Edge::Rise, 0, 0.5),
                                                 ranked(Edge::Rise, 1, 0.5), ranked(Edge::Rise, 2, 0.1)};
    EXPECT_EQ(playback::worst_solver(comparisons, Edge::Rise).point, 0);
    std::swap(comparisons[1], comparisons[2]);
    EXPECT_EQ(playback::worst_solver(comparisons, Edge::Rise).point, 1);
}

TEST(WorstSolver, NoComparisonOfTheEdgeThrows)
{
    std::vector<SolverComparison> rise_only = {ranked(Edge::Rise, 0, 0.5)};
    EXPECT_THROW(playback::worst_solver(rise_only, Edge::Fall), Error);
    EXPECT_THROW(playback::worst_solver({}, Edge::Rise), Error);
    EXPECT_TRUE(contains(error_of([&] { playback::worst_solver(rise_only, Edge::Fall); }), "fall"));
}

TEST(WorstSolver, OfRealComparisons)
{
    std::vector<bench::SweepResult> ngspice = hand_runs(false);
    std::vector<bench::SweepResult> solver = hand_runs(true);
    hand_delay(solver, 0, 1, Edge::Fall, Method::B).own = 100.6 * ps;
    hand_delay(solver, 1, 0, Edge::Fall, Method::A).own = 99.2 * ps;
    hand_delay(solver, 1, 1, Edge::Rise, Method::A).own = 100.1 * ps;
    std::vector<SolverComparison> comparisons = playback::solver_comparisons(ngspice, solver, supplies());

    SolverComparison fall = playback::worst_solver(comparisons, Edge::Fall);
    EXPECT_EQ(fall.load, Load::Cap);
    EXPECT_EQ(fall.point, 0);
    EXPECT_EQ(fall.method, Method::A);
    EXPECT_EQ(fall.route, Route::Measure);
    EXPECT_NEAR(fall.error, -0.8 * ps, 1e-18);

    SolverComparison rise = playback::worst_solver(comparisons, Edge::Rise);
    EXPECT_EQ(rise.load, Load::Cap);
    EXPECT_EQ(rise.point, 1);
    EXPECT_NEAR(rise.ratio, 0.1, 1e-9);
}

// a fault that stops the pad leaves neither simulator a delay of an edge; that edge's row then has
// no figure, and the other figures of the part are still printed
TEST(SolverRows, EdgeWithoutComparisonsPrintsNoFigure)
{
    playback::PlaybackResult result;
    result.solver_comparisons = {ranked(Edge::Rise, 0, 0.25), ranked(Edge::Rise, 1, 0.5)};
    playback::solver_rows(result);
    ASSERT_TRUE(result.solver_rise.has_value());
    EXPECT_EQ(result.solver_rise->point, 1);
    EXPECT_FALSE(result.solver_fall.has_value());

    std::ostringstream out;
    playback::print_playback_figures(out, result);
    EXPECT_TRUE(contains(out.str(), "solver_rise = 0.5\n")) << out.str();
    EXPECT_FALSE(contains(out.str(), "solver_fall")) << out.str();
    EXPECT_TRUE(contains(out.str(), "playback_rise = ")) << out.str();
    EXPECT_TRUE(contains(out.str(), "k_end_fall = ")) << out.str();

    result.solver_comparisons.clear();
    playback::solver_rows(result);
    EXPECT_FALSE(result.solver_rise.has_value());
    EXPECT_FALSE(result.solver_fall.has_value());
}

// no convergence names where

TEST(SolvePlaybackPoint, OneSolveFailsAtTheOperatingPoint)
{
    ibis::Model model = resistor_model(r_up, r_down);
    playback::DeckTables tables = playback::deck_tables(model, step(Edge::Rise), step(Edge::Fall));
    std::string message = error_of([&] {
        playback::solve_playback_point(rc_pad, tables, Load::Cap, two_points().front(), mid_swing(Load::Cap), supplies(),
                                       playback::solver_step(model), playback::NewtonLimits{1, 1e-9, 1e-12});
    });
    std::cout << message << "\n";
    EXPECT_TRUE(contains(message, rc_pad)) << message;
    EXPECT_TRUE(contains(message, "cap load")) << message;
    EXPECT_TRUE(contains(message, "point 00")) << message;
    EXPECT_TRUE(contains(message, "before the rising edge")) << message;
    EXPECT_TRUE(contains(message, " at 0 s ")) << message;
}

TEST(SolvePlaybackPoint, PointOtherThanNominalIsNamed)
{
    ibis::Model model = resistor_model(r_up, r_down);
    playback::DeckTables tables = playback::deck_tables(model, step(Edge::Rise), step(Edge::Fall));
    bench::SweepPoint point = two_points().back();
    std::string message = error_of([&] {
        playback::solve_playback_point(rc_pad, tables, Load::Half, point, mid_swing(Load::Half), supplies(),
                                       playback::solver_step(model), playback::NewtonLimits{1, 1e-9, 1e-12});
    });
    EXPECT_TRUE(contains(message, "half load")) << message;
    EXPECT_TRUE(contains(message, "point " + two_digits(point.index))) << message;
}

// two solves carry the operating point but not the first step where the pad moves
TEST(SolvePlaybackPoint, TrimmedModelFailsLaterOnTheRisingEdge)
{
    const Trimmed& model = trimmed();
    double step_size = playback::solver_step(model.model);
    auto solve = [&](int limit) {
        playback::solve_playback_point(trimmed_pad, model.tables, Load::Vss, bench::vddq_points(vddq).front(),
                                       trimmed_thresholds(), supplies(), step_size, playback::NewtonLimits{limit, 1e-9, 1e-12});
    };
    std::string message = error_of([&] { solve(2); });
    std::cout << message << "\n";
    EXPECT_TRUE(starts_with(message, trimmed_pad + " own solver into the vss load, point 00, rising edge: ")) << message;
    EXPECT_FALSE(contains(message, " at 0 s ")) << message;
    EXPECT_EQ(error_of([&] { solve(50); }), "no error");
}

// solver_step

ibis::Model spaced_model(const std::vector<std::vector<double>>& tables)
{
    ibis::Model model;
    model.rising = {waveform(0, tables[0]), waveform(vddq, tables[1])};
    model.falling = {waveform(0, tables[2]), waveform(vddq, tables[3])};
    return model;
}

TEST(SolverStep, HalfTheSmallestRowSpacing)
{
    std::vector<std::vector<double>> tables = {
        {0, 100 * ps, 200 * ps, 300 * ps}, {0, 90 * ps, 170 * ps, 300 * ps}, {0, 75 * ps, 160 * ps}, {0, 70 * ps, 150 * ps, 200 * ps}};
    EXPECT_NEAR(playback::solver_step(spaced_model(tables)), 25 * ps, 1e-21);

    // the narrowest row in each table in turn
    for (std::size_t narrow = 0; narrow < tables.size(); ++narrow) {
        std::vector<std::vector<double>> moved = tables;
        moved[narrow].push_back(moved[narrow].back() + 12 * ps);
        EXPECT_NEAR(playback::solver_step(spaced_model(moved)), 6 * ps, 1e-21) << "table " << narrow;
    }
}

TEST(SolverStep, TrimmedModel)
{
    // the last falling row, 960.961 ps to 1.04104 ns, is the narrowest
    EXPECT_NEAR(playback::solver_step(trimmed().model), 0.5 * (1.04104e-9 - 960.961e-12), 1e-21);
}

TEST(SolverStep, ModelWithoutRowsThrows)
{
    EXPECT_THROW(playback::solver_step(ibis::Model{}), Error);
    EXPECT_THROW(playback::solver_step(spaced_model({{0}, {0}, {0}, {0}})), Error);
    EXPECT_THROW(playback::solver_step(spaced_model({{}, {}, {}, {}})), Error);
}

}

// the solver's report section and the benchmark's report

TEST(SolverReport, CitesTheBenchmarkAndCountsCachedPoints)
{
    playback::PlaybackResult first;
    first.pad = "pad_one";
    first.solver_points = 47;
    first.solver_from_cache = 40;
    playback::PlaybackResult second;
    second.pad = "pad_two";
    second.solver_points = 47;
    second.solver_from_cache = 7;
    std::string report = playback::solver_report({first, second}, "reports/benchmark.md");
    EXPECT_TRUE(contains(report, "Of the 94 solved points, 47 were taken from the solver cache")) << report;
    EXPECT_TRUE(contains(report, "`delaydroop benchmark` times it against ngspice on one pad and writes reports/benchmark.md"))
        << report;
    EXPECT_TRUE(contains(report, "| pad_one | rise | no delay in either simulator |")) << report;
    EXPECT_FALSE(contains(report, "times faster")) << report;
}

TEST(BenchmarkReport, TimesAndShareByHand)
{
    playback::SolverSpeed speed;
    speed.pad = "sg13g2_IOPadOut4mA";
    speed.decks = 5;
    speed.points = 47;
    speed.ngspice_cpu = 8.0;
    speed.ngspice_wall = 9.5;
    speed.solver_cpu = 2.0;
    speed.solver_wall = 2.25;
    std::string report = playback::benchmark_report(speed, "20261220T000000Z", "a test processor");
    EXPECT_TRUE(starts_with(report, "# Own solver against ngspice, speed\n")) << report;
    EXPECT_TRUE(contains(report, "`delaydroop benchmark --pad sg13g2_IOPadOut4mA`, run 20261220T000000Z on a test processor"))
        << report;
    EXPECT_TRUE(contains(report, "5 playback decks")) << report;
    EXPECT_TRUE(contains(report, "the same 47 points")) << report;
    EXPECT_TRUE(contains(report, "| ngspice | 8.00 | 9.50 |")) << report;
    EXPECT_TRUE(contains(report, "| own solver | 2.00 | 2.25 |")) << report;
    EXPECT_TRUE(contains(report, "took 25.0 % of ngspice's CPU time, 4.0 times less")) << report;
}

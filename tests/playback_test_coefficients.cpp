#include "playback/coefficients.h"

#include "common/error.h"
#include "ibis/format.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

using namespace dd;
using namespace dd::playback;
using dd::measure::Edge;
using dd::test::error_of;

namespace {

const std::string pad_name = "sg13g2_IOPadOut4mA";

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.rfind(prefix, 0) == 0;
}

// hand model with linear tables whose four slopes all differ
ibis::Model hand_model()
{
    ibis::Model model;
    model.c_comp = 2e-12;
    model.voltage_range = 3.3;
    model.pulldown = {{-1, -11e-3}, {4, 49e-3}};      // 1 mA + 12 mA/V
    model.pullup = {{-1, 7.5e-3}, {4, -27.5e-3}};     // 0.5 mA - 7 mA/V
    model.gnd_clamp = {{-1, -2.6e-3}, {4, 0.4e-3}};   // -2 mA + 0.6 mA/V
    model.power_clamp = {{-1, 1.8e-3}, {4, -0.2e-3}}; // 1.4 mA - 0.4 mA/V
    return model;
}

// [Pullup] is zero with the pad at VDDQ and [Pulldown] with the pad at 0 V, so fixtures resting
// there give a diagonal system whose singular values are 3.3 V times each conductance
ibis::Model diagonal_model(double pullup_conductance, double pulldown_conductance)
{
    ibis::Model model;
    model.c_comp = 1e-12;
    model.voltage_range = 3.3;
    model.pullup = {{-1, pullup_conductance}, {4, -4 * pullup_conductance}};
    model.pulldown = {{-1, -pulldown_conductance}, {4, 4 * pulldown_conductance}};
    model.gnd_clamp = {{-1, 0}, {4, 0}};
    model.power_clamp = {{-1, 0}, {4, 0}};
    return model;
}

const FixturePoint diagonal_low{50, -1, 0, 0};
const FixturePoint diagonal_high{50, 4.3, 3.3, 0};

// ratio of the singular values of [[a11, a12], [a21, a22]]
double condition_of(double a11, double a12, double a21, double a22)
{
    double frobenius = a11 * a11 + a12 * a12 + a21 * a21 + a22 * a22;
    double det = a11 * a22 - a12 * a21;
    double root = std::sqrt(frobenius * frobenius - 4 * det * det);
    return std::sqrt((frobenius + root) / (frobenius - root));
}

// synthetic model

struct Line {
    double offset = 0;
    double slope = 0;
    double at(double x) const { return offset + slope * x; }
};

constexpr double synthetic_vddq = 3.3;
constexpr double synthetic_c_comp = 1.5e-12;
const Line synthetic_pullup{0.3e-3, -12e-3};
const Line synthetic_pulldown{-0.2e-3, 8e-3};
const Line synthetic_gnd_clamp{-0.1e-3, 0.5e-3};
const Line synthetic_power_clamp{0.05e-3, -0.3e-3};

std::vector<ibis::IvRow> table_of(const Line& line)
{
    return {{-3.3, line.at(-3.3)}, {0, line.at(0)}, {6.6, line.at(6.6)}};
}

// Ku and Kd linear in time
struct Known {
    double ku0 = 0;
    double ku_slope = 0;
    double kd0 = 0;
    double kd_slope = 0;
    double ku(double t) const { return ku0 + ku_slope * t; }
    double kd(double t) const { return kd0 + kd_slope * t; }
};

// the slope of Kd keeps Ku dIpullup/dV + Kd dIpulldown/dV constant, so the current balance of a pad
// voltage linear in time has no t^2 term and V = a + s t solves it exactly
Known known_coefficients(double ku0, double ku_slope, double kd0)
{
    double up_conductance = -synthetic_pullup.slope;
    return {ku0, ku_slope, kd0, -ku_slope * up_conductance / synthetic_pulldown.slope};
}

constexpr int synthetic_rows = 9;
constexpr double synthetic_step = 0.25e-9;

ibis::Waveform forward_waveform(const Known& known, double r_fixture, double v_fixture)
{
    double up0 = synthetic_pullup.at(synthetic_vddq);
    double up1 = -synthetic_pullup.slope;
    double down0 = synthetic_pulldown.offset;
    double down1 = synthetic_pulldown.slope;
    double clamp0 = synthetic_gnd_clamp.offset + synthetic_power_clamp.at(synthetic_vddq);
    double clamp1 = synthetic_gnd_clamp.slope - synthetic_power_clamp.slope;

    // t^1 and t^0 terms of Ku U(V) + Kd D(V) + clamps(V) + C s = (V_fixture - V) / R
    double conductance = 1 / r_fixture + clamp1 + known.ku0 * up1 + known.kd0 * down1;
    double slope = -(known.ku_slope * up0 + known.kd_slope * down0) / conductance;
    double start = (v_fixture / r_fixture - clamp0 - synthetic_c_comp * slope - known.ku0 * up0 - known.kd0 * down0)
                   / conductance;

    ibis::Waveform wave;
    wave.r_fixture = r_fixture;
    wave.v_fixture = v_fixture;
    for (int i = 0; i < synthetic_rows; ++i) {
        double t = i * synthetic_step;
        wave.rows.push_back({t, start + slope * t});
    }
    return wave;
}

ibis::Model synthetic_model(const Known& rise, const Known& fall)
{
    ibis::Model model;
    model.c_comp = synthetic_c_comp;
    model.voltage_range = synthetic_vddq;
    model.pullup = table_of(synthetic_pullup);
    model.pulldown = table_of(synthetic_pulldown);
    model.gnd_clamp = table_of(synthetic_gnd_clamp);
    model.power_clamp = table_of(synthetic_power_clamp);
    model.rising = {forward_waveform(rise, 50, 0), forward_waveform(rise, 75, 3.3)};
    model.falling = {forward_waveform(fall, 50, 0), forward_waveform(fall, 75, 3.3)};
    return model;
}

const Known rising_known = known_coefficients(0.1, 0.25e9, 0.9);
const Known falling_known = known_coefficients(0.85, -0.3e9, 0.05);

std::vector<ibis::VtRow> vt_rows(const std::vector<double>& time, const std::vector<double>& voltage)
{
    std::vector<ibis::VtRow> rows;
    for (std::size_t i = 0; i < time.size(); ++i)
        rows.push_back({time[i], voltage[i]});
    return rows;
}

Coefficients ending(Edge edge, double ku, double kd)
{
    Coefficients coefficients;
    coefficients.edge = edge;
    coefficients.time = {0, 1e-9};
    coefficients.ku = {0.5, ku};
    coefficients.kd = {0.5, kd};
    return coefficients;
}

// linear interpolation between two typed table rows
double between(double v, double v0, double i0, double v1, double i1)
{
    return i0 + (v - v0) / (v1 - v0) * (i1 - i0);
}

}

// solve_point

TEST(SolvePoint, MatchesCramerSolutionOfHandSystem)
{
    FixturePoint low{50, 0, 1.2, 1.5e9};
    FixturePoint high{50, 3.3, 2.5, 0.8e9};
    PointSolution solution = solve_point(hand_model(), low, high, "hand");

    // first fixture: Ipullup(2.1 V), Ipulldown(1.2 V), clamps -1.28 mA and 0.56 mA, C_comp 3 mA
    double a11 = -14.2e-3;
    double a12 = 15.4e-3;
    double b1 = (0 - 1.2) / 50 + 1.28e-3 - 0.56e-3 - 3e-3;

    // second fixture: Ipullup(0.8 V), Ipulldown(2.5 V), clamps -0.5 mA and 1.08 mA, C_comp 1.6 mA
    double a21 = -5.1e-3;
    double a22 = 31e-3;
    double b2 = (3.3 - 2.5) / 50 + 0.5e-3 - 1.08e-3 - 1.6e-3;

    double det = a11 * a22 - a12 * a21;
    double ku = (b1 * a22 - a12 * b2) / det;
    double kd = (a11 * b2 - a21 * b1) / det;
    EXPECT_NEAR(solution.ku, ku, 1e-9 * std::fabs(ku));
    EXPECT_NEAR(solution.kd, kd, 1e-9 * std::fabs(kd));
    EXPECT_NEAR(solution.condition, condition_of(a11, a12, a21, a22), 1e-9);
}

TEST(SolvePoint, FixtureOrderDoesNotMatter)
{
    FixturePoint low{50, 0, 1.2, 1.5e9};
    FixturePoint high{50, 3.3, 2.5, 0.8e9};
    PointSolution forward = solve_point(hand_model(), low, high, "hand");
    PointSolution backward = solve_point(hand_model(), high, low, "hand");
    EXPECT_NEAR(forward.ku, backward.ku, 1e-12);
    EXPECT_NEAR(forward.kd, backward.kd, 1e-12);
    EXPECT_NEAR(forward.condition, backward.condition, 1e-9);
}

TEST(SolvePoint, SingularSystemThrowsWithCallerText)
{
    FixturePoint fixture{50, 0, 1.2, 1.5e9};
    std::string message = error_of([&] { solve_point(hand_model(), fixture, fixture, "pad_x rise edge at 3e-10 s"); });
    EXPECT_TRUE(starts_with(message, "pad_x rise edge at 3e-10 s: ")) << message;
}

TEST(SolvePoint, ZeroDriverCurrentsThrowAsSingular)
{
    // both fixtures where neither table drives any current
    ibis::Model model = diagonal_model(20e-3, 20e-3);
    model.pullup = {{-1, 0}, {4, 0}};
    model.pulldown = {{-1, 0}, {4, 0}};
    std::string message = error_of([&] { solve_point(model, diagonal_low, diagonal_high, "quiet pad"); });
    EXPECT_TRUE(starts_with(message, "quiet pad: ")) << message;
    EXPECT_NE(message.find("singular"), std::string::npos) << message;
}

TEST(SolvePoint, ConditionJustInsideLimitIsAccepted)
{
    const double pulldown = 20e-6;
    const double pullup = pulldown * max_condition * (1 - 1e-5);
    PointSolution solution = solve_point(diagonal_model(pullup, pulldown), diagonal_low, diagonal_high, "inside");
    EXPECT_NEAR(solution.condition, max_condition * (1 - 1e-5), 1e-6);
    double ku = (-1.0 / 50) / (-3.3 * pullup);
    double kd = (1.0 / 50) / (3.3 * pulldown);
    EXPECT_NEAR(solution.ku, ku, 1e-9 * ku);
    EXPECT_NEAR(solution.kd, kd, 1e-9 * kd);

    // the large singular value from [Pulldown] this time
    PointSolution swapped = solve_point(diagonal_model(pulldown, pullup), diagonal_low, diagonal_high, "inside");
    EXPECT_NEAR(swapped.condition, max_condition * (1 - 1e-5), 1e-6);
}

TEST(SolvePoint, ConditionJustPastLimitThrows)
{
    const double pulldown = 20e-6;
    const double pullup = pulldown * max_condition * (1 + 1e-5);
    std::string message = error_of([&] { solve_point(diagonal_model(pullup, pulldown), diagonal_low, diagonal_high, "past"); });
    EXPECT_TRUE(starts_with(message, "past: ")) << message;
    EXPECT_NE(message.find("1000.01"), std::string::npos) << message;

    std::string swapped = error_of([&] { solve_point(diagonal_model(pulldown, pullup), diagonal_low, diagonal_high, "past"); });
    EXPECT_TRUE(starts_with(swapped, "past: ")) << swapped;
}

// switching_coefficients

TEST(SwitchingCoefficients, ReproducesKnownCoefficientsOfForwardModel)
{
    ibis::Model model = synthetic_model(rising_known, falling_known);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const Known& known = edge == Edge::Rise ? rising_known : falling_known;
        Coefficients coefficients = switching_coefficients(model, edge, pad_name);
        EXPECT_EQ(coefficients.edge, edge);
        ASSERT_EQ(coefficients.time.size(), static_cast<std::size_t>(synthetic_rows));
        ASSERT_EQ(coefficients.ku.size(), coefficients.time.size());
        ASSERT_EQ(coefficients.kd.size(), coefficients.time.size());

        // V is linear in time, so the one-sided slopes at the ends are exact as well
        for (int i = 0; i < synthetic_rows; ++i) {
            double t = i * synthetic_step;
            EXPECT_DOUBLE_EQ(coefficients.time[i], t);
            EXPECT_NEAR(coefficients.ku[i], known.ku(t), 1e-9) << measure::edge_name(edge) << " row " << i;
            EXPECT_NEAR(coefficients.kd[i], known.kd(t), 1e-9) << measure::edge_name(edge) << " row " << i;
        }
    }
}

TEST(SwitchingCoefficients, WorstConditionAndItsTime)
{
    ibis::Model model = synthetic_model(rising_known, falling_known);
    Coefficients coefficients = switching_coefficients(model, Edge::Rise, pad_name);

    double worst = 0;
    double worst_time = -1;
    const std::vector<ibis::VtRow>& first = model.rising[0].rows;
    const std::vector<ibis::VtRow>& second = model.rising[1].rows;
    for (std::size_t i = 0; i < first.size(); ++i) {
        double v1 = first[i].voltage;
        double v2 = second[i].voltage;
        double condition = condition_of(synthetic_pullup.at(synthetic_vddq - v1), synthetic_pulldown.at(v1),
                                         synthetic_pullup.at(synthetic_vddq - v2), synthetic_pulldown.at(v2));
        if (condition > worst) {
            worst = condition;
            worst_time = first[i].time;
        }
    }
    EXPECT_NEAR(coefficients.worst_condition, worst, 1e-9 * worst);
    EXPECT_EQ(coefficients.worst_condition_time, worst_time);
}

TEST(SwitchingCoefficients, SingularRowNamesPadEdgeAndTime)
{
    ibis::Model model = synthetic_model(rising_known, falling_known);
    model.rising[1].rows[3].voltage = model.rising[0].rows[3].voltage;
    std::string message = error_of([&] { switching_coefficients(model, Edge::Rise, pad_name); });
    EXPECT_TRUE(starts_with(message, pad_name + " rise edge at 7.5e-10 s: ")) << message;

    model = synthetic_model(rising_known, falling_known);
    model.falling[0].rows[5].voltage = model.falling[1].rows[5].voltage;
    message = error_of([&] { switching_coefficients(model, Edge::Fall, pad_name); });
    EXPECT_TRUE(starts_with(message, pad_name + " fall edge at 1.25e-09 s: ")) << message;
}

TEST(SwitchingCoefficients, DifferentRowCountsThrow)
{
    ibis::Model model = synthetic_model(rising_known, falling_known);
    model.rising[1].rows.pop_back();
    std::string message = error_of([&] { switching_coefficients(model, Edge::Rise, pad_name); });
    EXPECT_TRUE(starts_with(message, pad_name + " rise edge: ")) << message;
    EXPECT_NE(message.find("9 and 8 rows"), std::string::npos) << message;
}

TEST(SwitchingCoefficients, DifferentTimesThrow)
{
    ibis::Model model = synthetic_model(rising_known, falling_known);
    model.falling[1].rows[4].time += 1e-12;
    std::string message = error_of([&] { switching_coefficients(model, Edge::Fall, pad_name); });
    EXPECT_TRUE(starts_with(message, pad_name + " fall edge: ")) << message;
    EXPECT_NE(message.find("row 5"), std::string::npos) << message;
}

TEST(SwitchingCoefficients, OneWaveformOfEdgeThrows)
{
    ibis::Model model = synthetic_model(rising_known, falling_known);
    model.falling.pop_back();
    std::string message = error_of([&] { switching_coefficients(model, Edge::Fall, pad_name); });
    EXPECT_TRUE(starts_with(message, pad_name + " fall edge: ")) << message;

    // the other edge still has its two
    EXPECT_NO_THROW(switching_coefficients(model, Edge::Rise, pad_name));
}

TEST(SwitchingCoefficients, ThreeWaveformsOfEdgeThrow)
{
    ibis::Model model = synthetic_model(rising_known, falling_known);
    model.rising.push_back(model.rising[0]);
    std::string message = error_of([&] { switching_coefficients(model, Edge::Rise, pad_name); });
    EXPECT_TRUE(starts_with(message, pad_name + " rise edge: ")) << message;
}

TEST(SwitchingCoefficients, RepeatedTimeInsideThrows)
{
    ibis::Model model = synthetic_model(rising_known, falling_known);
    for (ibis::Waveform& wave : model.rising)
        wave.rows[4].time = wave.rows[3].time;
    std::string message = error_of([&] { switching_coefficients(model, Edge::Rise, pad_name); });
    EXPECT_NE(message.find("do not increase"), std::string::npos) << message;
}

// row_slopes

TEST(RowSlopes, CentralInsideOneSidedAtEnds)
{
    std::vector<double> slopes = row_slopes(vt_rows({0, 1e-10, 2e-10, 3e-10, 4e-10}, {0, 0.1, 0.5, 0.6, 0.62}));
    ASSERT_EQ(slopes.size(), 5u);
    EXPECT_NEAR(slopes[0], 1e9, 1);
    EXPECT_NEAR(slopes[1], 2.5e9, 1);
    EXPECT_NEAR(slopes[2], 2.5e9, 1);
    EXPECT_NEAR(slopes[3], 0.6e9, 1);
    EXPECT_NEAR(slopes[4], 0.2e9, 1);
}

TEST(RowSlopes, TwoRowsShareOneSlope)
{
    std::vector<double> slopes = row_slopes(vt_rows({0, 2e-10}, {3.3, 2.9}));
    ASSERT_EQ(slopes.size(), 2u);
    EXPECT_NEAR(slopes[0], -2e9, 1);
    EXPECT_NEAR(slopes[1], -2e9, 1);
}

TEST(RowSlopes, FewerThanTwoRowsThrow)
{
    EXPECT_THROW(row_slopes(vt_rows({0}, {0.1})), Error);
    EXPECT_THROW(row_slopes({}), Error);
}

TEST(RowSlopes, TimeNotIncreasingAtEndsThrows)
{
    std::string first = error_of([] { row_slopes(vt_rows({0, 0, 1e-10}, {0, 0.1, 0.2})); });
    EXPECT_NE(first.find("do not increase"), std::string::npos) << first;
    std::string last = error_of([] { row_slopes(vt_rows({0, 1e-10, 1e-10}, {0, 0.1, 0.2})); });
    EXPECT_NE(last.find("do not increase"), std::string::npos) << last;
    std::string backward = error_of([] { row_slopes(vt_rows({1e-10, 0}, {0, 0.1})); });
    EXPECT_NE(backward.find("do not increase"), std::string::npos) << backward;
}

TEST(RowSlopes, TimeNotIncreasingInsideThrows)
{
    // the central differences around these rows still see increasing times
    std::string repeated = error_of([] { row_slopes(vt_rows({0, 1e-10, 1e-10, 2e-10}, {0, 0.1, 0.2, 0.3})); });
    EXPECT_NE(repeated.find("do not increase"), std::string::npos) << repeated;
    std::string backward = error_of([] { row_slopes(vt_rows({0, 2e-10, 1.5e-10, 3e-10}, {0, 0.1, 0.2, 0.3})); });
    EXPECT_NE(backward.find("do not increase"), std::string::npos) << backward;
}

// k_end

TEST(KEnd, SettledEndStatesGiveZero)
{
    EXPECT_EQ(k_end(ending(Edge::Rise, 1, 0)), 0);
    EXPECT_EQ(k_end(ending(Edge::Fall, 0, 1)), 0);
}

TEST(KEnd, LargerDeviationEitherOrder)
{
    EXPECT_NEAR(k_end(ending(Edge::Rise, 0.98, 0.01)), 0.02, 1e-12);
    EXPECT_NEAR(k_end(ending(Edge::Rise, 0.995, -0.03)), 0.03, 1e-12);
    EXPECT_NEAR(k_end(ending(Edge::Fall, 0.01, 0.97)), 0.03, 1e-12);
    EXPECT_NEAR(k_end(ending(Edge::Fall, -0.04, 0.99)), 0.04, 1e-12);
}

TEST(KEnd, OnlyLastRowCounts)
{
    Coefficients coefficients = ending(Edge::Rise, 1.001, 0.002);
    coefficients.ku.front() = -0.7;
    coefficients.kd.front() = 1.9;
    EXPECT_NEAR(k_end(coefficients), 0.002, 1e-12);
}

TEST(KEnd, RiseJudgedAsFallIsLarge)
{
    EXPECT_NEAR(k_end(ending(Edge::Fall, 1, 0)), 1, 1e-12);
    EXPECT_NEAR(k_end(ending(Edge::Rise, 0, 1)), 1, 1e-12);
}

TEST(KEnd, EmptyCoefficientsThrow)
{
    Coefficients coefficients;
    EXPECT_THROW(k_end(coefficients), Error);
}

// trimmed written model

TEST(TrimmedModel, HandSolutionAtOneRisingRow)
{
    ibis::File file = ibis::parse_ibis_file(test::case_path("playback/out4ma_trimmed.ibs"));
    const ibis::Model& model = file.model;
    ASSERT_EQ(model.rising.size(), 2u);
    ASSERT_EQ(model.falling.size(), 2u);
    Coefficients coefficients = switching_coefficients(model, Edge::Rise, pad_name);
    ASSERT_EQ(coefficients.time.size(), 13u);
    EXPECT_EQ(switching_coefficients(model, Edge::Fall, pad_name).time.size(), 14u);

    // row 10 at 900.901 ps, its neighbours at 800.801 ps and 1.001 ns
    const std::size_t row = 9;
    const double c_comp = 129.480e-15;
    const double dt = 1.00100e-9 - 800.801e-12;

    // fixture 50 ohm to 0 V, pad 98.6955 mV
    double v1 = 98.6955e-3;
    double slope1 = (168.471e-3 - 16.9477e-3) / dt;
    double pullup1 = between(3.3 - v1, 2.2, -3.79841e-3, 3.3, -3.99601e-3);
    double pulldown1 = between(v1, 0, 7.15643e-18, 1.1, 3.22444e-3);
    double gnd_clamp1 = between(v1, 0, 11.2798e-27, 1.1, 163.129e-12);
    double power_clamp1 = between(3.3 - v1, 2.2, -13.8779e-12, 3.3, -24.8877e-12);
    double b1 = (0 - v1) / 50 - gnd_clamp1 - power_clamp1 - c_comp * slope1;

    // fixture 50 ohm to 3.3 V, pad 3.28606 V
    double v2 = 3.28606;
    double slope2 = (3.29101 - 3.28217) / dt;
    double pullup2 = between(3.3 - v2, 0, 13.5890e-18, 1.1, -2.96517e-3);
    double pulldown2 = between(v2, 2.2, 3.84744e-3, 3.3, 4.00218e-3);
    double gnd_clamp2 = between(v2, 2.2, 388.847e-12, 3.3, 924.067e-12);
    double power_clamp2 = between(3.3 - v2, 0, -792.700e-21, 1.1, -7.17422e-12);
    double b2 = (3.3 - v2) / 50 - gnd_clamp2 - power_clamp2 - c_comp * slope2;

    double det = pullup1 * pulldown2 - pulldown1 * pullup2;
    double ku = (b1 * pulldown2 - pulldown1 * b2) / det;
    double kd = (pullup1 * b2 - pullup2 * b1) / det;
    EXPECT_NEAR(coefficients.time[row], 900.901e-12, 1e-18);
    EXPECT_NEAR(coefficients.ku[row], ku, 1e-6);
    EXPECT_NEAR(coefficients.kd[row], kd, 1e-6);
}

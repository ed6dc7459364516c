#include "playback/playback.h"

#include "common/error.h"
#include "common/text.h"
#include "playback_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

using namespace dd;
using measure::Edge;
using playback::Coefficients;
using bench::Load;
using bench::Timing;

namespace {

constexpr double vddq = 3.3;
constexpr double level = 1.65;
constexpr double c_load = 5e-12;
constexpr double c_comp = 0.5e-12;

// the coefficients switch over one 1 ps row, 100 ps after the edge's start
constexpr double step_at = 100e-12;
constexpr double step_width = 1e-12;

// pull-up and pull-down differ, so that a swapped edge shows
constexpr double r_up = 300;
constexpr double r_down = 200;

// the clamps leak 1 pS, far below the drivers, to give the pad node a conductance on the first
// iteration of the operating point, where Ku and Kd are still 0
constexpr double leak = 1e-12;

const std::string pad = "rc_model";

bench::Supplies supplies()
{
    return test::typical_supplies();
}

std::vector<bench::SweepPoint> nominal_point()
{
    return {bench::vddq_points(vddq).front()};
}

playback::Thresholds half_swing()
{
    playback::Thresholds thresholds;
    thresholds.level_rise = level;
    thresholds.level_fall = level;
    thresholds.fraction_rise = 0.5;
    thresholds.fraction_fall = 0.5;
    return thresholds;
}

ibis::Model resistor_model(double pullup_ohm, double pulldown_ohm, double comp = c_comp, double clamp_siemens = leak)
{
    return test::resistor_model(pad, pullup_ohm, pulldown_ohm, comp, clamp_siemens);
}

// on is how far the edge's own driver is turned on; the other driver is off by as much
Coefficients coefficients(Edge edge, const std::vector<double>& time, const std::vector<double>& on)
{
    Coefficients out;
    out.edge = edge;
    out.time = time;
    for (double value : on) {
        out.ku.push_back(edge == Edge::Rise ? value : 1 - value);
        out.kd.push_back(edge == Edge::Rise ? 1 - value : value);
    }
    return out;
}

Coefficients step(Edge edge, double table_end)
{
    return coefficients(edge, {0, step_at, step_at + step_width, table_end}, {0, 0, 1, 1});
}

Coefficients scaled(Coefficients coefficients, double factor)
{
    for (double& time : coefficients.time)
        time *= factor;
    return coefficients;
}

double trigger_time(Edge edge)
{
    return playback::edge_start(edge) + 0.5 * Timing::ramp;
}

// the middle of the step, taken as an ideal step
double step_time(Edge edge)
{
    return playback::edge_start(edge) + step_at + 0.5 * step_width;
}

// the time from the step to the crossing of an RC charge from 0 V through the pull-up, and of
// the discharge that follows through the pull-down from wherever the charge got to
struct ClosedForm {
    double rise = 0;
    double fall = 0;
};

ClosedForm closed_form(double pullup_ohm, double pulldown_ohm, double comp)
{
    double tau_up = pullup_ohm * (c_load + comp);
    double tau_down = pulldown_ohm * (c_load + comp);
    double high = vddq * (1 - std::exp(-(step_time(Edge::Fall) - step_time(Edge::Rise)) / tau_up));
    return {tau_up * std::log(vddq / (vddq - level)), tau_down * std::log(high / level)};
}

double of_edge(const ClosedForm& form, Edge edge)
{
    return edge == Edge::Rise ? form.rise : form.fall;
}

// the playback's delay less the time from the trigger to the step
double after_step(double delay, Edge edge)
{
    return delay - (step_time(edge) - trigger_time(edge));
}

spice::Job cap_job(const ibis::Model& model, const Coefficients& rise, const Coefficients& fall)
{
    return playback::playback_job(pad, model, rise, fall, Load::Cap, nominal_point(), half_swing(), supplies());
}

// ctest runs each test in a process of its own, and scratch_dir empties its folder, so the tests
// that share one run each get a folder named after the test
bench::PointResult play(const std::string& folder, const ibis::Model& model, const Coefficients& rise, const Coefficients& fall)
{
    const ::testing::TestInfo* info = ::testing::UnitTest::GetInstance()->current_test_info();
    std::string name = folder + (info ? std::string("_") + info->test_suite_name() + "_" + info->name() : "");
    spice::Runner runner(test::pool_options(test::scratch_dir(name)));
    spice::Result result = runner.run(cap_job(model, rise, fall));
    bench::SweepResult sweep = playback::read_playback(pad, Load::Cap, nominal_point(), half_swing(), result, supplies());
    if (sweep.points.size() != 1)
        throw Error(folder + ": expected one point, read " + std::to_string(sweep.points.size()));
    return sweep.points.front();
}

const bench::EdgePoint& edge_of(const bench::PointResult& point, Edge edge)
{
    return edge == Edge::Rise ? point.rise : point.fall;
}

// one run of the resistor model, shared by the tests that read it
const bench::PointResult& rc_playback()
{
    static const bench::PointResult point =
        play("playback_deck_rc", resistor_model(r_up, r_down), step(Edge::Rise, 1e-9), step(Edge::Fall, 1e-9));
    return point;
}

void expect_closed_form(const bench::PointResult& point, Edge edge, double expected)
{
    const bench::MethodDelay& delay = edge_of(point, edge).a;
    ASSERT_TRUE(delay.meas) << delay.excluded;
    ASSERT_TRUE(delay.own);
    EXPECT_EQ(delay.excluded, "");
    double meas = after_step(*delay.meas, edge);
    double own = after_step(*delay.own, edge);
    std::cout << measure::edge_name(edge) << ": closed form " << fixed(expected * 1e12, 2) << " ps after the step, .measure "
              << fixed(meas * 1e12, 2) << " ps, own " << fixed(own * 1e12, 2) << " ps\n";
    EXPECT_NEAR(meas, expected, 0.01 * expected);
    EXPECT_NEAR(own, expected, 0.01 * expected);
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// the deck's text from the line that begins with from up to the next that begins with to
std::string section(const std::string& deck, const std::string& from, const std::string& to)
{
    std::size_t begin = deck.find("\n" + from);
    std::size_t end = deck.find("\n" + to, begin + 1);
    if (begin == std::string::npos || end == std::string::npos)
        throw Error("the deck has no section from " + from + " to " + to);
    return deck.substr(begin, end - begin);
}

std::string row_text(const ibis::IvRow& row)
{
    return "+ " + spice_number(row.voltage) + ", " + spice_number(row.current);
}

}

TEST(PlaybackDeckRc, RiseIsTheClosedFormCharge)
{
    expect_closed_form(rc_playback(), Edge::Rise, closed_form(r_up, r_down, c_comp).rise);
}

TEST(PlaybackDeckRc, FallIsTheClosedFormDischarge)
{
    expect_closed_form(rc_playback(), Edge::Fall, closed_form(r_up, r_down, c_comp).fall);
}

// a doubled resistor, a lost C_comp or the other edge's resistor moves the closed form by more
// than the 1 % the playback is held to
TEST(PlaybackDeckRc, ToleranceTellsTheWrongModelsApart)
{
    const bench::PointResult& point = rc_playback();
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        ASSERT_TRUE(edge_of(point, edge).a.meas);
        double played = after_step(*edge_of(point, edge).a.meas, edge);
        for (ClosedForm wrong : {closed_form(2 * r_up, 2 * r_down, c_comp), closed_form(r_up, r_down, 0),
                                 closed_form(r_down, r_up, c_comp)}) {
            double expected = of_edge(wrong, edge);
            EXPECT_GT(std::fabs(played - expected), 0.01 * expected) << measure::edge_name(edge);
        }
    }
}

TEST(PlaybackDeckRoutes, MeasureAndOwnCrossingAgree)
{
    const bench::PointResult& point = rc_playback();
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const bench::MethodDelay& delay = edge_of(point, edge).a;
        ASSERT_TRUE(delay.meas && delay.own) << delay.excluded;
        std::cout << measure::edge_name(edge) << ": .measure less own " << fixed((*delay.meas - *delay.own) * 1e15, 3)
                  << " fs\n";
        EXPECT_NEAR(*delay.meas, *delay.own, 0.5e-12) << measure::edge_name(edge);
    }
}

// the tables end 0.5 ns after each edge and the crossing comes about 2 ns after it
TEST(PlaybackDeckPastTableEnd, CrossingAfterTheTableEnds)
{
    constexpr double slow_up = 600;
    constexpr double slow_down = 500;
    bench::PointResult point =
        play("playback_deck_past_end", resistor_model(slow_up, slow_down), step(Edge::Rise, 0.5e-9), step(Edge::Fall, 0.5e-9));
    ClosedForm form = closed_form(slow_up, slow_down, c_comp);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        EXPECT_GT(step_time(edge) + of_edge(form, edge), playback::edge_start(edge) + 1.5e-9);
        expect_closed_form(point, edge, of_edge(form, edge));
    }
}

// a pull-up so slow that the rise would cross about 25 ns after its step, past the 15 ns run
TEST(PlaybackDeckPastTableEnd, CrossingAfterTheRunIsALowerBound)
{
    constexpr double slow_up = 6600;
    ClosedForm form = closed_form(slow_up, r_down, c_comp);
    ASSERT_GT(step_time(Edge::Rise) + form.rise, playback::run_end(Edge::Rise) + 5e-9);

    bench::PointResult point;
    ASSERT_NO_THROW(point = play("playback_deck_past_run", resistor_model(slow_up, r_down), step(Edge::Rise, 0.5e-9),
                                 step(Edge::Fall, 0.5e-9)));
    EXPECT_FALSE(point.rise.a.meas);
    EXPECT_FALSE(point.rise.a.own);
    EXPECT_EQ(point.rise.a.excluded.rfind("no crossing of 1.65 V within the 15 ns run: the pad rose by ", 0), 0u) << point.rise.a.excluded;
    EXPECT_NE(point.rise.a.excluded.find(" from 0.000 V and stayed below it"), std::string::npos) << point.rise.a.excluded;

    // the pad is still below the level when the fall begins
    EXPECT_FALSE(point.fall.a.meas);
    EXPECT_EQ(point.fall.a.excluded.rfind("no crossing of 1.65 V within the 15 ns run: the pad started at ", 0), 0u)
        << point.fall.a.excluded;
    EXPECT_NE(point.fall.a.excluded.find(" V, already below it"), std::string::npos) << point.fall.a.excluded;

    constexpr double transistor = 1e-9;
    playback::Comparison comparison =
        playback::compare(Load::Cap, Edge::Rise, bench::Route::Measure, transistor, point.rise.a.meas, trigger_time(Edge::Rise));
    EXPECT_TRUE(comparison.lower_bound);
    EXPECT_FALSE(comparison.playback);
    EXPECT_NEAR(comparison.error, playback::run_end(Edge::Rise) - trigger_time(Edge::Rise) - transistor, 1e-15);
    EXPECT_GT(comparison.ratio, 1);
}

// the planted fault vt_time_axis_x1000 must fail playback_rise as a value: the edge that works
// unscaled gives no crossing within the run once its times are a thousand times longer
TEST(PlaybackDeckTimeAxis, ThousandfoldSlowTablesGiveALowerBound)
{
    Coefficients rise = coefficients(Edge::Rise, {0, 200e-12, 1e-9}, {0, 1, 1});
    Coefficients fall = coefficients(Edge::Fall, {0, 200e-12, 1e-9}, {0, 1, 1});
    ibis::Model model = resistor_model(r_up, r_down);

    bench::PointResult working = play("playback_deck_time_axis", model, rise, fall);
    ASSERT_TRUE(working.rise.a.meas) << working.rise.a.excluded;
    EXPECT_EQ(working.rise.a.excluded, "");

    bench::PointResult slow;
    ASSERT_NO_THROW(slow = play("playback_deck_time_axis_x1000", model, scaled(rise, 1000), scaled(fall, 1000)));
    EXPECT_FALSE(slow.rise.a.meas);
    EXPECT_FALSE(slow.rise.a.own);
    EXPECT_EQ(slow.rise.a.excluded.rfind("no crossing of 1.65 V within the 15 ns run: the pad rose by ", 0), 0u) << slow.rise.a.excluded;
    EXPECT_FALSE(slow.fall.a.meas);

    playback::Comparison comparison = playback::compare(Load::Cap, Edge::Rise, bench::Route::Measure, *working.rise.a.meas,
                                                        slow.rise.a.meas, trigger_time(Edge::Rise));
    std::cout << "rise: unscaled " << fixed(*working.rise.a.meas * 1e12, 2) << " ps, scaled by 1000 at least "
              << fixed((comparison.transistor + comparison.error) * 1e12, 2) << " ps, ratio " << fixed(comparison.ratio, 1) << "\n";
    EXPECT_TRUE(comparison.lower_bound);
    EXPECT_GT(comparison.ratio, 1);
}

// IBIS allows clamp tables of zero current, which leave the pad node without conductance until
// Ku and Kd are solved
TEST(PlaybackDeckClamps, FlatClampTablesRun)
{
    spice::Job job = cap_job(resistor_model(r_up, r_down, c_comp, 0), step(Edge::Rise, 1e-9), step(Edge::Fall, 1e-9));
    spice::Runner runner(test::pool_options(test::scratch_dir("playback_deck_flat_clamps")));
    EXPECT_EQ(test::error_of([&] { runner.run(job); }), "no error");
}

TEST(PlaybackDeckText, HoldsEveryTableInOrder)
{
    ibis::Model model = resistor_model(r_up, r_down, 1e-12, 1e-4);
    std::string deck = cap_job(model, step(Edge::Rise, 1e-9), step(Edge::Fall, 1e-9)).deck;

    struct Table {
        const char* element;
        const char* next;
        const std::vector<ibis::IvRow>* rows;
    };
    for (const Table& table : {Table{"bpulldown pad iovss", "bpullup", &model.pulldown},
                               Table{"bpullup pad iovdd", "bgndclamp", &model.pullup},
                               Table{"bgndclamp pad iovss", "bpowerclamp", &model.gnd_clamp},
                               Table{"bpowerclamp pad iovdd", "vku", &model.power_clamp}}) {
        std::string text = section(deck, table.element, table.next);
        std::size_t first = text.find(row_text(table.rows->front()));
        std::size_t middle = text.find(row_text((*table.rows)[table.rows->size() / 2]));
        std::size_t last = text.find(row_text(table.rows->back()));
        ASSERT_NE(first, std::string::npos) << table.element;
        ASSERT_NE(middle, std::string::npos) << table.element;
        ASSERT_NE(last, std::string::npos) << table.element;
        EXPECT_LT(first, middle) << table.element;
        EXPECT_LT(middle, last) << table.element;
    }

    // the rise's step, its hold and the fall's step, Ku rising and Kd falling on the rise
    std::string ku = section(deck, "vku ku 0 pwl(", "vkd");
    std::string kd = section(deck, "vkd kd 0 pwl(", "cload");
    std::vector<std::string> ku_rows = {"+ 0 0\n", "+ 1e-09 0\n", "+ 1.1e-09 0\n", "+ 1.101e-09 1\n", "+ 2e-09 1\n",
                                        "+ 1.5999e-08 1\n", "+ 1.6e-08 1\n", "+ 1.61e-08 1\n", "+ 1.6101e-08 0\n", "+ 1.7e-08 0"};
    std::vector<std::string> kd_rows = {"+ 0 1\n", "+ 1e-09 1\n", "+ 1.1e-09 1\n", "+ 1.101e-09 0\n", "+ 2e-09 0\n",
                                        "+ 1.5999e-08 0\n", "+ 1.6e-08 0\n", "+ 1.61e-08 0\n", "+ 1.6101e-08 1\n", "+ 1.7e-08 1"};
    std::size_t at = 0;
    for (const std::string& row : ku_rows) {
        std::size_t found = ku.find(row, at);
        EXPECT_NE(found, std::string::npos) << "ku row " << row;
        if (found != std::string::npos)
            at = found;
    }
    at = 0;
    for (const std::string& row : kd_rows) {
        std::size_t found = kd.find(row, at);
        EXPECT_NE(found, std::string::npos) << "kd row " << row;
        if (found != std::string::npos)
            at = found;
    }

    EXPECT_TRUE(contains(deck, "\ncload pad 0 5p\n"));
    EXPECT_TRUE(contains(deck, "\nccomp pad iovss 1e-12\n"));
}

TEST(PlaybackDeckText, HalfLoadSourceAtHalfNominal)
{
    std::string deck = playback::playback_job(pad, resistor_model(r_up, r_down), step(Edge::Rise, 1e-9), step(Edge::Fall, 1e-9),
                                              Load::Half, nominal_point(), half_swing(), supplies())
                           .deck;
    EXPECT_TRUE(contains(deck, "\nrload pad half 50\n"));
    EXPECT_TRUE(contains(deck, "\nvhalf half 0 1.65\n"));
    EXPECT_FALSE(contains(deck, "cload"));
}

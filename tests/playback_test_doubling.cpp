#include "playback/playback.h"

#include "common/error.h"
#include "playback_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

using namespace dd;
using namespace dd::playback;
using dd::measure::Edge;
using dd::bench::Load;
using dd::bench::Route;
using dd::test::error_of;

namespace {

const double ns = 1e-9;
const std::string pad_name = "sg13g2_IOPadOut4mA";

Coefficients plain(Edge edge)
{
    Coefficients coefficients;
    coefficients.edge = edge;
    coefficients.time = {0, 0.5e-9, 1e-9};
    coefficients.ku = edge == Edge::Rise ? std::vector<double>{0.1, 0.6, 0.95} : std::vector<double>{0.97, 0.5, 0.02};
    coefficients.kd = edge == Edge::Rise ? std::vector<double>{0.9, 0.4, 0.05} : std::vector<double>{0.03, 0.5, 0.98};
    return coefficients;
}

// an edge of a timed run, settled or short of its DC level by the given amount
bench::EdgeSettle edge_settle(double start, double end, double short_by)
{
    bench::EdgeSettle settle;
    settle.start = start;
    settle.end = end;
    settle.at = end - (end > start ? short_by : -short_by);
    settle.settled = settle.distance() <= settle.allowed();
    return settle;
}

bench::RunSettle run_settle_of(int doublings, double rise_short, double fall_short)
{
    bench::RunSettle settle;
    settle.timing = bench::edge_timing(doublings);
    settle.rise = edge_settle(0, 3, rise_short);
    settle.fall = edge_settle(3, 0, fall_short);
    return settle;
}

// the nominal point alone with method (a) delays; a timed run carries its settle check
bench::SweepResult nominal_run(Load load, double rise, double fall, const std::optional<bench::RunSettle>& settle = {})
{
    bench::PointResult point;
    point.point.index = 0;
    point.point.iovdd = 3.0;
    point.rise.a.meas = rise;
    point.rise.a.own = rise;
    point.fall.a.meas = fall;
    point.fall.a.own = fall;

    bench::SweepResult sweep;
    sweep.pad = pad_name;
    sweep.load = load;
    sweep.nominal = 3.0;
    if (settle) {
        sweep.timing = settle->timing;
        sweep.settle = settle;
        if (!settle->rise.settled)
            point.rise.a.excluded = "pad not settled before the edge";
        if (!settle->fall.settled)
            point.fall.a.excluded = "pad not settled before the edge";
    }
    sweep.points.push_back(point);
    return sweep;
}

bench::SweepResult played_run(Load load, double rise, double fall, int doublings)
{
    bench::SweepResult sweep = nominal_run(load, rise, fall);
    sweep.timing = bench::edge_timing(doublings);
    return sweep;
}

const Comparison& find(const std::vector<Comparison>& comparisons, Load load, Edge edge, Route route)
{
    for (const Comparison& comparison : comparisons) {
        if (comparison.load == load && comparison.edge == edge && comparison.route == route)
            return comparison;
    }
    throw Error("no comparison");
}

}

// timing of the playback runs

TEST(PlaybackTiming, FirstTimingKeepsTheRunEnds)
{
    EXPECT_EQ(run_end(Edge::Rise, {}), run_end(Edge::Rise));
    EXPECT_EQ(run_end(Edge::Fall, {}), run_end(Edge::Fall));
    EXPECT_DOUBLE_EQ(run_end(Edge::Fall), 31 * ns);
}

TEST(PlaybackTiming, DoubledRunEndsAtTheNextEdge)
{
    bench::EdgeTiming doubled = bench::edge_timing(1);
    EXPECT_NEAR(edge_start(Edge::Fall, doubled), 31 * ns, 1e-21);
    EXPECT_NEAR(run_end(Edge::Rise, doubled), 31 * ns, 1e-21);
    EXPECT_NEAR(run_end(Edge::Fall, doubled), 61 * ns, 1e-21);
    bench::SweepPoint nominal = bench::vddq_points(3.0).front();
    EXPECT_NEAR(trigger_time(Edge::Fall, nominal, test::typical_supplies(), doubled) - trigger_time(Edge::Fall, nominal, test::typical_supplies()),
                15 * ns, 1e-21);
}

TEST(PlaybackTiming, MissingDelayRunsToTheDoubledRunEnd)
{
    Comparison missing = compare(Load::Cap, Edge::Fall, Route::Measure, 300e-12, std::nullopt, 31.05e-9, bench::edge_timing(1));
    EXPECT_TRUE(missing.lower_bound);
    EXPECT_NEAR(missing.error, 61e-9 - 31.05e-9 - 300e-12, 1e-20);
}

// Ku and Kd hold until the doubled fall edge and follow it from there
TEST(PlaybackTiming, CoefficientsFollowTheFallEdge)
{
    bench::EdgeTiming doubled = bench::edge_timing(2);
    Pwl ku = coefficient_pwl(plain(Edge::Rise), plain(Edge::Fall), true, doubled);
    ASSERT_EQ(ku.time.size(), 8u);
    EXPECT_NEAR(ku.time[3], 1e-9 + 1e-9, 1e-21);
    EXPECT_NEAR(ku.time[4], 61e-9 - hold_gap, 1e-21);
    EXPECT_EQ(ku.value[4], 0.95);
    EXPECT_NEAR(ku.time[5], 61e-9, 1e-21);
    EXPECT_EQ(ku.value[5], 0.97);
    EXPECT_NEAR(ku.time.back(), 62e-9, 1e-21);
}

TEST(PlaybackTiming, DeckTablesAtATiming)
{
    PlaybackResult result;
    result.rise = plain(Edge::Rise);
    result.fall = plain(Edge::Fall);
    ibis::Model model = test::resistor_model(pad_name, 300, 200, 0.5e-12, 1e-12);
    result.tables = deck_tables(model, result.rise, result.fall);

    DeckTables first = deck_tables_at(result, {});
    EXPECT_EQ(first.kd.time, result.tables.kd.time);
    DeckTables doubled = deck_tables_at(result, bench::edge_timing(1));
    EXPECT_EQ(doubled.kd.time, deck_tables(model, result.rise, result.fall, bench::edge_timing(1)).kd.time);
    EXPECT_EQ(doubled.pullup.size(), result.tables.pullup.size());
    EXPECT_NE(doubled.kd.time, result.tables.kd.time);
}

TEST(PlaybackTiming, DoubledDeckRunsLonger)
{
    ibis::Model model = test::resistor_model(pad_name, 300, 200, 0.5e-12, 1e-12);
    std::vector<bench::SweepPoint> nominal{bench::vddq_points(3.3).front()};
    Thresholds thresholds{1.65, 1.65, 0.5, 0.5};
    spice::Job job = playback_job(pad_name, model, plain(Edge::Rise), plain(Edge::Fall), Load::Cap, nominal, thresholds,
                                  test::typical_supplies(), bench::Sweep::Vddq, bench::edge_timing(1));
    EXPECT_EQ(job.name, pad_name + ".playback.cap.30ns");
    EXPECT_NE(job.deck.find(".tran 1p 62000p 0 10p\n"), std::string::npos);
    EXPECT_NE(job.deck.find("meas tran reach_fall_00 min v(pad) from=31000p to=61000p\n"), std::string::npos);

    // the sweeps keep the first timing
    std::vector<bench::SweepPoint> sweep = bench::vddq_points(3.3);
    EXPECT_NE(error_of([&] {
                  playback_job(pad_name, model, plain(Edge::Rise), plain(Edge::Fall), Load::Vss, sweep, thresholds,
                               test::typical_supplies(), bench::Sweep::Vddq, bench::edge_timing(1));
              }).find("only a nominal point"),
              std::string::npos);
}

// an edge that never settled fails its comparisons, in either order of the two edges

TEST(UnsettledEdges, RiseShortFailsTheRiseRows)
{
    std::vector<bench::SweepResult> transistor{nominal_run(Load::Cap, 300e-12, 250e-12, run_settle_of(4, 23.5e-3, 0))};
    std::vector<bench::SweepResult> playback{played_run(Load::Cap, 301e-12, 251e-12, 4)};
    std::vector<Comparison> comparisons = nominal_comparisons(transistor, playback);
    ASSERT_EQ(comparisons.size(), 4u);
    for (Route route : {Route::Measure, Route::Own}) {
        const Comparison& rise = find(comparisons, Load::Cap, Edge::Rise, route);
        EXPECT_TRUE(std::isinf(rise.ratio));
        EXPECT_NE(rise.unsettled.find("cap load: the rise edge ends 23.50 mV"), std::string::npos) << rise.unsettled;
        EXPECT_NEAR(rise.error, 1e-12, 1e-21);
        const Comparison& fall = find(comparisons, Load::Cap, Edge::Fall, route);
        EXPECT_TRUE(fall.unsettled.empty());
        EXPECT_NEAR(fall.ratio, 0.08, 1e-9);
    }
    RowFigure row = row_figure(comparisons, Edge::Rise, true);
    EXPECT_TRUE(std::isinf(row.worst.ratio));
    EXPECT_FALSE(row_figure(comparisons, Edge::Fall, true).worst.unsettled.size());
}

TEST(UnsettledEdges, FallShortFailsTheFallRows)
{
    std::vector<bench::SweepResult> transistor{nominal_run(Load::Half, 300e-12, 250e-12, run_settle_of(4, 0, 16e-3))};
    std::vector<bench::SweepResult> playback{played_run(Load::Half, 301e-12, 251e-12, 4)};
    std::vector<Comparison> comparisons = nominal_comparisons(transistor, playback);
    EXPECT_TRUE(std::isinf(find(comparisons, Load::Half, Edge::Fall, Route::Own).ratio));
    EXPECT_FALSE(std::isinf(find(comparisons, Load::Half, Edge::Rise, Route::Own).ratio));
}

// just inside the band the rows keep their delay ratio
TEST(UnsettledEdges, SettledRunKeepsItsRatios)
{
    std::vector<bench::SweepResult> transistor{nominal_run(Load::Cap, 300e-12, 250e-12, run_settle_of(1, 14.9e-3, 14.9e-3))};
    std::vector<bench::SweepResult> playback{played_run(Load::Cap, 301e-12, 251e-12, 1)};
    for (const Comparison& comparison : nominal_comparisons(transistor, playback)) {
        EXPECT_TRUE(comparison.unsettled.empty());
        EXPECT_LT(comparison.ratio, 1);
    }
}

// a delay left out for another reason is still a tool failure
TEST(UnsettledEdges, ExcludedDelayOfASettledRunThrows)
{
    std::vector<bench::SweepResult> transistor{nominal_run(Load::Cap, 300e-12, 250e-12, run_settle_of(0, 0, 0))};
    transistor.front().points.front().fall.a.excluded = "threshold outside 20 % to 80 % of the swing";
    std::vector<bench::SweepResult> playback{played_run(Load::Cap, 301e-12, 251e-12, 0)};
    EXPECT_NE(error_of([&] { nominal_comparisons(transistor, playback); }).find("threshold outside"), std::string::npos);
}

TEST(UnsettledEdges, PlaybackAtAnotherTimingThrows)
{
    std::vector<bench::SweepResult> transistor{nominal_run(Load::Cap, 300e-12, 250e-12, run_settle_of(1, 0, 0))};
    std::vector<bench::SweepResult> playback{played_run(Load::Cap, 301e-12, 251e-12, 0)};
    EXPECT_NE(error_of([&] { nominal_comparisons(transistor, playback); }).find("the playback's edges are 15 ns apart"),
              std::string::npos);
}

TEST(UnsettledEdges, FixtureEdgeFailsEveryLoadOfThatEdge)
{
    std::vector<Comparison> comparisons;
    for (Load load : {Load::Vss, Load::Fixed, Load::Cap1p}) {
        for (Edge edge : {Edge::Rise, Edge::Fall})
            comparisons.push_back(compare(load, edge, Route::Measure, 100e-12, 100.5e-12, 1.05e-9));
    }
    bench::IbisResult model;
    model.vt_settle = {{Load::Vss, run_settle_of(4, 0, 0)}, {Load::Upper, run_settle_of(4, 0, 40e-3)}};
    fail_unsettled_fixtures(comparisons, model);
    for (Load load : {Load::Vss, Load::Fixed, Load::Cap1p}) {
        const Comparison& fall = find(comparisons, load, Edge::Fall, Route::Measure);
        EXPECT_TRUE(std::isinf(fall.ratio)) << bench::load_name(load);
        EXPECT_NE(fall.unsettled.find("V-t fixture upper"), std::string::npos) << fall.unsettled;
        EXPECT_FALSE(std::isinf(find(comparisons, load, Edge::Rise, Route::Measure).ratio)) << bench::load_name(load);
    }
    EXPECT_NE(model.unsettled(Edge::Fall).find("upper: the fall edge ends 40.00 mV"), std::string::npos);
    EXPECT_TRUE(model.unsettled(Edge::Rise).empty());
}

// the figures of a failing row, and the timing each unseen load needed

TEST(UnsettledEdges, FiguresPrintTheFailureAndTheTiming)
{
    PlaybackResult result;
    result.pad = pad_name;
    result.transistor = {nominal_run(Load::Half, 300e-12, 250e-12, run_settle_of(0, 0.5e-3, 0.2e-3)),
                         nominal_run(Load::Cap, 300e-12, 250e-12, run_settle_of(4, 23.5e-3, 0.1e-3))};
    std::vector<bench::SweepResult> playback{played_run(Load::Half, 301e-12, 251e-12, 0),
                                             played_run(Load::Cap, 301e-12, 251e-12, 4)};
    result.comparisons = nominal_comparisons(result.transistor, playback);
    result.unseen_rise = row_figure(result.comparisons, Edge::Rise, true);
    result.unseen_fall = row_figure(result.comparisons, Edge::Fall, true);
    result.playback_rise = result.unseen_fall;
    result.playback_fall = result.unseen_fall;

    std::ostringstream out;
    print_playback_figures(out, result);
    std::string text = out.str();
    EXPECT_NE(text.find("unseen_rise = inf\n"), std::string::npos) << text;
    EXPECT_NE(text.find("unseen_fall = 0.08\n"), std::string::npos) << text;
    EXPECT_NE(text.find("settle_doublings_half = 0\n"), std::string::npos) << text;
    EXPECT_NE(text.find("settle_doublings_cap = 4\n"), std::string::npos) << text;
    EXPECT_NE(text.find("settle_cap_rise_mv = 23.5\n"), std::string::npos) << text;

    bench::IbisResult model;
    model.pad = pad_name;
    std::vector<std::string> misses = ibis_part_misses(model, result);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_EQ(misses.front(), "unseen_rise = inf (at most 1)");

    std::string report = playback_report({result});
    EXPECT_NE(report.find("| " + pad_name + " | cap | 240 | 23.50 | 0.10 | 15.00 | 15.00 |"), std::string::npos) << report;
    EXPECT_NE(report.find("- " + pad_name + ", rise edge into the cap load: transistor run into the cap load: the rise edge"),
              std::string::npos)
        << report;
}

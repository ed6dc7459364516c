#include "bench/corner.h"
#include "bench/sweep.h"
#include "common/error.h"
#include "common/files.h"
#include "study/figures.h"
#include "study/pending.h"
#include "study/report.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <sstream>

using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using measure::Edge;

namespace {

// a sweep whose delays follow a line in VDDQ, in seconds; every point is usable
SweepResult linear_sweep(Load load, double slope_measure_ps, double slope_own_ps, int points = 15)
{
    SweepResult sweep;
    sweep.pad = "pad";
    sweep.load = load;
    sweep.nominal = 3.3;
    std::vector<SweepPoint> grid = vddq_points(3.3);
    for (int i = 0; i < points; ++i) {
        PointResult point;
        point.point = grid[i];
        point.high_level = grid[i].iovdd;
        for (EdgePoint* edge : {&point.rise, &point.fall}) {
            for (MethodDelay* delay : {&edge->a, &edge->b, &edge->c}) {
                delay->usable = true;
                delay->meas = (500 + slope_measure_ps * (grid[i].iovdd - 3.3)) * 1e-12;
                delay->own = (500 + slope_own_ps * (grid[i].iovdd - 3.3)) * 1e-12;
            }
        }
        sweep.points.push_back(point);
    }
    return sweep;
}

}

// sweep grid

TEST(VddqPoints, FifteenPointsNominalFirst)
{
    std::vector<SweepPoint> points = vddq_points(3.3);
    ASSERT_EQ(points.size(), 15u);
    EXPECT_DOUBLE_EQ(points[0].iovdd, 3.3);
    std::vector<double> rest;
    for (std::size_t i = 1; i < points.size(); ++i) {
        EXPECT_EQ(points[i].index, static_cast<int>(i));
        rest.push_back(points[i].iovdd);
    }
    EXPECT_TRUE(std::is_sorted(rest.begin(), rest.end()));
    std::vector<double> expected{2.55, 2.7, 2.85, 3.0, 3.15, 3.2, 3.25, 3.35, 3.4, 3.45, 3.6, 3.75, 3.9, 4.05};
    ASSERT_EQ(rest.size(), expected.size());
    for (std::size_t i = 0; i < expected.size(); ++i)
        EXPECT_NEAR(rest[i], expected[i], 1e-12) << i;
    EXPECT_NEAR(vddq_span_low(3.3), 2.55, 1e-12);
    EXPECT_NEAR(vddq_span_high(3.3), 4.05, 1e-12);
}

TEST(VssPoints, ElevenPointsNominalFirst)
{
    std::vector<SweepPoint> points = vss_points(3.3);
    ASSERT_EQ(points.size(), 11u);
    EXPECT_EQ(points[0].vss, 0.0);
    std::vector<double> expected{-0.25, -0.2, -0.15, -0.1, -0.05, 0.05, 0.1, 0.15, 0.2, 0.25};
    for (std::size_t i = 0; i < points.size(); ++i) {
        EXPECT_EQ(points[i].index, static_cast<int>(i));
        EXPECT_EQ(points[i].iovdd, 3.3) << i;
        EXPECT_EQ(points[i].swept, points[i].vss) << i;
        if (i > 0) {
            EXPECT_NEAR(points[i].vss, expected[i - 1], 1e-12) << i;
        }
    }
    EXPECT_EQ(span_low(Sweep::Vss, 3.3), -0.25);
    EXPECT_EQ(span_high(Sweep::Vss, 3.3), 0.25);
}

TEST(VssPoints, TriggerFollowsTheMovedGround)
{
    std::vector<SweepPoint> points = vss_points(3.3);
    EXPECT_NEAR(trigger_level(points[1], 1.2), -0.25 + 0.6, 1e-12);
    EXPECT_NEAR(trigger_level(points.back(), 1.2), 0.25 + 0.6, 1e-12);
    EXPECT_NEAR(trigger_level(vddq_points(3.3).back(), 1.2), 0.6, 1e-12);
}

TEST(Loads, VssSweepHasNoVarLoad)
{
    std::vector<Load> vss = sweep_loads(Sweep::Vss);
    EXPECT_EQ(vss, (std::vector<Load>{Load::Vss, Load::Fixed}));
    EXPECT_EQ(sweep_loads(Sweep::Vddq).size(), 3u);
}

TEST(Loads, NamesRoundTripAndUnknownFails)
{
    for (Load load : {Load::Vss, Load::Fixed, Load::Var, Load::Half, Load::Cap, Load::Cap1p, Load::Cap10p, Load::Upper})
        EXPECT_EQ(parse_load(load_name(load)), load);
    EXPECT_THROW(parse_load("quarter"), Error);
    EXPECT_THROW(parse_load("cap2p"), Error);
    EXPECT_THROW(parse_load(""), Error);
}

TEST(Loads, UnseenLoadsAreTheGridEndsBesideHalfAndCap)
{
    EXPECT_EQ(std::vector<Load>(std::begin(unseen_loads), std::end(unseen_loads)),
              (std::vector<Load>{Load::Half, Load::Cap, Load::Cap1p, Load::Cap10p}));
    for (Load load : {Load::Half, Load::Cap, Load::Cap1p, Load::Cap10p})
        EXPECT_TRUE(is_unseen(load)) << load_name(load);
    for (Load load : {Load::Vss, Load::Fixed, Load::Var, Load::Upper})
        EXPECT_FALSE(is_unseen(load)) << load_name(load);
}

TEST(Loads, FixturesAreVssAndUpperAndNeverUnseen)
{
    EXPECT_EQ(std::vector<Load>(std::begin(vt_fixtures), std::end(vt_fixtures)), (std::vector<Load>{Load::Vss, Load::Upper}));
    for (Load load : {Load::Vss, Load::Upper}) {
        EXPECT_TRUE(is_vt_fixture(load)) << load_name(load);
        EXPECT_FALSE(is_unseen(load)) << load_name(load);
    }
    for (Load load : {Load::Fixed, Load::Var, Load::Half, Load::Cap, Load::Cap1p, Load::Cap10p})
        EXPECT_FALSE(is_vt_fixture(load)) << load_name(load);
}

TEST(Loads, RailOfEachLoadAtEachCornerSupply)
{
    for (double iovdd : {3.3, 3.0, 3.6}) {
        EXPECT_EQ(fixture_voltage(Load::Vss, iovdd), 0);
        EXPECT_EQ(fixture_voltage(Load::Fixed, iovdd), iovdd);
        EXPECT_EQ(fixture_voltage(Load::Var, iovdd), iovdd);
        EXPECT_DOUBLE_EQ(fixture_voltage(Load::Half, iovdd), iovdd / 2);
        EXPECT_DOUBLE_EQ(fixture_voltage(Load::Upper, iovdd), 0.7 * iovdd);
        for (Load load : {Load::Cap, Load::Cap1p, Load::Cap10p})
            EXPECT_EQ(fixture_voltage(load, iovdd), 0) << load_name(load);
    }
    EXPECT_DOUBLE_EQ(fixture_voltage(Load::Upper, 3.3), 2.31);
}

TEST(Loads, ElementsOfTheNewLoads)
{
    EXPECT_EQ(load_element(Load::Cap1p, 3.3), "cload pad 0 1p");
    EXPECT_EQ(load_element(Load::Cap10p, 3.3), "cload pad 0 10p");
    EXPECT_EQ(load_element(Load::Upper, 3.3), "rload pad upper 50\nvupper upper 0 2.31");
    EXPECT_EQ(load_element(Load::Upper, 3.0), "rload pad upper 50\nvupper upper 0 2.1");
    EXPECT_EQ(load_element(Load::Upper, 3.6), "rload pad upper 50\nvupper upper 0 2.52");
}

// worst-of picks

TEST(WorstIndex, GreatestInBothOrders)
{
    EXPECT_EQ(worst_index({1.0, 2.0}), 1u);
    EXPECT_EQ(worst_index({2.0, 1.0}), 0u);
    EXPECT_EQ(worst_index({0.5, 3.0, 1.0}), 1u);
    EXPECT_EQ(worst_index({1.0, 1.0}), 0u);
    EXPECT_THROW(worst_index({}), Error);
}

// slope ratio: 5 % of the .measure slope or 2 ps/V, whichever is larger

TEST(SlopeRatio, PercentBranchJustInsideAndPast)
{
    EXPECT_NEAR(slope_ratio(100.0, 104.99), 0.998, 1e-9);
    EXPECT_LT(slope_ratio(100.0, 104.99), 1.0);
    EXPECT_GT(slope_ratio(100.0, 105.01), 1.0);
    EXPECT_LT(slope_ratio(-100.0, -95.01), 1.0);
    EXPECT_GT(slope_ratio(-100.0, -94.99), 1.0);
}

TEST(SlopeRatio, FloorBranchJustInsideAndPast)
{
    EXPECT_LT(slope_ratio(10.0, 11.99), 1.0);
    EXPECT_GT(slope_ratio(10.0, 12.01), 1.0);
    EXPECT_LT(slope_ratio(0.0, -1.99), 1.0);
    EXPECT_GT(slope_ratio(0.0, -2.01), 1.0);
}

TEST(SlopeRatio, SwappedSenseFails)
{
    EXPECT_GT(slope_ratio(100.0, -100.0), 30.0);
    EXPECT_THROW(slope_ratio(std::nan(""), 1.0), Error);
}

TEST(SlopeFigure, WorstLoadInBothOrders)
{
    SweepResult good = linear_sweep(Load::Vss, 100, 100.5);
    SweepResult bad = linear_sweep(Load::Fixed, 100, 108);
    std::vector<SlopeFigure> figures;
    for (Method method : methods) {
        figures.push_back(slope_figure({good, bad}, Edge::Rise, method));
        figures.push_back(slope_figure({bad, good}, Edge::Rise, method));
    }
    for (const SlopeFigure& figure : figures) {
        ASSERT_TRUE(figure.measured);
        EXPECT_EQ(figure.worst_load, "fixed");
        EXPECT_NEAR(figure.ratio, 8.0 / 5.0, 1e-9);
        EXPECT_NEAR(figure.error_ps_per_v, 8.0, 1e-9);
    }
}

TEST(SlopeFigure, NotApplicableLoadIsSkippedAndAllMissingIsNotMeasured)
{
    SweepResult short_sweep = linear_sweep(Load::Var, 100, 300, 4);
    SweepResult good = linear_sweep(Load::Vss, 100, 101);
    SlopeFigure figure = slope_figure({short_sweep, good}, Edge::Fall, Method::B);
    ASSERT_TRUE(figure.measured);
    EXPECT_EQ(figure.worst_load, "vss");
    EXPECT_FALSE(figure.loads[0].applicable);
    EXPECT_NE(figure.loads[0].reason.find("4 valid points"), std::string::npos);

    SlopeFigure none = slope_figure({short_sweep}, Edge::Fall, Method::B);
    EXPECT_FALSE(none.measured);
}

TEST(SlopeFigure, ExcludedPointsStayOutOfTheFit)
{
    SweepResult sweep = linear_sweep(Load::Vss, 100, 100);
    sweep.points[3].rise.c.meas = 1e-6;
    sweep.points[3].rise.c.own = 1e-6;
    sweep.points[3].rise.c.excluded = "pad not settled before the edge";
    SlopeFigure figure = slope_figure({sweep}, Edge::Rise, Method::C);
    ASSERT_TRUE(figure.measured);
    EXPECT_NEAR(figure.loads[0].slope_measure, 100, 1e-6);

    // the other methods keep that point
    SlopeFigure other = slope_figure({sweep}, Edge::Rise, Method::A);
    EXPECT_EQ(other.loads[0].slope_measure, other.loads[0].slope_measure);
    EXPECT_NEAR(other.loads[0].slope_measure, 100, 1e-6);
}

// var level

TEST(VarLevel, WorstPointInBothOrders)
{
    SweepResult sweep = linear_sweep(Load::Var, 0, 0, 3);
    sweep.points[1].high_level = sweep.points[1].point.iovdd - 0.004;
    sweep.points[2].high_level = sweep.points[2].point.iovdd + 0.006;
    LevelFigure level = var_level_figure(sweep);
    EXPECT_NEAR(level.worst_mv, 6.0, 1e-9);
    EXPECT_DOUBLE_EQ(level.at_iovdd, sweep.points[2].point.iovdd);

    std::swap(sweep.points[1], sweep.points[2]);
    level = var_level_figure(sweep);
    EXPECT_NEAR(level.worst_mv, 6.0, 1e-9);
}

TEST(VarLevel, OtherLoadOrEmptySweepFails)
{
    EXPECT_THROW(var_level_figure(linear_sweep(Load::Fixed, 0, 0, 3)), Error);
    SweepResult empty;
    empty.load = Load::Var;
    EXPECT_THROW(var_level_figure(empty), Error);
}

// supplies and header

TEST(Supplies, ReadFromTheKitsTypicalLiberty)
{
    Supplies supplies = read_supplies(typical_liberty_path());
    EXPECT_DOUBLE_EQ(supplies.vdd, 1.2);
    EXPECT_DOUBLE_EQ(supplies.iovdd, 3.3);
    EXPECT_DOUBLE_EQ(supplies.temp, 25);
}

TEST(Supplies, MissingOrGarbledLibertyFails)
{
    EXPECT_THROW(read_supplies(test::case_path("study/missing.lib")), Error);
    try {
        read_supplies(test::case_path("study/no_iovdd.lib"));
        FAIL() << "a Liberty file without voltage_map (iovdd) was read";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("no_iovdd.lib"), std::string::npos);
        EXPECT_NE(std::string(error.what()).find("iovdd"), std::string::npos);
    }
}

// pending list

TEST(Pending, AccuracyRowUnderASignoffKeyFails)
{
    std::vector<PendingRow> rows = read_pending(test::case_path("study/pending_accuracy"));
    std::vector<std::string> violations = pending_violations(rows);
    ASSERT_EQ(violations.size(), 4u);
    EXPECT_NE(violations[0].find("sg13g2_IOPadOut4mA.slope_a_rise"), std::string::npos);
    EXPECT_NE(violations[1].find("sg13g2_IOPadInOut30mA.vss_slope_b_fall"), std::string::npos);
    EXPECT_NE(violations[2].find("psij:spec:*"), std::string::npos);
    EXPECT_NE(violations[3].find("psij_all:spec"), std::string::npos);
}

TEST(Pending, OwnRowsAndOtherRowsPass)
{
    std::vector<PendingRow> rows = read_pending(test::case_path("study/pending_clean"));
    EXPECT_EQ(rows.size(), 4u);
    EXPECT_TRUE(pending_violations(rows).empty());
}

TEST(Pending, AccuracyStems)
{
    for (const char* row : {"slope_a_rise", "sg13g2_IOPadOut4mA.slope_b_fall", "sg13g2_IOPadOut4mA.vss_slope_c_rise",
                            "vss_slope_a_fall", "solver_rise", "playback_fall",
                            "unseen_rise", "kit_median_fall_pct", "ibis_pulldown_pct", "ibis_pullup_pct", "k_end_rise"})
        EXPECT_TRUE(is_accuracy_row(row)) << row;
    for (const char* row : {"var_level_mv", "sg13g2_IOPadOut4mA.sink_ma", "source_ma", "slopes", "kit_settle", "vss_level",
                            "sg13g2_IOPadOut4mA.vss_sink_ma"})
        EXPECT_FALSE(is_accuracy_row(row)) << row;
}

TEST(Pending, MissingOrGarbledListFails)
{
    EXPECT_THROW(read_pending(test::case_path("study/pending_missing")), ParseError);
    try {
        read_pending(test::case_path("study/pending_garbled"));
        FAIL() << "a row without a reason was read";
    } catch (const ParseError& error) {
        EXPECT_EQ(error.line(), 2);
    }
    EXPECT_THROW(read_pending(test::case_path("study/pending_bad_key")), ParseError);
}

TEST(Pending, TheProjectsListHoldsNoAccuracyRow)
{
    std::vector<PendingRow> rows = read_pending(project_root() + "/signoff/pending");
    EXPECT_FALSE(rows.empty());
    EXPECT_TRUE(pending_violations(rows).empty());
}

// report and model-side table

TEST(PsijReport, ListsPointsWithoutADelay)
{
    PadStudy study;
    study.pad.name = "pad";
    study.vddq = {linear_sweep(Load::Var, 100, 100)};
    study.vddq[0].points[1].fall.a.meas.reset();
    study.vddq[0].points[1].fall.a.own.reset();
    study.vddq[0].points[1].fall.a.excluded = "threshold outside 20 % to 80 % of the swing (swing 17.4 mV, threshold at 192.1 %)";
    std::string report = psij_report({study}, "test", {"pad_vddq_rise.png"}, "plots/");
    EXPECT_NE(report.find("| var | fall | (a) | 2.55 | threshold outside 20 % to 80 % of the swing (swing 17.4 mV"), std::string::npos) << report;
    EXPECT_NE(report.find("![pad_vddq_rise.png](plots/pad_vddq_rise.png)"), std::string::npos);
    EXPECT_NE(report.find("Run test of 1 pad, 1 sweep deck, 0 of them taken from the run cache"), std::string::npos);
}

// the wider band is the study's +-300 mV scaled to the corner's nominal, nine points at every
// corner; a fixed 300 mV would hold seven points at 3.6 V
TEST(FitEdge, WiderBandScalesWithTheNominal)
{
    for (double nominal : {3.0, 3.3, 3.6}) {
        SCOPED_TRACE(nominal);
        SweepResult sweep;
        sweep.pad = "pad";
        sweep.load = Load::Vss;
        sweep.nominal = nominal;
        for (const SweepPoint& grid_point : vddq_points(nominal)) {
            PointResult point;
            point.point = grid_point;
            point.rise.settled = true;
            point.rise.a.usable = true;
            double offset = grid_point.iovdd - nominal;
            point.rise.a.meas = (500 + 100 * offset + 40 * offset * offset) * 1e-12;
            point.rise.a.own = point.rise.a.meas;
            sweep.points.push_back(point);
        }
        EdgeFits fits = fit_edge(sweep, Edge::Rise, Method::A, Route::Measure);
        ASSERT_TRUE(fits.band300.applicable) << fits.band300.reason;
        EXPECT_EQ(fits.band300.points, 9u);

        // a parabola's band residual grows with the square of the band's width
        double half = 0.3 * nominal / 3.3;
        EXPECT_GT(fits.band300.worst_residual, 0.5 * 40 * half * half * 0.5);
        EXPECT_TRUE(fits.band100.applicable);
        EXPECT_EQ(fits.band100.points, 5u);
    }
}

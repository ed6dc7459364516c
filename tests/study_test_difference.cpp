#include "playback/playback.h"
#include "playback/solver_playback.h"
#include "study/difference.h"

#include "common/error.h"
#include "common/text.h"
#include "playback_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using dd::measure::Edge;
using dd::playback::Circuit;
using dd::test::error_of;

namespace {

constexpr double nominal = 3.3;
constexpr double ps = 1e-12;
const std::string pad_name = "sg13g2_IOPadOut4mA";

constexpr Edge edges[] = {Edge::Rise, Edge::Fall};

EdgePoint& edge_of(PointResult& point, Edge edge)
{
    return edge == Edge::Rise ? point.rise : point.fall;
}

const EdgePoint& edge_of(const PointResult& point, Edge edge)
{
    return edge == Edge::Rise ? point.rise : point.fall;
}

MethodDelay& delay_of(PointResult& point, Edge edge, Method method)
{
    EdgePoint& edge_point = edge_of(point, edge);
    return method == Method::A ? edge_point.a : method == Method::B ? edge_point.b : edge_point.c;
}

double offset_from_nominal(const SweepResult& run, const PointResult& point)
{
    return point.point.swept - nominal_swept(run.sweep, run.nominal);
}

// every edge, method and route on a line of its own, to show a swap
double line_ps(double base_ps, double slope_ps_per_v, double offset, Edge edge, Method method, Route route)
{
    double shift = (edge == Edge::Fall ? 37 : 0) + (method == Method::B ? 11 : 0) + (route == Route::Own ? 0.2 : 0);
    return base_ps + shift + slope_ps_per_v * offset;
}

SweepResult hand_run(Sweep sweep, Load load, double base_ps, double slope_ps_per_v)
{
    SweepResult run;
    run.sweep = sweep;
    run.pad = pad_name;
    run.load = load;
    run.nominal = nominal;
    run.threshold_rise = 1.61;
    run.threshold_fall = 1.69;
    run.fraction_rise = 1.61 / nominal;
    run.fraction_fall = 1.69 / nominal;
    for (const SweepPoint& grid_point : sweep_points(sweep, nominal)) {
        PointResult point;
        point.point = grid_point;
        for (Edge edge : edges) {
            EdgePoint& edge_point = edge_of(point, edge);
            edge_point.low = grid_point.vss;
            edge_point.high = 0.5 * grid_point.iovdd;
            edge_point.settled = true;
            double fraction = edge == Edge::Rise ? run.fraction_rise : run.fraction_fall;
            for (Method method : {Method::A, Method::B}) {
                MethodDelay& delay = delay_of(point, edge, method);
                delay.threshold = method == Method::A ? (edge == Edge::Rise ? run.threshold_rise : run.threshold_fall)
                                                      : grid_point.vss + fraction * (grid_point.iovdd - grid_point.vss);
                delay.usable = true;
            }
        }
        run.points.push_back(point);
    }
    for (PointResult& point : run.points) {
        double offset = offset_from_nominal(run, point);
        for (Edge edge : edges) {
            for (Method method : {Method::A, Method::B}) {
                MethodDelay& delay = delay_of(point, edge, method);
                delay.meas = line_ps(base_ps, slope_ps_per_v, offset, edge, method, Route::Measure) * ps;
                delay.own = line_ps(base_ps, slope_ps_per_v, offset, edge, method, Route::Own) * ps;
            }
        }
    }
    return run;
}

// transistor run with (c) and gates
SweepResult transistor_run(Sweep sweep, Load load, double slope_ps_per_v = 120)
{
    SweepResult run = hand_run(sweep, load, 600, slope_ps_per_v);
    for (PointResult& point : run.points) {
        for (Edge edge : edges) {
            EdgePoint& edge_point = edge_of(point, edge);
            double value = (300 + 90 * offset_from_nominal(run, point)) * ps;
            for (MethodDelay* delay : {&edge_point.c, &edge_point.ngate.delay, &edge_point.pgate.delay}) {
                delay->threshold = 0.6;
                delay->usable = true;
                delay->meas = value;
                delay->own = value;
            }
            edge_point.ngate.settled = true;
            edge_point.pgate.settled = true;
        }
    }
    return run;
}

SweepResult playback_run(Sweep sweep, Load load, double slope_ps_per_v = 45)
{
    SweepResult run = hand_run(sweep, load, 520, slope_ps_per_v);
    for (PointResult& point : run.points) {
        for (Edge edge : edges) {
            EdgePoint& edge_point = edge_of(point, edge);
            edge_point.c.excluded = "an IBIS model holds no pre-driver";
            edge_point.ngate.delay.excluded = edge_point.c.excluded;
            edge_point.pgate.delay.excluded = edge_point.c.excluded;
        }
    }
    return run;
}

void exclude(MethodDelay& delay, const std::string& reason)
{
    delay.usable = false;
    delay.meas.reset();
    delay.own.reset();
    delay.excluded = reason;
}

PointResult& point_at(SweepResult& run, double swept)
{
    for (PointResult& point : run.points) {
        if (std::fabs(point.point.swept - swept) < 1e-9)
            return point;
    }
    throw Error("no point at " + spice_number(swept));
}

// route slopes of one method
void set_slopes(SweepResult& run, Method method, double by_measure, double by_own)
{
    for (PointResult& point : run.points) {
        double offset = offset_from_nominal(run, point);
        for (Edge edge : edges) {
            MethodDelay& delay = delay_of(point, edge, method);
            if (!delay.excluded.empty())
                continue;
            delay.meas = (600 + by_measure * offset) * ps;
            delay.own = (600 + by_own * offset) * ps;
        }
    }
}

// only the listed points kept
void keep_only(SweepResult& run, Method method, const std::vector<double>& kept)
{
    for (PointResult& point : run.points) {
        bool keep = false;
        for (double swept : kept)
            keep = keep || std::fabs(point.point.swept - swept) < 1e-9;
        if (keep)
            continue;
        for (Edge edge : edges)
            exclude(delay_of(point, edge, method), "threshold outside 20 % to 80 % of the swing (swing 17.4 mV)");
    }
}

// (d) over a flat playback
SweepResult difference_with(Load load, double a_measure, double a_own, double b_measure, double b_own)
{
    SweepResult transistor = transistor_run(Sweep::Vddq, load);
    set_slopes(transistor, Method::A, a_measure, a_own);
    set_slopes(transistor, Method::B, b_measure, b_own);
    return difference_sweep(transistor, playback_run(Sweep::Vddq, load, 0));
}

// printed figures by name
std::map<std::string, std::vector<double>> figures_of(const std::string& text)
{
    std::map<std::string, std::vector<double>> figures;
    for (const std::string& line : test::lines_of(text)) {
        std::size_t equals = line.find(" = ");
        if (!line.empty() && line[0] != '#' && equals != std::string::npos)
            figures[line.substr(0, equals)].push_back(std::stod(line.substr(equals + 3)));
    }
    return figures;
}

std::map<std::string, std::size_t> figure_counts(const std::string& text)
{
    std::map<std::string, std::size_t> counts;
    for (const auto& [name, values] : figures_of(text))
        counts[name] = values.size();
    return counts;
}

std::string printed(const PadStudy& study)
{
    std::ostringstream out;
    print_difference_figures(out, study);
    return out.str();
}

PadStudy transistor_study()
{
    PadStudy study;
    study.pad.name = pad_name;
    for (Load load : sweep_loads(Sweep::Vddq))
        study.vddq.push_back(transistor_run(Sweep::Vddq, load));
    for (Load load : sweep_loads(Sweep::Vss))
        study.vss.push_back(transistor_run(Sweep::Vss, load, -80));
    return study;
}

// playback of the chosen sweeps
playback::PlaybackResult played_back(const std::vector<Sweep>& sweeps)
{
    playback::PlaybackResult result;
    result.pad = pad_name;
    for (Sweep sweep : sweeps) {
        for (Load load : sweep_loads(sweep))
            result.playback.push_back(playback_run(sweep, load, sweep == Sweep::Vddq ? 45 : -30));
    }
    for (Load load : unseen_loads) {
        SweepResult unseen = playback_run(Sweep::Vddq, load);
        unseen.points.resize(1);
        result.playback.push_back(unseen);
    }
    return result;
}

}

// method (d) point by point

TEST(DifferenceSweep, TransistorLessPlaybackByBothRoutes)
{
    SweepResult transistor = transistor_run(Sweep::Vddq, Load::Fixed);
    SweepResult played = playback_run(Sweep::Vddq, Load::Fixed);
    SweepResult difference = difference_sweep(transistor, played);

    EXPECT_EQ(difference.pad, pad_name);
    EXPECT_EQ(difference.sweep, Sweep::Vddq);
    EXPECT_EQ(difference.load, Load::Fixed);
    ASSERT_EQ(difference.points.size(), transistor.points.size());
    for (std::size_t i = 0; i < difference.points.size(); ++i) {
        EXPECT_EQ(difference.points[i].point.index, transistor.points[i].point.index);
        for (Edge edge : edges) {
            for (Method method : {Method::A, Method::B}) {
                const MethodDelay& bench = delay_of(transistor.points[i], edge, method);
                const MethodDelay& ibis = delay_of(played.points[i], edge, method);
                const MethodDelay& delay = delay_of(difference.points[i], edge, method);
                std::string where = "point " + std::to_string(i) + " " + measure::edge_name(edge) + " " + method_name(method);
                ASSERT_TRUE(delay.meas) << where;
                ASSERT_TRUE(delay.own) << where;
                EXPECT_EQ(*delay.meas, *bench.meas - *ibis.meas) << where;
                EXPECT_EQ(*delay.own, *bench.own - *ibis.own) << where;
                EXPECT_EQ(delay.threshold, bench.threshold) << where;
                EXPECT_TRUE(delay.excluded.empty()) << where;
            }
        }
    }

    // 600 ps + 120 ps/V less 520 ps + 45 ps/V
    const PointResult& low = point_at(difference, 2.55);
    EXPECT_NEAR(*low.rise.a.meas / ps, 80 - 75 * 0.75, 1e-9);
    EXPECT_NEAR(*low.fall.b.own / ps, 80 - 75 * 0.75, 1e-9);
}

TEST(DifferenceSweep, SlopeIsTransistorLessPlaybackSlope)
{
    PadStudy study = transistor_study();
    playback::add_playback(study, played_back({Sweep::Vddq, Sweep::Vss}));
    add_difference(study);
    for (Edge edge : edges) {
        for (Route route : {Route::Measure, Route::Own}) {
            EXPECT_NEAR(study_fits(study, Sweep::Vddq, Load::Var, edge, StudyMethod::DA, route).span.slope, 120 - 45, 1e-6);
            EXPECT_NEAR(study_fits(study, Sweep::Vddq, Load::Vss, edge, StudyMethod::DB, route).band100.slope, 120 - 45, 1e-6);
            EXPECT_NEAR(study_fits(study, Sweep::Vss, Load::Fixed, edge, StudyMethod::DA, route).band100.slope, -80 + 30, 1e-6);
            EXPECT_NEAR(study_fits(study, Sweep::Vddq, Load::Vss, edge, StudyMethod::A, route).span.slope, 120, 1e-6);
            EXPECT_NEAR(study_fits(study, Sweep::Vss, Load::Vss, edge, StudyMethod::C, route).span.slope, 90, 1e-6);
        }
    }
}

TEST(DifferenceSweep, PointExcludedInTheTransistorRun)
{
    SweepResult transistor = transistor_run(Sweep::Vddq, Load::Fixed);
    exclude(point_at(transistor, 2.55).rise.a, "threshold outside 20 % to 80 % of the swing (swing 17.4 mV, threshold at 92.5 %)");
    SweepResult difference = difference_sweep(transistor, playback_run(Sweep::Vddq, Load::Fixed));

    const PointResult& point = point_at(difference, 2.55);
    EXPECT_FALSE(point.rise.a.meas);
    EXPECT_FALSE(point.rise.a.own);
    EXPECT_FALSE(point.rise.a.usable);
    EXPECT_EQ(point.rise.a.excluded, "transistor run: threshold outside 20 % to 80 % of the swing (swing 17.4 mV, threshold at 92.5 %)");
    EXPECT_TRUE(point.rise.b.meas);
    EXPECT_TRUE(point.fall.a.own);
    EXPECT_EQ(fit_edge(difference, Edge::Rise, Method::A, Route::Own).span.points, difference.points.size() - 1);
}

TEST(DifferenceSweep, PointExcludedInThePlayback)
{
    SweepResult played = playback_run(Sweep::Vss, Load::Vss);
    MethodDelay& lost = point_at(played, 0.25).fall.b;
    lost.excluded = "no crossing of 1.8 V within the 15 ns run: the pad fell by 0.120 V from 1.900 V and stayed above it";
    lost.meas.reset();
    lost.own.reset();
    SweepResult difference = difference_sweep(transistor_run(Sweep::Vss, Load::Vss), played);

    const PointResult& point = point_at(difference, 0.25);
    EXPECT_FALSE(point.fall.b.meas);
    EXPECT_FALSE(point.fall.b.own);
    EXPECT_EQ(point.fall.b.excluded, "IBIS playback: " + lost.excluded);
    EXPECT_TRUE(point.fall.a.meas);
    EXPECT_TRUE(point.rise.b.meas);
}

TEST(DifferenceSweep, PlaybackLeftOutOfTheSwingGivesNoDelayEither)
{
    SweepResult played = playback_run(Sweep::Vddq, Load::Vss);
    MethodDelay& outside = point_at(played, 3.2).rise.a;
    outside.usable = false;
    outside.excluded = "threshold outside 20 % to 80 % of the playback's swing";
    SweepResult difference = difference_sweep(transistor_run(Sweep::Vddq, Load::Vss), played);
    EXPECT_FALSE(point_at(difference, 3.2).rise.a.meas);
    EXPECT_EQ(point_at(difference, 3.2).rise.a.excluded, "IBIS playback: threshold outside 20 % to 80 % of the playback's swing");
}

TEST(DifferenceSweep, KeptDelayWithoutAValueThrows)
{
    SweepResult played = playback_run(Sweep::Vddq, Load::Vss);
    point_at(played, 3.35).fall.a.meas.reset();
    std::string message = error_of([&] { difference_sweep(transistor_run(Sweep::Vddq, Load::Vss), played); });
    EXPECT_NE(message.find("lacks its .measure or own crossing value"), std::string::npos) << message;
}

// thresholds agree to 1e-9 of the larger level (1.65 V here), in either direction

TEST(DifferenceSweep, ThresholdsThatDifferThrow)
{
    for (double step : {2e-9, -2e-9}) {
        for (Method method : {Method::A, Method::B}) {
            SweepResult played = playback_run(Sweep::Vddq, Load::Vss);
            delay_of(point_at(played, 3.4), Edge::Rise, method).threshold += step;
            std::string message = error_of([&] { difference_sweep(transistor_run(Sweep::Vddq, Load::Vss), played); });
            EXPECT_NE(message.find("the transistor run is measured at"), std::string::npos) << message;
            EXPECT_NE(message.find(method == Method::A ? "(d-a)" : "(d-b)"), std::string::npos) << message;

            SweepResult bench = transistor_run(Sweep::Vddq, Load::Vss);
            delay_of(point_at(bench, 3.4), Edge::Fall, method).threshold += step;
            EXPECT_NE(error_of([&] { difference_sweep(bench, playback_run(Sweep::Vddq, Load::Vss)); }), "no error");
        }
    }
}

TEST(DifferenceSweep, ThresholdsWithinRoundingAgree)
{
    for (double step : {1e-9, -1e-9}) {
        SweepResult played = playback_run(Sweep::Vddq, Load::Vss);
        point_at(played, 3.4).rise.a.threshold += step;
        point_at(played, 3.4).fall.b.threshold -= step;
        EXPECT_EQ(error_of([&] { difference_sweep(transistor_run(Sweep::Vddq, Load::Vss), played); }), "no error");
    }
}

TEST(DifferenceSweep, MismatchedRunsThrow)
{
    SweepResult transistor = transistor_run(Sweep::Vddq, Load::Vss);
    auto fails = [&](const SweepResult& played, const std::string& expected) {
        std::string message = error_of([&] { difference_sweep(transistor, played); });
        EXPECT_NE(message.find(expected), std::string::npos) << message;
    };

    SweepResult other_pad = playback_run(Sweep::Vddq, Load::Vss);
    other_pad.pad = "sg13g2_IOPadInOut30mA";
    fails(other_pad, "was given the IBIS playback of sg13g2_IOPadInOut30mA vddq vss");

    SweepResult other_load = playback_run(Sweep::Vddq, Load::Fixed);
    fails(other_load, "was given the IBIS playback of sg13g2_IOPadOut4mA vddq fixed");

    SweepResult other_sweep = playback_run(Sweep::Vss, Load::Vss);
    fails(other_sweep, "was given the IBIS playback of sg13g2_IOPadOut4mA vss vss");

    SweepResult short_run = playback_run(Sweep::Vddq, Load::Vss);
    short_run.points.pop_back();
    fails(short_run, "the transistor run has 15 points and the IBIS playback 14");

    SweepResult moved = playback_run(Sweep::Vddq, Load::Vss);
    moved.points[4].point.index = 9;
    fails(moved, "point 04 of the transistor run meets point 09 of the IBIS playback");

    SweepResult shifted = playback_run(Sweep::Vddq, Load::Vss);
    shifted.points[4].point.iovdd += 0.05;
    fails(shifted, "point 04 of the transistor run meets point 04 of the IBIS playback");

    SweepResult swapped = playback_run(Sweep::Vddq, Load::Vss);
    std::swap(swapped.points[1], swapped.points[2]);
    fails(swapped, "point 01 of the transistor run meets point 02 of the IBIS playback");
}

TEST(DifferenceSweep, MethodCHasNoDelay)
{
    SweepResult difference = difference_sweep(transistor_run(Sweep::Vss, Load::Fixed), playback_run(Sweep::Vss, Load::Fixed));
    for (const PointResult& point : difference.points) {
        for (Edge edge : edges) {
            const EdgePoint& edge_point = edge_of(point, edge);
            for (const MethodDelay* delay : {&edge_point.c, &edge_point.ngate.delay, &edge_point.pgate.delay}) {
                EXPECT_FALSE(delay->meas);
                EXPECT_FALSE(delay->own);
                EXPECT_FALSE(delay->excluded.empty());
            }
        }
    }
    EdgeFits fits = fit_edge(difference, Edge::Rise, Method::C, Route::Measure);
    EXPECT_FALSE(fits.span.applicable);
    EXPECT_FALSE(fits.band100.applicable);
}

// study methods and their sweeps

TEST(StudySweep, DifferenceMethodsTakeTheDifferenceSweep)
{
    PadStudy study = transistor_study();
    EXPECT_EQ(study_sweep(study, Sweep::Vddq, Load::Vss, StudyMethod::DA), nullptr);
    std::string message = error_of([&] { study_fits(study, Sweep::Vss, Load::Fixed, Edge::Rise, StudyMethod::DB, Route::Own); });
    EXPECT_NE(message.find("has no vss sweep into the fixed load for method (d-b)"), std::string::npos) << message;

    playback::add_playback(study, played_back({Sweep::Vddq, Sweep::Vss}));
    add_difference(study);
    EXPECT_EQ(study_sweep(study, Sweep::Vddq, Load::Fixed, StudyMethod::DA), &study.difference_vddq[1]);
    EXPECT_EQ(study_sweep(study, Sweep::Vss, Load::Fixed, StudyMethod::DB), &study.difference_vss[1]);
    EXPECT_EQ(study_sweep(study, Sweep::Vss, Load::Fixed, StudyMethod::C), &study.vss[1]);
    EXPECT_EQ(study_sweep(study, Sweep::Vddq, Load::Var, StudyMethod::A), &study.vddq[2]);
    EXPECT_EQ(study_sweep(study, Sweep::Vss, Load::Var, StudyMethod::DA), nullptr);
    EXPECT_STREQ(study_method_name(StudyMethod::DA), "d-a");
    EXPECT_STREQ(study_method_name(StudyMethod::DB), "d-b");
}

// the (d) slope figure: worst over the loads and over the thresholds of (a) and (b)

TEST(DifferenceSlopeFigure, WorseOfTheTwoThresholdsInEitherOrder)
{
    // against 5 ps/V allowed at 100 ps/V: 3 ps/V is 0.6 and 8 ps/V is 1.6
    SlopeFigure b_worse = difference_slope_figure({difference_with(Load::Vss, 100, 103, 100, 108)}, Edge::Rise);
    ASSERT_TRUE(b_worse.measured);
    EXPECT_EQ(b_worse.method, Method::B);
    EXPECT_NEAR(b_worse.ratio, 1.6, 1e-6);
    EXPECT_NEAR(b_worse.error_ps_per_v, 8, 1e-6);

    SlopeFigure a_worse = difference_slope_figure({difference_with(Load::Vss, 100, 108, 100, 103)}, Edge::Fall);
    ASSERT_TRUE(a_worse.measured);
    EXPECT_EQ(a_worse.method, Method::A);
    EXPECT_NEAR(a_worse.ratio, 1.6, 1e-6);
    EXPECT_EQ(a_worse.edge, Edge::Fall);
}

TEST(DifferenceSlopeFigure, WorstLoadInEitherOrder)
{
    SweepResult mild = difference_with(Load::Vss, 100, 101, 100, 102);
    SweepResult bad = difference_with(Load::Fixed, 100, 100, 100, 106);
    for (const std::vector<SweepResult>& loads : {std::vector<SweepResult>{mild, bad}, std::vector<SweepResult>{bad, mild}}) {
        SlopeFigure figure = difference_slope_figure(loads, Edge::Rise);
        ASSERT_TRUE(figure.measured);
        EXPECT_EQ(figure.worst_load, "fixed");
        EXPECT_EQ(figure.method, Method::B);
        EXPECT_NEAR(figure.ratio, 1.2, 1e-6);
    }
}

// the 2 ps/V floor below 40 ps/V, the 5 % rule above it

TEST(DifferenceSlopeFigure, RatioAroundOne)
{
    EXPECT_LT(difference_slope_figure({difference_with(Load::Vss, 10, 11.99, 10, 8.01)}, Edge::Rise).ratio, 1.0);
    EXPECT_GT(difference_slope_figure({difference_with(Load::Vss, 10, 12.01, 10, 10)}, Edge::Rise).ratio, 1.0);
    EXPECT_GT(difference_slope_figure({difference_with(Load::Vss, 10, 10, 10, 7.99)}, Edge::Rise).ratio, 1.0);
    EXPECT_LT(difference_slope_figure({difference_with(Load::Vss, 200, 209.9, 200, 200)}, Edge::Fall).ratio, 1.0);
    EXPECT_GT(difference_slope_figure({difference_with(Load::Vss, 200, 200, 200, 189.9)}, Edge::Fall).ratio, 1.0);
}

TEST(DifferenceSlopeFigure, OneThresholdNotApplicable)
{
    // the worse slope sits at the threshold that has too few points, so the other must be taken
    SweepResult a_lost = difference_with(Load::Vss, 100, 110, 100, 103);
    keep_only(a_lost, Method::A, {2.55, 3.3, 3.9, 4.05});
    SlopeFigure from_b = difference_slope_figure({a_lost}, Edge::Rise);
    ASSERT_TRUE(from_b.measured);
    EXPECT_EQ(from_b.method, Method::B);
    EXPECT_NEAR(from_b.ratio, 0.6, 1e-6);

    SweepResult b_lost = difference_with(Load::Vss, 100, 103, 100, 110);
    keep_only(b_lost, Method::B, {2.55, 3.3, 3.9, 4.05});
    SlopeFigure from_a = difference_slope_figure({b_lost}, Edge::Rise);
    ASSERT_TRUE(from_a.measured);
    EXPECT_EQ(from_a.method, Method::A);
    EXPECT_NEAR(from_a.ratio, 0.6, 1e-6);
}

TEST(DifferenceSlopeFigure, NeitherThresholdApplicable)
{
    SweepResult lost = difference_with(Load::Fixed, 100, 110, 100, 103);
    keep_only(lost, Method::A, {2.55, 3.3, 3.9, 4.05});
    keep_only(lost, Method::B, {3.2, 3.25, 3.3, 3.35, 3.4});
    SlopeFigure figure = difference_slope_figure({lost}, Edge::Fall);
    EXPECT_FALSE(figure.measured);
    EXPECT_EQ(figure.reason, "no load gave a (d) fit at the threshold of (a) or of (b)");
    EXPECT_EQ(figure.ratio, 0);
}

// five points fit, four do not

TEST(DifferenceSlopeFigure, FivePointRuleAtItsLimit)
{
    SweepResult five = difference_with(Load::Vss, 100, 110, 100, 103);
    keep_only(five, Method::A, {2.55, 2.7, 3.3, 3.9, 4.05});
    SlopeFigure figure = slope_figure({five}, Edge::Rise, Method::A);
    ASSERT_TRUE(figure.loads.front().applicable);
    EXPECT_NEAR(figure.ratio, 2.0, 1e-6);

    SweepResult four = difference_with(Load::Vss, 100, 110, 100, 103);
    keep_only(four, Method::A, {2.55, 3.3, 3.9, 4.05});
    SlopeFigure short_figure = slope_figure({four}, Edge::Rise, Method::A);
    EXPECT_FALSE(short_figure.loads.front().applicable);
    EXPECT_EQ(short_figure.loads.front().reason, "4 valid points, at least 5 needed");
}

TEST(PrintDifferenceFigures, LoadBelowTheFivePointRuleIsNotApplicable)
{
    PadStudy study;
    study.pad.name = pad_name;
    SweepResult vss = difference_with(Load::Vss, 100, 110, 100, 103);
    keep_only(vss, Method::A, {2.55, 3.3, 3.9, 4.05});
    keep_only(vss, Method::B, {3.2, 3.25, 3.3, 3.35, 3.4});
    study.difference_vddq = {vss, difference_with(Load::Fixed, 100, 101, 100, 101)};

    std::string text = printed(study);
    EXPECT_NE(text.find("# psij_da_rise_vss: not applicable, 4 valid points, at least 5 needed\n"), std::string::npos) << text;
    EXPECT_NE(text.find("# psij_db_fall_vss: not applicable, valid points cover 0.20 V of a 1.50 V span, at least half needed\n"),
              std::string::npos)
        << text;
    std::map<std::string, std::size_t> counts = figure_counts(text);
    for (const char* stem : {"psij_da_rise_vss", "psij_da_fall_vss", "psij_db_rise_vss", "psij_db_fall_vss"}) {
        EXPECT_EQ(counts[std::string(stem) + "_measure"], 0u) << stem;
        EXPECT_EQ(counts[std::string(stem) + "_own"], 0u) << stem;
    }
    EXPECT_EQ(counts["psij_da_rise_fixed_measure"], 1u);

    // the fixed load alone carries the row: 1 ps/V against the 5 ps/V allowed
    std::map<std::string, std::vector<double>> figures = figures_of(text);
    ASSERT_EQ(figures["slope_d_rise"].size(), 1u);
    EXPECT_NEAR(figures["slope_d_rise"].front(), 0.2, 1e-5);
    EXPECT_NEAR(figures["slope_d_rise_error"].front(), 1, 1e-5);
}

TEST(PrintDifferenceFigures, NoApplicableLoadPrintsNoNumber)
{
    PadStudy study;
    study.pad.name = pad_name;
    SweepResult lost = difference_with(Load::Vss, 100, 110, 100, 103);
    keep_only(lost, Method::A, {2.55, 3.3, 3.9, 4.05});
    keep_only(lost, Method::B, {2.55, 3.3, 3.9, 4.05});
    study.difference_vddq = {lost};

    std::string text = printed(study);
    EXPECT_NE(text.find("# slope_d_rise: not measured, no load gave a (d) fit at the threshold of (a) or of (b)\n"), std::string::npos)
        << text;
    std::map<std::string, std::size_t> counts = figure_counts(text);
    EXPECT_EQ(counts["slope_d_rise"], 0u);
    EXPECT_EQ(counts["slope_d_rise_error"], 0u);
    EXPECT_EQ(counts["slope_d_fall"], 0u);
}

// rows of the playback part

TEST(PrintDifferenceFigures, FourRowsOnceEach)
{
    PadStudy study = transistor_study();
    playback::add_playback(study, played_back({Sweep::Vddq, Sweep::Vss}));
    add_difference(study);
    std::string text = printed(study);
    std::map<std::string, std::size_t> counts = figure_counts(text);
    for (const char* row : {"slope_d_rise", "slope_d_fall", "vss_slope_d_rise", "vss_slope_d_fall"}) {
        EXPECT_EQ(counts[row], 1u) << row;
        EXPECT_EQ(counts[std::string(row) + "_error"], 1u) << row;
    }
    EXPECT_EQ(counts["psij_da_rise_var_measure"], 1u);
    EXPECT_EQ(counts["vss_psij_db_fall_fixed_own"], 1u);
    EXPECT_EQ(counts["vss_psij_da_rise_var_measure"], 0u);
    EXPECT_EQ(text.find('#'), std::string::npos) << text;

    // the own route is 0.2 ps late at every point, which moves no slope
    std::map<std::string, std::vector<double>> figures = figures_of(text);
    EXPECT_NEAR(figures["slope_d_rise"].at(0), 0, 1e-6);
    EXPECT_NEAR(figures["vss_slope_d_fall_error"].at(0), 0, 1e-6);
    EXPECT_NEAR(figures["psij_da_rise_vss_measure"].at(0), 75, 1e-6);
    EXPECT_NEAR(figures["psij_db_fall_var_own"].at(0), 75, 1e-6);
    EXPECT_NEAR(figures["vss_psij_da_fall_vss_own"].at(0), -50, 1e-6);
    EXPECT_NEAR(figures["vss_psij_db_rise_fixed_measure"].at(0), -50, 1e-6);
}

TEST(PrintDifferenceFigures, StudyWithoutPlaybackPrintsNoRow)
{
    std::string text = printed(transistor_study());
    EXPECT_TRUE(figure_counts(text).empty()) << text;
    EXPECT_NE(text.find("# slope_d_rise: not measured, the vddq sweep was not played back\n"), std::string::npos) << text;
    EXPECT_NE(text.find("# vss_slope_d_fall: not measured, the vss sweep was not played back\n"), std::string::npos) << text;
}

TEST(PrintDifferenceFigures, VssSweepNotPlayedBackPrintsItsRowsNot)
{
    PadStudy study = transistor_study();
    playback::add_playback(study, played_back({Sweep::Vddq}));
    add_difference(study);
    std::map<std::string, std::size_t> counts = figure_counts(printed(study));
    EXPECT_EQ(counts["slope_d_rise"], 1u);
    EXPECT_EQ(counts["slope_d_fall"], 1u);
    EXPECT_EQ(counts["vss_slope_d_rise"], 0u);
    EXPECT_EQ(counts["vss_slope_d_fall"], 0u);
}

// playback into the pad study

TEST(AddPlayback, FillsTheIbisSweepsAndClearsMethodD)
{
    PadStudy study = transistor_study();
    playback::PlaybackResult result = played_back({Sweep::Vddq, Sweep::Vss});
    playback::add_playback(study, result);
    add_difference(study);
    playback::add_playback(study, result);

    ASSERT_EQ(study.ibis_vddq.size(), 3u);
    ASSERT_EQ(study.ibis_vss.size(), 2u);
    EXPECT_TRUE(study.difference_vddq.empty());
    EXPECT_TRUE(study.difference_vss.empty());
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (std::size_t i = 0; i < study.sweeps(sweep).size(); ++i) {
            EXPECT_EQ(study.ibis(sweep)[i].load, study.sweeps(sweep)[i].load);
            EXPECT_EQ(study.ibis(sweep)[i].sweep, sweep);
        }
    }
}

TEST(AddDifference, OneDifferenceSweepATransistorLoad)
{
    PadStudy study = transistor_study();
    playback::add_playback(study, played_back({Sweep::Vddq, Sweep::Vss}));
    add_difference(study);
    add_difference(study);

    ASSERT_EQ(study.difference_vddq.size(), 3u);
    ASSERT_EQ(study.difference_vss.size(), 2u);
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (std::size_t i = 0; i < study.sweeps(sweep).size(); ++i) {
            const SweepResult& transistor = study.sweeps(sweep)[i];
            const SweepResult& difference = study.difference(sweep)[i];
            EXPECT_EQ(difference.load, transistor.load);
            EXPECT_EQ(*difference.points[3].fall.b.meas,
                      *transistor.points[3].fall.b.meas - *study.ibis(sweep)[i].points[3].fall.b.meas);
        }
    }
}

TEST(AddDifference, PairsTheLoadsWhateverTheirOrder)
{
    PadStudy study = transistor_study();
    playback::add_playback(study, played_back({Sweep::Vddq}));
    std::reverse(study.ibis_vddq.begin(), study.ibis_vddq.end());
    add_difference(study);
    ASSERT_EQ(study.difference_vddq.size(), 3u);
    for (std::size_t i = 0; i < study.vddq.size(); ++i) {
        const SweepResult* played = playback::run_of(study.ibis_vddq, Sweep::Vddq, study.vddq[i].load);
        ASSERT_NE(played, nullptr);
        EXPECT_EQ(study.difference_vddq[i].load, study.vddq[i].load);
        EXPECT_EQ(*study.difference_vddq[i].points[3].rise.a.meas, *study.vddq[i].points[3].rise.a.meas - *played->points[3].rise.a.meas);
    }
}

TEST(AddDifference, OnlyTheVddqSweepPlayedBack)
{
    PadStudy study = transistor_study();
    playback::add_playback(study, played_back({Sweep::Vddq}));
    add_difference(study);
    EXPECT_EQ(study.difference_vddq.size(), 3u);
    EXPECT_TRUE(study.ibis_vss.empty());
    EXPECT_TRUE(study.difference_vss.empty());
}

TEST(AddDifference, PlayedSweepLackingALoadThrows)
{
    PadStudy study = transistor_study();
    playback::add_playback(study, played_back({Sweep::Vddq, Sweep::Vss}));
    study.ibis_vss.pop_back();
    std::string message = error_of([&] { add_difference(study); });
    EXPECT_NE(message.find("the vss sweep into the fixed load has no IBIS playback"), std::string::npos) << message;
}

TEST(AddPlayback, PlayedSweepLackingALoadThrows)
{
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (Load load : sweep_loads(sweep)) {
            PadStudy study = transistor_study();
            playback::PlaybackResult result = played_back({Sweep::Vddq, Sweep::Vss});
            std::vector<SweepResult> kept;
            for (const SweepResult& run : result.playback) {
                if (run.sweep != sweep || run.load != load)
                    kept.push_back(run);
            }
            ASSERT_EQ(kept.size() + 1, result.playback.size());
            result.playback = kept;
            std::string message = error_of([&] { playback::add_playback(study, result); });
            EXPECT_NE(message.find(std::string("the ") + sweep_name(sweep) + " sweep into the " + load_name(load)
                                   + " load was not played back"),
                      std::string::npos)
                << message;
        }
    }
}

TEST(AddPlayback, PlaybackOfAnotherPadThrows)
{
    PadStudy study = transistor_study();
    playback::PlaybackResult result = played_back({Sweep::Vddq});
    result.pad = "sg13g2_IOPadInOut30mA";
    std::string message = error_of([&] { playback::add_playback(study, result); });
    EXPECT_NE(message.find("was given to the study of sg13g2_IOPadOut4mA"), std::string::npos) << message;
}

TEST(RunOf, MatchesSweepAndLoad)
{
    std::vector<SweepResult> runs{playback_run(Sweep::Vddq, Load::Vss), playback_run(Sweep::Vddq, Load::Fixed),
                                  playback_run(Sweep::Vss, Load::Vss)};
    EXPECT_EQ(playback::run_of(runs, Sweep::Vddq, Load::Vss), &runs[0]);
    EXPECT_EQ(playback::run_of(runs, Sweep::Vss, Load::Vss), &runs[2]);
    EXPECT_EQ(playback::run_of(runs, Sweep::Vss, Load::Fixed), nullptr);
    EXPECT_EQ(playback::run_of(runs, Sweep::Vddq, Load::Var), nullptr);
}

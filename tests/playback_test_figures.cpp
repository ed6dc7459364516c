#include "playback/playback.h"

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
using dd::measure::Edge;
using dd::bench::Load;
using dd::bench::Route;
using dd::test::error_of;

namespace {

const std::string pad_name = "sg13g2_IOPadOut4mA";

Comparison rated(Load load, Edge edge, double ratio, Route route = Route::Measure)
{
    Comparison comparison;
    comparison.load = load;
    comparison.edge = edge;
    comparison.route = route;
    comparison.ratio = ratio;
    return comparison;
}

Coefficients coefficients_of(Edge edge, std::vector<double> time, std::vector<double> ku, std::vector<double> kd)
{
    Coefficients coefficients;
    coefficients.edge = edge;
    coefficients.time = std::move(time);
    coefficients.ku = std::move(ku);
    coefficients.kd = std::move(kd);
    return coefficients;
}

Coefficients plain_rise()
{
    return coefficients_of(Edge::Rise, {0, 0.5e-9, 1e-9}, {0.1, 0.6, 0.95}, {0.9, 0.4, 0.05});
}

Coefficients plain_fall()
{
    return coefficients_of(Edge::Fall, {0, 0.4e-9, 0.8e-9}, {0.97, 0.5, 0.02}, {0.03, 0.5, 0.98});
}

void expect_increasing(const Pwl& pwl)
{
    for (std::size_t i = 1; i < pwl.time.size(); ++i)
        EXPECT_GT(pwl.time[i], pwl.time[i - 1]) << "point " << i;
}

void expect_pwl(const Pwl& pwl, const std::vector<double>& time, const std::vector<double>& value)
{
    ASSERT_EQ(pwl.time.size(), time.size());
    ASSERT_EQ(pwl.value.size(), value.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        EXPECT_NEAR(pwl.time[i], time[i], 1e-21) << "point " << i;
        EXPECT_NEAR(pwl.value[i], value[i], 1e-12) << "point " << i;
    }
}

struct EdgeDelays {
    std::optional<double> meas;
    std::optional<double> own;
};

// one sweep holding the nominal point alone, method (a) delays only
bench::SweepResult nominal_run(Load load, EdgeDelays rise, EdgeDelays fall)
{
    bench::PointResult point;
    point.point.index = 0;
    point.point.iovdd = 3.3;
    point.rise.a.meas = rise.meas;
    point.rise.a.own = rise.own;
    point.fall.a.meas = fall.meas;
    point.fall.a.own = fall.own;

    bench::SweepResult sweep;
    sweep.pad = pad_name;
    sweep.load = load;
    sweep.nominal = 3.3;
    sweep.points.push_back(point);
    return sweep;
}

const Comparison* find_comparison(const std::vector<Comparison>& comparisons, Load load, Edge edge, Route route)
{
    for (const Comparison& comparison : comparisons) {
        if (comparison.load == load && comparison.edge == edge && comparison.route == route)
            return &comparison;
    }
    return nullptr;
}

}

// allowed_error and playback_ratio

TEST(PlaybackRatio, AllowedErrorIsLargerOfPercentAndFloor)
{
    EXPECT_NEAR(allowed_error(100e-12), 5e-12, 1e-24);
    EXPECT_NEAR(allowed_error(41e-12), 2.05e-12, 1e-24);
    EXPECT_NEAR(allowed_error(39e-12), 2e-12, 1e-24);
    EXPECT_NEAR(allowed_error(20e-12), 2e-12, 1e-24);
    EXPECT_NEAR(allowed_error(-100e-12), 5e-12, 1e-24);
}

TEST(PlaybackRatio, PercentBranchAroundOne)
{
    EXPECT_NEAR(playback_ratio(100e-12, 104.9e-12), 0.98, 1e-9);
    EXPECT_NEAR(playback_ratio(100e-12, 105.1e-12), 1.02, 1e-9);
    EXPECT_LT(playback_ratio(400e-12, 419.9e-12), 1);
    EXPECT_GT(playback_ratio(400e-12, 420.1e-12), 1);
}

TEST(PlaybackRatio, FloorBranchAroundOne)
{
    EXPECT_NEAR(playback_ratio(20e-12, 21.9e-12), 0.95, 1e-9);
    EXPECT_NEAR(playback_ratio(20e-12, 22.1e-12), 1.05, 1e-9);
}

TEST(PlaybackRatio, SignOfErrorDoesNotMatter)
{
    EXPECT_NEAR(playback_ratio(100e-12, 95.1e-12), playback_ratio(100e-12, 104.9e-12), 1e-9);
    EXPECT_NEAR(playback_ratio(20e-12, 18.1e-12), playback_ratio(20e-12, 21.9e-12), 1e-9);
    EXPECT_GT(playback_ratio(100e-12, 94.9e-12), 1);
    EXPECT_GT(playback_ratio(20e-12, 17.9e-12), 1);
}

TEST(PlaybackRatio, NonFiniteDelayThrows)
{
    const double not_a_number = std::numeric_limits<double>::quiet_NaN();
    const double infinite = std::numeric_limits<double>::infinity();
    EXPECT_THROW(playback_ratio(not_a_number, 100e-12), Error);
    EXPECT_THROW(playback_ratio(100e-12, not_a_number), Error);
    EXPECT_THROW(playback_ratio(100e-12, infinite), Error);
    EXPECT_THROW(playback_ratio(-infinite, 100e-12), Error);
}

// compare

TEST(Compare, PresentPlaybackDelay)
{
    Comparison late = compare(Load::Half, Edge::Fall, Route::Own, 200e-12, 212e-12, 16.05e-9);
    EXPECT_EQ(late.load, Load::Half);
    EXPECT_EQ(late.edge, Edge::Fall);
    EXPECT_EQ(late.route, Route::Own);
    EXPECT_EQ(late.transistor, 200e-12);
    ASSERT_TRUE(late.playback);
    EXPECT_EQ(*late.playback, 212e-12);
    EXPECT_FALSE(late.lower_bound);
    EXPECT_NEAR(late.error, 12e-12, 1e-21);
    EXPECT_NEAR(late.error_pct, 6, 1e-9);
    EXPECT_NEAR(late.ratio, 1.2, 1e-9);

    Comparison early = compare(Load::Vss, Edge::Rise, Route::Measure, 200e-12, 190e-12, 1.05e-9);
    EXPECT_NEAR(early.error, -10e-12, 1e-21);
    EXPECT_NEAR(early.error_pct, -5, 1e-9);
    EXPECT_NEAR(early.ratio, 1, 1e-9);
}

TEST(Compare, MissingRiseDelayRunsToRiseRunEnd)
{
    EXPECT_DOUBLE_EQ(run_end(Edge::Rise), 16e-9);
    Comparison missing = compare(Load::Cap, Edge::Rise, Route::Measure, 300e-12, std::nullopt, 1.05e-9);
    EXPECT_TRUE(missing.lower_bound);
    EXPECT_FALSE(missing.playback);
    EXPECT_NEAR(missing.error, 16e-9 - 1.05e-9 - 300e-12, 1e-20);
    EXPECT_NEAR(missing.error_pct, 100 * (14.95e-9 - 300e-12) / 300e-12, 1e-6);
    EXPECT_NEAR(missing.ratio, (14.95e-9 - 300e-12) / 15e-12, 1e-6);
}

TEST(Compare, MissingFallDelayRunsToFallRunEnd)
{
    EXPECT_DOUBLE_EQ(run_end(Edge::Fall), 31e-9);
    Comparison missing = compare(Load::Fixed, Edge::Fall, Route::Own, 250e-12, std::nullopt, 16.2e-9);
    EXPECT_TRUE(missing.lower_bound);
    EXPECT_FALSE(missing.playback);
    EXPECT_NEAR(missing.error, 31e-9 - 16.2e-9 - 250e-12, 1e-20);
    EXPECT_NEAR(missing.ratio, (14.8e-9 - 250e-12) / 12.5e-12, 1e-6);
}

TEST(Compare, NonFiniteDelayThrows)
{
    EXPECT_THROW(compare(Load::Vss, Edge::Rise, Route::Measure, std::numeric_limits<double>::quiet_NaN(), 100e-12, 1.05e-9),
                 Error);
    EXPECT_THROW(compare(Load::Vss, Edge::Rise, Route::Measure, 100e-12, std::numeric_limits<double>::infinity(), 1.05e-9),
                 Error);
}

// worst_comparison and row_figure

TEST(WorstComparison, LargerRatioEitherOrder)
{
    RowFigure forward = worst_comparison({rated(Load::Vss, Edge::Rise, 0.5), rated(Load::Var, Edge::Rise, 0.8)});
    EXPECT_TRUE(forward.measured);
    EXPECT_EQ(forward.worst.load, Load::Var);
    EXPECT_EQ(forward.worst.ratio, 0.8);

    RowFigure backward = worst_comparison({rated(Load::Var, Edge::Rise, 0.8), rated(Load::Vss, Edge::Rise, 0.5)});
    EXPECT_EQ(backward.worst.load, Load::Var);
}

TEST(WorstComparison, FirstOfEqualRatios)
{
    RowFigure figure = worst_comparison({rated(Load::Vss, Edge::Rise, 0.3), rated(Load::Fixed, Edge::Rise, 0.7, Route::Own),
                                         rated(Load::Fixed, Edge::Rise, 0.7, Route::Measure)});
    EXPECT_EQ(figure.worst.load, Load::Fixed);
    EXPECT_EQ(figure.worst.route, Route::Own);
}

TEST(WorstComparison, NoneThrows)
{
    EXPECT_THROW(worst_comparison({}), Error);
}

TEST(RowFigure, TakesAskedEdgeAndGroupOnly)
{
    // the worst rise is unseen and the worst overall is a fixture load's fall
    std::vector<Comparison> comparisons{
        rated(Load::Vss, Edge::Rise, 0.3),  rated(Load::Half, Edge::Rise, 0.6), rated(Load::Var, Edge::Rise, 0.5),
        rated(Load::Cap, Edge::Rise, 0.4),  rated(Load::Fixed, Edge::Fall, 3.0), rated(Load::Cap, Edge::Fall, 0.2),
        rated(Load::Half, Edge::Fall, 0.1), rated(Load::Vss, Edge::Fall, 0.9)};

    RowFigure playback_rise = row_figure(comparisons, Edge::Rise, false);
    EXPECT_EQ(playback_rise.worst.load, Load::Var);
    EXPECT_EQ(playback_rise.worst.ratio, 0.5);

    RowFigure unseen_rise = row_figure(comparisons, Edge::Rise, true);
    EXPECT_EQ(unseen_rise.worst.load, Load::Half);
    EXPECT_EQ(unseen_rise.worst.ratio, 0.6);

    RowFigure playback_fall = row_figure(comparisons, Edge::Fall, false);
    EXPECT_EQ(playback_fall.worst.load, Load::Fixed);
    EXPECT_EQ(playback_fall.worst.ratio, 3.0);

    RowFigure unseen_fall = row_figure(comparisons, Edge::Fall, true);
    EXPECT_EQ(unseen_fall.worst.load, Load::Cap);
    EXPECT_EQ(unseen_fall.worst.ratio, 0.2);
}

TEST(RowFigure, GridEndsCountAsUnseenInBothOrders)
{
    std::vector<Comparison> forward{rated(Load::Half, Edge::Fall, 0.2), rated(Load::Cap, Edge::Fall, 0.3),
                                    rated(Load::Cap1p, Edge::Fall, 1.4), rated(Load::Cap10p, Edge::Fall, 0.6),
                                    rated(Load::Fixed, Edge::Fall, 0.9)};
    RowFigure unseen = row_figure(forward, Edge::Fall, true);
    EXPECT_EQ(unseen.worst.load, Load::Cap1p);
    EXPECT_EQ(unseen.worst.ratio, 1.4);
    EXPECT_EQ(row_figure(forward, Edge::Fall, false).worst.load, Load::Fixed);

    std::vector<Comparison> backward(forward.rbegin(), forward.rend());
    EXPECT_EQ(row_figure(backward, Edge::Fall, true).worst.load, Load::Cap1p);

    std::vector<Comparison> heavy{rated(Load::Cap1p, Edge::Rise, 0.2), rated(Load::Cap10p, Edge::Rise, 0.7),
                                  rated(Load::Half, Edge::Rise, 0.5)};
    EXPECT_EQ(row_figure(heavy, Edge::Rise, true).worst.load, Load::Cap10p);
    std::vector<Comparison> heavy_backward(heavy.rbegin(), heavy.rend());
    EXPECT_EQ(row_figure(heavy_backward, Edge::Rise, true).worst.load, Load::Cap10p);
}

TEST(RowFigure, EmptyGroupThrows)
{
    std::vector<Comparison> fixture_only{rated(Load::Vss, Edge::Rise, 0.3), rated(Load::Fixed, Edge::Fall, 0.4)};
    EXPECT_THROW(row_figure(fixture_only, Edge::Rise, true), Error);
    EXPECT_THROW(row_figure(fixture_only, Edge::Fall, true), Error);
    EXPECT_NO_THROW(row_figure(fixture_only, Edge::Rise, false));
}

// coefficient_pwl

TEST(CoefficientPwl, PlacesBothEdgesOnBenchTime)
{
    const double hold = 16e-9 - hold_gap;
    std::vector<double> time{0, 1e-9, 1.5e-9, 2e-9, hold, 16e-9, 16.4e-9, 16.8e-9};

    Pwl ku = coefficient_pwl(plain_rise(), plain_fall(), true);
    expect_pwl(ku, time, {0.1, 0.1, 0.6, 0.95, 0.95, 0.97, 0.5, 0.02});
    expect_increasing(ku);

    Pwl kd = coefficient_pwl(plain_rise(), plain_fall(), false);
    expect_pwl(kd, time, {0.9, 0.9, 0.4, 0.05, 0.05, 0.03, 0.5, 0.98});
    expect_increasing(kd);
}

TEST(CoefficientPwl, RisingTableCutBeforeFallingEdge)
{
    // rows that land 1.5 ps and 0.5 ps before 16 ns, so the hold point 1 ps before it falls
    // halfway between them
    Coefficients rise = coefficients_of(Edge::Rise, {0, 14.9985e-9, 14.9995e-9, 15.5e-9}, {0.2, 0.7, 0.8, 0.9},
                                        {0.8, 0.3, 0.2, 0.1});
    std::vector<double> time{0, 1e-9, 15.9985e-9, 16e-9 - hold_gap, 16e-9, 16.4e-9, 16.8e-9};

    Pwl ku = coefficient_pwl(rise, plain_fall(), true);
    expect_pwl(ku, time, {0.2, 0.2, 0.7, 0.75, 0.97, 0.5, 0.02});
    expect_increasing(ku);

    Pwl kd = coefficient_pwl(rise, plain_fall(), false);
    expect_pwl(kd, time, {0.8, 0.8, 0.3, 0.25, 0.03, 0.5, 0.98});
    expect_increasing(kd);
}

TEST(CoefficientPwl, SwappedEdgesThrow)
{
    EXPECT_THROW(coefficient_pwl(plain_fall(), plain_rise(), true), Error);
    EXPECT_THROW(coefficient_pwl(plain_rise(), plain_rise(), true), Error);
    EXPECT_THROW(coefficient_pwl(plain_fall(), plain_fall(), false), Error);
}

TEST(CoefficientPwl, EmptyCoefficientsThrow)
{
    Coefficients empty_rise;
    empty_rise.edge = Edge::Rise;
    EXPECT_THROW(coefficient_pwl(empty_rise, plain_fall(), true), Error);
    Coefficients empty_fall;
    empty_fall.edge = Edge::Fall;
    EXPECT_THROW(coefficient_pwl(plain_rise(), empty_fall, false), Error);
}

// nominal_comparisons

TEST(NominalComparisons, BothRoutesOfEveryLoad)
{
    std::vector<bench::SweepResult> transistor{nominal_run(Load::Vss, {300e-12, 301e-12}, {250e-12, 251e-12}),
                                               nominal_run(Load::Half, {400e-12, 402e-12}, {350e-12, 349e-12})};
    std::vector<bench::SweepResult> playback{nominal_run(Load::Vss, {310e-12, 305e-12}, {std::nullopt, 240e-12}),
                                             nominal_run(Load::Half, {390e-12, 404e-12}, {360e-12, 351e-12})};
    std::vector<Comparison> comparisons = nominal_comparisons(transistor, playback);
    ASSERT_EQ(comparisons.size(), 8u);

    const Comparison* rise_measure = find_comparison(comparisons, Load::Vss, Edge::Rise, Route::Measure);
    ASSERT_TRUE(rise_measure);
    EXPECT_EQ(rise_measure->transistor, 300e-12);
    EXPECT_NEAR(rise_measure->error, 10e-12, 1e-21);

    const Comparison* rise_own = find_comparison(comparisons, Load::Vss, Edge::Rise, Route::Own);
    ASSERT_TRUE(rise_own);
    EXPECT_EQ(rise_own->transistor, 301e-12);
    EXPECT_NEAR(rise_own->error, 4e-12, 1e-21);

    // without a playback crossing the delay runs from the mid-ramp trigger to 31 ns
    const Comparison* fall_measure = find_comparison(comparisons, Load::Vss, Edge::Fall, Route::Measure);
    ASSERT_TRUE(fall_measure);
    EXPECT_TRUE(fall_measure->lower_bound);
    EXPECT_NEAR(fall_measure->error, 31e-9 - 16.05e-9 - 250e-12, 1e-20);

    const Comparison* fall_own = find_comparison(comparisons, Load::Vss, Edge::Fall, Route::Own);
    ASSERT_TRUE(fall_own);
    EXPECT_FALSE(fall_own->lower_bound);
    EXPECT_NEAR(fall_own->error, -11e-12, 1e-21);

    const Comparison* half_fall_own = find_comparison(comparisons, Load::Half, Edge::Fall, Route::Own);
    ASSERT_TRUE(half_fall_own);
    EXPECT_EQ(half_fall_own->transistor, 349e-12);
    EXPECT_NEAR(half_fall_own->error, 2e-12, 1e-21);
}

TEST(NominalComparisons, MissingRiseCrossingRunsToRiseRunEnd)
{
    std::vector<bench::SweepResult> transistor{nominal_run(Load::Cap, {300e-12, 300e-12}, {250e-12, 250e-12})};
    std::vector<bench::SweepResult> playback{nominal_run(Load::Cap, {std::nullopt, 310e-12}, {260e-12, 260e-12})};
    std::vector<Comparison> comparisons = nominal_comparisons(transistor, playback);
    const Comparison* rise_measure = find_comparison(comparisons, Load::Cap, Edge::Rise, Route::Measure);
    ASSERT_TRUE(rise_measure);
    EXPECT_TRUE(rise_measure->lower_bound);
    EXPECT_NEAR(rise_measure->error, 16e-9 - 1.05e-9 - 300e-12, 1e-20);
}

TEST(NominalComparisons, TransistorWithoutNominalDelayThrowsWithReason)
{
    bench::SweepResult bench = nominal_run(Load::Var, {300e-12, 300e-12}, {std::nullopt, std::nullopt});
    bench.points.front().fall.a.excluded = "pad not settled before the edge";
    std::vector<bench::SweepResult> playback{nominal_run(Load::Var, {300e-12, 300e-12}, {250e-12, 250e-12})};
    std::string message = error_of([&] { nominal_comparisons({bench}, playback); });
    EXPECT_NE(message.find(pad_name + " var fall"), std::string::npos) << message;
    EXPECT_NE(message.find("pad not settled before the edge"), std::string::npos) << message;
}

TEST(NominalComparisons, TransistorDelayMarkedUnsettledThrows)
{
    bench::SweepResult bench = nominal_run(Load::Cap, {300e-12, 300e-12}, {310e-12, 310e-12});
    bench.points.front().rise.a.excluded = "pad not settled before the edge";
    std::vector<bench::SweepResult> playback{nominal_run(Load::Cap, {300e-12, 300e-12}, {310e-12, 310e-12})};
    std::string message = error_of([&] { nominal_comparisons({bench}, playback); });
    EXPECT_NE(message.find(pad_name + " cap rise"), std::string::npos) << message;
    EXPECT_NE(message.find("pad not settled before the edge"), std::string::npos) << message;

    bench.points.front().rise.a.excluded.clear();
    EXPECT_EQ(nominal_comparisons({bench}, playback).size(), 4u);
}

TEST(NominalComparisons, LoadMissingFromTransistorRunsThrows)
{
    std::vector<bench::SweepResult> transistor{nominal_run(Load::Vss, {300e-12, 300e-12}, {250e-12, 250e-12})};
    std::vector<bench::SweepResult> playback{nominal_run(Load::Cap, {300e-12, 300e-12}, {250e-12, 250e-12})};
    std::string message = error_of([&] { nominal_comparisons(transistor, playback); });
    EXPECT_NE(message.find("no cap load"), std::string::npos) << message;
}

TEST(NominalComparisons, FirstPointNotNominalThrows)
{
    std::vector<bench::SweepResult> transistor{nominal_run(Load::Vss, {300e-12, 300e-12}, {250e-12, 250e-12})};
    std::vector<bench::SweepResult> playback{nominal_run(Load::Vss, {300e-12, 300e-12}, {250e-12, 250e-12})};
    playback.front().points.front().point.index = 3;
    std::string message = error_of([&] { nominal_comparisons(transistor, playback); });
    EXPECT_NE(message.find("no nominal point"), std::string::npos) << message;
}

// the IBIS part's limits, each judged just inside and just past

namespace {

struct PassingPad {
    bench::IbisResult model;
    PlaybackResult result;
};

PassingPad passing_pad()
{
    PassingPad pad;
    pad.model.pad = pad_name;
    pad.model.ibis_pulldown_pct = 0.2;
    pad.model.ibis_pullup_pct = 0.3;
    pad.result.pad = pad_name;
    for (RowFigure* row : {&pad.result.playback_rise, &pad.result.playback_fall, &pad.result.unseen_rise, &pad.result.unseen_fall}) {
        row->measured = true;
        row->worst.ratio = 0.5;
    }
    pad.result.k_end_rise = 0.001;
    pad.result.k_end_fall = 0.002;
    return pad;
}

}

TEST(IbisPartMisses, PassingPadHasNone)
{
    PassingPad pad = passing_pad();
    EXPECT_TRUE(ibis_part_misses(pad.model, pad.result).empty());
}

TEST(IbisPartMisses, EachLimitJustInsideAndJustPast)
{
    struct Case {
        const char* name;
        double limit;
        double* (*field)(PassingPad&);
    };
    const Case cases[] = {
        {"playback_rise", 1, [](PassingPad& pad) { return &pad.result.playback_rise.worst.ratio; }},
        {"playback_fall", 1, [](PassingPad& pad) { return &pad.result.playback_fall.worst.ratio; }},
        {"unseen_rise", 1, [](PassingPad& pad) { return &pad.result.unseen_rise.worst.ratio; }},
        {"unseen_fall", 1, [](PassingPad& pad) { return &pad.result.unseen_fall.worst.ratio; }},
        {"k_end_rise", 0.05, [](PassingPad& pad) { return &pad.result.k_end_rise; }},
        {"k_end_fall", 0.05, [](PassingPad& pad) { return &pad.result.k_end_fall; }},
        {"ibis_pulldown_pct", 1, [](PassingPad& pad) { return &pad.model.ibis_pulldown_pct; }},
        {"ibis_pullup_pct", 1, [](PassingPad& pad) { return &pad.model.ibis_pullup_pct; }},
    };
    for (const Case& row : cases) {
        PassingPad inside = passing_pad();
        *row.field(inside) = row.limit * (1 - 1e-6);
        EXPECT_TRUE(ibis_part_misses(inside.model, inside.result).empty()) << row.name;

        PassingPad past = passing_pad();
        *row.field(past) = row.limit * (1 + 1e-6);
        std::vector<std::string> misses = ibis_part_misses(past.model, past.result);
        ASSERT_EQ(misses.size(), 1u) << row.name;
        EXPECT_EQ(misses.front().rfind(std::string(row.name) + " = ", 0), 0u) << misses.front();
    }
}

TEST(IbisPartMisses, NotANumberMisses)
{
    PassingPad pad = passing_pad();
    pad.result.k_end_fall = std::numeric_limits<double>::quiet_NaN();
    std::vector<std::string> misses = ibis_part_misses(pad.model, pad.result);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_EQ(misses.front().rfind("k_end_fall = ", 0), 0u);
}

TEST(IbisPartMisses, ModelOfAnotherPadThrows)
{
    PassingPad pad = passing_pad();
    pad.model.pad = "sg13g2_IOPadInOut30mA";
    EXPECT_NE(error_of([&] { ibis_part_misses(pad.model, pad.result); }).find("sg13g2_IOPadInOut30mA"), std::string::npos);
}

// the reason of a missing playback crossing names the way the pad moved

namespace {

// a pad record from 0 to 32 ns on a 10 ps grid, linear between the given (time, volt) corners
std::vector<double> record_time()
{
    std::vector<double> t;
    for (int i = 0; i < 3200; ++i)
        t.push_back(i * 10e-12);
    t.push_back(bench::Timing::stop);
    return t;
}

std::vector<double> record_of(const std::vector<double>& t, const std::vector<std::pair<double, double>>& corners)
{
    std::vector<double> v;
    for (double time : t) {
        std::size_t i = 1;
        while (i + 1 < corners.size() && corners[i].first < time)
            ++i;
        const auto& [t0, v0] = corners[i - 1];
        const auto& [t1, v1] = corners[i];
        double share = std::clamp((time - t0) / (t1 - t0), 0.0, 1.0);
        v.push_back(v0 + share * (v1 - v0));
    }
    return v;
}

// c2p steps up at 1 ns and down at 16 ns over the bench's 100 ps ramp
std::vector<double> c2p_record(const std::vector<double>& t)
{
    return record_of(t, {{0, 0}, {1e-9, 0}, {1.1e-9, 1.2}, {16e-9, 1.2}, {16.1e-9, 0}, {32e-9, 0}});
}

}

TEST(NoCrossingReason, RiseThatMovesDownNamesTheDirection)
{
    std::vector<double> t = record_time();
    std::vector<double> pad = record_of(t, {{0, 0.2}, {1e-9, 0.2}, {16e-9, 0.05}, {32e-9, 0.05}});
    EXPECT_EQ(no_crossing_reason(t, pad, 1.65, Edge::Rise),
              "no crossing of 1.65 V within the 15 ns run: the pad moved down by 0.150 V within the run; a rise was expected");
}

TEST(NoCrossingReason, FallThatMovesUpNamesTheDirection)
{
    std::vector<double> t = record_time();
    std::vector<double> pad = record_of(t, {{0, 3.3}, {16e-9, 3.1}, {31e-9, 3.25}, {32e-9, 3.25}});
    EXPECT_EQ(no_crossing_reason(t, pad, 1.65, Edge::Fall),
              "no crossing of 1.65 V within the 15 ns run: the pad moved up by 0.150 V within the run; a fall was expected");
}

TEST(NoCrossingReason, RiseThatStopsShortSaysHowFar)
{
    std::vector<double> t = record_time();
    std::vector<double> pad = record_of(t, {{0, 0}, {1e-9, 0}, {10e-9, 1.2}, {16e-9, 1.0}, {32e-9, 1.0}});
    EXPECT_EQ(no_crossing_reason(t, pad, 1.65, Edge::Rise),
              "no crossing of 1.65 V within the 15 ns run: the pad rose by 1.200 V from 0.000 V and stayed below it");
}

TEST(NoCrossingReason, FallThatStartsBelowTheThreshold)
{
    std::vector<double> t = record_time();
    std::vector<double> pad = record_of(t, {{0, 1.0}, {16e-9, 1.0}, {31e-9, 0.2}, {32e-9, 0.2}});
    EXPECT_EQ(no_crossing_reason(t, pad, 1.65, Edge::Fall),
              "no crossing of 1.65 V within the 15 ns run: the pad started at 1.000 V, already below it");
}

// the same reasons through the own crossing code of a playback point, one edge of each kind
TEST(NoCrossingReason, OwnPointGivesTheWrongWayOfEachEdge)
{
    std::vector<double> t = record_time();
    std::vector<double> pad = record_of(t, {{0, 0.2}, {1e-9, 0.2}, {16e-9, 0.05}, {31e-9, 0.5}, {32e-9, 0.5}});
    bench::Supplies supplies;
    supplies.vdd = 1.2;
    supplies.iovdd = 3.3;
    bench::SweepPoint point;
    point.iovdd = 3.3;
    point.swept = 3.3;
    Thresholds thresholds{1.65, 1.65, 0.5, 0.5};

    bench::PointResult result = own_point("hand record", t, pad, c2p_record(t), point, thresholds, supplies);
    for (bench::Method method : {bench::Method::A, bench::Method::B}) {
        EXPECT_FALSE(result.rise.method(method).own);
        EXPECT_EQ(result.rise.method(method).excluded,
                  "no crossing of 1.65 V within the 15 ns run: the pad moved down by 0.150 V within the run; a rise was expected");
        EXPECT_FALSE(result.fall.method(method).own);
        EXPECT_EQ(result.fall.method(method).excluded,
                  "no crossing of 1.65 V within the 15 ns run: the pad moved up by 0.450 V within the run; a fall was expected");
    }
}

// a point built without levels has not settled, so its delays are left out with the reason
TEST(LevelExclusion, PointWithoutLevelsIsLeftOut)
{
    bench::PointResult unread;
    unread.rise.a.own = 300e-12;
    unread.fall.a.own = 250e-12;
    EXPECT_FALSE(unread.rise.settled);
    EXPECT_FALSE(unread.fall.ngate.settled);
    EXPECT_EQ(bench::level_exclusion(unread.rise), "pad not settled before the edge");
    EXPECT_EQ(bench::level_exclusion(unread.fall), "pad not settled before the edge");

    bench::RecordLevels levels;
    levels.rise = {0.0, 3.3, true};
    levels.fall = {0.0, 3.3, false};
    bench::take_levels(unread, levels);
    EXPECT_EQ(bench::level_exclusion(unread.rise), "");
    EXPECT_EQ(bench::level_exclusion(unread.fall), "pad not settled before the edge");
}

#include "study/tracking.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using measure::Edge;
using dd::test::error_of;

namespace {

constexpr double nominal = 3.3;

void set_delay(MethodDelay& delay, double ps)
{
    delay.usable = true;
    delay.excluded.clear();
    delay.meas = ps * 1e-12;
    delay.own = delay.meas;
}

// every delay of one method on a line of the given slope through 1000 ps at the nominal point
void set_slope(SweepResult& run, Method method, double ps_per_v)
{
    for (PointResult& point : run.points) {
        double step = point.point.swept - nominal_swept(run.sweep, run.nominal);
        for (EdgePoint* edge : {&point.rise, &point.fall}) {
            MethodDelay& delay = method == Method::A ? edge->a : method == Method::B ? edge->b : edge->c;
            set_delay(delay, 1000 + ps_per_v * step);
        }
    }
}

SweepResult linear_run(const std::string& pad, Sweep sweep, Load load, double a, double b, double c, double iovdd = nominal)
{
    SweepResult run;
    run.sweep = sweep;
    run.pad = pad;
    run.load = load;
    run.nominal = iovdd;
    for (const SweepPoint& grid_point : sweep_points(sweep, iovdd)) {
        PointResult point;
        point.point = grid_point;
        point.rise.settled = true;
        point.fall.settled = true;
        run.points.push_back(point);
    }
    set_slope(run, Method::A, a);
    set_slope(run, Method::B, b);
    set_slope(run, Method::C, c);
    return run;
}

// a pad whose (c) slope is 100 ps/V and whose (a), (b), (d-a) and (d-b) slopes are 100 + error in
// every load of both sweeps
PadStudy pad_study(const std::string& name, double error, double iovdd = nominal)
{
    PadStudy study;
    study.pad.name = name;
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (Load load : sweep_loads(sweep)) {
            (sweep == Sweep::Vddq ? study.vddq : study.vss).push_back(linear_run(name, sweep, load, 100 + error, 100 + error, 100, iovdd));
            (sweep == Sweep::Vddq ? study.difference_vddq : study.difference_vss)
                .push_back(linear_run(name, sweep, load, 100 + error, 100 + error, 0, iovdd));
        }
    }
    return study;
}

// a corner's share of the report with the kit's supplies of that corner
CornerReport corner_of(const std::string& name, double vdd, double iovdd, double temp, std::vector<PadStudy> studies)
{
    CornerReport report;
    report.corner.name = name;
    report.corner.liberty = "sg13g2_io_" + name;
    report.corner.supplies = {vdd, iovdd, temp, report.corner.liberty};
    report.studies = std::move(studies);
    return report;
}

std::vector<CornerReport> reversed(std::vector<CornerReport> corners)
{
    std::reverse(corners.begin(), corners.end());
    return corners;
}

SweepResult& run_of(std::vector<SweepResult>& runs, Load load)
{
    for (SweepResult& run : runs) {
        if (run.load == load)
            return run;
    }
    throw Error("no run");
}

const TrackingFigure& figure_of(const std::vector<TrackingFigure>& figures, const std::string& pad, Sweep sweep, Load load,
                                Edge edge, StudyMethod method)
{
    for (const TrackingFigure& figure : figures) {
        if (figure.pad == pad && figure.sweep == sweep && figure.load == load && figure.edge == edge && figure.method == method)
            return figure;
    }
    throw Error("no figure");
}

std::vector<PadStudy> reversed(std::vector<PadStudy> studies)
{
    std::reverse(studies.begin(), studies.end());
    return studies;
}

// a bump at the nominal point alone leaves a residual of 0.8 of it in the five-point band
void bump_nominal(SweepResult& run, Method method, double residual_ps)
{
    for (PointResult& point : run.points) {
        if (point.point.swept != nominal_swept(run.sweep, run.nominal))
            continue;
        for (EdgePoint* edge : {&point.rise, &point.fall}) {
            MethodDelay& delay = method == Method::A ? edge->a : method == Method::B ? edge->b : edge->c;
            delay.meas = *delay.meas + residual_ps / 0.8 * 1e-12;
            delay.own = delay.meas;
        }
    }
}

}

// figures

TEST(Tracking, SlopeLessPreDriverSlopeForEachMethod)
{
    PadStudy study = pad_study("pad", 0);
    SweepResult& vss = run_of(study.vddq, Load::Vss);
    set_slope(vss, Method::A, 130);
    set_slope(vss, Method::B, 80);
    set_slope(run_of(study.difference_vddq, Load::Vss), Method::A, 95);
    set_slope(run_of(study.difference_vddq, Load::Vss), Method::B, 110);

    std::vector<TrackingFigure> figures = tracking_figures({study}, "tt");
    ASSERT_EQ(figures.size(), 5u * 2u * 4u);
    struct Expected {
        StudyMethod method;
        double error;
    };
    for (Expected expected : {Expected{StudyMethod::A, 30}, Expected{StudyMethod::B, -20}, Expected{StudyMethod::DA, -5},
                              Expected{StudyMethod::DB, 10}}) {
        const TrackingFigure& figure = figure_of(figures, "pad", Sweep::Vddq, Load::Vss, Edge::Fall, expected.method);
        ASSERT_TRUE(figure.applicable) << figure.reason;
        EXPECT_NEAR(figure.slope_c, 100, 1e-6);
        EXPECT_NEAR(figure.error, expected.error, 1e-6);
        ASSERT_TRUE(figure.has_percent);
        EXPECT_NEAR(figure.percent, expected.error, 1e-6);
    }
    EXPECT_NEAR(figure_of(figures, "pad", Sweep::Vss, Load::Fixed, Edge::Rise, StudyMethod::A).error, 0, 1e-6);
}

TEST(Tracking, PercentageTakesTheSignOfTheError)
{
    PadStudy study = pad_study("pad", 0);
    SweepResult& run = run_of(study.vss, Load::Vss);
    set_slope(run, Method::C, -50);
    set_slope(run, Method::A, -20);
    set_slope(run, Method::B, -80);

    std::vector<TrackingFigure> figures = tracking_figures({study}, "tt");
    const TrackingFigure& above = figure_of(figures, "pad", Sweep::Vss, Load::Vss, Edge::Rise, StudyMethod::A);
    const TrackingFigure& below = figure_of(figures, "pad", Sweep::Vss, Load::Vss, Edge::Rise, StudyMethod::B);
    EXPECT_NEAR(above.error, 30, 1e-6);
    EXPECT_NEAR(above.percent, 60, 1e-6);
    EXPECT_NEAR(below.error, -30, 1e-6);
    EXPECT_NEAR(below.percent, -60, 1e-6);
}

TEST(Tracking, PreDriverSlopeNotApplicable)
{
    PadStudy study = pad_study("pad", 10);
    for (PointResult& point : run_of(study.vddq, Load::Fixed).points)
        point.rise.c.excluded = "pgate not settled before the edge";

    std::vector<TrackingFigure> figures = tracking_figures({study}, "tt");
    for (StudyMethod method : tracking_methods) {
        const TrackingFigure& figure = figure_of(figures, "pad", Sweep::Vddq, Load::Fixed, Edge::Rise, method);
        EXPECT_FALSE(figure.applicable);
        EXPECT_FALSE(figure.has_percent);
        EXPECT_EQ(figure.reason.rfind("(c) slope: ", 0), 0u) << figure.reason;
        EXPECT_TRUE(figure_of(figures, "pad", Sweep::Vddq, Load::Fixed, Edge::Fall, method).applicable);
    }

    TrackingSummary summary = tracking_summary(figures, StudyMethod::A, Edge::Rise);
    EXPECT_EQ(summary.figures, 5u);
    EXPECT_EQ(summary.applicable, 4u);
    EXPECT_EQ(summary.not_applicable, 1u);

    std::string section = tracking_section(figures);
    EXPECT_NE(section.find("| tt | pad | VDDQ | fixed | rise | n/a | n/a | n/a | n/a | n/a |"), std::string::npos) << section;
    EXPECT_NE(section.find("| tt | pad | VDDQ | fixed | rise | (d-b) | (c) slope: "), std::string::npos) << section;
}

TEST(Tracking, MethodSlopeNotApplicable)
{
    PadStudy study = pad_study("pad", 10);
    for (PointResult& point : run_of(study.vss, Load::Fixed).points)
        point.fall.b.excluded = "threshold outside 20 % to 80 % of the swing";

    std::vector<TrackingFigure> figures = tracking_figures({study}, "tt");
    const TrackingFigure& figure = figure_of(figures, "pad", Sweep::Vss, Load::Fixed, Edge::Fall, StudyMethod::B);
    EXPECT_FALSE(figure.applicable);
    EXPECT_EQ(figure.reason.rfind("(b) slope: ", 0), 0u) << figure.reason;
    EXPECT_TRUE(figure_of(figures, "pad", Sweep::Vss, Load::Fixed, Edge::Fall, StudyMethod::A).applicable);
}

TEST(Tracking, PreDriverSlopeOfExactlyZeroGivesNoPercentage)
{
    PadStudy study = pad_study("pad", 0);
    set_slope(run_of(study.vddq, Load::Var), Method::C, 0);

    std::vector<TrackingFigure> figures = tracking_figures({study}, "tt");
    const TrackingFigure& figure = figure_of(figures, "pad", Sweep::Vddq, Load::Var, Edge::Rise, StudyMethod::A);
    ASSERT_TRUE(figure.applicable);
    EXPECT_EQ(figure.slope_c, 0);
    EXPECT_NEAR(figure.error, 100, 1e-6);
    EXPECT_FALSE(figure.has_percent);
    EXPECT_EQ(figure.no_percent, "the (c) slope is exactly 0 ps/V");
    EXPECT_NE(tracking_section(figures).find("| 100.00 (no %) |"), std::string::npos);
}

TEST(Tracking, MethodMissingForOneLoad)
{
    PadStudy study = pad_study("pad", 10);
    study.difference_vddq.erase(study.difference_vddq.begin() + 2);

    std::vector<TrackingFigure> figures = tracking_figures({study}, "tt");
    ASSERT_EQ(figures.size(), 40u);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const TrackingFigure& figure = figure_of(figures, "pad", Sweep::Vddq, Load::Var, edge, StudyMethod::DA);
        EXPECT_FALSE(figure.applicable);
        EXPECT_EQ(figure.reason, "no VDDQ difference sweep into the var load");
        EXPECT_FALSE(figure_of(figures, "pad", Sweep::Vddq, Load::Var, edge, StudyMethod::DB).applicable);
        EXPECT_TRUE(figure_of(figures, "pad", Sweep::Vddq, Load::Var, edge, StudyMethod::A).applicable);
        EXPECT_TRUE(figure_of(figures, "pad", Sweep::Vddq, Load::Fixed, edge, StudyMethod::DA).applicable);
    }
    TrackingSummary summary = tracking_summary(figures, StudyMethod::DA, Edge::Rise);
    EXPECT_EQ(summary.figures, 5u);
    EXPECT_EQ(summary.not_applicable, 1u);
    EXPECT_NEAR(summary.median, 10, 1e-6);
}

TEST(Tracking, TransistorSweepMissingForOneLoadIsGivenOnce)
{
    PadStudy study = pad_study("pad", 10);
    study.vss.erase(study.vss.begin());

    std::vector<TrackingFigure> figures = tracking_figures({study}, "tt");
    EXPECT_EQ(figure_of(figures, "pad", Sweep::Vss, Load::Vss, Edge::Rise, StudyMethod::A).reason,
              "no VSS sweep into the vss load");
    EXPECT_EQ(figure_of(figures, "pad", Sweep::Vss, Load::Vss, Edge::Rise, StudyMethod::DA).reason,
              "no VSS sweep into the vss load");
    EXPECT_TRUE(figure_of(figures, "pad", Sweep::Vss, Load::Fixed, Edge::Rise, StudyMethod::A).applicable);
}

TEST(Tracking, PadNotPlayedBackLacksDifference)
{
    PadStudy played = pad_study("played", 10);
    PadStudy unplayed = pad_study("unplayed", 20);
    unplayed.difference_vddq.clear();
    unplayed.difference_vss.clear();

    std::vector<TrackingFigure> figures = tracking_figures({played, unplayed}, "tt");
    EXPECT_EQ(figure_of(figures, "unplayed", Sweep::Vss, Load::Fixed, Edge::Fall, StudyMethod::DB).reason,
              "the VSS sweep was not played back, so there is no (d)");
    EXPECT_TRUE(figure_of(figures, "unplayed", Sweep::Vss, Load::Fixed, Edge::Fall, StudyMethod::B).applicable);

    TrackingSummary summary = tracking_summary(figures, StudyMethod::DB, Edge::Fall);
    EXPECT_EQ(summary.figures, 10u);
    EXPECT_EQ(summary.not_applicable, 5u);
    EXPECT_NEAR(summary.worst, 10, 1e-6);
    EXPECT_EQ(summary.worst_figure.pad, "played");
}

// summaries

TEST(TrackingSummary, WorstAndMedianOfAnOddCountInBothOrders)
{
    std::vector<PadStudy> studies = {pad_study("p10", 10), pad_study("p40", -40), pad_study("p25", 25)};
    set_slope(run_of(studies[1].vss, Load::Fixed), Method::A, 40);

    for (const std::vector<PadStudy>& order : {studies, reversed(studies)}) {
        TrackingSummary summary = tracking_summary(tracking_figures(order, "tt"), StudyMethod::A, Edge::Rise);
        EXPECT_EQ(summary.figures, 15u);
        EXPECT_EQ(summary.applicable, 15u);
        EXPECT_NEAR(summary.median, 25, 1e-6);
        EXPECT_NEAR(summary.worst, 60, 1e-6);
        EXPECT_NEAR(summary.worst_figure.error, -60, 1e-6);
        EXPECT_EQ(summary.worst_figure.pad, "p40");
        EXPECT_EQ(summary.worst_figure.sweep, Sweep::Vss);
        EXPECT_EQ(summary.worst_figure.load, Load::Fixed);
    }
}

TEST(TrackingSummary, MedianOfAnEvenCountInBothOrders)
{
    std::vector<PadStudy> studies = {pad_study("p10", 10), pad_study("p20", 20), pad_study("p35", -35), pad_study("p50", 50)};
    for (const std::vector<PadStudy>& order : {studies, reversed(studies)}) {
        TrackingSummary summary = tracking_summary(tracking_figures(order, "tt"), StudyMethod::B, Edge::Fall);
        EXPECT_EQ(summary.applicable, 20u);
        EXPECT_NEAR(summary.median, 27.5, 1e-6);
        EXPECT_NEAR(summary.worst, 50, 1e-6);
        EXPECT_EQ(summary.worst_figure.pad, "p50");
    }

    std::vector<PadStudy> two = {pad_study("p10", 10), pad_study("p30", -30)};
    for (const std::vector<PadStudy>& order : {two, reversed(two)})
        EXPECT_NEAR(tracking_summary(tracking_figures(order, "tt"), StudyMethod::DA, Edge::Rise).median, 20, 1e-6);
}

TEST(TrackingSummary, EqualWorstsNameTheFirstMet)
{
    std::vector<TrackingFigure> figures(2);
    for (TrackingFigure& figure : figures)
        figure.applicable = true;
    figures[0].pad = "plus";
    figures[0].error = 30;
    figures[1].pad = "minus";
    figures[1].error = -30;
    EXPECT_EQ(tracking_summary(figures, StudyMethod::A, Edge::Rise).worst_figure.pad, "plus");
    std::reverse(figures.begin(), figures.end());
    EXPECT_EQ(tracking_summary(figures, StudyMethod::A, Edge::Rise).worst_figure.pad, "minus");
}

TEST(TrackingSummary, NoApplicableFigureHasNoMedian)
{
    PadStudy study = pad_study("pad", 10);
    study.difference_vddq.clear();
    study.difference_vss.clear();
    TrackingSummary summary = tracking_summary(tracking_figures({study}, "tt"), StudyMethod::DA, Edge::Rise);
    EXPECT_EQ(summary.figures, 5u);
    EXPECT_EQ(summary.not_applicable, 5u);
    EXPECT_TRUE(std::isnan(summary.median));
    EXPECT_TRUE(std::isnan(summary.worst));
}

// closest method

namespace {

TrackingSummary summary_of(StudyMethod method, double median, double worst, std::size_t applicable = 5)
{
    TrackingSummary summary;
    summary.method = method;
    summary.edge = Edge::Rise;
    summary.figures = 5;
    summary.applicable = applicable;
    summary.not_applicable = 5 - applicable;
    summary.median = median;
    summary.worst = worst;
    return summary;
}

std::vector<TrackingSummary> reversed(std::vector<TrackingSummary> summaries)
{
    std::reverse(summaries.begin(), summaries.end());
    return summaries;
}

}

TEST(ClosestMethod, SmallestMedianInBothOrders)
{
    std::vector<TrackingSummary> summaries = {summary_of(StudyMethod::A, 30, 50), summary_of(StudyMethod::B, 20, 90),
                                              summary_of(StudyMethod::DA, 25, 26), summary_of(StudyMethod::DB, 0, 0, 0)};
    for (const std::vector<TrackingSummary>& order : {summaries, reversed(summaries)}) {
        ClosestMethod closest = closest_method(order, Edge::Rise);
        ASSERT_TRUE(closest.found);
        EXPECT_EQ(closest.method, StudyMethod::B);
        EXPECT_EQ(closest.decided_by, "smallest median");
    }
    EXPECT_FALSE(closest_method(summaries, Edge::Fall).found);
}

TEST(ClosestMethod, EqualMediansGoToTheSmallerWorst)
{
    std::vector<TrackingSummary> summaries = {summary_of(StudyMethod::A, 20, 70), summary_of(StudyMethod::DB, 20, 60)};
    for (const std::vector<TrackingSummary>& order : {summaries, reversed(summaries)}) {
        ClosestMethod closest = closest_method(order, Edge::Rise);
        EXPECT_EQ(closest.method, StudyMethod::DB);
        EXPECT_EQ(closest.decided_by, "median equal to (a), smaller worst");
    }
}

TEST(ClosestMethod, EqualMedianAndWorstGoToTheEarlierMethod)
{
    std::vector<TrackingSummary> summaries = {summary_of(StudyMethod::B, 20, 60), summary_of(StudyMethod::DA, 20, 60)};
    for (const std::vector<TrackingSummary>& order : {summaries, reversed(summaries)}) {
        ClosestMethod closest = closest_method(order, Edge::Rise);
        EXPECT_EQ(closest.method, StudyMethod::B);
        EXPECT_EQ(closest.decided_by, "median and worst equal to (d-a), earlier in the order (a), (b), (d-a), (d-b)");
    }
}

TEST(ClosestMethod, FromPadStudies)
{
    PadStudy study = pad_study("pad", 40);
    for (SweepResult& run : study.difference_vddq)
        set_slope(run, Method::B, 103);
    for (SweepResult& run : study.difference_vss)
        set_slope(run, Method::B, 98);

    std::vector<TrackingFigure> figures = tracking_figures({study}, "tt");
    std::vector<TrackingSummary> summaries;
    for (StudyMethod method : tracking_methods)
        summaries.push_back(tracking_summary(figures, method, Edge::Fall));
    ClosestMethod closest = closest_method(summaries, Edge::Fall);
    EXPECT_EQ(closest.method, StudyMethod::DB);

    std::string section = tracking_section(figures, {"tracking_a_rise.svg"}, "report/");
    EXPECT_EQ(section.rfind("## Tracking against the pre-driver (c)\n", 0), 0u);
    EXPECT_NE(section.find("| tt | fall | (d-b) | 3.00 | smallest median |"), std::string::npos) << section;
    EXPECT_NE(section.find("| tt | rise | (d-b) | 5 | 0 | 3.00 | 3.00 | pad, VDDQ sweep, vss load, rise |"), std::string::npos)
        << section;
    EXPECT_NE(section.find("![tracking_a_rise.svg](report/tracking_a_rise.svg)"), std::string::npos);
    EXPECT_NE(section.find("Every figure is applicable."), std::string::npos);
}

// garbled studies

TEST(Tracking, GarbledStudiesFail)
{
    EXPECT_EQ(error_of([] { tracking_figures({}, "tt"); }), "no pad study was given");

    PadStudy unnamed = pad_study("", 0);
    EXPECT_EQ(error_of([&] { tracking_figures({unnamed}, "tt"); }), "a pad study has no pad name");

    EXPECT_EQ(error_of([] { tracking_figures({pad_study("pad", 0), pad_study("pad", 1)}, "tt"); }), "pad is given twice");

    PadStudy foreign = pad_study("pad", 0);
    foreign.vss[1].pad = "other";
    EXPECT_EQ(error_of([&] { tracking_figures({foreign}, "tt"); }), "pad transistor VSS sweeps hold a sweep of other");

    PadStudy misfiled = pad_study("pad", 0);
    misfiled.difference_vddq[0].sweep = Sweep::Vss;
    EXPECT_EQ(error_of([&] { tracking_figures({misfiled}, "tt"); }), "pad difference VDDQ sweeps hold a VSS sweep");

    PadStudy var_in_vss = pad_study("pad", 0);
    var_in_vss.vss[1].load = Load::Var;
    EXPECT_EQ(error_of([&] { linearity_cases({var_in_vss}, "tt", Band::Mv100); }),
              "pad transistor VSS sweeps hold a sweep into the var load, which that sweep does not use");

    PadStudy twice = pad_study("pad", 0);
    twice.vddq[2].load = Load::Fixed;
    EXPECT_EQ(error_of([&] { tracking_figures({twice}, "tt"); }), "pad transistor VDDQ sweeps hold two sweeps into the fixed load");
}

// linearity

TEST(Linearity, JustUnderAndJustOverTheStudyBound)
{
    std::vector<PadStudy> studies = {pad_study("under", 0), pad_study("over", 0)};
    for (SweepResult& run : studies[0].vddq)
        bump_nominal(run, Method::A, 1.99);
    for (SweepResult& run : studies[0].vss)
        bump_nominal(run, Method::A, 1.99);
    for (SweepResult& run : studies[1].vddq)
        bump_nominal(run, Method::A, 2.01);
    for (SweepResult& run : studies[1].vss)
        bump_nominal(run, Method::A, 2.01);

    for (const std::vector<PadStudy>& order : {studies, reversed(studies)}) {
        std::vector<LinearityCase> cases = linearity_cases(order, "tt", Band::Mv100);
        ASSERT_EQ(cases.size(), 2u * 5u * 2u * 5u);
        LinearitySummary summary = linearity_summary(cases);
        EXPECT_EQ(summary.applicable, 100u);
        EXPECT_EQ(summary.not_applicable, 0u);
        EXPECT_EQ(summary.under, 90u);
        EXPECT_NEAR(summary.share, 90, 1e-9);
        EXPECT_NEAR(summary.worst.nonlinearity, 2.01, 1e-6);
        EXPECT_EQ(summary.worst.pad, "over");
        EXPECT_EQ(summary.worst.sweep, Sweep::Vddq);
        EXPECT_EQ(summary.worst.load, Load::Vss);
        EXPECT_EQ(summary.worst.edge, Edge::Rise);
        EXPECT_EQ(summary.worst.method, StudyMethod::A);
    }
}

TEST(Linearity, WorstInBothOrders)
{
    std::vector<PadStudy> studies = {pad_study("three", 0), pad_study("two", 0)};
    bump_nominal(run_of(studies[0].difference_vss, Load::Fixed), Method::B, 3.0);
    bump_nominal(run_of(studies[1].vddq, Load::Var), Method::C, 2.5);

    for (const std::vector<PadStudy>& order : {studies, reversed(studies)}) {
        LinearitySummary summary = linearity_summary(linearity_cases(order, "tt", Band::Mv100));
        EXPECT_NEAR(summary.worst.nonlinearity, 3.0, 1e-6);
        EXPECT_EQ(summary.worst.pad, "three");
        EXPECT_EQ(summary.worst.sweep, Sweep::Vss);
        EXPECT_EQ(summary.worst.load, Load::Fixed);
        EXPECT_EQ(summary.worst.method, StudyMethod::DB);
        EXPECT_EQ(summary.under, 100u - 4u);
    }
}

TEST(Linearity, WiderBandCoversTheVddqSweepAlone)
{
    PadStudy study = pad_study("pad", 0);
    study.difference_vddq.clear();
    study.difference_vss.clear();
    bump_nominal(run_of(study.vddq, Load::Fixed), Method::C, 0.8);

    std::vector<LinearityCase> cases = linearity_cases({study}, "tt", Band::Mv300);
    ASSERT_EQ(cases.size(), 3u * 2u * 5u);
    LinearitySummary summary = linearity_summary(cases);
    EXPECT_EQ(summary.applicable, 18u);
    EXPECT_EQ(summary.not_applicable, 12u);
    EXPECT_EQ(summary.under, 18u);
    // the same bump leaves 8/9 of itself among nine points
    EXPECT_NEAR(summary.worst.nonlinearity, 1.0 * 8 / 9, 1e-6);
    EXPECT_EQ(summary.worst.load, Load::Fixed);
    for (const LinearityCase& item : cases)
        EXPECT_EQ(item.sweep, Sweep::Vddq);
}

TEST(Linearity, NoApplicableCaseHasNoShare)
{
    PadStudy study = pad_study("pad", 0);
    for (SweepResult& run : study.vddq)
        run.points.resize(3);
    study.vss.clear();
    study.difference_vddq.clear();
    study.difference_vss.clear();
    LinearitySummary summary = linearity_summary(linearity_cases({study}, "tt", Band::Mv300));
    EXPECT_EQ(summary.applicable, 0u);
    EXPECT_EQ(summary.not_applicable, 30u);
    EXPECT_TRUE(std::isnan(summary.share));
}

TEST(Linearity, SectionStatesTheCountsBesideTheStudy)
{
    PadStudy study = pad_study("pad", 0);
    bump_nominal(run_of(study.vddq, Load::Vss), Method::B, 2.5);
    std::string section = linearity_section({corner_of("tt", 1.2, 3.3, 25, {study})});
    EXPECT_EQ(section.rfind("## Linearity within the study's bands\n", 0), 0u);
    EXPECT_NE(section.find("slide \"Conclusions\""), std::string::npos);
    EXPECT_NE(section.find("| tt | ±100 mV | (b) | 10 | 8 | 80.0 | 2.500 | pad, VDDQ sweep, vss load, rise, (b) | 0 |"),
              std::string::npos)
        << section;
    EXPECT_NE(section.find("| tt | ±100 mV | all | 50 | 48 | 96.0 | 2.500 |"), std::string::npos) << section;
    EXPECT_NE(section.find("| tt | ±300 mV | all | 30 | 28 | 93.3 |"), std::string::npos) << section;
    EXPECT_NE(section.find("At tt, 48 of the 50 applicable cases within ±100 mV are under 2 ps"), std::string::npos) << section;
}

// corners

TEST(TrackingCorners, MediansAndWorstsOfEachCornerInBothOrders)
{
    // tt: (a) errors of 10 five times, -30 four times and -60; ss: 5 five times, 50 four times and
    // 70, with (d-b) within 1 ps/V at ss alone
    std::vector<PadStudy> typical = {pad_study("p10", 10), pad_study("p30", -30)};
    set_slope(run_of(typical[1].vss, Load::Fixed), Method::A, 40);
    std::vector<PadStudy> slow = {pad_study("p10", 50, 3.0), pad_study("p30", -5, 3.0)};
    set_slope(run_of(slow[0].vddq, Load::Var), Method::A, 170);
    for (PadStudy& study : slow) {
        for (std::vector<SweepResult>* runs : {&study.difference_vddq, &study.difference_vss}) {
            for (SweepResult& run : *runs)
                set_slope(run, Method::B, 101);
        }
    }
    std::vector<CornerReport> corners = {corner_of("tt", 1.2, 3.3, 25, typical), corner_of("ss", 1.08, 3.0, 125, slow)};

    for (const std::vector<CornerReport>& order : {corners, reversed(corners)}) {
        std::vector<TrackingFigure> figures = tracking_figures(order);
        ASSERT_EQ(figures.size(), 2u * 2u * 40u);
        EXPECT_EQ(figures.front().corner, "tt");
        EXPECT_EQ(figures.back().corner, "ss");

        std::vector<TrackingFigure> at_slow = figures_at(figures, "ss");
        ASSERT_EQ(at_slow.size(), 80u);
        TrackingSummary summary = tracking_summary(at_slow, StudyMethod::A, Edge::Rise);
        EXPECT_NEAR(summary.median, 27.5, 1e-6);
        EXPECT_NEAR(summary.worst, 70, 1e-6);
        EXPECT_EQ(summary.worst_figure.pad, "p10");
        EXPECT_EQ(summary.worst_figure.corner, "ss");

        std::string section = tracking_section(figures);
        std::size_t typical_row = section.find("| tt | rise | (a) | 10 | 0 | 20.00 | 60.00 | p30, VSS sweep, fixed load, rise |");
        std::size_t slow_row = section.find("| ss | rise | (a) | 10 | 0 | 27.50 | 70.00 | p10, VDDQ sweep, var load, rise |");
        ASSERT_NE(typical_row, std::string::npos) << section;
        ASSERT_NE(slow_row, std::string::npos) << section;
        EXPECT_LT(typical_row, slow_row);
        EXPECT_NE(section.find("| ss | fall | (d-b) | 10 | 0 | 1.00 | 1.00 |"), std::string::npos) << section;
        EXPECT_NE(section.find("| tt | fall | (d-b) | 10 | 0 | 20.00 | 30.00 |"), std::string::npos) << section;
        EXPECT_NE(section.find("| ss | rise | (d-b) | 1.00 | smallest median |"), std::string::npos) << section;
        EXPECT_NE(section.find("| ss | p30 | VSS | fixed | fall | 100.00 | -5.00 (-5.0 %) |"), std::string::npos) << section;
        EXPECT_NE(section.find("| tt | p30 | VSS | fixed | fall | 100.00 | -60.00 (-60.0 %) | -30.00 (-30.0 %) |"), std::string::npos)
            << section;
    }
}

TEST(TrackingCorners, NotApplicableAtOneCornerAlone)
{
    PadStudy unplayed = pad_study("pad", 10, 3.6);
    unplayed.difference_vss.clear();
    std::vector<TrackingFigure> figures =
        tracking_figures({corner_of("tt", 1.2, 3.3, 25, {pad_study("pad", 10)}), corner_of("ff", 1.32, 3.6, -40, {unplayed})});
    std::string section = tracking_section(figures);
    EXPECT_NE(section.find("| ff | pad | VSS | vss | rise | (d-a) | the VSS sweep was not played back, so there is no (d) |"),
              std::string::npos)
        << section;
    EXPECT_EQ(section.find("| tt | pad | VSS | vss | rise | (d-a) |"), std::string::npos) << section;
    EXPECT_NE(section.find("| ff | rise | (d-a) | 5 | 2 | 10.00 | 10.00 | pad, VDDQ sweep, vss load, rise |"), std::string::npos) << section;
    EXPECT_NE(section.find("| tt | rise | (d-a) | 5 | 0 | 10.00 | 10.00 |"), std::string::npos) << section;
}

TEST(TrackingCorners, GarbledCornersFail)
{
    EXPECT_EQ(error_of([] { tracking_figures({pad_study("pad", 0)}, ""); }), "the pad studies name no corner");
    EXPECT_EQ(error_of([] { linearity_cases({pad_study("pad", 0)}, "", Band::Mv100); }), "the pad studies name no corner");
    EXPECT_EQ(error_of([] { tracking_figures(std::vector<CornerReport>{}); }), "no corner was given");
    EXPECT_EQ(error_of([] {
                  tracking_figures({corner_of("tt", 1.2, 3.3, 25, {pad_study("pad", 0)}), corner_of("tt", 1.2, 3.3, 25, {pad_study("pad", 0)})});
              }),
              "corner tt is given twice");
    EXPECT_EQ(error_of([] { linearity_section({corner_of("nokit", 1.2, 3.3, 25, {pad_study("pad", 0)})}); }),
              "corner 'nokit' is not one of tt, ss and ff");
    EXPECT_EQ(error_of([] { linearity_section({corner_of("ss", 1.08, 3.0, 125, {pad_study("pad", 0)})}); }),
              "pad at ss has a VDDQ sweep into the vss load at a nominal of 3.3 V, where the corner's iovdd is 3 V");
}

TEST(Linearity, EachCornerWithItsOwnWideBandInBothOrders)
{
    PadStudy typical = pad_study("pad", 0);
    bump_nominal(run_of(typical.vddq, Load::Vss), Method::B, 2.5);
    PadStudy fast = pad_study("pad", 0, 3.6);
    bump_nominal(run_of(fast.vss, Load::Fixed), Method::C, 1.5);
    std::vector<CornerReport> corners = {corner_of("tt", 1.2, 3.3, 25, {typical}), corner_of("ff", 1.32, 3.6, -40, {fast})};
    for (const std::vector<CornerReport>& order : {corners, reversed(corners)}) {
        std::string section = linearity_section(order);
        EXPECT_NE(section.find("| tt | ±300 mV | all | 30 |"), std::string::npos) << section;
        EXPECT_NE(section.find("| ff | ±327 mV | all | 30 |"), std::string::npos) << section;
        std::size_t typical_row = section.find("| tt | ±100 mV | all | 50 | 48 | 96.0 | 2.500 | pad, VDDQ sweep, vss load, rise, (b) | 0 |");
        std::size_t fast_row = section.find("| ff | ±100 mV | all | 50 | 50 | 100.0 | 1.500 | pad, VSS sweep, fixed load, rise, (c) | 0 |");
        ASSERT_NE(typical_row, std::string::npos) << section;
        ASSERT_NE(fast_row, std::string::npos) << section;
        EXPECT_LT(typical_row, fast_row);
        EXPECT_NE(section.find("At tt, 48 of the 50 applicable cases within ±100 mV are under 2 ps"), std::string::npos);
        EXPECT_NE(section.find("At ff, every one of the 50 applicable cases within ±100 mV is under 2 ps, as the study states."),
                  std::string::npos);
    }
    EXPECT_EQ(band_label(Band::Mv300, 3.0), "±273 mV");
    EXPECT_EQ(band_label(Band::Mv100, 3.0), "±100 mV");
}

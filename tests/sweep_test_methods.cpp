#include "common/files.h"
#include "study/figures.h"
#include "sweep_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using measure::Edge;

namespace {

using test::number;
using test::point_at;

class Methods : public test::Out4mAFixture {
protected:
    // one plain transient into 50 ohm to ground (load vss) or to the fixed 3.3 V rail, with the
    // given pad thresholds
    static spice::Result plain(double iovdd, double vss, double rise_threshold, double fall_threshold, Load load = Load::Vss)
    {
        spice::Job job;
        job.name = "crosscheck.ground." + number(iovdd) + "." + number(vss) + "." + load_name(load);
        job.deck = spice::render(read_file(test::case_path("crosscheck/plain_ground.sp")),
                                 {{"iovdd", number(iovdd)},
                                  {"vss", number(vss)},
                                  {"load_node", load == Load::Vss ? "0" : "fixed"},
                                  {"vref", number(vss + 0.6)},
                                  {"rise_threshold", number(rise_threshold)},
                                  {"fall_threshold", number(fall_threshold)}},
                                 "plain_ground.sp");
        job.inputs = files->inputs();
        return runner->run(job);
    }
};

double gate_mean(const spice::Result& run, Edge edge)
{
    std::string name = measure::edge_name(edge);
    return 0.5 * (run.value("ngate_" + name + "_delay") + run.value("pgate_" + name + "_delay"));
}

// a line through five points and the secant through the outer two differ by the third derivative
// alone; 5 % holds that, while a factor of 2 or the other edge's slope lies far outside
void expect_slope(const SweepResult& sweep, Edge edge, Method method, double secant, const std::string& what)
{
    EdgeFits fits = fit_edge(sweep, edge, method, Route::Measure);
    ASSERT_TRUE(fits.band100.applicable) << what << ": " << fits.band100.reason;
    std::cout << what << ": plain runs " << secant << " ps/V, sweep band fit " << fits.band100.slope << " ps/V\n";
    EXPECT_NEAR(fits.band100.slope, secant, 0.05 * std::fabs(secant) + 0.5) << what;
}

}

// method (c) is the mean of the two gates, each of which falls on the pad's rise

TEST_F(Methods, PredriverDelayIsTheMeanOfTheGates)
{
    SweepResult result = sweep(Sweep::Vddq, Load::Vss);
    for (const PointResult& point : result.points) {
        for (const EdgePoint* edge : {&point.rise, &point.fall}) {
            ASSERT_TRUE(edge->c.meas && edge->ngate.delay.meas && edge->pgate.delay.meas);
            EXPECT_DOUBLE_EQ(*edge->c.meas, 0.5 * (*edge->ngate.delay.meas + *edge->pgate.delay.meas));
            EXPECT_DOUBLE_EQ(*edge->c.own, 0.5 * (*edge->ngate.delay.own + *edge->pgate.delay.own));
            EXPECT_NEAR(*edge->c.meas, *edge->c.own, 0.05e-12);
            EXPECT_NE(*edge->ngate.delay.meas, *edge->pgate.delay.meas);
        }
        EXPECT_LT(point.rise.ngate.after, point.rise.ngate.before);
        EXPECT_LT(point.rise.pgate.after, point.rise.pgate.before);
        EXPECT_GT(point.fall.ngate.after, point.fall.ngate.before);
        EXPECT_GT(point.fall.pgate.after, point.fall.pgate.before);
    }
}

// methods (b) and (c) of the VDDQ sweep against two plain runs at nominal -+ 100 mV

TEST_F(Methods, VddqSlopesAgainstTwoPlainRuns)
{
    SweepResult result = sweep(Sweep::Vddq, Load::Vss);
    double p_rise = result.fraction_rise;
    double p_fall = result.fraction_fall;
    EXPECT_NEAR(p_rise * 3.3, result.threshold_rise, 1e-12);

    spice::Result low = plain(3.2, 0, p_rise * 3.2, p_fall * 3.2);
    spice::Result high = plain(3.4, 0, p_rise * 3.4, p_fall * 3.4);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        std::string name = std::string(measure::edge_name(edge)) + "_delay";
        const EdgePoint& at_low = edge == Edge::Rise ? point_at(result, 3.2).rise : point_at(result, 3.2).fall;
        EXPECT_NEAR(*at_low.b.meas, low.value(name), 1e-15);
        EXPECT_NEAR(*at_low.c.meas, gate_mean(low, edge), 1e-15);

        expect_slope(result, edge, Method::B, (high.value(name) - low.value(name)) / 0.2 * 1e12,
                     std::string("vddq (b) ") + measure::edge_name(edge));
        expect_slope(result, edge, Method::C, (gate_mean(high, edge) - gate_mean(low, edge)) / 0.2 * 1e12,
                     std::string("vddq (c) ") + measure::edge_name(edge));
    }
}

// all three methods of the VSS sweep against two plain runs at -+ 100 mV, into the fixed load,
// where the threshold of method (b) stays inside the swing

TEST_F(Methods, VssSlopesAgainstTwoPlainRuns)
{
    SweepResult result = sweep(Sweep::Vss, Load::Fixed);
    auto percentage = [&](double vss, double fraction) { return vss + fraction * (3.3 - vss); };
    spice::Result a_low = plain(3.3, -0.1, result.threshold_rise, result.threshold_fall, Load::Fixed);
    spice::Result a_high = plain(3.3, 0.1, result.threshold_rise, result.threshold_fall, Load::Fixed);
    spice::Result b_low = plain(3.3, -0.1, percentage(-0.1, result.fraction_rise), percentage(-0.1, result.fraction_fall), Load::Fixed);
    spice::Result b_high = plain(3.3, 0.1, percentage(0.1, result.fraction_rise), percentage(0.1, result.fraction_fall), Load::Fixed);

    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        std::string name = std::string(measure::edge_name(edge)) + "_delay";
        const EdgePoint& at_high = edge == Edge::Rise ? point_at(result, 0.1).rise : point_at(result, 0.1).fall;
        EXPECT_NEAR(*at_high.a.meas, a_high.value(name), 1e-15);
        EXPECT_NEAR(*at_high.c.own, gate_mean(a_high, edge), 0.05e-12);

        expect_slope(result, edge, Method::A, (a_high.value(name) - a_low.value(name)) / 0.2 * 1e12,
                     std::string("vss (a) ") + measure::edge_name(edge));
        expect_slope(result, edge, Method::B, (b_high.value(name) - b_low.value(name)) / 0.2 * 1e12,
                         std::string("vss (b) ") + measure::edge_name(edge));
        expect_slope(result, edge, Method::C, (gate_mean(a_high, edge) - gate_mean(a_low, edge)) / 0.2 * 1e12,
                     std::string("vss (c) ") + measure::edge_name(edge));
    }
}

// design review finding 6: an ideal delay element has no PSIJ by methods (b) and (c) when the
// input reference follows vss. Method (a) holds an absolute threshold on a 100 ps ramp between
// the moved iovss and iovdd, which gives the slope computed below by hand

TEST(IdealDelay, VssSweepGivesNoSlope)
{
    Kit kit = load_kit();
    netlist::Pad ideal;
    ideal.name = "ideal_delay";
    ideal.ports = {"vss", "vdd", "iovss", "iovdd", "c2p", "pad"};
    ideal.ngate = "ngate";
    ideal.pgate = "pgate";

    DeckFiles files;
    files.header = typical_header(kit.supplies);
    files.netlist = read_file(test::case_path("study/ideal_delay.sp"));
    files.antenna = read_file(project_root() + "/models/dantenna_tt0.lib");
    spice::Runner runner(test::pool_options());
    SweepResult result = read_sweep(Sweep::Vss, ideal, Load::Vss,
                                    runner.run(sweep_job(Sweep::Vss, ideal, Load::Vss, files, kit.supplies)), kit.supplies);

    // the pad ramps from vss to 3.3 V in 100 ps, 500 ps after c2p, and crosses 1.65 V at the
    // fraction (1.65 - vss) / (3.3 - vss) of its ramp on the rise
    std::vector<double> x;
    std::vector<double> rise;
    std::vector<double> fall;
    for (const SweepPoint& point : vss_points(3.3)) {
        double fraction = (1.65 - point.vss) / (3.3 - point.vss);
        x.push_back(point.vss);
        rise.push_back(450 + 100 * fraction);
        fall.push_back(450 + 100 * (1 - fraction));
    }
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        for (Route route : {Route::Measure, Route::Own}) {
            std::string what = std::string(measure::edge_name(edge)) + " " + route_name(route);
            EdgeFits b = fit_edge(result, edge, Method::B, route);
            EdgeFits c = fit_edge(result, edge, Method::C, route);
            ASSERT_TRUE(b.span.applicable && c.span.applicable) << what;
            EXPECT_NEAR(b.span.slope, 0, 0.5) << what;
            EXPECT_NEAR(c.span.slope, 0, 0.5) << what;
            EXPECT_NEAR(b.span.intercept, 500, 0.5) << what;
            EXPECT_NEAR(c.span.intercept, 550, 0.5) << what;

            double by_hand = measure::least_squares(x, edge == Edge::Rise ? rise : fall).slope;
            EdgeFits a = fit_edge(result, edge, Method::A, route);
            ASSERT_TRUE(a.span.applicable) << what;
            std::cout << what << ": method (a) " << a.span.slope << " ps/V, by hand " << by_hand << " ps/V\n";
            EXPECT_NEAR(a.span.slope, by_hand, 0.5) << what;
        }
    }
}

// damaged results of methods (b) and (c) fail as those of method (a) do

TEST_F(Methods, MissingGateMeasureFails)
{
    spice::Result result = run(Sweep::Vddq, Load::Vss);
    std::vector<spice::Measure> kept;
    for (const spice::Measure& measure : result.measures) {
        if (measure.name != "dpg_fall_02")
            kept.push_back(measure);
    }
    ASSERT_EQ(kept.size() + 1, result.measures.size());
    result.measures = kept;
    EXPECT_NE(test::error_of([&] { read_sweep(Sweep::Vddq, *pad, Load::Vss, result, kit->supplies); }).find("dpg_fall_02"),
              std::string::npos);
}

TEST_F(Methods, MissingGateColumnFails)
{
    spice::Result result = copy_of(run(Sweep::Vss, Load::Vss),
                                           "Methods.MissingGateColumnFails");
    std::string path = result.output("wave_04.txt");
    std::string text = read_file(path);
    std::size_t at = text.find("v(x1.pgate)");
    ASSERT_NE(at, std::string::npos);
    text.replace(at, 11, "v(x1.qgate)");
    write_file(path, text);
    EXPECT_THROW(read_sweep(Sweep::Vss, *pad, Load::Vss, result, kit->supplies), Error);
}

TEST_F(Methods, DeckAndOwnChoiceOfPercentagePointsMustAgree)
{
    spice::Result result = run(Sweep::Vddq, Load::Fixed);
    std::string line = "excluded b_fall_01\n";
    std::size_t at = result.log.find(line);
    ASSERT_NE(at, std::string::npos);
    result.log.erase(at, line.size());
    EXPECT_NE(test::error_of([&] { read_sweep(Sweep::Vddq, *pad, Load::Fixed, result, kit->supplies); })
                  .find("method (b) fall is used by the deck but excluded by the own levels"),
              std::string::npos);
}

// a gate that still moves before the edge takes the point out of method (c) alone

TEST_F(Methods, UnsettledGateIsExcludedFromMethodC)
{
    spice::Result result = copy_of(run(Sweep::Vddq, Load::Vss),
                                           "Methods.UnsettledGateIsExcludedFromMethodC");
    // lift ngate by 50 mV around 15 ns, leaving its levels at 1 ns, 16 ns and 32 ns alone
    ASSERT_GT(test::lift_samples(result.output("wave_06.txt"), 3, 14.9e-9, 15.1e-9, 0.05), 0);

    SweepResult sweep = read_sweep(Sweep::Vddq, *pad, Load::Vss, result, kit->supplies);
    const PointResult& point = sweep.points[6];
    EXPECT_FALSE(point.rise.ngate.settled);
    EXPECT_NE(point.rise.c.excluded.find("ngate not settled before the edge"), std::string::npos) << point.rise.c.excluded;
    EXPECT_TRUE(point.rise.a.excluded.empty()) << point.rise.a.excluded;
    EXPECT_TRUE(point.rise.pgate.delay.excluded.empty());
    EXPECT_EQ(fit_edge(sweep, Edge::Rise, Method::C, Route::Own).span.points, 14u);
}

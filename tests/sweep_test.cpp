#include "bench/jobs.h"
#include "bench/sweep.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/runner.h"
#include "study/figures.h"
#include "support.h"
#include "sweep_support.h"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>

namespace fs = std::filesystem;
using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using measure::Edge;

namespace {

using test::number;
using test::point_at;

class Out4mASweep : public test::Out4mAFixture {
protected:
    static spice::Result run(Load load) { return Out4mAFixture::run(Sweep::Vddq, load); }
};

std::string render_case(const std::string& name, const std::map<std::string, std::string>& values)
{
    return spice::render(read_file(test::case_path("crosscheck/" + name)), values, name);
}

}

// design review finding 1: the 4 mA pad into the fixed load swings 17 mV at 2.55 V

TEST_F(Out4mASweep, FixedLoadExcludesTheLowSupplyPoints)
{
    SweepResult sweep = read_sweep(Sweep::Vddq, *pad, Load::Fixed, run(Load::Fixed), kit->supplies);
    for (double iovdd : {2.55, 2.7}) {
        const PointResult& point = point_at(sweep, iovdd);
        for (const EdgePoint* edge : {&point.rise, &point.fall}) {
            EXPECT_FALSE(edge->a.usable) << iovdd;
            EXPECT_FALSE(edge->a.meas) << iovdd;
            EXPECT_FALSE(edge->a.own) << iovdd;
            EXPECT_NE(edge->a.excluded.find("threshold outside 20 % to 80 % of the swing"), std::string::npos) << edge->a.excluded;
        }
    }
    EXPECT_NE(point_at(sweep, 2.55).rise.a.excluded.find("swing 17.4 mV"), std::string::npos) << point_at(sweep, 2.55).rise.a.excluded;

    const PointResult& nominal = point_at(sweep, 3.3);
    EXPECT_NEAR(nominal.rise.high - nominal.rise.low, 0.199, 0.002);
    for (double iovdd : {2.85, 3.3, 4.05}) {
        EXPECT_TRUE(point_at(sweep, iovdd).rise.a.meas) << iovdd;
        EXPECT_TRUE(point_at(sweep, iovdd).fall.a.own) << iovdd;
    }

    EdgeFits fits = fit_edge(sweep, Edge::Rise, Method::A, Route::Measure);
    EXPECT_TRUE(fits.span.applicable);
    EXPECT_EQ(fits.span.points, 13u);
}

TEST_F(Out4mASweep, GarbledWaveformFails)
{
    spice::Result result = copy_of(run(Load::Vss), "GarbledWaveformFails");
    std::string path = result.output("wave_03.txt");
    std::string text = read_file(path);
    std::size_t line_start = 0;
    for (int line = 1; line < 5; ++line)
        line_start = text.find('\n', line_start) + 1;
    text.replace(line_start + 1, 4, "1.2.");
    write_file(path, text);
    try {
        read_sweep(Sweep::Vddq, *pad, Load::Vss, result, kit->supplies);
        FAIL() << "a garbled waveform was read";
    } catch (const ParseError& error) {
        EXPECT_NE(error.file().find("wave_03.txt"), std::string::npos);
        EXPECT_EQ(error.line(), 5);
    }
}

TEST_F(Out4mASweep, MissingWaveformFails)
{
    spice::Result result = copy_of(run(Load::Vss), "MissingWaveformFails");
    fs::remove(result.output("wave_07.txt"));
    EXPECT_THROW(read_sweep(Sweep::Vddq, *pad, Load::Vss, result, kit->supplies), Error);
}

TEST_F(Out4mASweep, MissingMeasureFails)
{
    spice::Result result = run(Load::Vss);
    std::vector<spice::Measure> kept;
    for (const spice::Measure& measure : result.measures) {
        if (measure.name != "da_fall_02")
            kept.push_back(measure);
    }
    ASSERT_EQ(kept.size() + 1, result.measures.size());
    result.measures = kept;
    EXPECT_THROW(read_sweep(Sweep::Vddq, *pad, Load::Vss, result, kit->supplies), Error);
}

TEST_F(Out4mASweep, DeckAndOwnChoiceOfPointsMustAgree)
{
    spice::Result result = run(Load::Fixed);
    std::string line = "excluded a_rise_01\n";
    std::size_t at = result.log.find(line);
    ASSERT_NE(at, std::string::npos);
    result.log.erase(at, line.size());
    try {
        read_sweep(Sweep::Vddq, *pad, Load::Fixed, result, kit->supplies);
        FAIL() << "a point used by the deck and excluded by the own levels was accepted";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("used by the deck but excluded by the own levels"), std::string::npos) << error.what();
    }
}

// a pad that still moves in the last nanosecond before an edge gets no delay at that point

TEST_F(Out4mASweep, UnsettledPointIsExcluded)
{
    spice::Result result = copy_of(run(Load::Vss), "UnsettledPointIsExcluded");
    // lift the pad by 20 mV around 15 ns, leaving the levels at 1 ns, 16 ns and 32 ns alone
    ASSERT_GT(test::lift_samples(result.output("wave_05.txt"), 1, 14.9e-9, 15.1e-9, 0.02), 0);

    SweepResult sweep = read_sweep(Sweep::Vddq, *pad, Load::Vss, result, kit->supplies);
    const PointResult& point = sweep.points[5];
    EXPECT_FALSE(point.rise.settled);
    EXPECT_FALSE(point.fall.settled);
    EXPECT_NE(point.rise.a.excluded.find("pad not settled before the edge"), std::string::npos) << point.rise.a.excluded;
    EXPECT_TRUE(sweep.points[4].rise.a.excluded.empty());
    EXPECT_EQ(fit_edge(sweep, Edge::Rise, Method::A, Route::Own).span.points, fit_edge(sweep, Edge::Rise, Method::A, Route::Measure).span.points);
    EXPECT_EQ(fit_edge(sweep, Edge::Rise, Method::A, Route::Own).span.points, 13u);
}

// PSIJ slope against two plain runs at nominal -+ 100 mV and a hand calculation

TEST_F(Out4mASweep, SlopeAgainstTwoPlainRuns)
{
    SweepResult sweep = read_sweep(Sweep::Vddq, *pad, Load::Vss, run(Load::Vss), kit->supplies);

    // the threshold of method (a) from a plain run at nominal
    auto plain = [&](double iovdd, double threshold) {
        spice::Job job;
        job.name = "crosscheck.plain." + number(iovdd);
        job.deck = render_case("plain_tran.sp", {{"iovdd", number(iovdd)}, {"threshold", number(threshold)}});
        job.inputs = files->inputs();
        return runner->run(job);
    };
    spice::Result nominal = plain(3.3, 0.1);
    double threshold = 0.5 * (nominal.value("low") + nominal.value("high"));
    EXPECT_NEAR(threshold, sweep.threshold_rise, 1e-5);

    spice::Result low = plain(3.2, threshold);
    spice::Result high = plain(3.4, threshold);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        std::string name = std::string(measure::edge_name(edge)) + "_delay";
        double slope_by_hand = (high.value(name) - low.value(name)) / (3.4 - 3.2) * 1e12;
        EdgeFits fits = fit_edge(sweep, edge, Method::A, Route::Measure);
        ASSERT_TRUE(fits.band100.applicable);
        std::cout << measure::edge_name(edge) << ": plain runs " << slope_by_hand << " ps/V, sweep band fit "
                  << fits.band100.slope << " ps/V, span fit " << fits.span.slope << " ps/V\n";

        // the sweep's own delays at the same supplies are the plain runs' to a femtosecond
        const PointResult& at_low = point_at(sweep, 3.2);
        const PointResult& at_high = point_at(sweep, 3.4);
        const EdgePoint& low_edge = edge == Edge::Rise ? at_low.rise : at_low.fall;
        const EdgePoint& high_edge = edge == Edge::Rise ? at_high.rise : at_high.fall;
        EXPECT_NEAR(*low_edge.a.meas, low.value(name), 1e-15);
        EXPECT_NEAR(*high_edge.a.own, high.value(name), 1e-15);

        // a line through five points and the secant through the outer two differ by the third
        // derivative alone, far under 5 % here; a factor of 2 or the other edge's slope is far outside
        EXPECT_NEAR(fits.band100.slope, slope_by_hand, 0.05 * std::fabs(slope_by_hand));
        EdgeFits other = fit_edge(sweep, edge == Edge::Rise ? Edge::Fall : Edge::Rise, Method::A, Route::Own);
        EXPECT_GT(std::fabs(other.band100.slope - slope_by_hand), 0.2 * std::fabs(slope_by_hand));
    }
}

// the settled high level into the var load against a DC operating point

TEST_F(Out4mASweep, VarLevelAgainstOperatingPoint)
{
    SweepResult sweep = read_sweep(Sweep::Vddq, *pad, Load::Var, run(Load::Var), kit->supplies);
    spice::Job job;
    job.name = "crosscheck.var_high";
    job.deck = render_case("var_high_op.sp", {{"iovdd", "2.55"}});
    job.inputs = files->inputs();
    spice::Result op = runner->run(job);
    const PointResult& point = point_at(sweep, 2.55);
    std::cout << "high level at 2.55 V: sweep " << number(point.high_level) << " V, operating point "
              << number(op.value("high")) << " V\n";
    EXPECT_NEAR(point.high_level, op.value("high"), 1e-5);
    EXPECT_NEAR(point.high_level, 2.55, 1e-5);
    EXPECT_LT(var_level_figure(sweep).worst_mv, 0.01);
}

// the bench prints each figure once and fails only on a tool or ngspice failure

TEST(Bench, PrintsEachFigureOnce)
{
    int status = 0;
    std::map<std::string, int> counts = test::bench_figure_counts("vddq", status);
    EXPECT_EQ(status, 0);
    for (const char* figure : {"slope_a_rise", "slope_a_fall", "slope_a_rise_error", "slope_a_fall_error", "slope_b_rise", "slope_b_fall",
                               "slope_c_rise", "slope_c_fall", "var_level_mv"})
        EXPECT_EQ(counts[figure], 1) << figure;
}

TEST(Bench, UnbuiltPartFails)
{
    const char* binary = DELAYDROOP_BIN;
    std::string command = std::string(binary) + " bench --part solver --pad " + test::out4ma + " >/dev/null 2>&1";
    EXPECT_NE(std::system(command.c_str()), 0);
}

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "study/report.h"
#include "study_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <sstream>

namespace fs = std::filesystem;
using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using measure::Edge;

namespace {

// the delay in ps of one run, load, edge and method at a VDDQ point, each on its own line
double transistor_ps(Load load, Edge edge, Method method, double iovdd)
{
    double step = iovdd - 3.3;
    return 500 + 40 * static_cast<int>(load) + 15 * static_cast<int>(method) + (edge == Edge::Rise ? 90 : 40) * step + 6 * step * step;
}

double ibis_ps(Load load, Edge edge, Method method, double iovdd)
{
    double step = iovdd - 3.3;
    return 430 + 25 * static_cast<int>(load) + 15 * static_cast<int>(method) + (edge == Edge::Rise ? 30 : 12) * step;
}

SweepResult vddq_sweep(Load load, double (*delay_ps)(Load, Edge, Method, double))
{
    SweepResult sweep;
    sweep.pad = "pad";
    sweep.load = load;
    sweep.nominal = 3.3;
    for (const SweepPoint& grid_point : vddq_points(3.3)) {
        PointResult point;
        point.point = grid_point;
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            EdgePoint& edge_point = edge == Edge::Rise ? point.rise : point.fall;
            for (Method method : methods) {
                MethodDelay& delay = method == Method::A ? edge_point.a : method == Method::B ? edge_point.b : edge_point.c;
                delay.usable = true;
                delay.meas = delay_ps(load, edge, method, grid_point.iovdd) * 1e-12;
                delay.own = delay.meas;
            }
        }
        sweep.points.push_back(point);
    }
    return sweep;
}

PadStudy played_study()
{
    PadStudy study;
    study.pad.name = "pad";
    for (Load load : vddq_loads) {
        study.vddq.push_back(vddq_sweep(load, transistor_ps));
        study.ibis_vddq.push_back(vddq_sweep(load, ibis_ps));
        study.difference_vddq.push_back(test::hand_difference(study.vddq.back(), study.ibis_vddq.back()));
    }
    return study;
}

struct Curve {
    std::string title;
    std::vector<std::pair<double, double>> points;
};

// the curves of each plot command of a script, drawn by gnuplot into a table; the terminal and
// multiplot lines are dropped, because a table takes neither
std::vector<std::vector<Curve>> drawn(const std::string& script, const std::string& folder)
{
    std::string table_script = "set table '" + folder + "/table.txt'\n";
    for (const std::string& line : test::lines_of(script)) {
        if (line.rfind("set terminal", 0) != 0 && line.rfind("set output", 0) != 0 && line.rfind("set multiplot", 0) != 0
            && line.rfind("unset multiplot", 0) != 0 && line != "reset")
            table_script += line + "\n";
    }
    write_file(folder + "/table.gp", table_script);
    if (std::system(("gnuplot '" + folder + "/table.gp' >/dev/null 2>&1").c_str()) != 0)
        throw Error("gnuplot is missing or failed on " + folder + "/table.gp");

    std::vector<std::vector<Curve>> plots;
    for (const std::string& line : test::lines_of(read_file(folder + "/table.txt"))) {
        if (line.rfind("# Curve 0 of ", 0) == 0)
            plots.emplace_back();
        if (line.rfind("# Curve title: \"", 0) == 0) {
            plots.back().back().title = line.substr(16, line.size() - 17);
        } else if (line.rfind("# Curve ", 0) == 0 && line.find(" of ") != std::string::npos) {
            plots.back().emplace_back();
        } else if (!line.empty() && line[0] != '#') {
            std::istringstream fields(line);
            double x = 0;
            std::string y;
            if ((fields >> x >> y) && y != "NaN")
                plots.back().back().points.push_back({x, std::stod(y)});
        }
    }
    return plots;
}

PlaybackPlotFiles data_files(const PadStudy& study, Edge edge, const std::string& folder)
{
    PlaybackPlotFiles files{folder + "/transistor.dat", folder + "/ibis.dat", folder + "/difference.dat", folder + "/pre_driver.dat"};
    write_file(files.transistor, plot_data(study.vddq, edge, Method::A));
    write_file(files.ibis, plot_data(study.ibis_vddq, edge, Method::A));
    write_file(files.difference, plot_data(study.difference_vddq, edge, Method::A));
    write_file(files.pre_driver, plot_data({study.vddq.front()}, edge, Method::C));
    return files;
}

}

// transistor level beside the playback

TEST(PlaybackPlot, EachPanelDrawsItsOwnRunLoadAndMethod)
{
    PadStudy study = played_study();
    for (PointResult& point : study.ibis_vddq[1].points)
        point.fall.a.excluded = "IBIS playback: no crossing within the run";

    std::string folder = test::scratch_dir("PlaybackPlot.EachPanelDrawsItsOwnRunLoadAndMethod");
    std::string script = playback_plot_script(study, Sweep::Vddq, "tt", Edge::Fall, data_files(study, Edge::Fall, folder),
                                              folder + "/plot.png", "20261221T101500Z");
    EXPECT_NE(script.find("set multiplot layout 1,2 title 'pad at tt, VDDQ sweep, pull-down (fall), method (a), run 20261221T101500Z'"),
              std::string::npos)
        << script;
    EXPECT_NE(script.find("set yrange ["), std::string::npos) << "both panels share one delay scale";
    EXPECT_NE(script.find("set arrow 1 from 3.6, graph 0"), std::string::npos);

    std::vector<std::vector<Curve>> plots = drawn(script, folder);
    ASSERT_EQ(plots.size(), 2u);

    // each load's points and span fit, the fixed load left out of the playback panel
    const std::vector<Load> transistor_loads{Load::Vss, Load::Fixed, Load::Var};
    const std::vector<Load> ibis_loads{Load::Vss, Load::Var};
    for (std::size_t panel = 0; panel < 2; ++panel) {
        const std::vector<Load>& loads = panel == 0 ? transistor_loads : ibis_loads;
        auto delay_ps = panel == 0 ? transistor_ps : ibis_ps;
        ASSERT_EQ(plots[panel].size(), 2 * loads.size()) << "panel " << panel;
        for (std::size_t i = 0; i < loads.size(); ++i) {
            const Curve& curve = plots[panel][2 * i];
            SCOPED_TRACE(std::string("panel ") + std::to_string(panel) + ", " + load_name(loads[i]));
            EXPECT_EQ(curve.title, load_name(loads[i]));
            ASSERT_EQ(curve.points.size(), 15u);
            for (const auto& [iovdd, delay] : curve.points)
                EXPECT_NEAR(delay, delay_ps(loads[i], Edge::Fall, Method::A, iovdd), 1e-3) << iovdd;
            ASSERT_EQ(plots[panel][2 * i + 1].points.size(), 2u);
            EXPECT_NEAR(plots[panel][2 * i + 1].points.front().first, 2.55, 1e-9);
        }
    }
}

TEST(PlaybackPlot, PanelWithoutAPointSaysSo)
{
    PadStudy study = played_study();
    for (SweepResult& sweep : study.ibis_vddq) {
        for (PointResult& point : sweep.points)
            point.rise.a.excluded = "IBIS playback: no crossing within the run";
    }
    std::string script = playback_plot_script(study, Sweep::Vddq, "ss", Edge::Rise, {"t.dat", "i.dat", "d.dat", "c.dat"}, "x.svg", "run");
    EXPECT_EQ(script.find("'i.dat'"), std::string::npos) << script;
    EXPECT_NE(script.find("no point of the playback has a method (a) delay"), std::string::npos) << script;
    EXPECT_NE(script.find("set terminal svg "), std::string::npos);
}

// transistor less playback, with the pre-driver

TEST(DifferencePlot, EachLoadLessItsPlaybackWithThePreDriver)
{
    PadStudy study = played_study();
    for (PointResult& point : study.difference_vddq[2].points)
        point.rise.a.excluded = "IBIS playback: no crossing within the run";

    std::string folder = test::scratch_dir("DifferencePlot.EachLoadLessItsPlaybackWithThePreDriver");
    std::string script = difference_plot_script(study, Sweep::Vddq, "tt", Edge::Rise, data_files(study, Edge::Rise, folder),
                                                folder + "/plot.png", "20261221T101500Z");
    EXPECT_NE(script.find("set title 'pad at tt, VDDQ sweep, pull-up (rise), transistor level less IBIS playback, run 20261221T101500Z'"),
              std::string::npos)
        << script;
    std::vector<std::vector<Curve>> plots = drawn(script, folder);
    ASSERT_EQ(plots.size(), 1u);
    const std::vector<Curve>& curves = plots[0];

    // (d-a) of vss and fixed, var left out, then (c) of the vss load and its fit
    ASSERT_EQ(curves.size(), 4u);
    for (std::size_t i = 0; i < 2; ++i) {
        Load load = i == 0 ? Load::Vss : Load::Fixed;
        SCOPED_TRACE(load_name(load));
        EXPECT_EQ(curves[i].title, std::string(load_name(load)) + " (d-a)");
        ASSERT_EQ(curves[i].points.size(), 15u);
        for (const auto& [iovdd, delay] : curves[i].points)
            EXPECT_NEAR(delay, transistor_ps(load, Edge::Rise, Method::A, iovdd) - ibis_ps(load, Edge::Rise, Method::A, iovdd), 1e-3);
    }
    // (c) and its fit are drawn less the fit's value at the nominal 3.3 V, so the fit passes through zero there
    measure::Fit fit = fit_edge(study.vddq[0], Edge::Rise, Method::C, Route::Measure).span;
    double at_nominal = fit.intercept + fit.slope * 3.3;
    EXPECT_EQ(curves[2].title, "pre-driver (c), vss load, less " + fixed(at_nominal, 1) + " ps");
    ASSERT_EQ(curves[2].points.size(), 15u);
    for (const auto& [iovdd, delay] : curves[2].points)
        EXPECT_NEAR(delay, transistor_ps(Load::Vss, Edge::Rise, Method::C, iovdd) - at_nominal, 1e-3) << iovdd;

    EXPECT_EQ(curves[3].title, "linear fit of (c)");
    ASSERT_EQ(curves[3].points.size(), 2u);
    EXPECT_NEAR(curves[3].points[0].second, fit.slope * (2.55 - 3.3), 1e-3);
    EXPECT_NEAR(curves[3].points[1].second, fit.slope * (4.05 - 3.3), 1e-3);
}

TEST(DifferencePlot, VssSweepHasNoThickOxideMark)
{
    PadStudy study;
    study.pad.name = "pad";
    SweepResult sweep;
    sweep.sweep = Sweep::Vss;
    sweep.pad = "pad";
    sweep.nominal = 3.3;
    study.difference_vss = {sweep};
    std::string script = difference_plot_script(study, Sweep::Vss, "ff", Edge::Fall, {"t.dat", "i.dat", "d.dat", "c.dat"}, "x.png", "run");
    EXPECT_NE(script.find("set xlabel 'VSS (V)'"), std::string::npos) << script;
    EXPECT_EQ(script.find("3.6, graph 0"), std::string::npos) << script;
    EXPECT_NE(script.find("no point has a (d-a) or (c) delay"), std::string::npos) << script;
    EXPECT_NE(script.find("plot [-0.25:0.25] NaN"), std::string::npos) << script;
}

// drawing

TEST(PlotPlayback, GnuplotDrawsBothPlotsOfEachEdge)
{
    std::string folder = test::scratch_dir("PlotPlayback.GnuplotDrawsBothPlotsOfEachEdge");
    std::vector<std::string> stems = plot_playback(played_study(), Sweep::Vddq, "tt", folder, "20261221T101500Z");
    EXPECT_EQ(stems, (std::vector<std::string>{"tt_pad_vddq_rise_ibis", "tt_pad_vddq_rise_minus_ibis", "tt_pad_vddq_fall_ibis",
                                               "tt_pad_vddq_fall_minus_ibis"}));
    for (const std::string& stem : stems) {
        std::string png = read_file(folder + "/" + stem + ".png");
        std::string svg = read_file(folder + "/" + stem + ".svg");
        EXPECT_EQ(png.rfind("\x89PNG", 0), 0u) << stem;
        EXPECT_NE(svg.find("</svg>"), std::string::npos) << stem;
        EXPECT_NE(svg.find("run 20261221T101500Z"), std::string::npos) << stem;
    }
}

TEST(PlotPlayback, SweepNotPlayedBackDrawsNothing)
{
    PadStudy study = played_study();
    study.ibis_vddq.clear();
    study.difference_vddq.clear();
    std::string folder = test::scratch_dir("PlotPlayback.SweepNotPlayedBackDrawsNothing");
    EXPECT_TRUE(plot_playback(study, Sweep::Vddq, "tt", folder, "run").empty());
    EXPECT_TRUE(fs::is_empty(folder));
}

TEST(PlotPlayback, PlaybackPointsThatDoNotRiseFail)
{
    PadStudy study = played_study();
    study.ibis_vddq[2].points[2].point.swept = study.ibis_vddq[2].points[1].point.swept;
    std::string folder = test::scratch_dir("PlotPlayback.PlaybackPointsThatDoNotRiseFail");
    std::string message = test::error_of([&] { plot_playback(study, Sweep::Vddq, "tt", folder, "run"); });
    EXPECT_NE(message.find(folder + "/tt_pad_vddq_rise_ibis_a.dat:"), std::string::npos) << message;
    EXPECT_NE(message.find("supply 2.5500 V follows 2.5500 V"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(folder + "/tt_pad_vddq_ibis.gp"));
}

// the corner in every plot's file name and title

TEST(CornerPlots, TwoCornersInOneFolderEachNameTheirCorner)
{
    std::string folder = test::scratch_dir("CornerPlots.TwoCornersInOneFolderEachNameTheirCorner");
    PadStudy study = played_study();
    for (const char* corner : {"tt", "ss"}) {
        EXPECT_EQ(plot_sweep(study, Sweep::Vddq, corner, folder, "20261222T090000Z"), std::string(corner) + "_pad_vddq");
        std::vector<std::string> stems = plot_playback(study, Sweep::Vddq, corner, folder, "20261222T090000Z");
        ASSERT_EQ(stems.size(), 4u);
        EXPECT_EQ(stems[1], std::string(corner) + "_pad_vddq_rise_minus_ibis");
    }
    for (const char* corner : {"tt", "ss"}) {
        SCOPED_TRACE(corner);
        std::string other = std::string(corner) == "tt" ? "ss" : "tt";
        std::string sweep_svg = read_file(folder + "/" + corner + "_pad_vddq.svg");
        EXPECT_NE(sweep_svg.find(std::string("pad at ") + corner + ", VDDQ sweep, run 20261222T090000Z"), std::string::npos);
        EXPECT_EQ(sweep_svg.find("pad at " + other), std::string::npos);
        EXPECT_EQ(read_file(folder + "/" + corner + "_pad_vddq.png").rfind("\x89PNG", 0), 0u);
        EXPECT_TRUE(fs::exists(folder + "/" + corner + "_pad_vddq_fall_c.dat"));
        std::string playback_svg = read_file(folder + "/" + corner + "_pad_vddq_fall_ibis.svg");
        EXPECT_NE(playback_svg.find(std::string("pad at ") + corner + ", VDDQ sweep, pull-down (fall), method (a)"), std::string::npos);
        std::string difference_svg = read_file(folder + "/" + corner + "_pad_vddq_rise_minus_ibis.svg");
        EXPECT_NE(difference_svg.find(std::string("pad at ") + corner + ", VDDQ sweep, pull-up (rise), transistor level less IBIS"),
                  std::string::npos);
    }
    EXPECT_FALSE(fs::exists(folder + "/pad_vddq.svg"));
}

TEST(CornerPlots, PlotWithoutACornerFails)
{
    std::string folder = test::scratch_dir("CornerPlots.PlotWithoutACornerFails");
    PadStudy study = played_study();
    EXPECT_EQ(test::error_of([&] { plot_sweep(study, Sweep::Vddq, "", folder, "run"); }), "the plot of pad names no corner");
    EXPECT_EQ(test::error_of([&] { plot_playback(study, Sweep::Vddq, "", folder, "run"); }), "the playback plots of pad name no corner");
    EXPECT_TRUE(fs::is_empty(folder));
}

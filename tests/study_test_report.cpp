#include "common/error.h"
#include "common/files.h"
#include "study/report.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;
using namespace dd;
using namespace dd::study;
using measure::Edge;

namespace {

// a sweep in deck order, nominal first, whose delay differs at every point
SweepResult sweep_in_deck_order(Load load)
{
    SweepResult sweep;
    sweep.pad = "pad";
    sweep.load = load;
    sweep.nominal = 3.3;
    for (const SweepPoint& grid_point : vddq_points(3.3)) {
        PointResult point;
        point.point = grid_point;
        for (EdgePoint* edge : {&point.rise, &point.fall}) {
            for (MethodDelay* delay : {&edge->a, &edge->b, &edge->c}) {
                delay->usable = true;
                delay->meas = (500 + 100 * (grid_point.iovdd - 3.3)) * 1e-12;
                delay->own = delay->meas;
            }
        }
        point.fall.a.meas = *point.fall.a.meas + 7e-12;
        sweep.points.push_back(point);
    }
    return sweep;
}

// a sweep whose delay differs between the edges and between the methods at every point
SweepResult sweep_by_edge_and_method(Load load)
{
    SweepResult sweep = sweep_in_deck_order(load);
    for (PointResult& point : sweep.points) {
        double step = point.point.iovdd - 3.3;
        double offset = 0;
        for (MethodDelay* delay : {&point.rise.a, &point.rise.b, &point.rise.c}) {
            delay->meas = (500 + 100 * step + offset) * 1e-12;
            delay->own = delay->meas;
            offset += 10;
        }
        offset = 0;
        for (MethodDelay* delay : {&point.fall.a, &point.fall.b, &point.fall.c}) {
            delay->meas = (300 - 40 * step + offset) * 1e-12;
            delay->own = delay->meas;
            offset += 10;
        }
    }
    return sweep;
}

std::vector<std::vector<std::pair<double, double>>> blocks_of(const std::string& data)
{
    std::vector<std::vector<std::pair<double, double>>> blocks;
    std::istringstream lines(data);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("# ", 0) == 0) {
            blocks.emplace_back();
            continue;
        }
        std::istringstream fields(line);
        double supply = 0;
        double delay = 0;
        if (fields >> supply >> delay)
            blocks.back().push_back({supply, delay});
    }
    return blocks;
}

}

// plot data

TEST(PlotData, RisingSupplyFromANominalFirstSweep)
{
    PadStudy study;
    study.pad.name = "pad";
    study.vddq = {sweep_in_deck_order(Load::Vss), sweep_in_deck_order(Load::Fixed)};
    study.vddq[1].points[3].rise.a.excluded = "pad not settled before the edge";

    std::string rise = plot_data(study.vddq, Edge::Rise, Method::A);
    EXPECT_NO_THROW(check_plot_data(rise, "rise.dat"));
    auto blocks = blocks_of(rise);
    ASSERT_EQ(blocks.size(), 4u);
    ASSERT_EQ(blocks[0].size(), 15u);
    ASSERT_EQ(blocks[1].size(), 2u);
    ASSERT_EQ(blocks[2].size(), 14u);
    ASSERT_EQ(blocks[3].size(), 2u);
    EXPECT_NEAR(blocks[0].front().first, 2.55, 1e-12);
    EXPECT_NEAR(blocks[0].back().first, 4.05, 1e-12);
    EXPECT_NEAR(blocks[1].front().first, 2.55, 1e-12);
    EXPECT_NEAR(blocks[1].back().first, 4.05, 1e-12);
    for (const auto& block : blocks) {
        for (std::size_t i = 0; i < block.size(); ++i) {
            EXPECT_NEAR(block[i].second, 500 + 100 * (block[i].first - 3.3), 1e-6) << block[i].first;
            if (i) {
                EXPECT_GT(block[i].first, block[i - 1].first);
            }
        }
    }

    auto fall = blocks_of(plot_data(study.vddq, Edge::Fall, Method::A));
    EXPECT_NEAR(fall[0][0].second, 500 + 100 * (2.55 - 3.3) + 7, 1e-6);
    EXPECT_NEAR(fall[1][1].second, 500 + 100 * (4.05 - 3.3) + 7, 1e-6);
}

TEST(PlotData, NoFitLineWhereTheFitIsNotApplicable)
{
    PadStudy study;
    study.pad.name = "pad";
    study.vddq = {sweep_in_deck_order(Load::Var)};
    for (std::size_t i = 4; i < study.vddq[0].points.size(); ++i)
        study.vddq[0].points[i].rise.a.excluded = "threshold outside 20 % to 80 % of the swing";
    auto blocks = blocks_of(plot_data(study.vddq, Edge::Rise, Method::A));
    ASSERT_EQ(blocks.size(), 2u);
    EXPECT_EQ(blocks[0].size(), 4u);
    EXPECT_TRUE(blocks[1].empty());
}

// gnuplot skips an empty data set when it counts an index, so a missing fit must not shift the
// curves after it; the script is run into a table to see which points each curve drew
TEST(PlotScript, EveryCurveDrawsItsOwnLoad)
{
    PadStudy study;
    study.pad.name = "pad";
    study.vddq = {sweep_in_deck_order(Load::Vss), sweep_in_deck_order(Load::Fixed), sweep_in_deck_order(Load::Var)};
    for (std::size_t i = 3; i < 15; ++i)
        study.vddq[0].points[i].rise.a.excluded = "threshold outside 20 % to 80 % of the swing";
    for (PointResult& point : study.vddq[1].points)
        point.rise.a.excluded = "threshold outside 20 % to 80 % of the swing";
    for (PointResult& point : study.vddq[2].points)
        point.rise.a.meas = *point.rise.a.meas + 50e-12;

    std::string folder = test::scratch_dir("PlotScript.EveryCurveDrawsItsOwnLoad");
    std::string data_file = folder + "/plot.dat";
    write_file(data_file, plot_data(study.vddq, Edge::Rise, Method::A));
    std::string script = panel_script(study.vddq, Edge::Rise, Method::A, data_file);
    EXPECT_NE(script.find("index 'vss'"), std::string::npos) << script;
    EXPECT_EQ(script.find("index 'fit vss'"), std::string::npos) << script;
    EXPECT_EQ(script.find("index 'fixed'"), std::string::npos) << script;
    EXPECT_NE(script.find("set title 'pull-up (rise), method (a)'"), std::string::npos) << script;

    std::string whole = plot_script(study, Sweep::Vddq, {{data_file, data_file, data_file}, {data_file, data_file, data_file}},
                                    folder + "/plot.png", "test");
    EXPECT_NE(whole.find("title 'pad, VDDQ sweep, run test'"), std::string::npos) << whole;
    write_file(folder + "/table.gp", "set table '" + folder + "/table.txt'\n" + script);
    ASSERT_EQ(std::system(("gnuplot '" + folder + "/table.gp' >/dev/null 2>&1").c_str()), 0) << "gnuplot is missing or failed";

    // curves in script order: vss points, var points, var fit
    std::vector<std::vector<std::pair<double, double>>> curves;
    std::istringstream table(read_file(folder + "/table.txt"));
    std::string line;
    while (std::getline(table, line)) {
        if (line.rfind("# Curve ", 0) == 0 && line.find(" of ") != std::string::npos)
            curves.emplace_back();
        std::istringstream fields(line);
        double supply = 0;
        double delay = 0;
        if (line[0] != '#' && (fields >> supply >> delay))
            curves.back().push_back({supply, delay});
    }
    ASSERT_EQ(curves.size(), 3u);
    ASSERT_EQ(curves[0].size(), 3u);
    EXPECT_NEAR(curves[0][0].second, 500 + 100 * (2.55 - 3.3), 1e-3);
    ASSERT_EQ(curves[1].size(), 15u);
    EXPECT_NEAR(curves[1][0].second, 550 + 100 * (2.55 - 3.3), 1e-3);
    ASSERT_EQ(curves[2].size(), 2u);
    EXPECT_NEAR(curves[2][1].second, 550 + 100 * (4.05 - 3.3), 1e-3);
}

TEST(PlotScript, TerminalFollowsTheImageFile)
{
    PadStudy study;
    study.pad.name = "pad";
    study.vss = {sweep_in_deck_order(Load::Vss)};
    std::vector<std::vector<std::string>> files{{"a", "b", "c"}, {"d", "e", "f"}};
    std::string svg = plot_script(study, Sweep::Vss, files, "out/pad_vss.svg", "test");
    std::string png = plot_script(study, Sweep::Vss, files, "out/pad_vss.png", "test");
    EXPECT_EQ(svg.rfind("set terminal svg ", 0), 0u) << svg;
    EXPECT_EQ(png.rfind("set terminal pngcairo ", 0), 0u) << png;
    EXPECT_NE(svg.find("set output 'out/pad_vss.svg'"), std::string::npos);
    EXPECT_NE(svg.find("set xlabel 'VSS (V)'"), std::string::npos);
    EXPECT_EQ(svg.find("3.6, graph 0"), std::string::npos) << "the thick-oxide mark belongs to the VDDQ sweep alone";
    for (const char* file : {"'f' index", "'a' index", "'e' index"})
        EXPECT_NE(svg.find(file), std::string::npos) << file;
}

TEST(PlotScript, EachPanelDrawsItsOwnEdgeAndMethod)
{
    PadStudy study;
    study.pad.name = "pad";
    study.vddq = {sweep_by_edge_and_method(Load::Vss)};

    // rise in the first row, fall in the second, methods (a) to (c) across
    struct Panel {
        Edge edge;
        Method method;
        const char* title;
        const char* data_file;
        double delay_at_nominal;
    };
    const Panel panels[] = {
        {Edge::Rise, Method::A, "set title 'pull-up (rise), method (a)'", "pad_vddq_rise_a.dat", 500},
        {Edge::Rise, Method::B, "set title 'pull-up (rise), method (b)'", "pad_vddq_rise_b.dat", 510},
        {Edge::Rise, Method::C, "set title 'pull-up (rise), method (c)'", "pad_vddq_rise_c.dat", 520},
        {Edge::Fall, Method::A, "set title 'pull-down (fall), method (a)'", "pad_vddq_fall_a.dat", 300},
        {Edge::Fall, Method::B, "set title 'pull-down (fall), method (b)'", "pad_vddq_fall_b.dat", 310},
        {Edge::Fall, Method::C, "set title 'pull-down (fall), method (c)'", "pad_vddq_fall_c.dat", 320},
    };
    std::vector<std::vector<std::string>> data_files(2);
    for (std::size_t i = 0; i < 6; ++i)
        data_files[i / 3].push_back(panels[i].data_file);

    // each plot command joined onto one line
    std::string script = plot_script(study, Sweep::Vddq, data_files, "pad_vddq.png", "test");
    std::vector<std::string> titles;
    std::vector<std::string> plots;
    std::istringstream lines(script);
    std::string line;
    bool continued = false;
    while (std::getline(lines, line)) {
        bool continues = !line.empty() && line.back() == '\\';
        if (continues)
            line.pop_back();
        if (continued)
            plots.back() += line;
        else if (line.rfind("set title ", 0) == 0)
            titles.push_back(line);
        else if (line.rfind("plot ", 0) == 0)
            plots.push_back(line);
        continued = continues && !plots.empty();
    }
    ASSERT_EQ(titles.size(), 6u) << script;
    ASSERT_EQ(plots.size(), 6u) << script;

    static const std::regex quoted_file(R"('([^']*)' index)");
    for (std::size_t i = 0; i < 6; ++i) {
        const Panel& panel = panels[i];
        SCOPED_TRACE(std::string("panel ") + std::to_string(i + 1) + ", " + panel.data_file);
        EXPECT_EQ(titles[i], panel.title);

        // the curve and its fit, both from the panel's own file
        std::vector<std::string> read;
        for (auto match = std::sregex_iterator(plots[i].begin(), plots[i].end(), quoted_file); match != std::sregex_iterator(); ++match)
            read.push_back((*match)[1]);
        EXPECT_EQ(read, (std::vector<std::string>{panel.data_file, panel.data_file})) << plots[i];

        auto blocks = blocks_of(plot_data(study.vddq, panel.edge, panel.method));
        ASSERT_EQ(blocks.size(), 2u);
        ASSERT_EQ(blocks[0].size(), 15u);
        double slope = panel.edge == Edge::Rise ? 100 : -40;
        for (const auto& [supply, delay] : blocks[0])
            EXPECT_NEAR(delay, panel.delay_at_nominal + slope * (supply - 3.3), 1e-6) << supply;
    }
}

TEST(PlotScript, NoPointStillDrawsAnEmptyPlot)
{
    PadStudy study;
    study.pad.name = "pad";
    study.vddq = {sweep_in_deck_order(Load::Var)};
    for (PointResult& point : study.vddq[0].points)
        point.fall.a.excluded = "threshold outside 20 % to 80 % of the swing";
    std::string script = panel_script(study.vddq, Edge::Fall, Method::A, "plot.dat");
    EXPECT_EQ(script.find("plot.dat"), std::string::npos) << script;
    EXPECT_NE(script.find("no point has a method (a) delay"), std::string::npos) << script;
}

TEST(CheckPlotData, NominalFirstFileFails)
{
    std::string path = test::case_path("study/plot_nominal_first.dat");
    EXPECT_EQ(test::error_of([&] { check_plot_data(read_file(path), path); }),
              path + ":3: supply 2.5500 V follows 3.3000 V; the points must rise in the swept supply");
}

TEST(CheckPlotData, RepeatedSupplyFails)
{
    std::string path = test::case_path("study/plot_repeated_supply.dat");
    EXPECT_EQ(test::error_of([&] { check_plot_data(read_file(path), path); }),
              path + ":4: supply 3.3000 V follows 3.3000 V; the points must rise in the swept supply");
}

TEST(CheckPlotData, GarbledLinesFail)
{
    std::string path = test::case_path("study/plot_garbled.dat");
    EXPECT_EQ(test::error_of([&] { check_plot_data(read_file(path), path); }),
              path + ":3: expected a supply and a delay, got '3.3 5l2.4'");
    EXPECT_NE(test::error_of([] { check_plot_data("2.55 640.1 12\n", "x.dat"); }).find("x.dat:1: expected a supply and a delay"), std::string::npos);
    EXPECT_NE(test::error_of([] { check_plot_data("2.55\n", "x.dat"); }).find("x.dat:1: expected"), std::string::npos);
    EXPECT_NE(test::error_of([] { check_plot_data("2.55 nan\n", "x.dat"); }).find("x.dat:1: expected"), std::string::npos);
}

TEST(CheckPlotData, EachBlockRisesOnItsOwn)
{
    EXPECT_NO_THROW(check_plot_data("# vss\n2.55 1\n4.05 2\n\n\n# fixed\n2.55 3\n4.05 4\n", "x.dat"));
    EXPECT_NO_THROW(check_plot_data("", "x.dat"));
}

// report tables

TEST(PsijReport, PointsWithoutADelayInRisingSupply)
{
    PadStudy study;
    study.pad.name = "pad";
    study.vddq = {sweep_in_deck_order(Load::Var)};
    for (int index : {0, 1, 14}) {
        study.vddq[0].points[index].rise.a.excluded = "threshold outside 20 % to 80 % of the swing";
        study.vddq[0].points[index].rise.a.meas.reset();
    }
    std::string report = psij_report({study}, "test", {});
    std::size_t low = report.find("| var | rise | (a) | 2.55 |");
    std::size_t nominal = report.find("| var | rise | (a) | 3.30 |");
    std::size_t high = report.find("| var | rise | (a) | 4.05 |");
    ASSERT_NE(low, std::string::npos) << report;
    ASSERT_NE(nominal, std::string::npos);
    ASSERT_NE(high, std::string::npos);
    EXPECT_LT(low, nominal);
    EXPECT_LT(nominal, high);
}

// the committed report

TEST(CommittedReport, NamesOnlyFilesTheRepositoryHolds)
{
    fs::path reports = fs::path(project_root()) / "reports";
    std::string text = read_file((reports / "psij.md").string());
    static const std::regex link(R"(\]\(([^)\s]+)\))");
    std::set<std::string> linked;
    for (auto match = std::sregex_iterator(text.begin(), text.end(), link); match != std::sregex_iterator(); ++match) {
        std::string target = (*match)[1];
        EXPECT_EQ(target.find(".."), std::string::npos) << target << " leaves reports/";
        EXPECT_EQ(target.find("build/"), std::string::npos) << target << " is a build output";
        EXPECT_TRUE(fs::is_regular_file(reports / target)) << target << " is not in the repository";
        linked.insert(target);
    }
    EXPECT_FALSE(linked.empty());

    for (const fs::directory_entry& entry : fs::directory_iterator(reports / "plots"))
        EXPECT_EQ(linked.count("plots/" + entry.path().filename().string()), 1u) << entry.path() << " is not named by the report";
    EXPECT_NE(text.find("Generated by `delaydroop run`. Run "), std::string::npos);
}

namespace {

// the cells of the first table row after `from` that starts with `start`, or none
std::vector<std::string> row_cells(const std::string& text, std::size_t from, const std::string& start)
{
    std::size_t at = text.find("\n" + start, from);
    if (at == std::string::npos)
        return {};
    std::string line = text.substr(at + 1, text.find('\n', at + 1) - at - 1);
    std::vector<std::string> cells;
    std::istringstream fields(line);
    for (std::string cell; std::getline(fields, cell, '|');) {
        std::size_t first = cell.find_first_not_of(' ');
        cells.push_back(first == std::string::npos ? "" : cell.substr(first, cell.find_last_not_of(' ') - first + 1));
    }
    return std::vector<std::string>(cells.begin() + 1, cells.end());
}

}

// one tracking figure of each method recomputed by hand from the slopes of a pad's own table in
// the committed report, for a rising edge of the VDDQ sweep and a falling edge of the VSS sweep
TEST(CommittedReport, TrackingFiguresByHandFromThePadTables)
{
    std::string text = read_file((fs::path(project_root()) / "reports" / "psij.md").string());
    struct Case {
        std::string pad;
        std::string sweep;
        std::string edge;
        std::string load;
    };
    for (const Case& each : {Case{"sg13g2_IOPadOut4mA", "VDDQ", "rise", "vss"}, Case{"sg13g2_IOPadInOut30mA", "VSS", "fall", "fixed"}}) {
        SCOPED_TRACE(each.pad + " " + each.sweep + " " + each.edge + " " + each.load);
        std::size_t pad = text.find("\n## " + each.pad + "\n");
        ASSERT_NE(pad, std::string::npos);
        std::size_t sweep = text.find("\n### " + each.sweep + " sweep\n", pad);
        ASSERT_NE(sweep, std::string::npos);
        std::size_t table = text.find(each.edge == "rise" ? "\nPull-up (rise) edge" : "\nPull-down (fall) edge", sweep);
        ASSERT_NE(table, std::string::npos);
        auto slope = [&](const std::string& method) {
            std::vector<std::string> cells = row_cells(text, table, "| " + method + " | " + each.load + " |");
            EXPECT_GE(cells.size(), 3u) << method;
            return cells.size() >= 3 ? std::stod(cells[2]) : NAN;
        };
        double slope_c = slope("(c)");

        std::size_t tracking = text.find("\n## Tracking against the pre-driver (c)\n");
        ASSERT_NE(tracking, std::string::npos);
        std::vector<std::string> row =
            row_cells(text, tracking, "| " + each.pad + " | " + each.sweep + " | " + each.load + " | " + each.edge + " |");
        ASSERT_EQ(row.size(), 9u);
        EXPECT_NEAR(std::stod(row[4]), slope_c, 0.006);
        const char* methods[] = {"(a)", "(b)", "(d-a)", "(d-b)"};
        for (std::size_t i = 0; i < 4; ++i) {
            SCOPED_TRACE(methods[i]);
            ASSERT_NE(row[5 + i], "n/a");
            double by_hand = slope(methods[i]) - slope_c;
            double error = std::stod(row[5 + i]);
            double percent = std::stod(row[5 + i].substr(row[5 + i].find('(') + 1));

            // each slope is rounded to 0.01 ps/V, so the difference is good to 0.015 and the
            // percentage to what that rounding moves it by, plus its own rounding
            EXPECT_NEAR(error, by_hand, 0.015);
            double c = std::fabs(slope_c);
            EXPECT_NEAR(percent, 100 * by_hand / c, 0.05 + 100 * (0.015 / c + std::fabs(by_hand) * 0.005 / (c * c)));
        }
    }
}

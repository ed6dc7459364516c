#include "common/error.h"
#include "common/files.h"
#include "study/report.h"
#include "study/tracking.h"
#include "study_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;
using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using measure::Edge;
using test::corner_run;
using test::corner_slope;
using test::corner_study;
using test::hand_corner;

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

    std::string whole = plot_script(study, Sweep::Vddq, "tt", {{data_file, data_file, data_file}, {data_file, data_file, data_file}},
                                    folder + "/plot.png", "test");
    EXPECT_NE(whole.find("title 'pad at tt, VDDQ sweep, run test'"), std::string::npos) << whole;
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
    std::string svg = plot_script(study, Sweep::Vss, "ss", files, "out/pad_vss.svg", "test");
    std::string png = plot_script(study, Sweep::Vss, "ss", files, "out/pad_vss.png", "test");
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
    std::string script = plot_script(study, Sweep::Vddq, "tt", data_files, "pad_vddq.png", "test");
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

// the pads of the table of slopes across the corners, in their order
std::vector<std::string> all_pad_names(const std::string& text, std::size_t summary)
{
    std::vector<std::string> pads;
    std::size_t end = text.find("\n## ", summary + 1);
    std::istringstream lines(text.substr(summary, end - summary));
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("| sg13g2_", 0) != 0)
            continue;
        std::string pad = line.substr(2, line.find(' ', 2) - 2);
        if (std::find(pads.begin(), pads.end(), pad) == pads.end())
            pads.push_back(pad);
    }
    return pads;
}

}

// the summary's worst tracking errors by hand from its own table of vss-load slopes: every worst
// that lies at the vss load is |slope - (c) slope| of that pad, sweep and edge, and no vss-load
// error of the table exceeds the worst of its corner, method and edge
TEST(CommittedReport, TrackingWorstByHandFromThePsijTable)
{
    std::string text = read_file((fs::path(project_root()) / "reports" / "psij.md").string());
    std::size_t summary = text.find("\n## PSIJ across the corners\n");
    std::size_t tracking = text.find("\n## Tracking against the pre-driver (c)\n");
    ASSERT_NE(summary, std::string::npos) << "the committed report has no summary across the corners";
    ASSERT_NE(tracking, std::string::npos) << "the committed report has no tracking section";
    std::vector<std::string> header = row_cells(text, summary, "| pad | sweep | edge | method |");
    ASSERT_EQ(header.size(), 7u);
    std::map<std::string, std::size_t> column;
    for (std::size_t i = 4; i < header.size(); ++i)
        column[header[i]] = i;

    auto slope = [&](const std::string& pad, const std::string& sweep, const std::string& edge, const std::string& method,
                     const std::string& corner) {
        std::vector<std::string> row = row_cells(text, summary, "| " + pad + " | " + sweep + " | " + edge + " | " + method + " |");
        EXPECT_EQ(row.size(), 7u) << pad << " " << sweep << " " << edge << " " << method;
        if (row.size() != 7u || row[column.at(corner)] == "n/a")
            return std::optional<double>();
        return std::optional<double>(std::stod(row[column.at(corner)]));
    };

    std::set<std::string> checked;
    int rows = 0;
    for (const std::string& corner : corner_names()) {
        for (const char* edge : {"rise", "fall"}) {
            for (const char* method : {"(a)", "(b)", "(d-a)", "(d-b)"}) {
                SCOPED_TRACE(corner + " " + edge + " " + method);
                std::vector<std::string> row = row_cells(text, tracking, "| " + corner + " | " + edge + " | " + method + " |");
                ASSERT_EQ(row.size(), 8u);
                ++rows;
                double worst = std::stod(row[6]);

                // the worst at the vss load, by hand
                static const std::regex place(R"((\S+), (VDDQ|VSS) sweep, (\w+) load, (rise|fall))");
                std::smatch where;
                ASSERT_TRUE(std::regex_match(row[7], where, place)) << row[7];
                if (where[3] == "vss") {
                    std::optional<double> of_method = slope(where[1], where[2], edge, method, corner);
                    std::optional<double> of_c = slope(where[1], where[2], edge, "(c)", corner);
                    ASSERT_TRUE(of_method && of_c);
                    EXPECT_NEAR(std::fabs(*of_method - *of_c), worst, 0.015);
                    checked.insert(method);
                }

                // no vss-load error above the worst
                for (const std::string& pad : all_pad_names(text, summary)) {
                    for (const char* sweep : {"VDDQ", "VSS"}) {
                        std::optional<double> of_method = slope(pad, sweep, edge, method, corner);
                        std::optional<double> of_c = slope(pad, sweep, edge, "(c)", corner);
                        if (of_method && of_c) {
                            EXPECT_LE(std::fabs(*of_method - *of_c), worst + 0.015) << pad << " " << sweep;
                        }
                    }
                }
            }
        }
    }
    EXPECT_EQ(rows, 24);
    EXPECT_EQ(checked, (std::set<std::string>{"(a)", "(b)", "(d-a)", "(d-b)"})) << "a method has no worst at the vss load to check";
}

TEST(CommittedReport, IsAShortSummaryThatNamesItsRun)
{
    std::string text = read_file((fs::path(project_root()) / "reports" / "psij.md").string());
    std::vector<std::string> lines = test::lines_of(text);
    EXPECT_LT(lines.size(), 1000u);
    static const std::regex run(R"(Generated by `delaydroop run`\. Run \d{8}T\d{6}Z of 9 pads at the corners tt, ss and ff\.)");
    EXPECT_TRUE(std::regex_search(text, run));

    std::size_t images = 0;
    for (const std::string& line : lines) {
        images += line.rfind("![", 0) == 0 ? 1 : 0;
        if (line.rfind("| ", 0) != 0)
            continue;
        for (const char* column : {"| point |", "| VDDQ (V) |", "| VSS (V) |", "| input transition (ns) |", "| pad voltage (V) |"})
            EXPECT_EQ(line.find(column), std::string::npos) << "a per-point table: " << line;
    }
    EXPECT_GT(images, 0u);
    EXPECT_LE(images, 24u);
}

// corners

namespace {

// the three corners with the kit's supplies and slopes apart at every corner and pad
std::vector<CornerReport> three_corners()
{
    return {hand_corner("tt", 1.2, 3.3, 25, {corner_study("one", 3.3, 10), corner_study("two", 3.3, 110)}),
            hand_corner("ss", 1.08, 3.0, 125, {corner_study("one", 3.0, 20), corner_study("two", 3.0, 120)}),
            hand_corner("ff", 1.32, 3.6, -40, {corner_study("one", 3.6, 30), corner_study("two", 3.6, 130)})};
}

}

TEST(CornerSummary, EachCornerInItsOwnColumnInEitherOrder)
{
    std::vector<CornerReport> corners = three_corners();
    std::vector<CornerReport> backwards(corners.rbegin(), corners.rend());
    std::string summary = corner_summary(corners);
    EXPECT_EQ(corner_summary(backwards), summary);
    EXPECT_EQ(summary.rfind("## PSIJ across the corners\n", 0), 0u);
    EXPECT_NE(summary.find("All three corners were run."), std::string::npos) << summary;
    EXPECT_NE(summary.find("| pad | sweep | edge | method | tt | ss | ff |\n|---|---|---|---|---|---|---|\n"), std::string::npos) << summary;

    // (a) 10, (b) 13, (c) 16, (d-a) 19, (d-b) 22 ps/V at tt for the first pad, 10 ps/V more at each corner
    EXPECT_NE(summary.find("| one | VDDQ | rise | (a) | 10.00 | 20.00 | 30.00 |"), std::string::npos) << summary;
    EXPECT_NE(summary.find("| one | VDDQ | fall | (c) | 16.50 | 26.50 | 36.50 |"), std::string::npos) << summary;
    EXPECT_NE(summary.find("| one | VSS | rise | (d-b) | -22.00 | -32.00 | -42.00 |"), std::string::npos) << summary;
    EXPECT_NE(summary.find("| two | VSS | fall | (d-a) | -119.50 | -129.50 | -139.50 |"), std::string::npos) << summary;
    EXPECT_EQ(std::count(summary.begin(), summary.end(), '\n'), 7 + 2 * 2 * 2 * 5);
    EXPECT_LT(summary.find("| one | VSS | fall | (d-b) |"), summary.find("| two | VDDQ | rise | (a) |"));
}

TEST(CornerSummary, CornersNotRunHaveNoColumn)
{
    std::vector<CornerReport> corners = three_corners();
    std::string two = corner_summary({corners[2], corners[0]});
    EXPECT_NE(two.find("This run covers tt and ff alone, so ss has no column."), std::string::npos) << two;
    EXPECT_NE(two.find("| pad | sweep | edge | method | tt | ff |\n|---|---|---|---|---|---|\n"), std::string::npos) << two;
    EXPECT_NE(two.find("| one | VDDQ | rise | (a) | 10.00 | 30.00 |"), std::string::npos) << two;

    std::string one = corner_summary({corners[1]});
    EXPECT_NE(one.find("This run covers ss alone, so tt and ff have no column."), std::string::npos) << one;
    EXPECT_NE(one.find("| one | VDDQ | rise | (b) | 23.00 |\n"), std::string::npos) << one;
}

TEST(CornerSummary, MethodNotApplicableAtOneCorner)
{
    std::vector<CornerReport> corners = three_corners();

    // four points of (b) left at ss, one fewer than a fit needs, and no (d) of the VSS sweep at ff
    for (SweepResult& run : corners[1].studies[0].vddq) {
        for (std::size_t i = 4; i < run.points.size(); ++i)
            run.points[i].rise.b.excluded = "threshold outside 20 % to 80 % of the swing";
    }
    corners[2].studies[1].difference_vss.clear();

    std::string summary = corner_summary(corners);
    EXPECT_NE(summary.find("| one | VDDQ | rise | (b) | 13.00 | n/a | 33.00 |"), std::string::npos) << summary;
    EXPECT_NE(summary.find("| one | VDDQ | fall | (b) | 13.50 | 23.50 | 33.50 |"), std::string::npos) << summary;
    EXPECT_NE(summary.find("| two | VSS | rise | (d-a) | -119.00 | -129.00 | n/a |"), std::string::npos) << summary;
    EXPECT_NE(summary.find("| two | VSS | rise | (a) | -110.00 | -120.00 | -130.00 |"), std::string::npos) << summary;
}

TEST(CornerSummary, GarbledCornersFail)
{
    std::vector<CornerReport> corners = three_corners();
    EXPECT_EQ(test::error_of([] { corner_summary({}); }), "no corner was given");

    std::vector<CornerReport> twice = {corners[0], corners[0]};
    EXPECT_EQ(test::error_of([&] { corner_summary(twice); }), "corner tt is given twice");

    std::vector<CornerReport> unknown = {corners[0]};
    unknown[0].corner.name = "nokit";
    EXPECT_EQ(test::error_of([&] { corner_summary(unknown); }), "corner 'nokit' is not one of tt, ss and ff");

    std::vector<CornerReport> no_supplies = {corners[1]};
    no_supplies[0].corner.supplies.iovdd = 0;
    EXPECT_EQ(test::error_of([&] { corner_summary(no_supplies); }), "corner ss has no Liberty file or supplies");

    std::vector<CornerReport> lacking = corners;
    lacking[2].studies.pop_back();
    EXPECT_EQ(test::error_of([&] { corner_summary(lacking); }), "two was run at tt but not at ff");
    std::vector<CornerReport> extra = corners;
    extra[1].studies.push_back(corner_study("three", 3.0, 0));
    EXPECT_EQ(test::error_of([&] { corner_summary(extra); }), "three was run at ss but not at tt");

    std::vector<CornerReport> swapped = {corners[0], corners[1]};
    std::swap(swapped[0].studies, swapped[1].studies);
    EXPECT_EQ(test::error_of([&] { corner_summary(swapped); }),
              "one at tt has a VDDQ sweep into the vss load at a nominal of 3 V, where the corner's iovdd is 3.3 V");

    std::vector<CornerReport> repeated = {corners[0]};
    repeated[0].studies[1].pad.name = "one";
    EXPECT_EQ(test::error_of([&] { corner_summary(repeated); }), "one is given twice at tt");
}

// the thick-oxide note at each corner's own grid

TEST(RatingNote, PointsAboveTheRatingAtEachCorner)
{
    EXPECT_EQ(rating_note({corner_study("one", 3.3, 10)}, 3.3),
              "The 3 points at 3.75 V, 3.90 V and 4.05 V exceed the thick-oxide rating of 3.6 V and were simulated as the study did.");
    EXPECT_EQ(rating_note({corner_study("one", 3.0, 10)}, 3.0),
              "The point at 3.6818 V exceeds the thick-oxide rating of 3.6 V and was simulated as the study did.");
    EXPECT_EQ(rating_note({corner_study("one", 3.6, 10), corner_study("two", 3.6, 10)}, 3.6),
              "The nominal 3.6 V is the thick-oxide rating itself, and the nominal point does not exceed it. The 7 points above it, "
              "at 3.65 V, 3.70 V, 3.7636 V, 3.9273 V, 4.0909 V, 4.2545 V and 4.4182 V, exceed it and were simulated as the study did.");

    PadStudy lower;
    lower.pad.name = "one";
    lower.vddq = {corner_run("one", Sweep::Vddq, Load::Vss, 3.0, 10, false)};
    lower.vddq[0].points.erase(std::remove_if(lower.vddq[0].points.begin(), lower.vddq[0].points.end(),
                                              [](const PointResult& point) { return point.point.swept > 3.6; }),
                               lower.vddq[0].points.end());
    EXPECT_EQ(rating_note({lower}, 3.0), "No point of the VDDQ sweep exceeds the thick-oxide rating of 3.6 V.");
    lower.vddq[0].points = {lower.vddq[0].points.front()};
    EXPECT_EQ(rating_note({lower}, 3.0), "No point of the VDDQ sweep exceeds the thick-oxide rating of 3.6 V.");

    PadStudy no_vddq = corner_study("one", 3.3, 10);
    no_vddq.vddq.clear();
    EXPECT_EQ(rating_note({no_vddq}, 3.3), "The VDDQ sweep was not run, so no point was checked against the thick-oxide rating of 3.6 V.");
}

TEST(RatingNote, JustPastTheRating)
{
    PadStudy study;
    study.pad.name = "one";
    study.vddq = {corner_run("one", Sweep::Vddq, Load::Vss, 3.6, 10, false)};
    study.vddq[0].points.resize(1);
    for (double swept : {3.6001, 3.6, 3.5999}) {
        PointResult point = study.vddq[0].points.front();
        point.point.swept = swept;
        point.point.iovdd = swept;
        study.vddq[0].points.push_back(point);
    }
    EXPECT_EQ(points_above_rating({study}), std::vector<double>{3.6001});
    EXPECT_EQ(swept_text(3.6001), "3.6001");
    EXPECT_EQ(swept_text(2.55), "2.55");
    EXPECT_EQ(swept_text(-0.25), "-0.25");
}

// a corner's section

TEST(CornerSection, OperatingPointModelsAndNestedParts)
{
    Corner fast = load_corner("ff");
    CornerReport report = hand_corner("ff", fast.supplies.vdd, fast.supplies.iovdd, fast.supplies.temp,
                                      {corner_study("one", fast.supplies.iovdd, 10)});
    report.corner = fast;
    report.plots = {"ff_one_vddq.svg", "tt_one_vddq.svg", "ff_two_vddq.svg"};
    report.other_parts = "## Drive\n\nThe currents.\n\n### one, rise edge\n\n| a | b |\n";
    std::string section = corner_section(report, "20261222T090000Z", "plots/");

    EXPECT_EQ(section.rfind("## Corner ff (sg13g2_io_fast_1p32V_3p6V_m40C, vdd 1.32 V, iovdd 3.6 V, -40 °C)\n\n", 0), 0u) << section;
    EXPECT_NE(section.find("The kit's models are taken at mos_ff, res_bcs, cap_bcs, hbt_bcs and dio_ff."), std::string::npos) << section;
    EXPECT_NE(section.find("The VDDQ sweep moves iovdd from 2.7818 V to 4.4182 V, and the VSS sweep holds vdd 1.32 V above vss and "
                           "iovdd at 3.6 V. The nominal 3.6 V is the thick-oxide rating itself"),
              std::string::npos)
        << section;
    EXPECT_NE(section.find("\nRun 20261222T090000Z of 1 pad, 5 sweep decks, 0 of them taken from the run cache"), std::string::npos);
    EXPECT_NE(section.find("\n### one\n\n#### VDDQ sweep\n"), std::string::npos) << section;
    EXPECT_NE(section.find("\n#### VSS sweep\n"), std::string::npos);
    EXPECT_NE(section.find("| band ±100 mV (ps) | band ±327 mV (ps) |"), std::string::npos);
    EXPECT_NE(section.find("\n### Drive\n\nThe currents.\n\n#### one, rise edge\n\n| a | b |\n"), std::string::npos) << section;
    EXPECT_NE(section.find("![ff_one_vddq.svg](plots/ff_one_vddq.svg)"), std::string::npos);
    EXPECT_NE(section.find("![tt_one_vddq.svg](plots/tt_one_vddq.svg)"), std::string::npos) << "the caller hands each corner its plots";
    EXPECT_EQ(section.find("ff_two_vddq.svg"), std::string::npos);
    EXPECT_EQ(section.find("\n## "), std::string::npos) << section;
}

TEST(Nested, HeadingsOneLevelDeeperOutsideCode)
{
    EXPECT_EQ(nested("# a\ntext # not a heading\n## b\n```\n# code\n```\n"), "## a\ntext # not a heading\n### b\n```\n# code\n```\n");
    EXPECT_EQ(nested("## a"), "### a");
    EXPECT_EQ(nested(""), "");
}

// the whole report

TEST(CornersReport, SummaryAndStudyBeforeTheCornersAndTheUnbuiltLast)
{
    std::vector<CornerReport> corners = three_corners();
    corners[0].other_parts = "## Drive\n\nat tt\n";
    corners[1].other_parts = "## Drive\n\nat ss\n";
    std::vector<CornerReport> run = {corners[1], corners[0]};
    std::string report = corners_report(run, "20261222T090000Z", {"tracking_a_rise.svg"}, "plots/", "## Not built yet\n\nnone\n");

    EXPECT_EQ(report.rfind("# PSIJ of the sg13g2_io output pads\n\nGenerated by `delaydroop run`. Run 20261222T090000Z of 2 pads at "
                           "the corners tt and ss.",
                           0),
              0u)
        << report.substr(0, 300);
    std::vector<std::string> headings;
    for (const std::string& line : test::lines_of(report)) {
        if (line.rfind("## ", 0) == 0)
            headings.push_back(line);
    }
    EXPECT_EQ(headings, (std::vector<std::string>{"## PSIJ across the corners", "## Tracking against the pre-driver (c)",
                                                  "## Linearity within the study's bands", "## Drive and kit reference",
                                                  "## IBIS models and playback", "## Models left out",
                                                  "## Corner tt (sg13g2_io_tt, vdd 1.2 V, iovdd 3.3 V, 25 °C)",
                                                  "## Corner ss (sg13g2_io_ss, vdd 1.08 V, iovdd 3 V, 125 °C)", "## Not built yet"}));
    EXPECT_LT(report.find("\n### Drive\n\nat tt\n"), report.find("\n### Drive\n\nat ss\n"));
    EXPECT_NE(report.find("This run covers tt and ss alone, so ff has no column."), std::string::npos);
    EXPECT_NE(report.find("![tracking_a_rise.svg](plots/tracking_a_rise.svg)"), std::string::npos);
    EXPECT_NE(report.find("Method (d) is the transistor-level delay less"), std::string::npos);
    EXPECT_NE(report.find("| ss | ±273 mV | all |"), std::string::npos);
    EXPECT_EQ(report.substr(report.size() - 5), "none\n");
}

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "study/difference.h"
#include "study/psij_csv.h"
#include "study/report.h"
#include "study_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using measure::Edge;

namespace {

double nominal_of(Sweep sweep)
{
    return sweep == Sweep::Vddq ? 3.3 : 0.0;
}

// a transistor slope for every sweep, load, edge and method (0 to 2 for a to c), so that a figure
// read from the wrong place shows
double transistor_slope(Sweep sweep, Load load, Edge edge, int method)
{
    return (sweep == Sweep::Vddq ? 60 : -25) + 7 * static_cast<int>(load) + (edge == Edge::Rise ? 0 : 3.5) + 1.25 * method;
}

double ibis_slope(Sweep sweep, Load load, Edge edge, int method)
{
    return (sweep == Sweep::Vddq ? 21 : -9) + 2 * static_cast<int>(load) + (edge == Edge::Rise ? 0 : 1.5) + 0.75 * method;
}

// delays in seconds on a line with a bend of bend_ps ps/V², so that every fit leaves a residual;
// the own crossings lean 0.5 ps/V off the .measure line
SweepResult line_sweep(const std::string& pad, Sweep sweep, Load load, double base_ps, double bend_ps,
                       double (*slope)(Sweep, Load, Edge, int))
{
    SweepResult result;
    result.sweep = sweep;
    result.pad = pad;
    result.load = load;
    result.nominal = 3.3;
    for (const SweepPoint& grid_point : sweep_points(sweep, 3.3)) {
        PointResult point;
        point.point = grid_point;
        double step = grid_point.swept - nominal_of(sweep);
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            EdgePoint& edge_point = edge == Edge::Rise ? point.rise : point.fall;
            edge_point.settled = true;
            int index = 0;
            for (MethodDelay* delay : {&edge_point.a, &edge_point.b, &edge_point.c}) {
                double ps = base_ps + 10 * index + slope(sweep, load, edge, index) * step + bend_ps * step * step;
                delay->usable = true;
                delay->meas = ps * 1e-12;
                delay->own = (ps + 0.5 * step) * 1e-12;
                ++index;
            }
        }
        result.points.push_back(point);
    }
    return result;
}

// the transistor sweeps of both sweeps and, when asked, their playback and (d)
PadStudy hand_study(const std::string& pad, bool played_back)
{
    PadStudy study;
    study.pad.name = pad;
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (Load load : sweep_loads(sweep)) {
            SweepResult transistor = line_sweep(pad, sweep, load, 500, 8, transistor_slope);
            if (played_back) {
                SweepResult ibis = line_sweep(pad, sweep, load, 470, 3, ibis_slope);
                (sweep == Sweep::Vddq ? study.ibis_vddq : study.ibis_vss).push_back(ibis);
                (sweep == Sweep::Vddq ? study.difference_vddq : study.difference_vss).push_back(test::hand_difference(transistor, ibis));
            }
            (sweep == Sweep::Vddq ? study.vddq : study.vss).push_back(transistor);
        }
    }
    return study;
}

std::vector<std::string> fields(const std::string& line)
{
    std::vector<std::string> out;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, ','))
        out.push_back(field);
    return out;
}

// half of the last decimal that psij_csv writes
constexpr double written_rounding = 0.5e-3 + 1e-9;

const PsijRow& row_of(const std::vector<PsijRow>& rows, Sweep sweep, Load load, Edge edge, StudyMethod method)
{
    for (const PsijRow& row : rows) {
        if (row.sweep == sweep && row.load == load && row.edge == edge && row.method == method)
            return row;
    }
    throw Error("no such row");
}

std::string written(const std::string& name, const std::string& text)
{
    std::string path = test::scratch_dir(name) + "/pad.psij.csv";
    write_file(path, text);
    return path;
}

// the slope by .measure of every table row of the report, keyed by pad, sweep, edge, method and load
using TableKey = std::tuple<std::string, std::string, std::string, std::string, std::string>;

std::map<TableKey, std::string> report_slopes(const std::string& report)
{
    std::map<TableKey, std::string> slopes;
    std::string pad;
    std::string sweep;
    std::string edge;
    for (const std::string& line : test::lines_of(report)) {
        if (line.rfind("## ", 0) == 0)
            pad = line.substr(3);
        else if (line == "### VDDQ sweep")
            sweep = "vddq";
        else if (line == "### VSS sweep")
            sweep = "vss";
        else if (line.rfind("Pull-up (rise) edge", 0) == 0)
            edge = "rise";
        else if (line.rfind("Pull-down (fall) edge", 0) == 0)
            edge = "fall";
        else if (line.rfind("| (", 0) == 0 || line.rfind("| IBIS (", 0) == 0) {
            std::vector<std::string> cells;
            std::istringstream in(line.substr(1));
            for (std::string cell; std::getline(in, cell, '|');)
                cells.push_back(cell.substr(1, cell.size() - 2));
            if (cells.size() < 3 || cells[0].find("gate") != std::string::npos || cells[0].rfind("(", 0) != 0)
                continue;
            std::string method = cells[0].substr(1, cells[0].size() - 2);
            EXPECT_TRUE(slopes.emplace(TableKey{pad, sweep, edge, method, cells[1]}, cells[2]).second) << line;
        }
    }
    return slopes;
}

}

// the model-side table

TEST(PsijCsv, OneRowEachSweepLoadEdgeAndMethod)
{
    std::vector<std::string> lines = test::lines_of(psij_csv(hand_study("pad", true), "20261221T101500Z"));
    ASSERT_EQ(lines.size(), 2u + (3 + 2) * 2 * 5);
    EXPECT_EQ(lines[0].rfind("# generated by delaydroop run", 0), 0u);
    EXPECT_EQ(lines[1], "pad,sweep,edge,load,method,points,psij_ps_per_v,intercept_ps,span_worst_residual_ps,band100_nonlinearity_ps,"
                        "band300_nonlinearity_ps,run,not_applicable");

    // vddq, vss load, rise: a, b, c, d-a, d-b
    std::vector<std::string> a = fields(lines[2]);
    ASSERT_EQ(a.size(), 13u) << lines[2];
    EXPECT_EQ(std::vector<std::string>(a.begin(), a.begin() + 6), (std::vector<std::string>{"pad", "vddq", "rise", "vss", "a", "15"}));
    EXPECT_NEAR(std::stod(a[6]), transistor_slope(Sweep::Vddq, Load::Vss, Edge::Rise, 0), 2e-3);
    EXPECT_EQ(a[11], "20261221T101500Z");
    EXPECT_EQ(a[12], "\"\"");
    std::vector<std::string> difference = fields(lines[5]);
    EXPECT_EQ(difference[4], "d-a");
    EXPECT_NEAR(std::stod(difference[6]),
                transistor_slope(Sweep::Vddq, Load::Vss, Edge::Rise, 0) - ibis_slope(Sweep::Vddq, Load::Vss, Edge::Rise, 0), 2e-3);

    // the VSS sweep has no band of +-300 mV
    std::vector<std::string> vss = fields(lines.back());
    EXPECT_EQ(std::vector<std::string>(vss.begin(), vss.begin() + 6), (std::vector<std::string>{"pad", "vss", "fall", "fixed", "d-b", "11"}));
    EXPECT_EQ(vss[10], "n/a");
    EXPECT_EQ(lines.back().substr(lines.back().find('"')), "\"band 300 mV: the VSS sweep spans only +-250 mV\"");
}

TEST(PsijCsv, NotApplicableFiguresCarryTheirReason)
{
    PadStudy study = hand_study("pad", false);
    for (std::size_t i = 4; i < study.vddq[2].points.size(); ++i) {
        study.vddq[2].points[i].fall.b.excluded = "threshold outside 20 % to 80 % of the swing";
        study.vddq[2].points[i].fall.b.meas.reset();
    }
    std::string csv = psij_csv(study, "run");
    EXPECT_NE(csv.find("pad,vddq,rise,fixed,d-a,0,n/a,n/a,n/a,n/a,n/a,run,\"the vddq sweep into the fixed load was not played back\"\n"),
              std::string::npos)
        << csv;
    EXPECT_NE(csv.find("pad,vddq,fall,var,b,4,n/a,n/a,n/a,n/a,n/a,run,\"span: 4 valid points, at least 5 needed; band 100 mV: "),
              std::string::npos)
        << csv;
}

TEST(PsijCsv, RunMustBeOnePlainField)
{
    PadStudy study = hand_study("pad", false);
    EXPECT_NE(test::error_of([&] { psij_csv(study, ""); }).find("cannot name the run"), std::string::npos);
    EXPECT_NE(test::error_of([&] { psij_csv(study, "run,2"); }).find("cannot name the run"), std::string::npos);
    EXPECT_NE(test::error_of([&] { residuals_csv(study, "run\"2"); }).find("cannot name the run"), std::string::npos);
}

// the reader

TEST(ReadPsijCsv, ReadsWhatPsijCsvWrites)
{
    PadStudy study = hand_study("sg13g2_IOPadOut4mA", true);
    study.vddq[1].points[1].rise.a.excluded = "threshold outside 20 % to 80 % of the swing";
    std::vector<PsijRow> rows = read_psij_csv(written("ReadPsijCsv.ReadsWhatPsijCsvWrites", psij_csv(study, "20261221T101500Z")));
    ASSERT_EQ(rows.size(), 50u);
    for (const PsijRow& row : rows) {
        SCOPED_TRACE(std::string(sweep_name(row.sweep)) + " " + load_name(row.load) + " " + measure::edge_name(row.edge) + " "
                     + study_method_name(row.method));
        EdgeFits fits = study_fits(study, row.sweep, row.load, row.edge, row.method, Route::Measure);
        EXPECT_EQ(row.pad, "sg13g2_IOPadOut4mA");
        EXPECT_EQ(row.run, "20261221T101500Z");
        EXPECT_EQ(row.points, fits.span.points);
        ASSERT_TRUE(row.slope && row.intercept && row.span_residual && row.band100);
        EXPECT_NEAR(*row.slope, fits.span.slope, written_rounding);
        EXPECT_NEAR(*row.intercept, fits.span.intercept, written_rounding);
        EXPECT_NEAR(*row.span_residual, fits.span.worst_residual, written_rounding);
        EXPECT_GT(*row.span_residual, 0.1);
        EXPECT_NEAR(*row.band100, fits.band100.worst_residual, written_rounding);
        EXPECT_EQ(row.band300.has_value(), row.sweep == Sweep::Vddq);
        EXPECT_EQ(row.not_applicable.empty(), row.sweep == Sweep::Vddq);
    }
    EXPECT_EQ(row_of(rows, Sweep::Vddq, Load::Fixed, Edge::Rise, StudyMethod::A).points, 14u);
    EXPECT_EQ(row_of(rows, Sweep::Vddq, Load::Fixed, Edge::Rise, StudyMethod::DA).points, 15u);
}

TEST(ReadPsijCsv, HandWrittenFile)
{
    std::vector<PsijRow> rows = read_psij_csv(test::case_path("study/psij_good.csv"));
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0].pad, "sg13g2_IOPadOut4mA");
    EXPECT_EQ(rows[0].sweep, Sweep::Vddq);
    EXPECT_EQ(rows[0].edge, Edge::Fall);
    EXPECT_EQ(rows[0].load, Load::Var);
    EXPECT_EQ(rows[0].method, StudyMethod::DB);
    EXPECT_EQ(rows[0].points, 13u);
    EXPECT_DOUBLE_EQ(*rows[0].slope, -41.25);
    EXPECT_DOUBLE_EQ(*rows[0].intercept, 612.5);
    EXPECT_DOUBLE_EQ(*rows[0].span_residual, 3.125);
    EXPECT_DOUBLE_EQ(*rows[0].band100, 0.25);
    EXPECT_DOUBLE_EQ(*rows[0].band300, 0.5);
    EXPECT_EQ(rows[0].run, "20261221T101500Z");
    EXPECT_FALSE(rows[1].slope);
    EXPECT_EQ(rows[1].points, 4u);
    EXPECT_EQ(rows[1].not_applicable, "span: 4 valid points, at least 5 needed; \"quoted\" part");
    EXPECT_EQ(rows[2].sweep, Sweep::Vss);
    EXPECT_EQ(rows[2].method, StudyMethod::C);
    EXPECT_DOUBLE_EQ(*rows[2].slope, -0.5);
    EXPECT_FALSE(rows[2].band300);
}

TEST(ReadPsijCsv, MissingFileFails)
{
    std::string path = test::case_path("study/psij_missing.csv");
    EXPECT_EQ(test::error_of([&] { read_psij_csv(path); }), path + ": no such file");
}

TEST(ReadPsijCsv, GarbledFilesFailWithTheirLine)
{
    struct Case {
        const char* file;
        const char* message;
    };
    const Case cases[] = {
        {"psij_no_header.csv", ":2: expected the header 'pad,sweep,edge,load,method,points,psij_ps_per_v,intercept_ps,"
                               "span_worst_residual_ps,band100_nonlinearity_ps,band300_nonlinearity_ps,run,not_applicable'"},
        {"psij_wrong_header.csv", ":2: expected the header 'pad,sweep,edge,load,method,points,psij_ps_per_v,intercept_ps,"
                                  "span_worst_residual_ps,band100_nonlinearity_ps,band300_nonlinearity_ps,run,not_applicable'"},
        {"psij_header_only.csv", ":3: no rows below the header"},
        {"psij_empty.csv", ":1: no header line"},
        {"psij_columns.csv", ":4: expected 13 columns, got 12"},
        {"psij_number.csv", ":3: psij_ps_per_v '12.5ps' is neither a number nor n/a"},
        {"psij_method.csv", ":3: unknown method 'd' (a, b, c, d-a or d-b)"},
        {"psij_edge.csv", ":3: unknown edge 'up' (rise or fall)"},
        {"psij_sweep.csv", ":3: unknown sweep 'vdd' (vddq or vss)"},
        {"psij_load.csv", ":3: unknown load 'var' for the vss sweep"},
        {"psij_unquoted.csv", ":3: a quoted field is not closed"},
        {"psij_reason.csv", ":3: an n/a figure without its reason"},
        {"psij_repeated.csv", ":4: second row of sg13g2_IOPadOut4mA,vddq,rise,vss,a"},
    };
    for (const Case& garbled : cases) {
        std::string path = test::case_path(std::string("study/") + garbled.file);
        ASSERT_TRUE(file_exists(path)) << path;
        std::string message;
        try {
            read_psij_csv(path);
            message = "no error";
        } catch (const ParseError& error) {
            message = error.what();
        }
        EXPECT_EQ(message, path + garbled.message);
    }
}

TEST(ReadPsijCsv, NumberJustInsideAndPast)
{
    std::string header = "pad,sweep,edge,load,method,points,psij_ps_per_v,intercept_ps,span_worst_residual_ps,"
                         "band100_nonlinearity_ps,band300_nonlinearity_ps,run,not_applicable\n";
    std::string good = header + "pad,vddq,rise,vss,a,15,-0.001,+2,0.000,1.5,2.5,run,\"\"\n";
    EXPECT_DOUBLE_EQ(*read_psij_csv(written("ReadPsijCsv.NumberJustInside", good)).front().slope, -0.001);
    for (const char* bad : {"-.001", "1e3", "nan", "inf", " 1.5", "1.5.0", "", "0x10"}) {
        std::string text = header + "pad,vddq,rise,vss,a,15," + bad + ",+2,0.000,1.5,2.5,run,\"\"\n";
        EXPECT_NE(test::error_of([&] { read_psij_csv(written("ReadPsijCsv.NumberJustPast", text)); })
                      .find(":2: psij_ps_per_v '" + std::string(bad) + "' is neither a number nor n/a"),
                  std::string::npos)
            << bad;
    }
}

TEST(ReadPsijCsv, QuotesOutOfPlaceFail)
{
    std::string header = "pad,sweep,edge,load,method,points,psij_ps_per_v,intercept_ps,span_worst_residual_ps,"
                         "band100_nonlinearity_ps,band300_nonlinearity_ps,run,not_applicable\n";
    std::string row = "pad,vddq,rise,vss,a,4,n/a,n/a,n/a,n/a,n/a,run,";
    std::string name = "ReadPsijCsv.QuotesOutOfPlaceFail";
    EXPECT_EQ(read_psij_csv(written(name, header + row + "\"a \"\"b\"\", c\"\n")).front().not_applicable, "a \"b\", c");
    EXPECT_NE(test::error_of([&] { read_psij_csv(written(name, header + row + "\"a\"b\n")); }).find(":2: text follows a quoted field"),
              std::string::npos);
    EXPECT_NE(test::error_of([&] { read_psij_csv(written(name, header + row + "a\"b\n")); }).find(":2: a quote inside an unquoted field"),
              std::string::npos);
    EXPECT_NE(test::error_of([&] { read_psij_csv(written(name, header + row + "\"a\",\n")); }).find(":2: expected 13 columns, got 14"),
              std::string::npos);
    std::string huge = header + "pad,vddq,rise,vss,a,15," + std::string(400, '9') + ",1,1,1,1,run,\"\"\n";
    EXPECT_NE(test::error_of([&] { read_psij_csv(written(name, huge)); }).find(":2: psij_ps_per_v '999"), std::string::npos);
}

TEST(ReadPsijCsv, RowsThatDisagreeFail)
{
    std::string header = "pad,sweep,edge,load,method,points,psij_ps_per_v,intercept_ps,span_worst_residual_ps,"
                         "band100_nonlinearity_ps,band300_nonlinearity_ps,run,not_applicable\n";
    std::string first = "pad,vddq,rise,vss,a,15,1,2,3,4,5,run,\"\"\n";
    std::string name = "ReadPsijCsv.RowsThatDisagreeFail";
    auto error = [&](const std::string& row) { return test::error_of([&] { read_psij_csv(written(name, header + first + row)); }); };
    EXPECT_NE(error("other,vddq,rise,vss,b,15,1,2,3,4,5,run,\"\"\n").find(":3: row of other, run run in the file of pad, run run"),
              std::string::npos);
    EXPECT_NE(error("pad,vddq,rise,vss,b,15,1,2,3,4,5,run2,\"\"\n").find(":3: row of pad, run run2 in the file of pad, run run"),
              std::string::npos);
    EXPECT_NE(error("pad,vddq,rise,vss,b,15,1,n/a,3,4,5,run,\"span\"\n").find(":3: the slope, intercept and worst residual"),
              std::string::npos);
    EXPECT_NE(error("pad,vddq,rise,vss,b,15,1,2,3,4,5,run,\"span\"\n").find(":3: a reason but no n/a figure"), std::string::npos);
    EXPECT_NE(error("pad,vddq,rise,vss,b,15,1,2,3,4,n/a,run,\"\"\n").find(":3: an n/a figure without its reason"), std::string::npos);
    EXPECT_NE(error("pad,vddq,rise,vss,b,1.5,1,2,3,4,5,run,\"\"\n").find(":3: points '1.5' is not a count"), std::string::npos);
    EXPECT_NE(error(",vddq,rise,vss,b,15,1,2,3,4,5,run,\"\"\n").find(":3: the pad and the run must be named"), std::string::npos);
    EXPECT_EQ(read_psij_csv(written(name, header + first + "pad,vddq,rise,vss,b,15,1,2,3,4,n/a,run,\"band\"\n")).size(), 2u);
}

// residuals

TEST(ResidualsCsv, EachPointInRisingVoltageWithItsResidual)
{
    PadStudy study = hand_study("pad", true);
    study.vddq[0].points[3].rise.a.excluded = "threshold outside 20 % to 80 % of the swing";
    std::vector<std::string> lines = test::lines_of(residuals_csv(study, "run"));
    ASSERT_GE(lines.size(), 2u);
    EXPECT_EQ(lines[1], "pad,sweep,edge,load,method,swept_v,delay_ps,residual_ps,run,not_applicable");

    measure::Fit fit = study_fits(study, Sweep::Vddq, Load::Vss, Edge::Rise, StudyMethod::A, Route::Measure).span;
    std::vector<std::vector<std::string>> rows;
    for (const std::string& line : lines) {
        if (line.rfind("pad,vddq,rise,vss,a,", 0) == 0)
            rows.push_back(fields(line));
    }
    ASSERT_EQ(rows.size(), 14u);
    for (std::size_t i = 0; i < rows.size(); ++i) {
        double swept = std::stod(rows[i][5]);
        double delay = std::stod(rows[i][6]);
        if (i) {
            EXPECT_GT(swept, std::stod(rows[i - 1][5]));
        }
        EXPECT_NE(swept, study.vddq[0].points[3].point.swept);
        EXPECT_NEAR(std::stod(rows[i][7]), delay - (fit.intercept + fit.slope * swept), 2e-3) << swept;
    }

    // 15 VDDQ points into 3 loads and 11 VSS points into 2, for each edge and method, less one
    EXPECT_EQ(lines.size(), 2u + (3 * 15 + 2 * 11) * 2 * 5 - 1);
}

TEST(ResidualsCsv, NoFitGivesNotApplicableResiduals)
{
    PadStudy study = hand_study("pad", false);
    for (std::size_t i = 0; i < study.vss[0].points.size(); ++i) {
        if (i % 3)
            study.vss[0].points[i].fall.c.excluded = "pad not settled before the edge";
    }
    std::string csv = residuals_csv(study, "run");
    EXPECT_NE(csv.find("pad,vss,fall,vss,c,-0.15,"), std::string::npos) << csv;
    std::size_t row = csv.find("pad,vss,fall,vss,c,0,");
    ASSERT_NE(row, std::string::npos);
    std::string line = csv.substr(row, csv.find('\n', row) - row);
    EXPECT_NE(line.find(",n/a,run,\"span: 4 valid points, at least 5 needed\""), std::string::npos) << line;
    EXPECT_EQ(csv.find(",d-a,"), std::string::npos) << "no (d) rows without a playback";
}

// method (d) in the report

TEST(PsijReport, DifferenceAndPlaybackRowsForEachLoad)
{
    PadStudy study = hand_study("pad", true);
    std::string report = psij_report({study}, "test", {});
    std::map<TableKey, std::string> slopes = report_slopes(report);
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (Load load : sweep_loads(sweep)) {
            for (const char* method : {"d-a", "d-b", "a", "b", "c"})
                EXPECT_EQ(slopes.count({"pad", sweep_name(sweep), "fall", method, load_name(load)}), 1u) << method << load_name(load);
        }
    }
    std::string expected = fixed(ibis_slope(Sweep::Vss, Load::Fixed, Edge::Rise, 1), 2);
    EXPECT_NE(report.find("| IBIS (b) | fixed | " + expected + " | "), std::string::npos) << report;
    EXPECT_NE(report.find("Run test of 1 pad, 5 sweep decks and 5 IBIS playback decks, 0 of them taken from the run cache"),
              std::string::npos);
    EXPECT_EQ(report.find("not played back"), std::string::npos);
}

TEST(PsijReport, PointsWithoutADifferenceDelayAreListed)
{
    PadStudy study = hand_study("pad", true);
    MethodDelay& lacking = study.difference_vddq[2].points[5].fall.b;
    lacking.meas.reset();
    lacking.own.reset();
    lacking.excluded = "IBIS playback: no crossing within the run";
    study.vddq[2].points[1].rise.a.excluded = "threshold outside 20 % to 80 % of the swing";
    std::string report = psij_report({study}, "test", {});
    std::string swept = fixed(study.vddq[2].points[5].point.swept, 2);
    std::size_t transistor = report.find("| var | rise | (a) | 2.55 | threshold outside");
    std::size_t difference = report.find("| var | fall | (d-b) | " + swept + " | IBIS playback: no crossing within the run |");
    ASSERT_NE(transistor, std::string::npos) << report;
    ASSERT_NE(difference, std::string::npos) << report;
    EXPECT_LT(transistor, difference);
    EXPECT_EQ(report.find("method (d) is taken at the pad thresholds"), std::string::npos) << "(c) of a (d) sweep is not a point without a delay";
}

TEST(PsijReport, SweepNotPlayedBackSaysSo)
{
    PadStudy study = hand_study("pad", true);
    study.difference_vss.clear();
    study.ibis_vss.clear();
    study.difference_vddq.erase(study.difference_vddq.begin() + 1);
    std::string report = psij_report({study}, "test", {});
    EXPECT_NE(report.find("The VSS sweep was not played back, so it has no (d) rows."), std::string::npos) << report;
    EXPECT_NE(report.find("The fixed load was not played back in the VDDQ sweep, so it has no (d) rows."), std::string::npos);
    std::map<TableKey, std::string> slopes = report_slopes(report);
    EXPECT_EQ(slopes.count({"pad", "vddq", "rise", "d-a", "fixed"}), 0u);
    EXPECT_EQ(slopes.count({"pad", "vddq", "rise", "d-a", "var"}), 1u);
    EXPECT_EQ(slopes.count({"pad", "vss", "rise", "d-a", "vss"}), 0u);
}

// every slope of the file against the report's table of the same run

TEST(PsijRoundTrip, EverySlopeMatchesTheReport)
{
    std::vector<PadStudy> studies{hand_study("sg13g2_IOPadOut4mA", true), hand_study("sg13g2_IOPadInOut30mA", false)};
    for (std::size_t i = 4; i < studies[0].vddq[1].points.size(); ++i)
        studies[0].difference_vddq[1].points[i].rise.a.excluded = "IBIS playback: no crossing within the run";
    std::string report = psij_report(studies, "20261221T101500Z", {});
    std::map<TableKey, std::string> slopes = report_slopes(report);

    std::string folder = test::scratch_dir("PsijRoundTrip.EverySlopeMatchesTheReport");
    std::size_t compared = 0;
    std::size_t unplayed = 0;
    for (const PadStudy& study : studies) {
        std::string path = folder + "/" + study.pad.name + ".psij.csv";
        write_file(path, psij_csv(study, "20261221T101500Z"));
        for (const PsijRow& row : read_psij_csv(path)) {
            TableKey key{row.pad, sweep_name(row.sweep), measure::edge_name(row.edge), study_method_name(row.method), load_name(row.load)};
            std::string where = row.pad + " " + sweep_name(row.sweep) + " " + measure::edge_name(row.edge) + " ("
                                + study_method_name(row.method) + ") " + load_name(row.load);
            auto cell = slopes.find(key);
            if (cell == slopes.end()) {
                EXPECT_NE(row.not_applicable.find("was not played back"), std::string::npos) << where;
                EXPECT_FALSE(row.slope) << where;
                ++unplayed;
                continue;
            }
            if (!row.slope) {
                EXPECT_EQ(cell->second, "n/a") << where;
                continue;
            }
            // the table gives two decimals
            EXPECT_NEAR(std::stod(cell->second), *row.slope, 0.5e-2 + written_rounding) << where;
            ++compared;
        }
    }
    EXPECT_EQ(compared, 50u + 30u - 1u);
    EXPECT_EQ(unplayed, 20u);
}

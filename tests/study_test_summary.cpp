#include "common/error.h"
#include "study/corners.h"
#include "study/difference.h"
#include "study/pending.h"
#include "study/report.h"
#include "study_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <optional>
#include <regex>
#include <set>
#include <string>
#include <vector>

using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using measure::Edge;
using test::corner_run;
using test::corner_slope;
using test::corner_study;
using test::hand_corner;

namespace {

const std::string out4ma = "sg13g2_IOPadOut4mA";
const std::string inout30ma = "sg13g2_IOPadInOut30mA";

const std::vector<std::string>& kit_pads()
{
    static const std::vector<std::string> pads{
        "sg13g2_IOPadOut4mA",    "sg13g2_IOPadOut16mA",    "sg13g2_IOPadOut30mA",
        "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadTriOut30mA",
        "sg13g2_IOPadInOut4mA",  "sg13g2_IOPadInOut16mA",  "sg13g2_IOPadInOut30mA"};
    return pads;
}

double rated_of(const std::string& pad)
{
    if (pad.find("30mA") != std::string::npos)
        return 30;
    return pad.find("16mA") != std::string::npos ? 16 : 4;
}

WorstFigure measured(double value, const std::string& where)
{
    return {true, value, where};
}

WorstFigure unmeasured(const std::string& why)
{
    return {false, 0, why};
}

playback::RowFigure row_of(double ratio, Load load, Edge edge)
{
    playback::RowFigure row;
    row.measured = true;
    row.worst.load = load;
    row.worst.edge = edge;
    row.worst.ratio = ratio;
    return row;
}

// a row without a comparison still carries a large ratio, which must not be read
playback::RowFigure unmeasured_row()
{
    playback::RowFigure row;
    row.measured = false;
    row.worst.ratio = 9;
    return row;
}

playback::SolverComparison solver_of(Sweep sweep, Load load, int point, Edge edge, double ratio)
{
    playback::SolverComparison row;
    row.sweep = sweep;
    row.load = load;
    row.point = point;
    row.edge = edge;
    row.ratio = ratio;
    return row;
}

struct KitCorner {
    const char* name;
    double vdd;
    double iovdd;
    double temp;
};

const KitCorner kit_corners[] = {{"tt", 1.2, 3.3, 25}, {"ss", 1.08, 3.0, 125}, {"ff", 1.32, 3.6, -40}};

// a corner of two pads without sweeps, for the parts' tables alone
CornerReport parts_corner(const std::string& name, const std::vector<std::string>& pads)
{
    for (const KitCorner& corner : kit_corners) {
        if (name != corner.name)
            continue;
        std::vector<PadStudy> studies;
        for (const std::string& pad : pads) {
            PadStudy study;
            study.pad.name = pad;
            studies.push_back(study);
        }
        return hand_corner(name, corner.vdd, corner.iovdd, corner.temp, studies);
    }
    throw Error("no corner " + name);
}

// figures of one pad apart from those of every other pad and corner
PadFigures distinct_figures(const std::string& pad, std::size_t corner, std::size_t index)
{
    double step = 0.1 * static_cast<double>(corner) + 0.01 * static_cast<double>(index);
    PadFigures figures;
    figures.pad = pad;
    figures.rated_ma = rated_of(pad);
    figures.sink_ma = 1.05 * rated_of(pad) + step;
    figures.source_ma = 0.95 * rated_of(pad) - step;
    figures.kit_rise_pct = 5 + 10 * step;
    figures.kit_fall_pct = 15 + 10 * step;
    figures.pulldown_pct = 0.2 + step / 10;
    figures.pullup_pct = 0.3 + step / 10;
    figures.playback = measured(0.4 + step, index % 2 ? "rise, fixed" : "fall, var");
    figures.unseen = measured(0.9 + step, "fall, cap");
    figures.k_end = measured(0.001 + step / 100, index % 2 ? "rise" : "fall");
    figures.solver = measured(0.02 + step, "fall, vss, fixed, point 04");
    return figures;
}

// per-point tables as the parts' own sections write them, which the summary must leave out
std::string per_point_parts(const std::string& corner)
{
    std::string text = "## Drive\n\nThe currents at " + corner + ".\n\n"
                       "| pad | rated drive (mA) | sink (mA) | source (mA) | sink error (%) | source error (%) |\n"
                       "|---|---:|---:|---:|---:|---:|\n";
    for (const std::string& pad : kit_pads())
        text += "| " + pad + " | 4.0 | 4.200 | 3.800 | 5.00 | -5.00 |\n";
    text += "\n## Kit reference\n\n"
            "| input transition (ns) | load (pF) | kit delay (ns) | delay (ns) | error (%) |\n|---|---|---|---|---|\n"
            "| 0.01 | 0.5 | 1.234 | 1.250 | 1.3 |\n| 0.05 | 2 | 1.512 | 1.498 | -0.9 |\n\n"
            "## IBIS models\n\n"
            "| pad | table | pad voltage (V) | table (mA) | direct (mA) | error (%) |\n|---|---|---:|---:|---:|---:|\n"
            "| sg13g2_IOPadOut4mA | [Pulldown] | 0.825 | 12.3456 | 12.3400 | 0.0454 |\n\n"
            "## Own solver\n\n"
            "| pad | sweep | load | point | ngspice (ps) | own solver (ps) |\n|---|---|---|---|---|---|\n"
            "| sg13g2_IOPadOut4mA | vddq | var | 09 | 512.30 | 512.41 |\n";
    return text;
}

const std::string left_out_pad = "sg13g2_IOPadTriOut30mA";

CornerReport full_corner(std::size_t corner_index)
{
    const KitCorner& kit_corner = kit_corners[corner_index];
    std::vector<PadStudy> studies;
    for (std::size_t pad = 0; pad < kit_pads().size(); ++pad) {
        double base = 10.0 * static_cast<double>(corner_index + 1) + 20.0 * static_cast<double>(pad);
        studies.push_back(corner_study(kit_pads()[pad], kit_corner.iovdd, base));
    }
    CornerReport report = hand_corner(kit_corner.name, kit_corner.vdd, kit_corner.iovdd, kit_corner.temp, studies);

    // one point without a delay gives the corner's section a per-point table of its own
    MethodDelay& excluded = report.studies[1].vddq[0].points[2].rise.a;
    excluded.excluded = "threshold outside 20 % to 80 % of the swing";
    excluded.meas.reset();

    // plots in the order write_corner_report gives them
    for (const std::string& pad : kit_pads()) {
        for (const char* sweep : {"vddq", "vss"}) {
            std::string stem = std::string(kit_corner.name) + "_" + pad + "_" + sweep;
            report.plots.push_back(stem + ".png");
            for (const char* edge : {"rise", "fall"}) {
                report.plots.push_back(stem + "_" + edge + "_ibis.png");
                report.plots.push_back(stem + "_" + edge + "_minus_ibis.png");
            }
        }
    }

    report.other_parts = per_point_parts(kit_corner.name);
    report.parts.clear();
    for (std::size_t pad = 0; pad < kit_pads().size(); ++pad)
        report.parts.push_back(distinct_figures(kit_pads()[pad], corner_index, pad));
    return report;
}

std::vector<CornerReport> full_run()
{
    std::vector<CornerReport> corners = {full_corner(0), full_corner(1), full_corner(2)};

    // a model left out at ss, and a solver row without a figure at ff
    for (PadFigures& figures : corners[1].parts) {
        if (figures.pad != left_out_pad)
            continue;
        figures.unseen = measured(1.2, "fall, cap");
        figures.misses = {"unseen_fall = 1.2 (at most 1)", "k_end_rise = 0.06 (at most 0.05)"};
    }
    corners[2].parts[4].solver = unmeasured("neither simulator has a delay of the fall edge | stopped pad");
    return corners;
}

std::vector<std::string> tracking_histograms()
{
    std::vector<std::string> names;
    for (const char* method : {"a", "b", "d-a", "d-b"}) {
        for (const char* edge : {"rise", "fall"})
            names.push_back(std::string("tracking_") + method + "_" + edge + ".svg");
    }
    return names;
}

std::string closing()
{
    PendingRow row;
    row.line = 4;
    row.key = "delaydroop:unbuilt:receiver_model";
    row.reason = "the receiver's input thresholds are not extracted yet";
    row.own = true;
    return unbuilt_section({row}, "signoff/pending");
}

std::string trimmed(const std::string& text)
{
    std::size_t first = text.find_first_not_of(' ');
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(' ') - first + 1);
}

// the column names of every table header, one list a table
std::vector<std::vector<std::string>> table_headers(const std::vector<std::string>& lines)
{
    std::vector<std::vector<std::string>> headers;
    for (std::size_t i = 0; i + 1 < lines.size(); ++i) {
        if (lines[i].rfind("|", 0) != 0 || lines[i + 1].rfind("|---", 0) != 0)
            continue;
        std::vector<std::string> columns;
        std::string line = lines[i].substr(1);
        for (std::size_t at = line.find('|'); at != std::string::npos; at = line.find('|')) {
            columns.push_back(trimmed(line.substr(0, at)));
            line = line.substr(at + 1);
        }
        headers.push_back(columns);
    }
    return headers;
}

bool names_a_point_column(const std::vector<std::string>& columns)
{
    static const std::set<std::string> per_point{"point", "VDDQ (V)", "VSS (V)", "input transition (ns)", "pad voltage (V)", "load (pF)"};
    return std::any_of(columns.begin(), columns.end(), [](const std::string& column) { return per_point.count(column) > 0; });
}

// the lines of a "## " section up to the next heading of that level or above
std::vector<std::string> section_of(const std::vector<std::string>& lines, const std::string& title)
{
    auto start = std::find(lines.begin(), lines.end(), "## " + title);
    if (start == lines.end())
        return {};
    auto end = std::find_if(start + 1, lines.end(),
                            [](const std::string& line) { return line.rfind("## ", 0) == 0 || line.rfind("# ", 0) == 0; });
    return std::vector<std::string>(start, end);
}

}

// worse_of

TEST(WorseOf, LargerValueInBothOrders)
{
    WorstFigure low = measured(0.4, "rise, vss");
    WorstFigure high = measured(0.6, "fall, var");
    EXPECT_EQ(worse_of(low, high).where, "fall, var");
    EXPECT_EQ(worse_of(high, low).where, "fall, var");
    EXPECT_DOUBLE_EQ(worse_of(low, high).value, 0.6);
    EXPECT_TRUE(worse_of(high, low).measured);
}

TEST(WorseOf, EqualValuesKeepTheFirstAndOneStepPastWins)
{
    WorstFigure first = measured(0.5, "first");
    WorstFigure second = measured(0.5, "second");
    EXPECT_EQ(worse_of(first, second).where, "first");
    EXPECT_EQ(worse_of(second, first).where, "second");

    second.value = std::nextafter(0.5, 1.0);
    EXPECT_EQ(worse_of(first, second).where, "second");
    EXPECT_EQ(worse_of(second, first).where, "second");
}

TEST(WorseOf, UnmeasuredWinsInBothOrders)
{
    WorstFigure large = measured(1e9, "rise, fixed");
    WorstFigure missing = unmeasured("no comparison of the fall edge");
    for (const WorstFigure& worse : {worse_of(large, missing), worse_of(missing, large)}) {
        EXPECT_FALSE(worse.measured);
        EXPECT_EQ(worse.where, "no comparison of the fall edge");
    }

    WorstFigure infinite = measured(std::numeric_limits<double>::infinity(), "rise, var");
    EXPECT_FALSE(worse_of(infinite, missing).measured);
    EXPECT_FALSE(worse_of(missing, infinite).measured);
}

TEST(WorseOf, TwoUnmeasuredKeepTheFirst)
{
    WorstFigure rise = unmeasured("no comparison of the rise edge");
    WorstFigure fall = unmeasured("no comparison of the fall edge");
    EXPECT_EQ(worse_of(rise, fall).where, "no comparison of the rise edge");
    EXPECT_EQ(worse_of(fall, rise).where, "no comparison of the fall edge");
}

TEST(WorseOf, NotANumberWinsInBothOrders)
{
    WorstFigure nan = measured(std::nan(""), "fall");
    WorstFigure large = measured(1e9, "rise");
    EXPECT_TRUE(std::isnan(worse_of(nan, large).value));
    EXPECT_TRUE(std::isnan(worse_of(large, nan).value));
}

TEST(WorseOf, InfiniteBeatsFinite)
{
    WorstFigure finite = measured(std::numeric_limits<double>::max(), "rise, vss");
    WorstFigure infinite = measured(std::numeric_limits<double>::infinity(), "fall, fixed");
    EXPECT_EQ(worse_of(finite, infinite).where, "fall, fixed");
    EXPECT_EQ(worse_of(infinite, finite).where, "fall, fixed");
    EXPECT_TRUE(std::isinf(worse_of(finite, infinite).value));
}

// the worse edge of a row

TEST(RowWorst, LargerRatioInBothOrders)
{
    WorstFigure fall = row_worst(row_of(0.3, Load::Fixed, Edge::Rise), row_of(0.7, Load::Var, Edge::Fall));
    EXPECT_TRUE(fall.measured);
    EXPECT_DOUBLE_EQ(fall.value, 0.7);
    EXPECT_EQ(fall.where, "fall, var");

    WorstFigure rise = row_worst(row_of(0.7, Load::Cap, Edge::Rise), row_of(0.3, Load::Half, Edge::Fall));
    EXPECT_DOUBLE_EQ(rise.value, 0.7);
    EXPECT_EQ(rise.where, "rise, cap");
}

TEST(RowWorst, EqualRatiosGiveRise)
{
    WorstFigure worst = row_worst(row_of(0.5, Load::Vss, Edge::Rise), row_of(0.5, Load::Fixed, Edge::Fall));
    EXPECT_EQ(worst.where, "rise, vss");

    WorstFigure past = row_worst(row_of(0.5, Load::Vss, Edge::Rise), row_of(std::nextafter(0.5, 1.0), Load::Fixed, Edge::Fall));
    EXPECT_EQ(past.where, "fall, fixed");
}

TEST(RowWorst, UnmeasuredRowHasNoFigure)
{
    for (double other : {0.0, 0.8, std::numeric_limits<double>::infinity()}) {
        SCOPED_TRACE(other);
        WorstFigure no_rise = row_worst(unmeasured_row(), row_of(other, Load::Var, Edge::Fall));
        EXPECT_FALSE(no_rise.measured);
        EXPECT_EQ(no_rise.where, "no comparison of the rise edge");

        WorstFigure no_fall = row_worst(row_of(other, Load::Var, Edge::Rise), unmeasured_row());
        EXPECT_FALSE(no_fall.measured);
        EXPECT_EQ(no_fall.where, "no comparison of the fall edge");
    }
    EXPECT_EQ(row_worst(unmeasured_row(), unmeasured_row()).where, "no comparison of the rise edge");
}

TEST(SolverWorst, LargerRatioInBothOrders)
{
    WorstFigure rise = solver_worst(solver_of(Sweep::Vddq, Load::Var, 9, Edge::Rise, 0.42),
                                    solver_of(Sweep::Vss, Load::Fixed, 3, Edge::Fall, 0.17));
    EXPECT_TRUE(rise.measured);
    EXPECT_DOUBLE_EQ(rise.value, 0.42);
    EXPECT_EQ(rise.where, "rise, vddq, var, point 09");

    WorstFigure fall = solver_worst(solver_of(Sweep::Vddq, Load::Var, 9, Edge::Rise, 0.17),
                                    solver_of(Sweep::Vss, Load::Fixed, 12, Edge::Fall, 0.42));
    EXPECT_DOUBLE_EQ(fall.value, 0.42);
    EXPECT_EQ(fall.where, "fall, vss, fixed, point 12");
}

TEST(SolverWorst, EqualRatiosGiveRise)
{
    WorstFigure worst = solver_worst(solver_of(Sweep::Vss, Load::Vss, 0, Edge::Rise, 0.25),
                                     solver_of(Sweep::Vddq, Load::Fixed, 14, Edge::Fall, 0.25));
    EXPECT_EQ(worst.where, "rise, vss, vss, point 00");
}

TEST(SolverWorst, NoDelayOfAnEdgeHasNoFigure)
{
    std::optional<playback::SolverComparison> none;
    for (double other : {0.0, 0.9, std::numeric_limits<double>::infinity()}) {
        SCOPED_TRACE(other);
        WorstFigure no_rise = solver_worst(none, solver_of(Sweep::Vddq, Load::Vss, 1, Edge::Fall, other));
        EXPECT_FALSE(no_rise.measured);
        EXPECT_EQ(no_rise.where, "neither simulator has a delay of the rise edge");

        WorstFigure no_fall = solver_worst(solver_of(Sweep::Vddq, Load::Vss, 1, Edge::Rise, other), none);
        EXPECT_FALSE(no_fall.measured);
        EXPECT_EQ(no_fall.where, "neither simulator has a delay of the fall edge");
    }
    EXPECT_EQ(solver_worst(none, none).where, "neither simulator has a delay of the rise edge");
}

// the figures of a corner's run

namespace {

struct PadValues {
    std::string pad;
    double rated;
    double sink;
    double source;
    double kit_rise;
    double kit_fall;
    double pulldown;
    double pullup;
    double playback_rise;
    double playback_fall;
    double unseen_rise;
    double unseen_fall;
    double k_end_rise;
    double k_end_fall;
    double solver_rise;
    double solver_fall;
};

// the first pad is worse on the falling edge, the second on the rising one
const PadValues first_values{out4ma, 4, 4.1, 3.9, 11, 12, 0.21, 0.22, 0.31, 0.32, 0.42, 0.41, 0.0051, 0.0052, 0.61, 0.62};
const PadValues second_values{inout30ma, 30, 31.5, 28.5, 14, 13, 0.25, 0.24, 0.36, 0.35, 0.45, 0.46, 0.0058, 0.0057, 0.68, 0.67};

void add_pad(CornerRun& run, const PadValues& values)
{
    bench::DriveResult drive;
    drive.pad = values.pad;
    drive.rated_ma = values.rated;
    drive.sink_ma = values.sink;
    drive.source_ma = values.source;
    run.drive.push_back(drive);

    bench::KitReference reference;
    reference.pad = values.pad;
    reference.rise.figure_pct = values.kit_rise;
    reference.fall.figure_pct = values.kit_fall;
    run.references.push_back(reference);

    bench::IbisResult model;
    model.pad = values.pad;
    model.ibis_pulldown_pct = values.pulldown;
    model.ibis_pullup_pct = values.pullup;
    run.models.push_back(model);

    playback::PlaybackResult played;
    played.pad = values.pad;
    played.playback_rise = row_of(values.playback_rise, Load::Vss, Edge::Rise);
    played.playback_fall = row_of(values.playback_fall, Load::Var, Edge::Fall);
    played.unseen_rise = row_of(values.unseen_rise, Load::Half, Edge::Rise);
    played.unseen_fall = row_of(values.unseen_fall, Load::Cap, Edge::Fall);
    played.k_end_rise = values.k_end_rise;
    played.k_end_fall = values.k_end_fall;
    played.solver_rise = solver_of(Sweep::Vddq, Load::Var, 9, Edge::Rise, values.solver_rise);
    played.solver_fall = solver_of(Sweep::Vss, Load::Fixed, 7, Edge::Fall, values.solver_fall);
    run.playbacks.push_back(played);
}

// the parts list their pads in the other order than the studies
CornerRun two_pad_run()
{
    CornerRun run;
    run.kit.corner.name = "tt";
    for (const std::string& pad : {out4ma, inout30ma}) {
        PadStudy study;
        study.pad.name = pad;
        run.studies.push_back(study);
    }
    add_pad(run, second_values);
    add_pad(run, first_values);
    run.left_out = {{inout30ma, {"ibis_pullup_pct = 1.24 (at most 1)", "unseen_fall = 1.3 (at most 1)"}}};
    return run;
}

}

TEST(PadFigures, EachValueInItsOwnFieldInTheOrderOfTheStudies)
{
    std::vector<PadFigures> figures = pad_figures(two_pad_run());
    ASSERT_EQ(figures.size(), 2u);

    const PadFigures& first = figures[0];
    EXPECT_EQ(first.pad, out4ma);
    EXPECT_DOUBLE_EQ(first.rated_ma, 4);
    EXPECT_DOUBLE_EQ(first.sink_ma, 4.1);
    EXPECT_DOUBLE_EQ(first.source_ma, 3.9);
    EXPECT_DOUBLE_EQ(first.kit_rise_pct, 11);
    EXPECT_DOUBLE_EQ(first.kit_fall_pct, 12);
    EXPECT_DOUBLE_EQ(first.pulldown_pct, 0.21);
    EXPECT_DOUBLE_EQ(first.pullup_pct, 0.22);
    EXPECT_DOUBLE_EQ(first.playback.value, 0.32);
    EXPECT_EQ(first.playback.where, "fall, var");
    EXPECT_DOUBLE_EQ(first.unseen.value, 0.42);
    EXPECT_EQ(first.unseen.where, "rise, half");
    EXPECT_DOUBLE_EQ(first.k_end.value, 0.0052);
    EXPECT_EQ(first.k_end.where, "fall");
    EXPECT_DOUBLE_EQ(first.solver.value, 0.62);
    EXPECT_EQ(first.solver.where, "fall, vss, fixed, point 07");
    EXPECT_TRUE(first.misses.empty());

    const PadFigures& second = figures[1];
    EXPECT_EQ(second.pad, inout30ma);
    EXPECT_DOUBLE_EQ(second.rated_ma, 30);
    EXPECT_DOUBLE_EQ(second.sink_ma, 31.5);
    EXPECT_DOUBLE_EQ(second.source_ma, 28.5);
    EXPECT_DOUBLE_EQ(second.kit_rise_pct, 14);
    EXPECT_DOUBLE_EQ(second.kit_fall_pct, 13);
    EXPECT_DOUBLE_EQ(second.pulldown_pct, 0.25);
    EXPECT_DOUBLE_EQ(second.pullup_pct, 0.24);
    EXPECT_DOUBLE_EQ(second.playback.value, 0.36);
    EXPECT_EQ(second.playback.where, "rise, vss");
    EXPECT_DOUBLE_EQ(second.unseen.value, 0.46);
    EXPECT_EQ(second.unseen.where, "fall, cap");
    EXPECT_DOUBLE_EQ(second.k_end.value, 0.0058);
    EXPECT_EQ(second.k_end.where, "rise");
    EXPECT_DOUBLE_EQ(second.solver.value, 0.68);
    EXPECT_EQ(second.solver.where, "rise, vddq, var, point 09");
    EXPECT_EQ(second.misses, (std::vector<std::string>{"ibis_pullup_pct = 1.24 (at most 1)", "unseen_fall = 1.3 (at most 1)"}));

    for (const PadFigures& pad : figures) {
        for (const WorstFigure* figure : {&pad.playback, &pad.unseen, &pad.k_end, &pad.solver})
            EXPECT_TRUE(figure->measured) << pad.pad << " " << figure->where;
    }
}

TEST(PadFigures, PadMissingFromAPartFails)
{
    auto without = [](auto& results) {
        results.erase(std::remove_if(results.begin(), results.end(), [](const auto& result) { return result.pad == out4ma; }),
                      results.end());
    };
    CornerRun no_drive = two_pad_run();
    without(no_drive.drive);
    EXPECT_EQ(test::error_of([&] { pad_figures(no_drive); }), "corner tt has no drive result of sg13g2_IOPadOut4mA");

    CornerRun no_reference = two_pad_run();
    without(no_reference.references);
    EXPECT_EQ(test::error_of([&] { pad_figures(no_reference); }), "corner tt has no kit reference result of sg13g2_IOPadOut4mA");

    CornerRun no_model = two_pad_run();
    without(no_model.models);
    EXPECT_EQ(test::error_of([&] { pad_figures(no_model); }), "corner tt has no IBIS result of sg13g2_IOPadOut4mA");

    CornerRun no_playback = two_pad_run();
    without(no_playback.playbacks);
    EXPECT_EQ(test::error_of([&] { pad_figures(no_playback); }), "corner tt has no playback result of sg13g2_IOPadOut4mA");
}

TEST(PadFigures, PadGivenTwiceInAPartFails)
{
    CornerRun drive = two_pad_run();
    drive.drive.push_back(drive.drive.front());
    EXPECT_EQ(test::error_of([&] { pad_figures(drive); }), "corner tt has two drive results of sg13g2_IOPadInOut30mA");

    CornerRun reference = two_pad_run();
    reference.references.push_back(reference.references.back());
    EXPECT_EQ(test::error_of([&] { pad_figures(reference); }), "corner tt has two kit reference results of sg13g2_IOPadOut4mA");

    CornerRun model = two_pad_run();
    model.models.push_back(model.models.back());
    EXPECT_EQ(test::error_of([&] { pad_figures(model); }), "corner tt has two IBIS results of sg13g2_IOPadOut4mA");

    CornerRun played = two_pad_run();
    played.playbacks.push_back(played.playbacks.front());
    EXPECT_EQ(test::error_of([&] { pad_figures(played); }), "corner tt has two playback results of sg13g2_IOPadInOut30mA");
}

TEST(PadFigures, ResultOfAPadNotRunFails)
{
    auto renamed = [](auto& results) { results.back().pad = "sg13g2_IOPadOut16mA"; };
    CornerRun drive = two_pad_run();
    renamed(drive.drive);
    EXPECT_EQ(test::error_of([&] { pad_figures(drive); }), "corner tt has a drive result of sg13g2_IOPadOut16mA, which it did not run");

    CornerRun played = two_pad_run();
    renamed(played.playbacks);
    EXPECT_EQ(test::error_of([&] { pad_figures(played); }),
              "corner tt has a playback result of sg13g2_IOPadOut16mA, which it did not run");

    CornerRun left = two_pad_run();
    left.left_out.push_back({"sg13g2_IOPadOut16mA", {"k_end_rise = 0.06 (at most 0.05)"}});
    EXPECT_EQ(test::error_of([&] { pad_figures(left); }),
              "corner tt has a left-out result of sg13g2_IOPadOut16mA, which it did not run");
}

// the parts' figures in the order of the studies

TEST(PartsInOrder, OrderOfTheStudies)
{
    CornerReport corner = parts_corner("ss", {out4ma, "sg13g2_IOPadOut16mA", inout30ma});
    std::reverse(corner.parts.begin(), corner.parts.end());
    std::vector<const PadFigures*> ordered = parts_in_order(corner);
    ASSERT_EQ(ordered.size(), 3u);
    EXPECT_EQ(ordered[0], &corner.parts[2]);
    EXPECT_EQ(ordered[1], &corner.parts[1]);
    EXPECT_EQ(ordered[2], &corner.parts[0]);
    EXPECT_EQ(ordered[0]->pad, out4ma);
    EXPECT_EQ(ordered[2]->pad, inout30ma);
}

TEST(PartsInOrder, StudyWithoutFiguresFails)
{
    CornerReport corner = parts_corner("ss", {out4ma, inout30ma});
    corner.parts.erase(corner.parts.begin() + 1);
    EXPECT_EQ(test::error_of([&] { parts_in_order(corner); }),
              "corner ss has no drive, kit, IBIS or playback figures of sg13g2_IOPadInOut30mA");

    corner.parts.clear();
    EXPECT_EQ(test::error_of([&] { parts_in_order(corner); }),
              "corner ss has no drive, kit, IBIS or playback figures of sg13g2_IOPadOut4mA");
}

TEST(PartsInOrder, FiguresGivenTwiceFail)
{
    CornerReport corner = parts_corner("ff", {out4ma, inout30ma});
    corner.parts.push_back(corner.parts.back());
    EXPECT_EQ(test::error_of([&] { parts_in_order(corner); }), "corner ff gives the figures of sg13g2_IOPadInOut30mA twice");
}

TEST(PartsInOrder, FiguresOfAPadNotRunFail)
{
    CornerReport corner = parts_corner("tt", {out4ma, inout30ma});
    PadFigures stray;
    stray.pad = "sg13g2_IOPadTriOut16mA";
    corner.parts.insert(corner.parts.begin(), stray);
    EXPECT_EQ(test::error_of([&] { parts_in_order(corner); }),
              "corner tt gives figures of sg13g2_IOPadTriOut16mA, which it did not run");
}

// the summary of a full run

TEST(SummaryReport, FullRunStaysShortAndAgreesWithTheFullReport)
{
    std::vector<CornerReport> corners = full_run();
    const std::string run_id = "20261222T090000Z";
    std::string summary = summary_report(corners, run_id, tracking_histograms(), "plots/", closing());
    std::string full = corners_report(corners, run_id, tracking_histograms(), "", closing());
    std::vector<std::string> lines = test::lines_of(summary);
    std::vector<std::string> full_lines = test::lines_of(full);

    // length and run
    EXPECT_LT(lines.size(), 1000u);
    EXPECT_GT(full_lines.size(), lines.size());
    EXPECT_NE(summary.find("Run 20261222T090000Z of 9 pads at the corners tt, ss and ff."), std::string::npos)
        << summary.substr(0, 400);

    // images: the CI pads' sweep plots and the histograms, each once
    std::multiset<std::string> linked;
    std::size_t image_lines = 0;
    static const std::regex image(R"(!\[([^\]]*)\]\(([^)]*)\))");
    for (const std::string& line : lines) {
        image_lines += line.find("![") != std::string::npos ? 1 : 0;
        for (auto match = std::sregex_iterator(line.begin(), line.end(), image); match != std::sregex_iterator(); ++match) {
            std::string target = (*match)[2];
            EXPECT_EQ(target.rfind("plots/", 0), 0u) << line;
            EXPECT_EQ(target, "plots/" + (*match)[1].str()) << line;
            linked.insert(target.substr(std::string("plots/").size()));
        }
    }
    std::multiset<std::string> expected;
    for (const char* corner : {"tt", "ss", "ff"}) {
        for (const std::string& pad : summary_pads()) {
            for (const char* sweep : {"vddq", "vss"})
                expected.insert(std::string(corner) + "_" + pad + "_" + sweep + ".png");
        }
    }
    EXPECT_EQ(expected.size(), 12u);
    for (const std::string& histogram : tracking_histograms())
        expected.insert(histogram);
    EXPECT_LE(linked.size(), 24u);
    EXPECT_EQ(image_lines, linked.size());
    EXPECT_EQ(linked, expected);

    // no per-point table, where the full report has some
    for (const std::vector<std::string>& columns : table_headers(lines))
        EXPECT_FALSE(names_a_point_column(columns)) << "| " << columns.front() << " | " << columns.back() << " |";
    std::vector<std::vector<std::string>> full_headers = table_headers(full_lines);
    EXPECT_TRUE(std::any_of(full_headers.begin(), full_headers.end(), names_a_point_column));

    // every table row is a row of the full report
    std::set<std::string> full_set(full_lines.begin(), full_lines.end());
    std::size_t rows = 0;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const std::string& line = lines[i];
        bool header = i + 1 < lines.size() && lines[i + 1].rfind("|---", 0) == 0;
        if (line.rfind("| ", 0) != 0 || header)
            continue;
        ++rows;
        EXPECT_EQ(full_set.count(line), 1u) << line;
    }
    EXPECT_GT(rows, 9u * 2 * 2 * 5 + 2 * 27);
    EXPECT_NE(summary.find("| ss | " + left_out_pad + " | delaydroop:left_out:" + left_out_pad + ":ss | unseen_fall = 1.2 (at most 1); "
                           "k_end_rise = 0.06 (at most 0.05) |"),
              std::string::npos);
    EXPECT_NE(summary.find("n/a (neither simulator has a delay of the fall edge \\| stopped pad)"), std::string::npos);

    // the sections shared with the full report, line by line
    for (const char* title : {"PSIJ across the corners", "Linearity within the study's bands", "Drive and kit reference",
                              "IBIS models and playback", "Models left out"}) {
        SCOPED_TRACE(title);
        std::vector<std::string> own = section_of(lines, title);
        EXPECT_GT(own.size(), 2u);
        EXPECT_EQ(own, section_of(full_lines, title));
    }

    // headings
    std::vector<std::string> headings;
    for (const std::string& line : lines) {
        if (line.rfind("#", 0) == 0)
            headings.push_back(line);
    }
    EXPECT_EQ(headings, (std::vector<std::string>{"# PSIJ of the sg13g2_io output pads", "## PSIJ across the corners",
                                                  "## Tracking against the pre-driver (c)", "## Linearity within the study's bands",
                                                  "## Drive and kit reference", "## IBIS models and playback", "## Models left out",
                                                  "## Plots of the CI pads", "### tt", "### ss", "### ff", "## Not built yet"}));
}

TEST(SummaryReport, SameTextInEitherCornerOrder)
{
    std::vector<CornerReport> corners = full_run();
    std::vector<CornerReport> backwards(corners.rbegin(), corners.rend());
    EXPECT_EQ(summary_report(backwards, "20261222T090000Z", tracking_histograms(), "plots/", closing()),
              summary_report(corners, "20261222T090000Z", tracking_histograms(), "plots/", closing()));
}

// the plots the summary links

TEST(SummaryPlots, EachCornerThenPadThenSweep)
{
    std::vector<CornerReport> corners = {full_corner(2), full_corner(0)};
    corners[0].plots[0] = "ff_sg13g2_IOPadOut4mA_vddq.svg";
    EXPECT_EQ(summary_plots(corners),
              (std::vector<std::string>{"tt_sg13g2_IOPadOut4mA_vddq.png", "tt_sg13g2_IOPadOut4mA_vss.png",
                                        "tt_sg13g2_IOPadInOut30mA_vddq.png", "tt_sg13g2_IOPadInOut30mA_vss.png",
                                        "ff_sg13g2_IOPadOut4mA_vddq.svg", "ff_sg13g2_IOPadOut4mA_vss.png",
                                        "ff_sg13g2_IOPadInOut30mA_vddq.png", "ff_sg13g2_IOPadInOut30mA_vss.png"}));
}

TEST(SummaryPlots, MissingPlotOfACiPadFails)
{
    std::vector<CornerReport> corners = full_run();
    std::vector<std::string>& plots = corners[1].plots;
    plots.erase(std::find(plots.begin(), plots.end(), "ss_sg13g2_IOPadInOut30mA_vss.png"));
    EXPECT_EQ(test::error_of([&] { summary_plots(corners); }),
              "the summary needs the plot ss_sg13g2_IOPadInOut30mA_vss, which corner ss did not draw");

    // the playback plots of the sweep do not stand in for it
    EXPECT_NE(std::find(plots.begin(), plots.end(), "ss_sg13g2_IOPadInOut30mA_vss_rise_ibis.png"), plots.end());
    EXPECT_EQ(test::error_of([&] { summary_report(corners, "20261222T090000Z", tracking_histograms(), "plots/", closing()); }),
              "the summary needs the plot ss_sg13g2_IOPadInOut30mA_vss, which corner ss did not draw");
}

TEST(SummaryPlots, RunWithoutACiPadFails)
{
    std::vector<CornerReport> corners = {hand_corner("tt", 1.2, 3.3, 25, {corner_study("sg13g2_IOPadOut16mA", 3.3, 10)})};
    corners[0].plots = {"tt_sg13g2_IOPadOut16mA_vddq.png", "tt_sg13g2_IOPadOut16mA_vss.png"};
    EXPECT_EQ(test::error_of([&] { summary_plots(corners); }),
              "the summary needs the plot tt_sg13g2_IOPadOut4mA_vddq, which corner tt did not draw");
}

// the parts' tables of the summary

namespace {

// one pad of each kind at tt: the first kept with every figure, the second left out without any
CornerReport hand_parts()
{
    CornerReport corner = parts_corner("tt", {out4ma, inout30ma});
    PadFigures& kept = corner.parts[0];
    kept.rated_ma = 4;
    kept.sink_ma = 4.56789;
    kept.source_ma = 3.21098;
    kept.kit_rise_pct = 12.34;
    kept.kit_fall_pct = 7.89;
    kept.pulldown_pct = 0.4321;
    kept.pullup_pct = 0.56789;
    kept.playback = measured(0.61234, "fall, var");
    kept.unseen = measured(0.87654, "rise, cap");
    kept.k_end = measured(0.0123456, "fall");
    kept.solver = measured(0.456789, "rise, vddq, var, point 09");

    PadFigures& left = corner.parts[1];
    left.rated_ma = 30;
    left.sink_ma = 33.3;
    left.source_ma = 27.25;
    left.kit_rise_pct = 18.96;
    left.kit_fall_pct = 21.04;
    left.pulldown_pct = 1.5;
    left.pullup_pct = 0.00004;
    left.playback = unmeasured("no comparison of the rise edge");
    left.unseen = measured(std::numeric_limits<double>::infinity(), "fall, half");
    left.k_end = measured(0.06, "rise");
    left.solver = unmeasured("neither simulator | nor the solver has a delay");
    left.misses = {"ibis_pulldown_pct = 1.5 (at most 1)", "k_end_rise = 0.06 (at most 0.05)"};
    return corner;
}

std::vector<std::string> cells_of(const std::string& line)
{
    std::vector<std::string> cells;
    std::string rest = line.substr(1);
    for (std::size_t at = rest.find(" | "); at != std::string::npos; at = rest.find(" | ")) {
        cells.push_back(trimmed(rest.substr(0, at)));
        rest = rest.substr(at + 2);
    }
    if (rest.size() >= 2 && rest.compare(rest.size() - 2, 2, " |") == 0)
        cells.push_back(trimmed(rest.substr(0, rest.size() - 2)));
    return cells;
}

std::string row_starting(const std::string& text, const std::string& start)
{
    for (const std::string& line : test::lines_of(text)) {
        if (line.rfind(start, 0) == 0)
            return line;
    }
    return "";
}

}

TEST(DriveKitSummary, OneRowValueByValue)
{
    std::string table = drive_kit_summary({hand_parts()});
    EXPECT_EQ(table.rfind("## Drive and kit reference\n\n", 0), 0u);
    EXPECT_NE(table.find("| corner | pad | rated drive (mA) | sink (mA) | source (mA) | kit rise (%) | kit fall (%) |\n"
                         "|---|---|---:|---:|---:|---:|---:|\n"),
              std::string::npos)
        << table;

    std::string row = row_starting(table, "| tt | " + out4ma + " |");
    EXPECT_EQ(cells_of(row), (std::vector<std::string>{"tt", out4ma, "4.0", "4.568", "3.211", "12.3", "7.9"})) << row;
    EXPECT_EQ(row, "| tt | sg13g2_IOPadOut4mA | 4.0 | 4.568 | 3.211 | 12.3 | 7.9 |");
    EXPECT_EQ(row_starting(table, "| tt | " + inout30ma + " |"), "| tt | sg13g2_IOPadInOut30mA | 30.0 | 33.300 | 27.250 | 19.0 | 21.0 |");
    EXPECT_LT(table.find(out4ma), table.find(inout30ma));
}

TEST(DriveKitSummary, CornersInTheirOrder)
{
    std::vector<CornerReport> corners = {parts_corner("ff", {out4ma}), parts_corner("tt", {out4ma})};
    corners[0].parts[0].sink_ma = 5;
    std::string table = drive_kit_summary(corners);
    EXPECT_LT(table.find("| tt | "), table.find("| ff | "));
    EXPECT_NE(table.find("| ff | sg13g2_IOPadOut4mA | 0.0 | 5.000 |"), std::string::npos) << table;

    std::vector<CornerReport> unknown = {parts_corner("tt", {out4ma})};
    unknown[0].corner.name = "nokit";
    EXPECT_EQ(test::error_of([&] { drive_kit_summary(unknown); }), "corner 'nokit' is not one of tt, ss and ff");
}

TEST(ModelSummary, OneRowValueByValue)
{
    std::string table = model_summary({hand_parts()});
    EXPECT_EQ(table.rfind("## IBIS models and playback\n\n", 0), 0u);
    EXPECT_NE(table.find("| corner | pad | [Pulldown] (%) | [Pullup] (%) | playback | unseen | k_end | own solver | model |\n"
                         "|---|---|---:|---:|---|---|---|---|---|\n"),
              std::string::npos)
        << table;

    std::string row = row_starting(table, "| tt | " + out4ma + " |");
    EXPECT_EQ(cells_of(row), (std::vector<std::string>{"tt", out4ma, "0.4321", "0.5679", "0.612 (fall, var)", "0.877 (rise, cap)",
                                                       "0.01235 (fall)", "0.4568 (rise, vddq, var, point 09)", "kept"}))
        << row;
}

TEST(ModelSummary, UnmeasuredEscapedAndLeftOut)
{
    std::string table = model_summary({hand_parts()});
    std::string row = row_starting(table, "| tt | " + inout30ma + " |");
    EXPECT_EQ(row, "| tt | sg13g2_IOPadInOut30mA | 1.5000 | 0.0000 | n/a (no comparison of the rise edge) | inf (fall, half) | "
                   "0.06000 (rise) | n/a (neither simulator \\| nor the solver has a delay) | left out |");

    // a pipe in where a figure lies is escaped as well
    CornerReport corner = hand_parts();
    corner.parts[0].playback.where = "fall | var";
    std::string escaped = row_starting(model_summary({corner}), "| tt | " + out4ma + " |");
    EXPECT_NE(escaped.find("| 0.612 (fall \\| var) |"), std::string::npos) << escaped;
}

// the models left out across the corners

TEST(LeftOutSummary, EveryModelKeptNamesTheCornersRun)
{
    std::vector<CornerReport> corners = {parts_corner("ff", {out4ma, inout30ma}), parts_corner("tt", {out4ma, inout30ma})};
    EXPECT_EQ(left_out_summary(corners), "## Models left out\n\nEvery pad's model was kept at tt and ff.\n");

    corners.push_back(parts_corner("ss", {out4ma, inout30ma}));
    EXPECT_EQ(left_out_summary(corners), "## Models left out\n\nEvery pad's model was kept at tt, ss and ff.\n");
}

TEST(LeftOutSummary, OneLeftOutGivesItsRow)
{
    std::vector<CornerReport> corners = {parts_corner("tt", {out4ma, inout30ma}), parts_corner("ss", {out4ma, inout30ma})};
    corners[1].parts[0].misses = {"playback_fall = 1.1 (at most 1)", "k_end_rise = 0.07 (at most 0.05)"};
    std::string text = left_out_summary(corners);

    std::vector<std::string> rows;
    for (const std::string& line : test::lines_of(text)) {
        if (line.rfind("| ", 0) == 0)
            rows.push_back(line);
    }
    EXPECT_EQ(rows, (std::vector<std::string>{"| corner | pad | key | misses |",
                                              "| ss | sg13g2_IOPadOut4mA | delaydroop:left_out:sg13g2_IOPadOut4mA:ss | "
                                              "playback_fall = 1.1 (at most 1); k_end_rise = 0.07 (at most 0.05) |"}));
    EXPECT_EQ(text.find("was kept"), std::string::npos) << text;

    corners[1].parts[0].misses = {"solver | ngspice = 1.4 (at most 1)"};
    EXPECT_NE(left_out_summary(corners).find("| solver \\| ngspice = 1.4 (at most 1) |"), std::string::npos);
}

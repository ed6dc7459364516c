#include "bench/corner.h"
#include "bench/kit_reference.h"
#include "common/error.h"
#include "common/files.h"
#include "support.h"

#include <gtest/gtest.h>

#include <filesystem>

#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <sstream>

using namespace dd;
using namespace dd::bench;
using measure::Edge;

namespace {

const double infinity = std::numeric_limits<double>::infinity();

std::string kit_liberty()
{
    return typical_liberty_path();
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

KitTables small_tables()
{
    return read_kit_tables(test::case_path("kit/small.lib"), "small_pad", test::shared_build_dir());
}

// a settled point at 1 ns and 1 pF with the given errors
KitPoint point_with(int index, double delay_error_pct, double transition_error_pct)
{
    KitPoint point;
    point.index = index;
    point.input_transition = 1e-9;
    point.load = (index + 1) * 1e-12;
    point.kit_delay = 1e-9;
    point.kit_transition = 2e-9;
    point.delay = point.kit_delay * (1 + delay_error_pct / 100);
    point.transition = point.kit_transition * (1 + transition_error_pct / 100);
    point.delay_error_pct = delay_error_pct;
    point.transition_error_pct = transition_error_pct;
    point.stop = 20e-9;
    point.settled = true;
    return point;
}

KitReference reference_of(std::vector<KitPoint> rise, std::vector<KitPoint> fall)
{
    KitReference reference;
    reference.pad = "small_pad";
    reference.rise.edge = Edge::Rise;
    reference.rise.points = std::move(rise);
    reference.fall.edge = Edge::Fall;
    reference.fall.points = std::move(fall);
    summarize(reference.rise);
    summarize(reference.fall);
    return reference;
}

// a positive-unate arc at 50 % with 10 % to 90 % slew thresholds and no derate
KitTables plain_tables()
{
    KitTables tables;
    tables.cell = "plain_pad";
    tables.timing_sense = "positive_unate";
    tables.input_threshold_pct_rise = 50;
    tables.input_threshold_pct_fall = 50;
    tables.output_threshold_pct_rise = 50;
    tables.output_threshold_pct_fall = 50;
    tables.slew_lower_threshold_pct_rise = 10;
    tables.slew_upper_threshold_pct_rise = 90;
    tables.slew_lower_threshold_pct_fall = 10;
    tables.slew_upper_threshold_pct_fall = 90;
    tables.slew_derate_from_library = 1;
    return tables;
}

Supplies plain_supplies()
{
    Supplies supplies;
    supplies.vdd = 1.2;
    supplies.iovdd = 3.3;
    return supplies;
}

// c2p ramps from 1 to 2 ns and the pad from 2 to 3 ns, then holds pad_end until end_time. The
// times carry 17 digits so that the last one reads back as exactly the double given. c2p crosses
// at 1.5 ns and the pad 1 ns later, with 0.8 ns between its slew thresholds
KitPoint read_plain_point(const std::string& test_name, Edge edge, double pad_end, double last_by_measure,
                          double end_time)
{
    std::string folder = test::scratch_dir(test_name);
    bool rise = edge == Edge::Rise;
    double pad_start = rise ? 0 : 3.3;
    double c2p_start = rise ? 0 : 1.2;
    double c2p_end = rise ? 1.2 : 0;
    std::vector<double> time{0, 1e-9, 2e-9, 3e-9, end_time};
    std::vector<double> pad{pad_start, pad_start, pad_start, pad_end, pad_end};
    std::vector<double> c2p{c2p_start, c2p_start, c2p_end, c2p_end, c2p_end};

    std::string text = "time v(pad) v(c2p)\n";
    for (std::size_t i = 0; i < time.size(); ++i) {
        char line[128];
        std::snprintf(line, sizeof line, "%.17g %.17g %.17g\n", time[i], pad[i], c2p[i]);
        text += line;
    }
    write_file(folder + "/kit_00.txt", text);

    spice::Result result;
    result.job = "plain_pad.kit." + std::string(measure::edge_name(edge)) + ".20ns";
    result.folder = folder;
    result.measures = {{"last_00", last_by_measure}, {"trig_00", 1.5e-9}, {"delay_00", 1e-9}, {"slew_00", 0.8e-9}};

    KitPoint grid_point;
    grid_point.input_transition = 1e-9;
    grid_point.load = 1e-12;
    grid_point.kit_delay = 1e-9;
    grid_point.kit_transition = 0.8e-9;
    return read_kit_point(result, plain_tables(), edge, grid_point, kit_first_stop, plain_supplies());
}

std::map<std::string, std::string> figures_of(const std::string& printed, std::vector<std::string>& comments)
{
    std::map<std::string, std::string> figures;
    std::istringstream lines(printed);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("#", 0) == 0) {
            comments.push_back(line);
            continue;
        }
        std::size_t equals = line.find(" = ");
        EXPECT_NE(equals, std::string::npos) << line;
        EXPECT_TRUE(figures.emplace(line.substr(0, equals), line.substr(equals + 3)).second) << "repeated: " << line;
    }
    return figures;
}

}

// the kit's Liberty through liberty_tables.py; the numbers were read from the Liberty text

TEST(KitTables, Out4mAFromTheKitLiberty)
{
    KitTables tables = read_kit_tables(kit_liberty(), "sg13g2_IOPadOut4mA", test::shared_build_dir());
    EXPECT_EQ(tables.cell, "sg13g2_IOPadOut4mA");
    EXPECT_EQ(tables.liberty, kit_liberty());
    EXPECT_DOUBLE_EQ(tables.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(tables.capacitive_load_unit, 1e-12);
    EXPECT_EQ(tables.input_threshold_pct_rise, 50);
    EXPECT_EQ(tables.output_threshold_pct_fall, 50);
    EXPECT_EQ(tables.slew_lower_threshold_pct_rise, 10);
    EXPECT_EQ(tables.slew_upper_threshold_pct_fall, 90);
    EXPECT_EQ(tables.slew_derate_from_library, 1);
    EXPECT_EQ(tables.timing_sense, "positive_unate");

    // the table's own load index, not its template's 1, 3, 7, 9, 12, 15
    std::vector<double> transitions = {0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5};
    std::vector<double> loads = {1, 2, 3, 4, 7, 10};
    for (const LibertyTable* table : {&tables.cell_rise, &tables.rise_transition, &tables.cell_fall, &tables.fall_transition}) {
        EXPECT_EQ(table->index_1, transitions) << table->name;
        EXPECT_EQ(table->index_2, loads) << table->name;
        ASSERT_EQ(table->values.size(), 7u) << table->name;
        EXPECT_EQ(table->values[6].size(), 6u) << table->name;
    }
    EXPECT_EQ(tables.cell_rise.values[0][0], 1.48454);
    EXPECT_EQ(tables.cell_rise.values[6][5], 6.5631);
    EXPECT_EQ(tables.rise_transition.values[3][2], 2.88428);
    EXPECT_EQ(tables.cell_fall.values[6][5], 5.34014);
    EXPECT_EQ(tables.cell_fall.values[2][1], 1.7826);
    EXPECT_EQ(tables.fall_transition.values[0][1], 1.82514);
    EXPECT_EQ(tables.fall_transition.values[6][3], 3.48724);
}

// the bidirectional pad also has three-state arcs from c2p_en, whose cell_rise starts at 1.71898
TEST(KitTables, CombinationalArcOfInOut30mA)
{
    KitTables tables = read_kit_tables(kit_liberty(), "sg13g2_IOPadInOut30mA", test::shared_build_dir());
    EXPECT_EQ(tables.cell_rise.values[0][0], 1.74247);
    EXPECT_EQ(tables.cell_rise.values[6][5], 2.72911);
}

TEST(KitTables, SmallLibraryInItsOwnUnits)
{
    KitTables tables = small_tables();
    EXPECT_DOUBLE_EQ(tables.time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(tables.capacitive_load_unit, 1e-15);
    EXPECT_EQ(tables.input_threshold_pct_rise, 60);
    EXPECT_EQ(tables.input_threshold_pct_fall, 40);
    EXPECT_EQ(tables.output_threshold_pct_rise, 55);
    EXPECT_EQ(tables.output_threshold_pct_fall, 45);
    EXPECT_EQ(tables.slew_lower_threshold_pct_rise, 20);
    EXPECT_EQ(tables.slew_upper_threshold_pct_rise, 80);
    EXPECT_EQ(tables.slew_lower_threshold_pct_fall, 30);
    EXPECT_EQ(tables.slew_upper_threshold_pct_fall, 70);
    EXPECT_EQ(tables.slew_derate_from_library, 0.5);
    EXPECT_EQ(tables.cell_rise.values[0][2], 103.125);
    EXPECT_EQ(tables.cell_fall.values[1][2], 306.0625);
    EXPECT_EQ(tables.fall_transition.values[1][0], 404);

    std::vector<KitPoint> grid = kit_grid(tables, Edge::Fall);
    ASSERT_EQ(grid.size(), 6u);
    EXPECT_EQ(grid[5].index, 5);
    EXPECT_DOUBLE_EQ(grid[5].input_transition, 20e-12);
    EXPECT_DOUBLE_EQ(grid[5].load, 300e-15);
    EXPECT_DOUBLE_EQ(grid[5].kit_delay, 306.0625e-12);
    EXPECT_DOUBLE_EQ(grid[5].kit_transition, 406e-12);
    EXPECT_DOUBLE_EQ(grid[1].load, 200e-15);
}

TEST(KitTables, GarbledLibertyFails)
{
    std::string message = test::error_of([] { read_kit_tables(test::case_path("kit/garbled.lib"), "small_pad", test::shared_build_dir()); });
    EXPECT_TRUE(contains(message, "is not a Liberty file")) << message;
}

TEST(KitTables, GarbledValuesFail)
{
    std::string message = test::error_of(
        [] { read_kit_tables(test::case_path("kit/garbled_values.lib"), "small_pad", test::shared_build_dir()); });
    EXPECT_TRUE(contains(message, "values of cell_fall")) << message;
}

TEST(KitTables, MissingCellFails)
{
    std::string message = test::error_of([] { read_kit_tables(kit_liberty(), "sg13g2_IOPadNone", test::shared_build_dir()); });
    EXPECT_TRUE(contains(message, "no cell sg13g2_IOPadNone")) << message;
}

TEST(KitTables, MissingTableFails)
{
    std::string message = test::error_of(
        [] { read_kit_tables(test::case_path("kit/missing_table.lib"), "small_pad", test::shared_build_dir()); });
    EXPECT_TRUE(contains(message, "no fall_transition of cell small_pad")) << message;
}

TEST(KitTables, InputPadHasNoArc)
{
    std::string message = test::error_of([] { read_kit_tables(kit_liberty(), "sg13g2_IOPadIn", test::shared_build_dir()); });
    EXPECT_TRUE(contains(message, "no combinational timing arc from c2p to pad")) << message;
}

TEST(KitTables, MissingFileFails)
{
    std::string message = test::error_of(
        [] { read_kit_tables(test::case_path("kit/nokit.lib"), "small_pad", test::shared_build_dir()); });
    EXPECT_TRUE(contains(message, "cannot read")) << message;
}

TEST(KitTables, MissingVenvNamesMakeVenv)
{
    std::string folder = test::scratch_dir("MissingVenvNamesMakeVenv");
    std::string message = test::error_of([&] { read_kit_tables(kit_liberty(), "sg13g2_IOPadOut4mA", folder); });
    EXPECT_TRUE(contains(message, "make venv")) << message;
}

// the reader's output is kept under the hash of its inputs, and a kept file that cannot be read is
// replaced by a fresh read
TEST(KitTables, KeptTablesServeTheNextReadAndAGarbledOneIsReadAgain)
{
    std::string folder = test::scratch_dir("KitTables.KeptTablesServeTheNextReadAndAGarbledOneIsReadAgain");
    std::filesystem::create_directory_symlink(std::filesystem::absolute(test::shared_build_dir() + "/venv"), folder + "/venv");
    std::string liberty = test::case_path("kit/small.lib");

    KitTables first = read_kit_tables(liberty, "small_pad", folder);
    std::vector<std::string> kept;
    for (const auto& entry : std::filesystem::directory_iterator(folder + "/kit/cache"))
        kept.push_back(entry.path().string());
    ASSERT_EQ(kept.size(), 1u);

    // a changed value in the kept file shows that the next read takes it
    std::string text = read_file(kept.front());
    std::size_t at = text.find("values 101.5 ");
    ASSERT_NE(at, std::string::npos) << text;
    std::string changed = text;
    changed.replace(at, 13, "values 201.5 ");
    write_file(kept.front(), changed);
    KitTables second = read_kit_tables(liberty, "small_pad", folder);
    EXPECT_DOUBLE_EQ(second.cell_rise.values.at(0).at(0), 201.5);
    EXPECT_DOUBLE_EQ(first.cell_rise.values.at(0).at(0), 101.5);

    write_file(kept.front(), text.substr(0, text.size() / 2));
    KitTables third = read_kit_tables(liberty, "small_pad", folder);
    EXPECT_DOUBLE_EQ(third.cell_rise.values.at(0).at(0), 101.5);
    EXPECT_EQ(read_file(kept.front()), text);

    // another cell of the same file is kept apart
    EXPECT_THROW(read_kit_tables(liberty, "other_pad", folder), Error);
}

// reader of the line format

TEST(KitTablesReader, GarbledLineFails)
{
    std::string path = test::case_path("kit/tables_garbled.txt");
    try {
        parse_kit_tables(read_file(path), path);
        FAIL() << "a garbled line was read";
    } catch (const ParseError& error) {
        EXPECT_EQ(error.file(), path);
        EXPECT_EQ(error.line(), 34);
        EXPECT_TRUE(contains(error.what(), "305.0x")) << error.what();
    }
}

TEST(KitTablesReader, MissingTableFails)
{
    std::string path = test::case_path("kit/tables_missing.txt");
    try {
        parse_kit_tables(read_file(path), path);
        FAIL() << "a missing table was accepted";
    } catch (const ParseError& error) {
        EXPECT_EQ(error.file(), path);
        EXPECT_EQ(error.line(), 36);
        EXPECT_TRUE(contains(error.what(), "no table fall_transition")) << error.what();
    }
}

TEST(KitTablesReader, ShortRowAndRepeatedLineFail)
{
    std::string text = read_file(test::case_path("kit/tables_missing.txt"))
                       + "table fall_transition\nvariables input_net_transition total_output_net_capacitance\n"
                         "index_1 10.0 20.0\nindex_2 100.0 200.0 300.0\nvalues 401.0 402.0 403.0\nvalues 404.0 405.0 406.0\nend\n";
    EXPECT_EQ(parse_kit_tables(text, "complete").fall_transition.values[1][2], 406);
    std::string short_row = text;
    short_row.replace(short_row.find("values 101.5 102.25 103.125"), 27, "values 101.5 102.25");
    EXPECT_THROW(parse_kit_tables(short_row, "short"), ParseError);
    EXPECT_THROW(parse_kit_tables("time_unit 1e-09\n" + text, "repeated"), ParseError);
    EXPECT_THROW(parse_kit_tables("", "empty"), ParseError);
}

// median and figure

TEST(KitMedian, OddCount)
{
    EXPECT_EQ(median({3, 1, 2}), 2);
    EXPECT_EQ(median({1, 2, 9}), 2);
    EXPECT_EQ(median({9, 2, 1}), 2);
    EXPECT_EQ(median({7}), 7);
}

TEST(KitMedian, EvenCount)
{
    EXPECT_EQ(median({1, 10}), 5.5);
    EXPECT_EQ(median({10, 1}), 5.5);
    EXPECT_EQ(median({4, 1, 3, 2}), 2.5);
    EXPECT_EQ(median({1, 2, 3, 40}), 2.5);
}

TEST(KitMedian, InfiniteValueCounts)
{
    EXPECT_EQ(median({1, infinity, 3}), 3);
    EXPECT_EQ(median({1, 2, infinity, infinity}), infinity);
}

TEST(KitMedian, EmptyOrNaNFails)
{
    EXPECT_THROW(median({}), Error);
    EXPECT_THROW(median({1, std::nan("")}), Error);
}

TEST(KitFigure, LargerMedianInBothOrders)
{
    EXPECT_EQ(kit_edge_figure(3, 7, true), 7);
    EXPECT_EQ(kit_edge_figure(7, 3, true), 7);
    EXPECT_EQ(kit_edge_figure(7, 3, false), infinity);
}

TEST(KitFigure, DelayMedianDoesNotHideBehindTransition)
{
    std::vector<KitPoint> rise = {point_with(0, 30, 1), point_with(1, -40, 2), point_with(2, 35, -3)};
    std::vector<KitPoint> fall = {point_with(0, 1, 30), point_with(1, 2, -40), point_with(2, -3, 35)};
    KitReference reference = reference_of(rise, fall);
    EXPECT_EQ(reference.rise.median_delay_pct, 35);
    EXPECT_EQ(reference.rise.median_transition_pct, 2);
    EXPECT_EQ(reference.rise.figure_pct, 35);
    EXPECT_EQ(reference.fall.median_delay_pct, 2);
    EXPECT_EQ(reference.fall.median_transition_pct, 35);
    EXPECT_EQ(reference.fall.figure_pct, 35);
}

TEST(KitFigure, UnsettledPointGivesInf)
{
    std::vector<KitPoint> rise = {point_with(0, 1, 1), point_with(1, 2, 2), point_with(2, 3, 3)};
    rise[1].settled = false;
    rise[1].stop = 320e-9;
    std::vector<KitPoint> fall = {point_with(0, 1, 1), point_with(1, 2, 2), point_with(2, 3, 3)};
    fall[2].transition.reset();
    fall[2].transition_error_pct = std::nan("");
    KitReference reference = reference_of(rise, fall);
    EXPECT_EQ(reference.rise.unsettled, 1);
    EXPECT_EQ(reference.rise.median_delay_pct, 2);
    EXPECT_EQ(reference.rise.figure_pct, infinity);
    EXPECT_EQ(reference.fall.unsettled, 0);
    EXPECT_EQ(reference.fall.median_transition_pct, 2);
    EXPECT_EQ(reference.fall.figure_pct, infinity);

    std::ostringstream out;
    print_kit_figures(out, reference);
    std::vector<std::string> comments;
    std::map<std::string, std::string> figures = figures_of(out.str(), comments);
    EXPECT_EQ(figures["kit_median_rise_pct"], "inf");
    EXPECT_EQ(figures["kit_median_rise_delay_pct"], "2");
    EXPECT_EQ(figures["kit_median_rise_transition_pct"], "2");
    EXPECT_EQ(figures["kit_unsettled_rise"], "1");
    EXPECT_EQ(figures["kit_median_fall_pct"], "inf");
    EXPECT_EQ(figures["kit_unsettled_fall"], "0");
    EXPECT_EQ(figures.size(), 8u);
    ASSERT_EQ(comments.size(), 2u) << out.str();
    EXPECT_EQ(comments[0], "# kit_median_rise_pct: rise 1 ns, 2 pF: never settled by 320 ns");
    EXPECT_EQ(comments[1], "# kit_median_fall_pct: fall 1 ns, 3 pF: no transition");
}

TEST(KitFigure, SettledGridPrintsFiniteFigures)
{
    KitReference reference = reference_of({point_with(0, -12.5, 4), point_with(1, 8, -6)}, {point_with(0, 1, 1), point_with(1, 3, 5)});
    std::ostringstream out;
    print_kit_figures(out, reference);
    std::vector<std::string> comments;
    std::map<std::string, std::string> figures = figures_of(out.str(), comments);
    EXPECT_EQ(figures["kit_median_rise_pct"], "10.25");
    EXPECT_EQ(figures["kit_median_rise_delay_pct"], "10.25");
    EXPECT_EQ(figures["kit_median_rise_transition_pct"], "5");
    EXPECT_EQ(figures["kit_median_fall_pct"], "3");
    EXPECT_TRUE(comments.empty());
}

// settle rule: 1 mV below a 200 mV swing, 0.5 % of the swing above it

TEST(KitSettle, HalfPercentOfALargeSwing)
{
    // 3.3 V swing: 16.5 mV
    EXPECT_TRUE(kit_settled(3.3 - 0.0164, 0, 3.3));
    EXPECT_FALSE(kit_settled(3.3 - 0.0166, 0, 3.3));
    EXPECT_TRUE(kit_settled(0.0164, 3.3, 0));
    EXPECT_FALSE(kit_settled(0.0166, 3.3, 0));
    EXPECT_FALSE(kit_settled(3.3 + 0.0166, 0, 3.3));
}

TEST(KitSettle, OneMillivoltFloorOfASmallSwing)
{
    // 100 mV swing: 0.5 mV by the percentage, so the 1 mV floor holds
    EXPECT_TRUE(kit_settled(0.1 - 0.00099, 0, 0.1));
    EXPECT_FALSE(kit_settled(0.1 - 0.00101, 0, 0.1));
    EXPECT_TRUE(kit_settled(0.00099, 0.1, 0));
    EXPECT_FALSE(kit_settled(0.00101, 0.1, 0));
}

// deck

TEST(KitDeck, OneBlockForEachPointOfTheRound)
{
    Kit kit = load_kit();
    KitTables tables = read_kit_tables(kit.supplies.liberty, "sg13g2_IOPadInOut30mA", test::shared_build_dir());
    DeckFiles files = deck_files("sg13g2_IOPadInOut30mA", test::shared_build_dir());
    const netlist::Pad& pad = netlist::find_pad(kit.pads, "sg13g2_IOPadInOut30mA");
    spice::Job job = kit_job(pad, tables, Edge::Fall, {5, 41}, 40e-9, files, kit.supplies);

    EXPECT_EQ(job.name, "sg13g2_IOPadInOut30mA.kit.fall.40ns");
    EXPECT_EQ(job.deck.rfind("* kit reference of sg13g2_IOPadInOut30mA, fall edge", 0), 0u) << job.deck.substr(0, 80);
    EXPECT_LT(job.deck.find(".include dantenna_tt0.lib"), job.deck.find(".include header.spice"));
    EXPECT_TRUE(contains(job.deck, "vc2p_en c2p_en vss 1.2"));
    EXPECT_TRUE(contains(job.deck, "vsub sub! iovss 0"));
    EXPECT_TRUE(contains(job.deck, "set num_threads=1"));
    EXPECT_EQ(job.outputs, (std::vector<std::string>{"kit_05.txt", "kit_41.txt"}));

    // 2.5 ns between 10 % and 90 % is a 3.125 ns ramp; 10 pF; the falling pad crosses 90 % first
    EXPECT_TRUE(contains(job.deck, "* point 41: 2.5 ns, 10 pF\nalter cload = 1e-11\n"
                                   "alter @vc2p[pwl] = [ 0 1.2 1e-09 1.2 4.125e-09 0 ]\ntran 1p 4e-08 0 2e-11\n"));
    EXPECT_TRUE(contains(job.deck, "if last_41 lt 1.65"));
    EXPECT_TRUE(contains(job.deck, "trig v(pad) val=2.97 fall=1 td=$&trig_41 targ v(pad) val=0.33 fall=1"));
    EXPECT_TRUE(contains(job.deck, "* point 05: 0.02 ns, 10 pF"));
    EXPECT_FALSE(contains(job.deck, "point 06"));

    const netlist::Pad& output_pad = netlist::find_pad(kit.pads, "sg13g2_IOPadOut4mA");
    KitTables out4 = read_kit_tables(kit.supplies.liberty, output_pad.name, test::shared_build_dir());
    spice::Job rise = kit_job(output_pad, out4, Edge::Rise, {0}, 20e-9, deck_files(output_pad.name, test::shared_build_dir()),
                              kit.supplies);
    EXPECT_FALSE(contains(rise.deck, "c2p_en"));
    EXPECT_TRUE(contains(rise.deck, "alter @vc2p[pwl] = [ 0 0 1e-09 0 1.025e-09 1.2 ]\ntran 1p 2e-08 0 1e-11\n"));
    EXPECT_TRUE(contains(rise.deck, "if last_00 gt 2.97"));
}

// the input ramp of the small library: 20 % to 80 % with a derate of 0.5 over 10 ps is 5 ps of 60 %
TEST(KitDeck, RampFollowsTheLibraryThresholdsAndDerate)
{
    Kit kit = load_kit();
    KitTables tables = small_tables();
    const netlist::Pad& pad = netlist::find_pad(kit.pads, "sg13g2_IOPadOut4mA");
    DeckFiles files = deck_files(pad.name, test::shared_build_dir());
    spice::Job rise = kit_job(pad, tables, Edge::Rise, {0}, 20e-9, files, kit.supplies);
    EXPECT_TRUE(contains(rise.deck, "alter @vc2p[pwl] = [ 0 0 1e-09 0 1.00833333333e-09 1.2 ]")) << rise.deck;
    EXPECT_TRUE(contains(rise.deck, "when v(c2p)=0.72 rise=1"));
    EXPECT_TRUE(contains(rise.deck, "targ v(pad) val=1.815 rise=1"));

    // falling input, 30 % to 70 %: 5 ps of 40 %
    spice::Job fall = kit_job(pad, tables, Edge::Fall, {0}, 20e-9, files, kit.supplies);
    EXPECT_TRUE(contains(fall.deck, "alter @vc2p[pwl] = [ 0 1.2 1e-09 1.2 1.0125e-09 0 ]")) << fall.deck;
    EXPECT_TRUE(contains(fall.deck, "when v(c2p)=0.48 fall=1"));
    EXPECT_TRUE(contains(fall.deck, "trig v(pad) val=2.31 fall=1"));
    EXPECT_THROW(kit_job(pad, tables, Edge::Fall, {6}, 20e-9, files, kit.supplies), Error);
}

// reading a point

TEST(KitPoint, EqualZerosAgree)
{
    KitPoint point = read_plain_point("EqualZerosAgree", Edge::Fall, 0, 0, kit_first_stop);
    EXPECT_EQ(point.start_level, 3.3);
    EXPECT_EQ(point.at_stop, 0);
    EXPECT_EQ(point.stop, kit_first_stop);
    ASSERT_TRUE(point.delay);
    EXPECT_NEAR(*point.delay, 1e-9, 1e-18);
    EXPECT_NEAR(point.delay_error_pct, 0, 1e-6);
    ASSERT_TRUE(point.transition);
    EXPECT_NEAR(*point.transition, 0.8e-9, 1e-18);
}

TEST(KitPoint, StopLevelWithinTheAbsoluteFloor)
{
    KitPoint point = read_plain_point("StopLevelWithinTheAbsoluteFloor", Edge::Fall, 0.5e-15, 0, kit_first_stop);
    EXPECT_EQ(point.at_stop, 0.5e-15);
    std::string error = test::error_of(
        [] { read_plain_point("StopLevelWithinTheAbsoluteFloor", Edge::Fall, 2e-15, 0, kit_first_stop); });
    EXPECT_TRUE(contains(error, "the pad at the stop time is 0 by .measure but 2e-15 by the own crossing code")) << error;
}

// 1e-6 of 3.3 V is 3.3 uV
TEST(KitPoint, StopLevelWithinTheRelativeLimit)
{
    KitPoint point = read_plain_point("StopLevelWithinTheRelativeLimit", Edge::Rise, 3.3, 3.3 * (1 + 0.9e-6), kit_first_stop);
    EXPECT_EQ(point.at_stop, 3.3);
    std::string error = test::error_of(
        [] { read_plain_point("StopLevelWithinTheRelativeLimit", Edge::Rise, 3.3, 3.3 * (1 + 1.1e-6), kit_first_stop); });
    EXPECT_TRUE(contains(error, "the pad at the stop time is")) << error;
}

// the record may end short of the stop time by 1e-9 of it
TEST(KitPoint, RecordEndingAtTheStopLimit)
{
    double limit = kit_first_stop * (1 - 1e-9);
    KitPoint point = read_plain_point("RecordEndingAtTheStopLimit", Edge::Fall, 0, 0, limit);
    EXPECT_EQ(point.at_stop, 0);
    std::string error = test::error_of([limit] {
        read_plain_point("RecordEndingAtTheStopLimit", Edge::Fall, 0, 0, std::nextafter(limit, 0.0));
    });
    EXPECT_TRUE(contains(error, "point 00 (1 ns, 1 pF): the waveform ends before the stop time 2e-08 s")) << error;
}

// report

TEST(KitReport, EveryPointWithBothNumbers)
{
    std::vector<KitPoint> rise = {point_with(0, -12.5, 4), point_with(1, 8, -6)};
    rise[1].stop = 40e-9;
    KitReference reference = reference_of(rise, {point_with(0, 1, 1), point_with(1, 3, 5)});
    reference.fall.points[1].settled = false;
    summarize(reference.fall);
    std::string report = kit_report({reference});
    EXPECT_EQ(report.rfind("## Kit reference\n", 0), 0u);
    EXPECT_TRUE(contains(report, "### small_pad, rise edge"));
    EXPECT_TRUE(contains(report, "| 1 | 1 | 1.0000 | 0.8750 | -12.5 | 2.0000 | 2.0800 | 4.0 | 20 |")) << report;
    EXPECT_TRUE(contains(report, "| 1 | 2 | 1.0000 | 1.0800 | 8.0 | 2.0000 | 1.8800 | -6.0 | 40 |")) << report;
    EXPECT_TRUE(contains(report, "| 1 | 2 | 1.0000 | 1.0300 | 3.0 | 2.0000 | 2.1000 | 5.0 | 20, not settled |")) << report;
    EXPECT_TRUE(contains(report, "| small_pad | fall | 2.0 | 3.0 | inf | 1 |")) << report;
}

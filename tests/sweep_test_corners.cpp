#include "bench/corner.h"
#include "bench/ibis_extraction.h"
#include "bench/kit_reference.h"
#include "common/files.h"
#include "common/text.h"
#include "ibis/format.h"
#include "playback/playback.h"
#include "playback_rows.h"
#include "sweep_support.h"

#include <cmath>
#include <iostream>
#include <map>

using namespace dd;
using namespace dd::bench;
using measure::Edge;
using test::coefficient_rows;
using test::point_at;
using test::table_rows;

namespace {

// the corner table of delaydroop architecture, section "Supplies and corners", typed in so that
// the plain decks take neither the tool's header nor its reading of the Liberty file
struct HandCorner {
    const char* name;
    const char* mos;
    const char* res;
    const char* cap;
    const char* hbt;
    const char* dio;
    double temp;
    double vdd;
    double iovdd;
};

const HandCorner slow{"ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 125, 1.08, 3.0};
const HandCorner fast{"ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", -40, 1.32, 3.6};

// the Out4mA runs at ss and ff through the shared run cache
class CornerOut4mA : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        if (typical)
            return;
        typical = new Kit(load_kit());
        runner = new spice::Runner(test::pool_options());
    }

    static Kit at_corner(const HandCorner& hand)
    {
        Kit kit = kit_at_corner(*typical, hand.name);
        EXPECT_EQ(kit.corner.name, hand.name);
        EXPECT_EQ(kit.corner.mos, hand.mos);
        EXPECT_EQ(kit.corner.res, hand.res);
        EXPECT_EQ(kit.corner.cap, hand.cap);
        EXPECT_EQ(kit.corner.hbt, hand.hbt);
        EXPECT_EQ(kit.corner.dio, hand.dio);
        EXPECT_EQ(kit.supplies.temp, hand.temp);
        EXPECT_EQ(kit.supplies.vdd, hand.vdd);
        EXPECT_EQ(kit.supplies.iovdd, hand.iovdd);
        return kit;
    }

    static spice::Result run_case(const std::string& job_name, const std::string& deck,
                                  const std::map<std::string, std::string>& values, const std::map<std::string, std::string>& inputs)
    {
        return test::run_crosscheck(*runner, job_name, deck, values, inputs);
    }

    inline static Kit* typical = nullptr;
    inline static spice::Runner* runner = nullptr;
};

// the first entry (first input transition, first load) of one table of the cell's c2p to pad arc,
// read from the Liberty text
double liberty_first_value(const std::string& path, const std::string& cell, const std::string& table)
{
    std::string text = read_file(path);
    std::size_t cell_at = text.find("cell (" + cell + ")");
    if (cell_at == std::string::npos)
        throw Error(path + " has no cell " + cell);
    std::size_t next_cell = text.find("cell (", cell_at + 1);
    std::size_t arc = text.find("related_pin : \"c2p\";", cell_at);
    std::size_t combinational = text.find("timing_type : combinational;", arc);
    std::size_t at = text.find(table + " (", combinational);
    if (arc == std::string::npos || combinational == std::string::npos || at == std::string::npos || at > next_cell)
        throw Error(path + " has no " + table + " table on the c2p arc of " + cell);

    auto first_number = [&](const std::string& opening) {
        std::size_t from = text.find(opening, at);
        if (from == std::string::npos || from > next_cell)
            throw Error(path + ": " + table + " of " + cell + " has no " + opening);
        return std::stod(text.substr(text.find('"', from) + 1, 16));
    };
    if (first_number("index_1 (") != 0.02 || first_number("index_2 (") != 1)
        throw Error(path + ": " + table + " of " + cell + " does not start at 0.02 ns and 1 pF");
    return first_number("values (");
}

const EdgePoint& edge_of(const PointResult& point, Edge edge)
{
    return edge == Edge::Rise ? point.rise : point.fall;
}

Edge other(Edge edge)
{
    return edge == Edge::Rise ? Edge::Fall : Edge::Rise;
}


}

// one grid point of the kit bench at ss and ff against a plain run and the Liberty text

TEST_F(CornerOut4mA, KitPointAgainstPlainRuns)
{
    const std::string models = kit_dir() + "/libs.tech/ngspice/models";
    for (const HandCorner* hand : {&slow, &fast}) {
        Kit kit = at_corner(*hand);
        KitReference reference = run_kit(kit, {test::out4ma}, *runner, test::shared_build_dir()).at(0);
        KitTables tables = read_kit_tables(kit.supplies.liberty, test::out4ma, test::shared_build_dir());
        DeckFiles files = deck_files(test::out4ma, test::shared_build_dir(), kit.corner);

        // the library's thresholds: 50 % for the delay, 10 % to 90 % for the slew, derate 1
        std::string liberty = read_file(kit.supplies.liberty);
        for (const char* line : {"input_threshold_pct_rise : 50;", "input_threshold_pct_fall : 50;", "output_threshold_pct_rise : 50;",
                                 "output_threshold_pct_fall : 50;", "slew_lower_threshold_pct_rise : 10;",
                                 "slew_upper_threshold_pct_rise : 90;", "slew_lower_threshold_pct_fall : 10;",
                                 "slew_upper_threshold_pct_fall : 90;", "slew_derate_from_library : 1;"})
            EXPECT_NE(liberty.find(line), std::string::npos) << line;

        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            bool rising = edge == Edge::Rise;
            const KitPoint& point = reference.edge(edge).points.at(0);
            ASSERT_NEAR(point.input_transition, 0.02e-9, 1e-18);
            ASSERT_NEAR(point.load, 1e-12, 1e-21);
            ASSERT_TRUE(point.delay && point.transition);
            EXPECT_EQ(point.stop, kit_first_stop);

            // the first round's deck holds the point first, and its .measure results are the bench's
            std::vector<int> every;
            for (const KitPoint& grid_point : reference.edge(edge).points)
                every.push_back(grid_point.index);
            const netlist::Pad& pad = netlist::find_pad(kit.pads, test::out4ma);
            spice::Result bench = runner->run(kit_job(pad, tables, edge, every, kit_first_stop, files, kit.supplies));

            // the 0.02 ns input transition is the 10 % to 90 % time, so the full ramp takes 25 ps
            std::map<std::string, std::string> values = {
                {"corner", hand->name},
                {"models", models},
                {"mos", hand->mos},
                {"res", hand->res},
                {"cap", hand->cap},
                {"hbt", hand->hbt},
                {"dio", hand->dio},
                {"temp", spice_number(hand->temp)},
                {"vdd", spice_number(hand->vdd)},
                {"iovdd", spice_number(hand->iovdd)},
                {"from", spice_number(rising ? 0 : hand->vdd)},
                {"to", spice_number(rising ? hand->vdd : 0)},
                {"ramp_end", spice_number(1e-9 + 0.02e-9 / 0.8)},
                {"load", "1e-12"},
                {"edge", measure::edge_name(edge)},
                {"input", spice_number(0.5 * hand->vdd)},
                {"output", spice_number(0.5 * hand->iovdd)},
                {"near", spice_number((rising ? 0.1 : 0.9) * hand->iovdd)},
                {"far", spice_number((rising ? 0.9 : 0.1) * hand->iovdd)},
            };
            spice::Result plain = run_case(std::string("crosscheck.kit.") + hand->name + "." + measure::edge_name(edge),
                                           "kit_corner_point.sp", values,
                                           {{"netlist.sp", files.netlist}, {"dantenna_tt0.lib", files.antenna}});
            double delay = plain.value("delay");
            double transition = plain.value("slew");

            double kit_delay = liberty_first_value(kit.supplies.liberty, test::out4ma, rising ? "cell_rise" : "cell_fall") * 1e-9;
            double kit_transition =
                liberty_first_value(kit.supplies.liberty, test::out4ma, rising ? "rise_transition" : "fall_transition") * 1e-9;
            double delay_error = (delay - kit_delay) / kit_delay * 100;
            double transition_error = (transition - kit_transition) / kit_transition * 100;
            std::cout << hand->name << " " << measure::edge_name(edge) << " " << point.label() << ": delay "
                      << fixed(*point.delay * 1e12, 4) << " ps by the bench, " << fixed(delay * 1e12, 4) << " ps by the plain run, "
                      << fixed(kit_delay * 1e12, 2) << " ps in the Liberty file, error " << fixed(point.delay_error_pct, 4)
                      << " % against " << fixed(delay_error, 4) << " %; transition " << fixed(*point.transition * 1e12, 4)
                      << " ps against " << fixed(transition * 1e12, 4) << " ps, Liberty " << fixed(kit_transition * 1e12, 2)
                      << " ps, error " << fixed(point.transition_error_pct, 4) << " % against " << fixed(transition_error, 4)
                      << " %\n";

            EXPECT_NEAR(bench.value("delay_00"), delay, 1e-15);
            EXPECT_NEAR(bench.value("slew_00"), transition, 1e-15);
            EXPECT_NEAR(*point.delay, delay, 1e-15);
            EXPECT_NEAR(*point.transition, transition, 1e-15);
            EXPECT_EQ(point.kit_delay, kit_delay);
            EXPECT_EQ(point.kit_transition, kit_transition);

            // 1e-3 % is a few femtoseconds. The other edge's table moves an error by 1.3 % at least
            // (ss delays, 2.61645 against 2.65641 ns) and by 20 % at most (ff rise delay, 1.01179
            // against 0.823104 ns), and a factor of 2 in either value moves it by 40 % or more
            EXPECT_NEAR(point.delay_error_pct, delay_error, 1e-3);
            EXPECT_NEAR(point.transition_error_pct, transition_error, 1e-3);
        }
    }

    // the slow file's rise at 0.02 ns and 1 pF
    EXPECT_NEAR(liberty_first_value(corner_liberty_path("ss"), test::out4ma, "cell_rise"), 2.616, 0.0005);
}

// one playback delay at ss against a behavioural deck written here from the ss model file

TEST_F(CornerOut4mA, PlaybackDelayAtSsAgainstPlainDeck)
{
    Kit kit = at_corner(slow);
    const std::string build = test::shared_build_dir();
    std::vector<PadStudy> studies = run_sweeps(kit, {test::out4ma}, {Sweep::Vddq}, *runner, build);
    std::vector<IbisResult> models = run_ibis(kit, {test::out4ma}, *runner, build);
    playback::PlaybackResult result = playback::run_playback(kit, studies, models, *runner, build).front();

    std::string path = models_dir(build, kit.corner) + "/" + model_file_name(test::out4ma);
    EXPECT_EQ(models.front().path, path);
    ibis::Model model = ibis::parse_ibis_file(path).model;
    EXPECT_EQ(model.voltage_range, slow.iovdd);
    ASSERT_LT(Timing::rise + result.rise.time.back(), Timing::fall - 1e-12);

    const SweepResult* transistor = playback::run_of(result.transistor, Sweep::Vddq, Load::Vss);
    const SweepResult* played = playback::run_of(result.playback, Sweep::Vddq, Load::Vss);
    ASSERT_TRUE(transistor && played);
    const PointResult& nominal = played->points.front();
    ASSERT_EQ(nominal.point.index, 0);
    ASSERT_EQ(nominal.point.iovdd, slow.iovdd);

    std::map<std::string, std::string> values = {
        {"pad", test::out4ma},
        {"corner", slow.name},
        {"load_text", "50 ohm to ground"},
        {"load", "rterm pad 0 50"},
        {"iovdd", spice_number(slow.iovdd)},
        {"vdd", spice_number(slow.vdd)},
        {"vref", spice_number(0.5 * slow.vdd)},
        {"c_comp", spice_number(model.c_comp)},
        {"pulldown", table_rows(model.pulldown)},
        {"pullup", table_rows(model.pullup)},
        {"gnd_clamp", table_rows(model.gnd_clamp)},
        {"power_clamp", table_rows(model.power_clamp)},
        {"ku", coefficient_rows(result.rise, result.fall, true)},
        {"kd", coefficient_rows(result.rise, result.fall, false)},
        {"threshold_rise", spice_number(transistor->threshold_rise)},
        {"threshold_fall", spice_number(transistor->threshold_fall)},
    };
    spice::Result plain = run_case("crosscheck.playback.ss.vss", "playback_plain.sp", values, {});

    std::map<Edge, double> looped;
    std::map<Edge, double> by_hand;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const MethodDelay& delay = edge_of(nominal, edge).a;
        ASSERT_TRUE(delay.meas && delay.own) << measure::edge_name(edge) << ": " << delay.excluded;
        looped[edge] = *delay.meas;
        by_hand[edge] = plain.value(std::string(measure::edge_name(edge)) + "_delay");
        const MethodDelay& bench = edge_of(transistor->points.front(), edge).a;
        std::cout << "ss " << measure::edge_name(edge) << " into vss at " << spice_number(delay.threshold) << " V: playback "
                  << fixed(looped[edge] * 1e12, 4) << " ps by .measure, " << fixed(*delay.own * 1e12, 4)
                  << " ps by the own code, plain deck " << fixed(by_hand[edge] * 1e12, 4) << " ps, transistor "
                  << fixed(bench.meas.value_or(NAN) * 1e12, 4) << " ps\n";
    }

    // both decks solve the same circuit with the same numbers, and the other edge lies 118 ps away
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        EXPECT_NEAR(looped[edge], by_hand[edge], 1e-15) << measure::edge_name(edge);
        EXPECT_NEAR(*edge_of(nominal, edge).a.own, by_hand[edge], 1e-15) << measure::edge_name(edge);
        EXPECT_GT(std::fabs(looped[other(edge)] - by_hand[edge]), 1e-12) << measure::edge_name(edge);
    }
}

// the ff PSIJ slope against two plain runs at nominal -+ 100 mV

TEST_F(CornerOut4mA, SweepSlopeAtFfAgainstTwoPlainRuns)
{
    Kit kit = at_corner(fast);
    const netlist::Pad& pad = netlist::find_pad(kit.pads, test::out4ma);
    DeckFiles files = deck_files(test::out4ma, test::shared_build_dir(), kit.corner);
    EXPECT_NE(files.header.find(" mos_ff\n"), std::string::npos);
    EXPECT_NE(files.header.find(".temp -40\n"), std::string::npos);

    spice::Job job = sweep_job(Sweep::Vddq, pad, Load::Vss, files, kit.supplies);
    job.name = corner_job_name(kit.corner, job.name);
    SweepResult sweep = read_sweep(Sweep::Vddq, pad, Load::Vss, runner->run(job), kit.supplies);

    auto plain = [&](double iovdd, double threshold_rise, double threshold_fall) {
        std::map<std::string, std::string> values = {
            {"iovdd", spice_number(iovdd)},
            {"vdd", spice_number(fast.vdd)},
            {"vref", spice_number(0.5 * fast.vdd)},
            {"threshold_rise", spice_number(threshold_rise)},
            {"threshold_fall", spice_number(threshold_fall)},
        };
        return run_case("crosscheck.plain.ff." + spice_number(iovdd), "plain_tran_corner.sp", values, files.inputs());
    };

    // the thresholds of method (a) from a plain run at nominal. Into 50 ohm the pad swings about
    // 0.3 V, so that run's own delays are taken at 0.1 V and not used
    spice::Result nominal = plain(fast.iovdd, 0.1, 0.1);
    double threshold_rise = 0.5 * (nominal.value("low") + nominal.value("high"));
    double threshold_fall = 0.5 * (nominal.value("high") + nominal.value("low_end"));
    EXPECT_NEAR(threshold_rise, sweep.threshold_rise, 1e-5);
    EXPECT_NEAR(threshold_fall, sweep.threshold_fall, 1e-5);

    double below = fast.iovdd - 0.1;
    double above = fast.iovdd + 0.1;
    spice::Result low = plain(below, threshold_rise, threshold_fall);
    spice::Result high = plain(above, threshold_rise, threshold_fall);
    std::map<Edge, double> band;
    std::map<Edge, double> by_hand;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        std::string name = std::string(measure::edge_name(edge)) + "_delay";
        by_hand[edge] = (high.value(name) - low.value(name)) / (above - below) * 1e12;
        EdgeFits fits = fit_edge(sweep, edge, Method::A, Route::Measure);
        ASSERT_TRUE(fits.band100.applicable) << fits.band100.reason;
        band[edge] = fits.band100.slope;
        std::cout << "ff " << measure::edge_name(edge) << " at " << spice_number(edge == Edge::Rise ? threshold_rise : threshold_fall)
                  << " V: plain runs " << fixed(by_hand[edge], 3) << " ps/V, sweep band fit " << fixed(band[edge], 3)
                  << " ps/V, span fit " << fixed(fits.span.slope, 3) << " ps/V\n";

        EXPECT_NEAR(*edge_of(point_at(sweep, below), edge).a.meas, low.value(name), 1e-15);
        EXPECT_NEAR(*edge_of(point_at(sweep, above), edge).a.meas, high.value(name), 1e-15);
    }

    // the band fit and the secant through its outer points differ by the third derivative alone,
    // under 0.2 % here. A factor of 2 or the other edge's slope (-124 against +109 ps/V) lies far
    // outside 1 %
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        double tolerance = 0.01 * std::fabs(by_hand[edge]);
        EXPECT_NEAR(band[edge], by_hand[edge], tolerance) << measure::edge_name(edge);
        EXPECT_GT(std::fabs(band[edge] - 2 * by_hand[edge]), tolerance) << measure::edge_name(edge);
        EXPECT_GT(std::fabs(band[edge] - 0.5 * by_hand[edge]), tolerance) << measure::edge_name(edge);
        EXPECT_GT(std::fabs(band[other(edge)] - by_hand[edge]), tolerance) << measure::edge_name(edge);
    }
}

// the hand reading of the Liberty text fails on a cell or table that is not there

TEST(CornerLiberty, MissingCellOrTableFails)
{
    std::string path = corner_liberty_path("ss");
    EXPECT_NE(test::error_of([&] { liberty_first_value(path, "nokit", "cell_rise"); }).find("has no cell nokit"), std::string::npos);
    EXPECT_NE(test::error_of([&] { liberty_first_value(path, test::out4ma, "cell_slope"); }).find("has no cell_slope table"),
              std::string::npos);
    EXPECT_NE(test::error_of([&] { liberty_first_value(path + ".nokit", test::out4ma, "cell_rise"); }), "no error");
}

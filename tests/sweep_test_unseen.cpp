#include "bench/ibis_extraction.h"
#include "common/text.h"
#include "playback/playback.h"
#include "playback_rows.h"
#include "sweep_support.h"

#include <cmath>
#include <iostream>
#include <map>

using namespace dd;
using namespace dd::bench;
using measure::Edge;

namespace {

const std::string inout30ma = "sg13g2_IOPadInOut30mA";

}

// the unseen comparison of InOut30mA into 1 pF at tt, the load where the 30 mA models missed, each
// delay against a deck written here: the pad itself into 1 pF, and the written model played back
// into 1 pF with Ku and Kd as the tool solved them

TEST(UnseenCap1p, InOut30mAAgainstPlainDecks)
{
    Kit kit = load_kit();
    const std::string build = test::shared_build_dir();
    spice::Runner runner(test::pool_options());
    const netlist::Pad& pad = netlist::find_pad(kit.pads, inout30ma);
    DeckFiles files = deck_files(inout30ma, build);

    std::vector<spice::Result> unseen = playback::run_unseen(kit, {inout30ma}, runner, build);
    ASSERT_EQ(unseen.size(), std::size(unseen_loads));
    ASSERT_EQ(unseen_loads[2], Load::Cap1p);
    SweepResult transistor = read_nominal(pad, Load::Cap1p, unseen[2], kit.supplies);
    ASSERT_EQ(transistor.timing.doublings, 0);

    IbisResult model = run_ibis(kit, {inout30ma}, runner, build).front();
    playback::Coefficients rise = playback::switching_coefficients(model.file.model, Edge::Rise, inout30ma);
    playback::Coefficients fall = playback::switching_coefficients(model.file.model, Edge::Fall, inout30ma);
    std::vector<SweepPoint> nominal = {transistor.points.front().point};
    playback::Thresholds thresholds = playback::thresholds_of(transistor);
    spice::Result played_run = runner.run(
        playback::playback_job(inout30ma, model.file.model, rise, fall, Load::Cap1p, nominal, thresholds, kit.supplies));
    SweepResult played = playback::read_playback(inout30ma, Load::Cap1p, nominal, thresholds, played_run, kit.supplies);
    std::vector<playback::Comparison> comparisons = playback::nominal_comparisons({transistor}, {played});

    std::map<std::string, std::string> values = {{"iovdd", spice_number(kit.supplies.iovdd)},
                                                 {"vdd", spice_number(kit.supplies.vdd)},
                                                 {"vref", spice_number(0.5 * kit.supplies.vdd)}};
    spice::Result pad_run = test::run_crosscheck(runner, "crosscheck.unseen.cap1p.pad", "plain_cap1p.sp", values, files.inputs());

    const ibis::Model& written = model.file.model;
    values.insert({{"pad", inout30ma},
                   {"corner", "tt"},
                   {"load_text", "1 pF to ground"},
                   {"load", "cterm pad 0 1p"},
                   {"c_comp", spice_number(written.c_comp)},
                   {"pulldown", test::table_rows(written.pulldown)},
                   {"pullup", test::table_rows(written.pullup)},
                   {"gnd_clamp", test::table_rows(written.gnd_clamp)},
                   {"power_clamp", test::table_rows(written.power_clamp)},
                   {"ku", test::coefficient_rows(rise, fall, true)},
                   {"kd", test::coefficient_rows(rise, fall, false)},
                   {"threshold_rise", spice_number(pad_run.value("mid_rise"))},
                   {"threshold_fall", spice_number(pad_run.value("mid_fall"))}});
    spice::Result model_run = test::run_crosscheck(runner, "crosscheck.unseen.cap1p.model", "playback_plain.sp", values, {});

    // the plain run's mid-swing levels are the bench's method (a) levels into the same load
    EXPECT_NEAR(pad_run.value("mid_rise"), transistor.threshold_rise, 1e-6);
    EXPECT_NEAR(pad_run.value("mid_fall"), transistor.threshold_fall, 1e-6);

    std::map<Edge, double> ratio_by_hand;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        std::string name = std::string(measure::edge_name(edge)) + "_delay";
        double pad_delay = pad_run.value(name);
        double model_delay = model_run.value(name);
        double error = model_delay - pad_delay;
        ratio_by_hand[edge] = std::fabs(error) / std::max(0.05 * pad_delay, 2e-12);
        const playback::Comparison* bench = nullptr;
        for (const playback::Comparison& comparison : comparisons) {
            if (comparison.edge == edge && comparison.route == Route::Measure)
                bench = &comparison;
        }
        ASSERT_NE(bench, nullptr);
        ASSERT_TRUE(bench->playback);
        std::cout << "cap1p " << measure::edge_name(edge) << ": pad " << fixed(pad_delay * 1e12, 3) << " ps plain, "
                  << fixed(bench->transistor * 1e12, 3) << " ps bench; model " << fixed(model_delay * 1e12, 3) << " ps plain, "
                  << fixed(*bench->playback * 1e12, 3) << " ps bench; ratio " << fixed(ratio_by_hand[edge], 4) << " by hand, "
                  << fixed(bench->ratio, 4) << " bench\n";

        // the same circuits with the same numbers, so a few femtoseconds; the ratio follows
        EXPECT_NEAR(bench->transistor, pad_delay, 5e-15) << measure::edge_name(edge);
        EXPECT_NEAR(*bench->playback, model_delay, 5e-15) << measure::edge_name(edge);
        EXPECT_NEAR(bench->ratio, ratio_by_hand[edge], 1e-4) << measure::edge_name(edge);
        EXPECT_EQ(bench->error > 0, error > 0) << measure::edge_name(edge);
        const PointResult& own = played.points.front();
        EXPECT_NEAR(*(edge == Edge::Rise ? own.rise : own.fall).a.own, model_delay, 0.5e-12) << measure::edge_name(edge);
    }

    // the edges differ by far more than the tolerances above, so a swapped edge fails
    EXPECT_GT(std::fabs(pad_run.value("rise_delay") - pad_run.value("fall_delay")), 50e-12);
    EXPECT_GT(std::fabs(ratio_by_hand[Edge::Rise] - ratio_by_hand[Edge::Fall]), 0.05);
}

#include "bench/ibis_extraction.h"
#include "ibis/format.h"
#include "playback/playback.h"
#include "sweep_support.h"

#include <iostream>
#include <map>

using namespace dd;
using namespace dd::bench;
using measure::Edge;

namespace {

// Out4mA's VDDQ sweeps, written model and playback through the shared run cache
class Out4mAPlayback : public test::Out4mAFixture {
protected:
    static void SetUpTestSuite()
    {
        Out4mAFixture::SetUpTestSuite();
        if (result)
            return;
        std::vector<PadStudy> studies = run_sweeps(*kit, {test::out4ma}, {Sweep::Vddq}, *runner, test::shared_build_dir());
        std::vector<IbisResult> models = run_ibis(*kit, {test::out4ma}, *runner, test::shared_build_dir());
        result = new playback::PlaybackResult(
            playback::run_playback(*kit, studies, models, *runner, test::shared_build_dir()).front());
    }

    static const SweepResult& played(Load load)
    {
        for (const SweepResult& sweep : result->playback) {
            if (sweep.load == load)
                return sweep;
        }
        throw Error("no playback into the " + std::string(load_name(load)) + " load");
    }

    // a copy of the cached run of one playback deck that a test may damage
    static spice::Result damaged_copy(Load load, const std::string& test_name)
    {
        spice::Result cached;
        cached.job = test::out4ma + ".playback." + load_name(load);
        cached.folder = played(load).folder;
        spice::Result copy = copy_of(cached, test_name);
        copy.log = read_file(copy.folder + "/ngspice.log");
        copy.measures = spice::read_measures(copy.log);
        return copy;
    }

    static SweepResult read_again(Load load, const spice::Result& run)
    {
        std::vector<SweepPoint> points;
        for (const PointResult& point : played(load).points)
            points.push_back(point.point);
        const SweepResult& bench = result->transistor.at(load == Load::Cap ? 4 : 0);
        return playback::read_playback(test::out4ma, load, points, playback::thresholds_of(bench), run, kit->supplies);
    }

    inline static playback::PlaybackResult* result = nullptr;
};

}

// damaged runs of the playback decks fail, naming what is wrong

TEST_F(Out4mAPlayback, UndamagedCopyReadsTheSameDelays)
{
    SweepResult again = read_again(Load::Cap, damaged_copy(Load::Cap, "playback_undamaged"));
    EXPECT_EQ(*again.points.front().rise.a.meas, *played(Load::Cap).points.front().rise.a.meas);
    EXPECT_EQ(*again.points.front().fall.a.own, *played(Load::Cap).points.front().fall.a.own);
}

TEST_F(Out4mAPlayback, MissingWaveformFails)
{
    spice::Result run = damaged_copy(Load::Vss, "playback_missing_wave");
    std::filesystem::remove(run.folder + "/wave_07.txt");
    EXPECT_NE(test::error_of([&] { read_again(Load::Vss, run); }).find("wave_07.txt"), std::string::npos);
}

TEST_F(Out4mAPlayback, GarbledWaveformFails)
{
    spice::Result run = damaged_copy(Load::Cap, "playback_garbled_wave");
    std::string text = read_file(run.folder + "/wave_00.txt");
    std::size_t line = text.find('\n', text.size() / 2);
    write_file(run.folder + "/wave_00.txt", text.substr(0, line + 1) + "1.5e-09 garbled 1.2\n" + text.substr(line + 1));
    std::string message = test::error_of([&] { read_again(Load::Cap, run); });
    EXPECT_NE(message.find("wave_00.txt"), std::string::npos) << message;
}

TEST_F(Out4mAPlayback, MissingMeasureFails)
{
    spice::Result run = damaged_copy(Load::Cap, "playback_missing_measure");
    std::vector<spice::Measure> kept;
    for (const spice::Measure& measure : run.measures) {
        if (measure.name != "da_fall_00")
            kept.push_back(measure);
    }
    ASSERT_EQ(kept.size() + 1, run.measures.size());
    run.measures = kept;
    EXPECT_NE(test::error_of([&] { read_again(Load::Cap, run); }).find("da_fall_00"), std::string::npos);
}

TEST_F(Out4mAPlayback, DeckAndOwnCodeMustAgreeOnACrossing)
{
    spice::Result run = damaged_copy(Load::Cap, "playback_disagree");
    run.log += "no crossing db_rise_00\n";
    std::string message = test::error_of([&] { read_again(Load::Cap, run); });
    EXPECT_NE(message.find("point 00 method (b) rise does not cross its threshold within the run by the deck"), std::string::npos)
        << message;
}

// coefficients solved from the fixtures give the fixtures back: the vss comparisons of the
// playback part, and the upper fixture played back here, where no row looks

TEST_F(Out4mAPlayback, FixtureLoadReproducesTheTransistorDelay)
{
    int compared = 0;
    for (const playback::Comparison& comparison : result->comparisons) {
        if (!is_vt_fixture(comparison.load))
            continue;
        ASSERT_TRUE(comparison.playback) << load_name(comparison.load);
        EXPECT_LT(std::fabs(comparison.error), 0.5e-12) << load_name(comparison.load) << " " << measure::edge_name(comparison.edge);
        ++compared;
    }
    EXPECT_EQ(compared, 2 * 2);
}

TEST_F(Out4mAPlayback, UpperFixtureReproducesTheTransistorDelay)
{
    SweepResult transistor = read_nominal(*pad, Load::Upper, runner->run(nominal_job(*pad, Load::Upper, *files, kit->supplies)),
                                          kit->supplies);
    std::vector<SweepPoint> nominal = {transistor.points.front().point};
    playback::Thresholds thresholds = playback::thresholds_of(transistor);
    ibis::Model model = ibis::parse_ibis_file(result->model_path).model;
    ASSERT_DOUBLE_EQ(model.falling.at(1).v_fixture, upper_fraction * kit->supplies.iovdd);
    spice::Result run = runner->run(
        playback::playback_job(test::out4ma, model, result->rise, result->fall, Load::Upper, nominal, thresholds, kit->supplies));
    SweepResult played = playback::read_playback(test::out4ma, Load::Upper, nominal, thresholds, run, kit->supplies);

    std::vector<playback::Comparison> comparisons = playback::nominal_comparisons({transistor}, {played});
    EXPECT_EQ(comparisons.size(), 2u * 2u);
    for (const playback::Comparison& comparison : comparisons) {
        ASSERT_TRUE(comparison.playback) << measure::edge_name(comparison.edge);
        EXPECT_LT(std::fabs(comparison.error), 0.5e-12) << measure::edge_name(comparison.edge) << " "
                                                         << route_name(comparison.route);
    }
}

TEST_F(Out4mAPlayback, RowsWithinTheirLimits)
{
    for (const playback::RowFigure* row : {&result->playback_rise, &result->playback_fall, &result->unseen_rise, &result->unseen_fall}) {
        ASSERT_TRUE(row->measured);
        EXPECT_LT(row->worst.ratio, 1.0) << load_name(row->worst.load);
    }
    EXPECT_LT(result->k_end_rise, 0.05);
    EXPECT_LT(result->k_end_fall, 0.05);
    std::cout << "unseen rise ratio " << result->unseen_rise.worst.ratio << " into " << load_name(result->unseen_rise.worst.load)
              << ", unseen fall ratio " << result->unseen_fall.worst.ratio << " into " << load_name(result->unseen_fall.worst.load)
              << "\n";
}

// the 5 pF load: the 4 mA pad crosses mid-swing about 3 ns after the edge, well past its V-t tables

TEST_F(Out4mAPlayback, CapLoadCrossesPastTheTableEnd)
{
    const SweepResult& cap = played(Load::Cap);
    ASSERT_EQ(cap.points.size(), 1u);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const EdgePoint& point = edge == Edge::Rise ? cap.points.front().rise : cap.points.front().fall;
        const playback::Coefficients& k = edge == Edge::Rise ? result->rise : result->fall;
        ASSERT_TRUE(point.a.meas) << measure::edge_name(edge);
        ASSERT_TRUE(point.a.own);
        EXPECT_GT(*point.a.meas + 0.5 * Timing::ramp, k.time.back()) << measure::edge_name(edge);
        EXPECT_NEAR(*point.a.meas, *point.a.own, 0.5e-12);
    }
}

TEST_F(Out4mAPlayback, UnseenDecksHoldTheirLoads)
{
    std::string cap = nominal_job(*pad, Load::Cap, *files, kit->supplies).deck;
    std::string half = nominal_job(*pad, Load::Half, *files, kit->supplies).deck;
    EXPECT_NE(cap.find("\ncload pad 0 5p\n"), std::string::npos);
    EXPECT_NE(half.find("\nrload pad half 50\nvhalf half 0 1.65\n"), std::string::npos);
    EXPECT_NE(nominal_job(*pad, Load::Cap1p, *files, kit->supplies).deck.find("\ncload pad 0 1p\n"), std::string::npos);
    EXPECT_NE(nominal_job(*pad, Load::Cap10p, *files, kit->supplies).deck.find("\ncload pad 0 10p\n"), std::string::npos);
    EXPECT_EQ(cap.find("* point 01"), std::string::npos);

    std::size_t next = 3;
    for (Load load : unseen_loads) {
        const SweepResult& bench = result->transistor.at(next++);
        ASSERT_EQ(bench.load, load);
        ASSERT_EQ(bench.points.size(), 1u);
        EXPECT_EQ(bench.points.front().point.index, 0);
        EXPECT_TRUE(bench.points.front().rise.a.meas);
        EXPECT_TRUE(bench.points.front().fall.a.meas);
    }
}

// the playback deck names the written model's numbers and plays back every VDDQ point

TEST_F(Out4mAPlayback, DeckLoopsOverTheSweep)
{
    const SweepResult& vss = played(Load::Vss);
    EXPECT_EQ(vss.points.size(), vddq_points(kit->supplies.iovdd).size());
    std::string deck = read_file(vss.folder + "/deck.sp");
    EXPECT_NE(deck.find("alter viovdd dc=2.55"), std::string::npos);
    EXPECT_NE(deck.find("alter viovdd dc=4.05"), std::string::npos);
    EXPECT_NE(deck.find("ccomp pad iovss "), std::string::npos);
}

TEST(Bench, PlaybackPrintsEachFigureOnce)
{
    int status = 0;
    std::map<std::string, int> counts = test::bench_figure_counts("playback", status);
    EXPECT_EQ(status, 0);
    for (const char* row : {"playback_rise", "playback_fall", "unseen_rise", "unseen_fall"}) {
        EXPECT_EQ(counts[row], 1) << row;
        EXPECT_EQ(counts[std::string(row) + "_ps"], 1) << row;
        EXPECT_EQ(counts[std::string(row) + "_pct"], 1) << row;
    }
    EXPECT_EQ(counts["k_end_rise"], 1);
    EXPECT_EQ(counts["k_end_fall"], 1);
}

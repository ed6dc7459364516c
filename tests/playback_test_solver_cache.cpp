#include "playback/solver_cache.h"

#include "common/error.h"
#include "common/files.h"
#include "playback_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace dd;
using measure::Edge;
using playback::SolvedPoint;
using bench::Load;

namespace {

constexpr double vddq = 3.3;

bench::Supplies supplies()
{
    return test::typical_supplies();
}

// every field differs from its neighbours, and the numbers need all 17 digits
SolvedPoint sample_point()
{
    SolvedPoint solved;
    bench::PointResult& point = solved.result;
    point.point = {7, 3.15, -0.05, 3.15};
    point.high_level = 3.2999999999999998;
    double value = 0.1;
    for (bench::EdgePoint* edge : {&point.rise, &point.fall}) {
        edge->low = value += 0.1 + 0.2;
        edge->high = value += 1.0 / 3.0;
        edge->settled = edge == &point.rise;
        for (bench::MethodDelay* delay : {&edge->a, &edge->b, &edge->c, &edge->ngate.delay, &edge->pgate.delay}) {
            delay->threshold = value += 0.7;
            delay->usable = delay != &edge->b;
            delay->meas = (value += 1e-12) * 1e-10;
            delay->own = (value += 3e-13) * 1e-10;
        }
        edge->c.meas.reset();
        edge->b.excluded = " threshold outside 20 % to 80 % of the playback's swing ";
        edge->c.excluded = "an IBIS model holds no pre-driver";
        edge->ngate.before = value += 0.11;
        edge->ngate.after = value += 0.13;
        edge->ngate.settled = true;
        edge->pgate.before = value += 0.17;
        edge->pgate.after = value += 0.19;
    }
    point.fall.a.own.reset();
    solved.steps = 64123;
    solved.most_iterations = 5;
    solved.cpu_seconds = 0.0123456789;
    return solved;
}

void expect_same(const SolvedPoint& read, const SolvedPoint& written)
{
    EXPECT_EQ(playback::solved_text(read), playback::solved_text(written));
    EXPECT_EQ(read.result.high_level, written.result.high_level);
    EXPECT_EQ(read.result.rise.low, written.result.rise.low);
    EXPECT_EQ(read.result.fall.pgate.after, written.result.fall.pgate.after);
    EXPECT_EQ(read.result.rise.a.meas, written.result.rise.a.meas);
    EXPECT_EQ(read.result.fall.a.own, written.result.fall.a.own);
    EXPECT_EQ(read.result.fall.b.excluded, written.result.fall.b.excluded);
    EXPECT_EQ(read.result.rise.settled, written.result.rise.settled);
    EXPECT_EQ(read.result.fall.settled, written.result.fall.settled);
    EXPECT_EQ(read.steps, written.steps);
    EXPECT_EQ(read.most_iterations, written.most_iterations);
}

}

// solved_text and read_solved

TEST(SolvedText, ReadsBackEveryFieldExactly)
{
    SolvedPoint written = sample_point();
    SolvedPoint read = playback::read_solved(playback::solved_text(written), "sample");
    expect_same(read, written);
    EXPECT_FALSE(read.result.fall.a.own);
    EXPECT_FALSE(read.result.rise.c.meas);
    EXPECT_TRUE(read.result.rise.c.own);
    EXPECT_EQ(read.result.rise.a.excluded, "");
    EXPECT_EQ(read.result.rise.b.excluded, " threshold outside 20 % to 80 % of the playback's swing ");
}

TEST(SolvedText, EachMissingLineFails)
{
    std::vector<std::string> lines = test::lines_of(playback::solved_text(sample_point()));
    ASSERT_GT(lines.size(), 50u);
    for (std::size_t drop = 0; drop < lines.size(); ++drop) {
        std::vector<std::string> cut = lines;
        cut.erase(cut.begin() + static_cast<std::ptrdiff_t>(drop));
        EXPECT_THROW(playback::read_solved(test::text_of(cut), "cut"), ParseError) << "without line " << drop + 1 << ": " << lines[drop];
    }
}

TEST(SolvedText, GarbledValuesFail)
{
    std::string text = playback::solved_text(sample_point());
    std::vector<std::string> lines = test::lines_of(text);
    auto with_line = [&](const std::string& name, const std::string& value) {
        std::vector<std::string> changed = lines;
        for (std::string& line : changed) {
            if (line.rfind(name + " ", 0) == 0 || line == name)
                line = name + (value.empty() ? "" : " " + value);
        }
        return test::text_of(changed);
    };
    for (const char* value : {"abc", "nan", "inf", "1.5x", "", "1e999"})
        EXPECT_THROW(playback::read_solved(with_line("point.iovdd", value), "garbled"), ParseError) << '"' << value << '"';
    for (const char* value : {"yes", "1", "", "True"})
        EXPECT_THROW(playback::read_solved(with_line("rise.settled", value), "garbled"), ParseError) << '"' << value << '"';
    for (const char* value : {"-1", "2.5", "many"})
        EXPECT_THROW(playback::read_solved(with_line("steps", value), "garbled"), ParseError) << '"' << value << '"';
    EXPECT_THROW(playback::read_solved(with_line("rise.a.meas", "nothing"), "garbled"), ParseError);

    // the same edits with good values read
    EXPECT_NO_THROW(playback::read_solved(with_line("point.iovdd", "3.25"), "good"));
    EXPECT_NO_THROW(playback::read_solved(with_line("rise.settled", "false"), "good"));
    EXPECT_NO_THROW(playback::read_solved(with_line("rise.a.meas", "none"), "good"));
}

TEST(SolvedText, ExtraSwappedCutOrForeignTextFails)
{
    std::string text = playback::solved_text(sample_point());
    std::vector<std::string> lines = test::lines_of(text);

    EXPECT_THROW(playback::read_solved(text + "steps 1\n", "extra"), ParseError);
    EXPECT_THROW(playback::read_solved(text.substr(0, text.size() - 1), "no line end"), ParseError);
    EXPECT_THROW(playback::read_solved("", "empty"), ParseError);
    EXPECT_THROW(playback::read_solved("delaydroop solved point 2\n" + test::text_of({lines.begin() + 1, lines.end()}), "format"),
                 ParseError);

    std::vector<std::string> swapped = lines;
    std::swap(swapped[2], swapped[3]);
    EXPECT_THROW(playback::read_solved(test::text_of(swapped), "swapped"), ParseError);

    std::string message = test::error_of([&] { playback::read_solved(test::text_of(swapped), "entry"); });
    EXPECT_EQ(message.rfind("entry:3: expected the field ", 0), 0u) << message;
}

TEST(SolvedText, LineBreakInAReasonCannotBeWritten)
{
    SolvedPoint solved = sample_point();
    solved.result.rise.a.excluded = "two\nlines";
    EXPECT_THROW(playback::solved_text(solved), Error);
}

// solver_key

namespace {

struct KeyInputs {
    std::string executable = "0123abcd";
    std::string pad = "rc_model";
    playback::DeckTables tables;
    Load load = Load::Cap;
    bench::SweepPoint point = bench::vddq_points(vddq).front();
    playback::Thresholds thresholds{1.65, 1.6, 0.5, 0.48};
    bench::Supplies supply = supplies();
    double step = 0.5e-12;
    playback::NewtonLimits limits;

    KeyInputs()
    {
        tables.c_comp = 0.5e-12;
        tables.pulldown = test::linear_table(1 / 200.0);
        tables.pullup = test::linear_table(-1 / 300.0);
        tables.gnd_clamp = test::linear_table(1e-12);
        tables.power_clamp = test::linear_table(-2e-12);
        tables.ku = {{0, 1e-9, 2e-9}, {0, 1, 1}};
        tables.kd = {{0, 1e-9, 2e-9}, {1, 0, 0}};
    }

    std::string key() const
    {
        return playback::solver_key(executable, pad, playback::tables_digest(tables), load, point, thresholds, supply, step, limits);
    }
};

double next_up(double value)
{
    return std::nextafter(value, 2 * std::fabs(value) + 1);
}

}

TEST(SolverKey, SameInputsSameKey)
{
    KeyInputs inputs;
    EXPECT_EQ(inputs.key(), KeyInputs().key());
    EXPECT_EQ(inputs.key().size(), 64u);
}

TEST(SolverKey, EveryInputChangesIt)
{
    std::string base = KeyInputs().key();
    std::vector<std::pair<std::string, std::function<void(KeyInputs&)>>> changes = {
        {"executable", [](KeyInputs& in) { in.executable = "0123abce"; }},
        {"pad", [](KeyInputs& in) { in.pad = "rc_model2"; }},
        {"c_comp by one ulp", [](KeyInputs& in) { in.tables.c_comp = next_up(in.tables.c_comp); }},
        {"last pulldown current", [](KeyInputs& in) { in.tables.pulldown.back().current = next_up(in.tables.pulldown.back().current); }},
        {"first pullup voltage", [](KeyInputs& in) { in.tables.pullup.front().voltage = next_up(in.tables.pullup.front().voltage); }},
        {"gnd clamp row dropped", [](KeyInputs& in) { in.tables.gnd_clamp.pop_back(); }},
        {"power clamp current", [](KeyInputs& in) { in.tables.power_clamp[3].current *= 2; }},
        {"ku value", [](KeyInputs& in) { in.tables.ku.value[1] = 0.999; }},
        {"kd time", [](KeyInputs& in) { in.tables.kd.time[1] = 1.001e-9; }},
        {"load", [](KeyInputs& in) { in.load = Load::Half; }},
        {"point index", [](KeyInputs& in) { in.point.index = 1; }},
        {"point iovdd", [](KeyInputs& in) { in.point.iovdd = next_up(in.point.iovdd); }},
        {"point vss", [](KeyInputs& in) { in.point.vss = 0.05; }},
        {"point swept", [](KeyInputs& in) { in.point.swept = 3.25; }},
        {"level rise", [](KeyInputs& in) { in.thresholds.level_rise = 1.6; }},
        {"level fall", [](KeyInputs& in) { in.thresholds.level_fall = 1.65; }},
        {"fraction rise", [](KeyInputs& in) { in.thresholds.fraction_rise = 0.48; }},
        {"fraction fall", [](KeyInputs& in) { in.thresholds.fraction_fall = 0.5; }},
        {"vdd", [](KeyInputs& in) { in.supply.vdd = 1.32; }},
        {"iovdd", [](KeyInputs& in) { in.supply.iovdd = 3.6; }},
        {"temp", [](KeyInputs& in) { in.supply.temp = 125; }},
        {"step", [](KeyInputs& in) { in.step = 0.25e-12; }},
        {"newton iterations", [](KeyInputs& in) { in.limits.iterations = 49; }},
        {"newton update", [](KeyInputs& in) { in.limits.update = 2e-9; }},
        {"newton residual", [](KeyInputs& in) { in.limits.residual = 2e-12; }},
        {"newton relative", [](KeyInputs& in) { in.limits.relative = 2e-12; }},
    };
    for (const auto& [what, change] : changes) {
        KeyInputs inputs;
        change(inputs);
        EXPECT_NE(inputs.key(), base) << what;
    }
}

TEST(SolverKey, OwnExecutableHashIsStable)
{
    const std::string& hash = playback::own_executable_hash();
    EXPECT_EQ(hash.size(), 64u);
    EXPECT_EQ(hash, playback::own_executable_hash());
}

// SolverCache

TEST(SolverCache, StoredPointIsFoundAndAGarbledOneIsNot)
{
    std::string folder = test::scratch_dir("SolverCache.StoredPointIsFoundAndAGarbledOneIsNot");
    playback::SolverCache cache(folder + "/solver_cache");
    std::string key = KeyInputs().key();
    EXPECT_FALSE(cache.find(key));

    cache.store(key, sample_point());
    std::optional<SolvedPoint> found = cache.find(key);
    ASSERT_TRUE(found);
    expect_same(*found, sample_point());

    // nothing but the entry is left in the folder
    std::size_t files = 0;
    for (const auto& entry : std::filesystem::directory_iterator(cache.folder())) {
        EXPECT_EQ(entry.path().filename().string(), key);
        ++files;
    }
    EXPECT_EQ(files, 1u);

    std::string text = read_file(cache.folder() + "/" + key);
    write_file(cache.folder() + "/" + key, text.substr(0, text.size() / 2));
    EXPECT_FALSE(cache.find(key));

    cache.store(key, sample_point());
    ASSERT_TRUE(cache.find(key));
}

// run_solver through the cache

namespace {

// a step of the pull-up at 120 ps after each edge's start
playback::Coefficients switched(Edge edge)
{
    return test::step_coefficients(edge, 120e-12, 121e-12, 1e-9);
}

playback::PlaybackResult hand_playback()
{
    ibis::Model model = test::resistor_model("rc_model", 300, 200, 0.5e-12, 1e-12);
    std::vector<double> times{0, 120e-12, 121e-12, 1e-9};
    for (std::vector<ibis::Waveform>* waveforms : {&model.rising, &model.falling}) {
        for (double fixture : {0.0, vddq}) {
            ibis::Waveform waveform;
            waveform.r_fixture = 50;
            waveform.v_fixture = fixture;
            for (double time : times)
                waveform.rows.push_back({time, 0});
            waveforms->push_back(waveform);
        }
    }

    playback::PlaybackResult result;
    result.pad = "rc_model";
    result.rise = switched(Edge::Rise);
    result.fall = switched(Edge::Fall);
    result.tables = playback::deck_tables(model, result.rise, result.fall);
    result.solver_step = playback::solver_step(model);

    // the solver's own delays stand in for the ngspice run, so that the comparisons hold
    playback::Thresholds thresholds{1.4, 1.4, 1.4 / vddq, 1.4 / vddq};
    bench::SweepResult played = playback::playback_sweep(result.pad, Load::Cap, thresholds, supplies());
    std::vector<bench::SweepPoint> points = bench::vddq_points(vddq);
    for (const bench::SweepPoint& point : {points[0], points[1]}) {
        bench::PointResult solved = playback::solve_playback_point(result.pad, result.tables, Load::Cap, point, thresholds,
                                                                   supplies(), result.solver_step)
                                        .result;
        for (bench::EdgePoint* edge : {&solved.rise, &solved.fall}) {
            edge->a.meas = edge->a.own;
            edge->b.meas = edge->b.own;
        }
        played.points.push_back(solved);
    }
    result.playback.push_back(played);
    return result;
}

std::vector<std::string> solved_texts(const playback::PlaybackResult& result)
{
    std::vector<std::string> texts;
    for (const bench::SweepResult& run : result.solver) {
        for (const bench::PointResult& point : run.points) {
            SolvedPoint solved;
            solved.result = point;
            texts.push_back(playback::solved_text(solved));
        }
    }
    return texts;
}

}

TEST(RunSolverCache, SecondRunTakesEveryPointAndAGarbledEntryIsSolvedAgain)
{
    std::string folder = test::scratch_dir("RunSolverCache.SecondRunTakesEveryPointAndAGarbledEntryIsSolvedAgain");
    playback::SolverCache cache(folder + "/solver_cache");

    std::vector<playback::PlaybackResult> first{hand_playback()};
    playback::run_solver(first, supplies(), 2, &cache);
    EXPECT_EQ(first.front().solver_points, 2u);
    EXPECT_EQ(first.front().solver_from_cache, 0u);
    ASSERT_TRUE(first.front().solver_rise);
    EXPECT_EQ(first.front().solver_rise->error, 0.0);

    std::vector<playback::PlaybackResult> second{hand_playback()};
    playback::run_solver(second, supplies(), 2, &cache);
    EXPECT_EQ(second.front().solver_from_cache, 2u);
    EXPECT_EQ(solved_texts(second.front()), solved_texts(first.front()));
    EXPECT_EQ(second.front().solver_steps, first.front().solver_steps);
    EXPECT_EQ(second.front().solver_most_iterations, first.front().solver_most_iterations);

    std::vector<std::string> entries;
    for (const auto& entry : std::filesystem::directory_iterator(cache.folder()))
        entries.push_back(entry.path().string());
    ASSERT_EQ(entries.size(), 2u);
    write_file(entries.front(), "delaydroop solved point 1\npoint.index x\n");

    std::vector<playback::PlaybackResult> third{hand_playback()};
    playback::run_solver(third, supplies(), 1, &cache);
    EXPECT_EQ(third.front().solver_from_cache, 1u);
    EXPECT_EQ(solved_texts(third.front()), solved_texts(first.front()));
    EXPECT_NO_THROW(playback::read_solved(read_file(entries.front()), entries.front()));

    // without a cache every point is solved
    std::vector<playback::PlaybackResult> uncached{hand_playback()};
    playback::run_solver(uncached, supplies(), 1);
    EXPECT_EQ(uncached.front().solver_from_cache, 0u);
    EXPECT_EQ(solved_texts(uncached.front()), solved_texts(first.front()));
}

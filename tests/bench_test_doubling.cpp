#include "bench/ibis_extraction.h"
#include "bench/sweep.h"
#include "common/error.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <map>
#include <string>
#include <vector>

using namespace dd;
using namespace dd::bench;
using measure::Edge;
using test::error_of;

namespace {

const double ns = 1e-9;

struct Record {
    std::vector<double> t;
    std::vector<double> pad;
};

// the pad rests at its DC low level, and stands off each state's DC level by the given amount at
// the next edge and at the stop
Record two_edges(const EdgeTiming& timing, double dc_low, double dc_high, double short_of_high, double short_of_low)
{
    Record record;
    double at_fall = dc_high - short_of_high;
    double at_stop = dc_low + short_of_low;
    record.t = {0, timing.rise(), timing.rise() + Timing::ramp, timing.fall(), timing.fall() + Timing::ramp, timing.stop()};
    record.pad = {dc_low, dc_low, at_fall, at_fall, at_stop, at_stop};
    return record;
}

RunSettle settle_of(const Record& record, double dc_high, const EdgeTiming& timing = {})
{
    return run_settle(record.t, record.pad, dc_high, timing);
}

// an RC edge of time constant tau: 0 V to 3 V and back, sampled every 0.1 ns and at each edge
Record rc_edges(double tau, const EdgeTiming& timing)
{
    const double high = 3.0;
    Record record;
    double at_fall = high * (1 - std::exp(-(timing.fall() - timing.rise()) / tau));
    for (int i = 0;; ++i) {
        double t = std::min(i * 0.1 * ns, timing.stop());
        double v = 0;
        if (t > timing.fall())
            v = at_fall * std::exp(-(t - timing.fall()) / tau);
        else if (t > timing.rise())
            v = high * (1 - std::exp(-(t - timing.rise()) / tau));
        if (!record.t.empty() && t <= record.t.back())
            break;
        for (double edge : {timing.rise(), timing.fall()}) {
            if (!record.t.empty() && record.t.back() < edge && edge < t) {
                record.t.push_back(edge);
                record.pad.push_back(edge == timing.rise() ? 0 : at_fall);
            }
        }
        record.t.push_back(t);
        record.pad.push_back(v);
    }
    return record;
}

// rounds of synthetic RC runs, one time constant a unit; a job's name carries its unit
struct Rounds {
    std::vector<double> taus;
    std::vector<std::vector<std::string>> rounds;
    std::vector<TimedRun> runs;
    std::map<std::size_t, RunSettle> last;
};

Rounds run_rc(const std::vector<double>& taus)
{
    Rounds out;
    out.taus = taus;
    auto jobs_of = [](std::size_t unit, const EdgeTiming& timing) {
        spice::Job job;
        job.name = timed_name("rc" + std::to_string(unit), timing);
        return std::vector<spice::Job>{job};
    };
    auto check = [&out](std::size_t unit, const std::vector<spice::Result>& results, const EdgeTiming& timing) {
        EXPECT_EQ(results.size(), 1u);
        EXPECT_EQ(results.front().job, timed_name("rc" + std::to_string(unit), timing));
        Record record = rc_edges(out.taus[unit], timing);
        RunSettle settle = run_settle(record.t, record.pad, 3.0, timing);
        out.last[unit] = settle;
        return settle.settled();
    };
    auto run_round = [&out](const std::vector<spice::Job>& jobs) {
        std::vector<std::string> names;
        std::vector<spice::Result> results;
        for (const spice::Job& job : jobs) {
            names.push_back(job.name);
            spice::Result result;
            result.job = job.name;
            results.push_back(result);
        }
        out.rounds.push_back(names);
        return results;
    };
    out.runs = run_doubling(taus.size(), jobs_of, check, run_round);
    return out;
}

// 3 V swing: 15 mV allowed, so an RC edge settles once the spacing is ln(200) = 5.3 time constants
const double settles_first = 2 * ns;       // 10.6 ns
const double settles_once = 4 * ns;        // 21.2 ns
const double settles_fourth = 40 * ns;     // 212 ns
const double never_settles = 100 * ns;     // 530 ns

}

// timing

TEST(EdgeTiming, FirstTimingIsTheSweepsTiming)
{
    EdgeTiming first;
    EXPECT_EQ(first.rise(), Timing::rise);
    EXPECT_EQ(first.fall(), Timing::fall);
    EXPECT_EQ(first.stop(), Timing::stop);
    EXPECT_EQ(first.spacing(), first_spacing);
    EXPECT_EQ(first.next(Edge::Rise), Timing::fall);
    EXPECT_EQ(first.next(Edge::Fall), Timing::stop);
    EXPECT_EQ(timed_name("pad.nominal.cap", first), "pad.nominal.cap");
    EXPECT_EQ(stimulus_values(first).at("t_fall"), "16000p");
    EXPECT_EQ(stimulus_values(first).at("t_stop"), "32000p");
}

TEST(EdgeTiming, EachDoublingDoublesTheSpacing)
{
    const double spacings[] = {15, 30, 60, 120, 240};
    for (int doublings = 0; doublings <= most_doublings; ++doublings) {
        EdgeTiming timing = edge_timing(doublings);
        double spacing = spacings[doublings] * ns;
        EXPECT_NEAR(timing.spacing(), spacing, 1e-21) << doublings;
        EXPECT_NEAR(timing.fall() - timing.rise(), spacing, 1e-21) << doublings;
        EXPECT_NEAR(timing.stop(), 2 * timing.fall(), 1e-21) << doublings;
    }
    EXPECT_EQ(timed_name("pad.nominal.cap", edge_timing(1)), "pad.nominal.cap.30ns");
    EXPECT_EQ(stimulus_values(edge_timing(1)).at("t_fall"), "31000p");
    EXPECT_EQ(stimulus_values(edge_timing(1)).at("t_stop"), "62000p");
    EXPECT_EQ(stimulus_values(edge_timing(4)).at("t_max_step"), "10p");
}

TEST(EdgeTiming, CountOutsideTheRuleThrows)
{
    EXPECT_NE(error_of([] { edge_timing(5); }).find("not 5"), std::string::npos);
    EXPECT_NE(error_of([] { edge_timing(-1); }).find("not -1"), std::string::npos);
}

// the settle rule, against the DC levels

TEST(RunSettle, SettledAtBothEdges)
{
    RunSettle settle = settle_of(two_edges({}, 0.1, 3.1, 0, 0), 3.1);
    EXPECT_TRUE(settle.settled());
    EXPECT_DOUBLE_EQ(settle.rise.start, 0.1);
    EXPECT_DOUBLE_EQ(settle.rise.end, 3.1);
    EXPECT_DOUBLE_EQ(settle.fall.start, 3.1);
    EXPECT_DOUBLE_EQ(settle.fall.end, 0.1);
    EXPECT_DOUBLE_EQ(settle.rise.allowed(), 15e-3);
}

// 3 V swing: 0.5 % is 15 mV, above the 1 mV floor; each edge short and past its level
TEST(RunSettle, HalfPercentOfTheSwing)
{
    for (double sign : {1.0, -1.0}) {
        EXPECT_TRUE(settle_of(two_edges({}, 0.1, 3.1, sign * 14.9e-3, 0), 3.1).rise.settled) << sign;
        EXPECT_FALSE(settle_of(two_edges({}, 0.1, 3.1, sign * 15.1e-3, 0), 3.1).rise.settled) << sign;
        EXPECT_TRUE(settle_of(two_edges({}, 0.1, 3.1, 0, sign * 14.9e-3), 3.1).fall.settled) << sign;
        EXPECT_FALSE(settle_of(two_edges({}, 0.1, 3.1, 0, sign * 15.1e-3), 3.1).fall.settled) << sign;
    }
}

// 100 mV swing: 0.5 % is 0.5 mV, so the 1 mV floor governs
TEST(RunSettle, OneMillivoltFloor)
{
    EXPECT_TRUE(settle_of(two_edges({}, 0.5, 0.6, 0.9e-3, 0), 0.6).rise.settled);
    EXPECT_FALSE(settle_of(two_edges({}, 0.5, 0.6, 1.1e-3, 0), 0.6).rise.settled);
    EXPECT_TRUE(settle_of(two_edges({}, 0.5, 0.6, 0, -0.9e-3), 0.6).fall.settled);
    EXPECT_FALSE(settle_of(two_edges({}, 0.5, 0.6, 0, -1.1e-3), 0.6).fall.settled);
    EXPECT_DOUBLE_EQ(settle_of(two_edges({}, 0.5, 0.6, 1.1e-3, 0), 0.6).rise.allowed(), 1e-3);
}

// one edge short leaves the other settled, in either order
TEST(RunSettle, EdgesAreJudgedApart)
{
    RunSettle rise_short = settle_of(two_edges({}, 0, 3, 23.5e-3, 0.2e-3), 3);
    EXPECT_FALSE(rise_short.rise.settled);
    EXPECT_TRUE(rise_short.fall.settled);
    EXPECT_NEAR(rise_short.rise.distance(), 23.5e-3, 1e-12);
    EXPECT_FALSE(rise_short.settled());

    RunSettle fall_short = settle_of(two_edges({}, 0, 3, 0.2e-3, 23.5e-3), 3);
    EXPECT_TRUE(fall_short.rise.settled);
    EXPECT_FALSE(fall_short.fall.settled);
    EXPECT_NEAR(fall_short.fall.distance(), 23.5e-3, 1e-12);
}

// the levels are read at the doubled timing's edges
TEST(RunSettle, ReadAtTheRunsTiming)
{
    EdgeTiming doubled = edge_timing(2);
    Record record = two_edges(doubled, 0, 3, 20e-3, 0);
    EXPECT_FALSE(settle_of(record, 3, doubled).rise.settled);
    EXPECT_NEAR(settle_of(record, 3, doubled).rise.at, 2.98, 1e-12);
    std::string text = unsettled_text(settle_of(record, 3, doubled), Edge::Rise);
    EXPECT_NE(text.find("rise edge ends 20.00 mV from its DC level of 3.0000 V (15.00 mV allowed) at 61 ns"), std::string::npos)
        << text;
    EXPECT_NE(text.find("60 ns apart after 2 doublings"), std::string::npos) << text;
}

TEST(RunSettle, GarbledRecordThrows)
{
    Record late_start = two_edges({}, 0, 3, 0, 0);
    late_start.t.front() = 0.1 * ns;
    EXPECT_NE(error_of([&] { settle_of(late_start, 3); }).find("does not start at 0 s"), std::string::npos);

    Record short_record = two_edges({}, 0, 3, 0, 0);
    EXPECT_NE(error_of([&] { settle_of(short_record, 3, edge_timing(1)); }).find("before its stop"), std::string::npos);

    Record not_finite = two_edges({}, 0, 3, 0, 0);
    not_finite.pad[3] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(settle_of(not_finite, 3), Error);
    EXPECT_THROW(settle_of(two_edges({}, 0, 3, 0, 0), std::numeric_limits<double>::quiet_NaN()), Error);

    Record empty;
    EXPECT_THROW(settle_of(empty, 3), Error);
}

// the doubling rounds

TEST(RunDoubling, SettlesInTheFirstRound)
{
    Rounds rounds = run_rc({settles_first});
    ASSERT_EQ(rounds.rounds.size(), 1u);
    EXPECT_EQ(rounds.runs.front().timing.doublings, 0);
    EXPECT_TRUE(rounds.runs.front().settled);
    EXPECT_EQ(rounds.runs.front().results.front().job, "rc0");
}

TEST(RunDoubling, SettlesAfterOneDoubling)
{
    Rounds rounds = run_rc({settles_once});
    ASSERT_EQ(rounds.rounds.size(), 2u);
    EXPECT_EQ(rounds.runs.front().timing.doublings, 1);
    EXPECT_TRUE(rounds.runs.front().settled);
    EXPECT_EQ(rounds.runs.front().results.front().job, "rc0.30ns");
}

TEST(RunDoubling, SettlesAfterFourDoublings)
{
    Rounds rounds = run_rc({settles_fourth});
    ASSERT_EQ(rounds.rounds.size(), 5u);
    EXPECT_EQ(rounds.runs.front().timing.doublings, 4);
    EXPECT_TRUE(rounds.runs.front().settled);
    EXPECT_EQ(rounds.rounds.back(), std::vector<std::string>{"rc0.240ns"});
}

// a measured result, not a failure: the last runs are kept with the distance they missed by
TEST(RunDoubling, NeverSettles)
{
    Rounds rounds = run_rc({never_settles});
    ASSERT_EQ(rounds.rounds.size(), 5u);
    const TimedRun& run = rounds.runs.front();
    EXPECT_EQ(run.timing.doublings, most_doublings);
    EXPECT_FALSE(run.settled);
    ASSERT_EQ(run.results.size(), 1u);
    EXPECT_EQ(run.results.front().job, "rc0.240ns");
    const RunSettle& settle = rounds.last.at(0);
    EXPECT_FALSE(settle.rise.settled);
    EXPECT_NEAR(settle.rise.distance(), 3 * std::exp(-240.0 / 100), 1e-3);
}

// a round holds only the units still unsettled, and each unit keeps its own timing
TEST(RunDoubling, RoundsHoldTheUnsettledUnits)
{
    Rounds rounds = run_rc({never_settles, settles_first, settles_fourth, settles_once});
    ASSERT_EQ(rounds.rounds.size(), 5u);
    EXPECT_EQ(rounds.rounds[0], (std::vector<std::string>{"rc0", "rc1", "rc2", "rc3"}));
    EXPECT_EQ(rounds.rounds[1], (std::vector<std::string>{"rc0.30ns", "rc2.30ns", "rc3.30ns"}));
    EXPECT_EQ(rounds.rounds[2], (std::vector<std::string>{"rc0.60ns", "rc2.60ns"}));
    EXPECT_EQ(rounds.rounds[4], (std::vector<std::string>{"rc0.240ns", "rc2.240ns"}));
    EXPECT_EQ(rounds.runs[0].timing.doublings, 4);
    EXPECT_FALSE(rounds.runs[0].settled);
    EXPECT_EQ(rounds.runs[1].timing.doublings, 0);
    EXPECT_EQ(rounds.runs[2].timing.doublings, 4);
    EXPECT_TRUE(rounds.runs[2].settled);
    EXPECT_EQ(rounds.runs[3].timing.doublings, 1);
    EXPECT_EQ(rounds.runs[3].results.front().job, "rc3.30ns");
}

TEST(RunDoubling, RoundWithMissingResultsThrows)
{
    auto jobs_of = [](std::size_t, const EdgeTiming&) { return std::vector<spice::Job>(1); };
    auto check = [](std::size_t, const std::vector<spice::Result>&, const EdgeTiming&) { return true; };
    auto run_round = [](const std::vector<spice::Job>&) { return std::vector<spice::Result>(); };
    EXPECT_NE(error_of([&] { run_doubling(2, jobs_of, check, run_round); }).find("0 results for 2 jobs"), std::string::npos);
}

// the doubling count a run echoes

TEST(EchoedTiming, OneCountWithinTheRule)
{
    EXPECT_EQ(echoed_timing("x\ndoublings 2\ny\n", "job").doublings, 2);
    EXPECT_EQ(echoed_timing("doublings 0\n", "job").doublings, 0);
}

TEST(EchoedTiming, MissingRepeatedOrGarbledCountThrows)
{
    EXPECT_NE(error_of([] { echoed_timing("no count here\n", "nominal.cap"); }).find("nominal.cap: the run echoed 0"),
              std::string::npos);
    EXPECT_NE(error_of([] { echoed_timing("doublings 1\ndoublings 2\n", "job"); }).find("echoed 2 doubling counts"),
              std::string::npos);
    EXPECT_NE(error_of([] { echoed_timing("doublings two\n", "job"); }).find("is not a count"), std::string::npos);
    EXPECT_NE(error_of([] { echoed_timing("doublings 5\n", "job"); }).find("not 5"), std::string::npos);
}

// the decks of the timed runs

namespace {

DeckFiles files()
{
    return {"* header\n", "* netlist\n", "* antenna\n", "header", "netlist"};
}

Supplies slow()
{
    Supplies supplies;
    supplies.vdd = 1.08;
    supplies.iovdd = 3.0;
    supplies.temp = 125;
    return supplies;
}

}

TEST(TimedDecks, NominalDeckAtTheFirstTiming)
{
    spice::Job job = nominal_job(test::out4ma_pad(), Load::Cap, files(), slow());
    EXPECT_EQ(job.name, "sg13g2_IOPadOut4mA.nominal.cap");
    EXPECT_NE(job.deck.find(".tran 1p 32000p 0 10p\n"), std::string::npos);
    EXPECT_NE(job.deck.find("16000p 1.08 16100p 0)"), std::string::npos);
    EXPECT_NE(job.deck.find("alter @vc2p[pwl] = [ 0 1.08 1e-09 1.08 1.1e-09 1.08 1.6e-08 1.08 1.61e-08 1.08 ]\nop\n"),
              std::string::npos)
        << job.deck;
    EXPECT_NE(job.deck.find("echo doublings 0\n"), std::string::npos);
}

TEST(TimedDecks, NominalDeckDoubled)
{
    spice::Job job = nominal_job(test::out4ma_pad(), Load::Cap, files(), slow(), edge_timing(1));
    EXPECT_EQ(job.name, "sg13g2_IOPadOut4mA.nominal.cap.30ns");
    EXPECT_NE(job.deck.find(".tran 1p 62000p 0 10p\n"), std::string::npos);
    EXPECT_NE(job.deck.find("31000p 1.08 31100p 0)"), std::string::npos);
    EXPECT_NE(job.deck.find("meas tran hi_00 find v(pad) at=31000p\n"), std::string::npos);
    EXPECT_NE(job.deck.find("meas tran lo_fall_00 find v(pad) at=62000p\n"), std::string::npos);
    EXPECT_NE(job.deck.find("echo doublings 1\n"), std::string::npos);
}

// the sweeps keep their deck text, so that their cached runs stay valid
TEST(TimedDecks, SweepDeckHoldsNoDcLevel)
{
    spice::Job job = sweep_job(Sweep::Vddq, test::out4ma_pad(), Load::Var, files(), slow());
    EXPECT_EQ(job.deck.find("dc_high"), std::string::npos);
    EXPECT_EQ(job.deck.find("doublings"), std::string::npos);
    EXPECT_NE(job.deck.find(".tran 1p 32000p 0 10p\n"), std::string::npos);
}

TEST(TimedDecks, VtDeckDoubled)
{
    spice::Job first = vt_job(test::out4ma_pad(), Load::Fixed, files(), slow());
    EXPECT_EQ(first.name, "sg13g2_IOPadOut4mA.ibis.vt_fixed");
    EXPECT_NE(first.deck.find("echo doublings 0\n"), std::string::npos);
    spice::Job doubled = vt_job(test::out4ma_pad(), Load::Fixed, files(), slow(), edge_timing(4));
    EXPECT_EQ(doubled.name, "sg13g2_IOPadOut4mA.ibis.vt_fixed.240ns");
    EXPECT_NE(doubled.deck.find(".tran 1p 482000p 0 10p\n"), std::string::npos);
    EXPECT_NE(doubled.deck.find("wrdata vt.txt v(pad) v(c2p)\n* the high state's DC level"), std::string::npos);
    EXPECT_NE(doubled.deck.find("echo doublings 4\n"), std::string::npos);
}

// V-t tables at a doubled timing

namespace {

VtRecord doubled_record(double tau, bool settled)
{
    EdgeTiming timing = edge_timing(1);
    Record rc = rc_edges(tau, timing);
    VtRecord record;
    record.load = Load::Vss;
    record.time = rc.t;
    record.pad = rc.pad;
    record.timing = timing;
    record.settle = run_settle(rc.t, rc.pad, 3.0, timing);
    EXPECT_EQ(record.settle->settled(), settled);
    return record;
}

}

TEST(TimedVt, WindowAndRowsFollowTheRecordsTiming)
{
    VtRecord record = doubled_record(settles_once, true);
    // the fall settles into the 15 mV band 5.3 time constants after its edge at 31 ns
    double settle = settle_time(record, Edge::Fall);
    EXPECT_GT(settle, 20 * ns);
    EXPECT_LT(settle, 22 * ns);
    double window = table_window({record}, Edge::Fall);
    EXPECT_NEAR(window, 31 * ns, 1e-15);
    std::vector<ibis::VtRow> rows = vt_rows(record, Edge::Fall, window);
    EXPECT_NEAR(rows.front().voltage, record.settle->fall.start, 15e-3);
    EXPECT_NEAR(rows.back().voltage, 0, 2e-3);
}

TEST(TimedVt, UnsettledFixtureTakesTheWholeSpacing)
{
    VtRecord record = doubled_record(never_settles, false);
    EXPECT_NEAR(table_window({record}, Edge::Rise), 30 * ns, 1e-15);
    EXPECT_NEAR(table_window({record}, Edge::Fall), 31 * ns, 1e-15);
}

TEST(TimedVt, RecordsAtTwoTimingsThrow)
{
    VtRecord doubled = doubled_record(settles_once, true);
    VtRecord first = doubled;
    first.timing = EdgeTiming{};
    EXPECT_NE(error_of([&] { table_window({doubled, first}, Edge::Rise); }).find("different edge spacings"), std::string::npos);
}

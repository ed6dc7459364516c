#include "bench/sweep.h"
#include "common/error.h"

#include <gtest/gtest.h>

#include <limits>
#include <vector>

using namespace dd;
using namespace dd::bench;

namespace {

struct Record {
    std::vector<double> t;
    std::vector<double> pad;
};

// the pad rests at low, rises to high and falls back to low; each drift is how far the pad stands
// off its level at the start of the settle window before the rise, the fall and the stop
Record two_edges(double low, double high, double before_rise, double before_fall, double before_stop)
{
    const double window = Timing::settle_window;
    Record record;
    record.t = {Timing::rise - window, Timing::rise, Timing::rise + Timing::ramp,
                Timing::fall - window, Timing::fall, Timing::fall + Timing::ramp,
                Timing::stop - window, Timing::stop};
    record.pad = {low + before_rise, low, high,
                  high + before_fall, high, low,
                  low + before_stop, low};
    return record;
}

RecordLevels levels_of(const Record& record)
{
    return record_levels(record.t, record.pad);
}

// swing 2.8 V: 14 mV allowed, where low plus high would allow 16 mV
const double low = 0.2;
const double high = 3.0;
const double inside = 13e-3;
const double past = 15e-3;

}

// levels

TEST(RecordLevels, LevelsAtTheEdgesAndTheStop)
{
    RecordLevels levels = levels_of(two_edges(low, high, 0, 0, 0));
    EXPECT_DOUBLE_EQ(levels.rise.low, low);
    EXPECT_DOUBLE_EQ(levels.rise.high, high);
    EXPECT_DOUBLE_EQ(levels.fall.low, low);
    EXPECT_DOUBLE_EQ(levels.fall.high, high);
    EXPECT_TRUE(levels.rise.settled);
    EXPECT_TRUE(levels.fall.settled);
}

// fall edge

TEST(RecordLevels, FallDriftBeforeStopInsideTolerance)
{
    RecordLevels levels = levels_of(two_edges(low, high, 0, 0, inside));
    EXPECT_TRUE(levels.fall.settled);
    EXPECT_TRUE(levels.rise.settled);
}

TEST(RecordLevels, FallDriftBeforeStopPastTolerance)
{
    RecordLevels levels = levels_of(two_edges(low, high, 0, 0, past));
    EXPECT_FALSE(levels.fall.settled);
    EXPECT_TRUE(levels.rise.settled);
}

// the window before the fall belongs to both edges
TEST(RecordLevels, DriftBeforeFallInsideTolerance)
{
    RecordLevels levels = levels_of(two_edges(low, high, 0, -inside, 0));
    EXPECT_TRUE(levels.rise.settled);
    EXPECT_TRUE(levels.fall.settled);
}

TEST(RecordLevels, DriftBeforeFallPastTolerance)
{
    RecordLevels levels = levels_of(two_edges(low, high, 0, -past, 0));
    EXPECT_FALSE(levels.rise.settled);
    EXPECT_FALSE(levels.fall.settled);
}

// rise edge

TEST(RecordLevels, RiseDriftBeforeRiseInsideTolerance)
{
    RecordLevels levels = levels_of(two_edges(low, high, inside, 0, 0));
    EXPECT_TRUE(levels.rise.settled);
    EXPECT_TRUE(levels.fall.settled);
}

TEST(RecordLevels, RiseDriftBeforeRisePastTolerance)
{
    RecordLevels levels = levels_of(two_edges(low, high, past, 0, 0));
    EXPECT_FALSE(levels.rise.settled);
    EXPECT_TRUE(levels.fall.settled);
}

// 1 mV floor

// swing 100 mV: 0.5 % is 0.5 mV, so the 1 mV floor governs
TEST(RecordLevels, FloorGovernsASmallSwing)
{
    const double small_low = 0.5;
    const double small_high = 0.6;
    EXPECT_TRUE(levels_of(two_edges(small_low, small_high, 0.9e-3, 0, 0)).rise.settled);
    EXPECT_FALSE(levels_of(two_edges(small_low, small_high, 1.1e-3, 0, 0)).rise.settled);
    EXPECT_TRUE(levels_of(two_edges(small_low, small_high, 0, 0, 0.9e-3)).fall.settled);
    EXPECT_FALSE(levels_of(two_edges(small_low, small_high, 0, 0, 1.1e-3)).fall.settled);
}

// garbled records

TEST(RecordLevels, GarbledRecordThrows)
{
    Record short_record = two_edges(low, high, 0, 0, 0);
    short_record.t.back() = Timing::stop - 0.5 * Timing::settle_window;
    EXPECT_THROW(levels_of(short_record), Error);

    Record not_finite = two_edges(low, high, 0, 0, 0);
    not_finite.pad[4] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(levels_of(not_finite), Error);
}

// a doubled timing reads the levels at its own edges and stop

TEST(RecordLevels, DoubledTimingReadsItsOwnEdges)
{
    EdgeTiming doubled = edge_timing(1);
    const double window = Timing::settle_window;
    Record record;
    record.t = {doubled.rise() - window, doubled.rise(), doubled.rise() + Timing::ramp, Timing::fall,
                doubled.fall() - window, doubled.fall(), doubled.fall() + Timing::ramp, doubled.stop() - window, doubled.stop()};
    record.pad = {low, low, high - 0.5, high - past, high, high, low, low + inside, low};

    RecordLevels levels = record_levels(record.t, record.pad, doubled);
    EXPECT_DOUBLE_EQ(levels.rise.high, high);
    EXPECT_DOUBLE_EQ(levels.fall.low, low);
    EXPECT_TRUE(levels.rise.settled);
    EXPECT_TRUE(levels.fall.settled);

    // the first timing reads the same record at 16 ns and 32 ns, where the pad is still moving
    EXPECT_FALSE(record_levels(record.t, record.pad).rise.settled);
}

#include "measure/crossing.h"

#include "common/error.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

using dd::measure::crossing;
using dd::measure::Edge;
using dd::measure::settled;
using dd::measure::swing_fraction;
using dd::measure::threshold_usable;
using dd::measure::value_at;

namespace {

const std::vector<double> times{0, 1, 2, 3, 4};

}

// crossing

TEST(Crossing, BetweenTwoSamples)
{
    auto time = crossing(times, {0, 0, 1, 1, 1}, 0.25, Edge::Rise, 0);
    ASSERT_TRUE(time);
    EXPECT_NEAR(*time, 1.25, 1e-12);
}

TEST(Crossing, InLastInterval)
{
    auto time = crossing(times, {0, 0, 0, 0, 2}, 0.5, Edge::Rise, 0);
    ASSERT_TRUE(time);
    EXPECT_NEAR(*time, 3.25, 1e-12);
}

TEST(Crossing, ExactlyAtSample)
{
    // plain interpolation lands a few ulp past 17 ps here
    std::vector<double> t{0, 3e-12, 17e-12, 30e-12};
    auto rise = crossing(t, {0, 0.62, 1.95, 2.5}, 1.95, Edge::Rise, 0);
    ASSERT_TRUE(rise);
    EXPECT_EQ(*rise, 17e-12);

    auto fall = crossing(t, {2.5, 1.95, 0.62, 0}, 0.62, Edge::Fall, 0);
    ASSERT_TRUE(fall);
    EXPECT_EQ(*fall, 17e-12);
}

TEST(Crossing, SkipsOvershootBeforeTrigger)
{
    // ringing crosses 0.5 at 0.75 before the trigger at 1.5, the edge crosses at 3.5
    std::vector<double> t{0, 1, 2, 3, 4, 5};
    auto time = crossing(t, {0.2, 0.6, 0.2, 0, 1, 1}, 0.5, Edge::Rise, 1.5);
    ASSERT_TRUE(time);
    EXPECT_NEAR(*time, 3.5, 1e-12);
}

TEST(Crossing, SkipsEarlierEdge)
{
    std::vector<double> t{0, 1, 2, 3, 4, 5, 6};
    auto time = crossing(t, {0, 1, 1, 0, 0, 1, 1}, 0.5, Edge::Rise, 3);
    ASSERT_TRUE(time);
    EXPECT_NEAR(*time, 4.5, 1e-12);
}

TEST(Crossing, InTriggerInterval)
{
    // the trigger and the crossing share the interval from 1 to 2
    std::vector<double> v{0, 0, 1, 1, 1};
    auto time = crossing(times, v, 0.5, Edge::Rise, 1.25);
    ASSERT_TRUE(time);
    EXPECT_NEAR(*time, 1.5, 1e-12);

    EXPECT_FALSE(crossing(times, v, 0.5, Edge::Rise, 1.75));
}

TEST(Crossing, AtTriggerAndJustPast)
{
    std::vector<double> v{0, 0, 1, 1, 1};
    auto time = crossing(times, v, 0.5, Edge::Rise, 1.5);
    ASSERT_TRUE(time);
    EXPECT_EQ(*time, 1.5);

    EXPECT_FALSE(crossing(times, v, 0.5, Edge::Rise, 1.5 + 1e-9));
}

TEST(Crossing, NoneInRecord)
{
    EXPECT_FALSE(crossing(times, {0, 0.1, 0.2, 0.3, 0.4}, 0.5, Edge::Rise, 0));
    EXPECT_FALSE(crossing(times, {0, 0.1, 0.2, 0.3, 0.4}, 0.5, Edge::Fall, 0));
}

TEST(Crossing, Falling)
{
    auto time = crossing(times, {1, 1, 0, 0, 0}, 0.25, Edge::Fall, 0);
    ASSERT_TRUE(time);
    EXPECT_NEAR(*time, 1.75, 1e-12);
}

TEST(Crossing, WrongDirection)
{
    EXPECT_FALSE(crossing(times, {0, 0, 1, 1, 1}, 0.5, Edge::Fall, 0));
    EXPECT_FALSE(crossing(times, {1, 1, 0, 0, 0}, 0.5, Edge::Rise, 0));
}

TEST(Crossing, LevelHeldOverSamples)
{
    std::vector<double> t{0, 1, 2, 3};
    auto time = crossing(t, {0, 0.5, 0.5, 1}, 0.5, Edge::Rise, 0);
    ASSERT_TRUE(time);
    EXPECT_EQ(*time, 1);
}

TEST(Crossing, BadRecordThrows)
{
    double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(crossing(times, {0, 0, 1, 1}, 0.5, Edge::Rise, 0), dd::Error);
    EXPECT_THROW(crossing({0, 1, 3, 2, 4}, {0, 0, 1, 1, 1}, 0.5, Edge::Rise, 0), dd::Error);
    EXPECT_THROW(crossing({0}, {0}, 0.5, Edge::Rise, 0), dd::Error);
    EXPECT_THROW(crossing({}, {}, 0.5, Edge::Rise, 0), dd::Error);
    EXPECT_THROW(crossing(times, {0, nan, 1, 1, 1}, 0.5, Edge::Rise, 0), dd::Error);
    EXPECT_THROW(crossing(times, {0, 0, 1, 1, 1}, nan, Edge::Rise, 0), dd::Error);
    EXPECT_THROW(crossing(times, {0, 0, 1, 1, 1}, 0.5, Edge::Rise, nan), dd::Error);
}

TEST(Crossing, EdgeNames)
{
    EXPECT_STREQ(dd::measure::edge_name(Edge::Rise), "rise");
    EXPECT_STREQ(dd::measure::edge_name(Edge::Fall), "fall");
}

// value_at

TEST(ValueAt, Inside)
{
    std::vector<double> v{0, 2, 3, 7, 8};
    EXPECT_NEAR(value_at(times, v, 2.25), 4, 1e-12);
    EXPECT_EQ(value_at(times, v, 1), 2);
    EXPECT_EQ(value_at(times, v, 3), 7);
}

TEST(ValueAt, Ends)
{
    std::vector<double> v{0.5, 2, 3, 7, 8};
    EXPECT_EQ(value_at(times, v, 0), 0.5);
    EXPECT_EQ(value_at(times, v, 4), 8);
}

TEST(ValueAt, OutsideThrows)
{
    std::vector<double> v{0, 2, 3, 7, 8};
    EXPECT_THROW(value_at(times, v, -1e-9), dd::Error);
    EXPECT_THROW(value_at(times, v, 4 + 1e-9), dd::Error);
}

TEST(ValueAt, BadRecordThrows)
{
    EXPECT_THROW(value_at(times, {0, 1}, 0.5), dd::Error);
    EXPECT_THROW(value_at({}, {}, 0), dd::Error);
    EXPECT_THROW(value_at({0, 2, 1}, {0, 1, 2}, 0.5), dd::Error);
    EXPECT_THROW(value_at(times, {0, 2, 3, 7, 8}, std::numeric_limits<double>::quiet_NaN()), dd::Error);
}

// swing rules

TEST(Swing, Fraction)
{
    EXPECT_EQ(swing_fraction(0.75, 0.5, 1.5), 0.25);
    EXPECT_EQ(swing_fraction(1.0, 0.5, 1.5), 0.5);
    EXPECT_THROW(swing_fraction(0.5, 1.2, 1.2), dd::Error);
}

TEST(Swing, UsableAtLimits)
{
    EXPECT_TRUE(threshold_usable(0.2, 0, 1));
    EXPECT_TRUE(threshold_usable(0.8, 0, 1));
    EXPECT_FALSE(threshold_usable(0.2 - 1e-9, 0, 1));
    EXPECT_FALSE(threshold_usable(0.8 + 1e-9, 0, 1));
}

TEST(Swing, UsableInside)
{
    EXPECT_TRUE(threshold_usable(1.65, 0, 3.3));
    EXPECT_TRUE(threshold_usable(0.3, 0.25, 0.45));
}

TEST(Swing, ZeroOrNegativeSwingUnusable)
{
    EXPECT_FALSE(threshold_usable(1.2, 1.2, 1.2));
    EXPECT_FALSE(threshold_usable(1.65, 3.3, 0));
    EXPECT_THROW(threshold_usable(std::numeric_limits<double>::quiet_NaN(), 0, 1), dd::Error);
}

TEST(Settled, SmallSwing)
{
    EXPECT_TRUE(settled(1.0, 1.0 + 0.999e-3, 0.1));
    EXPECT_FALSE(settled(1.0, 1.0 + 1.001e-3, 0.1));
    EXPECT_TRUE(settled(1.0, 1.0 - 0.999e-3, 0.1));
    EXPECT_FALSE(settled(1.0, 1.0 - 1.001e-3, 0.1));
}

TEST(Settled, LargeSwing)
{
    // 0.5 % of 3.3 V is 16.5 mV
    EXPECT_TRUE(settled(3.3, 3.3 - 16.4e-3, 3.3));
    EXPECT_FALSE(settled(3.3, 3.3 - 16.6e-3, 3.3));
    EXPECT_TRUE(settled(0, 16.4e-3, -3.3));
    EXPECT_FALSE(settled(0, 16.6e-3, -3.3));
}

TEST(Settled, GarbledThrows)
{
    EXPECT_THROW(settled(std::numeric_limits<double>::quiet_NaN(), 1, 1), dd::Error);
    EXPECT_THROW(settled(1, 1, std::numeric_limits<double>::infinity()), dd::Error);
}

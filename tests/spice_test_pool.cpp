#include "spice/runner.h"

#include <gtest/gtest.h>

using namespace dd::spice;

TEST(PoolCores, HardwareConcurrencyWithoutAMask)
{
    EXPECT_EQ(pool_cores(std::nullopt, 8), 8u);
}

TEST(PoolCores, OneWorkerWhenNothingIsKnown)
{
    EXPECT_EQ(pool_cores(std::nullopt, 0), 1u);
}

TEST(PoolCores, MaskBelowTheMachine)
{
    EXPECT_EQ(pool_cores(3, 8), 3u);
}

// hardware_concurrency may report fewer threads than the mask holds, as in some containers
TEST(PoolCores, MaskAboveTheReportedMachine)
{
    EXPECT_EQ(pool_cores(5, 2), 5u);
}

#include "study/pending.h"
#include "support.h"

#include <gtest/gtest.h>

using namespace dd;
using namespace dd::study;

TEST(Pending, BlanksAroundKeyAndReasonAreDropped)
{
    std::vector<PendingRow> rows = read_pending(test::case_path("study/pending_blanks"));
    ASSERT_EQ(rows.size(), 2u);

    EXPECT_EQ(rows[0].line, 2);
    EXPECT_EQ(rows[0].key, "psij:faults:variable_load_on_fixed_rail");
    EXPECT_EQ(rows[0].reason, "not caught yet");
    EXPECT_FALSE(rows[0].own);

    EXPECT_EQ(rows[1].line, 3);
    EXPECT_EQ(rows[1].key, "delaydroop:unbuilt:row.slope_b_rise");
    EXPECT_EQ(rows[1].reason, "not built yet");
    EXPECT_TRUE(rows[1].own);
}

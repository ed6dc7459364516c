#include "study/pending.h"
#include "common/error.h"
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

TEST(UnbuiltSection, ListsEachUnbuiltRowByNameAndReasonInOrder)
{
    std::string section = unbuilt_section(read_pending(test::case_path("study/pending_unbuilt")), "signoff/pending");
    EXPECT_EQ(section,
              "## Not built yet\n\n"
              "These 2 rows of signoff/pending name the parts of the design that this run did not measure because they are not "
              "built yet, each with what will build it.\n\n"
              "| row | reason |\n|---|---|\n"
              "| corner.ss | every part at the slow corner; the corners issue builds it |\n"
              "| report.linearity_claim | the band nonlinearity against 2 ps \\| 10 ps; the study issue builds it |\n");
}

TEST(UnbuiltSection, OneUnbuiltRowInTheSingular)
{
    std::string section = unbuilt_section(read_pending(test::case_path("study/pending_one_unbuilt")), "signoff/pending");
    EXPECT_NE(section.find("This row of signoff/pending names the parts of the design"), std::string::npos) << section;
    EXPECT_EQ(section.find("These"), std::string::npos) << section;
}

TEST(UnbuiltSection, ListWithoutUnbuiltRowSaysSo)
{
    std::string section = unbuilt_section(read_pending(test::case_path("study/pending_none_unbuilt")), "signoff/pending");
    EXPECT_EQ(section, "## Not built yet\n\nsignoff/pending holds no row of a part that is not built.\n");
    EXPECT_EQ(section.find("|"), std::string::npos);
}

TEST(UnbuiltSection, MissingListFails)
{
    EXPECT_THROW(unbuilt_section(read_pending(test::case_path("study/pending_nonexistent")), "signoff/pending"), Error);
}

TEST(Pending, LeftOutRowOfAPadAndCornerReads)
{
    std::vector<PendingRow> rows = read_pending(test::case_path("study/pending_left_out"));
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].key, "delaydroop:left_out:sg13g2_IOPadOut4mA:ss");
    EXPECT_EQ(rows[1].key, "delaydroop:left_out:corner.ff");
    EXPECT_TRUE(rows[0].own);
    EXPECT_TRUE(pending_violations(rows).empty());
}

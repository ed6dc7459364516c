#include "study/corners.h"

#include <gtest/gtest.h>

#include <string>

using namespace dd::study;

namespace {

const std::string pad = "sg13g2_IOPadOut4mA";

}

TEST(LeftOutSection, NamesThePadsLeftOutAtTheCorner)
{
    CornerRun run;
    run.kit.corner.name = "ss";
    std::string kept = left_out_section(run);
    EXPECT_NE(kept.find("Every pad's model at ss was kept"), std::string::npos) << kept;

    run.left_out = {{pad, {"unseen_fall = 1.2 (at most 1)", "k_end_rise = 0.06 (at most 0.05)"}}};
    std::string left = left_out_section(run);
    EXPECT_NE(left.find("| " + pad + " | delaydroop:left_out:" + pad + ":ss | unseen_fall = 1.2 (at most 1); "
                        "k_end_rise = 0.06 (at most 0.05) |"),
              std::string::npos)
        << left;
    EXPECT_EQ(left.find("was kept"), std::string::npos);
}

#include "ibis/format.h"
#include "ibis/listing.h"
#include "ibis_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <string>

using namespace dd;
using namespace dd::ibis;

namespace {

// the listing's lines that start with key and a space
std::vector<std::string> lines_with(const std::string& listing, const std::string& key)
{
    std::vector<std::string> found;
    for (const std::string& line : test::lines_of(listing)) {
        if (line.rfind(key + " ", 0) == 0)
            found.push_back(line);
    }
    return found;
}

}

TEST(IbisListing, TemperatureRangeAfterVoltageRange)
{
    File file = test::small_file();
    file.model.temperature_range = -40;
    const std::string listing = value_listing(file);
    EXPECT_EQ(listing.rfind("c_comp 1.5000000000000001e-12\n"
                            "voltage_range 3.2999999999999998\n"
                            "temperature_range -40\n"
                            "model_type Output\n",
                            0),
              0u)
        << listing;

    file.model.temperature_range = 125;
    EXPECT_EQ(lines_with(value_listing(file), "temperature_range"), std::vector<std::string>{"temperature_range 125"});
}

TEST(IbisListing, ColdCaseFile)
{
    const std::string listing = value_listing(parse_ibis_file(test::case_path("ibis/pad_cold.ibs")));
    EXPECT_EQ(lines_with(listing, "temperature_range"), std::vector<std::string>{"temperature_range -40"});
}

TEST(IbisListing, NoTemperatureRangeInAnOlderFile)
{
    const std::string listing = value_listing(parse_ibis_file(test::case_path("ibis/pad_small.ibs")));
    EXPECT_TRUE(lines_with(listing, "temperature_range").empty()) << listing;
    EXPECT_EQ(lines_with(listing, "voltage_range"), std::vector<std::string>{"voltage_range 3.2999999999999998"});
}

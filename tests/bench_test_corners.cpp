#include "bench/corner.h"
#include "bench/sweep.h"
#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <regex>
#include <sstream>
#include <map>
#include <string>

using namespace dd;
using namespace dd::bench;

namespace {

std::string replace_all(std::string text, const std::string& from, const std::string& to)
{
    for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}


struct CornerValues {
    const char* name;
    const char* liberty;
    double vdd;
    double iovdd;
    double temp;
};

// as the three Liberty files of sg13g2_io state them, read by hand
const CornerValues kit_corners[] = {
    {"tt", "sg13g2_io_typ_1p2V_3p3V_25C", 1.2, 3.3, 25},
    {"ss", "sg13g2_io_slow_1p08V_3p0V_125C", 1.08, 3.0, 125},
    {"ff", "sg13g2_io_fast_1p32V_3p6V_m40C", 1.32, 3.6, -40},
};

std::function<const char*(const char*)> lookup_of(const std::map<std::string, std::string>& values)
{
    return [values](const char* name) -> const char* {
        auto found = values.find(name);
        return found == values.end() ? nullptr : found->second.c_str();
    };
}

}

// reader

TEST(Corners, ReadFromTheKitsThreeLibertyFiles)
{
    ASSERT_EQ(corner_names(), (std::vector<std::string>{"tt", "ss", "ff"}));
    for (const CornerValues& values : kit_corners) {
        Corner corner = load_corner(values.name);
        EXPECT_EQ(corner.name, values.name);
        EXPECT_EQ(corner.liberty, values.liberty);
        EXPECT_NE(corner.supplies.liberty.find(std::string(values.liberty) + ".lib"), std::string::npos);
        EXPECT_DOUBLE_EQ(corner.supplies.vdd, values.vdd) << values.name;
        EXPECT_DOUBLE_EQ(corner.supplies.iovdd, values.iovdd) << values.name;
        EXPECT_DOUBLE_EQ(corner.supplies.temp, values.temp) << values.name;
    }
}

TEST(Corners, FileWithoutNomTemperatureFails)
{
    std::string error = test::error_of([] { read_supplies(test::case_path("study/no_nom_temperature.lib")); });
    EXPECT_NE(error.find("no_nom_temperature.lib"), std::string::npos) << error;
    EXPECT_NE(error.find("nom_temperature"), std::string::npos) << error;
}

TEST(Corners, GarbledVoltageMapFails)
{
    std::string error = test::error_of([] { load_corner("ss", test::case_path("study/garbled_voltage_map.lib")); });
    EXPECT_NE(error.find("garbled_voltage_map.lib"), std::string::npos) << error;
    EXPECT_NE(error.find("voltage_map (iovdd"), std::string::npos) << error;
}

TEST(Corners, MissingLibertyFileFails)
{
    std::string error = test::error_of([] { load_corner("ff", test::case_path("study/missing_fast.lib")); });
    EXPECT_NE(error.find("missing_fast.lib"), std::string::npos) << error;
    EXPECT_NE(error.find("missing"), std::string::npos) << error;
}

TEST(Corners, UnknownCornerNameFails)
{
    std::string error = test::error_of([] { load_corner("nokit"); });
    EXPECT_NE(error.find("nokit"), std::string::npos) << error;
    EXPECT_NE(error.find("tt, ss and ff"), std::string::npos) << error;
}

TEST(Corners, CornerListIsCheckedNameByName)
{
    EXPECT_EQ(parse_corner_list("tt,ss,ff"), (std::vector<std::string>{"tt", "ss", "ff"}));
    EXPECT_EQ(parse_corner_list("ff, tt"), (std::vector<std::string>{"ff", "tt"}));
    EXPECT_EQ(parse_corner_list("ss"), (std::vector<std::string>{"ss"}));
    EXPECT_NE(test::error_of([] { parse_corner_list("tt,tt"); }).find("twice"), std::string::npos);
    EXPECT_NE(test::error_of([] { parse_corner_list("tt,,ff"); }).find("empty"), std::string::npos);
    EXPECT_NE(test::error_of([] { parse_corner_list(""); }).find("empty"), std::string::npos);
    EXPECT_NE(test::error_of([] { parse_corner_list("tt,sf"); }).find("sf"), std::string::npos);
}

// header

TEST(Corners, HeaderIsTheTextSignoffWritesAtEveryCorner)
{
    for (const char* name : {"tt", "ss", "ff"}) {
        std::string fixture = read_file(test::case_path(std::string("../fixtures/signoff_header_") + name + ".spice"));
        fixture = replace_all(fixture, "/opt/pdk/", pdk_root() + "/");
        EXPECT_EQ(corner_header(load_corner(name)), fixture) << "corner " << name;
    }
}

TEST(Corners, SlowHeaderWritesTheWholeVolt)
{
    std::string header = corner_header(load_corner("ss"));
    EXPECT_NE(header.find("\n.param iovdd=3\n"), std::string::npos) << header;
    EXPECT_EQ(header.find("iovdd=3.0"), std::string::npos) << header;
    EXPECT_NE(header.find("\n.temp 125\n"), std::string::npos);
    EXPECT_NE(corner_header(load_corner("ff")).find("\n.temp -40\n"), std::string::npos);
}

// signoff's values against the Liberty file

TEST(Corners, SignoffValuesJustInsideTheTolerancePass)
{
    Corner slow = load_corner("ss");
    EXPECT_NO_THROW(check_signoff_values(slow, lookup_of({{"SIGNOFF_VDD", "1.08"}, {"SIGNOFF_IOVDD", "3"}, {"SIGNOFF_TEMP", "125"}})));
    EXPECT_NO_THROW(check_signoff_values(slow, lookup_of({{"SIGNOFF_VDD", "1.0800009"}, {"SIGNOFF_IOVDD", "2.9999991"},
                                                          {"SIGNOFF_TEMP", "125.0000009"}})));
    EXPECT_NO_THROW(check_signoff_values(load_corner("ff"), lookup_of({{"SIGNOFF_TEMP", "-40"}, {"SIGNOFF_IOVDD", "3.6"}})));
    EXPECT_NO_THROW(check_signoff_values(slow, lookup_of({})));
}

TEST(Corners, SignoffValuesJustPastTheToleranceFailNamingBoth)
{
    Corner slow = load_corner("ss");
    struct Case {
        const char* variable;
        const char* given;
        const char* expected;
    };
    for (const Case& item : {Case{"SIGNOFF_VDD", "1.0800011", "1.08"}, Case{"SIGNOFF_VDD", "1.0799989", "1.08"},
                             Case{"SIGNOFF_IOVDD", "3.0000011", "3"}, Case{"SIGNOFF_IOVDD", "3.3", "3"},
                             Case{"SIGNOFF_TEMP", "124.9999989", "125"}, Case{"SIGNOFF_TEMP", "25", "125"}}) {
        std::string error = test::error_of([&] { check_signoff_values(slow, lookup_of({{item.variable, item.given}})); });
        EXPECT_NE(error.find(item.variable), std::string::npos) << error;
        EXPECT_NE(error.find(item.given), std::string::npos) << error;
        EXPECT_NE(error.find(std::string("gives ") + item.expected), std::string::npos) << error;
        EXPECT_NE(error.find("sg13g2_io_slow_1p08V_3p0V_125C"), std::string::npos) << error;
    }
}

TEST(Corners, GarbledSignoffValueFails)
{
    Corner fast = load_corner("ff");
    for (const char* given : {"3.6V", "fast", "nan", " "}) {
        std::string error = test::error_of([&] { check_signoff_values(fast, lookup_of({{"SIGNOFF_IOVDD", given}})); });
        if (std::string(given) == " ")
            EXPECT_NE(error.find("not a number"), std::string::npos) << "'" << given << "': " << error;
        else
            EXPECT_NE(error.find("not a number"), std::string::npos) << given << ": " << error;
    }
}

// the VDDQ sweep's span of each corner against the values worked by hand from 0.85/1.1 and 1.35/1.1

TEST(Corners, SweepSpanOfEachCorner)
{
    struct Span {
        const char* corner;
        double low;
        double high;
    };
    for (const Span& span : {Span{"tt", 2.55, 4.05}, Span{"ss", 2.318, 3.682}, Span{"ff", 2.782, 4.418}}) {
        double nominal = load_corner(span.corner).supplies.iovdd;
        std::vector<SweepPoint> points = vddq_points(nominal);
        ASSERT_EQ(points.size(), 15u);
        EXPECT_DOUBLE_EQ(points.front().swept, nominal);
        double low = points[1].swept;
        double high = points.back().swept;
        EXPECT_NEAR(low, span.low, 0.5e-3) << span.corner;
        EXPECT_NEAR(high, span.high, 0.5e-3) << span.corner;
        EXPECT_NEAR(vddq_span_low(nominal), span.low, 0.5e-3);
        EXPECT_NEAR(vddq_span_high(nominal), span.high, 0.5e-3);
    }
}

// the [[corner]] tables of the sign-off configuration against the Liberty files

namespace {

// key = value lines of each [[corner]] table, as written; parameters of params = {...} as params.<name>
std::vector<std::map<std::string, std::string>> corner_tables(const std::string& path)
{
    std::vector<std::map<std::string, std::string>> tables;
    bool inside = false;
    static const std::regex pair(R"(^\s*([A-Za-z_]+)\s*=\s*(.*?)\s*$)");
    static const std::regex parameter(R"(([A-Za-z_]+)\s*=\s*([^,}\s]+))");
    for (const std::string& line : split_lines(read_file(path))) {
        if (line.rfind("[", 0) == 0) {
            inside = line == "[[corner]]";
            if (inside)
                tables.emplace_back();
            continue;
        }
        std::smatch match;
        if (!inside || !std::regex_match(line, match, pair))
            continue;
        std::string key = match[1].str();
        std::string value = match[2].str();
        if (key == "params") {
            for (auto it = std::sregex_iterator(value.begin(), value.end(), parameter); it != std::sregex_iterator(); ++it)
                tables.back()["params." + (*it)[1].str()] = (*it)[2].str();
            continue;
        }
        if (value.size() >= 2 && value.front() == '"' && value.back() == '"')
            value = value.substr(1, value.size() - 2);
        tables.back()[key] = value;
    }
    return tables;
}

std::string printed(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

}

TEST(Corners, ConfigurationMatchesTheLibertyFiles)
{
    std::vector<std::map<std::string, std::string>> tables = corner_tables(project_root() + "/signoff/psij.limits.toml");
    std::vector<std::string> names;
    for (const auto& table : tables)
        names.push_back(table.at("name"));
    ASSERT_EQ(names, (std::vector<std::string>{"tt", "ss", "ff"}));

    for (const auto& table : tables) {
        Corner corner = load_corner(table.at("name"));
        EXPECT_EQ(table.at("process"), corner.name);
        EXPECT_EQ(table.at("vdd"), printed(corner.supplies.vdd)) << corner.name;
        EXPECT_EQ(table.at("temp"), printed(corner.supplies.temp)) << corner.name;
        EXPECT_EQ(table.at("params.iovdd"), printed(corner.supplies.iovdd)) << corner.name;
        // the typical corner leaves res, cap and hbt at signoff's default, typ
        for (const auto& [key, section] : {std::pair{"res", corner.res}, std::pair{"cap", corner.cap}, std::pair{"hbt", corner.hbt}}) {
            std::string expected = section.substr(section.find('_') + 1);
            std::string written = table.count(key) ? table.at(key) : "typ";
            EXPECT_EQ(written, expected) << corner.name << " " << key;
        }
    }
}

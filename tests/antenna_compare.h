#pragma once

#include "bench/corner.h"
#include "common/error.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

namespace dd::test {

// the agreement that the antenna model file must keep with the kit's models
constexpr double antenna_agreement_limit = 1e-3;

// |a - b| relative to the smaller magnitude, so the order of a and b does not matter
inline double relative_difference(double a, double b)
{
    if (!std::isfinite(a) || !std::isfinite(b) || a == 0 || b == 0)
        throw dd::Error("cannot compare " + std::to_string(a) + " and " + std::to_string(b)
                        + ": a value is zero or not finite");
    return std::abs(a - b) / std::min(std::abs(a), std::abs(b));
}

inline bool agrees(double a, double b)
{
    return relative_difference(a, b) <= antenna_agreement_limit;
}

// the point whose difference is largest; the first of equals
template <typename Point>
const Point& largest_difference(const std::vector<Point>& points)
{
    if (points.empty())
        throw dd::Error("no points to compare");
    return *std::max_element(points.begin(), points.end(),
                             [](const Point& a, const Point& b) { return a.difference < b.difference; });
}

// a test that runs once a corner, named by the corner
class CornerTest : public testing::TestWithParam<std::string> {
protected:
    dd::bench::Corner corner() const { return dd::bench::load_corner(GetParam()); }
};

inline std::string corner_test_name(const testing::TestParamInfo<std::string>& info)
{
    return info.param;
}

// "ss (125 C)", ahead of a miss
inline std::string corner_label(const dd::bench::Corner& corner)
{
    std::ostringstream label;
    label << corner.name << " (" << corner.supplies.temp << " C)";
    return label.str();
}

}

#define DD_CORNER_TESTS(suite)                                                                                       \
    class suite : public dd::test::CornerTest {};                                                                    \
    INSTANTIATE_TEST_SUITE_P(, suite, testing::ValuesIn(dd::bench::corner_names()), dd::test::corner_test_name)

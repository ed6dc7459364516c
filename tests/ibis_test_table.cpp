#include "ibis/table.h"

#include "common/error.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

using dd::ibis::current_at;
using dd::ibis::IvRow;
using dd::test::error_of;

namespace {

// three segments of slopes 3.1, 4.8 and 1 mA/V, so no two rows share a line with a third
const std::vector<IvRow> bent{{-1, -3e-3}, {0, 1e-4}, {0.5, 2.5e-3}, {2, 4e-3}};

void expect_relative(double actual, double expected)
{
    EXPECT_NEAR(actual, expected, 1e-12 * std::abs(expected)) << "expected " << expected;
}

}

TEST(IbisTable, OnRows)
{
    expect_relative(current_at(bent, -1), -3e-3);
    expect_relative(current_at(bent, 0), 1e-4);
    expect_relative(current_at(bent, 0.5), 2.5e-3);
    expect_relative(current_at(bent, 2), 4e-3);
}

TEST(IbisTable, BetweenRows)
{
    expect_relative(current_at(bent, -0.25), -6.75e-4);
    expect_relative(current_at(bent, 0.2), 1.06e-3);
    expect_relative(current_at(bent, 0.4), 2.02e-3);
}

TEST(IbisTable, LastInterval)
{
    expect_relative(current_at(bent, 1.25), 3.25e-3);
    expect_relative(current_at(bent, 1.7), 3.7e-3);
}

TEST(IbisTable, PastEitherEnd)
{
    // the end segments carry on, as pwl() does in a simulator
    expect_relative(current_at(bent, -1.5), -4.55e-3);
    expect_relative(current_at(bent, -2), -6.1e-3);
    expect_relative(current_at(bent, 2.5), 4.5e-3);
    expect_relative(current_at(bent, 3), 5e-3);
}

TEST(IbisTable, TwoRows)
{
    std::vector<IvRow> line{{0.5, -2e-3}, {1.5, 6e-3}};
    expect_relative(current_at(line, 1.25), 4e-3);
    expect_relative(current_at(line, -0.5), -1e-2);
    expect_relative(current_at(line, 2), 1e-2);
}

TEST(IbisTable, TooFewRowsRefused)
{
    EXPECT_NE(error_of([] { current_at({}, 0); }), "no error");
    EXPECT_NE(error_of([] { current_at({{0, 1e-3}}, 0); }), "no error");
}

TEST(IbisTable, EqualVoltagesRefused)
{
    std::vector<IvRow> table{{-1, -3e-3}, {0, 1e-4}, {0, 2.5e-3}, {2, 4e-3}};
    EXPECT_NE(error_of([&] { current_at(table, 1); }), "no error");
}

TEST(IbisTable, DecreasingVoltagesRefused)
{
    std::vector<IvRow> table{{-1, -3e-3}, {0.5, 1e-4}, {0, 2.5e-3}, {2, 4e-3}};
    EXPECT_NE(error_of([&] { current_at(table, 1); }), "no error");

    std::vector<IvRow> reversed(bent.rbegin(), bent.rend());
    EXPECT_NE(error_of([&] { current_at(reversed, 1); }), "no error");
}

TEST(IbisTable, NanVoltageRefused)
{
    const double not_a_number = std::numeric_limits<double>::quiet_NaN();
    for (std::size_t row = 0; row < bent.size(); ++row) {
        std::vector<IvRow> table = bent;
        table[row].voltage = not_a_number;
        EXPECT_NE(error_of([&] { current_at(table, 0.2); }), "no error") << "NaN in row " << row;
    }
    EXPECT_NE(error_of([&] { current_at(bent, not_a_number); }), "no error");
}

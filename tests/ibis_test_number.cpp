#include "common/error.h"
#include "ibis/number.h"
#include "ibis_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <limits>
#include <random>

using dd::ibis::ibis_number;
using dd::ibis::parse_ibis_number;
using dd::test::same_bits;

namespace {

double strtod_of(const std::string& text)
{
    return std::strtod(text.c_str(), nullptr);
}

}

// ibis_number

TEST(IbisNumber, EachScalingFactor)
{
    EXPECT_EQ(ibis_number(1.5e12), "1.50000T");
    EXPECT_EQ(ibis_number(2.5e9), "2.50000G");
    EXPECT_EQ(ibis_number(3e6), "3.00000M");
    EXPECT_EQ(ibis_number(4.7e3), "4.70000k");
    EXPECT_EQ(ibis_number(1), "1.00000");
    EXPECT_EQ(ibis_number(12.3456e-3), "12.3456m");
    EXPECT_EQ(ibis_number(1e-6), "1.00000u");
    EXPECT_EQ(ibis_number(33e-9), "33.0000n");
    EXPECT_EQ(ibis_number(1.5e-12), "1.50000p");
    EXPECT_EQ(ibis_number(2e-15), "2.00000f");
}

TEST(IbisNumber, PointMovesInTheText)
{
    EXPECT_EQ(ibis_number(123.456), "123.456");
    EXPECT_EQ(ibis_number(12.3456), "12.3456");
    EXPECT_EQ(ibis_number(100), "100.000");
    EXPECT_EQ(ibis_number(0.1), "100.000m");
    EXPECT_EQ(ibis_number(0.123456789), "123.457m");
    EXPECT_EQ(ibis_number(50), "50.0000");
}

TEST(IbisNumber, BeyondTheScalingFactors)
{
    EXPECT_EQ(ibis_number(1.23456e-18), "1.23456e-18");
    EXPECT_EQ(ibis_number(12.5e-18), "12.5000e-18");
    EXPECT_EQ(ibis_number(123.456e15), "123.456e15");
    EXPECT_EQ(ibis_number(45e12), "45.0000T");
    EXPECT_EQ(ibis_number(999.999e12), "999.999T");
    EXPECT_EQ(ibis_number(1e15), "1.00000e15");
    EXPECT_EQ(ibis_number(std::numeric_limits<double>::max()), "179.769e306");
    EXPECT_EQ(ibis_number(std::numeric_limits<double>::denorm_min()), "4.94066e-324");
}

TEST(IbisNumber, Negative)
{
    EXPECT_EQ(ibis_number(-3.3), "-3.30000");
    EXPECT_EQ(ibis_number(-12.5e-3), "-12.5000m");
    EXPECT_EQ(ibis_number(-1.5e-12), "-1.50000p");
    EXPECT_EQ(ibis_number(-7.25e-18), "-7.25000e-18");
}

TEST(IbisNumber, ZeroOfEitherSignIsOneText)
{
    EXPECT_EQ(ibis_number(0.0), "0.00000");
    EXPECT_EQ(ibis_number(-0.0), "0.00000");
}

TEST(IbisNumber, RoundsUpIntoTheNextDecade)
{
    EXPECT_EQ(ibis_number(999.9996e-3), "1.00000");
    EXPECT_EQ(ibis_number(99.99996e-9), "100.000n");
    EXPECT_EQ(ibis_number(999999.6), "1.00000M");
    EXPECT_EQ(ibis_number(-9.999996e-13), "-1.00000p");
    EXPECT_EQ(ibis_number(999.9996e-18), "1.00000f");
    EXPECT_EQ(ibis_number(999.9994e-3), "999.999m");
}

TEST(IbisNumber, RefusesWhatIsNotFinite)
{
    EXPECT_THROW(ibis_number(std::nan("")), dd::Error);
    EXPECT_THROW(ibis_number(std::numeric_limits<double>::infinity()), dd::Error);
    EXPECT_THROW(ibis_number(-std::numeric_limits<double>::infinity()), dd::Error);
}

// parse_ibis_number

TEST(ParseIbisNumber, EachScalingFactor)
{
    EXPECT_EQ(parse_ibis_number("1.5T"), strtod_of("1.5e12"));
    EXPECT_EQ(parse_ibis_number("2.5G"), strtod_of("2.5e9"));
    EXPECT_EQ(parse_ibis_number("3M"), strtod_of("3e6"));
    EXPECT_EQ(parse_ibis_number("4.7k"), strtod_of("4.7e3"));
    EXPECT_EQ(parse_ibis_number("12.3456m"), strtod_of("12.3456e-3"));
    EXPECT_EQ(parse_ibis_number("1u"), strtod_of("1e-6"));
    EXPECT_EQ(parse_ibis_number("33n"), strtod_of("33e-9"));
    EXPECT_EQ(parse_ibis_number("1.5p"), strtod_of("1.5e-12"));
    EXPECT_EQ(parse_ibis_number("2f"), strtod_of("2e-15"));
}

TEST(ParseIbisNumber, CapitalMIsMegaAndSmallMIsMilli)
{
    EXPECT_EQ(parse_ibis_number("2M"), 2e6);
    EXPECT_EQ(parse_ibis_number("2m"), strtod_of("2e-3"));
}

TEST(ParseIbisNumber, PlainAndScientific)
{
    EXPECT_EQ(parse_ibis_number("0"), 0.0);
    EXPECT_EQ(parse_ibis_number("42"), 42.0);
    EXPECT_EQ(parse_ibis_number("+1"), 1.0);
    EXPECT_EQ(parse_ibis_number("-.5"), -0.5);
    EXPECT_EQ(parse_ibis_number("5."), 5.0);
    EXPECT_EQ(parse_ibis_number("1e3"), 1000.0);
    EXPECT_EQ(parse_ibis_number("1E-3"), strtod_of("1e-3"));
    EXPECT_EQ(parse_ibis_number("-2.5e+2"), -250.0);
    EXPECT_EQ(parse_ibis_number("1.5e2k"), 150e3);
    EXPECT_EQ(parse_ibis_number("000123.4500"), strtod_of("123.45"));
}

TEST(ParseIbisNumber, Negative)
{
    EXPECT_EQ(parse_ibis_number("-3.30000"), strtod_of("-3.3"));
    EXPECT_EQ(parse_ibis_number("-12.5000m"), strtod_of("-12.5e-3"));
    EXPECT_EQ(parse_ibis_number("-7.25000e-18"), strtod_of("-7.25e-18"));
}

TEST(ParseIbisNumber, Zero)
{
    EXPECT_TRUE(same_bits(parse_ibis_number("0.00000"), 0.0));
    EXPECT_TRUE(same_bits(parse_ibis_number("0m"), 0.0));
    EXPECT_TRUE(same_bits(parse_ibis_number("-0.0"), -0.0));
}

// Section 3 of IBIS 5.1 lets the unit follow the number or its scaling factor
TEST(ParseIbisNumber, UnitsAfterTheNumber)
{
    EXPECT_EQ(parse_ibis_number("2.0pF"), strtod_of("2.0e-12"));
    EXPECT_EQ(parse_ibis_number("0.75v"), 0.75);
    EXPECT_EQ(parse_ibis_number("5V"), 5.0);
    EXPECT_EQ(parse_ibis_number("300ohms"), 300.0);
    EXPECT_EQ(parse_ibis_number("50Ohm"), 50.0);
    EXPECT_EQ(parse_ibis_number("1mA"), strtod_of("1e-3"));
    EXPECT_EQ(parse_ibis_number("3nH"), strtod_of("3e-9"));
    EXPECT_EQ(parse_ibis_number("1.2ns"), strtod_of("1.2e-9"));
    EXPECT_EQ(parse_ibis_number("1F"), 1.0);
    EXPECT_EQ(parse_ibis_number("1fF"), strtod_of("1e-15"));
    EXPECT_EQ(parse_ibis_number("2MV"), 2e6);
}

// one decimal, one strtod: scaling 1.1 by 1e-9 would give 1.1000000000000001e-09, and dividing
// 4.7 by 1e12 would give 4.7000000000000006e-12
TEST(ParseIbisNumber, ExactAsOneDecimal)
{
    EXPECT_NE(1.1 * 1e-9, strtod_of("1.1e-9"));
    EXPECT_TRUE(same_bits(parse_ibis_number("1.1n"), strtod_of("1.1e-9")));
    EXPECT_NE(4.7 / 1e12, strtod_of("4.7e-12"));
    EXPECT_TRUE(same_bits(parse_ibis_number("4.7p"), strtod_of("4.7e-12")));
    EXPECT_TRUE(same_bits(parse_ibis_number("1.1m"), strtod_of("1.1e-3")));
    EXPECT_TRUE(same_bits(parse_ibis_number("12.3456m"), strtod_of("123456E-7")));
    EXPECT_TRUE(same_bits(parse_ibis_number("0.3p"), strtod_of("0.3e-12")));
    EXPECT_TRUE(same_bits(parse_ibis_number("179.769e306"), strtod_of("1.79769e308")));
    EXPECT_TRUE(same_bits(parse_ibis_number("4.94066e-324"), std::numeric_limits<double>::denorm_min()));
    EXPECT_TRUE(same_bits(parse_ibis_number("9007199254740993"), strtod_of("9007199254740993")));
    EXPECT_TRUE(same_bits(parse_ibis_number("1.00000000000000011102230246251565404236316680908203125f"),
                          strtod_of("1.00000000000000011102230246251565404236316680908203125e-15")));
}

TEST(ParseIbisNumber, RefusesGarbledText)
{
    for (const char* text :
         {"1.2.3", "abc", "", "1e", "--1", "1..", "+-1", "1e+", "1E", ".", "+", "-", "e5", "E5", ".e1", " 1", "1 ",
          "1,5", "1.5%", "2#", "1/2", "1K", "1x", "1a", "1S", "1Meg", "1kk", "1mm", "1e3.5", "1e3e4", "0x10", "nan",
          "inf", "-inf", "NA", "na", "1eV", "1k V", "1\t", "\xb5"}) {
        EXPECT_THROW(parse_ibis_number(text), dd::Error) << "\"" << text << "\"";
    }
}

TEST(ParseIbisNumber, RefusesNumbersBeyondADouble)
{
    EXPECT_THROW(parse_ibis_number("1e309"), dd::Error);
    EXPECT_THROW(parse_ibis_number("1000e306"), dd::Error);
    EXPECT_THROW(parse_ibis_number("1e999999999999999999999"), dd::Error);
    EXPECT_THROW(parse_ibis_number("-180e306"), dd::Error);
    // below the smallest double is zero, as strtod has it
    EXPECT_EQ(parse_ibis_number("1e-999999999999999999999"), 0.0);
}

TEST(ParseIbisNumber, MessageNamesTheText)
{
    std::string message = dd::test::error_of([] { parse_ibis_number("1.2.3"); });
    EXPECT_NE(message.find("\"1.2.3\""), std::string::npos) << message;
    message = dd::test::error_of([] { parse_ibis_number("1K"); });
    EXPECT_NE(message.find("scaling factor"), std::string::npos) << message;
}

// write, read and write again: the same text, and the double of strtod on the written decimal
TEST(IbisNumberRoundTrip, TenThousandRandomDoubles)
{
    std::mt19937 random(20261220);
    std::uniform_real_distribution<double> mantissa(1.0, 10.0);
    std::uniform_int_distribution<int> decade(-30, 30);
    std::uniform_int_distribution<std::uint64_t> bits;
    std::bernoulli_distribution negative(0.5);

    int checked = 0;
    while (checked < 10000) {
        double value;
        if (checked % 4 == 3) {
            // any finite double, subnormals and the extremes included
            const std::uint64_t pattern = bits(random);
            std::memcpy(&value, &pattern, sizeof value);
            if (!std::isfinite(value))
                continue;
        } else {
            value = mantissa(random) * std::pow(10.0, decade(random));
            if (negative(random))
                value = -value;
        }
        const std::string written = ibis_number(value);
        const double read = parse_ibis_number(written);
        ASSERT_TRUE(same_bits(read, strtod_of(dd::test::e_form(written)))) << written;
        ASSERT_EQ(ibis_number(read), written) << value;
        // six digits: the written decimal is within half a unit of the sixth digit
        if (std::isnormal(value)) {
            ASSERT_LE(std::fabs(read - value), 5.00001e-6 * std::fabs(value)) << written;
        }
        ++checked;
    }
}

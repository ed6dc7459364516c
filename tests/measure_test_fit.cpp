#include "measure/fit.h"

#include "common/error.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <limits>

using dd::measure::band_fit;
using dd::measure::Fit;
using dd::measure::least_squares;
using dd::measure::psij_fit;

namespace {

const std::vector<double> study_vddq{2.55, 2.70, 2.85, 3.00, 3.15, 3.20, 3.25, 3.30,
                                     3.35, 3.40, 3.45, 3.60, 3.75, 3.90, 4.05};

// delay curve y = a (x - 3.3)^2 + b x
constexpr double curvature = 8;
constexpr double tilt = -3;
constexpr double h = 0.05;

std::vector<double> delay_curve(const std::vector<double>& x)
{
    std::vector<double> y;
    for (double value : x)
        y.push_back(curvature * (value - 3.3) * (value - 3.3) + tilt * value);
    return y;
}

}

// least squares

TEST(LeastSquares, ExactLine)
{
    Fit fit = least_squares({0, 1, 2, 3, 4}, {1, 3, 5, 7, 9});
    ASSERT_TRUE(fit.applicable) << fit.reason;
    EXPECT_NEAR(fit.slope, 2, 1e-12);
    EXPECT_NEAR(fit.intercept, 1, 1e-12);
    EXPECT_NEAR(fit.worst_residual, 0, 1e-12);
    EXPECT_EQ(fit.points, 5u);
}

TEST(LeastSquares, KnownData)
{
    // sxx = 5, sxy = 5.5, so slope = intercept = 1.1 and residuals are -0.1, 0.8, -1.3, 0.6
    Fit fit = least_squares({0, 1, 2, 3}, {1, 3, 2, 5});
    ASSERT_TRUE(fit.applicable) << fit.reason;
    EXPECT_NEAR(fit.slope, 1.1, 1e-12);
    EXPECT_NEAR(fit.intercept, 1.1, 1e-12);
    ASSERT_EQ(fit.residuals.size(), 4u);
    EXPECT_NEAR(fit.residuals[0], -0.1, 1e-12);
    EXPECT_NEAR(fit.residuals[1], 0.8, 1e-12);
    EXPECT_NEAR(fit.residuals[2], -1.3, 1e-12);
    EXPECT_NEAR(fit.residuals[3], 0.6, 1e-12);
    EXPECT_NEAR(fit.worst_residual, 1.3, 1e-12);
}

TEST(LeastSquares, InputOrderKept)
{
    Fit fit = least_squares({3, 2, 1, 0}, {5, 2, 3, 1});
    ASSERT_TRUE(fit.applicable) << fit.reason;
    EXPECT_NEAR(fit.slope, 1.1, 1e-12);
    ASSERT_EQ(fit.residuals.size(), 4u);
    EXPECT_NEAR(fit.residuals[0], 0.6, 1e-12);
    EXPECT_NEAR(fit.residuals[1], -1.3, 1e-12);
    EXPECT_NEAR(fit.residuals[2], 0.8, 1e-12);
    EXPECT_NEAR(fit.residuals[3], -0.1, 1e-12);
    EXPECT_NEAR(fit.worst_residual, 1.3, 1e-12);
}

TEST(LeastSquares, WorstResidualEitherSign)
{
    // residuals 0.5, -1, 0.5 then -0.5, 1, -0.5
    Fit dip = least_squares({0, 1, 2}, {0.5, 0, 2.5});
    Fit peak = least_squares({0, 1, 2}, {-0.5, 2, 1.5});
    ASSERT_TRUE(dip.applicable && peak.applicable);
    EXPECT_NEAR(dip.residuals[1], -1, 1e-12);
    EXPECT_NEAR(dip.worst_residual, 1, 1e-12);
    EXPECT_NEAR(peak.residuals[1], 1, 1e-12);
    EXPECT_NEAR(peak.worst_residual, 1, 1e-12);
}

TEST(LeastSquares, TooFewPoints)
{
    Fit fit = least_squares({1}, {2});
    EXPECT_FALSE(fit.applicable);
    EXPECT_EQ(fit.reason, "1 points, at least 2 needed");
    EXPECT_FALSE(least_squares({}, {}).applicable);
}

TEST(LeastSquares, AllXEqual)
{
    Fit fit = least_squares({0.1, 0.1, 0.1}, {1, 2, 3});
    EXPECT_FALSE(fit.applicable);
    EXPECT_EQ(fit.reason, "all 3 points share one x value");
}

TEST(LeastSquares, SizesDiffer)
{
    Fit fit = least_squares({0, 1, 2}, {0, 1});
    EXPECT_FALSE(fit.applicable);
    EXPECT_EQ(fit.reason, "3 x values but 2 y values");
}

TEST(LeastSquares, NonFiniteThrows)
{
    EXPECT_THROW(least_squares({0, 1, 2}, {0, std::numeric_limits<double>::quiet_NaN(), 2}), dd::Error);
    EXPECT_THROW(least_squares({0, std::numeric_limits<double>::infinity(), 2}, {0, 1, 2}), dd::Error);
}

// sweep rule

TEST(PsijFit, FourPoints)
{
    Fit fit = psij_fit({2.55, 3.05, 3.55, 4.05}, {1, 2, 3, 4}, 2.55, 4.05);
    EXPECT_FALSE(fit.applicable);
    EXPECT_EQ(fit.reason, "4 valid points, at least 5 needed");
}

TEST(PsijFit, JustUnderHalfSpan)
{
    Fit fit = psij_fit({3.0, 3.25, 3.5, 3.625, 3.75 - 1e-9}, {1, 2, 3, 4, 5}, 2.5, 4.0);
    EXPECT_FALSE(fit.applicable);
    EXPECT_EQ(fit.reason, "valid points cover 0.75 V of a 1.50 V span, at least half needed");

    Fit narrow = psij_fit({3.0, 3.1, 3.2, 3.3, 3.6}, {1, 2, 3, 4, 5}, 2.55, 4.05);
    EXPECT_EQ(narrow.reason, "valid points cover 0.60 V of a 1.50 V span, at least half needed");
}

TEST(PsijFit, ExactlyHalfSpan)
{
    Fit fit = psij_fit({3.0, 3.25, 3.5, 3.625, 3.75}, {10, 9.5, 9, 8.75, 8.5}, 2.5, 4.0);
    ASSERT_TRUE(fit.applicable) << fit.reason;
    EXPECT_NEAR(fit.slope, -2, 1e-12);
    EXPECT_NEAR(fit.intercept, 16, 1e-12);
}

TEST(PsijFit, StudyGridHalfSpan)
{
    std::vector<double> x{3.15, 3.45, 3.60, 3.75, 3.90};
    Fit fit = psij_fit(x, delay_curve(x), 2.55, 4.05);
    EXPECT_TRUE(fit.applicable) << fit.reason;
}

TEST(PsijFit, BadInput)
{
    EXPECT_FALSE(psij_fit({1, 2, 3, 4, 5}, {1, 2, 3, 4}, 1, 5).applicable);
    EXPECT_THROW(psij_fit({1, 2, 3, 4, 5}, {1, 2, 3, 4, 5}, 5, 1), dd::Error);
    EXPECT_THROW(psij_fit({1, 2, 3, 4, 5}, {1, 2, std::numeric_limits<double>::quiet_NaN(), 4, 5}, 1, 5),
                 dd::Error);
}

// band nonlinearity

TEST(BandFit, NarrowBandOfQuadratic)
{
    // u = (x - 3.3) / h runs -2..2, the line through a u^2 is flat at 2, so residuals are a h^2 (u^2 - 2)
    Fit fit = band_fit(study_vddq, delay_curve(study_vddq), 3.3, 0.1, 5);
    ASSERT_TRUE(fit.applicable) << fit.reason;
    EXPECT_EQ(fit.points, 5u);
    EXPECT_NEAR(fit.slope, tilt, 1e-12);

    double unit = curvature * h * h;
    std::vector<double> pattern{2, -1, -2, -1, 2};
    ASSERT_EQ(fit.residuals.size(), 5u);
    for (std::size_t i = 0; i < 5; ++i)
        EXPECT_NEAR(fit.residuals[i], pattern[i] * unit, 1e-12) << i;
    EXPECT_NEAR(fit.worst_residual, 2 * unit, 1e-12);
}

TEST(BandFit, WideBandOfQuadratic)
{
    // u = (x - 3.3) / h takes -6, -3, -2, -1, 0, 1, 2, 3, 6. the set is symmetric, so the line through
    // a u^2 is flat at the mean of u^2, which is 100 / 9. residuals are a h^2 (u^2 - 100 / 9), that is
    // a h^2 / 9 times {224, -19, -64, -91, -100, -91, -64, -19, 224}, and the worst is 224 a h^2 / 9
    Fit fit = band_fit(study_vddq, delay_curve(study_vddq), 3.3, 0.3, 9);
    ASSERT_TRUE(fit.applicable) << fit.reason;
    EXPECT_EQ(fit.points, 9u);
    EXPECT_NEAR(fit.slope, tilt, 1e-12);

    double unit = curvature * h * h / 9;
    std::vector<double> pattern{224, -19, -64, -91, -100, -91, -64, -19, 224};
    ASSERT_EQ(fit.residuals.size(), 9u);
    for (std::size_t i = 0; i < 9; ++i)
        EXPECT_NEAR(fit.residuals[i], pattern[i] * unit, 1e-12) << i;
    EXPECT_NEAR(fit.worst_residual, 224 * unit, 1e-12);
}

TEST(BandFit, FullSpanCurvature)
{
    // over the span u takes 0, +-1, +-2, +-3, +-6, +-9, +-12, +-15 with mean u^2 = 1000 / 15, so the
    // worst residual is a h^2 (225 - 200 / 3) = 475 a h^2 / 3, about 79 times the narrow band's
    Fit span = least_squares(study_vddq, delay_curve(study_vddq));
    Fit band = band_fit(study_vddq, delay_curve(study_vddq), 3.3, 0.1, 5);
    ASSERT_TRUE(span.applicable && band.applicable);
    EXPECT_NEAR(span.slope, tilt, 1e-12);
    EXPECT_NEAR(span.worst_residual, 475 * curvature * h * h / 3, 1e-12);
    EXPECT_NEAR(span.residuals.front(), span.residuals.back(), 1e-12);
    EXPECT_GT(span.worst_residual, 50 * band.worst_residual);
}

TEST(BandFit, PointMissing)
{
    std::vector<double> x = study_vddq;
    x.erase(std::find(x.begin(), x.end(), 3.25));
    Fit fit = band_fit(x, delay_curve(x), 3.3, 0.1, 5);
    EXPECT_FALSE(fit.applicable);
    EXPECT_EQ(fit.reason, "4 of 5 points within 3.30 V +- 100 mV, 1 missing");

    Fit wide = band_fit(x, delay_curve(x), 3.3, 0.3, 9);
    EXPECT_FALSE(wide.applicable);
    EXPECT_EQ(wide.reason, "8 of 9 points within 3.30 V +- 300 mV, 1 missing");
}

TEST(BandFit, EdgeOfBand)
{
    // a point 1 uV past the edge is left out, one 0.5 nV past it is taken
    std::vector<double> outside = study_vddq;
    outside.push_back(3.4 + 1e-6);
    EXPECT_TRUE(band_fit(outside, delay_curve(outside), 3.3, 0.1, 5).applicable);

    std::vector<double> inside = study_vddq;
    inside.push_back(3.4 + 0.5e-9);
    Fit fit = band_fit(inside, delay_curve(inside), 3.3, 0.1, 5);
    EXPECT_FALSE(fit.applicable);
    EXPECT_EQ(fit.reason, "6 points within 3.30 V +- 100 mV where 5 were expected");
}

TEST(BandFit, BadInput)
{
    EXPECT_FALSE(band_fit({3.2, 3.3, 3.4}, {1, 2}, 3.3, 0.1, 3).applicable);
    EXPECT_THROW(band_fit({3.2, 3.3, 3.4}, {1, 2, 3}, 3.3, -0.1, 3), dd::Error);
    EXPECT_THROW(band_fit({3.2, 3.3, 3.4}, {1, std::numeric_limits<double>::quiet_NaN(), 3}, 3.3, 0.1, 3),
                 dd::Error);
}

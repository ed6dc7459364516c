#include "measure/fit.h"

#include "common/error.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace dd::measure {

namespace {

constexpr std::size_t psij_min_points = 5;

// grid voltages such as 3.2 and 3.4 sit a few ulp either side of nominal +- 100 mV
constexpr double band_rounding = 1e-9;

void check_finite(const std::vector<double>& values, const char* what)
{
    for (std::size_t i = 0; i < values.size(); ++i)
        if (!std::isfinite(values[i]))
            throw Error(std::string(what) + "[" + std::to_string(i) + "] is not a finite number");
}

void check_finite(double value, const char* what)
{
    if (!std::isfinite(value))
        throw Error(std::string(what) + " is not a finite number");
}

std::string format(const char* pattern, double first, double second)
{
    char text[128];
    std::snprintf(text, sizeof text, pattern, first, second);
    return text;
}

Fit not_applicable(std::string reason, std::size_t points)
{
    Fit fit;
    fit.reason = std::move(reason);
    fit.points = points;
    return fit;
}

}

Fit least_squares(const std::vector<double>& x, const std::vector<double>& y)
{
    check_finite(x, "x");
    check_finite(y, "y");

    if (x.size() != y.size())
        return not_applicable(std::to_string(x.size()) + " x values but " + std::to_string(y.size()) + " y values",
                              std::min(x.size(), y.size()));
    std::size_t n = x.size();
    if (n < 2)
        return not_applicable(std::to_string(n) + " points, at least 2 needed", n);
    if (std::all_of(x.begin(), x.end(), [&](double value) { return value == x.front(); }))
        return not_applicable("all " + std::to_string(n) + " points share one x value", n);

    // centred sums
    double x_mean = 0;
    double y_mean = 0;
    for (std::size_t i = 0; i < n; ++i) {
        x_mean += x[i];
        y_mean += y[i];
    }
    x_mean /= n;
    y_mean /= n;

    double sxx = 0;
    double sxy = 0;
    for (std::size_t i = 0; i < n; ++i) {
        sxx += (x[i] - x_mean) * (x[i] - x_mean);
        sxy += (x[i] - x_mean) * (y[i] - y_mean);
    }

    Fit fit;
    fit.applicable = true;
    fit.points = n;
    fit.slope = sxy / sxx;
    fit.intercept = y_mean - fit.slope * x_mean;

    // residuals
    fit.residuals.reserve(n);
    for (std::size_t i = 0; i < n; ++i) {
        double residual = y[i] - (fit.intercept + fit.slope * x[i]);
        fit.residuals.push_back(residual);
        fit.worst_residual = std::max(fit.worst_residual, std::abs(residual));
    }
    return fit;
}

Fit psij_fit(const std::vector<double>& x, const std::vector<double>& y, double span_low, double span_high)
{
    check_finite(x, "x");
    check_finite(y, "y");
    check_finite(span_low, "span start");
    check_finite(span_high, "span end");
    if (span_high <= span_low)
        throw Error(format("sweep span from %.2f V to %.2f V is empty", span_low, span_high));

    if (x.size() != y.size())
        return least_squares(x, y);
    std::size_t n = x.size();
    if (n < psij_min_points)
        return not_applicable(std::to_string(n) + " valid points, at least " + std::to_string(psij_min_points) +
                                  " needed",
                              n);

    auto [lowest, highest] = std::minmax_element(x.begin(), x.end());
    double cover = *highest - *lowest;
    double span = span_high - span_low;
    if (cover < 0.5 * span)
        return not_applicable(format("valid points cover %.2f V of a %.2f V span, at least half needed", cover, span),
                              n);

    return least_squares(x, y);
}

Fit band_fit(const std::vector<double>& x, const std::vector<double>& y, double centre, double half_width,
             std::size_t expected_points)
{
    check_finite(x, "x");
    check_finite(y, "y");
    check_finite(centre, "band centre");
    check_finite(half_width, "band half width");
    if (half_width < 0)
        throw Error("band half width is negative");
    if (expected_points < 2)
        throw Error("a band fit needs at least 2 expected points");

    if (x.size() != y.size())
        return least_squares(x, y);

    // band points
    std::vector<double> band_x;
    std::vector<double> band_y;
    for (std::size_t i = 0; i < x.size(); ++i) {
        if (std::abs(x[i] - centre) <= half_width + band_rounding) {
            band_x.push_back(x[i]);
            band_y.push_back(y[i]);
        }
    }

    std::size_t found = band_x.size();
    std::string band = format("%.2f V +- %.0f mV", centre, half_width * 1e3);
    if (found < expected_points)
        return not_applicable(std::to_string(found) + " of " + std::to_string(expected_points) + " points within " +
                                  band + ", " + std::to_string(expected_points - found) + " missing",
                              found);
    if (found > expected_points)
        return not_applicable(std::to_string(found) + " points within " + band + " where " +
                                  std::to_string(expected_points) + " were expected",
                              found);

    return least_squares(band_x, band_y);
}

}

#pragma once

#include <string>
#include <vector>

namespace dd::measure {

struct Fit {
    bool applicable = false;
    std::string reason;               // why the fit is not applicable
    double slope = 0;                 // y units per x unit
    double intercept = 0;
    std::vector<double> residuals;    // y - (intercept + slope x), in input order
    double worst_residual = 0;        // largest magnitude of the residuals
    std::size_t points = 0;
};

// least-squares line through (x, y); at least two points with distinct x, else not applicable
Fit least_squares(const std::vector<double>& x, const std::vector<double>& y);

// the sweep rule: at least five points covering at least half of [span_low, span_high]
Fit psij_fit(const std::vector<double>& x, const std::vector<double>& y, double span_low, double span_high);

// a line fitted to the points within centre +- half_width alone; worst_residual is the band nonlinearity.
// needs every point of the band that the caller expects (expected_points), else not applicable
Fit band_fit(const std::vector<double>& x, const std::vector<double>& y, double centre, double half_width,
             std::size_t expected_points);

}

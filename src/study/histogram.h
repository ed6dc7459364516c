#pragma once

#include "study/tracking.h"

#include <string>
#include <vector>

namespace dd::study {

struct Histogram {
    double low = 0;                      // lower edge of the first bin
    double width = 0;
    std::vector<std::size_t> counts;     // the end bins include the under- and overflow
    std::size_t underflow = 0;           // values below low
    std::size_t overflow = 0;            // values at or above the upper edge of the last bin

    double edge(std::size_t index) const { return low + static_cast<double>(index) * width; }
    double high() const { return edge(counts.size()); }
    std::size_t total() const;
};

// bin i holds edge(i) <= value < edge(i + 1), so a value on an edge goes to the bin above it.
// Values outside the range are counted in the end bins. Throws on a value that is not finite,
// a width that is not positive and finite, or no bins
Histogram bin_values(const std::vector<double>& values, double low, double width, std::size_t bins);

// tracking errors are binned in 25 ps/V bins from -750 ps/V to +750 ps/V at every run, so that
// runs compare bin by bin
constexpr double tracking_bin_width = 25.0;
constexpr double tracking_low = -750.0;
constexpr std::size_t tracking_bins = 60;

// the applicable tracking errors of one method and edge, ps/V
std::vector<double> tracking_errors(const std::vector<TrackingFigure>& figures, StudyMethod method, measure::Edge edge);

// '#' comment lines, then one line a bin: lower edge, upper edge, count
std::string histogram_data(const Histogram& histogram, const std::string& title);

// one corner's bars in a histogram of several corners, all binned alike
struct HistogramSeries {
    std::string corner;
    Histogram histogram;
    std::string data_file;
    std::size_t left_out = 0;        // figures that are not applicable
};

// an SVG with the series' boxes side by side in every bin, each corner in a colour of its own, and
// in the legend each corner's total, under- and overflow and figures left out, and the bin width.
// Throws on no series and on series binned differently
std::string histogram_script(const std::vector<HistogramSeries>& series, const std::string& image_file,
                             const std::string& title, const std::string& x_label);

// for every tracking method and edge, tracking_<method>_<edge>.svg and its .gp in folder, with a
// series for each corner of the figures in the order tt, ss, ff and the corners and run in the
// title, and tracking_<corner>_<method>_<edge>.dat for each series; returns the SVG file names.
// Throws on no figure, a figure without a corner, and when gnuplot is missing, fails or leaves no SVG
std::vector<std::string> plot_tracking(const std::vector<TrackingFigure>& figures, const std::string& folder,
                                       const std::string& run_id);

}

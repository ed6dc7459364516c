#include "study/histogram.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>

namespace dd::study {

using bench::corner_names;

namespace {

using measure::Edge;

// gnuplot takes a doubled quote as one quote inside single quotes
std::string quoted(const std::string& text)
{
    std::string out = "'";
    for (char c : text)
        out += c == '\'' ? std::string("''") : std::string(1, c);
    return out + "'";
}

std::string shell_quoted(const std::string& text)
{
    std::string out = "'";
    for (char c : text)
        out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

std::string range_note(const Histogram& histogram)
{
    return std::to_string(histogram.underflow) + " below " + figure_number(histogram.low) + " ps/V, " + std::to_string(histogram.overflow)
           + " at or above " + figure_number(histogram.high()) + " ps/V";
}

}

std::size_t Histogram::total() const
{
    std::size_t sum = 0;
    for (std::size_t count : counts)
        sum += count;
    return sum;
}

Histogram bin_values(const std::vector<double>& values, double low, double width, std::size_t bins)
{
    if (!std::isfinite(low) || !std::isfinite(width) || width <= 0)
        throw Error("histogram bins need a finite lower edge and a positive width, got " + figure_number(low) + " and "
                    + figure_number(width));
    if (bins == 0)
        throw Error("a histogram needs at least one bin");

    Histogram histogram;
    histogram.low = low;
    histogram.width = width;
    histogram.counts.assign(bins, 0);
    for (std::size_t i = 0; i < values.size(); ++i) {
        double value = values[i];
        if (!std::isfinite(value))
            throw Error("histogram value " + std::to_string(i) + " is not a finite number");
        if (value < low) {
            ++histogram.underflow;
            ++histogram.counts.front();
            continue;
        }
        if (value >= histogram.high()) {
            ++histogram.overflow;
            ++histogram.counts.back();
            continue;
        }

        // the division can land a value on an edge one bin low or high, so the bin is settled
        // against the same edges that the data file prints
        std::size_t index = std::min(bins - 1, static_cast<std::size_t>(std::floor((value - low) / width)));
        while (index + 1 < bins && value >= histogram.edge(index + 1))
            ++index;
        while (index > 0 && value < histogram.edge(index))
            --index;
        ++histogram.counts[index];
    }
    return histogram;
}

std::vector<double> tracking_errors(const std::vector<TrackingFigure>& figures, StudyMethod method, Edge edge)
{
    std::vector<double> errors;
    for (const TrackingFigure& figure : figures) {
        if (figure.method == method && figure.edge == edge && figure.applicable)
            errors.push_back(figure.error);
    }
    return errors;
}

std::string histogram_data(const Histogram& histogram, const std::string& title)
{
    std::ostringstream data;
    data << "# " << title << "\n";
    data << "# bins of " << figure_number(histogram.width) << " ps/V, a value on a bin edge is counted in the bin above it\n";
    data << "# " << histogram.total() << " values, the end bins include " << range_note(histogram) << "\n";
    data << "# low_ps_per_v high_ps_per_v count\n";
    for (std::size_t i = 0; i < histogram.counts.size(); ++i)
        data << figure_number(histogram.edge(i)) << " " << figure_number(histogram.edge(i + 1)) << " " << histogram.counts[i] << "\n";
    return data.str();
}

namespace {

// each corner keeps its colour whichever corners a run holds
std::string corner_colour(const std::string& corner)
{
    if (corner == "ss")
        return "#c04030";
    if (corner == "ff")
        return "#30a050";
    return "#3060a0";
}

}

std::string histogram_script(const std::vector<HistogramSeries>& series, const std::string& image_file, const std::string& title,
                             const std::string& x_label)
{
    if (series.empty())
        throw Error("a histogram needs at least one series");
    const Histogram& first = series.front().histogram;
    std::size_t tallest = 0;
    for (const HistogramSeries& item : series) {
        const Histogram& histogram = item.histogram;
        if (histogram.low != first.low || histogram.width != first.width || histogram.counts.size() != first.counts.size())
            throw Error("the " + item.corner + " series of '" + title + "' is binned apart from the " + series.front().corner + " series");
        for (std::size_t count : histogram.counts)
            tallest = std::max(tallest, count);
    }

    // gnuplot drops a key that does not fit, so it is kept short and given room above the boxes
    std::size_t top = tallest + std::max<std::size_t>(3, (tallest * (6 + 2 * series.size()) + 9) / 10);

    double share = first.width / static_cast<double>(series.size());
    std::ostringstream script;
    script << "set terminal svg size 900,540 font 'Helvetica,11'\n"
           << "set termoption noenhanced\n"
           << "set output " << quoted(image_file) << "\n"
           << "set title " << quoted(title) << "\n"
           << "set xlabel " << quoted(x_label) << "\n"
           << "set ylabel 'figures'\n"
           << "set xrange [" << figure_number(first.low) << ":" << figure_number(first.high()) << "]\n"
           << "set yrange [0:" << top << "]\n"
           << (top <= 10 ? "set ytics 1\n" : "")
           << "set grid ytics\n"
           << "set key top right Left reverse box opaque\n"
           << "set style fill solid 0.5 border\n"
           << "set boxwidth " << figure_number(share) << " absolute\n"
           << "plot ";
    for (std::size_t i = 0; i < series.size(); ++i) {
        const HistogramSeries& item = series[i];
        std::string offset = figure_number(share * (static_cast<double>(i) + 0.5));
        script << quoted(item.data_file) << " using ($1+" << offset << "):3 with boxes linecolor rgb '" << corner_colour(item.corner)
               << "' title "
               << quoted(item.corner + ": " + std::to_string(item.histogram.total()) + (item.histogram.total() == 1 ? " figure, " : " figures, ")
                         + range_note(item.histogram) + ", "
                         + std::to_string(item.left_out) + " not applicable")
               << ", \\\n     ";
    }
    script << "keyentry title " << quoted("bins of " + figure_number(first.width) + " ps/V, under- and overflow counted in the end bins")
           << "\n";
    return script.str();
}

std::vector<std::string> plot_tracking(const std::vector<TrackingFigure>& figures, const std::string& folder,
                                       const std::string& run_id)
{
    if (std::system("command -v gnuplot >/dev/null 2>&1") != 0)
        throw Error("gnuplot is not installed; the tracking histograms need it (apt-get install gnuplot-nox)");
    if (figures.empty())
        throw Error("no tracking figure was given to draw");

    std::vector<std::string> corners;
    for (const std::string& corner : corner_names()) {
        if (std::any_of(figures.begin(), figures.end(), [&](const TrackingFigure& figure) { return figure.corner == corner; }))
            corners.push_back(corner);
    }
    for (const TrackingFigure& figure : figures) {
        if (std::find(corners.begin(), corners.end(), figure.corner) == corners.end())
            throw Error("tracking figure of " + figure.pad + " at "
                        + (figure.corner.empty() ? std::string("no corner") : "corner '" + figure.corner + "'")
                        + ", which is not one of tt, ss and ff");
    }
    std::string corner_text;
    for (std::size_t i = 0; i < corners.size(); ++i)
        corner_text += (i == 0 ? "" : i + 1 == corners.size() ? " and " : ", ") + corners[i];

    std::vector<std::string> images;
    for (StudyMethod method : tracking_methods) {
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            std::string name = std::string(study_method_name(method)) + "_" + measure::edge_name(edge);
            std::string stem = folder + "/tracking_" + name;
            std::string title = std::string("tracking of (") + study_method_name(method) + ") against (c), "
                                + (edge == Edge::Rise ? "pull-up (rise)" : "pull-down (fall)") + " edge, " + corner_text + ", run " + run_id;

            std::vector<HistogramSeries> series;
            for (const std::string& corner : corners) {
                std::vector<TrackingFigure> at_corner = figures_at(figures, corner);
                HistogramSeries item;
                item.corner = corner;
                item.histogram = bin_values(tracking_errors(at_corner, method, edge), tracking_low, tracking_bin_width, tracking_bins);
                item.data_file = folder + "/tracking_" + corner + "_" + name + ".dat";
                item.left_out = tracking_summary(at_corner, method, edge).not_applicable;
                write_file(item.data_file, histogram_data(item.histogram, title + ", corner " + corner));
                series.push_back(item);
            }
            write_file(stem + ".gp", histogram_script(series, stem + ".svg", title,
                                                      std::string("slope of (") + study_method_name(method) + ") less slope of (c) (ps/V)"));

            // a stale image must not pass for a new one
            std::error_code ignored;
            std::filesystem::remove(stem + ".svg", ignored);
            std::string command = "gnuplot " + shell_quoted(stem + ".gp") + " 2>&1";
            if (std::system(command.c_str()) != 0)
                throw Error("gnuplot failed on " + stem + ".gp");
            if (!file_exists(stem + ".svg") || std::filesystem::file_size(stem + ".svg") == 0)
                throw Error("gnuplot left no image from " + stem + ".gp");
            images.push_back(std::filesystem::path(stem).filename().string() + ".svg");
        }
    }
    return images;
}

}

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

std::string histogram_script(const Histogram& histogram, const std::string& data_file, const std::string& image_file,
                             const std::string& title, const std::string& x_label, std::size_t left_out)
{
    std::size_t tallest = histogram.counts.empty() ? 0 : *std::max_element(histogram.counts.begin(), histogram.counts.end());

    // gnuplot drops a key that does not fit, so it is kept short and given room above the boxes
    std::size_t top = tallest + std::max<std::size_t>(3, (tallest * 6 + 9) / 10);

    std::ostringstream script;
    script << "set terminal svg size 900,540 font 'Helvetica,11'\n"
           << "set termoption noenhanced\n"
           << "set output " << quoted(image_file) << "\n"
           << "set title " << quoted(title) << "\n"
           << "set xlabel " << quoted(x_label) << "\n"
           << "set ylabel 'figures'\n"
           << "set xrange [" << figure_number(histogram.low) << ":" << figure_number(histogram.high()) << "]\n"
           << "set yrange [0:" << top << "]\n"
           << (top <= 10 ? "set ytics 1\n" : "")
           << "set grid ytics\n"
           << "set key top right Left reverse box opaque\n"
           << "set style fill solid 0.5 border\n"
           << "set boxwidth " << figure_number(histogram.width) << " absolute\n"
           << "plot " << quoted(data_file) << " using (($1+$2)/2):3 with boxes linecolor rgb '#3060a0' title "
           << quoted(std::to_string(histogram.total()) + " figures in bins of " + figure_number(histogram.width) + " ps/V") << ", \\\n"
           << "     keyentry title 'under- and overflow counted in the end bins', \\\n"
           << "     keyentry title " << quoted(range_note(histogram)) << ", \\\n"
           << "     keyentry title " << quoted(std::to_string(left_out) + " not applicable, left out") << "\n";
    return script.str();
}

std::vector<std::string> plot_tracking(const std::vector<TrackingFigure>& figures, const std::string& folder,
                                       const std::string& run_id)
{
    if (std::system("command -v gnuplot >/dev/null 2>&1") != 0)
        throw Error("gnuplot is not installed; the tracking histograms need it (apt-get install gnuplot-nox)");

    std::vector<std::string> images;
    for (StudyMethod method : tracking_methods) {
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            std::string name = std::string(study_method_name(method));
            std::string stem = folder + "/tracking_" + name + "_" + measure::edge_name(edge);
            std::string title = "tracking of (" + name + ") against (c), " + (edge == Edge::Rise ? "pull-up (rise)" : "pull-down (fall)")
                                + " edge, run " + run_id;
            Histogram histogram = bin_values(tracking_errors(figures, method, edge), tracking_low, tracking_bin_width, tracking_bins);
            std::size_t left_out = tracking_summary(figures, method, edge).not_applicable;

            write_file(stem + ".dat", histogram_data(histogram, title));
            write_file(stem + ".gp", histogram_script(histogram, stem + ".dat", stem + ".svg", title,
                                                      "slope of (" + name + ") less slope of (c) (ps/V)", left_out));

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

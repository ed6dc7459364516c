#include "common/files.h"
#include "study/histogram.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <sstream>

namespace fs = std::filesystem;
using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using measure::Edge;
using dd::test::error_of;

namespace {

std::vector<std::size_t> counts(std::initializer_list<std::size_t> list)
{
    return std::vector<std::size_t>(list);
}

TrackingFigure figure_of(const std::string& pad, StudyMethod method, Edge edge, double error, const std::string& corner = "tt")
{
    TrackingFigure figure;
    figure.corner = corner;
    figure.pad = pad;
    figure.method = method;
    figure.edge = edge;
    figure.applicable = true;
    figure.error = error;
    return figure;
}

struct Bin {
    double low;
    double high;
    std::size_t count;
};

// the rows of a .dat file as a second reader takes them, failing on any other line
std::vector<Bin> read_bins(const std::string& path)
{
    std::vector<Bin> bins;
    std::istringstream lines(read_file(path));
    for (std::string line; std::getline(lines, line);) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        Bin bin{};
        std::string rest;
        if (!(fields >> bin.low >> bin.high >> bin.count) || (fields >> rest))
            throw Error(path + ": unread line '" + line + "'");
        bins.push_back(bin);
    }
    return bins;
}

// PATH for the length of one test
class PathFor {
public:
    explicit PathFor(const std::string& path) : saved_(std::getenv("PATH") ? std::getenv("PATH") : "")
    {
        setenv("PATH", path.c_str(), 1);
    }
    ~PathFor() { setenv("PATH", saved_.c_str(), 1); }

private:
    std::string saved_;
};

void write_stand_in(const std::string& folder, const std::string& body)
{
    std::string path = folder + "/gnuplot";
    write_file(path, "#!/bin/sh\n" + body + "\n");
    fs::permissions(path, fs::perms::owner_all);
}

}

// binning

TEST(HistogramBins, ValueOnAnEdgeGoesToTheBinAbove)
{
    Histogram histogram = bin_values({10, 20}, 0, 10, 3);
    EXPECT_EQ(histogram.counts, counts({0, 1, 1}));
    EXPECT_EQ(histogram.underflow, 0u);
    EXPECT_EQ(histogram.overflow, 0u);

    EXPECT_EQ(bin_values({0}, 0, 10, 3).counts, counts({1, 0, 0}));
    EXPECT_EQ(bin_values({9.999}, 0, 10, 3).counts, counts({1, 0, 0}));

    // edges that binary fractions cannot hold
    Histogram fine = bin_values({}, 0.1, 0.1, 10);
    for (std::size_t i = 1; i < 10; ++i) {
        Histogram one = bin_values({fine.edge(i)}, 0.1, 0.1, 10);
        EXPECT_EQ(one.counts[i], 1u) << "edge " << i;
    }
}

TEST(HistogramBins, JustPastEachEndIsCountedInTheEndBins)
{
    Histogram below = bin_values({-0.001}, 0, 10, 3);
    EXPECT_EQ(below.counts, counts({1, 0, 0}));
    EXPECT_EQ(below.underflow, 1u);
    EXPECT_EQ(below.overflow, 0u);

    Histogram top = bin_values({30}, 0, 10, 3);
    EXPECT_EQ(top.counts, counts({0, 0, 1}));
    EXPECT_EQ(top.overflow, 1u);

    Histogram inside = bin_values({29.999}, 0, 10, 3);
    EXPECT_EQ(inside.counts, counts({0, 0, 1}));
    EXPECT_EQ(inside.overflow, 0u);

    Histogram both = bin_values({-1e9, 1e9, 5, 25}, 0, 10, 3);
    EXPECT_EQ(both.counts, counts({2, 0, 2}));
    EXPECT_EQ(both.underflow, 1u);
    EXPECT_EQ(both.overflow, 1u);
    EXPECT_EQ(both.total(), 4u);
}

TEST(HistogramBins, EmptySet)
{
    Histogram histogram = bin_values({}, tracking_low, tracking_bin_width, tracking_bins);
    EXPECT_EQ(histogram.counts, std::vector<std::size_t>(tracking_bins, 0));
    EXPECT_EQ(histogram.total(), 0u);
    EXPECT_EQ(histogram.high(), 750);
}

TEST(HistogramBins, GarbledInputFails)
{
    EXPECT_EQ(error_of([] { bin_values({1, std::nan("")}, 0, 10, 3); }), "histogram value 1 is not a finite number");
    EXPECT_EQ(error_of([] { bin_values({1}, 0, 0, 3); }), "histogram bins need a finite lower edge and a positive width, got 0 and 0");
    EXPECT_EQ(error_of([] { bin_values({1}, 0, 10, 0); }), "a histogram needs at least one bin");
}

TEST(HistogramBins, TrackingErrorsOfOneMethodAndEdge)
{
    std::vector<TrackingFigure> figures = {figure_of("p1", StudyMethod::A, Edge::Rise, 5), figure_of("p2", StudyMethod::A, Edge::Fall, 6),
                                           figure_of("p3", StudyMethod::B, Edge::Rise, 7), figure_of("p4", StudyMethod::A, Edge::Rise, 8)};
    figures[3].applicable = false;
    EXPECT_EQ(tracking_errors(figures, StudyMethod::A, Edge::Rise), std::vector<double>{5});
}

// drawing

TEST(TrackingHistograms, GnuplotDrawsEveryMethodAndEdge)
{
    std::string folder = dd::test::scratch_dir("tracking_histograms");
    std::vector<TrackingFigure> figures = {figure_of("p1", StudyMethod::A, Edge::Rise, 30), figure_of("p2", StudyMethod::A, Edge::Rise, 49.9),
                                           figure_of("p3", StudyMethod::A, Edge::Rise, -25), figure_of("p4", StudyMethod::A, Edge::Rise, 900),
                                           figure_of("p5", StudyMethod::A, Edge::Rise, -751), figure_of("p6", StudyMethod::A, Edge::Rise, 0)};
    figures.push_back(figure_of("p7", StudyMethod::A, Edge::Rise, 0));
    figures.back().applicable = false;
    figures.push_back(figure_of("p1", StudyMethod::DB, Edge::Fall, 12));

    std::vector<std::string> images = plot_tracking(figures, folder, "run-7");
    ASSERT_EQ(images.size(), 8u);
    EXPECT_EQ(images.front(), "tracking_a_rise.svg");
    EXPECT_EQ(images.back(), "tracking_d-b_fall.svg");
    for (const std::string& image : images) {
        ASSERT_TRUE(file_exists(folder + "/" + image)) << image;
        EXPECT_GT(fs::file_size(folder + "/" + image), 0u);
    }
    std::string svg = read_file(folder + "/tracking_a_rise.svg");
    EXPECT_NE(svg.find("tt, run run-7"), std::string::npos);
    EXPECT_NE(svg.find("under- and overflow counted in the end bins"), std::string::npos);

    std::vector<Bin> bins = read_bins(folder + "/tracking_tt_a_rise.dat");
    ASSERT_EQ(bins.size(), tracking_bins);
    std::map<double, std::size_t> by_low;
    std::size_t total = 0;
    for (const Bin& bin : bins) {
        EXPECT_DOUBLE_EQ(bin.high - bin.low, tracking_bin_width);
        by_low[bin.low] = bin.count;
        total += bin.count;
    }
    EXPECT_EQ(total, 6u);
    EXPECT_EQ(by_low[25], 2u);
    EXPECT_EQ(by_low[-25], 1u);
    EXPECT_EQ(by_low[0], 1u);
    EXPECT_EQ(by_low[-750], 1u);
    EXPECT_EQ(by_low[725], 1u);

    std::vector<Bin> other = read_bins(folder + "/tracking_tt_d-b_fall.dat");
    std::size_t other_total = 0;
    for (const Bin& bin : other)
        other_total += bin.count;
    EXPECT_EQ(other_total, 1u);

    std::size_t empty_total = 0;
    for (const Bin& bin : read_bins(folder + "/tracking_tt_b_rise.dat"))
        empty_total += bin.count;
    EXPECT_EQ(empty_total, 0u);
}

TEST(TrackingHistograms, MissingGnuplotFails)
{
    std::string folder = dd::test::scratch_dir("tracking_no_gnuplot");
    PathFor path(folder);
    EXPECT_EQ(error_of([&] { plot_tracking({}, folder, "run"); }),
              "gnuplot is not installed; the tracking histograms need it (apt-get install gnuplot-nox)");
}

TEST(TrackingHistograms, FailingGnuplotFails)
{
    std::string folder = dd::test::scratch_dir("tracking_failing_gnuplot");
    write_stand_in(folder, "exit 1");
    PathFor path(folder + ":" + std::getenv("PATH"));
    EXPECT_EQ(error_of([&] { plot_tracking({figure_of("p1", StudyMethod::A, Edge::Rise, 5)}, folder, "run"); }),
              "gnuplot failed on " + folder + "/tracking_a_rise.gp");
}

TEST(TrackingHistograms, GnuplotWithoutAnImageFails)
{
    std::string folder = dd::test::scratch_dir("tracking_silent_gnuplot");
    write_file(folder + "/tracking_a_rise.svg", "<svg>stale</svg>\n");
    write_stand_in(folder, "exit 0");
    PathFor path(folder + ":" + std::getenv("PATH"));
    EXPECT_EQ(error_of([&] { plot_tracking({figure_of("p1", StudyMethod::A, Edge::Rise, 5)}, folder, "run"); }),
              "gnuplot left no image from " + folder + "/tracking_a_rise.gp");
}

// the corners as bar series of one image for each method and edge, in the order tt, ss, ff
// whichever order the figures come in
TEST(TrackingHistograms, CornersAsBarSeriesOfOneImage)
{
    std::vector<TrackingFigure> figures = {figure_of("p1", StudyMethod::A, Edge::Rise, 30, "ff"), figure_of("p2", StudyMethod::A, Edge::Rise, 60, "ff"),
                                           figure_of("p1", StudyMethod::A, Edge::Rise, -30, "tt"), figure_of("p1", StudyMethod::A, Edge::Rise, 0, "ss"),
                                           figure_of("p2", StudyMethod::A, Edge::Rise, 5, "ss")};
    figures.back().applicable = false;

    std::string scripts[2];
    for (int order = 0; order < 2; ++order) {
        std::string folder = dd::test::scratch_dir("tracking_corners");
        std::vector<std::string> images = plot_tracking(figures, folder, "run-8");
        ASSERT_EQ(images.size(), 8u);
        EXPECT_EQ(images.front(), "tracking_a_rise.svg");

        auto total = [&](const std::string& corner) {
            std::size_t sum = 0;
            for (const Bin& bin : read_bins(folder + "/tracking_" + corner + "_a_rise.dat"))
                sum += bin.count;
            return sum;
        };
        EXPECT_EQ(total("tt"), 1u);
        EXPECT_EQ(total("ss"), 1u);
        EXPECT_EQ(total("ff"), 2u);
        EXPECT_EQ(read_bins(folder + "/tracking_ff_a_rise.dat")[static_cast<std::size_t>((60 + 750) / 25)].count, 1u);
        EXPECT_EQ(read_bins(folder + "/tracking_tt_a_rise.dat")[static_cast<std::size_t>((-30 + 750) / 25)].count, 1u);

        std::string script = read_file(folder + "/tracking_a_rise.gp");
        std::size_t typical = script.find("tracking_tt_a_rise.dat' using ($1+4.16667):3");
        std::size_t slow = script.find("tracking_ss_a_rise.dat' using ($1+12.5):3");
        std::size_t fast = script.find("tracking_ff_a_rise.dat' using ($1+20.8333):3");
        ASSERT_NE(typical, std::string::npos) << script;
        ASSERT_NE(slow, std::string::npos) << script;
        ASSERT_NE(fast, std::string::npos) << script;
        EXPECT_LT(typical, slow);
        EXPECT_LT(slow, fast);
        EXPECT_NE(script.find("set boxwidth 8.33333 absolute"), std::string::npos) << script;
        EXPECT_NE(script.find("'ss: 1 figure, 0 below -750 ps/V, 0 at or above 750 ps/V, 1 not applicable'"), std::string::npos) << script;
        std::string svg = read_file(folder + "/tracking_a_rise.svg");
        EXPECT_NE(svg.find("tt, ss and ff, run run-8"), std::string::npos);
        scripts[order] = script.substr(script.find("set title"));
        std::reverse(figures.begin(), figures.end());
    }
    EXPECT_EQ(scripts[0], scripts[1]);
}

TEST(TrackingHistograms, FiguresWithoutAKnownCornerFail)
{
    std::string folder = dd::test::scratch_dir("tracking_no_corner");
    EXPECT_EQ(error_of([&] { plot_tracking({}, folder, "run"); }), "no tracking figure was given to draw");
    EXPECT_EQ(error_of([&] { plot_tracking({figure_of("p1", StudyMethod::A, Edge::Rise, 5, "")}, folder, "run"); }),
              "tracking figure of p1 at no corner, which is not one of tt, ss and ff");
    EXPECT_EQ(error_of([&] { plot_tracking({figure_of("p1", StudyMethod::A, Edge::Rise, 5, "nokit")}, folder, "run"); }),
              "tracking figure of p1 at corner 'nokit', which is not one of tt, ss and ff");
    EXPECT_FALSE(fs::exists(folder + "/tracking_a_rise.gp"));
}

TEST(TrackingHistograms, SeriesBinnedApartFail)
{
    HistogramSeries typical{"tt", bin_values({1}, tracking_low, tracking_bin_width, tracking_bins), "tt.dat", 0};
    HistogramSeries fast{"ff", bin_values({1}, tracking_low, 10, tracking_bins), "ff.dat", 0};
    EXPECT_EQ(error_of([&] { histogram_script({typical, fast}, "x.svg", "title", "x"); }),
              "the ff series of 'title' is binned apart from the tt series");
    fast.histogram = bin_values({1}, tracking_low, tracking_bin_width, tracking_bins - 1);
    EXPECT_EQ(error_of([&] { histogram_script({fast, typical}, "x.svg", "title", "x"); }),
              "the tt series of 'title' is binned apart from the ff series");
    EXPECT_EQ(error_of([&] { histogram_script({}, "x.svg", "title", "x"); }), "a histogram needs at least one series");
}

// the bin counts of a .dat file against a count of the same values by awk, with values on bin
// edges, on both ends of the range and past them, and a spread over the whole range
TEST(TrackingHistograms, AwkCountsTheSameBins)
{
    std::vector<double> values = {-760, -750, -749.5, -725, -0.5, 0, 25, 24.999, 310, 725, 749.999, 750, 812};
    for (int i = 0; i < 97; ++i)
        values.push_back(-740 + 15.3 * i);
    Histogram histogram = bin_values(values, tracking_low, tracking_bin_width, tracking_bins);

    std::string folder = test::scratch_dir("histogram_awk");
    std::string data = folder + "/tracking.dat";
    write_file(data, histogram_data(histogram, "awk check"));
    std::ostringstream listed;
    listed.precision(17);
    for (double value : values)
        listed << value << "\n";
    write_file(folder + "/values.txt", listed.str());

    // awk bins each value by itself, folding the outside ones into the end bins
    std::string counted = folder + "/awk.txt";
    std::string command = "awk -v low=-750 -v width=25 -v bins=60 "
                          "'{ i = int((($1 - low) / width) + 1e9) - 1e9; if (i < 0) i = 0; if (i >= bins) i = bins - 1; n[i]++ } "
                          "END { for (i = 0; i < bins; i++) print i, n[i] + 0 }' "
                          + folder + "/values.txt > " + counted;
    ASSERT_EQ(std::system(command.c_str()), 0) << command;

    std::vector<Bin> bins = read_bins(data);
    ASSERT_EQ(bins.size(), tracking_bins);
    std::istringstream lines(read_file(counted));
    std::size_t index = 0;
    std::size_t count = 0;
    std::size_t rows = 0;
    std::size_t total = 0;
    while (lines >> index >> count) {
        ASSERT_LT(index, bins.size());
        EXPECT_EQ(bins[index].count, count) << "bin " << index << " from " << bins[index].low << " ps/V";
        total += count;
        ++rows;
    }
    EXPECT_EQ(rows, tracking_bins);
    EXPECT_EQ(total, values.size());
    EXPECT_EQ(bins.front().count, 4u);   // -760 (under), -750, -749.5 and -740 of the spread
    EXPECT_EQ(bins.back().count, 5u);    // 725, 749.999, 750 and 812 (over), and 728.8 of the spread
}

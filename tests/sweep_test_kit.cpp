#include "bench/kit_reference.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/runner.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>

namespace fs = std::filesystem;
using namespace dd;
using namespace dd::bench;
using measure::Edge;

namespace {

const std::string pad_name = "sg13g2_IOPadOut4mA";

// the Out4mA grid through the shared run cache, as the kit bench runs it
class KitOut4mA : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        kit = new Kit(load_kit());
        runner = new spice::Runner(test::pool_options());
        reference = new KitReference(run_kit(*kit, {pad_name}, *runner, test::shared_build_dir()).at(0));
        tables = new KitTables(read_kit_tables(kit->supplies.liberty, pad_name, test::shared_build_dir()));
    }

    static const KitPoint& point_at(Edge edge, double transition, double load)
    {
        for (const KitPoint& point : reference->edge(edge).points) {
            if (std::fabs(point.input_transition - transition) < 1e-15 && std::fabs(point.load - load) < 1e-18)
                return point;
        }
        throw Error("no grid point at " + std::to_string(transition) + " s and " + std::to_string(load) + " F");
    }

    // the round-1 deck of an edge again, which the cache returns
    static spice::Result first_round(Edge edge)
    {
        std::vector<int> every;
        for (const KitPoint& point : reference->edge(edge).points)
            every.push_back(point.index);
        const netlist::Pad& pad = netlist::find_pad(kit->pads, pad_name);
        return runner->run(kit_job(pad, *tables, edge, every, kit_first_stop, deck_files(pad_name, test::shared_build_dir()),
                                   kit->supplies));
    }

    static Kit* kit;
    static spice::Runner* runner;
    static KitReference* reference;
    static KitTables* tables;
};

Kit* KitOut4mA::kit = nullptr;
spice::Runner* KitOut4mA::runner = nullptr;
KitReference* KitOut4mA::reference = nullptr;
KitTables* KitOut4mA::tables = nullptr;

// the last entry of the table that follows the cell's c2p to pad arc, read from the Liberty text
double liberty_corner_value(const std::string& cell, const std::string& table)
{
    std::string text = read_file(typical_liberty_path());
    std::size_t at = text.find("cell (" + cell + ")");
    EXPECT_NE(at, std::string::npos);
    at = text.find("related_pin : \"c2p\";", at);
    EXPECT_NE(text.find("timing_type : combinational;", at), std::string::npos);
    at = text.find(table + " (", at);
    at = text.find("values (", at);
    std::size_t end = text.find(");", at);
    std::size_t last_quote = text.rfind('"', end);
    std::size_t comma = text.rfind(',', last_quote);
    return std::stod(text.substr(comma + 1, last_quote - comma - 1));
}

struct Samples {
    std::vector<double> t;
    std::vector<double> pad;
    std::vector<double> c2p;
};

Samples raw_samples(const std::string& path)
{
    std::istringstream lines(read_file(path));
    std::string line;
    std::getline(lines, line);
    EXPECT_NE(line.find("v(pad)"), std::string::npos) << line;
    Samples samples;
    double t, pad, c2p;
    while (lines >> t >> pad >> c2p) {
        samples.t.push_back(t);
        samples.pad.push_back(pad);
        samples.c2p.push_back(c2p);
    }
    return samples;
}

// first time after start where the record passes level going the given way, between the samples
double first_passing(const std::vector<double>& t, const std::vector<double>& v, double level, bool rising, double start)
{
    for (std::size_t i = 1; i < t.size(); ++i) {
        if (t[i] < start)
            continue;
        bool before = rising ? v[i - 1] < level : v[i - 1] > level;
        bool after = rising ? v[i] >= level : v[i] <= level;
        if (before && after)
            return t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]);
    }
    ADD_FAILURE() << "no crossing of " << level << " V";
    return std::nan("");
}

}

// design review finding 2: 4 mA into 10 pF needs about 35 ns, past the first 20 ns stop

TEST_F(KitOut4mA, TenPicofaradsAtSlowestInputSettlesAfterDoubling)
{
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const KitPoint& point = point_at(edge, 2.5e-9, 10e-12);
        std::cout << measure::edge_name(edge) << " " << point.label() << ": stop " << point.stop * 1e9 << " ns, pad "
                  << point.at_stop << " V against " << point.end_level << " V, delay " << point.delay.value_or(0) * 1e9
                  << " ns (kit " << point.kit_delay * 1e9 << "), transition " << point.transition.value_or(0) * 1e9
                  << " ns (kit " << point.kit_transition * 1e9 << ")\n";
        EXPECT_TRUE(point.settled);
        EXPECT_TRUE(point.delay);
        EXPECT_TRUE(point.transition);
        EXPECT_TRUE(std::isfinite(point.delay_error_pct));
        EXPECT_TRUE(std::isfinite(point.transition_error_pct));
    }

    // the pull-up edge is the slower one: the first round leaves it short of its level
    const KitPoint& rise = point_at(Edge::Rise, 2.5e-9, 10e-12);
    EXPECT_GE(rise.stop, 2 * kit_first_stop);
    KitPoint first = read_kit_point(first_round(Edge::Rise), *tables, Edge::Rise, rise, kit_first_stop, kit->supplies);
    std::cout << "rise at " << kit_first_stop * 1e9 << " ns: pad " << first.at_stop << " V against " << rise.end_level << " V\n";
    EXPECT_FALSE(kit_settled(first.at_stop, first.start_level, rise.end_level));
    EXPECT_NEAR(*first.delay, *rise.delay, 1e-12);
}

TEST_F(KitOut4mA, EveryPointSettlesAndEachFigureIsPrintedOnce)
{
    std::ostringstream out;
    print_kit_figures(out, *reference);
    std::cout << out.str() << "runs " << reference->runs << ", from the cache " << reference->cached_runs << "\n";
    std::map<std::string, int> counts;
    std::istringstream lines(out.str());
    std::string line;
    while (std::getline(lines, line)) {
        ASSERT_NE(line[0], '#') << line;
        ++counts[line.substr(0, line.find(" = "))];
    }
    for (const char* name : {"kit_median_rise_pct", "kit_median_rise_delay_pct", "kit_median_rise_transition_pct", "kit_unsettled_rise",
                             "kit_median_fall_pct", "kit_median_fall_delay_pct", "kit_median_fall_transition_pct", "kit_unsettled_fall"})
        EXPECT_EQ(counts[name], 1) << name;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const KitEdge& result = reference->edge(edge);
        EXPECT_EQ(result.points.size(), 42u);
        EXPECT_EQ(result.unsettled, 0);
        EXPECT_TRUE(std::isfinite(result.figure_pct));
        EXPECT_EQ(result.figure_pct, std::max(result.median_delay_pct, result.median_transition_pct));
    }
}

// one point's errors from the Liberty text and the raw samples of its run

TEST_F(KitOut4mA, ErrorOfOnePointByHand)
{
    const double vdd = 1.2;
    const double iovdd = 3.3;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        bool rising = edge == Edge::Rise;
        const KitPoint& point = point_at(edge, 2.5e-9, 10e-12);
        double kit_delay = liberty_corner_value(pad_name, rising ? "cell_rise" : "cell_fall") * 1e-9;
        double kit_transition = liberty_corner_value(pad_name, rising ? "rise_transition" : "fall_transition") * 1e-9;
        EXPECT_DOUBLE_EQ(kit_delay, rising ? 6.5631e-9 : 5.34014e-9);

        Samples samples = raw_samples(point.wave);
        ASSERT_GT(samples.t.size(), 100u);
        double trigger = first_passing(samples.t, samples.c2p, 0.5 * vdd, rising, 0);
        double target = first_passing(samples.t, samples.pad, 0.5 * iovdd, rising, trigger);
        double first = first_passing(samples.t, samples.pad, (rising ? 0.1 : 0.9) * iovdd, rising, trigger);
        double second = first_passing(samples.t, samples.pad, (rising ? 0.9 : 0.1) * iovdd, rising, trigger);
        double delay_error = (target - trigger - kit_delay) / kit_delay * 100;
        double transition_error = (second - first - kit_transition) / kit_transition * 100;
        std::cout << measure::edge_name(edge) << ": delay " << (target - trigger) * 1e9 << " ns against " << kit_delay * 1e9
                  << " ns, " << delay_error << " %; transition " << (second - first) * 1e9 << " ns against " << kit_transition * 1e9
                  << " ns, " << transition_error << " %\n";

        // a factor of 2 or the other edge's table moves these by 18 % or more
        EXPECT_NEAR(point.delay_error_pct, delay_error, 1e-3);
        EXPECT_NEAR(point.transition_error_pct, transition_error, 1e-3);
        EXPECT_NEAR(*point.delay, target - trigger, 1e-15);
        EXPECT_NEAR(*point.transition, second - first, 1e-15);
    }
}

// the deck's .measure results and the own crossing code must agree

TEST_F(KitOut4mA, MissingOrDifferentMeasureFails)
{
    spice::Result result = first_round(Edge::Fall);
    const KitPoint& grid_point = reference->fall.points.at(3);
    EXPECT_NO_THROW(read_kit_point(result, *tables, Edge::Fall, grid_point, kit_first_stop, kit->supplies));

    spice::Result missing = result;
    missing.measures.clear();
    for (const spice::Measure& measure : result.measures) {
        if (measure.name != "delay_03")
            missing.measures.push_back(measure);
    }
    ASSERT_EQ(missing.measures.size() + 1, result.measures.size());
    std::string message = test::error_of([&] { read_kit_point(missing, *tables, Edge::Fall, grid_point, kit_first_stop, kit->supplies); });
    EXPECT_NE(message.find("by the own crossing code but not by .measure"), std::string::npos) << message;

    spice::Result different = result;
    for (spice::Measure& measure : different.measures) {
        if (measure.name == "slew_03")
            measure.value *= 1.001;
    }
    message = test::error_of([&] { read_kit_point(different, *tables, Edge::Fall, grid_point, kit_first_stop, kit->supplies); });
    EXPECT_NE(message.find("by .measure but"), std::string::npos) << message;
}

TEST_F(KitOut4mA, GarbledWaveformFails)
{
    spice::Result result = first_round(Edge::Rise);
    result.folder = test::scratch_dir("KitGarbledWaveformFails") + "/run";
    fs::copy(first_round(Edge::Rise).folder, result.folder, fs::copy_options::recursive);
    std::string path = result.output("kit_07.txt");
    std::string text = read_file(path);
    std::size_t third_line = text.find('\n', text.find('\n') + 1) + 1;
    text.replace(third_line + 1, 4, "1.2.");
    write_file(path, text);
    try {
        read_kit_point(result, *tables, Edge::Rise, reference->rise.points.at(7), kit_first_stop, kit->supplies);
        FAIL() << "a garbled waveform was read";
    } catch (const ParseError& error) {
        EXPECT_NE(error.file().find("kit_07.txt"), std::string::npos);
        EXPECT_EQ(error.line(), 3);
    }
}

#include "antenna_compare.h"
#include "bench/corner.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/runner.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <iterator>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using dd::bench::Corner;
using dd::test::agrees;
using dd::test::corner_label;
using dd::test::largest_difference;
using dd::test::relative_difference;

namespace {

using dd::spice::Job;
using dd::spice::Result;
using dd::spice::Runner;

const std::string kit_transit_time = "tt=7.009E-007";
const std::string issue_title = "SG13G2_IOPad ngspice transient trouble with diode instance";
const std::vector<double> reverse_biases = {0.1, 0.2, 0.5, 1, 2, 3.3, 5, 6.6};
const double agreement_limit = dd::test::antenna_agreement_limit;

std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::vector<std::string> model_lines(const std::string& text, const std::string& name)
{
    std::vector<std::string> found;
    for (const std::string& line : split_lines(text)) {
        std::istringstream words(line);
        std::string keyword, model;
        words >> keyword >> model;
        if (lower(keyword) == ".model" && lower(model) == lower(name))
            found.push_back(line);
    }
    return found;
}

// the single ".model <name>" line of a model file
std::string model_line(const std::string& text, const std::string& name, const std::string& source)
{
    std::vector<std::string> found = model_lines(text, name);
    if (found.size() != 1)
        throw dd::Error(source + " holds " + std::to_string(found.size()) + " .model lines for " + name
                        + ", expected exactly one");
    return found.front();
}

// the lines between ".lib <section>" and ".endl <section>" of a corner library
std::vector<std::string> library_section(const std::string& text, const std::string& section,
                                         const std::string& source)
{
    std::vector<std::string> lines = split_lines(text);
    auto marks = [&](const std::string& line, const std::string& keyword) {
        std::istringstream words(line);
        std::string first, name;
        words >> first >> name;
        return lower(first) == keyword && lower(name) == lower(section);
    };
    auto begin = std::find_if(lines.begin(), lines.end(), [&](const std::string& line) { return marks(line, ".lib"); });
    if (begin == lines.end())
        throw dd::Error(source + " has no section " + section);
    if (std::find_if(std::next(begin), lines.end(), [&](const std::string& line) { return marks(line, ".lib"); })
        != lines.end())
        throw dd::Error(source + " holds section " + section + " twice");
    auto end = std::find_if(begin, lines.end(), [&](const std::string& line) { return marks(line, ".endl"); });
    if (end == lines.end())
        throw dd::Error(source + ": section " + section + " has no .endl");
    return {std::next(begin), end};
}

// the section's .include lines that name the file, with or without quotes and folder
size_t includes_of(const std::vector<std::string>& section, const std::string& file)
{
    return std::count_if(section.begin(), section.end(), [&](const std::string& line) {
        std::istringstream words(line);
        std::string keyword, path;
        words >> keyword >> path;
        path.erase(std::remove(path.begin(), path.end(), '"'), path.end());
        size_t slash = path.find_last_of('/');
        return lower(keyword) == ".include" && path.substr(slash == std::string::npos ? 0 : slash + 1) == file;
    });
}

// the kit's line with its transit time set to zero
std::string zero_transit_time(const std::string& line)
{
    size_t count = 0;
    for (size_t at = lower(line).find(" tt="); at != std::string::npos; at = lower(line).find(" tt=", at + 1))
        ++count;
    size_t at = line.find(" " + kit_transit_time);
    if (count != 1 || at == std::string::npos)
        throw dd::Error("expected exactly one transit time, " + kit_transit_time + ", in: " + line);
    std::string result = line;
    result.replace(at + 1, kit_transit_time.size(), "tt=0");
    return result;
}

// a reverse current or a capacitance must be finite and positive
void require_sensible(const std::string& what, double value)
{
    if (!std::isfinite(value) || value <= 0)
        throw dd::Error(what + " = " + std::to_string(value) + " is not a finite positive value");
}

bool strictly_rising(const std::vector<double>& values)
{
    for (size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return !values.empty();
}

bool strictly_falling(const std::vector<double>& values)
{
    for (size_t i = 1; i < values.size(); ++i)
        if (!(values[i] < values[i - 1]))
            return false;
    return !values.empty();
}

struct Sweep {
    std::vector<double> currents;
    std::vector<double> capacitances;
};

Sweep read_sweep(const Result& result, size_t count)
{
    Sweep sweep;
    for (size_t i = 0; i < count; ++i) {
        sweep.currents.push_back(result.value("current_" + std::to_string(i)));
        sweep.capacitances.push_back(result.value("capacitance_" + std::to_string(i)));
    }
    if (result.has("current_" + std::to_string(count)) || result.has("capacitance_" + std::to_string(count)))
        throw dd::Error("the bias sweep reported more than " + std::to_string(count) + " points");
    return sweep;
}

struct Point {
    std::string quantity;
    double bias = 0;
    double kit = 0;
    double zero_transit = 0;
    double difference = 0;
};

Point make_point(const std::string& quantity, double bias, double kit, double zero_transit)
{
    return {quantity, bias, kit, zero_transit, relative_difference(kit, zero_transit)};
}

// why the capacitance misses its limit, or empty when every point agrees
std::string capacitance_miss(const std::vector<Point>& points)
{
    std::vector<Point> capacitances;
    std::copy_if(points.begin(), points.end(), std::back_inserter(capacitances),
                 [](const Point& point) { return point.quantity == "capacitance"; });
    const Point& worst = largest_difference(capacitances);
    if (worst.difference <= agreement_limit)
        return "";
    std::ostringstream reason;
    reason << "capacitance differs by up to " << worst.difference * 100 << " % against a limit of "
           << agreement_limit * 100 << " %, at " << worst.bias << " V: kit " << worst.kit << " F, tt=0 "
           << worst.zero_transit << " F";
    return reason.str();
}

// decks
std::string kit_models()
{
    return dd::kit_dir() + "/libs.tech/ngspice/models";
}

std::string antenna_file()
{
    return dd::project_root() + "/models/dantenna_tt0.lib";
}

Job antenna_job(const std::string& name, const std::string& case_name, const Corner& corner,
                std::map<std::string, std::string> values, bool zero_transit)
{
    Job job;
    job.name = dd::bench::corner_job_name(corner, name);
    values["corner_header"] = dd::bench::corner_header(corner);
    if (zero_transit) {
        values["antenna_models"] = ".include dantenna_tt0.lib";
        job.inputs["dantenna_tt0.lib"] = dd::read_file(antenna_file());
    } else {
        values["antenna_models"] = "* antenna diode models of the kit as shipped";
    }
    std::string path = dd::test::case_path("antenna/" + case_name);
    job.deck = dd::spice::render(dd::read_file(path), values, path);
    return job;
}

Job bias_job(const std::string& name, const Corner& corner, const std::string& device, bool zero_transit)
{
    std::ostringstream biases;
    for (double bias : reverse_biases)
        biases << (biases.tellp() > 0 ? " " : "") << bias;
    return antenna_job(name, "bias.sp", corner, {{"device", device}, {"biases", biases.str()}}, zero_transit);
}

Runner make_runner(const std::string& test_name)
{
    dd::spice::Options options;
    options.build_dir = dd::test::scratch_dir(test_name);
    options.workers = 1;
    options.progress = false;
    return Runner(options);
}

void compare_geometry(const std::string& test_name, const Corner& corner, const std::string& length,
                      const std::string& width, const std::string& miss_key)
{
    Runner runner = make_runner(test_name + "." + corner.name);
    std::string device = "xdiode 0 cathode dantenna l=" + length + " w=" + width;
    Sweep kit = read_sweep(runner.run(bias_job(test_name + ".kit", corner, device, false)), reverse_biases.size());
    Sweep zero = read_sweep(runner.run(bias_job(test_name + ".tt0", corner, device, true)), reverse_biases.size());

    std::vector<Point> points;
    std::printf("dantenna l=%s w=%s at %s\n%8s %14s %14s %14s %14s %12s\n", length.c_str(), width.c_str(),
                corner_label(corner).c_str(), "bias/V", "I kit/A", "I tt=0/A", "C kit/F", "C tt=0/F", "C rel. diff");
    for (size_t i = 0; i < reverse_biases.size(); ++i) {
        double bias = reverse_biases[i];
        for (double value : {kit.currents[i], zero.currents[i]})
            require_sensible("reverse current at " + std::to_string(bias) + " V", value);
        for (double value : {kit.capacitances[i], zero.capacitances[i]})
            require_sensible("capacitance at " + std::to_string(bias) + " V", value);
        points.push_back(make_point("current", bias, kit.currents[i], zero.currents[i]));
        points.push_back(make_point("capacitance", bias, kit.capacitances[i], zero.capacitances[i]));
        std::printf("%8.2f %14.6e %14.6e %14.6e %14.6e %12.4e\n", bias, kit.currents[i], zero.currents[i],
                    kit.capacitances[i], zero.capacitances[i], points.back().difference);
    }

    // depletion capacitance falls and leakage rises with reverse bias
    EXPECT_TRUE(strictly_rising(kit.currents));
    EXPECT_TRUE(strictly_rising(zero.currents));
    EXPECT_TRUE(strictly_falling(zero.capacitances));

    for (const Point& point : points) {
        if (point.quantity != "current")
            continue;
        EXPECT_TRUE(agrees(point.kit, point.zero_transit))
            << "current at " << point.bias << " V: kit " << point.kit << ", tt=0 " << point.zero_transit
            << ", relative difference " << point.difference;
    }
    const Point& worst = largest_difference(points);
    std::printf("largest relative difference %.4e (%s at %g V)\n", worst.difference, worst.quantity.c_str(),
                worst.bias);

    // the kit's transit time adds a diffusion capacitance in reverse bias, which the file removes
    std::string miss = capacitance_miss(points);
    if (!miss.empty())
        DD_LISTED_MISS(miss_key, corner_label(corner) + ": " + miss);
}

}

DD_CORNER_TESTS(AntennaModelCorner);
DD_CORNER_TESTS(AntennaStall);
DD_CORNER_TESTS(AntennaBias);
DD_CORNER_TESTS(AntennaEquivalence);

// model file
TEST(AntennaModelFile, RepeatsKitModelsWithZeroTransitTime)
{
    std::string kit_path = kit_models() + "/diodes.lib";
    std::string kit = dd::read_file(kit_path);
    std::vector<std::string> lines = split_lines(dd::read_file(antenna_file()));

    ASSERT_EQ(lines.size(), 3u);
    EXPECT_EQ(lines[0].rfind("*", 0), 0u);
    EXPECT_TRUE(contains(lines[0], issue_title));
    EXPECT_EQ(lines[1], zero_transit_time(model_line(kit, "darea", kit_path)));
    EXPECT_EQ(lines[2], zero_transit_time(model_line(kit, "dperim", kit_path)));
}

// the diode corner takes darea and dperim from diodes.lib unchanged, so the file's lines hold at every corner
TEST_P(AntennaModelCorner, DiodeSectionKeepsTheKitModels)
{
    std::string path = kit_models() + "/cornerDIO.lib";
    std::vector<std::string> section = library_section(dd::read_file(path), corner().dio, path);
    EXPECT_EQ(includes_of(section, "diodes.lib"), 1u);
    for (const char* name : {"darea", "dperim"}) {
        EXPECT_TRUE(model_lines(dd::test::text_of(section), name).empty()) << name;
        EXPECT_FALSE(contains(model_line(dd::read_file(kit_models() + "/diodes.lib"), name, "diodes.lib"), "{"))
            << name << " takes a parameter that a corner could set";
    }
}

TEST(AntennaModelFile, LibrarySectionIsFoundWhateverItsCase)
{
    std::string text = ".LIB dio_tt\n  .include \"diodes.lib\"\n.ENDL dio_tt\n"
                       ".lib dio_ss\n.param a = 1\n.endl dio_ss\n";
    EXPECT_EQ(library_section(text, "dio_ss", "text"), std::vector<std::string>{".param a = 1"});
    EXPECT_EQ(includes_of(library_section(text, "dio_tt", "text"), "diodes.lib"), 1u);
    EXPECT_EQ(includes_of(library_section(text, "dio_tt", "text"), "odes.lib"), 0u);
    EXPECT_EQ(includes_of({".include /kit/models/diodes.lib", ".lib diodes.lib x"}, "diodes.lib"), 1u);
}

TEST(AntennaModelFile, MissingRepeatedOrOpenSectionFails)
{
    EXPECT_THROW(library_section(".lib dio_tt\n.endl dio_tt\n", "dio_ss", "text"), dd::Error);
    EXPECT_THROW(library_section("", "dio_ss", "text"), dd::Error);
    EXPECT_THROW(library_section(".lib dio_ss\n.endl dio_ss\n.lib dio_ss\n.endl dio_ss\n", "dio_ss", "text"),
                 dd::Error);
    EXPECT_THROW(library_section(".lib dio_ss\n.include \"diodes.lib\"\n.endl dio_tt\n", "dio_ss", "text"),
                 dd::Error);
}

TEST(AntennaModelFile, ModelLineIsFoundWhateverItsCase)
{
    std::string text = "* comment\n.model DAREA D (is=1 tt=7.009E-007)\n.MODEL dareax D (is=2)\n";
    EXPECT_EQ(model_line(text, "darea", "text"), ".model DAREA D (is=1 tt=7.009E-007)");
}

TEST(AntennaModelFile, MissingModelFails)
{
    EXPECT_THROW(model_line(".MODEL dperim D (tt=7.009E-007)\n", "darea", "text"), dd::Error);
    EXPECT_THROW(model_line("", "darea", "text"), dd::Error);
}

TEST(AntennaModelFile, RepeatedModelFails)
{
    EXPECT_THROW(model_line(".MODEL darea D (is=1)\n.MODEL darea D (is=2)\n", "darea", "text"), dd::Error);
}

TEST(AntennaModelFile, TransitTimeIsSetToZero)
{
    EXPECT_EQ(zero_transit_time(".MODEL darea D (is=1 tt=7.009E-007)"), ".MODEL darea D (is=1 tt=0)");
    EXPECT_EQ(zero_transit_time(".MODEL darea D (is=1 tt=7.009E-007 m=0.3)"), ".MODEL darea D (is=1 tt=0 m=0.3)");
}

TEST(AntennaModelFile, OtherOrMissingTransitTimeFails)
{
    EXPECT_THROW(zero_transit_time(".MODEL darea D (is=1 tt=7.01E-007)"), dd::Error);
    EXPECT_THROW(zero_transit_time(".MODEL darea D (is=1)"), dd::Error);
    EXPECT_THROW(zero_transit_time(".MODEL darea D (is=1 tt=7.009E-007 TT=1e-9)"), dd::Error);
    EXPECT_THROW(zero_transit_time(".MODEL darea D (is=1 xtt=7.009E-007)"), dd::Error);
}

// comparison helpers
TEST(AntennaCompare, JustPastTheLimitFails)
{
    EXPECT_TRUE(agrees(1.0, 1.0009));
    EXPECT_TRUE(agrees(1.0009, 1.0));
    EXPECT_FALSE(agrees(1.0, 1.0011));
    EXPECT_FALSE(agrees(1.0011, 1.0));
    EXPECT_TRUE(agrees(-3e-12, -3.0027e-12));
    EXPECT_FALSE(agrees(3e-12, -3e-12));
}

TEST(AntennaCompare, DifferenceIsRelativeToTheSmallerMagnitude)
{
    EXPECT_DOUBLE_EQ(relative_difference(1e-16, 2e-16), 1.0);
    EXPECT_DOUBLE_EQ(relative_difference(2e-16, 1e-16), 1.0);
}

TEST(AntennaCompare, ZeroOrNonFiniteFails)
{
    double nan = std::numeric_limits<double>::quiet_NaN();
    double infinity = std::numeric_limits<double>::infinity();
    EXPECT_THROW(relative_difference(0, 1e-12), dd::Error);
    EXPECT_THROW(relative_difference(1e-12, 0), dd::Error);
    EXPECT_THROW(relative_difference(nan, 1), dd::Error);
    EXPECT_THROW(relative_difference(1, infinity), dd::Error);
}

TEST(AntennaCompare, SensibleValuesArePositiveAndFinite)
{
    EXPECT_NO_THROW(require_sensible("current", 1e-20));
    EXPECT_THROW(require_sensible("current", 0), dd::Error);
    EXPECT_THROW(require_sensible("current", -1e-12), dd::Error);
    EXPECT_THROW(require_sensible("current", std::numeric_limits<double>::quiet_NaN()), dd::Error);
    EXPECT_THROW(require_sensible("current", std::numeric_limits<double>::infinity()), dd::Error);
}

TEST(AntennaCompare, CapacitanceJustPastTheLimitIsAMiss)
{
    Point low_inside = make_point("capacitance", 0.1, 1.0, 1.0009);
    Point high_inside = make_point("capacitance", 6.6, 1.0009, 1.0);
    Point high_past = make_point("capacitance", 6.6, 1.0011, 1.0);
    EXPECT_EQ(capacitance_miss({low_inside, high_inside}), "");

    std::string miss = capacitance_miss({low_inside, high_past});
    EXPECT_TRUE(contains(miss, "at 6.6 V")) << miss;
    EXPECT_TRUE(contains(miss, "kit 1.0011 F, tt=0 1 F")) << miss;
}

TEST(AntennaCompare, CapacitanceMissNamesTheWorstPointInEitherOrder)
{
    Point small = make_point("capacitance", 0.1, 3.393e-16, 3.170e-16);
    Point large = make_point("capacitance", 6.6, 3.704e-15, 1.790e-16);
    EXPECT_TRUE(contains(capacitance_miss({small, large}), "at 6.6 V"));
    EXPECT_TRUE(contains(capacitance_miss({large, small}), "at 6.6 V"));
}

TEST(AntennaCompare, CapacitanceMissIgnoresCurrentsAndNeedsCapacitances)
{
    Point current = make_point("current", 6.6, 1.0, 2.0);
    Point capacitance = make_point("capacitance", 0.1, 1.0, 1.0);
    EXPECT_EQ(capacitance_miss({current, capacitance}), "");
    EXPECT_THROW(capacitance_miss({current}), dd::Error);
    EXPECT_THROW(capacitance_miss({}), dd::Error);
}

TEST(AntennaCompare, LargestDifferenceIsFoundInEitherOrder)
{
    Point small{"current", 0.1, 1, 1, 1e-4};
    Point large{"capacitance", 6.6, 1, 1, 2e-3};
    EXPECT_EQ(largest_difference<Point>({small, large}).bias, 6.6);
    EXPECT_EQ(largest_difference<Point>({large, small}).bias, 6.6);
    EXPECT_THROW(largest_difference<Point>({}), dd::Error);
}

TEST(AntennaCompare, MonotonicChecks)
{
    EXPECT_TRUE(strictly_rising({1, 2, 3}));
    EXPECT_FALSE(strictly_rising({1, 3, 2}));
    EXPECT_FALSE(strictly_rising({2, 2}));
    EXPECT_TRUE(strictly_falling({3, 2, 1}));
    EXPECT_FALSE(strictly_falling({2, 3, 1}));
    EXPECT_FALSE(strictly_falling({}));
}

TEST(AntennaCompare, MissingOrExtraSweepPointFails)
{
    Result result;
    result.measures = {{"current_0", 1e-11}, {"capacitance_0", 3e-16}, {"current_1", 2e-11}};
    EXPECT_THROW(read_sweep(result, 2), dd::Error);
    EXPECT_THROW(read_sweep(result, 1), dd::Error);
    EXPECT_THROW(read_sweep(Result{}, 1), dd::Error);

    result.measures.push_back({"capacitance_1", 2e-16});
    EXPECT_EQ(read_sweep(result, 2).capacitances.at(1), 2e-16);
    EXPECT_THROW(read_sweep(result, 1), dd::Error);
}

// stall of the kit's models
TEST_P(AntennaStall, KitModelsStopWithTimestepTooSmall)
{
    Corner corner = this->corner();
    Runner runner = make_runner("antenna.stall.kit." + corner.name);
    Job job = antenna_job("antenna.stall.kit", "stall.sp", corner, {}, false);
    std::string message;
    try {
        runner.run(job);
    } catch (const dd::Error& error) {
        message = error.what();
    }
    ASSERT_FALSE(message.empty())
        << "the transient finished with the kit's dantenna models; this ngspice may no longer need the antenna "
           "diode file";

    std::string log_path = runner.options().build_dir + "/failed/" + job.name + "/ngspice.log";
    std::string log = dd::file_exists(log_path) ? dd::read_file(log_path) : "";
    EXPECT_TRUE(contains(message, "Timestep too small") || contains(log, "Timestep too small"))
        << "the run failed for another reason: " << message;
}

TEST_P(AntennaStall, ZeroTransitTimeFinishes)
{
    Corner corner = this->corner();
    Runner runner = make_runner("antenna.stall.tt0." + corner.name);
    Result result = runner.run(antenna_job("antenna.stall.tt0", "stall.sp", corner, {}, true));
    EXPECT_TRUE(dd::spice::log_problems(result.log).empty());
    EXPECT_FALSE(contains(result.log, "Timestep too small"));

    // the source has been at 0 V for 1 ns, so the cathode must have discharged
    double end_voltage = result.value("end_voltage");
    std::printf("cathode at 2 ns, %s: %.6e V\n", corner_label(corner).c_str(), end_voltage);
    EXPECT_TRUE(std::isfinite(end_voltage));
    EXPECT_LT(std::abs(end_voltage), 0.01);
}

// bias sweeps
TEST_P(AntennaBias, KnownResistorAndCapacitorAreRecovered)
{
    Corner corner = this->corner();
    Runner runner = make_runner("antenna.bias.known." + corner.name);
    Job job = bias_job("antenna.bias.known", corner, "rknown cathode 0 1g\ncknown cathode 0 1f", false);
    Sweep sweep = read_sweep(runner.run(job), reverse_biases.size());
    for (size_t i = 0; i < reverse_biases.size(); ++i) {
        EXPECT_LE(relative_difference(sweep.currents[i], reverse_biases[i] / 1e9), 1e-4) << reverse_biases[i];
        EXPECT_LE(relative_difference(sweep.capacitances[i], 1e-15), 1e-4) << reverse_biases[i];
    }
}

// ngspice keeps the first .model of a name, so the file must come ahead of the corner header
TEST_P(AntennaBias, DecksPlaceTheFileAheadOfTheCornerHeader)
{
    Corner corner = this->corner();
    std::string header = dd::bench::corner_header(corner);
    for (const Job& job : {bias_job("deck", corner, "rknown cathode 0 1g", true),
                           antenna_job("deck", "stall.sp", corner, {}, true)}) {
        size_t file = job.deck.find(".include dantenna_tt0.lib");
        size_t header_at = job.deck.find(header);
        ASSERT_NE(file, std::string::npos) << job.deck;
        ASSERT_NE(header_at, std::string::npos) << job.deck;
        EXPECT_LT(file, header_at);
        EXPECT_EQ(job.deck.find(".temp"), job.deck.find(".temp", header_at)) << job.deck;
        EXPECT_EQ(job.deck.find(".temp", job.deck.find(".temp") + 1), std::string::npos) << job.deck;
        EXPECT_EQ(job.name, corner.name + ":deck");
    }
}

TEST_P(AntennaEquivalence, PadGeometry)
{
    compare_geometry("antenna.bias.pad", corner(), "0.64um", "0.48um", "antenna_capacitance_pad_geometry");
}

TEST_P(AntennaEquivalence, SecondaryProtectionGeometry)
{
    compare_geometry("antenna.bias.secondary", corner(), "3.1um", "0.64um", "antenna_capacitance_secondary_protection");
}

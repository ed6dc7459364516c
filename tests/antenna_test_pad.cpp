#include "antenna_compare.h"
#include "bench/corner.h"
#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "spice/runner.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using dd::bench::Corner;
using dd::bench::Supplies;
using dd::test::agrees;
using dd::test::corner_label;
using dd::test::largest_difference;
using dd::test::relative_difference;

namespace {

using dd::spice::Job;
using dd::spice::Outcome;
using dd::spice::Result;
using dd::spice::Runner;

const double agreement_limit = dd::test::antenna_agreement_limit;
const double rail_margin = 0.1;
const double femto = 1e-15;

// the pad held at 0, 1/4, 1/2, 3/4 and all of iovdd
std::vector<double> pad_biases(const Supplies& supplies)
{
    std::vector<double> biases;
    for (int quarter = 0; quarter <= 4; ++quarter)
        biases.push_back(supplies.iovdd * quarter / 4);
    return biases;
}

struct Pad {
    std::string name;
    std::string instance;
    bool enable = false;
};

const std::vector<Pad> pads = {
    {"sg13g2_IOPadOut4mA", "x1 vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA"},
    {"sg13g2_IOPadInOut30mA", "x1 vss vdd iovss iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut30mA", true},
};

// the I/O pad's driver is enabled by c2p_en at vdd
std::string circuit(const Pad& pad, const Supplies& supplies)
{
    if (!pad.enable)
        return pad.instance;
    return "vc2p_en c2p_en vss " + dd::spice_number(supplies.vdd) + "\n" + pad.instance;
}

// a c2p level, named after the level it drives the pad to
struct State {
    std::string name;
    bool high = false;
};

const std::vector<State> states = {{"low", false}, {"high", true}};

double c2p_level(const State& state, const Supplies& supplies)
{
    return state.high ? supplies.vdd : 0;
}

void require_capacitance(const std::string& what, double value)
{
    if (!std::isfinite(value) || value <= 0)
        throw dd::Error(what + " = " + std::to_string(value) + " F is not a finite positive capacitance");
}

// the level the driver is set to, from its two gate nets
std::string driven_level(double ngate, double pgate, double iovdd)
{
    auto at = [](double voltage, double rail) { return std::abs(voltage - rail) <= rail_margin; };
    if (at(ngate, iovdd) && at(pgate, iovdd))
        return "low";
    if (at(ngate, 0) && at(pgate, 0))
        return "high";
    throw dd::Error("gate nets at ngate " + std::to_string(ngate) + " V and pgate " + std::to_string(pgate)
                    + " V set the driver neither low nor high");
}

struct PadPoint {
    std::string pad;
    std::string state;
    double bias = 0;
    double kit = 0;
    double zero_transit = 0;
    double difference = 0;
};

PadPoint make_pad_point(const std::string& pad, const std::string& state, double bias, double kit,
                        double zero_transit)
{
    return {pad, state, bias, kit, zero_transit, relative_difference(kit, zero_transit)};
}

// why the pad-node capacitance misses its limit, or empty when every point agrees
std::string pad_capacitance_miss(const std::vector<PadPoint>& points)
{
    const PadPoint& worst = largest_difference(points);
    if (worst.difference <= agreement_limit)
        return "";
    std::ostringstream reason;
    reason << "pad-node capacitance differs by up to " << worst.difference * 100 << " % against a limit of "
           << agreement_limit * 100 << " %, at " << worst.pad << " driven " << worst.state << " with the pad at "
           << worst.bias << " V: kit " << worst.kit << " F, tt=0 " << worst.zero_transit << " F ("
           << (worst.zero_transit - worst.kit) / femto << " fF)";
    return reason.str();
}

// sweeps
struct PadSweep {
    std::vector<double> currents;
    std::vector<double> pad;
    std::vector<double> ngate;
    std::vector<double> pgate;
    std::vector<double> ngate_voltages;
    std::vector<double> pgate_voltages;
};

PadSweep read_pad_sweep(const Result& result, size_t count)
{
    std::map<std::string, std::vector<double>> values;
    for (const char* name : {"pad_current", "pad_capacitance", "ngate_capacitance", "pgate_capacitance",
                             "ngate_voltage", "pgate_voltage"}) {
        std::string prefix = std::string(name) + "_";
        for (size_t i = 0; i < count; ++i)
            values[name].push_back(result.value(prefix + std::to_string(i)));
        if (result.has(prefix + std::to_string(count)))
            throw dd::Error("the bias sweep reported more than " + std::to_string(count) + " points of " + name);
    }
    return {values["pad_current"],       values["pad_capacitance"], values["ngate_capacitance"],
            values["pgate_capacitance"], values["ngate_voltage"],   values["pgate_voltage"]};
}

// decks
std::string io_netlist()
{
    return dd::kit_dir() + "/libs.ref/sg13g2_io/spice/sg13g2_io.spi";
}

Job pad_job(const std::string& name, const Pad& pad, const State& state, const Corner& corner, bool zero_transit,
            const std::string& added = "")
{
    std::ostringstream biases;
    for (double bias : pad_biases(corner.supplies))
        biases << (biases.tellp() > 0 ? " " : "") << dd::spice_number(bias);

    std::map<std::string, std::string> values = {{"corner_header", dd::bench::corner_header(corner)},
                                                 {"io_netlist", io_netlist()},
                                                 {"vdd", dd::spice_number(corner.supplies.vdd)},
                                                 {"iovdd", dd::spice_number(corner.supplies.iovdd)},
                                                 {"c2p", dd::spice_number(c2p_level(state, corner.supplies))},
                                                 {"circuit", circuit(pad, corner.supplies) + added},
                                                 {"biases", biases.str()}};
    Job job;
    job.name = dd::bench::corner_job_name(corner, name);
    if (zero_transit) {
        values["antenna_models"] = ".include dantenna_tt0.lib";
        job.inputs["dantenna_tt0.lib"] = dd::read_file(dd::project_root() + "/models/dantenna_tt0.lib");
    } else {
        values["antenna_models"] = "* antenna diode models of the kit as shipped";
    }
    std::string path = dd::test::case_path("antenna/pad.sp");
    job.deck = dd::spice::render(dd::read_file(path), values, path);
    return job;
}

std::vector<Result> run_jobs(const std::string& test_name, const std::vector<Job>& jobs)
{
    Runner runner(dd::test::pool_options(dd::test::scratch_dir(test_name)));

    std::vector<Result> results;
    for (const Outcome& outcome : runner.run_all(jobs)) {
        if (!outcome.ok)
            throw dd::Error(outcome.error);
        results.push_back(outcome.result);
    }
    return results;
}

std::string job_name(const Pad& pad, const State& state, const std::string& models)
{
    return "antenna.pad." + pad.name + "." + state.name + "." + models;
}

void print_change(const char* net, double voltage, double kit, double zero_transit)
{
    std::printf("  %-6s %7.3f V %10.4f %10.4f %10.4f %9.4f\n", net, voltage, kit / femto, zero_transit / femto,
                (zero_transit - kit) / femto, (zero_transit - kit) / kit * 100);
}

}

// comparison helpers
TEST(AntennaPadCompare, JustPastTheLimitIsAMiss)
{
    PadPoint low_inside = make_pad_point("pad", "low", 0, 1.0, 1.0009);
    PadPoint high_inside = make_pad_point("pad", "high", 3.3, 1.0009, 1.0);
    PadPoint high_past = make_pad_point("pad", "high", 3.3, 1.0011, 1.0);
    EXPECT_EQ(pad_capacitance_miss({low_inside, high_inside}), "");

    std::string miss = pad_capacitance_miss({low_inside, high_past});
    EXPECT_NE(miss.find("pad driven high with the pad at 3.3 V: kit 1.0011 F, tt=0 1 F"), std::string::npos) << miss;
}

TEST(AntennaPadCompare, MissNamesTheWorstPointInEitherOrder)
{
    PadPoint small = make_pad_point("sg13g2_IOPadOut4mA", "low", 0, 1.28677e-13, 1.28674e-13);
    PadPoint large = make_pad_point("sg13g2_IOPadOut4mA", "low", 3.3, 1.31425e-13, 1.30917e-13);
    EXPECT_NE(pad_capacitance_miss({small, large}).find("at 3.3 V"), std::string::npos);
    EXPECT_NE(pad_capacitance_miss({large, small}).find("at 3.3 V"), std::string::npos);
    EXPECT_THROW(pad_capacitance_miss({}), dd::Error);
}

TEST(AntennaPadCompare, MissGivesTheDifferenceInFemtofarads)
{
    std::string miss = pad_capacitance_miss({make_pad_point("pad", "low", 3.3, 4e-15, 2e-15)});
    EXPECT_NE(miss.find("(-2 fF)"), std::string::npos) << miss;
}

TEST(AntennaPadCompare, ZeroOrNonFiniteFails)
{
    EXPECT_DOUBLE_EQ(relative_difference(1e-13, 2e-13), 1.0);
    EXPECT_DOUBLE_EQ(relative_difference(2e-13, 1e-13), 1.0);
    EXPECT_THROW(relative_difference(0, 1e-13), dd::Error);
    EXPECT_THROW(relative_difference(1e-13, std::numeric_limits<double>::quiet_NaN()), dd::Error);
    EXPECT_FALSE(agrees(1.0, 1.0011));
    EXPECT_FALSE(agrees(1.0011, 1.0));
    EXPECT_TRUE(agrees(-1.0009, -1.0));
}

TEST(AntennaPadCompare, CapacitanceMustBeFinitePositive)
{
    EXPECT_NO_THROW(require_capacitance("pad", 1e-16));
    EXPECT_THROW(require_capacitance("pad", 0), dd::Error);
    EXPECT_THROW(require_capacitance("pad", -1e-13), dd::Error);
    EXPECT_THROW(require_capacitance("pad", std::numeric_limits<double>::infinity()), dd::Error);
    EXPECT_THROW(require_capacitance("pad", std::numeric_limits<double>::quiet_NaN()), dd::Error);
}

TEST(AntennaPadCompare, DrivenLevelFromTheGateNets)
{
    EXPECT_EQ(driven_level(3.3, 3.3, 3.3), "low");
    EXPECT_EQ(driven_level(0, 0, 3.3), "high");
    EXPECT_EQ(driven_level(3.21, 3.39, 3.3), "low");
    EXPECT_EQ(driven_level(0.09, -0.09, 3.3), "high");
    EXPECT_THROW(driven_level(3.19, 3.3, 3.3), dd::Error);
    EXPECT_THROW(driven_level(3.3, 3.19, 3.3), dd::Error);
    EXPECT_THROW(driven_level(0.11, 0, 3.3), dd::Error);
    EXPECT_THROW(driven_level(0, 0.11, 3.3), dd::Error);
    EXPECT_THROW(driven_level(0, 3.3, 3.3), dd::Error);
    EXPECT_THROW(driven_level(std::numeric_limits<double>::quiet_NaN(), 3.3, 3.3), dd::Error);
}

TEST(AntennaPadCompare, DrivenLowFollowsTheCornerIovdd)
{
    EXPECT_EQ(driven_level(3.0, 3.0, 3.0), "low");
    EXPECT_EQ(driven_level(3.59, 3.61, 3.6), "low");
    EXPECT_THROW(driven_level(3.3, 3.3, 3.0), dd::Error);
    EXPECT_THROW(driven_level(3.0, 3.0, 3.6), dd::Error);
}

TEST(AntennaPadCompare, BiasesSpanTheCornerIovdd)
{
    Supplies supplies;
    supplies.iovdd = 3.6;
    std::vector<double> biases = pad_biases(supplies);
    ASSERT_EQ(biases.size(), 5u);
    EXPECT_EQ(biases.front(), 0);
    EXPECT_DOUBLE_EQ(biases[2], 1.8);
    EXPECT_DOUBLE_EQ(biases.back(), 3.6);
}

TEST(AntennaPadCompare, MissingOrExtraSweepPointFails)
{
    Result result;
    for (const char* name : {"pad_current", "pad_capacitance", "ngate_capacitance", "pgate_capacitance",
                             "ngate_voltage", "pgate_voltage"})
        result.measures.push_back({std::string(name) + "_0", 1e-13});
    EXPECT_EQ(read_pad_sweep(result, 1).pgate_voltages.size(), 1u);
    EXPECT_THROW(read_pad_sweep(result, 2), dd::Error);
    EXPECT_THROW(read_pad_sweep(Result{}, 1), dd::Error);

    result.measures.push_back({"ngate_capacitance_1", 1e-13});
    EXPECT_THROW(read_pad_sweep(result, 1), dd::Error);
}

DD_CORNER_TESTS(AntennaPad);

TEST_P(AntennaPad, DeckTakesTheCornerHeaderAndSupplies)
{
    Corner corner = this->corner();
    std::string header = dd::bench::corner_header(corner);
    std::string deck = pad_job("deck", pads.back(), states.back(), corner, true).deck;
    size_t header_at = deck.find(header);
    ASSERT_NE(header_at, std::string::npos) << deck;
    EXPECT_LT(deck.find(".include dantenna_tt0.lib"), header_at);
    EXPECT_EQ(deck.find(".temp"), deck.find(".temp", header_at)) << deck;
    EXPECT_EQ(deck.find(".temp", deck.find(".temp") + 1), std::string::npos) << deck;

    std::string vdd = dd::spice_number(corner.supplies.vdd);
    std::string iovdd = dd::spice_number(corner.supplies.iovdd);
    for (const std::string& line :
         {"vvdd vdd vss " + vdd, "viovdd iovdd iovss " + iovdd, "vc2p c2p vss " + vdd, "vc2p_en c2p_en vss " + vdd})
        EXPECT_NE(deck.find("\n" + line + "\n"), std::string::npos) << line;
}

// the method on known capacitors
TEST_P(AntennaPad, KnownCapacitorsAreRecovered)
{
    const double pad_known = 1e-12;
    const double ngate_known = 100e-15;
    const double pgate_known = 200e-15;
    std::string added = "\ncknown_pad pad iovss 1p"
                        "\ncknown_ngate x1.ngate iovss 100f"
                        "\ncknown_pgate x1.pgate iovss 200f";

    Corner corner = this->corner();
    std::vector<double> biases = pad_biases(corner.supplies);
    const State& state = states.front();
    std::vector<Job> jobs;
    for (const Pad& pad : pads) {
        jobs.push_back(pad_job(job_name(pad, state, "kit"), pad, state, corner, false));
        jobs.push_back(pad_job(job_name(pad, state, "known"), pad, state, corner, false, added));
    }
    std::vector<Result> results = run_jobs("antenna.pad.known." + corner.name, jobs);

    for (size_t p = 0; p < pads.size(); ++p) {
        PadSweep base = read_pad_sweep(results[2 * p], biases.size());
        PadSweep known = read_pad_sweep(results[2 * p + 1], biases.size());
        for (size_t i = 0; i < biases.size(); ++i) {
            std::string where = pads[p].name + " at " + std::to_string(biases[i]) + " V";
            EXPECT_LE(relative_difference(known.pad[i] - base.pad[i], pad_known), 1e-4) << where;
            EXPECT_LE(relative_difference(known.ngate[i] - base.ngate[i], ngate_known), 1e-4) << where;
            EXPECT_LE(relative_difference(known.pgate[i] - base.pgate[i], pgate_known), 1e-4) << where;
        }
    }
}

// the antenna diode file at the pad
TEST_P(AntennaPad, PadNodeCapacitance)
{
    Corner corner = this->corner();
    const Supplies& supplies = corner.supplies;
    std::vector<double> biases = pad_biases(supplies);
    std::vector<Job> jobs;
    for (const Pad& pad : pads)
        for (const State& state : states)
            for (bool zero_transit : {false, true})
                jobs.push_back(
                    pad_job(job_name(pad, state, zero_transit ? "tt0" : "kit"), pad, state, corner, zero_transit));
    std::vector<Result> results = run_jobs("antenna.pad." + corner.name, jobs);

    std::vector<PadPoint> points;
    size_t next = 0;
    for (const Pad& pad : pads) {
        for (const State& state : states) {
            PadSweep kit = read_pad_sweep(results[next++], biases.size());
            PadSweep zero = read_pad_sweep(results[next++], biases.size());

            std::printf("%s at %s, c2p %g V, pad driven %s\n", pad.name.c_str(), corner_label(corner).c_str(),
                        c2p_level(state, supplies), state.name.c_str());
            std::printf("  %-6s %9s %10s %10s %10s %9s\n", "net", "at", "kit/fF", "tt=0/fF", "diff/fF", "change/%");
            for (size_t i = 0; i < biases.size(); ++i) {
                double bias = biases[i];
                std::string where = pad.name + " driven " + state.name + " at " + std::to_string(bias) + " V";
                for (const PadSweep* sweep : {&kit, &zero}) {
                    EXPECT_EQ(driven_level(sweep->ngate_voltages[i], sweep->pgate_voltages[i], supplies.iovdd),
                              state.name)
                        << where;
                    for (double value : {sweep->pad[i], sweep->ngate[i], sweep->pgate[i]})
                        require_capacitance(where, value);
                }
                EXPECT_TRUE(agrees(kit.currents[i], zero.currents[i]))
                    << "pad current, " << where << ": kit " << kit.currents[i] << " A, tt=0 " << zero.currents[i]
                    << " A";
                points.push_back(make_pad_point(pad.name, state.name, bias, kit.pad[i], zero.pad[i]));

                std::printf("  pad at %.3f V: current kit %.6e A, tt=0 %.6e A\n", bias, kit.currents[i],
                            zero.currents[i]);
                print_change("pad", bias, kit.pad[i], zero.pad[i]);
                print_change("ngate", kit.ngate_voltages[i], kit.ngate[i], zero.ngate[i]);
                print_change("pgate", kit.pgate_voltages[i], kit.pgate[i], zero.pgate[i]);
            }
        }
    }

    const PadPoint& worst = largest_difference(points);
    std::printf("largest pad-node relative difference at %s %.4e (%s driven %s, pad at %g V)\n",
                corner_label(corner).c_str(), worst.difference, worst.pad.c_str(), worst.state.c_str(), worst.bias);

    // the kit's transit time adds a diffusion capacitance on the pad's dantenna diodes, which the file removes
    std::string miss = pad_capacitance_miss(points);
    if (!miss.empty())
        DD_LISTED_MISS("antenna_capacitance_pad_node", corner_label(corner) + ": " + miss);
}

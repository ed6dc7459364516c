#include "netlist/kit_netlist.h"

#include "common/error.h"
#include "common/files.h"
#include "spice/runner.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>

using namespace dd::netlist;

namespace {

struct Bench {
    std::string pad;
    std::string instance;   // the x1 line
    std::string sources;    // sources that only this pad needs
};

const Bench out4{"sg13g2_IOPadOut4mA", "x1 vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA", ""};
const Bench inout30{"sg13g2_IOPadInOut30mA",
                    "x1 vss vdd iovss iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut30mA",
                    "vc2p_en c2p_en vss 1.2\n"};

std::string op_deck(const Bench& bench, const std::string& netlist, const std::string& c2p)
{
    std::string models = dd::pdk_root() + "/ihp-sg13g2/libs.tech/ngspice/models/";
    std::ostringstream deck;
    deck << "* op of " << bench.pad << "\n"
         << ".include dantenna_tt0.lib\n"
         << ".lib " << models << "cornerMOSlv.lib mos_tt\n"
         << ".lib " << models << "cornerMOShv.lib mos_tt\n"
         << ".lib " << models << "cornerRES.lib res_typ\n"
         << ".lib " << models << "cornerCAP.lib cap_typ\n"
         << ".lib " << models << "cornerDIO.lib dio_tt\n"
         << ".temp 25\n"
         << ".global sub!\n"
         << ".include " << netlist << "\n"
         << "vsub sub! iovss 0\n"
         << "viovdd iovdd 0 3.3\n"
         << "viovss iovss 0 0\n"
         << "vvdd vdd vss 1.2\n"
         << "vvss vss 0 0\n"
         << "vc2p c2p vss " << c2p << "\n"
         << bench.sources
         << bench.instance << "\n"
         << "rl pad 0 50\n"
         << ".control\n"
         << "set num_threads=1\n"
         << "op\n"
         << "print all\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

// every "name = number" line that print writes, device-internal nodes and branch currents included
std::map<std::string, double> printed_values(const std::string& log)
{
    std::map<std::string, double> values;
    std::istringstream in(log);
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string name, equals, number, rest;
        if (!(words >> name >> equals >> number) || equals != "=" || (words >> rest))
            continue;
        char* end = nullptr;
        double value = std::strtod(number.c_str(), &end);
        if (end != number.c_str() + number.size() || !std::isfinite(value))
            continue;
        EXPECT_EQ(values.count(name), 0u) << name << " is printed twice";
        values[name] = value;
    }
    return values;
}

bool is_voltage(const std::string& name)
{
    return name.find("#branch") == std::string::npos;
}

void expect_same_operating_point(const Bench& bench)
{
    const Library& library = read_library(kit_io_netlist());
    std::string netlist = pad_netlist(library, bench.pad);
    std::string antenna = dd::read_file(dd::project_root() + "/models/dantenna_tt0.lib");

    dd::spice::Runner runner(dd::test::pool_options(dd::test::scratch_dir("NetlistOp." + bench.pad)));

    std::vector<dd::spice::Job> jobs;
    for (const char* c2p : {"1.2", "0"}) {
        dd::spice::Job written;
        written.name = bench.pad + ".op.written.c2p" + c2p;
        written.deck = op_deck(bench, "netlist.sp", c2p);
        written.inputs = {{"netlist.sp", netlist}, {"dantenna_tt0.lib", antenna}};
        jobs.push_back(written);

        dd::spice::Job kit;
        kit.name = bench.pad + ".op.kit.c2p" + c2p;
        kit.deck = op_deck(bench, library.path, c2p);
        kit.inputs = {{"dantenna_tt0.lib", antenna}};
        jobs.push_back(kit);
    }
    std::vector<dd::spice::Outcome> outcomes = runner.run_all(jobs);
    ASSERT_EQ(outcomes.size(), jobs.size());
    for (std::size_t i = 0; i < outcomes.size(); ++i)
        ASSERT_TRUE(outcomes[i].ok) << jobs[i].name << ": " << outcomes[i].error;

    for (std::size_t i = 0; i < outcomes.size(); i += 2) {
        SCOPED_TRACE(jobs[i].name);
        std::map<std::string, double> written = printed_values(outcomes[i].result.log);
        std::map<std::string, double> kit = printed_values(outcomes[i + 1].result.log);

        std::vector<std::string> written_names, kit_names;
        for (const auto& entry : written)
            written_names.push_back(entry.first);
        for (const auto& entry : kit)
            kit_names.push_back(entry.first);
        ASSERT_EQ(written_names, kit_names);
        for (const char* node : {"pad", "x1.ngate", "x1.pgate", "c2p", "iovdd"})
            ASSERT_EQ(written.count(node), 1u) << node;

        std::size_t compared = 0;
        for (const auto& [name, value] : kit) {
            if (!is_voltage(name))
                continue;
            double other = written.at(name);
            double limit = std::max(1e-9, 1e-6 * std::max(std::fabs(value), std::fabs(other)));
            EXPECT_LE(std::fabs(value - other), limit) << name << ": kit " << value << ", written " << other;
            ++compared;
        }
        EXPECT_GT(compared, 20u);
    }
}

}

TEST(NetlistOp, Out4mAWrittenNetlistMatchesTheKit)
{
    expect_same_operating_point(out4);
}

TEST(NetlistOp, InOut30mAWrittenNetlistMatchesTheKit)
{
    expect_same_operating_point(inout30);
}

#pragma once

#include "common/error.h"
#include "netlist/kit_netlist.h"
#include "spice/runner.h"

#include <sstream>
#include <string>
#include <vector>

namespace dd::test {

// the message of the dd::Error that call throws, or "no error"
template <typename Call>
std::string error_of(Call call)
{
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

// hand-made pads as find_pads gives them, with gate nets whose names differ from the kit's, so
// that a bench taking them from the pad can be told from one that names ngate and pgate itself
inline netlist::Pad out4ma_pad()
{
    netlist::Pad pad;
    pad.name = "sg13g2_IOPadOut4mA";
    pad.role = netlist::Role::Output;
    pad.rated_ma = 4;
    pad.ports = {"vss", "vdd", "iovss", "iovdd", "c2p", "pad"};
    pad.ngate = "net5";
    pad.pgate = "net12";
    return pad;
}

inline netlist::Pad inout30ma_pad()
{
    netlist::Pad pad;
    pad.name = "sg13g2_IOPadInOut30mA";
    pad.role = netlist::Role::InOut;
    pad.rated_ma = 30;
    pad.ports = {"vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"};
    pad.ngate = "net3";
    pad.pgate = "net4";
    pad.has_receiver = true;
    return pad;
}

// <project root>/tests/cases/<name>
// a text's lines without their line ends, and lines joined again with a line end each
inline std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

inline std::string text_of(const std::vector<std::string>& lines)
{
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

std::string case_path(const std::string& name);

// a fresh folder under the build tree for one test, emptied first
std::string scratch_dir(const std::string& test_name);

// the build folder for ngspice caches shared by the tests that simulate the kit
std::string shared_build_dir();

// a quiet pool of two ngspice workers on a build folder, the shared one unless named
inline spice::Options pool_options(const std::string& build_dir = shared_build_dir())
{
    spice::Options options;
    options.build_dir = build_dir;
    options.workers = 2;
    options.progress = false;
    return options;
}

}

// A case that fails and stays in. It is reported as skipped with its key and reason, does not
// fail CI, and stands in signoff/pending as delaydroop:listed_miss:<key>. Once the product is
// mended the branch is no longer taken and the case passes as usual.
#define DD_LISTED_MISS(key, reason) GTEST_SKIP() << "listed miss " << (key) << ": " << reason

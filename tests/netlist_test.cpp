#include "netlist/kit_netlist.h"

#include "common/error.h"
#include "common/files.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <set>
#include <sstream>

using namespace dd::netlist;

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// the call must fail with a ParseError at file:line whose message holds the given words
void expect_parse_error(const std::function<void()>& call, const std::string& file, int line,
                        const std::string& words)
{
    try {
        call();
    } catch (const dd::ParseError& error) {
        std::string what = error.what();
        EXPECT_EQ(error.file(), file);
        EXPECT_EQ(error.line(), line) << what;
        EXPECT_NE(what.find(file + ":" + std::to_string(line) + ": "), std::string::npos) << what;
        EXPECT_NE(what.find(words), std::string::npos) << what;
        return;
    }
    ADD_FAILURE() << "no ParseError for " << file;
}

void expect_read_error(const std::string& name, int line, const std::string& words)
{
    std::string path = dd::test::case_path("netlist/" + name);
    expect_parse_error([&] { read_library(path); }, path, line, words);
}

void expect_pad_error(const std::string& name, int line, const std::string& words)
{
    std::string path = dd::test::case_path("netlist/" + name);
    Library library = read_library(path);
    expect_parse_error([&] { find_pads(library); }, path, line, words);
}

// subcircuit names of a written netlist, in order
std::vector<std::string> subckt_names(const std::string& text)
{
    std::vector<std::string> names;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (lower(keyword) == ".subckt")
            names.push_back(name);
    }
    return names;
}

const Library& kit()
{
    static const Library library = read_library(kit_io_netlist());
    return library;
}

}

// reader

TEST(NetlistReader, ReadsSubcircuitsInFileOrder)
{
    Library library = read_library(dd::test::case_path("netlist/library.sp"));
    EXPECT_EQ(library.order, (std::vector<std::string>{"LIB_INV", "lib_buf", "lib_top", "lib_late"}));
    EXPECT_EQ(library.lines, 25);

    const Subckt& inverter = library.at("lib_inv");
    EXPECT_EQ(inverter.name, "LIB_INV");
    EXPECT_EQ(inverter.ports, (std::vector<std::string>{"vdd", "vss", "i", "o"}));
    EXPECT_EQ(inverter.first_line, 4);
    EXPECT_EQ(inverter.last_line, 8);
    ASSERT_EQ(inverter.instances.size(), 2u);
    const Instance& nmos = inverter.instances[0];
    EXPECT_EQ(nmos.name, "Xn");
    EXPECT_EQ(nmos.nodes, (std::vector<std::string>{"o", "i", "vss", "vss"}));
    EXPECT_EQ(nmos.cell, "sg13_lv_nmos");
    EXPECT_EQ(nmos.params.at("l"), "0.13um");
    EXPECT_EQ(nmos.params.at("w"), "1.0um");
    EXPECT_EQ(nmos.line, 5);
    const Instance& pmos = inverter.instances[1];
    EXPECT_EQ(pmos.params.at("l"), "0.13um");
    EXPECT_EQ(pmos.params.at("w"), "2.0um");
    EXPECT_EQ(pmos.line, 7);
}

TEST(NetlistReader, KeepsTheKitTextOfEachSubcircuit)
{
    std::string path = dd::test::case_path("netlist/library.sp");
    Library library = read_library(path);
    EXPECT_EQ(library.at("LIB_INV").text,
              "* LIB_INV\n.SUBCKT LIB_INV vdd vss i o\nXn o i vss vss sg13_lv_nmos l=0.13um\n+ w=1.0um\n"
              "Xp o i vdd vdd sg13_lv_pmos l = 0.13um w= 2.0um\n.Ends LIB_INV\n");

    // no comment directly above, so the text starts at .subckt and keeps the inner comment
    const Subckt& buffer = library.at("LIB_BUF");
    EXPECT_EQ(buffer.text.rfind(".subckt lib_buf vdd vss i o params: gain=1\n* two inverters\n", 0), 0u);
    EXPECT_EQ(buffer.ports, (std::vector<std::string>{"vdd", "vss", "i", "o"}));
    EXPECT_EQ(buffer.instances.size(), 3u);

    std::string file = dd::read_file(path);
    for (const std::string& name : library.order)
        EXPECT_NE(file.find(library.at(name).text), std::string::npos) << name;
}

TEST(NetlistReader, AllowsCellsDefinedLater)
{
    Library library = read_library(dd::test::case_path("netlist/library.sp"));
    EXPECT_EQ(library.at("lib_top").instances.at(0).cell, "lib_late");
}

TEST(NetlistReader, UnknownSubcircuitNamesTheFile)
{
    Library library = read_library(dd::test::case_path("netlist/library.sp"));
    try {
        library.at("lib_nand");
        FAIL() << "no error";
    } catch (const dd::Error& error) {
        std::string what = error.what();
        EXPECT_NE(what.find("lib_nand"), std::string::npos) << what;
        EXPECT_NE(what.find("library.sp"), std::string::npos) << what;
    }
}

TEST(NetlistReader, MissingFileFails)
{
    expect_read_error("missing.sp", 0, "missing");
}

TEST(NetlistReader, EndsWithoutSubcktFails)
{
    expect_read_error("ends_without_subckt.sp", 7, ".ends without .subckt");
}

TEST(NetlistReader, NestedSubcktFails)
{
    expect_read_error("nested_subckt.sp", 7, "inside subcircuit lib_outer");
}

TEST(NetlistReader, FileEndingInsideSubcktFails)
{
    expect_read_error("unterminated.sp", 6, "ends inside subcircuit lib_open");
}

TEST(NetlistReader, EndsNamingAnotherSubcktFails)
{
    expect_read_error("ends_other_name.sp", 6, ".ends lib_two closes subcircuit lib_one");
}

TEST(NetlistReader, EndsWithMoreThanANameFails)
{
    expect_read_error("ends_garbled.sp", 5, "garbled .ends");
}

TEST(NetlistReader, InstanceOutsideSubcktFails)
{
    expect_read_error("instance_outside.sp", 3, "instance Xtop outside a subcircuit");
}

TEST(NetlistReader, LeadingContinuationFails)
{
    expect_read_error("continuation_first.sp", 3, "continuation line");
}

TEST(NetlistReader, InstanceWithoutNodesFails)
{
    expect_read_error("instance_no_nodes.sp", 5, "instance Xn has no nodes");
}

TEST(NetlistReader, InstanceWithoutCellFails)
{
    expect_read_error("instance_no_cell.sp", 5, "instance Xn names no cell");
}

TEST(NetlistReader, SubcktDefinedTwiceFails)
{
    expect_read_error("defined_twice.sp", 8, "LIB_ONE is defined twice (first at line 4)");
}

TEST(NetlistReader, UndefinedSubcktFails)
{
    expect_read_error("unknown_cell.sp", 6, "names lib_two");
}

TEST(NetlistReader, DeviceOutsideTheKitListFails)
{
    expect_read_error("unknown_device.sp", 5, "names dantennax");
}

TEST(NetlistReader, NodeCountDifferentFromPortsFails)
{
    expect_read_error("port_count.sp", 9, "has 3 nodes but lib_one has 2 ports");
}

TEST(NetlistReader, SubcktContainingItselfFails)
{
    expect_read_error("recursive.sp", 10, "makes lib_one contain itself");
}

TEST(NetlistReader, ElementOtherThanInstanceFails)
{
    expect_read_error("unsupported_line.sp", 5, "unsupported line");
}

// pads of a small library

TEST(NetlistPads, FindsPadsOfASmallLibrary)
{
    Library library = read_library(dd::test::case_path("netlist/pads.sp"));
    std::vector<Pad> pads = find_pads(library);
    ASSERT_EQ(pads.size(), 2u);

    const Pad& inout = pads[0];
    EXPECT_EQ(inout.name, "tiny_PadInOut12mA");
    EXPECT_EQ(inout.role, Role::InOut);
    EXPECT_TRUE(inout.has_receiver);
    EXPECT_EQ(inout.rated_ma, 12);
    EXPECT_EQ(inout.ngate, "ng");
    EXPECT_EQ(inout.pgate, "pg");
    EXPECT_EQ(inout.predriver, "tiny_Pre");
    ASSERT_EQ(inout.pulldown.size(), 2u);
    EXPECT_EQ(inout.pulldown[0].path, "xnclamp.xg0");
    EXPECT_EQ(inout.pulldown[1].path, "xnclamp.xg1");
    for (const Device& device : inout.pulldown) {
        EXPECT_EQ(device.model, "sg13_hv_nmos");
        EXPECT_EQ(device.rail, "iovss");
        EXPECT_EQ(device.gate, "ng");
        EXPECT_NEAR(device.w_um, 4.4, 1e-12);
        EXPECT_NEAR(device.l_um, 0.6, 1e-12);
    }

    // the series device ends on an inner net, so only the nested clamp counts
    ASSERT_EQ(inout.pullup.size(), 1u);
    EXPECT_EQ(inout.pullup[0].path, "xpclamp.xinner.xg0");
    EXPECT_EQ(inout.pullup[0].model, "sg13_hv_pmos");
    EXPECT_EQ(inout.pullup[0].rail, "iovdd");
    EXPECT_NEAR(inout.pullup[0].w_um, 6.66, 1e-12);

    const Pad& tri = pads[1];
    EXPECT_EQ(tri.name, "tiny_PadTri2.5mA");
    EXPECT_EQ(tri.role, Role::ThreeState);
    EXPECT_FALSE(tri.has_receiver);
    EXPECT_EQ(tri.rated_ma, 2.5);
    EXPECT_EQ(tri.ports, (std::vector<std::string>{"vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"}));
    EXPECT_EQ(tri.pulldown.size(), 2u);
    EXPECT_EQ(tri.pullup.size(), 1u);
}

TEST(NetlistPads, FindPadIgnoresCaseAndListsKnownPads)
{
    std::vector<Pad> pads = find_pads(read_library(dd::test::case_path("netlist/pads.sp")));
    EXPECT_EQ(find_pad(pads, "TINY_PADTRI2.5MA").name, "tiny_PadTri2.5mA");
    try {
        find_pad(pads, "tiny_PadOut4mA");
        FAIL() << "no error";
    } catch (const dd::Error& error) {
        std::string what = error.what();
        EXPECT_NE(what.find("tiny_PadOut4mA"), std::string::npos) << what;
        EXPECT_NE(what.find("tiny_PadInOut12mA, tiny_PadTri2.5mA"), std::string::npos) << what;
    }
}

TEST(NetlistPads, LibraryWithoutPadFails)
{
    expect_pad_error("no_pad.sp", 11, "no output or bidirectional pad");
}

TEST(NetlistPads, PadWithoutRatedDriveFails)
{
    expect_pad_error("pad_no_rating.sp", 20, "pad tiny_PadOut has no rated drive");
}

TEST(NetlistPads, PadWithoutNumberBeforeMilliampsFails)
{
    expect_pad_error("pad_no_rating_number.sp", 20, "pad tiny_PadOutmA has no rated drive");
}

TEST(NetlistPads, ThreeNodeTransistorFails)
{
    expect_pad_error("pad_short_transistor.sp", 5, "must have four nodes");
}

TEST(NetlistPads, PadWithoutPullUpFails)
{
    expect_pad_error("pad_no_pullup.sp", 20, "has no pull-up device");
}

TEST(NetlistPads, PadWithoutPullDownFails)
{
    expect_pad_error("pad_no_pulldown.sp", 20, "has no pull-down device");
}

TEST(NetlistPads, PullDownGatesOnTwoNetsFail)
{
    expect_pad_error("pad_mixed_gates.sp", 20, "pull-down gates on different nets: ng (xnclamp.xg0) and ng2");
}

TEST(NetlistPads, PullUpGatesOnTwoNetsFailInEitherOrder)
{
    expect_pad_error("pad_mixed_gates_reversed.sp", 20, "pull-up gates on different nets: pg2 (xpclamp2.xg0) and pg");
}

TEST(NetlistPads, PadWithoutPreDriverFails)
{
    expect_pad_error("pad_no_predriver.sp", 20, "has no pre-driver");
}

TEST(NetlistPads, PadWithTwoPreDriversFails)
{
    expect_pad_error("pad_two_predrivers.sp", 24, "two pre-driver candidates");
}

TEST(NetlistPads, GarbledDriverWidthFails)
{
    expect_pad_error("pad_bad_width.sp", 5, "garbled w=wide");
}

// the kit

struct KitPad {
    const char* name;
    Role role;
    double rated_ma;
    const char* predriver;
    std::size_t pulldown;
    std::size_t pullup;
};

// device counts read off the kit netlist: Clamp_N2N2D 2, Clamp_P2N2D 4, Clamp_N8N8D 8,
// Clamp_P8N8D 16, Clamp_N15N15D 15, Clamp_P15N15D 30
const KitPad kit_pads[] = {
    {"sg13g2_IOPadOut4mA", Role::Output, 4, "sg13g2_GateLevelUpInv", 2, 4},
    {"sg13g2_IOPadOut16mA", Role::Output, 16, "sg13g2_GateLevelUpInv", 8, 16},
    {"sg13g2_IOPadOut30mA", Role::Output, 30, "sg13g2_GateLevelUpInv", 15, 30},
    {"sg13g2_IOPadTriOut4mA", Role::ThreeState, 4, "sg13g2_GateDecode", 2, 4},
    {"sg13g2_IOPadTriOut16mA", Role::ThreeState, 16, "sg13g2_GateDecode", 8, 16},
    {"sg13g2_IOPadTriOut30mA", Role::ThreeState, 30, "sg13g2_GateDecode", 15, 30},
    {"sg13g2_IOPadInOut4mA", Role::InOut, 4, "sg13g2_GateDecode", 2, 4},
    {"sg13g2_IOPadInOut16mA", Role::InOut, 16, "sg13g2_GateDecode", 8, 16},
    {"sg13g2_IOPadInOut30mA", Role::InOut, 30, "sg13g2_GateDecode", 15, 30},
};

TEST(NetlistKit, FindsTheNinePads)
{
    std::vector<Pad> pads = find_pads(kit());
    ASSERT_EQ(pads.size(), 9u);
    for (std::size_t i = 0; i < pads.size(); ++i) {
        const KitPad& expected = kit_pads[i];
        const Pad& pad = pads[i];
        SCOPED_TRACE(expected.name);
        EXPECT_EQ(pad.name, expected.name);
        EXPECT_EQ(pad.role, expected.role);
        EXPECT_EQ(pad.rated_ma, expected.rated_ma);
        EXPECT_EQ(pad.has_receiver, expected.role == Role::InOut);
        EXPECT_EQ(pad.ngate, "ngate");
        EXPECT_EQ(pad.pgate, "pgate");
        EXPECT_EQ(pad.predriver, expected.predriver);
        EXPECT_EQ(pad.pulldown.size(), expected.pulldown);
        EXPECT_EQ(pad.pullup.size(), expected.pullup);
        for (const Device& device : pad.pulldown) {
            EXPECT_EQ(device.model, "sg13_hv_nmos");
            EXPECT_EQ(device.rail, "iovss");
            EXPECT_EQ(device.gate, "ngate");
            EXPECT_EQ(device.path.rfind("xnclamp.xclamp_g", 0), 0u) << device.path;
            EXPECT_NEAR(device.w_um, 4.4, 1e-12);
            EXPECT_NEAR(device.l_um, 0.6, 1e-12);
        }
        for (const Device& device : pad.pullup) {
            EXPECT_EQ(device.model, "sg13_hv_pmos");
            EXPECT_EQ(device.rail, "iovdd");
            EXPECT_EQ(device.gate, "pgate");
            EXPECT_EQ(device.path.rfind("xpclamp.xclamp_g", 0), 0u) << device.path;
            EXPECT_NEAR(device.w_um, 6.66, 1e-12);
            EXPECT_NEAR(device.l_um, 0.6, 1e-12);
        }
    }
}

TEST(NetlistKit, RoleNames)
{
    EXPECT_STREQ(role_name(Role::Output), "Output");
    EXPECT_STREQ(role_name(Role::ThreeState), "3-state");
    EXPECT_STREQ(role_name(Role::InOut), "I/O");
}

TEST(NetlistKit, PadsTableHasOneAlignedRowAPad)
{
    std::string table = pads_table(find_pads(kit()));
    std::vector<std::string> lines;
    std::istringstream in(table);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    ASSERT_EQ(lines.size(), 10u);
    EXPECT_EQ(table.back(), '\n');

    const std::vector<std::string> headings = {"pad", "role", "drive", "ngate", "pgate", "pre-driver", "pull-down",
                                               "pull-up"};
    std::vector<std::size_t> starts;
    std::size_t from = 0;
    for (const std::string& heading : headings) {
        std::size_t at = lines[0].find(heading, from);
        ASSERT_NE(at, std::string::npos) << heading;
        starts.push_back(at);
        from = at + heading.size();
    }
    EXPECT_EQ(starts[0], 0u);

    for (std::size_t row = 1; row < lines.size(); ++row) {
        const KitPad& expected = kit_pads[row - 1];
        std::ostringstream drive;
        drive << expected.rated_ma << " mA";
        const std::vector<std::string> cells = {expected.name, role_name(expected.role), drive.str(), "ngate", "pgate",
                                                expected.predriver, std::to_string(expected.pulldown),
                                                std::to_string(expected.pullup)};
        for (std::size_t column = 0; column < cells.size(); ++column)
            EXPECT_EQ(lines[row].compare(starts[column], cells[column].size(), cells[column]), 0)
                << "row " << row << ": " << lines[row];
        EXPECT_NE(lines[row].back(), ' ');
    }
}

TEST(NetlistKit, WrongKitFails)
{
    for (const std::function<void()>& call :
         {std::function<void()>([] { dd::kit_dir("nokit"); }), std::function<void()>([] { kit_io_netlist("nokit"); })}) {
        try {
            call();
            ADD_FAILURE() << "no error";
        } catch (const dd::Error& error) {
            EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos) << error.what();
        }
    }
}

// netlist writer

void expect_pad_netlist(const std::string& pad, const std::set<std::string>& expected)
{
    const Library& library = kit();
    std::string text = pad_netlist(library, pad);
    std::string file = dd::read_file(library.path);

    // one comment line naming the kit file and the pad, then the kit's own text
    std::string first = text.substr(0, text.find('\n'));
    EXPECT_EQ(first[0], '*');
    EXPECT_NE(first.find(pad), std::string::npos) << first;
    EXPECT_NE(first.find(library.path), std::string::npos) << first;
    EXPECT_EQ(text.back(), '\n');

    std::vector<std::string> names = subckt_names(text);
    EXPECT_EQ(std::set<std::string>(names.begin(), names.end()), expected);
    EXPECT_EQ(names.size(), expected.size()) << "a subcircuit is written twice";

    std::vector<std::string> kit_order;
    for (const std::string& name : library.order)
        if (expected.count(name))
            kit_order.push_back(name);
    EXPECT_EQ(names, kit_order);

    std::string joined;
    for (const std::string& name : kit_order) {
        const std::string& body = library.at(name).text;
        EXPECT_NE(file.find(body), std::string::npos) << name;
        joined += "\n" + body;
    }
    EXPECT_EQ(text, first + "\n" + joined);

    for (const char* unrelated : {"sg13g2_Gallery", "sg13g2_IOPadIn", "sg13g2_IOPadVdd", "sg13g2_Clamp_N43N43D4R"})
        EXPECT_EQ(std::count(names.begin(), names.end(), unrelated), 0) << unrelated;

    // the written file reads back as a library with the same pad
    std::string path = dd::test::scratch_dir("NetlistKit." + pad) + "/" + pad + ".sp";
    dd::write_file(path, text);
    Library written = read_library(path);
    std::vector<Pad> pads = find_pads(written);
    ASSERT_EQ(pads.size(), 1u);
    EXPECT_EQ(pads[0].name, pad);
}

TEST(NetlistKit, Out4mANetlistHoldsWhatThePadNeeds)
{
    expect_pad_netlist("sg13g2_IOPadOut4mA",
                       {"sg13g2_IOPadOut4mA", "sg13g2_Clamp_N2N2D", "sg13g2_GuardRing_N16000W1980HFF",
                        "sg13g2_GuardRing_P15280W1260HFF", "sg13g2_Clamp_P2N2D", "sg13g2_GuardRing_P16000W3852HFF",
                        "sg13g2_GuardRing_N15280W3132HTF", "sg13g2_DCNDiode", "sg13g2_GuardRing_N7276W2716HFF",
                        "sg13g2_DCPDiode", "sg13g2_GuardRing_P7276W2716HFF", "sg13g2_GateLevelUpInv",
                        "sg13g2_LevelUpInv"});
}

TEST(NetlistKit, InOut30mANetlistHoldsWhatThePadNeeds)
{
    expect_pad_netlist("sg13g2_IOPadInOut30mA",
                       {"sg13g2_IOPadInOut30mA", "sg13g2_Clamp_N15N15D", "sg13g2_GuardRing_N16000W1980HFF",
                        "sg13g2_GuardRing_P15280W1260HFF", "sg13g2_Clamp_P15N15D", "sg13g2_GuardRing_P16000W3852HFF",
                        "sg13g2_GuardRing_N15280W3132HTF", "sg13g2_DCNDiode", "sg13g2_GuardRing_N7276W2716HFF",
                        "sg13g2_DCPDiode", "sg13g2_GuardRing_P7276W2716HFF", "sg13g2_GateDecode", "sg13g2_io_tie",
                        "sg13g2_io_inv_x1", "sg13g2_io_nor2_x1", "sg13g2_LevelUp", "sg13g2_io_nand2_x1",
                        "sg13g2_LevelDown", "sg13g2_SecondaryProtection", "sg13g2_GuardRing_P576W948HFF",
                        "sg13g2_GuardRing_P456W948HFF", "sg13g2_GuardRing_N1324W456HTF"});
}

TEST(NetlistKit, UnknownPadFails)
{
    EXPECT_THROW(pad_netlist(kit(), "sg13g2_IOPadOut8mA"), dd::Error);
}

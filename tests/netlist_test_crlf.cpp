#include "netlist/kit_netlist.h"

#include "common/error.h"
#include "common/files.h"
#include "support.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace dd::netlist;

namespace {

std::string with_crlf(const std::string& text)
{
    std::string out;
    for (char c : text) {
        if (c == '\n')
            out += '\r';
        out += c;
    }
    return out;
}

// a copy of tests/cases/netlist/<name> with every line ending in CR LF
std::string crlf_copy(const std::string& name, const std::string& test_name)
{
    std::string text = dd::read_file(dd::test::case_path("netlist/" + name));
    std::string path = dd::test::scratch_dir(test_name) + "/" + name;
    dd::write_file(path, with_crlf(text));
    return path;
}

bool has_carriage_return(const std::string& name)
{
    return name.find('\r') != std::string::npos;
}

void expect_same_names(const std::vector<std::string>& crlf, const std::vector<std::string>& lf, const std::string& what)
{
    EXPECT_EQ(crlf, lf) << what;
    for (const std::string& name : crlf)
        EXPECT_FALSE(has_carriage_return(name)) << what << ": '" << name << "'";
}

void expect_same_devices(const std::vector<Device>& crlf, const std::vector<Device>& lf)
{
    ASSERT_EQ(crlf.size(), lf.size());
    for (std::size_t i = 0; i < crlf.size(); ++i) {
        expect_same_names({crlf[i].path, crlf[i].model, crlf[i].rail, crlf[i].gate},
                          {lf[i].path, lf[i].model, lf[i].rail, lf[i].gate}, "device " + lf[i].path);
        EXPECT_EQ(crlf[i].w_um, lf[i].w_um) << lf[i].path;
        EXPECT_EQ(crlf[i].l_um, lf[i].l_um) << lf[i].path;
    }
}

// message of the ParseError of a read, after "<file>:<line>: ", with the line number
std::string parse_message(const std::string& path, int& line)
{
    try {
        read_library(path);
    } catch (const dd::ParseError& error) {
        line = error.line();
        std::string what = error.what();
        std::string prefix = path + ":" + std::to_string(line) + ": ";
        return what.rfind(prefix, 0) == 0 ? what.substr(prefix.size()) : what;
    }
    line = 0;
    return "no error";
}

}

// pads.sp has blank lines, which must still read as empty once their CR is dropped
TEST(NetlistCrlf, ReadsTheSameLibraryAsLineFeeds)
{
    std::string lf_path = dd::test::case_path("netlist/pads.sp");
    Library lf = read_library(lf_path);
    Library crlf = read_library(crlf_copy("pads.sp", "NetlistCrlf.ReadsTheSameLibraryAsLineFeeds"));

    EXPECT_EQ(crlf.lines, lf.lines);
    expect_same_names(crlf.order, lf.order, "subcircuit order");
    ASSERT_EQ(crlf.subckts.size(), lf.subckts.size());
    for (const std::string& name : lf.order) {
        SCOPED_TRACE(name);
        const Subckt& expected = lf.at(name);
        const Subckt& subckt = crlf.at(name);
        expect_same_names({subckt.name}, {expected.name}, "name");
        expect_same_names(subckt.ports, expected.ports, "ports");
        EXPECT_EQ(subckt.first_line, expected.first_line);
        EXPECT_EQ(subckt.last_line, expected.last_line);

        // the kit text is kept as written, line ends included
        EXPECT_EQ(subckt.text, with_crlf(expected.text));

        ASSERT_EQ(subckt.instances.size(), expected.instances.size());
        for (std::size_t i = 0; i < expected.instances.size(); ++i) {
            const Instance& instance = subckt.instances[i];
            const Instance& reference = expected.instances[i];
            expect_same_names({instance.name, instance.cell}, {reference.name, reference.cell}, "instance");
            expect_same_names(instance.nodes, reference.nodes, "nets of " + reference.name);
            EXPECT_EQ(instance.params, reference.params) << reference.name;
            for (const auto& [key, value] : instance.params)
                EXPECT_FALSE(has_carriage_return(key) || has_carriage_return(value)) << reference.name << " " << key;
            EXPECT_EQ(instance.line, reference.line) << reference.name;
        }
    }

    std::vector<Pad> lf_pads = find_pads(lf);
    std::vector<Pad> crlf_pads = find_pads(crlf);
    ASSERT_EQ(lf_pads.size(), 2u);
    ASSERT_EQ(crlf_pads.size(), lf_pads.size());
    for (std::size_t i = 0; i < lf_pads.size(); ++i) {
        const Pad& expected = lf_pads[i];
        const Pad& pad = crlf_pads[i];
        SCOPED_TRACE(expected.name);
        expect_same_names({pad.name, pad.ngate, pad.pgate, pad.predriver},
                          {expected.name, expected.ngate, expected.pgate, expected.predriver}, "pad");
        expect_same_names(pad.ports, expected.ports, "pad ports");
        EXPECT_EQ(pad.role, expected.role);
        EXPECT_EQ(pad.rated_ma, expected.rated_ma);
        EXPECT_EQ(pad.has_receiver, expected.has_receiver);
        expect_same_devices(pad.pulldown, expected.pulldown);
        expect_same_devices(pad.pullup, expected.pullup);
        EXPECT_EQ(port_list(pad), port_list(expected));
    }
    EXPECT_EQ(pads_table(crlf_pads), pads_table(lf_pads));
}

// the case has no blank line, so the read gets as far as the error
TEST(NetlistCrlf, ErrorQuotesTheStatementWithoutLineEnds)
{
    std::string name = "unsupported_continued.sp";
    int lf_line = 0;
    int crlf_line = 0;
    std::string lf = parse_message(dd::test::case_path("netlist/" + name), lf_line);
    std::string crlf = parse_message(crlf_copy(name, "NetlistCrlf.ErrorQuotesTheStatementWithoutLineEnds"), crlf_line);
    EXPECT_EQ(lf, "unsupported line: R1 a b 1k");
    EXPECT_EQ(lf_line, 4);
    EXPECT_EQ(crlf, lf);
    EXPECT_FALSE(has_carriage_return(crlf));
    EXPECT_EQ(crlf_line, lf_line);
}

// a line of a stray carriage return, a form feed or a vertical tab reads as a blank line
TEST(NetlistBlankLines, LinesOfOtherWhiteSpaceAreBlank)
{
    std::string text = dd::read_file(dd::test::case_path("netlist/library.sp"));
    Library plain = read_library(dd::test::case_path("netlist/library.sp"));

    std::string marked;
    for (char c : text) {
        marked += c;
        if (c == '\n')
            marked += "\r\r\n\f\n \v\t\n";
    }
    std::string path = dd::test::scratch_dir("NetlistBlankLines.LinesOfOtherWhiteSpaceAreBlank") + "/library.sp";
    dd::write_file(path, marked);

    Library read;
    ASSERT_NO_THROW(read = read_library(path));
    EXPECT_EQ(read.order, plain.order);
    for (const std::string& name : plain.order) {
        const Subckt& mine = read.at(name);
        const Subckt& theirs = plain.at(name);
        EXPECT_EQ(mine.ports, theirs.ports) << name;
        ASSERT_EQ(mine.instances.size(), theirs.instances.size()) << name;
        for (std::size_t i = 0; i < theirs.instances.size(); ++i) {
            EXPECT_EQ(mine.instances[i].name, theirs.instances[i].name) << name;
            EXPECT_EQ(mine.instances[i].nodes, theirs.instances[i].nodes) << name;
        }
    }
}

#include "bench/drive.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/runner.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <limits>
#include <map>
#include <sstream>

using namespace dd;
using namespace dd::bench;

namespace {

// a run result as the runner makes it from a log
spice::Result result_of_log(const std::string& text)
{
    spice::Result result;
    result.job = "sg13g2_IOPadOut4mA.drive";
    result.folder = "cache/0000";
    result.log = text;
    result.measures = spice::read_measures(text);
    return result;
}

spice::Result result_of_case(const std::string& name)
{
    return result_of_log(read_file(test::case_path("drive/" + name)));
}

spice::Result result_of_currents(double low, double high)
{
    std::ostringstream log;
    log << "i_vpad_low = " << low << "\ni_vpad_high = " << high << "\n";
    return result_of_log(log.str());
}

std::map<std::string, std::vector<double>> printed_figures(const std::string& text)
{
    std::map<std::string, std::vector<double>> figures;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        if (equals == std::string::npos)
            throw Error("unparsed line: " + line);
        std::string value = line.substr(equals + 3);
        char* end = nullptr;
        double number = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(number))
            throw Error("garbled value: " + line);
        figures[line.substr(0, equals)].push_back(number);
    }
    return figures;
}

DriveResult drive_of(const std::string& pad, double rated, double sink, double source)
{
    DriveResult result;
    result.pad = pad;
    result.rated_ma = rated;
    result.sink_ma = sink;
    result.source_ma = source;
    result.sink_error_pct = 100 * (sink - rated) / rated;
    result.source_error_pct = 100 * (source - rated) / rated;
    return result;
}

}

// reading

TEST(DriveRead, CleanLog)
{
    DriveResult drive = read_drive(test::out4ma_pad(), result_of_case("clean.log"));
    EXPECT_EQ(drive.pad, "sg13g2_IOPadOut4mA");
    EXPECT_DOUBLE_EQ(drive.rated_ma, 4);
    EXPECT_NEAR(drive.sink_ma, 4.00218, 1e-12);
    EXPECT_NEAR(drive.source_ma, 3.996011, 1e-12);
    EXPECT_NEAR(drive.sink_error_pct, 0.0545, 1e-9);
    EXPECT_NEAR(drive.source_error_pct, -0.099725, 1e-9);
    EXPECT_EQ(drive.folder, "cache/0000");
}

TEST(DriveRead, MissingCurrentFails)
{
    std::string message = test::error_of([] { read_drive(test::out4ma_pad(), result_of_case("no_low.log")); });
    EXPECT_NE(message.find("sg13g2_IOPadOut4mA.drive"), std::string::npos) << message;
    EXPECT_NE(message.find("i_vpad_low"), std::string::npos) << message;
}

TEST(DriveRead, GarbledCurrentFails)
{
    std::string message = test::error_of([] { read_drive(test::out4ma_pad(), result_of_case("garbled_high.log")); });
    EXPECT_NE(message.find("3.99.6011e-03"), std::string::npos) << message;
}

TEST(DriveRead, NanInLogFails)
{
    EXPECT_NE(test::error_of([] { read_drive(test::out4ma_pad(), result_of_case("nan_low.log")); }), "no error");
}

TEST(DriveRead, NonFiniteCurrentFails)
{
    for (double bad : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
        spice::Result result = result_of_currents(-4e-3, 4e-3);
        result.measures[1].value = bad;
        std::string message = test::error_of([&] { read_drive(test::out4ma_pad(), result); });
        EXPECT_NE(message.find("sg13g2_IOPadOut4mA.drive: i_vpad_high is not a finite number"), std::string::npos) << message;
    }
}

TEST(DriveRead, PadWithoutRatingFails)
{
    netlist::Pad pad = test::out4ma_pad();
    pad.rated_ma = 0;
    EXPECT_NE(test::error_of([&] { read_drive(pad, result_of_case("clean.log")); }), "no error");
}

// ngspice's i(vpad) runs from the pad node through the source to iovss

TEST(DriveSense, SinkIsCurrentIntoThePad)
{
    EXPECT_DOUBLE_EQ(sink_ma_of(-4e-3), 4);
    EXPECT_DOUBLE_EQ(source_ma_of(4e-3), 4);
    EXPECT_DOUBLE_EQ(sink_ma_of(2e-3), -2);
    EXPECT_DOUBLE_EQ(source_ma_of(-2e-3), -2);
}

TEST(DriveSense, StatesKeptApartInBothOrders)
{
    DriveResult first = read_drive(test::out4ma_pad(), result_of_currents(-5e-3, 3e-3));
    EXPECT_DOUBLE_EQ(first.sink_ma, 5);
    EXPECT_DOUBLE_EQ(first.source_ma, 3);
    DriveResult second = read_drive(test::out4ma_pad(), result_of_currents(-3e-3, 5e-3));
    EXPECT_DOUBLE_EQ(second.sink_ma, 3);
    EXPECT_DOUBLE_EQ(second.source_ma, 5);
}

// a broken driver is a figure that fails its row, never a tool failure

TEST(DriveSense, ReversedCurrentIsAFigure)
{
    DriveResult drive = read_drive(test::out4ma_pad(), result_of_currents(1e-3, -2e-3));
    EXPECT_DOUBLE_EQ(drive.sink_ma, -1);
    EXPECT_DOUBLE_EQ(drive.source_ma, -2);
    EXPECT_DOUBLE_EQ(drive.sink_error_pct, -125);
}

// figures

TEST(DriveFigures, EachNameOnceAndParseable)
{
    DriveResult drive = read_drive(test::out4ma_pad(), result_of_case("clean.log"));
    std::ostringstream out;
    print_drive_figures(out, drive);
    std::map<std::string, std::vector<double>> figures = printed_figures(out.str());
    for (const auto& [name, values] : figures)
        EXPECT_EQ(values.size(), 1u) << name;
    ASSERT_EQ(figures.count("sink_ma"), 1u);
    ASSERT_EQ(figures.count("source_ma"), 1u);
    EXPECT_NEAR(figures["sink_ma"][0], 4.00218, 1e-9);
    EXPECT_NEAR(figures["source_ma"][0], 3.99601, 1e-9);
    EXPECT_DOUBLE_EQ(figures["rated_ma"][0], 4);
}

TEST(DriveFigures, ErrorJustPastTenPercent)
{
    DriveResult inside = read_drive(test::out4ma_pad(), result_of_currents(-4.399e-3, 3.601e-3));
    EXPECT_LT(inside.sink_error_pct, 10);
    EXPECT_GT(inside.source_error_pct, -10);
    DriveResult past = read_drive(test::out4ma_pad(), result_of_currents(-4.401e-3, 3.599e-3));
    EXPECT_GT(past.sink_error_pct, 10);
    EXPECT_LT(past.source_error_pct, -10);
    EXPECT_NEAR(past.sink_error_pct, 10.025, 1e-9);
    EXPECT_NEAR(past.source_error_pct, -10.025, 1e-9);
}

TEST(DriveFigures, ReportTable)
{
    std::string report = drive_report({drive_of("sg13g2_IOPadOut4mA", 4, 4.4, 3.6), drive_of("sg13g2_IOPadInOut30mA", 30, 30.3, 29.4)});
    EXPECT_EQ(report.rfind("## Drive\n", 0), 0u) << report;
    EXPECT_NE(report.find("| sg13g2_IOPadOut4mA | 4.0 | 4.400 | 3.600 | 10.00 | -10.00 |"), std::string::npos) << report;
    EXPECT_NE(report.find("| sg13g2_IOPadInOut30mA | 30.0 | 30.300 | 29.400 | 1.00 | -2.00 |"), std::string::npos) << report;
    EXPECT_LT(report.find("sg13g2_IOPadOut4mA"), report.find("sg13g2_IOPadInOut30mA"));
}

// deck

TEST(DriveDeck, OutputPad)
{
    DeckFiles files;
    files.header = "* header\n";
    files.netlist = "* netlist\n";
    files.antenna = "* antenna\n";
    Supplies supplies{1.2, 3.3, 25, ""};
    spice::Job job = drive_job(test::out4ma_pad(), files, supplies);
    EXPECT_EQ(job.name, "sg13g2_IOPadOut4mA.drive");
    EXPECT_EQ(job.deck.rfind("* drive strength of sg13g2_IOPadOut4mA", 0), 0u) << job.deck;
    EXPECT_NE(job.deck.find("x1 vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA\n"), std::string::npos) << job.deck;
    EXPECT_NE(job.deck.find("vpad pad iovss 3.3\n"), std::string::npos) << job.deck;
    EXPECT_NE(job.deck.find("vvdd vdd vss 1.2\n"), std::string::npos) << job.deck;
    EXPECT_NE(job.deck.find("alter vc2p dc=1.2\n"), std::string::npos) << job.deck;
    EXPECT_NE(job.deck.find(".global sub!\nvsub sub! iovss 0\n"), std::string::npos) << job.deck;
    EXPECT_EQ(job.deck.find("c2p_en"), std::string::npos) << job.deck;
    EXPECT_EQ(job.deck.find("{{"), std::string::npos) << job.deck;
    EXPECT_EQ(job.inputs.size(), 2u);
    EXPECT_EQ(job.inputs.at("header.spice"), "* header\n");
    EXPECT_EQ(job.inputs.at("netlist.sp"), "* netlist\n");
}

TEST(DriveDeck, BidirectionalPad)
{
    DeckFiles files;
    Supplies supplies{1.2, 3.3, 25, ""};
    spice::Job job = drive_job(test::inout30ma_pad(), files, supplies);
    EXPECT_NE(job.deck.find("vc2p_en c2p_en vss 1.2\n"), std::string::npos) << job.deck;
    EXPECT_NE(job.deck.find("x1 vss vdd iovss iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut30mA\n"), std::string::npos) << job.deck;
    EXPECT_EQ(job.deck.find("vp2c"), std::string::npos) << job.deck;
}

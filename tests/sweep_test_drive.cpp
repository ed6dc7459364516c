#include "bench/drive.h"
#include "bench/jobs.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/runner.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>

namespace fs = std::filesystem;
using namespace dd;
using namespace dd::bench;

namespace {

const std::string out4ma = "sg13g2_IOPadOut4mA";
const std::string inout30ma = "sg13g2_IOPadInOut30mA";

class Drive : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        kit = new Kit(load_kit());
        runner = new spice::Runner(test::pool_options());
    }

    static DriveResult drive_of(const std::string& name, const DeckFiles& files)
    {
        const netlist::Pad& pad = netlist::find_pad(kit->pads, name);
        return read_drive(pad, runner->run(drive_job(pad, files, kit->supplies)));
    }

    static Kit* kit;
    static spice::Runner* runner;
};

Kit* Drive::kit = nullptr;
spice::Runner* Drive::runner = nullptr;

std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

double relative(double value, double reference)
{
    return std::fabs(value - reference) / std::fabs(reference);
}

}

// the kit's drive strength notebook (SimOutDriveStrength, sections Sink current and Source current)
// gives 4.0 mA and 30.0 mA in both states at its NOM corner, rounded to 0.1 mA. The bound adds 0.5 %
// to the rounding for the notebook's own bench, which sets gmin to 1 nS and reads a transient at 0.5 ms

TEST_F(Drive, Out4mAAndInOut30mAAgainstTheKitNotebook)
{
    std::vector<DriveResult> results = run_drive(*kit, {out4ma, inout30ma}, *runner, test::shared_build_dir());
    ASSERT_EQ(results.size(), 2u);
    EXPECT_EQ(results[0].pad, out4ma);
    EXPECT_EQ(results[1].pad, inout30ma);

    const std::map<std::string, double> notebook = {{out4ma, 4.0}, {inout30ma, 30.0}};
    for (const DriveResult& result : results) {
        double expected = notebook.at(result.pad);
        double bound = 0.05 + 0.005 * expected;
        std::cout << result.pad << ": sink " << number(result.sink_ma) << " mA, source " << number(result.source_ma)
                  << " mA (rated " << result.rated_ma << " mA)\n";
        EXPECT_DOUBLE_EQ(result.rated_ma, expected);
        EXPECT_NEAR(result.sink_ma, expected, bound) << result.pad;
        EXPECT_NEAR(result.source_ma, expected, bound) << result.pad;
        EXPECT_NE(result.sink_ma, result.source_ma) << result.pad;

        std::ostringstream out;
        print_drive_figures(out, result);
        std::vector<spice::Measure> printed = spice::read_measures(out.str());
        for (const spice::Measure& figure : printed) {
            if (figure.name == "sink_ma") {
                EXPECT_NEAR(figure.value, result.sink_ma, 1e-5 * result.sink_ma);
            }
            if (figure.name == "source_ma") {
                EXPECT_NEAR(figure.value, result.source_ma, 1e-5 * result.source_ma);
            }
        }
    }
    std::cout << drive_report(results);
}

// the settled current of a transient at the same bias, through an ammeter turned the other way.
// The settled transient solves the operating point's own equations, so both agree within the
// default relative tolerance of 0.1 %; a factor of 2 is 50 % off and a swapped sense 200 %

TEST_F(Drive, SinkAndSourceAgainstTransient)
{
    DeckFiles files = deck_files(out4ma, test::shared_build_dir());
    DriveResult drive = drive_of(out4ma, files);

    spice::Job job;
    job.name = "crosscheck.drive_tran";
    job.deck = spice::render(read_file(test::case_path("crosscheck/drive_tran.sp")), {{"iovdd", number(kit->supplies.iovdd)}},
                             "drive_tran.sp");
    job.inputs = files.inputs();
    spice::Result tran = runner->run(job);

    double sink = 1e3 * tran.value("sink");
    double source = -1e3 * tran.value("source");
    std::cout << "sink: operating point " << number(drive.sink_ma) << " mA, transient " << number(sink) << " mA\n"
              << "source: operating point " << number(drive.source_ma) << " mA, transient " << number(source) << " mA\n";

    EXPECT_LT(relative(1e3 * tran.value("sink_early"), sink), 1e-3);
    EXPECT_LT(relative(-1e3 * tran.value("source_early"), source), 1e-3);
    EXPECT_GT(sink, 0);
    EXPECT_GT(source, 0);
    EXPECT_LT(relative(drive.sink_ma, sink), 1e-3);
    EXPECT_LT(relative(drive.source_ma, source), 1e-3);
}

// the planted fault: the pull-down driver's length doubled in a copy of the pad's netlist

TEST_F(Drive, PulldownLengthDoubledIsCaught)
{
    DeckFiles files = deck_files(out4ma, test::shared_build_dir());
    std::string copy = test::scratch_dir("PulldownLengthDoubledIsCaught") + "/" + out4ma + ".sp";
    write_file(copy, files.netlist);
    std::string command = "python3 " + project_root() + "/tests/faults/pulldown_length_doubled.py " + copy;
    ASSERT_EQ(std::system(command.c_str()), 0) << command;

    DeckFiles faulty = files;
    faulty.netlist = read_file(copy);
    ASSERT_NE(faulty.netlist, files.netlist);
    DriveResult good = drive_of(out4ma, files);
    DriveResult bad = drive_of(out4ma, faulty);
    std::cout << "pull-down length doubled: sink " << number(bad.sink_ma) << " mA (" << number(good.sink_ma)
              << " mA without the fault), source " << number(bad.source_ma) << " mA\n";

    EXPECT_TRUE(bad.sink_ma < 3.6 || bad.sink_ma > 4.4) << bad.sink_ma;
    EXPECT_LT(relative(bad.source_ma, good.source_ma), 1e-3);
}

// missing netlists are written, and every failed run is listed

TEST_F(Drive, MissingNetlistIsWritten)
{
    std::string build_dir = test::scratch_dir("DriveMissingNetlistIsWritten");
    std::vector<DriveResult> results = run_drive(*kit, {out4ma}, *runner, build_dir);
    std::string written = build_dir + "/netlists/" + out4ma + ".sp";
    ASSERT_TRUE(file_exists(written));
    EXPECT_EQ(read_file(written), netlist::pad_netlist(kit->library, out4ma));
    EXPECT_EQ(results.front().sink_ma, drive_of(out4ma, deck_files(out4ma, test::shared_build_dir())).sink_ma);
}

TEST_F(Drive, EveryFailedRunIsListed)
{
    std::string build_dir = test::scratch_dir("DriveEveryFailedRunIsListed");
    for (const std::string& name : {out4ma, inout30ma}) {
        const netlist::Pad& pad = netlist::find_pad(kit->pads, name);
        std::string ports;
        for (const std::string& port : pad.ports)
            ports += " " + port;
        write_file(build_dir + "/netlists/" + name + ".sp",
                   ".subckt " + name + ports + "\nxbroken pad iovss nokit_device\n.ends " + name + "\n");
    }
    spice::Runner scratch_runner(test::pool_options(build_dir));
    std::string message = test::error_of([&] { run_drive(*kit, {out4ma, inout30ma}, scratch_runner, build_dir); });
    std::cout << message << "\n";
    EXPECT_EQ(message.rfind("ngspice runs failed:", 0), 0u) << message;
    EXPECT_NE(message.find("ngspice run tt:" + out4ma + ".drive failed"), std::string::npos) << message;
    EXPECT_NE(message.find("ngspice run tt:" + inout30ma + ".drive failed"), std::string::npos) << message;
}

TEST_F(Drive, UnknownPadFails)
{
    std::string message = test::error_of([&] { run_drive(*kit, {"nokit_IOPadOut4mA"}, *runner, test::shared_build_dir()); });
    EXPECT_NE(message.find("unknown pad nokit_IOPadOut4mA"), std::string::npos) << message;
}

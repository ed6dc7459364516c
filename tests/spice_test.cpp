#include "spice/runner.h"
#include "spice/waveform.h"

#include "common/error.h"
#include "common/files.h"
#include "support.h"

#include <gtest/gtest.h>

using namespace dd;
using namespace dd::spice;

namespace {

std::string spice_case(const std::string& name)
{
    return test::case_path("spice/" + name);
}

using test::error_of;

}

// sha256

TEST(Sha256, StandardVectors)
{
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
              "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
    EXPECT_EQ(sha256_hex(std::string(1000000, 'a')),
              "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
}

// render

TEST(Render, ReplacesEveryPlaceholder)
{
    std::string text = "vdd vdd 0 {{vdd}}\nrl pad {{load_node}} 50\nvx x 0 {{vdd}}\n";
    EXPECT_EQ(render(text, {{"vdd", "1.2"}, {"load_node", "0"}}, "sweep.sp"),
              "vdd vdd 0 1.2\nrl pad 0 50\nvx x 0 1.2\n");
}

TEST(Render, UnknownPlaceholderFails)
{
    std::string message = error_of([] { render("a\nrl pad {{load}} 50\n", {}, "sweep.sp"); });
    EXPECT_NE(message.find("sweep.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("{{load}}"), std::string::npos) << message;
    EXPECT_NE(message.find("line 2"), std::string::npos) << message;
}

TEST(Render, UnusedValueFails)
{
    std::string message = error_of([] { render("{{a}}", {{"a", "1"}, {"spare", "2"}}, "dc.sp"); });
    EXPECT_NE(message.find("dc.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("spare"), std::string::npos) << message;
}

TEST(Render, UnclosedBracesFail)
{
    std::string message = error_of([] { render("x {{a}} y {{b", {{"a", "1"}, {"b", "2"}}, "ac.sp"); });
    EXPECT_NE(message.find("ac.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("never closed"), std::string::npos) << message;
}

// measures

TEST(ReadMeasures, MeasureAndPrintLines)
{
    std::vector<Measure> measures = read_measures(read_file(spice_case("clean_out4ma.log")));
    ASSERT_EQ(measures.size(), 3u);
    EXPECT_EQ(measures[0].name, "dr0");
    EXPECT_DOUBLE_EQ(measures[0].value, 8.524062e-10);
    EXPECT_EQ(measures[1].name, "df0");
    EXPECT_DOUBLE_EQ(measures[1].value, 6.221755e-10);
    EXPECT_EQ(measures[2].name, "frac");
    EXPECT_DOUBLE_EQ(measures[2].value, 7.299049e-01);

    measures = read_measures("frac = 1.921179995391e+00\nx1.gain_2 = -3\n");
    ASSERT_EQ(measures.size(), 2u);
    EXPECT_DOUBLE_EQ(measures[0].value, 1.921179995391);
    EXPECT_EQ(measures[1].name, "x1.gain_2");
    EXPECT_DOUBLE_EQ(measures[1].value, -3);
}

TEST(ReadMeasures, OtherLinesAreIgnored)
{
    std::string log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                      "No. of Data Rows : 3223\n"
                      "pad                                 1.0081e-09\n"
                      "v(pad) = 1.930035e-09\n"
                      "v(out)[3] = 0.000000e+00\n"
                      " meas tran bad0 when v(out)=7 rise=1 failed!\n"
                      "Total analysis time (seconds) = 0.000558611\n";
    EXPECT_TRUE(read_measures(log).empty());
}

TEST(ReadMeasures, GarbledNumberFails)
{
    for (std::string line : {"x = 1.2.3e", "x = nan", "x = inf", "dr0   =  6.4e-10x targ=  1.6e-09"}) {
        std::string message = error_of([&] { read_measures("a = 1\n" + line + "\n"); });
        EXPECT_NE(message.find(line), std::string::npos) << message;
    }
}

TEST(ReadMeasures, DuplicateNameFails)
{
    std::string message = error_of([] { read_measures("tr = 1e-9\nfrac = 2\ntr = 2e-9\n"); });
    EXPECT_NE(message.find("tr"), std::string::npos) << message;
    EXPECT_NE(message.find("twice"), std::string::npos) << message;
}

TEST(Result, ValueNamesTheJobWhenAbsent)
{
    Result result;
    result.job = "sg13g2_IOPadOut4mA.vddq.vss";
    result.measures = {{"tr", 1e-9}};
    EXPECT_TRUE(result.has("tr"));
    EXPECT_FALSE(result.has("tf"));
    EXPECT_DOUBLE_EQ(result.value("tr"), 1e-9);
    std::string message = error_of([&] { result.value("tf"); });
    EXPECT_NE(message.find("sg13g2_IOPadOut4mA.vddq.vss"), std::string::npos) << message;
    EXPECT_NE(message.find("tf"), std::string::npos) << message;
}

// log problems

TEST(LogProblems, CleanKitTransient)
{
    EXPECT_TRUE(log_problems(read_file(spice_case("clean_out4ma.log"))).empty());
    std::string normal = "Note: No compatibility mode selected!\n"
                         "Note: Starting dynamic gmin stepping\n"
                         "Warning: Dynamic gmin stepping failed\n"
                         "Note: Transient op finished successfully\n"
                         "Reset re-loads circuit * sweep\n"
                         "Note: Simulation executed from .control section \n";
    EXPECT_TRUE(log_problems(normal).empty());
}

TEST(LogProblems, NgspiceError)
{
    std::vector<std::string> problems = log_problems(read_file(spice_case("error_include.log")));
    ASSERT_EQ(problems.size(), 2u);
    EXPECT_EQ(problems[0], "Error: Could not find include file /nonexistent/models.lib");
    EXPECT_EQ(problems[1], "ERROR: fatal error in ngspice, exit(1)");
}

TEST(LogProblems, SingularMatrix)
{
    std::vector<std::string> problems = log_problems(read_file(spice_case("singular_inout4ma.log")));
    ASSERT_FALSE(problems.empty());
    EXPECT_EQ(problems[0], "Warning: singular matrix:  check node x1.xleveldown.xsecondprot.sub!");
}

TEST(LogProblems, FailedMeasure)
{
    std::vector<std::string> problems = log_problems(read_file(spice_case("failed_measure.log")));
    ASSERT_EQ(problems.size(), 2u);
    EXPECT_EQ(problems[0], "Error: measure  bad0  when(WHEN) : out of interval");
    EXPECT_EQ(problems[1], " meas tran bad0 when v(out)=7 rise=1 failed!");
}

TEST(LogProblems, TimestepTooSmall)
{
    std::vector<std::string> problems = log_problems(read_file(spice_case("timestep_dantenna.log")));
    ASSERT_FALSE(problems.empty());
    EXPECT_NE(problems[0].find("Timestep too small"), std::string::npos) << problems[0];
    bool aborted = false;
    for (const std::string& line : problems)
        aborted = aborted || line.find("simulation(s) aborted") != std::string::npos;
    EXPECT_TRUE(aborted);
}

TEST(LogProblems, MissingVectorsAndFiles)
{
    std::string log = "Warning from checkvalid: vector nothere is not available or has zero length.\n"
                      "nowhere/w.txt: No such file or directory\n"
                      "warning, can't find model 'b' from line\n";
    EXPECT_EQ(log_problems(log).size(), 3u);
}

// wrdata

class Wrdata : public testing::Test {
protected:
    std::string write(const std::string& name, const std::string& text)
    {
        std::string path = test::scratch_dir("spice_wrdata_" + name) + "/" + name;
        write_file(path, text);
        return path;
    }

    void expect_failure(const std::string& path, int line)
    {
        try {
            read_wrdata(path);
            ADD_FAILURE() << path << " was accepted";
        } catch (const ParseError& error) {
            EXPECT_EQ(error.file(), path);
            EXPECT_EQ(error.line(), line) << error.what();
            EXPECT_NE(std::string(error.what()).find(path + ":" + std::to_string(line) + ":"), std::string::npos);
        }
    }
};

TEST_F(Wrdata, ReadsNgspiceOutput)
{
    Waveform wave = read_wrdata(spice_case("rc_wrdata.txt"));
    ASSERT_EQ(wave.names, (std::vector<std::string>{"time", "v(in)", "v(out)"}));
    ASSERT_EQ(wave.time().size(), 66u);
    EXPECT_DOUBLE_EQ(wave.time().front(), 0);
    EXPECT_DOUBLE_EQ(wave.time().back(), 5e-9);
    EXPECT_DOUBLE_EQ(wave.column("v(in)").back(), 1);
    EXPECT_GT(wave.column("v(out)").back(), 0.95);

    std::string message = error_of([&] { wave.column("v(pad)"); });
    EXPECT_NE(message.find("rc_wrdata.txt"), std::string::npos) << message;
    EXPECT_NE(message.find("v(out)"), std::string::npos) << message;
}

TEST_F(Wrdata, MissingFile)
{
    expect_failure(test::scratch_dir("spice_wrdata_missing") + "/absent.txt", 0);
}

TEST_F(Wrdata, GarbledNumber)
{
    expect_failure(write("garbled.txt", " time v(pad)\n 0 0\n 1e-12 1.0.1\n"), 3);
}

TEST_F(Wrdata, ShortRow)
{
    expect_failure(write("short.txt", " time v(pad) v(c2p)\n 0 0 0\n 1e-12 1\n"), 3);
}

TEST_F(Wrdata, TimeGoesBack)
{
    expect_failure(write("back.txt", " time v(pad)\n 0 0\n 2e-12 1\n 1e-12 1\n"), 4);
    expect_failure(write("repeat.txt", " time v(pad)\n 0 0\n 1e-12 1\n 1e-12 1\n"), 4);
}

TEST_F(Wrdata, TooLittleData)
{
    expect_failure(write("empty.txt", ""), 1);
    expect_failure(write("one_row.txt", " time v(pad)\n 0 0\n"), 2);
    expect_failure(write("no_time.txt", " v(pad) time\n 0 0\n 1 1\n"), 1);
}

TEST(EchoedNames, TakesTheRestOfLinesStartingWithThePrefix)
{
    std::string log = "excluded da_rise_00\n  excluded db_rise_00\nno crossing da_fall_03\nexcluded dc_fall_01\nexcluded \n";
    EXPECT_EQ(spice::echoed_names(log, "excluded "), (std::set<std::string>{"da_rise_00", "dc_fall_01", ""}));
    EXPECT_EQ(spice::echoed_names(log, "no crossing "), (std::set<std::string>{"da_fall_03"}));
    EXPECT_TRUE(spice::echoed_names("", "excluded ").empty());
}

// numbers that the fast parser hands on to strtod, and numbers that are not finite
TEST_F(Wrdata, PlusSignAndSubnormalValuesRead)
{
    Waveform wave = read_wrdata(write("plus.txt", " time v(pad)\n 0 +1.5\n 1e-12 4.9e-320\n 2e-12 -0.25e+01\n"));
    ASSERT_EQ(wave.column("v(pad)").size(), 3u);
    EXPECT_EQ(wave.column("v(pad)")[0], 1.5);
    EXPECT_GT(wave.column("v(pad)")[1], 0.0);
    EXPECT_LT(wave.column("v(pad)")[1], 1e-319);
    EXPECT_EQ(wave.column("v(pad)")[2], -2.5);
}

TEST_F(Wrdata, NonFiniteOrTrailingTextFails)
{
    expect_failure(write("inf.txt", " time v(pad)\n 0 0\n 1e-12 1e999\n"), 3);
    expect_failure(write("nan.txt", " time v(pad)\n 0 nan\n 1e-12 1\n"), 2);
    expect_failure(write("tail.txt", " time v(pad)\n 0 0\n 1e-12 1V\n"), 3);
    expect_failure(write("plus_only.txt", " time v(pad)\n 0 0\n 1e-12 +\n"), 3);
}

TEST_F(Wrdata, CrlfLinesAndNoFinalLineEndRead)
{
    Waveform wave = read_wrdata(write("crlf.txt", " time v(pad)\r\n 0 0\r\n 1e-12 1\r\n 2e-12 2"));
    EXPECT_EQ(wave.names, (std::vector<std::string>{"time", "v(pad)"}));
    ASSERT_EQ(wave.time().size(), 3u);
    EXPECT_EQ(wave.column("v(pad)").back(), 2.0);
}

#include "bench/ibis_extraction.h"
#include "bench/jobs.h"
#include "common/error.h"
#include "common/files.h"
#include "ibis/format.h"
#include "ibis/table.h"
#include "spice/runner.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>

namespace fs = std::filesystem;
using namespace dd;
using namespace dd::bench;

namespace {

const std::string out4ma = "sg13g2_IOPadOut4mA";
const std::string inout30ma = "sg13g2_IOPadInOut30mA";

// the two CI pads' models, extracted once through the shared run cache
class WrittenModels : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        if (!results.empty())
            return;
        kit = new Kit(load_kit());
        runner = new spice::Runner(test::pool_options());
        results = run_ibis(*kit, {out4ma, inout30ma}, *runner, test::shared_build_dir());
    }

    static const IbisResult& result_of(const std::string& pad)
    {
        for (const IbisResult& result : results) {
            if (result.pad == pad)
                return result;
        }
        throw Error("no model of " + pad);
    }

    inline static Kit* kit = nullptr;
    inline static spice::Runner* runner = nullptr;
    inline static std::vector<IbisResult> results;
};

TEST_F(WrittenModels, ReadBackToTheSameBytes)
{
    for (const IbisResult& result : results) {
        std::string text = read_file(result.path);
        EXPECT_EQ(fs::path(result.path).filename().string(), result.file.file_name);
        ibis::File parsed = ibis::parse_ibis(text, result.path);
        EXPECT_EQ(ibis::write_ibis(parsed), text) << result.path;
    }
}

TEST_F(WrittenModels, TableSizesAndFixtures)
{
    for (const IbisResult& result : results) {
        const ibis::Model& model = result.file.model;
        for (const auto* table : {&model.pulldown, &model.pullup, &model.gnd_clamp, &model.power_clamp})
            EXPECT_EQ(table->size(), 100u) << result.pad;
        ASSERT_EQ(model.rising.size(), 2u);
        ASSERT_EQ(model.falling.size(), 2u);
        for (const auto* waveforms : {&model.rising, &model.falling}) {
            EXPECT_EQ((*waveforms)[0].v_fixture, 0);
            EXPECT_DOUBLE_EQ((*waveforms)[1].v_fixture, upper_fraction * kit->supplies.iovdd);
            for (const ibis::Waveform& waveform : *waveforms) {
                EXPECT_EQ(waveform.rows.size(), 1000u);
                EXPECT_EQ(waveform.r_fixture, 50);
                EXPECT_EQ(waveform.rows.front().time, 0);
            }
        }

        // the pad starts each table at its level before the edge and ends it settled at the other
        EXPECT_LT(model.rising[0].rows.front().voltage, 0.01);
        EXPECT_GT(model.rising[0].rows.back().voltage, 0.1);
        EXPECT_GT(model.falling[1].rows.front().voltage, model.falling[1].rows.back().voltage);
    }
    EXPECT_EQ(result_of(out4ma).file.model.model_type, "Output");
    EXPECT_FALSE(result_of(out4ma).file.model.vinl);
    EXPECT_EQ(result_of(inout30ma).file.model.model_type, "I/O");
    EXPECT_TRUE(result_of(inout30ma).file.model.vinl);
}

TEST_F(WrittenModels, SignsOfTheTables)
{
    double vddq = kit->supplies.iovdd;
    for (const IbisResult& result : results) {
        const ibis::Model& model = result.file.model;

        // the driver low sinks current from a pad above ground, the driver high sources it into
        // a pad below VDDQ, and the clamps conduct into the pad past either rail
        EXPECT_GT(ibis::current_at(model.pulldown, vddq / 2), 0) << result.pad;
        EXPECT_LT(ibis::current_at(model.pullup, vddq / 2), 0) << result.pad;
        EXPECT_LT(ibis::current_at(model.gnd_clamp, -vddq), -1e-3) << result.pad;
        EXPECT_GT(ibis::current_at(model.power_clamp, -vddq), 1e-3) << result.pad;
    }
    EXPECT_GT(ibis::current_at(result_of(inout30ma).file.model.pulldown, 1.0),
              3 * ibis::current_at(result_of(out4ma).file.model.pulldown, 1.0));
}

// an independent IBIS parser from PyPI reads each written model, and its values equal the tool's
TEST_F(WrittenModels, IndependentReaderAgrees)
{
    fs::path binary = DELAYDROOP_BIN;
    fs::path python = binary.parent_path() / "venv" / "bin" / "python";
    ASSERT_TRUE(fs::exists(python)) << python << " is missing; make venv installs it";
    for (const IbisResult& result : results) {
        std::string command = python.string() + " tests/ibis/compare_readers.py --ours '" + binary.string() +
                              " ibis tables' --python " + python.string() + " " + result.path;
        EXPECT_EQ(std::system(command.c_str()), 0) << command;
    }
}

TEST_F(WrittenModels, CheckCommand)
{
    std::string binary = DELAYDROOP_BIN;
    for (const IbisResult& result : results) {
        std::string command = binary + " ibis check " + result.path + " >/dev/null";
        EXPECT_EQ(std::system(command.c_str()), 0) << command;
    }

    std::string folder = test::scratch_dir("CheckCommandTruncated");
    std::string text = read_file(result_of(out4ma).path);
    std::string cut = folder + "/" + result_of(out4ma).file.file_name;
    write_file(cut, text.substr(0, text.size() / 2));
    std::string command = binary + " ibis check " + cut + " >/dev/null 2>&1";
    EXPECT_NE(std::system(command.c_str()), 0);
}

// C_comp of one state by hand from the admittance that ngspice printed
TEST_F(WrittenModels, CapacitanceByHandFromTheAdmittance)
{
    const netlist::Pad& pad = netlist::find_pad(kit->pads, out4ma);
    spice::Result run = runner->run(dc_job(pad, DriverState::Low, deck_files(out4ma, test::shared_build_dir()), kit->supplies, bench::highest_iovdd()));
    std::smatch match;
    ASSERT_TRUE(std::regex_search(run.log, match, std::regex(R"(admittance_imag\s*=\s*(\S+))")));
    double imag = std::stod(match[1]);
    double by_hand = imag / (2 * 3.14159265358979 * 1e6);
    EXPECT_NEAR(result_of(out4ma).low.capacitance, by_hand, 1e-6 * by_hand);

    // some tenths of a picofarad: a factor of 2 pi either way leaves this band
    EXPECT_GT(by_hand, 0.05e-12);
    EXPECT_LT(by_hand, 0.5e-12);

    // the file holds six digits
    double mean = (result_of(out4ma).low.capacitance + result_of(out4ma).high.capacitance +
                   result_of(out4ma).off.capacitance) / 3;
    EXPECT_NEAR(result_of(out4ma).file.model.c_comp, mean, 5e-6 * mean);
}

// the readers of the extraction's runs on damaged copies of cached ones
class DamagedRuns : public WrittenModels {
protected:
    static spice::Result copy_of(const spice::Job& job, const std::string& test_name)
    {
        spice::Result copy = runner->run(job);
        copy.folder = test::scratch_dir(test_name) + "/run";
        fs::copy(runner->run(job).folder, copy.folder, fs::copy_options::recursive);
        return copy;
    }

    static const netlist::Pad& pad() { return netlist::find_pad(kit->pads, out4ma); }
    static DeckFiles files() { return deck_files(out4ma, test::shared_build_dir()); }

    static void rewrite(const std::string& path, const std::function<std::string(std::string)>& change)
    {
        write_file(path, change(read_file(path)));
    }
};

TEST_F(DamagedRuns, IvSweepWithARowMissing)
{
    spice::Result run = copy_of(dc_job(pad(), DriverState::Low, files(), kit->supplies, bench::highest_iovdd()), "IvSweepWithARowMissing");
    rewrite(run.output("iv.txt"), [](std::string text) {
        std::size_t last = text.rfind('\n', text.size() - 2);
        return text.substr(0, last + 1);
    });
    std::string message = test::error_of([&] { read_dc(pad(), DriverState::Low, run, kit->supplies, bench::highest_iovdd()); });
    EXPECT_NE(message.find("has 99 rows, not 100"), std::string::npos) << message;
}

TEST_F(DamagedRuns, IvSweepMissingOrGarbled)
{
    spice::Result missing = copy_of(dc_job(pad(), DriverState::Off, files(), kit->supplies, bench::highest_iovdd()), "IvSweepMissing");
    fs::remove(missing.output("iv.txt"));
    EXPECT_NE(test::error_of([&] { read_dc(pad(), DriverState::Off, missing, kit->supplies, bench::highest_iovdd()); }), "no error");

    spice::Result garbled = copy_of(dc_job(pad(), DriverState::Off, files(), kit->supplies, bench::highest_iovdd()), "IvSweepGarbled");
    rewrite(garbled.output("iv.txt"), [](std::string text) {
        std::size_t at = text.find("e-0", text.find('\n'));
        return text.replace(at, 3, "x-0");
    });
    std::string message = test::error_of([&] { read_dc(pad(), DriverState::Off, garbled, kit->supplies, bench::highest_iovdd()); });
    EXPECT_NE(message.find("is not a number"), std::string::npos) << message;
}

TEST_F(DamagedRuns, AdmittanceNotPrinted)
{
    spice::Result run = copy_of(dc_job(pad(), DriverState::High, files(), kit->supplies, bench::highest_iovdd()), "AdmittanceNotPrinted");
    run.measures.erase(std::remove_if(run.measures.begin(), run.measures.end(),
                                      [](const spice::Measure& m) { return m.name == "admittance_imag"; }),
                       run.measures.end());
    std::string message = test::error_of([&] { read_dc(pad(), DriverState::High, run, kit->supplies, bench::highest_iovdd()); });
    EXPECT_NE(message.find("printed no admittance_imag"), std::string::npos) << message;
}

TEST_F(DamagedRuns, DirectRunWithAPointMissing)
{
    spice::Result run = runner->run(direct_job(pad(), DriverState::Low, files(), kit->supplies));
    run.measures.erase(std::remove_if(run.measures.begin(), run.measures.end(),
                                      [](const spice::Measure& m) { return m.name == "pad_current_1"; }),
                       run.measures.end());
    std::string message = test::error_of([&] { read_direct(pad(), DriverState::Low, run, kit->supplies); });
    EXPECT_NE(message.find("printed no pad_current_1"), std::string::npos) << message;
}

TEST_F(DamagedRuns, VtRecordEndingEarly)
{
    spice::Result run = copy_of(vt_job(pad(), Load::Vss, files(), kit->supplies), "VtRecordEndingEarly");
    rewrite(run.output("vt.txt"), [](std::string text) { return text.substr(0, text.rfind('\n', text.size() / 2) + 1); });
    std::string message = test::error_of([&] { read_vt(pad(), Load::Vss, run, kit->supplies); });
    EXPECT_NE(message.find("ends before"), std::string::npos) << message;
}

// the DC deck and its reader on a stand-in of known current and capacitance
TEST(KnownPad, CurrentAndCapacitance)
{
    Supplies supplies;
    supplies.vdd = 1.2;
    supplies.iovdd = 3.3;
    netlist::Pad pad;
    pad.name = "known_pad";
    pad.role = netlist::Role::ThreeState;
    pad.ports = {"vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"};
    DeckFiles files;
    files.header = read_file(test::case_path("../fixtures/signoff_header_tt.spice"));
    files.netlist = read_file(test::case_path("extraction/known_pad.sp"));

    spice::Runner runner(test::pool_options());
    StateRun run = read_dc(pad, DriverState::Off, runner.run(dc_job(pad, DriverState::Off, files, supplies, 3.6)), supplies, 3.6);
    EXPECT_NEAR(run.capacitance, 1e-12, 1e-16);
    EXPECT_NEAR(run.admittance_real, 1e-3, 1e-9);
    for (std::size_t i = 0; i < run.voltage.size(); ++i) {
        EXPECT_NEAR(run.pad_current[i], run.voltage[i] / 1e3, 1e-12) << run.voltage[i];
        EXPECT_NEAR(run.gnd_current[i], run.voltage[i] / 1e3, 1e-12) << run.voltage[i];
    }

    // the POWER-referenced sweep of the same resistor, at VDDQ less each table voltage
    ASSERT_EQ(run.power_voltage.size(), run.voltage.size());
    EXPECT_NEAR(run.power_voltage.front(), -3.9, 1e-9);
    for (std::size_t i = 0; i < run.power_voltage.size(); ++i)
        EXPECT_NEAR(run.power_pad_current[i], run.power_voltage[i] / 1e3, 1e-12) << run.power_voltage[i];
    for (const ibis::IvRow& row : power_clamp_rows(run, supplies.iovdd))
        EXPECT_NEAR(row.current, 0, 1e-12);
}

}

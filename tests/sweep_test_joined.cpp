#include "bench/corner.h"
#include "bench/ibis_extraction.h"
#include "bench/jobs.h"
#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "ibis/format.h"
#include "ibis/join.h"
#include "playback/join_check.h"
#include "spice/runner.h"
#include "study/joined.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace dd;

namespace {

const std::string out4ma = "sg13g2_IOPadOut4mA";
const std::string inout30ma = "sg13g2_IOPadInOut30mA";

// the two CI pads' models at the three corners through the shared run cache, which the sign-off
// benches read afterwards, joined in a folder of the test's own
class JoinedCiPads : public ::testing::Test {
protected:
    // an error here is kept and fails every test, because gtest would report the suite as skipped
    static void SetUpTestSuite()
    {
        if (!joined.empty() || !setup_error.empty())
            return;
        try {
            join_both();
        } catch (const std::exception& error) {
            setup_error = error.what();
        }
    }

    void SetUp() override { ASSERT_EQ(setup_error, "") << "the joined files of the CI pads could not be made"; }

    static void join_both()
    {
        bench::Kit kit = bench::load_kit();
        spice::Runner runner(test::pool_options());

        // ctest runs each test in a process of its own, so each joins in a folder of its own
        folder = new std::string(test::scratch_dir("JoinedCiPads/" + std::to_string(getpid())));
        for (const std::string& corner : bench::corner_names()) {
            bench::Kit at_corner = bench::kit_at_corner(kit, corner);
            for (const bench::IbisResult& model : bench::run_ibis(at_corner, {out4ma, inout30ma}, runner, test::shared_build_dir())) {
                std::string target = bench::models_dir(*folder, at_corner.corner);
                fs::create_directories(target);
                fs::copy_file(model.path, target + "/" + fs::path(model.path).filename().string(),
                              fs::copy_options::overwrite_existing);
            }
        }
        for (const std::string& pad : {out4ma, inout30ma}) {
            joined[pad] = study::join_pad(pad, *folder, {});
            if (joined[pad].check)
                std::cout << playback::join_check_text(*joined[pad].check);
        }
    }

    static const ibis::Model& model_of(const std::string& pad)
    {
        const study::JoinedModel& model = joined.at(pad);
        if (!model.kept())
            throw Error(pad + " has no joined file: " + model.misses().front());
        if (!files.count(pad))
            files[pad] = ibis::parse_ibis_file(model.path);
        return files[pad].model;
    }

    static double spec_column(const ibis::Model& model, const std::string& name, ibis::Column column)
    {
        for (const ibis::SpecRow& row : model.model_spec) {
            if (row.name != name)
                continue;
            if (column == ibis::Column::Typ)
                return row.value.typ;
            const std::optional<double>& value = column == ibis::Column::Min ? row.value.min : row.value.max;
            if (value)
                return *value;
        }
        throw Error("the joined model has no [Model Spec] " + name + " in its " + ibis::column_name(column) + " column");
    }

    inline static std::string setup_error;
    inline static std::string* folder = nullptr;
    inline static std::map<std::string, study::JoinedModel> joined;
    inline static std::map<std::string, ibis::File> files;
};

TEST_F(JoinedCiPads, PassTheJoinCheck)
{
    for (const std::string& pad : {out4ma, inout30ma}) {
        const study::JoinedModel& model = joined.at(pad);
        ASSERT_TRUE(model.check.has_value()) << pad << ": " << model.misses().front();
        EXPECT_TRUE(model.kept()) << playback::join_check_text(*model.check);
        EXPECT_EQ(model.check->columns.size(), 3u);
    }
}

// C6 of the design review: the upper fixture follows VDDQ, so the min and max columns name their own
// fixture voltage, 0.7 of 3.0 V and of 3.6 V. Out4mA falling into it ends at 1.99 V at ss, which
// against a fixture at the typical 2.31 V would take 2.9 times the pad's sink current, so a
// simulator would solve Kd near 2.9
TEST_F(JoinedCiPads, UpperFixtureFollowsVddq)
{
    const ibis::Model& model = model_of(out4ma);
    const ibis::Waveform& upper = model.falling[1];
    EXPECT_DOUBLE_EQ(upper.v_fixture, 2.31);
    ASSERT_TRUE(upper.v_fixture_min && upper.v_fixture_max);
    EXPECT_DOUBLE_EQ(*upper.v_fixture_min, 2.1);
    EXPECT_DOUBLE_EQ(*upper.v_fixture_max, 2.52);
    EXPECT_NEAR(*upper.rows.back().voltage_min, 1.99, 0.02);
}

TEST_F(JoinedCiPads, IndependentReaderAgrees)
{
    fs::path binary = DELAYDROOP_BIN;
    fs::path python = binary.parent_path() / "venv" / "bin" / "python";
    ASSERT_TRUE(fs::exists(python)) << python << " is missing; make venv installs it";
    for (const std::string& pad : {out4ma, inout30ma}) {
        ASSERT_TRUE(joined.at(pad).kept()) << pad;
        std::string command = python.string() + " tests/ibis/compare_readers.py --ours '" + binary.string() +
                              " ibis tables' --python " + python.string() + " " + joined.at(pad).path;
        EXPECT_EQ(std::system(command.c_str()), 0) << command;
    }
}

// Vth of InOut30mA at ss from a plain deck outside the tool against the min column of [Model
// Spec]; tt and ff lie 28 mV and 53 mV away, so a swapped corner shows
TEST_F(JoinedCiPads, SlowVthAgainstPlainDeck)
{
    const ibis::Model& model = model_of(inout30ma);
    bench::DeckFiles files = bench::deck_files(inout30ma, test::shared_build_dir(), bench::load_corner("ss"));
    spice::Job job;
    job.name = "crosscheck.receiver.ss";
    job.deck = spice::render(read_file(test::case_path("crosscheck/receiver_plain.sp")),
                             {{"models", kit_dir() + "/libs.tech/ngspice/models"}}, "receiver_plain.sp");
    job.inputs = {{"netlist.sp", files.netlist}};
    spice::Runner runner(test::pool_options());
    double plain = runner.run(job).finite("vth");
    double written = spec_column(model, "Vth", ibis::Column::Min);
    std::cout << "Vth at ss: " << spice_number(plain) << " V by the plain deck, " << spice_number(written)
              << " V in the joined file's min column\n";
    EXPECT_NEAR(written, plain, 0.5e-3);
    EXPECT_GT(std::abs(spec_column(model, "Vth", ibis::Column::Typ) - plain), 10e-3);
    EXPECT_GT(std::abs(spec_column(model, "Vth", ibis::Column::Max) - plain), 10e-3);
}

// one row of the min [Pulldown] of InOut30mA against a direct DC run at ss, outside the tool
TEST_F(JoinedCiPads, SlowPulldownRowAgainstDirectRun)
{
    const ibis::Model& model = model_of(inout30ma);
    const ibis::IvRow* row = nullptr;
    for (const ibis::IvRow& each : model.pulldown) {
        if (std::abs(each.voltage - 1.5) < 0.06)
            row = &each;
    }
    ASSERT_NE(row, nullptr);
    ASSERT_TRUE(row->current_min && row->current_max);

    bench::DeckFiles files = bench::deck_files(inout30ma, test::shared_build_dir(), bench::load_corner("ss"));
    spice::Job job;
    job.name = "crosscheck.pulldown.ss";
    job.deck = spice::render(read_file(test::case_path("crosscheck/pulldown_ss.sp")),
                             {{"models", kit_dir() + "/libs.tech/ngspice/models"}, {"voltage", spice_number(row->voltage)}},
                             "pulldown_ss.sp");
    job.inputs = {{"netlist.sp", files.netlist}};
    spice::Runner runner(test::pool_options());
    double direct = runner.run(job).finite("pulldown");
    std::cout << "[Pulldown] at " << spice_number(row->voltage) << " V, ss: " << spice_number(direct)
              << " A by the plain deck, " << spice_number(*row->current_min) << " A in the min column\n";
    EXPECT_NEAR(*row->current_min, direct, 1e-3 * std::abs(direct));
    EXPECT_GT(std::abs(row->current - direct), 0.05 * std::abs(direct));
    EXPECT_GT(std::abs(*row->current_max - direct), 0.05 * std::abs(direct));
}

}

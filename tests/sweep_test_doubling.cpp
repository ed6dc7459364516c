#include "bench/sweep.h"
#include "sweep_support.h"

#include <iostream>

using namespace dd;
using namespace dd::bench;
using measure::Edge;

namespace {

// the Out4mA runs into the unseen loads at the first timing, through the shared run cache
class Out4mADoubling : public test::Out4mAFixture {
protected:
    static spice::Result nominal_run(Load load) { return runner->run(nominal_job(*pad, load, *files, kit->supplies)); }

    static spice::Result damaged(const spice::Result& result, const std::string& test_name)
    {
        spice::Result copy = copy_of(result, test_name);
        copy.log = read_file(copy.folder + "/ngspice.log");
        copy.measures = spice::read_measures(copy.log);
        return copy;
    }
};

}

// the high state's DC level comes from the deck's op, the low state's from the first point; with
// no DC load both lie at the rails, and at the typical corner both edges settle in the first round
TEST_F(Out4mADoubling, CapLoadSettlesInTheFirstRound)
{
    SweepResult cap = read_nominal(*pad, Load::Cap, nominal_run(Load::Cap), kit->supplies);
    ASSERT_TRUE(cap.settle);
    EXPECT_EQ(cap.timing.doublings, 0);
    EXPECT_NEAR(cap.settle->rise.end, kit->supplies.iovdd, 1e-3);
    EXPECT_NEAR(cap.settle->fall.end, 0, 1e-3);
    EXPECT_TRUE(cap.settle->settled());
    EXPECT_TRUE(cap.points.front().rise.settled);
    EXPECT_TRUE(cap.points.front().fall.settled);
    std::cout << "cap load at tt: rise " << cap.settle->rise.distance() * 1e3 << " mV and fall "
              << cap.settle->fall.distance() * 1e3 << " mV from their DC levels\n";
}

// into half the DC levels are the divider of the driver and the 50 ohm to VDDQ/2, away from the rails
TEST_F(Out4mADoubling, HalfLoadLevelsAreTheDivider)
{
    SweepResult half = read_nominal(*pad, Load::Half, nominal_run(Load::Half), kit->supplies);
    ASSERT_TRUE(half.settle);
    EXPECT_GT(half.settle->rise.end, 0.5 * kit->supplies.iovdd + 0.1);
    EXPECT_LT(half.settle->rise.end, kit->supplies.iovdd - 0.1);
    EXPECT_LT(half.settle->fall.end, 0.5 * kit->supplies.iovdd - 0.1);
    EXPECT_TRUE(half.settle->settled());
}

TEST_F(Out4mADoubling, RunWithoutTheDcLevelFails)
{
    spice::Result run = damaged(nominal_run(Load::Cap), "doubling_no_dc_level");
    std::vector<spice::Measure> kept;
    for (const spice::Measure& measure : run.measures) {
        if (measure.name != "dc_high")
            kept.push_back(measure);
    }
    ASSERT_EQ(kept.size() + 1, run.measures.size());
    run.measures = kept;
    std::string message = test::error_of([&] { read_nominal(*pad, Load::Cap, run, kit->supplies); });
    EXPECT_NE(message.find("dc_high"), std::string::npos) << message;
}

TEST_F(Out4mADoubling, RunWithoutItsTimingFails)
{
    spice::Result run = damaged(nominal_run(Load::Cap), "doubling_no_timing");
    std::size_t echo = run.log.find("doublings 0\n");
    ASSERT_NE(echo, std::string::npos);
    run.log.erase(echo, std::string("doublings 0\n").size());
    std::string message = test::error_of([&] { read_nominal(*pad, Load::Cap, run, kit->supplies); });
    EXPECT_NE(message.find("echoed 0 doubling counts"), std::string::npos) << message;
}

// a run cut short of its stop cannot be judged, and fails
TEST_F(Out4mADoubling, WaveformEndingEarlyFails)
{
    spice::Result run = damaged(nominal_run(Load::Cap), "doubling_short_wave");
    std::string path = run.folder + "/wave_00.txt";
    std::vector<std::string> lines = test::lines_of(read_file(path));
    ASSERT_GT(lines.size(), 100u);
    lines.resize(lines.size() - 50);
    write_file(path, test::text_of(lines));
    EXPECT_NE(test::error_of([&] { read_nominal(*pad, Load::Cap, run, kit->supplies); }), "no error");
}

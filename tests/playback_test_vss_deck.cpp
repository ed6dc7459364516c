#include "playback/playback.h"
#include "playback/solver_playback.h"

#include "common/error.h"
#include "common/text.h"
#include "playback_support.h"
#include "support.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace dd;
using namespace dd::bench;
using dd::measure::Edge;
using dd::playback::Circuit;
using dd::test::error_of;

namespace {

constexpr double nominal = 3.3;

}

// the VSS playback deck and circuit

namespace {

const std::string model_name = "rc_model";

ibis::Model rc_model()
{
    return test::resistor_model(model_name, 300, 200, 0.5e-12, 1e-12);
}

playback::Coefficients step(Edge edge)
{
    return test::step_coefficients(edge, 100e-12, 101e-12, 2e-9);
}

playback::Thresholds half_swing()
{
    return {1.65, 1.65, 0.5, 0.5};
}

spice::Job vss_job(Load load, const std::vector<SweepPoint>& points, Sweep sweep = Sweep::Vss)
{
    return playback::playback_job(model_name, rc_model(), step(Edge::Rise), step(Edge::Fall), load, points, half_swing(),
                                  test::typical_supplies(), sweep);
}

std::size_t count_of(const std::string& text, const std::string& part)
{
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

const Circuit::VoltageSource& source_of(const Circuit& circuit, const std::string& plus)
{
    const Circuit::VoltageSource* found = nullptr;
    for (const Circuit::VoltageSource& source : circuit.sources()) {
        if (circuit.names().at(source.plus) == plus) {
            if (found)
                throw Error("two voltage sources on " + plus);
            found = &source;
        }
    }
    if (!found)
        throw Error("no voltage source on " + plus);
    return *found;
}

}

TEST(VssPlaybackDeck, MovesBothGroundsAtEveryPoint)
{
    std::vector<SweepPoint> points = vss_points(nominal);
    spice::Job job = vss_job(Load::Vss, points);
    EXPECT_EQ(job.name, "rc_model.playback_vss.vss");
    EXPECT_EQ(count_of(job.deck, "\nalter vvss dc="), points.size());
    EXPECT_EQ(count_of(job.deck, "\nalter viovss dc="), points.size());
    EXPECT_EQ(count_of(job.deck, "alter viovdd"), 0u);
    EXPECT_NE(job.deck.find("\nalter vvss dc=0.1\nalter viovss dc=0.1\nrun\n"), std::string::npos) << job.deck;
    EXPECT_NE(job.deck.find("\nalter vvss dc=-0.25\nalter viovss dc=-0.25\nrun\n"), std::string::npos);
    EXPECT_NE(job.deck.find("\n* point 07, vss and iovss 0.1 V\n"), std::string::npos);
    EXPECT_EQ(job.outputs.size(), points.size());

    // iovdd, the fixed rail and the load stay on board ground, c2p follows vss
    EXPECT_NE(job.deck.find("\nviovdd iovdd 0 3.3\n"), std::string::npos);
    EXPECT_NE(job.deck.find("\nvfixed fixed 0 3.3\n"), std::string::npos);
    EXPECT_NE(job.deck.find("\nvc2p c2p vss pwl("), std::string::npos);
    EXPECT_NE(job.deck.find("\nrload pad 0 50\n"), std::string::npos);

    // at +0.1 V the trigger is 0.7 V, (b) is half of 0.1 V to 3.3 V and (a) stays put
    EXPECT_NE(job.deck.find("meas tran db_rise_07 trig v(c2p) val=0.7 rise=1 targ v(pad) val=1.7 rise=1"), std::string::npos)
        << job.deck;
    EXPECT_NE(job.deck.find("meas tran da_fall_07 trig v(c2p) val=0.7 fall=1 targ v(pad) val=1.65 fall=1"), std::string::npos);
}

TEST(VssPlaybackDeck, FixedLoadOnTheNominalRail)
{
    spice::Job job = vss_job(Load::Fixed, vss_points(nominal));
    EXPECT_EQ(job.name, "rc_model.playback_vss.fixed");
    EXPECT_NE(job.deck.find("\nrload pad fixed 50\n"), std::string::npos);
    EXPECT_NE(job.deck.find("\nvfixed fixed 0 3.3\n"), std::string::npos);
}

TEST(VssPlaybackDeck, VarLoadRefused)
{
    std::string message = error_of([] { vss_job(Load::Var, vss_points(nominal)); });
    EXPECT_NE(message.find("the var load is not part of the VSS sweep"), std::string::npos) << message;
    EXPECT_EQ(error_of([] { vss_job(Load::Var, vddq_points(nominal), Sweep::Vddq); }), "no error");
}

TEST(VssPlaybackDeck, PointOffTheSweepRefused)
{
    std::vector<SweepPoint> vddq = vddq_points(nominal);
    std::string message = error_of([&] { vss_job(Load::Vss, {vss_points(nominal)[0], vddq[1]}); });
    EXPECT_NE(message.find("point 01 is not a point of the vss sweep"), std::string::npos) << message;

    message = error_of([] { vss_job(Load::Fixed, {vss_points(nominal)[7]}, Sweep::Vddq); });
    EXPECT_NE(message.find("point 07 is not a point of the vddq sweep"), std::string::npos) << message;

    // the nominal point lies on both sweeps
    EXPECT_EQ(error_of([&] { vss_job(Load::Vss, {vddq[0]}); }), "no error");
    EXPECT_EQ(error_of([] { vss_job(Load::Vss, {vss_points(nominal)[0]}, Sweep::Vddq); }), "no error");
}

TEST(VssPlaybackDeck, VddqDeckKeepsItsGroundsAndName)
{
    spice::Job job = vss_job(Load::Var, vddq_points(nominal), Sweep::Vddq);
    EXPECT_EQ(job.name, "rc_model.playback.var");
    EXPECT_EQ(count_of(job.deck, "alter vvss"), 0u);
    EXPECT_EQ(count_of(job.deck, "alter viovss"), 0u);
    EXPECT_NE(job.deck.find("\n* point 01, iovdd 2.55 V\nreset\nalter viovdd dc=2.55\nrun\n"), std::string::npos) << job.deck;
}

TEST(VssPlaybackDeck, SinglePointDeckNamesItsPoint)
{
    spice::Job job = vss_job(Load::Vss, {vss_points(nominal)[7]});
    std::string title = test::lines_of(job.deck).front();
    EXPECT_EQ(title.find("nominal point"), std::string::npos) << title;
    EXPECT_NE(title.find("point 07 of the vss sweep"), std::string::npos) << title;
}

TEST(VssPlaybackCircuit, BothGroundsAtThePointsVoltage)
{
    playback::DeckTables tables = playback::deck_tables(rc_model(), step(Edge::Rise), step(Edge::Fall));
    for (const SweepPoint& point : vss_points(nominal)) {
        for (Load load : sweep_loads(Sweep::Vss)) {
            Circuit circuit = playback::playback_circuit(tables, load, point, test::typical_supplies());
            std::string where = std::string(load_name(load)) + " at " + spice_number(point.vss) + " V";
            EXPECT_EQ(source_of(circuit, "iovss").volts, point.vss) << where;
            EXPECT_EQ(circuit.names().at(source_of(circuit, "iovss").minus), "0") << where;
            EXPECT_EQ(source_of(circuit, "vss").volts, point.vss) << where;
            EXPECT_EQ(circuit.names().at(source_of(circuit, "vss").minus), "0") << where;
            EXPECT_EQ(source_of(circuit, "iovdd").volts, nominal) << where;
            EXPECT_EQ(source_of(circuit, "fixed").volts, nominal) << where;
            EXPECT_EQ(circuit.names().at(source_of(circuit, "c2p").minus), "vss") << where;
        }
    }
}

TEST(VssPlaybackCircuit, PlaybackSweepCarriesItsSweep)
{
    SweepResult empty = playback::playback_sweep(model_name, Load::Fixed, half_swing(), test::typical_supplies(), Sweep::Vss);
    EXPECT_EQ(empty.sweep, Sweep::Vss);
    EXPECT_EQ(empty.load, Load::Fixed);
    EXPECT_TRUE(empty.points.empty());
    EXPECT_EQ(playback::playback_sweep(model_name, Load::Fixed, half_swing(), test::typical_supplies()).sweep, Sweep::Vddq);
}

TEST(PlaybackReport, SlopeTableNamesTheSweepOfEachRow)
{
    playback::PlaybackResult result;
    result.pad = model_name;
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        SweepResult played = playback::playback_sweep(model_name, Load::Vss, half_swing(), test::typical_supplies(), sweep);
        for (const SweepPoint& point : sweep_points(sweep, nominal)) {
            PointResult result_point;
            result_point.point = point;
            played.points.push_back(result_point);
        }
        result.playback.push_back(played);
    }
    std::string report = playback::playback_report({result});
    EXPECT_NE(report.find("| pad | sweep | load | (a) rise |"), std::string::npos) << report;
    EXPECT_NE(report.find("\n| " + model_name + " | VDDQ | vss | "), std::string::npos) << report;
    EXPECT_NE(report.find("\n| " + model_name + " | VSS | vss | "), std::string::npos) << report;
}

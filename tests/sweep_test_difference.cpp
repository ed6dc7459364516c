#include "bench/ibis_extraction.h"
#include "common/files.h"
#include "common/text.h"
#include "playback/playback.h"
#include "study/difference.h"
#include "sweep_support.h"

#include <cmath>
#include <iostream>
#include <map>
#include <sstream>

using namespace dd;
using namespace dd::bench;
using namespace dd::study;
using measure::Edge;
using test::number;
using test::point_at;

namespace {

// the plain runs' secant and the five-point band fit differ by the curvature of (d) alone
constexpr double slope_tolerance = 0.2;   // ps/V

// Out4mA sweeps and playback with (d)
class Out4mADifference : public test::Out4mAFixture {
protected:
    static void SetUpTestSuite()
    {
        Out4mAFixture::SetUpTestSuite();
        if (study)
            return;
        std::vector<PadStudy> studies =
            run_sweeps(*kit, {test::out4ma}, {Sweep::Vddq, Sweep::Vss}, *runner, test::shared_build_dir());
        std::vector<IbisResult> models = run_ibis(*kit, {test::out4ma}, *runner, test::shared_build_dir());
        model = new ibis::Model(models.front().file.model);
        result = new playback::PlaybackResult(
            playback::run_playback(*kit, studies, models, *runner, test::shared_build_dir()).front());
        study = new PadStudy(studies.front());
        playback::add_playback(*study, *result);
        study::add_difference(*study);
    }

    static const SweepResult& transistor(Sweep sweep, Load load)
    {
        const SweepResult* run = study_sweep(*study, sweep, load, StudyMethod::A);
        if (!run)
            throw Error(std::string("no transistor run of the ") + sweep_name(sweep) + " sweep into the " + load_name(load) + " load");
        return *run;
    }

    static const SweepResult& looped(Sweep sweep, Load load)
    {
        const SweepResult* run = playback::run_of(result->playback, sweep, load);
        if (!run)
            throw Error(std::string("no playback of the ") + sweep_name(sweep) + " sweep into the " + load_name(load) + " load");
        return *run;
    }

    // one point played back alone. The job is renamed so that its cost is not booked to the
    // looped deck
    static SweepResult played_alone(Sweep sweep, Load load, const SweepPoint& point)
    {
        playback::Thresholds thresholds = playback::thresholds_of(transistor(sweep, load));
        spice::Job job = playback::playback_job(test::out4ma, *model, result->rise, result->fall, load, {point}, thresholds,
                                                kit->supplies, sweep);
        job.name = "crosscheck.playback." + std::string(sweep_name(sweep)) + "." + number(point.swept);
        spice::Result run = runner->run(job);
        return playback::read_playback(test::out4ma, load, {point}, thresholds, run, kit->supplies, sweep);
    }

    inline static ibis::Model* model = nullptr;
    inline static playback::PlaybackResult* result = nullptr;
    inline static PadStudy* study = nullptr;
};

std::string render_case(const std::string& name, const std::map<std::string, std::string>& values)
{
    return spice::render(read_file(test::case_path("crosscheck/" + name)), values, name);
}

const EdgePoint& edge_of(const PointResult& point, Edge edge)
{
    return edge == Edge::Rise ? point.rise : point.fall;
}

Edge other(Edge edge)
{
    return edge == Edge::Rise ? Edge::Fall : Edge::Rise;
}

}

// method (d) against two plain transistor runs and two plain playback runs at 3.2 V and 3.4 V

TEST_F(Out4mADifference, SlopeAgainstTwoPlainRunsEach)
{
    const SweepResult& bench = transistor(Sweep::Vddq, Load::Vss);
    const SweepResult& played = looped(Sweep::Vddq, Load::Vss);
    const SweepResult* difference = study_sweep(*study, Sweep::Vddq, Load::Vss, StudyMethod::DA);
    ASSERT_NE(difference, nullptr);

    auto plain = [&](double iovdd, double threshold) {
        spice::Job job;
        job.name = "crosscheck.plain." + number(iovdd);
        job.deck = render_case("plain_tran.sp", {{"iovdd", number(iovdd)}, {"threshold", spice_number(threshold)}});
        job.inputs = files->inputs();
        return runner->run(job);
    };

    SweepResult low_played = played_alone(Sweep::Vddq, Load::Vss, point_at(bench, 3.2).point);
    SweepResult high_played = played_alone(Sweep::Vddq, Load::Vss, point_at(bench, 3.4).point);
    std::map<Edge, double> band;
    std::map<Edge, double> by_hand;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        std::string name = std::string(measure::edge_name(edge)) + "_delay";
        double threshold = edge == Edge::Rise ? bench.threshold_rise : bench.threshold_fall;
        double low_transistor = plain(3.2, threshold).value(name);
        double high_transistor = plain(3.4, threshold).value(name);
        double low_ibis = *edge_of(low_played.points.front(), edge).a.meas;
        double high_ibis = *edge_of(high_played.points.front(), edge).a.meas;

        // plain runs against the sweeps
        EXPECT_NEAR(low_transistor, *edge_of(point_at(bench, 3.2), edge).a.meas, 1e-15);
        EXPECT_NEAR(high_transistor, *edge_of(point_at(bench, 3.4), edge).a.meas, 1e-15);
        EXPECT_NEAR(low_ibis, *edge_of(point_at(played, 3.2), edge).a.meas, 1e-15);
        EXPECT_NEAR(high_ibis, *edge_of(point_at(played, 3.4), edge).a.meas, 1e-15);

        by_hand[edge] = ((high_transistor - high_ibis) - (low_transistor - low_ibis)) / (3.4 - 3.2) * 1e12;

        // the same secant through the (d) points of the sweep, so that the band fit differs by curvature alone
        double secant = (*edge_of(point_at(*difference, 3.4), edge).a.meas - *edge_of(point_at(*difference, 3.2), edge).a.meas)
                        / (3.4 - 3.2) * 1e12;
        EXPECT_NEAR(secant, by_hand[edge], 0.02);

        EdgeFits fits = fit_edge(*difference, edge, Method::A, Route::Measure);
        ASSERT_TRUE(fits.band100.applicable) << fits.band100.reason;
        band[edge] = fits.band100.slope;
        std::cout << measure::edge_name(edge) << " at " << spice_number(threshold) << " V: transistor "
                  << fixed((high_transistor - low_transistor) / 0.2 * 1e12, 3) << " ps/V, playback "
                  << fixed((high_ibis - low_ibis) / 0.2 * 1e12, 3) << " ps/V, (d) by hand " << fixed(by_hand[edge], 3)
                  << " ps/V, (d) band fit " << fixed(band[edge], 3) << " ps/V, (d) span fit " << fixed(fits.span.slope, 3)
                  << " ps/V\n";
    }

    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        EXPECT_NEAR(band[edge], by_hand[edge], slope_tolerance) << measure::edge_name(edge);
        EXPECT_GT(std::fabs(band[edge] - 2 * by_hand[edge]), slope_tolerance) << measure::edge_name(edge);
        EXPECT_GT(std::fabs(band[edge] - 0.5 * by_hand[edge]), slope_tolerance) << measure::edge_name(edge);
        EXPECT_GT(std::fabs(band[other(edge)] - by_hand[edge]), slope_tolerance) << measure::edge_name(edge);
    }
}

// one VSS playback point run alone against the looped deck

TEST_F(Out4mADifference, VssPointAloneMatchesTheLoopedDeck)
{
    const SweepResult& played = looped(Sweep::Vss, Load::Vss);
    EXPECT_EQ(played.points.size(), vss_points(kit->supplies.iovdd).size());
    const SweepPoint& point = point_at(played, 0.1).point;
    SweepResult alone = played_alone(Sweep::Vss, Load::Vss, point);
    std::string deck = read_file(alone.folder + "/deck.sp");
    EXPECT_NE(deck.find("\nalter vvss dc=0.1\nalter viovss dc=0.1\n"), std::string::npos);

    ASSERT_EQ(alone.points.size(), 1u);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        for (Method method : {Method::A, Method::B}) {
            const MethodDelay& single = edge_of(alone.points.front(), edge).method(method);
            const MethodDelay& in_loop = edge_of(point_at(played, 0.1), edge).method(method);
            std::string where = std::string(measure::edge_name(edge)) + " (" + method_name(method) + ")";
            ASSERT_TRUE(single.meas && single.own) << where << ": " << single.excluded;
            ASSERT_TRUE(in_loop.meas && in_loop.own) << where << ": " << in_loop.excluded;
            EXPECT_NEAR(*single.meas, *in_loop.meas, 1e-15) << where;
            EXPECT_NEAR(*single.own, *in_loop.own, 1e-15) << where;
            EXPECT_EQ(single.threshold, in_loop.threshold) << where;
            std::cout << "vss +0.1 V " << where << ": alone " << fixed(*single.meas * 1e12, 4) << " ps, looped "
                      << fixed(*in_loop.meas * 1e12, 4) << " ps by .measure, alone " << fixed(*single.own * 1e12, 4)
                      << " ps, looped " << fixed(*in_loop.own * 1e12, 4) << " ps by the own code\n";
        }
    }
}

// (d) rows from the real runs

TEST_F(Out4mADifference, FourDifferenceRowsMeasured)
{
    ASSERT_EQ(study->difference_vddq.size(), 3u);
    ASSERT_EQ(study->difference_vss.size(), 2u);
    std::ostringstream out;
    print_difference_figures(out, *study);
    std::cout << out.str();
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            SlopeFigure figure = difference_slope_figure(study->difference(sweep), edge);
            EXPECT_TRUE(figure.measured) << sweep_name(sweep) << " " << measure::edge_name(edge) << ": " << figure.reason;
        }
    }
}

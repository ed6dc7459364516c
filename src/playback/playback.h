#pragma once

#include "bench/ibis_extraction.h"
#include "bench/jobs.h"
#include "bench/sweep.h"
#include "ibis/model.h"
#include "playback/coefficients.h"
#include "spice/runner.h"

#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace dd::playback {

// each edge plays back until the next one, the transistor bench's half period (15 ns at the first
// timing), Ku and Kd holding their last values once a V-t table ends. A playback of an unseen
// load takes the timing of its transistor run, so that both fall edges start from the same state
constexpr double run_length = bench::Timing::fall - bench::Timing::rise;
double edge_start(measure::Edge edge, const bench::EdgeTiming& timing = {});
double run_end(measure::Edge edge, const bench::EdgeTiming& timing = {});

// where c2p crosses its trigger level on its ramp at a point
double trigger_time(measure::Edge edge, const bench::SweepPoint& point, const bench::Supplies& supplies,
                    const bench::EdgeTiming& timing = {});

// the run of a sweep and load, or none
const bench::SweepResult* run_of(const std::vector<bench::SweepResult>& runs, bench::Sweep sweep, bench::Load load);

// the delay thresholds of one load, taken from the transistor run of the same pad and load so
// that both delays are measured at the same level: method (a)'s level and method (b)'s fraction
struct Thresholds {
    double level_rise = 0;
    double level_fall = 0;
    double fraction_rise = 0;
    double fraction_fall = 0;
};
Thresholds thresholds_of(const bench::SweepResult& transistor);

// Ku and Kd of both edges as PWL values in the bench's time: the rising edge from its stimulus,
// its last values held until just before the falling edge (a table that runs that far is cut there
// at its interpolated value), then the falling edge's own
struct Pwl {
    std::vector<double> time;
    std::vector<double> value;
};
constexpr double hold_gap = 1e-12;
Pwl coefficient_pwl(const Coefficients& rise, const Coefficients& fall, bool pull_up, const bench::EdgeTiming& timing = {});

// the values of a pad's playback decks as the deck writes them, to twelve significant digits, so
// that ngspice and the own solver get the very same numbers
struct DeckTables {
    double c_comp = 0;
    std::vector<ibis::IvRow> pulldown;
    std::vector<ibis::IvRow> pullup;
    std::vector<ibis::IvRow> gnd_clamp;
    std::vector<ibis::IvRow> power_clamp;
    Pwl ku;
    Pwl kd;
};
DeckTables deck_tables(const ibis::Model& model, const Coefficients& rise, const Coefficients& fall,
                       const bench::EdgeTiming& timing = {});

// the behavioural deck of one pad and load over the given points of a sweep. In the VSS sweep
// vss and iovss move together, and iovdd, the loads and the fixed rail stay on board ground, as
// in the transistor bench; the tables stay on their own rails
spice::Job playback_job(const std::string& pad, const ibis::Model& model, const Coefficients& rise, const Coefficients& fall,
                        bench::Load load, const std::vector<bench::SweepPoint>& points, const Thresholds& thresholds,
                        const bench::Supplies& supplies, bench::Sweep sweep = bench::Sweep::Vddq,
                        const bench::EdgeTiming& timing = {});

// an empty sweep of one playback load, with its thresholds and timing
bench::SweepResult playback_sweep(const std::string& pad, bench::Load load, const Thresholds& thresholds,
                                  const bench::Supplies& supplies, bench::Sweep sweep = bench::Sweep::Vddq,
                                  const bench::EdgeTiming& timing = {});

// why the pad has no crossing of a threshold within an edge's run: the direction it moved in when
// that was the wrong one, else how far it went towards the threshold or that it started past it
std::string no_crossing_reason(const std::vector<double>& t, const std::vector<double>& pad_v, double threshold,
                               measure::Edge edge, const bench::EdgeTiming& timing = {});

// the levels and the own crossing code's delays of one playback point from its waveform. A delay
// whose pad does not reach its threshold within the run is absent with its reason; what names the
// run in errors
bench::PointResult own_point(const std::string& what, const std::vector<double>& t, const std::vector<double>& pad_v,
                             const std::vector<double>& c2p, const bench::SweepPoint& point, const Thresholds& thresholds,
                             const bench::Supplies& supplies, const bench::EdgeTiming& timing = {});

// a playback deck's delays by .measure and by the own crossing code, as a sweep of its points.
// Method (c) has no delay, because the model holds no pre-driver. A delay whose pad does not cross
// its threshold within the run is absent with its reason, and the deck and the own code must agree
// on which delays exist
bench::SweepResult read_playback(const std::string& pad, bench::Load load, const std::vector<bench::SweepPoint>& points,
                                 const Thresholds& thresholds, const spice::Result& result, const bench::Supplies& supplies,
                                 bench::Sweep sweep = bench::Sweep::Vddq, const bench::EdgeTiming& timing = {});

// playback against transistor delay: |error| over the larger of 5 % of the transistor delay and 2 ps
constexpr double playback_error_pct = 5.0;
constexpr double playback_error_ps = 2.0;
double allowed_error(double transistor);
double playback_ratio(double transistor, double playback);

// one delay of the nominal point compared, for one load, edge and route. Without a playback
// crossing the error is a lower bound: the crossing comes no earlier than the run's end. An edge
// that never settled under the doubling rule, in the transistor run or in a V-t fixture of the
// model, has an infinite ratio and says why
struct Comparison {
    bench::Load load = bench::Load::Vss;
    measure::Edge edge = measure::Edge::Rise;
    bench::Route route = bench::Route::Measure;
    double transistor = 0;             // s
    std::optional<double> playback;    // s
    bool lower_bound = false;
    double error = 0;                  // s, playback less transistor
    double error_pct = 0;              // of the transistor delay, signed as error
    double ratio = 0;
    std::string unsettled;
};

Comparison compare(bench::Load load, measure::Edge edge, bench::Route route, double transistor,
                   std::optional<double> playback, double trigger_time, const bench::EdgeTiming& timing = {});

// the comparison fails whatever its delays: its ratio becomes infinite, with the reason
void fail_unsettled(Comparison& comparison, const std::string& reason);

// the worst of a row's comparisons by ratio, the first of equal ones; throws on none
struct RowFigure {
    bool measured = false;
    Comparison worst;
};
RowFigure worst_comparison(const std::vector<Comparison>& comparisons);

// one delay of one point, load, edge, method and ngspice route. A delay that only one of the two
// has within the run gives a lower bound, the other taken at the run's end
struct SolverComparison {
    bench::Sweep sweep = bench::Sweep::Vddq;
    bench::Load load = bench::Load::Vss;
    int point = 0;
    measure::Edge edge = measure::Edge::Rise;
    bench::Method method = bench::Method::A;
    bench::Route route = bench::Route::Measure;
    std::optional<double> ngspice;   // s
    std::optional<double> solver;    // s
    bool lower_bound = false;
    double error = 0;                // s, solver less ngspice
    double ratio = 0;
};

struct PlaybackResult {
    std::string pad;
    std::string model_path;
    Coefficients rise;
    Coefficients fall;
    double k_end_rise = 0;
    double k_end_fall = 0;
    // vss, fixed and var over the VDDQ sweep, the unseen loads at nominal, then vss and fixed over
    // the VSS sweep when the pad's VSS sweeps were given
    std::vector<bench::SweepResult> transistor;
    std::vector<bench::SweepResult> playback;     // the same sweeps, loads and points
    std::vector<Comparison> comparisons;
    RowFigure playback_rise;
    RowFigure playback_fall;
    RowFigure unseen_rise;
    RowFigure unseen_fall;

    // the own solver on the same tables, loads and points
    DeckTables tables;
    double solver_step = 0;
    std::vector<bench::SweepResult> solver;
    std::vector<SolverComparison> solver_comparisons;
    // absent when neither simulator has a delay of that edge within the run, as under a fault that
    // stops the pad; the row then has no figure and fails
    std::optional<SolverComparison> solver_rise;
    std::optional<SolverComparison> solver_fall;
    double solver_cpu_seconds = 0;
    std::size_t solver_steps = 0;
    std::size_t solver_points = 0;
    std::size_t solver_from_cache = 0;   // points taken from the solver cache
    int solver_most_iterations = 0;
};

// the comparisons of one pad's transistor and playback runs at the nominal point, method (a)'s
// level, both routes. A transistor edge that never settled gives comparisons that fail
std::vector<Comparison> nominal_comparisons(const std::vector<bench::SweepResult>& transistor,
                                            const std::vector<bench::SweepResult>& playback);

// every comparison of an edge fails when a V-t fixture of the model never settled on that edge,
// because both fixtures give the edge's Ku and Kd
void fail_unsettled_fixtures(std::vector<Comparison>& comparisons, const bench::IbisResult& model);

// the pad's deck tables with Ku and Kd placed at the edges of a timing, as its playback deck at
// that timing writes them
DeckTables deck_tables_at(const PlaybackResult& result, const bench::EdgeTiming& timing);

// the playback rows of the comparisons: the loads vss, fixed and var, or the unseen loads
RowFigure row_figure(const std::vector<Comparison>& comparisons, measure::Edge edge, bool unseen);

// the transistor runs on the unseen loads and every playback deck of the pads, on one pool, from
// the pads' sweeps and written models. The VSS sweep is played back when the pad study holds it;
// throws listing every failed run
std::vector<PlaybackResult> run_playback(const bench::Kit& kit, const std::vector<bench::PadStudy>& studies,
                                         const std::vector<bench::IbisResult>& models, spice::Runner& runner,
                                         const std::string& build_dir);

// the pads into the unseen loads at nominal supply, in the order of unseen_loads for each pad, which need
// neither the sweeps nor the models and so can run beside them. A run with an unsettled edge is
// repeated with its edge spacing doubled, at most four times, and the last run of each is given
std::vector<spice::Result> run_unseen(const bench::Kit& kit, const std::vector<std::string>& pads, spice::Runner& runner,
                                      const std::string& build_dir);

// the same with the unseen-load runs of run_unseen for the same pads in the same order
std::vector<PlaybackResult> run_playback(const bench::Kit& kit, const std::vector<bench::PadStudy>& studies,
                                         const std::vector<bench::IbisResult>& models,
                                         const std::vector<spice::Result>& unseen, spice::Runner& runner,
                                         const std::string& build_dir);

void print_playback_figures(std::ostream& out, const PlaybackResult& result);

// the IBIS playback of a pad's VDDQ and VSS sweeps into its study, one run a transistor sweep's
// load. Method (d) of an earlier playback is cleared, because the study computes it again
void add_playback(bench::PadStudy& study, const PlaybackResult& result);

// the specification's limits of the IBIS part: every ratio row at most 1, k_end at most 0.05 and
// the [Pulldown] and [Pullup] tables within 1 % of the direct DC runs
constexpr double k_end_limit = 0.05;
constexpr double ibis_table_limit_pct = 1.0;

// the IBIS part's figures of one pad that miss their limits, each named with its value. A pad
// with any is left out of the written models
std::vector<std::string> ibis_part_misses(const bench::IbisResult& model, const PlaybackResult& result);

// the playback section of the report; the pads left out are in the corner's own section
std::string playback_report(const std::vector<PlaybackResult>& results);

}

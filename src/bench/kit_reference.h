#pragma once

#include "bench/jobs.h"
#include "measure/crossing.h"
#include "spice/runner.h"

#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace dd::bench {

// one table of the c2p to pad arc, values[i][j] at index_1[i] and index_2[j], in library units
struct LibertyTable {
    std::string name;
    std::vector<double> index_1;    // input_net_transition
    std::vector<double> index_2;    // total_output_net_capacitance
    std::vector<std::vector<double>> values;
};

struct KitTables {
    std::string liberty;
    std::string cell;
    double time_unit = 0;               // s
    double capacitive_load_unit = 0;    // F
    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 0;
    std::string timing_sense;
    LibertyTable cell_rise;
    LibertyTable rise_transition;
    LibertyTable cell_fall;
    LibertyTable fall_transition;

    const LibertyTable& delay(measure::Edge edge) const { return edge == measure::Edge::Rise ? cell_rise : cell_fall; }
    const LibertyTable& transition(measure::Edge edge) const
    {
        return edge == measure::Edge::Rise ? rise_transition : fall_transition;
    }
};

// the line format of liberty_tables.py; a garbled, repeated or missing line throws dd::ParseError
// naming origin and the line
KitTables parse_kit_tables(const std::string& text, const std::string& origin);

// runs <build_dir>/venv/bin/python on src/bench/liberty_tables.py, keeps its output in
// <build_dir>/kit/<cell>.tables and parses it; throws when the venv is missing or the script fails
KitTables read_kit_tables(const std::string& liberty, const std::string& cell, const std::string& build_dir);

// the 20 ns stop time, doubled at most four times
constexpr double kit_first_stop = 20e-9;
constexpr int kit_rounds = 5;

// c2p starts its ramp here, after a stretch at the DC level of the opposite state
constexpr double kit_ramp_start = 1e-9;

// the pad at the stop time lies within 1 mV or 0.5 % of the swing, whichever is larger, of the
// DC level of the state the edge ends in
bool kit_settled(double at_stop, double start_level, double end_level);

// the median of the values, the mean of the middle two for an even count; throws when empty
double median(std::vector<double> values);

// the larger of the two medians, so that neither table hides behind the other; infinite unless
// every point settled with a delay and a transition
double kit_edge_figure(double median_delay_pct, double median_transition_pct, bool every_point_complete);

struct KitPoint {
    int index = 0;                      // row-major in the delay table: index_1 * size(index_2) + index_2
    double input_transition = 0;        // s, index_1
    double load = 0;                    // F, index_2
    double kit_delay = 0;               // s, cell_rise or cell_fall
    double kit_transition = 0;          // s, rise_transition or fall_transition
    std::optional<double> delay;        // s, own crossing code, equal to .measure
    std::optional<double> transition;   // s, between the slew thresholds over slew_derate_from_library
    double delay_error_pct = 0;         // (ours - kit) / kit, signed; NaN without a delay
    double transition_error_pct = 0;
    double start_level = 0;             // V, pad at the start of the run, the DC level of the opposite state
    double end_level = 0;               // V, the DC level of the state the edge ends in
    double at_stop = 0;                 // V, pad at the stop time
    double stop = 0;                    // s, of the run the values come from
    bool settled = false;
    std::string wave;                   // wrdata file of that run

    std::string label() const;          // e.g. "2.5 ns, 10 pF"
};

struct KitEdge {
    measure::Edge edge = measure::Edge::Rise;
    std::vector<KitPoint> points;
    double median_delay_pct = 0;        // of |error|, a point without a value counted as infinite
    double median_transition_pct = 0;
    double figure_pct = 0;              // kit_median_<edge>_pct
    int unsettled = 0;
};

struct KitReference {
    std::string pad;
    std::string liberty;
    KitEdge rise;
    KitEdge fall;
    int runs = 0;
    int cached_runs = 0;
    double core_seconds = 0;            // user time of the runs that were not taken from the cache

    const KitEdge& edge(measure::Edge which) const { return which == measure::Edge::Rise ? rise : fall; }
};

// one deck for a pad and edge, looping over the given grid indices with that stop time
spice::Job kit_job(const netlist::Pad& pad, const KitTables& tables, measure::Edge edge, const std::vector<int>& indices,
                   double stop, const DeckFiles& files, const Supplies& supplies);

// the grid of one edge without measured values, taken from the edge's delay table; its
// transition table must have the same indices
std::vector<KitPoint> kit_grid(const KitTables& tables, measure::Edge edge);

// one point of a finished deck of kit_job, measured by the own crossing code on its wrdata waveform
// and checked against the deck's .measure results; a disagreement throws dd::Error
KitPoint read_kit_point(const spice::Result& result, const KitTables& tables, measure::Edge edge, const KitPoint& grid_point,
                        double stop, const Supplies& supplies);

// medians, figure and count of unsettled points from the points
void summarize(KitEdge& edge);

// every pad's grid through rounds of doubled stop times, all decks of a round on one pool;
// throws listing every failed run
std::vector<KitReference> run_kit(const Kit& kit, const std::vector<std::string>& pads, spice::Runner& runner,
                                  const std::string& build_dir);

void print_kit_figures(std::ostream& out, const KitReference& reference);

// the Markdown section "## Kit reference"
std::string kit_report(const std::vector<KitReference>& references);

}

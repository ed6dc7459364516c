#pragma once

#include "bench/corner.h"
#include "measure/crossing.h"
#include "measure/fit.h"
#include "netlist/kit_netlist.h"
#include "spice/runner.h"

#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace dd::bench {

// stimulus of every transient bench: c2p rises at 1 ns and falls at 16 ns with 100 ps ramps
struct Timing {
    static constexpr double rise = 1e-9;
    static constexpr double ramp = 100e-12;
    static constexpr double fall = 16e-9;
    static constexpr double stop = 32e-9;
    static constexpr double max_step = 10e-12;
    static constexpr double settle_window = 1e-9;
};

// the edges of a nominal or V-t run, whose spacing (each edge to the next) starts at Timing's
// 15 ns and is doubled while an edge has not settled, at most most_doublings times. The first
// timing is Timing itself, so those decks keep their text
constexpr double first_spacing = Timing::fall - Timing::rise;
constexpr int most_doublings = 4;

struct EdgeTiming {
    int doublings = 0;

    double spacing() const;
    double rise() const { return Timing::rise; }
    double fall() const;
    double stop() const;                          // twice the fall, 32 ns at first
    double start(measure::Edge edge) const;       // where the edge's ramp starts
    double next(measure::Edge edge) const;        // the fall after the rise, the stop after the fall
};

// 0 to most_doublings; any other count throws
EdgeTiming edge_timing(int doublings);

// the name unchanged at the first timing, else with the spacing after it (pad.nominal.cap.30ns)
std::string timed_name(const std::string& name, const EdgeTiming& timing);

// VDDQ moves iovdd; VSS moves vss and iovss together, with vdd 1.2 V above them and iovdd,
// the loads and the fixed rail on board ground
enum class Sweep { Vddq, Vss };
const char* sweep_name(Sweep sweep);

// half (50 ohm to nominal VDDQ/2), cap (5 pF), cap1p and cap10p (1 pF and 10 pF, the ends of the
// kit's Liberty load grid) are the unseen loads, run at the nominal point alone and never used to
// build a model. upper (50 ohm to 0.7 of nominal VDDQ) is the second V-t fixture beside vss
enum class Load { Vss, Fixed, Var, Half, Cap, Cap1p, Cap10p, Upper };
const char* load_name(Load load);
Load parse_load(const std::string& name);
constexpr Load vddq_loads[] = {Load::Vss, Load::Fixed, Load::Var};
constexpr Load unseen_loads[] = {Load::Half, Load::Cap, Load::Cap1p, Load::Cap10p};
bool is_unseen(Load load);

// the V-t fixtures of every model, 50 ohm to board ground and to upper_fraction of nominal VDDQ.
// A fixture at VDDQ fits Ku and Kd over the upper part of the falling pad's range alone, and the
// 30 mA models then fall about 100 ps early into 1 pF
constexpr Load vt_fixtures[] = {Load::Vss, Load::Upper};
constexpr double upper_fraction = 0.7;
bool is_vt_fixture(Load load);

// the load's rail against board ground at nominal supply: 0 for vss and the capacitive loads
double fixture_voltage(Load load, double nominal_iovdd);

// var equals fixed when iovdd does not move
std::vector<Load> sweep_loads(Sweep sweep);

// the load's element from pad to its rail, from decks/load_<load>.sp, with the half and upper
// loads' own sources at nominal VDDQ/2 and 0.7 of nominal VDDQ
std::string load_element(Load load, double nominal_iovdd);

// the c2p edges, stop time and maximum step as deck values (t_rise, t_rise_end, t_fall,
// t_fall_end, t_stop, t_max_step). The step stays at 10 ps at every spacing
std::map<std::string, std::string> stimulus_values(const EdgeTiming& timing = {});

struct SweepPoint {
    int index = 0;
    double iovdd = 0;     // against board ground
    double vss = 0;       // vss and iovss against board ground
    double swept = 0;     // iovdd in the VDDQ sweep, vss in the VSS sweep
};

// 0.85/1.1 to 1.35/1.1 of nominal in 11 steps, plus nominal +-50 mV and +-100 mV; nominal first,
// then ascending
std::vector<SweepPoint> vddq_points(double nominal);
double vddq_span_low(double nominal);
double vddq_span_high(double nominal);

// -0.25 V to +0.25 V in 50 mV steps with iovdd at nominal; 0 V first, then ascending
std::vector<SweepPoint> vss_points(double iovdd);
constexpr double vss_span = 0.25;

std::vector<SweepPoint> sweep_points(Sweep sweep, double nominal_iovdd);
double span_low(Sweep sweep, double nominal_iovdd);
double span_high(Sweep sweep, double nominal_iovdd);
double nominal_swept(Sweep sweep, double nominal_iovdd);

// the c2p trigger level, vss + 0.5 (vdd - vss), with vdd given against vss
double trigger_level(const SweepPoint& point, double vdd);

// (a) fixed: the nominal point's mid-swing level. (b) percentage: that level's fraction of
// iovss to iovdd, applied at every point. (c) pre-driver: 50 % of each gate's own swing, the
// edge's figure being the mean of the ngate and pgate delays
enum class Method { A, B, C };
constexpr Method methods[] = {Method::A, Method::B, Method::C};
const char* method_name(Method method);

struct MethodDelay {
    double threshold = 0;
    bool usable = false;                // (a), (b): within 20 % to 80 % of the pad's swing
    std::optional<double> meas;         // s, from ngspice .measure
    std::optional<double> own;          // s, from the own crossing code on the wrdata waveform
    std::string excluded;               // why the point has no delay of this method
};

// an edge counts as settled only once its levels have been read and held, so a point that was
// never measured is left out
struct GateEdge {
    double before = 0;
    double after = 0;
    bool settled = false;
    MethodDelay delay;
};

struct EdgePoint {
    double low = 0;            // settled level nearer iovss (before the rise, after the fall)
    double high = 0;           // settled high level
    bool settled = false;
    MethodDelay a;
    MethodDelay b;
    MethodDelay c;             // mean of the two gate delays
    GateEdge ngate;
    GateEdge pgate;

    const MethodDelay& method(Method which) const;
};

// pad levels of one edge, read where the pad should rest
struct EdgeLevels {
    double low = 0;
    double high = 0;
    bool settled = false;
};

struct RecordLevels {
    EdgeLevels rise;
    EdgeLevels fall;
};

// levels of one two-edge record before the rise, before the fall and at the stop. An edge has
// settled when the node held both of its levels by measure::settled over the window before each,
// against the edge's own swing. For a node that falls first, rise.low is its level before the
// pad's rise and rise.high its level after it. A record that ends before the stop time or holds
// a non-finite sample throws dd::Error
RecordLevels record_levels(const std::vector<double>& t, const std::vector<double>& node, const EdgeTiming& timing = {});

// one edge of a nominal or V-t run against the DC level of the state it ends in, by kit_settled
struct EdgeSettle {
    double at = 0;        // pad at the next edge's start, or at the stop after the fall
    double start = 0;     // DC level of the state the edge leaves
    double end = 0;       // DC level of the state it ends in
    bool settled = false;

    double distance() const;    // |at - end|
    double allowed() const;     // 1 mV or 0.5 % of the swing, whichever is larger
};

struct RunSettle {
    EdgeTiming timing;
    EdgeSettle rise;
    EdgeSettle fall;

    bool settled() const { return rise.settled && fall.settled; }
    const EdgeSettle& edge(measure::Edge which) const { return which == measure::Edge::Rise ? rise : fall; }
};

// the low state's DC level is the record's first sample at t = 0, the operating point the
// transient starts from; the high state's comes from an op with c2p held high. A record that
// does not start at 0, ends before the stop or holds a non-finite sample throws dd::Error
RunSettle run_settle(const std::vector<double>& t, const std::vector<double>& pad, double dc_high, const EdgeTiming& timing);

// how far an edge ended from its DC level, what was allowed and the spacing it had
std::string unsettled_text(const RunSettle& settle, measure::Edge edge);

// the deck lines that print the high state's DC level as dc_high and echo the run's doublings
std::string dc_high_block(const EdgeTiming& timing, double vdd);

// the doublings a run echoed, which must be one count within 0 to most_doublings; job names
// the run in errors
EdgeTiming echoed_timing(const std::string& log, const std::string& job);

// one set of runs under the doubling rule, as it ended
struct TimedRun {
    EdgeTiming timing;
    std::vector<spice::Result> results;
    bool settled = false;
};

using TimedJobs = std::function<std::vector<spice::Job>(std::size_t unit, const EdgeTiming& timing)>;
using TimedCheck = std::function<bool(std::size_t unit, const std::vector<spice::Result>& results, const EdgeTiming& timing)>;
using RoundRunner = std::function<std::vector<spice::Result>(const std::vector<spice::Job>& jobs)>;

// every unit runs its jobs at the first spacing; a unit that check finds unsettled runs again at
// twice its spacing, and one still unsettled after most_doublings keeps its last runs. Each round
// is one call of run_round with the jobs of every unit still unsettled
std::vector<TimedRun> run_doubling(std::size_t units, const TimedJobs& jobs_of, const TimedCheck& check,
                                   const RoundRunner& run_round);

struct PointResult {
    SweepPoint point;
    EdgePoint rise;
    EdgePoint fall;
    double high_level = 0;    // pad before the falling edge, own waveform
};

// why the delays of an edge are left out for its levels, or "" when they settled; an edge whose
// levels were never read has not settled
std::string level_exclusion(const EdgePoint& edge_point);

// the pad's levels of a record into a point: both edges' levels and whether they settled, and the
// high level before the fall
void take_levels(PointResult& point, const RecordLevels& levels);

struct SweepResult {
    Sweep sweep = Sweep::Vddq;
    std::string pad;
    Load load = Load::Vss;
    double nominal = 0;          // nominal iovdd
    double threshold_rise = 0;   // method (a), own levels at the nominal point
    double threshold_fall = 0;
    double fraction_rise = 0;    // method (b), the same levels as a fraction of iovss to iovdd
    double fraction_fall = 0;
    std::vector<PointResult> points;
    std::string folder;          // run folder in the cache
    bool from_cache = false;     // the deck's results were taken from the run cache
    EdgeTiming timing;           // the sweeps keep the first
    std::optional<RunSettle> settle;    // nominal runs, by the doubling rule
};

spice::Job sweep_job(Sweep sweep, const netlist::Pad& pad, Load load, const DeckFiles& files, const Supplies& supplies);

// reads the .measure results and the waveforms of one sweep deck and measures each point again with
// the own crossing code. The deck's and the tool's choice of usable points must agree; a
// disagreement is a tool failure and throws.
SweepResult read_sweep(Sweep sweep, const netlist::Pad& pad, Load load, const spice::Result& result, const Supplies& supplies);

// the pad into one load at the nominal point alone, from the sweep templates with the high
// state's DC level after the point; the unseen loads are run only this way. The result is a VDDQ
// sweep of one point at the timing the deck echoed, whose edges count as settled by the doubling
// rule alone
spice::Job nominal_job(const netlist::Pad& pad, Load load, const DeckFiles& files, const Supplies& supplies,
                       const EdgeTiming& timing = {});
SweepResult read_nominal(const netlist::Pad& pad, Load load, const spice::Result& result, const Supplies& supplies);

enum class Route { Measure, Own };
const char* route_name(Route route);

struct EdgeFits {
    measure::Fit span;        // every usable point, delay in ps against volts
    measure::Fit band100;     // nominal +-100 mV, five points
    measure::Fit band300;     // nominal +-300 mV x nominal/3.3 V, nine points; not applicable in the VSS sweep
};

EdgeFits fit_edge(const SweepResult& sweep, measure::Edge edge, Method method, Route route);

// one gate's delays of method (c) alone
enum class Gate { N, P };
EdgeFits fit_gate(const SweepResult& sweep, measure::Edge edge, Gate gate, Route route);

}

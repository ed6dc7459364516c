#pragma once

#include "measure/crossing.h"
#include "measure/fit.h"
#include "netlist/kit_netlist.h"
#include "spice/runner.h"
#include "study/corner.h"

#include <optional>
#include <string>
#include <vector>

namespace dd::study {

// stimulus of every transient bench: c2p rises at 1 ns and falls at 16 ns with 100 ps ramps
struct Timing {
    static constexpr double rise = 1e-9;
    static constexpr double ramp = 100e-12;
    static constexpr double fall = 16e-9;
    static constexpr double stop = 32e-9;
    static constexpr double max_step = 10e-12;
    static constexpr double settle_window = 1e-9;
};

enum class Load { Vss, Fixed, Var };
const char* load_name(Load load);
Load parse_load(const std::string& name);
constexpr Load vddq_loads[] = {Load::Vss, Load::Fixed, Load::Var};

struct SweepPoint {
    int index = 0;
    double iovdd = 0;
};

// 0.85/1.1 to 1.35/1.1 of nominal in 11 steps, plus nominal +-50 mV and +-100 mV; nominal first,
// then ascending
std::vector<SweepPoint> vddq_points(double nominal);
double vddq_span_low(double nominal);
double vddq_span_high(double nominal);

struct EdgePoint {
    double low = 0;            // settled level nearer iovss (before the rise, after the fall)
    double high = 0;           // settled high level
    bool settled = true;
    bool usable = false;       // threshold within 20 % to 80 % of the swing, by the own levels
    std::optional<double> delay_meas;   // s, from ngspice .measure
    std::optional<double> delay_own;    // s, from the own crossing code on the wrdata waveform
    std::string excluded;               // why the point has no delay
};

// pad levels of one edge, read where the pad should rest
struct EdgeLevels {
    double low = 0;
    double high = 0;
    bool settled = true;
};

struct RecordLevels {
    EdgeLevels rise;
    EdgeLevels fall;
};

// levels of one two-edge record before the rise, before the fall and at the stop. An edge has
// settled when the pad held both of its levels by measure::settled over the window before each,
// against the edge's own swing. A record that ends before the stop time or holds a non-finite
// sample throws dd::Error
RecordLevels record_levels(const std::vector<double>& t, const std::vector<double>& pad);

struct PointResult {
    SweepPoint point;
    EdgePoint rise;
    EdgePoint fall;
    double high_level = 0;    // pad before the falling edge, own waveform
};

struct SweepResult {
    std::string pad;
    Load load = Load::Vss;
    double nominal = 0;
    double threshold_rise = 0;   // method (a), own levels at the nominal point
    double threshold_fall = 0;
    std::vector<PointResult> points;
    std::string folder;          // run folder in the cache
    bool from_cache = false;     // the deck's results were taken from the run cache
};

spice::Job vddq_job(const netlist::Pad& pad, Load load, const DeckFiles& files, const Supplies& supplies);

// reads the .measure results and the waveforms of one sweep deck and measures each point again with
// the own crossing code. The deck's and the tool's choice of usable points must agree; a
// disagreement is a tool failure and throws.
SweepResult read_vddq(const netlist::Pad& pad, Load load, const spice::Result& result, const Supplies& supplies);

enum class Route { Measure, Own };
const char* route_name(Route route);

struct EdgeFits {
    measure::Fit span;        // every usable point, delay in ps against volts
    measure::Fit band100;     // nominal +-100 mV, five points
    measure::Fit band300;     // nominal +-300 mV, nine points
};

EdgeFits fit_edge(const SweepResult& sweep, measure::Edge edge, Route route);

}

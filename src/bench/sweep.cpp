#include "bench/sweep.h"

#include "bench/costs.h"
#include "bench/kit_reference.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/waveform.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

namespace dd::bench {

namespace {

using measure::Edge;

std::string seconds(double value)
{
    return spice_number(value * 1e12) + "p";
}

// levels the deck printed agree with the waveform's to the printed precision
void check_level(const spice::Result& result, const std::string& name, double own, const std::string& job)
{
    double printed = result.value(name);
    if (std::fabs(printed - own) > 1e-5 + 1e-6 * std::fabs(own))
        throw Error(job + ": " + name + " is " + spice_number(printed) + " V by .measure but "
                    + spice_number(own) + " V on the waveform");
}

double round_tenth_mv(double value)
{
    return std::round(value * 1e4) / 1e4;
}

// nominal first, then the rest ascending
std::vector<SweepPoint> nominal_first(std::vector<double> values, double nominal, double iovdd, Sweep sweep)
{
    for (double& value : values)
        value = round_tenth_mv(value);
    double nominal_rounded = round_tenth_mv(nominal);
    std::sort(values.begin(), values.end());
    values.erase(std::unique(values.begin(), values.end()), values.end());
    if (std::find(values.begin(), values.end(), nominal_rounded) == values.end())
        throw Error(std::string("the ") + sweep_name(sweep) + " grid does not hold the nominal point " + spice_number(nominal));

    auto make = [&](int index, double swept) {
        SweepPoint point;
        point.index = index;
        point.swept = swept;
        point.iovdd = sweep == Sweep::Vddq ? swept : iovdd;
        point.vss = sweep == Sweep::Vss ? swept : 0.0;
        return point;
    };
    std::vector<SweepPoint> points{make(0, nominal_rounded)};
    for (double value : values) {
        if (value != nominal_rounded)
            points.push_back(make(static_cast<int>(points.size()), value));
    }
    return points;
}

std::string alter_lines(Sweep sweep, const SweepPoint& point)
{
    if (sweep == Sweep::Vddq)
        return "alter viovdd dc=" + spice_number(point.iovdd);
    return "alter vvss dc=" + spice_number(point.vss) + "\nalter viovss dc=" + spice_number(point.vss);
}

std::string swing_text(double threshold, double low, double high)
{
    char text[96];
    if (high > low)
        std::snprintf(text, sizeof text, "swing %.1f mV, threshold at %.1f %%", (high - low) * 1e3,
                      measure::swing_fraction(threshold, low, high) * 100);
    else
        std::snprintf(text, sizeof text, "swing %.1f mV", (high - low) * 1e3);
    return text;
}

struct PointContext {
    const spice::Result& result;
    const std::set<std::string>& excluded;
    const std::string& job;
    const SweepPoint& point;
    const std::string& index;
    const std::vector<double>& t;
    double trigger = 0;
};

// (a) and (b): the pad through a threshold, searched only after the trigger
void pad_delay(const PointContext& context, Method method, Edge edge, const std::vector<double>& pad_v, const EdgePoint& levels,
               MethodDelay& delay)
{
    std::string name = std::string(method_name(method)) + "_" + measure::edge_name(edge) + "_" + context.index;
    delay.usable = measure::threshold_usable(delay.threshold, levels.low, levels.high);
    bool deck_usable = context.excluded.count(name) == 0;
    if (deck_usable != delay.usable) {
        throw Error(context.job + ": point " + context.index + " (" + spice_number(context.point.swept) + " V) method ("
                    + method_name(method) + ") " + measure::edge_name(edge) + " is " + (deck_usable ? "used" : "excluded")
                    + " by the deck but " + (delay.usable ? "used" : "excluded") + " by the own levels");
    }
    std::string swing = swing_text(delay.threshold, levels.low, levels.high);
    if (!delay.usable) {
        delay.excluded = "threshold outside 20 % to 80 % of the swing (" + swing + ")";
        return;
    }

    delay.meas = context.result.value("d" + name);
    auto target = measure::crossing(context.t, pad_v, delay.threshold, edge, context.trigger);
    if (!target)
        throw Error(context.job + ": pad never crosses " + spice_number(delay.threshold) + " V after the trigger at point "
                    + context.index + ", though .measure found a crossing");
    delay.own = *target - context.trigger;
    std::string unsettled = level_exclusion(levels);
    if (!unsettled.empty())
        delay.excluded = unsettled + " (" + swing + ")";
}

// (c): one pre-driver gate through 50 % of its own swing at this point
void gate_delay(const PointContext& context, const std::string& key, const std::string& net, Edge edge,
                const std::vector<double>& gate_v, GateEdge& gate)
{
    std::string name = key + "_" + measure::edge_name(edge) + "_" + context.index;
    MethodDelay& delay = gate.delay;
    delay.threshold = 0.5 * (gate.before + gate.after);
    delay.usable = gate.after != gate.before;
    bool deck_usable = context.excluded.count(name) == 0;
    if (deck_usable != delay.usable) {
        throw Error(context.job + ": point " + context.index + " " + net + " " + measure::edge_name(edge) + " is "
                    + (deck_usable ? "used" : "excluded") + " by the deck but " + (delay.usable ? "used" : "excluded")
                    + " by the own levels");
    }
    if (!delay.usable) {
        delay.excluded = net + " does not switch";
        return;
    }

    Edge direction = gate.after > gate.before ? Edge::Rise : Edge::Fall;
    delay.meas = context.result.value("d" + name);
    auto target = measure::crossing(context.t, gate_v, delay.threshold, direction, context.trigger);
    if (!target)
        throw Error(context.job + ": " + net + " never crosses " + spice_number(delay.threshold) + " V after the trigger at point "
                    + context.index + ", though .measure found a crossing");
    delay.own = *target - context.trigger;
    if (!gate.settled)
        delay.excluded = net + " not settled before the edge";
}

void gate_levels(const RecordLevels& levels, Edge edge, GateEdge& gate)
{
    gate.before = edge == Edge::Rise ? levels.rise.low : levels.fall.high;
    gate.after = edge == Edge::Rise ? levels.rise.high : levels.fall.low;
    gate.settled = edge == Edge::Rise ? levels.rise.settled : levels.fall.settled;
}

}

std::string load_element(Load load, double nominal_iovdd)
{
    std::string name = std::string("load_") + load_name(load) + ".sp";
    std::map<std::string, std::string> values;
    if (load == Load::Half)
        values["half"] = spice_number(nominal_iovdd / 2);
    if (load == Load::Upper)
        values["upper"] = spice_number(fixture_voltage(Load::Upper, nominal_iovdd));
    std::string element = spice::render(spice::deck_template(name), values, name);
    while (!element.empty() && element.back() == '\n')
        element.pop_back();
    return element;
}

double EdgeTiming::spacing() const
{
    return first_spacing * std::ldexp(1.0, doublings);
}

// offsets from Timing's own constants, so that the first timing gives them exactly
double EdgeTiming::fall() const
{
    return Timing::fall + (spacing() - first_spacing);
}

double EdgeTiming::stop() const
{
    return Timing::stop + 2 * (spacing() - first_spacing);
}

double EdgeTiming::start(Edge edge) const
{
    return edge == Edge::Rise ? rise() : fall();
}

double EdgeTiming::next(Edge edge) const
{
    return edge == Edge::Rise ? fall() : stop();
}

EdgeTiming edge_timing(int doublings)
{
    if (doublings < 0 || doublings > most_doublings)
        throw Error("the edge spacing is doubled 0 to " + std::to_string(most_doublings) + " times, not "
                    + std::to_string(doublings));
    return EdgeTiming{doublings};
}

std::string timed_name(const std::string& name, const EdgeTiming& timing)
{
    if (timing.doublings == 0)
        return name;
    return name + "." + spice_number(timing.spacing() * 1e9) + "ns";
}

std::map<std::string, std::string> stimulus_values(const EdgeTiming& timing)
{
    return {{"t_rise", seconds(timing.rise())},
            {"t_rise_end", seconds(timing.rise() + Timing::ramp)},
            {"t_fall", seconds(timing.fall())},
            {"t_fall_end", seconds(timing.fall() + Timing::ramp)},
            {"t_stop", seconds(timing.stop())},
            {"t_max_step", seconds(Timing::max_step)}};
}

double EdgeSettle::distance() const
{
    return std::fabs(at - end);
}

double EdgeSettle::allowed() const
{
    return measure::settle_band(end - start);
}

RunSettle run_settle(const std::vector<double>& t, const std::vector<double>& pad, double dc_high, const EdgeTiming& timing)
{
    if (t.empty() || t.front() != 0)
        throw Error("a timed record does not start at 0 s, so it holds no operating point");
    if (t.back() < timing.stop() * (1 - 1e-9))
        throw Error("a timed record ends at " + spice_number(t.back()) + " s, before its stop at " + spice_number(timing.stop())
                    + " s");
    double dc_low = pad.front();
    double at_fall = measure::value_at(t, pad, timing.fall());
    double at_stop = measure::value_at(t, pad, std::min(timing.stop(), t.back()));

    RunSettle settle;
    settle.timing = timing;
    settle.rise = {at_fall, dc_low, dc_high, kit_settled(at_fall, dc_low, dc_high)};
    settle.fall = {at_stop, dc_high, dc_low, kit_settled(at_stop, dc_high, dc_low)};
    return settle;
}

std::string unsettled_text(const RunSettle& settle, Edge edge)
{
    const EdgeSettle& side = settle.edge(edge);
    char text[256];
    std::snprintf(text, sizeof text,
                  "the %s edge ends %.2f mV from its DC level of %.4f V (%.2f mV allowed) at %s ns, with the edges %s ns "
                  "apart after %d doublings",
                  measure::edge_name(edge), side.distance() * 1e3, side.end, side.allowed() * 1e3,
                  spice_number(settle.timing.next(edge) * 1e9).c_str(), spice_number(settle.timing.spacing() * 1e9).c_str(),
                  settle.timing.doublings);
    return text;
}

std::string dc_high_block(const EdgeTiming& timing, double vdd)
{
    std::string level = spice_number(vdd);
    std::string held = "0 " + level;
    for (double time : {timing.rise(), timing.rise() + Timing::ramp, timing.fall(), timing.fall() + Timing::ramp})
        held += " " + spice_number(time) + " " + level;
    std::string block = spice::render(spice::deck_template("dc_high.sp"),
                                      {{"held", held}, {"doublings", std::to_string(timing.doublings)}}, "dc_high.sp");
    while (!block.empty() && block.back() == '\n')
        block.pop_back();
    return block;
}

EdgeTiming echoed_timing(const std::string& log, const std::string& job)
{
    std::set<std::string> echoed = spice::echoed_names(log, "doublings ");
    if (echoed.size() != 1)
        throw Error(job + ": the run echoed " + std::to_string(echoed.size()) + " doubling counts, not one");
    const std::string& text = *echoed.begin();
    if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos || text.size() > 2)
        throw Error(job + ": the echoed doubling count \"" + text + "\" is not a count");
    try {
        return edge_timing(std::stoi(text));
    } catch (const Error& error) {
        throw Error(job + ": " + error.what());
    }
}

std::vector<TimedRun> run_doubling(std::size_t units, const TimedJobs& jobs_of, const TimedCheck& check,
                                   const RoundRunner& run_round)
{
    std::vector<TimedRun> runs(units);
    std::vector<std::size_t> pending;
    for (std::size_t unit = 0; unit < units; ++unit)
        pending.push_back(unit);

    for (int doublings = 0; doublings <= most_doublings && !pending.empty(); ++doublings) {
        EdgeTiming timing = edge_timing(doublings);
        std::vector<spice::Job> jobs;
        std::vector<std::size_t> counts;
        for (std::size_t unit : pending) {
            std::vector<spice::Job> unit_jobs = jobs_of(unit, timing);
            if (unit_jobs.empty())
                throw Error("a timed run has no job");
            counts.push_back(unit_jobs.size());
            jobs.insert(jobs.end(), unit_jobs.begin(), unit_jobs.end());
        }

        std::vector<spice::Result> results = run_round(jobs);
        if (results.size() != jobs.size())
            throw Error("a round of timed runs gave " + std::to_string(results.size()) + " results for "
                        + std::to_string(jobs.size()) + " jobs");

        std::vector<std::size_t> still;
        std::size_t next = 0;
        for (std::size_t i = 0; i < pending.size(); ++i) {
            TimedRun& run = runs[pending[i]];
            run.timing = timing;
            run.results.assign(results.begin() + static_cast<std::ptrdiff_t>(next),
                               results.begin() + static_cast<std::ptrdiff_t>(next + counts[i]));
            next += counts[i];
            run.settled = check(pending[i], run.results, timing);
            if (!run.settled)
                still.push_back(pending[i]);
        }
        pending = still;
    }
    return runs;
}

const char* sweep_name(Sweep sweep)
{
    return sweep == Sweep::Vddq ? "vddq" : "vss";
}

const char* load_name(Load load)
{
    switch (load) {
    case Load::Vss: return "vss";
    case Load::Fixed: return "fixed";
    case Load::Var: return "var";
    case Load::Half: return "half";
    case Load::Cap: return "cap";
    case Load::Cap1p: return "cap1p";
    case Load::Cap10p: return "cap10p";
    case Load::Upper: return "upper";
    }
    return "?";
}

Load parse_load(const std::string& name)
{
    for (Load load : {Load::Vss, Load::Fixed, Load::Var, Load::Half, Load::Cap, Load::Cap1p, Load::Cap10p, Load::Upper}) {
        if (name == load_name(load))
            return load;
    }
    throw Error("unknown load " + name + " (vss, fixed, var, half, cap, cap1p, cap10p or upper)");
}

bool is_unseen(Load load)
{
    return std::find(std::begin(unseen_loads), std::end(unseen_loads), load) != std::end(unseen_loads);
}

bool is_vt_fixture(Load load)
{
    return std::find(std::begin(vt_fixtures), std::end(vt_fixtures), load) != std::end(vt_fixtures);
}

double fixture_voltage(Load load, double nominal_iovdd)
{
    switch (load) {
    case Load::Vss:
    case Load::Cap:
    case Load::Cap1p:
    case Load::Cap10p: return 0;
    case Load::Fixed:
    case Load::Var: return nominal_iovdd;
    case Load::Half: return nominal_iovdd / 2;
    case Load::Upper: return upper_fraction * nominal_iovdd;
    }
    throw Error("no rail for load " + std::to_string(static_cast<int>(load)));
}

std::vector<Load> sweep_loads(Sweep sweep)
{
    if (sweep == Sweep::Vddq)
        return {Load::Vss, Load::Fixed, Load::Var};
    return {Load::Vss, Load::Fixed};
}

const char* method_name(Method method)
{
    switch (method) {
    case Method::A: return "a";
    case Method::B: return "b";
    case Method::C: return "c";
    }
    return "?";
}

const MethodDelay& EdgePoint::method(Method which) const
{
    switch (which) {
    case Method::A: return a;
    case Method::B: return b;
    case Method::C: return c;
    }
    throw Error("unknown method");
}

double vddq_span_low(double nominal) { return nominal * 0.85 / 1.1; }
double vddq_span_high(double nominal) { return nominal * 1.35 / 1.1; }

std::vector<SweepPoint> vddq_points(double nominal)
{
    std::vector<double> values;
    double low = vddq_span_low(nominal);
    double high = vddq_span_high(nominal);
    for (int i = 0; i <= 10; ++i)
        values.push_back(low + (high - low) * i / 10.0);
    for (double offset : {-0.1, -0.05, 0.05, 0.1})
        values.push_back(nominal + offset);
    return nominal_first(values, nominal, nominal, Sweep::Vddq);
}

std::vector<SweepPoint> vss_points(double iovdd)
{
    std::vector<double> values;
    for (int i = 0; i <= 10; ++i)
        values.push_back(-vss_span + 2 * vss_span * i / 10.0);
    return nominal_first(values, 0.0, iovdd, Sweep::Vss);
}

std::vector<SweepPoint> sweep_points(Sweep sweep, double nominal_iovdd)
{
    return sweep == Sweep::Vddq ? vddq_points(nominal_iovdd) : vss_points(nominal_iovdd);
}

double span_low(Sweep sweep, double nominal_iovdd)
{
    return sweep == Sweep::Vddq ? vddq_span_low(nominal_iovdd) : -vss_span;
}

double span_high(Sweep sweep, double nominal_iovdd)
{
    return sweep == Sweep::Vddq ? vddq_span_high(nominal_iovdd) : vss_span;
}

double nominal_swept(Sweep sweep, double nominal_iovdd)
{
    return sweep == Sweep::Vddq ? nominal_iovdd : 0.0;
}

double trigger_level(const SweepPoint& point, double vdd)
{
    return point.vss + 0.5 * vdd;
}

const char* route_name(Route route)
{
    return route == Route::Measure ? "measure" : "own";
}

namespace {

spice::Job points_job(Sweep sweep, const std::vector<SweepPoint>& points, const std::string& title, const std::string& name,
                      const netlist::Pad& pad, Load load, const DeckFiles& files, const Supplies& supplies,
                      const std::optional<EdgeTiming>& timed = std::nullopt)
{
    EdgeTiming timing = timed.value_or(EdgeTiming{});
    std::string point_template = spice::deck_template("sweep_point.sp");
    std::string nominal_template = spice::deck_template("sweep_nominal.sp");
    std::string delay_template = spice::deck_template("sweep_delay.sp");
    std::string gate_template = spice::deck_template("sweep_gate.sp");

    std::string blocks;
    spice::Job job;
    for (const SweepPoint& point : points) {
        std::string index = two_digits(point.index);
        std::string vref = spice_number(trigger_level(point, supplies.vdd));
        std::string nominal;
        if (point.index == 0)
            nominal = spice::render(nominal_template,
                                    {{"index", index}, {"iovdd", spice_number(point.iovdd)}, {"vss", spice_number(point.vss)}},
                                    "sweep_nominal.sp");

        std::string delays;
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            std::string edge_text = measure::edge_name(edge);
            for (Method method : {Method::A, Method::B}) {
                delays += "\n* method (" + std::string(method_name(method)) + "), " + edge_text + "\n";
                delays += spice::render(delay_template,
                                        {{"method", method_name(method)},
                                         {"edge", edge_text},
                                         {"index", index},
                                         {"vref", vref},
                                         {"min_fraction", spice_number(measure::min_swing_fraction)},
                                         {"max_fraction", spice_number(measure::max_swing_fraction)}},
                                        "sweep_delay.sp");
            }
            for (const auto& [key, net] : {std::pair<std::string, std::string>{"ng", pad.ngate}, {"pg", pad.pgate}}) {
                delays += "\n* method (c), " + net + ", " + edge_text + "\n";
                delays += spice::render(gate_template,
                                        {{"gate", key},
                                         {"net", net},
                                         {"edge", edge_text},
                                         {"before", edge == Edge::Rise ? "r" : "f"},
                                         {"after", edge == Edge::Rise ? "f" : "s"},
                                         {"index", index},
                                         {"vref", vref}},
                                        "sweep_gate.sp");
            }
        }

        blocks += spice::render(point_template,
                                {{"index", index},
                                 {"iovdd", spice_number(point.iovdd)},
                                 {"vss", spice_number(point.vss)},
                                 {"alter", alter_lines(sweep, point)},
                                 {"t_rise", seconds(timing.rise())},
                                 {"t_fall", seconds(timing.fall())},
                                 {"t_stop", seconds(timing.stop())},
                                 {"nominal", nominal},
                                 {"vref", vref},
                                 {"delays", delays},
                                 {"ngate", pad.ngate},
                                 {"pgate", pad.pgate}},
                                "sweep_point.sp");
        blocks += "\n";
        job.outputs.push_back("wave_" + index + ".txt");
    }
    if (timed)
        blocks += dc_high_block(timing, supplies.vdd) + "\n";

    std::map<std::string, std::string> values = stimulus_values(timing);
    values.insert({{"sweep", title},
                   {"pad", pad.name},
                   {"load", load_name(load)},
                   {"iovdd", spice_number(supplies.iovdd)},
                   {"vdd", spice_number(supplies.vdd)},
                   {"enable", enable_source(pad, supplies)},
                   {"pad_nodes", netlist::port_list(pad)},
                   {"load_element", load_element(load, supplies.iovdd)},
                   {"points", blocks}});

    job.name = name;
    job.deck = spice::render(spice::deck_template("sweep.sp"), values, "sweep.sp");
    job.inputs = files.inputs();
    job.cost = transient_setup_seconds + static_cast<double>(points.size()) * pad_costs(pad).point;
    return job;
}

}

spice::Job sweep_job(Sweep sweep, const netlist::Pad& pad, Load load, const DeckFiles& files, const Supplies& supplies)
{
    std::vector<Load> loads = sweep_loads(sweep);
    if (std::find(loads.begin(), loads.end(), load) == loads.end())
        throw Error(std::string("the ") + sweep_name(sweep) + " sweep has no " + load_name(load) + " load");
    return points_job(sweep, sweep_points(sweep, supplies.iovdd), sweep == Sweep::Vddq ? "VDDQ" : "VSS",
                      pad.name + "." + sweep_name(sweep) + "." + load_name(load), pad, load, files, supplies);
}

spice::Job nominal_job(const netlist::Pad& pad, Load load, const DeckFiles& files, const Supplies& supplies,
                       const EdgeTiming& timing)
{
    std::vector<SweepPoint> nominal{vddq_points(supplies.iovdd).front()};
    return points_job(Sweep::Vddq, nominal, "nominal-point", timed_name(pad.name + ".nominal." + load_name(load), timing), pad,
                      load, files, supplies, timing);
}

std::string level_exclusion(const EdgePoint& edge_point)
{
    return edge_point.settled ? "" : "pad not settled before the edge";
}

void take_levels(PointResult& point, const RecordLevels& levels)
{
    point.high_level = levels.rise.high;
    point.rise.low = levels.rise.low;
    point.rise.high = levels.rise.high;
    point.rise.settled = levels.rise.settled;
    point.fall.low = levels.fall.low;
    point.fall.high = levels.fall.high;
    point.fall.settled = levels.fall.settled;
}

RecordLevels record_levels(const std::vector<double>& t, const std::vector<double>& node, const EdgeTiming& timing)
{
    auto at = [&](double time) { return measure::value_at(t, node, time); };
    double before_rise = at(timing.rise());
    double before_fall = at(timing.fall());
    double at_stop = at(timing.stop());
    const double window = Timing::settle_window;

    RecordLevels levels;
    levels.rise.low = before_rise;
    levels.rise.high = before_fall;
    levels.rise.settled = measure::settled(at(timing.rise() - window), before_rise, before_fall - before_rise)
                          && measure::settled(at(timing.fall() - window), before_fall, before_fall - before_rise);
    levels.fall.low = at_stop;
    levels.fall.high = before_fall;
    levels.fall.settled = measure::settled(at(timing.fall() - window), before_fall, before_fall - at_stop)
                          && measure::settled(at(timing.stop() - window), at_stop, before_fall - at_stop);
    return levels;
}

namespace {

// a timed run's pad levels count as settled by the doubling rule alone
SweepResult read_points(Sweep sweep_kind, const std::vector<SweepPoint>& points, const std::string& job,
                        const netlist::Pad& pad, Load load, const spice::Result& result, const Supplies& supplies,
                        const std::optional<EdgeTiming>& timed = std::nullopt)
{
    std::set<std::string> excluded = spice::echoed_names(result.log, "excluded ");
    EdgeTiming timing = timed.value_or(EdgeTiming{});

    SweepResult sweep;
    sweep.sweep = sweep_kind;
    sweep.pad = pad.name;
    sweep.load = load;
    sweep.nominal = supplies.iovdd;
    sweep.folder = result.folder;
    sweep.from_cache = result.from_cache;
    sweep.timing = timing;
    if (timed && points.size() != 1)
        throw Error(job + ": a timed run holds one point, not " + std::to_string(points.size()));

    for (const SweepPoint& point : points) {
        std::string index = two_digits(point.index);
        spice::Waveform wave = spice::read_wrdata(result.output("wave_" + index + ".txt"));
        const auto& t = wave.time();
        const auto& pad_v = wave.column("v(pad)");
        const auto& c2p = wave.column("v(c2p)");
        const auto& ngate_v = wave.column("v(x1." + pad.ngate + ")");
        const auto& pgate_v = wave.column("v(x1." + pad.pgate + ")");

        PointResult out;
        out.point = point;
        RecordLevels levels = record_levels(t, pad_v, timing);
        check_level(result, "lo_rise_" + index, levels.rise.low, job);
        check_level(result, "hi_" + index, levels.rise.high, job);
        check_level(result, "lo_fall_" + index, levels.fall.low, job);
        if (timed) {
            try {
                sweep.settle = run_settle(t, pad_v, result.finite("dc_high"), timing);
            } catch (const Error& error) {
                throw Error(job + ": " + error.what());
            }
            levels.rise.settled = sweep.settle->rise.settled;
            levels.fall.settled = sweep.settle->fall.settled;
        }

        RecordLevels ngate_levels = record_levels(t, ngate_v, timing);
        RecordLevels pgate_levels = record_levels(t, pgate_v, timing);
        for (const auto& [key, gate] : {std::pair<std::string, const RecordLevels*>{"ng", &ngate_levels}, {"pg", &pgate_levels}}) {
            check_level(result, key + "_r_" + index, gate->rise.low, job);
            check_level(result, key + "_f_" + index, gate->rise.high, job);
            check_level(result, key + "_s_" + index, gate->fall.low, job);
        }

        take_levels(out, levels);

        if (point.index == 0) {
            sweep.threshold_rise = 0.5 * (out.rise.low + out.rise.high);
            sweep.threshold_fall = 0.5 * (out.fall.low + out.fall.high);
            sweep.fraction_rise = (sweep.threshold_rise - point.vss) / (point.iovdd - point.vss);
            sweep.fraction_fall = (sweep.threshold_fall - point.vss) / (point.iovdd - point.vss);
        }

        const double vref = trigger_level(point, supplies.vdd);
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            EdgePoint& edge_point = edge == Edge::Rise ? out.rise : out.fall;
            auto trigger = measure::crossing(t, c2p, vref, edge, 0.0);
            if (!trigger)
                throw Error(job + ": c2p never crosses " + spice_number(vref) + " V at point " + index);
            PointContext context{result, excluded, job, point, index, t, *trigger};

            edge_point.a.threshold = edge == Edge::Rise ? sweep.threshold_rise : sweep.threshold_fall;
            double fraction = edge == Edge::Rise ? sweep.fraction_rise : sweep.fraction_fall;
            edge_point.b.threshold = point.vss + fraction * (point.iovdd - point.vss);
            pad_delay(context, Method::A, edge, pad_v, edge_point, edge_point.a);
            pad_delay(context, Method::B, edge, pad_v, edge_point, edge_point.b);

            gate_levels(ngate_levels, edge, edge_point.ngate);
            gate_levels(pgate_levels, edge, edge_point.pgate);
            gate_delay(context, "ng", pad.ngate, edge, ngate_v, edge_point.ngate);
            gate_delay(context, "pg", pad.pgate, edge, pgate_v, edge_point.pgate);

            // the edge's pre-driver delay is the mean of its two gates, as in the study
            MethodDelay& c = edge_point.c;
            const MethodDelay& n = edge_point.ngate.delay;
            const MethodDelay& p = edge_point.pgate.delay;
            c.usable = n.usable && p.usable;
            if (!c.usable) {
                c.excluded = !n.usable ? n.excluded : p.excluded;
                continue;
            }
            c.meas = 0.5 * (*n.meas + *p.meas);
            c.own = 0.5 * (*n.own + *p.own);
            if (!n.excluded.empty())
                c.excluded = n.excluded;
            else if (!p.excluded.empty())
                c.excluded = p.excluded;
            else
                c.excluded = level_exclusion(edge_point);
        }
        sweep.points.push_back(out);
    }
    return sweep;
}

}

SweepResult read_sweep(Sweep sweep_kind, const netlist::Pad& pad, Load load, const spice::Result& result, const Supplies& supplies)
{
    return read_points(sweep_kind, sweep_points(sweep_kind, supplies.iovdd),
                       pad.name + "." + sweep_name(sweep_kind) + "." + load_name(load), pad, load, result, supplies);
}

SweepResult read_nominal(const netlist::Pad& pad, Load load, const spice::Result& result, const Supplies& supplies)
{
    std::vector<SweepPoint> nominal{vddq_points(supplies.iovdd).front()};
    std::string job = pad.name + ".nominal." + load_name(load);
    EdgeTiming timing = echoed_timing(result.log, job);
    return read_points(Sweep::Vddq, nominal, timed_name(job, timing), pad, load, result, supplies, timing);
}

namespace {

template <typename Pick>
EdgeFits fits_of(const SweepResult& sweep, Edge edge, Route route, Pick pick)
{
    std::vector<double> x;
    std::vector<double> y;
    for (const PointResult& point : sweep.points) {
        const MethodDelay& delay = pick(edge == Edge::Rise ? point.rise : point.fall);
        if (!delay.excluded.empty())
            continue;
        const std::optional<double>& value = route == Route::Measure ? delay.meas : delay.own;
        if (!value)
            continue;
        x.push_back(point.point.swept);
        y.push_back(*value * 1e12);
    }

    EdgeFits fits;
    double nominal = nominal_swept(sweep.sweep, sweep.nominal);
    fits.span = measure::psij_fit(x, y, span_low(sweep.sweep, sweep.nominal), span_high(sweep.sweep, sweep.nominal));
    fits.band100 = measure::band_fit(x, y, nominal, 0.1, 5);
    if (sweep.sweep == Sweep::Vddq) {
        // the study's band scaled to the corner's nominal, two grid steps on each side at every
        // corner. The grid is rounded to 0.1 mV, which can put the outer steps up to 0.05 mV
        // past the band's edge (3.2727 V at the ff nominal of 3.6 V), so the band takes that too
        fits.band300 = measure::band_fit(x, y, nominal, 0.3 * nominal / 3.3 + 0.05e-3, 9);
    } else {
        fits.band300.applicable = false;
        fits.band300.reason = "the VSS sweep spans only +-250 mV";
    }
    return fits;
}

}

EdgeFits fit_edge(const SweepResult& sweep, measure::Edge edge, Method method, Route route)
{
    return fits_of(sweep, edge, route, [method](const EdgePoint& point) -> const MethodDelay& { return point.method(method); });
}

EdgeFits fit_gate(const SweepResult& sweep, measure::Edge edge, Gate gate, Route route)
{
    return fits_of(sweep, edge, route,
                   [gate](const EdgePoint& point) -> const MethodDelay& { return gate == Gate::N ? point.ngate.delay : point.pgate.delay; });
}

}

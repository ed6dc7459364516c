#include "playback/playback.h"

#include "playback/solver_cache.h"

#include "common/error.h"
#include "common/text.h"
#include "measure/crossing.h"
#include "playback/solver_playback.h"
#include "spice/waveform.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

namespace dd::playback {

namespace {

using measure::Edge;
using bench::Load;
using bench::Method;
using bench::Route;
using bench::SweepPoint;
using bench::SweepResult;
using bench::Timing;

std::string seconds(double value)
{
    return spice_number(value * 1e12) + "p";
}

// pwl() pairs of an I-V table, one row a continuation line
std::string table_pairs(const std::vector<ibis::IvRow>& rows)
{
    std::string text;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        text += "+ " + spice_number(rows[i].voltage) + ", " + spice_number(rows[i].current);
        if (i + 1 < rows.size())
            text += ",\n";
    }
    return text;
}

std::string pwl_pairs(const Pwl& pwl)
{
    std::string text;
    for (std::size_t i = 0; i < pwl.time.size(); ++i) {
        text += "+ " + spice_number(pwl.time[i]) + " " + spice_number(pwl.value[i]);
        if (i + 1 < pwl.time.size())
            text += "\n";
    }
    return text;
}

// where the pad starts at an edge, where it ends the run and how far it gets towards the edge's
// direction on the way
struct Travel {
    double start = 0;
    double end = 0;
    double reach = 0;
};

Travel travel_of(const std::vector<double>& t, const std::vector<double>& pad_v, Edge edge, const bench::EdgeTiming& timing)
{
    double begin = edge_start(edge, timing);
    double stop = run_end(edge, timing);
    bool rise = edge == Edge::Rise;
    Travel travel;
    travel.start = measure::value_at(t, pad_v, begin);
    travel.end = measure::value_at(t, pad_v, stop);
    travel.reach = rise ? std::max(travel.start, travel.end) : std::min(travel.start, travel.end);
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (t[i] >= begin && t[i] <= stop)
            travel.reach = rise ? std::max(travel.reach, pad_v[i]) : std::min(travel.reach, pad_v[i]);
    }
    return travel;
}

// as the deck decides: the pad starts on the near side of the threshold at the edge's start and
// reaches it within the run
bool crosses_within_run(const std::vector<double>& t, const std::vector<double>& pad_v, double threshold, Edge edge,
                        const bench::EdgeTiming& timing)
{
    Travel travel = travel_of(t, pad_v, edge, timing);
    return edge == Edge::Rise ? travel.start < threshold && travel.reach >= threshold
                              : travel.start > threshold && travel.reach <= threshold;
}

}

std::string no_crossing_reason(const std::vector<double>& t, const std::vector<double>& pad_v, double threshold, Edge edge,
                               const bench::EdgeTiming& timing)
{
    bool rise = edge == Edge::Rise;
    auto [start, end, reach] = travel_of(t, pad_v, edge, timing);

    std::string reason = "no crossing of " + spice_number(threshold) + " V within the " + fixed(timing.spacing() * 1e9, 0)
                         + " ns run: ";
    if (rise ? end < start : end > start)
        return reason + "the pad moved " + (rise ? "down" : "up") + " by " + fixed(std::fabs(end - start), 3) + " V within the run; a "
               + measure::edge_name(edge) + " was expected";
    if (rise ? start >= threshold : start <= threshold)
        return reason + "the pad started at " + fixed(start, 3) + " V, already " + (rise ? "above" : "below") + " it";
    return reason + "the pad " + (rise ? "rose" : "fell") + " by " + fixed(std::fabs(reach - start), 3) + " V from "
           + fixed(start, 3) + " V and stayed " + (rise ? "below" : "above") + " it";
}

namespace {

// the VDDQ decks keep their earlier names, so that their folders and messages read as before
std::string playback_job_name(const std::string& pad, bench::Sweep sweep, Load load)
{
    std::string part = sweep == bench::Sweep::Vddq ? ".playback." : ".playback_vss.";
    return pad + part + bench::load_name(load);
}

double threshold_at(const Thresholds& thresholds, Method method, Edge edge, const SweepPoint& point)
{
    bool rise = edge == Edge::Rise;
    if (method == Method::A)
        return rise ? thresholds.level_rise : thresholds.level_fall;
    double fraction = rise ? thresholds.fraction_rise : thresholds.fraction_fall;
    return point.vss + fraction * (point.iovdd - point.vss);
}

const SweepResult& find_load(const std::vector<SweepResult>& runs, bench::Sweep sweep, Load load, const std::string& what)
{
    const SweepResult* run = run_of(runs, sweep, load);
    if (!run)
        throw Error(what + " has no " + bench::load_name(load) + " load in the " + bench::sweep_name(sweep) + " sweep");
    return *run;
}

}

SweepResult playback_sweep(const std::string& pad, Load load, const Thresholds& thresholds, const bench::Supplies& supplies,
                           bench::Sweep swept, const bench::EdgeTiming& timing)
{
    SweepResult sweep;
    sweep.sweep = swept;
    sweep.timing = timing;
    sweep.pad = pad;
    sweep.load = load;
    sweep.nominal = supplies.iovdd;
    sweep.threshold_rise = thresholds.level_rise;
    sweep.threshold_fall = thresholds.level_fall;
    sweep.fraction_rise = thresholds.fraction_rise;
    sweep.fraction_fall = thresholds.fraction_fall;
    return sweep;
}

const SweepResult* run_of(const std::vector<SweepResult>& runs, bench::Sweep sweep, Load load)
{
    for (const SweepResult& run : runs) {
        if (run.sweep == sweep && run.load == load)
            return &run;
    }
    return nullptr;
}

double trigger_time(Edge edge, const SweepPoint& point, const bench::Supplies& supplies, const bench::EdgeTiming& timing)
{
    double low = point.vss;
    double high = point.vss + supplies.vdd;
    double from = edge == Edge::Rise ? low : high;
    double to = edge == Edge::Rise ? high : low;
    return edge_start(edge, timing) + Timing::ramp * (bench::trigger_level(point, supplies.vdd) - from) / (to - from);
}

double edge_start(Edge edge, const bench::EdgeTiming& timing)
{
    return timing.start(edge);
}

// run_length itself at the first timing, so that those runs end exactly where they did
double run_end(Edge edge, const bench::EdgeTiming& timing)
{
    return edge_start(edge, timing) + run_length + (timing.spacing() - bench::first_spacing);
}

Thresholds thresholds_of(const SweepResult& transistor)
{
    return {transistor.threshold_rise, transistor.threshold_fall, transistor.fraction_rise, transistor.fraction_fall};
}

Pwl coefficient_pwl(const Coefficients& rise, const Coefficients& fall, bool pull_up, const bench::EdgeTiming& timing)
{
    if (rise.edge != Edge::Rise || fall.edge != Edge::Fall)
        throw Error("Ku and Kd are given for the wrong edges");
    const std::vector<double>& rise_values = pull_up ? rise.ku : rise.kd;
    const std::vector<double>& fall_values = pull_up ? fall.ku : fall.kd;
    if (rise_values.empty() || fall_values.empty())
        throw Error("no switching coefficients to play back");
    if (rise_values.size() != rise.time.size() || fall_values.size() != fall.time.size())
        throw Error("the switching coefficients and their times differ in length");

    Pwl pwl;
    pwl.time.push_back(0);
    pwl.value.push_back(rise_values.front());
    // a rising table that reaches the falling edge is cut there, at its value interpolated
    double hold_until = timing.fall() - hold_gap;
    double held = rise_values.back();
    for (std::size_t i = 0; i < rise.time.size(); ++i) {
        double time = timing.rise() + rise.time[i];
        if (time >= hold_until) {
            double before = pwl.time.back();
            held = pwl.value.back() + (rise_values[i] - pwl.value.back()) * (hold_until - before) / (time - before);
            break;
        }
        if (!(time > pwl.time.back()))
            throw Error("the rising V-t table's times do not increase from the rising edge");
        pwl.time.push_back(time);
        pwl.value.push_back(rise_values[i]);
    }
    pwl.time.push_back(hold_until);
    pwl.value.push_back(held);
    for (std::size_t i = 0; i < fall.time.size(); ++i) {
        double time = timing.fall() + fall.time[i];
        if (time <= pwl.time.back())
            throw Error("the falling V-t table's times do not increase from the falling edge");
        pwl.time.push_back(time);
        pwl.value.push_back(fall_values[i]);
    }
    return pwl;
}

namespace {

double as_written(double value)
{
    return std::strtod(spice_number(value).c_str(), nullptr);
}

std::vector<ibis::IvRow> as_written(const std::vector<ibis::IvRow>& rows)
{
    std::vector<ibis::IvRow> out;
    for (const ibis::IvRow& row : rows)
        out.push_back({as_written(row.voltage), as_written(row.current)});
    return out;
}

Pwl as_written(const Pwl& pwl)
{
    Pwl out;
    for (std::size_t i = 0; i < pwl.time.size(); ++i) {
        out.time.push_back(as_written(pwl.time[i]));
        out.value.push_back(as_written(pwl.value[i]));
    }
    return out;
}

}

DeckTables deck_tables(const ibis::Model& model, const Coefficients& rise, const Coefficients& fall,
                       const bench::EdgeTiming& timing)
{
    DeckTables tables;
    tables.c_comp = as_written(model.c_comp);
    tables.pulldown = as_written(model.pulldown);
    tables.pullup = as_written(model.pullup);
    tables.gnd_clamp = as_written(model.gnd_clamp);
    tables.power_clamp = as_written(model.power_clamp);
    tables.ku = as_written(coefficient_pwl(rise, fall, true, timing));
    tables.kd = as_written(coefficient_pwl(rise, fall, false, timing));
    return tables;
}

DeckTables deck_tables_at(const PlaybackResult& result, const bench::EdgeTiming& timing)
{
    if (timing.doublings == 0)
        return result.tables;
    DeckTables tables = result.tables;
    tables.ku = as_written(coefficient_pwl(result.rise, result.fall, true, timing));
    tables.kd = as_written(coefficient_pwl(result.rise, result.fall, false, timing));
    return tables;
}

spice::Job playback_job(const std::string& pad, const ibis::Model& model, const Coefficients& rise, const Coefficients& fall,
                        Load load, const std::vector<SweepPoint>& points, const Thresholds& thresholds,
                        const bench::Supplies& supplies, bench::Sweep sweep, const bench::EdgeTiming& timing)
{
    if (points.empty())
        throw Error(pad + " playback into the " + bench::load_name(load) + " load has no point");
    if (sweep == bench::Sweep::Vss && load == Load::Var)
        throw Error(pad + " playback: the var load is not part of the VSS sweep");
    if (timing.doublings != 0 && (sweep != bench::Sweep::Vddq || points.size() != 1 || points.front().index != 0))
        throw Error(pad + " playback: only a nominal point runs at a doubled edge spacing");
    DeckTables tables = deck_tables(model, rise, fall, timing);
    std::string point_template = spice::deck_template("playback_point.sp");
    std::string delay_template = spice::deck_template("playback_delay.sp");

    spice::Job job;
    std::string blocks;
    for (const SweepPoint& point : points) {
        bool on_sweep = sweep == bench::Sweep::Vddq ? point.vss == 0 : point.iovdd == supplies.iovdd;
        if (!on_sweep)
            throw Error(pad + " playback: point " + two_digits(point.index) + " is not a point of the " + bench::sweep_name(sweep)
                        + " sweep");
        std::string index = two_digits(point.index);
        std::string vref = spice_number(bench::trigger_level(point, supplies.vdd));
        std::string delays;
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            bool rise = edge == Edge::Rise;
            for (Method method : {Method::A, Method::B}) {
                delays += "\n* method (" + std::string(bench::method_name(method)) + "), " + measure::edge_name(edge) + "\n";
                delays += spice::render(delay_template,
                                        {{"method", bench::method_name(method)},
                                         {"edge", measure::edge_name(edge)},
                                         {"index", index},
                                         {"vref", vref},
                                         {"start", rise ? "lo_rise_" + index : "hi_" + index},
                                         {"before", rise ? "<" : ">"},
                                         {"reached", rise ? ">=" : "<="},
                                         {"threshold", spice_number(threshold_at(thresholds, method, edge, point))}},
                                        "playback_delay.sp");
            }
        }
        std::string where = sweep == bench::Sweep::Vddq ? "iovdd " + spice_number(point.iovdd) + " V"
                                                        : "vss and iovss " + spice_number(point.vss) + " V";
        std::string alter = sweep == bench::Sweep::Vddq
                                ? "alter viovdd dc=" + spice_number(point.iovdd)
                                : "alter vvss dc=" + spice_number(point.vss) + "\nalter viovss dc=" + spice_number(point.vss);
        blocks += spice::render(point_template,
                                {{"index", index},
                                 {"where", where},
                                 {"alter", alter},
                                 {"t_rise", seconds(timing.rise())},
                                 {"t_fall", seconds(timing.fall())},
                                 {"t_rise_run_end", seconds(run_end(Edge::Rise, timing))},
                                 {"t_fall_run_end", seconds(run_end(Edge::Fall, timing))},
                                 {"vref", vref},
                                 {"delays", delays}},
                                "playback_point.sp");
        blocks += "\n";
        job.outputs.push_back("wave_" + index + ".txt");
    }

    std::string points_text = std::to_string(points.size()) + " points of the " + bench::sweep_name(sweep) + " sweep";
    if (points.size() == 1)
        points_text = points.front().index == 0 ? "nominal point"
                                                : "point " + two_digits(points.front().index) + " of the " + bench::sweep_name(sweep)
                                                      + " sweep";
    std::map<std::string, std::string> values = bench::stimulus_values(timing);
    values.insert({{"pad", pad},
                   {"load", bench::load_name(load)},
                   {"points_text", points_text},
                   {"iovdd", spice_number(supplies.iovdd)},
                   {"vdd", spice_number(supplies.vdd)},
                   {"c_comp", spice_number(tables.c_comp)},
                   {"pulldown", table_pairs(tables.pulldown)},
                   {"pullup", table_pairs(tables.pullup)},
                   {"gnd_clamp", table_pairs(tables.gnd_clamp)},
                   {"power_clamp", table_pairs(tables.power_clamp)},
                   {"ku", pwl_pairs(tables.ku)},
                   {"kd", pwl_pairs(tables.kd)},
                   {"load_element", bench::load_element(load, supplies.iovdd)},
                   {"points", blocks}});
    job.name = bench::timed_name(playback_job_name(pad, sweep, load), timing);
    // behavioural decks run about 0.2 s a point
    job.cost = 0.2 * static_cast<double>(points.size());
    job.deck = spice::render(spice::deck_template("playback.sp"), values, "playback.sp");
    return job;
}

bench::PointResult own_point(const std::string& what, const std::vector<double>& t, const std::vector<double>& pad_v,
                             const std::vector<double>& c2p, const SweepPoint& point, const Thresholds& thresholds,
                             const bench::Supplies& supplies, const bench::EdgeTiming& timing)
{
    std::string index = two_digits(point.index);
    bench::PointResult out;
    out.point = point;
    bench::take_levels(out, bench::record_levels(t, pad_v, timing));

    double vref = bench::trigger_level(point, supplies.vdd);
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        bench::EdgePoint& edge_point = edge == Edge::Rise ? out.rise : out.fall;
        auto trigger = measure::crossing(t, c2p, vref, edge, 0.0);
        if (!trigger)
            throw Error(what + ": c2p never crosses " + spice_number(vref) + " V at point " + index);

        for (Method method : {Method::A, Method::B}) {
            bench::MethodDelay& delay = method == Method::A ? edge_point.a : edge_point.b;
            delay.threshold = threshold_at(thresholds, method, edge, point);
            auto target = measure::crossing(t, pad_v, delay.threshold, edge, *trigger);
            if (!crosses_within_run(t, pad_v, delay.threshold, edge, timing)) {
                delay.excluded = no_crossing_reason(t, pad_v, delay.threshold, edge, timing);
                continue;
            }
            if (!(target && *target <= run_end(edge, timing)))
                throw Error(what + ": point " + index + " method (" + bench::method_name(method) + ") " + measure::edge_name(edge)
                            + " reaches its threshold within the run but has no crossing there");
            delay.own = *target - *trigger;
            delay.usable = measure::threshold_usable(delay.threshold, edge_point.low, edge_point.high);
            if (!delay.usable)
                delay.excluded = "threshold outside 20 % to 80 % of the playback's swing";
            else
                delay.excluded = bench::level_exclusion(edge_point);
        }
        edge_point.c.excluded = "an IBIS model holds no pre-driver";
        edge_point.ngate.delay.excluded = edge_point.c.excluded;
        edge_point.pgate.delay.excluded = edge_point.c.excluded;
    }
    return out;
}

SweepResult read_playback(const std::string& pad, Load load, const std::vector<SweepPoint>& points,
                          const Thresholds& thresholds, const spice::Result& result, const bench::Supplies& supplies,
                          bench::Sweep swept, const bench::EdgeTiming& timing)
{
    const std::string job = bench::timed_name(playback_job_name(pad, swept, load), timing);
    std::set<std::string> missing = spice::echoed_names(result.log, "no crossing ");

    SweepResult sweep = playback_sweep(pad, load, thresholds, supplies, swept, timing);
    sweep.folder = result.folder;
    sweep.from_cache = result.from_cache;

    for (const SweepPoint& point : points) {
        std::string index = two_digits(point.index);
        spice::Waveform wave = spice::read_wrdata(result.output("wave_" + index + ".txt"));
        bench::PointResult out =
            own_point(job, wave.time(), wave.column("v(pad)"), wave.column("v(c2p)"), point, thresholds, supplies, timing);

        double vref = bench::trigger_level(point, supplies.vdd);
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            bench::EdgePoint& edge_point = edge == Edge::Rise ? out.rise : out.fall;
            double trigger = *measure::crossing(wave.time(), wave.column("v(c2p)"), vref, edge, 0.0);
            for (Method method : {Method::A, Method::B}) {
                bench::MethodDelay& delay = method == Method::A ? edge_point.a : edge_point.b;
                std::string name = "d" + std::string(bench::method_name(method)) + "_" + measure::edge_name(edge) + "_" + index;
                bool own_crosses = delay.own.has_value();
                bool deck_crosses = missing.count(name) == 0;
                if (own_crosses != deck_crosses)
                    throw Error(job + ": point " + index + " method (" + bench::method_name(method) + ") " + measure::edge_name(edge)
                                + (deck_crosses ? " crosses" : " does not cross") + " its threshold within the run by the deck, but"
                                + (own_crosses ? " crosses" : " not") + " by the own crossing code");
                if (!own_crosses)
                    continue;
                delay.meas = result.value(name);
                if (*delay.meas + trigger > run_end(edge, timing) + 1e-12)
                    throw Error(job + ": " + name + " is " + spice_number(*delay.meas) + " s by .measure, past the run's end");
            }
        }
        sweep.points.push_back(out);
    }
    return sweep;
}

double allowed_error(double transistor)
{
    return std::max(playback_error_pct / 100.0 * std::fabs(transistor), playback_error_ps * 1e-12);
}

double playback_ratio(double transistor, double playback)
{
    if (!std::isfinite(transistor) || !std::isfinite(playback))
        throw Error("a delay is not a finite number");
    return std::fabs(playback - transistor) / allowed_error(transistor);
}

Comparison compare(Load load, Edge edge, Route route, double transistor, std::optional<double> playback, double trigger_time,
                   const bench::EdgeTiming& timing)
{
    Comparison out;
    out.load = load;
    out.edge = edge;
    out.route = route;
    out.transistor = transistor;
    out.playback = playback;
    double delay = playback ? *playback : run_end(edge, timing) - trigger_time;
    out.lower_bound = !playback;
    if (!std::isfinite(transistor) || !std::isfinite(delay))
        throw Error("a delay is not a finite number");
    out.error = delay - transistor;
    out.error_pct = transistor != 0 ? 100.0 * out.error / std::fabs(transistor) : INFINITY;
    out.ratio = std::fabs(out.error) / allowed_error(transistor);
    return out;
}

RowFigure worst_comparison(const std::vector<Comparison>& comparisons)
{
    if (comparisons.empty())
        throw Error("no playback delay to compare");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < comparisons.size(); ++i) {
        if (comparisons[i].ratio > comparisons[worst].ratio)
            worst = i;
    }
    return {true, comparisons[worst]};
}

void fail_unsettled(Comparison& comparison, const std::string& reason)
{
    comparison.unsettled = reason;
    comparison.ratio = INFINITY;
}

std::vector<Comparison> nominal_comparisons(const std::vector<SweepResult>& transistor, const std::vector<SweepResult>& playback)
{
    std::vector<Comparison> out;
    for (const SweepResult& played : playback) {
        if (played.sweep != bench::Sweep::Vddq)
            continue;
        const SweepResult& bench = find_load(transistor, played.sweep, played.load, played.pad + " transistor runs");
        if (played.points.empty() || bench.points.empty() || played.points.front().point.index != 0
            || bench.points.front().point.index != 0)
            throw Error(played.pad + " " + bench::load_name(played.load) + ": no nominal point to compare");
        if (played.timing.doublings != bench.timing.doublings)
            throw Error(played.pad + " " + bench::load_name(played.load) + ": the playback's edges are "
                        + spice_number(played.timing.spacing() * 1e9) + " ns apart and the transistor run's "
                        + spice_number(bench.timing.spacing() * 1e9) + " ns");
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            const bench::EdgePoint& bench_edge = edge == Edge::Rise ? bench.points.front().rise : bench.points.front().fall;
            const bench::EdgePoint& played_edge = edge == Edge::Rise ? played.points.front().rise : played.points.front().fall;
            double trigger_time = edge_start(edge, played.timing) + 0.5 * Timing::ramp;
            std::string unsettled;
            if (bench.settle && !bench.settle->edge(edge).settled)
                unsettled = std::string("transistor run into the ") + bench::load_name(bench.load) + " load: "
                            + bench::unsettled_text(*bench.settle, edge);
            for (Route route : {Route::Measure, Route::Own}) {
                const std::optional<double>& bench_delay = route == Route::Measure ? bench_edge.a.meas : bench_edge.a.own;
                const std::optional<double>& played_delay = route == Route::Measure ? played_edge.a.meas : played_edge.a.own;
                if (!bench_delay || (!bench_edge.a.excluded.empty() && unsettled.empty()))
                    throw Error(played.pad + " " + bench::load_name(played.load) + " " + measure::edge_name(edge)
                                + ": the transistor run has no usable delay at the nominal point (" + bench_edge.a.excluded + ")");
                out.push_back(compare(played.load, edge, route, *bench_delay, played_delay, trigger_time, played.timing));
                if (!unsettled.empty())
                    fail_unsettled(out.back(), unsettled);
            }
        }
    }
    return out;
}

void fail_unsettled_fixtures(std::vector<Comparison>& comparisons, const bench::IbisResult& model)
{
    for (Comparison& comparison : comparisons) {
        for (const auto& [load, settle] : model.vt_settle) {
            if (!settle.edge(comparison.edge).settled)
                fail_unsettled(comparison, std::string("V-t fixture ") + bench::load_name(load) + " of the model: "
                                               + bench::unsettled_text(settle, comparison.edge));
        }
    }
}

RowFigure row_figure(const std::vector<Comparison>& comparisons, Edge edge, bool unseen)
{
    std::vector<Comparison> chosen;
    for (const Comparison& comparison : comparisons) {
        if (comparison.edge == edge && bench::is_unseen(comparison.load) == unseen)
            chosen.push_back(comparison);
    }
    return worst_comparison(chosen);
}

std::vector<spice::Result> run_unseen(const bench::Kit& kit, const std::vector<std::string>& pads, spice::Runner& runner,
                                      const std::string& build_dir)
{
    struct Unit {
        const netlist::Pad* pad;
        std::size_t files;
        Load load;
    };
    std::vector<bench::DeckFiles> files;
    std::vector<Unit> units;
    for (const std::string& name : pads) {
        files.push_back(bench::deck_files(name, build_dir, kit.corner));
        for (Load load : bench::unseen_loads)
            units.push_back({&netlist::find_pad(kit.pads, name), files.size() - 1, load});
    }

    auto jobs_of = [&](std::size_t unit, const bench::EdgeTiming& timing) {
        const Unit& run = units[unit];
        return std::vector<spice::Job>{bench::nominal_job(*run.pad, run.load, files[run.files], kit.supplies, timing)};
    };
    auto check = [&](std::size_t unit, const std::vector<spice::Result>& results, const bench::EdgeTiming&) {
        const Unit& run = units[unit];
        return bench::read_nominal(*run.pad, run.load, results.front(), kit.supplies).settle->settled();
    };
    auto run_round = [&](const std::vector<spice::Job>& jobs) {
        std::vector<spice::Job> named = jobs;
        bench::name_corner(named, kit.corner);
        return runner.run_every(named);
    };

    std::vector<spice::Result> results;
    for (const bench::TimedRun& run : bench::run_doubling(units.size(), jobs_of, check, run_round))
        results.push_back(run.results.front());
    return results;
}

std::vector<PlaybackResult> run_playback(const bench::Kit& kit, const std::vector<bench::PadStudy>& studies,
                                         const std::vector<bench::IbisResult>& models, spice::Runner& runner,
                                         const std::string& build_dir)
{
    std::vector<std::string> pads;
    for (const bench::PadStudy& pad_study : studies)
        pads.push_back(pad_study.pad.name);
    return run_playback(kit, studies, models, run_unseen(kit, pads, runner, build_dir), runner, build_dir);
}

std::vector<PlaybackResult> run_playback(const bench::Kit& kit, const std::vector<bench::PadStudy>& studies,
                                         const std::vector<bench::IbisResult>& models,
                                         const std::vector<spice::Result>& bench_results, spice::Runner& runner,
                                         const std::string& build_dir)
{
    if (studies.size() != models.size())
        throw Error("playback needs the sweeps and the model of each pad");
    std::size_t unseen_count = sizeof bench::unseen_loads / sizeof bench::unseen_loads[0];
    if (bench_results.size() != studies.size() * unseen_count)
        throw Error("playback needs the unseen-load runs of each pad");

    std::vector<PlaybackResult> results;
    std::vector<spice::Job> jobs;
    std::vector<std::vector<SweepPoint>> job_points;
    std::vector<Thresholds> job_thresholds;
    std::size_t next = 0;
    for (std::size_t p = 0; p < studies.size(); ++p) {
        const bench::PadStudy& pad_study = studies[p];
        const bench::IbisResult& model = models[p];
        if (model.pad != pad_study.pad.name)
            throw Error("playback of " + pad_study.pad.name + " was given the model of " + model.pad);

        PlaybackResult result;
        result.pad = pad_study.pad.name;
        result.model_path = model.path;
        result.rise = switching_coefficients(model.file.model, Edge::Rise, result.pad);
        result.fall = switching_coefficients(model.file.model, Edge::Fall, result.pad);
        result.k_end_rise = k_end(result.rise);
        result.k_end_fall = k_end(result.fall);
        result.tables = deck_tables(model.file.model, result.rise, result.fall);
        result.solver_step = solver_step(model.file.model);
        for (Load load : bench::vddq_loads)
            result.transistor.push_back(find_load(pad_study.vddq, bench::Sweep::Vddq, load, result.pad + " VDDQ sweeps"));
        for (Load load : bench::unseen_loads)
            result.transistor.push_back(bench::read_nominal(pad_study.pad, load, bench_results[next++], kit.supplies));
        if (!pad_study.vss.empty()) {
            for (Load load : bench::sweep_loads(bench::Sweep::Vss))
                result.transistor.push_back(find_load(pad_study.vss, bench::Sweep::Vss, load, result.pad + " VSS sweeps"));
        }

        for (const SweepResult& bench : result.transistor) {
            std::vector<SweepPoint> points;
            for (const bench::PointResult& point : bench.points)
                points.push_back(point.point);
            Thresholds thresholds = thresholds_of(bench);
            jobs.push_back(playback_job(result.pad, model.file.model, result.rise, result.fall, bench.load, points, thresholds,
                                        kit.supplies, bench.sweep, bench.timing));
            job_points.push_back(points);
            job_thresholds.push_back(thresholds);
        }
        results.push_back(result);
    }

    bench::name_corner(jobs, kit.corner);
    std::vector<spice::Result> outcomes = runner.run_every(jobs);
    std::size_t job = 0;
    for (std::size_t p = 0; p < results.size(); ++p) {
        PlaybackResult& result = results[p];
        for (const SweepResult& bench : result.transistor) {
            result.playback.push_back(read_playback(result.pad, bench.load, job_points[job], job_thresholds[job], outcomes[job],
                                                    kit.supplies, bench.sweep, bench.timing));
            ++job;
        }
        result.comparisons = nominal_comparisons(result.transistor, result.playback);
        fail_unsettled_fixtures(result.comparisons, models[p]);
        result.playback_rise = row_figure(result.comparisons, Edge::Rise, false);
        result.playback_fall = row_figure(result.comparisons, Edge::Fall, false);
        result.unseen_rise = row_figure(result.comparisons, Edge::Rise, true);
        result.unseen_fall = row_figure(result.comparisons, Edge::Fall, true);
    }

    // the own solver on the very same tables, loads and points
    int workers = runner.options().workers;
    std::optional<SolverCache> cache;
    if (runner.options().use_cache)
        cache.emplace(build_dir + "/solver_cache");
    run_solver(results, kit.supplies, workers > 0 ? static_cast<std::size_t>(workers) : spice::usable_cores(),
               cache ? &*cache : nullptr);
    return results;
}

namespace {

void print_row(std::ostream& out, const std::string& name, const RowFigure& row)
{
    const Comparison& worst = row.worst;
    out << name << " = " << figure_number(worst.ratio) << "\n";
    out << name << "_ps = " << figure_number(worst.error * 1e12) << "\n";
    out << name << "_pct = " << figure_number(worst.error_pct) << "\n";
    std::cerr << name << ": worst into the " << bench::load_name(worst.load) << " load by " << bench::route_name(worst.route)
              << ", transistor " << fixed(worst.transistor * 1e12, 1) << " ps, playback "
              << (worst.playback ? fixed(*worst.playback * 1e12, 1) + " ps" : "no crossing within the run") << ", error "
              << (worst.lower_bound ? "at least " : "") << fixed(worst.error * 1e12, 1) << " ps\n";
    if (!worst.unsettled.empty())
        std::cerr << name << " fails, because an edge never settled: " << worst.unsettled << "\n";
}

void print_settle(std::ostream& out, const PlaybackResult& result)
{
    for (Load load : bench::unseen_loads) {
        const SweepResult* bench = run_of(result.transistor, bench::Sweep::Vddq, load);
        if (!bench || !bench->settle) {
            std::cerr << "settle_doublings_" << bench::load_name(load) << ": no transistor run into the " << bench::load_name(load)
                      << " load under the doubling rule, so no figure\n";
            continue;
        }
        out << "settle_doublings_" << bench::load_name(load) << " = " << bench->timing.doublings << "\n";
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            out << "settle_" << bench::load_name(load) << "_" << measure::edge_name(edge)
                << "_mv = " << figure_number(bench->settle->edge(edge).distance() * 1e3) << "\n";
        }
        std::cerr << result.pad << " into the " << bench::load_name(load) << " load: edges "
                  << spice_number(bench->timing.spacing() * 1e9) << " ns apart after " << bench->timing.doublings
                  << " doublings\n";
    }
}

}

void add_playback(bench::PadStudy& study, const PlaybackResult& result)
{
    if (study.pad.name != result.pad)
        throw Error("the playback of " + result.pad + " was given to the study of " + study.pad.name);
    study.ibis_vddq.clear();
    study.ibis_vss.clear();
    study.difference_vddq.clear();
    study.difference_vss.clear();
    for (bench::Sweep sweep : {bench::Sweep::Vddq, bench::Sweep::Vss}) {
        std::vector<SweepResult>& ibis = sweep == bench::Sweep::Vddq ? study.ibis_vddq : study.ibis_vss;
        bool played_back = false;
        for (const SweepResult& played : result.playback)
            played_back = played_back || played.sweep == sweep;
        if (!played_back)
            continue;
        for (const SweepResult& transistor : study.sweeps(sweep)) {
            const SweepResult* played = run_of(result.playback, sweep, transistor.load);
            if (!played)
                throw Error(result.pad + ": the " + bench::sweep_name(sweep) + " sweep into the " + bench::load_name(transistor.load)
                            + " load was not played back");
            ibis.push_back(*played);
        }
    }
}

void print_playback_figures(std::ostream& out, const PlaybackResult& result)
{
    print_row(out, "playback_rise", result.playback_rise);
    print_row(out, "playback_fall", result.playback_fall);
    print_row(out, "unseen_rise", result.unseen_rise);
    print_row(out, "unseen_fall", result.unseen_fall);
    out << "k_end_rise = " << figure_number(result.k_end_rise) << "\n";
    out << "k_end_fall = " << figure_number(result.k_end_fall) << "\n";
    print_settle(out, result);
    print_solver_figures(out, result);
}

std::vector<std::string> ibis_part_misses(const bench::IbisResult& model, const PlaybackResult& result)
{
    if (model.pad != result.pad)
        throw Error("the IBIS figures of " + model.pad + " were given with the playback of " + result.pad);
    std::vector<std::string> misses;
    auto judge = [&misses](const std::string& name, double value, double limit) {
        if (!(value <= limit))
            misses.push_back(name + " = " + figure_number(value) + " (at most " + figure_number(limit) + ")");
    };
    judge("playback_rise", result.playback_rise.worst.ratio, 1);
    judge("playback_fall", result.playback_fall.worst.ratio, 1);
    judge("unseen_rise", result.unseen_rise.worst.ratio, 1);
    judge("unseen_fall", result.unseen_fall.worst.ratio, 1);
    judge("k_end_rise", result.k_end_rise, k_end_limit);
    judge("k_end_fall", result.k_end_fall, k_end_limit);
    judge("ibis_pulldown_pct", model.ibis_pulldown_pct, ibis_table_limit_pct);
    judge("ibis_pullup_pct", model.ibis_pullup_pct, ibis_table_limit_pct);
    if (model.receiver) {
        std::string receiver = bench::receiver_miss(*model.receiver);
        if (!receiver.empty())
            misses.push_back(receiver);
    }
    return misses;
}

std::string playback_report(const std::vector<PlaybackResult>& results)
{
    std::ostringstream out;
    out << "## IBIS playback\n\n"
           "Each written model is played back in ngspice: C_comp and the four I-V tables as behavioural sources, the "
           "pull-up and pull-down tables scaled by Ku and Kd solved from the two V-t tables of each edge, which hold their "
           "last values after the table ends. Each edge runs until the next. The delays are taken at method (a)'s level of the "
           "transistor run of the same load and compared at the nominal point by .measure and by the own crossing code; the "
           "error is a ratio of the larger of 5 % and 2 ps. The model's V-t fixtures are vss (50 ohm to ground) and upper "
           "(50 ohm to 0.7 of VDDQ). The playback rows take the sweep loads vss, fixed and var at nominal supply, of which "
           "vss is a fixture; the unseen rows take half (50 ohm to VDDQ/2), cap (5 pF), cap1p (1 pF) and cap10p (10 pF), "
           "which were never used to build a model.\n\n";
    out << "| pad | edge | load | transistor (ps) | playback (ps) | error (ps) | error (%) | ratio |\n"
           "|---|---|---|---|---|---|---|---|\n";
    for (const PlaybackResult& result : results) {
        for (const Comparison& comparison : result.comparisons) {
            if (comparison.route != Route::Measure)
                continue;
            out << "| " << result.pad << " | " << measure::edge_name(comparison.edge) << " | "
                << bench::load_name(comparison.load) << " | " << fixed(comparison.transistor * 1e12, 1) << " | "
                << (comparison.playback ? fixed(*comparison.playback * 1e12, 1) : "no crossing") << " | "
                << (comparison.lower_bound ? "at least " : "") << fixed(comparison.error * 1e12, 1) << " | "
                << fixed(comparison.error_pct, 2) << " | " << fixed(comparison.ratio, 3) << " |\n";
        }
    }
    out << "\nThe table gives the .measure delays; the own crossing code's are compared too, and the rows take the worse "
           "of the two.\n\n";

    out << "The sweeps and their playbacks keep the c2p edges " << fixed(bench::first_spacing * 1e9, 0)
        << " ns apart. The transistor runs into the unseen loads start there and run again with the spacing doubled, at "
           "most "
        << bench::most_doublings
        << " times, while the pad is not within 1 mV or 0.5 % of the swing, whichever is larger, of the DC level of the "
           "state an edge ends in when the next edge starts (the stop, after the fall). Their playbacks take the same "
           "spacing. An edge still short after that fails its row, and so does an edge that a V-t fixture of the model "
           "never settled.\n\n";
    out << "| pad | load | edge spacing (ns) | rise short of DC (mV) | fall short of DC (mV) | allowed rise (mV) | allowed fall (mV) |\n"
           "|---|---|---|---|---|---|---|\n";
    for (const PlaybackResult& result : results) {
        for (Load load : bench::unseen_loads) {
            const SweepResult* bench = run_of(result.transistor, bench::Sweep::Vddq, load);
            if (!bench || !bench->settle)
                continue;
            const bench::RunSettle& settle = *bench->settle;
            out << "| " << result.pad << " | " << bench::load_name(load) << " | " << fixed(settle.timing.spacing() * 1e9, 0)
                << " | " << fixed(settle.rise.distance() * 1e3, 2) << " | " << fixed(settle.fall.distance() * 1e3, 2) << " | "
                << fixed(settle.rise.allowed() * 1e3, 2) << " | " << fixed(settle.fall.allowed() * 1e3, 2) << " |\n";
        }
    }
    std::string failing;
    for (const PlaybackResult& result : results) {
        for (const Comparison& comparison : result.comparisons) {
            if (!comparison.unsettled.empty() && comparison.route == Route::Measure)
                failing += "- " + result.pad + ", " + measure::edge_name(comparison.edge) + " edge into the "
                           + bench::load_name(comparison.load) + " load: " + comparison.unsettled + "\n";
        }
    }
    out << "\n";
    if (!failing.empty())
        out << "Rows that fail because an edge never settled:\n\n" << failing << "\n";
    out << "| pad | playback rise | playback fall | unseen rise | unseen fall | k_end rise | k_end fall | worst condition number |\n"
           "|---|---|---|---|---|---|---|---|\n";
    for (const PlaybackResult& result : results) {
        out << "| " << result.pad << " | " << fixed(result.playback_rise.worst.ratio, 3) << " | "
            << fixed(result.playback_fall.worst.ratio, 3) << " | " << fixed(result.unseen_rise.worst.ratio, 3) << " | "
            << fixed(result.unseen_fall.worst.ratio, 3) << " | " << fixed(result.k_end_rise, 5) << " | "
            << fixed(result.k_end_fall, 5) << " | "
            << fixed(std::max(result.rise.worst_condition, result.fall.worst_condition), 2) << " |\n";
    }
    out << "\n";

    // the IBIS PSIJ slopes of both sweeps, for method (d)
    out << "IBIS PSIJ slopes of the playback over each sweep (ps/V, by .measure), fitted as the transistor slopes are:\n\n"
           "| pad | sweep | load | (a) rise | (a) fall | (b) rise | (b) fall |\n|---|---|---|---|---|---|---|\n";
    for (const PlaybackResult& result : results) {
        for (const SweepResult& played : result.playback) {
            if (played.points.size() < 2)
                continue;
            out << "| " << result.pad << " | " << (played.sweep == bench::Sweep::Vddq ? "VDDQ" : "VSS") << " | "
                << bench::load_name(played.load);
            for (Method method : {Method::A, Method::B}) {
                for (Edge edge : {Edge::Rise, Edge::Fall}) {
                    measure::Fit fit = bench::fit_edge(played, edge, method, Route::Measure).span;
                    out << " | " << (fit.applicable ? fixed(fit.slope, 2) : "n/a (" + fit.reason + ")");
                }
            }
            out << " |\n";
        }
    }
    out << "\n";
    return out.str();
}

}

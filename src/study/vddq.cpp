#include "study/vddq.h"

#include "common/error.h"
#include "spice/waveform.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

namespace dd::study {

namespace {

std::string spice_number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string seconds(double value)
{
    return spice_number(value * 1e12) + "p";
}

std::string two_digits(int index)
{
    char text[8];
    std::snprintf(text, sizeof text, "%02d", index);
    return text;
}

// the pad's ports mapped to the bench's nets, in subcircuit order
std::string pad_nodes(const netlist::Pad& pad)
{
    std::ostringstream nodes;
    for (std::size_t i = 0; i < pad.ports.size(); ++i)
        nodes << (i ? " " : "") << pad.ports[i];
    return nodes.str();
}

bool has_port(const netlist::Pad& pad, const std::string& name)
{
    return std::find(pad.ports.begin(), pad.ports.end(), name) != pad.ports.end();
}

// levels the deck printed agree with the waveform's to the printed precision
void check_level(const spice::Result& result, const std::string& name, double own, const std::string& job)
{
    double printed = result.value(name);
    if (std::fabs(printed - own) > 1e-5 + 1e-6 * std::fabs(own))
        throw Error(job + ": " + name + " is " + spice_number(printed) + " V by .measure but "
                    + spice_number(own) + " V on the waveform");
}

}

const char* load_name(Load load)
{
    switch (load) {
    case Load::Vss: return "vss";
    case Load::Fixed: return "fixed";
    case Load::Var: return "var";
    }
    return "?";
}

Load parse_load(const std::string& name)
{
    for (Load load : vddq_loads) {
        if (name == load_name(load))
            return load;
    }
    throw Error("unknown load " + name + " (vss, fixed or var)");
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

    // round to 0.1 mV so that the grid and the band points coincide exactly
    for (double& value : values)
        value = std::round(value * 1e4) / 1e4;
    double nominal_rounded = std::round(nominal * 1e4) / 1e4;
    std::sort(values.begin(), values.end());
    values.erase(std::unique(values.begin(), values.end()), values.end());
    if (std::find(values.begin(), values.end(), nominal_rounded) == values.end())
        throw Error("the VDDQ grid does not hold the nominal point " + spice_number(nominal));

    std::vector<SweepPoint> points{{0, nominal_rounded}};
    for (double value : values) {
        if (value != nominal_rounded)
            points.push_back({static_cast<int>(points.size()), value});
    }
    return points;
}

const char* route_name(Route route)
{
    return route == Route::Measure ? "measure" : "own";
}

spice::Job vddq_job(const netlist::Pad& pad, Load load, const DeckFiles& files, const Supplies& supplies)
{
    const double vref = 0.5 * supplies.vdd;
    std::string point_template = spice::deck_template("vddq_point.sp");
    std::string nominal_template = spice::deck_template("vddq_nominal.sp");

    std::vector<SweepPoint> points = vddq_points(supplies.iovdd);
    std::string blocks;
    spice::Job job;
    for (const SweepPoint& point : points) {
        std::string index = two_digits(point.index);
        std::string nominal = point.index == 0 ? spice::render(nominal_template, {{"index", index}}, "vddq_nominal.sp") : "";
        blocks += spice::render(point_template,
                                {{"index", index},
                                 {"iovdd", spice_number(point.iovdd)},
                                 {"t_rise", seconds(Timing::rise)},
                                 {"t_fall", seconds(Timing::fall)},
                                 {"t_stop", seconds(Timing::stop)},
                                 {"nominal", nominal},
                                 {"min_fraction", spice_number(measure::min_swing_fraction)},
                                 {"max_fraction", spice_number(measure::max_swing_fraction)},
                                 {"vref", spice_number(vref)},
                                 {"ngate", pad.ngate},
                                 {"pgate", pad.pgate}},
                                "vddq_point.sp");
        blocks += "\n";
        job.outputs.push_back("wave_" + index + ".txt");
    }

    std::string enable;
    if (has_port(pad, "c2p_en"))
        enable = "vc2p_en c2p_en vss " + spice_number(supplies.vdd);
    std::string load_template = std::string("load_") + load_name(load) + ".sp";
    std::string load_element = spice::render(spice::deck_template(load_template), {}, load_template);
    while (!load_element.empty() && load_element.back() == '\n')
        load_element.pop_back();

    job.name = pad.name + ".vddq." + load_name(load);
    job.deck = spice::render(spice::deck_template("vddq_sweep.sp"),
                             {{"pad", pad.name},
                              {"load", load_name(load)},
                              {"iovdd", spice_number(supplies.iovdd)},
                              {"vdd", spice_number(supplies.vdd)},
                              {"t_rise", seconds(Timing::rise)},
                              {"t_rise_end", seconds(Timing::rise + Timing::ramp)},
                              {"t_fall", seconds(Timing::fall)},
                              {"t_fall_end", seconds(Timing::fall + Timing::ramp)},
                              {"t_stop", seconds(Timing::stop)},
                              {"t_max_step", seconds(Timing::max_step)},
                              {"enable", enable},
                              {"pad_nodes", pad_nodes(pad)},
                              {"load_element", load_element},
                              {"points", blocks}},
                             "vddq_sweep.sp");
    job.inputs = files.inputs();
    return job;
}

RecordLevels record_levels(const std::vector<double>& t, const std::vector<double>& pad)
{
    auto at = [&](double time) { return measure::value_at(t, pad, time); };
    double before_rise = at(Timing::rise);
    double before_fall = at(Timing::fall);
    double at_stop = at(Timing::stop);

    RecordLevels levels;
    levels.rise.low = before_rise;
    levels.rise.high = before_fall;
    levels.rise.settled = measure::settled(at(Timing::rise - Timing::settle_window), before_rise, before_fall - before_rise)
                          && measure::settled(at(Timing::fall - Timing::settle_window), before_fall, before_fall - before_rise);
    levels.fall.low = at_stop;
    levels.fall.high = before_fall;
    levels.fall.settled = measure::settled(at(Timing::fall - Timing::settle_window), before_fall, before_fall - at_stop)
                          && measure::settled(at(Timing::stop - Timing::settle_window), at_stop, before_fall - at_stop);
    return levels;
}

SweepResult read_vddq(const netlist::Pad& pad, Load load, const spice::Result& result, const Supplies& supplies)
{
    using measure::Edge;
    const double vref = 0.5 * supplies.vdd;
    const std::string job = pad.name + ".vddq." + load_name(load);

    std::set<std::string> excluded;
    {
        std::istringstream log(result.log);
        std::string line;
        while (std::getline(log, line)) {
            if (line.rfind("excluded ", 0) == 0)
                excluded.insert(line.substr(9));
        }
    }

    SweepResult sweep;
    sweep.pad = pad.name;
    sweep.load = load;
    sweep.nominal = supplies.iovdd;
    sweep.folder = result.folder;
    sweep.from_cache = result.from_cache;

    for (const SweepPoint& point : vddq_points(supplies.iovdd)) {
        std::string index = two_digits(point.index);
        spice::Waveform wave = spice::read_wrdata(result.output("wave_" + index + ".txt"));
        const auto& t = wave.time();
        const auto& pad_v = wave.column("v(pad)");
        const auto& c2p = wave.column("v(c2p)");

        PointResult out;
        out.point = point;
        RecordLevels levels = record_levels(t, pad_v);
        check_level(result, "lo_rise_" + index, levels.rise.low, job);
        check_level(result, "hi_" + index, levels.rise.high, job);
        check_level(result, "lo_fall_" + index, levels.fall.low, job);
        out.high_level = levels.rise.high;

        out.rise.low = levels.rise.low;
        out.rise.high = levels.rise.high;
        out.rise.settled = levels.rise.settled;
        out.fall.low = levels.fall.low;
        out.fall.high = levels.fall.high;
        out.fall.settled = levels.fall.settled;

        if (point.index == 0) {
            sweep.threshold_rise = 0.5 * (out.rise.low + out.rise.high);
            sweep.threshold_fall = 0.5 * (out.fall.low + out.fall.high);
        }

        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            EdgePoint& result_edge = edge == Edge::Rise ? out.rise : out.fall;
            double threshold = edge == Edge::Rise ? sweep.threshold_rise : sweep.threshold_fall;
            std::string name = std::string("a_") + measure::edge_name(edge) + "_" + index;
            result_edge.usable = measure::threshold_usable(threshold, result_edge.low, result_edge.high);
            bool deck_usable = excluded.count(name) == 0;
            if (deck_usable != result_edge.usable) {
                throw Error(job + ": point " + index + " (" + spice_number(point.iovdd) + " V) " + measure::edge_name(edge)
                            + " is " + (deck_usable ? "used" : "excluded") + " by the deck but "
                            + (result_edge.usable ? "used" : "excluded") + " by the own levels");
            }

            char swing[96];
            if (result_edge.high > result_edge.low)
                std::snprintf(swing, sizeof swing, "swing %.1f mV, threshold at %.1f %%", (result_edge.high - result_edge.low) * 1e3,
                              measure::swing_fraction(threshold, result_edge.low, result_edge.high) * 100);
            else
                std::snprintf(swing, sizeof swing, "swing %.1f mV", (result_edge.high - result_edge.low) * 1e3);
            if (!result_edge.usable) {
                result_edge.excluded = std::string("threshold outside 20 % to 80 % of the swing (") + swing + ")";
                continue;
            }

            result_edge.delay_meas = result.value("d" + name);
            auto trigger = measure::crossing(t, c2p, vref, edge, 0.0);
            if (!trigger)
                throw Error(job + ": c2p never crosses " + spice_number(vref) + " V at point " + index);
            auto target = measure::crossing(t, pad_v, threshold, edge, *trigger);
            if (!target)
                throw Error(job + ": pad never crosses " + spice_number(threshold) + " V after the trigger at point " + index
                            + ", though .measure found a crossing");
            result_edge.delay_own = *target - *trigger;

            if (!result_edge.settled)
                result_edge.excluded = std::string("pad not settled before the edge (") + swing + ")";
        }
        sweep.points.push_back(out);
    }
    return sweep;
}

EdgeFits fit_edge(const SweepResult& sweep, measure::Edge edge, Route route)
{
    std::vector<double> x;
    std::vector<double> y;
    for (const PointResult& point : sweep.points) {
        const EdgePoint& edge_point = edge == measure::Edge::Rise ? point.rise : point.fall;
        if (!edge_point.excluded.empty())
            continue;
        const std::optional<double>& delay = route == Route::Measure ? edge_point.delay_meas : edge_point.delay_own;
        if (!delay)
            continue;
        x.push_back(point.point.iovdd);
        y.push_back(*delay * 1e12);
    }

    EdgeFits fits;
    fits.span = measure::psij_fit(x, y, vddq_span_low(sweep.nominal), vddq_span_high(sweep.nominal));
    fits.band100 = measure::band_fit(x, y, sweep.nominal, 0.1, 5);
    fits.band300 = measure::band_fit(x, y, sweep.nominal, 0.3, 9);
    return fits;
}

}

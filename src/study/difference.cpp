#include "study/difference.h"

#include "common/error.h"
#include "common/text.h"
#include "study/figures.h"

#include <algorithm>
#include <cmath>
#include <ostream>

namespace dd::study {

using bench::EdgePoint;
using bench::GateEdge;
using bench::MethodDelay;
using bench::PointResult;
using bench::fit_edge;
using bench::load_name;
using bench::method_name;
using bench::sweep_name;

namespace {

using measure::Edge;

// thresholds of the two runs agree when they were written from the same number
bool same_level(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::max(std::fabs(a), std::fabs(b)));
}

MethodDelay difference_delay(const MethodDelay& transistor, const MethodDelay& ibis, const std::string& what)
{
    MethodDelay out;
    out.threshold = transistor.threshold;
    out.usable = transistor.usable && ibis.usable;
    if (!transistor.excluded.empty()) {
        out.excluded = "transistor run: " + transistor.excluded;
        return out;
    }
    if (!ibis.excluded.empty()) {
        out.excluded = "IBIS playback: " + ibis.excluded;
        return out;
    }
    if (!same_level(transistor.threshold, ibis.threshold))
        throw Error(what + ": the transistor run is measured at " + spice_number(transistor.threshold) + " V and the IBIS playback at "
                    + spice_number(ibis.threshold) + " V");
    if (!transistor.meas || !transistor.own || !ibis.meas || !ibis.own)
        throw Error(what + ": a delay kept for the fit lacks its .measure or own crossing value");
    out.meas = *transistor.meas - *ibis.meas;
    out.own = *transistor.own - *ibis.own;
    return out;
}

}

SweepResult difference_sweep(const SweepResult& transistor, const SweepResult& ibis)
{
    std::string what = transistor.pad + " " + sweep_name(transistor.sweep) + " " + load_name(transistor.load) + " method (d)";
    if (transistor.pad != ibis.pad || transistor.sweep != ibis.sweep || transistor.load != ibis.load)
        throw Error(what + " was given the IBIS playback of " + ibis.pad + " " + sweep_name(ibis.sweep) + " " + load_name(ibis.load));
    if (transistor.points.size() != ibis.points.size())
        throw Error(what + ": the transistor run has " + std::to_string(transistor.points.size()) + " points and the IBIS playback "
                    + std::to_string(ibis.points.size()));

    SweepResult out = transistor;
    out.folder = ibis.folder;
    out.from_cache = transistor.from_cache && ibis.from_cache;
    for (std::size_t i = 0; i < transistor.points.size(); ++i) {
        const PointResult& bench = transistor.points[i];
        const PointResult& played = ibis.points[i];
        if (bench.point.index != played.point.index || bench.point.iovdd != played.point.iovdd || bench.point.vss != played.point.vss)
            throw Error(what + ": point " + two_digits(bench.point.index) + " of the transistor run meets point "
                        + two_digits(played.point.index) + " of the IBIS playback");
        PointResult& point = out.points[i];
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            const EdgePoint& bench_edge = edge == Edge::Rise ? bench.rise : bench.fall;
            const EdgePoint& played_edge = edge == Edge::Rise ? played.rise : played.fall;
            EdgePoint& edge_point = edge == Edge::Rise ? point.rise : point.fall;
            std::string at = what + " point " + two_digits(bench.point.index) + " " + measure::edge_name(edge);
            edge_point.settled = bench_edge.settled && played_edge.settled;
            edge_point.a = difference_delay(bench_edge.a, played_edge.a, at + " (d-a)");
            edge_point.b = difference_delay(bench_edge.b, played_edge.b, at + " (d-b)");
            edge_point.c = MethodDelay();
            edge_point.c.excluded = "method (d) is taken at the pad thresholds of (a) and (b) alone";
            edge_point.ngate = GateEdge();
            edge_point.pgate = GateEdge();
            edge_point.ngate.delay.excluded = edge_point.c.excluded;
            edge_point.pgate.delay.excluded = edge_point.c.excluded;
        }
    }
    return out;
}

void add_difference(PadStudy& study)
{
    study.difference_vddq.clear();
    study.difference_vss.clear();
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        const std::vector<SweepResult>& played = study.ibis(sweep);
        if (played.empty())
            continue;
        std::vector<SweepResult>& difference = sweep == Sweep::Vddq ? study.difference_vddq : study.difference_vss;
        for (const SweepResult& transistor : study.sweeps(sweep)) {
            auto match = std::find_if(played.begin(), played.end(),
                                      [&](const SweepResult& run) { return run.load == transistor.load; });
            if (match == played.end())
                throw Error(study.pad.name + ": the " + sweep_name(sweep) + " sweep into the " + load_name(transistor.load)
                            + " load has no IBIS playback");
            difference.push_back(difference_sweep(transistor, *match));
        }
    }
}

const char* study_method_name(StudyMethod method)
{
    switch (method) {
    case StudyMethod::A: return "a";
    case StudyMethod::B: return "b";
    case StudyMethod::C: return "c";
    case StudyMethod::DA: return "d-a";
    case StudyMethod::DB: return "d-b";
    }
    throw Error("unknown study method");
}

Method delay_method(StudyMethod method)
{
    switch (method) {
    case StudyMethod::A:
    case StudyMethod::DA: return Method::A;
    case StudyMethod::B:
    case StudyMethod::DB: return Method::B;
    case StudyMethod::C: return Method::C;
    }
    throw Error("unknown study method");
}

namespace {

bool is_difference(StudyMethod method)
{
    return method == StudyMethod::DA || method == StudyMethod::DB;
}

}

const SweepResult* study_sweep(const PadStudy& study, Sweep sweep, Load load, StudyMethod method)
{
    const std::vector<SweepResult>& runs = is_difference(method) ? study.difference(sweep) : study.sweeps(sweep);
    for (const SweepResult& run : runs) {
        if (run.load == load)
            return &run;
    }
    return nullptr;
}

EdgeFits study_fits(const PadStudy& study, Sweep sweep, Load load, Edge edge, StudyMethod method, Route route)
{
    const SweepResult* run = study_sweep(study, sweep, load, method);
    if (!run)
        throw Error(study.pad.name + " has no " + sweep_name(sweep) + " sweep into the " + load_name(load) + " load for method ("
                    + study_method_name(method) + ")");
    return fit_edge(*run, edge, delay_method(method), route);
}

SlopeFigure difference_slope_figure(const std::vector<SweepResult>& difference, Edge edge)
{
    SlopeFigure at_a = slope_figure(difference, edge, Method::A);
    SlopeFigure at_b = slope_figure(difference, edge, Method::B);
    if (!at_a.measured && !at_b.measured) {
        at_a.reason = "no load gave a (d) fit at the threshold of (a) or of (b)";
        return at_a;
    }
    if (!at_b.measured)
        return at_a;
    if (!at_a.measured)
        return at_b;
    return at_b.ratio > at_a.ratio ? at_b : at_a;
}

void print_difference_figures(std::ostream& out, const PadStudy& study)
{
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        std::string prefix = sweep == Sweep::Vddq ? "" : "vss_";
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            std::string row = prefix + "slope_d_" + measure::edge_name(edge);
            if (study.difference(sweep).empty()) {
                out << "# " << row << ": not measured, the " << sweep_name(sweep) << " sweep was not played back\n";
                continue;
            }
            for (Method method : {Method::A, Method::B}) {
                SlopeFigure figure = slope_figure(study.difference(sweep), edge, method);
                for (const SlopeFigure::PerLoad& load : figure.loads) {
                    std::string stem = prefix + "psij_d" + method_name(method) + "_" + measure::edge_name(edge) + "_" + load_name(load.load);
                    if (!load.applicable) {
                        out << "# " << stem << ": not applicable, " << load.reason << "\n";
                        continue;
                    }
                    out << stem << "_measure = " << figure_number(load.slope_measure) << "\n";
                    out << stem << "_own = " << figure_number(load.slope_own) << "\n";
                }
            }
            SlopeFigure figure = difference_slope_figure(study.difference(sweep), edge);
            if (!figure.measured) {
                out << "# " << row << ": not measured, " << figure.reason << "\n";
                continue;
            }
            out << row << "_error = " << figure_number(figure.error_ps_per_v) << "\n";
            out << row << " = " << figure_number(figure.ratio) << "\n";
        }
    }
}

}

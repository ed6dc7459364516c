#pragma once

#include "bench/sweep.h"
#include "study/difference.h"
#include "study/report.h"

#include <string>
#include <utility>
#include <vector>

namespace dd::test {

// method (d) by hand, apart from the product's difference_sweep: (a) and (b) of the transistor
// run less those of the playback by both routes, and no (c)
inline bench::SweepResult hand_difference(const bench::SweepResult& transistor, const bench::SweepResult& ibis)
{
    bench::SweepResult out = transistor;
    for (std::size_t i = 0; i < out.points.size(); ++i) {
        for (measure::Edge edge : {measure::Edge::Rise, measure::Edge::Fall}) {
            bool rise = edge == measure::Edge::Rise;
            bench::EdgePoint& edge_point = rise ? out.points[i].rise : out.points[i].fall;
            const bench::EdgePoint& played = rise ? ibis.points[i].rise : ibis.points[i].fall;
            for (bench::Method method : {bench::Method::A, bench::Method::B}) {
                bench::MethodDelay& delay = method == bench::Method::A ? edge_point.a : edge_point.b;
                const bench::MethodDelay& other = played.method(method);
                delay.meas = *delay.meas - *other.meas;
                delay.own = *delay.own - *other.own;
            }
            edge_point.c = bench::MethodDelay();
            edge_point.c.excluded = "method (d) is taken at the pad thresholds of (a) and (b) alone";
        }
    }
    return out;
}

// a hand-made corner run: the slope of a method in ps/V at a corner, apart for every sweep and
// edge, so that a cell read from the wrong place shows; the (d) slopes are those of a difference
// sweep of their own

namespace corner_runs {

using namespace bench;
using namespace study;
using measure::Edge;

inline double corner_slope(double base, Sweep sweep, Edge edge, StudyMethod method)
{
    double slope = base + 3 * static_cast<int>(method) + (edge == Edge::Fall ? 0.5 : 0);
    return sweep == Sweep::Vddq ? slope : -slope;
}

inline bench::SweepResult corner_run(const std::string& pad, Sweep sweep, Load load, double iovdd, double base, bool difference)
{
    SweepResult run;
    run.sweep = sweep;
    run.pad = pad;
    run.load = load;
    run.nominal = iovdd;
    for (const SweepPoint& grid_point : sweep_points(sweep, iovdd)) {
        PointResult point;
        point.point = grid_point;
        double step = grid_point.swept - nominal_swept(sweep, iovdd);
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            EdgePoint& edge_point = edge == Edge::Rise ? point.rise : point.fall;
            edge_point.settled = true;
            for (Method method : methods) {
                MethodDelay& delay = method == Method::A ? edge_point.a : method == Method::B ? edge_point.b : edge_point.c;
                StudyMethod study_method = method == Method::A ? (difference ? StudyMethod::DA : StudyMethod::A)
                                           : method == Method::B ? (difference ? StudyMethod::DB : StudyMethod::B)
                                                                 : StudyMethod::C;
                delay.usable = true;
                delay.meas = (700 + corner_slope(base, sweep, edge, study_method) * step) * 1e-12;
                delay.own = delay.meas;
            }
        }
        run.points.push_back(point);
    }
    return run;
}

inline bench::PadStudy corner_study(const std::string& pad, double iovdd, double base)
{
    PadStudy study;
    study.pad.name = pad;
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (Load load : sweep_loads(sweep)) {
            (sweep == Sweep::Vddq ? study.vddq : study.vss).push_back(corner_run(pad, sweep, load, iovdd, base, false));
            (sweep == Sweep::Vddq ? study.difference_vddq : study.difference_vss).push_back(corner_run(pad, sweep, load, iovdd, base, true));
        }
    }
    return study;
}

inline study::CornerReport hand_corner(const std::string& name, double vdd, double iovdd, double temp, std::vector<PadStudy> studies)
{
    CornerReport report;
    report.corner.name = name;
    report.corner.liberty = "sg13g2_io_" + name;
    report.corner.mos = "mos_" + name;
    report.corner.supplies = {vdd, iovdd, temp, report.corner.liberty};
    report.studies = std::move(studies);
    for (const PadStudy& study : report.studies) {
        PadFigures figures;
        figures.pad = study.pad.name;
        report.parts.push_back(figures);
    }
    return report;
}

}

using corner_runs::corner_run;
using corner_runs::corner_slope;
using corner_runs::corner_study;
using corner_runs::hand_corner;

}

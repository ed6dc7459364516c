#include "study/figures.h"

#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace dd::study {

using bench::PointResult;
using bench::Route;
using bench::Sweep;
using bench::fit_edge;
using bench::load_name;
using bench::method_name;
using bench::methods;
using bench::sweep_name;

std::size_t worst_index(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("no value to pick the worst of");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < values.size(); ++i) {
        if (values[i] > values[worst])
            worst = i;
    }
    return worst;
}

double slope_ratio(double slope_measure, double slope_own)
{
    if (!std::isfinite(slope_measure) || !std::isfinite(slope_own))
        throw Error("slope is not a finite number");
    double allowed = std::max(slope_error_pct / 100.0 * std::fabs(slope_measure), slope_error_ps_per_v);
    return std::fabs(slope_measure - slope_own) / allowed;
}

SlopeFigure slope_figure(const std::vector<SweepResult>& sweeps, measure::Edge edge, Method method)
{
    SlopeFigure figure;
    figure.edge = edge;
    figure.method = method;
    std::vector<double> ratios;
    std::vector<std::size_t> rows;
    for (const SweepResult& sweep : sweeps) {
        SlopeFigure::PerLoad row;
        row.load = sweep.load;
        measure::Fit by_measure = fit_edge(sweep, edge, method, Route::Measure).span;
        measure::Fit by_own = fit_edge(sweep, edge, method, Route::Own).span;
        if (by_measure.applicable != by_own.applicable) {
            throw Error(sweep.pad + " " + sweep_name(sweep.sweep) + " " + load_name(sweep.load) + " " + measure::edge_name(edge)
                        + " method (" + method_name(method) + "): the PSIJ fit is applicable by one route only");
        }
        row.applicable = by_measure.applicable;
        row.reason = by_measure.reason;
        if (row.applicable) {
            row.slope_measure = by_measure.slope;
            row.slope_own = by_own.slope;
            row.ratio = slope_ratio(by_measure.slope, by_own.slope);
            ratios.push_back(row.ratio);
            rows.push_back(figure.loads.size());
        }
        figure.loads.push_back(row);
    }
    if (ratios.empty()) {
        figure.reason = "no load gave a PSIJ fit";
        return figure;
    }
    const SlopeFigure::PerLoad& worst = figure.loads[rows[worst_index(ratios)]];
    figure.measured = true;
    figure.ratio = worst.ratio;
    figure.error_ps_per_v = std::fabs(worst.slope_measure - worst.slope_own);
    figure.worst_load = load_name(worst.load);
    return figure;
}

LevelFigure var_level_figure(const SweepResult& var_sweep)
{
    if (var_sweep.load != Load::Var)
        throw Error("the var level figure needs the var load's sweep");
    if (var_sweep.points.empty())
        throw Error("the var sweep has no point");
    std::vector<double> errors;
    for (const PointResult& point : var_sweep.points)
        errors.push_back(std::fabs(point.high_level - point.point.iovdd) * 1e3);
    std::size_t worst = worst_index(errors);
    return {errors[worst], var_sweep.points[worst].point.iovdd};
}

void print_sweep_figures(std::ostream& out, const std::vector<SweepResult>& sweeps)
{
    for (Method method : methods) {
        for (measure::Edge edge : {measure::Edge::Rise, measure::Edge::Fall}) {
            SlopeFigure figure = slope_figure(sweeps, edge, method);
            std::string suffix = std::string(method_name(method)) + "_" + measure::edge_name(edge);
            for (const SlopeFigure::PerLoad& row : figure.loads) {
                std::string stem = "psij_" + suffix + "_" + load_name(row.load);
                if (!row.applicable) {
                    out << "# " << stem << ": not applicable, " << row.reason << "\n";
                    continue;
                }
                out << stem << "_measure = " << figure_number(row.slope_measure) << "\n";
                out << stem << "_own = " << figure_number(row.slope_own) << "\n";
            }
            if (!figure.measured) {
                out << "# slope_" << suffix << ": not measured, " << figure.reason << "\n";
                continue;
            }
            out << "slope_" << suffix << "_error = " << figure_number(figure.error_ps_per_v) << "\n";
            out << "slope_" << suffix << " = " << figure_number(figure.ratio) << "\n";
        }
    }

    for (const SweepResult& sweep : sweeps) {
        if (sweep.sweep != Sweep::Vddq || sweep.load != Load::Var)
            continue;
        LevelFigure level = var_level_figure(sweep);
        out << "var_level_mv = " << figure_number(level.worst_mv) << "\n";
    }
}

}

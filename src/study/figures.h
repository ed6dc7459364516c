#pragma once

#include "bench/sweep.h"
#include "measure/crossing.h"

#include <ostream>
#include <string>
#include <vector>

namespace dd::study {

using bench::Load;
using bench::Method;
using bench::SweepResult;

// index of the greatest value, the first of equal ones; throws on an empty list
std::size_t worst_index(const std::vector<double>& values);

// |slope by .measure - slope by own crossings| over the allowed error, the larger of 5 % of the
// .measure slope and 2 ps/V
constexpr double slope_error_pct = 5.0;
constexpr double slope_error_ps_per_v = 2.0;
double slope_ratio(double slope_measure, double slope_own);

struct SlopeFigure {
    measure::Edge edge = measure::Edge::Rise;
    Method method = Method::A;
    bool measured = false;
    std::string reason;            // when no load gave a slope by both routes
    double ratio = 0;
    double error_ps_per_v = 0;
    std::string worst_load;
    struct PerLoad {
        Load load;
        bool applicable = false;
        std::string reason;
        double slope_measure = 0;
        double slope_own = 0;
        double ratio = 0;
    };
    std::vector<PerLoad> loads;
};

SlopeFigure slope_figure(const std::vector<SweepResult>& sweeps, measure::Edge edge, Method method);

struct LevelFigure {
    double worst_mv = 0;
    double at_iovdd = 0;
};

// the settled high level into the var load against the swept VDDQ, worst over the points
LevelFigure var_level_figure(const SweepResult& var_sweep);

// a sweep part's figures as signoff reads them, one "name = value" line each: the slope figure of
// each method and edge, and in the VDDQ sweep the var level
void print_sweep_figures(std::ostream& out, const std::vector<SweepResult>& sweeps);

}

#pragma once

#include "playback/playback.h"
#include "playback/solver.h"

#include <optional>
#include <string>
#include <vector>

namespace dd::playback {

// the solver's fixed step: half the smallest row spacing of the model's V-t tables, so that every
// corner of Ku and Kd falls on a step and each table interval takes two trapezoidal steps
double solver_step(const ibis::Model& model);

// a SPICE value with an optional scale suffix (f, p, n, u, m, k, meg, g, t, any case); anything
// else throws
double spice_value(const std::string& text);

// the R, C and DC V element lines of a netlist, two nodes and a value each; comments and blank
// lines are skipped, and any other line fails naming what
void add_elements(Circuit& circuit, const std::string& text, const std::string& what);

// the playback deck's circuit at one point of either sweep: the supplies, c2p with its edges at
// the timing, C_comp, the shunt, the four tables (the pull-up and pull-down scaled by Ku and Kd)
// and the load element
Circuit playback_circuit(const DeckTables& tables, bench::Load load, const bench::SweepPoint& point,
                         const bench::Supplies& supplies, const bench::EdgeTiming& timing = {});

// one point played back by the own solver over the bench's time, measured by the own crossing
// code. A time point that does not converge throws naming the pad, load, point, edge and time
struct SolvedPoint {
    bench::PointResult result;
    std::size_t steps = 0;
    int most_iterations = 0;
    double cpu_seconds = 0;
};
SolvedPoint solve_playback_point(const std::string& pad, const DeckTables& tables, bench::Load load,
                                 const bench::SweepPoint& point, const Thresholds& thresholds,
                                 const bench::Supplies& supplies, double step, const NewtonLimits& limits = {},
                                 const bench::EdgeTiming& timing = {});

// the own solver against the ngspice playback: error over the larger of 1 % of the ngspice delay
// and 1 ps
constexpr double solver_error_pct = 1.0;
constexpr double solver_error_ps = 1.0;
double solver_allowed_error(double ngspice);

// every delay of methods (a) and (b) that either run has, at every point and load, against both
// ngspice routes; the loads, points and timings of the two lists must match
std::vector<SolverComparison> solver_comparisons(const std::vector<bench::SweepResult>& ngspice,
                                                 const std::vector<bench::SweepResult>& solver, const bench::Supplies& supplies);

// the worst comparison of an edge by ratio, the first of equal ones; throws on none
SolverComparison worst_solver(const std::vector<SolverComparison>& comparisons, measure::Edge edge);

// solver_rise and solver_fall from the comparisons; an edge without any is left without a row
void solver_rows(PlaybackResult& result);

class SolverCache;

// the own solver over every load and point of each pad's ngspice playback, on the given number of
// threads and at each playback's timing; fills solver, solver_comparisons, solver_rise,
// solver_fall and the solver's time, and throws listing every point that failed. With a cache, a
// point solved before on the same inputs by the same executable is taken from it, and every point
// solved here is stored. The timing reaches the cache key through Ku and Kd, whose corners lie on
// the edges
void run_solver(std::vector<PlaybackResult>& results, const bench::Supplies& supplies, std::size_t threads,
                const SolverCache* cache = nullptr);

void print_solver_figures(std::ostream& out, const PlaybackResult& result);

// the own solver's time against ngspice's for every playback point of one pad, both measured in
// this call on one thread each: ngspice runs every deck of the pad afresh, one after another,
// with its cache passed by
struct SolverSpeed {
    std::string pad;
    std::size_t decks = 0;
    std::size_t points = 0;
    double ngspice_cpu = 0;     // s, user time of the ngspice processes
    double ngspice_wall = 0;    // s
    double solver_cpu = 0;      // s, this thread's time
    double solver_wall = 0;     // s
    double ratio() const { return ngspice_cpu / solver_cpu; }
};
SolverSpeed measure_speed(const PlaybackResult& result, const ibis::Model& model, const bench::Supplies& supplies,
                          const std::string& build_dir);

// the solver section of the report: the worst error of every pad and edge. The speed is measured
// by delaydroop benchmark alone, and the section cites the file it writes
std::string solver_report(const std::vector<PlaybackResult>& results, const std::string& benchmark_file);

// the benchmark's short report: the run, the processor, the pad and both simulators' times
std::string benchmark_report(const SolverSpeed& speed, const std::string& run_id, const std::string& processor);

}

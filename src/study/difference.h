#pragma once

#include "bench/jobs.h"
#include "bench/sweep.h"
#include "study/figures.h"

#include <ostream>
#include <string>
#include <vector>

namespace dd::study {

using bench::EdgeFits;
using bench::Load;
using bench::Method;
using bench::PadStudy;
using bench::Route;
using bench::Sweep;
using bench::SweepResult;

// method (d): the transistor-level delay less the IBIS playback delay at the same threshold, point
// by point, as a sweep whose method (a) and (b) delays are (d-a) and (d-b). Method (c) has no (d)
// figure. A point where either delay is missing or left out gets no (d) delay, with the reason of
// the run that lacks it. The two sweeps must be of the same pad, sweep, load, points and thresholds
SweepResult difference_sweep(const SweepResult& transistor, const SweepResult& ibis);

// method (d) of every sweep of the pad study that was played back, one difference sweep a load in
// the order of the transistor sweeps; throws when a played sweep lacks a load
void add_difference(PadStudy& study);

// the five PSIJ methods of the study: (a), (b), (c), and (d) at the thresholds of (a) and of (b)
enum class StudyMethod { A, B, C, DA, DB };
constexpr StudyMethod study_methods[] = {StudyMethod::A, StudyMethod::B, StudyMethod::C, StudyMethod::DA, StudyMethod::DB};
const char* study_method_name(StudyMethod method);   // a, b, c, d-a, d-b

// the delay of a sweep that holds a study method: (a) for (a) and (d-a), (b) for (b) and (d-b)
Method delay_method(StudyMethod method);

// the methods that track (c)
constexpr StudyMethod tracking_methods[] = {StudyMethod::A, StudyMethod::B, StudyMethod::DA, StudyMethod::DB};

// the sweep of one load that holds a study method's delays: the transistor sweep for (a), (b) and
// (c), the difference sweep for (d); null when the pad study has none for that load
const SweepResult* study_sweep(const PadStudy& study, Sweep sweep, Load load, StudyMethod method);

// the fits of one study method, sweep, load and edge; throws when the pad study has no such sweep
EdgeFits study_fits(const PadStudy& study, Sweep sweep, Load load, measure::Edge edge, StudyMethod method, Route route);

// the (d) slope figure of one sweep and edge: .measure against the own crossing code, worst over
// the loads and over the thresholds of (a) and (b), as a ratio of the larger of 5 % and 2 ps/V
SlopeFigure difference_slope_figure(const std::vector<SweepResult>& difference, measure::Edge edge);

// the (d) rows of one pad as signoff reads them: slope_d_rise, slope_d_fall, vss_slope_d_rise and
// vss_slope_d_fall, each with its raw error and the per-load slopes
void print_difference_figures(std::ostream& out, const PadStudy& study);

}

#pragma once

#include "bench/sweep.h"
#include "measure/crossing.h"
#include "study/difference.h"
#include "study/report.h"

#include <string>
#include <vector>

namespace dd::study {

using bench::Load;
using bench::PadStudy;
using bench::Sweep;

// the PSIJ slope of one tracking method less that of (c) for one corner, pad, sweep, load and
// edge, both fitted over the span by .measure
struct TrackingFigure {
    std::string corner;
    std::string pad;
    Sweep sweep = Sweep::Vddq;
    Load load = Load::Vss;
    measure::Edge edge = measure::Edge::Rise;
    StudyMethod method = StudyMethod::A;
    bool applicable = false;
    std::string reason;           // why there is no figure
    double slope = 0;             // ps/V
    double slope_c = 0;           // ps/V
    double error = 0;             // slope - slope_c, ps/V
    bool has_percent = false;
    double percent = 0;           // error over the magnitude of slope_c, so the sign is that of the error
    std::string no_percent;       // why there is no percentage
};

// the figures of one corner's studies: every pad in the order given, then VDDQ and VSS, the loads
// of sweep_loads, rise and fall, and tracking_methods. A load or method that the pad study lacks
// gives a figure that is not applicable. Throws on no corner, no pad, a pad named twice, and a
// sweep filed under the wrong pad, sweep or load or given twice
std::vector<TrackingFigure> tracking_figures(const std::vector<PadStudy>& studies, const std::string& corner);

// the figures of every corner in the order tt, ss, ff; throws as corner_order does
std::vector<TrackingFigure> tracking_figures(const std::vector<CornerReport>& corners);

// the figures of one corner, in their order
std::vector<TrackingFigure> figures_at(const std::vector<TrackingFigure>& figures, const std::string& corner);

struct TrackingSummary {
    StudyMethod method = StudyMethod::A;
    measure::Edge edge = measure::Edge::Rise;
    std::size_t figures = 0;        // applicable or not
    std::size_t applicable = 0;
    std::size_t not_applicable = 0;
    double median = 0;              // of |error|, ps/V; the mean of the middle two for an even count
    double worst = 0;               // largest |error|, ps/V
    TrackingFigure worst_figure;    // the first met of equal ones; only with applicable figures
};

TrackingSummary tracking_summary(const std::vector<TrackingFigure>& figures, StudyMethod method, measure::Edge edge);

// the method of one edge with the smallest median; equal medians go to the smaller worst, and
// equal medians and worsts to the earlier of (a), (b), (d-a), (d-b)
struct ClosestMethod {
    measure::Edge edge = measure::Edge::Rise;
    bool found = false;
    StudyMethod method = StudyMethod::A;
    std::string decided_by;         // how the pick was made, or why there is none
};

ClosestMethod closest_method(const std::vector<TrackingSummary>& summaries, measure::Edge edge);

// "## Tracking against the pre-driver (c)": for each corner in the order the figures first name
// it, the summary of each method and edge and the closest method; then each figure, the histograms
// and the figures that are not applicable with their reasons. Without each_figure, the table of
// every figure and the list of those not applicable are left out
std::string tracking_section(const std::vector<TrackingFigure>& figures, const std::vector<std::string>& histograms = {},
                             const std::string& histogram_folder = "", bool each_figure = true);

// the study's linearity bound within nominal +-100 mV
constexpr double study_linearity_ps = 2.0;

enum class Band { Mv100, Mv300 };

// "±100 mV", or the wider band scaled to the corner's nominal VDDQ
std::string band_label(Band band, double nominal_iovdd);

// the band nonlinearity of one corner, pad, sweep, load, edge and study method, by .measure
struct LinearityCase {
    std::string corner;
    std::string pad;
    Sweep sweep = Sweep::Vddq;
    Load load = Load::Vss;
    measure::Edge edge = measure::Edge::Rise;
    StudyMethod method = StudyMethod::A;
    Band band = Band::Mv100;
    bool applicable = false;
    std::string reason;
    double nonlinearity = 0;      // ps
};

// the cases of one corner and band in the order of tracking_figures, over study_methods; the wider
// band covers the VDDQ sweep alone. Throws as tracking_figures does
std::vector<LinearityCase> linearity_cases(const std::vector<PadStudy>& studies, const std::string& corner, Band band);

struct LinearitySummary {
    std::size_t applicable = 0;
    std::size_t under = 0;          // strictly below study_linearity_ps
    double share = 0;               // under over applicable, %; only with applicable cases
    std::size_t not_applicable = 0;
    LinearityCase worst;            // the largest nonlinearity, the first met of equal ones
};

LinearitySummary linearity_summary(const std::vector<LinearityCase>& cases);

// "## Linearity within the study's bands": for each corner in the order tt, ss, ff, each band's
// counts per method and over all methods, and the study's statement checked at that corner
std::string linearity_section(const std::vector<CornerReport>& corners);

}

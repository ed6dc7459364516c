#include "study/tracking.h"

#include "common/error.h"
#include "common/text.h"
#include "study/histogram.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <sstream>

namespace dd::study {

using bench::EdgeFits;
using bench::Route;
using bench::SweepResult;
using bench::load_name;
using bench::methods;
using bench::sweep_loads;

namespace {

using measure::Edge;

constexpr Edge edges[] = {Edge::Rise, Edge::Fall};
constexpr Sweep sweeps[] = {Sweep::Vddq, Sweep::Vss};
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

const char* sweep_label(Sweep sweep)
{
    return sweep == Sweep::Vddq ? "VDDQ" : "VSS";
}

std::string method_label(StudyMethod method)
{
    return std::string("(") + study_method_name(method) + ")";
}

// markdown cells must not open a new column
std::string cell(std::string text)
{
    for (std::size_t at = text.find('|'); at != std::string::npos; at = text.find('|', at + 2))
        text.replace(at, 1, "\\|");
    return text;
}

std::string place(const std::string& pad, Sweep sweep, Load load, Edge edge)
{
    return pad + ", " + sweep_label(sweep) + " sweep, " + load_name(load) + " load, " + measure::edge_name(edge);
}

// garbled study lists
void check_runs(const PadStudy& study, const std::vector<SweepResult>& runs, Sweep sweep, const char* kind)
{
    std::string what = study.pad.name + " " + kind + " " + sweep_label(sweep) + " sweeps";
    std::vector<Load> loads = sweep_loads(sweep);
    std::set<Load> seen;
    for (const SweepResult& run : runs) {
        if (run.pad != study.pad.name)
            throw Error(what + " hold a sweep of " + (run.pad.empty() ? "no named pad" : run.pad));
        if (run.sweep != sweep)
            throw Error(what + " hold a " + sweep_label(run.sweep) + " sweep");
        if (std::find(loads.begin(), loads.end(), run.load) == loads.end())
            throw Error(what + " hold a sweep into the " + load_name(run.load) + " load, which that sweep does not use");
        if (!seen.insert(run.load).second)
            throw Error(what + " hold two sweeps into the " + load_name(run.load) + " load");
    }
}

void check_studies(const std::vector<PadStudy>& studies, const std::string& corner)
{
    if (corner.empty())
        throw Error("the pad studies name no corner");
    if (studies.empty())
        throw Error("no pad study was given");
    std::set<std::string> names;
    for (const PadStudy& study : studies) {
        if (study.pad.name.empty())
            throw Error("a pad study has no pad name");
        if (!names.insert(study.pad.name).second)
            throw Error(study.pad.name + " is given twice");
        for (Sweep sweep : sweeps) {
            check_runs(study, study.sweeps(sweep), sweep, "transistor");
            check_runs(study, study.difference(sweep), sweep, "difference");
        }
    }
}

bool is_difference(StudyMethod method)
{
    return method == StudyMethod::DA || method == StudyMethod::DB;
}

// why a study method has no sweep for a load, or "" when it has one
std::string missing_run(const PadStudy& study, Sweep sweep, Load load, StudyMethod method)
{
    if (study_sweep(study, sweep, load, method))
        return "";
    if (!is_difference(method))
        return std::string("no ") + sweep_label(sweep) + " sweep into the " + load_name(load) + " load";
    if (study.difference(sweep).empty())
        return std::string("the ") + sweep_label(sweep) + " sweep was not played back, so there is no (d)";
    return std::string("no ") + sweep_label(sweep) + " difference sweep into the " + load_name(load) + " load";
}

void add_reason(std::string& reasons, const std::string& reason)
{
    if (reason.empty() || reasons.find(reason) != std::string::npos)
        return;
    reasons += (reasons.empty() ? "" : "; ") + reason;
}

TrackingFigure tracking_figure(const PadStudy& study, const std::string& corner, Sweep sweep, Load load, Edge edge,
                               StudyMethod method)
{
    TrackingFigure figure;
    figure.corner = corner;
    figure.pad = study.pad.name;
    figure.sweep = sweep;
    figure.load = load;
    figure.edge = edge;
    figure.method = method;

    // (a) and (c) share the transistor sweep, so a missing one is named once
    add_reason(figure.reason, missing_run(study, sweep, load, method));
    add_reason(figure.reason, missing_run(study, sweep, load, StudyMethod::C));
    if (!figure.reason.empty())
        return figure;

    measure::Fit fit = study_fits(study, sweep, load, edge, method, Route::Measure).span;
    measure::Fit fit_c = study_fits(study, sweep, load, edge, StudyMethod::C, Route::Measure).span;
    if (!fit.applicable)
        add_reason(figure.reason, method_label(method) + " slope: " + fit.reason);
    if (!fit_c.applicable)
        add_reason(figure.reason, "(c) slope: " + fit_c.reason);
    if (!figure.reason.empty())
        return figure;

    figure.applicable = true;
    figure.slope = fit.slope;
    figure.slope_c = fit_c.slope;
    figure.error = fit.slope - fit_c.slope;
    if (fit_c.slope == 0) {
        figure.no_percent = "the (c) slope is exactly 0 ps/V";
    } else {
        figure.has_percent = true;
        figure.percent = 100 * figure.error / std::fabs(fit_c.slope);
    }
    return figure;
}

double median_of(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    if (values.size() % 2 == 1)
        return values[middle];
    return 0.5 * (values[middle - 1] + values[middle]);
}

std::size_t method_rank(StudyMethod method)
{
    std::size_t rank = 0;
    for (StudyMethod candidate : tracking_methods) {
        if (candidate == method)
            return rank;
        ++rank;
    }
    return rank;
}

std::string error_cell(const TrackingFigure& figure)
{
    if (!figure.applicable)
        return "n/a";
    if (!figure.has_percent)
        return fixed(figure.error, 2) + " (no %)";
    return fixed(figure.error, 2) + " (" + fixed(figure.percent, 1) + " %)";
}

std::string case_name(const LinearityCase& item)
{
    return place(item.pad, item.sweep, item.load, item.edge) + ", " + method_label(item.method);
}

// the corners of the figures in the order they first appear
std::vector<std::string> corners_of(const std::vector<TrackingFigure>& figures)
{
    std::vector<std::string> corners;
    for (const TrackingFigure& figure : figures) {
        if (std::find(corners.begin(), corners.end(), figure.corner) == corners.end())
            corners.push_back(figure.corner);
    }
    return corners;
}

}

std::vector<TrackingFigure> tracking_figures(const std::vector<PadStudy>& studies, const std::string& corner)
{
    check_studies(studies, corner);
    std::vector<TrackingFigure> figures;
    for (const PadStudy& study : studies) {
        for (Sweep sweep : sweeps) {
            for (Load load : sweep_loads(sweep)) {
                for (Edge edge : edges) {
                    for (StudyMethod method : tracking_methods)
                        figures.push_back(tracking_figure(study, corner, sweep, load, edge, method));
                }
            }
        }
    }
    return figures;
}

std::vector<TrackingFigure> tracking_figures(const std::vector<CornerReport>& corners)
{
    std::vector<TrackingFigure> figures;
    for (const CornerReport* report : corner_order(corners)) {
        std::vector<TrackingFigure> at_corner = tracking_figures(report->studies, report->corner.name);
        figures.insert(figures.end(), at_corner.begin(), at_corner.end());
    }
    return figures;
}

std::vector<TrackingFigure> figures_at(const std::vector<TrackingFigure>& figures, const std::string& corner)
{
    std::vector<TrackingFigure> at_corner;
    std::copy_if(figures.begin(), figures.end(), std::back_inserter(at_corner),
                 [&](const TrackingFigure& figure) { return figure.corner == corner; });
    return at_corner;
}

TrackingSummary tracking_summary(const std::vector<TrackingFigure>& figures, StudyMethod method, Edge edge)
{
    TrackingSummary summary;
    summary.method = method;
    summary.edge = edge;
    summary.median = not_a_number;
    summary.worst = not_a_number;

    std::vector<double> magnitudes;
    for (const TrackingFigure& figure : figures) {
        if (figure.method != method || figure.edge != edge)
            continue;
        ++summary.figures;
        if (!figure.applicable) {
            ++summary.not_applicable;
            continue;
        }
        double magnitude = std::fabs(figure.error);
        if (magnitudes.empty() || magnitude > summary.worst) {
            summary.worst = magnitude;
            summary.worst_figure = figure;
        }
        magnitudes.push_back(magnitude);
    }
    summary.applicable = magnitudes.size();
    if (!magnitudes.empty())
        summary.median = median_of(magnitudes);
    return summary;
}

ClosestMethod closest_method(const std::vector<TrackingSummary>& summaries, Edge edge)
{
    ClosestMethod closest;
    closest.edge = edge;

    const TrackingSummary* best = nullptr;
    for (const TrackingSummary& summary : summaries) {
        if (summary.edge != edge || summary.applicable == 0 || method_rank(summary.method) == std::size(tracking_methods))
            continue;
        if (!best || summary.median < best->median
            || (summary.median == best->median
                && (summary.worst < best->worst
                    || (summary.worst == best->worst && method_rank(summary.method) < method_rank(best->method)))))
            best = &summary;
    }
    if (!best) {
        closest.decided_by = std::string("no method has an applicable figure on the ") + measure::edge_name(edge) + " edge";
        return closest;
    }
    closest.found = true;
    closest.method = best->method;

    closest.decided_by = "smallest median";
    for (const TrackingSummary& summary : summaries) {
        if (&summary == best || summary.edge != edge || summary.applicable == 0 || summary.median != best->median
            || method_rank(summary.method) == std::size(tracking_methods))
            continue;
        if (summary.worst != best->worst) {
            closest.decided_by = "median equal to " + method_label(summary.method) + ", smaller worst";
        } else {
            closest.decided_by = "median and worst equal to " + method_label(summary.method) + ", earlier in the order (a), (b), (d-a), (d-b)";
            break;
        }
    }
    return closest;
}

namespace {

std::string figure_table(const std::vector<TrackingFigure>& figures)
{
    std::ostringstream md;
    md << "Tracking error of each figure in ps/V, with its percentage of the (c) slope:\n\n";
    md << "| corner | pad | sweep | load | edge | (c) slope (ps/V) |";
    for (StudyMethod method : tracking_methods)
        md << " " << method_label(method) << " |";
    md << "\n|---|---|---|---|---|---|";
    for (std::size_t i = 0; i < std::size(tracking_methods); ++i)
        md << "---|";
    md << "\n";
    std::vector<std::vector<const TrackingFigure*>> rows;
    for (const TrackingFigure& figure : figures) {
        auto same_place = [&](const std::vector<const TrackingFigure*>& row) {
            const TrackingFigure& first = *row.front();
            return first.corner == figure.corner && first.pad == figure.pad && first.sweep == figure.sweep && first.load == figure.load
                   && first.edge == figure.edge;
        };
        auto row = std::find_if(rows.begin(), rows.end(), same_place);
        if (row == rows.end())
            rows.push_back({&figure});
        else
            row->push_back(&figure);
    }
    for (const std::vector<const TrackingFigure*>& row : rows) {
        const TrackingFigure& first = *row.front();
        std::string slope_c = "n/a";
        for (const TrackingFigure* figure : row) {
            if (figure->applicable)
                slope_c = fixed(figure->slope_c, 2);
        }
        md << "| " << first.corner << " | " << first.pad << " | " << sweep_label(first.sweep) << " | " << load_name(first.load)
           << " | " << measure::edge_name(first.edge) << " | " << slope_c << " |";
        for (StudyMethod method : tracking_methods) {
            auto figure = std::find_if(row.begin(), row.end(), [method](const TrackingFigure* item) { return item->method == method; });
            md << " " << (figure == row.end() ? std::string("n/a") : error_cell(**figure)) << " |";
        }
        md << "\n";
    }
    md << "\n";
    return md.str();
}

std::string not_applicable_table(const std::vector<TrackingFigure>& figures)
{
    std::ostringstream md;
    bool any = false;
    for (const TrackingFigure& figure : figures) {
        if (figure.applicable)
            continue;
        if (!any) {
            md << "Figures that are not applicable:\n\n| corner | pad | sweep | load | edge | method | reason |\n"
                  "|---|---|---|---|---|---|---|\n";
            any = true;
        }
        md << "| " << figure.corner << " | " << figure.pad << " | " << sweep_label(figure.sweep) << " | " << load_name(figure.load)
           << " | " << measure::edge_name(figure.edge) << " | " << method_label(figure.method) << " | " << cell(figure.reason) << " |\n";
    }
    md << (any ? "\n" : "Every figure is applicable.\n\n");
    return md.str();
}

}

std::string tracking_section(const std::vector<TrackingFigure>& figures, const std::vector<std::string>& histograms,
                             const std::string& histogram_folder, bool each_figure)
{
    std::vector<std::string> corners = corners_of(figures);
    std::ostringstream md;
    md << "## Tracking against the pre-driver (c)\n\n";
    md << "The tracking error is the PSIJ slope of a method less the slope of (c) for the same corner, pad, sweep, load and edge. "
          "Both slopes are fitted by .measure over the whole span. The percentage is taken of the magnitude of the (c) slope, "
          "so that it has the sign of the error, and there is none when the (c) slope is exactly 0 ps/V. The median and the "
          "worst are of the magnitude of the error over every pad, load and both sweeps of one corner, so that each corner is "
          "summed up on its own. An even count takes the mean of the two middle values. Of equal worsts, the one listed first "
          "in the table of figures is named. These figures gate nothing.";
    md << (each_figure ? "\n\n" : " The table of every figure and the figures that are not applicable are in the full report.\n\n");

    std::vector<std::vector<TrackingSummary>> summaries;
    md << "| corner | edge | method | figures | not applicable | median (ps/V) | worst (ps/V) | worst at |\n";
    md << "|---|---|---|---|---|---|---|---|\n";
    for (const std::string& corner : corners) {
        std::vector<TrackingFigure> at_corner = figures_at(figures, corner);
        summaries.emplace_back();
        for (Edge edge : edges) {
            for (StudyMethod method : tracking_methods) {
                TrackingSummary summary = tracking_summary(at_corner, method, edge);
                summaries.back().push_back(summary);
                const TrackingFigure& worst = summary.worst_figure;
                md << "| " << corner << " | " << measure::edge_name(edge) << " | " << method_label(method) << " | " << summary.figures
                   << " | " << summary.not_applicable << " | " << fixed(summary.median, 2) << " | " << fixed(summary.worst, 2)
                   << " | " << (summary.applicable ? place(worst.pad, worst.sweep, worst.load, worst.edge) : "n/a") << " |\n";
            }
        }
    }
    md << "\n";

    md << "At each corner, the method with the smallest median tracks (c) most closely. Equal medians go to the smaller worst, "
          "and equal medians and worsts to the earlier of (a), (b), (d-a) and (d-b).\n\n";
    md << "| corner | edge | closest method | median (ps/V) | decided by |\n|---|---|---|---|---|\n";
    for (std::size_t i = 0; i < corners.size(); ++i) {
        for (Edge edge : edges) {
            ClosestMethod closest = closest_method(summaries[i], edge);
            md << "| " << corners[i] << " | " << measure::edge_name(edge) << " | ";
            if (!closest.found) {
                md << "none | n/a | " << cell(closest.decided_by) << " |\n";
                continue;
            }
            auto chosen = std::find_if(summaries[i].begin(), summaries[i].end(), [&](const TrackingSummary& summary) {
                return summary.edge == edge && summary.method == closest.method;
            });
            md << method_label(closest.method) << " | " << fixed(chosen->median, 2) << " | " << cell(closest.decided_by) << " |\n";
        }
    }
    md << "\n";

    if (each_figure)
        md << figure_table(figures);

    if (!histograms.empty())
        md << "Each histogram counts the tracking errors of one method and edge, with the corners as bar series side by side "
              "in every bin. One image with one count scale and one set of bins shows how the errors move from one corner to "
              "the next, which three images side by side would leave to the reader's eye. The bins are "
           << figure_number(tracking_bin_width) << " ps/V wide from " << figure_number(tracking_low) << " ps/V to "
           << figure_number(tracking_low + tracking_bin_width * static_cast<double>(tracking_bins))
           << " ps/V. A value on a bin edge is counted in the bin above it, and values outside the range are counted in the end bins.\n\n";
    for (const std::string& histogram : histograms)
        md << "![" << histogram << "](" << histogram_folder << histogram << ")\n\n";

    if (each_figure)
        md << not_applicable_table(figures);
    return md.str();
}

std::string band_label(Band band, double nominal_iovdd)
{
    return band == Band::Mv100 ? "±100 mV" : wide_band_label(nominal_iovdd);
}

std::vector<LinearityCase> linearity_cases(const std::vector<PadStudy>& studies, const std::string& corner, Band band)
{
    check_studies(studies, corner);
    std::vector<LinearityCase> cases;
    for (const PadStudy& study : studies) {
        for (Sweep sweep : sweeps) {
            if (band == Band::Mv300 && sweep != Sweep::Vddq)
                continue;
            for (Load load : sweep_loads(sweep)) {
                for (Edge edge : edges) {
                    for (StudyMethod method : study_methods) {
                        LinearityCase item;
                        item.corner = corner;
                        item.pad = study.pad.name;
                        item.sweep = sweep;
                        item.load = load;
                        item.edge = edge;
                        item.method = method;
                        item.band = band;
                        item.reason = missing_run(study, sweep, load, method);
                        if (item.reason.empty()) {
                            EdgeFits fits = study_fits(study, sweep, load, edge, method, Route::Measure);
                            const measure::Fit& fit = band == Band::Mv100 ? fits.band100 : fits.band300;
                            item.applicable = fit.applicable;
                            item.reason = fit.reason;
                            item.nonlinearity = fit.worst_residual;
                        }
                        cases.push_back(item);
                    }
                }
            }
        }
    }
    return cases;
}

LinearitySummary linearity_summary(const std::vector<LinearityCase>& cases)
{
    LinearitySummary summary;
    summary.share = not_a_number;
    for (const LinearityCase& item : cases) {
        if (!item.applicable) {
            ++summary.not_applicable;
            continue;
        }
        if (summary.applicable == 0 || item.nonlinearity > summary.worst.nonlinearity)
            summary.worst = item;
        ++summary.applicable;
        if (item.nonlinearity < study_linearity_ps)
            ++summary.under;
    }
    if (summary.applicable)
        summary.share = 100.0 * summary.under / summary.applicable;
    return summary;
}

std::string linearity_section(const std::vector<CornerReport>& corners)
{
    std::vector<const CornerReport*> ordered = corner_order(corners);

    std::ostringstream md;
    md << "## Linearity within the study's bands\n\n";
    md << "The study finds that PSIJ is not linear across voltage but that the error is below 2 ps across ±100 mV of VDDQ "
          "(\"Output Buffer PSIJ Analysis\", slide \"Conclusions\"). Here the band nonlinearity is the largest residual of a "
          "line fitted by .measure to the points within the band around the nominal point. A case is under 2 ps when its "
          "nonlinearity is strictly below 2 ps. The ±100 mV band is counted in both sweeps. The wider band is the study's "
          "±300 mV scaled to the corner's nominal VDDQ, so that it holds nine points at every corner, and it is counted in "
          "the VDDQ sweep alone. Every pad, load and edge and methods (a), (b), (c), (d-a) and (d-b) are counted, and each "
          "corner is counted on its own. These figures gate nothing.\n\n";

    md << "| corner | band | method | applicable | under 2 ps | share (%) | worst (ps) | worst case | not applicable |\n";
    md << "|---|---|---|---|---|---|---|---|---|\n";
    std::vector<std::pair<std::string, LinearitySummary>> statements;
    for (const CornerReport* report : ordered) {
        const std::string& corner = report->corner.name;
        for (Band band : {Band::Mv100, Band::Mv300}) {
            std::vector<LinearityCase> cases = linearity_cases(report->studies, corner, band);
            auto row = [&](const std::string& method, const LinearitySummary& summary) {
                md << "| " << corner << " | " << band_label(band, report->corner.supplies.iovdd) << " | " << method << " | "
                   << summary.applicable << " | " << summary.under << " | " << fixed(summary.share, 1) << " | "
                   << (summary.applicable ? fixed(summary.worst.nonlinearity, 3) : "n/a") << " | "
                   << (summary.applicable ? case_name(summary.worst) : "n/a") << " | " << summary.not_applicable << " |\n";
            };
            for (StudyMethod method : study_methods) {
                std::vector<LinearityCase> of_method;
                std::copy_if(cases.begin(), cases.end(), std::back_inserter(of_method),
                             [method](const LinearityCase& item) { return item.method == method; });
                row(method_label(method), linearity_summary(of_method));
            }
            LinearitySummary all = linearity_summary(cases);
            row("all", all);
            if (band == Band::Mv100)
                statements.push_back({corner, all});
        }
    }
    md << "\n";

    for (const auto& [corner, all100] : statements) {
        if (all100.applicable == 0) {
            md << "At " << corner << ", no case within ±100 mV is applicable, so the study's statement was not checked there.\n\n";
        } else if (all100.under == all100.applicable) {
            md << "At " << corner << ", every one of the " << all100.applicable
               << " applicable cases within ±100 mV is under 2 ps, as the study states.\n\n";
        } else {
            md << "At " << corner << ", " << all100.under << " of the " << all100.applicable
               << " applicable cases within ±100 mV are under 2 ps, and " << all100.applicable - all100.under
               << " are not, the worst being " << fixed(all100.worst.nonlinearity, 3) << " ps (" << case_name(all100.worst)
               << ").\n\n";
        }
    }
    return md.str();
}

}

#include "study/report.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "study/difference.h"
#include "study/figures.h"
#include "study/tracking.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>

namespace dd::study {

using bench::EdgePoint;
using bench::Gate;
using bench::MethodDelay;
using bench::PointResult;
using bench::Supplies;
using bench::SweepPoint;
using bench::corner_names;
using bench::fit_edge;
using bench::fit_gate;
using bench::load_name;
using bench::method_name;
using bench::methods;
using bench::nominal_swept;
using bench::span_high;
using bench::span_low;
using bench::sweep_name;
using bench::vddq_points;

namespace {

using measure::Edge;

// a band's nonlinearity, or n/a
std::string band_cell(const measure::Fit& fit)
{
    return fit.applicable ? fixed(fit.worst_residual, 3) : "n/a";
}

std::vector<const PointResult*> by_swept(const SweepResult& sweep)
{
    std::vector<const PointResult*> points;
    for (const PointResult& point : sweep.points)
        points.push_back(&point);
    std::stable_sort(points.begin(), points.end(),
                     [](const PointResult* a, const PointResult* b) { return a->point.swept < b->point.swept; });
    return points;
}

const char* swept_label(Sweep sweep)
{
    return sweep == Sweep::Vddq ? "VDDQ" : "VSS";
}

// one row of a pad's table, the slope by both routes with their ratio
std::string table_row(const std::string& method, const std::string& load, const EdgeFits& by_measure, const EdgeFits& by_own)
{
    std::ostringstream md;
    md << "| " << method << " | " << load << " | ";
    if (!by_measure.span.applicable) {
        md << "n/a | n/a | n/a | " << by_measure.span.points << " | " << band_cell(by_measure.band100) << " | "
           << band_cell(by_measure.band300) << " | n/a |\n";
        return md.str();
    }
    md << fixed(by_measure.span.slope, 2) << " | " << fixed(by_own.span.slope, 2) << " | "
       << fixed(slope_ratio(by_measure.span.slope, by_own.span.slope), 4) << " | " << by_measure.span.points << " | "
       << band_cell(by_measure.band100) << " | " << band_cell(by_measure.band300) << " | "
       << fixed(by_measure.span.worst_residual, 2) << " |\n";
    return md.str();
}

struct Excluded {
    std::size_t load_rank;
    double swept;
    std::string row;
};

void add_excluded(std::vector<Excluded>& out, std::size_t load_rank, const SweepResult& run,
                  const std::vector<std::pair<Method, std::string>>& methods_shown)
{
    for (const PointResult* point : by_swept(run)) {
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            const EdgePoint& edge_point = edge == Edge::Rise ? point->rise : point->fall;
            for (const auto& [method, label] : methods_shown) {
                const MethodDelay& delay = edge_point.method(method);
                if (delay.excluded.empty())
                    continue;
                out.push_back({load_rank, point->point.swept,
                               "| " + std::string(load_name(run.load)) + " | " + measure::edge_name(edge) + " | " + label + " | "
                                   + swept_text(point->point.swept) + " | " + delay.excluded + " |\n"});
            }
        }
    }
}

std::string sweep_tables(const PadStudy& study, Sweep sweep)
{
    const std::vector<SweepResult>& sweeps = study.sweeps(sweep);
    std::ostringstream md;
    md << "### " << swept_label(sweep) << " sweep\n\n";
    if (sweeps.empty()) {
        md << "Not run.\n\n";
        return md.str();
    }
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        md << (edge == Edge::Rise ? "Pull-up (rise) edge" : "Pull-down (fall) edge") << ", PSIJ in ps/V against "
           << swept_label(sweep) << ":\n\n";
        md << "| method | load | by .measure | by own crossings | slope ratio | points | band ±100 mV (ps) | band "
           << wide_band_label(sweeps.front().nominal) << " (ps) | span curvature (ps) |\n";
        md << "|---|---|---|---|---|---|---|---|---|\n";
        for (Method method : methods) {
            for (const SweepResult& result : sweeps)
                md << table_row(std::string("(") + method_name(method) + ")", load_name(result.load),
                                fit_edge(result, edge, method, Route::Measure), fit_edge(result, edge, method, Route::Own));
        }
        for (Gate gate : {Gate::N, Gate::P}) {
            for (const SweepResult& result : sweeps) {
                std::string name = gate == Gate::N ? "(c) ngate" : "(c) pgate";
                md << table_row(name, load_name(result.load), fit_gate(result, edge, gate, Route::Measure),
                                fit_gate(result, edge, gate, Route::Own));
            }
        }
        for (StudyMethod method : {StudyMethod::DA, StudyMethod::DB}) {
            for (const SweepResult& result : sweeps) {
                if (study_sweep(study, sweep, result.load, method))
                    md << table_row(std::string("(") + study_method_name(method) + ")", load_name(result.load),
                                    study_fits(study, sweep, result.load, edge, method, Route::Measure),
                                    study_fits(study, sweep, result.load, edge, method, Route::Own));
            }
        }
        for (Method method : {Method::A, Method::B}) {
            for (const SweepResult& result : study.ibis(sweep))
                md << table_row(std::string("IBIS (") + method_name(method) + ")", load_name(result.load),
                                fit_edge(result, edge, method, Route::Measure), fit_edge(result, edge, method, Route::Own));
        }
        md << "\n";
    }

    std::vector<std::string> unplayed;
    for (const SweepResult& result : sweeps) {
        if (!study_sweep(study, sweep, result.load, StudyMethod::DA))
            unplayed.push_back(load_name(result.load));
    }
    if (unplayed.size() == sweeps.size()) {
        md << "The " << swept_label(sweep) << " sweep was not played back, so it has no (d) rows.\n\n";
    } else if (!unplayed.empty()) {
        std::string names;
        for (std::size_t i = 0; i < unplayed.size(); ++i)
            names += (i == 0 ? "" : i + 1 == unplayed.size() ? " and " : ", ") + unplayed[i];
        md << "The " << names << (unplayed.size() == 1 ? " load was" : " loads were") << " not played back in the "
           << swept_label(sweep) << " sweep, so " << (unplayed.size() == 1 ? "it has" : "they have") << " no (d) rows.\n\n";
    }

    // excluded points in rising voltage within each load, the (d) points after the others
    std::vector<Excluded> excluded;
    for (std::size_t rank = 0; rank < sweeps.size(); ++rank) {
        add_excluded(excluded, rank, sweeps[rank], {{Method::A, "(a)"}, {Method::B, "(b)"}, {Method::C, "(c)"}});
        if (const SweepResult* difference = study_sweep(study, sweep, sweeps[rank].load, StudyMethod::DA))
            add_excluded(excluded, rank, *difference, {{Method::A, "(d-a)"}, {Method::B, "(d-b)"}});
    }
    std::stable_sort(excluded.begin(), excluded.end(), [](const Excluded& a, const Excluded& b) {
        return a.load_rank != b.load_rank ? a.load_rank < b.load_rank : a.swept < b.swept;
    });
    if (!excluded.empty()) {
        md << "Points without a delay:\n\n| load | edge | method | " << swept_label(sweep) << " (V) | reason |\n|---|---|---|---|---|\n";
        for (const Excluded& entry : excluded)
            md << entry.row;
        md << "\n";
    }
    return md.str();
}

}

std::string swept_text(double volts)
{
    if (std::fabs(std::round(volts * 100) - volts * 100) < 1e-6)
        return fixed(volts, 2);
    return fixed(volts, 4);
}

std::string wide_band_label(double nominal_iovdd)
{
    return "±" + fixed(300 * nominal_iovdd / 3.3, 0) + " mV";
}

namespace {

// a plot of the pad, with or without a corner in front of its name
bool names_pad(const std::string& plot, const std::string& pad)
{
    if (plot.rfind(pad + "_", 0) == 0)
        return true;
    for (const std::string& corner : corner_names()) {
        if (plot.rfind(corner + "_" + pad + "_", 0) == 0)
            return true;
    }
    return false;
}

}

std::string psij_report(const std::vector<PadStudy>& studies, const std::string& run_id,
                        const std::vector<std::string>& plots, const std::string& plot_folder, const std::string& other_parts)
{
    std::ostringstream md;
    std::size_t decks = 0;
    std::size_t playback_decks = 0;
    std::size_t cached = 0;
    for (const PadStudy& study : studies) {
        for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
            for (const SweepResult& result : study.sweeps(sweep)) {
                ++decks;
                cached += result.from_cache ? 1 : 0;
            }
            for (const SweepResult& result : study.ibis(sweep)) {
                ++playback_decks;
                cached += result.from_cache ? 1 : 0;
            }
        }
    }
    md << "Run " << run_id << " of " << studies.size() << (studies.size() == 1 ? " pad" : " pads") << ", " << decks
       << (decks == 1 ? " sweep deck" : " sweep decks");
    if (playback_decks > 0)
        md << " and " << playback_decks << (playback_decks == 1 ? " IBIS playback deck" : " IBIS playback decks");
    md << ", " << cached << " of them taken from the run cache, which is keyed by the content of each deck, "
          "its inputs and the ngspice version.\n\n";

    for (const PadStudy& study : studies) {
        md << "## " << study.pad.name << "\n\n";
        md << sweep_tables(study, Sweep::Vddq);
        for (const SweepResult& sweep : study.vddq) {
            if (sweep.load == Load::Var) {
                LevelFigure level = var_level_figure(sweep);
                md << "Settled high level into the var load: worst " << fixed(level.worst_mv, 5)
                   << " mV from the swept VDDQ, at " << swept_text(level.at_iovdd) << " V.\n\n";
            }
        }
        md << sweep_tables(study, Sweep::Vss);
        for (const std::string& plot : plots) {
            if (names_pad(plot, study.pad.name))
                md << "![" << plot << "](" << plot_folder << plot << ")\n\n";
        }
    }

    md << other_parts;
    return md.str();
}

std::vector<const CornerReport*> corner_order(const std::vector<CornerReport>& corners)
{
    if (corners.empty())
        throw Error("no corner was given");
    const std::vector<std::string>& names = corner_names();
    std::vector<const CornerReport*> ordered(names.size(), nullptr);
    for (const CornerReport& report : corners) {
        const Corner& corner = report.corner;
        auto known = std::find(names.begin(), names.end(), corner.name);
        if (known == names.end())
            throw Error("corner " + (corner.name.empty() ? std::string("without a name") : "'" + corner.name + "'")
                        + " is not one of tt, ss and ff");
        const CornerReport*& slot = ordered[static_cast<std::size_t>(known - names.begin())];
        if (slot)
            throw Error("corner " + corner.name + " is given twice");
        slot = &report;
        const Supplies& supplies = corner.supplies;
        if (corner.liberty.empty() || !std::isfinite(supplies.vdd) || !std::isfinite(supplies.iovdd) || !std::isfinite(supplies.temp)
            || supplies.vdd <= 0 || supplies.iovdd <= 0)
            throw Error("corner " + corner.name + " has no Liberty file or supplies");

        std::set<std::string> pads;
        for (const PadStudy& study : report.studies) {
            if (!pads.insert(study.pad.name).second)
                throw Error(study.pad.name + " is given twice at " + corner.name);
            for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
                for (const SweepResult& result : study.sweeps(sweep)) {
                    if (std::fabs(result.nominal - supplies.iovdd) > 1e-9)
                        throw Error(study.pad.name + " at " + corner.name + " has a " + swept_label(sweep) + " sweep into the "
                                    + load_name(result.load) + " load at a nominal of " + figure_number(result.nominal)
                                    + " V, where the corner's iovdd is " + figure_number(supplies.iovdd) + " V");
                }
            }
        }
    }
    ordered.erase(std::remove(ordered.begin(), ordered.end(), nullptr), ordered.end());

    // every corner runs the same pads
    auto runs_pad = [](const CornerReport& report, const std::string& pad) {
        return std::any_of(report.studies.begin(), report.studies.end(), [&](const PadStudy& study) { return study.pad.name == pad; });
    };
    const CornerReport& first = *ordered.front();
    for (const CornerReport* report : ordered) {
        for (const PadStudy& study : first.studies) {
            if (!runs_pad(*report, study.pad.name))
                throw Error(study.pad.name + " was run at " + first.corner.name + " but not at " + report->corner.name);
        }
        for (const PadStudy& study : report->studies) {
            if (!runs_pad(first, study.pad.name))
                throw Error(study.pad.name + " was run at " + report->corner.name + " but not at " + first.corner.name);
        }
    }
    return ordered;
}

std::string corner_list_text(const std::vector<const CornerReport*>& corners)
{
    std::string text;
    for (std::size_t i = 0; i < corners.size(); ++i)
        text += (i == 0 ? "" : i + 1 == corners.size() ? " and " : ", ") + corners[i]->corner.name;
    return text;
}

std::vector<double> points_above_rating(const std::vector<PadStudy>& studies)
{
    std::vector<double> above;
    for (const PadStudy& study : studies) {
        for (const SweepResult& result : study.vddq) {
            for (const PointResult& point : result.points) {
                // the grid is rounded to 0.1 mV, so a point within half of that is at the rating
                if (point.point.swept > thick_oxide_rating + 0.05e-3
                    && std::none_of(above.begin(), above.end(), [&](double value) { return std::fabs(value - point.point.swept) < 0.05e-3; }))
                    above.push_back(point.point.swept);
            }
        }
    }
    std::sort(above.begin(), above.end());
    return above;
}

std::string rating_note(const std::vector<PadStudy>& studies, double nominal_iovdd)
{
    bool any_vddq = std::any_of(studies.begin(), studies.end(), [](const PadStudy& study) { return !study.vddq.empty(); });
    if (!any_vddq)
        return "The VDDQ sweep was not run, so no point was checked against the thick-oxide rating of "
               + figure_number(thick_oxide_rating) + " V.";
    std::vector<double> above = points_above_rating(studies);
    std::string rating = figure_number(thick_oxide_rating) + " V";
    if (above.empty())
        return "No point of the VDDQ sweep exceeds the thick-oxide rating of " + rating + ".";
    std::string list;
    for (std::size_t i = 0; i < above.size(); ++i)
        list += (i == 0 ? "" : i + 1 == above.size() ? " and " : ", ") + swept_text(above[i]) + " V";
    std::string count = above.size() == 1 ? "The point at " : "The " + std::to_string(above.size()) + " points at ";
    std::string verbs = above.size() == 1 ? " exceeds the thick-oxide rating of " + rating + " and was simulated as the study did."
                                          : " exceed the thick-oxide rating of " + rating + " and were simulated as the study did.";
    if (std::fabs(nominal_iovdd - thick_oxide_rating) < 0.05e-3) {
        count = above.size() == 1 ? "The one point above it, at " : "The " + std::to_string(above.size()) + " points above it, at ";
        verbs = above.size() == 1 ? ", exceeds it and was simulated as the study did."
                                  : ", exceed it and were simulated as the study did.";
        return "The nominal " + rating + " is the thick-oxide rating itself, and the nominal point does not exceed it. " + count
               + list + verbs;
    }
    return count + list + verbs;
}

std::string nested(const std::string& markdown)
{
    std::string out;
    bool in_code = false;
    for (const std::string& line : split_lines(markdown)) {
        if (line.rfind("```", 0) == 0)
            in_code = !in_code;
        out += (!in_code && line.rfind("#", 0) == 0 ? "#" : "") + line + "\n";
    }
    if (!markdown.empty() && markdown.back() != '\n')
        out.pop_back();
    return out;
}

std::string corner_summary(const std::vector<CornerReport>& corners)
{
    std::vector<const CornerReport*> ordered = corner_order(corners);
    std::ostringstream md;
    md << "## PSIJ across the corners\n\n";
    md << "This table gives the PSIJ slope by .measure into the vss load, which both sweeps use, in ps/V with one column a corner. "
          "A slope without a fit at a corner is n/a there, and the corner's section of the full report gives every load with its "
          "points. ";
    std::vector<std::string> missing;
    for (const std::string& name : corner_names()) {
        if (std::none_of(ordered.begin(), ordered.end(), [&](const CornerReport* report) { return report->corner.name == name; }))
            missing.push_back(name);
    }
    if (missing.empty()) {
        md << "All three corners were run.\n\n";
    } else {
        std::string names;
        for (std::size_t i = 0; i < missing.size(); ++i)
            names += (i == 0 ? "" : " and ") + missing[i];
        md << "This run covers " << corner_list_text(ordered) << " alone, so " << names << (missing.size() == 1 ? " has" : " have")
           << " no column.\n\n";
    }

    md << "| pad | sweep | edge | method |";
    for (const CornerReport* report : ordered)
        md << " " << report->corner.name << " |";
    md << "\n|---|---|---|---|";
    for (std::size_t i = 0; i < ordered.size(); ++i)
        md << "---|";
    md << "\n";
    for (const PadStudy& first : ordered.front()->studies) {
        for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                for (StudyMethod method : study_methods) {
                    md << "| " << first.pad.name << " | " << swept_label(sweep) << " | " << measure::edge_name(edge) << " | ("
                       << study_method_name(method) << ") |";
                    for (const CornerReport* report : ordered) {
                        const PadStudy& study = *std::find_if(report->studies.begin(), report->studies.end(),
                                                              [&](const PadStudy& item) { return item.pad.name == first.pad.name; });
                        std::string cell = "n/a";
                        if (study_sweep(study, sweep, Load::Vss, method)) {
                            measure::Fit fit = study_fits(study, sweep, Load::Vss, edge, method, Route::Measure).span;
                            if (fit.applicable)
                                cell = fixed(fit.slope, 2);
                        }
                        md << " " << cell << " |";
                    }
                    md << "\n";
                }
            }
        }
    }
    md << "\n";
    return md.str();
}

std::string corner_section(const CornerReport& report, const std::string& run_id, const std::string& plot_folder)
{
    const Corner& corner = report.corner;
    const Supplies& supplies = corner.supplies;
    std::vector<SweepPoint> grid = vddq_points(supplies.iovdd);
    auto [lowest, highest] = std::minmax_element(grid.begin(), grid.end(),
                                                 [](const SweepPoint& a, const SweepPoint& b) { return a.swept < b.swept; });

    std::ostringstream md;
    md << "## Corner " << corner.name << " (" << corner.liberty << ", vdd " << figure_number(supplies.vdd) << " V, iovdd "
       << figure_number(supplies.iovdd) << " V, " << figure_number(supplies.temp) << " °C)\n\n";
    md << "The kit's models are taken at " << corner.mos << ", " << corner.res << ", " << corner.cap << ", " << corner.hbt
       << " and " << corner.dio << ". The VDDQ sweep moves iovdd from " << swept_text(lowest->swept) << " V to " << swept_text(highest->swept)
       << " V, and the VSS sweep holds vdd " << figure_number(supplies.vdd) << " V above vss and iovdd at "
       << figure_number(supplies.iovdd) << " V. " << rating_note(report.studies, supplies.iovdd) << "\n\n";
    md << nested(psij_report(report.studies, run_id, report.plots, plot_folder, report.other_parts));
    return md.str();
}

namespace {

// the title, the run and the methods; the summary says where the full report is
std::string report_head(const std::vector<const CornerReport*>& ordered, const std::string& run_id, bool summary)
{
    std::size_t pads = ordered.front()->studies.size();
    std::ostringstream md;
    md << "# PSIJ of the sg13g2_io output pads\n\n";
    md << "Generated by `delaydroop run`. Run " << run_id << " of " << pads << (pads == 1 ? " pad" : " pads") << " at "
       << (ordered.size() == 1 ? "the corner " : "the corners ") << corner_list_text(ordered)
       << ". Every figure below comes from the ngspice runs of the kit netlists at each corner's operating point, which is read "
          "from the kit's Liberty file of that corner.";
    if (summary)
        md << " This is the summary of the run. The same run writes the full report, with the tables and plots of every pad at "
              "every corner, the kit reference grids and the points without a delay, to build/report/psij.md, which is not "
              "committed.";
    md << "\n\n"
          "Delays run from c2p through vss + 0.5 (vdd - vss) to the pad or gate threshold of each method. Method (a) holds the "
          "mid-swing level of the nominal point for the whole sweep. Method (b) holds that level's fraction of iovss to iovdd. "
          "Method (c) takes each pre-driver gate (ngate, pgate) at 50 % of its own swing at each point, and the edge's delay is the "
          "mean of the two gates. Method (d) is the transistor-level delay less the delay of the pad's IBIS model played back in "
          "ngspice into the same load at the same point, both taken at the threshold of (a) for (d-a) or of (b) for (d-b). "
          "The IBIS tables are taken at the corner's nominal supply and hold no pre-driver, so (d) estimates the pre-driver part "
          "of the PSIJ, as proposed in \"Output Buffer PSIJ Analysis\", slide \"Conclusions\". A point has a (d) delay only where "
          "both runs have one, and the IBIS (a) and IBIS (b) rows give the slope of the playback itself. "
          "PSIJ is the least-squares slope of delay against the swept voltage over the points where a pad "
          "threshold lies within 20 % to 80 % of the swing, and a fit needs five points covering half of the span. The VDDQ sweep "
          "moves iovdd from 0.85/1.1 to 1.35/1.1 of the corner's nominal. The VSS sweep moves vss and iovss together from -0.25 V "
          "to +0.25 V with vdd at the corner's nominal above them and iovdd, the loads and the fixed rail on board ground. "
          "Points above "
       << figure_number(thick_oxide_rating)
       << " V exceed the thick-oxide rating and were simulated as the study did, and each corner's section of the full report "
          "names its own.\n\n";
    return md.str();
}

// the parts' sections shared by the full report and the summary
std::string parts_sections(const std::vector<CornerReport>& corners)
{
    return drive_kit_summary(corners) + "\n" + model_summary(corners) + "\n" + left_out_summary(corners) + "\n";
}

// text in a table cell, its pipes escaped
std::string escape_cell(std::string text)
{
    for (std::size_t at = text.find('|'); at != std::string::npos; at = text.find('|', at + 2))
        text.replace(at, 1, "\\|");
    return text;
}

// a figure with where it lies, or n/a with the reason
std::string worst_cell(const WorstFigure& figure, int decimals)
{
    if (!figure.measured)
        return "n/a (" + escape_cell(figure.where) + ")";
    return fixed(figure.value, decimals) + " (" + escape_cell(figure.where) + ")";
}

}

WorstFigure worse_of(const WorstFigure& first, const WorstFigure& second)
{
    if (!first.measured || std::isnan(first.value))
        return first;
    if (!second.measured || std::isnan(second.value))
        return second;
    return second.value > first.value ? second : first;
}

std::vector<const PadFigures*> parts_in_order(const CornerReport& corner)
{
    std::vector<const PadFigures*> ordered;
    for (const PadStudy& study : corner.studies) {
        const PadFigures* found = nullptr;
        for (const PadFigures& figures : corner.parts) {
            if (figures.pad != study.pad.name)
                continue;
            if (found)
                throw Error("corner " + corner.corner.name + " gives the figures of " + study.pad.name + " twice");
            found = &figures;
        }
        if (!found)
            throw Error("corner " + corner.corner.name + " has no drive, kit, IBIS or playback figures of " + study.pad.name);
        ordered.push_back(found);
    }
    if (corner.parts.size() != ordered.size()) {
        for (const PadFigures& figures : corner.parts) {
            if (std::none_of(corner.studies.begin(), corner.studies.end(),
                             [&](const PadStudy& study) { return study.pad.name == figures.pad; }))
                throw Error("corner " + corner.corner.name + " gives figures of " + figures.pad + ", which it did not run");
        }
    }
    return ordered;
}

std::string drive_kit_summary(const std::vector<CornerReport>& corners)
{
    std::ostringstream md;
    md << "## Drive and kit reference\n\n"
          "The sink and source currents at a DC operating point of each corner, against the drive that the kit rates at its "
          "typical corner, and the kit reference figure of each edge: the larger of the medians of |error| of the delay and "
          "transition against the corner's Liberty tables. The limits are 10 % of the rated drive at tt and 25 % for the kit "
          "reference at every corner. Each corner's section of the full report gives the errors and every grid point.\n\n"
          "| corner | pad | rated drive (mA) | sink (mA) | source (mA) | kit rise (%) | kit fall (%) |\n"
          "|---|---|---:|---:|---:|---:|---:|\n";
    for (const CornerReport* corner : corner_order(corners)) {
        for (const PadFigures* pad : parts_in_order(*corner)) {
            md << "| " << corner->corner.name << " | " << pad->pad << " | " << fixed(pad->rated_ma, 1) << " | "
               << fixed(pad->sink_ma, 3) << " | " << fixed(pad->source_ma, 3) << " | " << fixed(pad->kit_rise_pct, 1) << " | "
               << fixed(pad->kit_fall_pct, 1) << " |\n";
        }
    }
    return md.str();
}

std::string model_summary(const std::vector<CornerReport>& corners)
{
    std::ostringstream md;
    md << "## IBIS models and playback\n\n"
          "The worst figure of each pad's model at each corner and where it lies. [Pulldown] and [Pullup] are the written "
          "tables against direct DC runs at 25 %, 50 % and 75 % of VDDQ, in %, limit 1 %. Playback is the ngspice playback "
          "against the transistor-level pad at nominal supply into the loads vss, fixed and var, unseen the same into half, "
          "cap, cap1p and cap10p, which no model was built from, each as a ratio of the larger of 5 % and 2 ps, limit 1. k_end is the "
          "distance of Ku and Kd from their end states at the last row of the V-t tables, limit 0.05. Own solver is the "
          "tool's solver against the ngspice playback at every point, as a ratio of the larger of 1 % and 1 ps, limit 1. "
          "A model that misses a limit of the IBIS part is left out at that corner.\n\n"
          "| corner | pad | [Pulldown] (%) | [Pullup] (%) | playback | unseen | k_end | own solver | model |\n"
          "|---|---|---:|---:|---|---|---|---|---|\n";
    for (const CornerReport* corner : corner_order(corners)) {
        for (const PadFigures* pad : parts_in_order(*corner)) {
            md << "| " << corner->corner.name << " | " << pad->pad << " | " << fixed(pad->pulldown_pct, 4) << " | "
               << fixed(pad->pullup_pct, 4) << " | " << worst_cell(pad->playback, 3) << " | " << worst_cell(pad->unseen, 3)
               << " | " << worst_cell(pad->k_end, 5) << " | " << worst_cell(pad->solver, 4) << " | "
               << (pad->misses.empty() ? "kept" : "left out") << " |\n";
        }
    }
    return md.str();
}

std::string left_out_key(const std::string& pad, const std::string& corner)
{
    return "delaydroop:left_out:" + pad + ":" + corner;
}

std::string left_out_summary(const std::vector<CornerReport>& corners)
{
    std::vector<const CornerReport*> ordered = corner_order(corners);
    std::ostringstream md;
    md << "## Models left out\n\n";
    std::ostringstream rows;
    for (const CornerReport* corner : ordered) {
        for (const PadFigures* pad : parts_in_order(*corner)) {
            if (pad->misses.empty())
                continue;
            std::string misses;
            for (const std::string& miss : pad->misses)
                misses += (misses.empty() ? "" : "; ") + miss;
            rows << "| " << corner->corner.name << " | " << pad->pad << " | " << left_out_key(pad->pad, corner->corner.name) << " | "
                 << escape_cell(misses) << " |\n";
        }
    }
    if (rows.str().empty()) {
        md << "Every pad's model was kept at " << corner_list_text(ordered) << ".\n";
        return md.str();
    }
    md << "These models miss a limit of the IBIS part at a corner, so they were removed from build/models/<corner> and stand in "
          "signoff/pending under the key given here.\n\n"
          "| corner | pad | key | misses |\n|---|---|---|---|\n"
       << rows.str();
    return md.str();
}

std::string corners_report(const std::vector<CornerReport>& corners, const std::string& run_id,
                           const std::vector<std::string>& histograms, const std::string& plot_folder, const std::string& closing)
{
    std::vector<const CornerReport*> ordered = corner_order(corners);
    std::ostringstream md;
    md << report_head(ordered, run_id, false);
    md << corner_summary(corners) << "\n";
    md << tracking_section(tracking_figures(corners), histograms, plot_folder) << "\n";
    md << linearity_section(corners) << "\n";
    md << parts_sections(corners);
    for (const CornerReport* report : ordered)
        md << corner_section(*report, run_id, plot_folder) << "\n";
    md << closing;
    return md.str();
}

const std::vector<std::string>& summary_pads()
{
    static const std::vector<std::string> pads{"sg13g2_IOPadOut4mA", "sg13g2_IOPadInOut30mA"};
    return pads;
}

std::vector<std::string> summary_plots(const std::vector<CornerReport>& corners)
{
    std::vector<std::string> linked;
    for (const CornerReport* corner : corner_order(corners)) {
        for (const std::string& pad : summary_pads()) {
            for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
                std::string stem = corner->corner.name + "_" + pad + "_" + sweep_name(sweep);
                auto plot = std::find_if(corner->plots.begin(), corner->plots.end(), [&](const std::string& name) {
                    return name == stem + ".png" || name == stem + ".svg";
                });
                if (plot == corner->plots.end())
                    throw Error("the summary needs the plot " + stem + ", which corner " + corner->corner.name + " did not draw");
                linked.push_back(*plot);
            }
        }
    }
    return linked;
}

std::string summary_report(const std::vector<CornerReport>& corners, const std::string& run_id,
                           const std::vector<std::string>& histograms, const std::string& plot_folder, const std::string& closing)
{
    std::vector<const CornerReport*> ordered = corner_order(corners);
    std::vector<std::string> plots = summary_plots(corners);

    std::ostringstream md;
    md << report_head(ordered, run_id, true);
    md << corner_summary(corners) << "\n";
    md << tracking_section(tracking_figures(corners), histograms, plot_folder, false) << "\n";
    md << linearity_section(corners) << "\n";
    md << parts_sections(corners);

    md << "## Plots of the CI pads\n\n"
          "Delay against the swept voltage of ";
    for (std::size_t i = 0; i < summary_pads().size(); ++i)
        md << (i == 0 ? "" : " and ") << summary_pads()[i];
    md << ", the pads that CI signs off, at each corner, with the rising edge in the top row and the falling edge below, "
          "methods (a), (b) and (c) in the columns, one curve a load and the span fit as a dotted line. The plots of the other "
          "pads and the playback plots are in the full report.\n\n";
    std::size_t at = 0;
    for (const CornerReport* corner : ordered) {
        md << "### " << corner->corner.name << "\n\n";
        for (std::size_t i = 0; i < summary_pads().size() * 2; ++i, ++at)
            md << "![" << plots[at] << "](" << plot_folder << plots[at] << ")\n\n";
    }
    md << closing;
    return md.str();
}

std::string plot_data(const std::vector<SweepResult>& sweeps, Edge edge, Method method)
{
    std::ostringstream data;
    data.precision(12);
    for (const SweepResult& sweep : sweeps) {
        std::vector<double> supplies;
        data << "# " << load_name(sweep.load) << "\n";
        for (const PointResult* point : by_swept(sweep)) {
            const MethodDelay& delay = (edge == Edge::Rise ? point->rise : point->fall).method(method);
            if (delay.excluded.empty() && delay.meas) {
                data << point->point.swept << " " << *delay.meas * 1e12 << "\n";
                supplies.push_back(point->point.swept);
            }
        }
        data << "\n\n";

        // the span fit over the supplies it was fitted on
        measure::Fit fit = fit_edge(sweep, edge, method, Route::Measure).span;
        data << "# fit " << load_name(sweep.load) << "\n";
        if (fit.applicable) {
            for (double supply : {supplies.front(), supplies.back()})
                data << supply << " " << fit.intercept + fit.slope * supply << "\n";
        }
        data << "\n\n";
    }
    return data.str();
}

void check_plot_data(const std::string& text, const std::string& name)
{
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    bool in_block = false;
    double last = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) {
            in_block = false;
            continue;
        }
        if (line[0] == '#')
            continue;
        std::istringstream fields(line);
        double supply = 0;
        double delay = 0;
        std::string rest;
        if (!(fields >> supply >> delay) || (fields >> rest) || !std::isfinite(supply) || !std::isfinite(delay))
            throw ParseError(name, number, "expected a supply and a delay, got '" + line + "'");
        if (in_block && supply <= last)
            throw ParseError(name, number, "supply " + fixed(supply, 4) + " V follows " + fixed(last, 4) + " V; the points must rise in the swept supply");
        in_block = true;
        last = supply;
    }
}

namespace {

std::string terminal(const std::string& image_file, int width, int height)
{
    std::string size = std::to_string(width) + "," + std::to_string(height);
    bool svg = image_file.size() > 4 && image_file.compare(image_file.size() - 4, 4, ".svg") == 0;
    return svg ? "set terminal svg size " + size + " font 'Helvetica,11'\n" : "set terminal pngcairo size " + size + " font ',9'\n";
}

void run_gnuplot(const std::string& script_file)
{
    if (std::system("command -v gnuplot >/dev/null 2>&1") != 0)
        throw Error("gnuplot is not installed; the plots of build/report need it (apt-get install gnuplot-nox)");
    std::string command = "gnuplot '" + script_file + "' 2>&1";
    if (std::system(command.c_str()) != 0)
        throw Error("gnuplot failed on " + script_file);
}

const char* edge_label(Edge edge)
{
    return edge == Edge::Rise ? "pull-up (rise)" : "pull-down (fall)";
}

// one curve for each load that has a point, and a dotted line for each applicable span fit when
// asked. Data sets are picked by name, because gnuplot does not count an empty one in its index
std::vector<std::string> load_curves(const std::vector<SweepResult>& sweeps, Edge edge, Method method, const std::string& data_file,
                                     const std::string& label, bool with_fits)
{
    std::vector<std::string> terms;
    for (const SweepResult& result : sweeps) {
        std::string load = load_name(result.load);
        std::string line_type = std::to_string(static_cast<int>(result.load) + 1);
        EdgeFits fits = fit_edge(result, edge, method, Route::Measure);
        if (fits.span.points == 0)
            continue;
        terms.push_back("'" + data_file + "' index '" + load + "' using 1:2 with linespoints linetype " + line_type + " title '" + load
                        + label + "'");
        if (with_fits && fits.span.applicable)
            terms.push_back("'" + data_file + "' index 'fit " + load + "' using 1:2 with lines linetype " + line_type + " dashtype 3 notitle");
    }
    return terms;
}

std::string plot_command(const std::vector<std::string>& terms, Sweep sweep, double nominal, const std::string& empty_text)
{
    std::ostringstream script;
    if (terms.empty()) {
        script << "set label 1 '" << empty_text << "' at graph 0.5, 0.5 center\n"
               << "plot [" << span_low(sweep, nominal) << ":" << span_high(sweep, nominal) << "] NaN notitle\n"
               << "unset label 1\n";
        return script.str();
    }
    script << "plot ";
    for (std::size_t i = 0; i < terms.size(); ++i)
        script << (i ? ", \\\n     " : "") << terms[i];
    script << "\n";
    return script.str();
}

}

std::string panel_script(const std::vector<SweepResult>& sweeps, Edge edge, Method method, const std::string& data_file)
{
    std::ostringstream script;
    Sweep sweep = sweeps.empty() ? Sweep::Vddq : sweeps.front().sweep;
    double nominal = sweeps.empty() ? 3.3 : sweeps.front().nominal;
    script << "set title '" << edge_label(edge) << ", method (" << method_name(method) << ")'\n"
           << plot_command(load_curves(sweeps, edge, method, data_file, "", true), sweep, nominal,
                           std::string("no point has a method (") + method_name(method) + ") delay");
    return script.str();
}

std::string plot_script(const PadStudy& study, Sweep sweep, const std::string& corner,
                        const std::vector<std::vector<std::string>>& data_files, const std::string& image_file,
                        const std::string& run_id)
{
    const std::vector<SweepResult>& sweeps = study.sweeps(sweep);
    std::ostringstream script;
    script << terminal(image_file, 1200, 760) << "set output '" << image_file << "'\n"
           << "set multiplot layout 2,3 title '" << study.pad.name << " at " << corner << ", " << swept_label(sweep) << " sweep, run "
           << run_id << "' noenhanced\n"
           << "set xlabel '" << swept_label(sweep) << " (V)'\nset ylabel 'delay (ps)'\nset grid\nset key top left\n";
    if (sweep == Sweep::Vddq)
        script << "set arrow 1 from " + figure_number(thick_oxide_rating) + ", graph 0 to " + figure_number(thick_oxide_rating)
                  + ", graph 1 nohead dashtype 2 linecolor 'gray40'\n";
    std::size_t row = 0;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        std::size_t column = 0;
        for (Method method : methods)
            script << panel_script(sweeps, edge, method, data_files.at(row).at(column++));
        ++row;
    }
    script << "unset multiplot\n";
    return script.str();
}

std::string plot_sweep(const PadStudy& study, Sweep sweep, const std::string& corner, const std::string& folder,
                       const std::string& run_id)
{
    if (corner.empty())
        throw Error("the plot of " + study.pad.name + " names no corner");
    std::string stem = corner + "_" + study.pad.name + "_" + sweep_name(sweep);
    std::vector<std::vector<std::string>> data_files;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        data_files.emplace_back();
        for (Method method : methods) {
            std::string data_file = folder + "/" + stem + "_" + measure::edge_name(edge) + "_" + method_name(method) + ".dat";
            std::string data = plot_data(study.sweeps(sweep), edge, method);
            check_plot_data(data, data_file);
            write_file(data_file, data);
            data_files.back().push_back(data_file);
        }
    }
    write_file(folder + "/" + stem + ".gp", plot_script(study, sweep, corner, data_files, folder + "/" + stem + ".png", run_id)
                                                 + plot_script(study, sweep, corner, data_files, folder + "/" + stem + ".svg", run_id));

    run_gnuplot(folder + "/" + stem + ".gp");
    return stem;
}

namespace {

double nominal_of(const PadStudy& study, Sweep sweep)
{
    for (const std::vector<SweepResult>* runs : {&study.sweeps(sweep), &study.ibis(sweep), &study.difference(sweep)}) {
        if (!runs->empty())
            return runs->front().nominal;
    }
    throw Error(study.pad.name + " has no " + sweep_name(sweep) + " sweep to plot");
}

// lowest and highest delay that a panel draws, points and fit ends, in ps
void widen(std::vector<double>& drawn, const std::vector<SweepResult>& sweeps, Edge edge, Method method)
{
    for (const SweepResult& sweep : sweeps) {
        std::vector<double> supplies;
        for (const PointResult& point : sweep.points) {
            const MethodDelay& delay = (edge == Edge::Rise ? point.rise : point.fall).method(method);
            if (delay.excluded.empty() && delay.meas) {
                drawn.push_back(*delay.meas * 1e12);
                supplies.push_back(point.point.swept);
            }
        }
        measure::Fit fit = fit_edge(sweep, edge, method, Route::Measure).span;
        if (fit.applicable) {
            auto [lowest, highest] = std::minmax_element(supplies.begin(), supplies.end());
            drawn.push_back(fit.intercept + fit.slope * *lowest);
            drawn.push_back(fit.intercept + fit.slope * *highest);
        }
    }
}

std::string axes(Sweep sweep)
{
    std::string text = std::string("set xlabel '") + swept_label(sweep) + " (V)'\nset ylabel 'delay (ps)'\nset grid\nset key top left\n";
    if (sweep == Sweep::Vddq)
        text += "set arrow 1 from " + figure_number(thick_oxide_rating) + ", graph 0 to " + figure_number(thick_oxide_rating)
                  + ", graph 1 nohead dashtype 2 linecolor 'gray40'\n";
    return text;
}

}

std::string playback_plot_script(const PadStudy& study, Sweep sweep, const std::string& corner, Edge edge,
                                 const PlaybackPlotFiles& files, const std::string& image_file, const std::string& run_id)
{
    double nominal = nominal_of(study, sweep);
    std::ostringstream script;

    // one script file draws several images, so each starts from gnuplot's defaults
    script << "reset\n" << terminal(image_file, 1200, 520) << "set output '" << image_file << "'\n"
           << "set multiplot layout 1,2 title '" << study.pad.name << " at " << corner << ", " << swept_label(sweep) << " sweep, "
           << edge_label(edge)
           << ", method (a), run " << run_id << "' noenhanced\n"
           << axes(sweep);

    // both panels on one delay scale
    std::vector<double> drawn;
    widen(drawn, study.sweeps(sweep), edge, Method::A);
    widen(drawn, study.ibis(sweep), edge, Method::A);
    if (!drawn.empty()) {
        auto [lowest, highest] = std::minmax_element(drawn.begin(), drawn.end());
        double margin = std::max(0.05 * (*highest - *lowest), 1.0);
        script << "set yrange [" << spice_number(*lowest - margin) << ":" << spice_number(*highest + margin) << "]\n";
    }

    script << "set title 'transistor level'\n"
           << plot_command(load_curves(study.sweeps(sweep), edge, Method::A, files.transistor, "", true), sweep, nominal,
                           "no point has a method (a) delay")
           << "set title 'IBIS playback'\n"
           << plot_command(load_curves(study.ibis(sweep), edge, Method::A, files.ibis, "", true), sweep, nominal,
                           "no point of the playback has a method (a) delay")
           << "unset multiplot\n";
    return script.str();
}

std::string difference_plot_script(const PadStudy& study, Sweep sweep, const std::string& corner, Edge edge,
                                   const PlaybackPlotFiles& files, const std::string& image_file, const std::string& run_id)
{
    double nominal = nominal_of(study, sweep);
    std::ostringstream script;
    script << "reset\n" << terminal(image_file, 900, 620) << "set output '" << image_file << "'\n"
           << "set title '" << study.pad.name << " at " << corner << ", " << swept_label(sweep) << " sweep, " << edge_label(edge)
           << ", transistor level less IBIS playback, run " << run_id << "' noenhanced\n"
           << axes(sweep);

    std::vector<std::string> terms = load_curves(study.difference(sweep), edge, Method::A, files.difference, " (d-a)", false);
    for (const SweepResult& result : study.sweeps(sweep)) {
        if (result.load != pre_driver_load)
            continue;
        std::string load = load_name(result.load);
        EdgeFits fits = fit_edge(result, edge, Method::C, Route::Measure);

        // (c) is drawn less its fit at the nominal point, so that it shares the scale of (d), which
        // is near zero there because the V-t tables hold the nominal delay
        std::string shift;
        std::string title = "pre-driver (c), " + load + " load";
        if (fits.span.applicable) {
            double at_nominal = fits.span.intercept + fits.span.slope * nominal_swept(sweep, result.nominal);
            shift = spice_number(at_nominal);
            title += ", less " + fixed(at_nominal, 1) + " ps";
        }
        std::string using_columns = shift.empty() ? "using 1:2" : "using 1:($2 - " + shift + ")";
        if (fits.span.points > 0)
            terms.push_back("'" + files.pre_driver + "' index '" + load + "' " + using_columns
                            + " with linespoints linecolor 'black' pointtype 6 title '" + title + "'");
        if (fits.span.applicable)
            terms.push_back("'" + files.pre_driver + "' index 'fit " + load + "' " + using_columns
                            + " with lines linecolor 'black' dashtype 2 title 'linear fit of (c)'");
    }
    script << plot_command(terms, sweep, nominal, "no point has a (d-a) or (c) delay");
    return script.str();
}

std::vector<std::string> plot_playback(const PadStudy& study, Sweep sweep, const std::string& corner, const std::string& folder,
                                       const std::string& run_id)
{
    if (corner.empty())
        throw Error("the playback plots of " + study.pad.name + " name no corner");
    bool played = !study.ibis(sweep).empty();
    bool differenced = !study.difference(sweep).empty();
    if (!played && !differenced)
        return {};

    std::string base = corner + "_" + study.pad.name + "_" + sweep_name(sweep);
    std::vector<SweepResult> pre_driver;
    for (const SweepResult& result : study.sweeps(sweep)) {
        if (result.load == pre_driver_load)
            pre_driver.push_back(result);
    }

    std::vector<std::string> stems;
    std::string script;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        std::string prefix = folder + "/" + base + "_" + measure::edge_name(edge);
        auto write_data = [&](const std::vector<SweepResult>& sweeps, Method method, const std::string& name) {
            std::string data_file = prefix + "_" + name + ".dat";
            std::string data = plot_data(sweeps, edge, method);
            check_plot_data(data, data_file);
            write_file(data_file, data);
            return data_file;
        };
        PlaybackPlotFiles files;
        files.transistor = write_data(study.sweeps(sweep), Method::A, "transistor_a");
        files.ibis = write_data(study.ibis(sweep), Method::A, "ibis_a");
        files.difference = write_data(study.difference(sweep), Method::A, "d-a");
        files.pre_driver = write_data(pre_driver, Method::C, std::string("c_") + load_name(pre_driver_load));

        if (played) {
            std::string stem = base + "_" + measure::edge_name(edge) + "_ibis";
            for (const char* extension : {".png", ".svg"})
                script += playback_plot_script(study, sweep, corner, edge, files, folder + "/" + stem + extension, run_id);
            stems.push_back(stem);
        }
        if (differenced) {
            std::string stem = base + "_" + measure::edge_name(edge) + "_minus_ibis";
            for (const char* extension : {".png", ".svg"})
                script += difference_plot_script(study, sweep, corner, edge, files, folder + "/" + stem + extension, run_id);
            stems.push_back(stem);
        }
    }
    write_file(folder + "/" + base + "_ibis.gp", script);
    run_gnuplot(folder + "/" + base + "_ibis.gp");
    return stems;
}

}

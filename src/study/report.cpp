#include "study/report.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "study/figures.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace dd::study {

namespace {

using measure::Edge;

std::string fit_cells(const measure::Fit& fit, bool with_line)
{
    if (!fit.applicable)
        return with_line ? "n/a,n/a,n/a" : "n/a";
    if (!with_line)
        return fixed(fit.worst_residual, 3);
    return fixed(fit.slope, 3) + "," + fixed(fit.intercept, 3) + "," + fixed(fit.worst_residual, 3);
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

std::string reason_of(const EdgeFits& fits)
{
    std::string reason = fits.span.applicable ? "" : fits.span.reason;
    if (!fits.band100.applicable)
        reason += std::string(reason.empty() ? "" : "; ") + "band 100 mV: " + fits.band100.reason;
    if (!fits.band300.applicable)
        reason += std::string(reason.empty() ? "" : "; ") + "band 300 mV: " + fits.band300.reason;
    return reason;
}

const char* swept_label(Sweep sweep)
{
    return sweep == Sweep::Vddq ? "VDDQ" : "VSS";
}

std::string csv_rows(const std::string& pad, const SweepResult& sweep, Edge edge, const std::string& method,
                     const EdgeFits& by_measure, const EdgeFits& by_own)
{
    std::ostringstream csv;
    for (Route route : {Route::Measure, Route::Own}) {
        const EdgeFits& fits = route == Route::Measure ? by_measure : by_own;
        csv << pad << "," << measure::edge_name(edge) << "," << sweep_name(sweep.sweep) << "," << load_name(sweep.load) << ","
            << method << "," << route_name(route) << "," << fits.span.points << "," << fit_cells(fits.span, true) << ","
            << fit_cells(fits.band100, false) << "," << fit_cells(fits.band300, false) << ",\"" << reason_of(fits) << "\"\n";
    }
    return csv.str();
}

// one row of a pad's table, the slope by both routes with their ratio
std::string table_row(const std::string& method, const std::string& load, const EdgeFits& by_measure, const EdgeFits& by_own)
{
    std::ostringstream md;
    md << "| " << method << " | " << load << " | ";
    if (!by_measure.span.applicable) {
        md << "n/a | n/a | n/a | " << by_measure.span.points << " | " << fit_cells(by_measure.band100, false) << " | "
           << fit_cells(by_measure.band300, false) << " | n/a |\n";
        return md.str();
    }
    md << fixed(by_measure.span.slope, 2) << " | " << fixed(by_own.span.slope, 2) << " | "
       << fixed(slope_ratio(by_measure.span.slope, by_own.span.slope), 4) << " | " << by_measure.span.points << " | "
       << fit_cells(by_measure.band100, false) << " | " << fit_cells(by_measure.band300, false) << " | "
       << fixed(by_measure.span.worst_residual, 2) << " |\n";
    return md.str();
}

std::string sweep_tables(const std::vector<SweepResult>& sweeps, Sweep sweep)
{
    std::ostringstream md;
    md << "### " << swept_label(sweep) << " sweep\n\n";
    if (sweeps.empty()) {
        md << "Not run.\n\n";
        return md.str();
    }
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        md << (edge == Edge::Rise ? "Pull-up (rise) edge" : "Pull-down (fall) edge") << ", PSIJ in ps/V against "
           << swept_label(sweep) << ":\n\n";
        md << "| method | load | by .measure | by own crossings | slope ratio | points | band ±100 mV (ps) | band ±300 mV (ps) | span curvature (ps) |\n";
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
        md << "\n";
    }

    bool any_excluded = false;
    for (const SweepResult& result : sweeps) {
        for (const PointResult* point : by_swept(result)) {
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                const EdgePoint& edge_point = edge == Edge::Rise ? point->rise : point->fall;
                for (Method method : methods) {
                    const MethodDelay& delay = edge_point.method(method);
                    if (delay.excluded.empty())
                        continue;
                    if (!any_excluded) {
                        md << "Points without a delay:\n\n| load | edge | method | " << swept_label(sweep)
                           << " (V) | reason |\n|---|---|---|---|---|\n";
                        any_excluded = true;
                    }
                    md << "| " << load_name(result.load) << " | " << measure::edge_name(edge) << " | (" << method_name(method)
                       << ") | " << fixed(point->point.swept, 2) << " | " << delay.excluded << " |\n";
                }
            }
        }
    }
    if (any_excluded)
        md << "\n";
    return md.str();
}

}

std::string psij_csv(const PadStudy& study)
{
    std::ostringstream csv;
    csv << "# generated by delaydroop run from ngspice runs of the kit netlist; PSIJ in ps/V, delays and residuals in ps\n";
    csv << "pad,edge,sweep,load,method,route,points,psij_ps_per_v,intercept_ps,span_curvature_ps,band100_nonlinearity_ps,band300_nonlinearity_ps,not_applicable\n";
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (const SweepResult& result : study.sweeps(sweep)) {
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                for (Method method : methods)
                    csv << csv_rows(study.pad.name, result, edge, method_name(method), fit_edge(result, edge, method, Route::Measure),
                                    fit_edge(result, edge, method, Route::Own));
                for (Gate gate : {Gate::N, Gate::P})
                    csv << csv_rows(study.pad.name, result, edge, gate == Gate::N ? "c_ngate" : "c_pgate",
                                    fit_gate(result, edge, gate, Route::Measure), fit_gate(result, edge, gate, Route::Own));
            }
        }
    }
    return csv.str();
}

std::string psij_report(const std::vector<PadStudy>& studies, const std::string& run_id,
                        const std::vector<std::string>& plots, const std::string& plot_folder, const std::string& other_parts)
{
    std::ostringstream md;
    md << "# PSIJ of the sg13g2_io output pads\n\n";
    md << "Generated by `delaydroop run`. ";
    std::size_t decks = 0;
    std::size_t cached = 0;
    for (const PadStudy& study : studies) {
        for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
            for (const SweepResult& result : study.sweeps(sweep)) {
                ++decks;
                cached += result.from_cache ? 1 : 0;
            }
        }
    }
    md << "Run " << run_id << " of " << studies.size() << (studies.size() == 1 ? " pad" : " pads") << ", " << decks
       << (decks == 1 ? " sweep deck, " : " sweep decks, ") << cached << " of them taken from the run cache, which is keyed by the content of each deck, "
          "its inputs and the ngspice version. Every figure below comes from those ngspice runs of the kit netlists at the typical corner "
          "(mos_tt, res_typ, cap_typ, dio_tt, 25 C).\n\n"
          "Delays run from c2p through vss + 0.5 (vdd - vss) to the pad or gate threshold of each method. Method (a) holds the "
          "mid-swing level of the nominal point for the whole sweep. Method (b) holds that level's fraction of iovss to iovdd. "
          "Method (c) takes each pre-driver gate (ngate, pgate) at 50 % of its own swing at each point, and the edge's delay is the "
          "mean of the two gates. PSIJ is the least-squares slope of delay against the swept voltage over the points where a pad "
          "threshold lies within 20 % to 80 % of the swing, and a fit needs five points covering half of the span. The VDDQ sweep "
          "moves iovdd from 2.55 V to 4.05 V. The VSS sweep moves vss and iovss together from -0.25 V to +0.25 V with vdd 1.2 V "
          "above them and iovdd, the loads and the fixed rail on board ground. Points above 3.6 V exceed the thick-oxide rating "
          "and were simulated as the study did.\n\n";

    for (const PadStudy& study : studies) {
        md << "## " << study.pad.name << "\n\n";
        md << sweep_tables(study.vddq, Sweep::Vddq);
        for (const SweepResult& sweep : study.vddq) {
            if (sweep.load == Load::Var) {
                LevelFigure level = var_level_figure(sweep);
                md << "Settled high level into the var load: worst " << fixed(level.worst_mv, 5)
                   << " mV from the swept VDDQ, at " << fixed(level.at_iovdd, 2) << " V.\n\n";
            }
        }
        md << sweep_tables(study.vss, Sweep::Vss);
        for (const std::string& plot : plots) {
            if (plot.rfind(study.pad.name + "_", 0) == 0)
                md << "![" << plot << "](" << plot_folder << plot << ")\n\n";
        }
    }

    md << other_parts;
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

std::string panel_script(const std::vector<SweepResult>& sweeps, Edge edge, Method method, const std::string& data_file)
{
    std::ostringstream script;
    Sweep sweep = sweeps.empty() ? Sweep::Vddq : sweeps.front().sweep;
    double nominal = sweeps.empty() ? 3.3 : sweeps.front().nominal;
    script << "set title '" << (edge == Edge::Rise ? "pull-up (rise)" : "pull-down (fall)") << ", method (" << method_name(method)
           << ")'\n";

    // data sets are picked by name, because gnuplot does not count an empty one in its index
    std::vector<std::string> terms;
    for (const SweepResult& result : sweeps) {
        std::string load = load_name(result.load);
        std::string line_type = std::to_string(static_cast<int>(result.load) + 1);
        EdgeFits fits = fit_edge(result, edge, method, Route::Measure);
        if (fits.span.points == 0)
            continue;
        terms.push_back("'" + data_file + "' index '" + load + "' using 1:2 with linespoints linetype " + line_type + " title '" + load + "'");
        if (fits.span.applicable)
            terms.push_back("'" + data_file + "' index 'fit " + load + "' using 1:2 with lines linetype " + line_type + " dashtype 3 notitle");
    }
    if (terms.empty()) {
        script << "set label 1 'no point has a method (" << method_name(method) << ") delay' at graph 0.5, 0.5 center\n"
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

std::string plot_script(const PadStudy& study, Sweep sweep, const std::vector<std::vector<std::string>>& data_files,
                        const std::string& image_file, const std::string& run_id)
{
    const std::vector<SweepResult>& sweeps = study.sweeps(sweep);
    bool svg = image_file.size() > 4 && image_file.compare(image_file.size() - 4, 4, ".svg") == 0;
    std::ostringstream script;
    script << (svg ? "set terminal svg size 1200,760 font 'Helvetica,11'\n" : "set terminal pngcairo size 1200,760 font ',9'\n")
           << "set output '" << image_file << "'\n"
           << "set multiplot layout 2,3 title '" << study.pad.name << ", " << swept_label(sweep) << " sweep, run " << run_id
           << "' noenhanced\n"
           << "set xlabel '" << swept_label(sweep) << " (V)'\nset ylabel 'delay (ps)'\nset grid\nset key top left\n";
    if (sweep == Sweep::Vddq)
        script << "set arrow 1 from 3.6, graph 0 to 3.6, graph 1 nohead dashtype 2 linecolor 'gray40'\n";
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

std::string plot_sweep(const PadStudy& study, Sweep sweep, const std::string& folder, const std::string& run_id)
{
    std::string stem = study.pad.name + "_" + sweep_name(sweep);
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
    write_file(folder + "/" + stem + ".gp", plot_script(study, sweep, data_files, folder + "/" + stem + ".png", run_id)
                                                 + plot_script(study, sweep, data_files, folder + "/" + stem + ".svg", run_id));

    if (std::system("command -v gnuplot >/dev/null 2>&1") != 0)
        throw Error("gnuplot is not installed; the plots of build/report need it (apt-get install gnuplot-nox)");
    std::string command = "gnuplot '" + folder + "/" + stem + ".gp' 2>&1";
    if (std::system(command.c_str()) != 0)
        throw Error("gnuplot failed on " + folder + "/" + stem + ".gp");
    return stem;
}

}

#include "study/report.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "study/difference.h"
#include "study/figures.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace dd::study {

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
                                   + fixed(point->point.swept, 2) + " | " + delay.excluded + " |\n"});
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

std::string psij_report(const std::vector<PadStudy>& studies, const std::string& run_id,
                        const std::vector<std::string>& plots, const std::string& plot_folder, const std::string& other_parts)
{
    std::ostringstream md;
    md << "# PSIJ of the sg13g2_io output pads\n\n";
    md << "Generated by `delaydroop run`. ";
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
          "its inputs and the ngspice version. Every figure below comes from those ngspice runs of the kit netlists at the typical corner "
          "(mos_tt, res_typ, cap_typ, dio_tt, 25 C).\n\n"
          "Delays run from c2p through vss + 0.5 (vdd - vss) to the pad or gate threshold of each method. Method (a) holds the "
          "mid-swing level of the nominal point for the whole sweep. Method (b) holds that level's fraction of iovss to iovdd. "
          "Method (c) takes each pre-driver gate (ngate, pgate) at 50 % of its own swing at each point, and the edge's delay is the "
          "mean of the two gates. Method (d) is the transistor-level delay less the delay of the pad's IBIS model played back in "
          "ngspice into the same load at the same point, both taken at the threshold of (a) for (d-a) or of (b) for (d-b). "
          "The IBIS tables are taken at nominal supply and hold no pre-driver, so (d) estimates the pre-driver part of the PSIJ, "
          "as proposed in \"Output Buffer PSIJ Analysis\", slide \"Conclusions\". A point has a (d) delay only where both runs "
          "have one, and the IBIS (a) and IBIS (b) rows give the slope of the playback itself. "
          "PSIJ is the least-squares slope of delay against the swept voltage over the points where a pad "
          "threshold lies within 20 % to 80 % of the swing, and a fit needs five points covering half of the span. The VDDQ sweep "
          "moves iovdd from 2.55 V to 4.05 V. The VSS sweep moves vss and iovss together from -0.25 V to +0.25 V with vdd 1.2 V "
          "above them and iovdd, the loads and the fixed rail on board ground. Points above 3.6 V exceed the thick-oxide rating "
          "and were simulated as the study did.\n\n";

    for (const PadStudy& study : studies) {
        md << "## " << study.pad.name << "\n\n";
        md << sweep_tables(study, Sweep::Vddq);
        for (const SweepResult& sweep : study.vddq) {
            if (sweep.load == Load::Var) {
                LevelFigure level = var_level_figure(sweep);
                md << "Settled high level into the var load: worst " << fixed(level.worst_mv, 5)
                   << " mV from the swept VDDQ, at " << fixed(level.at_iovdd, 2) << " V.\n\n";
            }
        }
        md << sweep_tables(study, Sweep::Vss);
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

std::string plot_script(const PadStudy& study, Sweep sweep, const std::vector<std::vector<std::string>>& data_files,
                        const std::string& image_file, const std::string& run_id)
{
    const std::vector<SweepResult>& sweeps = study.sweeps(sweep);
    std::ostringstream script;
    script << terminal(image_file, 1200, 760) << "set output '" << image_file << "'\n"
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
        text += "set arrow 1 from 3.6, graph 0 to 3.6, graph 1 nohead dashtype 2 linecolor 'gray40'\n";
    return text;
}

}

std::string playback_plot_script(const PadStudy& study, Sweep sweep, Edge edge, const PlaybackPlotFiles& files,
                                 const std::string& image_file, const std::string& run_id)
{
    double nominal = nominal_of(study, sweep);
    std::ostringstream script;

    // one script file draws several images, so each starts from gnuplot's defaults
    script << "reset\n" << terminal(image_file, 1200, 520) << "set output '" << image_file << "'\n"
           << "set multiplot layout 1,2 title '" << study.pad.name << ", " << swept_label(sweep) << " sweep, " << edge_label(edge)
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

std::string difference_plot_script(const PadStudy& study, Sweep sweep, Edge edge, const PlaybackPlotFiles& files,
                                   const std::string& image_file, const std::string& run_id)
{
    double nominal = nominal_of(study, sweep);
    std::ostringstream script;
    script << "reset\n" << terminal(image_file, 900, 620) << "set output '" << image_file << "'\n"
           << "set title '" << study.pad.name << ", " << swept_label(sweep) << " sweep, " << edge_label(edge)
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

std::vector<std::string> plot_playback(const PadStudy& study, Sweep sweep, const std::string& folder, const std::string& run_id)
{
    bool played = !study.ibis(sweep).empty();
    bool differenced = !study.difference(sweep).empty();
    if (!played && !differenced)
        return {};

    std::string base = study.pad.name + "_" + sweep_name(sweep);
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
                script += playback_plot_script(study, sweep, edge, files, folder + "/" + stem + extension, run_id);
            stems.push_back(stem);
        }
        if (differenced) {
            std::string stem = base + "_" + measure::edge_name(edge) + "_minus_ibis";
            for (const char* extension : {".png", ".svg"})
                script += difference_plot_script(study, sweep, edge, files, folder + "/" + stem + extension, run_id);
            stems.push_back(stem);
        }
    }
    write_file(folder + "/" + base + "_ibis.gp", script);
    run_gnuplot(folder + "/" + base + "_ibis.gp");
    return stems;
}

}

#include "study/psij_csv.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

namespace dd::study {

using bench::EdgeFits;
using bench::MethodDelay;
using bench::PointResult;
using bench::Route;
using bench::SweepResult;
using bench::load_name;
using bench::sweep_loads;
using bench::sweep_name;

namespace {

using measure::Edge;

const char* const psij_header = "pad,sweep,edge,load,method,points,psij_ps_per_v,intercept_ps,span_worst_residual_ps,"
                                "band100_nonlinearity_ps,band300_nonlinearity_ps,run,not_applicable";
constexpr std::size_t psij_columns = 13;

const char* const residuals_header = "pad,sweep,edge,load,method,swept_v,delay_ps,residual_ps,run,not_applicable";

std::string quoted(const std::string& text)
{
    std::string out = "\"";
    for (char c : text) {
        if (c == '"')
            out += '"';
        out += c;
    }
    return out + "\"";
}

// a run id lands in every row, so it must be one plain field
void check_run_id(const std::string& run_id)
{
    if (run_id.empty() || run_id.find_first_of(",\"\r\n") != std::string::npos)
        throw Error("run id '" + run_id + "' cannot name the run in a CSV column");
}

std::string cell(const measure::Fit& fit, double value)
{
    return fit.applicable ? fixed(value, 3) : "n/a";
}

std::string reasons(const EdgeFits& fits)
{
    std::vector<std::string> parts;
    if (!fits.span.applicable)
        parts.push_back("span: " + fits.span.reason);
    if (!fits.band100.applicable)
        parts.push_back("band 100 mV: " + fits.band100.reason);
    if (!fits.band300.applicable)
        parts.push_back("band 300 mV: " + fits.band300.reason);
    std::string text;
    for (const std::string& part : parts)
        text += (text.empty() ? "" : "; ") + part;
    return text;
}

std::string not_played_back(Sweep sweep, Load load)
{
    return std::string("the ") + sweep_name(sweep) + " sweep into the " + load_name(load) + " load was not played back";
}

std::string row_key(const std::string& pad, Sweep sweep, Load load, Edge edge, StudyMethod method)
{
    return pad + "," + sweep_name(sweep) + "," + measure::edge_name(edge) + "," + load_name(load) + "," + study_method_name(method);
}

// fields of one CSV line; a quoted field may hold commas and doubled quotes
std::vector<std::string> fields_of(const std::string& line, const std::string& path, int number)
{
    std::vector<std::string> fields;
    std::size_t at = 0;
    while (true) {
        std::string field;
        if (at < line.size() && line[at] == '"') {
            ++at;
            while (true) {
                if (at >= line.size())
                    throw ParseError(path, number, "a quoted field is not closed");
                if (line[at] == '"') {
                    if (at + 1 < line.size() && line[at + 1] == '"') {
                        field += '"';
                        at += 2;
                        continue;
                    }
                    ++at;
                    break;
                }
                field += line[at++];
            }
            if (at < line.size() && line[at] != ',')
                throw ParseError(path, number, "text follows a quoted field");
        } else {
            std::size_t end = line.find(',', at);
            if (end == std::string::npos)
                end = line.size();
            field = line.substr(at, end - at);
            if (field.find('"') != std::string::npos)
                throw ParseError(path, number, "a quote inside an unquoted field '" + field + "'");
            at = end;
        }
        fields.push_back(field);
        if (at >= line.size())
            return fields;
        ++at;
    }
}

// a decimal number as fixed() writes it, or n/a
std::optional<double> figure_of(const std::string& text, const char* column, const std::string& path, int number)
{
    static const std::regex decimal(R"([-+]?[0-9]+(\.[0-9]+)?)");
    if (text == "n/a")
        return std::nullopt;
    double value = std::regex_match(text, decimal) ? std::strtod(text.c_str(), nullptr) : NAN;
    if (!std::isfinite(value))
        throw ParseError(path, number, std::string(column) + " '" + text + "' is neither a number nor n/a");
    return value;
}

Sweep sweep_of(const std::string& text, const std::string& path, int number)
{
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        if (text == sweep_name(sweep))
            return sweep;
    }
    throw ParseError(path, number, "unknown sweep '" + text + "' (vddq or vss)");
}

Edge edge_of(const std::string& text, const std::string& path, int number)
{
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        if (text == measure::edge_name(edge))
            return edge;
    }
    throw ParseError(path, number, "unknown edge '" + text + "' (rise or fall)");
}

Load load_of(const std::string& text, Sweep sweep, const std::string& path, int number)
{
    for (Load load : sweep_loads(sweep)) {
        if (text == load_name(load))
            return load;
    }
    throw ParseError(path, number, "unknown load '" + text + "' for the " + sweep_name(sweep) + " sweep");
}

StudyMethod method_of(const std::string& text, const std::string& path, int number)
{
    for (StudyMethod method : study_methods) {
        if (text == study_method_name(method))
            return method;
    }
    throw ParseError(path, number, "unknown method '" + text + "' (a, b, c, d-a or d-b)");
}

std::size_t count_of(const std::string& text, const std::string& path, int number)
{
    if (text.empty() || text.size() > 6 || text.find_first_not_of("0123456789") != std::string::npos)
        throw ParseError(path, number, "points '" + text + "' is not a count");
    return static_cast<std::size_t>(std::stoul(text));
}

}

std::string psij_csv(const PadStudy& study, const std::string& run_id)
{
    check_run_id(run_id);
    std::ostringstream csv;
    csv << "# generated by delaydroop run from the .measure delays of its ngspice runs; PSIJ in ps/V, intercept and residuals in ps\n";
    csv << psij_header << "\n";
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (const SweepResult& result : study.sweeps(sweep)) {
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                for (StudyMethod method : study_methods) {
                    csv << row_key(study.pad.name, sweep, result.load, edge, method) << ",";
                    if (!study_sweep(study, sweep, result.load, method)) {
                        csv << "0,n/a,n/a,n/a,n/a,n/a," << run_id << "," << quoted(not_played_back(sweep, result.load)) << "\n";
                        continue;
                    }
                    EdgeFits fits = study_fits(study, sweep, result.load, edge, method, Route::Measure);
                    csv << fits.span.points << "," << cell(fits.span, fits.span.slope) << "," << cell(fits.span, fits.span.intercept)
                        << "," << cell(fits.span, fits.span.worst_residual) << "," << cell(fits.band100, fits.band100.worst_residual)
                        << "," << cell(fits.band300, fits.band300.worst_residual) << "," << run_id << "," << quoted(reasons(fits))
                        << "\n";
                }
            }
        }
    }
    return csv.str();
}

std::vector<PsijRow> read_psij_csv(const std::string& path)
{
    if (!file_exists(path))
        throw Error(path + ": no such file");
    std::vector<std::string> lines = split_lines(read_file(path));

    std::vector<PsijRow> rows;
    std::set<std::string> keys;
    bool header = false;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        int number = static_cast<int>(i + 1);
        std::string line = lines[i];
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (!header) {
            if (!line.empty() && line[0] == '#')
                continue;
            if (line != psij_header)
                throw ParseError(path, number, "expected the header '" + std::string(psij_header) + "'");
            header = true;
            continue;
        }

        std::vector<std::string> fields = fields_of(line, path, number);
        if (fields.size() != psij_columns)
            throw ParseError(path, number, "expected " + std::to_string(psij_columns) + " columns, got " + std::to_string(fields.size()));

        PsijRow row;
        row.pad = fields[0];
        row.sweep = sweep_of(fields[1], path, number);
        row.edge = edge_of(fields[2], path, number);
        row.load = load_of(fields[3], row.sweep, path, number);
        row.method = method_of(fields[4], path, number);
        row.points = count_of(fields[5], path, number);
        row.slope = figure_of(fields[6], "psij_ps_per_v", path, number);
        row.intercept = figure_of(fields[7], "intercept_ps", path, number);
        row.span_residual = figure_of(fields[8], "span_worst_residual_ps", path, number);
        row.band100 = figure_of(fields[9], "band100_nonlinearity_ps", path, number);
        row.band300 = figure_of(fields[10], "band300_nonlinearity_ps", path, number);
        row.run = fields[11];
        row.not_applicable = fields[12];

        if (row.pad.empty() || row.run.empty())
            throw ParseError(path, number, "the pad and the run must be named");
        if (!rows.empty() && (row.pad != rows.front().pad || row.run != rows.front().run))
            throw ParseError(path, number, "row of " + row.pad + ", run " + row.run + " in the file of " + rows.front().pad + ", run "
                                               + rows.front().run);
        if (row.slope.has_value() != row.intercept.has_value() || row.slope.has_value() != row.span_residual.has_value())
            throw ParseError(path, number, "the slope, intercept and worst residual of one span fit must all be numbers or all n/a");
        bool any_missing = !row.slope || !row.band100 || !row.band300;
        if (any_missing == row.not_applicable.empty())
            throw ParseError(path, number, any_missing ? "an n/a figure without its reason" : "a reason but no n/a figure");
        if (!keys.insert(row_key(row.pad, row.sweep, row.load, row.edge, row.method)).second)
            throw ParseError(path, number, "second row of " + row_key(row.pad, row.sweep, row.load, row.edge, row.method));
        rows.push_back(row);
    }
    if (!header)
        throw ParseError(path, static_cast<int>(lines.size()) + 1, "no header line");
    if (rows.empty())
        throw ParseError(path, static_cast<int>(lines.size()) + 1, "no rows below the header");
    return rows;
}

std::string residuals_csv(const PadStudy& study, const std::string& run_id)
{
    check_run_id(run_id);
    std::ostringstream csv;
    csv << "# generated by delaydroop run; residuals from the span fit of the .measure delays, in ps\n";
    csv << residuals_header << "\n";
    for (Sweep sweep : {Sweep::Vddq, Sweep::Vss}) {
        for (const SweepResult& result : study.sweeps(sweep)) {
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                for (StudyMethod method : study_methods) {
                    const SweepResult* run = study_sweep(study, sweep, result.load, method);
                    if (!run)
                        continue;
                    measure::Fit span = study_fits(study, sweep, result.load, edge, method, Route::Measure).span;

                    // the points of the fit in its input order, as fit_edge takes them
                    std::vector<std::pair<double, double>> points;
                    for (const PointResult& point : run->points) {
                        const MethodDelay& delay = (edge == Edge::Rise ? point.rise : point.fall).method(delay_method(method));
                        if (delay.excluded.empty() && delay.meas)
                            points.push_back({point.point.swept, *delay.meas * 1e12});
                    }
                    if (span.applicable && span.residuals.size() != points.size())
                        throw Error(row_key(study.pad.name, sweep, result.load, edge, method) + ": the span fit holds "
                                    + std::to_string(span.residuals.size()) + " residuals for " + std::to_string(points.size())
                                    + " points");

                    std::vector<std::size_t> order(points.size());
                    for (std::size_t i = 0; i < order.size(); ++i)
                        order[i] = i;
                    std::stable_sort(order.begin(), order.end(),
                                     [&](std::size_t a, std::size_t b) { return points[a].first < points[b].first; });
                    for (std::size_t i : order) {
                        csv << row_key(study.pad.name, sweep, result.load, edge, method) << "," << spice_number(points[i].first) << ","
                            << fixed(points[i].second, 3) << "," << (span.applicable ? fixed(span.residuals[i], 3) : "n/a") << ","
                            << run_id << "," << quoted(span.applicable ? "" : "span: " + span.reason) << "\n";
                    }
                }
            }
        }
    }
    return csv.str();
}

}

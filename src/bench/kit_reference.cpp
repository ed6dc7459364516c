#include "bench/kit_reference.h"

#include "bench/costs.h"
#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "spice/runner.h"
#include "spice/waveform.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <future>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace dd::bench {

using measure::Edge;

namespace {

const double infinity = std::numeric_limits<double>::infinity();
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

Edge other(Edge edge)
{
    return edge == Edge::Rise ? Edge::Fall : Edge::Rise;
}

// line format of liberty_tables.py

double parse_number(const std::string& word, const std::string& origin, int line)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || end != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value))
        throw ParseError(origin, line, "'" + word + "' is not a finite number");
    return value;
}

std::vector<double> parse_numbers(const std::vector<std::string>& words, const std::string& origin, int line)
{
    if (words.size() < 2)
        throw ParseError(origin, line, words.front() + " holds no number");
    std::vector<double> values;
    for (std::size_t i = 1; i < words.size(); ++i)
        values.push_back(parse_number(words[i], origin, line));
    return values;
}

void check_index(const std::vector<double>& index, const std::string& what, const std::string& origin, int line)
{
    for (std::size_t i = 0; i < index.size(); ++i) {
        if (index[i] <= 0 || (i > 0 && index[i] <= index[i - 1]))
            throw ParseError(origin, line, what + " must be positive and rise strictly");
    }
}

// the c2p edge that makes the pad's edge, by the arc's timing_sense
Edge input_edge(const KitTables& tables, Edge edge)
{
    return tables.timing_sense == "negative_unate" ? other(edge) : edge;
}

// the deck's levels and ramp of one edge, in volts and seconds
struct Stimulus {
    Edge input = Edge::Rise;
    double v_start = 0;      // c2p before the ramp
    double v_end = 0;
    double v_input = 0;      // c2p at input_threshold_pct
    double v_output = 0;     // pad at output_threshold_pct
    double v_near = 0;       // first slew threshold the pad crosses
    double v_far = 0;
    double ramp_scale = 0;   // full ramp over the grid's input transition
};

// thresholds are taken against the rails of the library's voltage_map, vss to vdd at c2p and
// iovss to iovdd at the pad, because a pad into a capacitor settles at its rails
Stimulus stimulus(const KitTables& tables, Edge edge, const Supplies& supplies)
{
    Stimulus out;
    out.input = input_edge(tables, edge);
    bool input_rises = out.input == Edge::Rise;
    out.v_start = input_rises ? 0 : supplies.vdd;
    out.v_end = input_rises ? supplies.vdd : 0;
    out.v_input = supplies.vdd * (input_rises ? tables.input_threshold_pct_rise : tables.input_threshold_pct_fall) / 100;

    double lower_in = input_rises ? tables.slew_lower_threshold_pct_rise : tables.slew_lower_threshold_pct_fall;
    double upper_in = input_rises ? tables.slew_upper_threshold_pct_rise : tables.slew_upper_threshold_pct_fall;

    // Liberty: the time between the slew thresholds is the table's transition times the derate
    out.ramp_scale = tables.slew_derate_from_library / ((upper_in - lower_in) / 100);

    if (edge == Edge::Rise) {
        out.v_output = supplies.iovdd * tables.output_threshold_pct_rise / 100;
        out.v_near = supplies.iovdd * tables.slew_lower_threshold_pct_rise / 100;
        out.v_far = supplies.iovdd * tables.slew_upper_threshold_pct_rise / 100;
    } else {
        out.v_output = supplies.iovdd * tables.output_threshold_pct_fall / 100;
        out.v_near = supplies.iovdd * tables.slew_upper_threshold_pct_fall / 100;
        out.v_far = supplies.iovdd * tables.slew_lower_threshold_pct_fall / 100;
    }
    return out;
}

// the maximum step is the stop time over 2000 (10 ps at the first 20 ns stop), so a doubled
// round keeps 2000 steps a record
double max_step(double stop)
{
    return stop / 2000;
}

// .measure prints seven digits, so the two routes agree to a few parts in 1e7
void check_agree(double by_measure, double own, const std::string& what, const std::string& job)
{
    if (std::fabs(by_measure - own) > 1e-6 * std::fabs(own) + 1e-15)
        throw Error(job + ": " + what + " is " + spice_number(by_measure) + " by .measure but " + spice_number(own)
                    + " by the own crossing code");
}

std::string shell_quote(const std::string& text)
{
    std::string out = "'";
    for (char c : text) {
        if (c == '\'')
            out += "'\\''";
        else
            out += c;
    }
    return out + "'";
}

std::string trimmed(std::string text)
{
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back())))
        text.pop_back();
    return text;
}

std::string nanoseconds(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", seconds * 1e9);
    return text;
}

std::string point_name(const KitPoint& point, Edge edge)
{
    return std::string(measure::edge_name(edge)) + " " + point.label();
}

}

// reader

KitTables parse_kit_tables(const std::string& text, const std::string& origin)
{
    KitTables tables;
    std::map<std::string, double*> scalars = {
        {"time_unit", &tables.time_unit},
        {"capacitive_load_unit", &tables.capacitive_load_unit},
        {"input_threshold_pct_rise", &tables.input_threshold_pct_rise},
        {"input_threshold_pct_fall", &tables.input_threshold_pct_fall},
        {"output_threshold_pct_rise", &tables.output_threshold_pct_rise},
        {"output_threshold_pct_fall", &tables.output_threshold_pct_fall},
        {"slew_lower_threshold_pct_rise", &tables.slew_lower_threshold_pct_rise},
        {"slew_upper_threshold_pct_rise", &tables.slew_upper_threshold_pct_rise},
        {"slew_lower_threshold_pct_fall", &tables.slew_lower_threshold_pct_fall},
        {"slew_upper_threshold_pct_fall", &tables.slew_upper_threshold_pct_fall},
        {"slew_derate_from_library", &tables.slew_derate_from_library},
    };
    std::map<std::string, LibertyTable*> table_slots = {
        {"cell_rise", &tables.cell_rise},
        {"rise_transition", &tables.rise_transition},
        {"cell_fall", &tables.cell_fall},
        {"fall_transition", &tables.fall_transition},
    };
    std::map<std::string, int> seen;
    LibertyTable* table = nullptr;
    std::set<std::string> table_parts;

    std::istringstream stream(text);
    std::string raw;
    int line = 0;
    while (std::getline(stream, raw)) {
        ++line;
        std::vector<std::string> words = split_words(raw);
        if (words.empty())
            throw ParseError(origin, line, "empty line");
        const std::string& key = words.front();

        if (table) {
            if (key == "variables") {
                if (words.size() != 3 || words[1] != "input_net_transition" || words[2] != "total_output_net_capacitance")
                    throw ParseError(origin, line, table->name + " must be indexed by input_net_transition, then "
                                     "total_output_net_capacitance");
            } else if (key == "index_1" || key == "index_2") {
                std::vector<double> index = parse_numbers(words, origin, line);
                check_index(index, key + " of " + table->name, origin, line);
                (key == "index_1" ? table->index_1 : table->index_2) = index;
            } else if (key == "values") {
                if (!table_parts.count("index_1") || !table_parts.count("index_2"))
                    throw ParseError(origin, line, "values of " + table->name + " come before its indices");
                std::vector<double> row = parse_numbers(words, origin, line);
                if (row.size() != table->index_2.size())
                    throw ParseError(origin, line, table->name + " row holds " + std::to_string(row.size())
                                     + " values, index_2 has " + std::to_string(table->index_2.size()));
                if (table->values.size() == table->index_1.size())
                    throw ParseError(origin, line, table->name + " has more rows than index_1 has entries");
                table->values.push_back(row);
                continue;
            } else if (key == "end") {
                for (const char* part : {"variables", "index_1", "index_2"}) {
                    if (!table_parts.count(part))
                        throw ParseError(origin, line, table->name + " has no " + part);
                }
                if (table->values.size() != table->index_1.size())
                    throw ParseError(origin, line, table->name + " has " + std::to_string(table->values.size())
                                     + " rows, index_1 has " + std::to_string(table->index_1.size()));
                table = nullptr;
                continue;
            } else {
                throw ParseError(origin, line, "'" + key + "' inside table " + table->name);
            }
            if (!table_parts.insert(key).second)
                throw ParseError(origin, line, key + " repeated in table " + table->name);
            continue;
        }

        if (seen[key]++ && key != "table")
            throw ParseError(origin, line, key + " repeated");
        if (key == "liberty") {
            if (words.size() < 2)
                throw ParseError(origin, line, "liberty names no file");
            tables.liberty = trimmed(raw.substr(raw.find(key) + key.size() + 1));
        } else if (key == "cell" || key == "timing_sense") {
            if (words.size() != 2)
                throw ParseError(origin, line, key + " needs exactly one word");
            if (key == "cell")
                tables.cell = words[1];
            else if (words[1] != "positive_unate" && words[1] != "negative_unate")
                throw ParseError(origin, line, "timing_sense " + words[1] + " is not positive_unate or negative_unate");
            else
                tables.timing_sense = words[1];
        } else if (scalars.count(key)) {
            if (words.size() != 2)
                throw ParseError(origin, line, key + " needs exactly one number");
            double value = parse_number(words[1], origin, line);
            if (value <= 0)
                throw ParseError(origin, line, key + " must be positive");
            if (key.find("_pct_") != std::string::npos && value >= 100)
                throw ParseError(origin, line, key + " must lie below 100 %");
            *scalars[key] = value;
        } else if (key == "table") {
            if (words.size() != 2 || !table_slots.count(words[1]))
                throw ParseError(origin, line, "table must name cell_rise, rise_transition, cell_fall or fall_transition");
            if (seen["table " + words[1]]++)
                throw ParseError(origin, line, "table " + words[1] + " repeated");
            table = table_slots[words[1]];
            table->name = words[1];
            table_parts.clear();
        } else {
            throw ParseError(origin, line, "unknown keyword '" + key + "'");
        }
    }

    int end = line + 1;
    if (table)
        throw ParseError(origin, end, "table " + table->name + " has no end");
    for (const char* key : {"liberty", "cell", "timing_sense"}) {
        if (!seen[key])
            throw ParseError(origin, end, std::string("no ") + key + " line");
    }
    for (const auto& [key, slot] : scalars) {
        if (!seen[key])
            throw ParseError(origin, end, "no " + key + " line");
    }
    for (const auto& [name, slot] : table_slots) {
        if (!seen["table " + name])
            throw ParseError(origin, end, "no table " + name);
    }
    if (tables.slew_lower_threshold_pct_rise >= tables.slew_upper_threshold_pct_rise
        || tables.slew_lower_threshold_pct_fall >= tables.slew_upper_threshold_pct_fall)
        throw ParseError(origin, end, "a slew lower threshold is not below its upper threshold");
    return tables;
}

KitTables read_kit_tables(const std::string& liberty, const std::string& cell, const std::string& build_dir)
{
    std::string python = build_dir + "/venv/bin/python";
    if (!file_exists(python))
        throw Error("the Liberty reader needs " + python + ", which is missing; run make venv"
                    + (build_dir == "build" ? std::string() : " BUILD=" + build_dir));
    std::string script = project_root() + "/src/bench/liberty_tables.py";
    if (!file_exists(script))
        throw Error("the Liberty reader " + script + " is missing");

    // a name of its own for each call, because tests and benches read the same cell at once
    static std::atomic<int> calls{0};
    fs::path folder = fs::path(build_dir) / "kit";
    fs::create_directories(folder / "cache");
    std::string stem = (folder / cell).string();
    std::string unique = "." + std::to_string(getpid()) + "." + std::to_string(calls++);
    std::string output = stem + unique + ".out";
    std::string errors = stem + unique + ".err";

    // the reader takes about a second a cell to parse the Liberty file, so its output is kept
    // under the hash of the Liberty text, the reader, the pinned packages and the cell
    std::string requirements = build_dir + "/venv/requirements.txt";
    std::string framed = "liberty\n" + read_file(liberty) + "\nreader\n" + read_file(script) + "\npackages\n"
                         + (file_exists(requirements) ? read_file(requirements) : std::string("none")) + "\ncell\n" + cell + "\n";
    std::string cached = (folder / "cache" / spice::sha256_hex(framed)).string();
    if (file_exists(cached)) {
        try {
            KitTables tables = parse_kit_tables(read_file(cached), cached);
            if (tables.cell == cell)
                return tables;
            std::cerr << cached << " holds cell " << tables.cell << ", not " << cell << ", so the Liberty file is read again\n";
        } catch (const Error& error) {
            std::cerr << "the kept Liberty tables cannot be read, so the Liberty file is read again: " << error.what() << "\n";
        }
    }

    std::string command = shell_quote(python) + " " + shell_quote(script) + " " + shell_quote(liberty) + " "
                          + shell_quote(cell) + " >" + shell_quote(output) + " 2>" + shell_quote(errors);
    int status = std::system(command.c_str());
    std::string message = file_exists(errors) ? trimmed(read_file(errors)) : "";
    std::error_code ignored;
    fs::remove(errors, ignored);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        fs::remove(output, ignored);
        throw Error("reading the c2p to pad tables of " + cell + " from " + liberty + " failed: "
                    + (message.empty() ? "liberty_tables.py exited with status " + std::to_string(status) : message));
    }

    KitTables tables = parse_kit_tables(read_file(output), output);
    if (tables.cell != cell)
        throw Error(output + " holds cell " + tables.cell + ", not " + cell);
    fs::rename(output, cached);
    return tables;
}

// settling and figures

bool kit_settled(double at_stop, double start_level, double end_level)
{
    return measure::settled(end_level, at_stop, end_level - start_level);
}

double median(std::vector<double> values)
{
    if (values.empty())
        throw Error("median of no values");
    for (double value : values) {
        if (std::isnan(value))
            throw Error("median of a value that is not a number");
    }
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    if (values.size() % 2)
        return values[middle];
    if (std::isinf(values[middle - 1]) || std::isinf(values[middle]))
        return values[middle];
    return 0.5 * (values[middle - 1] + values[middle]);
}

double kit_edge_figure(double median_delay_pct, double median_transition_pct, bool every_point_complete)
{
    if (!every_point_complete)
        return infinity;
    return std::max(median_delay_pct, median_transition_pct);
}

std::string KitPoint::label() const
{
    char text[64];
    std::snprintf(text, sizeof text, "%g ns, %g pF", input_transition * 1e9, load * 1e12);
    return text;
}

void summarize(KitEdge& edge)
{
    if (edge.points.empty())
        throw Error(std::string("the kit reference's ") + measure::edge_name(edge.edge) + " edge has no point");
    std::vector<double> delay_errors;
    std::vector<double> transition_errors;
    bool complete = true;
    edge.unsettled = 0;
    for (const KitPoint& point : edge.points) {
        delay_errors.push_back(point.delay ? std::fabs(point.delay_error_pct) : infinity);
        transition_errors.push_back(point.transition ? std::fabs(point.transition_error_pct) : infinity);
        if (!point.settled)
            ++edge.unsettled;
        complete = complete && point.settled && point.delay && point.transition;
    }
    edge.median_delay_pct = median(delay_errors);
    edge.median_transition_pct = median(transition_errors);
    edge.figure_pct = kit_edge_figure(edge.median_delay_pct, edge.median_transition_pct, complete);
}

// decks

std::vector<KitPoint> kit_grid(const KitTables& tables, Edge edge)
{
    const LibertyTable& delay = tables.delay(edge);
    const LibertyTable& transition = tables.transition(edge);
    if (delay.index_1 != transition.index_1 || delay.index_2 != transition.index_2)
        throw Error(tables.cell + ": " + delay.name + " and " + transition.name + " have different indices");

    std::vector<KitPoint> points;
    for (std::size_t i = 0; i < delay.index_1.size(); ++i) {
        for (std::size_t j = 0; j < delay.index_2.size(); ++j) {
            KitPoint point;
            point.index = static_cast<int>(i * delay.index_2.size() + j);
            point.input_transition = delay.index_1[i] * tables.time_unit;
            point.load = delay.index_2[j] * tables.capacitive_load_unit;
            point.kit_delay = delay.values[i][j] * tables.time_unit;
            point.kit_transition = transition.values[i][j] * tables.time_unit;
            if (point.kit_delay <= 0 || point.kit_transition <= 0)
                throw Error(tables.cell + ": " + delay.name + " or " + transition.name + " is not positive at " + point.label());
            point.delay_error_pct = not_a_number;
            point.transition_error_pct = not_a_number;
            points.push_back(point);
        }
    }
    return points;
}

spice::Job kit_job(const netlist::Pad& pad, const KitTables& tables, Edge edge, const std::vector<int>& indices, double stop,
                   const DeckFiles& files, const Supplies& supplies)
{
    Stimulus levels = stimulus(tables, edge, supplies);
    std::vector<KitPoint> grid = kit_grid(tables, edge);
    const char* sense = edge == Edge::Rise ? "rise" : "fall";

    spice::Job job;
    job.name = pad.name + ".kit." + measure::edge_name(edge) + "." + nanoseconds(stop) + "ns";
    std::string point_template = spice::deck_template("kit_point.sp");
    std::string blocks;
    for (int index : indices) {
        if (index < 0 || index >= static_cast<int>(grid.size()))
            throw Error(job.name + ": no grid point " + std::to_string(index));
        const KitPoint& point = grid[index];
        std::string name = two_digits(index);
        double ramp_end = kit_ramp_start + point.input_transition * levels.ramp_scale;
        blocks += spice::render(point_template,
                                {{"index", name},
                                 {"label", point.label()},
                                 {"load", spice_number(point.load)},
                                 {"v_start", spice_number(levels.v_start)},
                                 {"v_end", spice_number(levels.v_end)},
                                 {"t_ramp_start", spice_number(kit_ramp_start)},
                                 {"t_ramp_end", spice_number(ramp_end)},
                                 {"t_stop", spice_number(stop)},
                                 {"t_max_step", spice_number(max_step(stop))},
                                 {"v_input", spice_number(levels.v_input)},
                                 {"input_sense", levels.input == Edge::Rise ? "rise" : "fall"},
                                 {"past", edge == Edge::Rise ? "gt" : "lt"},
                                 {"v_output", spice_number(levels.v_output)},
                                 {"v_near", spice_number(levels.v_near)},
                                 {"v_far", spice_number(levels.v_far)},
                                 {"sense", sense}},
                                "kit_point.sp");
        blocks += "\n";
        job.outputs.push_back("kit_" + name + ".txt");
    }

    std::string enable = enable_source(pad, supplies);
    const KitPoint& first = grid.at(indices.empty() ? 0 : indices.front());
    job.deck = spice::render(spice::deck_template("kit_edge.sp"),
                             {{"pad", pad.name},
                              {"edge", measure::edge_name(edge)},
                              {"t_stop", nanoseconds(stop) + " ns"},
                              {"iovdd", spice_number(supplies.iovdd)},
                              {"vdd", spice_number(supplies.vdd)},
                              {"v_start", spice_number(levels.v_start)},
                              {"v_end", spice_number(levels.v_end)},
                              {"t_ramp_start", spice_number(kit_ramp_start)},
                              {"t_ramp_end", spice_number(kit_ramp_start + first.input_transition * levels.ramp_scale)},
                              {"enable", enable},
                              {"pad_nodes", netlist::port_list(pad)},
                              {"points", blocks}},
                             "kit_edge.sp");
    job.inputs = files.inputs();

    // the maximum step follows the stop time, so a doubled round costs only about 15 % more a
    // point, as the 40 ns rounds of the 4 mA pads took
    double rounds_doubled = std::max(0.0, std::log2(stop / kit_first_stop));
    job.cost = transient_setup_seconds
               + static_cast<double>(indices.size()) * pad_costs(pad).kit_edge * (1 + 0.15 * rounds_doubled);
    return job;
}

// reading a run

KitPoint read_kit_point(const spice::Result& result, const KitTables& tables, Edge edge, const KitPoint& grid_point,
                        double stop, const Supplies& supplies)
{
    Stimulus levels = stimulus(tables, edge, supplies);
    std::string name = two_digits(grid_point.index);
    std::string where = result.job + " point " + name + " (" + grid_point.label() + ")";

    KitPoint point = grid_point;
    point.stop = stop;
    point.wave = result.output("kit_" + name + ".txt");
    spice::Waveform wave = spice::read_wrdata(point.wave);
    const std::vector<double>& t = wave.time();
    const std::vector<double>& pad = wave.column("v(pad)");
    const std::vector<double>& c2p = wave.column("v(c2p)");
    if (t.size() < 2 || t.back() < stop * (1 - 1e-9))
        throw Error(where + ": the waveform ends before the stop time " + spice_number(stop) + " s");

    point.start_level = pad.front();
    point.at_stop = pad.back();
    check_agree(result.value("last_" + name), point.at_stop, "the pad at the stop time", where);

    std::optional<double> trigger = measure::crossing(t, c2p, levels.v_input, levels.input, 0.0);
    if (!trigger)
        throw Error(where + ": c2p never crosses " + spice_number(levels.v_input) + " V");
    check_agree(result.value("trig_" + name), *trigger, "the c2p crossing", where);

    std::optional<double> target = measure::crossing(t, pad, levels.v_output, edge, *trigger);
    if (target.has_value() != result.has("delay_" + name))
        throw Error(where + ": the pad crosses " + spice_number(levels.v_output) + " V "
                    + (target ? "by the own crossing code but not by .measure" : "by .measure but not by the own crossing code"));
    point.delay.reset();
    point.delay_error_pct = not_a_number;
    if (target) {
        check_agree(result.value("delay_" + name), *target - *trigger, "the delay", where);
        point.delay = *target - *trigger;
        point.delay_error_pct = (*point.delay - point.kit_delay) / point.kit_delay * 100;
    }

    std::optional<double> near = measure::crossing(t, pad, levels.v_near, edge, *trigger);
    std::optional<double> far = measure::crossing(t, pad, levels.v_far, edge, *trigger);
    bool own_slew = near && far;
    if (own_slew != result.has("slew_" + name))
        throw Error(where + ": the pad crosses both slew thresholds "
                    + (own_slew ? "by the own crossing code but not by .measure" : "by .measure but not by the own crossing code"));
    point.transition.reset();
    point.transition_error_pct = not_a_number;
    if (own_slew) {
        check_agree(result.value("slew_" + name), *far - *near, "the time between the slew thresholds", where);
        point.transition = (*far - *near) / tables.slew_derate_from_library;
        point.transition_error_pct = (*point.transition - point.kit_transition) / point.kit_transition * 100;
    }
    return point;
}

// rounds

namespace {

// the doubling rounds of one pad; rise and fall share a round, because the first round gives each
// edge the level the other one starts from
KitReference run_kit_pad(const Kit& kit, const std::string& name, spice::Runner& runner, const std::string& build_dir)
{
    auto slot = [](Edge edge) { return edge == Edge::Rise ? 0 : 1; };
    const netlist::Pad& pad = netlist::find_pad(kit.pads, name);
    KitTables tables = read_kit_tables(kit.supplies.liberty, name, build_dir);
    DeckFiles files = deck_files(name, build_dir, kit.corner);
    KitReference reference;
    reference.pad = name;
    reference.liberty = kit.supplies.liberty;
    std::vector<int> pending[2];
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        KitEdge& result = edge == Edge::Rise ? reference.rise : reference.fall;
        result.edge = edge;
        result.points = kit_grid(tables, edge);
        for (const KitPoint& point : result.points)
            pending[slot(edge)].push_back(point.index);
    }
    const std::vector<KitPoint>& rise = reference.rise.points;
    const std::vector<KitPoint>& fall = reference.fall.points;
    for (std::size_t i = 0; i < rise.size(); ++i) {
        if (rise.size() != fall.size() || rise[i].input_transition != fall[i].input_transition || rise[i].load != fall[i].load)
            throw Error(name + ": the rise and fall tables of the c2p to pad arc have different indices");
    }

    double stop = kit_first_stop;
    for (int round = 0; round < kit_rounds; ++round, stop *= 2) {
        std::vector<spice::Job> jobs;
        std::vector<Edge> edges;
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            if (pending[slot(edge)].empty())
                continue;
            jobs.push_back(kit_job(pad, tables, edge, pending[slot(edge)], stop, files, kit.supplies));
            edges.push_back(edge);
        }
        if (jobs.empty())
            break;
        name_corner(jobs, kit.corner);

        std::vector<spice::Result> results = runner.run_every(jobs);

        for (std::size_t i = 0; i < jobs.size(); ++i) {
            const spice::Result& result = results[i];
            ++reference.runs;
            reference.cached_runs += result.from_cache;
            reference.core_seconds += result.user_seconds;
            KitEdge& edge_result = edges[i] == Edge::Rise ? reference.rise : reference.fall;
            for (int index : pending[slot(edges[i])])
                edge_result.points[index] = read_kit_point(result, tables, edges[i], edge_result.points[index], stop, kit.supplies);
        }

        // each edge ends at the level the opposite edge's run starts from
        if (round == 0) {
            for (std::size_t i = 0; i < reference.rise.points.size(); ++i) {
                reference.rise.points[i].end_level = reference.fall.points[i].start_level;
                reference.fall.points[i].end_level = reference.rise.points[i].start_level;
            }
        }
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            KitEdge& edge_result = edge == Edge::Rise ? reference.rise : reference.fall;
            std::vector<int> still;
            for (int index : pending[slot(edge)]) {
                KitPoint& point = edge_result.points[index];
                point.settled = kit_settled(point.at_stop, point.start_level, point.end_level);
                if (!point.settled)
                    still.push_back(index);
            }
            pending[slot(edge)] = still;
        }
    }

    summarize(reference.rise);
    summarize(reference.fall);
    return reference;
}

}

std::vector<KitReference> run_kit(const Kit& kit, const std::vector<std::string>& pads, spice::Runner& runner,
                                  const std::string& build_dir)
{
    for (const std::string& name : pads)
        netlist::find_pad(kit.pads, name);

    // one thread a pad, so that a pad's next round joins the runner's queue as soon as its own
    // round is in, whatever the other pads are doing
    std::vector<std::future<KitReference>> pad_runs;
    for (const std::string& name : pads) {
        pad_runs.push_back(std::async(std::launch::async,
                                      [&kit, &runner, &build_dir, name] { return run_kit_pad(kit, name, runner, build_dir); }));
    }

    // every pad ends before a failure is thrown, and the failures of all pads are named
    std::vector<KitReference> references;
    std::exception_ptr first;
    std::string failures;
    int failed = 0;
    for (std::future<KitReference>& pad_run : pad_runs) {
        try {
            references.push_back(pad_run.get());
        } catch (const std::exception& error) {
            if (!first)
                first = std::current_exception();
            failures += std::string("\n  ") + error.what();
            ++failed;
        }
    }
    if (failed == 1)
        std::rethrow_exception(first);
    if (failed > 1)
        throw Error("the kit reference failed for " + std::to_string(failed) + " pads:" + failures);
    return references;
}

// output

void print_kit_figures(std::ostream& out, const KitReference& reference)
{
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const KitEdge& result = reference.edge(edge);
        std::string stem = std::string("kit_median_") + measure::edge_name(edge);
        out << stem << "_pct = " << figure_number(result.figure_pct) << "\n";
        out << stem << "_delay_pct = " << figure_number(result.median_delay_pct) << "\n";
        out << stem << "_transition_pct = " << figure_number(result.median_transition_pct) << "\n";
        out << "kit_unsettled_" << measure::edge_name(edge) << " = " << result.unsettled << "\n";
        for (const KitPoint& point : result.points) {
            std::vector<std::string> reasons;
            if (!point.settled)
                reasons.push_back("never settled by " + nanoseconds(point.stop) + " ns");
            if (!point.delay)
                reasons.push_back("no delay");
            if (!point.transition)
                reasons.push_back("no transition");
            if (reasons.empty())
                continue;
            out << "# " << stem << "_pct: " << point_name(point, edge) << ":";
            for (std::size_t i = 0; i < reasons.size(); ++i)
                out << (i ? ", " : " ") << reasons[i];
            out << "\n";
        }
    }
}

std::string kit_report(const std::vector<KitReference>& references)
{
    std::ostringstream out;
    out << "## Kit reference\n\n"
        << "Each pad drives the load and input transition grid of the c2p to pad tables of this corner's "
           "Liberty file, with the library's thresholds. Every edge of every point is a transient of its own, started "
           "from the DC level of the opposite state and run until the pad has settled. An error is ours minus the "
           "kit's over the kit's, and an edge's figure is the larger of the medians of |error| over the delay table "
           "and the transition table. The limit is 25 %.\n\n";

    out << "| pad | edge | median delay error (%) | median transition error (%) | figure (%) | never settled | runs | from the cache | core s of the other runs |\n"
        << "|---|---|---|---|---|---|---|---|---|\n";
    for (const KitReference& reference : references) {
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            const KitEdge& result = reference.edge(edge);
            out << "| " << reference.pad << " | " << measure::edge_name(edge) << " | " << fixed(result.median_delay_pct, 1)
                << " | " << fixed(result.median_transition_pct, 1) << " | "
                << (std::isinf(result.figure_pct) ? "inf" : fixed(result.figure_pct, 1)) << " | " << result.unsettled
                << " | " << reference.runs << " | " << reference.cached_runs << " | " << fixed(reference.core_seconds, 0) << " |\n";
        }
    }

    for (const KitReference& reference : references) {
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            const KitEdge& result = reference.edge(edge);
            out << "\n### " << reference.pad << ", " << measure::edge_name(edge) << " edge\n\n"
                << "| input transition (ns) | load (pF) | kit delay (ns) | delay (ns) | error (%) | kit transition (ns) "
                   "| transition (ns) | error (%) | stop (ns) |\n"
                << "|---|---|---|---|---|---|---|---|---|\n";
            for (const KitPoint& point : result.points) {
                out << "| " << nanoseconds(point.input_transition) << " | " << figure_number(point.load * 1e12) << " | "
                    << fixed(point.kit_delay * 1e9, 4) << " | " << (point.delay ? fixed(*point.delay * 1e9, 4) : "none")
                    << " | " << fixed(point.delay_error_pct, 1) << " | " << fixed(point.kit_transition * 1e9, 4) << " | "
                    << (point.transition ? fixed(*point.transition * 1e9, 4) : "none") << " | "
                    << fixed(point.transition_error_pct, 1) << " | " << nanoseconds(point.stop)
                    << (point.settled ? "" : ", not settled") << " |\n";
            }
        }
    }
    return out.str();
}

}

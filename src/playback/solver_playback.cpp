#include "playback/solver_playback.h"

#include "playback/solver_cache.h"

#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cctype>
#include <cmath>
#include <ctime>
#include <iostream>
#include <mutex>
#include <sstream>
#include <thread>

namespace dd::playback {

namespace {

using measure::Edge;
using bench::Load;
using bench::Method;
using bench::Route;
using bench::SweepPoint;
using bench::SweepResult;
using bench::Timing;

PwlTable iv_table(const std::vector<ibis::IvRow>& rows, const std::string& what)
{
    std::vector<double> voltage;
    std::vector<double> current;
    for (const ibis::IvRow& row : rows) {
        voltage.push_back(row.voltage);
        current.push_back(row.current);
    }
    return PwlTable(voltage, current, what);
}

PwlTable time_table(const Pwl& pwl, const std::string& what)
{
    return PwlTable(pwl.time, pwl.value, what);
}

double thread_cpu_seconds()
{
    timespec now{};
    clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now);
    return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

std::string edge_at(double time, const bench::EdgeTiming& timing)
{
    if (time < timing.rise())
        return "before the rising edge";
    return time < timing.fall() ? "rising edge" : "falling edge";
}

}

double solver_step(const ibis::Model& model)
{
    double spacing = INFINITY;
    for (const std::vector<ibis::Waveform>* waveforms : {&model.rising, &model.falling}) {
        for (const ibis::Waveform& waveform : *waveforms) {
            for (std::size_t i = 1; i < waveform.rows.size(); ++i)
                spacing = std::min(spacing, waveform.rows[i].time - waveform.rows[i - 1].time);
        }
    }
    if (!(spacing > 0) || !std::isfinite(spacing))
        throw Error("the model's V-t tables give no row spacing for the solver's step");
    return spacing / 2;
}

double spice_value(const std::string& text)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(value))
        throw Error("\"" + text + "\" is not a SPICE value");
    std::string suffix(end);
    for (char& c : suffix)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    static const std::pair<const char*, double> scales[] = {{"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
                                                            {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}, {"", 1}};
    for (const auto& [name, scale] : scales) {
        if (suffix == name)
            return value * scale;
    }
    throw Error("\"" + text + "\" has an unknown scale suffix");
}

void add_elements(Circuit& circuit, const std::string& text, const std::string& what)
{
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty() || words.front().front() == '*')
            continue;
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words.front().front())));
        if (words.size() != 4 || (kind != 'r' && kind != 'c' && kind != 'v'))
            throw Error(what + ":" + std::to_string(number) + ": not an R, C or DC V element with two nodes and a value: " + line);
        double value;
        try {
            value = spice_value(words[3]);
        } catch (const Error& error) {
            throw Error(what + ":" + std::to_string(number) + ": " + error.what());
        }
        if (kind == 'r')
            circuit.resistor(words[1], words[2], value);
        else if (kind == 'c')
            circuit.capacitor(words[1], words[2], value);
        else
            circuit.voltage_source(words[1], words[2], value);
    }
}

Circuit playback_circuit(const DeckTables& tables, Load load, const SweepPoint& point, const bench::Supplies& supplies,
                         const bench::EdgeTiming& timing)
{
    Circuit circuit;
    circuit.voltage_source("iovdd", "0", point.iovdd);
    circuit.voltage_source("iovss", "0", point.vss);
    circuit.voltage_source("vss", "0", point.vss);
    circuit.voltage_source("fixed", "0", supplies.iovdd);
    circuit.voltage_source("c2p", "vss",
                           PwlTable({0, timing.rise(), timing.rise() + Timing::ramp, timing.fall(), timing.fall() + Timing::ramp},
                                    {0, 0, supplies.vdd, supplies.vdd, 0}, "c2p"));

    circuit.capacitor("pad", "iovss", tables.c_comp);
    circuit.resistor("pad", "iovss", 1e12);
    circuit.table_current("pad", "iovss", "pad", "iovss", iv_table(tables.pulldown, "[Pulldown]"),
                          time_table(tables.kd, "Kd"));
    circuit.table_current("pad", "iovdd", "iovdd", "pad", iv_table(tables.pullup, "[Pullup]"), time_table(tables.ku, "Ku"));
    circuit.table_current("pad", "iovss", "pad", "iovss", iv_table(tables.gnd_clamp, "[GND Clamp]"));
    circuit.table_current("pad", "iovdd", "iovdd", "pad", iv_table(tables.power_clamp, "[POWER Clamp]"));

    std::string name = std::string("load_") + bench::load_name(load) + ".sp";
    add_elements(circuit, bench::load_element(load, supplies.iovdd), name);
    return circuit;
}

SolvedPoint solve_playback_point(const std::string& pad, const DeckTables& tables, Load load, const SweepPoint& point,
                                 const Thresholds& thresholds, const bench::Supplies& supplies, double step,
                                 const NewtonLimits& limits, const bench::EdgeTiming& timing)
{
    std::string what = pad + " own solver into the " + std::string(bench::load_name(load)) + " load, point " + two_digits(point.index);
    if (timing.doublings != 0)
        what += ", edges " + spice_number(timing.spacing() * 1e9) + " ns apart";
    double begin = thread_cpu_seconds();
    Circuit circuit = playback_circuit(tables, load, point, supplies, timing);
    std::vector<double> grid = time_grid(circuit.breakpoints(), 0, timing.stop(), step);
    TransientOptions options;
    options.newton = limits;
    TransientResult run;
    try {
        run = transient(circuit, grid, options);
    } catch (const NoConvergence& error) {
        throw Error(what + ", " + edge_at(error.time(), timing) + ": " + error.what());
    } catch (const Error& error) {
        throw Error(what + ": " + error.what());
    }

    SolvedPoint solved;
    solved.result =
        own_point(what, run.time, run.node(circuit, "pad"), run.node(circuit, "c2p"), point, thresholds, supplies, timing);
    solved.steps = grid.size() - 1;
    solved.most_iterations = run.most_iterations;
    solved.cpu_seconds = thread_cpu_seconds() - begin;
    return solved;
}

double solver_allowed_error(double ngspice)
{
    return std::max(solver_error_pct / 100.0 * std::fabs(ngspice), solver_error_ps * 1e-12);
}

std::vector<SolverComparison> solver_comparisons(const std::vector<SweepResult>& ngspice, const std::vector<SweepResult>& solver,
                                                 const bench::Supplies& supplies)
{
    std::vector<SolverComparison> out;
    for (const SweepResult& played : ngspice) {
        const SweepResult* own = run_of(solver, played.sweep, played.load);
        std::string what = played.pad + " " + bench::sweep_name(played.sweep) + " " + bench::load_name(played.load);
        if (!own)
            throw Error(what + ": the own solver has no run of this load");
        if (own->timing.doublings != played.timing.doublings)
            throw Error(what + ": the own solver ran with the edges " + spice_number(own->timing.spacing() * 1e9)
                        + " ns apart and ngspice with " + spice_number(played.timing.spacing() * 1e9) + " ns");
        if (own->points.size() != played.points.size())
            throw Error(what + ": the own solver has " + std::to_string(own->points.size()) + " points against ngspice's "
                        + std::to_string(played.points.size()));
        for (std::size_t i = 0; i < played.points.size(); ++i) {
            const bench::PointResult& deck = played.points[i];
            const bench::PointResult& mine = own->points[i];
            if (deck.point.index != mine.point.index || deck.point.iovdd != mine.point.iovdd || deck.point.vss != mine.point.vss)
                throw Error(what + ": point " + two_digits(deck.point.index) + " of ngspice meets point "
                            + two_digits(mine.point.index) + " of the own solver");
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                const bench::EdgePoint& deck_edge = edge == Edge::Rise ? deck.rise : deck.fall;
                const bench::EdgePoint& mine_edge = edge == Edge::Rise ? mine.rise : mine.fall;
                // c2p is the same ramp in both, so its crossing bounds a missing delay alike
                double bound = run_end(edge, played.timing) - trigger_time(edge, deck.point, supplies, played.timing);
                for (Method method : {Method::A, Method::B}) {
                    const bench::MethodDelay& deck_delay = deck_edge.method(method);
                    const bench::MethodDelay& mine_delay = mine_edge.method(method);
                    if (deck_delay.threshold != mine_delay.threshold)
                        throw Error(what + ": point " + two_digits(deck.point.index) + " is measured at different thresholds");
                    for (Route route : {Route::Measure, Route::Own}) {
                        const std::optional<double>& reference = route == Route::Measure ? deck_delay.meas : deck_delay.own;
                        if (!reference && !mine_delay.own)
                            continue;
                        SolverComparison comparison;
                        comparison.sweep = played.sweep;
                        comparison.load = played.load;
                        comparison.point = deck.point.index;
                        comparison.edge = edge;
                        comparison.method = method;
                        comparison.route = route;
                        comparison.ngspice = reference;
                        comparison.solver = mine_delay.own;
                        comparison.lower_bound = !reference || !mine_delay.own;
                        double deck_value = reference ? *reference : bound;
                        double mine_value = mine_delay.own ? *mine_delay.own : bound;
                        if (!std::isfinite(deck_value) || !std::isfinite(mine_value))
                            throw Error(what + ": a delay is not a finite number");
                        comparison.error = mine_value - deck_value;
                        comparison.ratio = std::fabs(comparison.error) / solver_allowed_error(deck_value);
                        out.push_back(comparison);
                    }
                }
            }
        }
    }
    for (const SweepResult& own : solver) {
        if (!run_of(ngspice, own.sweep, own.load))
            throw Error(own.pad + " " + bench::sweep_name(own.sweep) + " " + bench::load_name(own.load)
                        + ": the ngspice playback has no run of this load");
    }
    if (solver.size() != ngspice.size())
        throw Error("the own solver has " + std::to_string(solver.size()) + " runs against ngspice's " + std::to_string(ngspice.size()));
    return out;
}

SolverComparison worst_solver(const std::vector<SolverComparison>& comparisons, Edge edge)
{
    const SolverComparison* worst = nullptr;
    for (const SolverComparison& comparison : comparisons) {
        if (comparison.edge == edge && (!worst || comparison.ratio > worst->ratio))
            worst = &comparison;
    }
    if (!worst)
        throw Error(std::string("no ") + measure::edge_name(edge) + " delay of the own solver to compare");
    return *worst;
}

void solver_rows(PlaybackResult& result)
{
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        bool any = std::any_of(result.solver_comparisons.begin(), result.solver_comparisons.end(),
                               [edge](const SolverComparison& comparison) { return comparison.edge == edge; });
        std::optional<SolverComparison>& row = edge == Edge::Rise ? result.solver_rise : result.solver_fall;
        row.reset();
        if (any)
            row = worst_solver(result.solver_comparisons, edge);
    }
}

void run_solver(std::vector<PlaybackResult>& results, const bench::Supplies& supplies, std::size_t threads,
                const SolverCache* cache)
{
    struct Task {
        std::size_t result = 0;
        std::size_t load = 0;
        std::size_t point = 0;
    };
    std::vector<Task> tasks;
    for (std::size_t r = 0; r < results.size(); ++r) {
        PlaybackResult& result = results[r];
        result.solver.clear();
        for (std::size_t l = 0; l < result.playback.size(); ++l) {
            const SweepResult& played = result.playback[l];
            SweepResult own = playback_sweep(result.pad, played.load, thresholds_of(played), supplies, played.sweep, played.timing);
            own.points.resize(played.points.size());
            result.solver.push_back(own);
            for (std::size_t p = 0; p < played.points.size(); ++p)
                tasks.push_back({r, l, p});
        }
        result.solver_cpu_seconds = 0;
        result.solver_steps = 0;
        result.solver_points = 0;
        result.solver_from_cache = 0;
        result.solver_most_iterations = 0;
    }
    const std::string executable = cache ? own_executable_hash() : "";

    // the tables and their digest for every played run, which differ between timings in Ku and Kd
    std::vector<std::vector<DeckTables>> tables(results.size());
    std::vector<std::vector<std::string>> digests(results.size());
    for (std::size_t r = 0; r < results.size(); ++r) {
        for (const SweepResult& played : results[r].playback) {
            tables[r].push_back(deck_tables_at(results[r], played.timing));
            digests[r].push_back(cache ? tables_digest(tables[r].back()) : "");
        }
    }

    std::atomic<std::size_t> next{0};
    std::mutex mutex;
    std::vector<std::string> failures;
    std::size_t done = 0;
    std::size_t taken = 0;
    auto work = [&] {
        for (std::size_t index = next++; index < tasks.size(); index = next++) {
            const Task& task = tasks[index];
            PlaybackResult& result = results[task.result];
            const SweepResult& played = result.playback[task.load];
            try {
                const SweepPoint& point = played.points[task.point].point;
                Thresholds thresholds = thresholds_of(played);
                std::string key;
                std::optional<SolvedPoint> cached;
                if (cache) {
                    key = solver_key(executable, result.pad, digests[task.result][task.load], played.load, point, thresholds,
                                     supplies, result.solver_step, NewtonLimits{});
                    cached = cache->find(key);
                }
                SolvedPoint solved = cached ? *cached
                                            : solve_playback_point(result.pad, tables[task.result][task.load], played.load, point,
                                                                   thresholds, supplies, result.solver_step, NewtonLimits{},
                                                                   played.timing);
                if (cache && !cached)
                    cache->store(key, solved);
                if (solved.result.point.index != point.index || solved.result.point.iovdd != point.iovdd
                    || solved.result.point.vss != point.vss)
                    throw Error(result.pad + " " + bench::load_name(played.load) + ": the solved point "
                                + two_digits(solved.result.point.index) + " is not the asked point " + two_digits(point.index));
                std::lock_guard<std::mutex> lock(mutex);
                result.solver_points += 1;
                result.solver_from_cache += cached ? 1 : 0;
                taken += cached ? 1 : 0;
                result.solver[task.load].points[task.point] = solved.result;
                result.solver_cpu_seconds += solved.cpu_seconds;
                result.solver_steps += solved.steps;
                result.solver_most_iterations = std::max(result.solver_most_iterations, solved.most_iterations);
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> lock(mutex);
                failures.push_back(error.what());
            }
            std::lock_guard<std::mutex> lock(mutex);
            ++done;
            if (done % 50 == 0 || done == tasks.size())
                std::cerr << "own solver: " << done << "/" << tasks.size() << " points, " << taken << " from the solver cache\n";
        }
    };
    std::size_t count = std::max<std::size_t>(1, std::min(threads, tasks.size()));
    std::vector<std::thread> pool;
    for (std::size_t i = 0; i < count; ++i)
        pool.emplace_back(work);
    for (std::thread& thread : pool)
        thread.join();

    if (!failures.empty()) {
        std::sort(failures.begin(), failures.end());
        std::string text = std::to_string(failures.size()) + " points of the own solver failed:";
        for (const std::string& failure : failures)
            text += "\n  " + failure;
        throw Error(text);
    }
    for (PlaybackResult& result : results) {
        result.solver_comparisons = solver_comparisons(result.playback, result.solver, supplies);
        solver_rows(result);
    }
}

void print_solver_figures(std::ostream& out, const PlaybackResult& result)
{
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const std::optional<SolverComparison>& row = edge == Edge::Rise ? result.solver_rise : result.solver_fall;
        std::string name = std::string("solver_") + measure::edge_name(edge);
        if (!row) {
            std::cerr << name << ": neither ngspice nor the own solver has a " << measure::edge_name(edge)
                      << " delay within the run at any point, so there is nothing to compare and no figure\n";
            continue;
        }
        const SolverComparison* worst = &*row;
        out << name << " = " << figure_number(worst->ratio) << "\n";
        out << name << "_ps = " << figure_number(worst->error * 1e12) << "\n";
        std::cerr << name << ": worst into the " << bench::load_name(worst->load) << " load of the " << bench::sweep_name(worst->sweep)
                  << " sweep at point " << two_digits(worst->point)
                  << ", method (" << bench::method_name(worst->method) << ") against ngspice by "
                  << bench::route_name(worst->route) << ": ngspice "
                  << (worst->ngspice ? fixed(*worst->ngspice * 1e12, 2) + " ps" : "no crossing within the run") << ", own solver "
                  << (worst->solver ? fixed(*worst->solver * 1e12, 2) + " ps" : "no crossing within the run") << ", error "
                  << (worst->lower_bound ? "at least " : "") << fixed(worst->error * 1e12, 3) << " ps\n";
    }
}

SolverSpeed measure_speed(const PlaybackResult& result, const ibis::Model& model, const bench::Supplies& supplies,
                          const std::string& build_dir)
{
    SolverSpeed speed;
    speed.pad = result.pad;

    std::vector<spice::Job> jobs;
    for (const SweepResult& played : result.playback) {
        std::vector<SweepPoint> points;
        for (const bench::PointResult& point : played.points)
            points.push_back(point.point);
        jobs.push_back(playback_job(result.pad, model, result.rise, result.fall, played.load, points, thresholds_of(played), supplies,
                                    played.sweep, played.timing));
        speed.points += points.size();
    }
    speed.decks = jobs.size();

    spice::Options options;
    options.build_dir = build_dir + "/benchmark";
    options.workers = 1;
    options.use_cache = false;
    options.progress = false;
    spice::Runner runner(options);
    for (const spice::Job& job : jobs) {
        spice::Result run = runner.run(job);
        speed.ngspice_cpu += run.user_seconds;
        speed.ngspice_wall += run.wall_seconds;
    }

    auto wall_begin = std::chrono::steady_clock::now();
    double cpu_begin = thread_cpu_seconds();
    for (const SweepResult& played : result.playback) {
        DeckTables tables = deck_tables_at(result, played.timing);
        for (const bench::PointResult& point : played.points)
            solve_playback_point(result.pad, tables, played.load, point.point, thresholds_of(played), supplies,
                                 result.solver_step, NewtonLimits{}, played.timing);
    }
    speed.solver_cpu = thread_cpu_seconds() - cpu_begin;
    speed.solver_wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_begin).count();
    if (!(speed.solver_cpu > 0) || !(speed.ngspice_cpu > 0))
        throw Error("the speed of the own solver against ngspice could not be measured: a time of zero");
    return speed;
}

std::string solver_report(const std::vector<PlaybackResult>& results, const std::string& benchmark_file)
{
    std::ostringstream out;
    out << "## Own solver\n\n"
           "Every playback point of every load and both sweeps is run again by the own solver on the same table values as the ngspice "
           "deck, with a fixed step of half the V-t row spacing. Its delays, taken by the own crossing code at the same "
           "thresholds for methods (a) and (b), are compared with the ngspice playback's by .measure and by the own "
           "crossing code; the error is a ratio of the larger of 1 % and 1 ps.\n\n";
    out << "| pad | edge | sweep | worst load | point | method | ngspice (ps) | own solver (ps) | error (ps) | ratio | steps | most Newton solves |\n"
           "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    std::size_t points = 0;
    std::size_t from_cache = 0;
    for (const PlaybackResult& result : results) {
        points += result.solver_points;
        from_cache += result.solver_from_cache;
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            const std::optional<SolverComparison>& row = edge == Edge::Rise ? result.solver_rise : result.solver_fall;
            if (!row) {
                out << "| " << result.pad << " | " << measure::edge_name(edge)
                    << " | no delay in either simulator | | | | | | | | " << result.solver_steps << " | "
                    << result.solver_most_iterations << " |\n";
                continue;
            }
            const SolverComparison* worst = &*row;
            out << "| " << result.pad << " | " << measure::edge_name(worst->edge) << " | " << bench::sweep_name(worst->sweep) << " | "
                << bench::load_name(worst->load) << " | "
                << two_digits(worst->point) << " | (" << bench::method_name(worst->method) << ") | "
                << (worst->ngspice ? fixed(*worst->ngspice * 1e12, 2) : "no crossing") << " | "
                << (worst->solver ? fixed(*worst->solver * 1e12, 2) : "no crossing") << " | "
                << (worst->lower_bound ? "at least " : "") << fixed(worst->error * 1e12, 3) << " | " << fixed(worst->ratio, 4)
                << " | " << result.solver_steps << " | " << result.solver_most_iterations << " |\n";
        }
    }
    out << "\nSteps are summed over the pad's points. Of the " << points << " solved points, " << from_cache
        << " were taken from the solver cache, which is keyed by the deck's table numbers, the load, the point, the "
           "thresholds, the step and the tool's own executable.\n\n";
    out << "This run does not time the solver. `delaydroop benchmark` times it against ngspice on one pad and writes "
        << benchmark_file << ".\n\n";
    return out.str();
}

std::string benchmark_report(const SolverSpeed& speed, const std::string& run_id, const std::string& processor)
{
    std::ostringstream out;
    out << "# Own solver against ngspice, speed\n\n"
        << "Generated by `delaydroop benchmark --pad " << speed.pad << "`, run " << run_id << " on " << processor << ". ngspice ran the pad's "
        << speed.decks << " playback decks one after another with its cache passed by, and the own solver solved the same "
        << speed.points << " points, each on one thread. ngspice's time includes its start, reading the deck, the .measure "
           "lines and writing the waveforms. It is a benchmark, not a test, and gates nothing.\n\n"
        << "| simulator | CPU time (s) | wall time (s) |\n|---|---|---|\n"
        << "| ngspice | " << fixed(speed.ngspice_cpu, 2) << " | " << fixed(speed.ngspice_wall, 2) << " |\n"
        << "| own solver | " << fixed(speed.solver_cpu, 2) << " | " << fixed(speed.solver_wall, 2) << " |\n\n"
        << "The own solver took " << fixed(1 / speed.ratio() * 100, 1) << " % of ngspice's CPU time, "
        << fixed(speed.ratio(), 1) << " times less.\n";
    return out.str();
}

}

#include "playback/solver_cache.h"

#include "common/error.h"
#include "common/files.h"
#include "spice/runner.h"

#include <atomic>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <unistd.h>
#include <vector>

namespace fs = std::filesystem;

namespace dd::playback {

namespace {

constexpr const char* format_line = "delaydroop solved point 1";

std::string number_text(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

void add_number(std::string& framed, const std::string& name, double value)
{
    framed += name + "=" + number_text(value) + "\n";
}

void add_table(std::string& framed, const std::string& name, const std::vector<ibis::IvRow>& rows)
{
    framed += name + " " + std::to_string(rows.size()) + "\n";
    for (const ibis::IvRow& row : rows)
        framed += number_text(row.voltage) + " " + number_text(row.current) + "\n";
}

void add_pwl(std::string& framed, const std::string& name, const Pwl& pwl)
{
    framed += name + " " + std::to_string(pwl.time.size()) + " " + std::to_string(pwl.value.size()) + "\n";
    for (std::size_t i = 0; i < pwl.time.size() && i < pwl.value.size(); ++i)
        framed += number_text(pwl.time[i]) + " " + number_text(pwl.value[i]) + "\n";
}

// the writer and the reader walk the same fields in the same order

struct Writer {
    std::ostringstream out;

    void number(const std::string& name, double& value) { out << name << " " << number_text(value) << "\n"; }
    void integer(const std::string& name, long long value) { out << name << " " << value << "\n"; }
    void integer(const std::string& name, int& value) { integer(name, static_cast<long long>(value)); }
    void integer(const std::string& name, std::size_t& value) { integer(name, static_cast<long long>(value)); }
    void flag(const std::string& name, bool& value) { out << name << " " << (value ? "true" : "false") << "\n"; }
    void optional(const std::string& name, std::optional<double>& value)
    {
        out << name << " " << (value ? number_text(*value) : "none") << "\n";
    }
    void text(const std::string& name, std::string& value)
    {
        if (value.find_first_of("\r\n") != std::string::npos)
            throw Error("a solved point's " + name + " holds a line break and cannot be cached");
        out << name << (value.empty() ? "" : " ") << value << "\n";
    }
};

struct Reader {
    std::vector<std::string> lines;
    std::size_t next = 0;
    std::string what;

    std::string field(const std::string& name)
    {
        if (next >= lines.size())
            throw ParseError(what, static_cast<int>(next + 1), "ends before the field " + name);
        const std::string& line = lines[next++];
        if (line == name)
            return "";
        if (line.compare(0, name.size() + 1, name + " ") != 0)
            throw ParseError(what, static_cast<int>(next), "expected the field " + name + ", got '" + line + "'");
        return line.substr(name.size() + 1);
    }

    double parse_number(const std::string& name, const std::string& value)
    {
        errno = 0;
        char* end = nullptr;
        double parsed = std::strtod(value.c_str(), &end);
        if (value.empty() || errno != 0 || *end != '\0' || !std::isfinite(parsed))
            throw ParseError(what, static_cast<int>(next), name + " is not a finite number: '" + value + "'");
        return parsed;
    }

    long long parse_integer(const std::string& name, const std::string& value)
    {
        errno = 0;
        char* end = nullptr;
        long long parsed = std::strtoll(value.c_str(), &end, 10);
        if (value.empty() || errno != 0 || *end != '\0')
            throw ParseError(what, static_cast<int>(next), name + " is not an integer: '" + value + "'");
        return parsed;
    }

    void number(const std::string& name, double& value) { value = parse_number(name, field(name)); }
    void integer(const std::string& name, int& value) { value = static_cast<int>(parse_integer(name, field(name))); }
    void integer(const std::string& name, std::size_t& value)
    {
        long long parsed = parse_integer(name, field(name));
        if (parsed < 0)
            throw ParseError(what, static_cast<int>(next), name + " is negative");
        value = static_cast<std::size_t>(parsed);
    }
    void flag(const std::string& name, bool& value)
    {
        std::string text = field(name);
        if (text != "true" && text != "false")
            throw ParseError(what, static_cast<int>(next), name + " is neither true nor false: '" + text + "'");
        value = text == "true";
    }
    void optional(const std::string& name, std::optional<double>& value)
    {
        std::string text = field(name);
        if (text == "none")
            value.reset();
        else
            value = parse_number(name, text);
    }
    void text(const std::string& name, std::string& value) { value = field(name); }
};

template <typename Visitor>
void visit_delay(Visitor& visitor, const std::string& name, bench::MethodDelay& delay)
{
    visitor.number(name + ".threshold", delay.threshold);
    visitor.flag(name + ".usable", delay.usable);
    visitor.optional(name + ".meas", delay.meas);
    visitor.optional(name + ".own", delay.own);
    visitor.text(name + ".excluded", delay.excluded);
}

template <typename Visitor>
void visit_gate(Visitor& visitor, const std::string& name, bench::GateEdge& gate)
{
    visitor.number(name + ".before", gate.before);
    visitor.number(name + ".after", gate.after);
    visitor.flag(name + ".settled", gate.settled);
    visit_delay(visitor, name + ".delay", gate.delay);
}

template <typename Visitor>
void visit_edge(Visitor& visitor, const std::string& name, bench::EdgePoint& edge)
{
    visitor.number(name + ".low", edge.low);
    visitor.number(name + ".high", edge.high);
    visitor.flag(name + ".settled", edge.settled);
    visit_delay(visitor, name + ".a", edge.a);
    visit_delay(visitor, name + ".b", edge.b);
    visit_delay(visitor, name + ".c", edge.c);
    visit_gate(visitor, name + ".ngate", edge.ngate);
    visit_gate(visitor, name + ".pgate", edge.pgate);
}

template <typename Visitor>
void visit_solved(Visitor& visitor, SolvedPoint& solved)
{
    bench::PointResult& result = solved.result;
    visitor.integer("point.index", result.point.index);
    visitor.number("point.iovdd", result.point.iovdd);
    visitor.number("point.vss", result.point.vss);
    visitor.number("point.swept", result.point.swept);
    visitor.number("high_level", result.high_level);
    visit_edge(visitor, "rise", result.rise);
    visit_edge(visitor, "fall", result.fall);
    visitor.integer("steps", solved.steps);
    visitor.integer("most_iterations", solved.most_iterations);
    visitor.number("cpu_seconds", solved.cpu_seconds);
}

}

const std::string& own_executable_hash()
{
    static const std::string hash = [] {
        std::ifstream in("/proc/self/exe", std::ios::binary);
        if (!in)
            throw Error("the solver cache needs the tool's own executable, and /proc/self/exe cannot be read");
        std::ostringstream bytes;
        bytes << in.rdbuf();
        if (bytes.str().empty())
            throw Error("the solver cache needs the tool's own executable, and /proc/self/exe read empty");
        return spice::sha256_hex(bytes.str());
    }();
    return hash;
}

std::string tables_digest(const DeckTables& tables)
{
    std::string framed;
    add_number(framed, "c_comp", tables.c_comp);
    add_table(framed, "pulldown", tables.pulldown);
    add_table(framed, "pullup", tables.pullup);
    add_table(framed, "gnd_clamp", tables.gnd_clamp);
    add_table(framed, "power_clamp", tables.power_clamp);
    add_pwl(framed, "ku", tables.ku);
    add_pwl(framed, "kd", tables.kd);
    return spice::sha256_hex(framed);
}

std::string solver_key(const std::string& executable_hash, const std::string& pad, const std::string& tables_digest,
                       bench::Load load, const bench::SweepPoint& point, const Thresholds& thresholds,
                       const bench::Supplies& supplies, double step, const NewtonLimits& limits)
{
    std::string framed = std::string(format_line) + "\nexecutable=" + executable_hash + "\npad=" + pad + "\ntables="
                         + tables_digest + "\n";

    std::string element = bench::load_element(load, supplies.iovdd);
    framed += std::string("load=") + bench::load_name(load) + " " + std::to_string(element.size()) + "\n" + element + "\n";
    framed += "point.index=" + std::to_string(point.index) + "\n";
    add_number(framed, "point.iovdd", point.iovdd);
    add_number(framed, "point.vss", point.vss);
    add_number(framed, "point.swept", point.swept);
    add_number(framed, "level_rise", thresholds.level_rise);
    add_number(framed, "level_fall", thresholds.level_fall);
    add_number(framed, "fraction_rise", thresholds.fraction_rise);
    add_number(framed, "fraction_fall", thresholds.fraction_fall);
    add_number(framed, "vdd", supplies.vdd);
    add_number(framed, "iovdd", supplies.iovdd);
    add_number(framed, "temp", supplies.temp);
    add_number(framed, "step", step);
    framed += "newton.iterations=" + std::to_string(limits.iterations) + "\n";
    add_number(framed, "newton.update", limits.update);
    add_number(framed, "newton.residual", limits.residual);
    add_number(framed, "newton.relative", limits.relative);
    return spice::sha256_hex(framed);
}

std::string solved_text(const SolvedPoint& solved)
{
    Writer writer;
    writer.out << format_line << "\n";
    SolvedPoint copy = solved;
    visit_solved(writer, copy);
    return writer.out.str();
}

SolvedPoint read_solved(const std::string& text, const std::string& what)
{
    Reader reader;
    reader.what = what;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        reader.lines.push_back(line);
    if (reader.lines.empty() || reader.lines.front() != format_line)
        throw ParseError(what, 1, std::string("expected '") + format_line + "'");
    reader.next = 1;

    SolvedPoint solved;
    visit_solved(reader, solved);
    if (reader.next != reader.lines.size())
        throw ParseError(what, static_cast<int>(reader.next + 1), "unexpected line '" + reader.lines[reader.next] + "'");
    if (text.back() != '\n')
        throw ParseError(what, static_cast<int>(reader.lines.size()), "the last line has no line end, so the entry was cut");
    return solved;
}

SolverCache::SolverCache(std::string folder) : folder_(std::move(folder)) {}

std::optional<SolvedPoint> SolverCache::find(const std::string& key) const
{
    std::string path = folder_ + "/" + key;
    if (!file_exists(path))
        return std::nullopt;
    try {
        return read_solved(read_file(path), path);
    } catch (const std::exception& error) {
        std::cerr << "solver cache entry cannot be read, so its point is solved again: " << error.what() << "\n";
        return std::nullopt;
    }
}

void SolverCache::store(const std::string& key, const SolvedPoint& solved) const
{
    static std::atomic<unsigned long> serial{0};
    fs::create_directories(folder_);
    std::string scratch = folder_ + "/." + key + "." + std::to_string(::getpid()) + "." + std::to_string(serial++);
    write_file(scratch, solved_text(solved));
    fs::rename(scratch, folder_ + "/" + key);
}

}

#include "spice/runner.h"

#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>

namespace dd::spice {

namespace {

// ngspice separates its progress reports with carriage returns, so both end a line
std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::string line;
    for (char c : text) {
        if (c == '\n' || c == '\r') {
            lines.push_back(line);
            line.clear();
        } else {
            line += c;
        }
    }
    if (!line.empty())
        lines.push_back(line);
    return lines;
}

bool contains(const std::string& text, const char* part)
{
    return text.find(part) != std::string::npos;
}

bool is_problem(const std::string& line)
{
    if (contains(line, "Error") || contains(line, "ERROR") || contains(line, " failed!"))
        return true;

    static const char* const phrases[] = {
        "singular matrix",
        "timestep too small",
        "simulation(s) aborted",
        "no such vector",
        "is not available or has zero length",
        "cannot open",
        "can't open",
        "could not find",
        "can't find",
        "no such file or directory",
    };
    std::string text = lower(line);
    for (const char* phrase : phrases) {
        if (contains(text, phrase))
            return true;
    }
    return false;
}

bool is_name_start(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool is_name_char(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.';
}

bool is_space(char c)
{
    return c == ' ' || c == '\t';
}

// a value token is taken for a number when it starts like one, nan and inf included
bool looks_numeric(const std::string& token)
{
    size_t at = (token[0] == '+' || token[0] == '-') ? 1 : 0;
    if (at >= token.size())
        return true;
    char c = token[at];
    if (std::isdigit(static_cast<unsigned char>(c)) || c == '.')
        return true;
    std::string rest = lower(token.substr(at, 3));
    return rest == "nan" || rest == "inf";
}

struct Assignment {
    std::string name;
    std::string value;
};

bool split_assignment(const std::string& line, Assignment& out)
{
    size_t at = 0;
    while (at < line.size() && is_space(line[at]))
        ++at;
    if (at == line.size() || !is_name_start(line[at]))
        return false;
    size_t name_begin = at;
    while (at < line.size() && is_name_char(line[at]))
        ++at;
    size_t name_end = at;

    while (at < line.size() && is_space(line[at]))
        ++at;
    if (at == line.size() || line[at] != '=')
        return false;
    ++at;
    while (at < line.size() && is_space(line[at]))
        ++at;
    size_t value_begin = at;
    while (at < line.size() && !is_space(line[at]))
        ++at;
    if (at == value_begin)
        return false;

    out.name = line.substr(name_begin, name_end - name_begin);
    out.value = line.substr(value_begin, at - value_begin);
    return looks_numeric(out.value);
}

}

std::vector<std::string> log_problems(const std::string& log)
{
    std::vector<std::string> problems;
    for (const std::string& line : split_lines(log)) {
        if (is_problem(line))
            problems.push_back(line);
    }
    return problems;
}

std::set<std::string> echoed_names(const std::string& log, const std::string& prefix)
{
    std::set<std::string> names;
    for (const std::string& line : split_lines(log)) {
        if (line.rfind(prefix, 0) == 0)
            names.insert(line.substr(prefix.size()));
    }
    return names;
}

std::vector<Measure> read_measures(const std::string& log)
{
    std::vector<Measure> measures;
    std::vector<std::string> sources;
    for (const std::string& line : split_lines(log)) {
        Assignment assignment;
        if (!split_assignment(line, assignment))
            continue;

        char* end = nullptr;
        double value = std::strtod(assignment.value.c_str(), &end);
        if (end != assignment.value.c_str() + assignment.value.size() || !std::isfinite(value))
            throw Error("ngspice printed a measure that is not a finite number: \"" + line + "\"");

        for (size_t i = 0; i < measures.size(); ++i) {
            if (measures[i].name == assignment.name)
                throw Error("measure " + assignment.name + " is printed twice: \"" + sources[i] + "\" and \"" + line +
                            "\"");
        }
        measures.push_back({assignment.name, value});
        sources.push_back(line);
    }
    return measures;
}

bool Result::has(const std::string& name) const
{
    return std::any_of(measures.begin(), measures.end(), [&](const Measure& m) { return m.name == name; });
}

double Result::finite(const std::string& name) const
{
    if (!has(name))
        throw Error(job + ": the run printed no " + name);
    double number = value(name);
    if (!std::isfinite(number))
        throw Error(job + ": " + name + " is not a finite number");
    return number;
}

double Result::value(const std::string& name) const
{
    for (const Measure& measure : measures) {
        if (measure.name == name)
            return measure.value;
    }
    std::string known;
    for (const Measure& measure : measures)
        known += (known.empty() ? "" : ", ") + measure.name;
    throw Error("run " + job + " has no measure " + name + " (it printed: " + (known.empty() ? "none" : known) + ")");
}

}

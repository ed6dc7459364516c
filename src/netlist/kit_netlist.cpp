#include "netlist/kit_netlist.h"

#include "common/error.h"
#include "common/text.h"
#include "common/files.h"

#include <algorithm>
#include <cctype>
#include <functional>
#include <set>
#include <sstream>

namespace dd::netlist {

namespace {

// device subcircuits and models of the kit that a library may name without defining them
bool is_kit_device(const std::string& cell)
{
    static const std::set<std::string> devices = {
        "dantenna", "dpantenna", "rppd", "rsil", "rhigh", "cap_cmim", "ptap1", "ntap1",
    };
    std::string name = lower(cell);
    return name.rfind("sg13_", 0) == 0 || devices.count(name) > 0;
}

struct PhysicalLine {
    std::size_t begin = 0;   // byte offset of the line
    std::size_t end = 0;     // byte offset after its newline
    std::string text;        // without the line ending
};

struct Statement {
    std::string text;        // continuations joined with a space
    int first_line = 0;
    int last_line = 0;
};

std::vector<PhysicalLine> split_lines(const std::string& data)
{
    std::vector<PhysicalLine> lines;
    std::size_t begin = 0;
    while (begin < data.size()) {
        std::size_t newline = data.find('\n', begin);
        std::size_t end = newline == std::string::npos ? data.size() : newline + 1;
        std::size_t stop = newline == std::string::npos ? data.size() : newline;
        if (stop > begin && data[stop - 1] == '\r')
            --stop;
        lines.push_back({begin, end, data.substr(begin, stop - begin)});
        begin = end;
    }
    return lines;
}

std::string trim_left(const std::string& text)
{
    // every kind of white space, so that a line of a stray carriage return or a form feed is blank
    std::size_t start = text.find_first_not_of(" \t\r\f\v");
    return start == std::string::npos ? std::string() : text.substr(start);
}

bool is_comment(const std::string& text)
{
    std::string body = trim_left(text);
    return body.empty() || body[0] == '*';
}

// whitespace-separated tokens, with "key = value" and "key= value" closed up to "key=value"
std::vector<std::string> tokens_of(const std::string& text)
{
    std::vector<std::string> raw;
    std::istringstream in(text);
    for (std::string token; in >> token;)
        raw.push_back(token);

    std::vector<std::string> tokens;
    for (std::size_t i = 0; i < raw.size(); ++i) {
        const std::string& token = raw[i];
        bool opens = !tokens.empty() && tokens.back().back() == '=';
        if (opens || (token[0] == '=' && !tokens.empty()))
            tokens.back() += token;
        else
            tokens.push_back(token);
    }
    return tokens;
}

bool is_param(const std::string& token)
{
    return token.find('=') != std::string::npos;
}

}

const Subckt& Library::at(const std::string& name) const
{
    auto found = subckts.find(lower(name));
    if (found == subckts.end())
        throw Error("subcircuit " + name + " is not defined in " + path);
    return found->second;
}

Library read_library(const std::string& path)
{
    if (!file_exists(path))
        throw ParseError(path, 0, "netlist file is missing");
    std::string data = read_file(path);
    std::vector<PhysicalLine> lines = split_lines(data);

    Library library;
    library.path = path;
    library.lines = static_cast<int>(lines.size());

    // logical statements
    std::vector<Statement> statements;
    for (std::size_t index = 0; index < lines.size(); ++index) {
        const std::string& text = lines[index].text;
        int number = static_cast<int>(index) + 1;
        if (is_comment(text))
            continue;
        std::string body = trim_left(text);
        if (body[0] == '+') {
            if (statements.empty())
                throw ParseError(path, number, "continuation line with no statement before it");
            statements.back().text += " " + body.substr(1);
            statements.back().last_line = number;
            continue;
        }
        statements.push_back({body, number, number});
    }

    // subcircuits and their instances
    Subckt* open = nullptr;
    Subckt current;
    for (const Statement& statement : statements) {
        std::vector<std::string> tokens = tokens_of(statement.text);
        std::string keyword = lower(tokens[0]);

        if (keyword == ".subckt") {
            if (open)
                throw ParseError(path, statement.first_line,
                                 ".subckt inside subcircuit " + open->name + " (opened at line "
                                     + std::to_string(open->first_line) + ")");
            if (tokens.size() < 2 || is_param(tokens[1]))
                throw ParseError(path, statement.first_line, ".subckt without a name");
            std::string key = lower(tokens[1]);
            auto earlier = library.subckts.find(key);
            if (earlier != library.subckts.end())
                throw ParseError(path, statement.first_line,
                                 "subcircuit " + tokens[1] + " is defined twice (first at line "
                                     + std::to_string(earlier->second.first_line) + ")");
            current = Subckt();
            current.name = tokens[1];
            current.first_line = statement.first_line;
            for (std::size_t i = 2; i < tokens.size(); ++i) {
                if (is_param(tokens[i]) || lower(tokens[i]) == "params:")
                    break;
                current.ports.push_back(tokens[i]);
            }
            open = &current;
            continue;
        }

        if (keyword == ".ends") {
            if (!open)
                throw ParseError(path, statement.first_line, ".ends without .subckt");
            if (tokens.size() > 2)
                throw ParseError(path, statement.first_line, "garbled .ends: " + statement.text);
            if (tokens.size() > 1 && lower(tokens[1]) != lower(open->name))
                throw ParseError(path, statement.first_line,
                                 ".ends " + tokens[1] + " closes subcircuit " + open->name + " (opened at line "
                                     + std::to_string(open->first_line) + ")");
            open->last_line = statement.last_line;

            // the comment line directly above .subckt belongs to the subcircuit's text
            std::size_t first = static_cast<std::size_t>(open->first_line) - 1;
            if (first > 0 && trim_left(lines[first - 1].text).rfind('*', 0) == 0)
                --first;
            std::size_t begin = lines[first].begin;
            std::size_t end = lines[static_cast<std::size_t>(open->last_line) - 1].end;
            open->text = data.substr(begin, end - begin);

            std::string key = lower(open->name);
            library.order.push_back(open->name);
            library.subckts.emplace(key, std::move(*open));
            open = nullptr;
            continue;
        }

        if (keyword[0] == 'x') {
            if (!open)
                throw ParseError(path, statement.first_line, "instance " + tokens[0] + " outside a subcircuit");
            Instance instance;
            instance.name = tokens[0];
            instance.line = statement.first_line;
            std::vector<std::string> positional;
            for (std::size_t i = 1; i < tokens.size(); ++i) {
                const std::string& token = tokens[i];
                if (is_param(token)) {
                    std::size_t equals = token.find('=');
                    if (equals == 0 || equals + 1 == token.size())
                        throw ParseError(path, statement.first_line,
                                         "instance " + instance.name + " has a garbled parameter " + token);
                    instance.params[lower(token.substr(0, equals))] = token.substr(equals + 1);
                    continue;
                }
                if (!instance.params.empty())
                    throw ParseError(path, statement.first_line,
                                     "instance " + instance.name + " has " + token + " after its parameters");
                positional.push_back(token);
            }
            if (positional.empty())
                throw ParseError(path, statement.first_line, "instance " + instance.name + " names no cell");
            if (positional.size() == 1)
                throw ParseError(path, statement.first_line, "instance " + instance.name + " has no nodes");
            instance.cell = positional.back();
            positional.pop_back();
            instance.nodes = positional;
            open->instances.push_back(std::move(instance));
            continue;
        }

        throw ParseError(path, statement.first_line, "unsupported line: " + statement.text);
    }
    if (open)
        throw ParseError(path, library.lines,
                         "file ends inside subcircuit " + open->name + " (opened at line "
                             + std::to_string(open->first_line) + ")");

    // every cell is defined here or is a kit device, with one node a port
    for (const std::string& name : library.order) {
        const Subckt& subckt = library.subckts.at(lower(name));
        for (const Instance& instance : subckt.instances) {
            auto target = library.subckts.find(lower(instance.cell));
            if (target == library.subckts.end()) {
                if (is_kit_device(instance.cell))
                    continue;
                throw ParseError(path, instance.line,
                                 "instance " + instance.name + " names " + instance.cell
                                     + ", which is neither a subcircuit of this file nor a device of the kit");
            }
            if (instance.nodes.size() != target->second.ports.size())
                throw ParseError(path, instance.line,
                                 "instance " + instance.name + " has " + std::to_string(instance.nodes.size())
                                     + " nodes but " + target->second.name + " has "
                                     + std::to_string(target->second.ports.size()) + " ports");
        }
    }

    // no subcircuit may contain itself
    std::set<std::string> done;
    std::vector<std::string> stack;
    std::function<void(const Subckt&)> visit = [&](const Subckt& subckt) {
        std::string key = lower(subckt.name);
        if (done.count(key))
            return;
        stack.push_back(key);
        for (const Instance& instance : subckt.instances) {
            auto target = library.subckts.find(lower(instance.cell));
            if (target == library.subckts.end())
                continue;
            if (std::find(stack.begin(), stack.end(), target->first) != stack.end())
                throw ParseError(path, instance.line,
                                 "instance " + instance.name + " makes " + target->second.name + " contain itself");
            visit(target->second);
        }
        stack.pop_back();
        done.insert(key);
    };
    for (const std::string& name : library.order)
        visit(library.subckts.at(lower(name)));

    return library;
}

std::string pad_netlist(const Library& library, const std::string& pad)
{
    const Subckt& top = library.at(pad);

    std::set<std::string> needed;
    std::function<void(const Subckt&)> collect = [&](const Subckt& subckt) {
        if (!needed.insert(lower(subckt.name)).second)
            return;
        for (const Instance& instance : subckt.instances) {
            auto target = library.subckts.find(lower(instance.cell));
            if (target != library.subckts.end())
                collect(target->second);
        }
    };
    collect(top);

    std::string text = "* " + top.name + " with the subcircuits below it, copied unchanged from " + library.path + "\n";
    for (const std::string& name : library.order) {
        if (!needed.count(lower(name)))
            continue;
        const std::string& body = library.subckts.at(lower(name)).text;
        text += "\n" + body;
        if (body.empty() || body.back() != '\n')
            text += "\n";
    }
    return text;
}

std::string kit_io_netlist(const std::string& kit)
{
    return kit_dir(kit) + "/libs.ref/sg13g2_io/spice/sg13g2_io.spi";
}

}

#include "spice/runner.h"

#include "common/error.h"
#include "common/files.h"

#include <filesystem>
#include <set>

namespace fs = std::filesystem;

namespace dd::spice {

namespace {

bool is_placeholder_char(char c)
{
    return (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_';
}

int line_of(const std::string& text, size_t at)
{
    int line = 1;
    for (size_t i = 0; i < at; ++i)
        line += text[i] == '\n';
    return line;
}

}

std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& template_name)
{
    std::string out;
    std::set<std::string> used;
    size_t at = 0;
    while (true) {
        size_t open = text.find("{{", at);
        if (open == std::string::npos) {
            out.append(text, at, std::string::npos);
            break;
        }
        size_t close = text.find("}}", open + 2);
        if (close == std::string::npos)
            throw Error("template " + template_name + " line " + std::to_string(line_of(text, open)) +
                        ": {{ is never closed by }}");

        std::string name = text.substr(open + 2, close - open - 2);
        bool valid = !name.empty();
        for (char c : name)
            valid = valid && is_placeholder_char(c);
        if (!valid)
            throw Error("template " + template_name + " line " + std::to_string(line_of(text, open)) +
                        ": placeholder {{" + name + "}} is not a lower-case name");

        auto value = values.find(name);
        if (value == values.end())
            throw Error("template " + template_name + " line " + std::to_string(line_of(text, open)) +
                        ": no value is given for {{" + name + "}}");

        out.append(text, at, open - at);
        out += value->second;
        used.insert(name);
        at = close + 2;
    }

    std::string unused;
    for (const auto& [name, value] : values) {
        if (!used.count(name))
            unused += (unused.empty() ? "" : ", ") + name;
    }
    if (!unused.empty())
        throw Error("template " + template_name + " never uses the value(s) " + unused);
    return out;
}

std::string deck_template(const std::string& name)
{
    fs::path path = fs::path(project_root()) / "decks" / name;
    if (!file_exists(path.string()))
        throw Error("deck template " + name + " is missing: " + path.string() + " does not exist");
    return read_file(path.string());
}

}

#include "ibis/check.h"

#include "common/error.h"
#include "common/files.h"
#include "ibis/format.h"

#include <cstdio>
#include <vector>

namespace dd::ibis {

namespace {

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::size_t start = 0;
    while (start < text.size()) {
        std::size_t end = text.find('\n', start);
        if (end == std::string::npos) {
            lines.push_back(text.substr(start));
            break;
        }
        lines.push_back(text.substr(start, end + 1 - start));
        start = end + 1;
    }
    return lines;
}

// a line for a message: in quotes, with its line end and other control bytes spelled out
std::string shown(const std::string& line)
{
    std::string text = "\"";
    for (char c : line) {
        if (c == '\n')
            text += "\\n";
        else if (c == '\r')
            text += "\\r";
        else if (c == '\t')
            text += "\\t";
        else if (static_cast<unsigned char>(c) < 0x20 || static_cast<unsigned char>(c) > 0x7e) {
            char code[8];
            std::snprintf(code, sizeof code, "\\x%02x", static_cast<unsigned char>(c));
            text += code;
        } else {
            text += c;
        }
    }
    return text + "\"";
}

}

std::string check_ibis_file(const std::string& path)
{
    std::string text;
    std::string written;
    try {
        File file = parse_ibis_file(path);
        text = read_file(path);
        written = write_ibis(file);
    } catch (const ParseError& error) {
        return error.what();
    } catch (const Error& error) {
        // the parser refuses whatever the writer refuses, so this is a fault of the reader itself
        return path + ":0: the file parses but cannot be written again: " + error.what();
    }
    if (written == text)
        return "";

    // the first line, its end included, that differs
    const std::vector<std::string> read = lines_of(text);
    const std::vector<std::string> wrote = lines_of(written);
    std::size_t i = 0;
    while (i < read.size() && i < wrote.size() && read[i] == wrote[i])
        ++i;
    const std::string where = path + ":" + std::to_string(i + 1) + ": the round trip differs: ";
    if (i == read.size())
        return where + "the file ends where the writer goes on with " + shown(wrote[i]);
    if (i == wrote.size())
        return where + "the file goes on with " + shown(read[i]) + " where the writer ends";
    return where + "the file has " + shown(read[i]) + " where the writer writes " + shown(wrote[i]);
}

}

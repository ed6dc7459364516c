#include "spice/waveform.h"

#include "common/error.h"

#include <charconv>
#include <cmath>
#include <cstring>
#include <iterator>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace dd::spice {

namespace {

bool is_blank(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v';
}

// a whole field as a finite number. from_chars is several times faster than strtod on the large
// waveforms; a field it refuses (a leading '+', a subnormal value) is given to strtod
bool parse_number(const char* begin, const char* end, double& value)
{
    auto [stop, error] = std::from_chars(begin, end, value);
    if (error != std::errc() || stop != end) {
        std::string field(begin, end);
        char* after = nullptr;
        value = std::strtod(field.c_str(), &after);
        if (field.empty() || after != field.c_str() + field.size())
            return false;
    }
    return std::isfinite(value);
}

}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i) {
        if (names[i] == name)
            return columns.at(i);
    }
    std::string known;
    for (const std::string& n : names)
        known += (known.empty() ? "" : ", ") + n;
    throw Error(path + " has no column " + name + " (it has " + known + ")");
}

Waveform read_wrdata(const std::string& path, const std::string& scale)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw ParseError(path, 0, "cannot read the waveform file");
    std::string data((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());

    Waveform wave;
    wave.path = path;
    int number = 0;
    int rows = 0;
    std::vector<std::pair<const char*, const char*>> fields;
    const char* cursor = data.data();
    const char* const stop = data.data() + data.size();
    while (cursor < stop) {
        const char* line_end = static_cast<const char*>(std::memchr(cursor, '\n', static_cast<std::size_t>(stop - cursor)));
        if (!line_end)
            line_end = stop;
        ++number;
        fields.clear();
        for (const char* c = cursor; c < line_end;) {
            while (c < line_end && is_blank(*c))
                ++c;
            const char* word = c;
            while (c < line_end && !is_blank(*c))
                ++c;
            if (c > word)
                fields.push_back({word, c});
        }
        cursor = line_end + 1;
        if (fields.empty())
            continue;

        if (wave.names.empty()) {
            std::string first(fields[0].first, fields[0].second);
            if (first != scale)
                throw ParseError(path, number, "the header must start with " + scale + ", not \"" + first + "\"");
            for (const auto& [word, word_end] : fields)
                wave.names.emplace_back(word, word_end);
            wave.columns.resize(fields.size());
            continue;
        }

        if (fields.size() != wave.names.size())
            throw ParseError(path, number, "row has " + std::to_string(fields.size()) + " fields, the header names " +
                                               std::to_string(wave.names.size()));
        for (size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!parse_number(fields[i].first, fields[i].second, value))
                throw ParseError(path, number, "\"" + std::string(fields[i].first, fields[i].second) + "\" in column " +
                                                   wave.names[i] + " is not a number");
            wave.columns[i].push_back(value);
        }

        // ngspice writes every time point once, breakpoints included
        const std::vector<double>& swept = wave.columns[0];
        if (swept.size() > 1 && !(swept.back() > swept[swept.size() - 2]))
            throw ParseError(path, number, scale + " " + std::string(fields[0].first, fields[0].second) + " does not increase");
        ++rows;
    }

    if (wave.names.empty())
        throw ParseError(path, number == 0 ? 1 : number, "no header line of vector names");
    if (rows < 2)
        throw ParseError(path, number, "fewer than two rows of data");
    return wave;
}

}

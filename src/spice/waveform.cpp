#include "spice/waveform.h"

#include "common/error.h"
#include "common/text.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace dd::spice {

namespace {

bool parse_number(const std::string& field, double& value)
{
    char* end = nullptr;
    value = std::strtod(field.c_str(), &end);
    return end == field.c_str() + field.size() && std::isfinite(value);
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
    std::ifstream in(path);
    if (!in)
        throw ParseError(path, 0, "cannot read the waveform file");

    Waveform wave;
    wave.path = path;
    std::string line;
    int number = 0;
    int rows = 0;
    while (std::getline(in, line)) {
        ++number;
        std::vector<std::string> fields = split_words(line);
        if (fields.empty())
            continue;

        if (wave.names.empty()) {
            if (fields[0] != scale)
                throw ParseError(path, number, "the header must start with " + scale + ", not \"" + fields[0] + "\"");
            wave.names = fields;
            wave.columns.resize(fields.size());
            continue;
        }

        if (fields.size() != wave.names.size())
            throw ParseError(path, number, "row has " + std::to_string(fields.size()) + " fields, the header names " +
                                               std::to_string(wave.names.size()));
        for (size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!parse_number(fields[i], value))
                throw ParseError(path, number, "\"" + fields[i] + "\" in column " + wave.names[i] + " is not a number");
            wave.columns[i].push_back(value);
        }

        // ngspice writes every time point once, breakpoints included
        const std::vector<double>& swept = wave.columns[0];
        if (swept.size() > 1 && !(swept.back() > swept[swept.size() - 2]))
            throw ParseError(path, number, scale + " " + fields[0] + " does not increase");
        ++rows;
    }

    if (wave.names.empty())
        throw ParseError(path, number == 0 ? 1 : number, "no header line of vector names");
    if (rows < 2)
        throw ParseError(path, number, "fewer than two rows of data");
    return wave;
}

}

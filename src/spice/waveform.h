#pragma once

#include <string>
#include <vector>

namespace dd::spice {

// wrdata output written with wr_singlescale and wr_vecnames: one scale column (time, or v-sweep of a
// DC sweep), then one column a vector
struct Waveform {
    std::string path;
    std::vector<std::string> names;           // names[0] is the scale
    std::vector<std::vector<double>> columns; // columns[0] is the scale

    const std::vector<double>& time() const { return columns.at(0); }
    const std::vector<double>& column(const std::string& name) const;  // throws dd::Error naming the file
};

// fails with the file name and line on a missing file, a short row, a non-number or a scale that
// does not increase
Waveform read_wrdata(const std::string& path, const std::string& scale = "time");

}

#pragma once

#include "bench/sweep.h"
#include "common/text.h"
#include "ibis/model.h"
#include "playback/coefficients.h"

#include <string>
#include <utility>
#include <vector>

namespace dd::test {

// pwl() pairs of an I-V table, a row a line
inline std::string table_rows(const std::vector<ibis::IvRow>& rows)
{
    std::string text;
    for (std::size_t i = 0; i < rows.size(); ++i)
        text += "+ " + spice_number(rows[i].voltage) + ", " + spice_number(rows[i].current) + (i + 1 < rows.size() ? ",\n" : "");
    return text;
}

// Ku or Kd in the bench's time. The rising table starts with the ramp at 1 ns and its last value
// is held until 1 ps before the falling table starts at 16 ns
inline std::string coefficient_rows(const playback::Coefficients& rise, const playback::Coefficients& fall, bool pull_up)
{
    const std::vector<double>& rising = pull_up ? rise.ku : rise.kd;
    const std::vector<double>& falling = pull_up ? fall.ku : fall.kd;
    std::vector<std::pair<double, double>> rows = {{0, rising.front()}};
    for (std::size_t i = 0; i < rise.time.size(); ++i)
        rows.push_back({bench::Timing::rise + rise.time[i], rising[i]});
    rows.push_back({bench::Timing::fall - 1e-12, rising.back()});
    for (std::size_t i = 0; i < fall.time.size(); ++i)
        rows.push_back({bench::Timing::fall + fall.time[i], falling[i]});

    std::string text;
    for (std::size_t i = 0; i < rows.size(); ++i)
        text += "+ " + spice_number(rows[i].first) + " " + spice_number(rows[i].second) + (i + 1 < rows.size() ? "\n" : "");
    return text;
}

}

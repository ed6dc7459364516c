#include "ibis/table.h"

#include "common/error.h"

#include <algorithm>
#include <cmath>

namespace dd::ibis {

double current_at(const std::vector<IvRow>& table, double v)
{
    if (table.size() < 2)
        throw Error("an I-V table needs two rows to interpolate, it has " + std::to_string(table.size()));
    for (std::size_t i = 1; i < table.size(); ++i) {
        if (!(table[i].voltage > table[i - 1].voltage))
            throw Error("I-V table voltages do not increase at row " + std::to_string(i + 1));
    }
    if (!std::isfinite(v))
        throw Error("I-V table asked at a voltage that is not a number");

    auto above = std::upper_bound(table.begin(), table.end(), v,
                                  [](double value, const IvRow& row) { return value < row.voltage; });
    std::size_t upper = static_cast<std::size_t>(above - table.begin());
    upper = std::clamp<std::size_t>(upper, 1, table.size() - 1);
    const IvRow& left = table[upper - 1];
    const IvRow& right = table[upper];
    double fraction = (v - left.voltage) / (right.voltage - left.voltage);
    return left.current + fraction * (right.current - left.current);
}

}

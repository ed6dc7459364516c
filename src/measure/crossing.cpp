#include "measure/crossing.h"

#include "common/error.h"

#include <algorithm>
#include <cmath>

namespace dd::measure {

namespace {

void check_finite(double value, const char* what)
{
    if (!std::isfinite(value))
        throw Error(std::string(what) + " is not a finite number");
}

void check_record(const std::vector<double>& t, const std::vector<double>& v, std::size_t minimum)
{
    if (t.size() != v.size())
        throw Error("waveform has " + std::to_string(t.size()) + " times but " + std::to_string(v.size()) +
                    " values");
    if (t.size() < minimum)
        throw Error("waveform has " + std::to_string(t.size()) + " samples, at least " +
                    std::to_string(minimum) + " needed");

    for (std::size_t i = 0; i < t.size(); ++i) {
        if (!std::isfinite(t[i]) || !std::isfinite(v[i]))
            throw Error("waveform sample " + std::to_string(i) + " is not a finite number");
        if (i > 0 && t[i] < t[i - 1])
            throw Error("waveform time goes back at sample " + std::to_string(i));
    }
}

}

const char* edge_name(Edge edge)
{
    switch (edge) {
    case Edge::Rise:
        return "rise";
    case Edge::Fall:
        return "fall";
    }
    throw Error("unknown edge");
}

double value_at(const std::vector<double>& t, const std::vector<double>& v, double time)
{
    check_record(t, v, 1);
    check_finite(time, "time");
    if (time < t.front() || time > t.back())
        throw Error("time " + std::to_string(time) + " lies outside the waveform");

    auto after = std::upper_bound(t.begin(), t.end(), time);
    if (after == t.end())
        return v.back();
    std::size_t next = after - t.begin();
    std::size_t i = next - 1;
    if (t[i] == time)
        return v[i];
    return v[i] + (time - t[i]) * (v[next] - v[i]) / (t[next] - t[i]);
}

std::optional<double> crossing(const std::vector<double>& t, const std::vector<double>& v,
                               double level, Edge edge, double after)
{
    check_record(t, v, 2);
    check_finite(level, "crossing level");
    if (std::isnan(after))
        throw Error("crossing start time is not a number");

    for (std::size_t i = 0; i + 1 < t.size(); ++i) {
        bool brackets = edge == Edge::Rise ? v[i] < level && level <= v[i + 1]
                                           : v[i] > level && level >= v[i + 1];
        if (!brackets)
            continue;

        // a crossing that lands on a sample takes that sample's time exactly
        double time = v[i + 1] == level ? t[i + 1]
                                        : t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]);
        if (time >= after)
            return time;
    }
    return std::nullopt;
}

double swing_fraction(double threshold, double low, double high)
{
    check_finite(threshold, "threshold");
    check_finite(low, "low level");
    check_finite(high, "high level");
    if (high == low)
        throw Error("swing fraction asked of a zero swing");
    return (threshold - low) / (high - low);
}

bool threshold_usable(double threshold, double low, double high)
{
    check_finite(threshold, "threshold");
    check_finite(low, "low level");
    check_finite(high, "high level");
    if (high <= low)
        return false;

    double fraction = swing_fraction(threshold, low, high);
    return fraction >= min_swing_fraction && fraction <= max_swing_fraction;
}

double settle_band(double swing)
{
    return std::max(1e-3, 0.005 * std::abs(swing));
}

bool settled(double earlier, double later, double swing)
{
    check_finite(earlier, "earlier level");
    check_finite(later, "later level");
    check_finite(swing, "swing");
    return std::abs(later - earlier) <= settle_band(swing);
}

}

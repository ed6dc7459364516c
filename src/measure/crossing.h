#pragma once

#include <optional>
#include <string>
#include <vector>

namespace dd::measure {

// rise: the pull-up edge (pad rising); fall: the pull-down edge (pad falling)
enum class Edge { Rise, Fall };

const char* edge_name(Edge edge);

// value at time t by linear interpolation between the bracketing samples; throws outside the record
double value_at(const std::vector<double>& t, const std::vector<double>& v, double time);

// first crossing of level in the direction of edge at or after time after, interpolated linearly
// between the two samples that bracket it; nullopt when the record holds none
std::optional<double> crossing(const std::vector<double>& t, const std::vector<double>& v,
                               double level, Edge edge, double after);

// where threshold lies in the swing from level low to level high, as a fraction (0 at low, 1 at high).
// throws when high == low, so a zero swing must be ruled unusable before this is asked
double swing_fraction(double threshold, double low, double high);

// the 20 % to 80 % rule: the threshold may be used only inside this part of the swing
constexpr double min_swing_fraction = 0.2;
constexpr double max_swing_fraction = 0.8;
bool threshold_usable(double threshold, double low, double high);

// the pad has settled when it moved no more than 1 mV or 0.5 % of the swing, whichever is larger
double settle_band(double swing);
bool settled(double earlier, double later, double swing);

}

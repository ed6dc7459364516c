#pragma once

#include "ibis/model.h"
#include "measure/crossing.h"

#include <string>
#include <vector>

namespace dd::playback {

// Ku and Kd of one edge on the common time grid of its two V-t tables; time from the edge's start
struct Coefficients {
    measure::Edge edge = measure::Edge::Rise;
    std::vector<double> time;
    std::vector<double> ku;
    std::vector<double> kd;
    double worst_condition = 0;
    double worst_condition_time = 0;
};

// the written tables carry six significant digits, so a condition number of 1000 can move Ku or
// Kd by about 0.01, a fifth of the k_end limit
constexpr double max_condition = 1e3;

// one fixture at one time point: its load and the pad's voltage and slope
struct FixturePoint {
    double r_fixture = 0;
    double v_fixture = 0;
    double pad = 0;
    double slope = 0;   // V/s
};

struct PointSolution {
    double ku = 0;
    double kd = 0;
    double condition = 0;
};

// the die node's current balance in both fixtures,
//   Ku Ipullup(VDDQ - V) + Kd Ipulldown(V) = (V_fixture - V) / R_fixture - Igndclamp(V)
//                                            - Ipowerclamp(VDDQ - V) - C_comp dV/dt,
// with every table current positive into the pad. Throws what when the system is singular or its
// condition number exceeds max_condition
PointSolution solve_point(const ibis::Model& model, const FixturePoint& first, const FixturePoint& second,
                          const std::string& what);

// the pad's slope at each row: central differences inside, one-sided at both ends
std::vector<double> row_slopes(const std::vector<ibis::VtRow>& rows);

// Ku and Kd of the edge from the model's two waveforms of that edge, which must share one time
// grid; the model's [Voltage Range] is VDDQ. An error names the pad, the edge and the time
Coefficients switching_coefficients(const ibis::Model& model, measure::Edge edge, const std::string& pad);

// the last Ku and Kd against their end states (1 and 0 after a rising edge, 0 and 1 after a
// falling one), the larger deviation
double k_end(const Coefficients& coefficients);

}

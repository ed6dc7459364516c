#include "playback/coefficients.h"

#include "common/error.h"
#include "common/text.h"
#include "ibis/table.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>

namespace dd::playback {

PointSolution solve_point(const ibis::Model& model, const FixturePoint& first, const FixturePoint& second,
                          const std::string& what)
{
    const double vddq = model.voltage_range;
    Eigen::Matrix2d a;
    Eigen::Vector2d b;
    int row = 0;
    for (const FixturePoint* fixture : {&first, &second}) {
        double v = fixture->pad;
        a(row, 0) = ibis::current_at(model.pullup, vddq - v);
        a(row, 1) = ibis::current_at(model.pulldown, v);
        b(row) = (fixture->v_fixture - v) / fixture->r_fixture - ibis::current_at(model.gnd_clamp, v)
                 - ibis::current_at(model.power_clamp, vddq - v) - model.c_comp * fixture->slope;
        ++row;
    }

    Eigen::JacobiSVD<Eigen::Matrix2d> svd(a);
    const Eigen::Vector2d& sigma = svd.singularValues();
    if (!(sigma(1) > 0))
        throw Error(what + ": the pull-up and pull-down currents of the two fixtures form a singular system");
    PointSolution solution;
    solution.condition = sigma(0) / sigma(1);
    if (!(solution.condition <= max_condition))
        throw Error(what + ": the two fixtures give a singular or badly conditioned system, of condition number "
                    + figure_number(solution.condition) + ", above " + figure_number(max_condition));
    Eigen::Vector2d k = a.partialPivLu().solve(b);
    solution.ku = k(0);
    solution.kd = k(1);
    return solution;
}

std::vector<double> row_slopes(const std::vector<ibis::VtRow>& rows)
{
    if (rows.size() < 2)
        throw Error("a V-t table of " + std::to_string(rows.size()) + " rows has no slope");
    for (std::size_t i = 1; i < rows.size(); ++i) {
        if (!(rows[i].time > rows[i - 1].time))
            throw Error("V-t table times do not increase at " + spice_number(rows[i - 1].time) + " s");
    }
    std::vector<double> slopes(rows.size());
    auto slope = [&](std::size_t from, std::size_t to) {
        return (rows[to].voltage - rows[from].voltage) / (rows[to].time - rows[from].time);
    };
    std::size_t last = rows.size() - 1;
    slopes[0] = slope(0, 1);
    for (std::size_t i = 1; i < last; ++i)
        slopes[i] = slope(i - 1, i + 1);
    slopes[last] = slope(last - 1, last);
    return slopes;
}

Coefficients switching_coefficients(const ibis::Model& model, measure::Edge edge, const std::string& pad)
{
    const std::vector<ibis::Waveform>& waves = edge == measure::Edge::Rise ? model.rising : model.falling;
    const std::string what = pad + " " + measure::edge_name(edge) + " edge";
    if (waves.size() != 2)
        throw Error(what + ": Ku and Kd need two V-t tables, the model has " + std::to_string(waves.size()));
    const std::vector<ibis::VtRow>& first = waves[0].rows;
    const std::vector<ibis::VtRow>& second = waves[1].rows;
    if (first.size() != second.size())
        throw Error(what + ": the two V-t tables have " + std::to_string(first.size()) + " and " + std::to_string(second.size())
                    + " rows, not one common time grid");
    for (std::size_t i = 0; i < first.size(); ++i) {
        if (first[i].time != second[i].time)
            throw Error(what + ": the two V-t tables differ in time at row " + std::to_string(i + 1) + " ("
                        + spice_number(first[i].time) + " s and " + spice_number(second[i].time) + " s)");
    }
    std::vector<double> first_slopes = row_slopes(first);
    std::vector<double> second_slopes = row_slopes(second);

    Coefficients out;
    out.edge = edge;
    for (std::size_t i = 0; i < first.size(); ++i) {
        FixturePoint a{waves[0].r_fixture, waves[0].v_fixture, first[i].voltage, first_slopes[i]};
        FixturePoint b{waves[1].r_fixture, waves[1].v_fixture, second[i].voltage, second_slopes[i]};
        PointSolution point = solve_point(model, a, b, what + " at " + spice_number(first[i].time) + " s");
        out.time.push_back(first[i].time);
        out.ku.push_back(point.ku);
        out.kd.push_back(point.kd);
        if (point.condition > out.worst_condition) {
            out.worst_condition = point.condition;
            out.worst_condition_time = first[i].time;
        }
    }
    return out;
}

double k_end(const Coefficients& coefficients)
{
    if (coefficients.ku.empty())
        throw Error("no switching coefficients to judge");
    bool rise = coefficients.edge == measure::Edge::Rise;
    double ku_error = std::fabs(coefficients.ku.back() - (rise ? 1.0 : 0.0));
    double kd_error = std::fabs(coefficients.kd.back() - (rise ? 0.0 : 1.0));
    return std::max(ku_error, kd_error);
}

}

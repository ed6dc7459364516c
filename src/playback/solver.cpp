#include "playback/solver.h"

#include "common/text.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>

namespace dd::playback {

PwlTable::PwlTable(std::vector<double> x, std::vector<double> y, const std::string& what, Ends ends)
    : x_(std::move(x)), y_(std::move(y)), ends_(ends)
{
    if (x_.size() != y_.size())
        throw Error(what + ": " + std::to_string(x_.size()) + " abscissae against " + std::to_string(y_.size()) + " values");
    if (x_.size() < 2)
        throw Error(what + ": a piecewise-linear table needs at least two points, not " + std::to_string(x_.size()));
    for (std::size_t i = 0; i < x_.size(); ++i) {
        if (!std::isfinite(x_[i]) || !std::isfinite(y_[i]))
            throw Error(what + ": point " + std::to_string(i + 1) + " is not a finite number");
        if (i > 0 && !(x_[i] > x_[i - 1]))
            throw Error(what + ": the abscissa does not increase at point " + std::to_string(i + 1) + " ("
                        + spice_number(x_[i - 1]) + " then " + spice_number(x_[i]) + ")");
    }
}

std::size_t PwlTable::segment(double at) const
{
    if (x_.empty())
        throw Error("an empty piecewise-linear table was evaluated");
    auto above = std::upper_bound(x_.begin(), x_.end(), at);
    std::size_t index = above == x_.begin() ? 0 : static_cast<std::size_t>(above - x_.begin()) - 1;
    return std::min(index, x_.size() - 2);
}

double PwlTable::value(double at) const
{
    if (ends_ == Ends::Hold && !x_.empty()) {
        if (at <= x_.front())
            return y_.front();
        if (at >= x_.back())
            return y_.back();
    }
    std::size_t i = segment(at);
    return y_[i] + (y_[i + 1] - y_[i]) * (at - x_[i]) / (x_[i + 1] - x_[i]);
}

double PwlTable::slope(double at) const
{
    if (ends_ == Ends::Hold && !x_.empty() && (at < x_.front() || at >= x_.back()))
        return 0;
    std::size_t i = segment(at);
    return (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
}

namespace {

PwlTable held(PwlTable table)
{
    return PwlTable(table.x(), table.y(), "a table in time", PwlTable::Ends::Hold);
}

}

int Circuit::node(const std::string& name)
{
    auto found = std::find(names_.begin(), names_.end(), name);
    if (found != names_.end())
        return static_cast<int>(found - names_.begin());
    names_.push_back(name);
    return static_cast<int>(names_.size()) - 1;
}

int Circuit::find(const std::string& name) const
{
    auto found = std::find(names_.begin(), names_.end(), name);
    if (found == names_.end())
        throw Error("the circuit has no node " + name);
    return static_cast<int>(found - names_.begin());
}

void Circuit::resistor(const std::string& a, const std::string& b, double ohms)
{
    if (!(ohms > 0) || !std::isfinite(ohms))
        throw Error("resistor from " + a + " to " + b + " of " + spice_number(ohms) + " ohm");
    resistors_.push_back({node(a), node(b), ohms});
}

void Circuit::capacitor(const std::string& a, const std::string& b, double farads)
{
    if (!(farads > 0) || !std::isfinite(farads))
        throw Error("capacitor from " + a + " to " + b + " of " + spice_number(farads) + " F");
    capacitors_.push_back({node(a), node(b), farads});
}

void Circuit::voltage_source(const std::string& plus, const std::string& minus, double volts)
{
    if (!std::isfinite(volts))
        throw Error("voltage source from " + plus + " to " + minus + " is not a finite number");
    sources_.push_back({node(plus), node(minus), volts, std::nullopt});
}

void Circuit::voltage_source(const std::string& plus, const std::string& minus, PwlTable volts_in_time)
{
    if (volts_in_time.empty())
        throw Error("voltage source from " + plus + " to " + minus + " has an empty table");
    sources_.push_back({node(plus), node(minus), 0, held(std::move(volts_in_time))});
}

void Circuit::table_current(const std::string& a, const std::string& b, const std::string& c, const std::string& d,
                            PwlTable table, std::optional<PwlTable> scale)
{
    if (table.empty() || (scale && scale->empty()))
        throw Error("table current from " + a + " to " + b + " has an empty table");
    if (scale)
        scale = held(std::move(*scale));
    currents_.push_back({node(a), node(b), node(c), node(d), std::move(table), std::move(scale)});
}

std::vector<double> Circuit::breakpoints() const
{
    std::vector<double> times;
    for (const VoltageSource& source : sources_) {
        if (source.in_time)
            times.insert(times.end(), source.in_time->x().begin(), source.in_time->x().end());
    }
    for (const TableCurrent& current : currents_) {
        if (current.scale)
            times.insert(times.end(), current.scale->x().begin(), current.scale->x().end());
    }
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    return times;
}

const std::vector<double>& TransientResult::node(const Circuit& circuit, const std::string& name) const
{
    return voltage.at(static_cast<std::size_t>(circuit.find(name)));
}

NoConvergence::NoConvergence(double time, int iterations, double update, double residual)
    : Error("Newton iteration did not converge at " + spice_number(time) + " s within " + std::to_string(iterations)
            + " solves (last update " + spice_number(update) + " V, current balance " + spice_number(residual) + " A)"),
      time_(time)
{
}

namespace {

enum class CapacitorStamp { Open, Held, Companion };

// A node tied to ground, or to a node already known, by a voltage source is known at every time
// and leaves the matrix with its source, because the playback circuit then solves for the pad
// node alone. The unknowns are the other node voltages, then the current of every source that
// stays (from its plus terminal through the source), then with held capacitors each capacitor's
// current
class System {
public:
    System(const Circuit& circuit, CapacitorStamp stamp) : circuit_(circuit), stamp_(stamp)
    {
        const std::vector<Circuit::VoltageSource>& sources = circuit.sources();
        std::size_t count = circuit.names().size();
        column_.assign(count, free_node);
        column_[0] = ground;
        std::vector<bool> placed(sources.size(), false);
        for (bool found = true; found;) {
            found = false;
            for (std::size_t k = 0; k < sources.size(); ++k) {
                const Circuit::VoltageSource& source = sources[k];
                bool plus_known = column_[source.plus] < 0 && column_[source.plus] != free_node;
                bool minus_known = column_[source.minus] < 0 && column_[source.minus] != free_node;
                if (placed[k] || plus_known == minus_known)
                    continue;
                placed[k] = true;
                found = true;
                int target = plus_known ? source.minus : source.plus;
                column_[target] = known_node;
                known_.push_back({target, plus_known ? source.plus : source.minus, static_cast<int>(k), plus_known ? -1.0 : 1.0});
            }
        }
        for (std::size_t n = 0; n < count; ++n) {
            if (column_[n] == free_node)
                column_[n] = nodes_++;
        }
        for (std::size_t k = 0; k < sources.size(); ++k) {
            if (!placed[k])
                branches_.push_back(static_cast<int>(k));
        }
        size_ = nodes_ + static_cast<int>(branches_.size())
                + (stamp == CapacitorStamp::Held ? static_cast<int>(circuit.capacitors().size()) : 0);
        volts_.assign(count, 0.0);
        largest_.assign(static_cast<std::size_t>(size_), 0.0);
        jacobian_.resize(size_, size_);
        residual_.resize(size_);
        step_.resize(size_);
        lu_ = Eigen::PartialPivLU<Eigen::MatrixXd>(size_);
    }

    int size() const { return size_; }
    int nodes() const { return nodes_; }
    int branches() const { return static_cast<int>(branches_.size()); }

    // every node's voltage at time t from the unknowns
    const std::vector<double>& voltages(const Eigen::VectorXd& x, double t)
    {
        for (std::size_t n = 1; n < volts_.size(); ++n) {
            if (column_[n] >= 0)
                volts_[n] = x(column_[n]);
        }
        for (const Known& known : known_)
            volts_[known.node] = volts_[known.from] + known.sign * source_volts(circuit_.sources()[known.source], t);
        return volts_;
    }

    // f(x) and its Jacobian at time t; held capacitors take held[i], companions i = g (va - vb) + offset
    void assemble(const Eigen::VectorXd& x, double t, const std::vector<double>& held, const std::vector<double>& conductance,
                  const std::vector<double>& offset)
    {
        jacobian_.setZero();
        residual_.setZero();
        std::fill(largest_.begin(), largest_.end(), 0.0);
        const std::vector<double>& v = voltages(x, t);
        auto add_current = [this](int from, int to, double current) {
            double size = std::fabs(current);
            if (column_[from] >= 0) {
                residual_(column_[from]) += current;
                largest_[column_[from]] = std::max(largest_[column_[from]], size);
            }
            if (column_[to] >= 0) {
                residual_(column_[to]) -= current;
                largest_[column_[to]] = std::max(largest_[column_[to]], size);
            }
        };
        auto add_jacobian = [this](int row_node, int column_node, double value) {
            if (column_[row_node] >= 0 && column_[column_node] >= 0)
                jacobian_(column_[row_node], column_[column_node]) += value;
        };
        auto add_conductance = [&](int a, int b, double g) {
            add_jacobian(a, a, g);
            add_jacobian(a, b, -g);
            add_jacobian(b, a, -g);
            add_jacobian(b, b, g);
        };

        for (const Circuit::Resistor& r : circuit_.resistors()) {
            double g = 1.0 / r.ohms;
            add_current(r.a, r.b, g * (v[r.a] - v[r.b]));
            add_conductance(r.a, r.b, g);
        }

        // branches of a source or a held capacitor
        auto add_branch = [&](int row, int plus, int minus, double volts) {
            add_current(plus, minus, x(row));
            if (column_[plus] >= 0) {
                jacobian_(column_[plus], row) += 1;
                jacobian_(row, column_[plus]) += 1;
            }
            if (column_[minus] >= 0) {
                jacobian_(column_[minus], row) -= 1;
                jacobian_(row, column_[minus]) -= 1;
            }
            residual_(row) = v[plus] - v[minus] - volts;
        };
        for (std::size_t k = 0; k < branches_.size(); ++k) {
            const Circuit::VoltageSource& source = circuit_.sources()[branches_[k]];
            add_branch(nodes_ + static_cast<int>(k), source.plus, source.minus, source_volts(source, t));
        }

        const std::vector<Circuit::Capacitor>& capacitors = circuit_.capacitors();
        for (std::size_t k = 0; k < capacitors.size(); ++k) {
            const Circuit::Capacitor& c = capacitors[k];
            if (stamp_ == CapacitorStamp::Held) {
                add_branch(nodes_ + branches() + static_cast<int>(k), c.a, c.b, held[k]);
            } else if (stamp_ == CapacitorStamp::Companion) {
                add_current(c.a, c.b, conductance[k] * (v[c.a] - v[c.b]));
                add_current(c.a, c.b, offset[k]);
                add_conductance(c.a, c.b, conductance[k]);
            }
        }

        for (const Circuit::TableCurrent& source : circuit_.currents()) {
            double control = v[source.c] - v[source.d];
            double scale = source.scale ? source.scale->value(t) : 1.0;
            double g = scale * source.table.slope(control);
            add_current(source.a, source.b, scale * source.table.value(control));
            add_jacobian(source.a, source.c, g);
            add_jacobian(source.a, source.d, -g);
            add_jacobian(source.b, source.c, -g);
            add_jacobian(source.b, source.d, g);
        }
    }

    // Newton from x at time t; returns the solves it took
    int solve(Eigen::VectorXd& x, double t, const NewtonLimits& limits, const std::vector<double>& held,
              const std::vector<double>& conductance, const std::vector<double>& offset)
    {
        if (size_ == 0)
            return 0;
        double update = INFINITY;
        double balance = INFINITY;
        assemble(x, t, held, conductance, offset);
        for (int iteration = 1; iteration <= limits.iterations; ++iteration) {
            // a zero pivot leaves a finite step when its right-hand side is zero, and Eigen's
            // condition estimate misses it too, so the pivots themselves are checked
            lu_.compute(jacobian_);
            Eigen::VectorXd pivots = lu_.matrixLU().diagonal().cwiseAbs();
            if (!(pivots.minCoeff() > min_pivot * pivots.maxCoeff()))
                throw Error("the circuit's matrix is singular at " + spice_number(t) + " s (a floating node or a loop of sources)");
            step_.noalias() = lu_.solve(residual_);
            if (!step_.allFinite())
                throw Error("the circuit's matrix is singular at " + spice_number(t) + " s");
            x -= step_;
            update = nodes_ > 0 ? step_.head(nodes_).cwiseAbs().maxCoeff() : 0.0;

            assemble(x, t, held, conductance, offset);
            bool balanced = true;
            balance = 0;
            for (int n = 0; n < nodes_; ++n) {
                double error = std::fabs(residual_(n));
                balance = std::max(balance, error);
                if (!(error <= limits.residual + limits.relative * largest_[n]))
                    balanced = false;
            }
            if (update <= limits.update && balanced)
                return iteration;
        }
        throw NoConvergence(t, limits.iterations, update, balance);
    }

private:
    static constexpr double min_pivot = 1e-15;
    static constexpr int ground = -1;
    static constexpr int known_node = -2;
    static constexpr int free_node = -3;

    // node = from + sign * source voltage
    struct Known {
        int node = 0;
        int from = 0;
        int source = 0;
        double sign = 1;
    };

    static double source_volts(const Circuit::VoltageSource& source, double t)
    {
        return source.in_time ? source.in_time->value(t) : source.volts;
    }

    const Circuit& circuit_;
    CapacitorStamp stamp_;
    std::vector<int> column_;
    std::vector<Known> known_;
    std::vector<int> branches_;
    int nodes_ = 0;
    int size_ = 0;
    std::vector<double> volts_;
    std::vector<double> largest_;
    Eigen::MatrixXd jacobian_;
    Eigen::VectorXd residual_;
    Eigen::VectorXd step_;
    Eigen::PartialPivLU<Eigen::MatrixXd> lu_;
};

}

TransientResult transient(const Circuit& circuit, const std::vector<double>& grid, const TransientOptions& options)
{
    if (grid.size() < 2)
        throw Error("a transient needs at least two time points");
    for (std::size_t i = 1; i < grid.size(); ++i) {
        if (!(grid[i] > grid[i - 1]))
            throw Error("the time points do not increase at " + spice_number(grid[i]) + " s");
    }
    if (options.newton.iterations < 1)
        throw Error("the Newton count limit must be at least 1");

    const std::vector<Circuit::Capacitor>& capacitors = circuit.capacitors();
    std::size_t count = capacitors.size();
    if (options.capacitor_voltages && options.capacitor_voltages->size() != count)
        throw Error("the start gives " + std::to_string(options.capacitor_voltages->size()) + " capacitor voltages for "
                    + std::to_string(count) + " capacitors");

    TransientResult result;
    result.time = grid;
    result.voltage.assign(circuit.names().size(), std::vector<double>(grid.size(), 0.0));
    auto record = [&result, &grid](System& system, const Eigen::VectorXd& x, std::size_t at) {
        const std::vector<double>& volts = system.voltages(x, grid[at]);
        for (std::size_t n = 1; n < volts.size(); ++n)
            result.voltage[n][at] = volts[n];
    };
    auto note = [&result](int iterations) {
        result.most_iterations = std::max(result.most_iterations, iterations);
        result.total_iterations += iterations;
    };

    // start: the operating point, or the given capacitor voltages held by sources
    std::vector<double> current(count, 0.0);
    std::vector<double> none;
    System companion(circuit, CapacitorStamp::Companion);
    Eigen::VectorXd x = Eigen::VectorXd::Zero(companion.size());
    {
        bool held = options.capacitor_voltages.has_value();
        System start(circuit, held ? CapacitorStamp::Held : CapacitorStamp::Open);
        Eigen::VectorXd x0 = Eigen::VectorXd::Zero(start.size());
        note(start.solve(x0, grid.front(), options.newton, held ? *options.capacitor_voltages : none, none, none));
        if (held) {
            for (std::size_t k = 0; k < count; ++k)
                current[k] = x0(start.nodes() + start.branches() + static_cast<int>(k));
        }
        x = x0.head(companion.size());
    }
    record(companion, x, 0);

    std::vector<double> before(circuit.names().size());
    std::vector<double> conductance(count);
    std::vector<double> offset(count);
    for (std::size_t i = 1; i < grid.size(); ++i) {
        double h = grid[i] - grid[i - 1];
        bool euler = i == 1 && options.backward_euler_start;
        before = companion.voltages(x, grid[i - 1]);
        for (std::size_t k = 0; k < count; ++k) {
            const Circuit::Capacitor& c = capacitors[k];
            conductance[k] = (euler ? 1.0 : 2.0) * c.farads / h;
            offset[k] = -conductance[k] * (before[c.a] - before[c.b]) - (euler ? 0.0 : current[k]);
        }
        note(companion.solve(x, grid[i], options.newton, none, conductance, offset));
        const std::vector<double>& after = companion.voltages(x, grid[i]);
        for (std::size_t k = 0; k < count; ++k) {
            const Circuit::Capacitor& c = capacitors[k];
            current[k] = conductance[k] * (after[c.a] - after[c.b]) + offset[k];
        }
        record(companion, x, i);
    }
    return result;
}

std::vector<double> time_grid(std::vector<double> breakpoints, double start, double stop, double max_step)
{
    if (!std::isfinite(start) || !std::isfinite(stop) || !(stop > start))
        throw Error("a time grid from " + spice_number(start) + " s to " + spice_number(stop) + " s");
    if (!(max_step > 0) || !std::isfinite(max_step))
        throw Error("a time grid with a step of " + spice_number(max_step) + " s");

    double merge = merge_fraction * max_step;
    std::vector<double> corners{start};
    std::sort(breakpoints.begin(), breakpoints.end());
    for (double time : breakpoints) {
        if (time > corners.back() + merge && time < stop - merge)
            corners.push_back(time);
    }
    corners.push_back(stop);

    std::vector<double> grid{start};
    for (std::size_t i = 1; i < corners.size(); ++i) {
        double from = corners[i - 1];
        double span = corners[i] - from;
        // a span that is a whole number of steps to rounding keeps that number
        long steps = std::max(1L, static_cast<long>(std::ceil(span / max_step - 1e-9)));
        for (long k = 1; k < steps; ++k)
            grid.push_back(from + span * static_cast<double>(k) / static_cast<double>(steps));
        grid.push_back(corners[i]);
    }
    return grid;
}

}

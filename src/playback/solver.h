#pragma once

#include "common/error.h"

#include <optional>
#include <string>
#include <vector>

namespace dd::playback {

// y(x) through the given points. Beyond the ends the first and last segments are extended
// linearly, as ngspice's pwl() function of a B source does, or the end values held, as a PWL
// source in time does. At a breakpoint the slope is that of the segment to its right
class PwlTable {
public:
    enum class Ends { Extend, Hold };

    PwlTable() = default;

    // throws what on fewer than two points, unequal lengths, a value that is not finite or an x
    // that does not increase
    PwlTable(std::vector<double> x, std::vector<double> y, const std::string& what, Ends ends = Ends::Extend);

    double value(double at) const;
    double slope(double at) const;
    const std::vector<double>& x() const { return x_; }
    const std::vector<double>& y() const { return y_; }
    bool empty() const { return x_.empty(); }

private:
    std::size_t segment(double at) const;

    std::vector<double> x_;
    std::vector<double> y_;
    Ends ends_ = Ends::Extend;
};

// a circuit of resistors, capacitors, voltage sources and table-controlled currents, by node name;
// "0" is ground
class Circuit {
public:
    struct Resistor {
        int a = 0;
        int b = 0;
        double ohms = 0;
    };
    struct Capacitor {
        int a = 0;
        int b = 0;
        double farads = 0;
    };
    struct VoltageSource {
        int plus = 0;
        int minus = 0;
        double volts = 0;
        std::optional<PwlTable> in_time;   // replaces volts when given, its end values held
    };
    // the current from a through the source to b is scale(t) * table(v(c) - v(d)), as ngspice's
    // "b1 a b i = v(k) * pwl(v(c, d), ...)" with k a PWL source in time
    struct TableCurrent {
        int a = 0;
        int b = 0;
        int c = 0;
        int d = 0;
        PwlTable table;
        std::optional<PwlTable> scale;
    };

    int node(const std::string& name);
    int find(const std::string& name) const;   // throws on an unknown node
    const std::vector<std::string>& names() const { return names_; }

    void resistor(const std::string& a, const std::string& b, double ohms);
    void capacitor(const std::string& a, const std::string& b, double farads);
    void voltage_source(const std::string& plus, const std::string& minus, double volts);
    void voltage_source(const std::string& plus, const std::string& minus, PwlTable volts_in_time);
    void table_current(const std::string& a, const std::string& b, const std::string& c, const std::string& d, PwlTable table,
                       std::optional<PwlTable> scale = std::nullopt);

    // every time at which a source's or scale's slope changes. Tables in time hold their end values
    // whatever their own ends, as ngspice's PWL sources do
    std::vector<double> breakpoints() const;

    const std::vector<Resistor>& resistors() const { return resistors_; }
    const std::vector<Capacitor>& capacitors() const { return capacitors_; }
    const std::vector<VoltageSource>& sources() const { return sources_; }
    const std::vector<TableCurrent>& currents() const { return currents_; }

private:
    std::vector<std::string> names_{"0"};
    std::vector<Resistor> resistors_;
    std::vector<Capacitor> capacitors_;
    std::vector<VoltageSource> sources_;
    std::vector<TableCurrent> currents_;
};

// Newton stops once both the last update of every node voltage and every node's current balance
// are within these bounds, and fails after the given count of linear solves at one time point. The
// balance may also reach the rounding of the currents that meet at the node: relative times the
// largest of them
struct NewtonLimits {
    int iterations = 50;
    double update = 1e-9;      // V
    double residual = 1e-12;   // A
    double relative = 1e-12;
};

struct TransientOptions {
    NewtonLimits newton;
    bool backward_euler_start = true;
    // start from these capacitor voltages, in the order the capacitors were added, instead of the
    // operating point with every capacitor open
    std::optional<std::vector<double>> capacitor_voltages;
};

struct TransientResult {
    std::vector<double> time;
    std::vector<std::vector<double>> voltage;   // by node index; voltage[0] is ground
    int most_iterations = 0;                    // Newton solves at the hardest time point
    long total_iterations = 0;

    const std::vector<double>& node(const Circuit& circuit, const std::string& name) const;
};

// a time point where Newton does not converge within its count limit
class NoConvergence : public Error {
public:
    NoConvergence(double time, int iterations, double update, double residual);
    double time() const { return time_; }

private:
    double time_;
};

// the operating point at the grid's first time and trapezoidal steps over the grid, the first
// step backward Euler
TransientResult transient(const Circuit& circuit, const std::vector<double>& grid, const TransientOptions& options = {});

// the time points from start to stop: every breakpoint within, and between two neighbours equal
// steps of at most max_step. Breakpoints closer than merge_fraction of max_step to the one before
// are dropped, as ngspice merges its own, because a step of rounding size would give a capacitor a
// conductance that swamps the node
constexpr double merge_fraction = 5e-5;
std::vector<double> time_grid(std::vector<double> breakpoints, double start, double stop, double max_step);

}

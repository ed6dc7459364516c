#pragma once

#include <optional>
#include <string>
#include <vector>

namespace dd::ibis {

// one I-V row; only the typ column is filled, min and max are written as NA
struct IvRow {
    double voltage = 0;
    double current = 0;
};

// one V-t row; only the typ column is filled
struct VtRow {
    double time = 0;
    double voltage = 0;
};

// [Rising Waveform] or [Falling Waveform] with its fixture
struct Waveform {
    double r_fixture = 0;
    double v_fixture = 0;
    std::vector<VtRow> rows;
};

// [Ramp], typ column: dV and dt of the 20 % to 80 % slew into R_load
struct Ramp {
    double dv_rise = 0;
    double dt_rise = 0;
    double dv_fall = 0;
    double dt_fall = 0;
    double r_load = 50;
};

struct Model {
    std::string name;
    std::string model_type;          // Output, 3-state or I/O
    double c_comp = 0;               // F
    double voltage_range = 0;        // V, nominal VDDQ
    std::optional<double> temperature_range;  // C, absent in files written before the corners
    std::optional<double> vinl;      // V, I/O models only
    std::optional<double> vinh;
    std::vector<IvRow> pulldown;     // voltages from GND
    std::vector<IvRow> pullup;       // voltages from POWER (VDDQ minus the pad voltage)
    std::vector<IvRow> gnd_clamp;
    std::vector<IvRow> power_clamp;  // voltages from POWER
    Ramp ramp;
    std::vector<Waveform> rising;
    std::vector<Waveform> falling;
};

// one .ibs file: one component with one signal pin, the pad, and its model
struct File {
    std::string file_name;           // lower case, equal to the file's own name
    std::string file_rev;
    std::string date;
    std::string source;
    std::vector<std::string> notes;  // lines of [Notes]
    std::string component;
    std::string manufacturer;
    std::string pin;                 // pin name of the pad
    std::string signal;              // signal name of the pad
    Model model;
};

constexpr std::size_t max_iv_rows = 100;
constexpr std::size_t max_vt_rows = 1000;

}

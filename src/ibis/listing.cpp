#include "ibis/listing.h"

#include <cstdio>
#include <sstream>

namespace dd::ibis {

namespace {

std::string exact(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

}

std::string value_listing(const File& file)
{
    const Model& model = file.model;
    std::ostringstream out;
    out << "c_comp " << exact(model.c_comp) << "\n";
    out << "voltage_range " << exact(model.voltage_range) << "\n";
    if (model.temperature_range)
        out << "temperature_range " << exact(*model.temperature_range) << "\n";
    if (model.vinl)
        out << "vinl " << exact(*model.vinl) << "\n";
    if (model.vinh)
        out << "vinh " << exact(*model.vinh) << "\n";
    out << "model_type " << model.model_type << "\n";

    out << "ramp.dv_rise " << exact(model.ramp.dv_rise) << "\n";
    out << "ramp.dt_rise " << exact(model.ramp.dt_rise) << "\n";
    out << "ramp.dv_fall " << exact(model.ramp.dv_fall) << "\n";
    out << "ramp.dt_fall " << exact(model.ramp.dt_fall) << "\n";
    out << "ramp.r_load " << exact(model.ramp.r_load) << "\n";

    for (const auto& [key, rows] : {std::pair{"pulldown", &model.pulldown}, std::pair{"pullup", &model.pullup},
                                    std::pair{"gnd_clamp", &model.gnd_clamp},
                                    std::pair{"power_clamp", &model.power_clamp}}) {
        for (const IvRow& row : *rows)
            out << key << " " << exact(row.voltage) << " " << exact(row.current) << "\n";
    }

    for (const auto& [key, waveforms] : {std::pair{"rising", &model.rising}, std::pair{"falling", &model.falling}}) {
        for (std::size_t k = 0; k < waveforms->size(); ++k) {
            const Waveform& waveform = (*waveforms)[k];
            std::string name = std::string(key) + "." + std::to_string(k);
            out << name << ".r_fixture " << exact(waveform.r_fixture) << "\n";
            out << name << ".v_fixture " << exact(waveform.v_fixture) << "\n";
            for (const VtRow& row : waveform.rows)
                out << name << " " << exact(row.time) << " " << exact(row.voltage) << "\n";
        }
    }
    return out.str();
}

}

#pragma once

#include "bench/corner.h"
#include "ibis/model.h"
#include "measure/crossing.h"
#include "playback/coefficients.h"

#include <string>
#include <vector>

namespace dd::test {

// the typical corner's rails as the playback tests use them
inline bench::Supplies typical_supplies()
{
    bench::Supplies out;
    out.vdd = 1.2;
    out.iovdd = 3.3;
    out.temp = 25;
    return out;
}

// -3.3 V to 6.6 V in 0.33 V steps, the current linear in the voltage
inline std::vector<ibis::IvRow> linear_table(double siemens)
{
    std::vector<ibis::IvRow> rows;
    for (int i = -10; i <= 20; ++i) {
        double voltage = 0.33 * i;
        rows.push_back({voltage, siemens * voltage});
    }
    return rows;
}

// the edge's own driver switched fully on between two times, and the other driver off by as much,
// held to the table's end
inline playback::Coefficients step_coefficients(measure::Edge edge, double on_from, double on_at, double table_end)
{
    playback::Coefficients out;
    out.edge = edge;
    out.time = {0, on_from, on_at, table_end};
    for (double on : {0.0, 0.0, 1.0, 1.0}) {
        out.ku.push_back(edge == measure::Edge::Rise ? on : 1 - on);
        out.kd.push_back(edge == measure::Edge::Rise ? 1 - on : on);
    }
    return out;
}

// resistors as pull-up and pull-down of a 3.3 V output model without V-t tables; the pull-up's
// current is negative because it flows out of the pad while the pad is below VDDQ
inline ibis::Model resistor_model(const std::string& name, double pullup_ohm, double pulldown_ohm, double comp,
                                  double clamp_siemens)
{
    ibis::Model model;
    model.name = name;
    model.model_type = "Output";
    model.c_comp = comp;
    model.voltage_range = 3.3;
    model.pulldown = linear_table(1 / pulldown_ohm);
    model.pullup = linear_table(-1 / pullup_ohm);
    model.gnd_clamp = linear_table(clamp_siemens);
    model.power_clamp = linear_table(-2 * clamp_siemens);
    return model;
}

}

#include "bench/costs.h"

namespace dd::bench {

PadCosts pad_costs(const netlist::Pad& pad)
{
    // a line in the rated drive with an intercept for each role, fitted to the seconds a point of
    // the sweeps and of the 20 ns kit edges took in a cold run of the nine pads on this machine
    // (six ngspice runs at once); every pad lies within 0.2 s of its line
    double point = 0.119 * pad.rated_ma;
    double kit_edge = 0.062 * pad.rated_ma;
    switch (pad.role) {
    case netlist::Role::Output:
        point += 0.90;
        kit_edge += 0.82;
        break;
    case netlist::Role::ThreeState:
        point += 1.76;
        kit_edge += 1.10;
        break;
    case netlist::Role::InOut:
        point += 2.19;
        kit_edge += 1.33;
        break;
    }
    return {point, kit_edge};
}

}

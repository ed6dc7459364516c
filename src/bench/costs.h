#pragma once

#include "netlist/kit_netlist.h"

namespace dd::bench {

// core seconds of the pad's runs at the typical corner, which place its jobs in the runner's queue
// until the runner keeps a record of their own
struct PadCosts {
    double point = 0;      // one point of a sweep, two edges in 32 ns at a 10 ps step
    double kit_edge = 0;   // one grid point of the kit reference, one edge in 20 ns
};

PadCosts pad_costs(const netlist::Pad& pad);

// loading the models and the operating point of a transient run, and a whole DC or AC run
constexpr double transient_setup_seconds = 1.0;
constexpr double dc_run_seconds = 0.7;

// the playback decks and the own solver of one pad, which wait for every pad's model and sweeps.
// The models' DC runs are the cheapest jobs of a run, so without it they would run last and the
// playback after everything else
constexpr double playback_seconds = 18.0;

}

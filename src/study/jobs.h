#pragma once

#include "netlist/kit_netlist.h"
#include "spice/runner.h"
#include "study/report.h"

#include <string>
#include <vector>

namespace dd::study {

struct Kit {
    netlist::Library library;
    std::vector<netlist::Pad> pads;
    Supplies supplies;
};

// the kit's pads and the typical operating point; under signoff the corner's supplies must match
Kit load_kit();

// writes build/netlists/<pad>.sp for each pad
void write_netlists(const Kit& kit, const std::vector<std::string>& pads, const std::string& build_dir);

// the chosen sweeps of the pads, all decks on one pool; throws listing every failed run
std::vector<PadStudy> run_sweeps(const Kit& kit, const std::vector<std::string>& pads, const std::vector<Sweep>& sweeps,
                                 spice::Runner& runner, const std::string& build_dir);

}

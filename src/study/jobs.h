#pragma once

#include "netlist/kit_netlist.h"
#include "spice/runner.h"
#include "study/report.h"

#include <string>
#include <vector>

namespace dd::study {

// the kit's pads at one corner; supplies are the corner's, read from its Liberty file
struct Kit {
    netlist::Library library;
    std::vector<netlist::Pad> pads;
    Supplies supplies;
    Corner corner;
};

// the kit's pads at the corner that signoff names, or at the typical corner outside signoff;
// a SIGNOFF_VDD, SIGNOFF_IOVDD or SIGNOFF_TEMP that differs from the corner's Liberty file fails
Kit load_kit();

// the kit's pads at the named corner; under signoff the corner must be the one signoff names
Kit load_kit(const std::string& corner);

// the same pads at another corner, without reading the netlist again
Kit kit_at_corner(const Kit& kit, const std::string& corner);

// writes build/netlists/<pad>.sp for each pad
void write_netlists(const Kit& kit, const std::vector<std::string>& pads, const std::string& build_dir);

// the chosen sweeps of the pads, all decks on one pool; throws listing every failed run
std::vector<PadStudy> run_sweeps(const Kit& kit, const std::vector<std::string>& pads, const std::vector<Sweep>& sweeps,
                                 spice::Runner& runner, const std::string& build_dir);

}

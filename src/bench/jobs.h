#pragma once

#include "bench/corner.h"
#include "bench/sweep.h"
#include "netlist/kit_netlist.h"
#include "spice/runner.h"

#include <string>
#include <vector>

namespace dd::bench {

// the transistor-level sweeps of one pad and, once the pad has been played back, the IBIS
// playback of the same loads and points and method (d) from the two
struct PadStudy {
    netlist::Pad pad;
    std::vector<SweepResult> vddq;   // one a load
    std::vector<SweepResult> vss;
    std::vector<SweepResult> ibis_vddq;         // methods (a) and (b) of the IBIS playback, vss, fixed and var loads
    std::vector<SweepResult> ibis_vss;          // vss and fixed loads
    std::vector<SweepResult> difference_vddq;   // method (d), written by the study from the two
    std::vector<SweepResult> difference_vss;

    const std::vector<SweepResult>& sweeps(Sweep sweep) const { return sweep == Sweep::Vddq ? vddq : vss; }
    const std::vector<SweepResult>& ibis(Sweep sweep) const { return sweep == Sweep::Vddq ? ibis_vddq : ibis_vss; }
    const std::vector<SweepResult>& difference(Sweep sweep) const
    {
        return sweep == Sweep::Vddq ? difference_vddq : difference_vss;
    }
};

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

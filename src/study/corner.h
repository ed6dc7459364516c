#pragma once

#include "netlist/kit_netlist.h"

#include <map>
#include <string>

namespace dd::study {

// the operating point of the kit's typical Liberty (sg13g2_io typical, 1.2 V core, 3.3 V I/O, 25 C)
struct Supplies {
    double vdd = 0;     // core supply, from voltage_map (vdd, ...)
    double iovdd = 0;   // nominal VDDQ, from voltage_map (iovdd, ...)
    double temp = 0;    // nom_temperature
    std::string liberty;
};

// reads the voltage_map lines and nom_temperature; fails naming the file when one is missing
Supplies read_supplies(const std::string& liberty_path);
std::string typical_liberty_path();

// the corner's .lib lines, seed, temperature and parameters, in the same text that signoff writes
// into $SIGNOFF_HEADER for the tt corner, so that both share the run cache
std::string typical_header(const Supplies& supplies);

// the files every transient deck names by fixed names in its run folder
struct DeckFiles {
    std::string header;     // header.spice
    std::string netlist;    // netlist.sp, the pad's own netlist
    std::string antenna;    // dantenna_tt0.lib
    std::string header_origin;
    std::string netlist_origin;

    std::map<std::string, std::string> inputs() const;
};

// under signoff: $SIGNOFF_HEADER and the file that $SIGNOFF_NETLIST includes; otherwise the
// tool's own header and build/netlists/<pad>.sp, written first when missing
DeckFiles deck_files(const std::string& pad, const std::string& build_dir);

// the source that holds c2p_en at vdd above vss, which enables a three-state or I/O pad's driver;
// empty for an output pad
std::string enable_source(const netlist::Pad& pad, const Supplies& supplies);

}

#pragma once

#include <map>
#include <string>
#include <vector>

namespace dd::netlist {

struct Instance {
    std::string name;                          // as written, e.g. Xclamp_g0
    std::vector<std::string> nodes;
    std::string cell;                          // subcircuit or device model, e.g. sg13_hv_nmos
    std::map<std::string, std::string> params; // l=0.6um ...
    int line = 0;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Instance> instances;
    int first_line = 0;      // the ".subckt" line
    int last_line = 0;       // the ".ends" line
    std::string text;        // the kit's lines from the comment above ".subckt" through ".ends", unchanged
};

struct Library {
    std::string path;
    std::vector<std::string> order;            // subcircuit names in file order
    std::map<std::string, Subckt> subckts;
    int lines = 0;                             // physical lines in the file

    const Subckt& at(const std::string& name) const;  // throws dd::Error naming the file
};

// reads a SPICE subcircuit library (continuation lines, comments, nested-free .subckt/.ends);
// fails with file and line on a garbled or truncated file
Library read_library(const std::string& path);

enum class Role { Output, ThreeState, InOut };
const char* role_name(Role role);

// a thick-oxide transistor of the final driver, flattened to the pad's own nets
struct Device {
    std::string path;        // instance path from the pad, e.g. xnclamp.xclamp_g0
    std::string model;       // sg13_hv_nmos or sg13_hv_pmos
    std::string rail;        // iovss (pull-down) or iovdd (pull-up)
    std::string gate;        // gate net at the pad's level, e.g. ngate
    double w_um = 0;
    double l_um = 0;
};

struct Pad {
    std::string name;
    Role role = Role::Output;
    double rated_ma = 0;                 // the number before mA in the name
    std::vector<std::string> ports;      // in subcircuit order
    std::vector<Device> pulldown;        // pad to iovss
    std::vector<Device> pullup;          // pad to iovdd
    std::string ngate;                   // pre-driver output driving the pull-down gates
    std::string pgate;                   // pre-driver output driving the pull-up gates
    std::string predriver;               // subcircuit that drives ngate and pgate, e.g. sg13g2_GateLevelUpInv
    bool has_receiver = false;           // p2c port
};

// every output and bidirectional pad of the library, found by its ports; fails when there is none
std::vector<Pad> find_pads(const Library& library);
const Pad& find_pad(const std::vector<Pad>& pads, const std::string& name);  // throws listing the known pads

bool has_port(const Pad& pad, const std::string& name);

// the pad's ports in subcircuit order, as the instance line of a bench names them
std::string port_list(const Pad& pad);

// the table that "delaydroop pads" prints, a header row and one row a pad
std::string pads_table(const std::vector<Pad>& pads);

// the pad's subcircuit and every subcircuit below it, in the kit's order, each as the kit wrote it
std::string pad_netlist(const Library& library, const std::string& pad);

// $PDK_ROOT/<kit>/libs.ref/sg13g2_io/spice/sg13g2_io.spi
std::string kit_io_netlist(const std::string& kit = "ihp-sg13g2");

}

#include "netlist/kit_netlist.h"

#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

namespace dd::netlist {

namespace {

bool has(const std::vector<std::string>& names, const std::string& name)
{
    return std::find(names.begin(), names.end(), name) != names.end();
}

// a SPICE number with its scale letter (4.4um, 600n, 6e-7), or false when garbled
bool spice_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    double number = std::strtod(begin, &end);
    if (end == begin)
        return false;
    std::string suffix = lower(end);
    double scale = 1;
    std::size_t unit = 0;
    if (suffix.rfind("meg", 0) == 0) {
        scale = 1e6;
        unit = 3;
    } else if (suffix.rfind("mil", 0) == 0) {
        scale = 25.4e-6;
        unit = 3;
    } else if (!suffix.empty()) {
        static const std::string letters = "tgkmunpfa";
        static const double scales[] = {1e12, 1e9, 1e3, 1e-3, 1e-6, 1e-9, 1e-12, 1e-15, 1e-18};
        std::size_t at = letters.find(suffix[0]);
        if (at != std::string::npos) {
            scale = scales[at];
            unit = 1;
        }
    }
    for (std::size_t i = unit; i < suffix.size(); ++i)
        if (!std::isalpha(static_cast<unsigned char>(suffix[i])))
            return false;
    value = number * scale;
    return true;
}

struct Walk {
    const Library& library;
    std::vector<Device> pulldown;
    std::vector<Device> pullup;
    std::set<std::string> clamps;   // pad-level instances holding driver devices
};

double size_um(const Library& library, const Instance& instance, const std::string& key)
{
    auto found = instance.params.find(key);
    double metres = 0;
    if (found == instance.params.end())
        throw ParseError(library.path, instance.line, "transistor " + instance.name + " has no " + key + "=");
    if (!spice_number(found->second, metres) || metres <= 0)
        throw ParseError(library.path, instance.line,
                         "transistor " + instance.name + " has a garbled " + key + "=" + found->second);
    return metres * 1e6;
}

// nets below the pad are named by instance path, as ngspice names them (xgatelu.xngate_levelup.lvld)
void flatten(Walk& walk, const Subckt& subckt, const std::map<std::string, std::string>& nets,
             const std::string& prefix, const std::string& top)
{
    auto net = [&](const std::string& node) {
        std::string name = lower(node);
        auto mapped = nets.find(name);
        if (mapped != nets.end())
            return mapped->second;
        if (name == "0" || name.back() == '!' || prefix.empty())
            return name;
        return prefix + "." + name;
    };

    for (const Instance& instance : subckt.instances) {
        std::string path = prefix.empty() ? lower(instance.name) : prefix + "." + lower(instance.name);
        std::string owner = prefix.empty() ? path : top;
        std::string cell = lower(instance.cell);

        auto child = walk.library.subckts.find(cell);
        if (child != walk.library.subckts.end()) {
            std::map<std::string, std::string> inner;
            for (std::size_t i = 0; i < child->second.ports.size(); ++i)
                inner[lower(child->second.ports[i])] = net(instance.nodes[i]);
            flatten(walk, child->second, inner, path, owner);
            continue;
        }

        if (cell != "sg13_hv_nmos" && cell != "sg13_hv_pmos")
            continue;
        if (instance.nodes.size() != 4)
            throw ParseError(walk.library.path, instance.line,
                             "transistor " + instance.name + " must have four nodes (d g s b)");
        std::string drain = net(instance.nodes[0]);
        std::string source = net(instance.nodes[2]);
        std::string rail;
        for (const char* supply : {"iovss", "iovdd"}) {
            if ((drain == "pad" && source == supply) || (source == "pad" && drain == supply))
                rail = supply;
        }
        if (rail.empty())
            continue;

        Device device;
        device.path = path;
        device.model = cell;
        device.rail = rail;
        device.gate = net(instance.nodes[1]);
        device.w_um = size_um(walk.library, instance, "w");
        device.l_um = size_um(walk.library, instance, "l");
        (rail == "iovss" ? walk.pulldown : walk.pullup).push_back(device);
        walk.clamps.insert(owner);
    }
}

std::string common_gate(const Library& library, const Subckt& subckt, const std::vector<Device>& devices,
                        const char* side)
{
    if (devices.empty())
        throw ParseError(library.path, subckt.first_line,
                         "pad " + subckt.name + " has no " + side
                             + " device (a thick-oxide transistor from pad to its rail)");
    for (const Device& device : devices) {
        if (device.gate != devices.front().gate)
            throw ParseError(library.path, subckt.first_line,
                             "pad " + subckt.name + " has " + side + " gates on different nets: "
                                 + devices.front().gate + " (" + devices.front().path + ") and " + device.gate
                                 + " (" + device.path + ")");
    }
    return devices.front().gate;
}

Pad read_pad(const Library& library, const Subckt& subckt)
{
    Pad pad;
    pad.name = subckt.name;
    pad.ports = subckt.ports;

    std::vector<std::string> ports;
    for (const std::string& port : subckt.ports)
        ports.push_back(lower(port));
    pad.has_receiver = has(ports, "p2c");
    if (pad.has_receiver)
        pad.role = Role::InOut;
    else if (has(ports, "c2p_en"))
        pad.role = Role::ThreeState;
    else
        pad.role = Role::Output;

    static const std::regex drive("([0-9]+(\\.[0-9]+)?)ma", std::regex::icase);
    std::smatch match;
    if (!std::regex_search(subckt.name, match, drive))
        throw ParseError(library.path, subckt.first_line,
                         "pad " + subckt.name + " has no rated drive (a number before mA) in its name");
    pad.rated_ma = std::stod(match[1].str());

    Walk walk{library, {}, {}, {}};
    std::map<std::string, std::string> nets;
    for (const std::string& port : ports)
        nets[port] = port;
    flatten(walk, subckt, nets, "", "");
    pad.pulldown = walk.pulldown;
    pad.pullup = walk.pullup;
    pad.ngate = common_gate(library, subckt, pad.pulldown, "pull-down");
    pad.pgate = common_gate(library, subckt, pad.pullup, "pull-up");

    // the pre-driver is the one other pad-level instance on both gate nets
    std::vector<const Instance*> drivers;
    for (const Instance& instance : subckt.instances) {
        if (walk.clamps.count(lower(instance.name)))
            continue;
        std::vector<std::string> nodes;
        for (const std::string& node : instance.nodes)
            nodes.push_back(lower(node));
        if (has(nodes, pad.ngate) && has(nodes, pad.pgate))
            drivers.push_back(&instance);
    }
    if (drivers.empty())
        throw ParseError(library.path, subckt.first_line,
                         "pad " + subckt.name + " has no pre-driver: no instance besides the clamps connects to both "
                             + pad.ngate + " and " + pad.pgate);
    if (drivers.size() > 1)
        throw ParseError(library.path, drivers[1]->line,
                         "pad " + subckt.name + " has two pre-driver candidates on " + pad.ngate + " and " + pad.pgate
                             + ": " + drivers[0]->name + " and " + drivers[1]->name);
    pad.predriver = library.at(drivers.front()->cell).name;
    return pad;
}

}

const char* role_name(Role role)
{
    switch (role) {
    case Role::Output:
        return "Output";
    case Role::ThreeState:
        return "3-state";
    case Role::InOut:
        return "I/O";
    }
    return "?";
}

std::vector<Pad> find_pads(const Library& library)
{
    std::vector<Pad> pads;
    for (const std::string& name : library.order) {
        const Subckt& subckt = library.at(name);
        std::vector<std::string> ports;
        for (const std::string& port : subckt.ports)
            ports.push_back(lower(port));
        if (has(ports, "c2p") && has(ports, "pad"))
            pads.push_back(read_pad(library, subckt));
    }
    if (pads.empty())
        throw ParseError(library.path, library.lines,
                         "no output or bidirectional pad in the library (no subcircuit has ports c2p and pad)");
    return pads;
}

const Pad& find_pad(const std::vector<Pad>& pads, const std::string& name)
{
    for (const Pad& pad : pads)
        if (lower(pad.name) == lower(name))
            return pad;
    std::string known;
    for (const Pad& pad : pads)
        known += (known.empty() ? "" : ", ") + pad.name;
    throw Error("unknown pad " + name + "; the kit has " + (known.empty() ? std::string("none") : known));
}

bool has_port(const Pad& pad, const std::string& name)
{
    return std::find(pad.ports.begin(), pad.ports.end(), name) != pad.ports.end();
}

std::string port_list(const Pad& pad)
{
    std::string nodes;
    for (const std::string& port : pad.ports)
        nodes += (nodes.empty() ? "" : " ") + port;
    return nodes;
}

std::string pads_table(const std::vector<Pad>& pads)
{
    std::vector<std::vector<std::string>> rows;
    rows.push_back({"pad", "role", "drive", "ngate", "pgate", "pre-driver", "pull-down", "pull-up"});
    for (const Pad& pad : pads) {
        std::ostringstream drive;
        drive << pad.rated_ma << " mA";
        rows.push_back({pad.name, role_name(pad.role), drive.str(), pad.ngate, pad.pgate, pad.predriver,
                        std::to_string(pad.pulldown.size()), std::to_string(pad.pullup.size())});
    }

    std::vector<std::size_t> widths(rows.front().size(), 0);
    for (const auto& row : rows)
        for (std::size_t column = 0; column < row.size(); ++column)
            widths[column] = std::max(widths[column], row[column].size());

    std::string text;
    for (const auto& row : rows) {
        std::string line;
        for (std::size_t column = 0; column < row.size(); ++column) {
            line += row[column];
            if (column + 1 < row.size())
                line += std::string(widths[column] - row[column].size() + 2, ' ');
        }
        text += line + "\n";
    }
    return text;
}

}

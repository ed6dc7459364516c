#include "study/corner.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "netlist/kit_netlist.h"

#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace dd::study {

namespace {

double map_value(const std::string& text, const std::string& path, const std::regex& pattern, const std::string& what)
{
    std::smatch match;
    if (!std::regex_search(text, match, pattern))
        throw Error(path + ": no " + what);
    return std::stod(match[1].str());
}

std::string format_number(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

// the include path of signoff's cells file, which holds one .include "PATH"
std::string included_netlist(const std::string& cells_path)
{
    std::string text = read_file(cells_path);
    std::smatch match;
    static const std::regex include_line(R"(\.include\s+\"?([^\"\s]+)\"?)", std::regex::icase);
    if (!std::regex_search(text, match, include_line))
        throw Error(cells_path + ": no .include of the pad's netlist");
    return match[1].str();
}

}

std::string typical_liberty_path()
{
    return kit_dir() + "/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib";
}

Supplies read_supplies(const std::string& liberty_path)
{
    if (!file_exists(liberty_path))
        throw Error("typical Liberty " + liberty_path + " is missing");
    std::string text = read_file(liberty_path);
    Supplies supplies;
    supplies.liberty = liberty_path;
    const std::string number = R"(([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?))";
    supplies.vdd = map_value(text, liberty_path, std::regex(R"(voltage_map\s*\(\s*vdd\s*,\s*)" + number), "voltage_map (vdd, ...)");
    supplies.iovdd = map_value(text, liberty_path, std::regex(R"(voltage_map\s*\(\s*iovdd\s*,\s*)" + number), "voltage_map (iovdd, ...)");
    supplies.temp = map_value(text, liberty_path, std::regex(R"(nom_temperature\s*:\s*)" + number), "nom_temperature");
    return supplies;
}

std::string typical_header(const Supplies& supplies)
{
    std::string models = kit_dir() + "/libs.tech/ngspice/models/";
    std::ostringstream text;
    text << "* tt\n"
         << ".lib " << models << "cornerMOSlv.lib mos_tt\n"
         << ".lib " << models << "cornerMOShv.lib mos_tt\n"
         << ".lib " << models << "cornerRES.lib res_typ\n"
         << ".lib " << models << "cornerCAP.lib cap_typ\n"
         << ".lib " << models << "cornerHBT.lib hbt_typ\n"
         << ".lib " << models << "cornerDIO.lib dio_tt\n"
         << ".include " << models << "sg13g2_bondpad.lib\n"
         << ".option seed=1 \n"
         << ".temp " << format_number(supplies.temp) << "\n"
         << ".param vdd=" << format_number(supplies.vdd) << "\n"
         << ".param iovdd=" << format_number(supplies.iovdd) << "\n";
    return text.str();
}

std::map<std::string, std::string> DeckFiles::inputs() const
{
    return {{"header.spice", header}, {"netlist.sp", netlist}, {"dantenna_tt0.lib", antenna}};
}

DeckFiles deck_files(const std::string& pad, const std::string& build_dir)
{
    DeckFiles files;
    std::string antenna_path = project_root() + "/models/dantenna_tt0.lib";
    files.antenna = read_file(antenna_path);

    const char* header = std::getenv("SIGNOFF_HEADER");
    const char* cells = std::getenv("SIGNOFF_NETLIST");
    if (header && *header) {
        if (!cells || !*cells)
            throw Error("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not");
        files.header = read_file(header);
        files.header_origin = header;
        files.netlist_origin = included_netlist(cells);
        files.netlist = read_file(files.netlist_origin);
    } else {
        files.header = typical_header(read_supplies(typical_liberty_path()));
        files.header_origin = "typical corner of the tool";
        fs::path netlist = fs::path(build_dir) / "netlists" / (pad + ".sp");
        if (!file_exists(netlist.string())) {
            netlist::Library library = netlist::read_library(netlist::kit_io_netlist());
            write_file(netlist.string(), netlist::pad_netlist(library, pad));
        }
        files.netlist_origin = netlist.string();
        files.netlist = read_file(netlist.string());
    }

    // the netlist must define the pad that the bench was asked for
    static const std::regex subckt_line(R"((^|\n)\s*\.subckt\s+(\S+))", std::regex::icase);
    bool found = false;
    for (auto it = std::sregex_iterator(files.netlist.begin(), files.netlist.end(), subckt_line); it != std::sregex_iterator(); ++it) {
        if ((*it)[2].str() == pad)
            found = true;
    }
    if (!found)
        throw Error(files.netlist_origin + " has no .subckt " + pad);
    return files;
}

std::string enable_source(const netlist::Pad& pad, const Supplies& supplies)
{
    if (!netlist::has_port(pad, "c2p_en"))
        return "";
    return "vc2p_en c2p_en vss " + spice_number(supplies.vdd);
}

}

#pragma once

#include "bench/corner.h"
#include "bench/jobs.h"
#include "netlist/kit_netlist.h"
#include "spice/runner.h"

#include <ostream>
#include <string>
#include <vector>

namespace dd::bench {

// currents in mA, positive for a working driver. The sink current is taken with the driver low
// and the pad held at VDDQ, the source current with the driver high and the pad held at 0 V
struct DriveResult {
    std::string pad;
    double rated_ma = 0;
    double sink_ma = 0;
    double source_ma = 0;
    double sink_error_pct = 0;     // against the rated drive, signed
    double source_error_pct = 0;
    std::string folder;
    bool from_cache = false;
};

// the branch current of the pad's holding source in each state, as the deck prints it
constexpr const char* drive_low_current = "i_vpad_low";
constexpr const char* drive_high_current = "i_vpad_high";

// ngspice's i(vpad) counts current leaving the pad, so the sink current is its negative
double sink_ma_of(double i_vpad_low);
double source_ma_of(double i_vpad_high);

spice::Job drive_job(const netlist::Pad& pad, const DeckFiles& files, const Supplies& supplies);

// fails naming the job when a current is missing or not finite
DriveResult read_drive(const netlist::Pad& pad, const spice::Result& result);

// the drive decks of the pads, all on one pool; throws listing every failed run
std::vector<DriveResult> run_drive(const Kit& kit, const std::vector<std::string>& pads, spice::Runner& runner,
                                   const std::string& build_dir);

// the drive part's figures as signoff reads them, one "name = value" line each
void print_drive_figures(std::ostream& out, const DriveResult& result);

// the "## Drive" section of the report
std::string drive_report(const std::vector<DriveResult>& results);

}

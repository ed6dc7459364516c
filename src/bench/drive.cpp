#include "bench/drive.h"

#include "bench/costs.h"
#include "common/error.h"
#include "common/text.h"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace dd::bench {

namespace {

std::string job_name(const netlist::Pad& pad)
{
    return pad.name + ".drive";
}

double error_pct(double value, double rated)
{
    return 100.0 * (value - rated) / rated;
}

}

double sink_ma_of(double i_vpad_low)
{
    return -1e3 * i_vpad_low;
}

double source_ma_of(double i_vpad_high)
{
    return 1e3 * i_vpad_high;
}

spice::Job drive_job(const netlist::Pad& pad, const DeckFiles& files, const Supplies& supplies)
{
    std::string enable = enable_source(pad, supplies);

    spice::Job job;
    job.name = job_name(pad);
    job.deck = spice::render(spice::deck_template("drive.sp"),
                             {{"pad", pad.name},
                              {"iovdd", spice_number(supplies.iovdd)},
                              {"vdd", spice_number(supplies.vdd)},
                              {"enable", enable},
                              {"pad_nodes", netlist::port_list(pad)}},
                             "drive.sp");

    // DC only, so the kit's antenna diode model is used as shipped
    job.inputs = {{"header.spice", files.header}, {"netlist.sp", files.netlist}};
    job.cost = dc_run_seconds;
    return job;
}

DriveResult read_drive(const netlist::Pad& pad, const spice::Result& result)
{
    const std::string job = job_name(pad);
    if (!(pad.rated_ma > 0))
        throw Error(job + ": the pad has no rated drive");

    DriveResult drive;
    drive.pad = pad.name;
    drive.rated_ma = pad.rated_ma;
    drive.sink_ma = sink_ma_of(result.finite(drive_low_current));
    drive.source_ma = source_ma_of(result.finite(drive_high_current));
    drive.sink_error_pct = error_pct(drive.sink_ma, drive.rated_ma);
    drive.source_error_pct = error_pct(drive.source_ma, drive.rated_ma);
    drive.folder = result.folder;
    drive.from_cache = result.from_cache;
    return drive;
}

std::vector<DriveResult> run_drive(const Kit& kit, const std::vector<std::string>& pads, spice::Runner& runner,
                                   const std::string& build_dir)
{
    std::vector<const netlist::Pad*> chosen;
    std::vector<spice::Job> jobs;
    for (const std::string& name : pads) {
        const netlist::Pad& pad = netlist::find_pad(kit.pads, name);
        chosen.push_back(&pad);
        jobs.push_back(drive_job(pad, deck_files(pad.name, build_dir, kit.corner), kit.supplies));
    }
    name_corner(jobs, kit.corner);

    std::vector<spice::Result> outcomes = runner.run_every(jobs);
    std::vector<DriveResult> results;
    for (std::size_t i = 0; i < chosen.size(); ++i)
        results.push_back(read_drive(*chosen[i], outcomes[i]));
    return results;
}

void print_drive_figures(std::ostream& out, const DriveResult& result)
{
    out << "rated_ma = " << figure_number(result.rated_ma) << "\n";
    out << "sink_ma = " << figure_number(result.sink_ma) << "\n";
    out << "source_ma = " << figure_number(result.source_ma) << "\n";
    out << "sink_error_pct = " << figure_number(result.sink_error_pct) << "\n";
    out << "source_error_pct = " << figure_number(result.source_error_pct) << "\n";
}

std::string drive_report(const std::vector<DriveResult>& results)
{
    std::ostringstream text;
    text << "## Drive\n\n"
         << "The sink current is taken with the driver low and the pad held at VDDQ, the source current with the "
            "driver high and the pad held at 0 V, both at a DC operating point of this corner. The errors "
            "are against the rated drive, which the kit gives at its typical corner, so the limit of 10 % holds at tt "
            "alone and the other corners' currents are reported without one.\n\n"
         << "| pad | rated drive (mA) | sink (mA) | source (mA) | sink error (%) | source error (%) |\n"
         << "|---|---:|---:|---:|---:|---:|\n";
    for (const DriveResult& result : results) {
        text << "| " << result.pad << " | " << fixed(result.rated_ma, 1) << " | " << fixed(result.sink_ma, 3) << " | "
             << fixed(result.source_ma, 3) << " | " << fixed(result.sink_error_pct, 2) << " | "
             << fixed(result.source_error_pct, 2) << " |\n";
    }
    return text.str();
}

}

#include "study/jobs.h"

#include "common/error.h"
#include "common/files.h"
#include "study/costs.h"

#include <cmath>
#include <cstdlib>

namespace dd::study {

namespace {

void check_signoff_supply(const char* variable, double expected)
{
    const char* value = std::getenv(variable);
    if (!value || !*value)
        return;
    double given = std::stod(value);
    if (std::fabs(given - expected) > 1e-9)
        throw Error(std::string(variable) + " is " + value + " V but the kit's typical Liberty gives " + std::to_string(expected) + " V");
}

}

Kit load_kit()
{
    Kit kit{netlist::read_library(netlist::kit_io_netlist()), {}, read_supplies(typical_liberty_path())};
    kit.pads = netlist::find_pads(kit.library);
    check_signoff_supply("SIGNOFF_VDD", kit.supplies.vdd);
    check_signoff_supply("SIGNOFF_IOVDD", kit.supplies.iovdd);
    return kit;
}

void write_netlists(const Kit& kit, const std::vector<std::string>& pads, const std::string& build_dir)
{
    for (const std::string& name : pads) {
        netlist::find_pad(kit.pads, name);
        write_file(build_dir + "/netlists/" + name + ".sp", netlist::pad_netlist(kit.library, name));
    }
}

std::vector<PadStudy> run_sweeps(const Kit& kit, const std::vector<std::string>& pads, const std::vector<Sweep>& sweeps,
                                 spice::Runner& runner, const std::string& build_dir)
{
    std::vector<PadStudy> studies;
    std::vector<spice::Job> jobs;
    for (const std::string& name : pads) {
        PadStudy study;
        study.pad = netlist::find_pad(kit.pads, name);
        DeckFiles files = deck_files(name, build_dir);
        for (Sweep sweep : sweeps) {
            for (Load load : sweep_loads(sweep))
                jobs.push_back(sweep_job(sweep, study.pad, load, files, kit.supplies));
        }
        studies.push_back(study);
    }

    for (spice::Job& job : jobs)
        job.waiting = playback_seconds * static_cast<double>(pads.size());
    std::vector<spice::Result> runs = runner.run_every(jobs);

    std::size_t next = 0;
    for (PadStudy& study : studies) {
        for (Sweep sweep : sweeps) {
            std::vector<SweepResult>& results = sweep == Sweep::Vddq ? study.vddq : study.vss;
            for (Load load : sweep_loads(sweep))
                results.push_back(read_sweep(sweep, study.pad, load, runs[next++], kit.supplies));
        }
    }
    return studies;
}

}

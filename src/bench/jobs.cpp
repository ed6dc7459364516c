#include "bench/jobs.h"

#include "bench/costs.h"
#include "common/error.h"
#include "common/files.h"

#include <cstdlib>

namespace dd::bench {

Kit load_kit()
{
    Kit kit{netlist::read_library(netlist::kit_io_netlist()), {}, {}, signoff_corner()};
    kit.supplies = kit.corner.supplies;
    kit.pads = netlist::find_pads(kit.library);
    return kit;
}

Kit load_kit(const std::string& corner)
{
    Kit kit = load_kit();
    const char* named = std::getenv("SIGNOFF_CORNER");
    if (named && *named && corner != named)
        throw Error("corner " + corner + " was asked for, but signoff runs corner " + named);
    return kit_at_corner(kit, corner);
}

Kit kit_at_corner(const Kit& kit, const std::string& corner)
{
    Kit other = kit;
    if (other.corner.name != corner) {
        other.corner = load_corner(corner);
        other.supplies = other.corner.supplies;
    }
    return other;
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
        DeckFiles files = deck_files(name, build_dir, kit.corner);
        for (Sweep sweep : sweeps) {
            for (Load load : sweep_loads(sweep))
                jobs.push_back(sweep_job(sweep, study.pad, load, files, kit.supplies));
        }
        studies.push_back(study);
    }

    for (spice::Job& job : jobs)
        job.waiting = playback_seconds * static_cast<double>(pads.size());
    name_corner(jobs, kit.corner);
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

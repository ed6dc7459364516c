#include "study/corners.h"

#include "common/error.h"
#include "common/files.h"
#include "playback/solver_playback.h"
#include "study/psij_csv.h"

#include <filesystem>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace dd::study {

std::string left_out_key(const std::string& pad, const std::string& corner)
{
    return "delaydroop:left_out:" + pad + ":" + corner;
}

std::vector<LeftOut> leave_out_missing_models(const CornerRun& run, const std::string& build_dir)
{
    std::vector<LeftOut> left_out;
    if (run.models.size() != run.playbacks.size())
        throw Error("corner " + run.corner().name + ": the models and playbacks of the pads differ in number");
    for (std::size_t i = 0; i < run.playbacks.size(); ++i) {
        std::vector<std::string> misses = playback::ibis_part_misses(run.models[i], run.playbacks[i]);
        if (misses.empty())
            continue;
        std::string folder = bench::models_dir(build_dir, run.corner());
        fs::remove(run.models[i].path);
        fs::remove(folder + "/" + run.playbacks[i].pad + ".psij.csv");
        left_out.push_back({run.playbacks[i].pad, misses});
    }
    return left_out;
}

std::string left_out_section(const CornerRun& run)
{
    const std::string& corner = run.corner().name;
    std::ostringstream md;
    md << "## Models left out at " << corner << "\n\n";
    if (run.left_out.empty()) {
        md << "Every pad's model at " << corner << " was kept in build/models/" << corner << ".\n";
        return md.str();
    }
    md << "These pads miss a limit of the IBIS part at " << corner << ", so their model and .psij.csv were removed from build/models/"
       << corner << ". Each must stand in signoff/pending under the key given here, with its misses.\n\n"
       << "| pad | key | misses |\n|---|---|---|\n";
    for (const LeftOut& out : run.left_out) {
        std::string misses;
        for (const std::string& miss : out.misses)
            misses += (misses.empty() ? "" : "; ") + miss;
        for (std::size_t at = misses.find('|'); at != std::string::npos; at = misses.find('|', at + 2))
            misses.replace(at, 1, "\\|");
        md << "| " << out.pad << " | " << left_out_key(out.pad, corner) << " | " << misses << " |\n";
    }
    return md.str();
}

std::string other_parts_report(const CornerRun& run)
{
    return bench::drive_report(run.drive) + "\n" + bench::kit_report(run.references) + "\n" + bench::ibis_report(run.models) + "\n"
           + playback::playback_report(run.playbacks) + "\n" + playback::solver_report(run.playbacks, "reports/benchmark.md") + "\n"
           + left_out_section(run);
}

CornerReport write_corner_report(const CornerRun& run, const std::string& build_dir, const std::string& report_dir,
                                        const std::string& run_id)
{
    const std::string& corner = run.corner().name;
    std::set<std::string> left_out;
    for (const LeftOut& out : run.left_out)
        left_out.insert(out.pad);

    CornerReport report{run.corner(), run.studies, {}, other_parts_report(run)};
    for (const bench::PadStudy& pad_study : run.studies) {
        // the model's PSIJ is read back as a tool reads it, so a file that does not read is never left
        if (!left_out.count(pad_study.pad.name)) {
            std::string csv = bench::models_dir(build_dir, run.corner()) + "/" + pad_study.pad.name + ".psij.csv";
            write_file(csv, study::psij_csv(pad_study, run_id));
            study::read_psij_csv(csv);
        }
        write_file(report_dir + "/" + corner + "_" + pad_study.pad.name + ".residuals.csv", study::residuals_csv(pad_study, run_id));
        for (bench::Sweep sweep : {bench::Sweep::Vddq, bench::Sweep::Vss}) {
            report.plots.push_back(study::plot_sweep(pad_study, sweep, corner, report_dir, run_id) + ".png");
            for (const std::string& stem : study::plot_playback(pad_study, sweep, corner, report_dir, run_id))
                report.plots.push_back(stem + ".png");
        }
    }
    return report;
}

}

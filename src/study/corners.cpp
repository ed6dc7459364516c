#include "study/corners.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "playback/solver_playback.h"
#include "study/psij_csv.h"

#include <filesystem>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace dd::study {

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

namespace {

// the one result of a pad in a part's list
template <typename Result>
const Result& result_of(const std::vector<Result>& results, const std::string& pad, const std::string& part, const std::string& corner)
{
    const Result* found = nullptr;
    for (const Result& result : results) {
        if (result.pad != pad)
            continue;
        if (found)
            throw Error("corner " + corner + " has two " + part + " results of " + pad);
        found = &result;
    }
    if (!found)
        throw Error("corner " + corner + " has no " + part + " result of " + pad);
    return *found;
}

WorstFigure row_figure(const playback::RowFigure& row, measure::Edge edge)
{
    if (!row.measured)
        return {false, 0, std::string("no comparison of the ") + measure::edge_name(edge) + " edge"};
    return {true, row.worst.ratio, std::string(measure::edge_name(edge)) + ", " + bench::load_name(row.worst.load)};
}

WorstFigure solver_figure(const std::optional<playback::SolverComparison>& row, measure::Edge edge)
{
    if (!row)
        return {false, 0, std::string("neither simulator has a delay of the ") + measure::edge_name(edge) + " edge"};
    return {true, row->ratio,
            std::string(measure::edge_name(edge)) + ", " + bench::sweep_name(row->sweep) + ", " + bench::load_name(row->load)
                + ", point " + two_digits(row->point)};
}

}

WorstFigure row_worst(const playback::RowFigure& rise, const playback::RowFigure& fall)
{
    return worse_of(row_figure(rise, measure::Edge::Rise), row_figure(fall, measure::Edge::Fall));
}

WorstFigure solver_worst(const std::optional<playback::SolverComparison>& rise,
                         const std::optional<playback::SolverComparison>& fall)
{
    return worse_of(solver_figure(rise, measure::Edge::Rise), solver_figure(fall, measure::Edge::Fall));
}

std::vector<PadFigures> pad_figures(const CornerRun& run)
{
    const std::string& corner = run.corner().name;
    std::set<std::string> studied;
    for (const bench::PadStudy& study : run.studies)
        studied.insert(study.pad.name);
    auto check_studied = [&](const std::string& pad, const std::string& part) {
        if (!studied.count(pad))
            throw Error("corner " + corner + " has a " + part + " result of " + pad + ", which it did not run");
    };
    for (const bench::DriveResult& result : run.drive)
        check_studied(result.pad, "drive");
    for (const bench::KitReference& result : run.references)
        check_studied(result.pad, "kit reference");
    for (const bench::IbisResult& result : run.models)
        check_studied(result.pad, "IBIS");
    for (const playback::PlaybackResult& result : run.playbacks)
        check_studied(result.pad, "playback");
    for (const LeftOut& out : run.left_out)
        check_studied(out.pad, "left-out");

    std::vector<PadFigures> figures;
    for (const bench::PadStudy& study : run.studies) {
        const std::string& pad = study.pad.name;
        const bench::DriveResult& drive = result_of(run.drive, pad, "drive", corner);
        const bench::KitReference& reference = result_of(run.references, pad, "kit reference", corner);
        const bench::IbisResult& model = result_of(run.models, pad, "IBIS", corner);
        const playback::PlaybackResult& playback = result_of(run.playbacks, pad, "playback", corner);

        PadFigures pad_figures;
        pad_figures.pad = pad;
        pad_figures.rated_ma = drive.rated_ma;
        pad_figures.sink_ma = drive.sink_ma;
        pad_figures.source_ma = drive.source_ma;
        pad_figures.kit_rise_pct = reference.rise.figure_pct;
        pad_figures.kit_fall_pct = reference.fall.figure_pct;
        pad_figures.pulldown_pct = model.ibis_pulldown_pct;
        pad_figures.pullup_pct = model.ibis_pullup_pct;
        pad_figures.playback = row_worst(playback.playback_rise, playback.playback_fall);
        pad_figures.unseen = row_worst(playback.unseen_rise, playback.unseen_fall);
        pad_figures.k_end = worse_of({true, playback.k_end_rise, "rise"}, {true, playback.k_end_fall, "fall"});
        pad_figures.solver = solver_worst(playback.solver_rise, playback.solver_fall);
        for (const LeftOut& out : run.left_out) {
            if (out.pad == pad)
                pad_figures.misses = out.misses;
        }
        figures.push_back(pad_figures);
    }
    return figures;
}

std::string other_parts_report(const CornerRun& run)
{
    return bench::drive_report(run.drive) + "\n" + bench::kit_report(run.references) + "\n" + bench::ibis_report(run.models) + "\n"
           + playback::playback_report(run.playbacks) + "\n" + playback::solver_report(run.playbacks, "reports/benchmark.md");
}

CornerReport write_corner_report(const CornerRun& run, const std::string& build_dir, const std::string& report_dir,
                                 const std::string& run_id)
{
    const std::string& corner = run.corner().name;
    std::set<std::string> left_out;
    for (const LeftOut& out : run.left_out)
        left_out.insert(out.pad);

    CornerReport report{run.corner(), run.studies, {}, other_parts_report(run), pad_figures(run)};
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

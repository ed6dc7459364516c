#pragma once

#include "bench/drive.h"
#include "bench/ibis_extraction.h"
#include "bench/jobs.h"
#include "bench/kit_reference.h"
#include "playback/playback.h"
#include "study/report.h"

#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace dd::study {

// a pad's model left out at a corner, with each figure it misses and its value
struct LeftOut {
    std::string pad;
    std::vector<std::string> misses;
};

// every part of the chosen pads at one corner
struct CornerRun {
    bench::Kit kit;                                  // the pads at the corner, with its supplies
    std::vector<bench::PadStudy> studies;            // sweeps, with the playback and method (d)
    std::vector<bench::DriveResult> drive;
    std::vector<bench::KitReference> references;
    std::vector<bench::IbisResult> models;
    std::vector<playback::PlaybackResult> playbacks;
    std::vector<LeftOut> left_out;                   // models removed from build/models/<corner>

    const bench::Corner& corner() const { return kit.corner; }
};

// the pads whose IBIS part misses a limit at the run's corner: their model and .psij.csv are
// removed from build/models/<corner>, and each is returned with its misses
std::vector<LeftOut> leave_out_missing_models(const CornerRun& run, const std::string& build_dir);

// the worse of a pad's two playback rows (rise first), with the edge and load where it lies
WorstFigure row_worst(const playback::RowFigure& rise, const playback::RowFigure& fall);

// the worse of the own solver's two rows (rise first), with the edge, sweep, load and point
WorstFigure solver_worst(const std::optional<playback::SolverComparison>& rise,
                         const std::optional<playback::SolverComparison>& fall);

// the summary's figures of every pad of the run, in the order of its studies, with the misses of
// the pads left out; throws naming the pad when a part has no result for it or two
std::vector<PadFigures> pad_figures(const CornerRun& run);

// the report sections of a corner's parts other than the sweeps, in this order: drive, kit
// reference, IBIS models, playback and own solver; the models left out are in the summary's
// section across the corners
std::string other_parts_report(const CornerRun& run);

// the corner's report files: <pad>.psij.csv beside every model kept in build/models/<corner>, read
// back as a tool reads it, and in report_dir <corner>_<pad>.residuals.csv and the plots of every pad
// and sweep as PNG and SVG. Returns the corner's share of the report with the PNG plots
CornerReport write_corner_report(const CornerRun& run, const std::string& build_dir, const std::string& report_dir,
                                 const std::string& run_id);

}

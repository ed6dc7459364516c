#pragma once

#include "bench/jobs.h"
#include "bench/sweep.h"

#include <string>
#include <vector>

namespace dd::study {

using bench::Corner;
using bench::Load;
using bench::Method;
using bench::PadStudy;
using bench::Sweep;
using bench::SweepResult;

// the thick-oxide drivers are rated to this VDDQ; the points above it are simulated as the study did
constexpr double thick_oxide_rating = 3.6;

// a swept voltage as the tables give it: two decimals on the 10 mV grid, else the four of the
// sweep's 0.1 mV rounding
std::string swept_text(double volts);

// the wider band at a nominal VDDQ, the study's +-300 mV scaled to it ("±273 mV" at 3.0 V)
std::string wide_band_label(double nominal_iovdd);

// one corner's part of build/report/psij.md: the run's deck counts, the tables of every pad with
// (d) and the IBIS playback slopes where the pad was played back, the excluded points, the plots
// named for each pad (with or without a corner in front) and the sections of the other parts, which
// are placed after the pads
std::string psij_report(const std::vector<PadStudy>& studies, const std::string& run_id,
                        const std::vector<std::string>& plots, const std::string& plot_folder = "",
                        const std::string& other_parts = "");

// the worst of several figures and where it lies, or no figure with the reason
struct WorstFigure {
    bool measured = false;
    double value = 0;
    std::string where;      // e.g. "fall, half", or why there is no figure
};

// the larger of two figures, the first of equal ones. A figure that is missing or not a number is
// worse than any other, so that the summary never shows a number where a row has none
WorstFigure worse_of(const WorstFigure& first, const WorstFigure& second);

// one pad's figures of the other parts at a corner, as the summary gives them
struct PadFigures {
    std::string pad;
    double rated_ma = 0;
    double sink_ma = 0;
    double source_ma = 0;
    double kit_rise_pct = 0;              // kit_median_<edge>_pct
    double kit_fall_pct = 0;
    double pulldown_pct = 0;              // ibis_pulldown_pct
    double pullup_pct = 0;
    WorstFigure playback;                 // ratio, both edges, loads vss, fixed and var
    WorstFigure unseen;                   // ratio, both edges, the unseen loads
    WorstFigure k_end;                    // both edges
    WorstFigure solver;                   // own solver against ngspice, ratio, both edges
    std::vector<std::string> misses;      // why the model was left out at the corner; none when kept
};

// one corner's share of the whole report
struct CornerReport {
    Corner corner;                      // name, Liberty file and supplies
    std::vector<PadStudy> studies;
    std::vector<std::string> plots;     // image files drawn of the studies, in the plot folder
    std::string other_parts;            // drive, kit reference, IBIS, playback and solver sections
    std::vector<PadFigures> parts;      // the same parts' figures of each pad, for the summary
};

// the corners in the order tt, ss, ff. Throws on no corner, a corner that is not one of the three
// or is given twice, one without its Liberty file or supplies, a pad given twice or run at one
// corner and not at another, and a transistor sweep whose nominal is not its corner's iovdd
std::vector<const CornerReport*> corner_order(const std::vector<CornerReport>& corners);

// "tt, ss and ff" of the corners given, in that order
std::string corner_list_text(const std::vector<const CornerReport*>& corners);

// the VDDQ points of the studies' transistor sweeps above thick_oxide_rating, rising, each once
std::vector<double> points_above_rating(const std::vector<PadStudy>& studies);

// the sentence on the thick-oxide rating for one corner's VDDQ sweep, naming each point above it
std::string rating_note(const std::vector<PadStudy>& studies, double nominal_iovdd);

// the same markdown with every heading one level deeper, for a part placed under a corner
std::string nested(const std::string& markdown);

// "## PSIJ across the corners": the .measure slope into the vss load of every pad, sweep, edge and
// study method, one column for each corner that was run
std::string corner_summary(const std::vector<CornerReport>& corners);

// "## Corner <name> (<Liberty file>, vdd, iovdd, temperature)": the corner's model sections, sweep
// spans and points above the rating, then its psij_report with the headings one level down
std::string corner_section(const CornerReport& corner, const std::string& run_id, const std::string& plot_folder);

// the parts' figures of each pad of a corner, in the order of its studies; throws naming the corner
// and pad when a study has no figures or two, or figures have no study
std::vector<const PadFigures*> parts_in_order(const CornerReport& corner);

// "## Drive and kit reference": the drive currents and the kit medians of every pad and corner
std::string drive_kit_summary(const std::vector<CornerReport>& corners);

// "## IBIS models and playback": the table errors and the worst playback, unseen-load, k_end and
// own solver figure of every pad and corner, each with where it lies, and whether the model was kept
std::string model_summary(const std::vector<CornerReport>& corners);

// the key of a left-out model in the pending list's terms, delaydroop:left_out:<pad>:<corner>
std::string left_out_key(const std::string& pad, const std::string& corner);

// "## Models left out": every pad left out at a corner with its pending key and misses, or a
// sentence that every model was kept
std::string left_out_summary(const std::vector<CornerReport>& corners);

// build/report/psij.md of a run: the methods, the summary across corners, tracking and linearity
// per corner, the histograms, the parts' figures by corner, one section for each corner, and the
// closing part (the pending list's unbuilt rows) at the end
std::string corners_report(const std::vector<CornerReport>& corners, const std::string& run_id,
                           const std::vector<std::string>& histograms, const std::string& plot_folder,
                           const std::string& closing);

// the pads whose sweep plots the summary shows, the two that CI signs off
const std::vector<std::string>& summary_pads();

// the sweep plots that the summary links: each corner's VDDQ and VSS plot of each summary pad, as
// named in its plots; throws naming the plot when one is missing
std::vector<std::string> summary_plots(const std::vector<CornerReport>& corners);

// reports/psij.md of a full run: the sections of corners_report that sum up the run, with the
// tracking summary but not its table of every figure, and the sweep plots of summary_plots in place
// of the corner sections; every table row of it is also in corners_report of the same run
std::string summary_report(const std::vector<CornerReport>& corners, const std::string& run_id,
                           const std::vector<std::string>& histograms, const std::string& plot_folder,
                           const std::string& closing);

// gnuplot data of one sweep, edge and method: for each load a block of the swept voltage and the
// .measure delay in ps, in rising voltage, and a block 'fit <load>' with the ends of its span fit
// (empty when not applicable)
std::string plot_data(const std::vector<SweepResult>& sweeps, measure::Edge edge, Method method);

// fails with the file and line on a garbled line, or on a block whose voltage does not rise
// strictly, which gnuplot would draw as a false segment
void check_plot_data(const std::string& text, const std::string& name);

// the plot command of one panel: a curve for each load that has a point and a dotted line for
// each applicable span fit
std::string panel_script(const std::vector<SweepResult>& sweeps, measure::Edge edge, Method method, const std::string& data_file);

// the whole gnuplot script of one pad, corner and sweep: rise and fall in rows, methods (a), (b),
// (c) in columns, data_files[edge][method] in that order. An image file ending in .svg is drawn as
// SVG, any other as PNG
std::string plot_script(const PadStudy& study, Sweep sweep, const std::string& corner,
                        const std::vector<std::vector<std::string>>& data_files, const std::string& image_file,
                        const std::string& run_id);

// delay against the swept voltage for one pad, corner and sweep, drawn by gnuplot as <stem>.png and
// <stem>.svg with the corner and run in its title, where the stem is <corner>_<pad>_<sweep>;
// returns the stem; throws on no corner and when gnuplot is missing or fails. The committed report
// takes the SVG, which git stores at a tenth of the PNG's size
std::string plot_sweep(const PadStudy& study, Sweep sweep, const std::string& corner, const std::string& folder,
                       const std::string& run_id);

// the pre-driver curve of the playback plots is the (c) delay into this load, because the study
// draws one pre-driver curve
constexpr Load pre_driver_load = Load::Vss;

// data files of the playback plots of one sweep and edge, each as plot_data writes it: method (a)
// of the transistor runs and of the IBIS playback, method (d) at the threshold of (a), and (c)
// of the pre-driver load alone
struct PlaybackPlotFiles {
    std::string transistor;
    std::string ibis;
    std::string difference;
    std::string pre_driver;
};

// transistor level and IBIS playback side by side, method (a) into every load of the sweep, on
// one delay scale
std::string playback_plot_script(const PadStudy& study, Sweep sweep, const std::string& corner, measure::Edge edge,
                                 const PlaybackPlotFiles& files, const std::string& image_file, const std::string& run_id);

// transistor level less IBIS playback at the threshold of (a) for every load, with the pre-driver
// delay (c) and its span fit
std::string difference_plot_script(const PadStudy& study, Sweep sweep, const std::string& corner, measure::Edge edge,
                                   const PlaybackPlotFiles& files, const std::string& image_file, const std::string& run_id);

// both playback plots of each edge, <corner>_<pad>_<sweep>_<edge>_ibis and
// <corner>_<pad>_<sweep>_<edge>_minus_ibis, as .png and .svg; returns the stems drawn, none when
// the sweep was not played back. Throws on no corner and when gnuplot is missing or fails
std::vector<std::string> plot_playback(const PadStudy& study, Sweep sweep, const std::string& corner, const std::string& folder,
                                       const std::string& run_id);

}

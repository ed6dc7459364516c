#pragma once

#include "study/sweep.h"

#include <string>
#include <vector>

namespace dd::study {

// the transistor-level sweeps of one pad and, once the pad has been played back, the IBIS
// playback of the same loads and points and method (d) from the two
struct PadStudy {
    netlist::Pad pad;
    std::vector<SweepResult> vddq;   // one a load
    std::vector<SweepResult> vss;
    std::vector<SweepResult> ibis_vddq;         // methods (a) and (b) of the IBIS playback, vss, fixed and var loads
    std::vector<SweepResult> ibis_vss;          // vss and fixed loads
    std::vector<SweepResult> difference_vddq;   // method (d), see difference_sweep
    std::vector<SweepResult> difference_vss;

    const std::vector<SweepResult>& sweeps(Sweep sweep) const { return sweep == Sweep::Vddq ? vddq : vss; }
    const std::vector<SweepResult>& ibis(Sweep sweep) const { return sweep == Sweep::Vddq ? ibis_vddq : ibis_vss; }
    const std::vector<SweepResult>& difference(Sweep sweep) const
    {
        return sweep == Sweep::Vddq ? difference_vddq : difference_vss;
    }
};


// build/report/psij.md with the tables of every pad, (d) and the IBIS playback slopes where the
// pad was played back, the excluded points, the plots' names and the sections of the other parts
// (drive, kit reference), which are placed after the pads
std::string psij_report(const std::vector<PadStudy>& studies, const std::string& run_id,
                        const std::vector<std::string>& plots, const std::string& plot_folder = "",
                        const std::string& other_parts = "");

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

// the whole gnuplot script of one pad and sweep: rise and fall in rows, methods (a), (b), (c) in
// columns, data_files[edge][method] in that order. An image file ending in .svg is drawn as SVG,
// any other as PNG
std::string plot_script(const PadStudy& study, Sweep sweep, const std::vector<std::vector<std::string>>& data_files,
                        const std::string& image_file, const std::string& run_id);

// delay against the swept voltage for one pad and sweep, drawn by gnuplot as <stem>.png and
// <stem>.svg with the run in its title; returns the stem; throws when gnuplot is missing or fails.
// The committed report takes the SVG, which git stores at a tenth of the PNG's size
std::string plot_sweep(const PadStudy& study, Sweep sweep, const std::string& folder, const std::string& run_id);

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
std::string playback_plot_script(const PadStudy& study, Sweep sweep, measure::Edge edge, const PlaybackPlotFiles& files,
                                 const std::string& image_file, const std::string& run_id);

// transistor level less IBIS playback at the threshold of (a) for every load, with the pre-driver
// delay (c) and its span fit
std::string difference_plot_script(const PadStudy& study, Sweep sweep, measure::Edge edge, const PlaybackPlotFiles& files,
                                   const std::string& image_file, const std::string& run_id);

// both playback plots of each edge, <pad>_<sweep>_<edge>_ibis and <pad>_<sweep>_<edge>_minus_ibis,
// as .png and .svg; returns the stems drawn, none when the sweep was not played back. Throws
// when gnuplot is missing or fails
std::vector<std::string> plot_playback(const PadStudy& study, Sweep sweep, const std::string& folder, const std::string& run_id);

}

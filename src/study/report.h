#pragma once

#include "study/sweep.h"

#include <string>
#include <vector>

namespace dd::study {

struct PadStudy {
    netlist::Pad pad;
    std::vector<SweepResult> vddq;   // one a load
    std::vector<SweepResult> vss;

    const std::vector<SweepResult>& sweeps(Sweep sweep) const { return sweep == Sweep::Vddq ? vddq : vss; }
};

// build/models/<pad>.psij.csv: slope, intercept, worst residual and band nonlinearity per edge,
// sweep, load, method (and each gate of method (c)) and route
std::string psij_csv(const PadStudy& study);

// build/report/psij.md with the tables of every pad, the excluded points, the plots' names and
// the sections of the other parts (drive, kit reference), which are placed after the pads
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

}

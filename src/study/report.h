#pragma once

#include "study/vddq.h"

#include <string>
#include <vector>

namespace dd::study {

struct PadStudy {
    netlist::Pad pad;
    std::vector<SweepResult> vddq;   // one a load
};

// build/models/<pad>.psij.csv: slope, intercept, worst residual and band nonlinearity per edge,
// load, method, sweep and route
std::string psij_csv(const PadStudy& study);

// build/report/psij.md with the tables of every pad, the excluded points and the plots' names
std::string psij_report(const std::vector<PadStudy>& studies, const std::string& run_id,
                        const std::vector<std::string>& plots, const std::string& plot_folder = "");

// gnuplot data of one pad and edge: for each load a block of VDDQ and the .measure delay in ps,
// in rising VDDQ, and a block 'fit <load>' with the ends of its span fit (empty when not applicable)
std::string plot_data(const PadStudy& study, measure::Edge edge);

// fails with the file and line on a garbled line, or on a block whose VDDQ does not rise
// strictly, which gnuplot would draw as a false segment
void check_plot_data(const std::string& text, const std::string& name);

// the gnuplot script of one pad and edge, with a curve for each load that has a point and a dotted
// line for each applicable span fit
std::string plot_script(const PadStudy& study, measure::Edge edge, const std::string& data_file, const std::string& png_file,
                        const std::string& run_id);

// delay against VDDQ for one pad and edge, one curve a load, as a PNG drawn by gnuplot with the
// run in its title; returns the file name; throws when gnuplot is missing or fails
std::string plot_vddq(const PadStudy& study, measure::Edge edge, const std::string& folder, const std::string& run_id);

}

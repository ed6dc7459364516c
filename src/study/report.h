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

// delay against VDDQ for one pad and edge, one curve a load, as a PNG drawn by gnuplot;
// returns the file name; throws when gnuplot is missing or fails
std::string plot_vddq(const PadStudy& study, measure::Edge edge, const std::string& folder);

}

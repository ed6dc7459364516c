#pragma once

#include "bench/jobs.h"
#include "study/difference.h"

#include <optional>
#include <string>
#include <vector>

namespace dd::study {

using bench::Load;
using bench::PadStudy;
using bench::Sweep;

// build/models/<pad>.psij.csv: one row for each sweep, load, edge and study method, from the
// .measure delays. A figure that is not applicable is written as n/a, and the last column gives
// the reason of every n/a cell of its row
std::string psij_csv(const PadStudy& study, const std::string& run_id);

struct PsijRow {
    std::string pad;
    Sweep sweep = Sweep::Vddq;
    Load load = Load::Vss;
    measure::Edge edge = measure::Edge::Rise;
    StudyMethod method = StudyMethod::A;
    std::size_t points = 0;                // valid points offered to the span fit
    std::optional<double> slope;           // ps/V
    std::optional<double> intercept;       // ps
    std::optional<double> span_residual;   // ps, worst residual of the span fit
    std::optional<double> band100;         // ps, band nonlinearity at nominal +-100 mV
    std::optional<double> band300;         // ps, at nominal +-300 mV
    std::string run;
    std::string not_applicable;
};

// the rows of a psij.csv; throws dd::ParseError with the file and line on anything psij_csv
// would not have written
std::vector<PsijRow> read_psij_csv(const std::string& path);

// build/report/<corner>_<pad>.residuals.csv: for each sweep, load, edge and study method, every point with a
// .measure delay, its residual from the span fit, or n/a with the reason when that fit is not
// applicable
std::string residuals_csv(const PadStudy& study, const std::string& run_id);

}

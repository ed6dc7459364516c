#pragma once

#include "ibis/model.h"

#include <vector>

namespace dd::ibis {

// current of an I-V table at voltage v, linear between rows and on the end segments past either
// end, as a simulator's pwl() extends a table. Throws on a table of fewer than two rows or with
// voltages that do not increase
double current_at(const std::vector<IvRow>& table, double v);

}

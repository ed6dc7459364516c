#pragma once

#include "ibis/model.h"

#include <string>

namespace dd::ibis {

// the model's values one a line ("pulldown <V> <A>", "rising.0 <s> <V>", ...), numbers to 17
// digits, in the form that tests/ibis/independent_read.py prints for the same file
std::string value_listing(const File& file);

}

#pragma once

#include <string>

namespace dd::ibis {

// "" when the .ibs file at path parses (its [File Name] included) and writing the parsed model
// gives back the file byte for byte; else the first error as "file:line: message". Never throws
// for a file that cannot be read or parsed. `delaydroop ibis check FILE` prints it.
std::string check_ibis_file(const std::string& path);

}

#pragma once

#include <string>

namespace dd {

std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);
bool file_exists(const std::string& path);

// $PDK_ROOT, failing with a clear message when it or the kit is missing
std::string pdk_root();
std::string kit_dir(const std::string& kit = "ihp-sg13g2");

// the project's root: the folder above build/ that holds the running binary, or DELAYDROOP_ROOT
std::string project_root();

}

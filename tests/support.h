#pragma once

#include <string>

namespace dd::test {

// <project root>/tests/cases/<name>
std::string case_path(const std::string& name);

// a fresh folder under the build tree for one test, emptied first
std::string scratch_dir(const std::string& test_name);

// the build folder for ngspice caches shared by the tests that simulate the kit
std::string shared_build_dir();

}

#include "support.h"

#include "common/files.h"

#include <filesystem>

namespace fs = std::filesystem;

namespace dd::test {

std::string case_path(const std::string& name)
{
    return (fs::path(project_root()) / "tests" / "cases" / name).string();
}

std::string scratch_dir(const std::string& test_name)
{
    fs::path dir = fs::path(project_root()) / "build" / "test-scratch" / test_name;
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir.string();
}

std::string shared_build_dir()
{
    return (fs::path(project_root()) / "build").string();
}

}

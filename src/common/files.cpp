#include "common/files.h"

#include "common/error.h"

#include <atomic>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

namespace fs = std::filesystem;

namespace dd {

std::string read_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_file(const std::string& path, const std::string& text)
{
    fs::path target(path);
    if (target.has_parent_path())
        fs::create_directories(target.parent_path());
    // a part name of its own for each write, because benches and tests may write the same
    // file at once, and a reader must never see half of it
    static std::atomic<unsigned long> writes{0};
    fs::path partial = target;
    partial += "." + std::to_string(getpid()) + "." + std::to_string(writes++) + ".part";
    bool written = false;
    {
        std::ofstream out(partial, std::ios::binary);
        out << text;
        out.close();
        written = bool(out);
    }
    if (!written) {
        std::error_code ignored;
        fs::remove(partial, ignored);
        throw Error("cannot write " + path);
    }
    fs::rename(partial, target);
}

bool file_exists(const std::string& path)
{
    std::error_code code;
    return fs::is_regular_file(path, code);
}

std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw Error("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2");
    return root;
}

std::string kit_dir(const std::string& kit)
{
    if (kit != "ihp-sg13g2")
        throw Error("kit " + kit + " is not supported; delaydroop characterises ihp-sg13g2 only");
    fs::path dir = fs::path(pdk_root()) / kit;
    std::error_code code;
    if (!fs::is_directory(dir, code))
        throw Error("kit " + kit + " is not installed: " + dir.string() + " is missing");
    return dir.string();
}

std::string project_root()
{
    if (const char* root = std::getenv("DELAYDROOP_ROOT"); root && *root)
        return root;
    std::error_code code;
    fs::path self = fs::read_symlink("/proc/self/exe", code);
    if (!code) {
        for (fs::path dir = self.parent_path(); !dir.empty() && dir != dir.root_path(); dir = dir.parent_path()) {
            if (fs::is_directory(dir / "decks", code) && fs::is_directory(dir / "src", code))
                return dir.string();
        }
    }
    return fs::current_path().string();
}

}

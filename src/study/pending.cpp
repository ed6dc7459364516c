#include "study/pending.h"

#include "common/error.h"
#include "common/files.h"

#include <regex>
#include <sstream>

namespace dd::study {

namespace {

const char* const accuracy_stems[] = {"solver_", "playback_", "unseen_", "slope_", "kit_median_", "ibis_pull", "k_end_"};

std::string trim(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}

bool is_accuracy_row(const std::string& row)
{
    // rows are named <pad>.<figure>, or <pad>.vss_<figure> for the VSS sweep; a bare figure name counts too
    std::string figure = row.substr(row.find('.') == std::string::npos ? 0 : row.find('.') + 1);
    if (figure.rfind("vss_", 0) == 0)
        figure = figure.substr(4);
    for (const char* stem : accuracy_stems) {
        if (figure.rfind(stem, 0) == 0)
            return true;
    }
    return false;
}

std::vector<PendingRow> read_pending(const std::string& path)
{
    if (!file_exists(path))
        throw ParseError(path, 0, "pending list is missing");
    std::istringstream text(read_file(path));
    static const std::regex key_pattern(R"([A-Za-z0-9_*.+-]+:[A-Za-z0-9_*.+-]+(:[A-Za-z0-9_*.+/:-]+)?)");
    std::vector<PendingRow> rows;
    std::string line;
    int number = 0;
    while (std::getline(text, line)) {
        ++number;
        std::string content = trim(line);
        if (content.empty() || content[0] == '#')
            continue;
        std::size_t split = content.find_first_of(" \t");
        if (split == std::string::npos)
            throw ParseError(path, number, "row '" + content + "' has no reason");
        PendingRow row;
        row.line = number;
        row.key = content.substr(0, split);
        row.reason = trim(content.substr(split));
        if (!std::regex_match(row.key, key_pattern))
            throw ParseError(path, number, "malformed key '" + row.key + "' (NAME:CHECK or NAME:CHECK:ITEM)");
        row.own = row.key.rfind("delaydroop:", 0) == 0;
        rows.push_back(row);
    }
    return rows;
}

std::vector<std::string> pending_violations(const std::vector<PendingRow>& rows)
{
    std::vector<std::string> violations;
    for (const PendingRow& row : rows) {
        if (row.own)
            continue;
        std::size_t first = row.key.find(':');
        std::size_t second = row.key.find(':', first + 1);
        std::string check = row.key.substr(first + 1, second == std::string::npos ? std::string::npos : second - first - 1);
        std::string item = second == std::string::npos ? "" : row.key.substr(second + 1);
        if (check != "spec" && check != "*")
            continue;
        std::string where = "line " + std::to_string(row.line) + ": " + row.key;
        if (item.empty())
            violations.push_back(where + " holds every spec row, accuracy rows among them");
        else if (item.find('*') != std::string::npos)
            violations.push_back(where + " is a wildcard over spec rows, which may cover an accuracy row");
        else if (is_accuracy_row(item))
            violations.push_back(where + " is an accuracy row, which must pass and may never be pending");
    }
    return violations;
}

std::string unbuilt_section(const std::vector<PendingRow>& rows, const std::string& list_name)
{
    static const std::string prefix = "delaydroop:unbuilt:";
    std::ostringstream md;
    md << "## Not built yet\n\n";
    std::size_t count = 0;
    for (const PendingRow& row : rows)
        count += row.key.rfind(prefix, 0) == 0 ? 1 : 0;
    if (count == 0) {
        md << list_name << " holds no row of a part that is not built.\n";
        return md.str();
    }
    md << (count == 1 ? "This row of " + list_name + " names" : "These " + std::to_string(count) + " rows of " + list_name + " name")
       << " the parts of the design that this run did not measure because they are not built yet, each with what will build it.\n\n"
          "| row | reason |\n|---|---|\n";
    for (const PendingRow& row : rows) {
        if (row.key.rfind(prefix, 0) != 0)
            continue;
        std::string reason;
        for (char c : row.reason)
            reason += c == '|' ? std::string("\\|") : std::string(1, c);
        md << "| " << row.key.substr(prefix.size()) << " | " << reason << " |\n";
    }
    return md.str();
}

}

#pragma once

#include <string>
#include <vector>

namespace dd::study {

struct PendingRow {
    int line = 0;
    std::string key;       // NAME:CHECK[:ITEM]
    std::string reason;
    bool own = false;      // under the project's own key delaydroop:...
};

// reads signoff/pending: one row a line, a key and its reason; '#' starts a comment line.
// A row with no reason or a malformed key fails with the file and line.
std::vector<PendingRow> read_pending(const std::string& path);

// accuracy rows that stand under a signoff key, directly or through a wildcard or a whole check;
// each is a violation, as an accuracy gate may never be pending
std::vector<std::string> pending_violations(const std::vector<PendingRow>& rows);

bool is_accuracy_row(const std::string& row);

// the report's section of what is not built yet: every delaydroop:unbuilt row of the list by its
// name and reason, in the list's order
std::string unbuilt_section(const std::vector<PendingRow>& rows, const std::string& list_name);

}

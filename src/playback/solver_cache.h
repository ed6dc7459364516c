#pragma once

#include "playback/solver_playback.h"

#include <optional>
#include <string>

namespace dd::playback {

// sha256 of the running executable, so that a rebuilt solver never meets the results of the old one
const std::string& own_executable_hash();

// the deck's table numbers of a pad, hashed once for all of its points
std::string tables_digest(const DeckTables& tables);

// the key of one solved point: the executable, the tables' digest, the load element as its deck
// file gives it, the point, the thresholds, the supplies, the step and the Newton limits
std::string solver_key(const std::string& executable_hash, const std::string& pad, const std::string& tables_digest,
                       bench::Load load, const bench::SweepPoint& point, const Thresholds& thresholds,
                       const bench::Supplies& supplies, double step, const NewtonLimits& limits);

// a solved point as text, one field a line with every number to 17 significant digits, and its
// reader, which fails on a missing, garbled, reordered or extra line
std::string solved_text(const SolvedPoint& solved);
SolvedPoint read_solved(const std::string& text, const std::string& what);

// solved points under their keys, one file each in the folder. An entry that cannot be read is
// reported on stderr and counts as missing, so that the point is solved again and replaced
class SolverCache {
public:
    explicit SolverCache(std::string folder);

    std::optional<SolvedPoint> find(const std::string& key) const;

    // written to a scratch name and renamed, so that a reader never sees half an entry
    void store(const std::string& key, const SolvedPoint& solved) const;

    const std::string& folder() const { return folder_; }

private:
    std::string folder_;
};

}

#pragma once

#include "bench/jobs.h"
#include "bench/sweep.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/runner.h"
#include "support.h"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace dd::test {

// the cheaper of the two CI pads, which hosts the faults
inline const std::string out4ma = "sg13g2_IOPadOut4mA";

// the Out4mA sweeps through the shared run cache, as signoff's bench runs them; the suites that
// derive from it share one kit, pool and set of deck files
class Out4mAFixture : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        if (kit)
            return;
        kit = new bench::Kit(bench::load_kit());
        runner = new spice::Runner(pool_options());
        files = new bench::DeckFiles(bench::deck_files(out4ma, shared_build_dir()));
        pad = &netlist::find_pad(kit->pads, out4ma);
    }

    static spice::Result run(bench::Sweep sweep, bench::Load load)
    {
        return runner->run(bench::sweep_job(sweep, *pad, load, *files, kit->supplies));
    }

    static bench::SweepResult sweep(bench::Sweep sweep, bench::Load load)
    {
        return bench::read_sweep(sweep, *pad, load, run(sweep, load), kit->supplies);
    }

    // a copy of a cached run that a test may damage
    static spice::Result copy_of(const spice::Result& result, const std::string& test_name)
    {
        spice::Result copy = result;
        copy.folder = scratch_dir(test_name) + "/run";
        std::filesystem::copy(result.folder, copy.folder, std::filesystem::copy_options::recursive);
        return copy;
    }

    inline static bench::Kit* kit = nullptr;
    inline static spice::Runner* runner = nullptr;
    inline static bench::DeckFiles* files = nullptr;
    inline static const netlist::Pad* pad = nullptr;
};

// a deck of tests/cases/crosscheck written with the values given and run on the runner
inline spice::Result run_crosscheck(spice::Runner& runner, const std::string& job_name, const std::string& deck,
                                    const std::map<std::string, std::string>& values,
                                    const std::map<std::string, std::string>& inputs)
{
    spice::Job job;
    job.name = job_name;
    job.deck = spice::render(read_file(case_path("crosscheck/" + deck)), values, deck);
    job.inputs = inputs;
    return runner.run(job);
}

// how often each figure name is printed by one part of the bench of Out4mA; the exit status of the
// bench goes to status
inline std::map<std::string, int> bench_figure_counts(const std::string& part, int& status)
{
    std::string command = std::string(DELAYDROOP_BIN) + " bench --part " + part + " --pad " + out4ma + " -j 2 2>/dev/null";
    std::map<std::string, int> counts;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) {
        status = -1;
        return counts;
    }
    std::array<char, 512> line{};
    while (std::fgets(line.data(), line.size(), pipe)) {
        std::string text(line.data());
        std::size_t equals = text.find(" = ");
        if (text[0] != '#' && equals != std::string::npos)
            ++counts[text.substr(0, equals)];
    }
    status = pclose(pipe);
    return counts;
}

inline const bench::PointResult& point_at(const bench::SweepResult& sweep, double swept)
{
    for (const bench::PointResult& point : sweep.points) {
        if (std::fabs(point.point.swept - swept) < 1e-9)
            return point;
    }
    throw Error("no sweep point at " + std::to_string(swept));
}

// nine digits, as the case decks and rewritten waveforms take a number
inline std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// adds delta to one column of a wrdata file where the time lies inside (from, to) and rewrites
// the other samples unchanged to nine digits; returns how many samples moved
inline int lift_samples(const std::string& path, std::size_t column, double from, double to, double delta)
{
    std::istringstream in(read_file(path));
    std::ostringstream out;
    std::string line;
    std::getline(in, line);
    out << line << "\n";

    int lifted = 0;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::vector<double> values;
        double value;
        while (fields >> value)
            values.push_back(value);
        if (values.size() > column && values[0] > from && values[0] < to) {
            values[column] += delta;
            ++lifted;
        }
        for (std::size_t i = 0; i < values.size(); ++i)
            out << (i ? " " : "") << number(values[i]);
        out << "\n";
    }
    write_file(path, out.str());
    return lifted;
}

}

#pragma once

#include <cstddef>
#include <map>
#include <memory>
#include <mutex>
#include <optional>
#include <set>
#include <string>
#include <vector>

namespace dd::spice {

// one ngspice run; the deck names every file it reads by a fixed name inside its run folder
struct Job {
    std::string name;                           // e.g. "sg13g2_IOPadOut4mA.vddq.vss", used in messages and folder names
    std::string deck;                           // deck text, written as deck.sp
    std::map<std::string, std::string> inputs;  // file name in the run folder -> content (header.spice, netlist.sp, dantenna_tt0.lib)
    std::vector<std::string> outputs;           // files the deck must write (wrdata), checked after the run
    double cost = 0;                            // estimated core seconds, which orders the queue
    double waiting = 0;                         // core seconds of later work that needs this job's result
};

struct Measure {
    std::string name;
    double value = 0;
};

struct Result {
    std::string job;                 // the job's name, for messages
    std::string folder;              // the cache folder: deck.sp, inputs, ngspice.log and outputs
    std::string log;                 // everything ngspice printed
    std::vector<Measure> measures;   // "name = value" lines of the log, in order
    bool from_cache = false;
    double user_seconds = 0;         // of the ngspice process, 0 for a cached result
    double wall_seconds = 0;

    std::string output(const std::string& file) const { return folder + "/" + file; }
    bool has(const std::string& name) const;
    double value(const std::string& name) const;  // throws dd::Error naming the job when absent
    double finite(const std::string& name) const; // also throws when the value is not finite
};

struct Outcome {
    bool ok = false;
    std::string error;   // why the run failed, with the path of its kept log
    Result result;
};

struct Options {
    std::string build_dir = "build";   // cache in build/cache/<hash>, scratch in build/runs, failed runs in build/failed
    std::string ngspice = "ngspice";
    int workers = 0;                   // 0: one a core
    bool progress = true;              // a line on stderr a finished run
    bool use_cache = true;             // false: every job runs afresh and replaces its cache entry
};

// one queue and one set of workers for every caller; run_all and run_every may be called from
// several threads at once, and each call blocks until its own jobs are done
class Runner {
public:
    explicit Runner(Options options);
    ~Runner();
    Runner(const Runner&) = delete;
    Runner& operator=(const Runner&) = delete;

    // runs one job in the calling thread, or takes it from the cache; throws dd::Error when the run fails
    Result run(const Job& job);

    // runs the jobs on the queue, longest first, and reads a cached result at once without a
    // worker; every job is tried, and the outcomes come back in job order
    std::vector<Outcome> run_all(const std::vector<Job>& jobs);

    // runs the jobs on the queue and returns their results in job order; throws listing every
    // failed run of this call once all of its jobs have been tried
    std::vector<Result> run_every(const std::vector<Job>& jobs);

    // the content hash that keys the cache: deck, inputs, the files they name by absolute path,
    // the kit's .spiceinit and the ngspice version line
    std::string key(const Job& job);

    // the core seconds that place the job in the queue: the user seconds of its last fresh run as
    // kept in build/costs/<job name>, else the job's own estimate, plus the work waiting for it
    double queue_cost(const Job& job) const;

    // user seconds of every fresh ngspice run of this runner so far, failed ones included
    double cpu_seconds() const;

    // threads that serve the queue
    std::size_t workers() const;

    const Options& options() const { return options_; }

private:
    struct Queue;

    Result run_keyed(const Job& job, const std::string& hash);
    void serve();

    Options options_;
    std::string program_;
    std::string version_line_;
    std::string spiceinit_;
    std::unique_ptr<Queue> queue_;
    mutable std::mutex cpu_mutex_;
    double cpu_seconds_ = 0;
};

// the user seconds that a cost record holds, or nothing when the text is not one number of seconds.
// A garbled record is no error, because it only orders the queue
std::optional<double> parse_cost_record(const std::string& text);

// cores the pool may use: the count of the affinity mask when it could be read, else the hardware
// concurrency, which is 0 when unknown; at least one
std::size_t pool_cores(std::optional<std::size_t> affinity, unsigned hardware);

// the cores this process may run on, which a CPU affinity mask can make fewer than the machine has
std::size_t usable_cores();

// problems that make a run failed: ngspice errors, singular matrices, failed measures, aborted analyses
std::vector<std::string> log_problems(const std::string& log);

// the rest of each log line that starts with prefix, as a deck's echo writes it ("excluded da_rise_00")
std::set<std::string> echoed_names(const std::string& log, const std::string& prefix);

// "name = value" lines as ngspice's meas and print write them; a garbled number fails
std::vector<Measure> read_measures(const std::string& log);

// {{name}} substitution; an unknown name in the text or a value the text never uses fails
std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& template_name);

// template text from <project root>/decks/<name>
std::string deck_template(const std::string& name);

std::string sha256_hex(const std::string& data);

}

#include "spice/runner.h"

#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <condition_variable>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <sched.h>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <queue>
#include <spawn.h>
#include <sstream>
#include <sys/file.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

extern char** environ;

namespace fs = std::filesystem;

namespace dd::spice {

size_t usable_cores()
{
    std::optional<size_t> affinity;
    cpu_set_t set;
    if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0)
        affinity = size_t(CPU_COUNT(&set));
    return pool_cores(affinity, std::thread::hardware_concurrency());
}

namespace {

const char* const log_name = "ngspice.log";
const char* const marker_name = "complete";
const char* const costs_name = "costs";
const char* const locks_name = "locks";

// a failed run, with the short reason that the progress line shows
class RunFailed : public Error {
public:
    RunFailed(const std::string& what, const std::string& reason) : Error(what), reason(reason) {}
    std::string reason;
};

std::atomic<unsigned> run_counter{0};

std::string folder_name(const std::string& name)
{
    std::string out;
    for (char c : name) {
        bool plain = std::isalnum(static_cast<unsigned char>(c)) || c == '.' || c == '_' || c == '-';
        out += plain ? c : '_';
    }
    if (out.empty() || out == "." || out == "..")
        out = "job";
    return out;
}

void check_file_name(const Job& job, const std::string& name, const char* what)
{
    bool bad = name.empty() || name == "." || name == ".." || name.find('/') != std::string::npos;
    bool reserved = name == "deck.sp" || name == log_name || name == ".spiceinit" || name == marker_name;
    if (bad || reserved)
        throw Error("job " + job.name + ": " + what + " \"" + name +
                    "\" must be a plain file name other than deck.sp, ngspice.log, .spiceinit and complete");
}

// absolute path of the program, or empty when it cannot be found
std::string find_program(const std::string& program)
{
    auto runnable = [](const fs::path& path) {
        std::error_code code;
        return fs::is_regular_file(path, code) && access(path.c_str(), X_OK) == 0;
    };
    if (program.find('/') != std::string::npos)
        return runnable(program) ? fs::absolute(program).string() : std::string();

    const char* path = std::getenv("PATH");
    std::istringstream dirs(path ? path : "");
    std::string dir;
    while (std::getline(dirs, dir, ':')) {
        fs::path candidate = fs::path(dir.empty() ? "." : dir) / program;
        if (runnable(candidate))
            return fs::absolute(candidate).string();
    }
    return {};
}

struct Exit {
    int status = 0;
    bool signaled = false;
    int signal = 0;
    double user_seconds = 0;
};

// starts the program in folder with stdout and stderr on output (a file in folder or an open descriptor)
pid_t start(const std::string& program, const std::vector<std::string>& arguments, const std::string& folder,
            const std::string& output_file, int output_fd, const std::vector<std::string>& environment)
{
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    if (!folder.empty())
        posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
    if (!output_file.empty())
        posix_spawn_file_actions_addopen(&actions, 1, output_file.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    else
        posix_spawn_file_actions_adddup2(&actions, output_fd, 1);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);

    std::vector<char*> argv;
    argv.push_back(const_cast<char*>(program.c_str()));
    for (const std::string& argument : arguments)
        argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);
    std::vector<char*> envp;
    for (const std::string& entry : environment)
        envp.push_back(const_cast<char*>(entry.c_str()));
    envp.push_back(nullptr);

    pid_t pid = 0;
    int code = posix_spawn(&pid, program.c_str(), &actions, nullptr, argv.data(), envp.data());
    posix_spawn_file_actions_destroy(&actions);
    if (code != 0)
        throw Error("cannot start " + program + (folder.empty() ? "" : " in " + folder) + ": " + std::strerror(code));
    return pid;
}

Exit finish(pid_t pid)
{
    int status = 0;
    struct rusage usage {};
    while (wait4(pid, &status, 0, &usage) < 0) {
        if (errno != EINTR)
            throw Error(std::string("waiting for ngspice failed: ") + std::strerror(errno));
    }
    Exit exit;
    exit.user_seconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6;
    if (WIFSIGNALED(status)) {
        exit.signaled = true;
        exit.signal = WTERMSIG(status);
    } else {
        exit.status = WEXITSTATUS(status);
    }
    return exit;
}

std::vector<std::string> inherited_environment()
{
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
        std::string text = *entry;
        if (text.rfind("PDK=", 0) == 0 || text.rfind("OMP_NUM_THREADS=", 0) == 0)
            continue;
        environment.push_back(text);
    }
    environment.push_back("PDK=ihp-sg13g2");
    environment.push_back("OMP_NUM_THREADS=1");
    return environment;
}

std::string read_version_line(const std::string& program)
{
    int pipe_fds[2];
    if (pipe2(pipe_fds, O_CLOEXEC) != 0)
        throw Error(std::string("cannot make a pipe: ") + std::strerror(errno));
    pid_t pid;
    try {
        pid = start(program, {"-v"}, "", "", pipe_fds[1], inherited_environment());
    } catch (...) {
        close(pipe_fds[0]);
        close(pipe_fds[1]);
        throw;
    }
    close(pipe_fds[1]);

    std::string text;
    char buffer[4096];
    ssize_t count;
    while ((count = read(pipe_fds[0], buffer, sizeof buffer)) != 0) {
        if (count < 0 && errno == EINTR)
            continue;
        if (count < 0)
            break;
        text.append(buffer, count);
    }
    close(pipe_fds[0]);
    finish(pid);

    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.find("ngspice-") != std::string::npos) {
            while (!line.empty() && std::isspace(static_cast<unsigned char>(line.back())))
                line.pop_back();
            return line;
        }
    }
    throw Error("ngspice at " + program + " printed no version line (no \"ngspice-\" in the output of -v)");
}

std::string strip_quotes(const std::string& token)
{
    if (token.size() >= 2 && (token.front() == '"' || token.front() == '\'') && token.back() == token.front())
        return token.substr(1, token.size() - 2);
    return token;
}

// absolute paths of .include, .inc and .lib PATH SECTION lines
std::vector<std::string> absolute_includes(const std::string& text)
{
    std::vector<std::string> paths;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::vector<std::string> tokens;
        std::string token;
        while (words >> token)
            tokens.push_back(token);
        if (tokens.size() < 2)
            continue;

        std::string directive = tokens[0];
        for (char& c : directive)
            c = std::tolower(static_cast<unsigned char>(c));
        bool include = directive == ".include" || directive == ".inc";
        bool library = directive == ".lib" && tokens.size() >= 3;
        if (!include && !library)
            continue;
        std::string path = strip_quotes(tokens[1]);
        if (!path.empty() && path[0] == '/')
            paths.push_back(path);
    }
    return paths;
}

void add_field(std::string& framed, const std::string& tag, const std::string& content)
{
    framed += tag;
    framed += ' ';
    framed += std::to_string(content.size());
    framed += '\n';
    framed += content;
    framed += '\n';
}

std::string trimmed(const std::string& line)
{
    size_t begin = line.find_first_not_of(" \t");
    return begin == std::string::npos ? std::string() : line.substr(begin);
}

// the first few distinct lines, since ngspice repeats a warning at every stepping attempt
std::string first_lines(const std::vector<std::string>& lines, size_t count)
{
    std::vector<std::string> distinct;
    for (const std::string& line : lines) {
        if (std::find(distinct.begin(), distinct.end(), trimmed(line)) == distinct.end())
            distinct.push_back(trimmed(line));
    }
    std::string text;
    for (size_t i = 0; i < distinct.size() && i < count; ++i)
        text += (text.empty() ? "" : " | ") + distinct[i];
    if (distinct.size() > count)
        text += " | and " + std::to_string(distinct.size() - count) + " more";
    return text;
}

bool complete(const fs::path& folder, const Job& job)
{
    if (!file_exists((folder / marker_name).string()) || !file_exists((folder / log_name).string()))
        return false;
    for (const std::string& output : job.outputs) {
        std::error_code code;
        if (!fs::is_regular_file(folder / output, code) || fs::file_size(folder / output, code) == 0)
            return false;
    }
    return true;
}

// a cache entry is used only when it is whole and its log still passes the checks
std::optional<Result> cached_result(const fs::path& folder, const Job& job)
{
    if (!complete(folder, job))
        return std::nullopt;
    Result result;
    result.job = job.name;
    result.folder = folder.string();
    result.log = read_file((folder / log_name).string());
    if (!log_problems(result.log).empty())
        return std::nullopt;
    result.measures = read_measures(result.log);
    result.from_cache = true;
    return result;
}

bool usable(const fs::path& folder, const Job& job)
{
    return complete(folder, job) && log_problems(read_file((folder / log_name).string())).empty();
}

// an exclusive flock on build/locks/<hash>, held while the key's run is made and published, so
// that two processes or workers never simulate the same key at once
class KeyLock {
public:
    explicit KeyLock(const fs::path& path)
    {
        std::error_code code;
        fs::create_directories(path.parent_path(), code);
        fd_ = open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (fd_ < 0)
            throw Error("cannot open the run lock " + path.string() + ": " + std::strerror(errno));
        while (flock(fd_, LOCK_EX) != 0) {
            if (errno != EINTR) {
                int error = errno;
                close(fd_);
                throw Error("cannot take the run lock " + path.string() + ": " + std::strerror(error));
            }
        }
    }
    ~KeyLock() { close(fd_); }
    KeyLock(const KeyLock&) = delete;
    KeyLock& operator=(const KeyLock&) = delete;

private:
    int fd_ = -1;
};

fs::path cost_record_path(const std::string& build_dir, const std::string& job_name)
{
    return fs::absolute(build_dir) / costs_name / folder_name(job_name);
}

// written under a name of its own and renamed, so that a reader never sees half a record. A record
// that cannot be written only leaves the job at its estimate next time, so it fails nothing
void write_cost_record(const fs::path& path, double user_seconds)
{
    std::error_code code;
    fs::create_directories(path.parent_path(), code);
    fs::path scratch = path;
    scratch += "." + std::to_string(getpid()) + "." + std::to_string(run_counter++) + ".part";
    {
        std::ofstream out(scratch);
        char text[32];
        std::snprintf(text, sizeof text, "%.3f\n", user_seconds);
        out << text;
        if (!out) {
            fs::remove(scratch, code);
            return;
        }
    }
    fs::rename(scratch, path, code);
    if (code)
        fs::remove(scratch, code);
}

std::string seconds_text(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.1f s", seconds);
    return text;
}

}

std::optional<double> parse_cost_record(const std::string& text)
{
    size_t end = text.find_last_not_of(" \t\r\n");
    if (end == std::string::npos || std::isspace(static_cast<unsigned char>(text.front())))
        return std::nullopt;
    std::string number = text.substr(0, end + 1);
    errno = 0;
    char* stop = nullptr;
    double seconds = std::strtod(number.c_str(), &stop);
    if (stop != number.c_str() + number.size() || errno == ERANGE || !std::isfinite(seconds) || seconds < 0)
        return std::nullopt;
    return seconds;
}

size_t pool_cores(std::optional<size_t> affinity, unsigned hardware)
{
    if (affinity && *affinity > 0)
        return *affinity;
    return std::max(1u, hardware);
}

namespace {

// one submitted job, ordered by cost and among equal costs by submission
struct Task {
    const Job* job = nullptr;
    Outcome* outcome = nullptr;
    size_t* left = nullptr;      // jobs of the caller's call still to finish
    std::string hash;            // empty when the key could not be taken, which the run reports
    double cost = 0;
    unsigned long serial = 0;
};

struct Sooner {
    bool operator()(const Task& a, const Task& b) const
    {
        if (a.cost != b.cost)
            return a.cost < b.cost;
        return a.serial > b.serial;
    }
};

}

struct Runner::Queue {
    std::mutex mutex;
    std::condition_variable work;   // a task came in, or the runner stops
    std::condition_variable done;   // a call may have all its jobs back
    std::priority_queue<Task, std::vector<Task>, Sooner> tasks;
    std::vector<std::thread> threads;
    bool stopping = false;
    unsigned long serial = 0;

    // the progress count, restarted whenever every submitted job has finished
    size_t submitted = 0;
    size_t finished = 0;

    // with mutex held
    void report(const std::string& job, const std::string& status, bool progress)
    {
        ++finished;
        if (progress)
            std::cerr << "[" << finished << "/" << submitted << "] " << job << ": " << status << std::endl;
        if (finished == submitted)
            finished = submitted = 0;
    }
};

Runner::Runner(Options options) : options_(std::move(options)), queue_(std::make_unique<Queue>())
{
    program_ = find_program(options_.ngspice);
    if (program_.empty())
        throw Error("ngspice not found: \"" + options_.ngspice +
                    "\" is not an executable file or on PATH; install ngspice 45 or name it in the options");
    version_line_ = read_version_line(program_);

    std::string spiceinit = kit_dir() + "/libs.tech/ngspice/.spiceinit";
    if (!file_exists(spiceinit))
        throw Error("the kit's ngspice start-up file " + spiceinit + " is missing");
    spiceinit_ = read_file(spiceinit);
}

std::string Runner::key(const Job& job)
{
    std::string framed;
    add_field(framed, "deck", job.deck);
    for (const auto& [name, content] : job.inputs) {
        add_field(framed, "input", name);
        add_field(framed, "content", content);
    }

    std::vector<std::pair<std::string, std::string>> texts = {{"deck.sp", job.deck}};
    for (const auto& [name, content] : job.inputs)
        texts.push_back({name, content});
    for (const auto& [name, text] : texts) {
        for (const std::string& path : absolute_includes(text)) {
            if (!file_exists(path))
                throw Error("job " + job.name + ": " + name + " includes " + path + ", which does not exist");
            add_field(framed, "include", path);
            add_field(framed, "content", read_file(path));
        }
    }

    add_field(framed, "spiceinit", spiceinit_);
    add_field(framed, "ngspice", version_line_);
    return sha256_hex(framed);
}

Runner::~Runner()
{
    {
        std::lock_guard<std::mutex> lock(queue_->mutex);
        queue_->stopping = true;
    }
    queue_->work.notify_all();
    for (std::thread& thread : queue_->threads)
        thread.join();
}

size_t Runner::workers() const
{
    return options_.workers > 0 ? size_t(options_.workers) : usable_cores();
}

double Runner::cpu_seconds() const
{
    std::lock_guard<std::mutex> lock(cpu_mutex_);
    return cpu_seconds_;
}

double Runner::queue_cost(const Job& job) const
{
    double estimate = std::isfinite(job.cost) ? job.cost : 0;
    double waiting = std::isfinite(job.waiting) ? job.waiting : 0;
    std::ifstream in(cost_record_path(options_.build_dir, job.name), std::ios::binary);
    if (!in)
        return estimate + waiting;
    std::ostringstream text;
    text << in.rdbuf();
    return parse_cost_record(text.str()).value_or(estimate) + waiting;
}

Result Runner::run(const Job& job)
{
    for (const auto& [name, content] : job.inputs)
        check_file_name(job, name, "input");
    for (const std::string& output : job.outputs)
        check_file_name(job, output, "output");
    return run_keyed(job, key(job));
}

Result Runner::run_keyed(const Job& job, const std::string& hash)
{
    fs::path build = fs::absolute(options_.build_dir);
    fs::path cached = build / "cache" / hash;
    if (options_.use_cache) {
        if (std::optional<Result> result = cached_result(cached, job))
            return *result;
    }

    // a run of the same key elsewhere is waited for and its result read
    KeyLock key_lock(build / locks_name / hash);
    if (options_.use_cache) {
        if (std::optional<Result> result = cached_result(cached, job))
            return *result;
    }

    Result result;
    result.job = job.name;
    result.folder = cached.string();

    // fresh run folder
    std::string scratch_name =
        folder_name(job.name) + "." + std::to_string(getpid()) + "." + std::to_string(run_counter++);
    fs::path scratch = build / "runs" / scratch_name;
    fs::remove_all(scratch);
    fs::create_directories(scratch);
    write_file((scratch / "deck.sp").string(), job.deck);
    for (const auto& [name, content] : job.inputs)
        write_file((scratch / name).string(), content);
    write_file((scratch / ".spiceinit").string(), spiceinit_);

    // ngspice itself
    auto begin = std::chrono::steady_clock::now();
    pid_t pid = start(program_, {"-b", "deck.sp"}, scratch.string(), log_name, -1, inherited_environment());
    Exit exit = finish(pid);
    result.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
    result.user_seconds = exit.user_seconds;
    {
        std::lock_guard<std::mutex> lock(cpu_mutex_);
        cpu_seconds_ += exit.user_seconds;
    }
    std::string log = read_file((scratch / log_name).string());

    // verdict
    std::vector<std::string> reasons;
    if (exit.signaled)
        reasons.push_back("ngspice was killed by signal " + std::to_string(exit.signal) + " (" +
                          strsignal(exit.signal) + ")");
    else if (exit.status != 0)
        reasons.push_back("ngspice exited with status " + std::to_string(exit.status));
    std::vector<std::string> problems = log_problems(log);
    if (!problems.empty())
        reasons.push_back(first_lines(problems, 3));
    for (const std::string& output : job.outputs) {
        std::error_code code;
        if (!fs::is_regular_file(scratch / output, code))
            reasons.push_back("output " + output + " was not written");
        else if (fs::file_size(scratch / output, code) == 0)
            reasons.push_back("output " + output + " is empty");
    }
    std::vector<Measure> measures;
    try {
        measures = read_measures(log);
    } catch (const Error& error) {
        reasons.push_back(error.what());
    }

    if (!reasons.empty()) {
        // failed runs are kept for reading and never cached
        fs::path failed = build / "failed" / folder_name(job.name);
        std::error_code code;
        fs::remove_all(failed, code);
        fs::create_directories(failed.parent_path(), code);
        fs::rename(scratch, failed, code);
        fs::path kept = code ? scratch : failed;

        std::string reason;
        for (const std::string& part : reasons)
            reason += (reason.empty() ? "" : "; ") + part;
        throw RunFailed("ngspice run " + job.name + " failed: " + reason + " (log kept in " +
                            (kept / log_name).string() + ")",
                        problems.empty() ? reasons.front() : trimmed(problems.front()));
    }

    // publish; another worker may have published the same key meanwhile
    write_file((scratch / marker_name).string(), hash + "\n");
    std::error_code code;
    fs::create_directories(cached.parent_path());
    fs::rename(scratch, cached, code);
    if (code) {
        if (options_.use_cache && usable(cached, job)) {
            fs::remove_all(scratch);
        } else {
            fs::remove_all(cached);
            fs::rename(scratch, cached);
        }
    }

    write_cost_record(cost_record_path(options_.build_dir, job.name), exit.user_seconds);

    result.log = read_file((cached / log_name).string());
    result.measures = result.log == log ? measures : read_measures(result.log);
    return result;
}

std::vector<Outcome> Runner::run_all(const std::vector<Job>& jobs)
{
    std::vector<Outcome> outcomes(jobs.size());
    size_t left = 0;
    std::vector<Task> tasks;
    for (size_t index = 0; index < jobs.size(); ++index) {
        Task task;
        task.job = &jobs[index];
        task.outcome = &outcomes[index];
        task.left = &left;
        task.cost = queue_cost(jobs[index]);
        try {
            for (const auto& [name, content] : jobs[index].inputs)
                check_file_name(jobs[index], name, "input");
            for (const std::string& output : jobs[index].outputs)
                check_file_name(jobs[index], output, "output");
            task.hash = key(jobs[index]);
        } catch (const std::exception&) {
            // the worker's run gives the same error at once, so the job goes ahead of the others
            task.cost = HUGE_VAL;
        }
        tasks.push_back(task);
    }

    {
        std::lock_guard<std::mutex> lock(queue_->mutex);
        queue_->submitted += jobs.size();
    }

    // a cached result needs no worker, so it is read here at once and may let the caller's next
    // round of jobs in early
    std::vector<Task> fresh;
    for (Task& task : tasks) {
        std::optional<Result> result;
        if (options_.use_cache && !task.hash.empty()) {
            try {
                result = cached_result(fs::absolute(options_.build_dir) / "cache" / task.hash, *task.job);
            } catch (const std::exception&) {
                // an entry that cannot be read is the worker's to run again
            }
        }
        if (!result) {
            fresh.push_back(task);
            continue;
        }
        task.outcome->ok = true;
        task.outcome->result = std::move(*result);
        std::lock_guard<std::mutex> lock(queue_->mutex);
        queue_->report(task.job->name, "cached", options_.progress);
    }
    if (fresh.empty())
        return outcomes;

    std::unique_lock<std::mutex> lock(queue_->mutex);
    while (queue_->threads.size() < workers())
        queue_->threads.emplace_back([this] { serve(); });
    left = fresh.size();
    for (Task& task : fresh) {
        task.serial = queue_->serial++;
        queue_->tasks.push(std::move(task));
    }
    queue_->work.notify_all();
    queue_->done.wait(lock, [&] { return left == 0; });
    return outcomes;
}

void Runner::serve()
{
    Queue& queue = *queue_;
    for (;;) {
        Task task;
        {
            std::unique_lock<std::mutex> lock(queue.mutex);
            queue.work.wait(lock, [&] { return queue.stopping || !queue.tasks.empty(); });
            if (queue.tasks.empty())
                return;
            task = queue.tasks.top();
            queue.tasks.pop();
        }

        Outcome outcome;
        std::string status;
        try {
            outcome.result = task.hash.empty() ? run(*task.job) : run_keyed(*task.job, task.hash);
            outcome.ok = true;
            status = outcome.result.from_cache ? "cached" : seconds_text(outcome.result.wall_seconds);
        } catch (const RunFailed& failure) {
            outcome.error = failure.what();
            status = "FAILED (" + failure.reason + ")";
        } catch (const std::exception& failure) {
            outcome.error = failure.what();
            status = "FAILED (" + outcome.error + ")";
        }

        std::lock_guard<std::mutex> lock(queue.mutex);
        *task.outcome = std::move(outcome);
        queue.report(task.job->name, status, options_.progress);
        if (--*task.left == 0)
            queue.done.notify_all();
    }
}

std::vector<Result> Runner::run_every(const std::vector<Job>& jobs)
{
    std::vector<Outcome> outcomes = run_all(jobs);
    std::vector<Result> results;
    std::string failures;
    for (Outcome& outcome : outcomes) {
        if (!outcome.ok)
            failures += "\n  " + outcome.error;
        results.push_back(std::move(outcome.result));
    }
    if (!failures.empty())
        throw Error("ngspice runs failed:" + failures);
    return results;
}

}

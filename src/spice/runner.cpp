#include "spice/runner.h"

#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstring>
#include <fcntl.h>
#include <sched.h>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <spawn.h>
#include <sstream>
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
bool usable(const fs::path& folder, const Job& job)
{
    return complete(folder, job) && log_problems(read_file((folder / log_name).string())).empty();
}

std::string seconds_text(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.1f s", seconds);
    return text;
}

}

size_t pool_cores(std::optional<size_t> affinity, unsigned hardware)
{
    if (affinity && *affinity > 0)
        return *affinity;
    return std::max(1u, hardware);
}

Runner::Runner(Options options) : options_(std::move(options))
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

Result Runner::run(const Job& job)
{
    for (const auto& [name, content] : job.inputs)
        check_file_name(job, name, "input");
    for (const std::string& output : job.outputs)
        check_file_name(job, output, "output");

    fs::path build = fs::absolute(options_.build_dir);
    std::string hash = key(job);
    fs::path cached = build / "cache" / hash;

    Result result;
    result.job = job.name;
    result.folder = cached.string();
    if (options_.use_cache && usable(cached, job)) {
        result.log = read_file((cached / log_name).string());
        result.measures = read_measures(result.log);
        result.from_cache = true;
        return result;
    }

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

    result.log = read_file((cached / log_name).string());
    result.measures = result.log == log ? measures : read_measures(result.log);
    return result;
}

std::vector<Outcome> Runner::run_all(const std::vector<Job>& jobs)
{
    std::vector<Outcome> outcomes(jobs.size());
    std::atomic<size_t> next{0};
    size_t finished = 0;
    std::mutex progress_mutex;

    auto work = [&] {
        for (size_t index = next++; index < jobs.size(); index = next++) {
            Outcome& outcome = outcomes[index];
            std::string status;
            try {
                outcome.result = run(jobs[index]);
                outcome.ok = true;
                status = outcome.result.from_cache ? "cached" : seconds_text(outcome.result.wall_seconds);
            } catch (const RunFailed& failure) {
                outcome.error = failure.what();
                status = "FAILED (" + failure.reason + ")";
            } catch (const std::exception& failure) {
                outcome.error = failure.what();
                status = "FAILED (" + outcome.error + ")";
            }

            std::lock_guard<std::mutex> lock(progress_mutex);
            ++finished;
            if (options_.progress)
                std::cerr << "[" << finished << "/" << jobs.size() << "] " << jobs[index].name << ": " << status
                          << std::endl;
        }
    };

    size_t workers = options_.workers > 0 ? size_t(options_.workers) : usable_cores();
    workers = std::max<size_t>(1, std::min(workers, jobs.size()));
    std::vector<std::thread> threads;
    for (size_t i = 0; i < workers && i < jobs.size(); ++i)
        threads.emplace_back(work);
    for (std::thread& thread : threads)
        thread.join();
    return outcomes;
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

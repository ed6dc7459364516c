#include "spice/runner.h"

#include "common/error.h"
#include "common/files.h"
#include "support.h"

#include <gtest/gtest.h>

#include <chrono>
#include <filesystem>
#include <future>
#include <thread>

namespace fs = std::filesystem;

using namespace dd;
using namespace dd::spice;

namespace {

const char* const rc_deck = R"(* rc step
.include values.inc
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out {rval}
c1 out 0 1p
.tran {{step}} {{stop}}
.control
run
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran {{extra}}
.endc
.end
)";

// a short rc step, or a long one that keeps a worker busy for a second or more
Job rc_job(const std::string& name, const std::string& resistance, double cost, bool failing = false, bool slow = false)
{
    Job job;
    job.name = name;
    job.deck = render(rc_deck,
                      {{"extra", failing ? "bad0 when v(out)=7 rise=1" : "top max v(out)"},
                       {"step", slow ? "0.1p" : "10p"},
                       {"stop", slow ? "20n" : "10n"}},
                      "rc_deck");
    job.inputs["values.inc"] = ".param rval=" + resistance + "\n";
    job.cost = cost;
    return job;
}

Options queue_options(const std::string& build_dir, int workers)
{
    Options options;
    options.build_dir = build_dir;
    options.workers = workers;
    options.progress = true;
    return options;
}

// job names in the order of their progress lines, "[2/3] rc.a: 0.1 s"
std::vector<std::string> finish_order(const std::string& progress)
{
    std::vector<std::string> names;
    for (const std::string& line : test::lines_of(progress)) {
        std::size_t begin = line.find("] ");
        std::size_t end = line.find(": ", begin);
        if (line.rfind("[", 0) == 0 && begin != std::string::npos && end != std::string::npos)
            names.push_back(line.substr(begin + 2, end - begin - 2));
    }
    return names;
}

std::vector<std::string> run_order(Runner& runner, const std::vector<Job>& jobs)
{
    testing::internal::CaptureStderr();
    std::vector<Outcome> outcomes = runner.run_all(jobs);
    std::string progress = testing::internal::GetCapturedStderr();
    for (const Outcome& outcome : outcomes)
        EXPECT_TRUE(outcome.ok) << outcome.error;
    return finish_order(progress);
}

std::string cost_record(const std::string& build_dir, const std::string& job)
{
    return (fs::path(build_dir) / "costs" / job).string();
}

}

// queue order

TEST(Queue, LongestFirstInBothOrders)
{
    std::vector<Job> rising = {rc_job("rc.short", "1k", 1), rc_job("rc.middle", "2k", 2), rc_job("rc.long", "3k", 3)};
    std::vector<Job> falling(rising.rbegin(), rising.rend());
    std::vector<std::string> expected = {"rc.long", "rc.middle", "rc.short"};

    Runner first(queue_options(test::scratch_dir("spice_queue_rising"), 1));
    EXPECT_EQ(run_order(first, rising), expected);
    Runner second(queue_options(test::scratch_dir("spice_queue_falling"), 1));
    EXPECT_EQ(run_order(second, falling), expected);
}

TEST(Queue, EqualCostsKeepSubmissionOrder)
{
    Runner runner(queue_options(test::scratch_dir("spice_queue_equal"), 1));
    std::vector<Job> jobs = {rc_job("rc.b", "2k", 1), rc_job("rc.a", "1k", 1), rc_job("rc.c", "3k", 1)};
    EXPECT_EQ(run_order(runner, jobs), (std::vector<std::string>{"rc.b", "rc.a", "rc.c"}));
}

TEST(Queue, CachedJobFirst)
{
    std::string build = test::scratch_dir("spice_queue_cached");
    Runner runner(queue_options(build, 1));
    Job cheap = rc_job("rc.cheap", "1k", 0.5);
    ASSERT_FALSE(runner.run(cheap).from_cache);

    std::vector<Job> jobs = {rc_job("rc.costly", "2k", 5), cheap};
    EXPECT_EQ(run_order(runner, jobs), (std::vector<std::string>{"rc.cheap", "rc.costly"}));
}

// a cached job never waits for a worker that another caller keeps busy
TEST(Queue, CachedJobPassesABusyWorker)
{
    std::string build = test::scratch_dir("spice_queue_busy");
    Options options = queue_options(build, 1);
    options.progress = false;
    Runner runner(options);
    Job cached = rc_job("rc.cached", "1k", 0);
    ASSERT_FALSE(runner.run(cached).from_cache);

    auto busy = std::async(std::launch::async, [&] { return runner.run_every({rc_job("rc.slow", "1k", 100, false, true)}); });
    fs::path runs = fs::path(build) / "runs";
    auto give_up = std::chrono::steady_clock::now() + std::chrono::seconds(20);
    while ((!fs::exists(runs) || fs::is_empty(runs)) && std::chrono::steady_clock::now() < give_up)
        std::this_thread::sleep_for(std::chrono::milliseconds(5));
    ASSERT_FALSE(fs::is_empty(runs)) << "the slow run never started";

    std::vector<Result> results = runner.run_every({cached});
    EXPECT_TRUE(results.front().from_cache);
    EXPECT_EQ(busy.wait_for(std::chrono::seconds(0)), std::future_status::timeout)
        << "the slow run ended before the cached job came back, so the test proves nothing; lengthen the slow deck";
    EXPECT_FALSE(busy.get().front().from_cache);
}

// callers at once

TEST(Queue, TwoCallersGetTheirOwnResultsInOrder)
{
    Runner runner(queue_options(test::scratch_dir("spice_queue_callers"), 2));
    std::vector<Job> left = {rc_job("left.1k", "1k", 1), rc_job("left.3k", "3k", 3), rc_job("left.2k", "2k", 2)};
    std::vector<Job> right = {rc_job("right.4k", "4k", 4), rc_job("right.1.5k", "1.5k", 1.5)};

    testing::internal::CaptureStderr();
    auto left_call = std::async(std::launch::async, [&] { return runner.run_every(left); });
    auto right_call = std::async(std::launch::async, [&] { return runner.run_every(right); });
    std::vector<Result> left_results = left_call.get();
    std::vector<Result> right_results = right_call.get();
    std::string progress = testing::internal::GetCapturedStderr();

    auto check = [](const std::vector<Job>& jobs, const std::vector<Result>& results, double ohms_of_first,
                    const std::vector<double>& ohms) {
        ASSERT_EQ(results.size(), jobs.size());
        for (std::size_t i = 0; i < jobs.size(); ++i) {
            EXPECT_EQ(results[i].job, jobs[i].name);
            EXPECT_NEAR(results[i].value("delay") / results[0].value("delay"), ohms[i] / ohms_of_first, 0.05);
        }
    };
    check(left, left_results, 1, {1, 3, 2});
    check(right, right_results, 4, {4, 1.5});
    EXPECT_EQ(finish_order(progress).size(), 5u) << progress;
}

TEST(Queue, FailedRunFailsOnlyItsCaller)
{
    Options options = queue_options(test::scratch_dir("spice_queue_failure"), 2);
    options.progress = false;
    Runner runner(options);
    std::vector<Job> failing = {rc_job("mixed.good", "1k", 1), rc_job("mixed.bad", "1k", 2, true)};
    std::vector<Job> passing = {rc_job("clean.a", "2k", 1), rc_job("clean.b", "3k", 3)};

    auto failing_call = std::async(std::launch::async, [&] { return test::error_of([&] { runner.run_every(failing); }); });
    auto passing_call = std::async(std::launch::async, [&] { return runner.run_every(passing); });
    std::string message = failing_call.get();
    std::vector<Result> results = passing_call.get();

    EXPECT_NE(message.find("mixed.bad"), std::string::npos) << message;
    EXPECT_EQ(message.find("mixed.good"), std::string::npos) << message;
    EXPECT_EQ(message.find("clean."), std::string::npos) << message;
    ASSERT_EQ(results.size(), 2u);
    EXPECT_EQ(results[0].job, "clean.a");
    EXPECT_EQ(results[1].job, "clean.b");

    // the failure is the caller's, and the queue serves the next call as before
    EXPECT_EQ(runner.run_every({rc_job("after.a", "1k", 1)}).size(), 1u);
}

TEST(Queue, CpuSecondsSumTheFreshRuns)
{
    Options options = queue_options(test::scratch_dir("spice_queue_cpu"), 2);
    options.progress = false;
    Runner runner(options);
    EXPECT_EQ(runner.cpu_seconds(), 0);
    std::vector<Result> results = runner.run_every({rc_job("cpu.a", "1k", 1), rc_job("cpu.b", "2k", 2)});
    double sum = results[0].user_seconds + results[1].user_seconds;
    EXPECT_GT(sum, 0);
    EXPECT_DOUBLE_EQ(runner.cpu_seconds(), sum);

    // cached runs cost nothing
    runner.run_every({rc_job("cpu.a", "1k", 1)});
    EXPECT_DOUBLE_EQ(runner.cpu_seconds(), sum);
}

// cost records

TEST(CostRecord, WrittenAfterAFreshRun)
{
    std::string build = test::scratch_dir("spice_queue_record");
    Options options = queue_options(build, 1);
    options.progress = false;
    Runner runner(options);
    Job job = rc_job("record.rc", "1k", 42);
    Result result = runner.run(job);
    std::string path = cost_record(build, "record.rc");
    ASSERT_TRUE(file_exists(path));
    std::optional<double> kept = parse_cost_record(read_file(path));
    ASSERT_TRUE(kept.has_value()) << read_file(path);
    EXPECT_NEAR(*kept, result.user_seconds, 0.0005);
    EXPECT_EQ(runner.queue_cost(job), *kept);
    for (const fs::directory_entry& entry : fs::directory_iterator(fs::path(build) / "costs"))
        EXPECT_EQ(entry.path().filename(), "record.rc") << "a scratch record was left behind";
}

TEST(CostRecord, UsedWhenPresent)
{
    std::string build = test::scratch_dir("spice_queue_record_used");
    write_file(cost_record(build, "rc.short"), "10.5\n");
    Runner runner(queue_options(build, 1));
    EXPECT_EQ(runner.queue_cost(rc_job("rc.short", "1k", 1)), 10.5);
    std::vector<Job> jobs = {rc_job("rc.long", "2k", 2), rc_job("rc.short", "1k", 1)};
    EXPECT_EQ(run_order(runner, jobs), (std::vector<std::string>{"rc.short", "rc.long"}));
}

TEST(CostRecord, MissingFallsBackToTheEstimate)
{
    std::string build = test::scratch_dir("spice_queue_record_missing");
    Runner runner(queue_options(build, 1));
    EXPECT_EQ(runner.queue_cost(rc_job("rc.short", "1k", 1)), 1);
    std::vector<Job> jobs = {rc_job("rc.short", "1k", 1), rc_job("rc.long", "2k", 2)};
    EXPECT_EQ(run_order(runner, jobs), (std::vector<std::string>{"rc.long", "rc.short"}));
}

TEST(CostRecord, GarbledFallsBackToTheEstimate)
{
    std::string build = test::scratch_dir("spice_queue_record_garbled");
    Runner runner(queue_options(build, 1));
    Job job = rc_job("rc.short", "1k", 1);
    for (const char* text : {"", "\n", "abc\n", "10.5 s\n", "10.5x", " 10.5\n", "-1\n", "nan\n", "inf\n", "1e999\n", "10,5\n"}) {
        write_file(cost_record(build, "rc.short"), text);
        EXPECT_EQ(runner.queue_cost(job), 1) << "record \"" << text << "\"";
    }

    write_file(cost_record(build, "rc.short"), "ten\n");
    std::vector<Job> jobs = {rc_job("rc.short", "1k", 1), rc_job("rc.long", "2k", 2)};
    EXPECT_EQ(run_order(runner, jobs), (std::vector<std::string>{"rc.long", "rc.short"}));
}

TEST(CostRecord, ParsesOneNumberOfSeconds)
{
    EXPECT_EQ(parse_cost_record("12.345\n"), 12.345);
    EXPECT_EQ(parse_cost_record("0\n"), 0);
    EXPECT_EQ(parse_cost_record("3"), 3);
    EXPECT_EQ(parse_cost_record("3\r\n"), 3);
    EXPECT_FALSE(parse_cost_record("3\n4\n").has_value());
    EXPECT_FALSE(parse_cost_record("-0.001\n").has_value());
}

// a cheap job that later work waits for goes ahead of a dearer one, with or without its record
TEST(CostRecord, WaitingWorkAddsToTheCost)
{
    std::string build = test::scratch_dir("spice_queue_waiting");
    Runner runner(queue_options(build, 1));
    Job feeder = rc_job("rc.feeder", "1k", 1);
    feeder.waiting = 5;
    EXPECT_EQ(runner.queue_cost(feeder), 6);
    std::vector<Job> jobs = {rc_job("rc.long", "2k", 2), feeder};
    EXPECT_EQ(run_order(runner, jobs), (std::vector<std::string>{"rc.feeder", "rc.long"}));

    write_file(cost_record(build, "rc.feeder"), "0.5\n");
    EXPECT_EQ(runner.queue_cost(feeder), 5.5);
    feeder.waiting = 0;
    EXPECT_EQ(runner.queue_cost(feeder), 0.5);
}

#include "spice/runner.h"
#include "spice/waveform.h"

#include "common/error.h"
#include "common/files.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <future>
#include <iostream>

namespace fs = std::filesystem;

using namespace dd;
using namespace dd::spice;

namespace {

const char* const rc_deck = R"(* rc step
.include values.inc
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out {rval}
c1 out 0 1p
.tran 10p 10n
.control
run
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran {{extra}}
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out)
.endc
.end
)";

// the rc deck, with a second measure that fails when asked to
Job rc_job(const std::string& name, const std::string& resistance, bool failing = false)
{
    std::string extra = failing ? "bad0 when v(out)=7 rise=1" : "top max v(out)";
    Job job;
    job.name = name;
    job.deck = render(rc_deck, {{"extra", extra}}, "rc_deck");
    job.inputs["values.inc"] = ".param rval=" + resistance + "\n";
    job.outputs = {"out.txt"};
    return job;
}

Options quiet(const std::string& build_dir, int workers = 1)
{
    Options options;
    options.build_dir = build_dir;
    options.workers = workers;
    options.progress = false;
    return options;
}

using test::error_of;

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}

TEST(Runner, SecondRunComesFromCache)
{
    std::string build = test::scratch_dir("spice_runner_cache");
    Runner runner(quiet(build));
    Job job = rc_job("rc.1k", "1k");

    Result first = runner.run(job);
    EXPECT_FALSE(first.from_cache);
    EXPECT_EQ(first.job, "rc.1k");
    EXPECT_EQ(first.folder, (fs::path(build) / "cache" / runner.key(job)).string());
    EXPECT_GT(first.wall_seconds, 0);
    EXPECT_NEAR(first.value("delay"), 0.693e-9, 0.1e-9);
    EXPECT_TRUE(file_exists(first.output("deck.sp")));
    EXPECT_TRUE(file_exists(first.output("values.inc")));
    EXPECT_TRUE(file_exists(first.output(".spiceinit")));
    EXPECT_GT(read_wrdata(first.output("out.txt")).time().size(), 100u);

    Result second = runner.run(job);
    EXPECT_TRUE(second.from_cache);
    EXPECT_EQ(second.folder, first.folder);
    EXPECT_EQ(second.user_seconds, 0);
    ASSERT_EQ(second.measures.size(), first.measures.size());
    for (size_t i = 0; i < first.measures.size(); ++i) {
        EXPECT_EQ(second.measures[i].name, first.measures[i].name);
        EXPECT_EQ(second.measures[i].value, first.measures[i].value);
    }
    EXPECT_TRUE(fs::is_empty(fs::path(build) / "runs"));
}

// two runners on one build folder start the same job together; the run lock lets one of them
// simulate and the other read its cache entry
TEST(Runner, SameKeyAtOnceRunsOnce)
{
    std::string build = test::scratch_dir("spice_runner_same_key");
    Job job = rc_job("rc.slow", "1k");
    job.deck = job.deck.replace(job.deck.find(".tran 10p 10n"), 13, ".tran 0.05p 10n");
    Runner first(quiet(build));
    Runner second(quiet(build));

    std::promise<void> go;
    std::shared_future<void> start = go.get_future().share();
    std::vector<std::future<Result>> results;
    for (Runner* runner : {&first, &second})
        results.push_back(std::async(std::launch::async, [&, runner] {
            start.wait();
            return runner->run(job);
        }));
    go.set_value();
    Result one = results[0].get();
    Result other = results[1].get();

    EXPECT_NE(one.from_cache, other.from_cache);
    EXPECT_EQ(one.folder, other.folder);
    EXPECT_EQ(one.value("delay"), other.value("delay"));
    EXPECT_EQ(first.cpu_seconds() == 0, second.cpu_seconds() > 0);
    EXPECT_TRUE(fs::is_regular_file(fs::path(build) / "locks" / first.key(job)));
}

TEST(Runner, RunLockThatCannotBeOpenedFails)
{
    std::string build = test::scratch_dir("spice_runner_lock");
    write_file(build + "/locks", "a file where the lock folder belongs\n");
    Runner runner(quiet(build));
    std::string message = error_of([&] { runner.run(rc_job("rc.1k", "1k")); });
    EXPECT_TRUE(contains(message, "cannot open the run lock")) << message;
}

TEST(Runner, CachePassedByRunsAfreshAndReplacesTheEntry)
{
    std::string build = test::scratch_dir("spice_runner_no_cache");
    Job job = rc_job("rc.1k", "1k");
    Result cached = Runner(quiet(build)).run(job);
    ASSERT_FALSE(cached.from_cache);
    fs::remove(cached.output("out.txt"));

    Options options = quiet(build);
    options.use_cache = false;
    Runner fresh(options);
    for (int run = 0; run < 2; ++run) {
        Result again = fresh.run(job);
        EXPECT_FALSE(again.from_cache);
        EXPECT_GT(again.user_seconds + again.wall_seconds, 0);
        EXPECT_EQ(again.folder, cached.folder);
        EXPECT_TRUE(file_exists(again.output("out.txt")));
        EXPECT_EQ(again.value("delay"), cached.value("delay"));
    }
    EXPECT_TRUE(fs::is_empty(fs::path(build) / "runs"));
}

TEST(Runner, KeyFollowsEveryInput)
{
    std::string build = test::scratch_dir("spice_runner_key");
    Runner runner(quiet(build));
    Job job = rc_job("rc", "1k");
    std::string base = runner.key(job);
    EXPECT_EQ(base.size(), 64u);
    EXPECT_EQ(runner.key(job), base);
    EXPECT_EQ(runner.key(rc_job("another.name", "1k")), base);
    EXPECT_NE(runner.key(rc_job("rc", "1.1k")), base);

    // a file named by absolute path counts with its content
    std::string models = build + "/models.lib";
    write_file(models, "* first\n");
    Job included = job;
    included.inputs["header.spice"] = ".lib " + models + " tt\n";
    std::string first = runner.key(included);
    write_file(models, "* second\n");
    EXPECT_NE(runner.key(included), first);

    fs::remove(models);
    std::string message = error_of([&] { runner.key(included); });
    EXPECT_TRUE(contains(message, models)) << message;
}

TEST(Runner, FailedMeasureIsKeptAndNotCached)
{
    std::string build = test::scratch_dir("spice_runner_failed");
    Runner runner(quiet(build));
    Job job = rc_job("rc.bad", "1k", true);

    std::string message = error_of([&] { runner.run(job); });
    std::string log = (fs::path(build) / "failed" / "rc.bad" / "ngspice.log").string();
    EXPECT_TRUE(contains(message, "rc.bad")) << message;
    EXPECT_TRUE(contains(message, "meas tran bad0 when v(out)=7 rise=1 failed!")) << message;
    EXPECT_TRUE(contains(message, log)) << message;
    EXPECT_TRUE(file_exists(log));
    EXPECT_FALSE(fs::exists(fs::path(build) / "cache" / runner.key(job)));

    // a second failure replaces the kept folder
    EXPECT_THROW(runner.run(job), Error);
    EXPECT_TRUE(file_exists(log));
    EXPECT_TRUE(fs::is_empty(fs::path(build) / "runs"));
}

TEST(Runner, MissingOutputFails)
{
    std::string build = test::scratch_dir("spice_runner_output");
    Runner runner(quiet(build));
    Job job = rc_job("rc.output", "1k");
    job.outputs.push_back("absent.txt");

    std::string message = error_of([&] { runner.run(job); });
    EXPECT_TRUE(contains(message, "absent.txt")) << message;
    EXPECT_FALSE(fs::exists(fs::path(build) / "cache" / runner.key(job)));
}

TEST(Runner, RunAllKeepsJobOrder)
{
    std::string build = test::scratch_dir("spice_runner_all");
    Options options = quiet(build, 3);
    options.progress = true;
    Runner runner(options);
    std::vector<Job> jobs = {rc_job("rc.1k", "1k"), rc_job("rc.bad", "1k", true), rc_job("rc.2k", "2k")};
    testing::internal::CaptureStderr();
    std::vector<Outcome> outcomes = runner.run_all(jobs);
    std::string progress = testing::internal::GetCapturedStderr();

    ASSERT_EQ(outcomes.size(), 3u);
    EXPECT_TRUE(outcomes[0].ok) << outcomes[0].error;
    EXPECT_FALSE(outcomes[1].ok);
    EXPECT_TRUE(contains(outcomes[1].error, "rc.bad")) << outcomes[1].error;
    EXPECT_TRUE(contains(outcomes[1].error, "ngspice.log")) << outcomes[1].error;
    EXPECT_TRUE(outcomes[2].ok) << outcomes[2].error;
    EXPECT_NEAR(outcomes[2].result.value("delay") / outcomes[0].result.value("delay"), 2, 0.1);
    EXPECT_TRUE(contains(progress, "[3/3] ")) << progress;
    EXPECT_TRUE(contains(progress, "] rc.bad: FAILED (Error: measure  bad0  when(WHEN) : out of interval)\n"))
        << progress;

    testing::internal::CaptureStderr();
    outcomes = runner.run_all({jobs[0]});
    progress = testing::internal::GetCapturedStderr();
    EXPECT_TRUE(outcomes[0].result.from_cache);
    EXPECT_EQ(progress, "[1/1] rc.1k: cached\n");
}

TEST(Runner, BadNamesFail)
{
    std::string build = test::scratch_dir("spice_runner_names");
    Runner runner(quiet(build));
    Job job = rc_job("rc", "1k");
    job.inputs["../escape.inc"] = "";
    EXPECT_THROW(runner.run(job), Error);

    Options options = quiet(build);
    options.ngspice = "/nonexistent/ngspice";
    std::string message = error_of([&] { Runner missing(options); });
    EXPECT_TRUE(contains(message, "ngspice not found")) << message;
}

// PATH entries that are not the program: a folder named ngspice and a file without its run bit
struct Decoys {
    std::string folder_dir;
    std::string plain_dir;
};

Decoys make_decoys(const std::string& scratch)
{
    Decoys decoys{scratch + "/folder", scratch + "/plain"};
    fs::create_directories(decoys.folder_dir + "/ngspice");
    fs::create_directories(decoys.plain_dir);
    write_file(decoys.plain_dir + "/ngspice", "#!/bin/sh\necho ngspice-45\n");
    fs::permissions(decoys.plain_dir + "/ngspice", fs::perms::owner_read | fs::perms::owner_write);
    return decoys;
}

// sets PATH for the life of the object
class PathSetting {
public:
    explicit PathSetting(const std::string& value)
    {
        const char* old = std::getenv("PATH");
        had_ = old != nullptr;
        old_ = old ? old : "";
        setenv("PATH", value.c_str(), 1);
    }
    ~PathSetting()
    {
        if (had_)
            setenv("PATH", old_.c_str(), 1);
        else
            unsetenv("PATH");
    }

private:
    bool had_ = false;
    std::string old_;
};

TEST(Runner, PathDecoysAreSkipped)
{
    std::string build = test::scratch_dir("spice_runner_decoys");
    Decoys decoys = make_decoys(build + "/bin");
    const char* path = std::getenv("PATH");
    ASSERT_NE(path, nullptr);

    for (const std::string& first : {decoys.folder_dir, decoys.plain_dir}) {
        PathSetting setting(first + ":" + path);
        Options options = quiet(build);
        options.use_cache = false;
        Runner runner(options);
        Result result = runner.run(rc_job("rc_decoy", "1k"));
        EXPECT_GT(result.value("delay"), 0) << first;
    }
}

TEST(Runner, PathOfDecoysAloneFails)
{
    std::string build = test::scratch_dir("spice_runner_decoys_alone");
    Decoys decoys = make_decoys(build + "/bin");
    for (const std::string& path : {decoys.folder_dir, decoys.plain_dir, decoys.folder_dir + ":" + decoys.plain_dir}) {
        PathSetting setting(path);
        std::string message = error_of([&] { Runner runner(quiet(build)); });
        EXPECT_TRUE(contains(message, "ngspice not found")) << path << ": " << message;
    }
}

// a transient of the kit's 4 mA pad; ngspice must use one core
TEST(Runner, KitTransientUsesOneThread)
{
    std::string antenna = project_root() + "/models/dantenna_tt0.lib";
    std::string antenna_text;
    if (file_exists(antenna)) {
        antenna_text = read_file(antenna);
    } else {
        std::string diodes = read_file(kit_dir() + "/libs.tech/ngspice/models/diodes.lib");
        for (const char* model : {".MODEL darea D", ".MODEL dperim D"}) {
            size_t begin = diodes.find(model);
            ASSERT_NE(begin, std::string::npos) << model;
            std::string line = diodes.substr(begin, diodes.find('\n', begin) - begin);
            size_t tt = line.find("tt=7.009E-007");
            ASSERT_NE(tt, std::string::npos) << line;
            antenna_text += line.replace(tt, 13, "tt=0") + "\n";
        }
    }

    Job job;
    job.name = "out4mA.threads";
    job.inputs["dantenna_tt0.lib"] = antenna_text;
    job.deck = "* out4mA transient\n"
               ".include dantenna_tt0.lib\n"
               ".lib cornerMOSlv.lib mos_tt\n"
               ".lib cornerMOShv.lib mos_tt\n"
               ".lib cornerRES.lib res_typ\n"
               ".lib cornerCAP.lib cap_typ\n"
               ".lib cornerDIO.lib dio_tt\n"
               ".temp 25\n"
               ".global sub!\n"
               ".include " + kit_dir() + "/libs.ref/sg13g2_io/spice/sg13g2_io.spi\n"
               "vsub sub! iovss 0\n"
               "viovdd iovdd 0 3.3\n"
               "viovss iovss 0 0\n"
               "vvdd vdd vss 1.2\n"
               "vvss vss 0 0\n"
               "vc2p c2p vss pwl(0 0 1n 0 1.1n 1.2 16n 1.2 16.1n 0)\n"
               "x1 vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA\n"
               "rl pad 0 50\n"
               ".tran 1p 32n 0 10p\n"
               ".control\n"
               "set num_threads=1\n"
               "run\n"
               "meas tran tr when v(pad)=0.1 rise=1\n"
               ".endc\n"
               ".end\n";

    Runner runner(quiet(test::scratch_dir("spice_runner_kit")));
    Result result = runner.run(job);
    ASSERT_FALSE(result.from_cache);
    std::cout << "kit transient: user " << result.user_seconds << " s, wall " << result.wall_seconds << " s\n";
    RecordProperty("user_seconds", std::to_string(result.user_seconds));
    RecordProperty("wall_seconds", std::to_string(result.wall_seconds));
    EXPECT_GT(result.user_seconds, 0);
    EXPECT_LE(result.user_seconds, 1.2 * result.wall_seconds);
    EXPECT_NEAR(result.value("tr"), 1.9e-9, 0.3e-9);
}

#include "common/error.h"
#include "common/files.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <string>
#include <thread>
#include <vector>

namespace fs = std::filesystem;

using namespace dd;

// several writers of one file at once: no write fails, a reader sees one whole text, and no
// part file is left
TEST(WriteFile, WritersOfOneFileAtOnce)
{
    std::string folder = test::scratch_dir("common_write_file");
    std::string path = folder + "/model.ibs";
    std::vector<std::string> texts;
    for (int writer = 0; writer < 6; ++writer)
        texts.push_back(std::string(1000 + 997 * writer, char('a' + writer)) + "\n");

    std::vector<std::thread> threads;
    std::vector<int> failures(texts.size(), 0);
    for (std::size_t writer = 0; writer < texts.size(); ++writer)
        threads.emplace_back([&, writer] {
            for (int round = 0; round < 200; ++round) {
                try {
                    write_file(path, texts[writer]);
                } catch (const std::exception&) {
                    ++failures[writer];
                }
            }
        });
    int wrong_reads = 0;
    for (int read = 0; read < 200; ++read) {
        if (!file_exists(path))
            continue;
        std::string seen = read_file(path);
        if (std::find(texts.begin(), texts.end(), seen) == texts.end())
            ++wrong_reads;
    }
    for (std::thread& thread : threads)
        thread.join();

    for (std::size_t writer = 0; writer < texts.size(); ++writer)
        EXPECT_EQ(failures[writer], 0) << "writer " << writer;
    EXPECT_EQ(wrong_reads, 0);
    EXPECT_NE(std::find(texts.begin(), texts.end(), read_file(path)), texts.end());
    for (const auto& entry : fs::directory_iterator(folder))
        EXPECT_EQ(entry.path().filename(), "model.ibs") << entry.path();
}

TEST(WriteFile, FolderThatIsAFileFails)
{
    std::string folder = test::scratch_dir("common_write_file_blocked");
    write_file(folder + "/models", "a file where the folder belongs\n");
    EXPECT_ANY_THROW(write_file(folder + "/models/pad.ibs", "text\n"));
    EXPECT_THROW(read_file(folder + "/models/pad.ibs"), Error);
}

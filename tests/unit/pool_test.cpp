// ----------------------------------------------------------------------------
// pool_test.cpp  ngspice job pool on small RC decks
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/pool.h"
#include "source_root.h"

namespace loadmodel::spice {
namespace {

namespace fs = std::filesystem;

const std::string sky130_init = "set ngbehavior=hsa\n";

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string read_deck(const std::string& name) {
  return read_text(source_root() / "tests/cases/pool" / name);
}

bool has_line(const std::string& text, const std::string& wanted) {
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line))
    if (line == wanted) return true;
  return false;
}

Job sky130_job(const std::string& name, const std::string& deck, std::vector<std::string> points) {
  return Job{"sky130A", name, deck, sky130_init, {}, std::move(points)};
}

// ---- fixture ---------------------------------------------------------------

class PoolTest : public ::testing::Test {
 protected:
  void SetUp() override {
    const std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    root_ = fs::temp_directory_path() / ("loadmodel-pool-" + std::to_string(getpid()) + "-" + test);
    fs::remove_all(root_);
  }
  void TearDown() override { fs::remove_all(root_); }

  std::string run_failure(const std::vector<Job>& jobs, const Pool& pool) {
    try {
      pool.run(jobs);
    } catch (const std::runtime_error& error) {
      return error.what();
    }
    ADD_FAILURE() << "run did not throw";
    return "";
  }

  fs::path root_;
};

// ---- two kits in one pool --------------------------------------------------

TEST_F(PoolTest, EachKitKeepsItsOwnStartupFile) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT must be set for this test";
  const std::string ihp_init = read_text(fs::path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit");
  ASSERT_FALSE(ihp_init.empty());

  const std::string deck = read_deck("rc_delay.sp");
  const std::vector<Job> jobs = {
      sky130_job("rc-sky130A", deck, {"p0", "p1"}),
      Job{"ihp-sg13g2", "rc-ihp-sg13g2", deck, ihp_init,
          {{"PDK", "ihp-sg13g2"}, {"PDK_ROOT", pdk_root}}, {"p0", "p1"}},
  };
  const Pool pool(root_);
  const std::vector<JobResult> results = pool.run(jobs);

  ASSERT_EQ(results.size(), 2u);
  for (const JobResult& result : results) {
    SCOPED_TRACE(result.name);
    EXPECT_GT(result.points.at("p0").at("t"), 0.0);
    EXPECT_GT(result.points.at("p1").at("t"), 0.0);
  }

  // start-up files per kit
  const std::map<std::string, std::string> own = {{"sky130A", sky130_init}, {"ihp-sg13g2", ihp_init}};
  for (const auto& [kit, init] : own) {
    SCOPED_TRACE(kit);
    int startup_files = 0;
    for (const auto& entry : fs::recursive_directory_iterator(root_ / kit)) {
      if (!entry.is_regular_file()) continue;
      const std::string text = read_text(entry.path());
      if (entry.path().filename() == ".spiceinit") {
        ++startup_files;
        EXPECT_EQ(text, init) << entry.path();
        EXPECT_EQ(entry.path().parent_path().parent_path(), root_ / kit);
      }
      if (kit == "sky130A") {
        EXPECT_EQ(text.find("osdi"), std::string::npos) << entry.path();
      } else {
        EXPECT_FALSE(has_line(text, "set ngbehavior=hsa")) << entry.path();
      }
    }
    EXPECT_GE(startup_files, 1);
  }
  int kit_folders = 0;
  for (const auto& entry : fs::directory_iterator(root_)) {
    EXPECT_TRUE(own.count(entry.path().filename().string())) << entry.path();
    ++kit_folders;
  }
  EXPECT_EQ(kit_folders, 2);

  // ngspice reports the compatibility mode each start-up file chose
  EXPECT_NE(read_text(results[0].log_path).find("Compatibility modes selected: hs a"), std::string::npos);
  EXPECT_NE(read_text(results[1].log_path).find("No compatibility mode selected"), std::string::npos);
}

// ---- failures --------------------------------------------------------------

TEST_F(PoolTest, FailedMeasurementThrows) {
  const Pool pool(root_);
  const std::string message =
      run_failure({sky130_job("rc-bad-level", read_deck("failed_measure.sp"), {"p0"})}, pool);
  EXPECT_EQ(message.rfind("rc-bad-level: ", 0), 0u) << message;
  EXPECT_NE(message.find("point p0: measurement bad failed"), std::string::npos) << message;
  EXPECT_NE(message.find((root_ / "sky130A/worker-0/rc-bad-level.log").string()), std::string::npos) << message;
}

TEST_F(PoolTest, UnknownSubcircuitThrows) {
  const Pool pool(root_);
  const std::string message = run_failure({sky130_job("inv-no-cells", read_deck("unknown_subckt.sp"), {"p0"})}, pool);
  EXPECT_EQ(message.rfind("inv-no-cells: ", 0), 0u) << message;
  EXPECT_NE(message.find("exited with status 1"), std::string::npos) << message;
  EXPECT_NE(message.find("inv-no-cells.log"), std::string::npos) << message;
}

TEST_F(PoolTest, FirstFailureInJobOrderIsReported) {
  const Pool pool(root_, 2);
  const std::string good = read_deck("rc_delay.sp");
  const std::string message = run_failure({sky130_job("rc-good", good, {"p0", "p1"}),
                                           sky130_job("rc-no-p2", good, {"p0", "p1", "p2"}),
                                           sky130_job("rc-no-p3", good, {"p0", "p1", "p3"})},
                                          pool);
  EXPECT_EQ(message.rfind("rc-no-p2: ", 0), 0u) << message;
  EXPECT_NE(message.find("point p2: missing"), std::string::npos) << message;
}

TEST_F(PoolTest, MissingProgramThrows) {
  const Pool pool(root_, 2, (root_ / "bin/ngspice").string());
  const std::string message = run_failure({sky130_job("rc-no-program", read_deck("rc_delay.sp"), {"p0", "p1"})}, pool);
  EXPECT_EQ(message.rfind("rc-no-program: cannot start", 0), 0u) << message;
  EXPECT_NE(message.find("rc-no-program.log"), std::string::npos) << message;
}

TEST_F(PoolTest, DuplicateJobNamesRejected) {
  const Pool pool(root_);
  const std::string deck = read_deck("rc_delay.sp");
  EXPECT_THROW(pool.run({sky130_job("rc", deck, {"p0", "p1"}), sky130_job("rc", deck, {"p0", "p1"})}),
               std::invalid_argument);
  EXPECT_FALSE(fs::exists(root_));
}

// ---- several jobs on two workers -------------------------------------------

TEST_F(PoolTest, JobsComeBackInOrder) {
  const std::string deck = read_deck("rc_delay.sp");
  const std::vector<int> kilohms = {1, 2, 4, 8};
  std::vector<Job> jobs;
  for (int value : kilohms) {
    std::string text = deck;
    text.replace(text.find("res=1k"), 6, "res=" + std::to_string(value) + "k");
    jobs.push_back(sky130_job("rc-" + std::to_string(value) + "k", text, {"p0", "p1"}));
  }

  std::vector<std::pair<std::size_t, std::size_t>> reports;
  const Pool pool(root_, 2);
  const std::vector<JobResult> results =
      pool.run(jobs, [&](std::size_t done, std::size_t planned) { reports.emplace_back(done, planned); });

  // A 50 % delay of an RC driven by a fast edge is close to RC ln 2 (10 fF load).
  ASSERT_EQ(results.size(), jobs.size());
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    SCOPED_TRACE(jobs[i].name);
    EXPECT_EQ(results[i].name, jobs[i].name);
    EXPECT_EQ(results[i].log_path.filename(), jobs[i].name + ".log");
    const double expected = kilohms[i] * 1e3 * 10e-15 * std::log(2.0);
    EXPECT_NEAR(results[i].points.at("p0").at("t"), expected, 0.1 * expected);
    EXPECT_NEAR(results[i].points.at("p1").at("t"), expected, 0.1 * expected);
  }

  ASSERT_EQ(reports.size(), jobs.size());
  for (std::size_t i = 0; i < reports.size(); ++i) {
    EXPECT_EQ(reports[i].first, 2 * (i + 1));
    EXPECT_EQ(reports[i].second, 8u);
  }
}

}  // namespace
}  // namespace loadmodel::spice

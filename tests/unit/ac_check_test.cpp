// ----------------------------------------------------------------------------
// ac_check_test.cpp  ngspice AC check of realised H'(s) subcircuits
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <complex>
#include <filesystem>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "rc/moments.h"
#include "rc/spef.h"
#include "rc/tree.h"
#include "reduce/ac_check.h"
#include "reduce/transfer.h"
#include "source_root.h"

namespace loadmodel::reduce {
namespace {

namespace fs = std::filesystem;
const fs::path root = source_root();
constexpr double pi = 3.14159265358979323846;

// m1..m3 of (1 + b1 s) / (1 + a1 s + a2 s^2)
rc::TransferMoments series(double a1, double a2, double b1) {
  const double m1 = b1 - a1;
  const double m2 = -a1 * m1 - a2;
  return {m1, m2, -a1 * m2 - a2 * m1};
}

Transfer fitted(const rc::TransferMoments& moments, TransferForm form) {
  const TransferFit fit = fit_transfer(moments);
  if (!fit.accepted || fit.model.form != form) throw std::runtime_error("unexpected fit: " + fit.reason());
  return fit.model;
}

// One transfer of each form, in units of 100 ps, as in the subcircuit tests
std::vector<NamedTransfer> four_transfers() {
  const double t = 100e-12;
  return {
      {"one_pole", fitted({-t, t * t, -t * t * t}, TransferForm::one_pole)},
      {"real_pair", fitted(series(1.2 * t, 0.2 * t * t, 0.1 * t), TransferForm::two_pole_one_zero)},
      {"complex_pair", fitted(series(t, 0.5 * t * t, 0.2 * t), TransferForm::two_pole_one_zero)},
      {"all_pole", fitted({-t, 0.8 * t * t, -t * t * t}, TransferForm::two_pole)},
  };
}

// ---- fixture ---------------------------------------------------------------

class AcCheckRun : public ::testing::Test {
 protected:
  void SetUp() override {
    const std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    run_root_ = fs::temp_directory_path() / ("loadmodel-ac-" + std::to_string(getpid()) + "-" + test);
    fs::remove_all(run_root_);
  }
  void TearDown() override { fs::remove_all(run_root_); }

  fs::path run_root_;
};

// ---- ngspice runs ----------------------------------------------------------

TEST_F(AcCheckRun, FourFormsPass) {
  const auto transfers = four_transfers();
  const auto checks = run_ac_check(root, run_root_, transfers);
  ASSERT_EQ(checks.size(), transfers.size());
  for (std::size_t i = 0; i < checks.size(); ++i) {
    SCOPED_TRACE(transfers[i].name);
    EXPECT_EQ(checks[i].name, transfers[i].name);
    EXPECT_TRUE(checks[i].problem.empty()) << checks[i].problem;
    EXPECT_TRUE(checks[i].passed);
    EXPECT_LE(checks[i].worst_error, ac_error_limit);
    EXPECT_GT(checks[i].seconds, 0);
    std::cout << "  " << checks[i].name << ": worst " << checks[i].worst_error << " at " << checks[i].worst_frequency
              << " Hz, " << checks[i].seconds << " s\n";
  }

  std::ostringstream report;
  EXPECT_EQ(report_ac_check(checks, report), 0) << report.str();
  EXPECT_NE(report.str().find("ac_worst_relative = "), std::string::npos) << report.str();
}

// Every accepted H'(s) of the committed nets, each load pin taken as 2 fF
// because the check concerns the realisation, not the pin.
TEST_F(AcCheckRun, CommittedNetsPass) {
  std::vector<NamedTransfer> transfers;
  std::size_t rejected = 0;
  for (const char* set : {"tuning", "unseen", "draws"})
    for (const char* kit : {"sky130A", "ihp-sg13g2"})
      for (const auto& file : fs::directory_iterator(root / "tests/cases/nets" / set / kit)) {
        if (file.path().extension() != ".spef") continue;
        const auto spef = rc::read_spef(file.path());
        const auto tree = rc::build_tree(spef.nets.at(0), spef.delimiter, file.path().string());
        const auto moments = rc::compute_moments(tree, std::vector<double>(tree.loads.size(), 2e-15));
        for (std::size_t k = 0; k < moments.loads.size(); ++k) {
          const TransferFit fit = fit_transfer(moments.loads[k]);
          if (!fit.accepted) {
            ++rejected;
            continue;
          }
          std::string name = std::string(set) + "_" + kit + "_" + file.path().stem().string() + "_" + std::to_string(k);
          for (char& c : name)
            if (c == '-') c = '_';
          transfers.push_back({name, fit.model});
        }
      }
  ASSERT_GE(transfers.size(), 40u);

  const auto checks = run_ac_check(root, run_root_, transfers);
  std::ostringstream report;
  EXPECT_EQ(report_ac_check(checks, report), 0) << report.str();
  double seconds = 0;
  for (const AcCheck& check : checks) seconds += check.seconds;
  std::cout << "  " << checks.size() << " subcircuits, " << rejected << " pins without a fit, "
            << seconds / checks.size() << " s each\n  " << report.str().substr(report.str().find("ac_worst_relative"));
}

// A value echoed with six digits alone would leave errors near 1e-6, so a
// clean realisation well below that shows the rest of each value arrives.
TEST_F(AcCheckRun, EchoedValuesCarryMoreThanSixDigits) {
  for (const AcCheck& check : run_ac_check(root, run_root_, four_transfers())) {
    ASSERT_TRUE(check.problem.empty()) << check.problem;
    EXPECT_LT(check.worst_error, 1e-9) << check.name;
  }
}

// The response comes from the coefficients a1, a2 and b1, which the scratch
// copy keeps, so only the realisation moves with the first section's gain.
TEST_F(AcCheckRun, AlteredGainFails) {
  std::vector<NamedTransfer> altered = four_transfers();
  for (auto& entry : altered) entry.transfer.sections[0].gain += 1e-3;

  const auto checks = run_ac_check(root, run_root_, altered);
  ASSERT_EQ(checks.size(), altered.size());
  for (const AcCheck& check : checks) {
    EXPECT_TRUE(check.problem.empty()) << check.problem;
    EXPECT_FALSE(check.passed) << check.name << " " << check.worst_error;
    EXPECT_GT(check.worst_error, ac_error_limit) << check.name;
    std::cout << "  altered " << check.name << ": worst " << check.worst_error << "\n";
  }
  std::ostringstream report;
  EXPECT_EQ(report_ac_check(checks, report), 1) << report.str();
}

TEST_F(AcCheckRun, GarbledResultFails) {
  const auto checks = run_ac_check(root, run_root_, {four_transfers()[0]},
                                   (root / "tests/cases/ac_check/garbled_ngspice.sh").string());
  ASSERT_EQ(checks.size(), 1u);
  EXPECT_FALSE(checks[0].passed);
  EXPECT_NE(checks[0].problem.find("garbled"), std::string::npos) << checks[0].problem;
  EXPECT_TRUE(std::isinf(checks[0].worst_error));
}

TEST_F(AcCheckRun, MissingResultFails) {
  const auto checks = run_ac_check(root, run_root_, {four_transfers()[0]},
                                   (root / "tests/cases/ac_check/missing_ngspice.sh").string());
  ASSERT_EQ(checks.size(), 1u);
  EXPECT_FALSE(checks[0].passed);
  EXPECT_NE(checks[0].problem.find("point f2: missing"), std::string::npos) << checks[0].problem;
}

TEST_F(AcCheckRun, FailedRunFailsOnlyItsOwnSubcircuit) {
  const auto transfers = four_transfers();
  auto checks = run_ac_check(root, run_root_, {transfers[0], transfers[1]}, "false");
  ASSERT_EQ(checks.size(), 2u);
  for (const AcCheck& check : checks) {
    EXPECT_FALSE(check.passed);
    EXPECT_NE(check.problem.find("exited with status 1"), std::string::npos) << check.problem;
  }

  // a subcircuit that cannot be written fails, the next one still runs
  NamedTransfer broken = transfers[0];
  broken.transfer.sections[0].capacitance = -1e-15;
  checks = run_ac_check(root, run_root_, {broken, transfers[1], transfers[1]});
  ASSERT_EQ(checks.size(), 3u);
  EXPECT_FALSE(checks[0].passed);
  EXPECT_NE(checks[0].problem.find("not positive"), std::string::npos) << checks[0].problem;
  EXPECT_TRUE(checks[1].passed) << checks[1].problem;
  EXPECT_FALSE(checks[2].passed);
  EXPECT_NE(checks[2].problem.find("name used twice"), std::string::npos) << checks[2].problem;

  std::ostringstream report;
  EXPECT_EQ(report_ac_check(checks, report), 1);
  EXPECT_NE(report.str().find("ac_worst_relative = inf"), std::string::npos) << report.str();
}

// ---- judge -----------------------------------------------------------------

// Points that ngspice would print for a response off by the given relative
// errors, in a direction that is neither real nor imaginary
std::map<std::string, spice::PointResult> points_with(const Transfer& transfer, const std::array<double, 3>& errors) {
  const auto frequencies = ac_frequencies(transfer);
  std::map<std::string, spice::PointResult> points;
  for (std::size_t i = 0; i < 3; ++i) {
    const std::complex<double> fitted = transfer.response({0, 2 * pi * frequencies[i]});
    const std::complex<double> simulated = fitted + errors[i] * std::abs(fitted) * std::polar(1.0, 0.7);
    points["f" + std::to_string(i)] = {{"frequency", frequencies[i]}, {"frequency_rest", 0},
                                       {"real", simulated.real()},    {"real_rest", 0},
                                       {"imag", simulated.imag()},    {"imag_rest", 0}};
  }
  return points;
}

TEST(AcJudge, FrequenciesSitBelowTheFirstPole) {
  for (const auto& entry : four_transfers()) {
    double least = std::numeric_limits<double>::infinity();
    for (const auto& pole : entry.transfer.poles) least = std::min(least, std::abs(pole));
    const auto frequencies = ac_frequencies(entry.transfer);
    EXPECT_NEAR(frequencies[0], 0.1 * least / (2 * pi), 1e-9 * frequencies[0]) << entry.name;
    EXPECT_NEAR(frequencies[1], 0.5 * least / (2 * pi), 1e-9 * frequencies[1]) << entry.name;
    EXPECT_NEAR(frequencies[2], 0.9 * least / (2 * pi), 1e-9 * frequencies[2]) << entry.name;
  }
  Transfer empty;
  EXPECT_THROW(ac_frequencies(empty), std::runtime_error);
}

TEST(AcJudge, LimitOnBothSides) {
  const Transfer transfer = four_transfers()[2].transfer;
  const AcCheck over = judge_ac("over", transfer, points_with(transfer, {0, 1.001e-4, 0}));
  EXPECT_TRUE(over.problem.empty()) << over.problem;
  EXPECT_FALSE(over.passed);
  EXPECT_NEAR(over.worst_error, 1.001e-4, 1e-9);

  const AcCheck under = judge_ac("under", transfer, points_with(transfer, {0, 0.999e-4, 0}));
  EXPECT_TRUE(under.passed);
  EXPECT_NEAR(under.worst_error, 0.999e-4, 1e-9);
}

TEST(AcJudge, WorstInBothOrders) {
  const Transfer transfer = four_transfers()[1].transfer;
  const auto frequencies = ac_frequencies(transfer);

  const AcCheck rising = judge_ac("rising", transfer, points_with(transfer, {1e-6, 2e-6, 3e-6}));
  EXPECT_NEAR(rising.worst_error, 3e-6, 1e-11);
  EXPECT_DOUBLE_EQ(rising.worst_frequency, frequencies[2]);

  const AcCheck falling = judge_ac("falling", transfer, points_with(transfer, {3e-6, 2e-6, 1e-6}));
  EXPECT_NEAR(falling.worst_error, 3e-6, 1e-11);
  EXPECT_DOUBLE_EQ(falling.worst_frequency, frequencies[0]);
}

TEST(AcJudge, RestOfEachValueCounts) {
  const Transfer transfer = four_transfers()[0].transfer;
  auto points = points_with(transfer, {0, 0, 0});
  points["f1"]["real_rest"] = 2e-4;
  const AcCheck check = judge_ac("rest", transfer, points);
  EXPECT_FALSE(check.passed);
  EXPECT_NEAR(check.worst_error * std::abs(transfer.response({0, 2 * pi * ac_frequencies(transfer)[1]})), 2e-4, 1e-12);
}

TEST(AcJudge, MissingOrStrayFiguresFail) {
  const Transfer transfer = four_transfers()[0].transfer;

  auto points = points_with(transfer, {0, 0, 0});
  points.erase("f2");
  AcCheck check = judge_ac("no_point", transfer, points);
  EXPECT_FALSE(check.passed);
  EXPECT_NE(check.problem.find("f2 is missing"), std::string::npos) << check.problem;
  EXPECT_TRUE(std::isinf(check.worst_error));

  points = points_with(transfer, {0, 0, 0});
  points["f0"].erase("imag_rest");
  check = judge_ac("no_field", transfer, points);
  EXPECT_FALSE(check.passed);
  EXPECT_NE(check.problem.find("no imag_rest"), std::string::npos) << check.problem;

  // a frequency just past the 1e-6 match, and one just inside it
  points = points_with(transfer, {0, 0, 0});
  points["f1"]["frequency_rest"] = 1.01e-6 * points["f1"]["frequency"];
  check = judge_ac("moved", transfer, points);
  EXPECT_FALSE(check.passed);
  EXPECT_NE(check.problem.find("planned"), std::string::npos) << check.problem;
  points["f1"]["frequency_rest"] = 0.99e-6 * points["f1"]["frequency"];
  EXPECT_TRUE(judge_ac("inside", transfer, points).passed);

  EXPECT_FALSE(judge_ac("none", transfer, {}).passed);
}

// ---- report ----------------------------------------------------------------

AcCheck ran(const std::string& name, double error) {
  AcCheck check;
  check.name = name;
  check.worst_error = error;
  check.worst_frequency = 1e9;
  check.passed = error <= ac_error_limit;
  check.seconds = 0.01;
  return check;
}

TEST(AcReport, EmptyListFails) {
  std::ostringstream out;
  EXPECT_EQ(report_ac_check({}, out), 1);
  EXPECT_NE(out.str().find("no subcircuits"), std::string::npos);
}

TEST(AcReport, WorstInBothOrders) {
  std::ostringstream first, second;
  EXPECT_EQ(report_ac_check({ran("a", 2e-5), ran("b", 5e-5)}, first), 0);
  EXPECT_NE(first.str().find("ac_worst_relative = 5e-05"), std::string::npos) << first.str();
  EXPECT_EQ(report_ac_check({ran("b", 5e-5), ran("a", 2e-5)}, second), 0);
  EXPECT_NE(second.str().find("ac_worst_relative = 5e-05"), std::string::npos) << second.str();
}

TEST(AcReport, OneMissFails) {
  std::ostringstream out;
  EXPECT_EQ(report_ac_check({ran("a", 2e-5), ran("b", 1.001e-4), ran("c", 3e-5)}, out), 1);
  EXPECT_NE(out.str().find("b  relative 0.0001 at 1e+09 Hz  FAIL"), std::string::npos) << out.str();
  EXPECT_NE(out.str().find("ac_worst_relative = 0.0001"), std::string::npos) << out.str();
}

}  // namespace
}  // namespace loadmodel::reduce

// ----------------------------------------------------------------------------
// reduced_check_test.cpp  OpenSTA driver delay, reduced against detailed net
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "sta/reduced_check.h"
#include "source_root.h"

namespace loadmodel::sta {
namespace {

namespace fs = std::filesystem;

const fs::path source = source_root();
const fs::path script = source / "sta/driver_delay.tcl";
const fs::path sky130_liberty = source / "liberty/sky130A/tt_025C_1v80.lib";
const fs::path scratch = fs::temp_directory_path() / ("loadmodel-reduced-check-" + std::to_string(getpid()));
const double nan = std::numeric_limits<double>::quiet_NaN();

// Output of sta/driver_delay.tcl as OpenSTA 3.1.0 prints it, delays in ps
std::string output(const std::string& rise, const std::string& fall) {
  return "arc driver/A -> driver/X combinational\nRESULT point=driver rise=" + rise + " fall=" + fall + "\n";
}

std::string error_of(const std::string& text) {
  try {
    parse_driver_delay(text, "unit.log");
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// ---- parser ----------------------------------------------------------------

TEST(DriverDelay, CleanOutputIsRead) {
  const auto delay = parse_driver_delay(output("295.565887", "150.947800"), "unit.log");
  EXPECT_NEAR(delay.rise, 295.565887e-12, 1e-21);
  EXPECT_NEAR(delay.fall, 150.9478e-12, 1e-21);
}

TEST(DriverDelay, MissingOrGarbledOutputThrows) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"", "point driver: missing from the log"},
      {"arc driver/A -> driver/X combinational\n", "point driver: missing from the log"},
      {output("295.5x", "150.9"), "garbled RESULT"},
      {output("-INF", "150.9"), "garbled RESULT"},
      {output("295.5", ""), "measurement fall failed"},
      {output("295.5", "150.9") + output("295.5", "150.9"), "printed twice"},
      {"RESULT point=driver rise=295.5\n", "lacks the rise or fall delay"},
      {"RESULT point=driver rise=295.5 fall=150.9 slew=3\n", "unexpected figure slew"},
      {output("0.000000", "0.000000"), "delay 0 ps is not positive"},
      {output("-1", "150.9"), "not positive"},
      {"RESULT point=load rise=1 fall=1\n", "point load: not expected"},
      {"Warning 1647: unit.spef line 28, pin driver:Y not found.\n" + output("295.5", "150.9"), "Warning 1647"},
      {"Error: driver/X has 0 cell arcs into it, not one\n", "1 OpenSTA warning or error lines"},
  };
  for (const auto& [text, expected] : cases) {
    const std::string message = error_of(text);
    EXPECT_TRUE(contains(message, expected)) << "'" << text << "': expected '" << expected << "' in: " << message;
    EXPECT_TRUE(contains(message, "unit.log")) << message;
  }
}

// ---- limit -----------------------------------------------------------------

TEST(ReducedCompare, RisingEdgeJustPastTheLimitFailsOnBothSides) {
  for (const auto& [reduced, pass] : {std::pair<const char*, bool>{"102.010", false},
                                      std::pair<const char*, bool>{"101.990", true},
                                      std::pair<const char*, bool>{"97.990", false},
                                      std::pair<const char*, bool>{"98.010", true}}) {
    const auto comparison = compare_driver_delays(output("100", "80"), output(reduced, "80"), "full.log", "reduced.log");
    EXPECT_EQ(comparison.passed(), pass) << reduced << ": " << comparison.reason();
    EXPECT_NEAR(comparison.rise_error, std::stod(reduced) / 100 - 1, 1e-12) << reduced;
    EXPECT_EQ(comparison.fall_error, 0.0);
    if (!pass) {
      EXPECT_TRUE(contains(comparison.reason(), "rising edge differs by")) << comparison.reason();
    }
  }
}

// OpenSTA 3.1.0 times the falling edge of an *R_NET without the net, so that
// edge is reported and not gated.
TEST(ReducedCompare, FallingEdgeIsNotGated) {
  const auto comparison = compare_driver_delays(output("295.565887", "150.947800"), output("295.565948", "110.912621"),
                                                "full.log", "reduced.log");
  EXPECT_TRUE(comparison.passed()) << comparison.reason();
  EXPECT_NEAR(comparison.fall_error, 110.912621 / 150.9478 - 1, 1e-9);
}

TEST(ReducedCompare, EitherRunMissingFails) {
  const auto full = compare_driver_delays("", output("100", "80"), "full.log", "reduced.log");
  EXPECT_FALSE(full.passed());
  EXPECT_TRUE(contains(full.reason(), "detailed run: ")) << full.reason();
  EXPECT_TRUE(contains(full.reason(), "full.log")) << full.reason();
  EXPECT_TRUE(std::isnan(full.rise_error));

  const auto reduced = compare_driver_delays(output("100", "80"), output("1OO", "80"), "full.log", "reduced.log");
  EXPECT_FALSE(reduced.passed());
  EXPECT_TRUE(contains(reduced.reason(), "reduced run: ")) << reduced.reason();
}

// ---- worst -----------------------------------------------------------------

TEST(ReducedWorst, LargestMagnitudeInEitherOrder) {
  EXPECT_EQ(worst_error({0.010, -0.030}), 1u);
  EXPECT_EQ(worst_error({-0.030, 0.010}), 0u);
  EXPECT_EQ(worst_error({0.030, -0.010}), 0u);
  EXPECT_EQ(worst_error({-0.010, 0.030}), 1u);
  EXPECT_EQ(worst_error({0.02, -0.02}), 0u);
}

TEST(ReducedWorst, RunsThatFailedArePassedOver) {
  EXPECT_EQ(worst_error({nan, 0.001}), 1u);
  EXPECT_EQ(worst_error({0.001, nan}), 0u);
  EXPECT_EQ(worst_error({nan, nan}), 2u);
  EXPECT_EQ(worst_error({}), 0u);
}

// ---- sta runs --------------------------------------------------------------

TEST(ReducedCheck, CommittedFarHeavyNetPasses) {
  std::ostringstream out;
  const int status = report_reduced_checks({source / "tests/cases/nets/tuning/sky130A/far_heavy_1.spef"}, sky130_liberty,
                                           script, scratch / "good", "loadmodel verify reduced unit", out);
  EXPECT_EQ(status, 0) << out.str();
  EXPECT_TRUE(contains(out.str(), "far_heavy_1.spef  rise  D_NET  295.6109 ps  R_NET  295.6137 ps")) << out.str();
  EXPECT_TRUE(contains(out.str(), "verify reduced: pass, 1 of 1 nets within 2% on the rising edge")) << out.str();

  // the written folder holds the reduced SPEF with its Verilog
  fs::path written;
  for (const auto& entry : fs::recursive_directory_iterator(scratch / "good"))
    if (entry.path().filename() == "far_heavy_1.spef") written = entry.path();
  ASSERT_FALSE(written.empty());
  EXPECT_TRUE(fs::is_regular_file(written.parent_path() / "far_heavy_1.v"));
  fs::remove_all(scratch / "good");
}

TEST(ReducedCheck, MissingStaFails) {
  std::ostringstream out;
  const int status = report_reduced_checks({source / "tests/cases/nets/tuning/sky130A/far_heavy_1.spef"}, sky130_liberty,
                                           script, scratch / "no_sta", "unit", out, "loadmodel-no-such-sta");
  fs::remove_all(scratch / "no_sta");
  EXPECT_EQ(status, 1) << out.str();
  EXPECT_TRUE(contains(out.str(), "cannot start loadmodel-no-such-sta")) << out.str();
  EXPECT_TRUE(contains(out.str(), "verify reduced: FAIL, 0 of 1 nets")) << out.str();
}

TEST(ReducedCheck, MissingVerilogFails) {
  fs::create_directories(scratch / "input");
  fs::copy_file(source / "tests/cases/nets/tuning/sky130A/far_heavy_1.spef", scratch / "input/far_heavy_1.spef",
                fs::copy_options::overwrite_existing);
  std::ostringstream out;
  const int status = report_reduced_checks({scratch / "input"}, sky130_liberty, script, scratch / "out", "unit", out);
  fs::remove_all(scratch);
  EXPECT_EQ(status, 1) << out.str();
  EXPECT_TRUE(contains(out.str(), "no Verilog")) << out.str();
}

TEST(ReducedCheck, MissingLibertyOrNetsFail) {
  std::ostringstream no_liberty;
  EXPECT_EQ(report_reduced_checks({source / "tests/cases/nets/tuning/sky130A/far_heavy_1.spef"},
                                  source / "liberty/nokit/typical.lib", script, scratch / "out", "unit", no_liberty),
            1);
  EXPECT_TRUE(contains(no_liberty.str(), "verify reduced: FAIL")) << no_liberty.str();

  std::ostringstream no_nets;
  EXPECT_EQ(report_reduced_checks({source / "tests/cases/sta/no_such.spef"}, sky130_liberty, script, scratch / "out",
                                  "unit", no_nets),
            1);
  EXPECT_TRUE(contains(no_nets.str(), "verify reduced: FAIL, no net found")) << no_nets.str();
  fs::remove_all(scratch);
}

// A file that already holds an *R_NET is not a full net.
TEST(ReducedCheck, ReducedInputFails) {
  std::ostringstream out;
  const int status = report_reduced_checks({source / "tests/cases/sta/reduced_far_heavy.spef"}, sky130_liberty, script,
                                           scratch / "out", "unit", out);
  fs::remove_all(scratch);
  EXPECT_EQ(status, 1) << out.str();
  EXPECT_TRUE(contains(out.str(), "already holds reduced net route")) << out.str();
}

}  // namespace
}  // namespace loadmodel::sta

// ----------------------------------------------------------------------------
// result_test.cpp  RESULT parser on written ngspice logs
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/result.h"
#include "source_root.h"

namespace loadmodel::spice {
namespace {

const std::string deck = "nldm-w0";
const std::string log_path = "build/run/sky130A/worker-0/nldm-w0.log";
const std::vector<std::string> three_points = {"p1", "p2", "p3"};

std::string read_case(const std::string& name) {
  const std::string path = source_root().string() + "/tests/cases/logs/" + name;
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("missing test input " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// Runs the parser, expecting it to throw, and returns the message.
std::string failure(const std::string& text, const std::vector<std::string>& points = three_points) {
  try {
    parse_results(text, points, deck, log_path);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << "no error for log:\n" << text;
  return "";
}

void expect_names(const std::string& message, const std::vector<std::string>& parts) {
  EXPECT_EQ(message.rfind(deck + ": ", 0), 0u) << message;
  EXPECT_NE(message.find(log_path), std::string::npos) << message;
  for (const std::string& part : parts) EXPECT_NE(message.find(part), std::string::npos) << part << " in " << message;
}

// ---- good logs -------------------------------------------------------------

TEST(Result, GoodLogThreePoints) {
  const auto results = parse_results(read_case("good.log"), three_points, deck, log_path);
  ASSERT_EQ(results.size(), 3u);
  EXPECT_DOUBLE_EQ(results.at("p1").at("tf"), 4.92014e-11);
  EXPECT_DOUBLE_EQ(results.at("p1").at("tr"), 9.85061e-11);
  EXPECT_DOUBLE_EQ(results.at("p2").at("tf"), 6.11321e-11);
  EXPECT_DOUBLE_EQ(results.at("p2").at("tr"), 1.20447e-10);
  EXPECT_DOUBLE_EQ(results.at("p3").at("tf"), 8.00774e-11);
  EXPECT_DOUBLE_EQ(results.at("p3").at("tr"), 1.55126e-10);
  EXPECT_EQ(results.at("p3").size(), 2u);
}

TEST(Result, CarriageReturnsAndWarningsAccepted) {
  const std::string text =
      "Warning: vdd: voltage source has no dc value\r\n"
      "Note: no errors\r\n"
      "RESULT point=p1   tf=1e-11\tcap=-2.5E-15\r\n";
  const auto results = parse_results(text, {"p1"}, deck, log_path);
  EXPECT_DOUBLE_EQ(results.at("p1").at("tf"), 1e-11);
  EXPECT_DOUBLE_EQ(results.at("p1").at("cap"), -2.5e-15);
}

// ---- missing, duplicate and unexpected points ------------------------------

TEST(Result, MissingPointFails) {
  expect_names(failure(read_case("missing_point.log")), {"point p2", "missing"});
}

TEST(Result, EmptyLogFails) {
  expect_names(failure(""), {"point p1", "point p2", "point p3", "missing"});
}

TEST(Result, DuplicatePointFails) {
  expect_names(failure(read_case("duplicate_point.log")), {"point p2", "printed twice", "lines 16 and 18"});
}

TEST(Result, UnexpectedPointFails) {
  expect_names(failure(read_case("unexpected_point.log")), {"point p4", "not expected", "line 20"});
}

// ---- failed measurements ---------------------------------------------------

TEST(Result, FailedMeasurementFails) {
  expect_names(failure(read_case("failed_measure.log")),
               {"point p2: measurement bad failed", "line 21", "out of interval", "line 17"});
}

TEST(Result, FailedLineAloneFails) {
  const std::string text =
      "RESULT point=p1 tf=4.92014E-11\n"
      " meas tran bad trig v(a) val=5 rise=1 targ v(y) val=0.9 fall=1 failed!\n";
  expect_names(failure(text, {"p1"}), {"line 2", "failed!"});
}

TEST(Result, EmptyValueAloneFails) {
  expect_names(failure("RESULT point=p3 tf=\n", {"p3"}), {"point p3: measurement tf failed", "line 1"});
}

// ---- garbled RESULT lines --------------------------------------------------

TEST(Result, GarbledNumberFails) {
  expect_names(failure(read_case("garbled_number.log")), {"point p1", "garbled", "line 14", "tf=4.9x"});
}

TEST(Result, NoPointFieldFails) {
  expect_names(failure(read_case("garbled_no_point.log")), {"garbled", "line 16", "RESULT tf=1", "point p2"});
}

TEST(Result, GarbledFieldsFail) {
  for (const std::string line : {"RESULT point=p1 tf", "RESULT point=p1 tf=inf", "RESULT point=p1 tf=nan",
                                 "RESULT point=p1 tf=1e-11 tf=2e-11", "RESULT point=p1 =1e-11",
                                 "RESULT point=p1", "RESULT point= tf=1e-11", "RESULT tf=1e-11 point=p1",
                                 "RESULT point=p1 tf=1e-11x", "RESULT point=p1 tf=1e999"}) {
    SCOPED_TRACE(line);
    expect_names(failure("Note: first line\n" + line + "\n", {"p1"}), {"line 2"});
  }
}

TEST(Result, LowerCaseResultIsNotResult) {
  expect_names(failure("result point=p1 tf=1e-11\n", {"p1"}), {"point p1", "missing"});
}

// ---- ngspice error lines ---------------------------------------------------

TEST(Result, UnknownSubcircuitFails) {
  expect_names(failure(read_case("ngspice_error.log"), {"p0"}),
               {"line 2", "unknown subckt: x1 a y sky130_fd_sc_hd__inv_9", "point p0", "missing"});
}

TEST(Result, ErrorLinesFail) {
  for (const std::string line : {"ERROR: singular matrix", "  error: node y floating", "Error opening osdi lib",
                                 "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22",
                                 "Fatal error: out of memory", "simulation aborted"}) {
    SCOPED_TRACE(line);
    expect_names(failure("RESULT point=p1 tf=1e-11\n" + line + "\n", {"p1"}), {"line 2", line});
  }
}

TEST(Result, ErrorWordNotAtStartIsAccepted) {
  const std::string text =
      "Note: errors are reported below\n"
      "Errors=0\n"
      "RESULT point=p1 tf=1e-11\n";
  EXPECT_EQ(parse_results(text, {"p1"}, deck, log_path).size(), 1u);
}

}  // namespace
}  // namespace loadmodel::spice

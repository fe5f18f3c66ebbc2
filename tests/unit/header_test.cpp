// ----------------------------------------------------------------------------
// header_test.cpp  kit Liberty header reader tests
// ----------------------------------------------------------------------------
#include "liberty/header.h"
#include "source_root.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <initializer_list>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using loadmodel::liberty::KitHeader;
using loadmodel::liberty::read_header;
using loadmodel::liberty::read_kit_header;
using loadmodel::source_root;

namespace {

fs::path case_file(const std::string& name) {
  return source_root() / "tests" / "cases" / "liberty" / name;
}

// Every .lib in a kit library folder, sorted. An empty list fails the caller.
std::vector<fs::path> kit_libraries(const std::string& folder) {
  std::vector<fs::path> files;
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr) {
    ADD_FAILURE() << "PDK_ROOT is not set";
    return files;
  }
  fs::path directory = fs::path(root) / folder;
  std::error_code error;
  for (const auto& entry : fs::directory_iterator(directory, error))
    if (entry.path().extension() == ".lib") files.push_back(entry.path());
  if (error) ADD_FAILURE() << "cannot list " << directory << ": " << error.message();
  std::sort(files.begin(), files.end());
  return files;
}

// Message of the std::runtime_error thrown by action, empty if none was thrown
std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << "no std::runtime_error was thrown";
  return {};
}

void expect_mentions(const std::string& message, std::initializer_list<std::string> parts) {
  for (const std::string& part : parts)
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
}

void expect_kit_thresholds(const KitHeader& header) {
  EXPECT_EQ(header.input_threshold_pct_rise, 50);
  EXPECT_EQ(header.input_threshold_pct_fall, 50);
  EXPECT_EQ(header.output_threshold_pct_rise, 50);
  EXPECT_EQ(header.output_threshold_pct_fall, 50);
  EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20);
  EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20);
  EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80);
  EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80);
  EXPECT_EQ(header.slew_derate_from_library, 1);
}

}  // namespace

// ----------------------------------------------------------------------------
// Shipped kit libraries
// ----------------------------------------------------------------------------

TEST(KitHeader, Sky130HdLibrariesAgree) {
  auto files = kit_libraries("sky130A/libs.ref/sky130_fd_sc_hd/lib");
  ASSERT_GE(files.size(), 2u);

  KitHeader header = read_kit_header(files);
  EXPECT_EQ(header.time_unit, "1ns");
  EXPECT_EQ(header.voltage_unit, "1V");
  EXPECT_EQ(header.current_unit, "1mA");
  EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
  EXPECT_EQ(header.capacitive_load_scale, 1);
  EXPECT_EQ(header.capacitive_load_unit, "pf");
  EXPECT_DOUBLE_EQ(header.seconds_per_time_unit(), 1e-9);
  EXPECT_DOUBLE_EQ(header.volts_per_voltage_unit(), 1);
  EXPECT_DOUBLE_EQ(header.farads_per_capacitance_unit(), 1e-12);
  expect_kit_thresholds(header);
}

TEST(KitHeader, Sg13g2LibrariesAgree) {
  auto files = kit_libraries("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib");
  ASSERT_GE(files.size(), 2u);

  KitHeader header = read_kit_header(files);
  EXPECT_EQ(header.time_unit, "1ns");
  EXPECT_EQ(header.voltage_unit, "1V");
  EXPECT_EQ(header.current_unit, "1uA");
  EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
  EXPECT_EQ(header.capacitive_load_scale, 1);
  EXPECT_EQ(header.capacitive_load_unit, "pf");
  EXPECT_DOUBLE_EQ(header.seconds_per_time_unit(), 1e-9);
  EXPECT_DOUBLE_EQ(header.volts_per_voltage_unit(), 1);
  EXPECT_DOUBLE_EQ(header.farads_per_capacitance_unit(), 1e-12);
  expect_kit_thresholds(header);
}

// ----------------------------------------------------------------------------
// Small cases
// ----------------------------------------------------------------------------

TEST(KitHeader, GoodHeader) {
  KitHeader header = read_header(case_file("good.lib"));
  EXPECT_EQ(header.time_unit, "10ps");
  EXPECT_EQ(header.voltage_unit, "1mV");
  EXPECT_EQ(header.current_unit, "1uA");
  EXPECT_EQ(header.pulling_resistance_unit, "1ohm");
  EXPECT_EQ(header.capacitive_load_scale, 1);
  EXPECT_EQ(header.capacitive_load_unit, "ff");
  EXPECT_DOUBLE_EQ(header.seconds_per_time_unit(), 1e-11);
  EXPECT_DOUBLE_EQ(header.volts_per_voltage_unit(), 1e-3);
  EXPECT_DOUBLE_EQ(header.farads_per_capacitance_unit(), 1e-15);

  EXPECT_EQ(header.input_threshold_pct_rise, 51);
  EXPECT_EQ(header.input_threshold_pct_fall, 49);
  EXPECT_EQ(header.output_threshold_pct_rise, 52);
  EXPECT_EQ(header.output_threshold_pct_fall, 48);
  EXPECT_EQ(header.slew_lower_threshold_pct_rise, 10);
  EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20);
  EXPECT_EQ(header.slew_upper_threshold_pct_rise, 90);
  EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80);
  EXPECT_EQ(header.slew_derate_from_library, 0.5);
}

TEST(KitHeader, MissingAttributeFails) {
  fs::path file = case_file("missing_slew_derate.lib");
  expect_mentions(error_of([&] { read_header(file); }), {file.string(), "slew_derate_from_library"});
}

TEST(KitHeader, NestedAttributeDoesNotCount) {
  fs::path file = case_file("nested_slew_derate.lib");
  expect_mentions(error_of([&] { read_header(file); }), {file.string(), "slew_derate_from_library"});
}

TEST(KitHeader, GarbledNumberFails) {
  fs::path file = case_file("garbled_threshold.lib");
  expect_mentions(error_of([&] { read_header(file); }), {file.string(), "input_threshold_pct_rise", "5O"});
}

TEST(KitHeader, GarbledUnitFails) {
  fs::path file = case_file("garbled_time_unit.lib");
  expect_mentions(error_of([&] { read_header(file); }), {file.string(), "time_unit"});
}

TEST(KitHeader, RepeatWithOtherValueFails) {
  fs::path file = case_file("twice_current_unit.lib");
  expect_mentions(error_of([&] { read_header(file); }), {file.string(), "current_unit", "1uA", "1mA"});
}

TEST(KitHeader, MissingFileFails) {
  fs::path file = case_file("absent.lib");
  ASSERT_FALSE(fs::exists(file));
  expect_mentions(error_of([&] { read_header(file); }), {file.string()});
  expect_mentions(error_of([&] { read_kit_header({case_file("good.lib"), file}); }), {file.string()});
}

TEST(KitHeader, NoCellGroupFails) {
  fs::path file = case_file("no_cell.lib");
  expect_mentions(error_of([&] { read_header(file); }), {file.string(), "cell"});
}

TEST(KitHeader, DisagreeingFilesFail) {
  fs::path a = case_file("disagree_a.lib");
  fs::path b = case_file("disagree_b.lib");
  EXPECT_NO_THROW(read_header(a));
  EXPECT_NO_THROW(read_header(b));
  expect_mentions(error_of([&] { read_kit_header({a, b}); }), {"output_threshold_pct_fall", a.string(), b.string()});
  expect_mentions(error_of([&] { read_kit_header({b, a}); }), {"output_threshold_pct_fall", a.string(), b.string()});
}

TEST(KitHeader, EmptyListFails) {
  error_of([] { read_kit_header({}); });
}

TEST(KitHeader, UnknownUnitFails) {
  KitHeader header = read_header(case_file("good.lib"));
  header.time_unit = "1fortnight";
  expect_mentions(error_of([&] { header.seconds_per_time_unit(); }), {"time_unit"});
  header.voltage_unit = "1kA";
  expect_mentions(error_of([&] { header.volts_per_voltage_unit(); }), {"voltage_unit"});
  header.capacitive_load_unit = "pc";
  expect_mentions(error_of([&] { header.farads_per_capacitance_unit(); }), {"capacitive_load_unit"});
}

// ----------------------------------------------------------------------------
// flip_flop_liberty_test.cpp  flip-flop Liberty written and read back
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

#include "characterise/kit.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "liberty_files.h"
#include "source_root.h"
#include "spice/process.h"
#include "three_state_cells.h"

namespace loadmodel::liberty {
namespace {

namespace fs = std::filesystem;
using fixture::contains;
using fixture::failure;

const fs::path root = source_root();

// ---- made-up flip-flop -----------------------------------------------------
KitHeader sg13g2_header() {
  const auto kit = characterise::load_kit(root, "ihp-sg13g2");
  return read_kit_header(kit.liberty_files);
}

// Every entry of a table differs from every other, corners included.
Table grid(const std::vector<double>& index_1, const std::vector<double>& index_2, double base) {
  Table table{index_1, index_2, {}};
  for (std::size_t i = 0; i < index_1.size(); ++i) {
    table.values.emplace_back();
    for (std::size_t j = 0; j < index_2.size(); ++j) table.values.back().push_back(base + 7e-12 * i + 2e-12 * j);
  }
  return table;
}

const std::vector<double> slews = {10e-12, 200e-12, 1.5e-9};
const std::vector<double> loads = {1e-15, 40e-15, 200e-15};
const std::vector<double> constrained_slews = {10e-12, 100e-12, 1e-9};
const std::vector<double> clock_slews = {10e-12, 500e-12};

InputPin input_pin(const std::string& name, double rise, double fall) {
  const std::vector<double> axis = {5e-12, 50e-12, 1.5e-9};
  InputPin pin{name, rise, fall, 1.5e-9, {axis, {0.9 * rise, rise, 1.05 * rise}}, {axis, {1.05 * fall, fall, 0.9 * fall}}};
  pin.rise_late_table = {axis, {1.2 * rise, 1.25 * rise, 1.3 * rise}};
  pin.fall_late_table = {axis, {1.3 * fall, 1.35 * fall, 1.4 * fall}};
  return pin;
}

TimingArc arc(const std::string& related_pin, const std::string& sense, const std::string& type, double base,
              const std::vector<double>& index_2 = loads) {
  TimingArc timing;
  timing.related_pin = related_pin;
  timing.timing_sense = sense;
  timing.timing_type = type;
  if (type != "clear") {
    timing.cell_rise = grid(slews, index_2, base);
    timing.rise_transition = grid(slews, index_2, base + 100e-12);
  }
  if (type != "preset") {
    timing.cell_fall = grid(slews, index_2, base + 10e-12);
    timing.fall_transition = grid(slews, index_2, base + 110e-12);
  }
  return timing;
}

ConstraintArc constraint(const std::string& related_pin, const std::string& type, double rise, double fall) {
  ConstraintArc group;
  group.related_pin = related_pin;
  group.timing_type = type;
  if (group.pulse()) {
    if (!std::isnan(rise)) group.rise_pulse = {constrained_slews, {rise, rise + 15e-12, rise + 55e-12}};
    if (!std::isnan(fall)) group.fall_pulse = {constrained_slews, {fall, fall + 12e-12, fall + 48e-12}};
    return group;
  }
  if (!std::isnan(rise)) group.rise_constraint = grid(constrained_slews, clock_slews, rise);
  if (!std::isnan(fall)) group.fall_constraint = grid(constrained_slews, clock_slews, fall);
  return group;
}

const double none = std::numeric_limits<double>::quiet_NaN();

// dff follows sg13g2_dfrbp_1: Q and Q_N from the rising CLK, cleared by a
// low RESET_B. Q_N's CLK arc has its own load axis.
LibraryView flip_flop_library() {
  LibraryView library;
  library.name = "unit_dff";
  library.header = sg13g2_header();
  library.corner = "unit";
  library.vdd = 1.2;
  library.temperature = 25;

  CellView cell;
  cell.name = "dff";
  cell.area = 52.5;
  cell.inputs = {input_pin("CLK", 2.9e-15, 2.6e-15), input_pin("D", 1.4e-15, 1.7e-15),
                 input_pin("RESET_B", 5.2e-15, 5.1e-15)};
  cell.inputs[0].clock = true;
  cell.inputs[0].constraints = {constraint("CLK", "min_pulse_width", 150e-12, 140e-12)};
  cell.inputs[1].constraints = {constraint("CLK", "setup_rising", 60e-12, 80e-12),
                                constraint("CLK", "hold_rising", -20e-12, -35e-12)};
  cell.inputs[2].constraints = {constraint("CLK", "recovery_rising", 90e-12, none),
                                constraint("CLK", "removal_rising", -40e-12, none),
                                constraint("RESET_B", "min_pulse_width", none, 180e-12)};

  OutputPin q{"Q", "IQ", "", 0, 0, 200e-15, {}};
  q.arcs = {arc("CLK", "non_unate", "rising_edge", 150e-12), arc("RESET_B", "positive_unate", "clear", 120e-12)};
  OutputPin q_n{"Q_N", "IQN", "", 0, 0, 250e-15, {}};
  q_n.arcs = {arc("CLK", "non_unate", "rising_edge", 170e-12, {1e-15, 60e-15, 250e-15}),
              arc("RESET_B", "negative_unate", "preset", 130e-12, {1e-15, 60e-15, 250e-15})};
  cell.outputs = {q, q_n};
  cell.ff = {"IQ", "IQN", "D", "CLK", "!RESET_B"};
  library.cells = {cell};
  return library;
}

// ---- files -----------------------------------------------------------------
fs::path write_file(const LibraryView& library, const std::string& name) {
  return fixture::write_library_file(library, "dff", name);
}

std::string read_file(const fs::path& file) { return fixture::read_text_file(file); }

template <typename Read>
auto read_back(const LibraryView& library, const std::string& name, Read read) {
  return fixture::read_library_back(library, "dff", name, read);
}

// text with the first occurrence of old after anchor replaced
std::string replaced(const std::string& text, const std::string& anchor, const std::string& old,
                     const std::string& replacement) {
  const auto at = text.find(old, text.find(anchor));
  if (text.find(anchor) == std::string::npos || at == std::string::npos) return text;
  std::string edited = text;
  return edited.replace(at, old.size(), replacement);
}

std::string pin_group(const std::string& text, const std::string& pin) {
  const auto start = text.find("    pin (" + pin + ") {");
  if (start == std::string::npos) return "";
  return text.substr(start, text.find("\n    }\n", start) + 7 - start);
}

void expect_near_relative(double actual, double expected, const std::string& what) {
  EXPECT_NEAR(actual, expected, 1e-6 * std::abs(expected)) << what;
}

void expect_table(const Table& actual, const Table& expected, const std::string& what) {
  ASSERT_EQ(actual.index_1.size(), expected.index_1.size()) << what;
  ASSERT_EQ(actual.index_2.size(), expected.index_2.size()) << what;
  ASSERT_EQ(actual.values.size(), expected.values.size()) << what;
  for (std::size_t i = 0; i < expected.index_1.size(); ++i) expect_near_relative(actual.index_1[i], expected.index_1[i], what);
  for (std::size_t j = 0; j < expected.index_2.size(); ++j) expect_near_relative(actual.index_2[j], expected.index_2[j], what);
  for (std::size_t i = 0; i < expected.values.size(); ++i) {
    ASSERT_EQ(actual.values[i].size(), expected.values[i].size()) << what;
    for (std::size_t j = 0; j < expected.values[i].size(); ++j)
      expect_near_relative(actual.values[i][j], expected.values[i][j], what);
  }
}

void expect_table(const SlewTable& actual, const SlewTable& expected, const std::string& what) {
  ASSERT_EQ(actual.index_1.size(), expected.index_1.size()) << what;
  ASSERT_EQ(actual.values.size(), expected.values.size()) << what;
  for (std::size_t k = 0; k < expected.index_1.size(); ++k) {
    expect_near_relative(actual.index_1[k], expected.index_1[k], what);
    expect_near_relative(actual.values[k], expected.values[k], what);
  }
}

bool empty(const Table& table) { return table.index_1.empty() && table.index_2.empty() && table.values.empty(); }
bool empty(const SlewTable& table) { return table.index_1.empty() && table.values.empty(); }

// ---- layout ----------------------------------------------------------------
TEST(FlipFlopWriter, CellLayout) {
  const std::string text = read_back(flip_flop_library(), "layout", read_file);

  EXPECT_TRUE(contains(text,
                       "    ff (IQ,IQN) {\n"
                       "      clear : \"!RESET_B\";\n"
                       "      clocked_on : \"CLK\";\n"
                       "      next_state : \"D\";\n"
                       "    }\n"
                       "  }\n"))
      << text;
  EXPECT_TRUE(contains(pin_group(text, "CLK"), "      direction : input;\n      clock : true;\n"));
  EXPECT_FALSE(contains(pin_group(text, "D"), "clock"));
  EXPECT_FALSE(contains(pin_group(text, "RESET_B"), "clock"));
  EXPECT_TRUE(contains(pin_group(text, "Q_N"), "      function : \"IQN\";\n      max_capacitance : 0.25;\n"));

  // the clear arc carries its falling tables alone, the preset arc its rising ones
  const std::string q = pin_group(text, "Q");
  const std::string clear = q.substr(q.find("timing_type : clear;"));
  EXPECT_TRUE(contains(clear, "cell_fall (dff__RESET_B) {") && contains(clear, "fall_transition (dff__RESET_B) {"));
  EXPECT_FALSE(contains(clear, "cell_rise") || contains(clear, "rise_transition"));
  const std::string q_n = pin_group(text, "Q_N");
  const std::string preset = q_n.substr(q_n.find("timing_type : preset;"));
  EXPECT_TRUE(contains(preset, "cell_rise (dff__RESET_B__negative_unate) {"));
  EXPECT_FALSE(contains(preset, "cell_fall") || contains(preset, "fall_transition"));

  // a constraint group on D, after its receiver tables
  const std::string d = pin_group(text, "D");
  EXPECT_LT(d.find("receiver_capacitance ()"), d.find("timing () {"));
  EXPECT_TRUE(contains(d,
                       "      timing () {\n"
                       "        related_pin : \"CLK\";\n"
                       "        timing_type : hold_rising;\n"
                       "        rise_constraint (dff__D__hold_rising) {\n"
                       "          index_1 (\"0.01, 0.1, 1\");\n"
                       "          index_2 (\"0.01, 0.5\");\n"
                       "          values ( \\\n"
                       "            \"-0.02, -0.018\", \\\n"
                       "            \"-0.013, -0.011\", \\\n"
                       "            \"-0.006, -0.004\" \\\n"
                       "          );\n"
                       "        }\n"))
      << d;
  const std::string reset = pin_group(text, "RESET_B");
  EXPECT_TRUE(contains(reset,
                       "        related_pin : \"RESET_B\";\n"
                       "        timing_type : min_pulse_width;\n"
                       "        fall_constraint (dff__RESET_B__min_pulse_width) {\n"
                       "          index_1 (\"0.01, 0.1, 1\");\n"
                       "          values (\"0.18, 0.192, 0.228\");\n"
                       "        }\n"
                       "      }\n"))
      << reset;
  EXPECT_FALSE(contains(reset.substr(reset.find("recovery_rising")), "fall_constraint (dff__RESET_B__recovery_rising)"));

  // constraint templates over the two transitions
  EXPECT_TRUE(contains(text,
                       "  lu_table_template (dff__D__setup_rising) {\n"
                       "    variable_1 : constrained_pin_transition;\n"
                       "    variable_2 : related_pin_transition;\n"
                       "    index_1 (\"0.01, 0.1, 1\");\n"
                       "    index_2 (\"0.01, 0.5\");\n"
                       "  }\n"));
  EXPECT_TRUE(contains(text,
                       "  lu_table_template (dff__CLK__min_pulse_width) {\n"
                       "    variable_1 : constrained_pin_transition;\n"
                       "    index_1 (\"0.01, 0.1, 1\");\n"
                       "  }\n"));
}

// Q keeps the plain CELL__PIN name and Q_N's arc from the same pin takes its
// sense, with its own axes; no template is written twice.
TEST(FlipFlopWriter, ArcsOfTwoOutputsHaveTheirOwnTemplates) {
  const std::string text = read_back(flip_flop_library(), "templates", read_file);

  EXPECT_TRUE(contains(pin_group(text, "Q"), "cell_rise (dff__CLK) {"));
  EXPECT_TRUE(contains(pin_group(text, "Q_N"), "cell_rise (dff__CLK__non_unate) {"));
  EXPECT_TRUE(contains(text,
                       "  lu_table_template (dff__CLK__non_unate) {\n"
                       "    variable_1 : input_net_transition;\n"
                       "    variable_2 : total_output_net_capacitance;\n"
                       "    index_1 (\"0.01, 0.2, 1.5\");\n"
                       "    index_2 (\"0.001, 0.06, 0.25\");\n"
                       "  }\n"));
  // the clear arc's template takes the axes of cell_fall
  EXPECT_TRUE(contains(text, "  lu_table_template (dff__RESET_B) {\n"
                             "    variable_1 : input_net_transition;\n"
                             "    variable_2 : total_output_net_capacitance;\n"
                             "    index_1 (\"0.01, 0.2, 1.5\");\n"
                             "    index_2 (\"0.001, 0.04, 0.2\");\n"));

  std::multiset<std::string> names;
  for (auto at = text.find("lu_table_template ("); at != std::string::npos; at = text.find("lu_table_template (", at + 1))
    names.insert(text.substr(at + 19, text.find(')', at) - at - 19));
  EXPECT_EQ(names.size(), 13u);
  for (const auto& name : names) EXPECT_EQ(names.count(name), 1u) << name;
}

// ---- round trips -----------------------------------------------------------
// Both readers on one file: read_transition_arcs takes the transitions
// alone, read_timing_arcs the delays as well.
TEST(FlipFlopReader, DelayAndTransitionArcsOfBothOutputs) {
  const LibraryView library = flip_flop_library();
  const fs::path file = write_file(library, "timing");
  const auto transitions = read_transition_arcs(file);
  const auto arcs = read_timing_arcs(file);
  fs::remove(file);

  ASSERT_EQ(transitions.size(), 4u);
  ASSERT_EQ(arcs.size(), 4u);
  const char* names[] = {"Q CLK rising_edge", "Q RESET_B clear", "Q_N CLK rising_edge", "Q_N RESET_B preset"};
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    EXPECT_EQ(arcs[k].cell, "dff");
    EXPECT_EQ(arcs[k].pin + " " + arcs[k].related_pin + " " + arcs[k].timing_type, names[k]);
    EXPECT_EQ(transitions[k].cell, "dff");
    EXPECT_EQ(transitions[k].pin + " " + transitions[k].related_pin + " " + transitions[k].timing_type, names[k]);
    const TimingArc& written = library.cells[0].outputs[k / 2].arcs[k % 2];
    if (written.timing_type != "clear") {
      expect_table(arcs[k].cell_rise, written.cell_rise, names[k]);
      expect_table(arcs[k].rise_transition, written.rise_transition, names[k]);
      expect_table(transitions[k].rise_transition, written.rise_transition, names[k]);
    }
    if (written.timing_type != "preset") {
      expect_table(arcs[k].cell_fall, written.cell_fall, names[k]);
      expect_table(arcs[k].fall_transition, written.fall_transition, names[k]);
      expect_table(transitions[k].fall_transition, written.fall_transition, names[k]);
    }
  }
  EXPECT_TRUE(empty(arcs[1].cell_rise));
  EXPECT_TRUE(empty(arcs[1].rise_transition));
  EXPECT_TRUE(empty(transitions[1].rise_transition));
  EXPECT_TRUE(empty(arcs[3].cell_fall));
  EXPECT_TRUE(empty(arcs[3].fall_transition));
  EXPECT_TRUE(empty(transitions[3].fall_transition));
}

TEST(FlipFlopReader, ConstraintArcsRoundTrip) {
  const LibraryView library = flip_flop_library();
  const auto entries = read_back(library, "constraints", read_constraint_arcs);

  ASSERT_EQ(entries.size(), 6u);
  std::size_t entry = 0;
  for (const auto& pin : library.cells[0].inputs)
    for (const auto& group : pin.constraints) {
      const auto& read = entries[entry++];
      const std::string what = pin.name + " " + group.timing_type;
      EXPECT_EQ(read.cell, "dff");
      EXPECT_EQ(read.pin, pin.name);
      EXPECT_EQ(read.related_pin, group.related_pin) << what;
      EXPECT_EQ(read.timing_type, group.timing_type) << what;
      EXPECT_EQ(empty(read.rise), empty(group.rise_constraint)) << what;
      EXPECT_EQ(empty(read.fall), empty(group.fall_constraint)) << what;
      EXPECT_EQ(empty(read.rise_pulse), empty(group.rise_pulse)) << what;
      EXPECT_EQ(empty(read.fall_pulse), empty(group.fall_pulse)) << what;
      if (!empty(group.rise_constraint)) expect_table(read.rise, group.rise_constraint, what + " rise");
      if (!empty(group.fall_constraint)) expect_table(read.fall, group.fall_constraint, what + " fall");
      if (!empty(group.rise_pulse)) expect_table(read.rise_pulse, group.rise_pulse, what + " high pulse");
      if (!empty(group.fall_pulse)) expect_table(read.fall_pulse, group.fall_pulse, what + " low pulse");
    }
  expect_near_relative(entries[2].fall.values[2][1], -35e-12 + 14e-12 + 2e-12, "hold fall, last row");
}

TEST(FlipFlopReader, FlipFlopGroupAndClockRoundTrip) {
  const LibraryView library = flip_flop_library();
  const auto groups = read_back(library, "ff", read_flip_flops);
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0].cell, "dff");
  EXPECT_EQ(groups[0].state, "IQ");
  EXPECT_EQ(groups[0].inverted_state, "IQN");
  EXPECT_EQ(groups[0].next_state, "D");
  EXPECT_EQ(groups[0].clocked_on, "CLK");
  EXPECT_EQ(groups[0].clear, "!RESET_B");

  // the input pins read as ever, the clock marked
  const auto pins = read_back(library, "ff-pins", read_pin_capacitances);
  ASSERT_EQ(pins.size(), 3u);
  for (std::size_t k = 0; k < pins.size(); ++k) {
    EXPECT_EQ(pins[k].pin, library.cells[0].inputs[k].name);
    EXPECT_EQ(pins[k].clock, k == 0) << pins[k].pin;
    expect_near_relative(pins[k].fall, library.cells[0].inputs[k].fall_capacitance, pins[k].pin);
  }
}

// A table without its own index takes the template's.
TEST(FlipFlopReader, ConstraintIndexComesFromTheTemplate) {
  const fs::path file = write_file(flip_flop_library(), "constraint-template");
  std::string text = read_file(file);
  const std::string group = "rise_constraint (dff__D__setup_rising) {";
  text = replaced(text, group, "          index_1 (\"0.01, 0.1, 1\");\n", "");
  text = replaced(text, group, "          index_2 (\"0.01, 0.5\");\n", "");
  text = replaced(text, "lu_table_template (dff__D__setup_rising)", "index_2 (\"0.01, 0.5\");", "index_2 (\"0.02, 0.7\");");
  std::ofstream(file) << text;
  const auto entries = read_constraint_arcs(file);
  fs::remove(file);

  ASSERT_EQ(entries.size(), 6u);
  EXPECT_EQ(entries[1].timing_type, "setup_rising");
  EXPECT_EQ(entries[1].rise.index_2.size(), 2u);
  expect_near_relative(entries[1].rise.index_2[1], 0.7e-9, "template index_2");
  expect_near_relative(entries[1].rise.index_1[2], 1e-9, "template index_1");
  expect_near_relative(entries[1].fall.index_2[1], 0.5e-9, "fall keeps its own index_2");
}

// The hand-written file follows the kit's layout in units of 10 ps and 1 fF.
TEST(FlipFlopReader, KitLayoutIsRead) {
  const fs::path file = root / "tests/cases/liberty/kit_style_dff.lib";

  const auto entries = read_constraint_arcs(file);
  const char* names[] = {"CLK CLK min_pulse_width", "D CLK hold_rising",         "D CLK setup_rising",
                         "RESET_B CLK recovery_rising", "RESET_B CLK removal_rising", "RESET_B RESET_B min_pulse_width"};
  ASSERT_EQ(entries.size(), 6u);
  for (std::size_t k = 0; k < entries.size(); ++k)
    EXPECT_EQ(entries[k].pin + " " + entries[k].related_pin + " " + entries[k].timing_type, names[k]);
  expect_table(entries[0].fall_pulse, {{10e-12, 500e-12}, {140e-12, 180e-12}}, "CLK low pulse");
  expect_table(entries[1].fall, {{10e-12, 500e-12}, {20e-12, 400e-12}, {{-30e-12, -25e-12}, {-50e-12, -42.5e-12}}},
               "D hold fall");
  EXPECT_TRUE(empty(entries[3].fall) && empty(entries[3].rise_pulse) && empty(entries[3].fall_pulse));
  expect_near_relative(entries[4].rise.values[1][1], -12.5e-12, "removal, last corner");
  EXPECT_TRUE(empty(entries[5].rise_pulse));
  expect_table(entries[5].fall_pulse, {{10e-12, 500e-12}, {200e-12, 260e-12}}, "RESET_B low pulse");

  const auto groups = read_flip_flops(file);
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0].cell + " " + groups[0].clocked_on + " " + groups[0].next_state + " " + groups[0].clear,
            "kit_dff CLK D !RESET_B");

  const auto arcs = read_transition_arcs(file);
  ASSERT_EQ(arcs.size(), 4u);
  EXPECT_EQ(arcs[1].timing_type, "clear");
  expect_table(arcs[1].fall_transition, {{10e-12, 1e-9}, {1e-15, 200e-15}, {{25e-12, 45e-12}, {65e-12, 95e-12}}},
               "clear fall_transition");
  EXPECT_TRUE(empty(arcs[1].rise_transition));
  EXPECT_EQ(arcs[3].pin + " " + arcs[3].timing_type, "Q_N preset");
  expect_near_relative(arcs[3].rise_transition.values[1][0], 67e-12, "preset rise_transition");
}

// ---- reader failures -------------------------------------------------------
struct Broken {
  const char* name;
  std::string text;
  const char* place;
  const char* reason;
};

void expect_failures(const fs::path& file, const std::vector<Broken>& cases,
                     const std::function<void(const fs::path&)>& read) {
  for (const auto& broken : cases) {
    std::ofstream(file) << broken.text;
    const std::string message = failure([&] { read(file); });
    EXPECT_TRUE(contains(message, file.string() + ": " + broken.place)) << broken.name << ": " << message;
    EXPECT_TRUE(contains(message, broken.reason)) << broken.name << ": " << message;
  }
}

TEST(FlipFlopReader, BrokenConstraintsFail) {
  EXPECT_THROW(read_constraint_arcs(root / "tests/cases/liberty/no_such_file.lib"), std::runtime_error);

  const fs::path file = write_file(flip_flop_library(), "constraints-broken");
  const std::string text = read_file(file);
  const std::string setup = "rise_constraint (dff__D__setup_rising) {";
  const std::string setup_template = "lu_table_template (dff__D__setup_rising) {";
  const std::string pulse = "fall_constraint (dff__RESET_B__min_pulse_width) {";
  const std::string index_2 = "index_2 (\"0.01, 0.5\");";
  const std::string row = "\"0.06, 0.062\", \\";
  const std::string no_index_2 = replaced(replaced(text, setup_template, index_2, ""), setup, index_2, "");
  const std::string unbalanced = replaced(text, setup, "          );\n        }\n", "          );\n");

  const std::vector<Broken> cases = {
      {"no index_2", no_index_2, "dff/D related_pin CLK", "setup_rising group lacks rise_constraint index_2"},
      {"garbled index_2", replaced(text, setup, index_2, "index_2 (\"0.01, 0.5x\");"), "dff/D related_pin CLK",
       "rise_constraint index_2: garbled value '0.5x'"},
      {"no values", replaced(text, setup, "values ( \\", "value ( \\"), "dff/D related_pin CLK",
       "setup_rising group lacks rise_constraint values"},
      {"garbled value", replaced(text, setup, row, "\"0.06, 0.0x62\", \\"), "dff/D related_pin CLK",
       "rise_constraint values: garbled value '0.0x62'"},
      {"short row", replaced(text, setup, row, "\"0.06\", \\"), "dff/D related_pin CLK",
       "rise_constraint: NLDM table row 0 has 1 values for 2 index_2 points"},
      {"falling index", replaced(text, setup, "index_1 (\"0.01, 0.1, 1\");", "index_1 (\"0.01, 0.1, 0.05\");"),
       "dff/D related_pin CLK", "not strictly increasing"},
      {"unknown variable", replaced(text, setup_template, "variable_2 : related_pin_transition;",
                                    "variable_2 : total_output_net_capacitance;"),
       "dff/D related_pin CLK rise_constraint",
       "template dff__D__setup_rising is over constrained_pin_transition and total_output_net_capacitance, not "
       "constrained_pin_transition and related_pin_transition"},
      {"pulse over two axes", replaced(text, pulse, "dff__RESET_B__min_pulse_width", "dff__D__setup_rising"),
       "dff/RESET_B related_pin RESET_B fall_constraint",
       "is over constrained_pin_transition and a second variable, not constrained_pin_transition alone"},
      {"no pulse values", replaced(text, pulse, "values (", "value ("), "dff/RESET_B related_pin RESET_B",
       "min_pulse_width group lacks fall_constraint values"},
      {"garbled pulse", replaced(text, pulse, "0.192", "0.19z"), "dff/RESET_B related_pin RESET_B",
       "fall_constraint values: garbled value '0.19z'"},
      {"no related_pin", replaced(text, "pin (RESET_B)", "related_pin : \"CLK\";", ""), "dff/RESET_B",
       "names no related_pin"},
      {"unknown type", replaced(text, "pin (D)", "timing_type : hold_rising;", "timing_type : hold_falling;"),
       "dff/D related_pin CLK", "timing_type 'hold_falling' is not a constraint"},
      {"no tables", replaced(text, pulse, pulse, "fall_width (dff__RESET_B__min_pulse_width) {"),
       "dff/RESET_B related_pin RESET_B", "lacks rise_constraint and fall_constraint"},
      {"unbalanced", unbalanced, "dff/D", "'}' is missing"},
  };
  for (const auto& broken : cases) ASSERT_NE(broken.text, text) << broken.name;
  expect_failures(file, cases, [](const fs::path& path) { read_constraint_arcs(path); });
  fs::remove(file);
}

TEST(FlipFlopReader, BrokenFlipFlopGroupsFail) {
  EXPECT_THROW(read_flip_flops(root / "tests/cases/liberty/no_such_file.lib"), std::runtime_error);

  const fs::path file = write_file(flip_flop_library(), "ff-broken");
  const std::string text = read_file(file);
  const std::string group = "    ff (IQ,IQN) {";
  const std::vector<Broken> cases = {
      {"no next_state", replaced(text, group, "      next_state : \"D\";\n", ""), "dff ff", "group lacks next_state"},
      {"no clocked_on", replaced(text, group, "      clocked_on : \"CLK\";\n", ""), "dff ff", "group lacks clocked_on"},
      {"empty next_state", replaced(text, group, "next_state : \"D\";", "next_state : \"\";"), "dff ff",
       "next_state is empty"},
      {"one state", replaced(text, group, "ff (IQ,IQN)", "ff (IQ)"), "dff ff", "garbled state names 'IQ'"},
      {"garbled state", replaced(text, group, "ff (IQ,IQN)", "ff (IQ,I QN)"), "dff ff", "garbled state names 'IQ,I QN'"},
      {"unknown attribute", replaced(text, group, "clear :", "preset :"), "dff ff", "attribute preset is not read"},
      {"second group", replaced(text, group, group, "    ff (IP,IPN) {\n      next_state : \"D\";\n"
                                                    "      clocked_on : \"CLK\";\n    }\n" + group),
       "dff ff", "a second ff group"},
      {"unbalanced", replaced(text, group, "      next_state : \"D\";\n    }\n", "      next_state : \"D\";\n"),
       "after dff/Q_N", "group library is not closed"},
  };
  for (const auto& broken : cases) ASSERT_NE(broken.text, text) << broken.name;
  expect_failures(file, cases, [](const fs::path& path) { read_flip_flops(path); });
  fs::remove(file);
}

TEST(FlipFlopReader, BrokenSequentialArcsFail) {
  const fs::path file = write_file(flip_flop_library(), "sequential-broken");
  const std::string text = read_file(file);
  const std::string clear = "timing_type : clear;";
  const std::string clear_fall = "fall_transition (dff__RESET_B) {";
  std::string moved = replaced(text, clear, clear_fall, "rise_transition (dff__RESET_B) {");
  std::string doubled = replaced(text, clear, clear_fall, "rise_transition (dff__RESET_B) {\n        }\n        " + clear_fall);
  std::string no_fall = text;
  const auto start = no_fall.rfind('\n', no_fall.find(clear_fall, no_fall.find(clear))) + 1;
  no_fall.erase(start, no_fall.find("\n        }\n", start) + 11 - start);

  const std::vector<Broken> cases = {
      {"no fall_transition", no_fall, "dff/Q related_pin RESET_B", "lacks fall_transition"},
      {"rise for fall", moved, "dff/Q related_pin RESET_B", "a clear group holds rise_transition"},
      {"both edges", doubled, "dff/Q related_pin RESET_B", "a clear group holds rise_transition"},
      {"garbled fall", replaced(text, clear_fall, "\"0.23, ", "\"0.2x3, "), "dff/Q related_pin RESET_B fall_transition values",
       "garbled value '0.2x3'"},
      {"preset falls", replaced(text, "timing_type : preset;", "cell_rise (dff__RESET_B__negative_unate) {",
                                "fall_transition (dff__RESET_B__negative_unate) {"),
       "dff/Q_N related_pin RESET_B", "a preset group holds fall_transition"},
  };
  for (const auto& broken : cases) ASSERT_NE(broken.text, text) << broken.name;
  expect_failures(file, cases, [](const fs::path& path) { read_transition_arcs(path); });

  // delay tables, which only read_timing_arcs requires
  const std::string clock_rise = "cell_rise (dff__CLK) {";
  std::string no_cell_rise = text;
  const auto first = no_cell_rise.rfind('\n', no_cell_rise.find(clock_rise)) + 1;
  no_cell_rise.erase(first, no_cell_rise.find("\n        }\n", first) + 11 - first);
  const std::vector<Broken> delay_cases = {
      {"no cell_rise", no_cell_rise, "dff/Q related_pin CLK", "lacks cell_rise"},
      {"clear rises", replaced(text, clear, "cell_fall (dff__RESET_B) {", "cell_rise (dff__RESET_B) {"),
       "dff/Q related_pin RESET_B", "a clear group holds cell_rise"},
      {"garbled delay", replaced(text, clock_rise, "values (", "values (x"), "dff/Q related_pin CLK cell_rise values",
       "garbled"},
  };
  for (const auto& broken : delay_cases) ASSERT_TRUE(broken.text != text) << broken.name;
  expect_failures(file, delay_cases, [](const fs::path& path) { read_timing_arcs(path); });
  std::ofstream(file) << no_cell_rise;
  EXPECT_EQ(read_transition_arcs(file).size(), 4u);

  // a garbled clock attribute
  std::ofstream(file) << replaced(text, "pin (CLK)", "clock : true;", "clock : yes;");
  const std::string message = failure([&] { read_pin_capacitances(file); });
  EXPECT_TRUE(contains(message, file.string() + ": dff/CLK clock: garbled value 'yes'")) << message;
  fs::remove(file);
}

// ---- writer failures -------------------------------------------------------
void expect_write_fails(const std::function<void(CellView&)>& change, const std::string& reason,
                        const std::string& place, const std::string& part) {
  LibraryView library = flip_flop_library();
  change(library.cells[0]);
  std::ostringstream out;
  const std::string message = failure([&] { write_liberty(library, out); });
  EXPECT_TRUE(contains(message, place)) << reason << ": " << message;
  EXPECT_TRUE(contains(message, part)) << reason << ": " << message;
  EXPECT_TRUE(out.str().empty()) << reason;
}

TEST(FlipFlopWriter, BadArcsFail) {
  auto q = [](CellView& cell) -> OutputPin& { return cell.outputs[0]; };
  auto q_n = [](CellView& cell) -> OutputPin& { return cell.outputs[1]; };
  expect_write_fails([&](CellView& cell) { q(cell).arcs[1].cell_rise = grid(slews, loads, 1e-12); }, "clear with cell_rise",
                     "dff/Q related_pin RESET_B clear", "a clear arc carries cell_rise");
  expect_write_fails([&](CellView& cell) { q(cell).arcs[1].rise_transition = grid(slews, loads, 1e-12); },
                     "clear with rise_transition", "dff/Q related_pin RESET_B clear", "carries rise_transition");
  expect_write_fails([&](CellView& cell) { q(cell).arcs[1].fall_transition = {}; }, "clear without fall_transition",
                     "dff/Q related_pin RESET_B clear", "lacks fall_transition");
  expect_write_fails([&](CellView& cell) { q_n(cell).arcs[1].cell_fall = grid(slews, loads, 1e-12); },
                     "preset with cell_fall", "dff/Q_N related_pin RESET_B preset", "a preset arc carries cell_fall");
  expect_write_fails([&](CellView& cell) { q_n(cell).arcs[1].cell_rise = {}; }, "preset without cell_rise",
                     "dff/Q_N related_pin RESET_B preset", "lacks cell_rise");
  expect_write_fails([&](CellView& cell) { q(cell).arcs[0].cell_fall.values[2].pop_back(); }, "short row",
                     "dff/Q related_pin CLK rising_edge cell_fall", "row 2 has 2 values");
  expect_write_fails([&](CellView& cell) { q(cell).arcs[0].timing_sense = "positive_unate"; }, "unate clock arc",
                     "dff/Q related_pin CLK rising_edge", "non_unate, not positive_unate");
  expect_write_fails([&](CellView& cell) { q(cell).arcs[0].timing_type = "falling_edge"; }, "unknown type",
                     "dff/Q related_pin CLK falling_edge", "not a timing_type of an output arc");
  expect_write_fails([](CellView& cell) { cell.ff.clocked_on.clear(); }, "no clocked_on", "dff",
                     "ff group lacks its state, inverted_state or clocked_on");
  expect_write_fails([](CellView& cell) { cell.ff.next_state.clear(); }, "no next_state", "dff", "ff group has no next_state");
}

TEST(FlipFlopWriter, BadConstraintsFail) {
  auto setup = [](CellView& cell) -> ConstraintArc& { return cell.inputs[1].constraints[0]; };
  auto pulse = [](CellView& cell) -> ConstraintArc& { return cell.inputs[2].constraints[2]; };
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const std::string setup_place = "dff/D related_pin CLK setup_rising";
  const std::string pulse_place = "dff/RESET_B related_pin RESET_B min_pulse_width";

  expect_write_fails([&](CellView& cell) { setup(cell).rise_constraint.index_2 = {500e-12, 10e-12}; }, "falling axis",
                     setup_place + " rise_constraint", "index_2 is not strictly increasing");
  expect_write_fails([&](CellView& cell) { setup(cell).fall_constraint.index_1[1] = 10e-12; }, "repeated slew",
                     setup_place + " fall_constraint", "index_1 is not strictly increasing");
  expect_write_fails([&](CellView& cell) { setup(cell).fall_constraint.values.pop_back(); }, "short table",
                     setup_place + " fall_constraint", "2 rows for 3 index_1 points");
  expect_write_fails([&](CellView& cell) { setup(cell).rise_constraint.values[1][0] = nan; }, "NaN",
                     setup_place + " rise_constraint", "not finite");
  expect_write_fails([&](CellView& cell) { pulse(cell).fall_pulse.index_1 = {10e-12, 5e-12, 1e-9}; }, "falling pulse axis",
                     pulse_place + " fall_constraint", "not strictly increasing");
  expect_write_fails([&](CellView& cell) { pulse(cell).fall_pulse.values.push_back(300e-12); }, "long pulse",
                     pulse_place + " fall_constraint", "4 values for 3 index_1 points");
  expect_write_fails([&](CellView& cell) { pulse(cell).rise_constraint = grid(constrained_slews, clock_slews, 1e-12); },
                     "pulse over two axes", pulse_place + " rise_constraint", "a table over two axes");
  expect_write_fails([&](CellView& cell) { setup(cell).rise_pulse = {constrained_slews, {1e-12, 2e-12, 3e-12}}; },
                     "setup over one axis", setup_place + " rise_constraint", "a table over one axis");
  expect_write_fails([&](CellView& cell) { pulse(cell).fall_pulse = {}; }, "no table", pulse_place,
                     "neither rise_constraint nor fall_constraint");
  expect_write_fails([&](CellView& cell) { pulse(cell).related_pin = "CLK"; }, "pulse from the clock",
                     "dff/RESET_B related_pin CLK min_pulse_width", "the pin itself");
  expect_write_fails([&](CellView& cell) { cell.inputs[1].constraints.push_back(setup(cell)); }, "two setup groups",
                     setup_place, "a second group of this timing_type");
  expect_write_fails([&](CellView& cell) { setup(cell).timing_type = "setup_falling"; }, "unknown type",
                     "dff/D related_pin CLK setup_falling", "not a constraint timing_type");
}

// ---- OpenSTA and Yosys -----------------------------------------------------
std::string run_tool(const std::string& program, const std::vector<std::string>& arguments, const fs::path& log,
                     const std::map<std::string, std::string>& environment = {}) {
  const std::string failed = spice::run_process(program, arguments, {}, log, environment);
  EXPECT_TRUE(failed.empty()) << program << ": " << failed;
  return read_file(log);
}

// Both tools must run; a missing one fails the test.
TEST(FlipFlopTools, OpenStaAndYosysReadTheLibrary) {
  const fs::path file = write_file(flip_flop_library(), "tools");
  const fs::path sta_log = file.string() + ".sta.log", yosys_log = file.string() + ".yosys.log";

  const std::string sta = run_tool("sta", {"-no_init", "-no_splash", "-exit", (root / "tests/cases/liberty/read_liberty.tcl").string()},
                                   sta_log, {{"LOADMODEL_LIBERTY", file.string()}});
  EXPECT_FALSE(contains(sta, "Warning") || contains(sta, "Error")) << sta;
  for (const char* arcs : {" CLK -> CLK\n  width\n  ^ -> v\n  v -> ^\n", " CLK -> D\n  setup\n  ^ -> ^\n  ^ -> v\n",
                           " CLK -> D\n  hold\n  ^ -> ^\n  ^ -> v\n", " CLK -> RESET_B\n  recovery\n  ^ -> ^\n",
                           " CLK -> RESET_B\n  removal\n  ^ -> ^\n", " RESET_B -> RESET_B\n  width\n  v -> ^\n",
                           " CLK -> Q\n  Reg Clk to Q\n  ^ -> ^\n  ^ -> v\n", " RESET_B -> Q\n  Reg Set/Clr\n  v -> v\n",
                           " CLK -> Q_N\n  Reg Clk to Q\n  ^ -> ^\n  ^ -> v\n", " RESET_B -> Q_N\n  Reg Set/Clr\n  v -> ^\n",
                           " IQ internal\n", "loadmodel: read dff\n"})
    EXPECT_TRUE(contains(sta, arcs)) << arcs << "\n" << sta;

  const std::string yosys = run_tool("yosys", {"-p", "read_liberty -lib " + file.string()}, yosys_log);
  EXPECT_FALSE(contains(yosys, "Warning") || contains(yosys, "warning") || contains(yosys, "ERROR")) << yosys;
  EXPECT_TRUE(contains(yosys, "Imported 1 cell types from liberty file.")) << yosys;

  for (const auto& path : {file, sta_log, yosys_log}) fs::remove(path);
}

}  // namespace
}  // namespace loadmodel::liberty

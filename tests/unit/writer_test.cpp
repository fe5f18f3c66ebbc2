// ----------------------------------------------------------------------------
// writer_test.cpp  Liberty writer, readers and corner headers
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "characterise/kit.h"
#include "characterise/loads.h"
#include "characterise/store.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "liberty_files.h"
#include "source_root.h"
#include "test_trees.h"
#include "three_state_cells.h"

namespace loadmodel::liberty {
namespace {

namespace fs = std::filesystem;
using fixture::contains;
using fixture::failure;

const fs::path root = source_root();

KitHeader sky130_header() {
  const auto kit = characterise::load_kit(root, "sky130A");
  return read_kit_header(kit.liberty_files);
}

Table small_table(double base) {
  return {{5e-12, 1.5e-9}, {0.5e-15, 100e-15}, {{base, base + 1e-12}, {base + 2e-12, base + 3e-12}}};
}

SlewTable receiver_table(std::vector<double> index, std::vector<double> values) { return {index, values}; }

// receiver_capacitance2 of each pin: its first part times 1.25 rising and
// 1.5 falling, so no second-part value equals a first-part one
void add_late_tables(InputPin& pin) {
  pin.rise_late_table = pin.rise_table;
  pin.fall_late_table = pin.fall_table;
  for (double& value : pin.rise_late_table.values) value *= 1.25;
  for (double& value : pin.fall_late_table.values) value *= 1.5;
}

// reference at the middle point, the range 0.9 to 1.05 of it
InputPin input_pin(const std::string& name, double rise, double fall) {
  const std::vector<double> slews = {5e-12, 50e-12, 1.5e-9};
  InputPin pin{name, rise, fall, 1.5e-9, receiver_table(slews, {0.9 * rise, rise, 1.05 * rise}),
               receiver_table(slews, {1.05 * fall, fall, 0.9 * fall})};
  add_late_tables(pin);
  return pin;
}

TimingArc timing_arc(const std::string& related_pin, const std::string& sense, double base) {
  TimingArc arc;
  arc.related_pin = related_pin;
  arc.timing_sense = sense;
  arc.cell_rise = small_table(base);
  arc.cell_fall = small_table(base + 10e-12);
  arc.rise_transition = small_table(base + 20e-12);
  arc.fall_transition = small_table(base + 30e-12);
  return arc;
}

LibraryView one_cell_library(double rise, double fall) {
  LibraryView library;
  library.name = "unit";
  library.header = sky130_header();
  library.corner = "unit";
  library.vdd = 1.8;
  library.temperature = 25;
  CellView cell;
  cell.name = "unitcell";
  cell.area = 3.75;
  cell.inputs = {input_pin("A", rise, fall)};
  cell.outputs.resize(1);
  cell.outputs[0].name = "Y";
  cell.outputs[0].function = "(!A)";
  cell.outputs[0].max_capacitance = 100e-15;
  cell.outputs[0].arcs = {timing_arc("A", "negative_unate", 10e-12)};
  library.cells = {cell};
  return library;
}

// unitinv/A has its least rise value at the first slew and its greatest at the
// last, and its fall values the other way round. unitnand2/A turns both
// orders over, and unitnand2/B keeps every extreme inside the axis. The larger
// reference is fall on unitinv/A and rise on unitnand2/A.
LibraryView two_cell_library() {
  LibraryView library = one_cell_library(2e-15, 2e-15);
  library.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}};

  CellView inverter;
  inverter.name = "unitinv";
  inverter.area = 3.75;
  inverter.pg_pins = {{"VPWR", "primary_power"}, {"VGND", "primary_ground"}};
  const std::vector<double> inverter_slews = {5e-12, 50e-12, 1.5e-9};
  inverter.inputs = {{"A", 2.2e-15, 2.9e-15, 1.5e-9, receiver_table(inverter_slews, {2.0e-15, 2.2e-15, 2.5e-15}),
                      receiver_table(inverter_slews, {3.1e-15, 2.9e-15, 2.7e-15})}};
  inverter.outputs.resize(1);
  inverter.outputs[0].name = "Y";
  inverter.outputs[0].function = "(!A)";
  inverter.outputs[0].max_capacitance = 100e-15;
  inverter.outputs[0].arcs = {timing_arc("A", "negative_unate", 11e-12)};

  CellView nand;
  nand.name = "unitnand2";
  nand.area = 5.0;
  nand.pg_pins = inverter.pg_pins;
  const std::vector<double> nand_slews = {5e-12, 30e-12, 200e-12, 1.5e-9};
  nand.inputs = {{"A", 3.2e-15, 2.75e-15, 1.5e-9, receiver_table(nand_slews, {3.3e-15, 3.2e-15, 3.15e-15, 3.05e-15}),
                  receiver_table(nand_slews, {2.6e-15, 2.7e-15, 2.75e-15, 2.8e-15})},
                 {"B", 2.1e-15, 1.75e-15, 1.5e-9, receiver_table(nand_slews, {2.0e-15, 2.15e-15, 1.9e-15, 2.05e-15}),
                  receiver_table(nand_slews, {1.8e-15, 1.7e-15, 1.85e-15, 1.75e-15})}};
  nand.outputs.resize(1);
  nand.outputs[0].name = "Y";
  nand.outputs[0].function = "(!(A&B))";
  nand.outputs[0].max_capacitance = 100e-15;
  nand.outputs[0].arcs = {timing_arc("A", "negative_unate", 12e-12), timing_arc("B", "negative_unate", 13e-12)};

  for (auto* cell : {&inverter, &nand})
    for (auto& pin : cell->inputs) add_late_tables(pin);
  library.name = "unit_two";
  library.cells = {inverter, nand};
  return library;
}

// unitebufn drives Z from A, enables it from TE_B low and disables it from
// TE_B high. unitmux2 has two arcs from S, the second on its own axes.
LibraryView three_state_library() {
  LibraryView library = one_cell_library(2e-15, 2e-15);
  library.name = "unit_three_state";

  CellView buffer;
  buffer.name = "unitebufn";
  buffer.area = 11.25;
  buffer.inputs = {input_pin("A", 2.5e-15, 2.4e-15), input_pin("TE_B", 4.2e-15, 4.6e-15)};
  buffer.outputs.resize(1);
  buffer.outputs[0].name = "Z";
  buffer.outputs[0].function = "(A)";
  buffer.outputs[0].three_state = "(TE_B)";
  buffer.outputs[0].rise_capacitance = 6.5e-15;
  buffer.outputs[0].fall_capacitance = 7.25e-15;
  buffer.outputs[0].max_capacitance = 100e-15;
  TimingArc enable = timing_arc("TE_B", "negative_unate", 40e-12);
  enable.timing_type = "three_state_enable";
  TimingArc disable;
  disable.related_pin = "TE_B";
  disable.timing_sense = "positive_unate";
  disable.timing_type = "three_state_disable";
  disable.disable_rise = {{5e-12, 200e-12, 1.5e-9}, {31e-12, 44e-12, 120e-12}};
  disable.disable_fall = {{5e-12, 200e-12, 1.5e-9}, {27e-12, 39e-12, 105e-12}};
  disable.disable_rise_transition = 15e-12;
  disable.disable_fall_transition = 12.5e-12;
  buffer.outputs[0].arcs = {timing_arc("A", "positive_unate", 20e-12), enable, disable};

  CellView mux;
  mux.name = "unitmux2";
  mux.area = 21.25;
  mux.inputs = {input_pin("A0", 1.8e-15, 1.9e-15), input_pin("A1", 1.85e-15, 1.95e-15), input_pin("S", 3.4e-15, 3.1e-15)};
  mux.outputs.resize(1);
  mux.outputs[0].name = "X";
  mux.outputs[0].function = "(A0&!S) | (A1&S)";
  mux.outputs[0].max_capacitance = 100e-15;
  TimingArc select_low = timing_arc("S", "negative_unate", 60e-12);
  for (Table* table : {&select_low.cell_rise, &select_low.cell_fall, &select_low.rise_transition,
                       &select_low.fall_transition}) {
    table->index_1 = {10e-12, 0.8e-9, 1.5e-9};
    table->index_2 = {1e-15, 50e-15};
    table->values.push_back({table->values[1][0] + 5e-12, table->values[1][1] + 5e-12});
  }
  mux.outputs[0].arcs = {timing_arc("A0", "positive_unate", 30e-12), timing_arc("A1", "positive_unate", 31e-12),
                     timing_arc("S", "positive_unate", 50e-12), select_low};

  library.cells = {buffer, mux};
  return library;
}

fs::path write_file(const LibraryView& library, const std::string& name) {
  return fixture::write_library_file(library, "writer", name);
}

std::string read_file(const fs::path& file) { return fixture::read_text_file(file); }

template <typename Read>
auto read_back(const LibraryView& library, const std::string& name, Read read) {
  return fixture::read_library_back(library, "writer", name, read);
}

std::string written_text(const LibraryView& library, const std::string& name) {
  return read_back(library, name, read_file);
}

// text of one pin group as the writer lays it out
std::string pin_group(const std::string& text, const std::string& cell, const std::string& pin) {
  const auto start = text.find("    pin (" + pin + ") {", text.find("  cell (" + cell + ") {"));
  if (start == std::string::npos) return "";
  return text.substr(start, text.find("\n    }\n", start) + 7 - start);
}

// removes the group or line that starts at the first marker after the anchor
std::string without(const std::string& text, const std::string& anchor, const std::string& marker) {
  const auto start = text.rfind('\n', text.find(marker, text.find(anchor))) + 1;
  const bool group = marker.back() == '{';
  const auto end = group ? text.find("\n        }\n", start) + 11 : text.find('\n', start) + 1;
  return text.substr(0, start) + text.substr(end);
}

void expect_near_relative(double actual, double expected, const std::string& what) {
  EXPECT_NEAR(actual, expected, 1e-6 * std::abs(expected)) << what;
}

void expect_table(const SlewTable& actual, const SlewTable& expected, const std::string& what) {
  ASSERT_EQ(actual.index_1.size(), expected.index_1.size()) << what;
  ASSERT_EQ(actual.values.size(), expected.values.size()) << what;
  for (std::size_t k = 0; k < expected.index_1.size(); ++k) {
    expect_near_relative(actual.index_1[k], expected.index_1[k], what + " index_1");
    expect_near_relative(actual.values[k], expected.values[k], what + " values");
  }
}

// ---- pin capacitance round trip --------------------------------------------
TEST(Writer, PinCapacitanceRoundTripInBothOrders) {
  for (auto [rise, fall] : {std::pair{2.0e-15, 3.0e-15}, std::pair{3.0e-15, 2.0e-15}}) {
    const fs::path file = write_file(one_cell_library(rise, fall), "round");
    const auto pins = read_pin_capacitances(file);
    ASSERT_EQ(pins.size(), 1u);
    EXPECT_NEAR(pins[0].rise, rise, 1e-21);
    EXPECT_NEAR(pins[0].fall, fall, 1e-21);
    EXPECT_TRUE(contains(read_file(file), "      capacitance : 0.003;\n"));
    fs::remove(file);
  }
}

TEST(Writer, ReceiverTablesRoundTrip) {
  const LibraryView library = two_cell_library();
  const auto pins = read_back(library, "receiver", read_pin_capacitances);

  ASSERT_EQ(pins.size(), 3u);
  std::size_t entry = 0;
  for (const auto& cell : library.cells)
    for (const auto& pin : cell.inputs) {
      const auto& read = pins[entry++];
      const std::string what = cell.name + "/" + pin.name;
      EXPECT_EQ(read.cell, cell.name);
      EXPECT_EQ(read.pin, pin.name);
      expect_near_relative(read.rise, pin.rise_capacitance, what + " rise");
      expect_near_relative(read.fall, pin.fall_capacitance, what + " fall");
      expect_table(read.rise_table, pin.rise_table, what + " rise table");
      expect_table(read.fall_table, pin.fall_table, what + " fall table");
      expect_table(read.rise_late_table, pin.rise_late_table, what + " rise late table");
      expect_table(read.fall_late_table, pin.fall_late_table, what + " fall late table");
    }

  // ranges: least first, least last, then both inside the axis
  const struct {
    const char* what;
    std::pair<double, double> read, expected;
  } ranges[] = {{"unitinv/A rise", pins[0].rise_range, {2.0e-15, 2.5e-15}},
                {"unitinv/A fall", pins[0].fall_range, {2.7e-15, 3.1e-15}},
                {"unitnand2/A rise", pins[1].rise_range, {3.05e-15, 3.3e-15}},
                {"unitnand2/A fall", pins[1].fall_range, {2.6e-15, 2.8e-15}},
                {"unitnand2/B rise", pins[2].rise_range, {1.9e-15, 2.15e-15}},
                {"unitnand2/B fall", pins[2].fall_range, {1.7e-15, 1.85e-15}}};
  for (const auto& range : ranges) {
    expect_near_relative(range.read.first, range.expected.first, std::string(range.what) + " least");
    expect_near_relative(range.read.second, range.expected.second, std::string(range.what) + " greatest");
  }
}

TEST(Writer, CapacitanceIsTheLargerEdgeInBothOrders) {
  const std::string text = written_text(two_cell_library(), "larger");

  EXPECT_TRUE(contains(pin_group(text, "unitinv", "A"), "      capacitance : 0.0029;\n"));
  EXPECT_TRUE(contains(pin_group(text, "unitnand2", "A"), "      capacitance : 0.0032;\n"));
}

TEST(Writer, InputPinLayout) {
  const std::string text = written_text(two_cell_library(), "layout");

  EXPECT_EQ(pin_group(text, "unitinv", "A"),
            "    pin (A) {\n"
            "      direction : input;\n"
            "      capacitance : 0.0029;\n"
            "      rise_capacitance : 0.0022;\n"
            "      fall_capacitance : 0.0029;\n"
            "      rise_capacitance_range (0.002, 0.0025);\n"
            "      fall_capacitance_range (0.0027, 0.0031);\n"
            "      max_transition : 1.5;\n"
            "      related_power_pin : VPWR;\n"
            "      related_ground_pin : VGND;\n"
            "      receiver_capacitance () {\n"
            "        receiver_capacitance1_rise (unitinv__A__receiver) {\n"
            "          index_1 (\"0.005, 0.05, 1.5\");\n"
            "          values (\"0.002, 0.0022, 0.0025\");\n"
            "        }\n"
            "        receiver_capacitance1_fall (unitinv__A__receiver) {\n"
            "          index_1 (\"0.005, 0.05, 1.5\");\n"
            "          values (\"0.0031, 0.0029, 0.0027\");\n"
            "        }\n"
            "        receiver_capacitance2_rise (unitinv__A__receiver) {\n"
            "          index_1 (\"0.005, 0.05, 1.5\");\n"
            "          values (\"0.0025, 0.00275, 0.003125\");\n"
            "        }\n"
            "        receiver_capacitance2_fall (unitinv__A__receiver) {\n"
            "          index_1 (\"0.005, 0.05, 1.5\");\n"
            "          values (\"0.00465, 0.00435, 0.00405\");\n"
            "        }\n"
            "      }\n"
            "    }\n");

  // receiver templates come after every arc template
  const std::string receiver_template =
      "  lu_table_template (unitnand2__B__receiver) {\n"
      "    variable_1 : input_net_transition;\n"
      "    index_1 (\"0.005, 0.03, 0.2, 1.5\");\n"
      "  }\n";
  ASSERT_TRUE(contains(text, receiver_template));
  EXPECT_LT(text.find("lu_table_template (unitnand2__B) {"), text.find("lu_table_template (unitinv__A__receiver) {"));
  EXPECT_LT(text.find(receiver_template), text.find("  cell ("));
}

// ---- writer errors ---------------------------------------------------------
TEST(Writer, NonPositiveCapacitanceFails) {
  std::ostringstream out;
  EXPECT_THROW(write_liberty(one_cell_library(0, 2e-15), out), std::runtime_error);
  EXPECT_THROW(write_liberty(one_cell_library(2e-15, -1e-18), out), std::runtime_error);
}

TEST(Writer, BadReceiverTablesFail) {
  auto fails = [](const std::function<void(InputPin&)>& change, const std::string& reason, const std::string& part) {
    LibraryView library = one_cell_library(2e-15, 3e-15);
    change(library.cells[0].inputs[0]);
    std::ostringstream out;
    const std::string message = failure([&] { write_liberty(library, out); });
    EXPECT_TRUE(contains(message, "unitcell/A")) << reason << ": " << message;
    EXPECT_TRUE(contains(message, part)) << reason << ": " << message;
    EXPECT_TRUE(out.str().empty()) << reason;
  };

  fails([](InputPin& pin) { pin.rise_table = {{5e-12}, {2e-15}}; }, "one point", "fewer than two points");
  fails([](InputPin& pin) { pin.fall_table.values.pop_back(); }, "short values", "values for");
  fails([](InputPin& pin) { pin.rise_table.index_1[1] = pin.rise_table.index_1[0]; }, "repeated slew",
        "not strictly increasing");
  fails([](InputPin& pin) { pin.fall_table.values[1] = std::numeric_limits<double>::quiet_NaN(); }, "not finite",
        "not finite");
  fails([](InputPin& pin) { pin.rise_table.values[0] = 0; }, "zero value", "not positive");
  fails([](InputPin& pin) { pin.fall_table.values[2] = -1e-18; }, "negative value", "not positive");
  fails([](InputPin& pin) { pin.fall_table.index_1[1] = 60e-12; }, "different axes", "different index_1");
  fails([](InputPin& pin) { pin.rise_late_table.index_1[1] = 60e-12; }, "late axis", "another index_1");
  fails([](InputPin& pin) { pin.fall_late_table.values[0] = 0; }, "late zero", "not positive");
  fails([](InputPin& pin) { pin.rise_late_table.values.pop_back(); }, "late short", "values for");

  // references just past each end of their own table
  fails([](InputPin& pin) { pin.rise_capacitance = pin.rise_table.least() * (1 - 1e-9); }, "rise below",
        "rise_capacitance");
  fails([](InputPin& pin) { pin.rise_capacitance = pin.rise_table.greatest() * (1 + 1e-9); }, "rise above",
        "rise_capacitance");
  fails([](InputPin& pin) { pin.fall_capacitance = pin.fall_table.least() * (1 - 1e-9); }, "fall below",
        "fall_capacitance");
  fails([](InputPin& pin) { pin.fall_capacitance = pin.fall_table.greatest() * (1 + 1e-9); }, "fall above",
        "fall_capacitance");
}

TEST(Writer, ReferenceAtEitherEndOfItsTablePasses) {
  for (int end = 0; end < 2; ++end) {
    LibraryView library = one_cell_library(2e-15, 3e-15);
    InputPin& pin = library.cells[0].inputs[0];
    pin.rise_capacitance = end ? pin.rise_table.greatest() : pin.rise_table.least();
    pin.fall_capacitance = end ? pin.fall_table.greatest() : pin.fall_table.least();
    std::ostringstream out;
    EXPECT_NO_THROW(write_liberty(library, out)) << end;
  }
}

// ---- pin reader ------------------------------------------------------------
TEST(Reader, MissingAndGarbledFilesFail) {
  EXPECT_THROW(read_pin_capacitances(root / "tests/cases/liberty/no_such_file.lib"), std::runtime_error);

  const fs::path file = write_file(one_cell_library(2e-15, 3e-15), "garbled");
  const std::string text = read_file(file);
  std::string broken = text;
  broken.replace(broken.find("rise_capacitance : 0.002"), 24, "rise_capacitance : 0.0x2");
  std::ofstream(file) << broken;
  EXPECT_THROW(read_pin_capacitances(file), std::runtime_error);

  std::ofstream(file) << without(text, "pin (A)", "      fall_capacitance :");
  EXPECT_THROW(read_pin_capacitances(file), std::runtime_error);
  fs::remove(file);
}

// Each edit of the written two-cell library must fail naming the file,
// unitnand2/B and what is wrong.
TEST(Reader, BrokenReceiverDataFails) {
  const fs::path file = write_file(two_cell_library(), "broken");
  const std::string text = read_file(file);
  const std::string values = "values (\"0.0018, 0.0017, 0.00185, 0.00175\");";
  const std::string range = "rise_capacitance_range (0.0019, 0.00215);";
  ASSERT_TRUE(contains(text, values));
  ASSERT_TRUE(contains(text, range));
  auto replaced = [&](const std::string& old, const std::string& replacement) {
    std::string edited = text;
    return edited.replace(edited.find(old), old.size(), replacement);
  };

  const struct {
    const char* name;
    std::string text;
    const char* reason;
  } cases[] = {
      {"no fall table", without(text, "pin (B)", "        receiver_capacitance1_fall (unitnand2__B__receiver) {"),
       "lacks receiver_capacitance1_fall"},
      {"no rise table", without(text, "pin (B)", "        receiver_capacitance1_rise (unitnand2__B__receiver) {"),
       "lacks receiver_capacitance1_rise"},
      {"no late fall table", without(text, "pin (B)", "        receiver_capacitance2_fall (unitnand2__B__receiver) {"),
       "lacks receiver_capacitance2_fall"},
      {"no late rise table", without(text, "pin (B)", "        receiver_capacitance2_rise (unitnand2__B__receiver) {"),
       "lacks receiver_capacitance2_rise"},
      {"no fall range", without(text, "pin (B)", "      fall_capacitance_range ("), "lacks fall_capacitance_range"},
      {"no rise range", without(text, "pin (B)", "      rise_capacitance_range ("), "lacks rise_capacitance_range"},
      {"no values", without(text, "pin (B)", "          " + values), "lacks receiver_capacitance1_fall values"},
      {"garbled value", replaced(values, "values (\"0.0018, 0.00x17, 0.00185, 0.00175\");"), "garbled value '0.00x17'"},
      {"empty value", replaced(values, "values (\"0.0018, , 0.00185, 0.00175\");"), "garbled value ''"},
      {"short values", replaced(values, "values (\"0.0018, 0.0017, 0.00185\");"), "3 values for 4 index_1 points"},
      {"long values", replaced(values, "values (\"0.0018, 0.0017, 0.00185, 0.00175, 0.0016\");"),
       "5 values for 4 index_1 points"},
      {"garbled range", replaced(range, "rise_capacitance_range (0.0019, 0.00x215);"), "garbled value '0.00x215'"},
      {"one-value range", replaced(range, "rise_capacitance_range (0.0019);"), "expected two values"},
  };
  for (const auto& broken : cases) {
    std::ofstream(file) << broken.text;
    const std::string message = failure([&] { read_pin_capacitances(file); });
    EXPECT_TRUE(contains(message, file.string())) << broken.name << ": " << message;
    EXPECT_TRUE(contains(message, "unitnand2/B")) << broken.name << ": " << message;
    EXPECT_TRUE(contains(message, broken.reason)) << broken.name << ": " << message;
  }
  fs::remove(file);
}

TEST(Reader, ContinuedValuesLinesAreRead) {
  const fs::path file = write_file(two_cell_library(), "continued");
  std::string text = read_file(file);
  const std::string one_line = "values (\"0.0031, 0.0029, 0.0027\");";
  ASSERT_TRUE(contains(text, one_line));
  const std::string continued = "values ( \\\n            \"0.0031, 0.0029, \\\n0.0027\" \\\n          );";
  text.replace(text.find(one_line), one_line.size(), continued);
  std::ofstream(file) << text;

  const auto pins = read_pin_capacitances(file);
  fs::remove(file);
  ASSERT_EQ(pins.size(), 3u);
  expect_table(pins[0].fall_table, two_cell_library().cells[0].inputs[0].fall_table, "unitinv/A fall table");
}

// ---- transition reader -----------------------------------------------------
TEST(Reader, TransitionArcsRoundTrip) {
  const LibraryView library = two_cell_library();
  const auto arcs = read_back(library, "transition", read_transition_arcs);

  ASSERT_EQ(arcs.size(), 3u);
  std::size_t entry = 0;
  for (const auto& cell : library.cells)
    for (const auto& arc : cell.outputs[0].arcs) {
      const auto& read = arcs[entry++];
      const std::string what = cell.name + "/" + arc.related_pin;
      EXPECT_EQ(read.cell, cell.name);
      EXPECT_EQ(read.pin, "Y");
      EXPECT_EQ(read.related_pin, arc.related_pin);
      for (const auto& [written, back] : {std::pair{&arc.rise_transition, &read.rise_transition},
                                          std::pair{&arc.fall_transition, &read.fall_transition}}) {
        ASSERT_NO_THROW(back->validate()) << what;
        ASSERT_EQ(back->values.size(), written->values.size()) << what;
        for (std::size_t i = 0; i < written->index_1.size(); ++i)
          expect_near_relative(back->index_1[i], written->index_1[i], what + " index_1");
        for (std::size_t j = 0; j < written->index_2.size(); ++j)
          expect_near_relative(back->index_2[j], written->index_2[j], what + " index_2");
        for (std::size_t i = 0; i < written->values.size(); ++i)
          for (std::size_t j = 0; j < written->values[i].size(); ++j)
            expect_near_relative(back->values[i][j], written->values[i][j], what + " values");
      }
    }
}

TEST(Reader, TransitionArcFailures) {
  EXPECT_THROW(read_transition_arcs(root / "tests/cases/liberty/no_such_file.lib"), std::runtime_error);

  const fs::path file = write_file(two_cell_library(), "arcs");
  const std::string text = read_file(file);
  const std::string nand_b = "related_pin : \"B\";";
  ASSERT_TRUE(contains(text, nand_b));

  std::ofstream(file) << without(text, nand_b, "        fall_transition (unitnand2__B) {");
  std::string message = failure([&] { read_transition_arcs(file); });
  EXPECT_TRUE(contains(message, file.string() + ": unitnand2/Y related_pin B")) << message;
  EXPECT_TRUE(contains(message, "lacks fall_transition")) << message;

  std::ofstream(file) << without(text, "fall_transition (unitnand2__B) {", "          index_2 (");
  message = failure([&] { read_transition_arcs(file); });
  EXPECT_TRUE(contains(message, "unitnand2/Y related_pin B")) << message;
  EXPECT_TRUE(contains(message, "lacks fall_transition index_2")) << message;

  std::string garbled = text;
  const auto row = garbled.find("            \"", garbled.find("rise_transition (unitnand2__B) {"));
  garbled.replace(row + 13, 1, "x");
  std::ofstream(file) << garbled;
  message = failure([&] { read_transition_arcs(file); });
  EXPECT_TRUE(contains(message, "unitnand2/Y related_pin B rise_transition values")) << message;
  EXPECT_TRUE(contains(message, "garbled value")) << message;
  fs::remove(file);
}

// ---- three-state outputs ---------------------------------------------------
TEST(Writer, ThreeStateOutputLayout) {
  const std::string text = written_text(three_state_library(), "three-state");

  const std::string output = pin_group(text, "unitebufn", "Z");
  EXPECT_EQ(output.substr(0, output.find("      timing () {")),
            "    pin (Z) {\n"
            "      direction : output;\n"
            "      function : \"(A)\";\n"
            "      three_state : \"(TE_B)\";\n"
            "      capacitance : 0.00725;\n"
            "      rise_capacitance : 0.0065;\n"
            "      fall_capacitance : 0.00725;\n"
            "      max_capacitance : 0.1;\n");
  EXPECT_TRUE(contains(output,
                       "      timing () {\n"
                       "        related_pin : \"TE_B\";\n"
                       "        timing_sense : positive_unate;\n"
                       "        timing_type : three_state_disable;\n"
                       "        cell_rise (unitebufn__TE_B__disable) {\n"
                       "          index_1 (\"0.005, 0.2, 1.5\");\n"
                       "          values (\"0.031, 0.044, 0.12\");\n"
                       "        }\n"
                       "        rise_transition (scalar) {\n"
                       "          values (\"0.015\");\n"
                       "        }\n"
                       "        cell_fall (unitebufn__TE_B__disable) {\n"
                       "          index_1 (\"0.005, 0.2, 1.5\");\n"
                       "          values (\"0.027, 0.039, 0.105\");\n"
                       "        }\n"
                       "        fall_transition (scalar) {\n"
                       "          values (\"0.0125\");\n"
                       "        }\n"
                       "      }\n"))
      << output;
  EXPECT_TRUE(contains(output, "        timing_type : three_state_enable;\n"
                               "        cell_rise (unitebufn__TE_B) {\n"));

  // the disable arc has a 1-D template and no 2-D one
  EXPECT_TRUE(contains(text,
                       "  lu_table_template (unitebufn__TE_B__disable) {\n"
                       "    variable_1 : input_net_transition;\n"
                       "    index_1 (\"0.005, 0.2, 1.5\");\n"
                       "  }\n"));
  EXPECT_EQ(text.find("lu_table_template (unitebufn__TE_B__positive_unate)"), std::string::npos);

  // an output that is not three-state carries no capacitance
  const std::string mux = pin_group(text, "unitmux2", "X");
  for (const char* line : {"      capacitance :", "      rise_capacitance :", "      fall_capacitance :", "three_state"})
    EXPECT_FALSE(contains(mux, line)) << line;
}

TEST(Writer, TwoArcsFromOnePinHaveTheirOwnTemplates) {
  const std::string text = written_text(three_state_library(), "templates");

  EXPECT_TRUE(contains(text,
                       "  lu_table_template (unitmux2__S) {\n"
                       "    variable_1 : input_net_transition;\n"
                       "    variable_2 : total_output_net_capacitance;\n"
                       "    index_1 (\"0.005, 1.5\");\n"
                       "    index_2 (\"0.0005, 0.1\");\n"
                       "  }\n"));
  EXPECT_TRUE(contains(text,
                       "  lu_table_template (unitmux2__S__negative_unate) {\n"
                       "    variable_1 : input_net_transition;\n"
                       "    variable_2 : total_output_net_capacitance;\n"
                       "    index_1 (\"0.01, 0.8, 1.5\");\n"
                       "    index_2 (\"0.001, 0.05\");\n"
                       "  }\n"));
  const std::string mux = pin_group(text, "unitmux2", "X");
  const auto second = mux.find("timing_sense : negative_unate;");
  ASSERT_NE(second, std::string::npos);
  EXPECT_LT(mux.find("cell_rise (unitmux2__S) {"), second);
  EXPECT_NE(mux.find("cell_rise (unitmux2__S__negative_unate) {", second), std::string::npos);
  EXPECT_NE(text.find("lu_table_template (unitebufn__TE_B) {"), std::string::npos);

  // repeated arcs still get one template each
  LibraryView library = three_state_library();
  auto& arcs = library.cells[1].outputs[0].arcs;
  arcs.push_back(arcs[2]);
  arcs.push_back(arcs[2]);
  arcs.push_back(arcs[2]);
  std::ostringstream out;
  write_liberty(library, out);
  for (const char* name : {"unitmux2__S__positive_unate", "unitmux2__S__combinational__positive_unate",
                           "unitmux2__S__combinational__positive_unate__2"}) {
    const std::string opening = "  lu_table_template (" + std::string(name) + ") {\n";
    const auto first = out.str().find(opening);
    EXPECT_NE(first, std::string::npos) << name;
    EXPECT_EQ(out.str().find(opening, first + 1), std::string::npos) << name;
  }
}

TEST(Writer, BadThreeStateDataFails) {
  auto fails = [](const std::function<void(CellView&, CellView&)>& change, const std::string& reason,
                  const std::string& pin, const std::string& part) {
    LibraryView library = three_state_library();
    change(library.cells[0], library.cells[1]);
    std::ostringstream out;
    const std::string message = failure([&] { write_liberty(library, out); });
    EXPECT_TRUE(contains(message, pin)) << reason << ": " << message;
    EXPECT_TRUE(contains(message, part)) << reason << ": " << message;
    EXPECT_TRUE(out.str().empty()) << reason;
  };
  auto disable = [](CellView& cell) -> TimingArc& { return cell.outputs[0].arcs[2]; };
  const double nan = std::numeric_limits<double>::quiet_NaN();

  fails([](CellView& buffer, CellView&) { buffer.outputs[0].rise_capacitance = 0; }, "zero rise", "unitebufn/Z",
        "not positive");
  fails([](CellView& buffer, CellView&) { buffer.outputs[0].fall_capacitance = -1e-18; }, "negative fall", "unitebufn/Z",
        "not positive");
  fails([&](CellView& buffer, CellView&) { buffer.outputs[0].fall_capacitance = nan; }, "NaN fall", "unitebufn/Z",
        "not positive");
  fails([](CellView&, CellView& mux) { mux.outputs[0].rise_capacitance = 2e-15; }, "not three-state", "unitmux2/X",
        "not three-state");
  fails([&](CellView& buffer, CellView&) { disable(buffer).disable_rise = {{5e-12}, {31e-12}}; }, "one point",
        "unitebufn/Z related_pin TE_B", "cell_rise: slew table index_1 has fewer than two points");
  fails([&](CellView& buffer, CellView&) { disable(buffer).disable_fall.values[1] = nan; }, "NaN delay",
        "unitebufn/Z related_pin TE_B", "cell_fall: slew table value 1 is not finite");
  fails([&](CellView& buffer, CellView&) { disable(buffer).disable_fall.values.pop_back(); }, "short delays",
        "unitebufn/Z related_pin TE_B", "2 values for 3 index_1 points");
  fails([&](CellView& buffer, CellView&) { disable(buffer).disable_rise_transition = nan; }, "NaN transition",
        "unitebufn/Z related_pin TE_B", "not finite");
  fails([&](CellView& buffer, CellView&) {
    disable(buffer).disable_fall_transition = std::numeric_limits<double>::infinity();
  }, "infinite transition", "unitebufn/Z related_pin TE_B", "not finite");
}

// ---- three-state readers ---------------------------------------------------
TEST(Reader, ThreeStateOutputFollowsTheInputPins) {
  const LibraryView library = three_state_library();
  const auto pins = read_back(library, "three-state-pins", read_pin_capacitances);

  const char* names[] = {"unitebufn/A", "unitebufn/TE_B", "unitmux2/A0", "unitmux2/A1", "unitmux2/S", "unitebufn/Z"};
  ASSERT_EQ(pins.size(), 6u);
  for (std::size_t k = 0; k < pins.size(); ++k) EXPECT_EQ(pins[k].cell + "/" + pins[k].pin, names[k]);
  expect_near_relative(pins[1].fall, 4.6e-15, "unitebufn/TE_B fall");

  const auto& output = pins.back();
  expect_near_relative(output.rise, 6.5e-15, "unitebufn/Z rise");
  expect_near_relative(output.fall, 7.25e-15, "unitebufn/Z fall");
  EXPECT_EQ(output.rise_range, std::make_pair(0.0, 0.0));
  EXPECT_EQ(output.fall_range, std::make_pair(0.0, 0.0));
  for (const SlewTable* table : {&output.rise_table, &output.fall_table, &output.rise_late_table, &output.fall_late_table})
    EXPECT_TRUE(table->index_1.empty() && table->values.empty());
}

TEST(Reader, BrokenThreeStateOutputFails) {
  const fs::path file = write_file(three_state_library(), "three-state-broken");
  const std::string text = read_file(file);
  const std::string fall = "      fall_capacitance : 0.00725;";
  ASSERT_TRUE(contains(text, fall));
  std::string garbled = text;
  garbled.replace(garbled.find(fall), fall.size(), "      fall_capacitance : 0.00x725;");
  const std::string lone_capacitance =
      without(without(text, "pin (Z)", "      rise_capacitance :"), "pin (Z)", "      fall_capacitance :");
  std::string empty_expression = text;
  empty_expression.replace(empty_expression.find("three_state : \"(TE_B)\";"), 22, "three_state : \"\";");

  const struct {
    const char* name;
    std::string text;
    const char* reason;
  } cases[] = {
      {"capacitance alone", lone_capacitance, "lacks rise_capacitance, fall_capacitance (capacitance alone"},
      {"no fall", without(text, "pin (Z)", "      fall_capacitance :"), "lacks fall_capacitance"},
      {"garbled fall", garbled, "garbled value '0.00x725'"},
      {"empty expression", empty_expression, "three_state names no expression"},
  };
  for (const auto& broken : cases) {
    std::ofstream(file) << broken.text;
    const std::string message = failure([&] { read_pin_capacitances(file); });
    EXPECT_TRUE(contains(message, file.string() + ": unitebufn/Z")) << broken.name << ": " << message;
    EXPECT_TRUE(contains(message, broken.reason)) << broken.name << ": " << message;
  }
  fs::remove(file);
}

TEST(Reader, TransitionArcsLeaveOutDisableGroups) {
  const LibraryView library = three_state_library();
  const auto arcs = read_back(library, "three-state-transitions", read_transition_arcs);

  const char* names[] = {"unitebufn/A", "unitebufn/TE_B", "unitmux2/A0", "unitmux2/A1", "unitmux2/S", "unitmux2/S"};
  ASSERT_EQ(arcs.size(), 6u);
  for (std::size_t k = 0; k < arcs.size(); ++k) EXPECT_EQ(arcs[k].cell + "/" + arcs[k].related_pin, names[k]);
  expect_near_relative(arcs[1].rise_transition.values[1][1], library.cells[0].outputs[0].arcs[1].rise_transition.values[1][1],
                       "enable rise_transition");
  ASSERT_EQ(arcs[5].fall_transition.index_1.size(), 3u);
  expect_near_relative(arcs[5].fall_transition.values[2][1], 98e-12, "second S arc fall_transition");
}

// A disable group needs no 2-D transitions, but its text is still checked.
TEST(Reader, TransitionArcsCheckTheDisableGroupText) {
  const fs::path file = write_file(three_state_library(), "three-state-transition-text");
  const std::string text = read_file(file);
  const std::string group = "timing_type : three_state_disable;";

  std::ofstream(file) << without(without(text, group, "        rise_transition (scalar) {"), group,
                                 "        fall_transition (scalar) {");
  EXPECT_EQ(read_transition_arcs(file).size(), 6u);

  std::string garbled = text;
  garbled.replace(garbled.find("values (\"0.015\");"), 17, "values (\"0.0x15\");");
  std::ofstream(file) << garbled;
  const std::string message = failure([&] { read_transition_arcs(file); });
  EXPECT_TRUE(contains(message, "unitebufn/Z related_pin TE_B rise_transition values")) << message;
  EXPECT_TRUE(contains(message, "garbled value '0.0x15'")) << message;
  fs::remove(file);
}

TEST(Reader, DisableArcsRoundTrip) {
  const LibraryView library = three_state_library();
  const auto arcs = read_back(library, "disable", read_disable_arcs);

  ASSERT_EQ(arcs.size(), 1u);
  const TimingArc& written = library.cells[0].outputs[0].arcs[2];
  EXPECT_EQ(arcs[0].cell, "unitebufn");
  EXPECT_EQ(arcs[0].pin, "Z");
  EXPECT_EQ(arcs[0].related_pin, "TE_B");
  expect_table(arcs[0].cell_rise, written.disable_rise, "cell_rise");
  expect_table(arcs[0].cell_fall, written.disable_fall, "cell_fall");
  expect_near_relative(arcs[0].rise_transition, 15e-12, "rise_transition");
  expect_near_relative(arcs[0].fall_transition, 12.5e-12, "fall_transition");

  // a library without three-state cells holds none
  EXPECT_TRUE(read_back(two_cell_library(), "no-disable", read_disable_arcs).empty());
}

TEST(Reader, DisableIndexComesFromTheTemplateWhenTheGroupHasNone) {
  const fs::path file = write_file(three_state_library(), "disable-template");
  const std::string text = read_file(file);
  const std::string index = "          index_1 (\"0.005, 0.2, 1.5\");\n";
  std::string edited = text;
  for (int k = 0; k < 2; ++k) edited.erase(edited.find(index), index.size());
  std::string moved = edited;
  const std::string axis = "    index_1 (\"0.005, 0.2, 1.5\");\n";
  moved.replace(moved.find(axis), axis.size(), "    index_1 (\"0.01, 0.3, 2\");\n");
  std::ofstream(file) << moved;
  const auto arcs = read_disable_arcs(file);
  fs::remove(file);

  ASSERT_EQ(arcs.size(), 1u);
  expect_table(arcs[0].cell_fall, {{10e-12, 300e-12, 2e-9}, {27e-12, 39e-12, 105e-12}}, "cell_fall");
}

// Each edit of the disable group must fail naming the file, the arc and what
// is wrong.
TEST(Reader, BrokenDisableArcsFail) {
  EXPECT_THROW(read_disable_arcs(root / "tests/cases/liberty/no_such_file.lib"), std::runtime_error);

  const fs::path file = write_file(three_state_library(), "disable-broken");
  const std::string text = read_file(file);
  const std::string group = "timing_type : three_state_disable;";
  const std::string rise_values = "values (\"0.031, 0.044, 0.12\");";
  const std::string fall_group = "cell_fall (unitebufn__TE_B__disable) {";
  const std::string index = "index_1 (\"0.005, 0.2, 1.5\");";
  const std::string transition = "values (\"0.015\");";
  auto replaced = [&](const std::string& old, const std::string& replacement) {
    std::string edited = text;
    return edited.replace(edited.find(old, edited.find(group)), old.size(), replacement);
  };
  std::string no_index = text;
  for (int k = 0; k < 3; ++k) no_index.erase(no_index.find(index), index.size());
  std::string garbled_template = text;
  for (int k = 0; k < 2; ++k) garbled_template.erase(garbled_template.rfind(index), index.size());
  garbled_template.replace(garbled_template.find(index), index.size(), "index_1 (\"0.005, 0.2, 1.x5\");");

  const struct {
    const char* name;
    std::string text;
    const char* reason;
  } cases[] = {
      {"no cell_rise", without(text, group, "        cell_rise ("), "lacks cell_rise"},
      {"no cell_fall", without(text, group, "        " + fall_group), "lacks cell_fall"},
      {"no rise_transition", without(text, group, "        rise_transition (scalar) {"), "lacks rise_transition"},
      {"no fall_transition", without(text, group, "        fall_transition (scalar) {"), "lacks fall_transition"},
      {"no cell_fall values", without(text, fall_group, "          values ("), "lacks cell_fall values"},
      {"no transition values", without(text, "rise_transition (scalar) {", "          values ("),
       "lacks rise_transition values"},
      {"no index anywhere", no_index, "lacks cell_rise index_1"},
      {"garbled template index", garbled_template, "cell_rise index_1: garbled value '1.x5'"},
      {"garbled delay", replaced(rise_values, "values (\"0.031, 0.0x44, 0.12\");"), "garbled value '0.0x44'"},
      {"garbled index", replaced(index, "index_1 (\"0.005, 0.2x, 1.5\");"), "cell_rise index_1: garbled value '0.2x'"},
      {"short delays", replaced(rise_values, "values (\"0.031, 0.044\");"), "2 values for 3 index_1 points"},
      {"falling index", replaced(index, "index_1 (\"0.005, 0.002, 1.5\");"), "not strictly increasing"},
      {"garbled transition", replaced(transition, "values (\"0.0x15\");"), "rise_transition values: garbled value"},
      {"two transitions", replaced(transition, "values (\"0.015, 0.02\");"), "holds 2 values, not one scalar"},
      {"2-D template", replaced(fall_group, "cell_fall (unitebufn__TE_B) {"),
       "template unitebufn__TE_B is over input_net_transition and a second variable"},
      {"scalar delay", replaced(fall_group, "cell_fall (scalar) {"), "template scalar is not over input_net_transition"},
  };
  for (const auto& broken : cases) {
    ASSERT_NE(broken.text, text) << broken.name;
    std::ofstream(file) << broken.text;
    const std::string message = failure([&] { read_disable_arcs(file); });
    EXPECT_TRUE(contains(message, file.string() + ": unitebufn/Z related_pin TE_B")) << broken.name << ": " << message;
    EXPECT_TRUE(contains(message, broken.reason)) << broken.name << ": " << message;
  }
  fs::remove(file);
}

// A three-state output on a net is a load without receiver tables, so it
// adds its scalar at every slew and no late part.
TEST(Reader, ThreeStateOutputAsALoadTakesItsScalar) {
  using characterise::Edge;
  const auto written = read_back(three_state_library(), "three-state-load", read_pin_capacitances);

  rc::Tree tree = fixture::two_branch({500, 60e-15, 100, 12e-15, 1000, 30e-15});
  tree.loads[0].cell = "unitebufn";
  tree.loads[1].cell = "unitebufn";
  tree.loads[1].pin = "Z";
  const std::vector<double> slews = {50e-12, 700e-12};
  const auto rise = characterise::load_pin_capacitances_at(tree, written, Edge::rise, slews, "unit.lib");
  const auto fall = characterise::load_pin_capacitances_at(tree, written, Edge::fall, slews, "unit.lib");
  const auto fall_late = characterise::load_late_capacitances_at(tree, written, Edge::fall, slews, "unit.lib");
  const auto ranges = characterise::rising_pin_capacitances(written, "unit.lib")(tree);
  expect_near_relative(rise[0], 2.5e-15, "A rise");
  expect_near_relative(rise[1], 6.5e-15, "Z rise");
  expect_near_relative(fall[1], 7.25e-15, "Z fall");
  expect_near_relative(fall_late[1], 7.25e-15, "Z late fall");
  expect_near_relative(ranges[0], 1.05 * 2.5e-15, "A greatest rise");
  expect_near_relative(ranges[1], 6.5e-15, "Z rise");
}

// ---- corners the kit does not ship -----------------------------------------
// The header comes from the kit, voltage and temperature from the corner, so
// a corner outside the shipped ones still gets a whole header.
TEST(Writer, UnshippedCornersTakeTheirOwnConditions) {
  const auto kit = characterise::load_kit(root, "sky130A");
  const auto header = read_kit_header(kit.liberty_files);
  const characterise::Corner corners[] = {{"tt_n55C_1v80", "tt", 1.80, -55, false},
                                          {"tt_150C_1v80", "tt", 1.80, 150, false},
                                          {"tt_025C_1v70", "tt", 1.70, 25, false}};
  for (const auto& corner : corners) {
    auto library = characterise::library_view(kit, corner, header, {}, {}, {}, {}, 130.16e-12);
    std::ostringstream out;
    write_liberty(library, out);
    const std::string text = out.str();
    std::ostringstream voltage, temperature;
    voltage << "    voltage : " << corner.vdd << ";";
    temperature << "    temperature : " << corner.temperature << ";";
    EXPECT_NE(text.find(voltage.str()), std::string::npos) << corner.name;
    EXPECT_NE(text.find(temperature.str()), std::string::npos) << corner.name;
    EXPECT_NE(text.find("operating_conditions (" + corner.name + ")"), std::string::npos);
    EXPECT_NE(text.find("time_unit : \"1ns\";"), std::string::npos);
    EXPECT_NE(text.find("slew_derate_from_library : 1;"), std::string::npos);
  }
}

}  // namespace
}  // namespace loadmodel::liberty

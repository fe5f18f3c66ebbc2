// ----------------------------------------------------------------------------
// store_test.cpp  stored NLDM arcs and the library view
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>

#include <toml++/toml.hpp>

#include "characterise/store.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "three_state_cells.h"

namespace loadmodel::characterise {
namespace {

namespace fs = std::filesystem;
using fixture::contains;
using fixture::failure;

// ---- fixtures --------------------------------------------------------------
Kit unit_kit(const std::string& name = "sky130A") {
  Kit kit;
  kit.name = name;
  return kit;
}

const Corner corner{"tt_025C_1v80", "tt", 1.80, 25, false};
constexpr double reference_slew = 50e-12;

liberty::KitHeader unit_header() {
  liberty::KitHeader header;
  header.time_unit = "1ns";
  header.voltage_unit = "1V";
  header.current_unit = "1mA";
  header.pulling_resistance_unit = "1kohm";
  header.capacitive_load_scale = 1;
  header.capacitive_load_unit = "pf";
  header.input_threshold_pct_rise = header.input_threshold_pct_fall = 50;
  header.output_threshold_pct_rise = header.output_threshold_pct_fall = 50;
  header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 20;
  header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 80;
  header.slew_derate_from_library = 1;
  return header;
}

// output of each fixture cell
const std::map<std::string, std::string> outputs = {{"unitebufn", "Z"}, {"unitmux2", "X"}};

// 2-D tables that differ by base, so each arc's own tables can be told apart
liberty::Table grid(double base, double last_slew = 1.5e-9, double last_load = 100e-15) {
  return {{5e-12, last_slew}, {0.5e-15, last_load}, {{base, base + 1e-12}, {base + 2e-12, base + 3e-12}}};
}

ArcModel model(const std::string& cell, const std::string& from, const std::string& sense, double base,
               const std::string& type = "combinational") {
  ArcModel arc;
  arc.cell = cell;
  arc.from = from;
  arc.to = outputs.at(cell);
  arc.sense = sense;
  arc.type = type;
  arc.cell_rise = grid(base);
  arc.cell_fall = grid(base + 10e-12);
  arc.rise_transition = grid(base + 20e-12);
  arc.fall_transition = grid(base + 30e-12);
  arc.rounds = 2;
  arc.simulated = 17;
  arc.worst_midpoint_ratio = 0.625;
  return arc;
}

// The disable axis runs past every 2-D axis, so a limit taken from it shows.
ArcModel disable_model() {
  ArcModel arc;
  arc.cell = "unitebufn";
  arc.from = "TE_B";
  arc.to = "Z";
  arc.sense = "positive_unate";
  arc.type = "three_state_disable";
  arc.disable_rise = {{5e-12, 200e-12, 3e-9}, {31e-12, 44e-12, 120e-12}};
  arc.disable_fall = {{5e-12, 200e-12, 3e-9}, {27e-12, 39e-12, 105e-12}};
  arc.disable_rise_transition = 15e-12;
  arc.disable_fall_transition = 12.5e-12;
  arc.rounds = 1;
  arc.simulated = 3;
  return arc;
}

Arc arc(const std::string& from, const std::string& sense, const std::string& type = "combinational") {
  Arc result;
  result.from = from;
  result.sense = sense;
  result.type = type;
  return result;
}

std::vector<Cell> unit_cells() {
  Cell buffer;
  buffer.name = "unitebufn";
  buffer.output = "Z";
  buffer.function = "(A)";
  buffer.three_state = "(TE_B)";
  buffer.off = {{{"TE_B", 1}, {"A", 0}}};
  buffer.inputs = {"A", "TE_B"};
  buffer.area = 11.25;
  buffer.arcs = {arc("A", "positive_unate"), arc("TE_B", "negative_unate", "three_state_enable"),
                 arc("TE_B", "positive_unate", "three_state_disable")};

  Cell mux;
  mux.name = "unitmux2";
  mux.output = "X";
  mux.function = "(A0&!S) | (A1&S)";
  mux.inputs = {"A0", "A1", "S"};
  mux.area = 21.25;
  mux.arcs = {arc("A0", "positive_unate"), arc("A1", "positive_unate"), arc("S", "positive_unate"),
              arc("S", "negative_unate")};
  for (Cell* cell : {&buffer, &mux})
    for (Arc& each : cell->arcs) each.to = cell->output;
  return {buffer, mux};
}

// Both S arcs and both TE_B arcs are listed against the cells' order, so a
// match on cell and pin alone picks the wrong one.
std::vector<ArcModel> unit_models() {
  ArcModel select_low = model("unitmux2", "S", "negative_unate", 60e-12);
  select_low.cell_rise = grid(60e-12, 1.2e-9, 150e-15);
  select_low.cell_fall = grid(70e-12, 1.2e-9, 150e-15);
  select_low.rise_transition = grid(80e-12, 1.2e-9, 150e-15);
  select_low.fall_transition = grid(90e-12, 1.2e-9, 150e-15);
  return {disable_model(),
          model("unitebufn", "TE_B", "negative_unate", 40e-12, "three_state_enable"),
          model("unitebufn", "A", "positive_unate", 20e-12),
          select_low,
          model("unitmux2", "S", "positive_unate", 50e-12),
          model("unitmux2", "A1", "positive_unate", 31e-12),
          model("unitmux2", "A0", "positive_unate", 30e-12)};
}

PinCapacitance pin(const std::string& cell, const std::string& name, double value) {
  const std::vector<double> slews = {5e-12, reference_slew, 1.5e-9};
  return {cell, name, slews, {0.9 * value, value, 1.1 * value}, {1.2 * value, 1.1 * value, value},
          {1.3 * value, 1.3 * value, 1.3 * value}, {1.4 * value, 1.4 * value, 1.4 * value}};
}

std::vector<PinCapacitance> unit_pins() {
  return {pin("unitebufn", "A", 2.5e-15),   pin("unitebufn", "TE_B", 4.2e-15), pin("unitmux2", "A0", 1.8e-15),
          pin("unitmux2", "A1", 1.85e-15), pin("unitmux2", "S", 3.4e-15),      pin("unitebufn", "Z", 6.5e-15)};
}

fs::path temporary(const std::string& name, const std::string& extension = ".toml") {
  return fs::temp_directory_path() / ("loadmodel-store-" + std::to_string(getpid()) + "-" + name + extension);
}

const liberty::TimingArc& timing(const liberty::CellView& cell, const std::string& from, const std::string& type,
                                 const std::string& sense) {
  const auto found = std::find_if(cell.outputs[0].arcs.begin(), cell.outputs[0].arcs.end(), [&](const liberty::TimingArc& each) {
    return each.related_pin == from && each.timing_type == type && each.timing_sense == sense;
  });
  if (found == cell.outputs[0].arcs.end()) throw std::runtime_error("no arc " + from + " " + type + " " + sense);
  return *found;
}

// ---- NLDM store ------------------------------------------------------------
TEST(Store, NldmRoundTripKeepsTypesAndDisableArcs) {
  const auto written = unit_models();
  const fs::path file = temporary("round");
  save_nldm(file, unit_kit(), corner, written);
  const auto read = load_nldm(file, unit_kit(), corner);
  fs::remove(file);

  ASSERT_EQ(read.size(), written.size());
  for (std::size_t k = 0; k < written.size(); ++k) {
    const std::string what = written[k].cell + "/" + written[k].from + " " + written[k].sense;
    EXPECT_EQ(read[k].cell, written[k].cell) << what;
    EXPECT_EQ(read[k].from, written[k].from) << what;
    EXPECT_EQ(read[k].to, written[k].to) << what;
    EXPECT_EQ(read[k].sense, written[k].sense) << what;
    EXPECT_EQ(read[k].type, written[k].type) << what;
    EXPECT_EQ(read[k].rounds, written[k].rounds) << what;
    EXPECT_EQ(read[k].simulated, written[k].simulated) << what;
    EXPECT_EQ(read[k].worst_midpoint_ratio, written[k].worst_midpoint_ratio) << what;
    for (const auto& [back, table] : {std::pair{&read[k].cell_rise, &written[k].cell_rise},
                                      std::pair{&read[k].cell_fall, &written[k].cell_fall},
                                      std::pair{&read[k].rise_transition, &written[k].rise_transition},
                                      std::pair{&read[k].fall_transition, &written[k].fall_transition}}) {
      EXPECT_EQ(back->index_1, table->index_1) << what;
      EXPECT_EQ(back->index_2, table->index_2) << what;
      EXPECT_EQ(back->values, table->values) << what;
    }
    EXPECT_EQ(read[k].disable_rise.index_1, written[k].disable_rise.index_1) << what;
    EXPECT_EQ(read[k].disable_rise.values, written[k].disable_rise.values) << what;
    EXPECT_EQ(read[k].disable_fall.index_1, written[k].disable_fall.index_1) << what;
    EXPECT_EQ(read[k].disable_fall.values, written[k].disable_fall.values) << what;
    EXPECT_EQ(read[k].disable_rise_transition, written[k].disable_rise_transition) << what;
    EXPECT_EQ(read[k].disable_fall_transition, written[k].disable_fall_transition) << what;
  }
  EXPECT_TRUE(read[0].cell_rise.values.empty());
}

TEST(Store, DisableArcsWithTwoAxesAreNotSaved) {
  ArcModel arc = disable_model();
  arc.disable_fall.index_1[1] = 250e-12;
  const fs::path file = temporary("two-axes");
  const std::string message = failure([&] { save_nldm(file, unit_kit(), corner, {arc}); });
  EXPECT_TRUE(contains(message, "unitebufn/TE_B")) << message;
  EXPECT_TRUE(contains(message, "different index_1")) << message;
  EXPECT_FALSE(fs::exists(file));
}

// Each edit of a saved file must fail naming the file and what is wrong.
TEST(Store, BrokenNldmEntriesFail) {
  const fs::path file = temporary("broken");
  EXPECT_THROW(load_nldm(file, unit_kit(), corner), std::runtime_error);

  save_nldm(file, unit_kit(), corner, {disable_model(), model("unitmux2", "S", "positive_unate", 50e-12)});
  const toml::table saved = toml::parse_file(file.string());
  using Edit = std::function<void(toml::table& disable, toml::table& grid)>;

  const struct {
    const char* name;
    Edit edit;
    const char* reason;
  } cases[] = {
      {"no type", [](toml::table&, toml::table& grid) { grid.erase("type"); }, "no string type"},
      {"garbled type", [](toml::table& disable, toml::table&) { disable.insert_or_assign("type", 3); },
       "no string type"},
      {"no disable_fall", [](toml::table& disable, toml::table&) { disable.erase("disable_fall"); },
       "disable_fall: not a list"},
      {"garbled disable_rise",
       [](toml::table& disable, toml::table&) { disable["disable_rise"].as_array()->push_back("x"); },
       "disable_rise: not a number list"},
      {"short disable_rise",
       [](toml::table& disable, toml::table&) { disable["disable_rise"].as_array()->pop_back(); },
       "2 values for 3 index_1 points"},
      {"falling index_1",
       [](toml::table& disable, toml::table&) { disable["index_1"].as_array()->at(1).as_floating_point()->get() = 1e-12; },
       "not strictly increasing"},
      {"no disable transition", [](toml::table& disable, toml::table&) { disable.erase("disable_fall_transition"); },
       "no number disable_fall_transition"},
      {"garbled disable transition",
       [](toml::table& disable, toml::table&) { disable.insert_or_assign("disable_rise_transition", "x"); },
       "no number disable_rise_transition"},
      {"no cell_fall", [](toml::table&, toml::table& grid) { grid.erase("cell_fall"); }, "no cell_fall"},
  };
  for (const auto& broken : cases) {
    toml::table edited = saved;
    auto& arcs = *edited["arc"].as_array();
    broken.edit(*arcs[0].as_table(), *arcs[1].as_table());
    std::ofstream(file) << edited;
    const std::string message = failure([&] { load_nldm(file, unit_kit(), corner); });
    EXPECT_TRUE(contains(message, file.string())) << broken.name << ": " << message;
    EXPECT_TRUE(contains(message, broken.reason)) << broken.name << ": " << message;
  }

  std::ofstream(file) << saved;
  EXPECT_NO_THROW(load_nldm(file, unit_kit(), corner));
  EXPECT_TRUE(contains(failure([&] { load_nldm(file, unit_kit("nokit"), corner); }), "not a result of nokit"));
  fs::remove(file);
}

// ---- library view ----------------------------------------------------------
TEST(LibraryView, ArcsMatchOnTypeAndSense) {
  const auto library = library_view(unit_kit(), corner, unit_header(), unit_cells(), unit_pins(), unit_models(), {},
                                    reference_slew);
  ASSERT_EQ(library.cells.size(), 2u);
  const auto& buffer = library.cells[0];
  const auto& mux = library.cells[1];

  // arcs in the cells' order, each with its own tables
  ASSERT_EQ(buffer.outputs[0].arcs.size(), 3u);
  EXPECT_EQ(buffer.outputs[0].arcs[0].timing_type, "combinational");
  EXPECT_EQ(buffer.outputs[0].arcs[1].timing_type, "three_state_enable");
  EXPECT_EQ(buffer.outputs[0].arcs[2].timing_type, "three_state_disable");
  EXPECT_EQ(timing(buffer, "TE_B", "three_state_enable", "negative_unate").cell_rise.values, grid(40e-12).values);
  EXPECT_EQ(timing(mux, "S", "combinational", "positive_unate").cell_rise.values, grid(50e-12).values);
  EXPECT_EQ(timing(mux, "S", "combinational", "negative_unate").cell_rise.index_2.back(), 150e-15);
  EXPECT_EQ(mux.outputs[0].arcs[3].timing_sense, "negative_unate");

  // the disable arc carries its slew tables and scalars only
  const auto& disable = timing(buffer, "TE_B", "three_state_disable", "positive_unate");
  EXPECT_EQ(disable.disable_rise.values, disable_model().disable_rise.values);
  EXPECT_EQ(disable.disable_fall.index_1, disable_model().disable_fall.index_1);
  EXPECT_EQ(disable.disable_rise_transition, 15e-12);
  EXPECT_EQ(disable.disable_fall_transition, 12.5e-12);
  EXPECT_TRUE(disable.cell_rise.values.empty());

  // the off-state capacitance at the reference slew, limits from 2-D arcs
  EXPECT_EQ(buffer.outputs[0].three_state, "(TE_B)");
  EXPECT_DOUBLE_EQ(buffer.outputs[0].rise_capacitance, 6.5e-15);
  EXPECT_DOUBLE_EQ(buffer.outputs[0].fall_capacitance, 1.1 * 6.5e-15);
  EXPECT_TRUE(mux.outputs[0].three_state.empty());
  EXPECT_EQ(mux.outputs[0].rise_capacitance, 0);
  EXPECT_EQ(buffer.outputs[0].max_capacitance, 100e-15);
  EXPECT_EQ(mux.outputs[0].max_capacitance, 150e-15);
  for (const auto& input : buffer.inputs) EXPECT_EQ(input.max_transition, 1.5e-9) << input.name;
  ASSERT_EQ(buffer.inputs.size(), 2u);
}

TEST(LibraryView, MissingDataFails) {
  auto pins = unit_pins();
  pins.pop_back();
  std::string message = failure([&] {
    library_view(unit_kit(), corner, unit_header(), unit_cells(), pins, unit_models(), {}, reference_slew);
  });
  EXPECT_TRUE(contains(message, "three-state output unitebufn/Z")) << message;

  auto models = unit_models();
  models.erase(models.begin() + 3);
  message = failure([&] {
    library_view(unit_kit(), corner, unit_header(), unit_cells(), unit_pins(), models, {}, reference_slew);
  });
  EXPECT_TRUE(contains(message, "no NLDM tables for unitmux2/S combinational negative_unate")) << message;

  models = unit_models();
  models[0].type = "three_state_enable";
  message = failure([&] {
    library_view(unit_kit(), corner, unit_header(), unit_cells(), unit_pins(), models, {}, reference_slew);
  });
  EXPECT_TRUE(contains(message, "unitebufn/TE_B three_state_disable positive_unate")) << message;
}

// stored arcs and pins to Liberty and back through the readers
TEST(LibraryView, WrittenLibraryReadsBack) {
  const auto library = library_view(unit_kit(), corner, unit_header(), unit_cells(), unit_pins(), unit_models(), {},
                                    reference_slew);
  const fs::path file = temporary("library", ".lib");
  {
    std::ofstream out(file);
    liberty::write_liberty(library, out);
  }
  const auto pins = liberty::read_pin_capacitances(file);
  const auto transitions = liberty::read_transition_arcs(file);
  const auto disables = liberty::read_disable_arcs(file);
  fs::remove(file);

  ASSERT_EQ(pins.size(), 6u);
  EXPECT_EQ(pins.back().cell + "/" + pins.back().pin, "unitebufn/Z");
  EXPECT_NEAR(pins.back().fall, 1.1 * 6.5e-15, 1e-21);
  EXPECT_EQ(transitions.size(), 6u);
  ASSERT_EQ(disables.size(), 1u);
  EXPECT_NEAR(disables[0].cell_rise.index_1.back(), 3e-9, 1e-18);
  EXPECT_NEAR(disables[0].cell_fall.values[1], 39e-12, 1e-18);
  EXPECT_NEAR(disables[0].fall_transition, 12.5e-12, 1e-18);
}

// ---- flip-flop -------------------------------------------------------------
// dff follows sg13g2_dfrbp_1 with made-up tables. Q_N's arcs run over a
// larger load axis than Q's, so each output's limit shows.
ArcModel sequential_model(const std::string& from, const std::string& to, const std::string& sense,
                          const std::string& type, double base) {
  const double last_load = to == "Q" ? 100e-15 : 180e-15;
  ArcModel arc;
  arc.cell = "dff";
  arc.from = from;
  arc.to = to;
  arc.sense = sense;
  arc.type = type;
  if (type != "clear") {
    arc.cell_rise = grid(base, 1.5e-9, last_load);
    arc.rise_transition = grid(base + 20e-12, 1.5e-9, last_load);
  }
  if (type != "preset") {
    arc.cell_fall = grid(base + 10e-12, 1.5e-9, last_load);
    arc.fall_transition = grid(base + 30e-12, 1.5e-9, last_load);
  }
  arc.rounds = 1;
  arc.simulated = 9;
  arc.worst_midpoint_ratio = 0.375;
  return arc;
}

std::vector<ArcModel> sequential_models() {
  return {sequential_model("RESET_B", "Q_N", "negative_unate", "preset", 130e-12),
          sequential_model("CLK", "Q_N", "non_unate", "rising_edge", 170e-12),
          sequential_model("RESET_B", "Q", "positive_unate", "clear", 120e-12),
          sequential_model("CLK", "Q", "non_unate", "rising_edge", 150e-12)};
}

Arc sequential_arc(const std::string& from, const std::string& to, const std::string& sense, const std::string& type) {
  Arc result = arc(from, sense, type);
  result.to = to;
  return result;
}

Cell flip_flop_cell() {
  Cell cell;
  cell.name = "dff";
  cell.output = "Q";
  cell.function = "IQ";
  cell.other_outputs = {"Q_N"};
  cell.functions = {{"Q_N", "IQN"}};
  cell.ff = {"IQ", "IQN", "D", "CLK", "!RESET_B"};
  cell.inputs = {"CLK", "D", "RESET_B"};
  cell.area = 52.5;
  cell.arcs = {sequential_arc("CLK", "Q", "non_unate", "rising_edge"),
               sequential_arc("RESET_B", "Q", "positive_unate", "clear"),
               sequential_arc("CLK", "Q_N", "non_unate", "rising_edge"),
               sequential_arc("RESET_B", "Q_N", "negative_unate", "preset")};
  return cell;
}

std::vector<PinCapacitance> flip_flop_pins() {
  return {pin("dff", "CLK", 2.9e-15), pin("dff", "D", 1.4e-15), pin("dff", "RESET_B", 5.2e-15)};
}

// Values differ at every point; the pulse widths hold one column.
ConstraintModel constraint_model(const std::string& pin, const std::string& related_pin, const std::string& type,
                                 const std::string& edge, double base) {
  ConstraintModel model;
  model.cell = "dff";
  model.pin = pin;
  model.related_pin = related_pin;
  model.type = type;
  model.edge = edge;
  model.constrained_slews = {10e-12, 100e-12, 1e-9};
  if (!model.pulse()) model.related_slews = {10e-12, 500e-12};
  const std::size_t columns = model.pulse() ? 1 : 2;
  for (std::size_t i = 0; i < 3; ++i) {
    model.values.emplace_back();
    model.rounds.emplace_back();
    for (std::size_t j = 0; j < columns; ++j) {
      model.values.back().push_back(base + 7e-12 * i + 2e-12 * j);
      model.rounds.back().push_back(5 + i + j);
    }
  }
  model.short_points = {{2, columns - 1, model.values[2][columns - 1], -3e-12}};
  return model;
}

// listed out of the pins' order, each group's edges apart
std::vector<ConstraintModel> constraint_models() {
  return {constraint_model("D", "CLK", "hold_rising", "fall", -35e-12),
          constraint_model("RESET_B", "RESET_B", "min_pulse_width", "fall", 180e-12),
          constraint_model("D", "CLK", "setup_rising", "rise", 60e-12),
          constraint_model("CLK", "CLK", "min_pulse_width", "rise", 150e-12),
          constraint_model("RESET_B", "CLK", "recovery_rising", "rise", 90e-12),
          constraint_model("D", "CLK", "setup_rising", "fall", 80e-12),
          constraint_model("CLK", "CLK", "min_pulse_width", "fall", 140e-12),
          constraint_model("RESET_B", "CLK", "removal_rising", "rise", -40e-12),
          constraint_model("D", "CLK", "hold_rising", "rise", -20e-12)};
}

TEST(Store, NldmKeepsTheOutputPinAndOneEdgeOfClearAndPreset) {
  const auto written = sequential_models();
  const fs::path file = temporary("sequential");
  save_nldm(file, unit_kit("ihp-sg13g2"), corner, written);
  const toml::table saved = toml::parse_file(file.string());
  const auto read = load_nldm(file, unit_kit("ihp-sg13g2"), corner);
  fs::remove(file);

  ASSERT_EQ(read.size(), 4u);
  for (std::size_t k = 0; k < read.size(); ++k) {
    const std::string what = written[k].from + " to " + written[k].to;
    EXPECT_EQ(read[k].to, written[k].to) << what;
    EXPECT_EQ(read[k].type, written[k].type) << what;
    EXPECT_EQ(read[k].cell_rise.values, written[k].cell_rise.values) << what;
    EXPECT_EQ(read[k].rise_transition.index_2, written[k].rise_transition.index_2) << what;
    EXPECT_EQ(read[k].cell_fall.values, written[k].cell_fall.values) << what;
    EXPECT_EQ(read[k].fall_transition.index_1, written[k].fall_transition.index_1) << what;
  }

  // the edge a clear or preset arc lacks is neither saved nor filled in
  const auto& arcs = *saved["arc"].as_array();
  EXPECT_FALSE(arcs[0].as_table()->contains("cell_fall") || arcs[0].as_table()->contains("fall_transition"));
  EXPECT_FALSE(arcs[2].as_table()->contains("cell_rise") || arcs[2].as_table()->contains("rise_transition"));
  EXPECT_TRUE(read[0].cell_fall.index_1.empty() && read[0].fall_transition.values.empty());
  EXPECT_TRUE(read[2].cell_rise.index_2.empty() && read[2].rise_transition.values.empty());
  EXPECT_EQ(read[2].cell_fall.index_2.back(), 100e-15);
}

TEST(Store, BrokenSequentialNldmFails) {
  const fs::path file = temporary("sequential-broken");
  auto models = sequential_models();
  models[2].cell_rise = grid(1e-12);
  std::string message = failure([&] { save_nldm(file, unit_kit(), corner, models); });
  EXPECT_TRUE(contains(message, "dff/RESET_B to Q: a clear arc carries cell_rise")) << message;
  models = sequential_models();
  models[1].to.clear();
  message = failure([&] { save_nldm(file, unit_kit(), corner, models); });
  EXPECT_TRUE(contains(message, "dff/CLK: the arc names no output pin")) << message;
  EXPECT_FALSE(fs::exists(file));

  save_nldm(file, unit_kit(), corner, sequential_models());
  const toml::table saved = toml::parse_file(file.string());
  using Edit = std::function<void(toml::table& preset, toml::table& clear)>;
  const struct {
    const char* name;
    Edit edit;
    const char* reason;
  } cases[] = {
      {"no to", [](toml::table&, toml::table& clear) { clear.erase("to"); }, "arc dff/RESET_B: no string to"},
      {"garbled to", [](toml::table& preset, toml::table&) { preset.insert_or_assign("to", 2); },
       "arc dff/RESET_B: no string to"},
      {"empty to", [](toml::table& preset, toml::table&) { preset.insert_or_assign("to", ""); },
       "arc dff/RESET_B: to is empty"},
      {"clear with a rising table",
       [](toml::table&, toml::table& clear) { clear.insert("rise_transition", *clear["fall_transition"].as_array()); },
       "dff/RESET_B to Q: a clear arc holds rise_transition"},
      {"preset with a falling table",
       [](toml::table& preset, toml::table&) { preset.insert("cell_fall", *preset["cell_rise"].as_array()); },
       "dff/RESET_B to Q_N: a preset arc holds cell_fall"},
      {"clear without fall_transition", [](toml::table&, toml::table& clear) { clear.erase("fall_transition"); },
       "dff/RESET_B to Q: no fall_transition"},
      {"garbled clear row",
       [](toml::table&, toml::table& clear) { clear["cell_fall"].as_array()->at(1).as_array()->push_back("x"); },
       "dff/RESET_B to Q cell_fall: not a number list"},
      {"short preset row",
       [](toml::table& preset, toml::table&) { preset["rise_transition"].as_array()->at(0).as_array()->pop_back(); },
       "dff/RESET_B to Q_N rise_transition: NLDM table row 0 has 1 values"},
  };
  for (const auto& broken : cases) {
    toml::table edited = saved;
    auto& arcs = *edited["arc"].as_array();
    broken.edit(*arcs[0].as_table(), *arcs[2].as_table());
    std::ofstream(file) << edited;
    message = failure([&] { load_nldm(file, unit_kit(), corner); });
    EXPECT_TRUE(contains(message, file.string())) << broken.name << ": " << message;
    EXPECT_TRUE(contains(message, broken.reason)) << broken.name << ": " << message;
  }
  fs::remove(file);
}

// ---- constraint store ------------------------------------------------------
TEST(Store, ConstraintsRoundTrip) {
  const auto written = constraint_models();
  const fs::path file = temporary("constraints");
  save_constraints(file, unit_kit("ihp-sg13g2"), corner, written);
  std::ifstream in(file);
  std::string first_line;
  std::getline(in, first_line);
  const auto read = load_constraints(file, unit_kit("ihp-sg13g2"), corner);
  fs::remove(file);

  EXPECT_TRUE(contains(first_line, "# generated by loadmodel characterise")) << first_line;
  ASSERT_EQ(read.size(), written.size());
  for (std::size_t k = 0; k < written.size(); ++k) {
    const std::string what = written[k].pin + " " + written[k].type + " " + written[k].edge;
    EXPECT_EQ(read[k].cell, written[k].cell) << what;
    EXPECT_EQ(read[k].pin, written[k].pin) << what;
    EXPECT_EQ(read[k].related_pin, written[k].related_pin) << what;
    EXPECT_EQ(read[k].type, written[k].type) << what;
    EXPECT_EQ(read[k].edge, written[k].edge) << what;
    EXPECT_EQ(read[k].constrained_slews, written[k].constrained_slews) << what;
    EXPECT_EQ(read[k].related_slews, written[k].related_slews) << what;
    EXPECT_EQ(read[k].values, written[k].values) << what;
    EXPECT_EQ(read[k].rounds, written[k].rounds) << what;
    ASSERT_EQ(read[k].short_points.size(), 1u) << what;
    EXPECT_EQ(read[k].short_points[0].constrained, written[k].short_points[0].constrained) << what;
    EXPECT_EQ(read[k].short_points[0].related, written[k].short_points[0].related) << what;
    EXPECT_EQ(read[k].short_points[0].written, written[k].short_points[0].written) << what;
    EXPECT_EQ(read[k].short_points[0].short_offset, written[k].short_points[0].short_offset) << what;
  }
  EXPECT_TRUE(read[1].related_slews.empty());
}

// Each edit of the saved setup_rising rise model must fail naming the file,
// the model and what is wrong.
TEST(Store, BrokenConstraintsFail) {
  const fs::path file = temporary("constraints-broken");
  EXPECT_TRUE(contains(failure([&] { load_constraints(file, unit_kit(), corner); }), "is missing"));

  // a mis-sized model is not saved
  auto models = constraint_models();
  models[2].values[1].pop_back();
  std::string message = failure([&] { save_constraints(file, unit_kit(), corner, models); });
  EXPECT_TRUE(contains(message, "dff/D setup_rising rise: row 1 holds 1 values and 2 rounds for 2 columns")) << message;
  EXPECT_FALSE(fs::exists(file));

  save_constraints(file, unit_kit(), corner, constraint_models());
  const toml::table saved = toml::parse_file(file.string());
  using Edit = std::function<void(toml::table& setup)>;
  auto erased = [](const char* key) -> Edit { return [key](toml::table& setup) { setup.erase(key); }; };
  const struct {
    const char* name;
    Edit edit;
    const char* place;
    const char* reason;
  } cases[] = {
      {"no cell", erased("cell"), "constraint", "no string cell"},
      {"no pin", erased("pin"), "constraint", "no string pin"},
      {"no type", erased("type"), "constraint dff/D", "no string type"},
      {"no edge", erased("edge"), "constraint dff/D setup_rising", "no string edge"},
      {"no related_pin", erased("related_pin"), "constraint dff/D setup_rising rise", "no string related_pin"},
      {"no constrained_slews", erased("constrained_slews"), "dff/D setup_rising rise constrained_slews", "not a list"},
      {"no related_slews", erased("related_slews"), "dff/D setup_rising rise related_slews", "not a list"},
      {"no values", erased("values"), "dff/D setup_rising rise values", "not a list of rows"},
      {"no rounds", erased("rounds"), "dff/D setup_rising rise rounds", "not a list of rows"},
      {"no short_points", erased("short_points"), "dff/D setup_rising rise short_points", "not a list"},
      {"garbled edge", [](toml::table& setup) { setup.insert_or_assign("edge", "up"); }, "dff/D setup_rising up",
       "edge up is neither rise nor fall"},
      {"garbled type", [](toml::table& setup) { setup.insert_or_assign("type", "setup_falling"); },
       "dff/D setup_falling rise", "type setup_falling is not a constraint"},
      {"garbled slew", [](toml::table& setup) { setup["related_slews"].as_array()->push_back("x"); },
       "dff/D setup_rising rise related_slews", "not a number list"},
      {"garbled value", [](toml::table& setup) { setup["values"].as_array()->at(2).as_array()->push_back(true); },
       "dff/D setup_rising rise values row 2", "not a number list"},
      {"garbled row", [](toml::table& setup) { setup["values"].as_array()->push_back(3.0); },
       "dff/D setup_rising rise values row 3", "not a list"},
      {"garbled rounds", [](toml::table& setup) { setup["rounds"].as_array()->at(0).as_array()->at(1).as_integer()->get() = -2; },
       "dff/D setup_rising rise rounds row 0", "not a list of counts"},
      {"fractional rounds", [](toml::table& setup) { setup["rounds"].as_array()->at(1).as_array()->push_back(2.5); },
       "dff/D setup_rising rise rounds row 1", "not a list of counts"},
      {"short values", [](toml::table& setup) { setup["values"].as_array()->pop_back(); }, "dff/D setup_rising rise",
       "values has 2 rows and rounds 3 for 3 constrained_slews"},
      {"long rounds row", [](toml::table& setup) { setup["rounds"].as_array()->at(2).as_array()->push_back(4); },
       "dff/D setup_rising rise", "row 2 holds 2 values and 3 rounds"},
      {"short related_slews", [](toml::table& setup) { setup["related_slews"].as_array()->pop_back(); },
       "dff/D setup_rising rise", "row 0 holds 2 values and 2 rounds for 1 columns"},
      {"empty related_slews", [](toml::table& setup) { setup["related_slews"].as_array()->clear(); },
       "dff/D setup_rising rise", "related_slews is empty"},
      {"short point outside",
       [](toml::table& setup) {
         setup["short_points"].as_array()->at(0).as_table()->insert_or_assign("related", 2);
       },
       "dff/D setup_rising rise", "short point (2, 2) lies outside the table"},
      {"short point garbled",
       [](toml::table& setup) { setup["short_points"].as_array()->at(0).as_table()->insert_or_assign("written", "x"); },
       "dff/D setup_rising rise short_points", "no number written"},
      {"short point without offset",
       [](toml::table& setup) { setup["short_points"].as_array()->at(0).as_table()->erase("short_offset"); },
       "dff/D setup_rising rise short_points", "no number short_offset"},
  };
  for (const auto& broken : cases) {
    toml::table edited = saved;
    broken.edit(*(*edited["constraint"].as_array())[2].as_table());
    std::ofstream(file) << edited;
    message = failure([&] { load_constraints(file, unit_kit(), corner); });
    EXPECT_TRUE(contains(message, file.string() + " ")) << broken.name << ": " << message;
    EXPECT_TRUE(contains(message, broken.place)) << broken.name << ": " << message;
    EXPECT_TRUE(contains(message, broken.reason)) << broken.name << ": " << message;
  }

  // a pulse width with a related axis
  toml::table edited = saved;
  (*edited["constraint"].as_array())[1].as_table()->insert_or_assign("related_slews", toml::array{10e-12, 500e-12});
  std::ofstream(file) << edited;
  message = failure([&] { load_constraints(file, unit_kit(), corner); });
  EXPECT_TRUE(contains(message, "dff/RESET_B min_pulse_width fall: min_pulse_width takes no related_slews")) << message;

  std::ofstream(file) << saved;
  EXPECT_NO_THROW(load_constraints(file, unit_kit(), corner));
  EXPECT_TRUE(contains(failure([&] { load_constraints(file, unit_kit("nokit"), corner); }), "not a result of nokit"));
  fs::remove(file);
}

// ---- flip-flop view --------------------------------------------------------
std::vector<double> column(const ConstraintModel& model) {
  std::vector<double> values;
  for (const auto& row : model.values) values.push_back(row.front());
  return values;
}

TEST(LibraryView, FlipFlopCell) {
  const auto library = library_view(unit_kit("ihp-sg13g2"), corner, unit_header(), {flip_flop_cell()}, flip_flop_pins(),
                                    sequential_models(), constraint_models(), reference_slew);
  ASSERT_EQ(library.cells.size(), 1u);
  const liberty::CellView& cell = library.cells[0];

  // outputs with their own arcs and limits
  ASSERT_EQ(cell.outputs.size(), 2u);
  EXPECT_EQ(cell.outputs[0].name + " " + cell.outputs[0].function, "Q IQ");
  EXPECT_EQ(cell.outputs[1].name + " " + cell.outputs[1].function, "Q_N IQN");
  const char* arcs[2][2] = {{"CLK rising_edge non_unate", "RESET_B clear positive_unate"},
                            {"CLK rising_edge non_unate", "RESET_B preset negative_unate"}};
  for (std::size_t o = 0; o < 2; ++o) {
    ASSERT_EQ(cell.outputs[o].arcs.size(), 2u);
    for (std::size_t k = 0; k < 2; ++k) {
      const auto& timing = cell.outputs[o].arcs[k];
      EXPECT_EQ(timing.related_pin + " " + timing.timing_type + " " + timing.timing_sense, arcs[o][k]);
    }
  }
  EXPECT_EQ(cell.outputs[0].arcs[0].cell_rise.values, grid(150e-12).values);
  EXPECT_EQ(cell.outputs[1].arcs[0].cell_fall.values, grid(180e-12, 1.5e-9, 180e-15).values);
  EXPECT_EQ(cell.outputs[0].arcs[1].cell_fall.values, grid(130e-12).values);
  EXPECT_TRUE(cell.outputs[0].arcs[1].cell_rise.values.empty());
  EXPECT_TRUE(cell.outputs[1].arcs[1].fall_transition.values.empty());
  EXPECT_EQ(cell.outputs[0].max_capacitance, 100e-15);
  EXPECT_EQ(cell.outputs[1].max_capacitance, 180e-15);

  // the ff group and the clock
  EXPECT_EQ(cell.ff.state + " " + cell.ff.inverted_state + " " + cell.ff.next_state + " " + cell.ff.clocked_on + " " +
                cell.ff.clear,
            "IQ IQN D CLK !RESET_B");
  ASSERT_EQ(cell.inputs.size(), 3u);
  EXPECT_TRUE(cell.inputs[0].clock);
  EXPECT_FALSE(cell.inputs[1].clock || cell.inputs[2].clock);
  for (const auto& input : cell.inputs) EXPECT_EQ(input.max_transition, 1.5e-9) << input.name;

  // one group for each related pin and type, both edges in it
  const auto& clock = cell.inputs[0].constraints;
  ASSERT_EQ(clock.size(), 1u);
  EXPECT_EQ(clock[0].related_pin + " " + clock[0].timing_type, "CLK min_pulse_width");
  EXPECT_EQ(clock[0].rise_pulse.values, column(constraint_model("CLK", "CLK", "min_pulse_width", "rise", 150e-12)));
  EXPECT_EQ(clock[0].fall_pulse.index_1, (std::vector<double>{10e-12, 100e-12, 1e-9}));
  EXPECT_TRUE(clock[0].rise_constraint.values.empty());

  const auto& data = cell.inputs[1].constraints;
  ASSERT_EQ(data.size(), 2u);
  EXPECT_EQ(data[0].timing_type, "hold_rising");
  EXPECT_EQ(data[1].timing_type, "setup_rising");
  EXPECT_EQ(data[0].rise_constraint.values, constraint_model("D", "CLK", "hold_rising", "rise", -20e-12).values);
  EXPECT_EQ(data[0].fall_constraint.values, constraint_model("D", "CLK", "hold_rising", "fall", -35e-12).values);
  EXPECT_EQ(data[1].fall_constraint.index_2, (std::vector<double>{10e-12, 500e-12}));
  EXPECT_EQ(data[1].rise_constraint.values[0][0], 60e-12);

  const auto& reset = cell.inputs[2].constraints;
  ASSERT_EQ(reset.size(), 3u);
  EXPECT_EQ(reset[0].related_pin + " " + reset[0].timing_type, "RESET_B min_pulse_width");
  EXPECT_TRUE(reset[0].rise_pulse.values.empty());
  EXPECT_EQ(reset[0].fall_pulse.values, column(constraint_model("RESET_B", "RESET_B", "min_pulse_width", "fall", 180e-12)));
  EXPECT_EQ(reset[1].timing_type + " " + reset[2].timing_type, "recovery_rising removal_rising");
  EXPECT_TRUE(reset[1].fall_constraint.values.empty());
  EXPECT_EQ(reset[2].rise_constraint.values, constraint_model("RESET_B", "CLK", "removal_rising", "rise", -40e-12).values);

  // the view writes and reads back
  const fs::path file = temporary("flip-flop", ".lib");
  {
    std::ofstream out(file);
    liberty::write_liberty(library, out);
  }
  const auto constraints = liberty::read_constraint_arcs(file);
  const auto transitions = liberty::read_transition_arcs(file);
  const auto groups = liberty::read_flip_flops(file);
  fs::remove(file);
  EXPECT_EQ(constraints.size(), 6u);
  EXPECT_EQ(transitions.size(), 4u);
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0].clear, "!RESET_B");
}

TEST(LibraryView, BadFlipFlopDataFails) {
  auto fails = [](const std::vector<Cell>& cells, const std::vector<ArcModel>& models,
                  const std::vector<ConstraintModel>& constraints, const std::string& part) {
    const std::string message = failure([&] {
      library_view(unit_kit(), corner, unit_header(), cells, flip_flop_pins(), models, constraints, reference_slew);
    });
    EXPECT_TRUE(contains(message, part)) << message;
  };
  const std::vector<Cell> cells = {flip_flop_cell()};

  auto constraints = constraint_models();
  constraints[3].cell = "nocell";
  fails(cells, sequential_models(), constraints, "constraint nocell/CLK min_pulse_width rise: cell nocell is not in the library");
  constraints = constraint_models();
  constraints[0].pin = "Q";
  fails(cells, sequential_models(), constraints, "constraint dff/Q hold_rising fall: Q is not an input of dff");
  constraints = constraint_models();
  constraints.push_back(constraint_model("D", "RESET_B", "setup_rising", "rise", 70e-12));
  fails(cells, sequential_models(), constraints, "dff/D setup_rising rise: a second model for the same pin, type and edge");
  constraints = constraint_models();
  constraints[5].rounds.pop_back();
  fails(cells, sequential_models(), constraints, "dff/D setup_rising fall: values has 3 rows and rounds 2");

  // an arc must find the model of its own output
  auto models = sequential_models();
  models[1].to = "Q";
  fails(cells, models, {}, "no NLDM tables for dff/CLK rising_edge non_unate (output Q_N)");
  auto cell = flip_flop_cell();
  cell.arcs[3].to = "QN";
  fails({cell}, sequential_models(), {}, "dff: arc from RESET_B drives 'QN', which is not an output");
}

}  // namespace
}  // namespace loadmodel::characterise

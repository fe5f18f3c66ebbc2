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

}  // namespace
}  // namespace loadmodel::characterise

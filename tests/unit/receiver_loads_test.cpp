// ----------------------------------------------------------------------------
// receiver_loads_test.cpp  driver arc of each case's receiver loads
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>

#include "ceff_fixture.h"
#include "characterise/kit.h"
#include "liberty/header.h"
#include "liberty/writer.h"
#include "nets/receiver_loads.h"
#include "source_root.h"
#include "test_trees.h"

namespace loadmodel::nets {
namespace {

namespace fs = std::filesystem;

liberty::Table flat(double value) {
  return {{10e-12, 1.5e-9}, {1e-15, 200e-15}, {{value, value}, {value, value}}};
}

liberty::TimingArc clock_arc(double transition) {
  liberty::TimingArc arc;
  arc.related_pin = "CLK";
  arc.timing_sense = "non_unate";
  arc.timing_type = "rising_edge";
  arc.cell_rise = flat(150e-12);
  arc.cell_fall = flat(160e-12);
  arc.rise_transition = flat(transition);
  arc.fall_transition = flat(transition);
  return arc;
}

liberty::InputPin input(const std::string& name) {
  const std::vector<double> slews = {5e-12, 50e-12, 1.5e-9};
  const std::vector<double> values = {1.4e-15, 1.5e-15, 1.6e-15};
  return {name, 1.5e-15, 1.5e-15, 1.5e-9, {slews, values}, {slews, values}, {slews, values}, {slews, values}};
}

// Q's transitions are 20 ps at every point and Q_N's 400 ps, with Q written
// first, so a case that took the first arc from CLK would see Q's.
fs::path flip_flop_library() {
  liberty::LibraryView library;
  library.name = "unit_dff";
  library.header = liberty::read_kit_header(characterise::load_kit(source_root(), "ihp-sg13g2").liberty_files);
  library.corner = "unit";
  library.vdd = 1.2;
  liberty::CellView cell;
  cell.name = "dff";
  cell.inputs = {input("CLK"), input("D")};
  cell.inputs[0].clock = true;
  cell.outputs = {{"Q", "IQ", "", 0, 0, 200e-15, {clock_arc(20e-12)}},
                  {"Q_N", "IQN", "", 0, 0, 200e-15, {clock_arc(400e-12)}}};
  cell.ff = {"IQ", "IQN", "D", "CLK", ""};
  library.cells = {cell};

  const fs::path file = fs::temp_directory_path() / ("loadmodel-receiver-loads-" + std::to_string(getpid()) + ".lib");
  std::ofstream out(file);
  liberty::write_liberty(library, out);
  return file;
}

CeffDriver clock_driver(const std::string& output) {
  CeffDriver driver;
  driver.cell.name = "dff";
  driver.cell.output = "Q";
  driver.arc.from = "CLK";
  driver.arc.to = output;
  driver.arc.sense = "non_unate";
  driver.arc.type = "rising_edge";
  return driver;
}

// The Elmore slew of the far pin is near 140 ps, so Q's 20 ps stays below
// 400 ps at every pin and Q_N's cannot.
TEST(ReceiverLoads, EachOutputTakesItsOwnArc) {
  rc::Tree tree = loadmodel::fixture::two_branch({500, 60e-15, 100, 12e-15, 1000, 30e-15});
  for (auto& load : tree.loads) load.cell = "dff", load.pin = "D";
  CeffContext context = fixture::linear_context();
  context.nets = {fixture::both_edges_net(tree, "unit", "two_branch")};
  context.drivers = {clock_driver("Q"), clock_driver("Q_N")};
  context.cases = {{0, 0, characterise::Edge::rise}, {0, 1, characterise::Edge::rise}};

  const fs::path file = flip_flop_library();
  set_case_loads(context, file, 50e-12);
  fs::remove(file);

  ASSERT_EQ(context.loads.size(), 2u);
  for (const auto& loads : context.loads) {
    EXPECT_EQ(loads.source, "at the slew expected at each pin");
    ASSERT_EQ(loads.pin_slews.size(), 1u);
    ASSERT_EQ(loads.pin_slews[0].size(), 2u);
  }
  for (double slew : context.loads[0].pin_slews[0]) {
    EXPECT_GE(slew, 20e-12);
    EXPECT_LT(slew, 400e-12);
  }
  for (double slew : context.loads[1].pin_slews[0]) EXPECT_GE(slew, 400e-12);
}

}  // namespace
}  // namespace loadmodel::nets

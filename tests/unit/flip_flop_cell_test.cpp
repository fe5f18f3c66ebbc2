// ----------------------------------------------------------------------------
// flip_flop_cell_test.cpp  flip-flop cell list, NLDM decks and pin probes
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "characterise/kit.h"
#include "characterise/nldm.h"
#include "characterise/pincap.h"
#include "flip_flop_cells.h"
#include "source_root.h"
#include "three_state_cells.h"

namespace loadmodel::characterise {
namespace {

namespace fs = std::filesystem;
using fixture::clocked_arc;
using fixture::contains;
using fixture::failure;
using fixture::flop_cell;
using fixture::rail_kit;
using fixture::reset_arc;

const fs::path cases = source_root() / "tests" / "cases" / "flip_flop";

// ---- cell list -------------------------------------------------------------
// The netlist and LEF stay in tests/cases; only the list goes to a scratch
// root, so each test can load an edited copy.
Kit flop_kit() {
  Kit kit = rail_kit();
  kit.name = "ihp-sg13g2";
  kit.netlist = cases / "flop.spice";
  kit.lef = cases / "flop.lef";
  return kit;
}

std::string flop_list() {
  std::ifstream in(cases / "flop.toml");
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::vector<Cell> load_list(const std::string& list) {
  const fs::path scratch = fs::temp_directory_path() / ("loadmodel-flop-" + std::to_string(getpid()));
  fs::create_directories(scratch / "config" / "cells");
  std::ofstream(scratch / "config" / "cells" / "ihp-sg13g2.toml") << list;
  try {
    auto cells = load_cells(scratch, flop_kit());
    fs::remove_all(scratch);
    return cells;
  } catch (...) {
    fs::remove_all(scratch);
    throw;
  }
}

// message of loading flop.toml with one piece of text replaced
std::string list_error(const std::string& part, const std::string& replacement) {
  std::string list = flop_list();
  const auto at = list.find(part);
  if (at == std::string::npos) return "flop.toml holds no '" + part + "'";
  list.replace(at, part.size(), replacement);
  return failure([&] { load_list(list); });
}

// Every failure of the list must name the cell, as well as its own reason.
void expect_list_error(const std::string& part, const std::string& replacement, const std::string& reason) {
  const std::string message = list_error(part, replacement);
  EXPECT_TRUE(contains(message, reason)) << replacement << ": " << message;
  EXPECT_TRUE(contains(message, "made_up_dff")) << replacement << ": " << message;
}

const std::string functions_line = "functions     = { Q_N = \"IQN\" }\n";
const std::string d_state = "D = { CLK = 1, RESET_B = 1 }";
const std::string q_n_clock_to = "{ from = \"CLK\", to = \"Q_N\"";
const std::string clear_arc_head = "{ from = \"RESET_B\", sense = \"positive_unate\", type = \"clear\"";

TEST(FlipFlopList, MadeUpCellLoads) {
  const auto cells = load_list(flop_list());
  ASSERT_EQ(cells.size(), 1u);
  const Cell& cell = cells[0];
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"CLK", "D", "RESET_B"}));
  EXPECT_EQ(cell.outputs(), (std::vector<std::string>{"Q", "Q_N"}));
  EXPECT_EQ(cell.function_of("Q"), "IQ");
  EXPECT_EQ(cell.function_of("Q_N"), "IQN");
  EXPECT_THROW(cell.function_of("D"), std::runtime_error);
  EXPECT_NEAR(cell.area, 12.5 * 3.78, 1e-12);

  EXPECT_EQ(cell.ff.state, "IQ");
  EXPECT_EQ(cell.ff.inverted_state, "IQN");
  EXPECT_EQ(cell.ff.next_state, "D");
  EXPECT_EQ(cell.ff.clocked_on, "CLK");
  EXPECT_EQ(cell.ff.clear, "!RESET_B");
  EXPECT_EQ(cell.ff.clear_pin(), "RESET_B");

  ASSERT_EQ(cell.arcs.size(), 4u);
  const std::vector<std::pair<std::string, std::string>> types = {
      {"rising_edge", "Q"}, {"clear", "Q"}, {"rising_edge", "Q_N"}, {"preset", "Q_N"}};
  for (std::size_t k = 0; k < types.size(); ++k) {
    EXPECT_EQ(cell.arcs[k].type, types[k].first) << k;
    EXPECT_EQ(cell.arcs[k].to, types[k].second) << k;
  }
  EXPECT_EQ(cell.arcs[1].sense, "positive_unate");
  EXPECT_EQ(cell.arcs[3].sense, "negative_unate");
  EXPECT_EQ(cell.arcs[1].side, (SideState{{"CLK", 0}, {"D", 1}}));
  EXPECT_TRUE(cell.arcs[1].data.empty());
  EXPECT_EQ(cell.arcs[2].data, "D");
  EXPECT_EQ(cell.arcs[2].clear, "RESET_B");

  // D and CLK from pin_states, RESET_B from its clear arc
  EXPECT_EQ(cell.pincap_state("D"), (SideState{{"CLK", 1}, {"RESET_B", 1}}));
  EXPECT_EQ(cell.pincap_state("CLK"), (SideState{{"D", 0}, {"RESET_B", 1}}));
  EXPECT_EQ(cell.pincap_state("RESET_B"), (SideState{{"CLK", 0}, {"D", 1}}));
}

TEST(FlipFlopList, FfGroupWithoutARequiredNameFails) {
  for (const std::string key : {"state", "inverted_state", "next_state", "clocked_on"}) {
    const std::string entry = " " + key + " = \"";
    std::string list = flop_list();
    const auto at = list.find(entry);
    ASSERT_NE(at, std::string::npos) << key;
    const auto end = list.find(", ", at);
    list.erase(at, end + 1 - at);
    const std::string message = failure([&] { load_list(list); });
    EXPECT_TRUE(contains(message, "ff of made_up_dff: missing string '" + key + "'")) << message;
  }
}

TEST(FlipFlopList, FfClearMustBeAnActiveLowInput) {
  expect_list_error("clear = \"!RESET_B\" }", "clear = \"RESET_B\" }", "(!PIN)");
  expect_list_error("clear = \"!RESET_B\" }", "clear = \"!\" }", "(!PIN)");
  expect_list_error("clear = \"!RESET_B\" }", "clear = \"!RESET\" }", "ff names RESET, which is not an input");
  expect_list_error("clear = \"!RESET_B\" }", "clear = 1 }", "ff of made_up_dff: clear must be a string");
  expect_list_error("clocked_on = \"CLK\"", "clocked_on = \"Q\"", "ff names Q, which is not an input");
  expect_list_error("ff            = {", "ff            = \"IQ\"\nfake          = {", "cell made_up_dff: ff must be a table");
}

TEST(FlipFlopList, FunctionOfAPinThatIsNoOtherOutputFails) {
  expect_list_error("{ Q_N = \"IQN\" }", "{ Q_N = \"IQN\", Q = \"IQ\" }", "functions names Q, which is not one of its other outputs");
  expect_list_error("{ Q_N = \"IQN\" }", "{ Q_N = \"IQN\", D = \"IQ\" }", "functions names D, which is not one of its other outputs");
  expect_list_error("{ Q_N = \"IQN\" }", "{ Q_N = 1 }", "functions of made_up_dff must be strings");
  expect_list_error("{ Q_N = \"IQN\" }", "{ Q_N = \"\" }", "functions of made_up_dff must be strings");
  expect_list_error(functions_line, "functions     = \"IQN\"\n", "cell made_up_dff: functions must be a table");
}

// Only a Liberty cell needs the function of its other outputs.
TEST(FlipFlopList, LibertyCellWithoutAnOtherOutputsFunctionFails) {
  expect_list_error(functions_line, "", "cell made_up_dff gives no function for output Q_N");
  EXPECT_EQ(list_error(functions_line, "liberty       = false\n"), "");
}

TEST(FlipFlopList, ArcToAPinThatIsNoOutputFails) {
  expect_list_error(q_n_clock_to, "{ from = \"CLK\", to = \"D\"", "arc from CLK drives D, which is not an output");
  expect_list_error(q_n_clock_to, "{ from = \"CLK\", to = \"QN\"", "arc from CLK drives QN, which is not an output");
  expect_list_error(q_n_clock_to, "{ from = \"CLK\", to = \"\"", "which is not an output");
  expect_list_error(q_n_clock_to, "{ from = \"CLK\", to = [\"Q_N\"]", "arc made_up_dff/CLK: to must be a string");
}

TEST(FlipFlopList, PinStatesMustHoldEveryOtherInput) {
  expect_list_error(d_state, "D = { CLK = 1 }", "pin_states of D does not hold input RESET_B");
  expect_list_error(d_state, "D = { D = 0, CLK = 1, RESET_B = 1 }", "pin_states of D holds a pin that is not a side input");
  expect_list_error(d_state, "D = { CLK = 1, RESET_B = 1, Q = 0 }", "pin_states of D holds a pin that is not a side input");
  expect_list_error(d_state, "Q = { CLK = 1, RESET_B = 1, D = 0 }", "pin_states names Q, which is not an input");
  expect_list_error(d_state, "D = { CLK = 2, RESET_B = 1 }", "side input CLK is not 0 or 1");
  expect_list_error(d_state, "D = 1", "pin_states of made_up_dff must hold tables");

  // without a held state, D has no arc to take one from
  expect_list_error(d_state + ", ", "", "cell made_up_dff has no arc from pin D");
  expect_list_error("pin_states    = {", "pin_states    = 1\nfake          = {", "cell made_up_dff: pin_states must be a table");
}

TEST(FlipFlopList, ClearAndPresetArcsMustBeUnate) {
  expect_list_error(clear_arc_head, "{ from = \"RESET_B\", sense = \"non_unate\", type = \"clear\"",
                    "clear arc made_up_dff/RESET_B has sense non_unate");
  expect_list_error("sense = \"negative_unate\", type = \"preset\"", "sense = \"non_unate\", type = \"preset\"",
                    "preset arc made_up_dff/RESET_B has sense non_unate");
  expect_list_error(clear_arc_head, clear_arc_head + ", data = \"D\"", "clear arc made_up_dff/RESET_B names a data or clear pin");
  expect_list_error(clear_arc_head, clear_arc_head + ", clear = \"RESET_B\"", "clear arc made_up_dff/RESET_B names a data or clear pin");
  expect_list_error(clear_arc_head, "{ from = \"RESET_B\", sense = \"positive_unate\", type = \"clears\"",
                    "arc made_up_dff/RESET_B has type clears");
}

// ---- committed cell list ---------------------------------------------------
// The nets benches drive sg13g2_dfrbp_1 through its first arc, so the Q arcs
// must come first.
TEST(FlipFlopList, CommittedFlipFlopOfIhpSg13g2) {
  const fs::path root = source_root();
  const auto cells = load_cells(root, load_kit(root, "ihp-sg13g2"));
  const auto flop = std::find_if(cells.begin(), cells.end(), [](const Cell& cell) { return cell.name == "sg13g2_dfrbp_1"; });
  ASSERT_NE(flop, cells.end());

  ASSERT_EQ(flop->arcs.size(), 4u);
  EXPECT_EQ(flop->arcs[0].to, "Q");
  EXPECT_EQ(flop->arcs[1].to, "Q");
  EXPECT_EQ(flop->arcs[2].to, "Q_N");
  EXPECT_EQ(flop->arcs[3].to, "Q_N");
  EXPECT_EQ(&flop->data_arc(), &flop->arcs[0]);
  EXPECT_EQ(flop->arcs[0].type, "rising_edge");
  EXPECT_EQ(flop->arcs[1].type, "clear");
  EXPECT_EQ(flop->arcs[1].sense, "positive_unate");
  EXPECT_EQ(flop->arcs[2].type, "rising_edge");
  EXPECT_EQ(flop->arcs[3].type, "preset");
  EXPECT_EQ(flop->arcs[3].sense, "negative_unate");

  EXPECT_EQ(flop->function_of("Q_N"), "IQN");
  EXPECT_EQ(flop->ff.clear_pin(), "RESET_B");
  EXPECT_EQ(flop->pincap_state("D"), (SideState{{"CLK", 0}, {"RESET_B", 1}}));
  EXPECT_EQ(flop->pincap_state("CLK"), (SideState{{"D", 1}, {"RESET_B", 1}}));
  EXPECT_EQ(flop->pincap_state("RESET_B"), (SideState{{"CLK", 0}, {"D", 1}}));
}

// ---- NLDM decks --------------------------------------------------------------
// Thresholds that all differ, so a level of the wrong edge shows. At 1.2 V the
// clock's input_rise is 0.48 V, output_rise 0.54 V, output_fall 0.66 V, the
// rising slew 0.12 V to 1.08 V and the falling slew 1.02 V to 0.18 V. A slew
// of 0.8 ns is a 1 ns ramp.
Thresholds uneven_thresholds() {
  Thresholds thresholds;
  thresholds.input_rise = 0.4;
  thresholds.input_fall = 0.6;
  thresholds.output_rise = 0.45;
  thresholds.output_fall = 0.55;
  thresholds.lower_rise = 0.1;
  thresholds.upper_rise = 0.9;
  thresholds.lower_fall = 0.15;
  thresholds.upper_fall = 0.85;
  return thresholds;
}

constexpr double vdd = 1.2;
constexpr double ramp = 1e-9;

DeckSetup flop_setup() { return fixture::plain_setup("handcheck", vdd); }

Cell gate_cell() {
  Cell cell;
  cell.name = "gate";
  cell.output = "Y";
  cell.ports = {"A", "B", "VDD", "VSS", "Y"};
  cell.inputs = {"A", "B"};
  return cell;
}

Arc gate_arc() {
  Arc arc;
  arc.from = "A";
  arc.sense = "negative_unate";
  arc.side = {{"B", 1}};
  arc.sides = {arc.side};
  return arc;
}

// (time, level) pairs of the pwl list of one alter line
std::vector<std::pair<double, double>> alter_wave(const std::string& deck, const std::string& source) {
  const std::string head = "alter @" + source + "[pwl] = [ ";
  const auto at = deck.find(head);
  if (at == std::string::npos) throw std::runtime_error("no " + head);
  std::istringstream list(deck.substr(at + head.size(), deck.find(" ]", at) - at - head.size()));
  std::vector<std::pair<double, double>> wave;
  for (double time, level; list >> time >> level;) wave.emplace_back(time, level);
  return wave;
}

std::size_t count_of(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
  return count;
}

TEST(FlipFlopDecks, SequentialArcsRunInDecksOfTheirOwn) {
  const Cell flop = flop_cell(), gate = gate_cell();
  const std::vector<ArcTarget> arcs = {{&flop, clocked_arc("Q")},
                                       {&gate, gate_arc()},
                                       {&flop, reset_arc("clear", "positive_unate", "Q")}};
  const std::vector<PointRequest> requests = {{2, 5e-12, 1e-15, 1e-9, 1e-12},
                                              {1, 5e-12, 1e-15, 1e-9, 1e-12},
                                              {0, 5e-12, 1e-15, 1e-9, 1e-12}};

  const auto jobs = nldm_jobs(flop_setup(), rail_kit(), {}, arcs, requests, "r0", 1);
  ASSERT_EQ(jobs.size(), 3u);
  EXPECT_EQ(jobs[0].name, "plain-nldm-r0-0");
  EXPECT_EQ(jobs[0].points, (std::vector<std::string>{"r1"}));
  EXPECT_EQ(jobs[1].name, "plain-nldm-flipflop-r0-0");
  EXPECT_EQ(jobs[1].points, (std::vector<std::string>{"r2"}));
  EXPECT_EQ(jobs[2].name, "plain-nldm-reset-r0-0");
  EXPECT_EQ(jobs[2].points, (std::vector<std::string>{"r0"}));
  EXPECT_TRUE(contains(jobs[2].deck, " made_up_dff\n"));
  EXPECT_FALSE(contains(jobs[2].deck, "vclear"));

  EXPECT_TRUE(contains(jobs[0].deck, "x1 in1 vdd vdd vss out1 gate\n"));
  EXPECT_FALSE(contains(jobs[0].deck, " made_up_dff\n"));
  EXPECT_TRUE(contains(jobs[1].deck, " made_up_dff\n"));
  EXPECT_FALSE(contains(jobs[1].deck, " gate\n"));
}

// Cleared at the operating point, the clear released, a measured clock rise
// that stores D high, D falling, and a second measured rise that stores it.
TEST(FlipFlopDecks, ClockedInstanceTakesTwoMeasuredRises) {
  const Cell flop = flop_cell();
  const std::vector<ArcTarget> arcs = {{&flop, clocked_arc("Q")}};
  const std::vector<PointRequest> requests = {{0, 0.8e-9, 2e-15, 2e-9, 1e-12}};
  const auto jobs = nldm_jobs(flop_setup(), rail_kit(), uneven_thresholds(), arcs, requests, "r0", 1);
  ASSERT_EQ(jobs.size(), 1u);
  const std::string& deck = jobs[0].deck;
  EXPECT_TRUE(contains(deck, "x0 out0 open0_Q_N in0 data0 clear0 vdd vss made_up_dff\n"));

  const auto clock = alter_wave(deck, "vin0");
  ASSERT_EQ(clock.size(), 7u);
  const std::vector<double> levels = {0, 0, vdd, vdd, 0, 0, vdd};
  for (std::size_t k = 0; k < clock.size(); ++k) EXPECT_EQ(clock[k].second, levels[k]) << k;
  for (std::size_t k = 1; k < clock.size(); ++k) EXPECT_GT(clock[k].first, clock[k - 1].first) << k;
  EXPECT_NEAR(clock[2].first - clock[1].first, ramp, 1e-18);
  EXPECT_NEAR(clock[6].first - clock[5].first, ramp, 1e-18);

  const auto clear = alter_wave(deck, "vclear0");
  ASSERT_EQ(clear.size(), 3u);
  EXPECT_EQ(clear.front().second, 0);
  EXPECT_EQ(clear.back().second, vdd);
  EXPECT_LT(clear.back().first, clock[1].first);

  const auto data = alter_wave(deck, "vdata0");
  ASSERT_EQ(data.size(), 3u);
  EXPECT_EQ(data[1].second, vdd);
  EXPECT_EQ(data[2].second, 0);
  EXPECT_GE(data[1].first, clock[2].first);
  EXPECT_LE(data[2].first, clock[5].first);

  // both delays start at the clock's rising threshold
  EXPECT_TRUE(contains(deck, "meas tran a0_d1 trig v(in0) val=0.48 rise=1 targ v(out0) val=0.54 rise=1\n"
                             "meas tran a0_s1 trig v(out0) val=0.12 rise=1 targ v(out0) val=1.08 rise=1\n"
                             "meas tran a0_d2 trig v(in0) val=0.48 rise=2 targ v(out0) val=0.66 fall=1\n"
                             "meas tran a0_s2 trig v(out0) val=1.02 fall=1 targ v(out0) val=0.18 fall=1\n"
                             "meas tran a0_v1 find v(out0) at=2.4e-09\n"
                             "meas tran a0_v2 find v(out0) at=4.75e-09\n"));
  EXPECT_FALSE(contains(deck, "val=0.72"));
  EXPECT_FALSE(contains(deck, "loadmodel_hold"));
}

TEST(FlipFlopDecks, InvertedOutputFallsOnTheFirstClock) {
  const Cell flop = flop_cell();
  const std::vector<ArcTarget> arcs = {{&flop, clocked_arc("Q_N")}};
  const std::vector<PointRequest> requests = {{0, 0.8e-9, 2e-15, 2e-9, 1e-12}};
  const auto jobs = nldm_jobs(flop_setup(), rail_kit(), uneven_thresholds(), arcs, requests, "r0", 1);
  ASSERT_EQ(jobs.size(), 1u);
  const std::string& deck = jobs[0].deck;
  EXPECT_TRUE(contains(deck, "x0 open0_Q out0 in0 data0 clear0 vdd vss made_up_dff\n"));
  EXPECT_TRUE(contains(deck, "meas tran a0_d1 trig v(in0) val=0.48 rise=1 targ v(out0) val=0.66 fall=1\n"
                             "meas tran a0_s1 trig v(out0) val=1.02 fall=1 targ v(out0) val=0.18 fall=1\n"
                             "meas tran a0_d2 trig v(in0) val=0.48 rise=2 targ v(out0) val=0.54 rise=1\n"
                             "meas tran a0_s2 trig v(out0) val=0.12 rise=1 targ v(out0) val=1.08 rise=1\n"));
}

// The clear arc's Q is held at vdd and the preset arc's Q_N at vss until a
// fast clock pulse has stored D high; the pin falls after the switch opens.
TEST(FlipFlopDecks, ResetInstancesShareOneHoldModel) {
  const Cell flop = flop_cell();
  const std::vector<ArcTarget> arcs = {{&flop, clocked_arc("Q")},
                                       {&flop, reset_arc("clear", "positive_unate", "Q")},
                                       {&flop, reset_arc("preset", "negative_unate", "Q_N")}};
  const std::vector<PointRequest> requests = {{0, 0.8e-9, 2e-15, 2e-9, 1e-12},
                                              {1, 0.8e-9, 2e-15, 2e-9, 1e-12},
                                              {2, 0.8e-9, 2e-15, 2e-9, 1e-12}};
  const auto jobs = nldm_jobs(flop_setup(), rail_kit(), uneven_thresholds(), arcs, requests, "r0", 2);
  ASSERT_EQ(jobs.size(), 2u);
  EXPECT_EQ(jobs[0].name, "plain-nldm-flipflop-r0-0");
  EXPECT_FALSE(contains(jobs[0].deck, "loadmodel_hold"));
  EXPECT_EQ(jobs[1].name, "plain-nldm-reset-r0-0");
  const std::string& deck = jobs[1].deck;

  EXPECT_EQ(count_of(deck, ".model loadmodel_hold sw"), 1u);
  EXPECT_TRUE(contains(deck, "x1 out1 open1_Q_N clock1 vdd in1 vdd vss made_up_dff\ncload1 out1 0 1e-15\n"
                             "shold1 out1 vdd hold1 0 loadmodel_hold\n"));
  EXPECT_TRUE(contains(deck, "x2 open2_Q out2 clock2 vdd in2 vdd vss made_up_dff\ncload2 out2 0 1e-15\n"
                             "shold2 out2 vss hold2 0 loadmodel_hold\n"));
  EXPECT_FALSE(contains(deck, "shold0"));

  const auto clock = alter_wave(deck, "vclock1");
  const auto hold = alter_wave(deck, "vhold1");
  const auto pin = alter_wave(deck, "vin1");
  ASSERT_EQ(clock.size(), 5u);
  ASSERT_EQ(hold.size(), 3u);
  ASSERT_EQ(pin.size(), 3u);
  EXPECT_EQ(hold.front().second, 1);
  EXPECT_EQ(hold.back().second, 0);
  EXPECT_LT(clock.back().first, hold[1].first);
  EXPECT_LT(hold.back().first, pin[1].first);
  EXPECT_NEAR(pin[2].first - pin[1].first, ramp, 1e-18);
  EXPECT_EQ(pin[1].second, vdd);
  EXPECT_EQ(pin[2].second, 0);

  EXPECT_TRUE(contains(deck, "meas tran a1_d trig v(in1) val=0.72 fall=1 targ v(out1) val=0.66 fall=1\n"));
  EXPECT_TRUE(contains(deck, "meas tran a1_v0 find v(out1) at=" + spice_number(pin[1].first) + "\n"));
  EXPECT_TRUE(contains(deck, "meas tran a2_d trig v(in2) val=0.72 fall=1 targ v(out2) val=0.54 rise=1\n"));
}

TEST(FlipFlopDecks, NoHoldModelWithoutAResetInstance) {
  const Cell flop = flop_cell(), gate = gate_cell();
  const std::vector<ArcTarget> arcs = {{&gate, gate_arc()}, {&flop, clocked_arc("Q")}, {&flop, clocked_arc("Q_N")}};
  const std::vector<PointRequest> requests = {{0, 5e-12, 1e-15, 1e-9, 1e-12},
                                              {1, 5e-12, 1e-15, 1e-9, 1e-12},
                                              {2, 5e-12, 1e-15, 1e-9, 1e-12}};
  const auto jobs = nldm_jobs(flop_setup(), rail_kit(), {}, arcs, requests, "r0", 1);
  ASSERT_EQ(jobs.size(), 2u);
  for (const auto& job : jobs) EXPECT_FALSE(contains(job.deck, "loadmodel_hold")) << job.name;

  // the gate's deck stays free of it beside a reset instance too
  const std::vector<ArcTarget> mixed = {{&gate, gate_arc()}, {&flop, reset_arc("clear", "positive_unate", "Q")}};
  const auto mixed_jobs = nldm_jobs(flop_setup(), rail_kit(), {}, mixed, {requests[0], requests[1]}, "r0", 1);
  ASSERT_EQ(mixed_jobs.size(), 2u);
  EXPECT_FALSE(contains(mixed_jobs[0].deck, "loadmodel_hold"));
  EXPECT_EQ(count_of(mixed_jobs[1].deck, ".model loadmodel_hold"), 1u);
}

TEST(FlipFlopDecks, OneInstanceForEachSequentialArc) {
  const Cell flop = flop_cell();
  std::vector<ArcTarget> arcs;
  for (const auto& arc : flop.arcs) arcs.push_back({&flop, arc});
  const auto instances = arc_instances(arcs);
  ASSERT_EQ(instances.size(), 4u);
  const std::vector<InstanceEdges> edges = {InstanceEdges::both, InstanceEdges::fall, InstanceEdges::both, InstanceEdges::rise};
  for (std::size_t k = 0; k < 4; ++k) {
    EXPECT_EQ(instances[k].arc, k);
    EXPECT_EQ(instances[k].state, 0u);
    EXPECT_EQ(instances[k].edges, edges[k]) << k;
    EXPECT_EQ(instances[k].side, flop.arcs[k].side) << k;
  }
}

// ---- point figures -----------------------------------------------------------
spice::PointResult clocked_fields(double d1, double s1, double d2, double s2, double v1, double v2) {
  return {{"d1", d1}, {"s1", s1}, {"d2", d2}, {"s2", s2}, {"v1", v1}, {"v2", v2}};
}

// The first clock after the clear raises Q and lowers Q_N.
TEST(FlipFlopFigures, QRisesFirstInBothOrders) {
  const Cell flop = flop_cell();
  const ArcTarget arc{&flop, clocked_arc("Q")};
  auto figures = point_figures(arc, {}, vdd, clocked_fields(10e-12, 20e-12, 30e-12, 40e-12, vdd, 0), "r0", "log");
  EXPECT_EQ(figures.cell_rise, 10e-12);
  EXPECT_EQ(figures.rise_transition, 20e-12);
  EXPECT_EQ(figures.cell_fall, 30e-12);
  EXPECT_EQ(figures.fall_transition, 40e-12);

  figures = point_figures(arc, {}, vdd, clocked_fields(30e-12, 40e-12, 10e-12, 20e-12, vdd, 0), "r0", "log");
  EXPECT_EQ(figures.cell_rise, 30e-12);
  EXPECT_EQ(figures.rise_transition, 40e-12);
  EXPECT_EQ(figures.cell_fall, 10e-12);
  EXPECT_EQ(figures.fall_transition, 20e-12);

  EXPECT_THROW(point_figures(arc, {}, vdd, clocked_fields(10e-12, 20e-12, 30e-12, 40e-12, 0, vdd), "r0", "log"), std::runtime_error);
}

TEST(FlipFlopFigures, InvertedOutputFallsFirstInBothOrders) {
  const Cell flop = flop_cell();
  const ArcTarget arc{&flop, clocked_arc("Q_N")};
  auto figures = point_figures(arc, {}, vdd, clocked_fields(10e-12, 20e-12, 30e-12, 40e-12, 0, vdd), "r0", "log");
  EXPECT_EQ(figures.cell_fall, 10e-12);
  EXPECT_EQ(figures.fall_transition, 20e-12);
  EXPECT_EQ(figures.cell_rise, 30e-12);
  EXPECT_EQ(figures.rise_transition, 40e-12);

  figures = point_figures(arc, {}, vdd, clocked_fields(30e-12, 40e-12, 10e-12, 20e-12, 0, vdd), "r0", "log");
  EXPECT_EQ(figures.cell_fall, 30e-12);
  EXPECT_EQ(figures.fall_transition, 40e-12);
  EXPECT_EQ(figures.cell_rise, 10e-12);
  EXPECT_EQ(figures.rise_transition, 20e-12);

  EXPECT_THROW(point_figures(arc, {}, vdd, clocked_fields(10e-12, 20e-12, 30e-12, 40e-12, vdd, 0), "r0", "log"), std::runtime_error);
}

TEST(FlipFlopFigures, ClockedArcNeedsAnFfStateOnItsOutput) {
  Cell flop = flop_cell();
  flop.functions["Q_N"] = "!IQ";
  EXPECT_THROW(point_figures({&flop, clocked_arc("Q_N")}, {}, vdd, clocked_fields(1e-11, 1e-11, 1e-11, 1e-11, 0, vdd), "r0", "log"),
               std::runtime_error);
  flop.ff = {};
  EXPECT_THROW(point_figures({&flop, clocked_arc("Q")}, {}, vdd, clocked_fields(1e-11, 1e-11, 1e-11, 1e-11, vdd, 0), "r0", "log"),
               std::runtime_error);
}

// ---- start of a clear or preset point ----------------------------------------
// 1% of 1.2 V is 12 mV. A clear point starts at vdd, a preset point at 0 V.
TEST(FlipFlopStart, LimitOnBothSidesOfEachRail) {
  const Cell flop = flop_cell();
  const ArcTarget clear{&flop, reset_arc("clear", "positive_unate", "Q")};
  const ArcTarget preset{&flop, reset_arc("preset", "negative_unate", "Q_N")};
  auto start = [](double v0) { return spice::PointResult{{"v0", v0}}; };

  for (double inside : {-0.0119, 0.0119}) {
    EXPECT_NO_THROW(check_start(preset, true, vdd, start(inside), "r0", "log")) << inside;
    EXPECT_NO_THROW(check_start(clear, false, vdd, start(vdd + inside), "r0", "log")) << inside;
  }
  for (double past : {-0.0121, 0.0121}) {
    EXPECT_THROW(check_start(preset, true, vdd, start(past), "r0", "log"), std::runtime_error) << past;
    EXPECT_THROW(check_start(clear, false, vdd, start(vdd + past), "r0", "log"), std::runtime_error) << past;
  }
  EXPECT_THROW(check_start(preset, true, vdd, start(vdd), "r0", "log"), std::runtime_error);
  EXPECT_THROW(check_start(clear, false, vdd, start(0), "r0", "log"), std::runtime_error);
}

TEST(FlipFlopStart, MissingOrGarbledStartFails) {
  const Cell flop = flop_cell();
  const ArcTarget clear{&flop, reset_arc("clear", "positive_unate", "Q")};
  const std::string missing = failure([&] { check_start(clear, false, vdd, {{"v", 0}}, "r4", "r4.log"); });
  EXPECT_TRUE(contains(missing, "point r4 of made_up_dff/RESET_B: no v0")) << missing;
  EXPECT_THROW(check_start(clear, false, vdd, {{"v0", std::nan("")}}, "r4", "log"), std::runtime_error);
  EXPECT_THROW(check_start(clear, false, vdd, {{"v0", INFINITY}}, "r4", "log"), std::runtime_error);
}

// ---- request figures ---------------------------------------------------------
using PointMap = std::map<std::string, std::pair<spice::PointResult, std::string>>;

spice::PointResult reset_fields(double d, double s, double v0, double v) { return {{"d", d}, {"s", s}, {"v0", v0}, {"v", v}}; }

TEST(FlipFlopRequests, ClearGivesItsFallAndPresetItsRise) {
  const Cell flop = flop_cell();
  const std::vector<ArcTarget> arcs = {{&flop, reset_arc("clear", "positive_unate", "Q")},
                                       {&flop, reset_arc("preset", "negative_unate", "Q_N")}};
  const auto instances = arc_instances(arcs);

  const ArcFigures clear = request_figures(arcs, instances, 0, 3, {}, vdd, {{"r3", {reset_fields(30e-12, 40e-12, vdd, 0), "log"}}});
  EXPECT_EQ(clear.cell_fall, 30e-12);
  EXPECT_EQ(clear.fall_transition, 40e-12);
  EXPECT_EQ(clear.cell_rise, 0);
  EXPECT_EQ(clear.rise_transition, 0);

  const ArcFigures preset = request_figures(arcs, instances, 1, 5, {}, vdd, {{"r5", {reset_fields(50e-12, 60e-12, 0, vdd), "log"}}});
  EXPECT_EQ(preset.cell_rise, 50e-12);
  EXPECT_EQ(preset.rise_transition, 60e-12);
  EXPECT_EQ(preset.cell_fall, 0);
  EXPECT_EQ(preset.fall_transition, 0);

  // each edge starts from the other rail
  EXPECT_THROW(request_figures(arcs, instances, 0, 3, {}, vdd, {{"r3", {reset_fields(30e-12, 40e-12, 0, 0), "log"}}}),
               std::runtime_error);
  EXPECT_THROW(request_figures(arcs, instances, 1, 5, {}, vdd, {{"r5", {reset_fields(50e-12, 60e-12, vdd, vdd), "log"}}}),
               std::runtime_error);
}

TEST(FlipFlopRequests, TwoInstancesOfAClearArcFail) {
  const Cell flop = flop_cell();
  const Arc clear = reset_arc("clear", "positive_unate", "Q");
  const std::vector<ArcTarget> arcs = {{&flop, clear}};
  const std::vector<ArcInstance> twice = {{0, 0, clear.side, InstanceEdges::fall}, {0, 1, clear.side, InstanceEdges::fall}};
  const PointMap points = {{"r0", {reset_fields(30e-12, 40e-12, vdd, 0), "log"}},
                           {"r0s1", {reset_fields(30e-12, 40e-12, vdd, 0), "log"}}};
  const std::string message = failure([&] { request_figures(arcs, twice, 0, 0, {}, vdd, points); });
  EXPECT_TRUE(contains(message, "a clear or preset arc one state")) << message;
}

// ---- pin capacitance ---------------------------------------------------------
TEST(FlipFlopProbes, HeldStatesAndAxes) {
  const auto probes = cell_probes(rail_kit(), {flop_cell()}, 0.5e-15);
  ASSERT_EQ(probes.size(), 3u);
  for (const auto& probe : probes) {
    EXPECT_EQ(probe.output, "Q") << probe.pin;
    EXPECT_EQ(probe.open, (std::vector<std::string>{"Q_N"})) << probe.pin;
  }
  EXPECT_EQ(probes[0].pin, "CLK");
  EXPECT_EQ(probes[0].side, (SideState{{"D", 0}, {"RESET_B", 1}}));
  EXPECT_EQ(probes[0].axis_from, "");
  EXPECT_EQ(probes[1].pin, "D");
  EXPECT_EQ(probes[1].side, (SideState{{"CLK", 1}, {"RESET_B", 1}}));
  EXPECT_EQ(probes[1].axis_from, "CLK");
  EXPECT_EQ(probes[2].pin, "RESET_B");
  EXPECT_EQ(probes[2].side, (SideState{{"CLK", 0}, {"D", 1}}));
  EXPECT_EQ(probes[2].axis_from, "");

  // D takes the axis of whichever arc comes first
  Cell reordered = flop_cell();
  std::rotate(reordered.arcs.begin(), reordered.arcs.begin() + 1, reordered.arcs.end());
  EXPECT_EQ(cell_probes(rail_kit(), {reordered}, 0.5e-15)[1].axis_from, "RESET_B");
}

TEST(FlipFlopProbes, OtherOutputLeftOpen) {
  auto probes = cell_probes(rail_kit(), {flop_cell()}, 0.5e-15);
  const std::vector<double> axis = {300e-12};
  for (auto& probe : probes) probe.slews = axis;
  const auto jobs = pincap_jobs(fixture::plain_setup("handcheck", 1.8), Thresholds{}, PincapRoute::ramp,
                                {294e-12, 100, 0.03, 0.05e-15}, probes, "ramp");
  ASSERT_EQ(jobs.size(), 1u);
  const std::string& deck = jobs[0].deck;
  EXPECT_TRUE(contains(deck, "x0 out0 open0_Q_N pin0 vss vdd vdd vss made_up_dff\ncout0 out0 0 5e-16\n"));
  EXPECT_TRUE(contains(deck, "x1 out1 open1_Q_N vdd pin1 vdd vdd vss made_up_dff\ncout1 out1 0 5e-16\n"));
  EXPECT_TRUE(contains(deck, "x2 out2 open2_Q_N vss vdd pin2 vdd vss made_up_dff\ncout2 out2 0 5e-16\n"));
  EXPECT_EQ(count_of(deck, "open0_Q_N"), 1u);
}

ArcModel flop_model(const std::string& from, const std::string& type) {
  ArcModel model;
  model.cell = "made_up_dff";
  model.from = from;
  model.type = type;
  return model;
}

// a table over the given slews at one load
liberty::Table slew_table(const std::vector<double>& slews) {
  liberty::Table table{slews, {1e-15}, {}};
  for (double slew : slews) table.values.push_back({slew});
  return table;
}

// A clear arc has no rising tables, so RESET_B takes cell_fall's slews.
TEST(FlipFlopProbes, ClearArcGivesItsFallingAxis) {
  const std::vector<double> clock_axis = {5e-12, 100e-12}, clear_axis = {7e-12, 70e-12, 700e-12}, preset_axis = {9e-12, 90e-12};
  ArcModel clocked = flop_model("CLK", "rising_edge");
  clocked.cell_rise = clocked.cell_fall = slew_table(clock_axis);
  ArcModel clear = flop_model("RESET_B", "clear");
  clear.cell_fall = slew_table(clear_axis);
  ArcModel preset = flop_model("RESET_B", "preset");
  preset.cell_rise = slew_table(preset_axis);

  auto probes = cell_probes(rail_kit(), {flop_cell()}, 0.5e-15);
  set_probe_slews(probes, {clear, clocked, preset});
  EXPECT_EQ(probes[0].slews, clock_axis);
  EXPECT_EQ(probes[1].slews, clock_axis);
  EXPECT_EQ(probes[2].slews, clear_axis);

  probes = cell_probes(rail_kit(), {flop_cell()}, 0.5e-15);
  set_probe_slews(probes, {preset, clocked, clear});
  EXPECT_EQ(probes[2].slews, preset_axis);
}

TEST(ArcModelAxes, DelayTableIsRiseUnlessEmpty) {
  ArcModel model;
  model.cell_rise = slew_table({1e-12, 10e-12});
  model.cell_fall = slew_table({2e-12, 20e-12});
  EXPECT_EQ(&model.delay_table(), &model.cell_rise);
  model.cell_rise = {};
  EXPECT_EQ(&model.delay_table(), &model.cell_fall);
}

}  // namespace
}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// pincap_test.cpp  pin capacitance window and its two routes
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <stdexcept>
#include <string>

#include "characterise/pincap.h"
#include "three_state_cells.h"

namespace loadmodel::characterise {
namespace {

namespace fs = std::filesystem;
using fixture::rail_kit;

PincapSettings settings() { return {130.16e-12, 100, 0.03, 0.05e-15}; }

// thresholds of both kits: 20% to 80%, no derate
Thresholds thresholds() { return Thresholds{}; }

DeckSetup plain_setup() {
  DeckSetup setup = fixture::plain_setup("handcheck", 1.8, "* no models: linear elements only");
  setup.temperature = 25;
  setup.spiceinit = "set num_threads=1\n";
  return setup;
}

PinProbe probe(const std::string& cell, const std::string& pin) {
  PinProbe probe;
  probe.cell = cell;
  probe.pin = pin;
  probe.slews = {50e-12};
  return probe;
}

const std::vector<PinProbe> one_probe = {probe("cell", "A")};

// Integrator volts for a charge: 1 pF at a gain of 1000
double volts(double coulombs) { return coulombs * 1000 / 1e-12; }

// A result of cell/A at 50 ps whose crossings lie on the ramp, with the
// charge to each half-swing crossing given, and the second part of each edge
// (0.3 x 1.8 V on to the slew threshold) twice as large
spice::JobResult result_with(double q_rise, double q_fall) {
  const PincapTiming timing = pincap_timing(thresholds(), 50e-12);
  spice::JobResult result;
  result.name = "unit";
  result.log_path = "unit.log";
  result.points["cell/A/s0"] = {{"cross_rise", timing.rise_start + timing.ramp / 2},
                                {"cross_fall", timing.fall_start + timing.ramp / 2},
                                {"slew_rise", timing.rise_start + 0.8 * timing.ramp},
                                {"slew_fall", timing.fall_start + 0.8 * timing.ramp},
                                {"start_rise", 0.5},
                                {"end_rise", 0.5 + volts(q_rise)},
                                {"late_rise", 0.5 + volts(q_rise) + volts(2 * q_rise * 0.3 / 0.5)},
                                {"start_fall", 0.25},
                                {"end_fall", 0.25 + volts(q_fall)},
                                {"late_fall", 0.25 + volts(q_fall) + volts(2 * q_fall * 0.3 / 0.5)}};
  return result;
}

std::vector<PinCapacitance> values_of(PincapRoute route, const spice::JobResult& result) {
  return pincap_values(route, thresholds(), one_probe, {result}, 1.8);
}

// A subcircuit holding only a 10 fF capacitor on its pin P
PinProbe capacitor_probe() {
  PinProbe capacitor = probe("capacitor", "P");
  capacitor.output = "Y";
  capacitor.ports = {"P", "Y"};
  capacitor.output_load = 1e-15;
  capacitor.slews = {50e-12, 300e-12};
  return capacitor;
}

DeckSetup capacitor_setup() {
  DeckSetup setup = plain_setup();
  setup.library = "* no models: linear elements only\n"
                  ".subckt capacitor P Y\n"
                  "cprobe P 0 10f\n"
                  "rhold Y 0 1k\n"
                  ".ends capacitor";
  return setup;
}

// ---- hand calculation ------------------------------------------------------
// A 10 fF capacitor draws 10 fF x 0.5 VDD up to the half-swing crossing on
// either edge and at any slew, so both routes must give 10 fF everywhere.
TEST(PincapHand, LinearCapacitorOnBothRoutes) {
  const fs::path root = fs::temp_directory_path() / ("loadmodel-pincap-" + std::to_string(getpid()));
  fs::remove_all(root);
  const spice::Pool pool(root);
  const std::vector<PinProbe> probes = {capacitor_probe()};

  for (auto route : {PincapRoute::ramp, PincapRoute::series}) {
    const auto jobs = pincap_jobs(capacitor_setup(), thresholds(), route, settings(), probes,
                                  route == PincapRoute::ramp ? "hand-ramp" : "hand-series");
    ASSERT_EQ(jobs.size(), 2u);
    const auto values = pincap_values(route, thresholds(), probes, pool.run(jobs), 1.8);
    ASSERT_EQ(values.size(), 1u);
    ASSERT_EQ(values[0].rise.size(), 2u);
    for (std::size_t k = 0; k < 2; ++k) {
      EXPECT_NEAR(values[0].rise[k], 10e-15, 0.02e-15);
      EXPECT_NEAR(values[0].fall[k], 10e-15, 0.02e-15);
      EXPECT_NEAR(values[0].rise_late[k], 10e-15, 0.02e-15);
      EXPECT_NEAR(values[0].fall_late[k], 10e-15, 0.02e-15);
    }
  }
  fs::remove_all(root);
}

// ---- edge and sign mapping -------------------------------------------------
// 0.5 x 1.8 V = 0.9 V, so 9 fC is 10 fF.
TEST(PincapValues, RampRouteKeepsEachEdgeInBothOrders) {
  auto values = values_of(PincapRoute::ramp, result_with(-9e-15, 18e-15));
  EXPECT_NEAR(values[0].rise[0], 10e-15, 1e-20);
  EXPECT_NEAR(values[0].fall[0], 20e-15, 1e-20);
  EXPECT_NEAR(values[0].rise_late[0], 20e-15, 1e-20);
  EXPECT_NEAR(values[0].fall_late[0], 40e-15, 1e-20);

  values = values_of(PincapRoute::ramp, result_with(-18e-15, 9e-15));
  EXPECT_NEAR(values[0].rise[0], 20e-15, 1e-20);
  EXPECT_NEAR(values[0].fall[0], 10e-15, 1e-20);
}

TEST(PincapValues, SeriesRouteKeepsEachEdgeInBothOrders) {
  auto values = values_of(PincapRoute::series, result_with(9e-15, -18e-15));
  EXPECT_NEAR(values[0].rise[0], 10e-15, 1e-20);
  EXPECT_NEAR(values[0].fall[0], 20e-15, 1e-20);

  values = values_of(PincapRoute::series, result_with(18e-15, -9e-15));
  EXPECT_NEAR(values[0].rise[0], 20e-15, 1e-20);
  EXPECT_NEAR(values[0].fall[0], 10e-15, 1e-20);
}

TEST(PincapValues, WrongSignFails) {
  EXPECT_THROW(values_of(PincapRoute::ramp, result_with(9e-15, 9e-15)), std::runtime_error);
  EXPECT_THROW(values_of(PincapRoute::series, result_with(9e-15, 9e-15)), std::runtime_error);
}

TEST(PincapValues, MissingOrGarbledFiguresFail) {
  spice::JobResult result = result_with(-9e-15, 9e-15);
  result.points["cell/A/s0"].erase("end_fall");
  EXPECT_THROW(values_of(PincapRoute::ramp, result), std::runtime_error);

  result = result_with(-9e-15, 9e-15);
  result.points["cell/A/s0"]["cross_rise"] = std::nan("");
  EXPECT_THROW(values_of(PincapRoute::ramp, result), std::runtime_error);

  result.points.clear();
  EXPECT_THROW(values_of(PincapRoute::ramp, result), std::runtime_error);
}

// A crossing at the last time point of its edge's window is taken; one just
// past it would hold charge of the next edge or none at all. The slew
// threshold is the last crossing of an edge and must follow the half-swing one.
TEST(PincapValues, CrossingAtTheLastPointOfItsEdge) {
  const PincapTiming timing = pincap_timing(thresholds(), 50e-12);
  spice::JobResult result = result_with(-9e-15, 9e-15);
  auto& fields = result.points["cell/A/s0"];
  fields["slew_rise"] = timing.fall_start;
  fields["slew_fall"] = timing.stop;
  EXPECT_NEAR(values_of(PincapRoute::ramp, result)[0].rise[0], 10e-15, 1e-20);

  fields["slew_rise"] = timing.fall_start * (1 + 1e-9);
  EXPECT_THROW(values_of(PincapRoute::ramp, result), std::runtime_error);
  fields["slew_rise"] = timing.fall_start;
  fields["slew_fall"] = timing.stop * (1 + 1e-9);
  EXPECT_THROW(values_of(PincapRoute::ramp, result), std::runtime_error);

  // half-swing crossings past their edge, or before it began
  result = result_with(-9e-15, 9e-15);
  result.points["cell/A/s0"]["cross_rise"] = timing.fall_start * (1 + 1e-9);
  EXPECT_THROW(values_of(PincapRoute::ramp, result), std::runtime_error);
  result = result_with(-9e-15, 9e-15);
  result.points["cell/A/s0"]["cross_fall"] = timing.fall_start;
  EXPECT_THROW(values_of(PincapRoute::ramp, result), std::runtime_error);
  result = result_with(-9e-15, 9e-15);
  result.points["cell/A/s0"]["cross_rise"] = timing.rise_start;
  EXPECT_THROW(values_of(PincapRoute::ramp, result), std::runtime_error);

  // the slew threshold at the half-swing crossing itself
  result = result_with(-9e-15, 9e-15);
  result.points["cell/A/s0"]["slew_fall"] = result.points["cell/A/s0"]["cross_fall"];
  EXPECT_THROW(values_of(PincapRoute::ramp, result), std::runtime_error);
}

TEST(PincapValues, ValueAtASlewOffTheAxisFails) {
  PinCapacitance value;
  value.cell = "cell";
  value.pin = "A";
  value.slews = {5e-12, 130.16e-12};
  value.rise = {1e-15, 2e-15};
  value.fall = {3e-15, 4e-15};
  EXPECT_EQ(value.rise_at(130.16e-12), 2e-15);
  EXPECT_EQ(value.fall_at(130.1601e-12), 4e-15);
  EXPECT_THROW(value.rise_at(100e-12), std::runtime_error);
}

// ---- decks -----------------------------------------------------------------
TEST(PincapJob, NoProbesFails) {
  EXPECT_THROW(pincap_jobs(plain_setup(), thresholds(), PincapRoute::ramp, settings(), {}, "empty"), std::runtime_error);
  PinProbe bare = capacitor_probe();
  bare.slews.clear();
  EXPECT_THROW(pincap_jobs(plain_setup(), thresholds(), PincapRoute::ramp, settings(), {bare}, "bare"), std::runtime_error);
}

TEST(PincapJob, OneDeckPerSlewHoldingSideInputsAndRails) {
  PinProbe nand = probe("nand", "B");
  nand.output = "Y";
  nand.ports = {"A", "B", "VDD", "VSS", "Y"};
  nand.supplies.power = "VDD";
  nand.supplies.ground = "VSS";
  nand.side = {{"A", 1}};
  nand.output_load = 0.5e-15;
  nand.slews = {300e-12};
  const std::vector<PinProbe> probes = {capacitor_probe(), nand};

  const auto ramp = pincap_jobs(plain_setup(), thresholds(), PincapRoute::ramp, settings(), probes, "ramp");
  ASSERT_EQ(ramp.size(), 2u);
  EXPECT_EQ(ramp[0].points, (std::vector<std::string>{"capacitor/P/s0"}));
  EXPECT_EQ(ramp[1].points, (std::vector<std::string>{"capacitor/P/s1", "nand/B/s0"}));
  const std::string& deck = ramp[1].deck;
  EXPECT_EQ(deck.rfind("* loadmodel pin capacitance, ramp route: handcheck plain at 3e-10 s\n", 0), 0u);
  EXPECT_NE(deck.find("* nand/B/s0\nvpin1 pin1 0 pwl(0 0 1e-10 0 6e-10 1.8 1.1e-09 1.8 1.6e-09 0)\n"
                      "x1 vdd pin1 vdd vss out1 nand\ncout1 out1 0 5e-16\nfcharge1 0 charge1 vpin1 1000\n"),
            std::string::npos);
  EXPECT_NE(deck.find("meas tran c1_tr when v(pin1)=0.9 rise=1\n"), std::string::npos);
  EXPECT_NE(deck.find("meas tran c1_q1f find v(charge1) at=$&c1_tf\n"), std::string::npos);
  EXPECT_NE(deck.find("tran 5e-12 2.1e-09 0 5e-12\n"), std::string::npos);

  const auto series = pincap_jobs(plain_setup(), thresholds(), PincapRoute::series, settings(), probes, "series");
  EXPECT_NE(series[1].deck.find("vsense1 source1 middle1 0\nrseries1 middle1 pin1 100\nx1 vdd pin1 vdd vss out1 nand\n"),
            std::string::npos);
  EXPECT_NE(series[1].deck.find("fcharge1 0 charge1 vsense1 1000\n"), std::string::npos);
  EXPECT_EQ(series[1].deck.find("vpin"), std::string::npos);
}

TEST(PincapJob, UnconnectedPortFails) {
  PinProbe loose = capacitor_probe();
  loose.ports = {"P", "Y", "Z"};
  EXPECT_THROW(pincap_jobs(plain_setup(), thresholds(), PincapRoute::ramp, settings(), {loose}, "loose"), std::runtime_error);
}

TEST(PincapJob, SlewAxisFromThePinsOwnArc) {
  std::vector<PinProbe> probes = {probe("nand", "A"), probe("nand", "B")};
  for (auto& input : probes) input.output = "Y";
  ArcModel a, b;
  a.cell = b.cell = "nand";
  a.from = "A";
  b.from = "B";
  a.cell_rise.index_1 = {5e-12, 100e-12};
  b.cell_rise.index_1 = {5e-12, 50e-12, 100e-12};
  set_probe_slews(probes, {b, a});
  EXPECT_EQ(probes[0].slews, a.cell_rise.index_1);
  EXPECT_EQ(probes[1].slews, b.cell_rise.index_1);

  EXPECT_THROW(set_probe_slews(probes, {a}), std::runtime_error);
}

Cell nand_cell() {
  Cell cell;
  cell.name = "nand";
  cell.output = "Y";
  cell.ports = {"A", "B", "VDD", "VSS", "Y"};
  cell.inputs = {"A", "B"};
  cell.arcs.resize(2);
  cell.arcs[0].from = "A";
  cell.arcs[0].side = {{"B", 1}};
  cell.arcs[1].from = "B";
  cell.arcs[1].side = {{"A", 1}};
  return cell;
}

TEST(CellProbes, OneProbePerInputInItsFirstArcState) {
  const Kit kit = rail_kit();
  const Cell cell = nand_cell();

  const auto probes = cell_probes(kit, {cell}, 0.5e-15);
  ASSERT_EQ(probes.size(), 2u);
  EXPECT_EQ(probes[1].cell, "nand");
  EXPECT_EQ(probes[1].pin, "B");
  EXPECT_EQ(probes[1].output, "Y");
  EXPECT_EQ(probes[1].ports, cell.ports);
  EXPECT_EQ(probes[1].supplies.power, "VDD");
  EXPECT_EQ(probes[1].side, (std::map<std::string, int>{{"A", 1}}));
  EXPECT_EQ(probes[1].output_load, 0.5e-15);
}

// ---- three-state outputs ---------------------------------------------------
// tribuf with its data, enable and disable arcs
Cell tribuf_cell() { return fixture::tribuf_cell({fixture::data_arc(), fixture::enable_arc(), fixture::disable_arc()}); }

ArcModel model(const std::string& cell, const std::string& from, const std::string& type, const std::vector<double>& slews) {
  ArcModel arc;
  arc.cell = cell;
  arc.from = from;
  arc.type = type;
  arc.cell_rise.index_1 = slews;
  return arc;
}

// The output probes follow every input probe of every cell.
TEST(CellProbes, ThreeStateOutputInItsOffState) {
  const Kit kit = rail_kit();
  const Cell tribuf = tribuf_cell();
  const auto probes = cell_probes(kit, {tribuf, nand_cell()}, 0.5e-15);
  ASSERT_EQ(probes.size(), 5u);
  EXPECT_EQ(probes[1].pin, "TE_B");
  EXPECT_EQ(probes[1].output, "Z");
  EXPECT_EQ(probes[1].side, (std::map<std::string, int>{{"A", 1}}));
  EXPECT_EQ(probes[3].cell, "nand");
  EXPECT_EQ(probes[3].pin, "B");

  const PinProbe& output = probes[4];
  EXPECT_EQ(output.cell, "tribuf");
  EXPECT_EQ(output.pin, "Z");
  EXPECT_TRUE(output.output.empty());
  EXPECT_EQ(output.side, tribuf.off.front());
  EXPECT_EQ(output.state, "off0");
  EXPECT_EQ(output.ports, tribuf.ports);
  EXPECT_EQ(output.supplies.ground, "VSS");
  EXPECT_TRUE(output.slews.empty());
}

// A disable arc has no 2-D axis, so the output and TE_B skip it.
TEST(CellProbes, ThreeStateOutputTakesTheFirstArcThatIsNoDisable) {
  const Kit kit = rail_kit();
  const std::vector<double> data_axis = {5e-12, 100e-12}, enable_axis = {5e-12, 50e-12, 100e-12};
  const std::vector<double> other_axis = {7e-12, 70e-12}, disable_axis = {9e-12, 90e-12};

  auto probes = cell_probes(kit, {tribuf_cell()}, 0.5e-15);
  set_probe_slews(probes, {model("nand", "A", "combinational", other_axis),
                           model("tribuf", "TE_B", "three_state_disable", disable_axis),
                           model("tribuf", "A", "combinational", data_axis),
                           model("tribuf", "TE_B", "three_state_enable", enable_axis)});
  ASSERT_EQ(probes.size(), 3u);
  EXPECT_EQ(probes[0].slews, data_axis);
  EXPECT_EQ(probes[1].slews, enable_axis);
  EXPECT_EQ(probes[2].slews, data_axis);

  probes = cell_probes(kit, {tribuf_cell()}, 0.5e-15);
  set_probe_slews(probes, {model("tribuf", "TE_B", "three_state_disable", disable_axis),
                           model("tribuf", "TE_B", "three_state_enable", enable_axis),
                           model("tribuf", "A", "combinational", data_axis)});
  EXPECT_EQ(probes[2].slews, enable_axis);

  probes = {cell_probes(kit, {tribuf_cell()}, 0.5e-15).back()};
  EXPECT_THROW(set_probe_slews(probes, {model("tribuf", "TE_B", "three_state_disable", disable_axis),
                                        model("nand", "A", "combinational", other_axis)}),
               std::runtime_error);
}

// The driver is off, so the output carries no load of its own.
TEST(PincapJob, ThreeStateOutputTakesTheOffFragment) {
  const Kit kit = rail_kit();
  auto probes = cell_probes(kit, {tribuf_cell()}, 0.5e-15);
  std::vector<PinProbe> output = {probes.back()};
  output[0].slews = {300e-12};

  std::vector<spice::Job> ramp;
  ASSERT_NO_THROW(ramp = pincap_jobs(plain_setup(), thresholds(), PincapRoute::ramp, settings(), output, "ramp"));
  ASSERT_EQ(ramp.size(), 1u);
  EXPECT_EQ(ramp[0].points, (std::vector<std::string>{"tribuf/Z/off0/s0"}));
  EXPECT_NE(ramp[0].deck.find("* tribuf/Z/off0/s0, driver off\n"
                              "vpin0 pin0 0 pwl(0 0 1e-10 0 6e-10 1.8 1.1e-09 1.8 1.6e-09 0)\n"
                              "x0 vss vdd vdd vss pin0 tribuf\n"
                              "fcharge0 0 charge0 vpin0 1000\n"),
            std::string::npos);
  EXPECT_EQ(ramp[0].deck.find("cout"), std::string::npos);

  std::vector<spice::Job> series;
  ASSERT_NO_THROW(series = pincap_jobs(plain_setup(), thresholds(), PincapRoute::series, settings(), output, "series"));
  ASSERT_EQ(series.size(), 1u);
  EXPECT_NE(series[0].deck.find("* tribuf/Z/off0/s0, driver off\n"
                                "vsource0 source0 0 pwl(0 0 1e-10 0 6e-10 1.8 1.1e-09 1.8 1.6e-09 0)\n"
                                "vsense0 source0 middle0 0\n"
                                "rseries0 middle0 pin0 100\n"
                                "x0 vss vdd vdd vss pin0 tribuf\n"),
            std::string::npos);
  EXPECT_EQ(series[0].deck.find("cout"), std::string::npos);
}

// ---- off states of a three-state output --------------------------------------
PinCapacitance off_state(double rise, double fall, double rise_late, double fall_late) {
  return {"tribuf", "Z", {300e-12}, {rise}, {fall}, {rise_late}, {fall_late}};
}

// Each edge takes the larger state on its own, in both orders of the states.
TEST(MergeOffStates, LargerStateOfEachEdgeInBothOrders) {
  const PinCapacitance first = off_state(5e-15, 2e-15, 3e-15, 1e-15);
  const PinCapacitance second = off_state(4e-15, 7e-15, 1e-15, 6e-15);
  for (const auto& order : {std::vector<PinCapacitance>{first, second}, std::vector<PinCapacitance>{second, first}}) {
    const auto merged = merge_off_states(order);
    ASSERT_EQ(merged.size(), 1u);
    EXPECT_EQ(merged[0].rise, std::vector<double>{5e-15});
    EXPECT_EQ(merged[0].fall, std::vector<double>{7e-15});
    EXPECT_EQ(merged[0].rise_late, std::vector<double>{3e-15});
    EXPECT_EQ(merged[0].fall_late, std::vector<double>{6e-15});
  }
}

TEST(MergeOffStates, OtherPinsStayApartInOrder) {
  PinCapacitance input = off_state(1e-15, 1e-15, 1e-15, 1e-15);
  input.pin = "A";
  const auto merged = merge_off_states({input, off_state(2e-15, 2e-15, 2e-15, 2e-15)});
  ASSERT_EQ(merged.size(), 2u);
  EXPECT_EQ(merged[0].pin, "A");
  EXPECT_EQ(merged[1].pin, "Z");
}

TEST(MergeOffStates, StatesOnOtherSlewsFail) {
  PinCapacitance other = off_state(1e-15, 1e-15, 1e-15, 1e-15);
  other.slews = {200e-12};
  EXPECT_THROW(merge_off_states({off_state(2e-15, 2e-15, 2e-15, 2e-15), other}), std::runtime_error);
}

}  // namespace
}  // namespace loadmodel::characterise

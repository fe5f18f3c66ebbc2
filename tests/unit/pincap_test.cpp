// ----------------------------------------------------------------------------
// pincap_test.cpp  pin capacitance window and its two routes
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <stdexcept>
#include <string>

#include "characterise/pincap.h"
#include "source_root.h"

namespace loadmodel::characterise {
namespace {

namespace fs = std::filesystem;

PincapSettings settings() { return {50e-12, 100, 0.03, 0.05e-15}; }

DeckSetup plain_setup() {
  DeckSetup setup;
  setup.kit = "handcheck";
  setup.corner = "plain";
  setup.library = "* no models: linear elements only";
  setup.vdd = 1.8;
  setup.temperature = 25;
  setup.spiceinit = "set num_threads=1\n";
  setup.decks = source_root() / "decks";
  return setup;
}

spice::JobResult result_with(double q_rise, double q_fall) {
  spice::JobResult result;
  result.name = "unit";
  result.log_path = "unit.log";
  result.points["cell/A"] = {{"q_rise", q_rise}, {"q_fall", q_fall}};
  return result;
}

PinProbe probe(const std::string& cell, const std::string& pin) {
  PinProbe probe;
  probe.cell = cell;
  probe.pin = pin;
  return probe;
}

const std::vector<PinProbe> one_probe = {probe("cell", "A")};

// A subcircuit holding only a 10 fF capacitor on its pin P
PinProbe capacitor_probe() {
  PinProbe capacitor = probe("capacitor", "P");
  capacitor.output = "Y";
  capacitor.ports = {"P", "Y"};
  capacitor.output_load = 1e-15;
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
// A 10 fF capacitor draws 10 fF x 0.6 VDD between the 20% and 80% crossings on
// either edge, so both routes must give 10 fF rising and falling.
TEST(PincapHand, LinearCapacitorOnBothRoutes) {
  const fs::path root = fs::temp_directory_path() / ("loadmodel-pincap-" + std::to_string(getpid()));
  fs::remove_all(root);
  const spice::Pool pool(root);
  const std::vector<PinProbe> probes = {capacitor_probe()};

  for (auto route : {PincapRoute::ramp, PincapRoute::series}) {
    const auto job = pincap_job(capacitor_setup(), route, settings(), probes,
                                route == PincapRoute::ramp ? "hand-ramp" : "hand-series");
    const auto results = pool.run({job});
    const auto values = pincap_values(route, probes, results.front(), 1.8);
    ASSERT_EQ(values.size(), 1u);
    EXPECT_NEAR(values[0].rise, 10e-15, 0.02e-15);
    EXPECT_NEAR(values[0].fall, 10e-15, 0.02e-15);
  }
  fs::remove_all(root);
}

// ---- edge and sign mapping -------------------------------------------------
// 0.6 x 1.8 V = 1.08 V, so 10.8 fC is 10 fF.
TEST(PincapValues, RampRouteKeepsEachEdgeInBothOrders) {
  auto values = pincap_values(PincapRoute::ramp, one_probe, result_with(-10.8e-15, 21.6e-15), 1.8);
  EXPECT_NEAR(values[0].rise, 10e-15, 1e-21);
  EXPECT_NEAR(values[0].fall, 20e-15, 1e-21);

  values = pincap_values(PincapRoute::ramp, one_probe, result_with(-21.6e-15, 10.8e-15), 1.8);
  EXPECT_NEAR(values[0].rise, 20e-15, 1e-21);
  EXPECT_NEAR(values[0].fall, 10e-15, 1e-21);
}

TEST(PincapValues, SeriesRouteKeepsEachEdgeInBothOrders) {
  auto values = pincap_values(PincapRoute::series, one_probe, result_with(10.8e-15, -21.6e-15), 1.8);
  EXPECT_NEAR(values[0].rise, 10e-15, 1e-21);
  EXPECT_NEAR(values[0].fall, 20e-15, 1e-21);

  values = pincap_values(PincapRoute::series, one_probe, result_with(21.6e-15, -10.8e-15), 1.8);
  EXPECT_NEAR(values[0].rise, 20e-15, 1e-21);
  EXPECT_NEAR(values[0].fall, 10e-15, 1e-21);
}

TEST(PincapValues, WrongSignFails) {
  EXPECT_THROW(pincap_values(PincapRoute::ramp, one_probe, result_with(10.8e-15, 10.8e-15), 1.8), std::runtime_error);
  EXPECT_THROW(pincap_values(PincapRoute::series, one_probe, result_with(10.8e-15, 10.8e-15), 1.8), std::runtime_error);
}

TEST(PincapValues, MissingFiguresFail) {
  spice::JobResult result = result_with(-10.8e-15, 10.8e-15);
  result.points["cell/A"].erase("q_fall");
  EXPECT_THROW(pincap_values(PincapRoute::ramp, one_probe, result, 1.8), std::runtime_error);

  result.points.clear();
  EXPECT_THROW(pincap_values(PincapRoute::ramp, one_probe, result, 1.8), std::runtime_error);
}

// ---- decks -----------------------------------------------------------------
TEST(PincapJob, NoProbesFails) {
  EXPECT_THROW(pincap_job(plain_setup(), PincapRoute::ramp, settings(), {}, "empty"), std::runtime_error);
}

TEST(PincapJob, InstanceHoldsSideInputsAndRails) {
  PinProbe nand = probe("nand", "B");
  nand.output = "Y";
  nand.ports = {"A", "B", "VDD", "VSS", "Y"};
  nand.supplies.power = "VDD";
  nand.supplies.ground = "VSS";
  nand.side = {{"A", 1}};
  nand.output_load = 0.5e-15;
  const std::vector<PinProbe> probes = {capacitor_probe(), nand};

  const auto ramp = pincap_job(plain_setup(), PincapRoute::ramp, settings(), probes, "ramp");
  EXPECT_EQ(ramp.deck.rfind("* loadmodel pin capacitance, ramp route: handcheck plain\n", 0), 0u);
  EXPECT_NE(ramp.deck.find("* nand/B\nvpin1 pin1 0 pwl(0 0 1e-10 0 1.83333333e-10 1.8 1.1e-09 1.8 1.18333333e-09 0)\n"
                           "x1 vdd pin1 vdd vss out1 nand\ncout1 out1 0 5e-16\n.save v(pin1) i(vpin1)\n"),
            std::string::npos);
  EXPECT_NE(ramp.deck.find("meas tran c1_qr integ i(vpin1) from=$&c1_t20r to=$&c1_t80r\n"), std::string::npos);
  EXPECT_EQ(ramp.points, (std::vector<std::string>{"capacitor/P", "nand/B"}));

  const auto series = pincap_job(plain_setup(), PincapRoute::series, settings(), probes, "series");
  EXPECT_NE(series.deck.find("vsense1 source1 middle1 0\nrseries1 middle1 pin1 100\nx1 vdd pin1 vdd vss out1 nand\n"),
            std::string::npos);
  EXPECT_NE(series.deck.find("meas tran c1_qf integ i(vsense1) from=$&c1_t80f to=$&c1_t20f\n"), std::string::npos);
  EXPECT_EQ(series.deck.find("vpin"), std::string::npos);
}

TEST(PincapJob, UnconnectedPortFails) {
  PinProbe loose = capacitor_probe();
  loose.ports = {"P", "Y", "Z"};
  EXPECT_THROW(pincap_job(plain_setup(), PincapRoute::ramp, settings(), {loose}, "loose"), std::runtime_error);
}

TEST(CellProbes, OneProbePerInputInItsFirstArcState) {
  Kit kit;
  kit.supplies.power = "VDD";
  kit.supplies.ground = "VSS";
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

}  // namespace
}  // namespace loadmodel::characterise

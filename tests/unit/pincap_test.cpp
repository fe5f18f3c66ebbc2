// ----------------------------------------------------------------------------
// pincap_test.cpp  pin capacitance window and its two routes
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <stdexcept>
#include <string>

#include "characterise/pincap.h"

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
  setup.decks = fs::path(LOADMODEL_SOURCE_DIR) / "decks";
  return setup;
}

spice::JobResult result_with(double q_rise, double q_fall) {
  spice::JobResult result;
  result.name = "unit";
  result.log_path = "unit.log";
  result.points["cell/A"] = {{"q_rise", q_rise}, {"q_fall", q_fall}};
  return result;
}

const std::vector<PinProbe> one_probe = {{"cell", "A", ""}};

// ---- hand calculation ------------------------------------------------------
// A 10 fF capacitor draws 10 fF x 0.6 VDD between the 20% and 80% crossings on
// either edge, so both routes must give 10 fF rising and falling.
TEST(PincapHand, LinearCapacitorOnBothRoutes) {
  const fs::path root = fs::temp_directory_path() / ("loadmodel-pincap-" + std::to_string(getpid()));
  fs::remove_all(root);
  const spice::Pool pool(root);
  const std::vector<PinProbe> probes = {{"capacitor", "P", "cprobe{id} {pin} 0 10f"}};

  for (auto route : {PincapRoute::ramp, PincapRoute::series}) {
    const auto job = pincap_job(plain_setup(), route, settings(), probes,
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

TEST(PincapJob, NoProbesFails) {
  EXPECT_THROW(pincap_job(plain_setup(), PincapRoute::ramp, settings(), {}, "empty"), std::runtime_error);
}

}  // namespace
}  // namespace loadmodel::characterise

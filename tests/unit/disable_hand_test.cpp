// ----------------------------------------------------------------------------
// disable_hand_test.cpp  disable delay against a hand calculation
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "characterise/disable.h"
#include "characterise/disable_check.h"
#include "source_root.h"
#include "three_state_cells.h"

namespace loadmodel::characterise {
namespace {

namespace fs = std::filesystem;
using fixture::rail_kit;

constexpr double vdd = 1.8;

DisableSettings hand_settings() { return fixture::disable_settings(0.1); }

Cell hand_cell(const std::string& name) { return fixture::tribuf_cell({fixture::disable_arc()}, name); }

DeckSetup hand_setup() {
  const fs::path netlist = source_root() / "tests" / "cases" / "disable" / "hand_tribuf.sp";
  return fixture::plain_setup("handcheck", vdd, ".include \"" + netlist.string() + "\"");
}

fs::path run_root(const std::string& name) {
  const fs::path root = fs::temp_directory_path() / ("loadmodel-" + name + "-" + std::to_string(getpid()));
  fs::remove_all(root);
  return root;
}

// The drive falls linearly with TE_B over the full ramp T = slew / 0.6: 10% is
// left at 0.9 T, 0.4 T after TE_B's 50% crossing, and the current passes 80%
// and 20% at 0.2 T and 0.8 T, so the transition equals the slew. The heavy
// cell's 19 fF at Z must not move either figure, because Z is held.
TEST(DisableHand, LinearTurnOffOnBothEdgesAndLoads) {
  const Thresholds thresholds;
  const auto settings = hand_settings();
  const std::vector<Cell> cells = {hand_cell("hand_tribuf_light"), hand_cell("hand_tribuf_heavy")};
  const std::vector<ArcTarget> arcs = {{&cells[0], cells[0].arcs[0]}, {&cells[1], cells[1].arcs[0]}};
  const std::vector<double> slews = {100e-12, 500e-12};
  std::vector<DisableRequest> requests;
  for (std::size_t k = 0; k < arcs.size(); ++k)
    for (double slew : slews) requests.push_back({k, slew});

  const fs::path root = run_root("disable-hand");
  const spice::Pool pool(root);
  const auto results = pool.run(disable_jobs(hand_setup(), rail_kit(), thresholds, settings, arcs, requests, "hand", 1));
  ASSERT_EQ(results.size(), 1u);
  for (std::size_t index = 0; index < requests.size(); ++index) {
    const double ramp = thresholds.full_ramp(requests[index].slew);
    for (bool rise : {true, false}) {
      const std::string point = "r" + std::to_string(index) + (rise ? "" : "s1");
      const auto edge = disable_edge(rise, thresholds, settings, results[0].points.at(point), point, "hand");
      EXPECT_NEAR(edge.delay, 0.4 * ramp, 0.01 * 0.4 * ramp) << point;
      EXPECT_NEAR(edge.transition, requests[index].slew, 0.01 * requests[index].slew) << point;
    }
  }
  fs::remove_all(root);
}

// The bench's own route, the current out of Z summed from the other ports,
// must give the same hand value, so a written value at it has ratio near 0.
TEST(DisableHand, BenchRouteOnBothEdges) {
  const Thresholds thresholds;
  const auto settings = hand_settings();
  const std::vector<Cell> cells = {hand_cell("hand_tribuf_heavy")};
  std::vector<DisableCheck> checks;
  for (bool rise : {true, false})
    checks.push_back(fixture::check_of(rise, 300e-12, 0.4 * thresholds.full_ramp(300e-12), "hand_tribuf_heavy"));

  const fs::path root = run_root("disable-bench-hand");
  const spice::Pool pool(root);
  const auto results = pool.run({disable_check_job(hand_setup(), rail_kit(), cells, thresholds, settings, checks)});
  judge_disable_checks(checks, settings, results.at(0));
  for (const auto& check : checks) {
    EXPECT_NEAR(check.simulated, check.written, 0.01 * check.written) << (check.rise ? "0 to Z" : "1 to Z");
    EXPECT_LT(check.ratio, 0.2);
  }
  fs::remove_all(root);
}

}  // namespace
}  // namespace loadmodel::characterise

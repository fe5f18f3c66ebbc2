// ----------------------------------------------------------------------------
// playback_test.cpp  far end of the pi and H'(s) point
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
#include <vector>

#include "ceff_fixture.h"
#include "nets/ceff.h"
#include "nets/ceff_deck.h"
#include "nets/ceff_report.h"
#include "nets/receiver_loads.h"

namespace loadmodel::nets {

using characterise::Edge;
using characterise::Thresholds;
namespace {

namespace fs = std::filesystem;

// ---- single sections -------------------------------------------------------
struct Section {
  double c1, r, c2;
};

// A chain of nodes from the driver: capacitance[k] at node k, resistance[k]
// from node k - 1 to node k (resistance[0] unused), a port at the last node.
struct Chain {
  std::vector<double> capacitance;
  std::vector<double> resistance;
};

// The driving point holds half a segment's capacitance, so the state
// equations have no node without a capacitor.
Chain uniform_chain(int segments, double resistance, double capacitance) {
  Chain chain{{0.5 * capacitance / segments}, {0.0}};
  for (int k = 0; k < segments; ++k) {
    chain.capacitance.push_back(capacitance / segments);
    chain.resistance.push_back(resistance / segments);
  }
  return chain;
}

// One net of each chain, named NAME0, NAME1 and so on, with a port at its
// last node, driven by an ideal ramp through a series resistor, so no
// receiver and no device model is needed.
CeffContext chain_context(const std::vector<Chain>& chains, double series_ohms, double slew,
                          const std::string& name = "chain") {
  CeffContext context = fixture::linear_context();
  context.settings.deck_instances = 24;
  context.settings.slews = {slew};
  for (std::size_t n = 0; n < chains.size(); ++n) {
    rc::Tree tree;
    tree.net = name + std::to_string(n);
    for (std::size_t k = 0; k < chains[n].capacitance.size(); ++k)
      tree.nodes.push_back({"n" + std::to_string(k), static_cast<int>(k) - 1, k ? chains[n].resistance[k] : 0.0,
                            chains[n].capacitance[k]});
    tree.driver = {"", "in", "", 0};
    tree.loads = {{"", "out", "", static_cast<int>(tree.nodes.size()) - 1}};
    context.nets.push_back(fixture::both_edges_net(tree, "handcheck/" + name + std::to_string(n), name));
    for (Edge edge : {Edge::rise, Edge::fall}) context.cases.push_back({n, 0, edge});
  }
  CeffDriver driver;
  driver.series_ohms = series_ohms;
  context.drivers.push_back(driver);
  set_reference_loads(context, "reference value, ramp driver");
  return context;
}

CeffContext section_context(const std::vector<Section>& sections, double series_ohms) {
  std::vector<Chain> chains;
  for (const auto& section : sections) chains.push_back({{section.c1, section.c2}, {0, section.r}});
  return chain_context(chains, series_ohms, 100e-12, "section");
}

// The second simulation: state equations of the ramp, series resistor, C1, R
// and C2, stepped at 0.01 ps, with crossings interpolated.
struct SectionTimes {
  double driver_delay = 0;   // input 50% to driving point 50%
  double driver_slew = 0;    // driving point 20% to 80%
  double far_delay = 0;      // input 50% to far node 50%
  double far_slew = 0;       // far node 20% to 80%
};

// late is added to C2 once the far node has crossed half the swing.
SectionTimes section_times(const Section& section, double series_ohms, double vdd, double start, double ramp,
                           bool rising, double late = 0) {
  const double step = 0.01e-12;
  auto input = [&](double t) {
    const double fraction = std::clamp((t - start) / ramp, 0.0, 1.0);
    return rising ? fraction * vdd : (1 - fraction) * vdd;
  };
  auto derivative = [&](double t, double a, double b, double& da, double& db) {
    const double drive = (input(t) - a) / series_ohms;
    da = (drive - (a - b) / section.r) / section.c1;
    const bool switched = rising ? b > 0.5 * vdd : b < 0.5 * vdd;
    db = ((a - b) / section.r) / (section.c2 + (switched ? late : 0.0));
  };

  // crossing times of the driving point (0) and the far node (1) at 20, 50, 80%
  const double levels[3] = {0.2, 0.5, 0.8};
  double crossed[2][3] = {{-1, -1, -1}, {-1, -1, -1}};
  double a = rising ? 0 : vdd, b = a, time = start;
  while (crossed[1][rising ? 2 : 0] < 0) {
    double a1, b1, a2, b2, a3, b3, a4, b4;
    derivative(time, a, b, a1, b1);
    derivative(time + step / 2, a + a1 * step / 2, b + b1 * step / 2, a2, b2);
    derivative(time + step / 2, a + a2 * step / 2, b + b2 * step / 2, a3, b3);
    derivative(time + step, a + a3 * step, b + b3 * step, a4, b4);
    const double last[2] = {a, b};
    a += step / 6 * (a1 + 2 * a2 + 2 * a3 + a4);
    b += step / 6 * (b1 + 2 * b2 + 2 * b3 + b4);
    time += step;
    const double now[2] = {a, b};
    for (int node = 0; node < 2; ++node)
      for (int k = 0; k < 3; ++k) {
        const double level = levels[k] * vdd;
        const bool past = rising ? now[node] >= level : now[node] <= level;
        if (crossed[node][k] < 0 && past)
          crossed[node][k] = time - step + step * (level - last[node]) / (now[node] - last[node]);
      }
    if (time > start + 1e-7) throw std::runtime_error("state equations never crossed");
  }
  const double input_half = start + 0.5 * ramp;
  SectionTimes times;
  times.driver_delay = crossed[0][1] - input_half;
  times.far_delay = crossed[1][1] - input_half;
  times.driver_slew = std::fabs(crossed[0][2] - crossed[0][0]);
  times.far_slew = std::fabs(crossed[1][2] - crossed[1][0]);
  return times;
}

std::vector<CeffRow> run_rows(const CeffContext& context, const std::string& tag) {
  const fs::path run = fs::temp_directory_path() / ("loadmodel-playback-" + tag + "-" + std::to_string(getpid()));
  fs::remove_all(run);
  std::ostringstream progress;
  auto rows = run_ceff(context, spice::Pool(run), progress);
  fs::remove_all(run);
  return rows;
}

// H'(s) of a single section is exact, so the pi and H'(s) point must give the
// full tree's far end. Two nets of different time constants share the decks,
// so a pin taken from the wrong net, a swapped edge or a wrong threshold
// fails one of the checks.
TEST(PlaybackHand, SingleSectionsMatchTheFullTreeAndTheStateEquations) {
  const std::vector<Section> sections = {{20e-15, 500, 100e-15}, {10e-15, 3000, 80e-15}};
  const double series = 1000;
  auto context = section_context(sections, series);
  context.thresholds = Thresholds{};
  const auto rows = run_rows(context, "hand");
  ASSERT_EQ(rows.size(), 4u);

  for (std::size_t n = 0; n < rows.size(); ++n) {
    const auto& row = rows[n];
    const bool rising = row.edge == "rise";
    const std::string where = row.net + " " + row.edge;
    ASSERT_EQ(row.pins.size(), 1u) << where;
    const auto& pin = row.pins[0];
    ASSERT_TRUE(pin.modelled) << where << ": " << pin.reason;
    EXPECT_EQ(pin.pin, "out");
    EXPECT_EQ(context.nets[n / 2].reduction.edges[0].transfers[0].model.form, reduce::TransferForm::one_pole);

    // model against the full tree
    EXPECT_NEAR(pin.model.far_delay / pin.full.far_delay, 1.0, 0.005) << where;
    EXPECT_NEAR(pin.model.far_slew / pin.full.far_slew, 1.0, 0.005) << where;

    // wire delay is far end minus driver delay, in both points
    EXPECT_NEAR(pin.model.wire_delay, pin.model.far_delay - row.pi_delay, 0.1e-12) << where;
    EXPECT_NEAR(pin.full.wire_delay, pin.full.far_delay - row.full_delay, 0.1e-12) << where;

    // both against the state equations
    const auto hand = section_times(sections[n / 2], series, 1.2, context.settings.edge_start,
                                    context.thresholds.full_ramp(100e-12), rising);
    EXPECT_NEAR(pin.full.far_delay / hand.far_delay, 1.0, 0.005) << where;
    EXPECT_NEAR(pin.full.far_slew / hand.far_slew, 1.0, 0.005) << where;
    EXPECT_NEAR(pin.model.far_delay / hand.far_delay, 1.0, 0.005) << where;
    EXPECT_NEAR(pin.model.far_slew / hand.far_slew, 1.0, 0.005) << where;
    EXPECT_NEAR(row.full_delay / hand.driver_delay, 1.0, 0.005) << where;
    EXPECT_NEAR(row.driver_slew / hand.driver_slew, 1.0, 0.005) << where;
    EXPECT_LT(pin.worst(), 0.1) << where;
  }

  // the two nets differ by far more than the tolerance
  EXPECT_GT(rows[2].pins[0].full.far_delay / rows[0].pins[0].full.far_delay, 1.2);
}

// Receivers at their reference value give every slew the same H'(s), so the
// points of a case share one subcircuit instance; estimated slews get one a slew.
TEST(PlaybackDeck, ReferenceLoadsShareTheirSubcircuits) {
  auto context = section_context({{20e-15, 500, 100e-15}}, 1000);
  context.thresholds = Thresholds{};
  context.settings.slews = {20e-12, 100e-12};
  set_reference_loads(context, "reference value, ramp driver");
  auto count = [](const std::string& deck) {
    std::size_t found = 0;
    for (auto at = deck.find("* H'(s) of load pin"); at != std::string::npos; at = deck.find("* H'(s) of load pin", at + 1))
      ++found;
    return found;
  };
  const std::vector<CeffInstance> instances = {{0, PointKind::pi, {0, 1}, {}}};
  const auto shared = ceff_jobs(context, instances, "round0");
  ASSERT_EQ(shared.size(), 1u);
  EXPECT_EQ(count(shared[0].deck), 1u) << shared[0].deck;
  EXPECT_EQ(shared[0].points, (std::vector<std::string>{"k0ps0", "k0ps0j0", "k0ps1", "k0ps1j0"}));

  context.loads[0].pin_slews = {{20e-12}, {100e-12}};
  const auto own = ceff_jobs(context, instances, "round0");
  EXPECT_EQ(count(own[0].deck), 2u) << own[0].deck;
}

// The receivers' late capacitance is switched in at the far node's half-swing
// crossing in every transient of a deck, the first or a later one, on both
// edges. The driving point must follow the state equations with the same
// switch, and a point without late capacitance must not see one.
TEST(PlaybackHand, LateCapacitanceActsInEveryTransient) {
  const Section section{20e-15, 500, 100e-15};
  const double series = 1000, late = 60e-15;
  auto context = section_context({section}, series);
  context.thresholds = Thresholds{};
  context.settings.slews = {100e-12, 100e-12};
  set_reference_loads(context, "reference value, ramp driver");
  context.loads[0].late = {0.0, late};
  context.loads[1].late = {late, 0.0};
  const auto rows = run_rows(context, "late");
  ASSERT_EQ(rows.size(), 4u);

  for (std::size_t n = 0; n < rows.size(); ++n) {
    const auto& row = rows[n];
    const bool rising = row.edge == "rise";
    const double extra = context.loads[n / 2].late[n % 2];
    const std::string where = row.edge + " point " + std::to_string(n % 2);
    const auto hand = section_times(section, series, 1.2, context.settings.edge_start,
                                    context.thresholds.full_ramp(100e-12), rising, extra);
    const auto plain = section_times(section, series, 1.2, context.settings.edge_start,
                                     context.thresholds.full_ramp(100e-12), rising);
    EXPECT_NEAR(row.driver_slew / hand.driver_slew, 1.0, 0.005) << where;
    EXPECT_NEAR(row.pi_delay / hand.driver_delay, 1.0, 0.005) << where;
    if (extra > 0) {
      EXPECT_GT(hand.driver_slew / plain.driver_slew, 1.1) << where;
    }
  }
}

// A rejected H'(s) (m2 just past m1^2 with m3 = m1^3, from the reduction's
// rejection cases) gives the pin no model point, a listed key and a count.
TEST(PlaybackPin, PinWithNoModelIsListedCountedNotMeasured) {
  auto context = section_context({{20e-15, 500, 100e-15}}, 1000);
  context.thresholds = Thresholds{};
  auto& rise = context.nets[0].reduction.edges[0];
  rise.transfers[0] = reduce::fit_transfer({-1, 1 + 2e-9, -1});
  ASSERT_FALSE(rise.transfers[0].accepted);
  set_reference_loads(context, "reference value, ramp driver");

  // not measured: no subcircuit and no pin point in the pi instance
  const std::vector<CeffInstance> instances = {{0, PointKind::pi, {0}, {}}, {0, PointKind::full, {0}, {}},
                                               {1, PointKind::pi, {0}, {}}};
  const auto jobs = ceff_jobs(context, instances, "round0");
  std::vector<std::string> points;
  for (const auto& job : jobs) points.insert(points.end(), job.points.begin(), job.points.end());
  std::sort(points.begin(), points.end());
  EXPECT_EQ(points, (std::vector<std::string>{"k0fs0", "k0fs0j0", "k0ps0", "k1ps0", "k1ps0j0"}));
  for (const auto& job : jobs) EXPECT_EQ(job.deck.find("_rise"), std::string::npos) << job.deck;

  // listed with both reasons
  const auto missing = missing_models(context.nets[0].reduction);
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_EQ(missing[0].key, "loadmodel:no_transfer:handcheck/section0:out:rise");
  EXPECT_NE(missing[0].reason.find("; two poles: "), std::string::npos) << missing[0].reason;

  // run, then counted and never filled in
  const auto rows = run_rows(context, "missing");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_FALSE(rows[0].pins[0].modelled);
  EXPECT_EQ(rows[0].pins[0].reason, rise.transfers[0].reason());
  EXPECT_EQ(rows[0].pins[0].model.far_delay, 0.0);
  EXPECT_GT(rows[0].pins[0].full.far_delay, 0.0);
  EXPECT_TRUE(rows[1].pins[0].modelled);
  const auto figures = bench_figures(rows, {}, {});
  EXPECT_EQ(figures.pins_without_model, 1u);
  EXPECT_EQ(figures.far_delay.row, 1u);
  EXPECT_TRUE(far_end_left_out(rows).empty());
}

// ---- two-section ladder ----------------------------------------------------
// The second simulation of a chain: its state equations stepped at 0.01 ps
struct ChainTimes {
  double driver_delay = 0;   // input 50% to driving point 50%
  double charge = 0;         // C through the series resistor up to the driving point's 50%, in the edge's direction
  double far_delay = 0;      // input 50% to the last node's 50%
  double far_slew = 0;       // last node 20% to 80%
};

ChainTimes chain_times(const Chain& chain, double series_ohms, double vdd, double start, double ramp, bool rising) {
  const double step = 0.01e-12;
  const std::size_t count = chain.capacitance.size();
  auto input = [&](double t) {
    const double fraction = std::clamp((t - start) / ramp, 0.0, 1.0);
    return rising ? fraction * vdd : (1 - fraction) * vdd;
  };

  // node voltages, then the charge through the series resistor
  auto derivative = [&](double t, const std::vector<double>& v) {
    std::vector<double> rate(count + 1, 0.0);
    const double drive = (input(t) - v[0]) / series_ohms;
    std::vector<double> current(count, drive);
    for (std::size_t k = 1; k < count; ++k) {
      const double through = (v[k - 1] - v[k]) / chain.resistance[k];
      current[k - 1] -= through;
      current[k] = through;
    }
    for (std::size_t k = 0; k < count; ++k) rate[k] = current[k] / chain.capacitance[k];
    rate[count] = drive;
    return rate;
  };

  std::vector<double> state(count + 1, rising ? 0.0 : vdd);
  state[count] = 0;
  double time = start, driver_half = -1, far[3] = {-1, -1, -1};
  const double levels[3] = {0.2, 0.5, 0.8};
  ChainTimes times;
  while (far[rising ? 2 : 0] < 0 || driver_half < 0) {
    auto shifted = [&](const std::vector<double>& rate, double by) {
      auto next = state;
      for (std::size_t k = 0; k <= count; ++k) next[k] += rate[k] * by;
      return next;
    };
    const auto k1 = derivative(time, state);
    const auto k2 = derivative(time + step / 2, shifted(k1, step / 2));
    const auto k3 = derivative(time + step / 2, shifted(k2, step / 2));
    const auto k4 = derivative(time + step, shifted(k3, step));
    const auto last = state;
    for (std::size_t k = 0; k <= count; ++k) state[k] += step / 6 * (k1[k] + 2 * k2[k] + 2 * k3[k] + k4[k]);
    time += step;

    auto crossing = [&](std::size_t node, double level) {
      return time - step + step * (level - last[node]) / (state[node] - last[node]);
    };
    const bool driver_past = rising ? state[0] >= 0.5 * vdd : state[0] <= 0.5 * vdd;
    if (driver_half < 0 && driver_past) {
      driver_half = crossing(0, 0.5 * vdd);
      const double fraction = (0.5 * vdd - last[0]) / (state[0] - last[0]);
      times.charge = std::fabs(last[count] + fraction * (state[count] - last[count]));
    }
    for (int k = 0; k < 3; ++k) {
      const double level = levels[k] * vdd;
      const bool past = rising ? state[count - 1] >= level : state[count - 1] <= level;
      if (far[k] < 0 && past) far[k] = crossing(count - 1, level);
    }
    if (time > start + 1e-7) throw std::runtime_error("state equations never crossed");
  }
  const double input_half = start + 0.5 * ramp;
  times.driver_delay = driver_half - input_half;
  times.far_delay = far[1] - input_half;
  times.far_slew = std::fabs(far[2] - far[0]);
  return times;
}

// A net that is itself a two-section ladder is its own model: the ladder
// point drives the loop and the playback and must give the full tree and the
// state equations. A single section beside it has no ladder, and the pi
// point stands in with its reason.
TEST(PlaybackHand, TwoSectionLadderIsTheModelPoint) {
  const Chain ladder{{20e-15, 100e-15, 50e-15}, {0, 500, 300}};
  const Chain section{{20e-15, 100e-15}, {0, 500}};
  const double series = 1000;
  auto context = chain_context({ladder, section}, series, 100e-12);
  context.thresholds = Thresholds{};
  const auto rows = run_rows(context, "ladder");
  ASSERT_EQ(rows.size(), 4u);

  for (std::size_t n = 0; n < rows.size(); ++n) {
    const auto& row = rows[n];
    const bool rising = row.edge == "rise";
    const std::string where = row.net + " " + row.edge;
    const Chain& chain = n < 2 ? ladder : section;
    const auto hand = chain_times(chain, series, 1.2, context.settings.edge_start, context.thresholds.full_ramp(100e-12),
                                  rising);
    ASSERT_EQ(row.pins.size(), 1u) << where;
    const auto& pin = row.pins[0];
    ASSERT_TRUE(pin.modelled) << where << ": " << pin.reason;
    EXPECT_NEAR(row.full_delay / hand.driver_delay, 1.0, 0.005) << where;
    EXPECT_NEAR(pin.full.far_delay / hand.far_delay, 1.0, 0.005) << where;
    EXPECT_NEAR(pin.model.far_delay / hand.far_delay, 1.0, 0.005) << where;
    EXPECT_NEAR(pin.model.far_slew / hand.far_slew, 1.0, 0.005) << where;

    // Q_model, which a factor of two or a swapped edge would miss
    EXPECT_NEAR(row.charge_model / hand.charge, 1.0, 0.005) << where;
    if (n < 2) {
      EXPECT_TRUE(row.ladder_drives) << where;
      EXPECT_EQ(row.model, "ladder");
      EXPECT_NEAR(row.ladder.r2, 300, 300e-6) << where;
      EXPECT_NEAR(row.ladder_delay / hand.driver_delay, 1.0, 0.005) << where;
    } else {
      EXPECT_FALSE(row.ladder_drives) << where;
      EXPECT_EQ(row.model.rfind("pi: the continued fraction ends at term d", 0), 0u) << row.model;
      EXPECT_EQ(row.ladder_delay, 0.0);
      EXPECT_DOUBLE_EQ(row.charge_model, row.charge_pi);
      EXPECT_NEAR(row.pi_delay / hand.driver_delay, 1.0, 0.005) << where;
    }
  }
}

// A strong driver on a long resistive line (40 segments, 4 kohm, 200 fF,
// 100 ohm, 20 ps): the pi lets about two thirds more charge out by the
// driving point's 50% crossing than the line does and is some 30% slow,
// where the ladder holds both within a few percent.
TEST(PlaybackHand, LadderHoldsTheDriverDelayOfAResistiveLine) {
  const Chain line = uniform_chain(40, 4000, 200e-15);
  const double series = 100;
  auto context = chain_context({line}, series, 20e-12);
  context.thresholds = Thresholds{};
  const auto rows = run_rows(context, "resistive");
  ASSERT_EQ(rows.size(), 2u);
  for (const auto& row : rows) {
    const auto hand = chain_times(line, series, 1.2, context.settings.edge_start, context.thresholds.full_ramp(20e-12),
                                  row.edge == "rise");
    ASSERT_TRUE(row.ladder_drives) << row.model;
    EXPECT_NEAR(row.full_delay / hand.driver_delay, 1.0, 0.005) << row.edge;
    EXPECT_NEAR(row.ladder_delay / hand.driver_delay, 1.0, 0.03) << row.edge;
    EXPECT_NEAR(row.charge_model / hand.charge, 1.0, 0.05) << row.edge;
    EXPECT_GT(row.pi_delay / hand.driver_delay, 1.2) << row.edge;
    EXPECT_GT(row.charge_pi / hand.charge, 1.5) << row.edge;
  }
}

// Where the ladder stands at one slew and not at the other, the ladder point
// takes the far end of the first and the pi point that of the second, and
// each point sets its own elements before its transient.
TEST(PlaybackDeck, LadderAndPiEachCarryTheFarEndWhereTheyAreTheModel) {
  auto context = chain_context({{{20e-15, 100e-15, 50e-15}, {0, 500, 300}}}, 1000, 20e-12);
  context.thresholds = Thresholds{};
  context.settings.slews = {20e-12, 100e-12};
  set_reference_loads(context, "reference value, ramp driver");
  ASSERT_TRUE(context.loads[0].at_slew[0].ladder.accepted);
  context.loads[0].at_slew[1].ladder = reduce::LadderFit{false, true, {}, "a single section"};
  context.loads[0].late = {3e-15, 4e-15};

  const std::vector<CeffInstance> instances = {{0, PointKind::pi, {0, 1}, {}}, {0, PointKind::ladder, {0}, {}}};
  const auto jobs = ceff_jobs(context, instances, "round0");
  ASSERT_EQ(jobs.size(), 1u);
  const std::string& deck = jobs[0].deck;
  EXPECT_EQ(jobs[0].points, (std::vector<std::string>{"k0ps0", "k0ds0", "k0ds0j0", "k0ps1", "k0ps1j0"}));
  EXPECT_NE(deck.find("xk0d_h0s0 k0d_out k0d_h0s0 0 "), std::string::npos) << deck;
  EXPECT_NE(deck.find("xk0p_h0s1 k0p_out k0p_h0s1 0 "), std::string::npos) << deck;
  EXPECT_EQ(deck.find("xk0p_h0s0 "), std::string::npos) << deck;

  // the ladder's five elements, its late source at its far node, and its values
  for (const char* line : {"ck0d_near k0d_load 0 ", "rk0d_first k0d_load k0d_middle ", "ck0d_middle k0d_middle 0 ",
                           "rk0d k0d_middle k0d_far ", "ck0d_far k0d_far 0 ", "bk0d_late k0d_far 0 ",
                           "alter rk0d_first = ", "alter vk0d_late = 3\n"})
    EXPECT_NE(deck.find(line), std::string::npos) << line << "\n" << deck;
  EXPECT_NE(deck.find("alter vk0p_late = 4\n"), std::string::npos) << deck;

  // a ladder point where the ladder was rejected is an error
  EXPECT_THROW(ceff_jobs(context, {{0, PointKind::ladder, {1}, {}}}, "round0"), std::runtime_error);
}

// ---- worst picks and lists -------------------------------------------------
CeffRow pin_row(const std::string& net, double far_delay, double far_slew, double wire_delay) {
  CeffRow row;
  row.net = net;
  row.driver = "cell";
  row.edge = "fall";
  row.slew = 20e-12;
  row.ratio = 0.1;
  row.status = LoopStatus::converged;
  PinPlayback pin;
  pin.pin = "x1/A";
  pin.modelled = true;
  pin.far_delay_ratio = far_delay;
  pin.far_slew_ratio = far_slew;
  pin.wire_delay_ratio = wire_delay;
  row.pins.push_back(pin);
  return row;
}

TEST(PlaybackBench, WorstOfEachFigureInBothOrders) {
  const auto a = pin_row("nokit/a", 0.7, 0.2, 0.4);
  const auto b = pin_row("nokit/b", 0.3, 0.6, 0.9);
  for (const bool swapped : {false, true}) {
    const auto rows = swapped ? std::vector<CeffRow>{b, a} : std::vector<CeffRow>{a, b};
    const std::size_t at_a = swapped ? 1 : 0, at_b = 1 - at_a;
    const auto figures = bench_figures(rows, {}, {});
    EXPECT_DOUBLE_EQ(figures.far_delay.ratio, 0.7);
    EXPECT_EQ(figures.far_delay.row, at_a);
    EXPECT_DOUBLE_EQ(figures.far_slew.ratio, 0.6);
    EXPECT_EQ(figures.far_slew.row, at_b);
    EXPECT_DOUBLE_EQ(figures.wire_delay.ratio, 0.9);
    EXPECT_EQ(figures.wire_delay.row, at_b);
  }

  // two pins of one row, both orders
  auto both = pin_row("nokit/c", 0.2, 0.2, 0.2);
  both.pins.push_back(both.pins[0]);
  both.pins[1].pin = "x2/A";
  both.pins[1].far_delay_ratio = 0.5;
  EXPECT_EQ(bench_figures({both}, {}, {}).far_delay.pin, 1u);
  std::swap(both.pins[0], both.pins[1]);
  EXPECT_EQ(bench_figures({both}, {}, {}).far_delay.pin, 0u);
  EXPECT_LT(bench_figures({}, {}, {}).far_delay.ratio, 0);
}

TEST(PlaybackBench, MissJustPastTheBoundIsListedAndExcusedByItsRow) {
  const auto at_bound = pin_row("nokit/a", 1.0, 1.0, 1.0);
  auto past = pin_row("nokit/b", 0.5, 0.5, 1.0001);
  past.pins[0].traced = true;
  past.pins[0].trace.reduction = {0.1, 0.1, 0.2};
  past.pins[0].trace.receiver = {0.4, 0.4, 0.9};
  past.pins.push_back(past.pins[0]);
  past.pins[1].pin = "x2/A";
  past.pins[1].wire_delay_ratio = 0.3;
  EXPECT_DOUBLE_EQ(at_bound.pins[0].worst(), 1.0);
  const auto listed = far_end_left_out({at_bound, past});
  ASSERT_EQ(listed.size(), 1u);
  EXPECT_EQ(listed[0].key, "loadmodel:far_end:nokit/b:cell:fall:20ps");
  EXPECT_EQ(listed[0].reason.rfind("1 of 2 pins miss, worst far delay, far slew and wire delay ratio 0.500, 0.500, 1.000; ", 0), 0u)
      << listed[0].reason;

  // a listed row excuses every pin of its row
  const std::string pending = "loadmodel:far_end:nokit/b:cell:fall:20ps   1 of 2 pins miss\n";
  const auto figures = bench_figures({at_bound, past}, {}, pending_keys(far_end_prefix, pending));
  EXPECT_EQ(figures.pins_excused, 2u);
  EXPECT_DOUBLE_EQ(figures.wire_delay.ratio, 1.0);
  EXPECT_EQ(figures.wire_delay.row, 0u);
  EXPECT_DOUBLE_EQ(bench_figures({at_bound, past}, {}, {}).wire_delay.ratio, 1.0001);
}

// ---- CSV -------------------------------------------------------------------
TEST(PlaybackCsv, OneLinePerPinAndEmptyModelColumnsWithoutHs) {
  auto row = pin_row("nokit/a", 0.1, 0.2, 0.3);
  row.pins[0].model = {50e-12, 10e-12, 40e-12};
  row.pins[0].full = {51e-12, 11e-12, 41e-12};
  row.driver_slew = 30e-12;
  row.full_driver_slew = 31e-12;
  row.pins.push_back(row.pins[0]);
  row.pins[1].pin = "x2/A";
  row.pins[1].modelled = false;
  row.pins[1].model = {};

  const fs::path file = fs::temp_directory_path() / ("loadmodel-playback-" + std::to_string(getpid()) + ".csv");
  write_ceff_csv({row}, "nokit", "typical", file);
  std::ifstream in(file);
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  fs::remove(file);
  ASSERT_EQ(lines.size(), 3u);
  const std::string columns = "pin,far_delay_ps,full_far_delay_ps,far_slew_ps,full_far_slew_ps,wire_delay_ps,full_wire_delay_ps,"
                              "driver_slew_ps,full_driver_slew_ps,linear_far_delay_ps,";
  EXPECT_NE(lines[0].find(columns), std::string::npos) << lines[0];
  const std::string untraced(16, ',');
  EXPECT_NE(lines[1].find(",x1/A,50,51,40,41,10,11,30,31" + untraced), std::string::npos) << lines[1];
  EXPECT_NE(lines[2].find(",x2/A,,51,,41,,11,30,31" + untraced), std::string::npos) << lines[2];
  for (const auto& line : lines) EXPECT_EQ(std::count(line.begin(), line.end(), ','), std::count(lines[0].begin(), lines[0].end(), ','));
}

// ---- point names and pin fields --------------------------------------------
TEST(PlaybackCsv, LadderDelayAndModelColumns) {
  auto ladder = pin_row("nokit/a", 0.1, 0.2, 0.3);
  ladder.ladder_drives = true;
  ladder.model = "ladder";
  ladder.pi_delay = 13e-12;
  ladder.ladder_delay = 12.5e-12;
  auto pi = pin_row("nokit/b", 0.1, 0.2, 0.3);
  pi.model = "pi: the continued fraction ends at term d3 (d3 / d1 = 1e-16, at most 1e-09): a single section";
  pi.pi_delay = 14e-12;

  const fs::path file = fs::temp_directory_path() / ("loadmodel-ladder-" + std::to_string(getpid()) + ".csv");
  write_ceff_csv({ladder, pi}, "nokit", "typical", file);
  std::ifstream in(file);
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  fs::remove(file);
  ASSERT_EQ(lines.size(), 3u);
  EXPECT_NE(lines[0].find(",pi_delay_ps,ladder_delay_ps,model,ceff_ff,"), std::string::npos) << lines[0];
  EXPECT_NE(lines[1].find(",13,12.5,ladder,"), std::string::npos) << lines[1];
  EXPECT_NE(lines[2].find(",14,,\"pi: the continued fraction ends at term d3 (d3 / d1 = 1e-16, at most 1e-09): a single "
                          "section\","), std::string::npos) << lines[2];
}

TEST(PlaybackPoint, NamesRoundTripAndGarbledNamesFail) {
  const auto id = parse_point_name(pin_point_name(12, PointKind::pi, 2, 7));
  EXPECT_EQ(id.case_index, 12u);
  EXPECT_EQ(id.kind, PointKind::pi);
  EXPECT_EQ(id.slew, 2u);
  EXPECT_TRUE(id.pin);
  EXPECT_EQ(id.load, 7u);
  const auto ladder = parse_point_name(pin_point_name(4, PointKind::ladder, 1, 0));
  EXPECT_EQ(ladder.kind, PointKind::ladder);
  EXPECT_EQ(point_name(4, PointKind::ladder, 1), "k4ds1");
  const auto plain = parse_point_name(point_name(3, PointKind::lumped, 0));
  EXPECT_FALSE(plain.pin);
  EXPECT_EQ(plain.kind, PointKind::lumped);
  for (const char* garbled : {"", "k", "k3", "k3x", "k3ps", "k3psj1", "k3ps1j", "k3ls1j0", "r3ps1", "k3ps1j0x", "k3qs1"})
    EXPECT_THROW(parse_point_name(garbled), std::runtime_error) << garbled;
}

TEST(PlaybackPoint, PinFieldsChecked) {
  spice::PointResult fields{{"far_delay", 5e-11}, {"wire_delay", 1e-11}, {"far_slew", 4e-11}, {"initial", 1.2 - 0.0119}};
  const auto times = pin_times(fields, Edge::fall, 1.2, "k0ps0j0", "d.sp", "d.log");
  EXPECT_DOUBLE_EQ(times.far_delay, 5e-11);
  EXPECT_DOUBLE_EQ(times.wire_delay, 1e-11);
  EXPECT_DOUBLE_EQ(times.far_slew, 4e-11);

  // not settled, on either rail
  fields["initial"] = 1.2 - 0.0121;
  EXPECT_THROW(pin_times(fields, Edge::fall, 1.2, "k0ps0j0", "d.sp", "d.log"), std::runtime_error);
  fields["initial"] = 0.0121;
  EXPECT_THROW(pin_times(fields, Edge::rise, 1.2, "k0ps0j0", "d.sp", "d.log"), std::runtime_error);
  fields["initial"] = 0.0;

  // missing or garbled
  auto broken = fields;
  broken.erase("wire_delay");
  EXPECT_THROW(pin_times(broken, Edge::rise, 1.2, "k0ps0j0", "d.sp", "d.log"), std::runtime_error);
  broken = fields;
  broken["far_slew"] = 0;
  EXPECT_THROW(pin_times(broken, Edge::rise, 1.2, "k0ps0j0", "d.sp", "d.log"), std::runtime_error);
  broken = fields;
  broken["far_delay"] = std::nan("");
  EXPECT_THROW(pin_times(broken, Edge::rise, 1.2, "k0ps0j0", "d.sp", "d.log"), std::runtime_error);
}

}  // namespace
}  // namespace loadmodel::nets

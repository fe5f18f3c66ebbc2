// ----------------------------------------------------------------------------
// ceff_test.cpp  Ceff loop, its decks and hand checks
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <sstream>
#include <stdexcept>
#include <string>

#include "ceff_fixture.h"
#include "nets/ceff.h"
#include "nets/ceff_deck.h"
#include "nets/ceff_report.h"
#include "nets/receiver_loads.h"
#include "source_root.h"

namespace loadmodel::nets {

using characterise::Edge;
using characterise::Thresholds;
namespace {

namespace fs = std::filesystem;

using fixture::loop_settings;

// charge of a round that moves the guess from current to next
double charge_for(double current, double next, double charge_pi) { return current * charge_pi / next; }

// ---- stopping rule ---------------------------------------------------------
TEST(CeffLoop, ChangeJustInsideTheLimitStops) {
  const double pi = 1e-13, first = 100e-15;
  CeffLoop loop(loop_settings(), first, pi);
  const double next = first / (1 - 0.000999);   // change 0.0999% of the next guess
  loop.add_round(charge_for(first, next, pi), 10e-12);
  EXPECT_EQ(loop.status(), LoopStatus::converged);
  EXPECT_NEAR(loop.final_change(), 0.000999, 1e-12);
  EXPECT_EQ(loop.rounds(), 1u);
  EXPECT_DOUBLE_EQ(loop.ceff(), next);
}

TEST(CeffLoop, ChangeJustPastTheLimitGoesOn) {
  const double pi = 1e-13, first = 100e-15;
  CeffLoop loop(loop_settings(), first, pi);
  const double next = first / (1 - 0.001001);
  loop.add_round(charge_for(first, next, pi), 10e-12);
  EXPECT_EQ(loop.status(), LoopStatus::running);
  EXPECT_DOUBLE_EQ(loop.next_guess(), next);

  // a decreasing guess counts the same
  CeffLoop down(loop_settings(), first, pi);
  down.add_round(charge_for(first, first / (1 + 0.001001), pi), 10e-12);
  EXPECT_EQ(down.status(), LoopStatus::running);
  CeffLoop down_inside(loop_settings(), first, pi);
  down_inside.add_round(charge_for(first, first / (1 + 0.000999), pi), 10e-12);
  EXPECT_EQ(down_inside.status(), LoopStatus::converged);
}

TEST(CeffLoop, LumpedLoadReachesItsFixedPointInTwoRounds) {
  // a capacitor holds Ceff x 0.5 vdd at its 50% point
  const double half = 0.9, pi = 75e-15 * half;
  CeffLoop loop(loop_settings(), 120e-15, pi);
  loop.add_round(120e-15 * half, 30e-12);
  EXPECT_EQ(loop.status(), LoopStatus::running);
  EXPECT_NEAR(loop.next_guess(), 75e-15, 1e-24);
  loop.add_round(loop.next_guess() * half, 25e-12);
  EXPECT_EQ(loop.status(), LoopStatus::converged);
  EXPECT_EQ(loop.rounds(), 2u);
  EXPECT_DOUBLE_EQ(loop.delay(), 25e-12);
  EXPECT_DOUBLE_EQ(loop.first_delay(), 30e-12);
}

TEST(CeffLoop, TwelfthRoundWithoutConvergenceStopsUnconverged) {
  const double pi = 1e-13;
  CeffLoop loop(loop_settings(), 100e-15, pi);
  for (int round = 0; round < 11; ++round) {
    loop.add_round(charge_for(loop.next_guess(), loop.next_guess() * 1.01, pi), 1e-11 + round * 1e-12);
    ASSERT_EQ(loop.status(), LoopStatus::running) << "round " << round;
  }
  loop.add_round(charge_for(loop.next_guess(), loop.next_guess() * 1.01, pi), 5e-11);
  EXPECT_EQ(loop.status(), LoopStatus::not_converged);
  EXPECT_EQ(loop.rounds(), 12u);
  EXPECT_DOUBLE_EQ(loop.delay(), 5e-11);
  EXPECT_THROW(loop.add_round(pi, 1e-11), std::runtime_error);

  // such a row is written nowhere and listed
  CeffRow row;
  row.net = "nokit/resistive_1";
  row.driver = "cell";
  row.edge = "rise";
  row.slew = 20e-12;
  row.iterations = loop.rounds();
  row.final_change = loop.final_change();
  row.status = loop.status();
  EXPECT_FALSE(row.written());
  const auto listed = left_out({row});
  ASSERT_EQ(listed.size(), 1u);
  EXPECT_EQ(listed[0].key, "loadmodel:ceff:nokit/resistive_1:cell:rise:20ps");
  EXPECT_NE(listed[0].reason.find("not converged after 12 rounds"), std::string::npos) << listed[0].reason;
}

TEST(CeffLoop, FourthRoundIsAMeasurementFault) {
  const double pi = 1e-13;
  CeffLoop third(loop_settings(), 100e-15, pi);
  third.add_round(charge_for(100e-15, 110e-15, pi), 1e-11);
  third.add_round(charge_for(110e-15, 112e-15, pi), 1e-11);
  third.add_round(charge_for(112e-15, 112.01e-15, pi), 1e-11);
  EXPECT_EQ(third.status(), LoopStatus::converged);

  CeffLoop fourth(loop_settings(), 100e-15, pi);
  fourth.add_round(charge_for(100e-15, 110e-15, pi), 1e-11);
  fourth.add_round(charge_for(110e-15, 112e-15, pi), 1e-11);
  fourth.add_round(charge_for(112e-15, 113e-15, pi), 1e-11);
  fourth.add_round(charge_for(113e-15, 113.01e-15, pi), 1e-11);
  EXPECT_EQ(fourth.status(), LoopStatus::measurement_fault);

  CeffRow row;
  row.status = fourth.status();
  row.iterations = fourth.rounds();
  EXPECT_FALSE(row.written());
  EXPECT_NE(left_out({row})[0].reason.find("measurement fault"), std::string::npos);
}

TEST(CeffLoop, NonPositiveChargeFails) {
  EXPECT_THROW(CeffLoop(loop_settings(), 100e-15, 0.0), std::runtime_error);
  EXPECT_THROW(CeffLoop(loop_settings(), 0.0, 1e-13), std::runtime_error);
  CeffLoop loop(loop_settings(), 100e-15, 1e-13);
  EXPECT_THROW(loop.add_round(-1e-13, 1e-11), std::runtime_error);
  EXPECT_THROW(loop.add_round(std::nan(""), 1e-11), std::runtime_error);
}

// ---- bound and worst -------------------------------------------------------
TEST(CeffBound, RatioAtEachLimit) {
  // 5% of 100 ps is 5 ps; below 40 ps the 2 ps floor holds
  EXPECT_NEAR(bound_ratio(105e-12, 100e-12, 0.05, 2e-12), 1.0, 1e-12);
  EXPECT_GT(bound_ratio(105.01e-12, 100e-12, 0.05, 2e-12), 1.0);
  EXPECT_LT(bound_ratio(94.99e-12, 100e-12, 0.05, 2e-12) - 1.0, 0.01);
  EXPECT_GT(bound_ratio(94.99e-12, 100e-12, 0.05, 2e-12), 1.0);
  EXPECT_NEAR(bound_ratio(32e-12, 30e-12, 0.05, 2e-12), 1.0, 1e-12);
  EXPECT_GT(bound_ratio(32.01e-12, 30e-12, 0.05, 2e-12), 1.0);
}

CeffRow row_with(double ratio, const std::string& net) {
  CeffRow row;
  row.net = net;
  row.driver = "cell";
  row.edge = "rise";
  row.slew = 100e-12;
  row.ratio = ratio;
  row.status = LoopStatus::converged;
  return row;
}

TEST(CeffBench, WorstInBothOrders) {
  const auto first = worst_ratio({row_with(0.4, "a"), row_with(0.9, "b")});
  EXPECT_DOUBLE_EQ(first.ratio, 0.9);
  EXPECT_EQ(first.row, 1u);
  const auto second = worst_ratio({row_with(0.9, "b"), row_with(0.4, "a")});
  EXPECT_DOUBLE_EQ(second.ratio, 0.9);
  EXPECT_EQ(second.row, 0u);
  EXPECT_LT(worst_ratio({}).ratio, 0);
}

// A row whose model point is the ladder, with its own and the pi's delay
CeffRow traced_row(double ratio, double ladder_delay, double pi_delay, double full_delay) {
  auto row = row_with(ratio, "nokit/resistive_1");
  row.ladder_drives = true;
  row.model = "ladder";
  row.ceff_delay = 130e-12;
  row.full_delay = full_delay;
  row.ladder_delay = ladder_delay;
  row.pi_delay = pi_delay;
  row.model_ratio = bound_ratio(ladder_delay, full_delay, 0.05, 2e-12);
  row.pi_ratio = bound_ratio(pi_delay, full_delay, 0.05, 2e-12);
  return row;
}

TEST(CeffBench, MissedRowIsLeftOutWithItsRatio) {
  auto missed = traced_row(1.0331, 101e-12, 108e-12, 100e-12);
  EXPECT_TRUE(missed.misses());
  EXPECT_FALSE(missed.written());
  EXPECT_TRUE(row_with(1.0, "nokit/uniform_line_1").written());
  const auto listed = left_out({row_with(0.5, "nokit/uniform_line_1"), missed});
  ASSERT_EQ(listed.size(), 1u);
  EXPECT_EQ(listed[0].key, "loadmodel:ceff:nokit/resistive_1:cell:rise:100ps");
  EXPECT_EQ(listed[0].reason, "driver delay ratio 1.033: Ceff 130.0 ps, full tree 100.0 ps; the ladder point itself is "
                              "+1.0% off (ratio 0.200), the pi point +8.0%, traced to Ceff");
}

// The model point at its bound leaves the miss to Ceff, just past it to the
// reduced model, with the ladder or with the pi standing in.
TEST(CeffBench, MissTracedJustEitherSideOfTheModelBound) {
  auto at_bound = traced_row(1.5, 105e-12, 112e-12, 100e-12);
  EXPECT_NEAR(at_bound.model_ratio, 1.0, 1e-12);
  at_bound.model_ratio = 1.0;
  EXPECT_NE(miss_trace(at_bound).find("ladder point itself is +5.0% off (ratio 1.000)"), std::string::npos)
      << miss_trace(at_bound);
  EXPECT_NE(miss_trace(at_bound).find("traced to Ceff"), std::string::npos) << miss_trace(at_bound);

  const auto past = traced_row(1.5, 94.99e-12, 112e-12, 100e-12);
  EXPECT_GT(past.model_ratio, 1.0);
  EXPECT_NE(miss_trace(past).find("traced to the reduced model"), std::string::npos) << miss_trace(past);

  // the pi standing in is named and traced the same way
  auto stand_in = traced_row(1.5, 0, 106e-12, 100e-12);
  stand_in.ladder_drives = false;
  stand_in.model = "pi: a single section";
  stand_in.model_ratio = stand_in.pi_ratio;
  EXPECT_EQ(miss_trace(stand_in), "Ceff 130.0 ps, full tree 100.0 ps; the pi point itself is +6.0% off (ratio 1.200), "
                                  "traced to the reduced model");
}

TEST(CeffBench, WorstModelAndPiPointsInBothOrders) {
  const auto a = traced_row(0.1, 103e-12, 110e-12, 100e-12);   // model 0.6, pi 2.0
  const auto b = traced_row(0.1, 96e-12, 104e-12, 100e-12);    // model 0.8, pi 0.8
  for (const bool swapped : {false, true}) {
    const auto rows = swapped ? std::vector<CeffRow>{b, a} : std::vector<CeffRow>{a, b};
    const std::size_t at_a = swapped ? 1 : 0, at_b = 1 - at_a;
    const auto model = worst_of(rows, &CeffRow::model_ratio);
    EXPECT_NEAR(model.ratio, 0.8, 1e-9);
    EXPECT_EQ(model.row, at_b);
    const auto pi = worst_of(rows, &CeffRow::pi_ratio);
    EXPECT_NEAR(pi.ratio, 2.0, 1e-9);
    EXPECT_EQ(pi.row, at_a);
  }

  // the first of equal ones, and none from no rows
  EXPECT_EQ(worst_of({b, b}, &CeffRow::model_ratio).row, 0u);
  EXPECT_LT(worst_of({}, &CeffRow::pi_ratio).ratio, 0);
}

TEST(CeffBench, RowsOnThePendingListAreExcusedOthersCount) {
  auto slow = row_with(1.2, "nokit/resistive_1");
  auto fast = row_with(0.3, "nokit/uniform_line_1");
  auto open = row_with(0.2, "nokit/far_heavy_1");
  open.status = LoopStatus::not_converged;
  auto fault = row_with(0.1, "nokit/near_heavy_1");
  fault.status = LoopStatus::measurement_fault;

  const auto counted = bench_figures({slow, fast, open, fault}, {});
  EXPECT_DOUBLE_EQ(counted.worst.ratio, 1.2);
  EXPECT_EQ(counted.unconverged, 1u);
  EXPECT_EQ(counted.measurement_faults, 1u);
  EXPECT_EQ(counted.excused, 0u);

  const std::string pending = "# comment\n"
                              "loadmodel:ceff:nokit/resistive_1:cell:rise:100ps    driver delay ratio 1.200\n"
                              "loadmodel:ceff:nokit/far_heavy_1:cell:rise:100ps    not converged\n"
                              "loadmodel:other:nokit/near_heavy_1:cell:rise:100ps  another list\n";
  const auto keys = pending_keys(ceff_prefix, pending);
  EXPECT_EQ(keys.size(), 2u);
  const auto listed = bench_figures({fast, slow, open, fault}, keys);
  EXPECT_DOUBLE_EQ(listed.worst.ratio, 0.3);
  EXPECT_EQ(listed.worst.row, 0u);
  EXPECT_EQ(listed.unconverged, 0u);
  EXPECT_EQ(listed.measurement_faults, 1u);
  EXPECT_EQ(listed.excused, 2u);
}

// ---- results ---------------------------------------------------------------
TEST(CeffPoint, ChargeTakenInTheDirectionOfTheEdge) {
  const spice::PointResult rising{{"delay", 3e-11}, {"initial", 0.0}, {"charge_start", 0.001}, {"charge_end", 0.061}};
  EXPECT_NEAR(point_figures(rising, Edge::rise, PointKind::lumped, 1.2, "k0ls0", "deck.sp", "deck.log").charge, 0.06e-12, 1e-20);
  const spice::PointResult falling{{"delay", 3e-11}, {"initial", 1.2}, {"charge_start", 0.0}, {"charge_end", -0.06}};
  EXPECT_NEAR(point_figures(falling, Edge::fall, PointKind::lumped, 1.2, "k0ls0", "deck.sp", "deck.log").charge, 0.06e-12, 1e-20);

  // the wrong sense delivers no charge in the direction of the edge
  auto swapped = falling;
  swapped["initial"] = 0.0;
  EXPECT_THROW(point_figures(swapped, Edge::rise, PointKind::lumped, 1.2, "k0ls0", "deck.sp", "deck.log"), std::runtime_error);
  swapped = rising;
  swapped["initial"] = 1.2;
  EXPECT_THROW(point_figures(swapped, Edge::fall, PointKind::lumped, 1.2, "k0ls0", "deck.sp", "deck.log"), std::runtime_error);
}

TEST(CeffPoint, OutputMustStartSettledAtItsRail) {
  // 1% of 1.2 V is 12 mV
  spice::PointResult fields{{"delay", 3e-11}, {"initial", 1.2 - 0.0119}, {"charge_start", 0.06}, {"charge_end", 0.0}};
  EXPECT_NO_THROW(point_figures(fields, Edge::fall, PointKind::lumped, 1.2, "k1ls0", "d.sp", "d.log"));
  fields["initial"] = 1.2 - 0.0121;
  EXPECT_THROW(point_figures(fields, Edge::fall, PointKind::lumped, 1.2, "k1ls0", "d.sp", "d.log"), std::runtime_error);
  fields = {{"delay", 3e-11}, {"slew", 2e-11}, {"initial", 0.0121}};
  EXPECT_THROW(point_figures(fields, Edge::rise, PointKind::full, 1.2, "k1fs0", "d.sp", "d.log"), std::runtime_error);
  fields["initial"] = 0.0119;
  EXPECT_NO_THROW(point_figures(fields, Edge::rise, PointKind::full, 1.2, "k1fs0", "d.sp", "d.log"));
  fields.erase("initial");
  EXPECT_THROW(point_figures(fields, Edge::rise, PointKind::full, 1.2, "k1fs0", "d.sp", "d.log"), std::runtime_error);
}

TEST(CeffPoint, MissingFieldNamesDeckPointAndLog) {
  const spice::PointResult no_charge{{"delay", 3e-11}, {"initial", 0.0}, {"charge_start", 0.0}};
  try {
    point_figures(no_charge, Edge::rise, PointKind::lumped, 1.2, "k3ps1", "round0-1.sp", "round0-1.log");
    FAIL() << "a point without its charge passed";
  } catch (const std::runtime_error& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("round0-1.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("k3ps1"), std::string::npos) << message;
    EXPECT_NE(message.find("round0-1.log"), std::string::npos) << message;
  }
  EXPECT_THROW(point_figures({}, Edge::rise, PointKind::full, 1.2, "k3fs1", "d.sp", "d.log"), std::runtime_error);
  const spice::PointResult full{{"delay", 4e-11}, {"slew", 3e-11}, {"initial", 1.2}};
  EXPECT_DOUBLE_EQ(point_figures(full, Edge::fall, PointKind::full, 1.2, "k3fs1", "d.sp", "d.log").delay, 4e-11);
  const spice::PointResult garbled{{"delay", std::nan("")}, {"slew", 3e-11}, {"initial", 1.2}};
  EXPECT_THROW(point_figures(garbled, Edge::fall, PointKind::full, 1.2, "k3fs1", "d.sp", "d.log"), std::runtime_error);

  // pi and full points carry a positive output slew; lumped points need none
  auto no_slew = full;
  no_slew.erase("slew");
  EXPECT_THROW(point_figures(no_slew, Edge::fall, PointKind::full, 1.2, "k3fs1", "d.sp", "d.log"), std::runtime_error);
  no_slew["slew"] = -1e-12;
  EXPECT_THROW(point_figures(no_slew, Edge::fall, PointKind::full, 1.2, "k3fs1", "d.sp", "d.log"), std::runtime_error);
  EXPECT_DOUBLE_EQ(point_figures(full, Edge::fall, PointKind::full, 1.2, "k3fs1", "d.sp", "d.log").slew, 3e-11);
}

// ---- decks -----------------------------------------------------------------
// A net of one RC section with no receiver, driven by an ideal ramp through a
// series resistor, so the deck needs no device models.
CeffContext ramp_context(double c1, double r, double c2, double series_ohms) {
  CeffContext context = fixture::linear_context();

  CeffNet net;
  net.scope = "handcheck/section";
  net.shape = "section";
  auto& tree = net.reduction.tree;
  tree.net = "section";
  tree.nodes = {{"near", -1, 0, c1}, {"far", 0, r, c2}};
  for (const char* name : {"rise", "fall"}) {
    EdgeReduction edge;
    edge.edge = name;
    edge.pi.accepted = true;
    edge.pi.model = {c1, r, c2};
    net.reduction.edges.push_back(edge);
  }
  context.nets.push_back(net);
  CeffDriver driver;
  driver.series_ohms = series_ohms;
  context.drivers.push_back(driver);
  context.cases = {{0, 0, Edge::rise}, {0, 0, Edge::fall}};
  set_reference_loads(context, "reference value, ramp driver");
  return context;
}

TEST(CeffDeck, EachTransientTakesOnePointOfEveryInstance) {
  auto context = ramp_context(20e-15, 500, 100e-15, 1000);
  context.settings.slews = {20e-12, 100e-12, 500e-12};
  set_reference_loads(context, "reference value, ramp driver");
  std::vector<CeffInstance> instances;
  for (std::size_t c = 0; c < 2; ++c) {
    instances.push_back({c, PointKind::pi, {0, 1, 2}, {}});
    instances.push_back({c, PointKind::lumped, {0, 1, 2}, {120e-15, 121e-15, 122e-15}});
    instances.push_back({c, PointKind::full, {0, 1, 2}, {}});
  }
  const auto jobs = ceff_jobs(context, instances, "round0");
  ASSERT_EQ(jobs.size(), 2u);
  for (std::size_t part = 0; part < 2; ++part) {
    const std::string& deck = jobs[part].deck;
    std::size_t transients = 0, results = 0;
    std::istringstream lines(deck);
    for (std::string line; std::getline(lines, line);) {
      if (line.rfind("tran ", 0) == 0) ++transients;
      if (line.rfind("echo RESULT", 0) == 0) ++results;
    }
    EXPECT_EQ(transients, 3u) << deck;
    EXPECT_EQ(results, 9u) << deck;
    EXPECT_EQ(jobs[part].points.size(), 9u);
    // case c goes to part c
    EXPECT_NE(deck.find("k" + std::to_string(part) + "p_in"), std::string::npos);
    EXPECT_EQ(deck.find("k" + std::to_string(1 - part) + "p_in"), std::string::npos);
  }
  EXPECT_NE(jobs[0].deck.find("alter ck0l = 1.21e-13"), std::string::npos) << jobs[0].deck;

  // an instance with fewer points idles in the later transients
  std::vector<CeffInstance> later{{0, PointKind::lumped, {2}, {130e-15}}, {1, PointKind::lumped, {0, 1}, {90e-15, 91e-15}}};
  context.settings.deck_instances = 24;
  const auto round = ceff_jobs(context, later, "round1");
  ASSERT_EQ(round.size(), 1u);
  EXPECT_EQ(round[0].points, (std::vector<std::string>{"k0ls2", "k1ls0", "k1ls1"}));
}

// Each pi point sets its own pi and its receivers' late capacitance, and the
// switched-in current follows the edge of its case.
TEST(CeffDeck, PiPointsTakeTheirOwnSlewsLoads) {
  auto context = ramp_context(20e-15, 500, 100e-15, 1000);
  context.settings.slews = {20e-12, 100e-12};
  set_reference_loads(context, "reference value, ramp driver");
  for (std::size_t c = 0; c < 2; ++c) {
    context.loads[c].at_slew[1].pi.model = {21e-15, 510, 101e-15};
    context.loads[c].late = {3e-15, 4e-15 + c * 1e-15};
  }
  context.settings.deck_instances = 24;
  const auto jobs = ceff_jobs(context, {{0, PointKind::pi, {0, 1}, {}}, {1, PointKind::pi, {0, 1}, {}}}, "round0");
  ASSERT_EQ(jobs.size(), 1u);
  const std::string& deck = jobs[0].deck;
  EXPECT_NE(deck.find("vk0p_late k0p_late 0 3\nek0p_copy k0p_copy 0 k0p_far 0 1\nvk0p_slope k0p_copy k0p_unit 0\n"
                      "ck0p_unit k0p_unit 0 1e-15\n"
                      "bk0p_late k0p_far 0 i=v(k0p_late)*i(vk0p_slope)*u(1*(v(k0p_far)-0.6))\n"),
            std::string::npos) << deck;
  EXPECT_NE(deck.find("bk1p_late k1p_far 0 i=v(k1p_late)*i(vk1p_slope)*u(-1*(v(k1p_far)-0.6))\n"),
            std::string::npos) << deck;

  // the second transient sets both instances to their second slew
  const auto second = deck.find("\ntran ", deck.find("\ntran ") + 1);
  ASSERT_NE(second, std::string::npos);
  const std::string before = deck.substr(0, second + 1);
  EXPECT_NE(before.rfind("alter ck0p_near = 2.1e-14\nalter rk0p = 510\nalter ck0p_far = 1.01e-13\nalter vk0p_late = 4\n"),
            std::string::npos) << deck;
  EXPECT_NE(before.rfind("alter vk1p_late = 5\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find("alter ck0p_near = 2e-14\nalter rk0p = 500\nalter ck0p_far = 1e-13\nalter vk0p_late = 3\n"),
            std::string::npos) << deck;
}

// ---- hold of clock points --------------------------------------------------
// A flip-flop of made-up ports drives three-node nets with no receiver. Its
// decks are written and read, never run.
struct LineNet {
  double r, c;   // net totals
};

CeffContext clock_context(const std::vector<LineNet>& lines, bool with_clear) {
  CeffContext context = fixture::linear_context();
  context.settings.deck_instances = 24;
  context.kit.supplies.power = "VDD";
  context.kit.supplies.ground = "VSS";
  for (const auto& line : lines) {
    CeffNet net;
    net.scope = "nokit/line" + std::to_string(context.nets.size());
    net.shape = "line";
    net.reduction.tree.nodes = {{"n0", -1, 0, line.c / 3}, {"n1", 0, line.r / 2, line.c / 3}, {"n2", 1, line.r / 2, line.c / 3}};
    for (const char* name : {"rise", "fall"}) {
      EdgeReduction edge;
      edge.edge = name;
      edge.pi.accepted = true;
      edge.pi.model = {line.c / 3, line.r, 2 * line.c / 3};
      net.reduction.edges.push_back(edge);
    }
    for (Edge edge : {Edge::rise, Edge::fall}) context.cases.push_back({context.nets.size(), 0, edge});
    context.nets.push_back(net);
  }
  CeffDriver driver;
  driver.cell.name = "dff";
  driver.cell.output = "Q";
  driver.cell.ports = {"CLK", "D", "RESET_B", "Q", "VDD", "VSS"};
  driver.cell.drive_ohms = 3000;
  driver.arc.from = "CLK";
  driver.arc.sense = "non_unate";
  driver.arc.side = {{"RESET_B", 1}};
  driver.arc.sides = {driver.arc.side};
  driver.arc.type = "rising_edge";
  driver.arc.data = "D";
  driver.arc.clear = with_clear ? "RESET_B" : "";
  context.drivers.push_back(driver);
  set_reference_loads(context, "reference value, dff has no Liberty");
  return context;
}

std::string all_decks(const CeffContext& context, const std::vector<CeffInstance>& instances) {
  std::string text;
  for (const auto& job : ceff_jobs(context, instances, "round0")) text += job.deck;
  return text;
}

std::vector<std::string> lines_starting(const std::string& deck, const std::string& start) {
  std::vector<std::string> found;
  std::istringstream lines(deck);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind(start, 0) == 0) found.push_back(line);
  return found;
}

// corners of the first wave given to a source
std::vector<std::pair<double, double>> wave_of(const std::string& deck, const std::string& source) {
  const auto lines = lines_starting(deck, "alter @v" + source + "[pwl] = [ ");
  if (lines.empty()) throw std::runtime_error("no wave for " + source);
  std::istringstream numbers(lines.front().substr(lines.front().find("= [") + 3));
  std::vector<std::pair<double, double>> corners;
  for (double time, level; numbers >> time >> level;) corners.push_back({time, level});
  return corners;
}

// measured edge start of a point
double start_of(const std::string& deck, const std::string& point) {
  const auto lines = lines_starting(deck, "meas tran " + point + "_delay ");
  if (lines.empty()) throw std::runtime_error("no delay of " + point);
  return std::stod(lines.front().substr(lines.front().find("td=") + 3));
}

// stop of the first transient
double stop_of(const std::string& deck) {
  const auto lines = lines_starting(deck, "tran ");
  if (lines.empty()) throw std::runtime_error("no transient");
  std::istringstream fields(lines.front());
  std::string word;
  double step = 0, stop = 0;
  fields >> word >> step >> stop;
  return stop;
}

TEST(CeffHold, FallingClockPointHoldsEveryLoadNodeUntilBeforeItsEdge) {
  const auto context = clock_context({{800, 200e-15}}, true);
  const std::vector<CeffInstance> instances = {{1, PointKind::pi, {0}, {}}, {1, PointKind::lumped, {0}, {90e-15}},
                                               {1, PointKind::full, {0}, {}}};
  const auto deck = all_decks(context, instances);
  EXPECT_EQ(lines_starting(deck, ".model loadmodel_hold sw"),
            std::vector<std::string>{".model loadmodel_hold sw vt=0.5 vh=0 ron=1 roff=1e12"}) << deck;

  const std::vector<std::pair<std::string, std::vector<std::string>>> held = {
      {"k1p", {"k1p_load", "k1p_far"}}, {"k1l", {"k1l_load"}}, {"k1f", {"k1f_load", "k1f_n1", "k1f_n2"}}};
  for (const auto& [name, nodes] : held) {
    const auto switches = lines_starting(deck, "s" + name + "_hold");
    ASSERT_EQ(switches.size(), nodes.size()) << deck;
    for (std::size_t k = 0; k < nodes.size(); ++k)
      EXPECT_EQ(switches[k], "s" + name + "_hold" + std::to_string(k) + " " + nodes[k] + " vdd " + name + "_hold 0 loadmodel_hold");
    EXPECT_EQ(lines_starting(deck, "v" + name + "_hold ").size(), 1u);

    // closed at the operating point, opening after the first clock edge's end
    // plus the 300 ps gap and before the measured edge
    const auto control = wave_of(deck, name + "_hold");
    const auto clock = wave_of(deck, name + "_in");
    ASSERT_EQ(control.size(), 3u);
    ASSERT_GE(clock.size(), 3u);
    EXPECT_DOUBLE_EQ(control[0].second, 1.0);
    EXPECT_DOUBLE_EQ(control[1].second, 1.0);
    EXPECT_GE(control[1].first, clock[2].first + 300e-12);
    EXPECT_DOUBLE_EQ(control[2].second, 0.0);
    EXPECT_LT(control[2].first, start_of(deck, name + "s0"));

    // the charge integrator, where there is one, is held at 0 V with the load
    const auto integrator = lines_starting(deck, "s" + name + "_sense_hold ");
    EXPECT_EQ(integrator.size(), name == "k1f" ? 0u : 1u);
    for (const auto& line : integrator)
      EXPECT_EQ(line, "s" + name + "_sense_hold " + name + "_sense_charge 0 " + name + "_hold 0 loadmodel_hold");
  }
  EXPECT_EQ(lines_starting(deck, "sk").size(), 8u);
}

TEST(CeffHold, RisingClockPointHoldsAtGroundOnlyWithoutAClear) {
  const std::vector<CeffInstance> instances = {{0, PointKind::pi, {0}, {}}, {0, PointKind::lumped, {0}, {90e-15}},
                                               {0, PointKind::full, {0}, {}}};
  const auto cleared = all_decks(clock_context({{800, 200e-15}}, true), instances);
  EXPECT_EQ(cleared.find("hold"), std::string::npos) << cleared;

  const auto stored = all_decks(clock_context({{800, 200e-15}}, false), instances);
  EXPECT_EQ(lines_starting(stored, ".model loadmodel_hold sw").size(), 1u);
  std::size_t at_ground = 0;
  for (const auto& line : lines_starting(stored, "sk")) at_ground += line.find(" vss k0") != std::string::npos;
  EXPECT_EQ(at_ground, 6u) << stored;
  EXPECT_EQ(lines_starting(stored, "sk").size(), 8u) << stored;

  // an ideal-ramp driver holds nothing on either edge
  const auto ramp = ramp_context(20e-15, 500, 100e-15, 1000);
  const auto plain = all_decks(ramp, {{0, PointKind::lumped, {0}, {90e-15}}, {1, PointKind::full, {0}, {}}});
  EXPECT_EQ(plain.find("hold"), std::string::npos) << plain;
}

TEST(CeffHold, FallingStartDoesNotWaitOnTheNet) {
  const double light_r = 10, light_c = 10e-15, heavy_r = 5000, heavy_c = 2e-12;
  auto context = clock_context({{light_r, light_c}, {heavy_r, heavy_c}}, true);
  context.settings.deck_instances = 1;
  const auto jobs = ceff_jobs(context, {{1, PointKind::lumped, {0}, {10e-15}}, {3, PointKind::lumped, {0}, {2e-12}}}, "round0");
  ASSERT_EQ(jobs.size(), 2u);
  const auto& heavy = jobs[0].deck;   // longest first
  const auto& light = jobs[1].deck;
  EXPECT_DOUBLE_EQ(start_of(heavy, "k3ls0"), start_of(light, "k1ls0"));

  // the window after the ramp still grows with (R + drive) C
  const double longer = context.settings.window_factor * ((heavy_r + 3000) * heavy_c - (light_r + 3000) * light_c);
  EXPECT_NEAR(stop_of(heavy) - stop_of(light), longer, 1e-15);
}

// The second simulation: the state equations of the ramp, 1 kohm and pi,
// stepped at 0.01 ps, give the charge through the resistor up to the driver
// node's 50% point.
double integrated_ceff(double c1, double r, double c2, double series_ohms, double vdd, double start, double ramp,
                       bool rising) {
  const double step = 0.01e-12;
  double v1 = rising ? 0 : vdd, v2 = v1, charge = 0, time = 0;
  auto input = [&](double t) {
    const double fraction = std::clamp((t - start) / ramp, 0.0, 1.0);
    return rising ? fraction * vdd : (1 - fraction) * vdd;
  };
  auto derivative = [&](double t, double a, double b, double& da, double& db, double& dq) {
    const double drive = (input(t) - a) / series_ohms;
    da = (drive - (a - b) / r) / c1;
    db = ((a - b) / r) / c2;
    dq = drive;
  };
  time = start;
  while (rising ? v1 < 0.5 * vdd : v1 > 0.5 * vdd) {
    double a1, b1, q1, a2, b2, q2, a3, b3, q3, a4, b4, q4;
    derivative(time, v1, v2, a1, b1, q1);
    derivative(time + step / 2, v1 + a1 * step / 2, v2 + b1 * step / 2, a2, b2, q2);
    derivative(time + step / 2, v1 + a2 * step / 2, v2 + b2 * step / 2, a3, b3, q3);
    derivative(time + step, v1 + a3 * step, v2 + b3 * step, a4, b4, q4);
    const double last_v1 = v1, last_charge = charge;
    v1 += step / 6 * (a1 + 2 * a2 + 2 * a3 + a4);
    v2 += step / 6 * (b1 + 2 * b2 + 2 * b3 + b4);
    charge += step / 6 * (q1 + 2 * q2 + 2 * q3 + q4);
    time += step;
    if (rising ? v1 >= 0.5 * vdd : v1 <= 0.5 * vdd) {
      const double fraction = (0.5 * vdd - last_v1) / (v1 - last_v1);
      charge = last_charge + fraction * (charge - last_charge);
    }
    if (time > start + 1e-7) throw std::runtime_error("state equations never reached 50%");
  }
  return std::fabs(charge) / (0.5 * vdd);
}

TEST(CeffHand, RampThroughOneKilohmMatchesTheStateEquations) {
  const double c1 = 20e-15, r = 500, c2 = 100e-15, series = 1000;
  auto context = ramp_context(c1, r, c2, series);
  context.thresholds = Thresholds{};
  const fs::path run = fs::temp_directory_path() / ("loadmodel-ceff-" + std::to_string(getpid()));
  fs::remove_all(run);
  std::ostringstream progress;
  const auto rows = run_ceff(context, spice::Pool(run), progress);
  ASSERT_EQ(rows.size(), 2u);
  for (const auto& row : rows) {
    const bool rising = row.edge == "rise";
    const double expected = integrated_ceff(c1, r, c2, series, 1.2, context.settings.edge_start,
                                            context.thresholds.full_ramp(100e-12), rising);
    EXPECT_NEAR(row.ceff / expected, 1.0, 0.01) << row.edge << ": loop " << row.ceff << " F, state equations " << expected << " F";
    EXPECT_EQ(row.status, LoopStatus::converged) << row.edge;
    // shielding: well below C1 + C2 on this net
    EXPECT_LT(row.ceff, 0.9 * (c1 + c2)) << row.edge;
  }
  fs::remove_all(run);
}

TEST(CeffHand, MilliohmNetGivesCeffEqualToC1PlusC2BothEdges) {
  CeffOptions options;
  options.root = source_root();
  options.paths = {source_root() / "tests/cases/ceff/short_pi.spef"};
  options.kit = "ihp-sg13g2";
  options.corner = "typ_1p20V_25C";
  options.drivers = {"sg13g2_buf_16"};
  auto context = ceff_context(options);
  context.settings.slews = {100e-12};
  set_case_loads(context, source_root() / "liberty/ihp-sg13g2/typ_1p20V_25C.lib", characterise::load_settings(source_root()).pincap.reference_slew);
  const fs::path run = fs::temp_directory_path() / ("loadmodel-ceff-short-" + std::to_string(getpid()));
  fs::remove_all(run);
  std::ostringstream progress;
  const auto rows = run_ceff(context, spice::Pool(run), progress);
  ASSERT_EQ(rows.size(), 2u);
  for (const auto& row : rows) {
    EXPECT_NEAR(row.pi.r, 1e-3, 1e-9) << row.edge;
    const double total = row.pi.c1 + row.pi.c2;
    EXPECT_NEAR(row.ceff / total, 1.0, 0.001) << row.edge << ": Ceff " << row.ceff << " F, C1 + C2 " << total << " F";
    // the charge itself: (C1 + C2) x 0.5 vdd, which a factor of two or a
    // swapped edge would miss
    EXPECT_NEAR(row.charge_pi / (total * 0.5 * 1.2), 1.0, 0.001) << row.edge;

    // one section: the ladder degenerates and the pi gives Q_model
    EXPECT_FALSE(row.ladder_drives) << row.edge;
    EXPECT_DOUBLE_EQ(row.charge_model, row.charge_pi) << row.edge;
    EXPECT_EQ(row.status, LoopStatus::converged) << row.edge;
  }
  fs::remove_all(run);
}

}  // namespace
}  // namespace loadmodel::nets

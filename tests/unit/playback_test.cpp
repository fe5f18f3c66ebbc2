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

namespace loadmodel::nets {

using characterise::Edge;
using characterise::Thresholds;
namespace {

namespace fs = std::filesystem;

// ---- single sections -------------------------------------------------------
struct Section {
  double c1, r, c2;
};

// One RC section per net with a port at the far end, so no receiver and no
// device model is needed, driven by an ideal ramp through a series resistor.
CeffContext section_context(const std::vector<Section>& sections, double series_ohms) {
  CeffContext context = fixture::linear_context();
  context.settings.deck_instances = 24;

  for (std::size_t n = 0; n < sections.size(); ++n) {
    rc::Tree tree;
    tree.net = "section" + std::to_string(n);
    tree.nodes = {{"near", -1, 0, sections[n].c1}, {"far", 0, sections[n].r, sections[n].c2}};
    tree.driver = {"", "in", "", 0};
    tree.loads = {{"", "out", "", 1}};
    CeffNet net;
    net.scope = "handcheck/section" + std::to_string(n);
    net.shape = "section";
    net.reduction = reduce_net(tree, "hand.spef", net.scope, {});
    EdgeReduction only = net.reduction.edges.at(0);
    net.reduction.edges.clear();
    for (const char* name : {"rise", "fall"}) {
      only.edge = name;
      net.reduction.edges.push_back(only);
    }
    context.nets.push_back(net);
    for (Edge edge : {Edge::rise, Edge::fall}) context.cases.push_back({n, 0, edge});
  }
  CeffDriver driver;
  driver.series_ohms = series_ohms;
  context.drivers.push_back(driver);
  set_reference_loads(context, "reference value, ramp driver");
  return context;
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
  const auto past = pin_row("nokit/b", 0.5, 0.5, 1.0001);
  EXPECT_DOUBLE_EQ(at_bound.pins[0].worst(), 1.0);
  const auto listed = far_end_left_out({at_bound, past});
  ASSERT_EQ(listed.size(), 1u);
  EXPECT_EQ(listed[0].key, "loadmodel:far_end:nokit/b:cell:fall:20ps:x1/A");
  EXPECT_EQ(listed[0].reason, "far delay ratio 0.500, far slew ratio 0.500, wire delay ratio 1.000");

  const std::string pending = "loadmodel:far_end:nokit/b:cell:fall:20ps:x1/A   wire delay ratio 1.000\n";
  const auto figures = bench_figures({at_bound, past}, {}, pending_keys(far_end_prefix, pending));
  EXPECT_EQ(figures.pins_excused, 1u);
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
  const std::string tail = "pin,far_delay_ps,full_far_delay_ps,far_slew_ps,full_far_slew_ps,wire_delay_ps,full_wire_delay_ps,"
                           "driver_slew_ps,full_driver_slew_ps";
  EXPECT_EQ(lines[0].substr(lines[0].size() - tail.size()), tail);
  EXPECT_NE(lines[1].find(",x1/A,50,51,40,41,10,11,30,31"), std::string::npos) << lines[1];
  EXPECT_NE(lines[2].find(",x2/A,,51,,41,,11,30,31"), std::string::npos) << lines[2];
}

// ---- point names and pin fields --------------------------------------------
TEST(PlaybackPoint, NamesRoundTripAndGarbledNamesFail) {
  const auto id = parse_point_name(pin_point_name(12, PointKind::pi, 2, 7));
  EXPECT_EQ(id.case_index, 12u);
  EXPECT_EQ(id.kind, PointKind::pi);
  EXPECT_EQ(id.slew, 2u);
  EXPECT_TRUE(id.pin);
  EXPECT_EQ(id.load, 7u);
  const auto plain = parse_point_name(point_name(3, PointKind::lumped, 0));
  EXPECT_FALSE(plain.pin);
  EXPECT_EQ(plain.kind, PointKind::lumped);
  for (const char* garbled : {"", "k", "k3", "k3x", "k3ps", "k3psj1", "k3ps1j", "k3ls1j0", "r3ps1", "k3ps1j0x"})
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

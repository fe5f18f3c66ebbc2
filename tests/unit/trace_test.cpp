// ----------------------------------------------------------------------------
// trace_test.cpp  far-end trace points, parts and listing
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <filesystem>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "ceff_fixture.h"
#include "nets/ceff.h"
#include "nets/ceff_report.h"
#include "nets/receiver_loads.h"
#include "nets/trace.h"
#include "spice/files.h"
#include "spice/template.h"
#include "source_root.h"

namespace loadmodel::nets {
namespace {

namespace fs = std::filesystem;
using characterise::Edge;
using characterise::edge_name;
using characterise::Thresholds;

constexpr double vdd = 1.2;

// ---- rows ------------------------------------------------------------------
PinPlayback traced_pin(const std::string& name, double worst, double reduction, double receiver) {
  PinPlayback pin;
  pin.pin = name;
  pin.modelled = true;
  pin.far_delay_ratio = 0.1;
  pin.far_slew_ratio = worst;
  pin.wire_delay_ratio = 0.2;
  pin.traced = true;
  pin.trace.reduction = {0.05, reduction, 0.01};
  pin.trace.receiver = {0.02, receiver, 0.03};
  pin.trace.linear_ratio = {0.04, 2 * worst, 0.06};
  return pin;
}

CeffRow trace_row(const std::vector<PinPlayback>& pins) {
  CeffRow row;
  row.net = "draws/nokit/draw7373_many_load_1";
  row.driver = "cell";
  row.edge = "rise";
  row.slew = 20e-12;
  row.status = LoopStatus::converged;
  row.pins = pins;
  return row;
}

TEST(Trace, DrawNetsShareTheShapeOfTheirName) {
  EXPECT_EQ(net_shape("draw7373_many_load_2"), "many_load");
  EXPECT_EQ(net_shape("many_load_2"), "many_load");
  EXPECT_EQ(net_shape("draw12_uniform_line_1"), "uniform_line");
  EXPECT_EQ(net_shape("drawn_line_1"), "drawn_line");
  EXPECT_EQ(net_shape("draw_line"), "draw_line");
  EXPECT_EQ(net_shape("review"), "review");
}

TEST(Trace, LargerPartInBothOrders) {
  EXPECT_EQ(larger_part(1.2, 0.3), TracePart::reduction);
  EXPECT_EQ(larger_part(0.3, 1.2), TracePart::receiver);
  EXPECT_EQ(larger_part(0.7, 0.7), TracePart::receiver);
  EXPECT_EQ(part_name(TracePart::reduction), "reduction");
  EXPECT_EQ(part_name(TracePart::receiver), "receiver");
}

// One pin's reduction part and the other's receiver part are the largest of
// their kind, so the row goes to whichever of the two is larger, in either
// pin order.
TEST(Trace, RowPickWithUnequalPartsInBothOrders) {
  const auto reduction_pin = traced_pin("x1/A", 2.5, 2.0, 0.5);
  const auto receiver_pin = traced_pin("x2/A", 1.8, 0.4, 1.5);
  for (const bool swapped : {false, true}) {
    const auto row = trace_row(swapped ? std::vector<PinPlayback>{receiver_pin, reduction_pin}
                                       : std::vector<PinPlayback>{reduction_pin, receiver_pin});
    const RowTrace trace = row_trace(row);
    EXPECT_EQ(trace.pins, 2u);
    EXPECT_EQ(trace.missing, 2u);
    EXPECT_DOUBLE_EQ(trace.reduction, 2.0);
    EXPECT_DOUBLE_EQ(trace.receiver, 1.5);
    EXPECT_EQ(trace.part, TracePart::reduction);
    EXPECT_DOUBLE_EQ(trace.model.far_slew, 2.5);
    EXPECT_DOUBLE_EQ(trace.two_part.far_slew, 1.5);
    EXPECT_DOUBLE_EQ(trace.linear.far_slew, 5.0);
  }
  auto receiver_larger = receiver_pin;
  receiver_larger.trace.receiver.far_slew = 2.1;
  for (const bool swapped : {false, true}) {
    const auto row = trace_row(swapped ? std::vector<PinPlayback>{receiver_larger, reduction_pin}
                                       : std::vector<PinPlayback>{reduction_pin, receiver_larger});
    EXPECT_EQ(row_trace(row).part, TracePart::receiver);
    EXPECT_DOUBLE_EQ(row_trace(row).receiver, 2.1);
  }

  // a pin that holds adds to the worst figures but not to the parts
  auto holding = traced_pin("x3/A", 0.9, 5.0, 6.0);
  const RowTrace with_holding = row_trace(trace_row({reduction_pin, holding}));
  EXPECT_EQ(with_holding.missing, 1u);
  EXPECT_DOUBLE_EQ(with_holding.reduction, 2.0);
  EXPECT_DOUBLE_EQ(with_holding.receiver, 0.5);
  EXPECT_DOUBLE_EQ(with_holding.two_part.far_slew, 6.0);
  EXPECT_DOUBLE_EQ(with_holding.linear.far_slew, 5.0);
}

TEST(Trace, ListedJustPastOneAndNotJustBelow) {
  const auto below = trace_row({traced_pin("x1/A", 0.999, 0.2, 0.9)});
  auto past = trace_row({traced_pin("x1/A", 1.001, 0.2, 0.9)});
  past.net = "draws/nokit/draw7373_many_load_2";
  const auto listed = far_end_left_out({below, past});
  ASSERT_EQ(listed.size(), 1u);
  EXPECT_EQ(listed[0].key, "loadmodel:far_end:draws/nokit/draw7373_many_load_2:cell:rise:20ps");
  EXPECT_EQ(listed[0].reason,
            "1 of 1 pins miss, worst far delay, far slew and wire delay ratio 0.100, 1.001, 0.200; reduction part 0.200, "
            "receiver part 0.900, traced to the receiver; two-part receivers 0.020, 0.900, 0.030, linear receivers "
            "0.040, 2.002, 0.060");
  EXPECT_TRUE(trace_instances({below}).empty());
  EXPECT_EQ(trace_instances({below, past}).size(), 2u);
}

// A row that newly misses and a listed row that now holds, each alone and
// together; a pending row of a net this run does not hold is not judged.
TEST(Trace, PendingComparisonOfFarEndRows) {
  auto below = trace_row({traced_pin("x1/A", 0.999, 0.2, 0.9)});
  auto past = trace_row({traced_pin("x1/A", 1.001, 0.2, 0.9)});
  past.net = "draws/nokit/draw7373_many_load_2";
  const auto listed = far_end_left_out({below, past});
  const std::vector<std::string> scopes = {below.net, past.net};
  const std::string past_row = "loadmodel:far_end:draws/nokit/draw7373_many_load_2:cell:rise:20ps  1 of 1 pins miss\n";
  const std::string below_row = "loadmodel:far_end:draws/nokit/draw7373_many_load_1:cell:rise:20ps  1 of 1 pins miss\n";
  const std::string elsewhere = "loadmodel:far_end:unseen/nokit/many_load_1:cell:rise:20ps  1 of 1 pins miss\n";

  const auto held = compare_rows(far_end_prefix, listed, scopes, past_row + elsewhere);
  EXPECT_TRUE(held.unlisted.empty());
  EXPECT_TRUE(held.stale.empty());
  EXPECT_FALSE(held.fails(true));
  EXPECT_FALSE(held.fails(false));

  const auto new_miss = compare_rows(far_end_prefix, listed, scopes, "");
  ASSERT_EQ(new_miss.unlisted.size(), 1u);
  EXPECT_EQ(new_miss.unlisted[0].key, far_end_key(past));
  EXPECT_FALSE(new_miss.fails(true)) << "the bench counts the row, so its spec row fails instead";
  EXPECT_TRUE(new_miss.fails(false));

  const auto now_holds = compare_rows(far_end_prefix, listed, scopes, past_row + below_row);
  EXPECT_TRUE(now_holds.unlisted.empty());
  ASSERT_EQ(now_holds.stale.size(), 1u);
  EXPECT_EQ(now_holds.stale[0], far_end_key(below));
  EXPECT_TRUE(now_holds.fails(true));

  const auto both = compare_rows(far_end_prefix, listed, scopes, below_row);
  EXPECT_EQ(both.unlisted.size(), 1u);
  EXPECT_EQ(both.stale.size(), 1u);
  EXPECT_TRUE(both.fails(true));

  // a garbled key fails whatever scope it names
  for (const std::string key : {"unseen/nokit/many_load_1:cell:rise:20ps:x1/A", "unseen/nokit/many_load_1:cell:up:20ps",
                                "unseen/nokit/many_load_1:cell:rise:20", "many_load_1:cell:rise:20ps",
                                "unseen/nokit/many_load_1::rise:20ps", "unseen/nokit/many_load_1:cell:rise:20ps:"}) {
    const auto garbled = compare_rows(far_end_prefix, listed, scopes, past_row + far_end_prefix + key + "  row\n");
    EXPECT_EQ(garbled.garbled.size(), 1u) << key;
    EXPECT_TRUE(garbled.fails(true)) << key;
  }
  EXPECT_TRUE(row_key_fields("unseen/nokit/many_load_1:cell:fall:1500ps"));
  EXPECT_TRUE(row_key_fields("unseen/nokit/many_load_1:cell:fall:0.5ps"));
}

// One row traced to each part, in both orders, and a row that holds
TEST(Trace, SummaryCountsRowsAndPinsByPart) {
  auto reduction_row = trace_row({traced_pin("x1/A", 1.6, 1.5, 0.4), traced_pin("x2/A", 1.2, 0.9, 0.3)});
  auto receiver_row = trace_row({traced_pin("x1/A", 2.2, 0.3, 2.1)});
  const auto holding = trace_row({traced_pin("x1/A", 0.5, 0.1, 0.4)});
  for (const bool swapped : {false, true}) {
    std::ostringstream out;
    print_trace_summary(swapped ? std::vector<CeffRow>{receiver_row, holding, reduction_row}
                                : std::vector<CeffRow>{reduction_row, holding, receiver_row},
                        out);
    const std::string text = out.str();
    EXPECT_NE(text.find("far-end trace: 2 rows miss on 3 pins; traced to the receiver: 1 rows, 1 pins; traced to the "
                        "reduction: 1 rows, 2 pins\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("worst two-part trace point against the transistor receivers over the traced rows: far delay "
                        "0.0200, far slew 2.1000, wire delay 0.0300"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("worst linear trace point against the transistor receivers over the traced rows: far delay "
                        "0.0400, far slew 4.4000, wire delay 0.0600"),
              std::string::npos)
        << text;
  }
  std::ostringstream none;
  print_trace_summary({holding}, none);
  EXPECT_EQ(none.str(), "far-end trace: 0 rows miss on 0 pins, nothing traced\n");
}

// A traced pin fills the sixteen trace columns in their order, and a row
// with no load pin keeps the header's field count
TEST(Trace, CsvTraceColumns) {
  auto row = trace_row({traced_pin("x1/A", 1.5, 0.2, 1.4)});
  auto& trace = row.pins[0].trace;
  trace.linear.far_delay = 10e-12;
  trace.linear.far_slew = 20e-12;
  trace.linear.wire_delay = 3e-12;
  trace.two_part.far_delay = 11e-12;
  trace.two_part.far_slew = 22e-12;
  trace.two_part.wire_delay = 4e-12;
  auto bare = trace_row({});
  bare.net = "draws/nokit/draw7373_many_load_2";
  const fs::path file = fs::temp_directory_path() / ("loadmodel-trace-" + std::to_string(getpid()) + ".csv");
  write_ceff_csv({row, bare}, "nokit", "typical", file);
  const std::string text = spice::read_text(file);
  fs::remove(file);
  std::istringstream lines(text);
  std::vector<std::string> line(3);
  for (auto& each : line) ASSERT_TRUE(std::getline(lines, each));
  for (const auto& each : line) EXPECT_EQ(std::count(each.begin(), each.end(), ','), std::count(line[0].begin(), line[0].end(), ','));
  const std::string columns = "linear_far_delay_ps,linear_far_slew_ps,linear_wire_delay_ps,two_part_far_delay_ps,two_part_far_slew_ps,"
                              "two_part_wire_delay_ps,reduction_far_delay_part,reduction_far_slew_part,"
                              "reduction_wire_delay_part,receiver_far_delay_part,receiver_far_slew_part,"
                              "receiver_wire_delay_part,linear_far_delay_ratio,linear_far_slew_ratio,linear_wire_delay_ratio,"
                              "trace";
  EXPECT_EQ(line[0].substr(line[0].size() - columns.size()), columns);
  const std::string values = ",10,20,3,11,22,4,0.05,0.2,0.01,0.02,1.4,0.03,0.04,3,0.06,receiver";
  EXPECT_EQ(line[1].substr(line[1].size() - values.size()), values) << line[1];
  EXPECT_EQ(line[2].substr(line[2].size() - 16), std::string(16, ',')) << line[2];
}

TEST(Trace, InstancesTakeTheSlewsOfTheRowsThatMiss) {
  std::vector<CeffRow> rows;
  for (std::size_t s = 0; s < 3; ++s) {
    rows.push_back(trace_row({traced_pin("x1/A", s == 1 ? 0.5 : 1.5, 0.1, 0.2)}));
    rows.back().case_index = 4;
    rows.back().slew_index = s;
  }
  const auto instances = trace_instances(rows);
  ASSERT_EQ(instances.size(), 2u);
  EXPECT_EQ(instances[0].kind, PointKind::linear);
  EXPECT_EQ(instances[1].kind, PointKind::two_part);
  for (const auto& instance : instances) {
    EXPECT_EQ(instance.case_index, 4u);
    EXPECT_EQ(instance.slews, (std::vector<std::size_t>{0, 2}));
  }
}

// A row that misses must carry a trace, and set_traces must find both trace
// points of every modelled pin
TEST(Trace, MissingOrGarbledTraceFails) {
  auto row = trace_row({traced_pin("x1/A", 1.5, 0.1, 0.2)});
  row.pins[0].traced = false;
  EXPECT_THROW(row_trace(row), std::runtime_error);
  EXPECT_THROW(far_end_left_out({row}), std::runtime_error);

  CeffContext context = fixture::linear_context();
  std::vector<CeffRow> rows{row};
  StageFigures figures;
  EXPECT_THROW(set_traces(context, figures, rows), std::runtime_error);
  figures.pins[pin_point_name(0, PointKind::linear, 0, 0)] = {10e-12, 5e-12, 2e-12};
  EXPECT_THROW(set_traces(context, figures, rows), std::runtime_error);
  figures.pins[pin_point_name(0, PointKind::two_part, 0, 0)] = {11e-12, 6e-12, 2e-12};
  set_traces(context, figures, rows);
  EXPECT_TRUE(rows[0].pins[0].traced);

  EXPECT_EQ(pin_point_name(3, PointKind::linear, 1, 2), "k3cs1j2");
  EXPECT_EQ(pin_point_name(3, PointKind::two_part, 1, 2), "k3ts1j2");
  EXPECT_EQ(parse_point_name("k3cs1j2").kind, PointKind::linear);
  EXPECT_EQ(parse_point_name("k3ts1").kind, PointKind::two_part);
  EXPECT_THROW(parse_point_name("k3xs1j2"), std::runtime_error);
  EXPECT_THROW(parse_point_name("k3cs1j"), std::runtime_error);

  spice::PointResult fields{{"far_delay", 10e-12}, {"wire_delay", 1e-12}, {"initial", 0}};
  EXPECT_THROW(pin_times(fields, Edge::rise, vdd, "k3cs1j2", "trace.sp", "trace.log"), std::runtime_error);
}

// ---- hand checks -----------------------------------------------------------
// A chain of resistors from the driver with a load at its end: a port with
// the tree's own capacitance, or a receiver whose capacitance the trace
// points take from the case loads.
rc::Tree chain_tree(bool receiver, double end_capacitance) {
  rc::Tree tree;
  tree.net = "trace";
  const std::vector<double> capacitance = {5e-15, 10e-15, 10e-15, end_capacitance};
  for (std::size_t k = 0; k < capacitance.size(); ++k)
    tree.nodes.push_back({"n" + std::to_string(k), static_cast<int>(k) - 1, k ? 400.0 : 0.0, capacitance[k]});
  tree.driver = {"", "in", "", 0};
  tree.loads = {receiver ? rc::TreePin{"r1", "A", "nokit_receiver", 3} : rc::TreePin{"", "out", "", 3}};
  return tree;
}

CeffContext chain_context(bool receiver, double slew) {
  CeffContext context = fixture::linear_context();
  context.thresholds = Thresholds{};
  context.settings.slews = {slew};
  context.nets.push_back(fixture::both_edges_net(chain_tree(receiver, receiver ? 0.0 : 15e-15), "handcheck/trace", "trace"));
  CeffDriver driver;
  driver.series_ohms = 800;
  context.drivers.push_back(driver);
  for (Edge edge : {Edge::rise, Edge::fall}) context.cases.push_back({0, 0, edge});
  set_reference_loads(context, "reference value, ramp driver");
  return context;
}

fs::path run_root(const std::string& tag) {
  const fs::path root = fs::temp_directory_path() / ("loadmodel-trace-" + tag + "-" + std::to_string(getpid()));
  fs::remove_all(root);
  return root;
}

StageFigures run_points(const CeffContext& context, const std::vector<PointKind>& kinds, const std::string& tag) {
  std::vector<CeffInstance> instances;
  for (std::size_t c = 0; c < context.cases.size(); ++c)
    for (PointKind kind : kinds) instances.push_back({c, kind, {0}, {}});
  const fs::path root = run_root(tag);
  std::ostringstream progress;
  const auto figures = run_stage(context, spice::Pool(root), instances, "trace", "hand check", progress);
  fs::remove_all(root);
  return figures;
}

void expect_same(const PinTimes& a, const PinTimes& b, const std::string& where) {
  EXPECT_NEAR(a.far_delay, b.far_delay, 0.01e-12) << where;
  EXPECT_NEAR(a.wire_delay, b.wire_delay, 0.01e-12) << where;
  EXPECT_NEAR(a.far_slew, b.far_slew, 0.01e-12) << where;
}

// With ports for loads, the linear point holds exactly the reference's tree.
TEST(TraceHand, PortLoadsGiveTheReferenceAtTheLinearPoint) {
  const auto context = chain_context(false, 50e-12);
  const auto figures = run_points(context, {PointKind::full, PointKind::linear}, "ports");
  for (std::size_t c = 0; c < context.cases.size(); ++c) {
    const auto& full = figures.pin(pin_point_name(c, PointKind::full, 0, 0));
    expect_same(figures.pin(pin_point_name(c, PointKind::linear, 0, 0)), full, "case " + std::to_string(c));
    EXPECT_GT(full.far_delay, 5e-12);
  }
}

// A receiver net whose linear capacitance differs with the edge and the
// slew, beside a net of ports for each edge and slew that holds the same
// capacitance in its tree. Each linear point must match the port net of its
// own edge and slew, so a value taken from another case or slew fails. The
// two-part point carries a second part at the second slew only.
TEST(TraceHand, EachPointTakesItsOwnCaseAndSlew) {
  const double values[2][2] = {{10e-15, 20e-15}, {30e-15, 40e-15}};   // edge, slew
  const Edge edges[2] = {Edge::rise, Edge::fall};
  CeffContext context = fixture::linear_context();
  context.thresholds = Thresholds{};
  context.settings.slews = {50e-12, 100e-12};
  context.settings.deck_instances = 24;
  context.nets.push_back(fixture::both_edges_net(chain_tree(true, 0.0), "handcheck/receiver", "trace"));
  for (std::size_t e = 0; e < 2; ++e)
    for (std::size_t s = 0; s < 2; ++s)
      context.nets.push_back(fixture::both_edges_net(chain_tree(false, values[e][s]),
                                                     "handcheck/port" + std::to_string(2 * e + s), "trace"));
  CeffDriver driver;
  driver.series_ohms = 800;
  context.drivers.push_back(driver);
  for (std::size_t e = 0; e < 2; ++e) context.cases.push_back({0, 0, edges[e]});
  for (std::size_t e = 0; e < 2; ++e)
    for (std::size_t s = 0; s < 2; ++s) context.cases.push_back({1 + 2 * e + s, 0, edges[e]});
  set_reference_loads(context, "reference value, ramp driver");
  for (std::size_t e = 0; e < 2; ++e) {
    for (std::size_t s = 0; s < 2; ++s) context.loads[e].at_slew[s].pin_capacitance = {values[e][s]};
    context.loads[e].pin_late = {{0.0}, {values[e][1]}};
  }

  std::vector<CeffInstance> instances;
  for (std::size_t c = 0; c < 2; ++c) {
    instances.push_back({c, PointKind::linear, {0, 1}, {}});
    instances.push_back({c, PointKind::two_part, {0, 1}, {}});
  }
  for (std::size_t c = 2; c < context.cases.size(); ++c) instances.push_back({c, PointKind::full, {0, 1}, {}});
  const fs::path root = run_root("indexing");
  std::ostringstream progress;
  const auto figures = run_stage(context, spice::Pool(root), instances, "trace", "hand check", progress);
  fs::remove_all(root);

  for (std::size_t e = 0; e < 2; ++e)
    for (std::size_t s = 0; s < 2; ++s) {
      const std::string where = edge_name(edges[e]) + " at slew " + std::to_string(s);
      const auto& linear = figures.pin(pin_point_name(e, PointKind::linear, s, 0));
      expect_same(linear, figures.pin(pin_point_name(2 + 2 * e + s, PointKind::full, s, 0)), where);
      const auto& other = figures.pin(pin_point_name(2 + 2 * e + (1 - s), PointKind::full, s, 0));
      EXPECT_GT(std::fabs(linear.far_delay - other.far_delay), 0.1e-12) << where;
      const auto& two_part = figures.pin(pin_point_name(e, PointKind::two_part, s, 0));
      if (s == 0)
        expect_same(two_part, linear, where);
      else
        EXPECT_GT(two_part.far_slew, 1.1 * linear.far_slew) << where;
    }
}

// receiver_capacitance2 equal to receiver_capacitance1 leaves the two-part
// point on the linear one; twice it slows the far slew on both edges.
TEST(TraceHand, TwoPartWithEqualTablesIsTheLinearPointAndTwiceIsSlower) {
  auto context = chain_context(true, 50e-12);
  const double first = 15e-15;
  for (auto& loads : context.loads) {
    loads.at_slew[0].pin_capacitance = {first};
    loads.pin_late = {{0.0}};
  }
  const auto equal = run_points(context, {PointKind::linear, PointKind::two_part}, "equal");
  for (std::size_t c = 0; c < context.cases.size(); ++c)
    expect_same(equal.pin(pin_point_name(c, PointKind::two_part, 0, 0)), equal.pin(pin_point_name(c, PointKind::linear, 0, 0)),
                "case " + std::to_string(c));

  for (auto& loads : context.loads) loads.pin_late = {{first}};
  const auto doubled = run_points(context, {PointKind::linear, PointKind::two_part}, "doubled");
  for (std::size_t c = 0; c < context.cases.size(); ++c) {
    const auto& linear = doubled.pin(pin_point_name(c, PointKind::linear, 0, 0));
    const auto& two_part = doubled.pin(pin_point_name(c, PointKind::two_part, 0, 0));
    EXPECT_GT(two_part.far_slew, 1.2 * linear.far_slew) << "case " << c;
    EXPECT_LT(two_part.far_slew, 2.0 * linear.far_slew) << "case " << c << ": the second part acts from 50% on only";
  }
}

// A measured miss of a hand check stands on the pending list by name. The
// check fails when the miss is not listed, and when a listed one holds.
bool listed_miss(const std::string& test) {
  const auto keys = pending_keys("loadmodel:test:", spice::read_text(source_root() / "signoff" / "pending"));
  return keys.count("loadmodel:test:" + test) > 0;
}

// The second part must not move the pin's own 50% crossing.
TEST(TraceHand, DoubledSecondPartKeepsTheHalfCrossing) {
  auto context = chain_context(true, 50e-12);
  for (auto& loads : context.loads) {
    loads.at_slew[0].pin_capacitance = {15e-15};
    loads.pin_late = {{15e-15}};
  }
  const auto figures = run_points(context, {PointKind::linear, PointKind::two_part}, "half");
  double shift = 0;
  for (std::size_t c = 0; c < context.cases.size(); ++c)
    shift = std::max(shift, std::fabs(figures.pin(pin_point_name(c, PointKind::two_part, 0, 0)).far_delay -
                                      figures.pin(pin_point_name(c, PointKind::linear, 0, 0)).far_delay));
  const bool holds = shift <= 0.01e-12;
  EXPECT_NE(holds, listed_miss("TraceHand.DoubledSecondPartKeepsTheHalfCrossing"))
      << "far delay moved by " << shift * 1e12 << " ps against a limit of 0.01 ps";
}

// The element alone behind R from an ideal step: C1 up to the 50% crossing,
// then C2, so R C1 ln 2 to 50% and R C2 ln 2.5 from 50% to 80%.
TEST(TraceHand, TwoPartElementThroughOneResistor) {
  const double ohms = 1000, first = 10e-15, second = 20e-15, start = 1e-12;
  const spice::DeckTemplate hand(source_root() / "tests" / "cases" / "trace" / "two_part_element.sp");
  const spice::DeckTemplate ceff(source_root() / "decks" / "ceff.sp");
  const spice::DeckTemplate tree(source_root() / "decks" / "full_tree.sp");
  const auto setup = fixture::linear_context().setup;
  std::vector<spice::Job> jobs;
  for (const bool rising : {true, false}) {
    const std::string element =
        tree.fragment("linear_receiver", {{"name", "xr"}, {"node", "pin"}, {"value", characterise::spice_number(first)}}) +
        ceff.fragment("late", {{"name", "xr"},
                               {"far", "pin"},
                               {"extra", characterise::spice_number((second - first) * 1e15)},
                               {"direction", rising ? "1" : "-1"},
                               {"half", characterise::spice_number(0.5 * vdd)}});
    const std::string deck = hand.deck({{"from", rising ? "0" : characterise::spice_number(vdd)},
                                        {"to", rising ? characterise::spice_number(vdd) : "0"},
                                        {"at", characterise::spice_number(start)},
                                        {"after", characterise::spice_number(start + 1e-15)},
                                        {"ohms", characterise::spice_number(ohms)},
                                        {"element", element},
                                        {"step", "0.01p"},
                                        {"stop", "150p"},
                                        {"half", characterise::spice_number(0.5 * vdd)},
                                        {"far", characterise::spice_number((rising ? 0.8 : 0.2) * vdd)},
                                        {"edge", rising ? "rise" : "fall"}});
    jobs.push_back(characterise::make_job(setup, rising ? "two-part-rise" : "two-part-fall", deck, {"step"}));
  }
  const fs::path root = run_root("element");
  const auto results = spice::Pool(root).run(jobs);
  fs::remove_all(root);
  ASSERT_EQ(results.size(), 2u);
  for (const auto& result : results) {
    const auto& fields = result.points.at("step");
    EXPECT_NEAR((fields.at("half") - start) / (ohms * first * std::log(2.0)), 1.0, 0.01) << result.deck_path;
    EXPECT_NEAR((fields.at("far") - fields.at("half")) / (ohms * second * std::log(2.5)), 1.0, 0.01) << result.deck_path;
  }
}

// The pass on a net of ports: a pin made to miss is traced, its receiver
// part is nil and its reduction part is the model point against the tree.
TEST(TraceHand, PassTracesARowMadeToMiss) {
  const auto context = chain_context(false, 50e-12);
  const fs::path root = run_root("pass");
  std::ostringstream progress;
  const spice::Pool pool(root);
  auto rows = run_ceff(context, pool, progress);
  ASSERT_EQ(rows.size(), 2u);
  for (const auto& row : rows) EXPECT_FALSE(row.pins.at(0).traced) << row.edge;

  const auto measured = rows[1].pins[0];
  rows[1].pins[0].far_slew_ratio = 1.5;
  run_trace(context, pool, rows, progress);
  fs::remove_all(root);
  EXPECT_FALSE(rows[0].pins[0].traced);
  const auto& pin = rows[1].pins[0];
  ASSERT_TRUE(pin.traced);
  EXPECT_LT(pin.trace.receiver.worst(), 0.005);
  EXPECT_NEAR(pin.trace.reduction.far_delay, measured.far_delay_ratio, 0.005);
  EXPECT_NEAR(pin.trace.reduction.far_slew, measured.far_slew_ratio, 0.005);
  EXPECT_NEAR(pin.trace.reduction.wire_delay, measured.wire_delay_ratio, 0.005);
  expect_same(pin.trace.linear, pin.full, "linear point against the tree");
  expect_same(pin.trace.two_part, pin.full, "two-part point against the tree");
  EXPECT_LT(pin.trace.linear_ratio.worst(), 0.005);
}

}  // namespace
}  // namespace loadmodel::nets

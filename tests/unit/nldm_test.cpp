// ----------------------------------------------------------------------------
// nldm_test.cpp  NLDM point figures, thresholds and decks
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>
#include <string>

#include "characterise/nldm.h"
#include "source_root.h"
#include "three_state_cells.h"

namespace loadmodel::characterise {
namespace {

using fixture::disable_arc;
using fixture::enable_arc;
using fixture::rail_kit;
using fixture::tribuf_cell;

Cell test_cell() {
  Cell cell;
  cell.name = "testcell";
  cell.output = "Y";
  cell.ports = {"A", "B", "VDD", "VSS", "Y"};
  cell.inputs = {"A", "B"};
  return cell;
}

Arc make_arc(const std::string& from, const std::string& sense, const std::map<std::string, int>& side = {}) {
  Arc arc;
  arc.from = from;
  arc.sense = sense;
  arc.side = side;
  return arc;
}

spice::PointResult fields(double d1, double s1, double d2, double s2, double v1, double v2) {
  return {{"d1", d1}, {"s1", s1}, {"d2", d2}, {"s2", s2}, {"v1", v1}, {"v2", v2}};
}

// ---- edge mapping ----------------------------------------------------------
// The first edge is a rising input. A positive arc then gives cell_rise, a
// negative one cell_fall; unequal values in both orders catch a swap.
TEST(PointFigures, PositiveArcInBothOrders) {
  const Cell cell = test_cell();
  const ArcTarget arc{&cell, make_arc("A", "positive_unate")};
  auto figures = point_figures(arc, {}, 1.2, fields(10e-12, 20e-12, 30e-12, 40e-12, 1.2, 0), "r0", "log");
  EXPECT_EQ(figures.cell_rise, 10e-12);
  EXPECT_EQ(figures.rise_transition, 20e-12);
  EXPECT_EQ(figures.cell_fall, 30e-12);
  EXPECT_EQ(figures.fall_transition, 40e-12);

  figures = point_figures(arc, {}, 1.2, fields(30e-12, 40e-12, 10e-12, 20e-12, 1.2, 0), "r0", "log");
  EXPECT_EQ(figures.cell_rise, 30e-12);
  EXPECT_EQ(figures.cell_fall, 10e-12);
}

TEST(PointFigures, NegativeArcInBothOrders) {
  const Cell cell = test_cell();
  const ArcTarget arc{&cell, make_arc("A", "negative_unate", {{"B", 1}})};
  auto figures = point_figures(arc, {}, 1.2, fields(10e-12, 20e-12, 30e-12, 40e-12, 0, 1.2), "r0", "log");
  EXPECT_EQ(figures.cell_fall, 10e-12);
  EXPECT_EQ(figures.fall_transition, 20e-12);
  EXPECT_EQ(figures.cell_rise, 30e-12);
  EXPECT_EQ(figures.rise_transition, 40e-12);

  figures = point_figures(arc, {}, 1.2, fields(30e-12, 40e-12, 10e-12, 20e-12, 0, 1.2), "r0", "log");
  EXPECT_EQ(figures.cell_fall, 30e-12);
  EXPECT_EQ(figures.cell_rise, 10e-12);
}

// ---- settle check ----------------------------------------------------------
// 1% of 1.2 V is 12 mV.
TEST(PointFigures, SettleLimitOnBothSides) {
  const Cell cell = test_cell();
  const ArcTarget arc{&cell, make_arc("A", "positive_unate")};
  EXPECT_NO_THROW(point_figures(arc, {}, 1.2, fields(1e-11, 1e-11, 1e-11, 1e-11, 1.2 - 0.0119, 0.0119), "r0", "log"));
  EXPECT_THROW(point_figures(arc, {}, 1.2, fields(1e-11, 1e-11, 1e-11, 1e-11, 1.2 - 0.0121, 0), "r0", "log"),
               std::runtime_error);
  EXPECT_THROW(point_figures(arc, {}, 1.2, fields(1e-11, 1e-11, 1e-11, 1e-11, 1.2, 0.0121), "r0", "log"),
               std::runtime_error);
}

TEST(PointFigures, MissingOrBadFiguresFail) {
  const Cell cell = test_cell();
  const ArcTarget arc{&cell, make_arc("A", "positive_unate")};
  auto missing = fields(1e-11, 1e-11, 1e-11, 1e-11, 1.2, 0);
  missing.erase("s2");
  EXPECT_THROW(point_figures(arc, {}, 1.2, missing, "r0", "log"), std::runtime_error);
  EXPECT_THROW(point_figures(arc, {}, 1.2, fields(1e-11, -1e-12, 1e-11, 1e-11, 1.2, 0), "r0", "log"),
               std::runtime_error);
}

// ---- thresholds ------------------------------------------------------------
TEST(Thresholds, RampFromSlewThresholdsAndDerate) {
  liberty::KitHeader header;
  header.input_threshold_pct_rise = header.input_threshold_pct_fall = 50;
  header.output_threshold_pct_rise = header.output_threshold_pct_fall = 50;
  header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 20;
  header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 80;
  header.slew_derate_from_library = 1;
  EXPECT_DOUBLE_EQ(Thresholds::from_header(header).full_ramp(0.6e-9), 1e-9);

  // 10% to 90% thresholds with a derate of 0.5: 1 ns of table slew is 0.5 ns
  // between the thresholds, over 0.8 of the swing.
  header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 10;
  header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 90;
  header.slew_derate_from_library = 0.5;
  EXPECT_DOUBLE_EQ(Thresholds::from_header(header).full_ramp(1e-9), 0.625e-9);

  header.slew_derate_from_library = 0;
  EXPECT_THROW(Thresholds::from_header(header), std::runtime_error);
}

// ---- decks -----------------------------------------------------------------
// Default thresholds: a 1.5 ns slew is a 2.5 ns ramp. Slope 10 ps per fF.
// A gate's step follows a tenth of the ramp (250 ps / 25 = 10 ps), a
// sequential point's its output edge alone (the 50 ps least, 2 ps), and a
// load of 20 fF (200 ps) lifts them to 8 ps and 10 ps. The window is the
// same for both: 2.5 ns + 6 x (5 ps + 30 ps) + 300 ps.
TEST(SizedRequest, SequentialStepFollowsTheOutputEdgeOnly) {
  const Thresholds thresholds;
  const double slope = 10e-12 / 1e-15;
  const auto gate = sized_request(3, 1.5e-9, 0.5e-15, slope, 5e-12, false, thresholds);
  const auto flop = sized_request(3, 1.5e-9, 0.5e-15, slope, 50e-12, true, thresholds);
  EXPECT_EQ(gate.arc, 3u);
  EXPECT_NEAR(gate.step, 10e-12, 1e-18);
  EXPECT_NEAR(flop.step, 2e-12, 1e-18);
  EXPECT_EQ(gate.window, flop.window);
  EXPECT_NEAR(flop.window, 3.01e-9, 1e-16);

  EXPECT_NEAR(sized_request(0, 1.5e-9, 20e-15, slope, 50e-12, true, thresholds).step, 8e-12, 1e-18);
  EXPECT_NEAR(sized_request(0, 1.5e-9, 20e-15, slope, 5e-12, false, thresholds).step, 10e-12, 1e-18);
  EXPECT_NEAR(sized_request(0, 5e-12, 0.5e-15, slope, 50e-12, true, thresholds).step, 2e-12, 1e-18);
}

TEST(NldmJobs, TransientsAlternateBetweenParts) {
  const Cell cell = test_cell();
  const Kit kit = rail_kit();
  const std::vector<ArcTarget> arcs = {{&cell, make_arc("A", "negative_unate", {{"B", 1}})},
                                       {&cell, make_arc("B", "negative_unate", {{"A", 1}})}};
  const std::vector<PointRequest> requests = {{0, 5e-12, 1e-15, 1e-9, 1e-12},
                                              {0, 5e-12, 2e-15, 1e-9, 1e-12},
                                              {0, 1e-9, 1e-15, 3e-9, 1e-11},
                                              {1, 5e-12, 1e-15, 1e-9, 1e-12}};
  const DeckSetup setup = fixture::plain_setup("handcheck", 1.2);

  const auto jobs = nldm_jobs(setup, kit, {}, arcs, requests, "r0", 2);
  ASSERT_EQ(jobs.size(), 2u);
  EXPECT_EQ(jobs[0].points, (std::vector<std::string>{"r0", "r3", "r2"}));
  EXPECT_EQ(jobs[1].points, (std::vector<std::string>{"r1"}));
  EXPECT_NE(jobs[0].deck.find("x0 in0 vdd vdd vss out0 testcell"), std::string::npos);
  EXPECT_NE(jobs[0].deck.find("x1 vdd in1 vdd vss out1 testcell"), std::string::npos);
  EXPECT_NE(jobs[1].deck.find("alter @vin1[pwl] = [ 0 0 1 0 2 0 3 0 4 0 ]"), std::string::npos);
  EXPECT_EQ(jobs[0].deck.rfind("* loadmodel NLDM r0: handcheck plain part 0\n", 0), 0u);

  const std::vector<PointRequest> stray = {{2, 5e-12, 1e-15, 1e-9, 1e-12}};
  EXPECT_THROW(nldm_jobs(setup, kit, {}, arcs, stray, "r0", 2), std::runtime_error);
}

// Default thresholds at 1.2 V: 0.6 V for delays, 0.24 V and 0.96 V for slews.
TEST(NldmJobs, OneTransientInFull) {
  const Cell cell = test_cell();
  const Kit kit = rail_kit();
  const std::vector<ArcTarget> arcs = {{&cell, make_arc("A", "negative_unate", {{"B", 1}})},
                                       {&cell, make_arc("B", "positive_unate", {{"A", 0}})}};
  const std::vector<PointRequest> requests = {{0, 0.6e-9, 2e-15, 1e-9, 1e-12}, {1, 0.6e-9, 3e-15, 2e-9, 2e-12}};
  const DeckSetup setup = fixture::plain_setup("handcheck", 1.2);

  const auto jobs = nldm_jobs(setup, kit, {}, arcs, requests, "r0", 1);
  ASSERT_EQ(jobs.size(), 1u);
  EXPECT_NE(jobs[0].deck.find("* testcell/B to Y\n"
                              "vin1 in1 0 pwl(0 0 1 0 2 0 3 0 4 0)\n"
                              "x1 vss in1 vdd vss out1 testcell\n"
                              "cload1 out1 0 1e-15\n"
                              ".save v(in1) v(out1)\n\n"),
            std::string::npos);
  EXPECT_NE(jobs[0].deck.find("set noaskquit\n"
                              "alter cload0 = 2e-15\n"
                              "alter @vin0[pwl] = [ 0 0 5e-11 0 1.05e-09 1.2 1.05e-09 1.2 2.05e-09 0 ]\n"
                              "alter cload1 = 3e-15\n"
                              "alter @vin1[pwl] = [ 0 0 5e-11 0 1.05e-09 1.2 2.05e-09 1.2 3.05e-09 0 ]\n"
                              "tran 1e-12 4.052e-09 0 1e-12\n"
                              "meas tran a0_d1 trig v(in0) val=0.6 rise=1 targ v(out0) val=0.6 fall=1\n"
                              "meas tran a0_s1 trig v(out0) val=0.96 fall=1 targ v(out0) val=0.24 fall=1\n"
                              "meas tran a0_d2 trig v(in0) val=0.6 fall=1 targ v(out0) val=0.6 rise=1\n"
                              "meas tran a0_s2 trig v(out0) val=0.24 rise=1 targ v(out0) val=0.96 rise=1\n"
                              "meas tran a0_v1 find v(out0) at=1.05e-09\n"
                              "meas tran a0_v2 find v(out0) at=2.05e-09\n"
                              "echo RESULT point=r0 d1=$&a0_d1 s1=$&a0_s1 d2=$&a0_d2 s2=$&a0_s2 v1=$&a0_v1 v2=$&a0_v2\n"
                              "meas tran a1_d1 trig v(in1) val=0.6 rise=1 targ v(out1) val=0.6 rise=1\n"
                              "meas tran a1_s1 trig v(out1) val=0.24 rise=1 targ v(out1) val=0.96 rise=1\n"
                              "meas tran a1_d2 trig v(in1) val=0.6 fall=1 targ v(out1) val=0.6 fall=1\n"
                              "meas tran a1_s2 trig v(out1) val=0.96 fall=1 targ v(out1) val=0.24 fall=1\n"
                              "meas tran a1_v1 find v(out1) at=2.05e-09\n"
                              "meas tran a1_v2 find v(out1) at=4.05e-09\n"
                              "echo RESULT point=r1 d1=$&a1_d1 s1=$&a1_s1 d2=$&a1_d2 s2=$&a1_s2 v1=$&a1_v1 v2=$&a1_v2\n"
                              "destroy all\n\n"
                              ".endc\n"),
            std::string::npos);
}

TEST(NldmJobs, UnknownSenseOrLooseInputFails) {
  const Cell cell = test_cell();
  const Kit kit = rail_kit();
  DeckSetup setup;
  setup.decks = source_root() / "decks";
  const std::vector<PointRequest> requests = {{0, 5e-12, 1e-15, 1e-9, 1e-12}};

  const std::vector<ArcTarget> unknown = {{&cell, make_arc("A", "non_unate", {{"B", 1}})}};
  EXPECT_THROW(nldm_jobs(setup, kit, {}, unknown, requests, "r0", 1), std::runtime_error);
  const std::vector<ArcTarget> loose = {{&cell, make_arc("A", "negative_unate")}};
  EXPECT_THROW(nldm_jobs(setup, kit, {}, loose, requests, "r0", 1), std::runtime_error);
}

// ---- instances -------------------------------------------------------------
TEST(ArcInstances, OnePerSideStateOfACombinationalArc) {
  const Cell cell = test_cell();
  Arc sided = make_arc("A", "positive_unate", {{"B", 0}});
  sided.sides = {{{"B", 0}}, {{"B", 1}}};
  const std::vector<ArcTarget> arcs = {{&cell, make_arc("B", "negative_unate", {{"A", 1}})}, {&cell, sided}};

  const auto instances = arc_instances(arcs);
  ASSERT_EQ(instances.size(), 3u);
  EXPECT_EQ(instances[0].arc, 0u);
  EXPECT_EQ(instances[0].state, 0u);
  EXPECT_EQ(instances[0].side, (SideState{{"A", 1}}));
  for (std::size_t j = 0; j < 2; ++j) {
    EXPECT_EQ(instances[1 + j].arc, 1u);
    EXPECT_EQ(instances[1 + j].state, j);
    EXPECT_EQ(instances[1 + j].side, sided.sides[j]);
    EXPECT_EQ(instances[1 + j].edges, InstanceEdges::both);
  }
}

TEST(ArcInstances, EnableArcGivesARiseAndAFallInstance) {
  const Cell cell = tribuf_cell();
  const auto instances = arc_instances({{&cell, enable_arc()}});
  ASSERT_EQ(instances.size(), 2u);
  EXPECT_EQ(instances[0].state, 0u);
  EXPECT_EQ(instances[0].edges, InstanceEdges::rise);
  EXPECT_EQ(instances[0].side, (SideState{{"A", 1}}));
  EXPECT_EQ(instances[1].state, 1u);
  EXPECT_EQ(instances[1].edges, InstanceEdges::fall);
  EXPECT_EQ(instances[1].side, (SideState{{"A", 0}}));
}

TEST(ArcInstances, DisableArcFails) {
  const Cell cell = tribuf_cell();
  EXPECT_THROW(arc_instances({{&cell, enable_arc()}, {&cell, disable_arc()}}), std::runtime_error);
}

TEST(ArcInstances, PointNameCarriesTheStatePastZero) {
  EXPECT_EQ(instance_point(3, 0), "r3");
  EXPECT_EQ(instance_point(3, 1), "r3s1");
  EXPECT_EQ(instance_point(3, 2), "r3s2");
  EXPECT_EQ(instance_point(12, 0), "r12");
}

// ---- enable decks ----------------------------------------------------------
// Thresholds that all differ, so a level of the wrong edge shows. At 1.2 V the
// enable pin's input_fall is 0.72 V, output_rise 0.54 V, output_fall 0.66 V,
// the rising slew 0.12 V to 1.08 V and the falling slew 1.02 V to 0.18 V.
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

DeckSetup enable_setup() { return fixture::plain_setup("sky130A", 1.2); }

// A slew of 0.8 ns over 10% to 90% is a 1 ns ramp from 50 ps.
TEST(NldmJobs, EnableArcInFull) {
  const Cell cell = tribuf_cell();
  const std::vector<ArcTarget> arcs = {{&cell, enable_arc()}};
  const std::vector<PointRequest> requests = {{0, 0.8e-9, 2e-15, 1.5e-9, 1e-12}};
  const auto jobs = nldm_jobs(enable_setup(), rail_kit(), uneven_thresholds(), arcs, requests, "r0", 1);
  ASSERT_EQ(jobs.size(), 1u);
  EXPECT_EQ(jobs[0].points, (std::vector<std::string>{"r0", "r0s1"}));
  const std::string& deck = jobs[0].deck;
  EXPECT_NE(deck.find("* tribuf/TE_B to Z, enabled rising from the other rail\n"
                      "vin0 in0 0 pwl(0 1.2 1 1.2 2 1.2)\n"
                      "x0 vdd in0 vdd vss out0 tribuf\n"
                      "cload0 out0 0 1e-15\n"
                      ".ic v(out0)=0\n"
                      ".save v(in0) v(out0)\n\n"
                      "* tribuf/TE_B to Z, enabled falling from the other rail\n"
                      "vin0s1 in0s1 0 pwl(0 1.2 1 1.2 2 1.2)\n"
                      "x0s1 vss in0s1 vdd vss out0s1 tribuf\n"
                      "cload0s1 out0s1 0 1e-15\n"
                      ".ic v(out0s1)=1.2\n"
                      ".save v(in0s1) v(out0s1)\n\n"),
            std::string::npos);
  EXPECT_NE(deck.find("set noaskquit\n"
                      "alter cload0 = 2e-15\n"
                      "alter @vin0[pwl] = [ 0 1.2 5e-11 1.2 1.05e-09 0 ]\n"
                      "alter cload0s1 = 2e-15\n"
                      "alter @vin0s1[pwl] = [ 0 1.2 5e-11 1.2 1.05e-09 0 ]\n"
                      "tran 1e-12 1.552e-09 0 1e-12\n"
                      "meas tran a0_d trig v(in0) val=0.72 fall=1 targ v(out0) val=0.54 rise=1\n"
                      "meas tran a0_s trig v(out0) val=0.12 rise=1 targ v(out0) val=1.08 rise=1\n"
                      "meas tran a0_v find v(out0) at=1.55e-09\n"
                      "echo RESULT point=r0 d=$&a0_d s=$&a0_s v=$&a0_v\n"
                      "meas tran a0s1_d trig v(in0s1) val=0.72 fall=1 targ v(out0s1) val=0.66 fall=1\n"
                      "meas tran a0s1_s trig v(out0s1) val=1.02 fall=1 targ v(out0s1) val=0.18 fall=1\n"
                      "meas tran a0s1_v find v(out0s1) at=1.55e-09\n"
                      "echo RESULT point=r0s1 d=$&a0s1_d s=$&a0s1_s v=$&a0s1_v\n"
                      "destroy all\n\n"
                      ".endc\n"),
            std::string::npos);
}

// An enable arc with no request left holds its pin at vdd, the output off.
TEST(NldmJobs, IdleEnableArcStaysOff) {
  const Cell cell = tribuf_cell();
  const Cell nand = test_cell();
  const std::vector<ArcTarget> arcs = {{&nand, make_arc("A", "negative_unate", {{"B", 1}})}, {&cell, enable_arc()}};
  const std::vector<PointRequest> requests = {{0, 5e-12, 1e-15, 1e-9, 1e-12},
                                              {0, 5e-12, 2e-15, 1e-9, 1e-12},
                                              {1, 5e-12, 1e-15, 1e-9, 1e-12}};
  const auto jobs = nldm_jobs(enable_setup(), rail_kit(), {}, arcs, requests, "r0", 2);
  ASSERT_EQ(jobs.size(), 2u);
  EXPECT_EQ(jobs[0].points, (std::vector<std::string>{"r0", "r2", "r2s1"}));
  EXPECT_EQ(jobs[1].points, (std::vector<std::string>{"r1"}));
  EXPECT_NE(jobs[1].deck.find("alter @vin1[pwl] = [ 0 1.2 1 1.2 2 1.2 ]\n"
                              "alter @vin1s1[pwl] = [ 0 1.2 1 1.2 2 1.2 ]\n"),
            std::string::npos);
  EXPECT_EQ(jobs[1].deck.find("a1_d"), std::string::npos);
}

// ---- enable figures --------------------------------------------------------
spice::PointResult enable_fields(double d, double s, double v) { return {{"d", d}, {"s", s}, {"v", v}}; }

// 1% of 1.2 V is 12 mV.
TEST(EnableFigures, SettleLimitOnEachEdge) {
  const Cell cell = tribuf_cell();
  const ArcTarget arc{&cell, enable_arc()};
  EXPECT_NO_THROW(enable_figures(arc, true, {}, 1.2, enable_fields(3e-11, 4e-11, 1.2 - 0.0119), "r0", "log"));
  EXPECT_NO_THROW(enable_figures(arc, true, {}, 1.2, enable_fields(3e-11, 4e-11, 1.2 + 0.0119), "r0", "log"));
  EXPECT_THROW(enable_figures(arc, true, {}, 1.2, enable_fields(3e-11, 4e-11, 1.2 - 0.0121), "r0", "log"), std::runtime_error);
  EXPECT_THROW(enable_figures(arc, true, {}, 1.2, enable_fields(3e-11, 4e-11, 1.2 + 0.0121), "r0", "log"), std::runtime_error);

  EXPECT_NO_THROW(enable_figures(arc, false, {}, 1.2, enable_fields(3e-11, 4e-11, 0.0119), "r0s1", "log"));
  EXPECT_NO_THROW(enable_figures(arc, false, {}, 1.2, enable_fields(3e-11, 4e-11, -0.0119), "r0s1", "log"));
  EXPECT_THROW(enable_figures(arc, false, {}, 1.2, enable_fields(3e-11, 4e-11, 0.0121), "r0s1", "log"), std::runtime_error);
  EXPECT_THROW(enable_figures(arc, false, {}, 1.2, enable_fields(3e-11, 4e-11, -0.0121), "r0s1", "log"), std::runtime_error);

  // each edge judged against its own rail
  EXPECT_THROW(enable_figures(arc, true, {}, 1.2, enable_fields(3e-11, 4e-11, 0), "r0", "log"), std::runtime_error);
  EXPECT_THROW(enable_figures(arc, false, {}, 1.2, enable_fields(3e-11, 4e-11, 1.2), "r0s1", "log"), std::runtime_error);
}

TEST(EnableFigures, DelayAndDeratedTransition) {
  const Cell cell = tribuf_cell();
  const ArcTarget arc{&cell, enable_arc()};
  Thresholds thresholds;
  thresholds.derate = 0.5;
  const auto [delay, transition] = enable_figures(arc, false, thresholds, 1.2, enable_fields(30e-12, 40e-12, 0), "r0s1", "log");
  EXPECT_EQ(delay, 30e-12);
  EXPECT_DOUBLE_EQ(transition, 80e-12);

  EXPECT_THROW(enable_figures(arc, true, {}, 1.2, enable_fields(30e-12, 0, 1.2), "r0", "log"), std::runtime_error);
  EXPECT_THROW(enable_figures(arc, true, {}, 1.2, enable_fields(30e-12, -1e-12, 1.2), "r0", "log"), std::runtime_error);
}

TEST(EnableFigures, MissingFieldFails) {
  const Cell cell = tribuf_cell();
  const ArcTarget arc{&cell, enable_arc()};
  for (const char* name : {"d", "s", "v"}) {
    auto fields = enable_fields(30e-12, 40e-12, 1.2);
    fields.erase(name);
    EXPECT_THROW(enable_figures(arc, true, {}, 1.2, fields, "r0", "log"), std::runtime_error) << name;
  }
}

TEST(EnableFigures, GarbledFieldFails) {
  const Cell cell = tribuf_cell();
  const ArcTarget arc{&cell, enable_arc()};
  for (const char* name : {"d", "s", "v"}) {
    auto fields = enable_fields(30e-12, 40e-12, 1.2);
    fields[name] = std::nan("");
    EXPECT_THROW(enable_figures(arc, true, {}, 1.2, fields, "r0", "log"), std::runtime_error) << name;
  }
}

// ---- slowest state ---------------------------------------------------------
// The slower state of each edge brings its own transition, here the smaller
// one of the two, so taking the larger transition would show.
TEST(SlowestState, EachEdgeTakesItsSlowerStateInBothOrders) {
  const ArcFigures first{10e-12, 40e-12, 7e-12, 2e-12};
  const ArcFigures second{30e-12, 20e-12, 3e-12, 8e-12};
  for (const auto& states : {std::vector<ArcFigures>{first, second}, std::vector<ArcFigures>{second, first}}) {
    const ArcFigures slowest = slowest_state(states);
    EXPECT_EQ(slowest.cell_rise, 30e-12);
    EXPECT_EQ(slowest.rise_transition, 3e-12);
    EXPECT_EQ(slowest.cell_fall, 40e-12);
    EXPECT_EQ(slowest.fall_transition, 2e-12);
  }
}

TEST(SlowestState, EmptyListFails) { EXPECT_THROW(slowest_state({}), std::runtime_error); }

// ---- request figures -------------------------------------------------------
using PointMap = std::map<std::string, std::pair<spice::PointResult, std::string>>;

TEST(RequestFigures, EnableArcMergesItsRiseAndFallInstances) {
  const Cell cell = tribuf_cell();
  const std::vector<ArcTarget> arcs = {{&cell, enable_arc()}};
  const PointMap points = {{"r2", {enable_fields(30e-12, 40e-12, 1.2), "log"}},
                           {"r2s1", {enable_fields(50e-12, 60e-12, 0), "log"}}};
  const ArcFigures figures = request_figures(arcs, arc_instances(arcs), 0, 2, {}, 1.2, points);
  EXPECT_EQ(figures.cell_rise, 30e-12);
  EXPECT_EQ(figures.rise_transition, 40e-12);
  EXPECT_EQ(figures.cell_fall, 50e-12);
  EXPECT_EQ(figures.fall_transition, 60e-12);
}

TEST(RequestFigures, CombinationalArcTakesItsSlowestState) {
  const Cell cell = test_cell();
  Arc sided = make_arc("A", "positive_unate", {{"B", 0}});
  sided.sides = {{{"B", 0}}, {{"B", 1}}};
  const std::vector<ArcTarget> arcs = {{&cell, sided}};
  const PointMap points = {{"r1", {fields(10e-12, 20e-12, 40e-12, 50e-12, 1.2, 0), "log"}},
                           {"r1s1", {fields(30e-12, 15e-12, 35e-12, 45e-12, 1.2, 0), "log"}}};
  const ArcFigures figures = request_figures(arcs, arc_instances(arcs), 0, 1, {}, 1.2, points);
  EXPECT_EQ(figures.cell_rise, 30e-12);
  EXPECT_EQ(figures.rise_transition, 15e-12);
  EXPECT_EQ(figures.cell_fall, 40e-12);
  EXPECT_EQ(figures.fall_transition, 50e-12);
}

TEST(RequestFigures, MissingPointFails) {
  const Cell cell = tribuf_cell();
  const std::vector<ArcTarget> arcs = {{&cell, enable_arc()}};
  const PointMap points = {{"r0", {enable_fields(30e-12, 40e-12, 1.2), "log"}}};
  EXPECT_THROW(request_figures(arcs, arc_instances(arcs), 0, 0, {}, 1.2, points), std::runtime_error);
  EXPECT_THROW(request_figures(arcs, arc_instances(arcs), 0, 1, {}, 1.2, points), std::runtime_error);
}

TEST(RequestFigures, MixedOrLoneEnableInstancesFail) {
  const Cell cell = tribuf_cell();
  const std::vector<ArcTarget> arcs = {{&cell, enable_arc()}};
  const PointMap points = {{"r0", {enable_fields(30e-12, 40e-12, 1.2), "log"}},
                           {"r0s1", {fields(10e-12, 20e-12, 30e-12, 40e-12, 0, 1.2), "log"}}};
  const std::vector<ArcInstance> mixed = {{0, 0, {{"A", 1}}, InstanceEdges::rise}, {0, 1, {{"A", 0}}, InstanceEdges::both}};
  std::string message;
  try {
    request_figures(arcs, mixed, 0, 0, {}, 1.2, points);
  } catch (const std::runtime_error& error) {
    message = error.what();
  }
  EXPECT_NE(message.find("needs one rising and one falling state"), std::string::npos) << message;

  const std::vector<ArcInstance> lone = {{0, 0, {{"A", 1}}, InstanceEdges::rise}};
  EXPECT_THROW(request_figures(arcs, lone, 0, 0, {}, 1.2, points), std::runtime_error);
}

}  // namespace
}  // namespace loadmodel::characterise

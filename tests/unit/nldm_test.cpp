// ----------------------------------------------------------------------------
// nldm_test.cpp  NLDM point figures, thresholds and decks
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

#include "characterise/nldm.h"
#include "source_root.h"

namespace loadmodel::characterise {
namespace {

const std::filesystem::path root = source_root();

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
TEST(NldmJobs, TransientsAlternateBetweenParts) {
  const Cell cell = test_cell();
  Kit kit;
  kit.supplies.power = "VDD";
  kit.supplies.ground = "VSS";
  const std::vector<ArcTarget> arcs = {{&cell, make_arc("A", "negative_unate", {{"B", 1}})},
                                       {&cell, make_arc("B", "negative_unate", {{"A", 1}})}};
  const std::vector<PointRequest> requests = {{0, 5e-12, 1e-15, 1e-9, 1e-12},
                                              {0, 5e-12, 2e-15, 1e-9, 1e-12},
                                              {0, 1e-9, 1e-15, 3e-9, 1e-11},
                                              {1, 5e-12, 1e-15, 1e-9, 1e-12}};
  DeckSetup setup;
  setup.kit = "handcheck";
  setup.corner = "plain";
  setup.library = "* none";
  setup.vdd = 1.2;
  setup.decks = root / "decks";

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
  Kit kit;
  kit.supplies.power = "VDD";
  kit.supplies.ground = "VSS";
  const std::vector<ArcTarget> arcs = {{&cell, make_arc("A", "negative_unate", {{"B", 1}})},
                                       {&cell, make_arc("B", "positive_unate", {{"A", 0}})}};
  const std::vector<PointRequest> requests = {{0, 0.6e-9, 2e-15, 1e-9, 1e-12}, {1, 0.6e-9, 3e-15, 2e-9, 2e-12}};
  DeckSetup setup;
  setup.kit = "handcheck";
  setup.corner = "plain";
  setup.library = "* none";
  setup.vdd = 1.2;
  setup.decks = root / "decks";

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
  Kit kit;
  kit.supplies.power = "VDD";
  kit.supplies.ground = "VSS";
  DeckSetup setup;
  setup.decks = root / "decks";
  const std::vector<PointRequest> requests = {{0, 5e-12, 1e-15, 1e-9, 1e-12}};

  const std::vector<ArcTarget> unknown = {{&cell, make_arc("A", "non_unate", {{"B", 1}})}};
  EXPECT_THROW(nldm_jobs(setup, kit, {}, unknown, requests, "r0", 1), std::runtime_error);
  const std::vector<ArcTarget> loose = {{&cell, make_arc("A", "negative_unate")}};
  EXPECT_THROW(nldm_jobs(setup, kit, {}, loose, requests, "r0", 1), std::runtime_error);
}

}  // namespace
}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// disable_test.cpp  three_state_disable hold levels, edges and decks
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "characterise/disable.h"
#include "three_state_cells.h"

namespace loadmodel::characterise {
namespace {

// ---- fixtures --------------------------------------------------------------
using fixture::disable_arc;
using fixture::disable_settings;
using fixture::enable_arc;
using fixture::rail_kit;
using fixture::tribuf_cell;

DeckSetup disable_setup() { return fixture::plain_setup("sky130A", 1.8); }

// Slew thresholds that differ between the edges and from the turn-off
// fraction, so a swap shows: 15% to 95% rising and 30% to 70% falling.
Thresholds uneven_thresholds() {
  Thresholds thresholds;
  thresholds.input_rise = 0.4;
  thresholds.input_fall = 0.6;
  thresholds.lower_rise = 0.15;
  thresholds.upper_rise = 0.95;
  thresholds.lower_fall = 0.3;
  thresholds.upper_fall = 0.7;
  return thresholds;
}

spice::PointResult edge_fields(double before, double after) {
  return {{"before", before}, {"input", 70e-12}, {"off", 95e-12}, {"upper", 72e-12}, {"lower", 88e-12}, {"after", after}};
}

// ---- hold level ------------------------------------------------------------
TEST(HoldLevel, JustInsideTheDrivenRail) {
  EXPECT_NEAR(hold_level(true, 1.8, disable_settings()), 0.09, 1e-15);
  EXPECT_NEAR(hold_level(false, 1.8, disable_settings()), 1.71, 1e-15);
  EXPECT_NEAR(hold_level(true, 1.2, disable_settings()), 0.06, 1e-15);
  EXPECT_NEAR(hold_level(false, 1.2, disable_settings()), 1.14, 1e-15);
}

// ---- edge figures ----------------------------------------------------------
// Delay runs from the input threshold to the turn-off, and the transition
// between the upper and lower current levels is derated.
TEST(DisableEdge, DelayAndDeratedTransition) {
  Thresholds thresholds;
  thresholds.derate = 0.5;
  DisableEdge edge = disable_edge(true, thresholds, disable_settings(), edge_fields(-1e-4, 0), "r0", "log");
  EXPECT_NEAR(edge.delay, 25e-12, 1e-24);
  EXPECT_NEAR(edge.transition, 32e-12, 1e-24);

  auto fields = edge_fields(1e-4, 0);
  fields["input"] = 60e-12;
  fields["off"] = 101e-12;
  fields["upper"] = 65e-12;
  fields["lower"] = 68e-12;
  edge = disable_edge(false, thresholds, disable_settings(), fields, "r0s1", "log");
  EXPECT_NEAR(edge.delay, 41e-12, 1e-24);
  EXPECT_NEAR(edge.transition, 6e-12, 1e-24);
}

// The held source sources current on 0 to Z (negative) and sinks it on 1 to Z.
TEST(DisableEdge, BeforeCurrentSignOnEachEdge) {
  const auto settings = disable_settings();
  EXPECT_NO_THROW(disable_edge(true, {}, settings, edge_fields(-1e-15, 0), "r0", "log"));
  EXPECT_THROW(disable_edge(true, {}, settings, edge_fields(0, 0), "r0", "log"), std::runtime_error);
  EXPECT_THROW(disable_edge(true, {}, settings, edge_fields(1e-15, 0), "r0", "log"), std::runtime_error);

  EXPECT_NO_THROW(disable_edge(false, {}, settings, edge_fields(1e-15, 0), "r0s1", "log"));
  EXPECT_THROW(disable_edge(false, {}, settings, edge_fields(0, 0), "r0s1", "log"), std::runtime_error);
  EXPECT_THROW(disable_edge(false, {}, settings, edge_fields(-1e-15, 0), "r0s1", "log"), std::runtime_error);
}

// 2% of 100 uA is 2 uA, whichever way the current is left flowing.
TEST(DisableEdge, SettleLimitOnBothSides) {
  const auto settings = disable_settings();
  for (bool rise : {true, false}) {
    const double before = rise ? -1e-4 : 1e-4;
    EXPECT_NO_THROW(disable_edge(rise, {}, settings, edge_fields(before, 1.99e-6), "r0", "log"));
    EXPECT_NO_THROW(disable_edge(rise, {}, settings, edge_fields(before, -1.99e-6), "r0", "log"));
    EXPECT_THROW(disable_edge(rise, {}, settings, edge_fields(before, 2.01e-6), "r0", "log"), std::runtime_error);
    EXPECT_THROW(disable_edge(rise, {}, settings, edge_fields(before, -2.01e-6), "r0", "log"), std::runtime_error);
  }
}

TEST(DisableEdge, TransitionNotPositiveFails) {
  auto fields = edge_fields(-1e-4, 0);
  fields["lower"] = fields["upper"];
  EXPECT_THROW(disable_edge(true, {}, disable_settings(), fields, "r0", "log"), std::runtime_error);
  fields["lower"] = fields["upper"] - 1e-12;
  EXPECT_THROW(disable_edge(true, {}, disable_settings(), fields, "r0", "log"), std::runtime_error);
}

TEST(DisableEdge, MissingOrGarbledFieldFails) {
  for (const char* name : {"before", "input", "off", "upper", "lower", "after"}) {
    auto fields = edge_fields(-1e-4, 0);
    fields.erase(name);
    EXPECT_THROW(disable_edge(true, {}, disable_settings(), fields, "r0", "log"), std::runtime_error) << name;
    fields = edge_fields(-1e-4, 0);
    fields[name] = std::nan("");
    EXPECT_THROW(disable_edge(true, {}, disable_settings(), fields, "r0", "log"), std::runtime_error) << name;
    fields[name] = std::numeric_limits<double>::infinity();
    EXPECT_THROW(disable_edge(true, {}, disable_settings(), fields, "r0", "log"), std::runtime_error) << name;
  }
}

// ---- decks -----------------------------------------------------------------
// A slew of 0.8 ns over 15% to 95% is a 1 ns ramp from 50 ps, and the window
// ends 1 ns after it.
TEST(DisableJobs, OneArcInFull) {
  const Cell cell = tribuf_cell();
  const std::vector<ArcTarget> arcs = {{&cell, disable_arc()}};
  const auto jobs = disable_jobs(disable_setup(), rail_kit(), uneven_thresholds(), disable_settings(), arcs, {{0, 0.8e-9}}, "r0", 1);
  ASSERT_EQ(jobs.size(), 1u);
  EXPECT_EQ(jobs[0].points, (std::vector<std::string>{"r0", "r0s1"}));
  const std::string& deck = jobs[0].deck;
  EXPECT_EQ(deck.rfind("* loadmodel three_state_disable r0: sky130A plain part 0\n", 0), 0u);
  EXPECT_NE(deck.find("* tribuf/TE_B to Z, 0 to Z held at 0.09 V\n"
                      "vin0r in0r 0 pwl(0 0 1 0 2 0)\n"
                      "x0r vss in0r vdd vss out0r tribuf\n"
                      "vhold0r out0r 0 0.09\n"
                      ".save v(in0r) i(vhold0r)\n\n"
                      "* tribuf/TE_B to Z, 1 to Z held at 1.71 V\n"
                      "vin0f in0f 0 pwl(0 0 1 0 2 0)\n"
                      "x0f vdd in0f vdd vss out0f tribuf\n"
                      "vhold0f out0f 0 1.71\n"
                      ".save v(in0f) i(vhold0f)\n\n"),
            std::string::npos);
  EXPECT_NE(deck.find("set noaskquit\n"
                      "alter @vin0r[pwl] = [ 0 0 5e-11 0 1.05e-09 1.8 ]\n"
                      "alter @vin0f[pwl] = [ 0 0 5e-11 0 1.05e-09 1.8 ]\n"
                      "tran 1e-12 2.052e-09 0 1e-12\n"),
            std::string::npos);
  EXPECT_NE(deck.find("meas tran h0r_before find i(vhold0r) at=5e-11\n"
                      "meas tran h0r_input when v(in0r)=0.72 rise=1\n"
                      "let h0r_off_level = 0.1 * h0r_before\n"
                      "let h0r_upper_level = 0.95 * h0r_before\n"
                      "let h0r_lower_level = 0.15 * h0r_before\n"
                      "meas tran h0r_off when i(vhold0r)=$&h0r_off_level rise=1 td=5e-11\n"
                      "meas tran h0r_upper when i(vhold0r)=$&h0r_upper_level rise=1 td=5e-11\n"
                      "meas tran h0r_lower when i(vhold0r)=$&h0r_lower_level rise=1 td=5e-11\n"
                      "meas tran h0r_after find i(vhold0r) at=2.05e-09\n"
                      "echo RESULT point=r0 before=$&h0r_before input=$&h0r_input off=$&h0r_off upper=$&h0r_upper "
                      "lower=$&h0r_lower after=$&h0r_after\n"),
            std::string::npos);
  EXPECT_NE(deck.find("let h0f_upper_level = 0.7 * h0f_before\n"
                      "let h0f_lower_level = 0.3 * h0f_before\n"),
            std::string::npos);
  EXPECT_NE(deck.find("meas tran h0f_off when i(vhold0f)=$&h0f_off_level fall=1 td=5e-11\n"), std::string::npos);
  EXPECT_NE(deck.find("echo RESULT point=r0s1 before=$&h0f_before"), std::string::npos);
}

// The slowest request runs last, so the 0.1 ns one goes to part 0.
TEST(DisableJobs, TransientsAlternateBetweenParts) {
  const Cell cell = tribuf_cell();
  const std::vector<ArcTarget> arcs = {{&cell, disable_arc()}};
  const std::vector<DisableRequest> requests = {{0, 1e-9}, {0, 0.1e-9}};
  const auto jobs = disable_jobs(disable_setup(), rail_kit(), Thresholds{}, disable_settings(), arcs, requests, "r1", 2);
  ASSERT_EQ(jobs.size(), 2u);
  EXPECT_EQ(jobs[0].points, (std::vector<std::string>{"r1", "r1s1"}));
  EXPECT_EQ(jobs[1].points, (std::vector<std::string>{"r0", "r0s1"}));
}

TEST(DisableJobs, OtherArcOrUnknownRequestFails) {
  const Cell cell = tribuf_cell();
  const Arc enable = enable_arc();
  EXPECT_THROW(disable_jobs(disable_setup(), rail_kit(), Thresholds{}, disable_settings(), {{&cell, enable}}, {{0, 1e-10}}, "r0", 1),
               std::runtime_error);

  Arc data;
  data.from = "A";
  data.sense = "positive_unate";
  data.side = {{"TE_B", 0}};
  EXPECT_THROW(disable_jobs(disable_setup(), rail_kit(), Thresholds{}, disable_settings(), {{&cell, data}}, {{0, 1e-10}}, "r0", 1),
               std::runtime_error);

  EXPECT_THROW(disable_jobs(disable_setup(), rail_kit(), Thresholds{}, disable_settings(), {{&cell, disable_arc()}}, {{1, 1e-10}}, "r0", 1),
               std::runtime_error);
}

}  // namespace
}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// disable_check_test.cpp  disable bench points, deck and judgement
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "characterise/disable_check.h"
#include "three_state_cells.h"

namespace loadmodel::characterise {
namespace {

// ---- fixtures --------------------------------------------------------------
using fixture::check_of;
using fixture::disable_settings;
using fixture::rail_kit;

liberty::DisableArc written_arc() {
  liberty::DisableArc arc;
  arc.cell = "tribuf";
  arc.pin = "Z";
  arc.related_pin = "TE_B";
  arc.cell_rise = {{10e-12, 20e-12, 40e-12, 80e-12}, {31e-12, 33e-12, 37e-12, 45e-12}};
  arc.cell_fall = {{10e-12, 30e-12, 90e-12}, {51e-12, 56e-12, 70e-12}};
  return arc;
}

Cell tribuf_cell() { return fixture::tribuf_cell({fixture::data_arc(), fixture::disable_arc()}); }

DeckSetup check_setup() { return fixture::plain_setup("sky130A", 1.8); }

spice::PointResult check_fields(double before, double held, double after) {
  return {{"before", before}, {"held", held}, {"input", 70e-12}, {"off", 95e-12}, {"after", after}};
}

std::size_t count_of(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
  return count;
}

// ---- points ----------------------------------------------------------------
// Four rising slews put the middle at index 2, three falling slews at index 1.
TEST(DisableChecks, MiddlePointAndTheIntervalAbove) {
  const auto checks = disable_checks({written_arc()});
  ASSERT_EQ(checks.size(), 4u);
  for (const auto& check : checks) {
    EXPECT_EQ(check.cell, "tribuf");
    EXPECT_EQ(check.pin, "Z");
    EXPECT_EQ(check.related_pin, "TE_B");
  }

  EXPECT_TRUE(checks[0].rise);
  EXPECT_TRUE(checks[0].on_grid);
  EXPECT_EQ(checks[0].slew, 40e-12);
  EXPECT_EQ(checks[0].written, 37e-12);
  EXPECT_TRUE(checks[1].rise);
  EXPECT_FALSE(checks[1].on_grid);
  EXPECT_DOUBLE_EQ(checks[1].slew, 60e-12);
  EXPECT_DOUBLE_EQ(checks[1].written, 41e-12);

  EXPECT_FALSE(checks[2].rise);
  EXPECT_TRUE(checks[2].on_grid);
  EXPECT_EQ(checks[2].slew, 30e-12);
  EXPECT_EQ(checks[2].written, 56e-12);
  EXPECT_FALSE(checks[3].rise);
  EXPECT_FALSE(checks[3].on_grid);
  EXPECT_DOUBLE_EQ(checks[3].slew, 60e-12);
  EXPECT_DOUBLE_EQ(checks[3].written, 63e-12);
}

TEST(DisableChecks, TableOfTwoPointsFails) {
  liberty::DisableArc arc = written_arc();
  arc.cell_rise = {{10e-12, 20e-12}, {31e-12, 33e-12}};
  EXPECT_THROW(disable_checks({arc}), std::runtime_error);

  arc = written_arc();
  arc.cell_fall = {{10e-12, 30e-12}, {51e-12, 56e-12}};
  EXPECT_THROW(disable_checks({arc}), std::runtime_error);
}

// ---- delay of one point ----------------------------------------------------
// 1% of 100 uA is 1 uA between the summed and the held current.
TEST(DisableCheckDelay, ClosureLimitOnBothSides) {
  const auto settings = disable_settings();
  EXPECT_NO_THROW(disable_check_delay(true, settings, check_fields(-1.0099e-4, -1e-4, 0), "c0"));
  EXPECT_NO_THROW(disable_check_delay(true, settings, check_fields(-0.9901e-4, -1e-4, 0), "c0"));
  EXPECT_THROW(disable_check_delay(true, settings, check_fields(-1.0101e-4, -1e-4, 0), "c0"), std::runtime_error);
  EXPECT_THROW(disable_check_delay(true, settings, check_fields(-0.9899e-4, -1e-4, 0), "c0"), std::runtime_error);

  EXPECT_NO_THROW(disable_check_delay(false, settings, check_fields(1.0099e-4, 1e-4, 0), "c1"));
  EXPECT_THROW(disable_check_delay(false, settings, check_fields(1.0101e-4, 1e-4, 0), "c1"), std::runtime_error);
  EXPECT_THROW(disable_check_delay(false, settings, check_fields(0.9899e-4, 1e-4, 0), "c1"), std::runtime_error);
}

TEST(DisableCheckDelay, SignOnEachEdge) {
  const auto settings = disable_settings();
  EXPECT_NO_THROW(disable_check_delay(true, settings, check_fields(-1e-15, -1e-15, 0), "c0"));
  EXPECT_THROW(disable_check_delay(true, settings, check_fields(0, 0, 0), "c0"), std::runtime_error);
  EXPECT_THROW(disable_check_delay(true, settings, check_fields(1e-15, 1e-15, 0), "c0"), std::runtime_error);

  EXPECT_NO_THROW(disable_check_delay(false, settings, check_fields(1e-15, 1e-15, 0), "c1"));
  EXPECT_THROW(disable_check_delay(false, settings, check_fields(0, 0, 0), "c1"), std::runtime_error);
  EXPECT_THROW(disable_check_delay(false, settings, check_fields(-1e-15, -1e-15, 0), "c1"), std::runtime_error);
}

// 2% of 100 uA is 2 uA.
TEST(DisableCheckDelay, SettleLimitOnBothSides) {
  const auto settings = disable_settings();
  for (bool rise : {true, false}) {
    const double before = rise ? -1e-4 : 1e-4;
    EXPECT_NO_THROW(disable_check_delay(rise, settings, check_fields(before, before, 1.99e-6), "c0"));
    EXPECT_NO_THROW(disable_check_delay(rise, settings, check_fields(before, before, -1.99e-6), "c0"));
    EXPECT_THROW(disable_check_delay(rise, settings, check_fields(before, before, 2.01e-6), "c0"), std::runtime_error);
    EXPECT_THROW(disable_check_delay(rise, settings, check_fields(before, before, -2.01e-6), "c0"), std::runtime_error);
  }
}

TEST(DisableCheckDelay, DelayFromInputToOff) {
  EXPECT_NEAR(disable_check_delay(true, disable_settings(), check_fields(-1e-4, -1e-4, 0), "c0"), 25e-12, 1e-24);
}

TEST(DisableCheckDelay, MissingOrGarbledFieldFails) {
  for (const char* name : {"before", "held", "input", "off", "after"}) {
    auto fields = check_fields(-1e-4, -1e-4, 0);
    fields.erase(name);
    EXPECT_THROW(disable_check_delay(true, disable_settings(), fields, "c0"), std::runtime_error) << name;
    fields = check_fields(-1e-4, -1e-4, 0);
    fields[name] = std::nan("");
    EXPECT_THROW(disable_check_delay(true, disable_settings(), fields, "c0"), std::runtime_error) << name;
  }
}

// ---- judgement -------------------------------------------------------------
// A simulated delay of 100 ps has a bound of 5 ps, one of 20 ps the 2 ps floor.
TEST(JudgeDisableChecks, RatioOnBothSidesOfTheBound) {
  std::vector<DisableCheck> checks = {check_of(true, 1e-10, 104.9e-12), check_of(true, 1e-10, 105.1e-12),
                                      check_of(false, 1e-10, 95.1e-12), check_of(false, 1e-10, 94.9e-12),
                                      check_of(true, 1e-10, 21.9e-12),  check_of(true, 1e-10, 22.1e-12),
                                      check_of(false, 1e-10, 18.1e-12), check_of(false, 1e-10, 17.9e-12)};
  spice::JobResult result;
  result.log_path = "unit.log";
  for (std::size_t i = 0; i < checks.size(); ++i) {
    const double current = checks[i].rise ? -1e-4 : 1e-4;
    spice::PointResult fields = check_fields(current, current, 0);
    fields["input"] = 50e-12;
    fields["off"] = i < 4 ? 150e-12 : 70e-12;
    result.points["c" + std::to_string(i)] = fields;
  }
  judge_disable_checks(checks, disable_settings(), result);

  const double expected[] = {0.98, 1.02, 0.98, 1.02, 0.95, 1.05, 0.95, 1.05};
  for (std::size_t i = 0; i < checks.size(); ++i) {
    EXPECT_NEAR(checks[i].simulated, i < 4 ? 100e-12 : 20e-12, 1e-24) << i;
    EXPECT_NEAR(checks[i].ratio, expected[i], 1e-9) << i;
    EXPECT_EQ(checks[i].ratio > 1, i % 2 == 1) << i;
  }
}

TEST(JudgeDisableChecks, MissingPointFails) {
  std::vector<DisableCheck> checks = {check_of(true, 1e-10, 100e-12), check_of(false, 1e-10, 100e-12)};
  spice::JobResult result;
  result.log_path = "unit.log";
  result.points["c0"] = check_fields(-1e-4, -1e-4, 0);
  EXPECT_THROW(judge_disable_checks(checks, disable_settings(), result), std::runtime_error);
}

TEST(WorstDisableCheck, LargestRatioInBothOrders) {
  DisableCheck small = check_of(true, 1e-10), large = check_of(false, 2e-10);
  small.ratio = 0.4;
  large.ratio = 0.7;
  EXPECT_FALSE(worst_disable_check({small, large}).rise);
  EXPECT_EQ(worst_disable_check({small, large}).ratio, 0.7);
  EXPECT_FALSE(worst_disable_check({large, small}).rise);
  EXPECT_EQ(worst_disable_check({large, small}).slew, 2e-10);
}

TEST(WorstDisableCheck, EmptyOrNotFiniteFails) {
  EXPECT_THROW(worst_disable_check({}), std::runtime_error);
  DisableCheck fine = check_of(true, 1e-10), garbled = check_of(false, 1e-10);
  fine.ratio = 0.4;
  garbled.ratio = std::nan("");
  EXPECT_THROW(worst_disable_check({fine, garbled}), std::runtime_error);
  EXPECT_THROW(worst_disable_check({garbled, fine}), std::runtime_error);
  garbled.ratio = std::numeric_limits<double>::infinity();
  EXPECT_THROW(worst_disable_check({fine, garbled}), std::runtime_error);
}

// ---- deck ------------------------------------------------------------------
// A slew of 0.6 ns over 20% to 80% is a 1 ns ramp from 100 ps.
TEST(DisableCheckJob, EveryPortHasItsOwnSource) {
  const auto job = disable_check_job(check_setup(), rail_kit(), {tribuf_cell()}, Thresholds{}, disable_settings(),
                                     {check_of(true, 0.6e-9), check_of(false, 0.6e-9)});
  EXPECT_EQ(job.points, (std::vector<std::string>{"c0", "c1"}));
  const std::string& deck = job.deck;
  EXPECT_EQ(deck.rfind("* loadmodel disable bench: sky130A plain\n", 0), 0u);
  EXPECT_NE(deck.find("* c0: tribuf/TE_B to Z, 0 to Z at 6e-10 s\n"
                      "x0 n0_A n0_TE_B n0_VDD n0_VSS n0_Z tribuf\n"
                      "vhold0 n0_Z 0 0.09\n"
                      ".save i(vhold0)\n\n"
                      "vport0_A n0_A 0 0\n"
                      ".save i(vport0_A)\n\n"
                      "venable0 n0_TE_B 0 pwl(0 0 1e-10 0 1.1e-09 1.8)\n"
                      ".save v(n0_TE_B) i(venable0)\n\n"
                      "vport0_VDD n0_VDD 0 1.8\n"
                      ".save i(vport0_VDD)\n\n"
                      "vport0_VSS n0_VSS 0 0\n"
                      ".save i(vport0_VSS)\n\n"),
            std::string::npos);
  EXPECT_NE(deck.find("vhold1 n1_Z 0 1.71\n"), std::string::npos);
  EXPECT_NE(deck.find("vport1_A n1_A 0 1.8\n"), std::string::npos);

  EXPECT_NE(deck.find("let out0 = -i(venable0)\n"
                      "let out0 = out0 - i(vport0_A)\n"
                      "let out0 = out0 - i(vport0_VDD)\n"
                      "let out0 = out0 - i(vport0_VSS)\n"
                      "meas tran k0_before find out0 at=1e-10\n"
                      "meas tran k0_held find i(vhold0) at=1e-10\n"
                      "meas tran k0_input when v(n0_TE_B)=0.9 rise=1\n"),
            std::string::npos);
  EXPECT_EQ(count_of(deck, "let out0 = out0 - "), 3u);
  EXPECT_EQ(count_of(deck, "let out1 = out1 - "), 3u);
  EXPECT_EQ(count_of(deck, "vport0_Z"), 0u);
  EXPECT_EQ(count_of(deck, "vport0_TE_B"), 0u);
  EXPECT_EQ(count_of(deck, "vhold0 "), 1u);
}

TEST(DisableCheckJob, UnknownCellPinOrArcFails) {
  const auto run = [](const std::vector<Cell>& cells, const DisableCheck& check) {
    disable_check_job(check_setup(), rail_kit(), cells, Thresholds{}, disable_settings(), {check});
  };
  EXPECT_NO_THROW(run({tribuf_cell()}, check_of(true, 1e-10)));
  EXPECT_THROW(disable_check_job(check_setup(), rail_kit(), {tribuf_cell()}, Thresholds{}, disable_settings(), {}),
               std::runtime_error);

  DisableCheck check = check_of(true, 1e-10);
  check.cell = "nocell";
  EXPECT_THROW(run({tribuf_cell()}, check), std::runtime_error);
  check = check_of(true, 1e-10);
  check.pin = "A";
  EXPECT_THROW(run({tribuf_cell()}, check), std::runtime_error);
  check = check_of(true, 1e-10);
  check.related_pin = "A";
  EXPECT_THROW(run({tribuf_cell()}, check), std::runtime_error);

  Cell loose = tribuf_cell();
  loose.ports.push_back("SLEEP");
  EXPECT_THROW(run({loose}, check_of(true, 1e-10)), std::runtime_error);
}

}  // namespace
}  // namespace loadmodel::characterise

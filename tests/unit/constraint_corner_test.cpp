// ----------------------------------------------------------------------------
// constraint_corner_test.cpp  corner bench stimulus, corners, search and judge
// ----------------------------------------------------------------------------
#include "characterise/constraint_corner.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "flip_flop_cells.h"
#include "wave_checks.h"

namespace loadmodel::characterise {
namespace {

using fixture::crossings;
using fixture::last_move_before;
using fixture::level_at;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double vdd = 1.2;
constexpr double tight = 1e-16;   // s
constexpr double quiet = 3 * ns;
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// A rising input is timed at 40% of vdd and a falling one at 30%, and the
// data ramp (100 ps) differs from the clock ramp (200 ps), so a ramp placed
// by the wrong threshold, edge or slew shows.
Thresholds uneven() {
  Thresholds thresholds;
  thresholds.input_rise = 0.4;
  thresholds.input_fall = 0.3;
  return thresholds;
}
constexpr double rise_level = 0.4 * vdd, fall_level = 0.3 * vdd;
constexpr double data_slew = 60 * ps, data_ramp = 100 * ps;
constexpr double clock_slew = 120 * ps, clock_ramp = 200 * ps;
const ConstraintTiming timing{1.1, 0.5 * ns};

ConstraintKind kind_of(const std::string& pin, const std::string& related, const std::string& type, const std::string& edge,
                       Expect expect) {
  return {"made_up_dff", pin, related, type, edge, expect, pin == "CLK"};
}

ConstraintStimulus settled(const ConstraintKind& kind, double offset, double reference_delay = 100 * ps) {
  const double constrained = kind.pulse() ? clock_slew : data_slew;
  return settled_stimulus(kind, uneven(), vdd, constrained, clock_slew, offset, reference_delay, timing, quiet);
}

// ---- waveform checks ---------------------------------------------------------
// Every wave is still from the end of its prelude until the first searched
// edge, at least quiet long, and time runs forward.
void expect_quiet(const ConstraintStimulus& stimulus, double first_searched) {
  for (const Wave* wave : {&stimulus.clock, &stimulus.data, &stimulus.clear}) {
    ASSERT_FALSE(wave->empty());
    EXPECT_EQ(wave->front().first, 0);
    for (std::size_t k = 1; k < wave->size(); ++k) EXPECT_GT((*wave)[k].first, (*wave)[k - 1].first);
    EXPECT_GE(first_searched - last_move_before(*wave, first_searched, tight), quiet - tight);
  }
}

// ---- setup and hold ----------------------------------------------------------
TEST(SettledStimulus, HoldRiseKeepsTheOldLevelLongBeforeTheClock) {
  const auto stimulus = settled(kind_of("D", "CLK", "hold_rising", "rise", Expect::fall), -40 * ps);
  const auto clock = crossings(stimulus.clock, rise_level, true);
  const auto rises = crossings(stimulus.data, rise_level, true);
  const auto falls = crossings(stimulus.data, fall_level, false);
  ASSERT_EQ(clock.size(), 2u);
  ASSERT_EQ(rises.size(), 1u);
  ASSERT_EQ(falls.size(), 1u);

  // D is high at the storing edge, low before the clock's low phase ends, and
  // rises 40 ps before the searched clock edge, the earlier searched ramp
  EXPECT_EQ(level_at(stimulus.data, clock[0]), vdd);
  EXPECT_LT(falls[0], clock[0] + 1 * ns);
  EXPECT_NEAR(rises[0] - clock[1], -40 * ps, tight);
  EXPECT_NEAR(stimulus.edge_time, clock[1], tight);
  const double data_start = rises[0] - 0.4 * data_ramp;
  expect_quiet(stimulus, data_start);
  EXPECT_GE(data_start - falls[0], quiet);
  EXPECT_NEAR(stimulus.edge_start, clock[1] - 0.4 * clock_ramp, tight);
  EXPECT_NEAR(stimulus.push_out, clock[1] + 110 * ps, tight);
  EXPECT_NEAR(stimulus.stop, clock[1] + 110 * ps + 0.5 * ns, tight);
}

TEST(SettledStimulus, HoldFallAfterTheClock) {
  const auto stimulus = settled(kind_of("D", "CLK", "hold_rising", "fall", Expect::rise), 30 * ps);
  const auto clock = crossings(stimulus.clock, rise_level, true);
  const auto falls = crossings(stimulus.data, fall_level, false);
  const auto rises = crossings(stimulus.data, rise_level, true);
  ASSERT_EQ(clock.size(), 2u);
  ASSERT_EQ(falls.size(), 1u);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_EQ(level_at(stimulus.data, clock[0]), 0);
  EXPECT_NEAR(falls[0] - clock[1], 30 * ps, tight);
  expect_quiet(stimulus, clock[1] - 0.4 * clock_ramp);
  EXPECT_GE(clock[1] - 0.4 * clock_ramp - rises[0], quiet);
}

TEST(SettledStimulus, SetupStoresTheOldLevel) {
  auto stimulus = settled(kind_of("D", "CLK", "setup_rising", "rise", Expect::rise), 120 * ps);
  auto clock = crossings(stimulus.clock, rise_level, true);
  auto rises = crossings(stimulus.data, rise_level, true);
  ASSERT_EQ(clock.size(), 2u);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_EQ(level_at(stimulus.data, clock[0]), 0);
  EXPECT_TRUE(crossings(stimulus.data, fall_level, false).empty());
  EXPECT_NEAR(clock[1] - rises[0], 120 * ps, tight);
  expect_quiet(stimulus, rises[0] - 0.4 * data_ramp);

  stimulus = settled(kind_of("D", "CLK", "setup_rising", "fall", Expect::fall), 120 * ps);
  clock = crossings(stimulus.clock, rise_level, true);
  const auto falls = crossings(stimulus.data, fall_level, false);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_EQ(level_at(stimulus.data, clock[0]), vdd);
  EXPECT_NEAR(clock[1] - falls[0], 120 * ps, tight);
  expect_quiet(stimulus, falls[0] - 0.7 * data_ramp);
}

TEST(SettledStimulus, RecoveryAndRemovalHoldTheClearFromTheStart) {
  auto stimulus = settled(kind_of("RESET_B", "CLK", "recovery_rising", "rise", Expect::rise), 130 * ps);
  auto clock = crossings(stimulus.clock, rise_level, true);
  auto release = crossings(stimulus.clear, rise_level, true);
  ASSERT_EQ(clock.size(), 1u);
  ASSERT_EQ(release.size(), 1u);
  EXPECT_EQ(level_at(stimulus.data, 0), vdd);
  EXPECT_NEAR(clock[0] - release[0], 130 * ps, tight);
  EXPECT_GE(release[0] - 0.4 * data_ramp, 0.95 * ns + quiet - tight);

  stimulus = settled(kind_of("RESET_B", "CLK", "removal_rising", "rise", Expect::stay_low), 100 * ps);
  clock = crossings(stimulus.clock, rise_level, true);
  release = crossings(stimulus.clear, rise_level, true);
  ASSERT_EQ(release.size(), 1u);
  EXPECT_NEAR(release[0] - clock[0], 100 * ps, tight);
  EXPECT_NEAR(clock[0] - 0.4 * clock_ramp, 0.95 * ns + quiet, tight);
}

// ---- pulse widths ------------------------------------------------------------
TEST(SettledStimulus, PulseWidthsRunBetweenEachEdgesLevel) {
  auto stimulus = settled(kind_of("CLK", "CLK", "min_pulse_width", "rise", Expect::rise), 300 * ps);
  auto rises = crossings(stimulus.clock, rise_level, true);
  auto falls = crossings(stimulus.clock, fall_level, false);
  ASSERT_EQ(rises.size(), 1u);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_NEAR(falls[0] - rises[0], 300 * ps, tight);
  EXPECT_NEAR(stimulus.edge_time, rises[0], tight);
  expect_quiet(stimulus, rises[0] - 0.4 * clock_ramp);

  stimulus = settled(kind_of("CLK", "CLK", "min_pulse_width", "fall", Expect::rise), 300 * ps);
  rises = crossings(stimulus.clock, rise_level, true);
  falls = crossings(stimulus.clock, fall_level, false);
  ASSERT_EQ(falls.size(), 1u);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_NEAR(rises[0] - falls[0], 300 * ps, tight);
  EXPECT_NEAR(stimulus.edge_time, rises[0], tight);
  expect_quiet(stimulus, falls[0] - 0.7 * clock_ramp);

  // the clear pulse takes away a 1 stored quiet before it
  stimulus = settled(kind_of("RESET_B", "RESET_B", "min_pulse_width", "fall", Expect::fall), 300 * ps);
  const auto clock = crossings(stimulus.clock, rise_level, true);
  rises = crossings(stimulus.clear, rise_level, true);
  falls = crossings(stimulus.clear, fall_level, false);
  ASSERT_EQ(clock.size(), 1u);
  ASSERT_EQ(rises.size(), 2u);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_EQ(level_at(stimulus.data, clock[0]), vdd);
  EXPECT_NEAR(rises[1] - falls[0], 300 * ps, tight);
  EXPECT_NEAR(stimulus.edge_time, falls[0], tight);
  EXPECT_EQ(stimulus.edge_node, "clear");
  EXPECT_FALSE(stimulus.edge_rises);
  expect_quiet(stimulus, falls[0] - 0.7 * clock_ramp);
}

TEST(SettledStimulus, ReferencePointRunsTheTail) {
  const auto stimulus = settled(kind_of("D", "CLK", "setup_rising", "rise", Expect::rise), 2 * ns, 0);
  EXPECT_EQ(stimulus.push_out, 0);
  EXPECT_NEAR(stimulus.stop, stimulus.edge_time + 3 * ns, tight);
}

TEST(SettledStimulus, BadQuietOrWidthFails) {
  const auto hold = kind_of("D", "CLK", "hold_rising", "rise", Expect::fall);
  EXPECT_THROW(settled_stimulus(hold, uneven(), vdd, data_slew, clock_slew, 0, 100 * ps, timing, 0), std::runtime_error);
  EXPECT_THROW(settled(kind_of("CLK", "CLK", "min_pulse_width", "rise", Expect::rise), -300 * ps), std::runtime_error);
}

// ---- corners -----------------------------------------------------------------
// Tables whose four corners all differ, on axes of unequal length, so that a
// swapped axis, edge or corner shows.
liberty::ConstraintEntry constraint_entry(const std::string& pin, const std::string& related, const std::string& type) {
  liberty::ConstraintEntry entry;
  entry.cell = "made_up_dff";
  entry.pin = pin;
  entry.related_pin = related;
  entry.timing_type = type;
  if (type == "min_pulse_width") {
    entry.rise_pulse = {{5 * ps, 80 * ps, 1500 * ps}, {101 * ps, 102 * ps, 103 * ps}};
    entry.fall_pulse = {{5 * ps, 80 * ps, 1500 * ps}, {111 * ps, 112 * ps, 113 * ps}};
  } else {
    entry.rise.index_1 = entry.fall.index_1 = {5 * ps, 80 * ps, 1500 * ps};
    entry.rise.index_2 = entry.fall.index_2 = {6 * ps, 70 * ps, 600 * ps, 1400 * ps};
    entry.rise.values = {{1 * ps, 2 * ps, 3 * ps, 4 * ps}, {5 * ps, 6 * ps, 7 * ps, 8 * ps}, {9 * ps, 10 * ps, 11 * ps, 12 * ps}};
    entry.fall.values = entry.rise.values;
    for (auto& row : entry.fall.values)
      for (auto& value : row) value = -value;
  }
  return entry;
}

std::vector<liberty::ConstraintEntry> written_tables() {
  return {constraint_entry("D", "CLK", "setup_rising"),        constraint_entry("D", "CLK", "hold_rising"),
          constraint_entry("RESET_B", "CLK", "recovery_rising"), constraint_entry("RESET_B", "CLK", "removal_rising"),
          constraint_entry("CLK", "CLK", "min_pulse_width"),    constraint_entry("RESET_B", "RESET_B", "min_pulse_width")};
}

TEST(CornerChecks, FourCornersOfEachTableAndTwoEndsOfEachWidth) {
  const auto checks = corner_checks({fixture::flop_cell()}, written_tables());
  ASSERT_EQ(checks.size(), 6u * 4 + 3u * 2);

  // setup_rising rise: constrained slews down index_1, clock slews along index_2
  const std::vector<std::vector<double>> setup_rise = {
      {5 * ps, 6 * ps, 1 * ps}, {5 * ps, 1400 * ps, 4 * ps}, {1500 * ps, 6 * ps, 9 * ps}, {1500 * ps, 1400 * ps, 12 * ps}};
  for (std::size_t k = 0; k < 4; ++k) {
    EXPECT_EQ(checks[k].kind.type, "setup_rising");
    EXPECT_EQ(checks[k].kind.edge, "rise");
    EXPECT_EQ(checks[k].constrained_slew, setup_rise[k][0]) << k;
    EXPECT_EQ(checks[k].related_slew, setup_rise[k][1]) << k;
    EXPECT_EQ(checks[k].written, setup_rise[k][2]) << k;
  }
  EXPECT_EQ(checks[4].kind.edge, "fall");
  EXPECT_EQ(checks[7].written, -12 * ps);

  // CLK high and low pulses, then the clear's low pulse, at the first and last slew
  EXPECT_EQ(checks[24].kind.edge, "rise");
  EXPECT_EQ(checks[24].written, 101 * ps);
  EXPECT_EQ(checks[25].constrained_slew, 1500 * ps);
  EXPECT_EQ(checks[25].related_slew, 1500 * ps);
  EXPECT_EQ(checks[25].written, 103 * ps);
  EXPECT_EQ(checks[26].kind.edge, "fall");
  EXPECT_EQ(checks[27].written, 113 * ps);
  EXPECT_EQ(checks[28].kind.pin, "RESET_B");
  EXPECT_EQ(checks[29].written, 113 * ps);
}

TEST(CornerChecks, MissingOrGarbledTableFails) {
  auto written = written_tables();
  written.erase(written.begin() + 1);
  EXPECT_THROW(corner_checks({fixture::flop_cell()}, written), std::runtime_error);

  written = written_tables();
  written[0].rise.values[2][3] = not_a_number;
  EXPECT_THROW(corner_checks({fixture::flop_cell()}, written), std::runtime_error);

  written = written_tables();
  written[1].fall.values[2].pop_back();
  EXPECT_THROW(corner_checks({fixture::flop_cell()}, written), std::runtime_error);

  written = written_tables();
  written[4].fall_pulse.values.pop_back();
  EXPECT_THROW(corner_checks({fixture::flop_cell()}, written), std::runtime_error);

  Cell combinational = fixture::flop_cell();
  combinational.ff = {};
  EXPECT_THROW(corner_checks({combinational}, written_tables()), std::runtime_error);
}

// ---- search ------------------------------------------------------------------
using Flop = std::function<bool(double)>;

Flop works_from(double boundary) {
  return [boundary](double offset) { return offset >= boundary; };
}

std::size_t run(CornerSearch& search, const Flop& flop) {
  std::size_t rounds = 0;
  while (!search.done()) {
    std::vector<bool> works;
    for (double offset : search.offsets()) works.push_back(flop(offset));
    search.record(works);
    ++rounds;
  }
  return rounds;
}

TEST(CornerSearch, FirstRoundRunsTheWrittenValueAndOneClosingBelow) {
  const CornerSearch search(-39 * ps, 2 * ps, 2, 0.05, false, 0.05 * ps);
  const auto offsets = search.offsets();
  ASSERT_EQ(offsets.size(), 2u);
  EXPECT_NEAR(offsets[0], -39 * ps, tight);
  EXPECT_NEAR(offsets[1], -39.1 * ps, tight);
}

TEST(CornerSearch, BoundaryAtTheWrittenValueEndsInOneRound) {
  CornerSearch search(-39 * ps, 2 * ps, 2, 0.05, false, 0.05 * ps);
  EXPECT_EQ(run(search, works_from(-39.05 * ps)), 1u);
  EXPECT_FALSE(search.beyond());
  EXPECT_NEAR(search.boundary(), -39 * ps, tight);

  // a boundary just past one closing width below takes a second round
  CornerSearch past(-39 * ps, 2 * ps, 2, 0.05, false, 0.05 * ps);
  EXPECT_EQ(run(past, works_from(-39.1001 * ps)), 2u);
  EXPECT_NEAR(past.boundary(), -39.1 * ps, tight);
}

// the hold of D rising at 5 ps on both pins, written before the prelude was mended
TEST(CornerSearch, StepsOutBelowAndHalvesTheBracket) {
  CornerSearch search(-39.06 * ps, 2 * ps, 2, 0.05, false, 0.05 * ps);
  // 0.1 ps to 1.6 ps below work, 3.2 ps below fails, then four halvings to 0.1 ps
  EXPECT_EQ(run(search, works_from(-41.21 * ps)), 10u);
  EXPECT_FALSE(search.beyond());
  EXPECT_GE(search.boundary(), -41.21 * ps);
  EXPECT_LE(search.boundary(), -41.21 * ps + 0.1 * ps + tight);
}

TEST(CornerSearch, StepsOutAbove) {
  CornerSearch search(100 * ps, 5 * ps, 2, 0.05, false, 0.05 * ps);
  run(search, works_from(101.234 * ps));
  EXPECT_FALSE(search.beyond());
  EXPECT_GE(search.boundary(), 101.234 * ps);
  EXPECT_LE(search.boundary(), 101.234 * ps + 0.25 * ps + tight);

  // one closing width above the written value
  CornerSearch next(100 * ps, 5 * ps, 2, 0.05, false, 0.05 * ps);
  EXPECT_EQ(run(next, works_from(100.2 * ps)), 2u);
  EXPECT_NEAR(next.boundary(), 100.25 * ps, tight);
}

TEST(CornerSearch, BoundaryBeyondEitherEnd) {
  CornerSearch above(100 * ps, 5 * ps, 2, 0.05, false, 0.05 * ps);
  run(above, works_from(110.01 * ps));
  EXPECT_TRUE(above.beyond());
  EXPECT_NEAR(above.boundary(), 110 * ps, tight);

  CornerSearch below(100 * ps, 5 * ps, 2, 0.05, false, 0.05 * ps);
  run(below, works_from(89.99 * ps));
  EXPECT_TRUE(below.beyond());
  EXPECT_NEAR(below.boundary(), 90 * ps, tight);

  // just inside either end is found
  CornerSearch inside_above(100 * ps, 5 * ps, 2, 0.05, false, 0.05 * ps);
  run(inside_above, works_from(109.99 * ps));
  EXPECT_FALSE(inside_above.beyond());
  EXPECT_NEAR(inside_above.boundary(), 110 * ps, 0.25 * ps);

  CornerSearch inside_below(100 * ps, 5 * ps, 2, 0.05, false, 0.05 * ps);
  run(inside_below, works_from(90.01 * ps));
  EXPECT_FALSE(inside_below.beyond());
  EXPECT_GE(inside_below.boundary(), 90.01 * ps);
  EXPECT_LE(inside_below.boundary(), 90.26 * ps);
}

TEST(CornerSearch, PulseWidthStopsAtTheFloor) {
  CornerSearch search(3 * ps, 2 * ps, 2, 0.05, true, 0.05 * ps);
  std::vector<double> tried;
  while (!search.done()) {
    std::vector<bool> works;
    for (double offset : search.offsets()) {
      tried.push_back(offset);
      works.push_back(true);
    }
    search.record(works);
  }
  EXPECT_TRUE(search.beyond());
  EXPECT_NEAR(search.boundary(), 0.05 * ps, tight);
  EXPECT_NEAR(*std::min_element(tried.begin(), tried.end()), 0.05 * ps, tight);
}

TEST(CornerSearch, GarbledUseFails) {
  EXPECT_THROW(CornerSearch(not_a_number, 2 * ps, 2, 0.05, false, 0.05 * ps), std::runtime_error);
  EXPECT_THROW(CornerSearch(10 * ps, 0, 2, 0.05, false, 0.05 * ps), std::runtime_error);
  EXPECT_THROW(CornerSearch(10 * ps, 2 * ps, 2, 2, false, 0.05 * ps), std::runtime_error);
  EXPECT_THROW(CornerSearch(0.1 * ps, 2 * ps, 2, 0.05, true, 0.05 * ps), std::runtime_error);

  CornerSearch search(10 * ps, 2 * ps, 2, 0.05, false, 0.05 * ps);
  EXPECT_THROW(search.boundary(), std::runtime_error);
  EXPECT_THROW(search.record({true}), std::runtime_error);

  // works one closing width below a written value that fails
  CornerSearch backwards(10 * ps, 2 * ps, 2, 0.05, false, 0.05 * ps);
  EXPECT_THROW(backwards.record({false, true}), std::runtime_error);

  CornerSearch ended(10 * ps, 2 * ps, 2, 0.05, false, 0.05 * ps);
  ended.record({true, false});
  EXPECT_THROW(ended.record({true}), std::runtime_error);
}

// ---- judge -------------------------------------------------------------------
const ConstraintCornerSettings corner_settings{3 * ns, 2 * ps, 2, 0.05, 0.05, 2 * ps};

CornerCheck judged(double written, double boundary) {
  CornerCheck check;
  check.kind = kind_of("D", "CLK", "hold_rising", "rise", Expect::fall);
  check.written = written;
  check.boundary = boundary;
  judge_corner_check(check, corner_settings);
  return check;
}

TEST(CornerJudge, JustPastEachBound) {
  // 5% of a 100 ps boundary on both sides
  EXPECT_LT(judged(104.99 * ps, 100 * ps).ratio, 1);
  EXPECT_GT(judged(105.01 * ps, 100 * ps).ratio, 1);
  EXPECT_LT(judged(95.01 * ps, 100 * ps).ratio, 1);
  EXPECT_GT(judged(94.99 * ps, 100 * ps).ratio, 1);

  // 2 ps about a boundary below 40 ps
  EXPECT_LT(judged(-8.01 * ps, -10 * ps).ratio, 1);
  EXPECT_GT(judged(-7.99 * ps, -10 * ps).ratio, 1);
  EXPECT_GT(judged(-12.01 * ps, -10 * ps).ratio, 1);

  // the case of hold rise at 5 ps on both pins before the mend
  EXPECT_NEAR(judged(-39.06 * ps, -41.21 * ps).ratio, 2.15 / 2.0605, 1e-3);
}

TEST(CornerJudge, WorstInBothOrders) {
  const auto small = judged(10 * ps, 11 * ps), large = judged(10 * ps, 13 * ps);
  EXPECT_EQ(worst_corner_check({small, large}).boundary, 13 * ps);
  EXPECT_EQ(worst_corner_check({large, small}).boundary, 13 * ps);
}

TEST(CornerJudge, NothingOrNotFiniteFails) {
  EXPECT_THROW(worst_corner_check({}), std::runtime_error);
  auto broken = judged(10 * ps, 11 * ps);
  broken.ratio = not_a_number;
  EXPECT_THROW(worst_corner_check({judged(10 * ps, 13 * ps), broken}), std::runtime_error);
  EXPECT_THROW(judged(not_a_number, 11 * ps), std::invalid_argument);
}

}  // namespace
}  // namespace loadmodel::characterise

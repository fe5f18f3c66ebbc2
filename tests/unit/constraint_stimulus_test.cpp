// ----------------------------------------------------------------------------
// constraint_stimulus_test.cpp  constraint waveforms, kinds and table slews
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/constraint.h"
#include "characterise/settings.h"
#include "flip_flop_cells.h"
#include "wave_checks.h"
#include "source_root.h"

namespace loadmodel::characterise {
namespace {

using fixture::crossings;
using fixture::last_move_before;
using fixture::level_at;

constexpr double ps = 1e-12;
constexpr double vdd = 1.2;
constexpr double half = 0.6;
constexpr double tight = 1e-16;   // s, far below any edge or offset here

// Thresholds of both kits: 50% delays and 20% to 80% slews, so the full ramp
// is slew / 0.6. The data ramp (100 ps) and the clock ramp (200 ps) differ,
// so a swap of the two slews shows.
const Thresholds thresholds{};
constexpr double data_slew = 60 * ps, data_ramp = 100 * ps;
constexpr double clock_slew = 120 * ps, clock_ramp = 200 * ps;
const ConstraintTiming timing{1.1, 0.5e-9};

ConstraintKind kind_of(const std::string& pin, const std::string& related, const std::string& type, const std::string& edge,
                       Expect expect) {
  return {"made_up_dff", pin, related, type, edge, expect, pin == "CLK"};
}

// ---- waveform checks ---------------------------------------------------------
// start and end of the segment that holds a time
std::pair<double, double> segment_at(const Wave& wave, double time) {
  for (std::size_t k = 1; k < wave.size(); ++k)
    if (time >= wave[k - 1].first && time <= wave[k].first) return {wave[k - 1].first, wave[k].first};
  throw std::runtime_error("time outside the wave");
}

void expect_ordered(const Wave& wave, const std::string& name) {
  ASSERT_FALSE(wave.empty()) << name;
  EXPECT_EQ(wave.front().first, 0) << name;
  for (std::size_t k = 1; k < wave.size(); ++k) EXPECT_GT(wave[k].first, wave[k - 1].first) << name << " point " << k;
}

double greatest(const Wave& wave) {
  return std::max_element(wave.begin(), wave.end(), [](const auto& a, const auto& b) { return a.second < b.second; })->second;
}

double least(const Wave& wave) {
  return std::min_element(wave.begin(), wave.end(), [](const auto& a, const auto& b) { return a.second < b.second; })->second;
}

ConstraintStimulus stimulus_of(const ConstraintKind& kind, double offset, double reference_delay = 0) {
  const auto stimulus = constraint_stimulus(kind, thresholds, vdd, data_slew, clock_slew, offset, reference_delay, timing);
  expect_ordered(stimulus.clock, "clock");
  expect_ordered(stimulus.data, "data");
  expect_ordered(stimulus.clear, "clear");
  return stimulus;
}

// The searched clock edge is the last rising one, at the requested slew, and
// the clear is released before anything else moves.
double searched_clock(const ConstraintStimulus& stimulus) {
  const auto rises = crossings(stimulus.clock, half, true);
  EXPECT_FALSE(rises.empty());
  if (rises.empty()) return 0;
  const auto [start, end] = segment_at(stimulus.clock, rises.back());
  EXPECT_NEAR(end - start, clock_ramp, tight);
  EXPECT_EQ(stimulus.edge_node, "clock");
  EXPECT_TRUE(stimulus.edge_rises);
  EXPECT_NEAR(stimulus.edge_time, rises.back(), tight);
  EXPECT_NEAR(stimulus.edge_start, start, tight);
  return rises.back();
}

// ---- setup and hold ----------------------------------------------------------
// A positive setup offset puts D's crossing before the clock's.
TEST(ConstraintStimulus, SetupRiseCrossesBeforeTheClock) {
  const auto stimulus = stimulus_of(kind_of("D", "CLK", "setup_rising", "rise", Expect::rise), 100 * ps);
  const double clock = searched_clock(stimulus);

  const auto rises = crossings(stimulus.data, half, true);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_NEAR(clock - rises[0], 100 * ps, tight);
  EXPECT_TRUE(crossings(stimulus.data, half, false).empty());
  const auto [start, end] = segment_at(stimulus.data, rises[0]);
  EXPECT_NEAR(end - start, data_ramp, tight);

  // the prelude clock pulse stores the old level, with the clear released
  const auto prelude = crossings(stimulus.clock, half, true);
  ASSERT_EQ(prelude.size(), 2u);
  EXPECT_EQ(level_at(stimulus.data, prelude[0]), 0);
  EXPECT_EQ(level_at(stimulus.clear, prelude[0]), vdd);
  EXPECT_TRUE(crossings(stimulus.clear, half, false).empty());
}

TEST(ConstraintStimulus, SetupFallCrossesBeforeTheClock) {
  const auto stimulus = stimulus_of(kind_of("D", "CLK", "setup_rising", "fall", Expect::fall), 100 * ps);
  const double clock = searched_clock(stimulus);

  const auto falls = crossings(stimulus.data, half, false);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_NEAR(clock - falls[0], 100 * ps, tight);
  EXPECT_TRUE(crossings(stimulus.data, half, true).empty());
  const auto [start, end] = segment_at(stimulus.data, falls[0]);
  EXPECT_NEAR(end - start, data_ramp, tight);
  EXPECT_EQ(level_at(stimulus.data, crossings(stimulus.clock, half, true).front()), vdd);
}

TEST(ConstraintStimulus, NegativeSetupCrossesAfterTheClock) {
  const auto stimulus = stimulus_of(kind_of("D", "CLK", "setup_rising", "rise", Expect::rise), -100 * ps);
  const double clock = searched_clock(stimulus);
  const auto rises = crossings(stimulus.data, half, true);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_NEAR(rises[0] - clock, 100 * ps, tight);
}

// Hold stores the new level in the prelude, takes the old one with a fast
// edge, and the searched edge brings the new level back after the clock.
TEST(ConstraintStimulus, HoldRiseCrossesAfterTheClock) {
  const auto stimulus = stimulus_of(kind_of("D", "CLK", "hold_rising", "rise", Expect::fall), 100 * ps);
  const double clock = searched_clock(stimulus);

  const auto rises = crossings(stimulus.data, half, true);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_NEAR(rises[0] - clock, 100 * ps, tight);
  const auto [start, end] = segment_at(stimulus.data, rises[0]);
  EXPECT_NEAR(end - start, data_ramp, tight);

  const auto clock_rises = crossings(stimulus.clock, half, true);
  const auto clock_falls = crossings(stimulus.clock, half, false);
  ASSERT_EQ(clock_rises.size(), 2u);
  ASSERT_EQ(clock_falls.size(), 1u);
  EXPECT_EQ(stimulus.data.front().second, vdd);
  EXPECT_EQ(level_at(stimulus.data, clock_rises[0]), vdd);

  const auto falls = crossings(stimulus.data, half, false);
  ASSERT_EQ(falls.size(), 1u);
  const auto [fast_start, fast_end] = segment_at(stimulus.data, falls[0]);
  EXPECT_GE(fast_start, segment_at(stimulus.clock, clock_falls[0]).second);
  EXPECT_LE(fast_end, start);
  EXPECT_LT(fast_end - fast_start, data_ramp);
  EXPECT_EQ(level_at(stimulus.data, start), 0);
}

TEST(ConstraintStimulus, HoldFallCrossesAfterTheClock) {
  const auto stimulus = stimulus_of(kind_of("D", "CLK", "hold_rising", "fall", Expect::rise), 100 * ps);
  const double clock = searched_clock(stimulus);

  const auto falls = crossings(stimulus.data, half, false);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_NEAR(falls[0] - clock, 100 * ps, tight);

  const auto clock_rises = crossings(stimulus.clock, half, true);
  ASSERT_EQ(clock_rises.size(), 2u);
  EXPECT_EQ(stimulus.data.front().second, 0);
  EXPECT_EQ(level_at(stimulus.data, clock_rises[0]), 0);
  const auto rises = crossings(stimulus.data, half, true);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_GT(rises[0], clock_rises[0]);
  EXPECT_LT(rises[0], segment_at(stimulus.data, falls[0]).first);
}

// ---- quiet before the searched edges -----------------------------------------
// The master latch settles slowly after D takes the old level, so every
// prelude edge ends 3 ns before the first searched ramp starts, for hold
// with its old-level edge too.
TEST(ConstraintStimulus, PreludeEndsLongBeforeTheSearchedEdges) {
  for (const auto& kind : constraint_kinds(fixture::flop_cell()))
    for (double offset : {-150 * ps, 150 * ps}) {
      if (kind.pulse() && offset < 0) continue;
      const auto stimulus = stimulus_of(kind, offset);
      const Wave& constrained = kind.pin == "D" ? stimulus.data : kind.pin == "CLK" ? stimulus.clock : stimulus.clear;
      double first = stimulus.edge_start;
      for (std::size_t k = constrained.size() - 1; k > 0; --k)
        if (constrained[k].second != constrained[k - 1].second && constrained[k].first - constrained[k - 1].first > 99 * ps)
          first = std::min(first, constrained[k - 1].first);
      for (const Wave* wave : {&stimulus.clock, &stimulus.data, &stimulus.clear})
        EXPECT_GE(first - last_move_before(*wave, first, tight), 3e-9 - tight) << kind.pin << " " << kind.type << " " << kind.edge;
      if (kind.type == "hold_rising") {
        EXPECT_EQ(crossings(stimulus.data, half, kind.edge == "rise").size(), 1u);
      }
    }
}

// ---- recovery and removal ----------------------------------------------------
// Q starts cleared with D high, and the clock has no prelude pulse.
TEST(ConstraintStimulus, RecoveryReleasesBeforeTheClock) {
  const auto stimulus = stimulus_of(kind_of("RESET_B", "CLK", "recovery_rising", "rise", Expect::rise), 50 * ps);
  const double clock = searched_clock(stimulus);
  EXPECT_EQ(crossings(stimulus.clock, half, true).size(), 1u);

  const auto rises = crossings(stimulus.clear, half, true);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_NEAR(clock - rises[0], 50 * ps, tight);
  const auto [start, end] = segment_at(stimulus.clear, rises[0]);
  EXPECT_NEAR(end - start, data_ramp, tight);
  EXPECT_EQ(stimulus.clear.front().second, 0);
  EXPECT_EQ(least(stimulus.data), vdd);
}

TEST(ConstraintStimulus, RemovalReleasesAfterTheClock) {
  const auto stimulus = stimulus_of(kind_of("RESET_B", "CLK", "removal_rising", "rise", Expect::stay_low), 50 * ps);
  const double clock = searched_clock(stimulus);
  const auto rises = crossings(stimulus.clear, half, true);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_NEAR(rises[0] - clock, 50 * ps, tight);
}

// ---- pulses ------------------------------------------------------------------
TEST(PulseWave, WidePulseReachesTheRail) {
  const Wave wave = pulse_wave(1e-9, 1.3e-9, 100 * ps, vdd, false);
  expect_ordered(wave, "pulse");
  EXPECT_EQ(greatest(wave), vdd);
  EXPECT_EQ(wave.back().second, 0);
  const auto rises = crossings(wave, half, true), falls = crossings(wave, half, false);
  ASSERT_EQ(rises.size(), 1u);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_NEAR(falls[0] - rises[0], 300 * ps, tight);
  EXPECT_NEAR(rises[0], 1.05e-9, tight);
}

// The second ramp starts before the first ends, so the pulse stops at 40 of
// its 100 ps ramp.
TEST(PulseWave, NarrowPulsePeaksBelowTheRail) {
  const Wave wave = pulse_wave(1e-9, 1.04e-9, 100 * ps, vdd, false);
  expect_ordered(wave, "pulse");
  EXPECT_NEAR(greatest(wave), 0.4 * vdd, 1e-12);
  EXPECT_EQ(wave.back().second, 0);
  EXPECT_TRUE(crossings(wave, half, true).empty());
}

TEST(PulseWave, LowPulseMirrorsTheHighOne) {
  const Wave wide = pulse_wave(1e-9, 1.3e-9, 100 * ps, vdd, true);
  expect_ordered(wide, "wide");
  EXPECT_EQ(wide.front().second, vdd);
  EXPECT_EQ(wide.back().second, vdd);
  EXPECT_EQ(least(wide), 0);
  const auto falls = crossings(wide, half, false), rises = crossings(wide, half, true);
  ASSERT_EQ(falls.size(), 1u);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_NEAR(rises[0] - falls[0], 300 * ps, tight);

  const Wave narrow = pulse_wave(1e-9, 1.04e-9, 100 * ps, vdd, true);
  expect_ordered(narrow, "narrow");
  EXPECT_NEAR(least(narrow), 0.6 * vdd, 1e-12);
}

TEST(PulseWave, EdgesOutOfOrderFail) {
  EXPECT_THROW(pulse_wave(1e-9, 1e-9, 100 * ps, vdd, false), std::runtime_error);
  EXPECT_THROW(pulse_wave(1e-9, 0.9e-9, 100 * ps, vdd, true), std::runtime_error);
  EXPECT_NO_THROW(pulse_wave(1e-9, 1.001e-9, 100 * ps, vdd, false));
}

// ---- min_pulse_width ---------------------------------------------------------
// A high clock pulse stores D with its rising first edge.
TEST(PulseStimulus, ClockHighPulseCapturesOnItsFirstEdge) {
  const auto stimulus = stimulus_of(kind_of("CLK", "CLK", "min_pulse_width", "rise", Expect::rise), 300 * ps);
  const auto rises = crossings(stimulus.clock, half, true), falls = crossings(stimulus.clock, half, false);
  ASSERT_EQ(rises.size(), 1u);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_NEAR(falls[0] - rises[0], 300 * ps, tight);
  const auto [start, end] = segment_at(stimulus.clock, rises[0]);
  EXPECT_NEAR(end - start, data_ramp, tight);

  EXPECT_EQ(stimulus.edge_node, "clock");
  EXPECT_TRUE(stimulus.edge_rises);
  EXPECT_NEAR(stimulus.edge_time, rises[0], tight);
  EXPECT_NEAR(stimulus.edge_start, start, tight);
  EXPECT_EQ(least(stimulus.data), vdd);
  EXPECT_EQ(level_at(stimulus.clear, start), vdd);
}

// A low clock pulse stores D with the rising edge that ends it.
TEST(PulseStimulus, ClockLowPulseCapturesOnItsSecondEdge) {
  const auto stimulus = stimulus_of(kind_of("CLK", "CLK", "min_pulse_width", "fall", Expect::rise), 300 * ps);
  EXPECT_EQ(stimulus.clock.front().second, vdd);
  const auto falls = crossings(stimulus.clock, half, false), rises = crossings(stimulus.clock, half, true);
  ASSERT_EQ(falls.size(), 1u);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_NEAR(rises[0] - falls[0], 300 * ps, tight);

  EXPECT_EQ(stimulus.edge_node, "clock");
  EXPECT_TRUE(stimulus.edge_rises);
  EXPECT_NEAR(stimulus.edge_time, rises[0], tight);
  EXPECT_NEAR(stimulus.edge_start, segment_at(stimulus.clock, rises[0]).first, tight);
}

// A low clear pulse clears Q, stored high in the prelude, with its falling
// first edge.
TEST(PulseStimulus, ClearLowPulseClearsOnItsFirstEdge) {
  const auto stimulus = stimulus_of(kind_of("RESET_B", "RESET_B", "min_pulse_width", "fall", Expect::fall), 300 * ps);
  const auto falls = crossings(stimulus.clear, half, false), rises = crossings(stimulus.clear, half, true);
  ASSERT_EQ(falls.size(), 1u);
  ASSERT_EQ(rises.size(), 2u);
  EXPECT_LT(rises[0], falls[0]);
  EXPECT_NEAR(rises[1] - falls[0], 300 * ps, tight);
  const auto [start, end] = segment_at(stimulus.clear, falls[0]);
  EXPECT_NEAR(end - start, data_ramp, tight);

  EXPECT_EQ(stimulus.edge_node, "clear");
  EXPECT_FALSE(stimulus.edge_rises);
  EXPECT_NEAR(stimulus.edge_time, falls[0], tight);
  EXPECT_NEAR(stimulus.edge_start, start, tight);

  const auto clock_rises = crossings(stimulus.clock, half, true);
  ASSERT_EQ(clock_rises.size(), 1u);
  EXPECT_GT(clock_rises[0], rises[0]);
  EXPECT_EQ(stimulus.clock.back().second, 0);
  EXPECT_LE(stimulus.clock.back().first, start);
  EXPECT_EQ(least(stimulus.data), vdd);
}

TEST(PulseStimulus, WidthWithNoSecondEdgeFails) {
  EXPECT_THROW(stimulus_of(kind_of("CLK", "CLK", "min_pulse_width", "rise", Expect::rise), 0), std::runtime_error);
  EXPECT_THROW(stimulus_of(kind_of("CLK", "CLK", "min_pulse_width", "rise", Expect::rise), -10 * ps), std::runtime_error);
}

// ---- sample times ------------------------------------------------------------
// Q is sampled 1.1 reference delays past the capturing edge, and the stop
// lies settle past the later of that sample and the constrained edge's end.
TEST(SampleTimes, PushOutAndStopOfAPulse) {
  const ConstraintKind high = kind_of("CLK", "CLK", "min_pulse_width", "rise", Expect::rise);
  auto stimulus = stimulus_of(high, 300 * ps, 100 * ps);
  const double pulse_end = stimulus.clock.back().first;
  EXPECT_NEAR(stimulus.push_out, stimulus.edge_time + 110 * ps, tight);
  ASSERT_LT(stimulus.push_out, pulse_end);
  EXPECT_NEAR(stimulus.stop, pulse_end + 0.5e-9, tight);

  stimulus = stimulus_of(high, 300 * ps, 1e-9);
  EXPECT_NEAR(stimulus.push_out, stimulus.edge_time + 1.1e-9, tight);
  ASSERT_GT(stimulus.push_out, pulse_end);
  EXPECT_NEAR(stimulus.stop, stimulus.push_out + 0.5e-9, tight);
}

TEST(SampleTimes, PushOutAndStopOfASetup) {
  const ConstraintKind setup = kind_of("D", "CLK", "setup_rising", "rise", Expect::rise);
  auto stimulus = stimulus_of(setup, 100 * ps, 500 * ps);
  EXPECT_NEAR(stimulus.push_out, stimulus.edge_time + 550 * ps, tight);
  ASSERT_GT(stimulus.push_out, stimulus.data.back().first);
  EXPECT_NEAR(stimulus.stop, stimulus.push_out + 0.5e-9, tight);

  // D crosses 1.5 ns after the clock, far past the push-out
  stimulus = stimulus_of(setup, -1.5e-9, 100 * ps);
  const double data_end = stimulus.data.back().first;
  ASSERT_GT(data_end, stimulus.push_out);
  EXPECT_NEAR(stimulus.stop, data_end + 0.5e-9, tight);
}

TEST(SampleTimes, ReferencePointHasNoPushOut) {
  for (const auto& kind : {kind_of("CLK", "CLK", "min_pulse_width", "rise", Expect::rise),
                           kind_of("D", "CLK", "hold_rising", "fall", Expect::rise)}) {
    const auto stimulus = stimulus_of(kind, 300 * ps, 0);
    EXPECT_EQ(stimulus.push_out, 0) << kind.type;
    EXPECT_GT(stimulus.stop, std::max({stimulus.edge_time, stimulus.clock.back().first, stimulus.data.back().first}) + 0.5e-9)
        << kind.type;
  }
}

// ---- uneven thresholds -------------------------------------------------------
// A rising input is timed at 40% of vdd and a falling one at 30%, so a falling
// ramp passes its threshold 70% of the way along, and a ramp placed by the
// wrong fraction or the wrong edge's threshold shows.
Thresholds uneven_inputs() {
  Thresholds uneven;
  uneven.input_rise = 0.4;
  uneven.input_fall = 0.3;
  return uneven;
}

constexpr double rise_level = 0.4 * vdd, fall_level = 0.3 * vdd;

ConstraintStimulus uneven_stimulus(const ConstraintKind& kind, double offset) {
  return constraint_stimulus(kind, uneven_inputs(), vdd, data_slew, clock_slew, offset, 100 * ps, timing);
}

TEST(UnevenThresholds, SetupFallCrossesItsOwnLevel) {
  const auto stimulus = uneven_stimulus(kind_of("D", "CLK", "setup_rising", "fall", Expect::fall), 100 * ps);
  const auto clock = crossings(stimulus.clock, rise_level, true);
  const auto falls = crossings(stimulus.data, fall_level, false);
  ASSERT_EQ(clock.size(), 2u);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_NEAR(stimulus.edge_time, clock.back(), tight);
  EXPECT_NEAR(clock.back() - falls[0], 100 * ps, tight);
  EXPECT_GT(stimulus.stop, stimulus.data.back().first);
}

TEST(UnevenThresholds, HoldRiseCrossesItsOwnLevel) {
  const auto stimulus = uneven_stimulus(kind_of("D", "CLK", "hold_rising", "rise", Expect::fall), 100 * ps);
  const auto clock = crossings(stimulus.clock, rise_level, true);
  const auto rises = crossings(stimulus.data, rise_level, true);
  ASSERT_EQ(clock.size(), 2u);
  ASSERT_EQ(rises.size(), 1u);
  EXPECT_NEAR(rises[0] - clock.back(), 100 * ps, tight);
}

TEST(UnevenThresholds, PulseWidthsRunBetweenEachEdgesLevel) {
  auto stimulus = uneven_stimulus(kind_of("CLK", "CLK", "min_pulse_width", "rise", Expect::rise), 300 * ps);
  auto rises = crossings(stimulus.clock, rise_level, true);
  auto falls = crossings(stimulus.clock, fall_level, false);
  ASSERT_EQ(rises.size(), 1u);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_NEAR(falls[0] - rises[0], 300 * ps, tight);
  EXPECT_NEAR(stimulus.edge_time, rises[0], tight);

  stimulus = uneven_stimulus(kind_of("CLK", "CLK", "min_pulse_width", "fall", Expect::rise), 300 * ps);
  rises = crossings(stimulus.clock, rise_level, true);
  falls = crossings(stimulus.clock, fall_level, false);
  ASSERT_EQ(rises.size(), 1u);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_NEAR(rises[0] - falls[0], 300 * ps, tight);
  EXPECT_NEAR(stimulus.edge_time, rises[0], tight);

  stimulus = uneven_stimulus(kind_of("RESET_B", "RESET_B", "min_pulse_width", "fall", Expect::fall), 300 * ps);
  rises = crossings(stimulus.clear, rise_level, true);
  falls = crossings(stimulus.clear, fall_level, false);
  ASSERT_EQ(rises.size(), 2u);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_NEAR(rises[1] - falls[0], 300 * ps, tight);
  EXPECT_NEAR(stimulus.edge_time, falls[0], tight);
  EXPECT_NEAR(stimulus.push_out, falls[0] + 110 * ps, tight);
}

// ---- kinds -------------------------------------------------------------------
TEST(ConstraintKinds, NineTablesOfAFlipFlopWithAClear) {
  const auto kinds = constraint_kinds(fixture::flop_cell());
  const std::vector<ConstraintKind> expected = {
      kind_of("D", "CLK", "setup_rising", "rise", Expect::rise),
      kind_of("D", "CLK", "setup_rising", "fall", Expect::fall),
      kind_of("D", "CLK", "hold_rising", "rise", Expect::fall),
      kind_of("D", "CLK", "hold_rising", "fall", Expect::rise),
      kind_of("RESET_B", "CLK", "recovery_rising", "rise", Expect::rise),
      kind_of("RESET_B", "CLK", "removal_rising", "rise", Expect::stay_low),
      kind_of("CLK", "CLK", "min_pulse_width", "rise", Expect::rise),
      kind_of("CLK", "CLK", "min_pulse_width", "fall", Expect::rise),
      kind_of("RESET_B", "RESET_B", "min_pulse_width", "fall", Expect::fall)};
  ASSERT_EQ(kinds.size(), expected.size());
  for (std::size_t k = 0; k < kinds.size(); ++k) {
    const std::string name = expected[k].pin + " " + expected[k].type + " " + expected[k].edge;
    EXPECT_EQ(kinds[k].cell, "made_up_dff") << name;
    EXPECT_EQ(kinds[k].pin, expected[k].pin) << name;
    EXPECT_EQ(kinds[k].related_pin, expected[k].related_pin) << name;
    EXPECT_EQ(kinds[k].type, expected[k].type) << name;
    EXPECT_EQ(kinds[k].edge, expected[k].edge) << name;
    EXPECT_EQ(kinds[k].expect, expected[k].expect) << name;
    EXPECT_EQ(kinds[k].on_clock, expected[k].on_clock) << name;
  }
}

TEST(ConstraintKinds, CellWithoutAnFfGroupHasNone) {
  Cell cell = fixture::flop_cell();
  cell.ff = {};
  EXPECT_TRUE(constraint_kinds(cell).empty());

  // no clear: setup, hold and the clock's pulses only
  cell = fixture::flop_cell();
  cell.ff.clear.clear();
  const auto kinds = constraint_kinds(cell);
  ASSERT_EQ(kinds.size(), 6u);
  for (const auto& kind : kinds) EXPECT_NE(kind.pin, "RESET_B") << kind.type;
}

// The ends of the committed slew axis and their geometric middle,
// sqrt(5 ps x 1.5 ns) = 86.6025 ps, rounded to five digits.
TEST(ConstraintSlews, CommittedGrid) {
  const auto slews = constraint_slews(load_settings(source_root()).grid);
  ASSERT_EQ(slews.size(), 3u);
  EXPECT_NEAR(slews[0], 5 * ps, 1e-20);
  EXPECT_NEAR(slews[1], 86.603 * ps, 1e-20);
  EXPECT_NEAR(slews[2], 1.5e-9, 1e-20);
}

}  // namespace
}  // namespace loadmodel::characterise

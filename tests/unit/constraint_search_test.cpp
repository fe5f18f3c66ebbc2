// ----------------------------------------------------------------------------
// constraint_search_test.cpp  constraint bisection, judge and sweep tests
// ----------------------------------------------------------------------------
#include "characterise/constraint_search.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using loadmodel::characterise::cell_works;
using loadmodel::characterise::Expect;
using loadmodel::characterise::OffsetSearch;
using loadmodel::characterise::QSamples;
using loadmodel::characterise::SearchLimits;
using loadmodel::characterise::sweep_error;
using loadmodel::characterise::SweepError;
using loadmodel::characterise::SweepResult;
using loadmodel::characterise::worst_sweep_error;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const std::string name = "sg13g2_dfrbp_1/D setup_rising rise at constrained slew 5 ps, clock slew 86.6 ps";

using Cell = std::function<bool(double)>;

Cell works_from(double boundary) {
  return [boundary](double offset) { return offset >= boundary; };
}

Cell works_up_to(double boundary) {
  return [boundary](double offset) { return offset <= boundary; };
}

void step(OffsetSearch& search, const Cell& cell) {
  std::vector<bool> works;
  for (double offset : search.offsets()) works.push_back(cell(offset));
  search.record(works);
}

void run(OffsetSearch& search, const Cell& cell) {
  while (!search.done()) step(search, cell);
}

std::string failure_of(OffsetSearch& search, const Cell& cell) {
  try {
    run(search, cell);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// ----------------------------------------------------------------------------
// Rounds
// ----------------------------------------------------------------------------

TEST(ConstraintSearch, RoundOffsets) {
  OffsetSearch search(name, 2 * ns, -2 * ns);
  EXPECT_EQ(search.offsets(), std::vector<double>({2 * ns}));
  search.record({true});
  EXPECT_EQ(search.offsets(), std::vector<double>({-2 * ns, 0.0}));
  search.record({false, false});
  EXPECT_EQ(search.offsets(), std::vector<double>({1 * ns}));
  EXPECT_EQ(search.rounds(), 2u);
  EXPECT_DOUBLE_EQ(search.failing(), 0.0);
  EXPECT_DOUBLE_EQ(search.value(), 2 * ns);
}

TEST(ConstraintSearch, RecordChecks) {
  OffsetSearch search(name, 2 * ns, -2 * ns);
  EXPECT_THROW(search.value(), std::logic_error);
  EXPECT_THROW(search.short_offset(), std::logic_error);
  EXPECT_THROW(search.record({true, true}), std::invalid_argument);
  search.record({true});
  EXPECT_THROW(search.record({false}), std::invalid_argument);

  run(search, works_from(0.3 * ps));
  EXPECT_TRUE(search.offsets().empty());
  EXPECT_THROW(search.record({}), std::logic_error);
}

TEST(ConstraintSearch, BadWindowOrLimitsThrow) {
  SearchLimits one_round;
  one_round.rounds = 1;
  SearchLimits negative_floor;
  negative_floor.floor = -1 * ps;
  SearchLimits zero_cap;
  zero_cap.absolute = 0;
  EXPECT_THROW(OffsetSearch(name, 1 * ns, 1 * ns), std::invalid_argument);
  EXPECT_THROW(OffsetSearch(name, not_a_number, -1 * ns), std::invalid_argument);
  EXPECT_THROW(OffsetSearch(name, 2 * ns, -2 * ns, one_round), std::invalid_argument);
  EXPECT_THROW(OffsetSearch(name, 2 * ns, -2 * ns, negative_floor), std::invalid_argument);
  EXPECT_THROW(OffsetSearch(name, 2 * ns, -2 * ns, zero_cap), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Round limit
// ----------------------------------------------------------------------------

// After round k >= 1 the bracket is the window / 2^k. A 4 ns window reaches
// 4 ns / 2^17 = 30.5 fs in round 17, the 18th, and is still 61 fs in round 16.
// An 8 ns window is still 61 fs in round 17 and needs round 18.

TEST(ConstraintSearch, ClosesAtRoundLimit) {
  OffsetSearch search(name, 2 * ns, -2 * ns);
  run(search, works_from(0.3 * ps));
  EXPECT_TRUE(search.closed());
  EXPECT_EQ(search.rounds(), 18u);
  EXPECT_GE(search.value(), 0.3 * ps);
  EXPECT_LT(search.failing(), 0.3 * ps);
  EXPECT_NEAR(search.value() - search.failing(), 4 * ns / 131072, 1e-18);
}

TEST(ConstraintSearch, StoppedByRoundLimit) {
  OffsetSearch search(name, 4 * ns, -4 * ns);
  run(search, works_from(0.3 * ps));
  EXPECT_TRUE(search.done());
  EXPECT_FALSE(search.closed());
  EXPECT_EQ(search.rounds(), 18u);
  EXPECT_GE(search.value(), 0.3 * ps);
  EXPECT_LT(search.failing(), 0.3 * ps);
  EXPECT_NEAR(search.value() - search.failing(), 8 * ns / 131072, 1e-18);

  // one round more closes it
  SearchLimits longer;
  longer.rounds = 19;
  OffsetSearch again(name, 4 * ns, -4 * ns, longer);
  run(again, works_from(0.3 * ps));
  EXPECT_TRUE(again.closed());
  EXPECT_EQ(again.rounds(), 19u);
}

// ----------------------------------------------------------------------------
// Closing bracket
// ----------------------------------------------------------------------------

// A 16 ps window centred on the working end w, with the boundary 0.7 ps below
// it, gives brackets of 8, 4, 2 and 1 ps in rounds 1 to 4 and keeps w. 1 ps
// lies inside 0.1 x 10.01 ps and past 0.1 x 9.99 ps.

TEST(ConstraintSearch, BracketJustInsideRelative) {
  const double working = 10.01 * ps;
  OffsetSearch search(name, working + 8 * ps, working - 8 * ps);
  for (int round = 0; round < 4; ++round) step(search, works_from(working - 0.7 * ps));
  EXPECT_FALSE(search.done());
  step(search, works_from(working - 0.7 * ps));
  EXPECT_TRUE(search.closed());
  EXPECT_EQ(search.rounds(), 5u);
  EXPECT_NEAR(search.value(), working, 1e-18);
}

TEST(ConstraintSearch, BracketJustPastRelative) {
  const double working = 9.99 * ps;
  OffsetSearch search(name, working + 8 * ps, working - 8 * ps);
  for (int round = 0; round < 5; ++round) step(search, works_from(working - 0.7 * ps));
  EXPECT_FALSE(search.done());
  EXPECT_NEAR(search.value(), working, 1e-18);
  step(search, works_from(working - 0.7 * ps));
  EXPECT_TRUE(search.closed());
  EXPECT_EQ(search.rounds(), 6u);
  EXPECT_NEAR(search.value(), working - 0.5 * ps, 1e-18);
}

// A working end of 125 ps with a 1 ps cap: the window of 16 ps halves to
// 1 ps after round 4. A cap just above 1 ps closes there, one just below
// waits for the 0.5 ps bracket of round 5, although 0.1 |working| is 12.5 ps.
TEST(ConstraintSearch, BracketJustInsideAbsolute) {
  SearchLimits capped;
  capped.absolute = 1.001 * ps;
  const double working = 125 * ps;
  OffsetSearch search(name, working + 8 * ps, working - 8 * ps, capped);
  for (int round = 0; round < 4; ++round) step(search, works_from(working - 0.7 * ps));
  EXPECT_FALSE(search.done());
  step(search, works_from(working - 0.7 * ps));
  EXPECT_TRUE(search.closed());
  EXPECT_EQ(search.rounds(), 5u);
  EXPECT_NEAR(search.value(), working, 1e-18);
}

TEST(ConstraintSearch, BracketJustPastAbsolute) {
  SearchLimits capped;
  capped.absolute = 0.999 * ps;
  const double working = 125 * ps;
  OffsetSearch search(name, working + 8 * ps, working - 8 * ps, capped);
  for (int round = 0; round < 5; ++round) step(search, works_from(working - 0.7 * ps));
  EXPECT_FALSE(search.done());
  step(search, works_from(working - 0.7 * ps));
  EXPECT_TRUE(search.closed());
  EXPECT_EQ(search.rounds(), 6u);
  EXPECT_NEAR(search.value(), working - 0.5 * ps, 1e-18);
}

// Boundary 0.01 ps in a 0.72 ps window: brackets of 0.36, 0.18, 0.09 and
// 0.045 ps, far above 0.1 |working|, so the floor alone closes the search.
TEST(ConstraintSearch, FloorNearZero) {
  OffsetSearch search(name, 0.36 * ps, -0.36 * ps);
  run(search, works_from(0.01 * ps));
  EXPECT_TRUE(search.closed());
  EXPECT_EQ(search.rounds(), 5u);
  EXPECT_NEAR(search.value(), 0.045 * ps, 1e-18);

  SearchLimits lower;
  lower.floor = 0.04 * ps;
  OffsetSearch again(name, 0.36 * ps, -0.36 * ps, lower);
  run(again, works_from(0.01 * ps));
  EXPECT_TRUE(again.closed());
  EXPECT_EQ(again.rounds(), 6u);
  EXPECT_NEAR(again.value(), 0.0225 * ps, 1e-18);
}

// ----------------------------------------------------------------------------
// Failed searches
// ----------------------------------------------------------------------------

TEST(ConstraintSearch, NoBoundaryInWindowFails) {
  OffsetSearch search(name, 2 * ns, -2 * ns);
  const std::string message = failure_of(search, [](double) { return true; });
  EXPECT_NE(message.find(name), std::string::npos) << message;
  EXPECT_NE(message.find("no working and failing offset lies in the window"), std::string::npos) << message;
  EXPECT_NE(message.find("-2000 ps"), std::string::npos) << message;
  EXPECT_NE(message.find(" 2000 ps"), std::string::npos) << message;
  EXPECT_EQ(search.rounds(), 1u);
  EXPECT_THROW(search.value(), std::runtime_error);
  EXPECT_THROW(search.short_offset(), std::runtime_error);
}

TEST(ConstraintSearch, WorkingEndFailingFails) {
  OffsetSearch search(name, 2 * ns, -2 * ns);
  const std::string message = failure_of(search, [](double) { return false; });
  EXPECT_NE(message.find(name), std::string::npos) << message;
  EXPECT_NE(message.find("working end"), std::string::npos) << message;
  EXPECT_EQ(search.rounds(), 0u);
  EXPECT_THROW(search.value(), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Hold values and short offsets
// ----------------------------------------------------------------------------

TEST(ConstraintSearch, NegativeHold) {
  OffsetSearch search(name, 2 * ns, -2 * ns);
  run(search, works_from(-3 * ps));
  ASSERT_TRUE(search.closed());
  const double value = search.value();
  const double bracket = value - search.failing();
  EXPECT_GE(value, -3 * ps);
  EXPECT_LE(value, -3 * ps + bracket);
  EXPECT_LE(bracket, 0.1 * std::fabs(value));
  EXPECT_DOUBLE_EQ(search.short_offset(), value - 0.3 * std::fabs(value));
}

TEST(ConstraintSearch, HoldOfZero) {
  OffsetSearch search(name, 2 * ns, -2 * ns);
  run(search, works_from(0.0));
  EXPECT_TRUE(search.closed());
  EXPECT_EQ(search.rounds(), 18u);
  EXPECT_EQ(search.value(), 0.0);
  EXPECT_EQ(search.short_offset(), 0.0);
}

TEST(ConstraintSearch, ShortOffsetOfMinusTwo) {
  // the 1 fs window closes in round 1 with the working end kept
  OffsetSearch search(name, -2 * ps, -2.001 * ps);
  run(search, works_from(-2 * ps));
  EXPECT_TRUE(search.closed());
  EXPECT_EQ(search.rounds(), 2u);
  EXPECT_DOUBLE_EQ(search.value(), -2 * ps);
  EXPECT_DOUBLE_EQ(search.short_offset(), -2.6 * ps);
}

TEST(ConstraintSearch, FailingEndAbove) {
  OffsetSearch search(name, -2 * ns, 2 * ns);
  run(search, works_up_to(5 * ps));
  ASSERT_TRUE(search.closed());
  const double value = search.value();
  EXPECT_LE(value, 5 * ps);
  EXPECT_GT(search.failing(), 5 * ps);
  EXPECT_LE(search.failing() - value, 0.1 * value);
  EXPECT_DOUBLE_EQ(search.short_offset(), 1.3 * value);
}

// ----------------------------------------------------------------------------
// Judge
// ----------------------------------------------------------------------------

namespace {

constexpr double vdd = 1.2;
constexpr double threshold = 0.5;
constexpr double rail = 0.1;

QSamples switching(double at_push_out, double at_stop) {
  QSamples samples;
  samples.at_push_out = at_push_out;
  samples.at_stop = at_stop;
  return samples;
}

QSamples holding(double least, double greatest) {
  QSamples samples;
  samples.least = least;
  samples.greatest = greatest;
  return samples;
}

}  // namespace

TEST(ConstraintJudge, RiseOnTime) {
  EXPECT_TRUE(cell_works(Expect::rise, switching(0.9 * vdd, 0.95 * vdd), vdd, threshold, rail));
  EXPECT_TRUE(cell_works(Expect::fall, switching(0.1 * vdd, 0.05 * vdd), vdd, threshold, rail));
}

TEST(ConstraintJudge, RiseThatFallsBackFails) {
  EXPECT_FALSE(cell_works(Expect::rise, switching(0.9 * vdd, 0.05 * vdd), vdd, threshold, rail));
  EXPECT_FALSE(cell_works(Expect::fall, switching(0.1 * vdd, 0.95 * vdd), vdd, threshold, rail));
}

TEST(ConstraintJudge, LateAtPushOutFails) {
  EXPECT_FALSE(cell_works(Expect::rise, switching(0.4 * vdd, vdd), vdd, threshold, rail));
  EXPECT_FALSE(cell_works(Expect::fall, switching(0.6 * vdd, 0.0), vdd, threshold, rail));
}

TEST(ConstraintJudge, StayWithinRail) {
  EXPECT_TRUE(cell_works(Expect::stay_low, holding(-0.02 * vdd, 0.09 * vdd), vdd, threshold, rail));
  EXPECT_FALSE(cell_works(Expect::stay_low, holding(0.0, 0.11 * vdd), vdd, threshold, rail));
  EXPECT_TRUE(cell_works(Expect::stay_high, holding(0.91 * vdd, vdd), vdd, threshold, rail));
  EXPECT_FALSE(cell_works(Expect::stay_high, holding(0.89 * vdd, vdd), vdd, threshold, rail));
}

TEST(ConstraintJudge, SampleNotFiniteThrows) {
  EXPECT_THROW(cell_works(Expect::rise, switching(not_a_number, vdd), vdd, threshold, rail), std::invalid_argument);
  EXPECT_THROW(cell_works(Expect::fall, switching(0.0, not_a_number), vdd, threshold, rail), std::invalid_argument);
  EXPECT_THROW(cell_works(Expect::stay_low, holding(0.0, not_a_number), vdd, threshold, rail),
               std::invalid_argument);
  EXPECT_THROW(cell_works(Expect::stay_high, holding(not_a_number, vdd), vdd, threshold, rail),
               std::invalid_argument);
  EXPECT_THROW(cell_works(Expect::rise, switching(vdd, vdd), not_a_number, threshold, rail), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Sweep error
// ----------------------------------------------------------------------------

namespace {

// 21 offsets in 1 ps steps, written - 10 ps to written + 10 ps
SweepResult swept(double written, const Cell& cell) {
  SweepResult sweep;
  sweep.written = written;
  for (int k = -10; k <= 10; ++k) {
    sweep.offsets.push_back(written + k * ps);
    sweep.works.push_back(cell(sweep.offsets.back()));
  }
  return sweep;
}

}  // namespace

TEST(ConstraintSweep, BoundaryInside) {
  const SweepError error = sweep_error(swept(20 * ps, works_from(23.5 * ps)));
  EXPECT_FALSE(error.beyond);
  EXPECT_NEAR(error.error, 4 * ps, 1e-18);
}

TEST(ConstraintSweep, NoneFailing) {
  const SweepError error = sweep_error(swept(20 * ps, works_from(-100 * ps)));
  EXPECT_TRUE(error.beyond);
  EXPECT_NEAR(error.error, 11 * ps, 1e-18);
}

TEST(ConstraintSweep, NoneWorking) {
  const SweepError error = sweep_error(swept(20 * ps, works_from(100 * ps)));
  EXPECT_TRUE(error.beyond);
  EXPECT_NEAR(error.error, 11 * ps, 1e-18);
}

TEST(ConstraintSweep, LastFailingCounts) {
  // works at -10 to -6 ps, fails at -5 and -4 ps, works again from -3 ps
  SweepResult sweep = swept(0.0, works_from(-3 * ps));
  for (std::size_t k = 0; k < 5; ++k) sweep.works[k] = true;
  const SweepError error = sweep_error(sweep);
  EXPECT_FALSE(error.beyond);
  EXPECT_NEAR(error.error, 3 * ps, 1e-18);

  // the last offset failing leaves no boundary inside
  sweep.works.back() = false;
  EXPECT_TRUE(sweep_error(sweep).beyond);
}

TEST(ConstraintSweep, FailingSideAbove) {
  SweepResult sweep = swept(-5 * ps, works_up_to(-7.5 * ps));
  std::reverse(sweep.offsets.begin(), sweep.offsets.end());
  std::reverse(sweep.works.begin(), sweep.works.end());
  const SweepError error = sweep_error(sweep);
  EXPECT_FALSE(error.beyond);
  EXPECT_NEAR(error.error, 3 * ps, 1e-18);
}

TEST(ConstraintSweep, GarbledSweepThrows) {
  SweepResult sweep = swept(0.0, works_from(0.0));
  SweepResult short_works = sweep;
  short_works.works.pop_back();
  SweepResult unsorted = sweep;
  std::swap(unsorted.offsets[3], unsorted.offsets[4]);
  SweepResult repeated = sweep;
  repeated.offsets[4] = repeated.offsets[3];
  EXPECT_THROW(sweep_error(short_works), std::invalid_argument);
  EXPECT_THROW(sweep_error(unsorted), std::invalid_argument);
  EXPECT_THROW(sweep_error(repeated), std::invalid_argument);
  EXPECT_THROW(sweep_error(SweepResult()), std::invalid_argument);
}

TEST(ConstraintSweep, WorstInBothOrders) {
  const SweepError small{2 * ps, false};
  const SweepError large{5 * ps, false};
  EXPECT_EQ(worst_sweep_error({small, large}).error, 5 * ps);
  EXPECT_EQ(worst_sweep_error({large, small}).error, 5 * ps);

  // a tie goes to the beyond error, a lower bound
  const SweepError beyond{5 * ps, true};
  EXPECT_TRUE(worst_sweep_error({large, beyond}).beyond);
  EXPECT_TRUE(worst_sweep_error({beyond, large}).beyond);
}

TEST(ConstraintSweep, WorstOfNothingThrows) {
  EXPECT_THROW(worst_sweep_error({}), std::invalid_argument);
  EXPECT_THROW(worst_sweep_error({{not_a_number, false}}), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// ladder_test.cpp  two-section ladder fit, hand checks and rejections
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "committed_nets.h"
#include "rc/moments.h"
#include "rc/tree.h"
#include "reduce/ladder.h"
#include "test_trees.h"

namespace loadmodel::reduce {
namespace {

constexpr double relative = 1e-9;

// y1..y5 in that order
using Series = std::array<double, 5>;

void expect_relative(double actual, double expected, const std::string& what) {
  EXPECT_LE(std::fabs(actual - expected), relative * std::fabs(expected))
      << what << ": " << actual << " against " << expected;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// ---- tree builders ---------------------------------------------------------
using fixture::make_tree;
using fixture::TwoBranch;
using fixture::two_branch;
using fixture::uniform_line;

// C1 on the driver node, one load at the far end
rc::Tree ladder_tree(const Ladder& ladder) {
  return make_tree({{"near", -1, 0, ladder.c1}, {"middle", 0, ladder.r1, ladder.c2}, {"far", 1, ladder.r2, ladder.c3}},
                   {2});
}

Series tree_moments(const rc::Tree& tree, const std::vector<double>& pins) {
  const auto moments = rc::compute_moments(tree, pins);
  return {moments.y1, moments.y2, moments.y3, moments.y4, moments.y5};
}

// terms of the fraction on moments scaled to y1 and tau = -y2 / y1
Series scaled_terms(const Series& y) {
  const double tau = -y[1] / y[0];
  Series scaled{};
  for (std::size_t k = 0; k < y.size(); ++k) scaled[k] = y[k] / (y[0] * std::pow(tau, static_cast<double>(k)));
  return continued_fraction(scaled);
}

// ---- checks ----------------------------------------------------------------
void expect_series(const Series& actual, const Series& expected, const std::string& what) {
  for (std::size_t k = 0; k < actual.size(); ++k)
    expect_relative(actual[k], expected[k], what + " y" + std::to_string(k + 1));
}

void expect_elements(const Ladder& actual, const Ladder& expected, const std::string& what) {
  expect_relative(actual.c1, expected.c1, what + " C1");
  expect_relative(actual.r1, expected.r1, what + " R1");
  expect_relative(actual.c2, expected.c2, what + " C2");
  expect_relative(actual.r2, expected.r2, what + " R2");
  expect_relative(actual.c3, expected.c3, what + " C3");
}

// The fitted ladder must give back the five moments it was fitted to.
LadderFit expect_moments_match(const Series& y, const std::string& what) {
  const auto fit = fit_ladder(y);
  EXPECT_TRUE(fit.accepted) << what << ": " << fit.reason;
  if (fit.accepted) expect_series(ladder_moments(fit.model), y, what + " ladder");
  return fit;
}

// ---- ladder moments in closed form -----------------------------------------
// Y(s) = s C1 + 1 / (R1 + 1 / (s C2 + 1 / (R2 + 1 / (s C3)))). The far section
// seen from the middle node is u(s) = s C2 + s C3 / (1 + s R2 C3), that is
//   u1 = C2 + C3,  uk = (-R2)^(k-1) C3^k  for k = 2..5
// and through R1, v = u / (1 + R1 u) = u - R1 u^2 + R1^2 u^3 - ... gives
//   v1 = u1
//   v2 = u2 - R1 u1^2
//   v3 = u3 - 2 R1 u1 u2 + R1^2 u1^3
//   v4 = u4 - R1 (2 u1 u3 + u2^2) + 3 R1^2 u1^2 u2 - R1^3 u1^4
//   v5 = u5 - 2 R1 (u1 u4 + u2 u3) + 3 R1^2 u1 (u1 u3 + u2^2) - 4 R1^3 u1^3 u2 + R1^4 u1^5
// with y1 = C1 + v1 and yk = vk above it.
Series closed_form(const Ladder& ladder) {
  const double step = -ladder.r2 * ladder.c3;
  const double u1 = ladder.c2 + ladder.c3, u2 = step * ladder.c3, u3 = step * u2, u4 = step * u3, u5 = step * u4;
  const double r = ladder.r1;
  return {ladder.c1 + u1,
          u2 - r * u1 * u1,
          u3 - 2 * r * u1 * u2 + r * r * u1 * u1 * u1,
          u4 - r * (2 * u1 * u3 + u2 * u2) + 3 * r * r * u1 * u1 * u2 - r * r * r * u1 * u1 * u1 * u1,
          u5 - 2 * r * (u1 * u4 + u2 * u3) + 3 * r * r * u1 * (u1 * u3 + u2 * u2) - 4 * r * r * r * u1 * u1 * u1 * u2 +
              r * r * r * r * u1 * u1 * u1 * u1 * u1};
}

// ---- hand check: two sections ----------------------------------------------
// C1 = 20 fF, R1 = 500 ohm, C2 = 100 fF, R2 = 300 ohm, C3 = 50 fF, the far
// 50 fF being 45 fF of wire and a 5 fF pin. In the closed form above
//   u1 = 150 fF, u2 = -7.5e-25, u3 = 1.125e-35, u4 = -1.6875e-46, u5 = 2.53125e-57
//   y1 = 1.7e-13 F          y2 = -1.2e-23 F s        y3 = 9.675e-34 F s^2
//   y4 = -7.8075e-44 F s^3  y5 = 6.301125e-54 F s^4
const Ladder hand{20e-15, 500, 100e-15, 300, 50e-15};

TEST(Ladder, TwoSectionHandCheck) {
  const Series expected{1.7e-13, -1.2e-23, 9.675e-34, -7.8075e-44, 6.301125e-54};
  expect_series(closed_form(hand), expected, "closed form");
  expect_series(ladder_moments(hand), expected, "ladder_moments");

  const auto tree = make_tree({{"near", -1, 0, 20e-15}, {"middle", 0, 500, 100e-15}, {"far", 1, 300, 45e-15}}, {2});
  const Series traversal = tree_moments(tree, {5e-15});
  expect_series(traversal, expected, "traversal");

  const auto terms = scaled_terms(traversal);
  expect_relative(terms[0], 1, "scaled d0");
  expect_relative(terms[1], 1, "scaled d1");

  const auto fit = fit_ladder(traversal);
  ASSERT_TRUE(fit.accepted) << fit.reason;
  EXPECT_FALSE(fit.degenerate);
  EXPECT_TRUE(fit.reason.empty());
  expect_elements(fit.model, hand, "hand ladder");
}

// ---- moment match on trees -------------------------------------------------
// Two segments with nothing at the driver are a ladder with C1 = 0.
TEST(Ladder, TwoSegmentLineIsItsOwnLadder) {
  struct Line {
    std::string name;
    double resistance, capacitance, pin;
  };
  for (const auto& [name, r, c, pin] : {Line{"line of 2 with a pin", 37.5, 6.25e-15, 2.2e-15},
                                        Line{"bare line of 2", 10, 1e-15, 0}}) {
    const auto fit = expect_moments_match(tree_moments(uniform_line(2, r, c), {pin}), name);
    if (!fit.accepted) continue;
    EXPECT_EQ(fit.model.c1, 0.0) << name;
    expect_relative(fit.model.r1, r, name + " R1");
    expect_relative(fit.model.c2, c, name + " C2");
    expect_relative(fit.model.r2, r, name + " R2");
    expect_relative(fit.model.c3, c + pin, name + " C3");
  }
}

TEST(Ladder, UniformLinesMatchFiveMoments) {
  for (int n : {2, 3, 10, 100}) {
    expect_moments_match(tree_moments(uniform_line(n, 37.5, 6.25e-15), {2.2e-15}), "line of " + std::to_string(n));
    expect_moments_match(tree_moments(uniform_line(n, 10, 1e-15), {0.0}), "bare line of " + std::to_string(n));
  }
}

TEST(Ladder, TwoBranchTreesMatchFiveMoments) {
  expect_moments_match(tree_moments(two_branch({500, 60e-15, 100, 12e-15, 1000, 302e-15}), {0.0, 0.0}),
                       "heavy long branch");
  expect_moments_match(tree_moments(two_branch({300, 40e-15, 50, 7e-15, 600, 402e-15}), {0.0, 0.0}),
                       "second review tree");
  expect_moments_match(tree_moments(two_branch({120, 5e-15, 900, 80e-15, 40, 3e-15}), {0.0, 0.0}), "light trunk");
}

TEST(Ladder, EveryCommittedNetMatchesFiveMoments) {
  const auto edges = fixture::committed_edges();
  for (const auto& edge : edges) {
    const auto fit = expect_moments_match(tree_moments(edge.tree, edge.pins), edge.where);
    EXPECT_FALSE(fit.degenerate) << edge.where;
  }
  EXPECT_EQ(edges.size(), 96u);
}

// ---- degeneracy ------------------------------------------------------------
// C1 - R1 - C2 - R2 - C3 tends to the pi C1 - R1 - (C2 + C3) as R2 shrinks
// and to the pi C1 - R1 - C2 as C3 shrinks; either way the fraction ends at d3.
// Near the pi |d3| goes as the cube of the R2 ratio and the fourth power of
// the C3 ratio, so each target on |d3| gets its own bisection.
Ladder short_r2(double ratio) { return {20e-15, 500, 100e-15, ratio * 500, 50e-15}; }
Ladder light_c3(double ratio) { return {20e-15, 500, 100e-15, 300, ratio * 100e-15}; }

double scaled_d3(const Ladder& ladder) {
  return std::fabs(scaled_terms(tree_moments(ladder_tree(ladder), {0.0}))[3]);
}

// bisection on the logarithm of the ratio
template <typename Family>
double ratio_at(double target, Family family) {
  double low = 1e-6, high = 1;
  EXPECT_LT(scaled_d3(family(low)), target);
  EXPECT_GT(scaled_d3(family(high)), target);
  while (high / low - 1 > 1e-12) {
    const double middle = std::sqrt(low * high);
    if (scaled_d3(family(middle)) < target)
      low = middle;
    else
      high = middle;
  }
  return std::sqrt(low * high);
}

template <typename Family>
void expect_degenerate_at_limit(Family family, double power, const std::string& name) {
  const double crossing = ratio_at(ladder_degenerate, family);
  const double inside = ratio_at(1.01 * ladder_degenerate, family);
  const double outside = ratio_at(0.99 * ladder_degenerate, family);

  // Roundoff leaves about 1e-15 on d3, a few parts in a million of the limit.
  EXPECT_NEAR(scaled_d3(family(crossing)) / ladder_degenerate, 1, 1e-4) << name;
  EXPECT_NEAR(scaled_d3(family(inside)) / ladder_degenerate, 1.01, 1e-4) << name;
  EXPECT_NEAR(scaled_d3(family(outside)) / ladder_degenerate, 0.99, 1e-4) << name;
  EXPECT_NEAR(std::log(inside / outside) / std::log(1.01 / 0.99), 1 / power, 1e-2) << name;

  const Series accepted = tree_moments(ladder_tree(family(inside)), {0.0});
  const auto fit = expect_moments_match(accepted, name + " at 1.01 x the limit");
  EXPECT_FALSE(fit.degenerate) << name;

  const auto rejected = fit_ladder(tree_moments(ladder_tree(family(outside)), {0.0}));
  EXPECT_FALSE(rejected.accepted) << name;
  EXPECT_TRUE(rejected.degenerate) << name;
  EXPECT_TRUE(contains(rejected.reason, "term d3")) << name << ": " << rejected.reason;
}

TEST(Ladder, DegenerateJustPastItsLimitAsR2Shrinks) { expect_degenerate_at_limit(short_r2, 3, "R2 = ratio x R1"); }
TEST(Ladder, DegenerateJustPastItsLimitAsC3Shrinks) { expect_degenerate_at_limit(light_c3, 4, "C3 = ratio x C2"); }

TEST(Ladder, SingleSectionAndPiAreDegenerate) {
  const auto section = fit_ladder(tree_moments(uniform_line(1, 250, 40e-15), {3e-15}));
  EXPECT_FALSE(section.accepted);
  EXPECT_TRUE(section.degenerate);
  EXPECT_TRUE(contains(section.reason, "term d2")) << section.reason;

  const auto pi = fit_ladder(tree_moments(make_tree({{"near", -1, 0, 20e-15}, {"far", 0, 500, 150e-15}}, {1}), {0.0}));
  EXPECT_FALSE(pi.accepted);
  EXPECT_TRUE(pi.degenerate);
  EXPECT_TRUE(contains(pi.reason, "term d3")) << pi.reason;
}

// ---- element rejections ----------------------------------------------------
// C1 = -k y1 with y1 = C1 + C2 + C3, so C1 = -k (C2 + C3) / (1 + k)
Ladder with_c1_fraction(double fraction) {
  Ladder ladder = hand;
  ladder.c1 = -fraction * (hand.c2 + hand.c3) / (1 + fraction);
  return ladder;
}

TEST(Ladder, RoundingOfC1JustPastItsLimit) {
  const Ladder near_zero = with_c1_fraction(0.5 * ladder_rounding);
  const Series y = ladder_moments(near_zero);
  expect_relative(near_zero.c1, -0.5 * ladder_rounding * y[0], "C1 inside");
  const auto inside = expect_moments_match(y, "C1 = -0.5e-12 y1");
  ASSERT_TRUE(inside.accepted) << inside.reason;
  EXPECT_EQ(inside.model.c1, 0.0);
  expect_relative(inside.model.r1, hand.r1, "C1 inside R1");
  expect_relative(inside.model.c2, hand.c2, "C1 inside C2");
  expect_relative(inside.model.r2, hand.r2, "C1 inside R2");
  expect_relative(inside.model.c3, hand.c3, "C1 inside C3");

  const Ladder below_zero = with_c1_fraction(2 * ladder_rounding);
  expect_relative(below_zero.c1, -2 * ladder_rounding * ladder_moments(below_zero)[0], "C1 outside");
  const auto outside = fit_ladder(ladder_moments(below_zero));
  EXPECT_FALSE(outside.accepted);
  EXPECT_FALSE(outside.degenerate);
  EXPECT_TRUE(contains(outside.reason, "C1 is negative")) << outside.reason;

  // above zero the same limit clears roundoff and keeps a real C1
  const Ladder small = with_c1_fraction(-0.5 * ladder_rounding);
  const auto cleared = expect_moments_match(ladder_moments(small), "C1 = +0.5e-12 y1");
  ASSERT_TRUE(cleared.accepted) << cleared.reason;
  EXPECT_EQ(cleared.model.c1, 0.0);
  const Ladder kept = with_c1_fraction(-2 * ladder_rounding);
  const auto real = fit_ladder(ladder_moments(kept));
  ASSERT_TRUE(real.accepted) << real.reason;
  EXPECT_GT(real.model.c1, 0.0);

  // roundoff of about 1e-14 of y1 is 0.5% of a C1 this small
  EXPECT_NEAR(real.model.c1 / kept.c1, 1.0, 0.02);
}

// Each value keeps y1 positive and y2 negative, so the fit gets as far as the
// elements and finds the one below zero.
TEST(Ladder, NegativeElementIsNamed) {
  struct Case {
    Ladder ladder;
    std::string reason;
  };
  const std::vector<Case> cases = {{{20e-15, -20, 100e-15, 300, 50e-15}, "R1 is not positive"},
                                   {{20e-15, 500, -10e-15, 300, 50e-15}, "C2 is not positive"},
                                   {{20e-15, 500, 100e-15, -30, 50e-15}, "R2 is not positive"},
                                   {{20e-15, 500, 100e-15, 300, -10e-15}, "C3 is not positive"}};
  for (const auto& [ladder, reason] : cases) {
    const Series y = ladder_moments(ladder);
    ASSERT_GT(y[0], 0) << reason;
    ASSERT_LT(y[1], 0) << reason;
    const auto fit = fit_ladder(y);
    EXPECT_FALSE(fit.accepted) << reason;
    EXPECT_FALSE(fit.degenerate) << reason << ": " << fit.reason;
    EXPECT_TRUE(contains(fit.reason, reason)) << "expected '" << reason << "', got '" << fit.reason << "'";
  }
}

// ---- inputs ----------------------------------------------------------------
TEST(Ladder, MomentCountChecked) {
  const Series y = ladder_moments(hand);
  EXPECT_THROW(fit_ladder(std::vector<double>(y.begin(), y.begin() + 4)), std::invalid_argument);
  std::vector<double> six(y.begin(), y.end());
  six.push_back(-5e-64);
  EXPECT_THROW(fit_ladder(six), std::invalid_argument);

  const auto five = fit_ladder(std::vector<double>(y.begin(), y.end()));
  ASSERT_TRUE(five.accepted) << five.reason;
  expect_elements(five.model, hand, "five moments");
}

TEST(Ladder, MomentNotFiniteRejected) {
  for (double garbled : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
    for (std::size_t k = 0; k < 5; ++k) {
      Series y = ladder_moments(hand);
      y[k] = garbled;
      const auto fit = fit_ladder(y);
      EXPECT_FALSE(fit.accepted) << "y" << k + 1 << " = " << garbled;
      EXPECT_FALSE(fit.degenerate) << "y" << k + 1 << " = " << garbled;
      EXPECT_TRUE(contains(fit.reason, "not finite")) << fit.reason;
    }
  }
}

TEST(Ladder, SignRulesJustPast) {
  const Series y = ladder_moments(hand);
  const auto valid = fit_ladder(y);
  ASSERT_TRUE(valid.accepted) << valid.reason;

  Series no_capacitance = y;
  no_capacitance[0] = 0;
  const auto zero_y1 = fit_ladder(no_capacitance);
  EXPECT_FALSE(zero_y1.accepted);
  EXPECT_TRUE(contains(zero_y1.reason, "y1 is not positive")) << zero_y1.reason;

  Series no_delay = y;
  no_delay[1] = 0;
  const auto zero_y2 = fit_ladder(no_delay);
  EXPECT_FALSE(zero_y2.accepted);
  EXPECT_TRUE(contains(zero_y2.reason, "y2 is not negative")) << zero_y2.reason;
}

}  // namespace
}  // namespace loadmodel::reduce

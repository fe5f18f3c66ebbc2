// ----------------------------------------------------------------------------
// reduce_test.cpp  pi and H'(s) fits, hand checks and rejections
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <complex>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

#include "characterise/loads.h"
#include "liberty/reader.h"
#include "rc/moments.h"
#include "rc/spef.h"
#include "rc/tree.h"
#include "reduce/pi.h"
#include "reduce/transfer.h"
#include "source_root.h"

namespace loadmodel::reduce {
namespace {

namespace fs = std::filesystem;
const fs::path root = source_root();
constexpr double relative = 1e-9;

void expect_relative(double actual, double expected, const std::string& what) {
  EXPECT_LE(std::fabs(actual - expected), relative * std::fabs(expected))
      << what << ": " << actual << " against " << expected;
}

void expect_moments(const rc::TransferMoments& actual, const rc::TransferMoments& expected, const std::string& what) {
  expect_relative(actual.m1, expected.m1, what + " m1");
  expect_relative(actual.m2, expected.m2, what + " m2");
  expect_relative(actual.m3, expected.m3, what + " m3");
}

// m1..m3 of (1 + b1 s) / (1 + a1 s + a2 s^2)
rc::TransferMoments series(double a1, double a2, double b1) {
  const double m1 = b1 - a1;
  const double m2 = -a1 * m1 - a2;
  return {m1, m2, -a1 * m2 - a2 * m1};
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// ---- hand check: single RC section -----------------------------------------
// R = 250 ohm, C = 40 fF and a 3 fF pin at its end. Worked by hand:
// C1 = 0, R = 250 ohm, C2 = 43 fF, and one pole at -1 / (250 x 43 fF)
// = -1 / 10.75 ps = -9.30232558e10 rad/s with residue 1.
TEST(PiModel, SingleSectionHandCheck) {
  rc::Tree tree;
  tree.net = "section";
  tree.nodes = {{"root", -1, 0, 0}, {"end", 0, 250, 40e-15}};
  tree.driver = {"driver", "X", "cell", 0};
  tree.loads = {{"load", "A", "cell", 1}};
  const auto moments = rc::compute_moments(tree, {3e-15});

  const auto pi = fit_pi(moments);
  ASSERT_TRUE(pi.accepted) << pi.reason;
  EXPECT_EQ(pi.model.c1, 0.0);
  EXPECT_NEAR(pi.model.r, 250, 250 * relative);
  EXPECT_NEAR(pi.model.c2, 43e-15, 43e-15 * relative);

  const auto fit = fit_transfer(moments.loads[0]);
  ASSERT_TRUE(fit.accepted) << fit.reason();
  EXPECT_EQ(fit.model.form, TransferForm::one_pole);
  ASSERT_EQ(fit.model.poles.size(), 1u);
  EXPECT_NEAR(fit.model.poles[0].real(), -9.30232558e10, 9.30232558e10 * 1e-8);
  EXPECT_EQ(fit.model.poles[0].imag(), 0.0);
  EXPECT_NEAR(fit.model.residues[0].real(), 1.0, relative);
  EXPECT_NEAR(fit.model.elmore(), 10.75e-12, 10.75e-12 * relative);
  ASSERT_EQ(fit.model.sections.size(), 1u);
  EXPECT_NEAR(fit.model.sections[0].resistance * fit.model.sections[0].capacitance, 10.75e-12, 10.75e-12 * relative);
}

// ---- pi rejections ---------------------------------------------------------
TEST(PiModel, EveryRejectionHasItsCase) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const std::vector<std::pair<PiFit, std::string>> cases = {
      {fit_pi(1, nan, 1), "not finite"},
      {fit_pi(1, 0, 1), "y2 is not negative"},
      {fit_pi(1, 1e-30, 1), "y2 is not negative"},
      {fit_pi(1, -1, 0), "y3 is not positive"},
      {fit_pi(1, -1, -1), "y3 is not positive"},
      {fit_pi(1, -1e-170, 1), "C2 is not positive"},      // y2^2 underflows to zero
      {fit_pi(1, -1e-10, 1e-300), "R is not positive"},   // y3^2 underflows to zero
      {fit_pi(1, -1, 0.5), "C1 is negative"},             // C2 = 2 > y1
  };
  for (const auto& [fit, reason] : cases) {
    EXPECT_FALSE(fit.accepted) << reason;
    EXPECT_TRUE(contains(fit.reason, reason)) << "expected '" << reason << "', got '" << fit.reason << "'";
  }
}

// C1 = y1 - C2 within pi_rounding of zero is roundoff, one step past it is not
TEST(PiModel, RoundingOfC1JustPastItsLimit) {
  const auto inside = fit_pi(1, -1, 1 / (1 + 0.5 * pi_rounding));
  ASSERT_TRUE(inside.accepted) << inside.reason;
  EXPECT_EQ(inside.model.c1, 0.0);

  const auto outside = fit_pi(1, -1, 1 / (1 + 2 * pi_rounding));
  EXPECT_FALSE(outside.accepted);
  EXPECT_TRUE(contains(outside.reason, "C1 is negative")) << outside.reason;
}

// ---- far_heavy nets --------------------------------------------------------
// The pi of each far_heavy net must give back the tree's y1..y3 on both edges.
// A pi with C1 and C2 in each other's place keeps y1 but not y2 and y3.
void expect_far_heavy_moments(const std::string& kit, const std::string& corner) {
  const fs::path lib = root / "liberty" / kit / (corner + ".lib");
  const auto written = liberty::read_pin_capacitances(lib);
  int fits = 0;
  for (const char* set : {"tuning", "unseen"}) {
    for (const char* name : {"far_heavy_1.spef", "far_heavy_2.spef"}) {
      const fs::path file = root / "tests" / "cases" / "nets" / set / kit / name;
      const auto spef = rc::read_spef(file);
      const auto tree = rc::build_tree(spef.nets.at(0), spef.delimiter, file.string());
      for (auto edge : {characterise::Edge::rise, characterise::Edge::fall}) {
        const auto moments =
            rc::compute_moments(tree, characterise::load_pin_capacitances(tree, written, edge, lib.string()));
        const auto pi = fit_pi(moments);
        const std::string where = std::string(set) + "/" + kit + "/" + name;
        ASSERT_TRUE(pi.accepted) << where << ": " << pi.reason;
        const auto own = pi_moments(pi.model);
        for (const auto& [mine, tree_value, label] :
             {std::tuple{own.y1, moments.y1, "y1"}, {own.y2, moments.y2, "y2"}, {own.y3, moments.y3, "y3"}})
          EXPECT_LE(std::fabs(mine - tree_value), relative * std::fabs(tree_value))
              << "pi moments differ from the far_heavy tree: " << where << " " << label << " " << mine
              << " against " << tree_value;
        EXPECT_GT(pi.model.c2, pi.model.c1) << where << ": the far capacitance must dominate a far_heavy net";
        ++fits;
      }
    }
  }
  EXPECT_EQ(fits, 8);
}

TEST(PiModel, FarHeavyNetMomentsSky130A) { expect_far_heavy_moments("sky130A", "tt_025C_1v80"); }
TEST(PiModel, FarHeavyNetMomentsSg13g2) { expect_far_heavy_moments("ihp-sg13g2", "typ_1p20V_25C"); }

// ---- H'(s) forms -----------------------------------------------------------
// First tree of the design review, short leaf: the spread of its response
// exceeds its mean, so m1^2 - m2 < 0 and only the form with a zero stands.
TEST(Transfer, ShortLeafNeedsTheZero) {
  rc::Tree tree;
  tree.net = "review";
  tree.nodes = {{"root", -1, 0, 0}, {"a", 0, 500, 60e-15}, {"b", 1, 100, 10e-15}, {"c", 1, 1000, 300e-15}};
  tree.driver = {"driver", "X", "cell", 0};
  tree.loads = {{"", "short", "", 2}, {"", "long", "", 3}};
  const auto moments = rc::compute_moments(tree, {0.0, 0.0});
  const auto& leaf = moments.loads[0];
  EXPECT_LT(leaf.m1 * leaf.m1 - leaf.m2, 0.0);

  const auto fit = fit_transfer(leaf);
  ASSERT_TRUE(fit.accepted) << fit.reason();
  EXPECT_EQ(fit.model.form, TransferForm::two_pole_one_zero);
  EXPECT_NE(fit.model.b1, 0.0);
  expect_moments(transfer_moments(fit.model), leaf, "short leaf");
  for (const auto& pole : fit.model.poles) EXPECT_LT(pole.real(), 0.0);
  EXPECT_NEAR((fit.model.residues[0] + fit.model.residues[1]).real(), 1.0, relative);
  EXPECT_NEAR(std::abs(fit.model.response({0, 0})), 1.0, relative);

  const auto far = fit_transfer(moments.loads[1]);
  ASSERT_TRUE(far.accepted) << far.reason();
  expect_moments(transfer_moments(far.model), moments.loads[1], "long leaf");
}

TEST(Transfer, ComplexPairIsOneRlcSection) {
  const auto moments = series(2e-10, 2e-20, 0.5e-10);
  const auto fit = fit_transfer(moments);
  ASSERT_TRUE(fit.accepted) << fit.reason();
  EXPECT_EQ(fit.model.form, TransferForm::two_pole_one_zero);
  EXPECT_NE(fit.model.poles[0].imag(), 0.0);
  EXPECT_EQ(fit.model.poles[1], std::conj(fit.model.poles[0]));
  ASSERT_EQ(fit.model.sections.size(), 1u);
  const auto& section = fit.model.sections[0];
  EXPECT_TRUE(section.complex_pair);
  expect_relative(section.resistance * section.capacitance, 2e-10, "R C");
  expect_relative(section.inductance * section.capacitance, 2e-20, "L C");
  expect_relative(section.zero, 0.5e-10, "zero");
  expect_moments(transfer_moments(fit.model), moments, "complex pair");
}

TEST(Transfer, RealPolesAreWeightedRcSections) {
  // (1 + 50 ps s) / ((1 + 100 ps s)(1 + 300 ps s))
  const auto moments = series(4e-10, 3e-20, 0.5e-10);
  const auto fit = fit_transfer(moments);
  ASSERT_TRUE(fit.accepted) << fit.reason();
  ASSERT_EQ(fit.model.sections.size(), 2u);
  expect_relative(fit.model.poles[0].real(), -1 / 3e-10, "slow pole");
  expect_relative(fit.model.poles[1].real(), -1 / 1e-10, "fast pole");
  // k = (1 + b1 p) / (1 - p / q) at each pole p, q the other
  expect_relative(fit.model.sections[0].gain, (1 - 0.5 / 3) / (1 - 1.0 / 3), "slow weight");
  expect_relative(fit.model.sections[1].gain, (1 - 0.5) / (1 - 3.0), "fast weight");
  expect_moments(transfer_moments(fit.model), moments, "real poles");
}

// ---- exact first order -----------------------------------------------------
TEST(Transfer, FirstOrderMatchJustPastItsLimit) {
  const auto inside = fit_transfer({-1e-11, 1e-22 * (1 + 0.5 * first_order_match), -1e-33});
  ASSERT_TRUE(inside.accepted) << inside.reason();
  EXPECT_EQ(inside.model.form, TransferForm::one_pole);

  // just past it neither second-order fit stands: a2 = -2 s^2 and m1^2 - m2 < 0
  const auto outside = fit_transfer({-1, 1 + 2 * first_order_match, -1});
  EXPECT_FALSE(outside.accepted);
  EXPECT_TRUE(contains(outside.first_reason, "left half plane")) << outside.first_reason;
  EXPECT_TRUE(contains(outside.second_reason, "a2 = m1^2 - m2 is not positive")) << outside.second_reason;
  EXPECT_TRUE(contains(outside.reason(), "two poles, one zero: ")) << outside.reason();
  EXPECT_TRUE(contains(outside.reason(), "; two poles: ")) << outside.reason();

  // m3 just past it: not first order, and m2 = m1^2 leaves no second-order fit
  const auto third = fit_transfer({-1, 1, -(1 + 2 * first_order_match)});
  EXPECT_FALSE(third.accepted);
  EXPECT_TRUE(contains(third.first_reason, "m2 equals m1^2")) << third.first_reason;
}

// ---- H'(s) rejections ------------------------------------------------------
TEST(Transfer, EveryRejectionHasItsCase) {
  const double nan = std::numeric_limits<double>::quiet_NaN();

  // neither fit
  for (const auto& [moments, reason] :
       std::vector<std::pair<rc::TransferMoments, std::string>>{{{nan, 1, -1}, "not finite"},
                                                                {{0, 1, -1}, "m1 is not negative"},
                                                                {{1, 1, 1}, "m1 is not negative"}}) {
    const auto fit = fit_transfer(moments);
    EXPECT_FALSE(fit.accepted);
    EXPECT_TRUE(contains(fit.first_reason, reason)) << fit.first_reason;
    EXPECT_TRUE(contains(fit.second_reason, reason)) << fit.second_reason;
  }

  // m2 = m1^2 without m3 = -m1^3: singular first fit, a2 = 0 in the second
  const auto singular = fit_transfer({-1, 1, -2});
  EXPECT_FALSE(singular.accepted);
  EXPECT_TRUE(contains(singular.first_reason, "m2 equals m1^2")) << singular.first_reason;
  EXPECT_TRUE(contains(singular.second_reason, "not positive")) << singular.second_reason;

  // right half plane first, coinciding poles second (a1 = 2, a2 = 1)
  const auto coincide = fit_transfer({-2, 3, -5});
  EXPECT_FALSE(coincide.accepted);
  EXPECT_TRUE(contains(coincide.first_reason, "left half plane")) << coincide.first_reason;
  EXPECT_TRUE(contains(coincide.second_reason, "coincide")) << coincide.second_reason;

  // right half plane first, then the two-pole fit stands as a complex pair
  const auto second = fit_transfer({-1, 0.5, -1});
  ASSERT_TRUE(second.accepted) << second.reason();
  EXPECT_EQ(second.model.form, TransferForm::two_pole);
  EXPECT_TRUE(contains(second.first_reason, "left half plane")) << second.first_reason;
  EXPECT_TRUE(second.second_reason.empty());
  expect_relative(second.model.a1, 1, "a1 = -m1");
  expect_relative(second.model.a2, 0.5, "a2 = m1^2 - m2");

  // a2 = 0 in the first fit leaves one pole
  const auto one_left = fit_transfer({-1, 0.5, -0.25});
  ASSERT_TRUE(one_left.accepted) << one_left.reason();
  EXPECT_TRUE(contains(one_left.first_reason, "a2 is zero")) << one_left.first_reason;
  EXPECT_EQ(one_left.model.form, TransferForm::two_pole);
}

TEST(Transfer, RejectionsOfGivenCoefficients) {
  Transfer transfer;
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_TRUE(contains(make_transfer(TransferForm::two_pole_one_zero, nan, 1, 0, transfer), "not finite"));
  EXPECT_TRUE(contains(make_transfer(TransferForm::one_pole, -1, 0, 0, transfer), "left half plane"));
  EXPECT_TRUE(contains(make_transfer(TransferForm::two_pole, -1, 1, 0, transfer), "left half plane"));   // complex, Re > 0
  EXPECT_TRUE(contains(make_transfer(TransferForm::two_pole, 1, -1, 0, transfer), "left half plane"));   // one real pole > 0
  EXPECT_TRUE(contains(make_transfer(TransferForm::two_pole, 2, 1, 0, transfer), "coincide"));
  EXPECT_TRUE(contains(make_transfer(TransferForm::two_pole, 1, 0, 0, transfer), "a2 is zero"));

  // poles in the left half plane, but L = a2 / C overflows
  EXPECT_TRUE(contains(make_transfer(TransferForm::two_pole_one_zero, 1e-320, 1, 0, transfer),
                       "needs L = inf H, not positive and finite"));
  EXPECT_THROW(make_transfer(TransferForm::one_pole, 1, 1, 0, transfer), std::invalid_argument);
}

}  // namespace
}  // namespace loadmodel::reduce

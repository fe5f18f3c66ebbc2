// ----------------------------------------------------------------------------
// moments_test.cpp  moments against closed forms and nodal solves
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <Eigen/Sparse>

#include <array>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/loads.h"
#include "committed_nets.h"
#include "liberty/reader.h"
#include "rc/moments.h"
#include "rc/spef.h"
#include "rc/tree.h"
#include "reduce/pi.h"
#include "test_trees.h"

namespace loadmodel::rc {
namespace {

constexpr double relative = 1e-9;

void expect_relative(double actual, double expected, const std::string& what) {
  EXPECT_LE(std::fabs(actual - expected), relative * std::fabs(expected))
      << what << ": " << actual << " against " << expected;
}

// ---- tree builders ---------------------------------------------------------
using fixture::make_tree;
using fixture::TwoBranch;
using fixture::two_branch;
using fixture::uniform_line;

// ---- single RC section -----------------------------------------------------
TEST(Moments, SingleSection) {
  const double r = 250, c = 40e-15, pin = 3e-15, total = c + pin;
  const auto m = compute_moments(uniform_line(1, r, c), {pin});
  expect_relative(m.y1, total, "y1");
  expect_relative(m.y2, -r * total * total, "y2");
  expect_relative(m.y3, r * r * total * total * total, "y3");
  expect_relative(m.y4, -r * r * r * std::pow(total, 4), "y4");
  expect_relative(m.y5, std::pow(r, 4) * std::pow(total, 5), "y5");
  expect_relative(m.loads[0].m1, -r * total, "m1");
  expect_relative(m.loads[0].m2, r * r * total * total, "m2");
  expect_relative(m.loads[0].m3, -r * r * r * total * total * total, "m3");
}

// ---- uniform line ----------------------------------------------------------
// Node k of N carries C, the far node also the pin. D_k = (N - k + 1) C + Cp is
// the capacitance downstream of segment k and e_j = R (D_1 + ... + D_j) the
// Elmore delay at node j.
//   y1 = N C + Cp            y2 = -R sum D_k^2
//   y3 = R sum_k D_k sum_{j>=k} C_j e_j
//   m1 = -e_N = -R (C N (N + 1) / 2 + N Cp)
//   m2 = R sum_k sum_{j>=k} C_j e_j
// Higher orders as path sums, with v0 = 1 at every node and vk = 0 at the
// driver for k >= 1:
//   vk(j) = vk(j - 1) - R sum_{i>=j} C_i v(k-1)(i),   y(k+1) = sum_j C_j vk(j)
TEST(Moments, UniformLineFiniteSums) {
  const double r = 37.5, c = 6.25e-15, pin = 2.2e-15;
  for (int n : {1, 2, 10, 100}) {
    std::vector<double> cap(n + 1, c), downstream(n + 1), elmore(n + 1, 0);
    cap[n] += pin;
    for (int k = 1; k <= n; ++k) downstream[k] = (n - k + 1) * c + pin;
    for (int j = 1; j <= n; ++j) elmore[j] = elmore[j - 1] + r * downstream[j];

    double y2 = 0, y3 = 0, m2 = 0;
    for (int k = 1; k <= n; ++k) {
      double tail = 0;
      for (int j = k; j <= n; ++j) tail += cap[j] * elmore[j];
      y2 -= r * downstream[k] * downstream[k];
      y3 += r * downstream[k] * tail;
      m2 += r * tail;
    }
    const double m1 = -r * (c * n * (n + 1) / 2.0 + n * pin);

    // path sums to v4
    std::array<std::vector<double>, 5> v;
    v[0].assign(n + 1, 1.0);
    for (int k = 1; k <= 4; ++k) {
      v[k].assign(n + 1, 0.0);
      for (int j = 1; j <= n; ++j) {
        double tail = 0;
        for (int i = j; i <= n; ++i) tail += cap[i] * v[k - 1][i];
        v[k][j] = v[k][j - 1] - r * tail;
      }
    }
    double y4 = 0, y5 = 0;
    for (int j = 1; j <= n; ++j) {
      y4 += cap[j] * v[3][j];
      y5 += cap[j] * v[4][j];
    }

    const auto m = compute_moments(uniform_line(n, r, c), {pin});
    const std::string at = "N = " + std::to_string(n) + " ";
    expect_relative(m.y1, n * c + pin, at + "y1");
    expect_relative(m.y2, y2, at + "y2");
    expect_relative(m.y3, y3, at + "y3");
    expect_relative(m.y4, y4, at + "y4");
    expect_relative(m.y5, y5, at + "y5");
    expect_relative(m.loads[0].m1, m1, at + "m1");
    expect_relative(m.loads[0].m2, m2, at + "m2");
    expect_relative(m.loads[0].m3, v[3][n], at + "m3");
  }
}

// With no pin, yk = R^(k-1) C^k Pk(N) in closed form:
//   P2 = -N (N + 1) (2N + 1) / 6
//   P3 =  N (N + 1) (2N + 1) (2N^2 + 2N + 1) / 30
//   P4 = -N (N + 1) (2N + 1) (68N^4 + 136N^3 + 133N^2 + 65N + 18) / 2520
//   P5 =  N (N + 1) (2N + 1) (124N^6 + 372N^5 + 547N^4 + 474N^3 + 265N^2 + 90N + 18) / 11340
// A quick check of each: at N = 1 every Pk is (-1)^(k-1), the single section,
// and at N = 2 they run 2, -5, 13, -34, 89, every second Fibonacci number.
TEST(Moments, UniformLinePolynomial) {
  const double r = 10, c = 1e-15;
  for (int n : {1, 2, 10, 100}) {
    const double x = n;
    const double base = x * (x + 1) * (2 * x + 1);
    const double p2 = -base / 6;
    const double p3 = base * (2 * x * x + 2 * x + 1) / 30;
    const double p4 = -base * ((((68 * x + 136) * x + 133) * x + 65) * x + 18) / 2520;
    const double p5 = base * ((((((124 * x + 372) * x + 547) * x + 474) * x + 265) * x + 90) * x + 18) / 11340;

    const auto m = compute_moments(uniform_line(n, r, c), {0.0});
    const std::string at = " at N = " + std::to_string(n);
    expect_relative(m.y1, c * x, "y1" + at);
    expect_relative(m.y2, r * c * c * p2, "y2" + at);
    expect_relative(m.y3, r * r * std::pow(c, 3) * p3, "y3" + at);
    expect_relative(m.y4, std::pow(r, 3) * std::pow(c, 4) * p4, "y4" + at);
    expect_relative(m.y5, std::pow(r, 4) * std::pow(c, 5) * p5, "y5" + at);
    expect_relative(m.loads[0].m1, -r * c * n * (n + 1.0) / 2.0, "m1" + at);
  }
}

// ---- hand check ------------------------------------------------------------
// Two segments of 100 ohm and 10 fF with a 5 fF pin:
// Elmore = 100 x 25 fF + 100 x 15 fF = 4 ps.
TEST(Moments, ElmoreHandCheck) {
  const auto m = compute_moments(uniform_line(2, 100, 10e-15), {5e-15});
  EXPECT_NEAR(-m.loads[0].m1, 4e-12, 4e-12 * 1e-12);
}

// ---- two-branch tree -------------------------------------------------------
// T = Ca + Cb + Cc, Pk = R1^(k-1) Cb^k + R2^(k-1) Cc^k for k = 2..5
//   y1 = T,  y2 = -(P2 + R0 T^2),  y3 = P3 + 2 R0 T P2 + R0^2 T^3
//   y4 = -(P4 + R0 (2 T P3 + P2^2) + 3 R0^2 T^2 P2 + R0^3 T^4)
//   y5 = P5 + 2 R0 (T P4 + P2 P3) + 3 R0^2 T (T P3 + P2^2) + 4 R0^3 T^3 P2 + R0^4 T^5
// from Y = A / (1 + R0 A) = sum_m (-R0)^m A^(m+1), where
// A = T s - P2 s^2 + P3 s^3 - P4 s^4 + P5 s^5 is the admittance at node a.
// Elmore: ea = R0 T, eb = ea + R1 Cb, ec = ea + R2 Cc
// second order: va = R0 (Ca ea + Cb eb + Cc ec), vb = va + R1 Cb eb, vc = va + R2 Cc ec
// third order:  wa = -R0 (Ca va + Cb vb + Cc vc), wb = wa - R1 Cb vb, wc = wa - R2 Cc vc
struct Expected {
  double y1, y2, y3, y4, y5, m1b, m2b, m3b, m1c, m2c, m3c;
};

Expected closed_form(const TwoBranch& t) {
  const double total = t.ca + t.cb + t.cc;
  const double p2 = t.r1 * t.cb * t.cb + t.r2 * t.cc * t.cc;
  const double p3 = t.r1 * t.r1 * t.cb * t.cb * t.cb + t.r2 * t.r2 * t.cc * t.cc * t.cc;
  const double p4 = std::pow(t.r1, 3) * std::pow(t.cb, 4) + std::pow(t.r2, 3) * std::pow(t.cc, 4);
  const double p5 = std::pow(t.r1, 4) * std::pow(t.cb, 5) + std::pow(t.r2, 4) * std::pow(t.cc, 5);
  const double ea = t.r0 * total, eb = ea + t.r1 * t.cb, ec = ea + t.r2 * t.cc;
  const double va = t.r0 * (t.ca * ea + t.cb * eb + t.cc * ec);
  const double vb = va + t.r1 * t.cb * eb, vc = va + t.r2 * t.cc * ec;
  const double wa = -t.r0 * (t.ca * va + t.cb * vb + t.cc * vc);
  const double wb = wa - t.r1 * t.cb * vb, wc = wa - t.r2 * t.cc * vc;
  const double y4 = -(p4 + t.r0 * (2 * total * p3 + p2 * p2) + 3 * t.r0 * t.r0 * total * total * p2 +
                      std::pow(t.r0, 3) * std::pow(total, 4));
  const double y5 = p5 + 2 * t.r0 * (total * p4 + p2 * p3) + 3 * t.r0 * t.r0 * total * (total * p3 + p2 * p2) +
                    4 * std::pow(t.r0, 3) * std::pow(total, 3) * p2 + std::pow(t.r0, 4) * std::pow(total, 5);
  return {total, -(p2 + t.r0 * total * total), p3 + 2 * t.r0 * total * p2 + t.r0 * t.r0 * total * total * total,
          y4, y5, -eb, vb, wb, -ec, vc, wc};
}

void expect_two_branch(const TwoBranch& tree_values, const std::string& name) {
  const Expected e = closed_form(tree_values);
  const auto m = compute_moments(two_branch(tree_values), {0.0, 0.0});
  expect_relative(m.y1, e.y1, name + " y1");
  expect_relative(m.y2, e.y2, name + " y2");
  expect_relative(m.y3, e.y3, name + " y3");
  expect_relative(m.y4, e.y4, name + " y4");
  expect_relative(m.y5, e.y5, name + " y5");
  expect_relative(m.loads[0].m1, e.m1b, name + " m1 at b");
  expect_relative(m.loads[0].m2, e.m2b, name + " m2 at b");
  expect_relative(m.loads[0].m3, e.m3b, name + " m3 at b");
  expect_relative(m.loads[1].m1, e.m1c, name + " m1 at c");
  expect_relative(m.loads[1].m2, e.m2c, name + " m2 at c");
  expect_relative(m.loads[1].m3, e.m3c, name + " m3 at c");
}

TEST(Moments, TwoBranchTree) {
  // the first tree of the design review, 2 fF pins folded into the leaves
  expect_two_branch({500, 60e-15, 100, 12e-15, 1000, 302e-15}, "heavy long branch");
  expect_two_branch({300, 40e-15, 50, 7e-15, 600, 402e-15}, "second review tree");
  expect_two_branch({120, 5e-15, 900, 80e-15, 40, 3e-15}, "light trunk");
}

// ---- pi model on closed forms ----------------------------------------------
// The pi fitted to closed-form y1..y3 must give back exactly those moments,
// and so must the pi fitted to the traversal of the same tree.
void expect_pi_matches(double y1, double y2, double y3, const Tree& tree, const std::vector<double>& pins,
                       const std::string& name) {
  const auto fit = reduce::fit_pi(y1, y2, y3);
  ASSERT_TRUE(fit.accepted) << name << ": " << fit.reason;
  const auto own = reduce::pi_moments(fit.model);
  expect_relative(own.y1, y1, name + " pi y1");
  expect_relative(own.y2, y2, name + " pi y2");
  expect_relative(own.y3, y3, name + " pi y3");

  const auto traversal = compute_moments(tree, pins);
  const auto from_tree = reduce::fit_pi(traversal);
  ASSERT_TRUE(from_tree.accepted) << name << ": " << from_tree.reason;
  const auto again = reduce::pi_moments(from_tree.model);
  expect_relative(again.y1, y1, name + " pi of the traversal y1");
  expect_relative(again.y2, y2, name + " pi of the traversal y2");
  expect_relative(again.y3, y3, name + " pi of the traversal y3");
}

TEST(Moments, PiModelMatchesClosedForms) {
  // single section, C1 exactly zero
  const double r = 250, c = 40e-15, pin = 3e-15, total = c + pin;
  expect_pi_matches(total, -r * total * total, r * r * total * total * total, uniform_line(1, r, c), {pin},
                    "single section");

  // uniform lines, no pin: y1 = N C, y2 = -R C^2 N (N + 1) (2N + 1) / 6, and
  // y3 = R^2 C^3 sum_k D_k sum_{j>=k} e_j with D_k = N - k + 1, e_j in R C units
  const double rs = 10, cs = 1e-15;
  for (int n : {2, 10, 100}) {
    std::vector<double> elmore(n + 1, 0);
    for (int j = 1; j <= n; ++j) elmore[j] = elmore[j - 1] + (n - j + 1);
    double y3 = 0;
    for (int k = 1; k <= n; ++k) {
      double tail = 0;
      for (int j = k; j <= n; ++j) tail += elmore[j];
      y3 += (n - k + 1) * tail;
    }
    expect_pi_matches(n * cs, -rs * cs * cs * n * (n + 1.0) * (2.0 * n + 1) / 6.0, rs * rs * cs * cs * cs * y3,
                      uniform_line(n, rs, cs), {0.0}, "line of " + std::to_string(n));
  }

  // two-branch trees
  for (const TwoBranch& values : {TwoBranch{500, 60e-15, 100, 12e-15, 1000, 302e-15},
                                  TwoBranch{300, 40e-15, 50, 7e-15, 600, 402e-15},
                                  TwoBranch{120, 5e-15, 900, 80e-15, 40, 3e-15}}) {
    const Expected e = closed_form(values);
    expect_pi_matches(e.y1, e.y2, e.y3, two_branch(values), {0.0, 0.0}, "two branches R0 " + std::to_string(values.r0));
  }
}

// ---- farthest pin ----------------------------------------------------------
TEST(Moments, FarthestLoadBothOrders) {
  EXPECT_EQ(farthest_load({{-1e-12, 0, 0}, {-2e-12, 0, 0}}), 1u);
  EXPECT_EQ(farthest_load({{-2e-12, 0, 0}, {-1e-12, 0, 0}}), 0u);
  EXPECT_EQ(farthest_load({{-3e-12, 0, 0}, {-3e-12, 0, 0}}), 0u);
  EXPECT_THROW(farthest_load({}), std::invalid_argument);

  // the same tree with its branches listed in both orders
  const TwoBranch values{500, 60e-15, 100, 12e-15, 1000, 302e-15};
  const Tree forward = two_branch(values, true), backward = two_branch(values, false);
  EXPECT_EQ(forward.loads[farthest_load(compute_moments(forward, {0.0, 0.0}).loads)].node, 3);
  EXPECT_EQ(backward.nodes[backward.loads[farthest_load(compute_moments(backward, {0.0, 0.0}).loads)].node].name, "c");
}

// ---- bad inputs ------------------------------------------------------------
TEST(Moments, PinCountAndSignChecked) {
  const Tree tree = uniform_line(3, 10, 1e-15);
  EXPECT_THROW(compute_moments(tree, {}), std::invalid_argument);
  EXPECT_THROW(compute_moments(tree, {1e-15, 1e-15}), std::invalid_argument);
  EXPECT_THROW(compute_moments(tree, {-1e-15}), std::invalid_argument);
  EXPECT_THROW(compute_moments(tree, {std::nan("")}), std::invalid_argument);
}

// ---- pin capacitance per edge ----------------------------------------------
TEST(Moments, PinCapacitanceFollowsTheEdge) {
  Tree tree = uniform_line(2, 10, 1e-15);
  tree.loads[0].cell = "unitcell";
  const std::vector<liberty::PinCapacitanceEntry> written = {{"unitcell", "A", 3e-15, 2e-15},
                                                             {"othercell", "A", 7e-15, 7e-15}};
  using characterise::Edge;
  EXPECT_EQ(characterise::load_pin_capacitances(tree, written, Edge::rise, "unit.lib"), std::vector<double>{3e-15});
  EXPECT_EQ(characterise::load_pin_capacitances(tree, written, Edge::fall, "unit.lib"), std::vector<double>{2e-15});

  tree.loads[0].cell = "nokit_cell";
  EXPECT_THROW(characterise::load_pin_capacitances(tree, written, Edge::rise, "unit.lib"), std::runtime_error);
  tree.loads[0].cell = "";
  EXPECT_THROW(characterise::load_pin_capacitances(tree, written, Edge::rise, "unit.lib"), std::runtime_error);

  // a port of the design adds nothing
  tree.loads[0].instance = "";
  EXPECT_EQ(characterise::load_pin_capacitances(tree, written, Edge::fall, "unit.lib"), std::vector<double>{0.0});

  EXPECT_EQ(characterise::edge_from_name("rise"), Edge::rise);
  EXPECT_EQ(characterise::edge_from_name("fall"), Edge::fall);
  EXPECT_THROW(characterise::edge_from_name("up"), std::runtime_error);
}

// ---- pin capacitance at the expected slew ----------------------------------
TEST(PinSlews, PoleFactorFollowsTheThresholds) {
  using characterise::Edge;
  characterise::Thresholds thresholds;
  EXPECT_NEAR(characterise::pole_slew_factor(thresholds, Edge::rise), std::log(4.0), 1e-12);
  EXPECT_NEAR(characterise::pole_slew_factor(thresholds, Edge::fall), std::log(4.0), 1e-12);

  // 10% to 90% rising, 30% to 70% falling, table slews twice the time
  thresholds.lower_rise = 0.1, thresholds.upper_rise = 0.9;
  thresholds.lower_fall = 0.3, thresholds.upper_fall = 0.7;
  thresholds.derate = 0.5;
  EXPECT_NEAR(characterise::pole_slew_factor(thresholds, Edge::rise), std::log(9.0) / 0.5, 1e-12);
  EXPECT_NEAR(characterise::pole_slew_factor(thresholds, Edge::fall), std::log(7.0 / 3.0) / 0.5, 1e-12);
}

// A pin at the driver sees the driver's slew; a pin far beyond it sees its
// own pole's slew, and the sum of squares holds between them.
TEST(PinSlews, EstimateAtItsTwoLimits) {
  const double factor = std::log(4.0);
  const auto slews = characterise::expected_pin_slews(40e-12, {0.0, 1e-9, 30e-12}, factor);
  ASSERT_EQ(slews.size(), 3u);
  EXPECT_DOUBLE_EQ(slews[0], 40e-12);
  EXPECT_NEAR(slews[1], factor * 1e-9, 1e-3 * factor * 1e-9);
  EXPECT_GT(slews[1], factor * 1e-9);
  EXPECT_NEAR(slews[2], std::sqrt(40e-12 * 40e-12 + std::pow(factor * 30e-12, 2)), 1e-18);

  EXPECT_THROW(characterise::expected_pin_slews(-1e-12, {0.0}, factor), std::runtime_error);
  EXPECT_THROW(characterise::expected_pin_slews(40e-12, {-1e-15}, factor), std::runtime_error);
  EXPECT_THROW(characterise::expected_pin_slews(40e-12, {std::nan("")}, factor), std::runtime_error);
  EXPECT_THROW(characterise::expected_pin_slews(40e-12, {0.0}, 0.0), std::runtime_error);
}

TEST(PinSlews, CapacitanceFromTheReceiverTableAtEachPinsSlew) {
  using characterise::Edge;
  const TwoBranch values{500, 60e-15, 100, 12e-15, 1000, 30e-15};
  Tree tree = two_branch(values);
  tree.loads[0].cell = "unitcell";
  tree.loads[1].cell = "unitcell";
  liberty::PinCapacitanceEntry entry{"unitcell", "A", 3e-15, 2e-15};
  entry.rise_table = {{10e-12, 100e-12, 1000e-12}, {2.0e-15, 2.5e-15, 3.5e-15}};
  entry.fall_table = {{10e-12, 100e-12, 1000e-12}, {1.0e-15, 1.2e-15, 1.9e-15}};
  const std::vector<liberty::PinCapacitanceEntry> written = {entry};

  // on a point, between points in the last interval, and held past the end
  const auto rise = characterise::load_pin_capacitances_at(tree, written, Edge::rise, {100e-12, 550e-12}, "unit.lib");
  EXPECT_NEAR(rise[0], 2.5e-15, 1e-24);
  EXPECT_NEAR(rise[1], 3.0e-15, 1e-24);
  const auto fall = characterise::load_pin_capacitances_at(tree, written, Edge::fall, {55e-12, 2e-9}, "unit.lib");
  EXPECT_NEAR(fall[0], 1.1e-15, 1e-24);
  EXPECT_NEAR(fall[1], 1.9e-15, 1e-24);

  EXPECT_THROW(characterise::load_pin_capacitances_at(tree, written, Edge::rise, {100e-12}, "unit.lib"), std::runtime_error);
  tree.loads[1].cell = "nokit_cell";
  EXPECT_THROW(characterise::load_pin_capacitances_at(tree, written, Edge::rise, {100e-12, 100e-12}, "unit.lib"),
               std::runtime_error);
}

// ---- nodal solution --------------------------------------------------------
// G v0 = b with the driver at 1 V, then G vk = -C v(k-1) up to v4. The
// admittance moments follow from charge: y(k+1) = sum of C_n vk_n over every node.
struct Nodal {
  double y1 = 0, y2 = 0, y3 = 0, y4 = 0, y5 = 0;
  std::vector<std::array<double, 3>> loads;
};

Nodal nodal_moments(const Tree& tree, const std::vector<double>& pins) {
  const auto capacitance = node_capacitances(tree, pins);
  const int count = static_cast<int>(tree.nodes.size()) - 1;
  std::vector<Eigen::Triplet<double>> entries;
  Eigen::VectorXd b = Eigen::VectorXd::Zero(count), c(count);
  for (int i = 1; i <= count; ++i) {
    const double g = 1 / tree.nodes[i].resistance;
    const int parent = tree.nodes[i].parent;
    entries.emplace_back(i - 1, i - 1, g);
    if (parent == 0) {
      b(i - 1) += g;
    } else {
      entries.emplace_back(parent - 1, parent - 1, g);
      entries.emplace_back(i - 1, parent - 1, -g);
      entries.emplace_back(parent - 1, i - 1, -g);
    }
    c(i - 1) = capacitance[i];
  }
  Eigen::SparseMatrix<double> conductance(count, count);
  conductance.setFromTriplets(entries.begin(), entries.end());
  Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>> solver(conductance);
  if (solver.info() != Eigen::Success) throw std::runtime_error("nodal matrix did not factor");

  std::array<Eigen::VectorXd, 5> v;
  v[0] = solver.solve(b);
  for (int k = 1; k <= 4; ++k) v[k] = solver.solve(-(c.array() * v[k - 1].array()).matrix());

  Nodal result;
  result.y1 = capacitance[0] + c.dot(v[0]);
  result.y2 = c.dot(v[1]);
  result.y3 = c.dot(v[2]);
  result.y4 = c.dot(v[3]);
  result.y5 = c.dot(v[4]);
  for (const auto& load : tree.loads) {
    if (load.node == 0) throw std::runtime_error("a load on the driver node has no transfer moments to solve");
    result.loads.push_back({v[1](load.node - 1), v[2](load.node - 1), v[3](load.node - 1)});
  }
  return result;
}

void expect_nodal(const Tree& tree, const std::vector<double>& pins, const std::string& name) {
  const auto traversal = compute_moments(tree, pins);
  const auto nodal = nodal_moments(tree, pins);
  expect_relative(traversal.y1, nodal.y1, name + " y1");
  expect_relative(traversal.y2, nodal.y2, name + " y2");
  expect_relative(traversal.y3, nodal.y3, name + " y3");
  expect_relative(traversal.y4, nodal.y4, name + " y4");
  expect_relative(traversal.y5, nodal.y5, name + " y5");
  for (std::size_t k = 0; k < tree.loads.size(); ++k) {
    const std::string pin = name + " " + tree.loads[k].instance + "/" + tree.loads[k].pin;
    expect_relative(traversal.loads[k].m1, nodal.loads[k][0], pin + " m1");
    expect_relative(traversal.loads[k].m2, nodal.loads[k][1], pin + " m2");
    expect_relative(traversal.loads[k].m3, nodal.loads[k][2], pin + " m3");
  }
}

TEST(Moments, NodalSolutionOnClosedFormTrees) {
  expect_nodal(uniform_line(100, 37.5, 6.25e-15), {2.2e-15}, "line of 100");
  expect_nodal(two_branch({500, 60e-15, 100, 12e-15, 1000, 302e-15}), {0.0, 0.0}, "two branches");
}

TEST(Moments, NodalSolutionOnEveryCommittedNet) {
  const auto edges = fixture::committed_edges();
  for (const auto& edge : edges) expect_nodal(edge.tree, edge.pins, edge.where);
  EXPECT_EQ(edges.size(), 96u);
}

}  // namespace
}  // namespace loadmodel::rc

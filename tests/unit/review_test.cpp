// ----------------------------------------------------------------------------
// review_test.cpp  review trees and their ideal-ramp playback
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "rc/moments.h"
#include "rc/review.h"
#include "rc/spef.h"
#include "rc/tree.h"
#include "reduce/review_playback.h"
#include "spice/pool.h"
#include "spice/result.h"
#include "source_root.h"

namespace loadmodel {
namespace {

namespace fs = std::filesystem;
const fs::path root = source_root();
const std::string folder = "tests/cases/nets/review";

std::string read_text(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + file.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void expect_relative(double actual, double expected, const std::string& what) {
  EXPECT_NEAR(actual, expected, 1e-9 * std::fabs(expected)) << what;
}

struct Loaded {
  rc::Tree tree;
  rc::Moments moments;
};

Loaded load(const std::string& name) {
  const fs::path file = root / folder / (name + ".spef");
  const auto spef = rc::read_spef(file);
  Loaded loaded;
  loaded.tree = rc::build_tree(spef.nets.at(0), spef.delimiter, file.string());
  loaded.moments = rc::compute_moments(loaded.tree, std::vector<double>(loaded.tree.loads.size(), 0.0));
  return loaded;
}

// ---- committed trees -------------------------------------------------------
TEST(ReviewTrees, RegenerateExactly) {
  const auto trees = rc::review_trees("loadmodel nets-review --out " + folder);
  ASSERT_EQ(trees.size(), 3u);
  for (const auto& tree : trees)
    EXPECT_EQ(rc::spef_text(tree.spef), read_text(root / folder / (tree.name + ".spef"))) << tree.name;
}

TEST(ReviewTrees, ReadBackAsTrees) {
  const struct {
    const char* name;
    std::size_t nodes;
    double resistance;    // ohm
    double capacitance;   // F
  } expected[] = {
      {"review_1", 4, 1600, 370e-15},
      {"review_2", 4, 950, 445e-15},
      {"review_3", 32, 5550, 224e-15},
  };
  for (const auto& each : expected) {
    const auto loaded = load(each.name);
    EXPECT_EQ(loaded.tree.nodes.size(), each.nodes) << each.name;
    EXPECT_EQ(loaded.tree.driver.pin, "in") << each.name;
    ASSERT_EQ(loaded.tree.loads.size(), 2u) << each.name;
    EXPECT_EQ(loaded.tree.loads[0].pin, "short") << each.name;
    EXPECT_EQ(loaded.tree.loads[1].pin, "long") << each.name;
    expect_relative(loaded.tree.total_resistance(), each.resistance, std::string(each.name) + " resistance");
    expect_relative(loaded.tree.total_capacitance(), each.capacitance, std::string(each.name) + " capacitance");
    expect_relative(loaded.moments.y1, each.capacitance, std::string(each.name) + " y1");
  }
}

// review_3 Elmore delays. Trunk segment k of 10 sees (11 - k) x 2 fF of trunk
// and 204 fF of branches, long segment j of 20 sees (21 - j) x 10 fF + 2 fF:
//   trunk 50 x 2150 fF = 107.5 ps, short +0.1 ps, long +250 x 2140 fF = 535 ps
TEST(ReviewTrees, LadderElmoreHandCheck) {
  const auto loaded = load("review_3");
  expect_relative(loaded.moments.loads[0].m1, -107.6e-12, "short m1");
  expect_relative(loaded.moments.loads[1].m1, -642.5e-12, "long m1");
}

// ---- closed forms of the lumped trees --------------------------------------
// Trunk Rt to the fork with Ct, branches Rs to Cs and Rl to Cl, C the total.
// At the fork Y1 = C s - (Rs Cs^2 + Rl Cl^2) s^2 + (Rs^2 Cs^3 + Rl^2 Cl^3) s^3,
// and through the trunk Y = Y1 - Rt Y1^2 + Rt^2 Y1^3, so with
// S2 = Rs Cs^2 + Rl Cl^2 and S3 = Rs^2 Cs^3 + Rl^2 Cl^3:
//   y1 = C        y2 = -(Rt C^2 + S2)        y3 = S3 + 2 Rt C S2 + Rt^2 C^3
// The fork follows 1 / (1 + Rt Y1) = 1 + h1 s + h2 s^2 + h3 s^3 with
//   h1 = -Rt C    h2 = Rt^2 C^2 + Rt S2      h3 = -Rt S3 - 2 Rt^2 C S2 - Rt^3 C^3
// and a leaf of time constant t = R C behind it multiplies by 1 - t s + t^2 s^2 - t^3 s^3.
struct Lumped {
  double rt, ct, rs, cs, rl, cl;
};

rc::TransferMoments leaf(double h1, double h2, double h3, double t) {
  return {h1 - t, h2 - t * h1 + t * t, h3 - t * h2 + t * t * h1 - t * t * t};
}

void check_closed_form(const std::string& name, const Lumped& v) {
  const auto loaded = load(name);
  const double c = v.ct + v.cs + v.cl;
  const double s2 = v.rs * v.cs * v.cs + v.rl * v.cl * v.cl;
  const double s3 = v.rs * v.rs * v.cs * v.cs * v.cs + v.rl * v.rl * v.cl * v.cl * v.cl;
  expect_relative(loaded.moments.y1, c, name + " y1");
  expect_relative(loaded.moments.y2, -(v.rt * c * c + s2), name + " y2");
  expect_relative(loaded.moments.y3, s3 + 2 * v.rt * c * s2 + v.rt * v.rt * c * c * c, name + " y3");

  const double h1 = -v.rt * c;
  const double h2 = v.rt * v.rt * c * c + v.rt * s2;
  const double h3 = -v.rt * s3 - 2 * v.rt * v.rt * c * s2 - v.rt * v.rt * v.rt * c * c * c;
  const rc::TransferMoments expected[] = {leaf(h1, h2, h3, v.rs * v.cs), leaf(h1, h2, h3, v.rl * v.cl)};
  for (std::size_t k = 0; k < 2; ++k) {
    const std::string pin = name + " " + loaded.tree.loads[k].pin;
    expect_relative(loaded.moments.loads[k].m1, expected[k].m1, pin + " m1");
    expect_relative(loaded.moments.loads[k].m2, expected[k].m2, pin + " m2");
    expect_relative(loaded.moments.loads[k].m3, expected[k].m3, pin + " m3");
  }
}

TEST(ReviewTrees, FirstTreeClosedForm) { check_closed_form("review_1", {500, 60e-15, 100, 10e-15, 1000, 300e-15}); }
TEST(ReviewTrees, SecondTreeClosedForm) { check_closed_form("review_2", {300, 40e-15, 50, 5e-15, 600, 400e-15}); }

// ---- bound ratio -----------------------------------------------------------
TEST(ReviewPlayback, RatioEitherSideOfOne) {
  // 100 ps: the 5% term, 5 ps
  EXPECT_GT(reduce::bound_ratio(105.001e-12, 100e-12), 1.0);
  EXPECT_LT(reduce::bound_ratio(104.999e-12, 100e-12), 1.0);
  EXPECT_GT(reduce::bound_ratio(94.999e-12, 100e-12), 1.0);
  EXPECT_LT(reduce::bound_ratio(95.001e-12, 100e-12), 1.0);

  reduce::PinFigures row;
  row.modelled = true;
  row.delay_ratio = 1.0001;
  EXPECT_TRUE(reduce::exceeds_bound(row));
  row.delay_ratio = 0.9999;
  EXPECT_FALSE(reduce::exceeds_bound(row));
  row.slew_ratio = 1.0001;
  EXPECT_TRUE(reduce::exceeds_bound(row));
  row.slew_ratio = 1.0;
  EXPECT_FALSE(reduce::exceeds_bound(row));
}

TEST(ReviewPlayback, FloorAgainstRelativeTerm) {
  // 30 ps: 5% is 1.5 ps, so the 2 ps floor holds
  EXPECT_NEAR(reduce::bound_ratio(32.1e-12, 30e-12), 1.05, 1e-9);
  EXPECT_NEAR(reduce::bound_ratio(31.9e-12, 30e-12), 0.95, 1e-9);
  // 60 ps: 5% is 3 ps, above the floor
  EXPECT_NEAR(reduce::bound_ratio(63.3e-12, 60e-12), 1.1, 1e-9);
  EXPECT_NEAR(reduce::bound_ratio(62.5e-12, 60e-12), 2.5 / 3, 1e-9);
  // 40 ps: both give 2 ps
  EXPECT_NEAR(reduce::bound_ratio(42e-12, 40e-12), 1.0, 1e-9);
  EXPECT_NEAR(reduce::bound_ratio(39.9e-12, 39e-12) , 0.45, 1e-9);
  EXPECT_NEAR(reduce::bound_ratio(42.05e-12, 41e-12), 1.05 / 2.05, 1e-9);
}

// ---- worst -----------------------------------------------------------------
reduce::PinFigures row_of(const std::string& pin, double delay_ratio, double slew_ratio, bool modelled = true) {
  reduce::PinFigures row;
  row.pin = pin;
  row.modelled = modelled;
  row.delay_ratio = delay_ratio;
  row.slew_ratio = slew_ratio;
  return row;
}

TEST(ReviewPlayback, WorstInBothOrders) {
  const std::vector<reduce::PinFigures> forward = {row_of("a", 0.3, 0.9), row_of("b", 0.7, 0.2)};
  const std::vector<reduce::PinFigures> backward = {forward[1], forward[0]};
  EXPECT_EQ(forward[reduce::worst_ratio(forward, reduce::Figure::delay).row].pin, "b");
  EXPECT_EQ(backward[reduce::worst_ratio(backward, reduce::Figure::delay).row].pin, "b");
  EXPECT_EQ(forward[reduce::worst_ratio(forward, reduce::Figure::slew).row].pin, "a");
  EXPECT_EQ(backward[reduce::worst_ratio(backward, reduce::Figure::slew).row].pin, "a");
  EXPECT_DOUBLE_EQ(reduce::worst_ratio(backward, reduce::Figure::delay).ratio, 0.7);
}

TEST(ReviewPlayback, WorstSkipsPinsWithoutModel) {
  const std::vector<reduce::PinFigures> rows = {row_of("none", 9, 9, false), row_of("a", 0.4, 0.1)};
  const auto worst = reduce::worst_ratio(rows, reduce::Figure::delay);
  ASSERT_TRUE(worst.found);
  EXPECT_EQ(rows[worst.row].pin, "a");
  EXPECT_FALSE(reduce::exceeds_bound(rows[0]));
  EXPECT_FALSE(reduce::worst_ratio({rows[0]}, reduce::Figure::slew).found);
}

// ---- RESULT lines ----------------------------------------------------------
const std::string complete_log =
    "RESULT point=short/10ps full_delay=3.3e-11 full_slew=2.7e-10 model_delay=3.4e-11 model_slew=2.75e-10\n"
    "RESULT point=long/10ps full_delay=3.4e-10 full_slew=6.4e-10 model_delay=3.4e-10 model_slew=6.4e-10\n"
    "RESULT point=short/50ps full_delay=4.3e-11 full_slew=2.8e-10 model_delay=4.3e-11 model_slew=2.8e-10\n"
    "RESULT point=long/50ps full_delay=3.4e-10 full_slew=6.4e-10 model_delay=3.4e-10 model_slew=6.4e-10\n";

std::vector<reduce::PinFigures> figures_of(const std::string& log) {
  const auto playback =
      reduce::plan_playback(root, "review_1", rc::read_spef(root / folder / "review_1.spef"), reduce::review_slews);
  return reduce::playback_figures(playback, spice::parse_results(log, playback.job.points, "review_1", "test"));
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the log");
  return text.replace(at, from.size(), to);
}

TEST(ReviewPlayback, CompleteResultsGiveEveryRow) {
  const auto rows = figures_of(complete_log);
  ASSERT_EQ(rows.size(), 4u);
  EXPECT_EQ(rows[0].pin, "short");
  EXPECT_DOUBLE_EQ(rows[0].slew, 10e-12);
  EXPECT_EQ(rows[3].pin, "long");
  EXPECT_DOUBLE_EQ(rows[3].slew, 50e-12);
  EXPECT_NEAR(rows[0].delay_ratio, 1e-12 / 2e-12, 1e-9);
}

TEST(ReviewPlayback, MissingOrGarbledResultFails) {
  const std::string short_line = complete_log.substr(0, complete_log.find('\n') + 1);
  EXPECT_THROW(figures_of(replaced(complete_log, short_line, "")), std::runtime_error);
  EXPECT_THROW(figures_of(replaced(complete_log, "model_delay=3.4e-11", "model_delay=3.4e-1l")), std::runtime_error);
  EXPECT_THROW(figures_of(replaced(complete_log, "model_delay=3.4e-11", "model_delay=")), std::runtime_error);
  EXPECT_THROW(figures_of(replaced(complete_log, " model_delay=3.4e-11", "")), std::runtime_error);
  EXPECT_THROW(figures_of(replaced(complete_log, " full_slew=2.7e-10", "")), std::runtime_error);
  EXPECT_THROW(figures_of(replaced(complete_log, "full_delay=3.3e-11", "full_delay=-3.3e-11")), std::runtime_error);
  EXPECT_THROW(figures_of(replaced(complete_log, "model_slew=2.75e-10", "model_slew=0")), std::runtime_error);
}

TEST(ReviewPlayback, MoreThanOneNetIsAnError) {
  auto spef = rc::read_spef(root / folder / "review_1.spef");
  spef.nets.push_back(spef.nets.front());
  spef.nets.back().name = "second";
  EXPECT_THROW(reduce::plan_playback(root, "two", spef, reduce::review_slews), std::runtime_error);
  EXPECT_THROW(reduce::plan_playback(root, "none", rc::read_spef(root / folder / "review_1.spef"), {}),
               std::invalid_argument);
}

// ---- single RC section in ngspice ------------------------------------------
// A ramp of duration T into R C, tau = R C, from t = 0:
//   v = (t - tau (1 - exp(-t / tau))) / T                    t <= T
//   v = 1 - (tau / T) (exp(T / tau) - 1) exp(-t / tau)       t >  T
double ramp_into_rc(double t, double ramp, double tau) {
  if (t <= ramp) return (t - tau * (1 - std::exp(-t / tau))) / ramp;
  return 1 - tau / ramp * std::expm1(ramp / tau) * std::exp(-t / tau);
}

double crossing(double level, double ramp, double tau) {
  double low = 0, high = ramp + 50 * tau;
  for (int i = 0; i < 200; ++i) {
    const double middle = 0.5 * (low + high);
    (ramp_into_rc(middle, ramp, tau) < level ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

TEST(ReviewPlayback, SingleSectionHandCheck) {
  const double resistance = 1e3, capacitance = 100e-15, tau = resistance * capacitance;
  rc::SpefFile spef;
  spef.design = "single";
  spef.nets.push_back({});
  auto& net = spef.nets.back();
  net.name = "route";
  net.connections = {{true, "in", 'I', "", 0}, {true, "out", 'O', "", 0}};
  net.resistors = {{"in", "out", resistance, 0, ""}};
  net.capacitors = {{"out", capacitance, 0, ""}};

  const auto playback = reduce::plan_playback(root, "single", spef, reduce::review_slews);
  ASSERT_TRUE(playback.pins.at(0).fit.accepted) << playback.pins[0].fit.reason();
  EXPECT_EQ(playback.pins[0].fit.model.form, reduce::TransferForm::one_pole);

  const fs::path run = fs::temp_directory_path() / ("loadmodel-review-" + std::to_string(getpid()));
  fs::remove_all(run);
  const auto results = spice::Pool(run).run({playback.job});
  const auto rows = reduce::playback_figures(playback, results.front().points);
  fs::remove_all(run);

  ASSERT_EQ(rows.size(), 2u);
  for (const auto& row : rows) {
    const double ramp = row.slew / 0.6;
    const double delay = crossing(0.5, ramp, tau) - ramp / 2;
    const double slew = crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau);
    const std::string at = "slew " + std::to_string(row.slew * 1e12) + " ps";
    EXPECT_NEAR(row.model_delay, row.full_delay, 0.005 * row.full_delay) << at;
    EXPECT_NEAR(row.model_slew, row.full_slew, 0.005 * row.full_slew) << at;
    EXPECT_NEAR(row.full_delay, delay, 0.001 * delay) << at;
    EXPECT_NEAR(row.full_slew, slew, 0.001 * slew) << at;
  }
}

// ---- pin without H'(s) -----------------------------------------------------
// At near, partway along the heavy path, the two-pole, one-zero fit puts a
// pole in the right half plane and m1^2 - m2 is negative, so neither fit stands.
TEST(ReviewPlayback, PinWithoutModelIsListed) {
  rc::SpefFile spef;
  spef.design = "rejected";
  spef.nets.push_back({});
  auto& net = spef.nets.back();
  net.name = "route";
  net.connections = {{true, "in", 'I', "", 0}, {true, "near", 'O', "", 0}, {true, "far", 'O', "", 0},
                     {true, "side", 'O', "", 0}};
  net.resistors = {{"in", "route:1", 1400, 0, ""}, {"route:1", "route:2", 20, 0, ""}, {"route:2", "near", 5, 0, ""},
                   {"near", "far", 10, 0, ""},      {"route:1", "side", 130, 0, ""}};
  net.capacitors = {{"route:1", 2e-15, 0, ""}, {"route:2", 1e-15, 0, ""}, {"near", 2e-15, 0, ""},
                    {"far", 60e-15, 0, ""},    {"side", 9e-15, 0, ""}};

  const auto playback = reduce::plan_playback(root, "rejected", spef, {10e-12});
  ASSERT_EQ(playback.pins.size(), 3u);
  ASSERT_FALSE(playback.pins[0].fit.accepted);
  ASSERT_TRUE(playback.pins[1].fit.accepted);
  EXPECT_EQ(playback.job.deck.find("transfer_1"), std::string::npos);

  const fs::path run = fs::temp_directory_path() / ("loadmodel-review-rejected-" + std::to_string(getpid()));
  fs::remove_all(run);
  const auto results = spice::Pool(run).run({playback.job});
  const auto rows = reduce::playback_figures(playback, results.front().points);
  fs::remove_all(run);

  ASSERT_EQ(rows.size(), 3u);
  EXPECT_FALSE(rows[0].modelled);
  EXPECT_EQ(rows[0].reason, playback.pins[0].fit.reason());
  EXPECT_NE(rows[0].reason.find("two poles, one zero: "), std::string::npos);
  EXPECT_NE(rows[0].reason.find("; two poles: "), std::string::npos);
  EXPECT_GT(rows[0].full_delay, 0);
  EXPECT_EQ(rows[0].model_delay, 0);
  EXPECT_EQ(rows[0].delay_ratio, 0);
  EXPECT_FALSE(reduce::exceeds_bound(rows[0]));
  EXPECT_NE(reduce::worst_ratio(rows, reduce::Figure::delay).row, 0u);
}

}  // namespace
}  // namespace loadmodel

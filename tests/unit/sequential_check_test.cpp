// ----------------------------------------------------------------------------
// sequential_check_test.cpp  sequential bench points, arcs and judgement
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "characterise/sequential_check.h"
#include "flip_flop_cells.h"

namespace loadmodel::characterise {
namespace {

// ---- fixtures --------------------------------------------------------------
// Three slews and three loads, every entry different, each table offset by
// its own amount so a swapped table shows
liberty::Table grid_table(double offset) {
  liberty::Table table;
  table.index_1 = {10e-12, 100e-12, 1000e-12};
  table.index_2 = {1e-15, 3e-15, 9e-15};
  table.values = {{20e-12, 26e-12, 44e-12}, {30e-12, 37e-12, 58e-12}, {120e-12, 131e-12, 162e-12}};
  for (auto& row : table.values)
    for (auto& value : row) value += offset;
  return table;
}

liberty::ArcTables clocked_tables(const std::string& pin) {
  return {"made_up_dff", pin, "CLK", "rising_edge", grid_table(0), grid_table(1e-12), grid_table(2e-12), grid_table(3e-12)};
}

liberty::ArcTables clear_tables() {
  return {"made_up_dff", "Q", "RESET_B", "clear", {}, grid_table(5e-12), {}, grid_table(7e-12)};
}

liberty::ArcTables gate_tables() { return {"made_up_dff", "Q", "D", "combinational", grid_table(0), grid_table(0), grid_table(0), grid_table(0)}; }

SequentialSettings bench_settings() { return {0.5e-12, 1e-9, 0.05, 2e-12}; }

SequentialCheck check_of(double written) {
  SequentialCheck check;
  check.cell = "made_up_dff";
  check.pin = "Q";
  check.related_pin = "CLK";
  check.timing_type = "rising_edge";
  check.table = "rise_transition";
  check.written = written;
  return check;
}

ArcFigures figures_of(double rise_transition) { return {300e-12, 310e-12, rise_transition, 15e-12}; }

// ---- points ----------------------------------------------------------------
// Bilinear by hand in the last slew interval and the first load interval:
// (100 ps, 1 fF) 30, (100 ps, 3 fF) 37, (1 ns, 1 fF) 120, (1 ns, 3 fF) 131.
// At 550 ps and 2 fF: (30 + 37 + 120 + 131) / 4 = 79.5 ps.
TEST(SequentialChecks, LastSlewFirstLoadAndBetweenBothAxes) {
  const auto checks = sequential_checks({gate_tables(), clocked_tables("Q")});
  ASSERT_EQ(checks.size(), 8u);

  const char* tables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  for (std::size_t i = 0; i < 4; ++i) {
    const auto& on_grid = checks[i];
    const auto& between = checks[4 + i];
    const double offset = 1e-12 * static_cast<double>(i);
    EXPECT_EQ(on_grid.table, tables[i]);
    EXPECT_EQ(between.table, tables[i]);
    EXPECT_EQ(on_grid.timing_type, "rising_edge");
    EXPECT_EQ(on_grid.related_pin, "CLK");

    EXPECT_TRUE(on_grid.on_grid);
    EXPECT_EQ(on_grid.slew, 1000e-12);
    EXPECT_EQ(on_grid.load, 1e-15);
    EXPECT_DOUBLE_EQ(on_grid.written, 120e-12 + offset);

    EXPECT_FALSE(between.on_grid);
    EXPECT_DOUBLE_EQ(between.slew, 550e-12);
    EXPECT_DOUBLE_EQ(between.load, 2e-15);
    EXPECT_NEAR(between.written, 79.5e-12 + offset, 1e-18);
  }
}

TEST(SequentialChecks, ClearArcTakesItsFallingTablesOnly) {
  const auto checks = sequential_checks({clear_tables()});
  ASSERT_EQ(checks.size(), 4u);
  EXPECT_EQ(checks[0].table, "cell_fall");
  EXPECT_EQ(checks[1].table, "fall_transition");
  EXPECT_DOUBLE_EQ(checks[0].written, 125e-12);
  EXPECT_DOUBLE_EQ(checks[1].written, 127e-12);
  EXPECT_NEAR(checks[3].written, 86.5e-12, 1e-18);
}

TEST(SequentialChecks, NoSequentialArcFails) {
  EXPECT_THROW(sequential_checks({gate_tables()}), std::runtime_error);
  EXPECT_THROW(sequential_checks({}), std::runtime_error);
}

TEST(SequentialChecks, TablesOnOtherAxesFail) {
  auto arc = clocked_tables("Q");
  arc.fall_transition.index_2[2] = 10e-15;
  EXPECT_THROW(sequential_checks({arc}), std::runtime_error);
}

TEST(SequentialChecks, GarbledTableFails) {
  auto arc = clocked_tables("Q");
  arc.cell_fall.values[1].pop_back();
  EXPECT_THROW(sequential_checks({arc}), std::runtime_error);

  arc = clocked_tables("Q");
  arc.cell_rise.index_1 = {10e-12, 10e-12, 1000e-12};
  EXPECT_THROW(sequential_checks({arc}), std::runtime_error);
}

// ---- arcs ------------------------------------------------------------------
TEST(SequentialTargets, EachArcOnceByItsOutput) {
  const std::vector<Cell> cells = {fixture::flop_cell()};
  const auto checks = sequential_checks({clocked_tables("Q"), clear_tables(), clocked_tables("Q_N")});
  const auto targets = sequential_targets(cells, checks);
  ASSERT_EQ(targets.size(), 3u);
  EXPECT_EQ(targets[0].arc.type, "rising_edge");
  EXPECT_EQ(targets[0].arc.to, "Q");
  EXPECT_EQ(targets[1].arc.type, "clear");
  EXPECT_EQ(targets[2].arc.type, "rising_edge");
  EXPECT_EQ(targets[2].arc.to, "Q_N");
}

TEST(SequentialTargets, UnknownCellOrArcFails) {
  const std::vector<Cell> cells = {fixture::flop_cell()};
  auto arc = clocked_tables("Q");
  arc.cell = "other_dff";
  EXPECT_THROW(sequential_targets(cells, sequential_checks({arc})), std::runtime_error);

  // a preset arc to Q is not in the cell
  liberty::ArcTables preset = {"made_up_dff", "Q", "RESET_B", "preset", grid_table(0), {}, grid_table(0), {}};
  EXPECT_THROW(sequential_targets(cells, sequential_checks({preset})), std::runtime_error);
}

// ---- judgement -------------------------------------------------------------
// 5% of 100 ps is 5 ps; below 40 ps the 2 ps floor holds.
TEST(SequentialJudge, JustPastEachLimit) {
  auto check = check_of(105.01e-12);
  judge_sequential_check(check, figures_of(100e-12), bench_settings());
  EXPECT_GT(check.ratio, 1.0);
  EXPECT_DOUBLE_EQ(check.simulated, 100e-12);

  check = check_of(95.01e-12);
  judge_sequential_check(check, figures_of(100e-12), bench_settings());
  EXPECT_GT(check.ratio, 0.99);
  EXPECT_LT(check.ratio, 1.0);

  check = check_of(22.01e-12);
  judge_sequential_check(check, figures_of(20e-12), bench_settings());
  EXPECT_GT(check.ratio, 1.0);

  check = check_of(18.01e-12);
  judge_sequential_check(check, figures_of(20e-12), bench_settings());
  EXPECT_LT(check.ratio, 1.0);
}

// The case: 20.06 ps written against 17.44 ps run.
TEST(SequentialJudge, TakesTheTableItNames) {
  auto check = check_of(20.06e-12);
  judge_sequential_check(check, figures_of(17.44e-12), bench_settings());
  EXPECT_NEAR(check.ratio, 1.31, 0.001);

  check.table = "fall_transition";
  judge_sequential_check(check, figures_of(17.44e-12), bench_settings());
  EXPECT_DOUBLE_EQ(check.simulated, 15e-12);

  check.table = "cell_fall";
  judge_sequential_check(check, figures_of(17.44e-12), bench_settings());
  EXPECT_DOUBLE_EQ(check.simulated, 310e-12);
}

TEST(SequentialJudge, MissingOrGarbledFiguresFail) {
  auto check = check_of(20e-12);
  check.table = "cell_middle";
  EXPECT_THROW(judge_sequential_check(check, figures_of(20e-12), bench_settings()), std::runtime_error);

  check = check_of(20e-12);
  EXPECT_THROW(judge_sequential_check(check, figures_of(std::numeric_limits<double>::quiet_NaN()), bench_settings()),
               std::runtime_error);
  EXPECT_THROW(judge_sequential_check(check, figures_of(0), bench_settings()), std::runtime_error);
  check.written = std::numeric_limits<double>::infinity();
  EXPECT_THROW(judge_sequential_check(check, figures_of(20e-12), bench_settings()), std::runtime_error);
}

TEST(SequentialWorst, LargestRatioInEitherOrder) {
  auto low = check_of(1), high = check_of(2);
  low.ratio = 0.4;
  high.ratio = 1.2;
  high.table = "fall_transition";
  EXPECT_EQ(worst_sequential_check({low, high}).table, "fall_transition");
  EXPECT_EQ(worst_sequential_check({high, low}).table, "fall_transition");
}

TEST(SequentialWorst, EmptyOrNotFiniteFails) {
  EXPECT_THROW(worst_sequential_check({}), std::runtime_error);
  auto bad = check_of(1);
  bad.ratio = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(worst_sequential_check({check_of(1), bad}), std::runtime_error);
}

}  // namespace
}  // namespace loadmodel::characterise

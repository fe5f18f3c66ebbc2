// ----------------------------------------------------------------------------
// table_test.cpp  NLDM and slew table lookup tests
// ----------------------------------------------------------------------------
#include "liberty/table.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>

using loadmodel::liberty::SlewTable;
using loadmodel::liberty::Table;

namespace {

// Every value differs and the grid is not bilinear in the indices, so a lookup
// that takes the wrong corner or swaps the axes gives a different answer.
Table sample() {
  Table table;
  table.index_1 = {1, 2, 4};
  table.index_2 = {10, 20, 40, 80};
  table.values = {{1, 3, 8, 20},
                  {2, 7, 11, 30},
                  {5, 9, 17, 50}};
  return table;
}

constexpr double tolerance = 1e-12;

}  // namespace

TEST(NldmTable, SampleIsValid) { EXPECT_NO_THROW(sample().validate()); }

TEST(NldmTable, GridPointsAreExact) {
  Table table = sample();
  for (std::size_t i = 0; i < table.index_1.size(); ++i)
    for (std::size_t j = 0; j < table.index_2.size(); ++j)
      EXPECT_EQ(table.interpolate(table.index_1[i], table.index_2[j]), table.values[i][j]) << i << "," << j;
}

TEST(NldmTable, FirstCell) {
  // x1 = 1.25 gives t = 0.25 on [1, 2], x2 = 16 gives u = 0.6 on [10, 20]
  // corners v00 = 1, v10 = 2, v01 = 3, v11 = 7
  // 0.75*0.4*1 + 0.25*0.4*2 + 0.75*0.6*3 + 0.25*0.6*7 = 0.3 + 0.2 + 1.35 + 1.05 = 2.9
  double expected = 0.75 * 0.4 * 1 + 0.25 * 0.4 * 2 + 0.75 * 0.6 * 3 + 0.25 * 0.6 * 7;
  EXPECT_NEAR(expected, 2.9, tolerance);
  EXPECT_NEAR(sample().interpolate(1.25, 16), 2.9, tolerance);
}

TEST(NldmTable, LastCell) {
  // x1 = 3.5 gives t = 0.75 on [2, 4], x2 = 50 gives u = 0.25 on [40, 80]
  // corners v00 = 11, v10 = 17, v01 = 30, v11 = 50
  // 0.25*0.75*11 + 0.75*0.75*17 + 0.25*0.25*30 + 0.75*0.25*50
  //   = 2.0625 + 9.5625 + 1.875 + 9.375 = 22.875
  double expected = 0.25 * 0.75 * 11 + 0.75 * 0.75 * 17 + 0.25 * 0.25 * 30 + 0.75 * 0.25 * 50;
  EXPECT_NEAR(expected, 22.875, tolerance);
  EXPECT_NEAR(sample().interpolate(3.5, 50), 22.875, tolerance);
}

TEST(NldmTable, OffGridInOneAxis) {
  // x1 = 1.2 gives t = 0.2 on [1, 2], x2 = 40 on the grid
  // 0.8*8 + 0.2*11 = 6.4 + 2.2 = 8.6
  EXPECT_NEAR(sample().interpolate(1.2, 40), 8.6, tolerance);

  // x1 = 2 on the grid, x2 = 25 gives u = 0.25 on [20, 40]
  // 0.75*7 + 0.25*11 = 5.25 + 2.75 = 8
  EXPECT_NEAR(sample().interpolate(2, 25), 8.0, tolerance);
}

TEST(NldmTable, ExtrapolatesFromLastCell) {
  // x1 = 5 gives t = (5 - 2)/2 = 1.5, x2 = 120 gives u = (120 - 40)/40 = 2
  // corners v00 = 11, v10 = 17, v01 = 30, v11 = 50
  // (-0.5)(-1)*11 + 1.5*(-1)*17 + (-0.5)*2*30 + 1.5*2*50 = 5.5 - 25.5 - 30 + 150 = 100
  EXPECT_NEAR(sample().interpolate(5, 120), 100.0, tolerance);
}

TEST(NldmTable, ExtrapolatesFromFirstCell) {
  // x1 = 0.5 gives t = -0.5 on [1, 2], x2 = 7.5 gives u = -0.25 on [10, 20]
  // corners v00 = 1, v10 = 2, v01 = 3, v11 = 7
  // 1.5*1.25*1 + (-0.5)*1.25*2 + 1.5*(-0.25)*3 + (-0.5)*(-0.25)*7
  //   = 1.875 - 1.25 - 1.125 + 0.875 = 0.375
  EXPECT_NEAR(sample().interpolate(0.5, 7.5), 0.375, tolerance);
}

TEST(NldmTable, MalformedTablesThrow) {
  const double not_a_number = std::numeric_limits<double>::quiet_NaN();

  Table repeated = sample();
  repeated.index_1 = {1, 2, 2};
  Table decreasing = sample();
  decreasing.index_2 = {10, 40, 20, 80};
  Table short_row = sample();
  short_row.values[1].pop_back();
  Table missing_row = sample();
  missing_row.values.pop_back();
  Table one_point = sample();
  one_point.index_1 = {1};
  one_point.values.resize(1);
  Table nan_value = sample();
  nan_value.values[2][1] = not_a_number;
  Table nan_index = sample();
  nan_index.index_2[3] = not_a_number;

  for (const Table* table : {&repeated, &decreasing, &short_row, &missing_row, &one_point, &nan_value, &nan_index}) {
    EXPECT_THROW(table->validate(), std::invalid_argument);
    EXPECT_THROW(table->interpolate(1.5, 15), std::invalid_argument);
  }
}

TEST(NldmTable, NonFinitePointThrows) {
  EXPECT_THROW(sample().interpolate(std::nan(""), 15), std::invalid_argument);
  EXPECT_THROW(sample().interpolate(1.5, std::numeric_limits<double>::infinity()), std::invalid_argument);
}

// ---- slew table ------------------------------------------------------------
namespace {

// Every value differs, the first interval falls and the last one rises, and
// the least and greatest values sit inside the axis.
SlewTable slew_sample() { return {{1, 2, 4, 8}, {5, 3, 4, 10}}; }

}  // namespace

TEST(SlewTable, PointsAreExact) {
  const SlewTable table = slew_sample();
  for (std::size_t k = 0; k < table.index_1.size(); ++k)
    EXPECT_EQ(table.interpolate(table.index_1[k]), table.values[k]) << k;
}

TEST(SlewTable, FirstInterval) {
  // 1.25 gives t = 0.25 on [1, 2]: 5 + 0.25 * (3 - 5) = 4.5
  EXPECT_NEAR(slew_sample().interpolate(1.25), 4.5, tolerance);
}

TEST(SlewTable, MiddleInterval) {
  // 3.5 gives t = 0.75 on [2, 4]: 3 + 0.75 * (4 - 3) = 3.75
  EXPECT_NEAR(slew_sample().interpolate(3.5), 3.75, tolerance);
}

TEST(SlewTable, LastInterval) {
  // 5 gives t = 0.25 on [4, 8]: 4 + 0.25 * (10 - 4) = 5.5
  EXPECT_NEAR(slew_sample().interpolate(5), 5.5, tolerance);
}

TEST(SlewTable, HoldsEndValuesOutsideTheAxis) {
  const SlewTable table = slew_sample();
  EXPECT_EQ(table.interpolate(0.999), 5);
  EXPECT_EQ(table.interpolate(-3), 5);
  EXPECT_EQ(table.interpolate(8.001), 10);
  EXPECT_EQ(table.interpolate(1e6), 10);
}

TEST(SlewTable, LeastAndGreatest) {
  EXPECT_EQ(slew_sample().least(), 3);
  EXPECT_EQ(slew_sample().greatest(), 10);

  const SlewTable rising{{1, 2, 3}, {2, 6, 7}};
  const SlewTable falling{{1, 2, 3}, {7, 6, 2}};
  EXPECT_EQ(rising.least(), 2);
  EXPECT_EQ(rising.greatest(), 7);
  EXPECT_EQ(falling.least(), 2);
  EXPECT_EQ(falling.greatest(), 7);
}

TEST(SlewTable, MalformedTablesThrow) {
  const double not_a_number = std::numeric_limits<double>::quiet_NaN();
  const double infinite = std::numeric_limits<double>::infinity();

  const SlewTable one_point{{1}, {5}};
  const SlewTable short_values{{1, 2, 4, 8}, {5, 3, 4}};
  const SlewTable long_values{{1, 2, 4, 8}, {5, 3, 4, 10, 11}};
  const SlewTable repeated{{1, 2, 2, 8}, {5, 3, 4, 10}};
  const SlewTable decreasing{{1, 4, 2, 8}, {5, 3, 4, 10}};
  const SlewTable nan_value{{1, 2, 4, 8}, {5, not_a_number, 4, 10}};
  const SlewTable infinite_value{{1, 2, 4, 8}, {5, 3, 4, infinite}};
  const SlewTable nan_index{{1, 2, not_a_number, 8}, {5, 3, 4, 10}};

  for (const SlewTable* table :
       {&one_point, &short_values, &long_values, &repeated, &decreasing, &nan_value, &infinite_value, &nan_index}) {
    EXPECT_THROW(table->validate(), std::invalid_argument);
    EXPECT_THROW(table->interpolate(3), std::invalid_argument);
    EXPECT_THROW(table->least(), std::invalid_argument);
    EXPECT_THROW(table->greatest(), std::invalid_argument);
  }
  EXPECT_NO_THROW(SlewTable({{1, 2}, {5, 3}}).validate());
}

TEST(SlewTable, NonFinitePointThrows) {
  EXPECT_THROW(slew_sample().interpolate(std::nan("")), std::invalid_argument);
  EXPECT_THROW(slew_sample().interpolate(std::numeric_limits<double>::infinity()), std::invalid_argument);
}

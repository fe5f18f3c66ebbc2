// ----------------------------------------------------------------------------
// refine_test.cpp  miss ratio and index insertion tests
// ----------------------------------------------------------------------------
#include "characterise/refine.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

using loadmodel::characterise::geometric_axis;
using loadmodel::characterise::intervals_to_split;
using loadmodel::characterise::miss_ratio;
using Indices = std::vector<std::size_t>;

namespace {

constexpr double relative = 0.025;
constexpr double absolute = 1e-12;
const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

}  // namespace

// ----------------------------------------------------------------------------
// Miss ratio
// ----------------------------------------------------------------------------

TEST(MissRatio, RelativeBound) {
  // bound is 2.5 % of 100 ps, i.e. 2.5 ps
  double past = miss_ratio(100e-12, 102.5001e-12, relative, absolute);
  double inside = miss_ratio(100e-12, 102.4999e-12, relative, absolute);
  EXPECT_GT(past, 1.0);
  EXPECT_LT(inside, 1.0);
  EXPECT_NEAR(past, 1.00004, 1e-9);
  EXPECT_NEAR(inside, 0.99996, 1e-9);
  EXPECT_EQ(intervals_to_split({past}, 2, 3), Indices({0}));
  EXPECT_EQ(intervals_to_split({inside}, 2, 3), Indices());
}

TEST(MissRatio, AbsoluteFloor) {
  // 2.5 % of 10 ps is 0.25 ps, so the 1 ps floor sets the bound
  EXPECT_NEAR(miss_ratio(10e-12, 10.9e-12, relative, absolute), 0.9, 1e-9);
  EXPECT_NEAR(miss_ratio(10e-12, 11.1e-12, relative, absolute), 1.1, 1e-9);
  EXPECT_NEAR(miss_ratio(10e-12, 8.9e-12, relative, absolute), 1.1, 1e-9);
}

TEST(MissRatio, BadInputThrows) {
  EXPECT_THROW(miss_ratio(not_a_number, 1e-12, relative, absolute), std::invalid_argument);
  EXPECT_THROW(miss_ratio(1e-12, infinity, relative, absolute), std::invalid_argument);
  EXPECT_THROW(miss_ratio(1e-12, 1e-12, not_a_number, absolute), std::invalid_argument);
  EXPECT_THROW(miss_ratio(1e-12, 1e-12, relative, not_a_number), std::invalid_argument);
  EXPECT_THROW(miss_ratio(0, 1e-12, relative, 0), std::invalid_argument);
  EXPECT_THROW(miss_ratio(1e-12, 2e-12, 0, -1e-12), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Interval selection
// ----------------------------------------------------------------------------

TEST(IntervalsToSplit, WorstFirstInBothOrders) {
  EXPECT_EQ(intervals_to_split({1.5, 3.0}, 3, 10), Indices({1, 0}));
  EXPECT_EQ(intervals_to_split({3.0, 1.5}, 3, 10), Indices({0, 1}));
}

TEST(IntervalsToSplit, TiesKeepLowerIntervalFirst) {
  EXPECT_EQ(intervals_to_split({0.5, 2.0, 2.0, 0.9}, 5, 10), Indices({1, 2}));
}

TEST(IntervalsToSplit, OnlyAboveOne) {
  EXPECT_EQ(intervals_to_split({1.0, 1.0000001, 0.0}, 4, 10), Indices({1}));
}

TEST(IntervalsToSplit, TruncatedToRoomLeft) {
  // 11 points of 12 leave room for one, the worst
  std::vector<double> ratios(10, 0.5);
  ratios[2] = 1.5;
  ratios[7] = 3.0;
  EXPECT_EQ(intervals_to_split(ratios, 11, 12), Indices({7}));
  ratios[2] = 3.0;
  ratios[7] = 1.5;
  EXPECT_EQ(intervals_to_split(ratios, 11, 12), Indices({2}));

  // a full axis gets none
  std::vector<double> full(11, 0.5);
  full[2] = 1.5;
  full[7] = 3.0;
  EXPECT_EQ(intervals_to_split(full, 12, 12), Indices());
  EXPECT_EQ(intervals_to_split(full, 12, 8), Indices());
}

TEST(IntervalsToSplit, BadInputThrows) {
  EXPECT_THROW(intervals_to_split({1.5, 3.0}, 4, 10), std::invalid_argument);
  EXPECT_THROW(intervals_to_split({1.5, 3.0}, 2, 10), std::invalid_argument);
  EXPECT_THROW(intervals_to_split({}, 0, 10), std::invalid_argument);
  EXPECT_THROW(intervals_to_split({1.5, not_a_number}, 3, 10), std::invalid_argument);
  EXPECT_THROW(intervals_to_split({infinity, 1.5}, 3, 10), std::invalid_argument);
  EXPECT_THROW(intervals_to_split({-0.5, 1.5}, 3, 10), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Geometric axis
// ----------------------------------------------------------------------------

TEST(GeometricAxis, EndpointsAndConstantRatio) {
  std::vector<double> axis = geometric_axis(5e-12, 1.5e-9, 7);
  ASSERT_EQ(axis.size(), 7u);
  EXPECT_EQ(axis.front(), 5e-12);
  EXPECT_EQ(axis.back(), 1.5e-9);

  // (1.5e-9 / 5e-12)^(1/6) = 300^(1/6)
  double step = std::pow(300.0, 1.0 / 6.0);
  for (std::size_t k = 1; k < axis.size(); ++k) EXPECT_NEAR(axis[k] / axis[k - 1], step, 1e-12) << k;
}

TEST(GeometricAxis, TwoPoints) {
  EXPECT_EQ(geometric_axis(1e-15, 1e-12, 2), std::vector<double>({1e-15, 1e-12}));
}

TEST(GeometricAxis, BadArgumentsThrow) {
  EXPECT_THROW(geometric_axis(1e-12, 1e-9, 1), std::invalid_argument);
  EXPECT_THROW(geometric_axis(1e-12, 1e-9, 0), std::invalid_argument);
  EXPECT_THROW(geometric_axis(0, 1e-9, 5), std::invalid_argument);
  EXPECT_THROW(geometric_axis(-1e-12, 1e-9, 5), std::invalid_argument);
  EXPECT_THROW(geometric_axis(1e-9, 1e-9, 5), std::invalid_argument);
  EXPECT_THROW(geometric_axis(1e-9, 1e-12, 5), std::invalid_argument);
  EXPECT_THROW(geometric_axis(not_a_number, 1e-9, 5), std::invalid_argument);
  EXPECT_THROW(geometric_axis(1e-12, infinity, 5), std::invalid_argument);
}

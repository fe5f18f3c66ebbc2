// ----------------------------------------------------------------------------
// moments.h  admittance and transfer moments by traversal
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

#include "rc/tree.h"

namespace loadmodel::rc {

// H(s) = 1 + m1 s + m2 s^2 + m3 s^3 + ... from the driver to one load pin
struct TransferMoments {
  double m1 = 0;   // s, minus the Elmore delay
  double m2 = 0;   // s^2
  double m3 = 0;   // s^3
};

// Y(s) = y1 s + y2 s^2 + ... + y5 s^5 + ... at the driver
struct Moments {
  double y1 = 0;   // F
  double y2 = 0;   // F s
  double y3 = 0;   // F s^2
  double y4 = 0;   // F s^3
  double y5 = 0;   // F s^4
  std::vector<TransferMoments> loads;   // in the tree's load order
};

// Wire capacitance of each node plus the pin capacitance of each load on it.
// load_capacitance holds one value (F) per tree load; a count that does not
// match or a negative value is an error.
std::vector<double> node_capacitances(const Tree& tree, const std::vector<double>& load_capacitance);

// y1..y5 in one pass from the leaves, m1..m3 of every load in three pairs of
// passes (downstream sums, then path sums from the driver).
Moments compute_moments(const Tree& tree, const std::vector<double>& load_capacitance);

// The load with the largest Elmore delay; the first of equal ones. An empty
// list is an error.
std::size_t farthest_load(const std::vector<TransferMoments>& loads);

}  // namespace loadmodel::rc

// ----------------------------------------------------------------------------
// refine.h  index point insertion for NLDM grids
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace loadmodel::characterise {

// |simulated - interpolated| / max(relative |simulated|, absolute); above 1 is a miss
double miss_ratio(double simulated, double interpolated, double relative, double absolute);

// worst_ratio[k] is the worst miss ratio seen in interval k of an axis. Returns
// the intervals to split, worst first, only those above 1.0, and no more than
// max_points - axis_points of them. Ties keep the lower interval first.
std::vector<std::size_t> intervals_to_split(const std::vector<double>& worst_ratio,
                                            std::size_t axis_points, std::size_t max_points);

// value rounded to a number of significant digits, as index points are written
double round_significant(double value, int digits);

// geometric axis of n points from first to last, both included
std::vector<double> geometric_axis(double first, double last, std::size_t n);

}  // namespace loadmodel::characterise

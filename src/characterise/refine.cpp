// ----------------------------------------------------------------------------
// refine.cpp  miss ratios and index point insertion
// ----------------------------------------------------------------------------
#include "characterise/refine.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace loadmodel::characterise {

double miss_ratio(double simulated, double interpolated, double relative, double absolute) {
  if (!std::isfinite(simulated) || !std::isfinite(interpolated) || !std::isfinite(relative) ||
      !std::isfinite(absolute))
    throw std::invalid_argument("miss_ratio: input is not finite");

  double bound = std::max(relative * std::fabs(simulated), absolute);
  if (!(bound > 0)) throw std::invalid_argument("miss_ratio: tolerance bound is not positive");
  return std::fabs(simulated - interpolated) / bound;
}

std::vector<std::size_t> intervals_to_split(const std::vector<double>& worst_ratio, std::size_t axis_points,
                                            std::size_t max_points) {
  if (axis_points < 2 || worst_ratio.size() != axis_points - 1)
    throw std::invalid_argument("intervals_to_split: " + std::to_string(worst_ratio.size()) +
                                " ratios for an axis of " + std::to_string(axis_points) + " points");

  std::vector<std::size_t> misses;
  for (std::size_t k = 0; k < worst_ratio.size(); ++k) {
    if (!std::isfinite(worst_ratio[k]) || worst_ratio[k] < 0)
      throw std::invalid_argument("intervals_to_split: ratio of interval " + std::to_string(k) +
                                  " is negative or not finite");
    if (worst_ratio[k] > 1.0) misses.push_back(k);
  }

  std::stable_sort(misses.begin(), misses.end(),
                   [&](std::size_t a, std::size_t b) { return worst_ratio[a] > worst_ratio[b]; });

  std::size_t room = max_points > axis_points ? max_points - axis_points : 0;
  if (misses.size() > room) misses.resize(room);
  return misses;
}

double round_significant(double value, int digits) {
  if (value == 0) return 0;
  const double scale = std::pow(10.0, digits - 1 - static_cast<int>(std::floor(std::log10(std::fabs(value)))));
  return std::round(value * scale) / scale;
}

std::vector<double> geometric_axis(double first, double last, std::size_t n) {
  if (n < 2 || !std::isfinite(first) || !std::isfinite(last) || !(first > 0) || !(first < last))
    throw std::invalid_argument("geometric_axis: needs n >= 2 and 0 < first < last");

  std::vector<double> axis(n);
  for (std::size_t k = 0; k < n; ++k)
    axis[k] = first * std::pow(last / first, static_cast<double>(k) / static_cast<double>(n - 1));
  axis.back() = last;
  return axis;
}

}  // namespace loadmodel::characterise

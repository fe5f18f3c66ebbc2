// ----------------------------------------------------------------------------
// table.cpp  NLDM and slew table checks and lookups
// ----------------------------------------------------------------------------
#include "liberty/table.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace loadmodel::liberty {

namespace {

void check_axis(const std::vector<double>& axis, const std::string& name) {
  if (axis.size() < 2) throw std::invalid_argument(name + " has fewer than two points");
  for (std::size_t k = 0; k < axis.size(); ++k) {
    if (!std::isfinite(axis[k]))
      throw std::invalid_argument(name + " point " + std::to_string(k) + " is not finite");
    if (k > 0 && !(axis[k] > axis[k - 1]))
      throw std::invalid_argument(name + " is not strictly increasing at point " + std::to_string(k));
  }
}

// lower point of the interval holding x, clamped to the first and last interval
std::size_t interval(const std::vector<double>& axis, double x) {
  auto above = std::upper_bound(axis.begin(), axis.end(), x);
  std::size_t k = above == axis.begin() ? 0 : static_cast<std::size_t>(above - axis.begin()) - 1;
  return std::min(k, axis.size() - 2);
}

}  // namespace

void Table::validate() const {
  check_axis(index_1, "NLDM table index_1");
  check_axis(index_2, "NLDM table index_2");

  if (values.size() != index_1.size())
    throw std::invalid_argument("NLDM table has " + std::to_string(values.size()) + " rows for " +
                                std::to_string(index_1.size()) + " index_1 points");
  for (std::size_t i = 0; i < values.size(); ++i) {
    if (values[i].size() != index_2.size())
      throw std::invalid_argument("NLDM table row " + std::to_string(i) + " has " + std::to_string(values[i].size()) +
                                  " values for " + std::to_string(index_2.size()) + " index_2 points");
    for (double value : values[i])
      if (!std::isfinite(value))
        throw std::invalid_argument("NLDM table row " + std::to_string(i) + " holds a value that is not finite");
  }
}

double Table::interpolate(double x1, double x2) const {
  validate();
  if (!std::isfinite(x1) || !std::isfinite(x2))
    throw std::invalid_argument("NLDM table lookup point is not finite");

  std::size_t i = interval(index_1, x1);
  std::size_t j = interval(index_2, x2);
  double t = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i]);
  double u = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j]);

  return (1 - t) * (1 - u) * values[i][j] + t * (1 - u) * values[i + 1][j] +
         (1 - t) * u * values[i][j + 1] + t * u * values[i + 1][j + 1];
}

// ----------------------------------------------------------------------------
// Slew table
// ----------------------------------------------------------------------------

void SlewTable::validate() const {
  check_axis(index_1, "slew table index_1");
  if (values.size() != index_1.size())
    throw std::invalid_argument("slew table has " + std::to_string(values.size()) + " values for " +
                                std::to_string(index_1.size()) + " index_1 points");
  for (std::size_t k = 0; k < values.size(); ++k)
    if (!std::isfinite(values[k]))
      throw std::invalid_argument("slew table value " + std::to_string(k) + " is not finite");
}

double SlewTable::interpolate(double slew) const {
  validate();
  if (!std::isfinite(slew)) throw std::invalid_argument("slew table lookup point is not finite");

  if (slew <= index_1.front()) return values.front();
  if (slew >= index_1.back()) return values.back();
  std::size_t k = interval(index_1, slew);
  double t = (slew - index_1[k]) / (index_1[k + 1] - index_1[k]);
  return (1 - t) * values[k] + t * values[k + 1];
}

double SlewTable::least() const {
  validate();
  return *std::min_element(values.begin(), values.end());
}

double SlewTable::greatest() const {
  validate();
  return *std::max_element(values.begin(), values.end());
}

}  // namespace loadmodel::liberty

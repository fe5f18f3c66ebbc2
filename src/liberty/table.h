// ----------------------------------------------------------------------------
// table.h  NLDM and slew tables with their lookups
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace loadmodel::liberty {

// index_1 is input_net_transition and index_2 total_output_net_capacitance,
// both strictly increasing and in SI units. values[i][j] belongs to
// (index_1[i], index_2[j]).
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;

  // Throws std::invalid_argument for a table that is not a full grid with
  // strictly increasing axes of at least two points.
  void validate() const;

  // Bilinear interpolation as an STA tool does it. A point outside the grid
  // extrapolates linearly from the nearest interval.
  double interpolate(double x1, double x2) const;
};

// Values over input_net_transition alone, as a pin's receiver_capacitance1_rise
// holds them. index_1 is in seconds and strictly increasing.
struct SlewTable {
  std::vector<double> index_1;
  std::vector<double> values;

  // Throws std::invalid_argument for fewer than two points, a values list of
  // another length, an axis not strictly increasing or a value not finite.
  void validate() const;

  // Outside the axis the end value is held, not extrapolated as in Table.
  double interpolate(double slew) const;

  double least() const;
  double greatest() const;
};

}  // namespace loadmodel::liberty

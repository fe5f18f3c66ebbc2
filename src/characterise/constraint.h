// ----------------------------------------------------------------------------
// constraint.h  flip-flop constraints by bisection
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace loadmodel::characterise {

// A table point whose cell still works 30% short of its written value, on
// the failing side
struct ShortPoint {
  std::size_t constrained = 0;       // index into constrained_slews
  std::size_t related = 0;           // index into related_slews, 0 for min_pulse_width
  double written = 0;                // s
  double short_offset = 0;           // s
};

// One constraint table of a flip-flop, Liberty's timing group on the
// constrained pin for one edge. setup_rising, hold_rising, recovery_rising
// and removal_rising are tables over the constrained pin's slew (index_1)
// and the clock's slew (index_2); min_pulse_width is over the pulse's own
// slew alone, edge rise for the high pulse and fall for the low one.
struct ConstraintModel {
  std::string cell;
  std::string pin;                             // constrained pin
  std::string related_pin;                     // the clock, or the pin itself for min_pulse_width
  std::string type;                            // Liberty timing_type
  std::string edge;                            // rise or fall: rise_constraint or fall_constraint
  std::vector<double> constrained_slews;       // s
  std::vector<double> related_slews;           // s, empty for min_pulse_width
  std::vector<std::vector<double>> values;     // s, [constrained][related], one column for min_pulse_width
  std::vector<std::vector<std::size_t>> rounds;   // rounds each search ran, same shape as values
  std::vector<ShortPoint> short_points;        // points that still work 30% short

  bool pulse() const { return type == "min_pulse_width"; }
};

}  // namespace loadmodel::characterise

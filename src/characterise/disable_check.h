// ----------------------------------------------------------------------------
// disable_check.h  disable bench by the other ports' currents
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "characterise/kit.h"
#include "characterise/nldm.h"
#include "characterise/settings.h"
#include "characterise/setup.h"
#include "liberty/reader.h"
#include "spice/pool.h"

namespace loadmodel::characterise {

// One written three_state_disable entry simulated again: rise is the 0 to Z
// edge (cell_rise), and the slew is a point of the table's axis or the middle
// of one of its intervals.
struct DisableCheck {
  std::string cell;
  std::string pin;            // the three-state output
  std::string related_pin;
  bool rise = true;
  bool on_grid = true;
  double slew = 0;            // s
  double written = 0;         // s, the table's value at the slew
  double simulated = 0;       // s, the second route
  double ratio = 0;           // |written - simulated| / max(relative |simulated|, absolute)
};

// Two slews per table and edge: the axis point at the middle of the axis and
// the middle of the interval above it. A table of fewer than three points is
// an error.
std::vector<DisableCheck> disable_checks(const std::vector<liberty::DisableArc>& arcs);

// One deck, one transient: every check is an instance of its own with a
// source on each port.
spice::Job disable_check_job(const DeckSetup& setup, const Kit& kit, const std::vector<Cell>& cells,
                             const Thresholds& thresholds, const DisableSettings& settings,
                             const std::vector<DisableCheck>& checks);

// Delay of one check from its RESULT fields: the current out of Z summed from
// the other ports must agree with the holding source's own within 1% before
// the edge, flow in the driven direction and fall below the settle share by
// the window's end. A missing or garbled field is an error naming the point.
double disable_check_delay(bool rise, const DisableSettings& settings, const spice::PointResult& fields,
                           const std::string& point);

// Fills simulated and ratio of every check from the job's result.
void judge_disable_checks(std::vector<DisableCheck>& checks, const DisableSettings& settings,
                          const spice::JobResult& result);

// The check of largest ratio; an empty list or a ratio not finite is an error.
const DisableCheck& worst_disable_check(const std::vector<DisableCheck>& checks);

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// constraint_check.h  written constraints against an offset sweep
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <vector>

#include "characterise/constraint.h"
#include "liberty/reader.h"

namespace loadmodel::characterise {

// One written table point of one constraint kind and the sweep around it
struct ConstraintSweep {
  ConstraintKind kind;
  double constrained_slew = 0;       // s
  double related_slew = 0;           // s, the constrained slew for a pulse width
  double written = 0;                // s
  double reference_delay = 0;        // s
  SweepResult sweep;
  SweepError error;
};

// The group of the written file that holds a kind's table; a kind with no
// such group is an error naming the cell, pin, type and edge.
const liberty::ConstraintEntry& written_group(const std::vector<liberty::ConstraintEntry>& written,
                                              const ConstraintKind& kind);

// The middle point of the written table of every kind of every cell with an
// ff group. A kind with no table in the file, or a table with no middle
// point, is an error naming the cell, pin, type and edge.
std::vector<ConstraintSweep> constraint_sweeps(const std::vector<Cell>& cells,
                                               const std::vector<liberty::ConstraintEntry>& written);

// Offsets from written - span / 2 to written + span / 2 in steps, from the
// failing side, leaving out pulse widths that are not positive
std::vector<double> sweep_offsets(const ConstraintKind& kind, double written, double span, double step);

// A reference run at the working end of each sweep, then every offset of
// every sweep in a deck of its own; sets reference_delay, sweep and error.
void run_constraint_sweeps(std::vector<ConstraintSweep>& sweeps, const Kit& kit, const std::vector<Cell>& cells,
                           const DeckSetup& setup, const Thresholds& thresholds, double load,
                           const ConstraintSettings& settings, const spice::Pool& pool);

}  // namespace loadmodel::characterise

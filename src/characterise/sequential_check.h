// ----------------------------------------------------------------------------
// sequential_check.h  flip-flop arcs again at a fine step
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "characterise/kit.h"
#include "characterise/nldm.h"
#include "characterise/settings.h"
#include "characterise/setup.h"
#include "liberty/reader.h"
#include "spice/pool.h"

namespace loadmodel::characterise {

// One written table of a rising_edge, clear or preset arc at one point. table
// is cell_rise, cell_fall, rise_transition or fall_transition.
struct SequentialCheck {
  std::string cell;
  std::string pin;            // output
  std::string related_pin;
  std::string timing_type;
  std::string table;
  bool on_grid = true;
  double slew = 0;            // s
  double load = 0;            // F
  double written = 0;         // s, the table at the point
  double simulated = 0;       // s
  double ratio = 0;           // |written - simulated| / max(relative |simulated|, absolute)
};

// Two points of every table of every sequential arc: the last slew with the
// first load, and the middle of the last slew interval with the middle of the
// first load interval. Combinational and three-state arcs are passed over.
// No sequential arc, or tables of one arc on other axes, is an error.
std::vector<SequentialCheck> sequential_checks(const std::vector<liberty::ArcTables>& arcs);

// The configured arc each check belongs to; a check whose cell or arc the
// kit's cell list lacks is an error.
std::vector<ArcTarget> sequential_targets(const std::vector<Cell>& cells, const std::vector<SequentialCheck>& checks);

// Runs the points of the checks through the NLDM decks at the settings' step
// and window and fills simulated and ratio.
void run_sequential_checks(std::vector<SequentialCheck>& checks, const std::vector<Cell>& cells, const Kit& kit,
                           const DeckSetup& setup, const Thresholds& thresholds, const SequentialSettings& settings,
                           const spice::Pool& pool);

// simulated and ratio of one check from the figures of its point
void judge_sequential_check(SequentialCheck& check, const ArcFigures& figures, const SequentialSettings& settings);

// The check of largest ratio; an empty list or a ratio not finite is an error.
const SequentialCheck& worst_sequential_check(const std::vector<SequentialCheck>& checks);

}  // namespace loadmodel::characterise

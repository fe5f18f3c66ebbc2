// ----------------------------------------------------------------------------
// disable.h  three_state_disable delays by the held-output current
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterise/kit.h"
#include "characterise/nldm.h"
#include "characterise/settings.h"
#include "characterise/setup.h"
#include "spice/pool.h"

namespace loadmodel::characterise {

// One slew of one disable arc; both edges are simulated, the 0 to Z edge as
// state 0 (point "ri") and the 1 to Z edge as state 1 (point "ris1").
struct DisableRequest {
  std::size_t arc = 0;
  double slew = 0;   // s
};

// Delay from the enable pin's threshold to the held current's turn-off, and
// the transition between the current's slew thresholds, of one edge
struct DisableEdge {
  double delay = 0;        // s
  double transition = 0;   // s
};

// The voltage at which Z is held: just above ground for 0 to Z, just below
// vdd for 1 to Z
double hold_level(bool rise, double vdd, const DisableSettings& settings);

// Decks for the requests: transient t takes request t of every arc, and
// alternate transients go to alternate parts.
std::vector<spice::Job> disable_jobs(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                     const DisableSettings& settings, const std::vector<ArcTarget>& arcs,
                                     const std::vector<DisableRequest>& requests, const std::string& stage,
                                     std::size_t parts);

// One edge from its RESULT fields. The current before the edge must flow in
// the direction the driven level gives (out of Z for 1 to Z, into Z for 0 to
// Z), and the current at the window's end must have fallen below the settle
// share of it. A missing or garbled field is an error naming the point and log.
DisableEdge disable_edge(bool rise, const Thresholds& thresholds, const DisableSettings& settings,
                         const spice::PointResult& fields, const std::string& point, const std::string& log);

// Slew axis, points and refinement of every three_state_disable arc of the
// cells. The delays are refined along the slew axis alone, because Z is held
// and the load carries no current; the scalar transitions are those at the
// reference slew, which must lie on the starting axis.
std::vector<ArcModel> characterise_disable(const Kit& kit, const std::vector<Cell>& cells, const DeckSetup& setup,
                                           const Thresholds& thresholds, const GridSettings& grid,
                                           const DisableSettings& settings, double reference_slew,
                                           const spice::Pool& pool, std::ostream& progress);

}  // namespace loadmodel::characterise

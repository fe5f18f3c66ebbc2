// ----------------------------------------------------------------------------
// nldm.h  NLDM delay and slew tables per arc
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterise/kit.h"
#include "characterise/settings.h"
#include "characterise/setup.h"
#include "liberty/header.h"
#include "liberty/table.h"
#include "spice/pool.h"

namespace loadmodel::characterise {

struct ArcFigures {
  double cell_rise = 0;
  double cell_fall = 0;
  double rise_transition = 0;
  double fall_transition = 0;
};

struct ArcTarget {
  const Cell* cell = nullptr;
  Arc arc;
};

// One simulated point of one arc. window is the time given to each edge and
// step the largest time step, both in s.
struct PointRequest {
  std::size_t arc = 0;
  double slew = 0;
  double load = 0;
  double window = 0;
  double step = 0;
};

struct ArcModel {
  std::string cell;
  std::string from;
  std::string sense;
  liberty::Table cell_rise;
  liberty::Table cell_fall;
  liberty::Table rise_transition;
  liberty::Table fall_transition;
  std::size_t rounds = 0;               // refinement rounds run
  std::size_t simulated = 0;            // points simulated, midpoints included
  double worst_midpoint_ratio = 0;      // left after refinement, 1.0 is half the arc bound
};

// Thresholds of the kit header as fractions, and the ramp time of a slew.
struct Thresholds {
  double input_rise = 0.5, input_fall = 0.5;
  double output_rise = 0.5, output_fall = 0.5;
  double lower_rise = 0.2, upper_rise = 0.8;
  double lower_fall = 0.2, upper_fall = 0.8;
  double derate = 1.0;

  static Thresholds from_header(const liberty::KitHeader& header);
  // full 0 to 100% ramp time of an index slew
  double full_ramp(double slew) const;
};

// Decks for a list of requests: transient t takes request t of every arc,
// alternate transients go to alternate parts. Request i prints point "ri".
std::vector<spice::Job> nldm_jobs(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                  const std::vector<ArcTarget>& arcs, const std::vector<PointRequest>& requests,
                                  const std::string& stage, std::size_t parts);

// Figures of one point from its RESULT fields; checks that the output settled
// at each rail. Errors name the point and the log.
ArcFigures point_figures(const ArcTarget& arc, const Thresholds& thresholds, double vdd,
                         const spice::PointResult& fields, const std::string& point, const std::string& log);

// Sweep, grid and refinement for every arc of the cells.
std::vector<ArcModel> characterise_nldm(const Kit& kit, const std::vector<Cell>& cells, const DeckSetup& setup,
                                        const liberty::KitHeader& header, const GridSettings& grid,
                                        const spice::Pool& pool, std::ostream& progress);

}  // namespace loadmodel::characterise

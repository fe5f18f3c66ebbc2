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

// One instance of an arc in the decks: a combinational side state gives both
// output edges, a three_state_enable state the edge named. State 0 of a
// request prints point "ri", state j > 0 "risj".
enum class InstanceEdges { both, rise, fall };
struct ArcInstance {
  std::size_t arc = 0;
  std::size_t state = 0;
  SideState side;
  InstanceEdges edges = InstanceEdges::both;
};
std::vector<ArcInstance> arc_instances(const std::vector<ArcTarget>& arcs);
std::string instance_point(std::size_t request, std::size_t state);

// One simulated point of one arc. window is the time given to each edge and
// step the largest time step, both in s.
struct PointRequest {
  std::size_t arc = 0;
  double slew = 0;
  double load = 0;
  double window = 0;
  double step = 0;
};

// A clear arc holds only its falling tables and a preset arc only its rising
// ones; the tables of the other edge are left empty.
struct ArcModel {
  std::string cell;
  std::string from;
  std::string to;                       // output pin
  std::string sense;
  std::string type = "combinational";
  liberty::Table cell_rise;
  liberty::Table cell_fall;
  liberty::Table rise_transition;
  liberty::Table fall_transition;
  liberty::SlewTable disable_rise{};        // three_state_disable: 0 to Z delay over slew
  liberty::SlewTable disable_fall{};        // three_state_disable: 1 to Z delay over slew
  double disable_rise_transition = 0;       // three_state_disable: scalar, s
  double disable_fall_transition = 0;
  // cell_rise, or cell_fall where an arc has no rising edge; both share the axes
  const liberty::Table& delay_table() const { return cell_rise.index_1.empty() ? cell_fall : cell_rise; }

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

// Window and largest step of one point. slope is the output slew per farad
// of load from the sweep, and least the fastest output edge expected. A
// sequential (clocked, clear or preset) point takes its step from its output
// edge alone, a gate's also from a tenth of its input ramp.
PointRequest sized_request(std::size_t arc, double slew, double load, double slope, double least, bool sequential,
                           const Thresholds& thresholds);

// Decks for a list of requests: transient t takes request t of every arc,
// alternate transients go to alternate parts. Request i prints point "ri".
std::vector<spice::Job> nldm_jobs(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                  const std::vector<ArcTarget>& arcs, const std::vector<PointRequest>& requests,
                                  const std::string& stage, std::size_t parts);

// Figures of one combinational state at one point from its RESULT fields;
// checks that the output settled at each rail. Errors name the point and the
// log.
ArcFigures point_figures(const ArcTarget& arc, const Thresholds& thresholds, double vdd,
                         const spice::PointResult& fields, const std::string& point, const std::string& log);

// Delay and transition of the one edge of a three_state_enable state; the
// output must have settled at the rail it was driven to.
std::pair<double, double> enable_figures(const ArcTarget& arc, bool rise, const Thresholds& thresholds, double vdd,
                                         const spice::PointResult& fields, const std::string& point,
                                         const std::string& log);

// The output of a clear or preset point must stand at the rail opposite to
// its edge when the edge begins (v0).
void check_start(const ArcTarget& arc, bool rise, double vdd, const spice::PointResult& fields, const std::string& point,
                 const std::string& log);

// The slowest state of each edge, by its delay, with that state's transition
ArcFigures slowest_state(const std::vector<ArcFigures>& states);

// Figures of one request of one arc from the RESULT fields and log of every
// instance's point; a point with no result is an error.
ArcFigures request_figures(const std::vector<ArcTarget>& arcs, const std::vector<ArcInstance>& instances,
                           std::size_t arc, std::size_t request, const Thresholds& thresholds, double vdd,
                           const std::map<std::string, std::pair<spice::PointResult, std::string>>& points);

// Sweep, grid and refinement for every arc of the cells but the
// three_state_disable ones, which have their own decks.
std::vector<ArcModel> characterise_nldm(const Kit& kit, const std::vector<Cell>& cells, const DeckSetup& setup,
                                        const liberty::KitHeader& header, const GridSettings& grid,
                                        const spice::Pool& pool, std::ostream& progress);

}  // namespace loadmodel::characterise

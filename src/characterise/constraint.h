// ----------------------------------------------------------------------------
// constraint.h  flip-flop constraints by bisection
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <functional>
#include <iosfwd>
#include <string>
#include <utility>
#include <vector>

#include "characterise/constraint_search.h"
#include "characterise/kit.h"
#include "characterise/nldm.h"
#include "characterise/settings.h"
#include "characterise/setup.h"
#include "spice/pool.h"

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

// One constraint table of a flip-flop cell and what Q must do where the cell
// works: switch to a level, or keep it (removal).
struct ConstraintKind {
  std::string cell;
  std::string pin;
  std::string related_pin;
  std::string type;
  std::string edge;                  // rise or fall
  Expect expect = Expect::rise;
  bool on_clock = false;             // the constrained pin is the clock (its pulse width)
  bool pulse() const { return type == "min_pulse_width"; }
};

// The tables of a cell with an ff group: setup_rising and hold_rising on the
// data pin for both edges, recovery_rising and removal_rising on an
// active-low clear for its releasing edge, and min_pulse_width of the clock
// (high and low) and of the clear (low). A cell with no ff group has none.
std::vector<ConstraintKind> constraint_kinds(const Cell& cell);

// CELL/PIN TYPE EDGE, for messages
std::string kind_name(const ConstraintKind& kind);

// Source waveforms and sample times of one simulated offset (a width for a
// pulse). A point before round 0 has no reference delay yet; it is sampled
// at its stop time alone and gives the reference delay by a crossing.
using Wave = std::vector<std::pair<double, double>>;   // s, V
struct ConstraintStimulus {
  Wave clock, data, clear;
  std::string edge_node;             // clock or clear, the edge that moves Q
  bool edge_rises = true;
  double edge_time = 0;              // s, that edge's threshold crossing
  double edge_start = 0;             // s, the start of that edge's ramp
  double push_out = 0;               // s, 0 on a reference point
  double stop = 0;                   // s, the last sample
};

struct ConstraintTiming {
  double push_out = 0;               // times the reference delay
  double settle = 0;                 // s
};

ConstraintStimulus constraint_stimulus(const ConstraintKind& kind, const Thresholds& thresholds, double vdd,
                                       double constrained_slew, double related_slew, double offset,
                                       double reference_delay, const ConstraintTiming& timing);

// Waveform of two ramps of one length, the second subtracted: a pulse that
// rises from base at rise_start and falls back from fall_start, lower than
// the full swing where the two overlap. low makes it a low pulse.
Wave pulse_wave(double rise_start, double fall_start, double ramp, double vdd, bool low);

// Every constraint table of every cell, by bisection at every point of its
// table (the ends and the geometric middle of the slew axis), one round of
// every search per deck, then one deck of the points 30% short.
std::vector<ConstraintModel> characterise_constraints(const Kit& kit, const std::vector<Cell>& cells,
                                                      const DeckSetup& setup, const Thresholds& thresholds,
                                                      const GridSettings& grid, const ConstraintSettings& settings,
                                                      const spice::Pool& pool, std::ostream& progress);

// The three slews of a constraint table axis: the ends and the geometric
// middle of the NLDM slew axis, rounded as index points are
std::vector<double> constraint_slews(const GridSettings& grid);

// One offset of one kind at one table point, simulated by run_constraint_points
struct ConstraintPoint {
  const ConstraintKind* kind = nullptr;
  double constrained_slew = 0;
  double related_slew = 0;
  double offset = 0;
  double reference_delay = 0;        // 0 for a reference point
  std::string name;                  // point id printed by the deck
};

// Whether the cell works at each point, and the reference delay of each
// reference point (0 elsewhere). The points go into decks of two parts.
struct PointOutcome {
  bool works = false;
  double reference_delay = 0;
};
std::vector<PointOutcome> run_constraint_points(const Kit& kit, const Cell& cell, const DeckSetup& setup,
                                                const Thresholds& thresholds, double load,
                                                const ConstraintSettings& settings,
                                                const std::vector<ConstraintPoint>& points, const std::string& stage,
                                                const spice::Pool& pool);

// A deck template with the fragments of decks/constraint.sp, the stimulus of
// each point and the largest time step. run_constraint_points above takes
// decks/constraint.sp, constraint_stimulus and the settings' step.
struct ConstraintDeck {
  std::string file;                  // template in the deck folder
  std::string kind;                  // job name part
  double step = 0;                   // s
  std::function<ConstraintStimulus(const ConstraintPoint&)> stimulus;
};

std::vector<PointOutcome> run_constraint_points(const Kit& kit, const Cell& cell, const DeckSetup& setup,
                                                const Thresholds& thresholds, double load,
                                                const ConstraintSettings& settings,
                                                const std::vector<ConstraintPoint>& points, const std::string& stage,
                                                const spice::Pool& pool, const ConstraintDeck& deck);

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// constraint_corner.h  constraint table corners searched again
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "characterise/constraint.h"
#include "liberty/reader.h"

namespace loadmodel::characterise {

// One corner of one written constraint table and its second search
struct CornerCheck {
  ConstraintKind kind;
  double constrained_slew = 0;       // s
  double related_slew = 0;           // s, the constrained slew for a pulse width
  double written = 0;                // s
  double reference_delay = 0;        // s
  double boundary = 0;               // s, working end of the closed bracket, or the end of the reach passed
  bool beyond = false;               // the boundary lies more than span bounds from the written value
  double ratio = 0;                  // |written - boundary| / max(relative |boundary|, absolute), a least value when beyond
};

// The four corners of every setup, hold, recovery and removal table and both
// ends of every pulse width table of every cell with an ff group. A kind with
// no table in the file is an error naming the cell, pin, type and edge.
std::vector<CornerCheck> corner_checks(const std::vector<Cell>& cells,
                                       const std::vector<liberty::ConstraintEntry>& written);

// Source waveforms of one offset in the corner bench's own prelude: the clear
// is released and a stored level clocked in with fast edges, and D takes the
// old level where hold needs one, all ending quiet before the earlier of the
// searched edges. Offsets, widths and the stop time are as in
// constraint_stimulus.
ConstraintStimulus settled_stimulus(const ConstraintKind& kind, const Thresholds& thresholds, double vdd,
                                    double constrained_slew, double related_slew, double offset, double reference_delay,
                                    const ConstraintTiming& timing, double quiet);

// Search outwards from the written value. Round 1 runs the written value and
// one closing width below it, and a cell that works at the first and fails
// at the second ends the search there. Otherwise the search steps away from
// the written value on the side of the boundary, doubling each step, until
// the boundary is bracketed or the step has reached span bounds, which ends
// the search beyond that end. A bracket is then halved until it is no wider
// than closing bounds. A pulse width never goes below floor. A cell that
// works below a failing offset is an error.
class CornerSearch {
 public:
  CornerSearch(double written, double bound, double span, double closing, bool pulse, double floor);
  std::vector<double> offsets() const;            // s, empty once done
  void record(const std::vector<bool>& works);    // one per offset, same order
  bool done() const { return done_; }
  bool beyond() const { return beyond_; }
  double boundary() const;                        // s

 private:
  void step_out(double offset, bool works);
  void close();

  double written_;
  double closing_;                   // s
  double lowest_;                    // s, least offset the search may try
  double highest_;                   // s, greatest offset the search may try
  double step_;                      // s, next distance from the written value
  bool started_ = false;
  bool has_working_ = false;
  bool has_failing_ = false;
  double working_ = 0;               // s, least working offset seen
  double failing_ = 0;               // s, greatest failing offset seen
  bool done_ = false;
  bool beyond_ = false;
  double boundary_ = 0;
};

// A reference run at the working end of the characterisation's window, then
// every search's rounds in the bench's own deck; fills reference_delay,
// boundary, beyond and ratio.
void run_corner_checks(std::vector<CornerCheck>& checks, const Kit& kit, const std::vector<Cell>& cells,
                       const DeckSetup& setup, const Thresholds& thresholds, double load,
                       const ConstraintSettings& constraint, const ConstraintCornerSettings& settings,
                       const spice::Pool& pool);

// ratio of a check from its boundary
void judge_corner_check(CornerCheck& check, const ConstraintCornerSettings& settings);

// The check of largest ratio; an empty list or a ratio not finite is an error.
const CornerCheck& worst_corner_check(const std::vector<CornerCheck>& checks);

}  // namespace loadmodel::characterise

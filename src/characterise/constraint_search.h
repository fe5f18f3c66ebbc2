// ----------------------------------------------------------------------------
// constraint_search.h  constraint bisection, judge and sweep error
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <limits>
#include <string>
#include <vector>

namespace loadmodel::characterise {

// ---- bisection -------------------------------------------------------------
// The bracket closes at the smaller of relative |working end| and absolute,
// but never below floor.
struct SearchLimits {
  double relative       = 0.1;        // of |working end|
  double absolute       = std::numeric_limits<double>::infinity();   // s
  double floor          = 0.05e-12;   // s
  std::size_t rounds    = 18;         // round 0 included
  double short_fraction = 0.3;        // of |value|, towards the failing end
};

// Bisection on the offset of the constrained pin's 50% crossing from the
// clock's, one round per deck. Round 0 runs the working end alone and is the
// reference run for the clock-to-Q delay. Round 1 runs the failing end and the
// middle, every later round the middle of [failing, working]. The search is
// closed once |working - failing| <= max(min(relative |working|, absolute), floor).
// A failed search throws from record() and keeps throwing from value().
class OffsetSearch {
 public:
  OffsetSearch(std::string name, double working_end, double failing_end, SearchLimits limits = {});

  std::vector<double> offsets() const;            // s, to simulate this round, empty once done
  void record(const std::vector<bool>& works);    // one per offset, same order

  const std::string& name() const { return name_; }
  bool done() const { return done_; }
  bool closed() const { return closed_; }         // false when stopped by the round limit
  std::size_t rounds() const { return rounds_; }
  double value() const;                           // s, the working end
  double failing() const;                         // s, the failing end
  double short_offset() const;                    // s, value moved towards the failing end

 private:
  void check_bracket();
  [[noreturn]] void fail(const std::string& reason);

  std::string name_;
  SearchLimits limits_;
  double working_;
  double failing_;
  std::size_t rounds_ = 0;
  bool done_ = false;
  bool closed_ = false;
  std::string error_;
};

// ---- judge -----------------------------------------------------------------
// rise and fall: Q must switch. stay_low and stay_high: Q must keep its level
// while the clock edge arrives (removal).
enum class Expect { rise, fall, stay_low, stay_high };

// Q sampled at fixed times, because on a failing point Q may never cross
struct QSamples {
  double at_push_out = 0;   // V, 110% of the reference delay after the clock's crossing
  double at_stop     = 0;   // V
  double least       = 0;   // V, over the sampled window
  double greatest    = 0;   // V, over the sampled window
};

// threshold and rail_fraction are fractions of vdd. A switching point works
// when Q is past the threshold at the push-out time and within rail_fraction
// of its target rail at the stop time. A holding point works when Q stays
// within rail_fraction of its rail over the whole window. A sample that is
// not finite throws.
bool cell_works(Expect expect, const QSamples& samples, double vdd, double threshold, double rail_fraction);

// ---- sweep error -----------------------------------------------------------
// offsets run from the failing side to the working side, strictly monotonic
struct SweepResult {
  double written = 0;                // s
  std::vector<double> offsets;       // s
  std::vector<bool> works;           // one per offset
};

// beyond: no boundary inside the sweep, and error is a lower bound
struct SweepError {
  double error = 0;                  // s
  bool beyond = false;
};

// The swept boundary is the first working offset after the last failing one,
// and the error is |written - boundary|. With no failing offset, or no working
// offset after the last failing one, the error is the distance from the
// written value to the sweep's end on that side plus one step, flagged beyond.
SweepError sweep_error(const SweepResult& sweep);

// largest error of the list, a beyond error winning a tie; an empty list throws
SweepError worst_sweep_error(const std::vector<SweepError>& errors);

}  // namespace loadmodel::characterise

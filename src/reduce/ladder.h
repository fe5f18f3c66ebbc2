// ----------------------------------------------------------------------------
// ladder.h  two-section RC ladder matched to five admittance moments
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <string>
#include <vector>

#include "rc/moments.h"

namespace loadmodel::reduce {

// driver -- C1 -- R1 -- C2 -- R2 -- C3: C1 at the driver, C3 at the far end
struct Ladder {
  double c1 = 0;   // F
  double r1 = 0;   // ohm
  double c2 = 0;   // F
  double r2 = 0;   // ohm
  double c3 = 0;   // F
};

struct LadderFit {
  bool accepted = false;
  bool degenerate = false;   // a single section, where the pi is exact
  Ladder model;              // set only when accepted
  std::string reason;        // empty when accepted
};

// Terms of Y(s)/s = y1 + y2 s + ... + y5 s^4 as the continued fraction about
// s = 0, d0 / (1 + d1 s / (1 + d2 s / (1 + d3 s / (1 + d4 s)))). d0 is in F,
// the others in s. A term after one of zero is not finite.
std::array<double, 5> continued_fraction(const std::array<double, 5>& y);

// The fraction cut after its five terms, expanded in Cauer form. Rejected,
// with the reason and the values, when a moment is not finite, y1 is not
// positive or y2 not negative, d2 or d3 lies within ladder_degenerate of d1
// (a single section: the fraction ends early and the pi is exact), or an
// element is not positive and finite. C1 within ladder_rounding of y1 of zero,
// on either side, is taken as zero, as for a line with no capacitance at the
// driver.
LadderFit fit_ladder(const std::array<double, 5>& y);
LadderFit fit_ladder(const rc::Moments& moments);

// y1..y5 in that order; a count other than five is an error
LadderFit fit_ladder(const std::vector<double>& y);

inline constexpr double ladder_degenerate = 1e-9;
inline constexpr double ladder_rounding = 1e-12;

// y1..y5 of the ladder itself
std::array<double, 5> ladder_moments(const Ladder& ladder);

}  // namespace loadmodel::reduce

// ----------------------------------------------------------------------------
// pi.cpp  pi model matched to three admittance moments
// ----------------------------------------------------------------------------
#include "reduce/pi.h"

#include <cmath>

#include "reduce/number_text.h"

namespace loadmodel::reduce {

namespace {

PiFit rejected(std::string reason) {
  PiFit fit;
  fit.reason = std::move(reason);
  return fit;
}

}  // namespace

PiFit fit_pi(double y1, double y2, double y3) {
  if (!std::isfinite(y1) || !std::isfinite(y2) || !std::isfinite(y3))
    return rejected("a moment is not finite (y1 " + value_text(y1) + ", y2 " + value_text(y2) + ", y3 " + value_text(y3) + ")");
  if (!(y2 < 0)) return rejected("y2 is not negative (y2 = " + value_text(y2) + " F s)");
  if (!(y3 > 0)) return rejected("y3 is not positive (y3 = " + value_text(y3) + " F s^2)");

  const double c2 = y2 * y2 / y3;
  const double r = -y3 * y3 / (y2 * y2 * y2);
  double c1 = y1 - c2;
  if (!(c2 > 0) || !std::isfinite(c2)) return rejected("C2 is not positive and finite (C2 = " + value_text(c2) + " F)");
  if (!(r > 0) || !std::isfinite(r)) return rejected("R is not positive and finite (R = " + value_text(r) + " ohm)");

  // y1 - C2 of a single section is zero up to the last bits of y1
  if (c1 < 0 && -c1 <= pi_rounding * std::fabs(y1)) c1 = 0;
  if (c1 < 0) return rejected("C1 is negative (C1 = " + value_text(c1) + " F, C2 = " + value_text(c2) + " F > y1 = " + value_text(y1) + " F)");

  PiFit fit;
  fit.accepted = true;
  fit.model = {c1, r, c2};
  return fit;
}

PiFit fit_pi(const rc::Moments& moments) { return fit_pi(moments.y1, moments.y2, moments.y3); }

PiMoments pi_moments(const PiModel& pi) {
  return {pi.c1 + pi.c2, -pi.r * pi.c2 * pi.c2, pi.r * pi.r * pi.c2 * pi.c2 * pi.c2};
}

}  // namespace loadmodel::reduce

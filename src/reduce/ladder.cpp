// ----------------------------------------------------------------------------
// ladder.cpp  two-section RC ladder matched to five admittance moments
// ----------------------------------------------------------------------------
#include "reduce/ladder.h"

#include <cmath>
#include <stdexcept>

#include "rc/tree.h"
#include "reduce/number_text.h"

namespace loadmodel::reduce {

namespace {

LadderFit rejected(std::string reason, bool degenerate = false) {
  LadderFit fit;
  fit.degenerate = degenerate;
  fit.reason = std::move(reason);
  return fit;
}

// a0 + a1 s + a2 s^2, lowest order first
using Quadratic = std::array<double, 3>;

}  // namespace

std::array<double, 5> continued_fraction(const std::array<double, 5>& y) {
  // Each step takes the leading term and continues with f[0] / f = 1 + s g.
  std::array<double, 5> terms{};
  std::vector<double> series(y.begin(), y.end());
  for (std::size_t k = 0; k < terms.size(); ++k) {
    terms[k] = series.front();
    if (series.size() == 1) break;
    std::vector<double> reciprocal(series.size(), 0.0);
    reciprocal[0] = 1;
    for (std::size_t n = 1; n < series.size(); ++n) {
      double sum = 0;
      for (std::size_t i = 1; i <= n; ++i) sum += series[i] * reciprocal[n - i];
      reciprocal[n] = -sum / series[0];
    }
    series.assign(reciprocal.begin() + 1, reciprocal.end());
  }
  return terms;
}

LadderFit fit_ladder(const std::array<double, 5>& y) {
  const std::string listed = "y1 " + value_text(y[0]) + ", y2 " + value_text(y[1]) + ", y3 " + value_text(y[2]) + ", y4 " +
                             value_text(y[3]) + ", y5 " + value_text(y[4]);
  for (double moment : y)
    if (!std::isfinite(moment)) return rejected("a moment is not finite (" + listed + ")");
  if (!(y[0] > 0)) return rejected("y1 is not positive (y1 = " + value_text(y[0]) + " F)");
  if (!(y[1] < 0)) return rejected("y2 is not negative (y2 = " + value_text(y[1]) + " F s)");

  // Scaled to y1 and tau = -y2 / y1 every term starts near one.
  const double capacitance = y[0], tau = -y[1] / y[0];
  std::array<double, 5> scaled{};
  for (std::size_t k = 0; k < y.size(); ++k) scaled[k] = y[k] / (capacitance * std::pow(tau, static_cast<double>(k)));
  const auto d = continued_fraction(scaled);

  // d1 is one after scaling
  for (std::size_t k : {2u, 3u})
    if (!(std::fabs(d[k]) > ladder_degenerate))
      return rejected("the continued fraction ends at term d" + std::to_string(k) + " (d" + std::to_string(k) +
                          " / d1 = " + value_text(d[k]) + ", at most " + value_text(ladder_degenerate) +
                          "): a single section, for which the pi is exact",
                      true);

  // rational form d0 Q / P, from the last term up
  Quadratic top{1, d[4], 0}, bottom{1, 0, 0};
  for (std::size_t k = 3; k >= 1; --k) {
    Quadratic next{};
    for (std::size_t i = 0; i < 3; ++i) next[i] = top[i] + (i > 0 ? d[k] * bottom[i - 1] : 0.0);
    bottom = top;
    top = next;
  }
  Quadratic numerator{}, denominator = top;
  for (std::size_t i = 0; i < 3; ++i) numerator[i] = d[0] * bottom[i];

  // Cauer form about s = infinity: shunt C, series R, alternately
  double c1 = numerator[2] / denominator[2];
  const Quadratic first{numerator[0] - c1 * denominator[0], numerator[1] - c1 * denominator[1], 0};
  const double r1 = denominator[2] / first[1];
  const Quadratic second{denominator[0], denominator[1] - r1 * first[0], 0};
  const double c2 = first[1] / second[1];
  const double third = first[0] - c2 * second[0];
  const double r2 = second[1] / third;
  const double c3 = third / second[0];

  // A line with no capacitance at the driver gives C1 = 0 up to roundoff of
  // either sign, so it is cleared on both sides.
  if (std::fabs(c1) <= ladder_rounding) c1 = 0;
  Ladder ladder{c1 * capacitance, r1 * tau / capacitance, c2 * capacitance, r2 * tau / capacitance, c3 * capacitance};
  const std::string elements = " (C1 " + value_text(ladder.c1) + " F, R1 " + value_text(ladder.r1) + " ohm, C2 " +
                               value_text(ladder.c2) + " F, R2 " + value_text(ladder.r2) + " ohm, C3 " + value_text(ladder.c3) + " F)";
  if (!(ladder.c1 >= 0) || !std::isfinite(ladder.c1)) return rejected("C1 is negative or not finite" + elements);
  for (const auto& [name, element] : {std::pair<const char*, double>{"R1", ladder.r1},
                                      {"C2", ladder.c2},
                                      {"R2", ladder.r2},
                                      {"C3", ladder.c3}})
    if (!(element > 0) || !std::isfinite(element)) return rejected(std::string(name) + " is not positive and finite" + elements);

  LadderFit fit;
  fit.accepted = true;
  fit.model = ladder;
  return fit;
}

LadderFit fit_ladder(const rc::Moments& moments) {
  return fit_ladder(std::array<double, 5>{moments.y1, moments.y2, moments.y3, moments.y4, moments.y5});
}

LadderFit fit_ladder(const std::vector<double>& y) {
  if (y.size() != 5)
    throw std::invalid_argument("ladder fit: " + std::to_string(y.size()) + " admittance moments given, y1 to y5 needed");
  return fit_ladder(std::array<double, 5>{y[0], y[1], y[2], y[3], y[4]});
}

std::array<double, 5> ladder_moments(const Ladder& ladder) {
  rc::Tree tree;
  tree.net = "ladder";
  tree.nodes = {{"near", -1, 0, ladder.c1}, {"middle", 0, ladder.r1, ladder.c2}, {"far", 1, ladder.r2, ladder.c3}};
  const auto moments = rc::compute_moments(tree, {});
  return {moments.y1, moments.y2, moments.y3, moments.y4, moments.y5};
}

}  // namespace loadmodel::reduce

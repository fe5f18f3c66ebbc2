// ----------------------------------------------------------------------------
// transfer.cpp  far-end transfer H'(s) of one load pin
// ----------------------------------------------------------------------------
#include "reduce/transfer.h"

#include <cmath>
#include <stdexcept>

#include "reduce/number_text.h"

namespace loadmodel::reduce {

namespace {

using Complex = std::complex<double>;

std::string value(double number) { return value_text(number); }

std::string value(Complex number) {
  if (number.imag() == 0) return value(number.real());
  return value(number.real()) + (number.imag() < 0 ? " - j" : " + j") + value(std::fabs(number.imag()));
}

bool positive(double number) { return number > 0 && std::isfinite(number); }

// every element of the realisation positive and finite
std::string check_sections(const std::vector<Section>& sections) {
  for (const auto& section : sections) {
    if (!positive(section.resistance)) return "a section needs R = " + value(section.resistance) + " ohm, not positive and finite";
    if (!positive(section.capacitance)) return "a section needs C = " + value(section.capacitance) + " F, not positive and finite";
    if (section.complex_pair && !positive(section.inductance))
      return "the complex pair needs L = " + value(section.inductance) + " H, not positive and finite";
  }
  return {};
}

}  // namespace

std::string form_name(TransferForm form) {
  switch (form) {
    case TransferForm::one_pole: return "one pole (exact)";
    case TransferForm::two_pole_one_zero: return "two poles, one zero";
    case TransferForm::two_pole: return "two poles";
  }
  throw std::logic_error("unknown transfer form");
}

Complex Transfer::response(Complex s) const { return (1.0 + b1 * s) / (1.0 + a1 * s + a2 * s * s); }

std::string TransferFit::reason() const {
  if (second_reason.empty()) return "two poles, one zero: " + first_reason;
  return "two poles, one zero: " + first_reason + "; two poles: " + second_reason;
}

std::string make_transfer(TransferForm form, double a1, double a2, double b1, Transfer& transfer) {
  if (!std::isfinite(a1) || !std::isfinite(a2) || !std::isfinite(b1))
    return "the coefficients are not finite (a1 " + value(a1) + ", a2 " + value(a2) + ", b1 " + value(b1) + ")";
  Transfer built;
  built.form = form;
  built.a1 = a1;
  built.a2 = a2;
  built.b1 = b1;

  // one pole
  if (form == TransferForm::one_pole) {
    if (a2 != 0 || b1 != 0) throw std::invalid_argument("a one-pole transfer has no a2 or b1");
    if (!(a1 > 0)) return "the pole is not in the left half plane (a1 = " + value(a1) + " s)";
    built.poles = {Complex(-1 / a1, 0)};
    built.residues = {Complex(1, 0)};
    built.sections = {{false, section_resistance, a1 / section_resistance, 0, 0, 1}};
    if (auto reason = check_sections(built.sections); !reason.empty()) return reason;
    transfer = built;
    return {};
  }

  // two poles: roots of 1 + a1 s + a2 s^2
  if (a2 == 0) return "a2 is zero, which leaves one pole";
  const double discriminant = a1 * a1 - 4 * a2;
  Complex p1, p2;
  if (discriminant > 0) {
    const double q = -0.5 * (a1 + std::copysign(std::sqrt(discriminant), a1));
    p1 = Complex(q / a2, 0);
    p2 = Complex(1 / q, 0);
    if (std::fabs(p1.real()) > std::fabs(p2.real())) std::swap(p1, p2);
  } else if (discriminant < 0) {
    p1 = Complex(-a1, std::sqrt(-discriminant)) / (2 * a2);
    p2 = std::conj(p1);
  } else {
    return "the two poles coincide (p = " + value(-a1 / (2 * a2)) + " rad/s), so there is no pole-residue form";
  }
  if (!(p1.real() < 0) || !(p2.real() < 0))
    return "a pole is not in the left half plane (p1 = " + value(p1) + " rad/s, p2 = " + value(p2) + " rad/s)";

  // k = -r / p, r the residue of H' at p
  const Complex r1 = (1.0 + b1 * p1) / (a2 * (p1 - p2));
  const Complex r2 = (1.0 + b1 * p2) / (a2 * (p2 - p1));
  built.poles = {p1, p2};
  built.residues = {-r1 / p1, -r2 / p2};

  if (discriminant > 0) {
    for (std::size_t i = 0; i < 2; ++i)
      built.sections.push_back(
          {false, section_resistance, -1 / (built.poles[i].real() * section_resistance), 0, 0, built.residues[i].real()});
  } else {
    const double capacitance = a1 / section_resistance;
    built.sections.push_back({true, section_resistance, capacitance, a2 / capacitance, b1, 1});
  }
  if (auto reason = check_sections(built.sections); !reason.empty()) return reason;
  transfer = built;
  return {};
}

TransferFit fit_transfer(const rc::TransferMoments& moments) {
  const double m1 = moments.m1, m2 = moments.m2, m3 = moments.m3;
  TransferFit fit;
  if (!std::isfinite(m1) || !std::isfinite(m2) || !std::isfinite(m3)) {
    fit.first_reason = fit.second_reason =
        "a moment is not finite (m1 " + value(m1) + ", m2 " + value(m2) + ", m3 " + value(m3) + ")";
    return fit;
  }
  if (!(m1 < 0)) {
    fit.first_reason = fit.second_reason =
        "m1 is not negative (m1 = " + value(m1) + " s), so the moments are not those of an RC tree";
    return fit;
  }

  // exact first order
  const double square = m1 * m1;
  if (std::fabs(m2 - square) <= first_order_match * square &&
      std::fabs(m3 - square * m1) <= first_order_match * square * std::fabs(m1)) {
    fit.first_reason = make_transfer(TransferForm::one_pole, -m1, 0, 0, fit.model);
    fit.accepted = fit.first_reason.empty();
    if (!fit.accepted) fit.second_reason = fit.first_reason;
    return fit;
  }

  // two poles, one zero
  const double determinant = square - m2;
  if (determinant == 0) {
    fit.first_reason = "m2 equals m1^2, so a1 and a2 are not determined";
  } else {
    const double a1 = (m3 - m1 * m2) / determinant;
    const double a2 = (m2 * m2 - m1 * m3) / determinant;
    fit.first_reason = make_transfer(TransferForm::two_pole_one_zero, a1, a2, a1 + m1, fit.model);
    if (fit.first_reason.empty()) {
      fit.accepted = true;
      return fit;
    }
  }

  // two poles
  const double a1 = -m1, a2 = determinant;
  if (!(a2 > 0)) {
    fit.second_reason = "a2 = m1^2 - m2 is not positive (a2 = " + value(a2) + " s^2)";
    return fit;
  }
  fit.second_reason = make_transfer(TransferForm::two_pole, a1, a2, 0, fit.model);
  fit.accepted = fit.second_reason.empty();
  return fit;
}

rc::TransferMoments transfer_moments(const Transfer& transfer) {
  Complex m[3] = {0, 0, 0};
  for (std::size_t i = 0; i < transfer.poles.size(); ++i) {
    Complex power = 1;
    for (int n = 0; n < 3; ++n) {
      power /= transfer.poles[i];
      m[n] += transfer.residues[i] * power;
    }
  }
  return {m[0].real(), m[1].real(), m[2].real()};
}

}  // namespace loadmodel::reduce

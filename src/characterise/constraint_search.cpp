// ----------------------------------------------------------------------------
// constraint_search.cpp  constraint bisection, judge and sweep error
// ----------------------------------------------------------------------------
#include "characterise/constraint_search.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace loadmodel::characterise {

namespace {

std::string picoseconds(double seconds) {
  std::ostringstream text;
  text.precision(6);
  text << seconds * 1e12 << " ps";
  return text.str();
}

}  // namespace

// ----------------------------------------------------------------------------
// Bisection
// ----------------------------------------------------------------------------

OffsetSearch::OffsetSearch(std::string name, double working_end, double failing_end, SearchLimits limits)
    : name_(std::move(name)), limits_(limits), working_(working_end), failing_(failing_end) {
  if (!std::isfinite(working_end) || !std::isfinite(failing_end) || working_end == failing_end)
    throw std::invalid_argument(name_ + ": window ends must be finite and distinct");
  if (!std::isfinite(limits.relative) || limits.relative < 0 || !(limits.absolute > 0) || !std::isfinite(limits.floor) ||
      limits.floor < 0 || !std::isfinite(limits.short_fraction) || limits.short_fraction < 0 ||
      limits.short_fraction >= 1)
    throw std::invalid_argument(name_ + ": search limits out of range");

  // round 1 is the only check of the failing end
  if (limits.rounds < 2) throw std::invalid_argument(name_ + ": a search needs at least 2 rounds");
}

std::vector<double> OffsetSearch::offsets() const {
  if (done_) return {};
  if (rounds_ == 0) return {working_};
  if (rounds_ == 1) return {failing_, 0.5 * (failing_ + working_)};
  return {0.5 * (failing_ + working_)};
}

void OffsetSearch::record(const std::vector<bool>& works) {
  if (!error_.empty()) throw std::runtime_error(error_);
  if (done_) throw std::logic_error(name_ + ": result recorded on a finished search");

  const std::vector<double> simulated = offsets();
  if (works.size() != simulated.size())
    throw std::invalid_argument(name_ + ": " + std::to_string(works.size()) + " results for " +
                                std::to_string(simulated.size()) + " offsets");

  // reference run
  if (rounds_ == 0) {
    if (!works[0]) fail("the cell fails at the working end " + picoseconds(working_));
    rounds_ = 1;
    check_bracket();
    return;
  }

  // failing end
  if (rounds_ == 1 && works[0])
    fail("no working and failing offset lies in the window from " + picoseconds(failing_) + " (failing end) to " +
         picoseconds(working_) + " (working end), the cell works at both");

  if (works.back())
    working_ = simulated.back();
  else
    failing_ = simulated.back();
  ++rounds_;
  check_bracket();
}

void OffsetSearch::check_bracket() {
  const double bracket = std::fabs(working_ - failing_);
  const double closing = std::max(std::min(limits_.relative * std::fabs(working_), limits_.absolute), limits_.floor);
  if (rounds_ >= 2 && bracket <= closing) {
    done_ = true;
    closed_ = true;
  } else if (rounds_ >= limits_.rounds) {
    done_ = true;
  }
}

void OffsetSearch::fail(const std::string& reason) {
  error_ = name_ + ": " + reason;
  done_ = true;
  throw std::runtime_error(error_);
}

double OffsetSearch::value() const {
  if (!error_.empty()) throw std::runtime_error(error_);
  if (rounds_ == 0) throw std::logic_error(name_ + ": no value before the reference run is recorded");
  return working_;
}

double OffsetSearch::failing() const {
  if (!error_.empty()) throw std::runtime_error(error_);
  return failing_;
}

double OffsetSearch::short_offset() const {
  if (!done_) throw std::logic_error(name_ + ": no short offset before the search is done");
  const double value = this->value();
  const double shift = limits_.short_fraction * std::fabs(value);
  return failing_ < working_ ? value - shift : value + shift;
}

// ----------------------------------------------------------------------------
// Judge
// ----------------------------------------------------------------------------

bool cell_works(Expect expect, const QSamples& samples, double vdd, double threshold, double rail_fraction) {
  if (!std::isfinite(vdd) || !(vdd > 0)) throw std::invalid_argument("cell_works: vdd must be positive");
  if (!(threshold > 0 && threshold < 1)) throw std::invalid_argument("cell_works: threshold must lie in (0, 1)");
  if (!(rail_fraction > 0 && rail_fraction < 0.5))
    throw std::invalid_argument("cell_works: rail fraction must lie in (0, 0.5)");

  const double margin = rail_fraction * vdd;

  // switching
  if (expect == Expect::rise || expect == Expect::fall) {
    if (!std::isfinite(samples.at_push_out) || !std::isfinite(samples.at_stop))
      throw std::invalid_argument("cell_works: Q sample at push-out or stop is not finite");
    const bool rise = expect == Expect::rise;
    const double rail = rise ? vdd : 0.0;
    const bool on_time = rise ? samples.at_push_out > threshold * vdd : samples.at_push_out < threshold * vdd;
    return on_time && std::fabs(samples.at_stop - rail) <= margin;
  }

  // holding
  if (!std::isfinite(samples.least) || !std::isfinite(samples.greatest))
    throw std::invalid_argument("cell_works: least or greatest Q sample is not finite");
  if (samples.least > samples.greatest)
    throw std::invalid_argument("cell_works: least Q sample lies above the greatest");
  const double rail = expect == Expect::stay_high ? vdd : 0.0;
  return samples.least >= rail - margin && samples.greatest <= rail + margin;
}

// ----------------------------------------------------------------------------
// Sweep error
// ----------------------------------------------------------------------------

SweepError sweep_error(const SweepResult& sweep) {
  const auto& offsets = sweep.offsets;
  const std::size_t count = offsets.size();
  if (count < 2) throw std::invalid_argument("sweep_error: a sweep needs at least 2 offsets");
  if (sweep.works.size() != count)
    throw std::invalid_argument("sweep_error: " + std::to_string(sweep.works.size()) + " results for " +
                                std::to_string(count) + " offsets");
  if (!std::isfinite(sweep.written)) throw std::invalid_argument("sweep_error: written value is not finite");

  // strictly monotonic, either direction
  const bool rising = offsets[1] > offsets[0];
  for (std::size_t k = 0; k < count; ++k) {
    if (!std::isfinite(offsets[k])) throw std::invalid_argument("sweep_error: offset is not finite");
    if (k > 0 && (rising ? !(offsets[k] > offsets[k - 1]) : !(offsets[k] < offsets[k - 1])))
      throw std::invalid_argument("sweep_error: offsets are not strictly monotonic");
  }

  // last failing, then first working after it
  std::size_t last_failing = count;
  for (std::size_t k = count; k-- > 0;)
    if (!sweep.works[k]) {
      last_failing = k;
      break;
    }

  if (last_failing == count) {
    const double step = std::fabs(offsets[1] - offsets[0]);
    return {std::fabs(sweep.written - offsets.front()) + step, true};
  }
  if (last_failing == count - 1) {
    const double step = std::fabs(offsets[count - 1] - offsets[count - 2]);
    return {std::fabs(offsets.back() - sweep.written) + step, true};
  }
  return {std::fabs(sweep.written - offsets[last_failing + 1]), false};
}

SweepError worst_sweep_error(const std::vector<SweepError>& errors) {
  if (errors.empty()) throw std::invalid_argument("worst_sweep_error: no swept point");

  SweepError worst = errors.front();
  for (const auto& error : errors) {
    if (!std::isfinite(error.error) || error.error < 0)
      throw std::invalid_argument("worst_sweep_error: error is negative or not finite");
    if (error.error > worst.error || (error.error == worst.error && error.beyond)) worst = error;
  }
  return worst;
}

}  // namespace loadmodel::characterise

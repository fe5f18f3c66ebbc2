// ----------------------------------------------------------------------------
// constraint_corner.cpp  constraint table corners searched again
// ----------------------------------------------------------------------------
#include "characterise/constraint_corner.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "characterise/constraint_check.h"
#include "characterise/refine.h"

namespace loadmodel::characterise {

namespace {

// Prelude of the bench's deck. Every edge of it ends by prelude_end, and the
// searched edges start quiet later.
constexpr double quick = 50e-12;             // s, prelude ramps
constexpr double release = 100e-12;          // s, clear rises
constexpr double store_rise = 300e-12;       // s, clock edge storing D
constexpr double store_fall = 800e-12;       // s, clock back low
constexpr double old_level = 900e-12;        // s, D takes the old level for hold
constexpr double prelude_end = 950e-12;      // s

// A reference point runs this long past its capturing edge.
constexpr double reference_tail = 3e-9;      // s

// share of a ramp's length at which it passes a threshold given as a fraction of vdd
double share(double threshold, bool rise) { return rise ? threshold : 1 - threshold; }

Wave released(double vdd) { return {{0, 0}, {release, 0}, {release + quick, vdd}}; }

// the clock low, one fast pulse storing D, then low again
Wave storing_clock(double vdd) {
  return {{0, 0}, {store_rise, 0}, {store_rise + quick, vdd}, {store_fall, vdd}, {store_fall + quick, 0}};
}

// wave held at its last level until start, then a ramp of length ramp to level
void ramp_to(Wave& wave, double start, double ramp, double level) {
  if (!(start > wave.back().first)) throw std::runtime_error("a searched edge starts before the prelude has ended");
  wave.push_back({start, wave.back().second});
  wave.push_back({start + ramp, level});
}

}  // namespace

// ---- corners -----------------------------------------------------------------
std::vector<CornerCheck> corner_checks(const std::vector<Cell>& cells, const std::vector<liberty::ConstraintEntry>& written) {
  std::vector<CornerCheck> checks;
  for (const auto& cell : cells)
    for (const auto& kind : constraint_kinds(cell)) {
      const auto& entry = written_group(written, kind);
      const bool rise = kind.edge == "rise";
      auto add = [&](double constrained, double related, double value) {
        if (!std::isfinite(value)) throw std::runtime_error(kind_name(kind) + ": a written corner value is not finite");
        CornerCheck check;
        check.kind = kind;
        check.constrained_slew = constrained;
        check.related_slew = related;
        check.written = value;
        checks.push_back(check);
      };

      if (kind.pulse()) {
        const auto& table = rise ? entry.rise_pulse : entry.fall_pulse;
        if (table.index_1.size() < 2 || table.values.size() != table.index_1.size())
          throw std::runtime_error(kind_name(kind) + ": the written pulse width table has no two ends");
        for (std::size_t i : {std::size_t{0}, table.index_1.size() - 1}) add(table.index_1[i], table.index_1[i], table.values[i]);
      } else {
        const auto& table = rise ? entry.rise : entry.fall;
        if (table.index_1.size() < 2 || table.index_2.size() < 2 || table.values.size() != table.index_1.size())
          throw std::runtime_error(kind_name(kind) + ": the written table has no four corners");
        for (std::size_t i : {std::size_t{0}, table.index_1.size() - 1})
          for (std::size_t j : {std::size_t{0}, table.index_2.size() - 1}) {
            if (table.values[i].size() != table.index_2.size())
              throw std::runtime_error(kind_name(kind) + ": a row of the written table has the wrong length");
            add(table.index_1[i], table.index_2[j], table.values[i][j]);
          }
      }
    }
  if (checks.empty()) throw std::runtime_error("no cell of the list has an ff group, so there is no constraint corner to search");
  return checks;
}

// ---- stimulus ----------------------------------------------------------------
ConstraintStimulus settled_stimulus(const ConstraintKind& kind, const Thresholds& thresholds, double vdd,
                                    double constrained_slew, double related_slew, double offset, double reference_delay,
                                    const ConstraintTiming& timing, double quiet) {
  if (!(quiet > 0)) throw std::runtime_error(kind_name(kind) + ": the quiet time before the searched edges must be positive");
  ConstraintStimulus stimulus;
  const double begin = prelude_end + quiet;
  const double constrained_ramp = thresholds.full_ramp(constrained_slew);
  const double clock_ramp = thresholds.full_ramp(related_slew);
  const bool rise = kind.edge == "rise";
  double constrained_end = 0;

  if (kind.pulse()) {
    // a high pulse's first edge rises; its width runs from the first edge's
    // threshold crossing to the second's
    const bool low = kind.edge == "fall";
    const double first_threshold = low ? thresholds.input_fall : thresholds.input_rise;
    const double second_threshold = low ? thresholds.input_rise : thresholds.input_fall;
    const double first_crossing = begin + share(first_threshold, !low) * constrained_ramp;
    const double second_start = first_crossing + offset - share(second_threshold, low) * constrained_ramp;
    if (!(second_start > begin))
      throw std::runtime_error(kind_name(kind) + ": a pulse width of " + spice_number(offset) + " s has no second edge");
    const Wave pulse = pulse_wave(begin, second_start, constrained_ramp, vdd, low);
    constrained_end = second_start + constrained_ramp;
    stimulus.data = {{0, vdd}};
    stimulus.clear = released(vdd);
    if (kind.on_clock) {
      // Q starts cleared; the pulse's rising edge stores D's 1
      stimulus.clock = pulse;
      stimulus.edge_node = "clock";
      stimulus.edge_rises = true;
      stimulus.edge_start = low ? second_start : begin;
      stimulus.edge_time = stimulus.edge_start + thresholds.input_rise * constrained_ramp;
    } else {
      // a stored 1 that the low clear pulse takes away
      stimulus.clock = storing_clock(vdd);
      for (const auto& point : pulse)
        if (point.first > stimulus.clear.back().first) stimulus.clear.push_back(point);
      stimulus.edge_node = "clear";
      stimulus.edge_rises = false;
      stimulus.edge_start = begin;
      stimulus.edge_time = first_crossing;
    }
  } else {
    // the earlier of the clock's ramp and the constrained pin's starts at begin
    const bool before = kind.type == "setup_rising" || kind.type == "recovery_rising";
    const double threshold = rise ? thresholds.input_rise : thresholds.input_fall;
    const double clock_lead = thresholds.input_rise * clock_ramp;
    const double constrained_lead = share(threshold, rise) * constrained_ramp;
    const double clock_to_crossing = before ? -offset : offset;   // constrained crossing less clock crossing
    const double clock_time = begin + std::max(clock_lead, constrained_lead - clock_to_crossing);
    const double crossing = clock_time + clock_to_crossing;
    const double constrained_start = crossing - constrained_lead;
    const double new_level = rise ? vdd : 0, old = rise ? 0 : vdd;
    constrained_end = constrained_start + constrained_ramp;

    if (kind.type == "setup_rising" || kind.type == "hold_rising") {
      // setup stores the old level; hold stores the new one, so that Q moves
      // when the old level is kept, and D then takes the old level
      stimulus.clock = storing_clock(vdd);
      stimulus.clear = released(vdd);
      if (kind.type == "setup_rising") {
        stimulus.data = {{0, old}};
      } else {
        stimulus.data = {{0, new_level}};
        ramp_to(stimulus.data, old_level, quick, old);
      }
      ramp_to(stimulus.data, constrained_start, constrained_ramp, new_level);
    } else if (kind.type == "recovery_rising" || kind.type == "removal_rising") {
      // Q held cleared from the start with D high, and the clear released by the searched edge
      stimulus.clock = {{0, 0}};
      stimulus.data = {{0, vdd}};
      stimulus.clear = {{0, 0}};
      ramp_to(stimulus.clear, constrained_start, constrained_ramp, vdd);
    } else {
      throw std::runtime_error(kind_name(kind) + ": the corner bench knows no such constraint type");
    }
    ramp_to(stimulus.clock, clock_time - clock_lead, clock_ramp, vdd);
    stimulus.edge_node = "clock";
    stimulus.edge_rises = true;
    stimulus.edge_time = clock_time;
    stimulus.edge_start = clock_time - clock_lead;
  }

  const double edge_end = std::max(stimulus.edge_time, constrained_end);
  if (reference_delay > 0) {
    stimulus.push_out = stimulus.edge_time + timing.push_out * reference_delay;
    stimulus.stop = std::max(edge_end, stimulus.push_out) + timing.settle;
  } else {
    stimulus.stop = edge_end + reference_tail;
  }
  return stimulus;
}

// ---- search ------------------------------------------------------------------
CornerSearch::CornerSearch(double written, double bound, double span, double closing, bool pulse, double floor)
    : written_(written), closing_(closing * bound), lowest_(written - span * bound), highest_(written + span * bound),
      step_(closing * bound) {
  if (!std::isfinite(written) || !(bound > 0) || !(span > 0) || !(closing > 0) || !(closing < span))
    throw std::runtime_error("a corner search needs a finite written value, a positive bound and a closing below its span");
  if (pulse) lowest_ = std::max(lowest_, floor);
  if (!(written - closing_ > lowest_)) throw std::runtime_error("a corner search has no room below its written value");
}

std::vector<double> CornerSearch::offsets() const {
  if (done_) return {};
  if (!started_) return {written_, written_ - closing_};
  if (has_working_ && has_failing_) return {0.5 * (working_ + failing_)};
  if (has_working_) return {std::max(written_ - step_, lowest_)};
  return {std::min(written_ + step_, highest_)};
}

void CornerSearch::record(const std::vector<bool>& works) {
  if (done_) throw std::runtime_error("a corner search recorded after it ended");
  const auto offsets = this->offsets();
  if (works.size() != offsets.size()) throw std::runtime_error("a corner search recorded the wrong number of outcomes");

  if (!started_) {
    started_ = true;
    if (!works[0] && works[1])
      throw std::runtime_error("the cell works " + spice_number(closing_) + " s below a failing written value");
    step_out(offsets[0], works[0]);
    if (works[0]) step_out(offsets[1], works[1]);
  } else if (has_working_ && has_failing_) {
    (works[0] ? working_ : failing_) = offsets[0];
  } else {
    step_out(offsets[0], works[0]);
  }
  close();
}

// one offset outside the bracket found so far. Each offset lies further from
// the written value than the side seen so far, so it cannot put a working
// offset below a failing one; round 1 checks its own pair in record().
void CornerSearch::step_out(double offset, bool works) {
  if (works) {
    working_ = has_working_ ? std::min(working_, offset) : offset;
    has_working_ = true;
  } else {
    failing_ = has_failing_ ? std::max(failing_, offset) : offset;
    has_failing_ = true;
  }
  if (offset != written_) step_ *= 2;

  // the boundary lies past the reach
  if (!has_failing_ && working_ <= lowest_) {
    done_ = beyond_ = true;
    boundary_ = lowest_;
  } else if (!has_working_ && failing_ >= highest_) {
    done_ = beyond_ = true;
    boundary_ = highest_;
  }
}

void CornerSearch::close() {
  if (done_ || !has_working_ || !has_failing_) return;
  if (working_ - failing_ <= closing_ * (1 + 1e-9)) {
    done_ = true;
    boundary_ = working_;
  }
}

double CornerSearch::boundary() const {
  if (!done_) throw std::runtime_error("a corner search has no boundary before it ends");
  return boundary_;
}

// ---- runs --------------------------------------------------------------------
void run_corner_checks(std::vector<CornerCheck>& checks, const Kit& kit, const std::vector<Cell>& cells,
                       const DeckSetup& setup, const Thresholds& thresholds, double load,
                       const ConstraintSettings& constraint, const ConstraintCornerSettings& settings,
                       const spice::Pool& pool) {
  const ConstraintTiming timing{constraint.push_out, constraint.settle};
  const ConstraintDeck deck{"constraint_corner.sp", "constraint-corner", settings.step, [&](const ConstraintPoint& point) {
                              return settled_stimulus(*point.kind, thresholds, setup.vdd, point.constrained_slew,
                                                      point.related_slew, point.offset, point.reference_delay, timing,
                                                      settings.quiet);
                            }};
  auto point_of = [&](const CornerCheck& check, double offset, double reference_delay, const std::string& name) {
    ConstraintPoint point;
    point.kind = &check.kind;
    point.constrained_slew = check.constrained_slew;
    point.related_slew = check.related_slew;
    point.offset = offset;
    point.reference_delay = reference_delay;
    point.name = name;
    return point;
  };

  for (const auto& cell : cells) {
    std::vector<std::size_t> mine;
    for (std::size_t c = 0; c < checks.size(); ++c)
      if (checks[c].kind.cell == cell.name) mine.push_back(c);
    if (mine.empty()) continue;

    // reference delay of each check at the working end of the window
    std::vector<ConstraintPoint> references;
    for (std::size_t c : mine) {
      const auto& check = checks[c];
      const double working = check.kind.pulse() ? thresholds.full_ramp(check.constrained_slew) + constraint.window : constraint.window;
      references.push_back(point_of(check, working, 0, "reference_" + std::to_string(c)));
    }
    const auto reference = run_constraint_points(kit, cell, setup, thresholds, load, constraint, references,
                                                 "reference", pool, deck);
    std::vector<CornerSearch> searches;
    for (std::size_t m = 0; m < mine.size(); ++m) {
      auto& check = checks[mine[m]];
      if (!reference[m].works)
        throw std::runtime_error(kind_name(check.kind) + ": the cell fails at the working end of the corner bench's reference run");
      check.reference_delay = reference[m].reference_delay;
      const double bound = std::max(settings.bound_relative * std::fabs(check.written), settings.bound_absolute);
      searches.emplace_back(check.written, bound, settings.span, settings.closing, check.kind.pulse(), constraint.floor);
    }

    // every open search one step a deck
    for (std::size_t round = 1;; ++round) {
      std::vector<ConstraintPoint> points;
      std::vector<std::size_t> owner;
      for (std::size_t m = 0; m < mine.size(); ++m) {
        const auto offsets = searches[m].offsets();
        for (std::size_t k = 0; k < offsets.size(); ++k) {
          const auto& check = checks[mine[m]];
          points.push_back(point_of(check, offsets[k], check.reference_delay,
                                    "corner_" + std::to_string(mine[m]) + "_" + std::to_string(round) + "_" + std::to_string(k)));
          owner.push_back(m);
        }
      }
      if (points.empty()) break;
      const auto outcomes = run_constraint_points(kit, cell, setup, thresholds, load, constraint, points,
                                                  "r" + std::to_string(round), pool, deck);
      std::vector<std::vector<bool>> works(mine.size());
      for (std::size_t p = 0; p < points.size(); ++p) works[owner[p]].push_back(outcomes[p].works);
      for (std::size_t m = 0; m < mine.size(); ++m)
        if (!works[m].empty()) searches[m].record(works[m]);
    }

    for (std::size_t m = 0; m < mine.size(); ++m) {
      auto& check = checks[mine[m]];
      check.boundary = searches[m].boundary();
      check.beyond = searches[m].beyond();
      judge_corner_check(check, settings);
    }
  }
}

// ---- judge -------------------------------------------------------------------
void judge_corner_check(CornerCheck& check, const ConstraintCornerSettings& settings) {
  check.ratio = miss_ratio(check.boundary, check.written, settings.bound_relative, settings.bound_absolute);
}

const CornerCheck& worst_corner_check(const std::vector<CornerCheck>& checks) {
  if (checks.empty()) throw std::runtime_error("the corner bench has no check");
  const CornerCheck* worst = nullptr;
  for (const auto& check : checks) {
    if (!std::isfinite(check.ratio)) throw std::runtime_error(kind_name(check.kind) + ": corner ratio is not finite");
    if (!worst || check.ratio > worst->ratio) worst = &check;
  }
  return *worst;
}

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// constraint.cpp  flip-flop constraints by bisection
// ----------------------------------------------------------------------------
#include "characterise/constraint.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <ostream>
#include <stdexcept>

#include "characterise/refine.h"
#include "spice/template.h"

namespace loadmodel::characterise {

namespace {

// The prelude releases the clear and, where a level must be stored first,
// clocks it in with a fast edge; hold then gives D its old level. The
// searched edges start quiet after the last of these edges, because the
// master latch settles slowly: with 0.25 ns the hold of D rising at the
// fastest slews came out 2.3 ps pessimistic against 3 ns.
constexpr double fast_ramp = 50e-12;          // s
constexpr double release_start = 50e-12;     // s
constexpr double store_start = 400e-12;      // s, prior clock edge
constexpr double store_back = 750e-12;       // s, prior clock falls
constexpr double old_level_end = store_back + 2 * fast_ramp;   // s, D holds the old level
constexpr double quiet = 3e-9;               // s
constexpr double prelude_end = old_level_end + quiet;

// A reference point has no delay to push out from, so it runs this long
// past its capturing edge and is judged at its end.
constexpr double reference_tail = 3e-9;      // s

std::string slew_text(double slew) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g ps", slew * 1e12);
  return text;
}

std::string wave_text(const Wave& wave) {
  std::string text;
  for (const auto& [time, level] : wave) text += (text.empty() ? "" : " ") + spice_number(time) + " " + spice_number(level);
  return text;
}

// Share of a ramp's length at which it passes threshold. The threshold is a
// fraction of vdd, so a falling ramp passes it (1 - threshold) of the way along.
double threshold_share(double threshold, bool rise) { return rise ? threshold : 1 - threshold; }

// a level held from 0, then one ramp of the given length crossing threshold at crossing
Wave ramp_wave(double from, double to, double crossing, double ramp, double threshold) {
  const double start = crossing - threshold_share(threshold, to > from) * ramp;
  if (!(start > 0)) throw std::runtime_error("constraint ramp starts at or before 0 s");
  return {{0, from}, {start, from}, {start + ramp, to}};
}

Wave level_wave(double level) { return {{0, level}, {1e-12, level}}; }

// clear released in the prelude
Wave released(double vdd) { return {{0, 0}, {release_start, 0}, {release_start + fast_ramp, vdd}}; }

// a fast clock pulse that stores D, then the clock low
Wave stored(double vdd) {
  return {{0, 0}, {store_start, 0}, {store_start + fast_ramp, vdd}, {store_back, vdd}, {store_back + fast_ramp, 0}};
}

void append(Wave& wave, const Wave& tail) {
  for (const auto& point : tail)
    if (point.first > wave.back().first) wave.push_back(point);
}

double threshold_of(const Thresholds& thresholds, bool rise) { return rise ? thresholds.input_rise : thresholds.input_fall; }

}  // namespace

// ---- kinds -------------------------------------------------------------------
std::string kind_name(const ConstraintKind& kind) { return kind.cell + "/" + kind.pin + " " + kind.type + " " + kind.edge; }

std::vector<ConstraintKind> constraint_kinds(const Cell& cell) {
  std::vector<ConstraintKind> kinds;
  if (!cell.ff.present()) return kinds;
  const std::string data = cell.ff.next_state, clock = cell.ff.clocked_on, clear = cell.ff.clear_pin();
  if (cell.function_of(cell.output) != cell.ff.state)
    throw std::runtime_error(cell.name + ": the constraint searches watch the output whose function is " + cell.ff.state);

  auto add = [&](const std::string& pin, const std::string& related, const std::string& type, const std::string& edge,
                 Expect expect) { kinds.push_back({cell.name, pin, related, type, edge, expect, pin == clock}); };

  // setup stores the new level; hold keeps the old one, which Q switches to
  add(data, clock, "setup_rising", "rise", Expect::rise);
  add(data, clock, "setup_rising", "fall", Expect::fall);
  add(data, clock, "hold_rising", "rise", Expect::fall);
  add(data, clock, "hold_rising", "fall", Expect::rise);
  if (!clear.empty()) {
    add(clear, clock, "recovery_rising", "rise", Expect::rise);
    add(clear, clock, "removal_rising", "rise", Expect::stay_low);
  }
  add(clock, clock, "min_pulse_width", "rise", Expect::rise);
  add(clock, clock, "min_pulse_width", "fall", Expect::rise);
  if (!clear.empty()) add(clear, clear, "min_pulse_width", "fall", Expect::fall);
  return kinds;
}

std::vector<double> constraint_slews(const GridSettings& grid) {
  return {round_significant(grid.slew_first, 5), round_significant(std::sqrt(grid.slew_first * grid.slew_last), 5),
          round_significant(grid.slew_last, 5)};
}

// ---- stimulus ----------------------------------------------------------------
Wave pulse_wave(double rise_start, double fall_start, double ramp, double vdd, bool low) {
  if (!(fall_start > rise_start) || !(ramp > 0) || !(rise_start > 0)) throw std::runtime_error("pulse edges out of order");
  auto level = [&](double time) {
    const double up = std::clamp((time - rise_start) / ramp, 0.0, 1.0), down = std::clamp((time - fall_start) / ramp, 0.0, 1.0);
    const double value = vdd * (up - down);
    return low ? vdd - value : value;
  };
  Wave wave = {{0, level(0)}};
  for (double time : {rise_start, std::min(rise_start + ramp, fall_start), std::max(rise_start + ramp, fall_start),
                      fall_start + ramp})
    if (time > wave.back().first) wave.push_back({time, level(time)});
  return wave;
}

ConstraintStimulus constraint_stimulus(const ConstraintKind& kind, const Thresholds& thresholds, double vdd,
                                       double constrained_slew, double related_slew, double offset,
                                       double reference_delay, const ConstraintTiming& timing) {
  ConstraintStimulus stimulus;
  const double constrained_ramp = thresholds.full_ramp(constrained_slew);
  const double clock_ramp = thresholds.full_ramp(related_slew);
  const bool constrained_rise = kind.edge == "rise";
  double constrained_end = 0;

  if (kind.pulse()) {
    // The pulse's first ramp starts after the prelude. A high clock pulse
    // stores D with its rising edge, a low one with the rising edge that ends
    // it, and a low clear pulse clears Q with its falling edge.
    const bool low = kind.edge == "fall";
    const double first_share = threshold_share(threshold_of(thresholds, !low), !low);
    const double second_share = threshold_share(threshold_of(thresholds, low), low);
    const double first_start = prelude_end;
    const double second_start = first_start + first_share * constrained_ramp + offset - second_share * constrained_ramp;
    if (!(second_start > first_start)) throw std::runtime_error(kind_name(kind) + ": a pulse width of " + spice_number(offset) + " s has no second edge");
    const Wave pulse = pulse_wave(first_start, second_start, constrained_ramp, vdd, low);
    constrained_end = second_start + constrained_ramp;
    if (kind.on_clock) {
      stimulus.clock = pulse;
      stimulus.data = level_wave(vdd);
      stimulus.clear = released(vdd);
      stimulus.edge_node = "clock";
      stimulus.edge_rises = true;
      stimulus.edge_start = low ? second_start : first_start;
      stimulus.edge_time = stimulus.edge_start + thresholds.input_rise * constrained_ramp;
    } else {
      stimulus.clock = stored(vdd);
      stimulus.data = level_wave(vdd);
      stimulus.clear = released(vdd);
      append(stimulus.clear, pulse);
      stimulus.edge_node = "clear";
      stimulus.edge_rises = false;
      stimulus.edge_start = first_start;
      stimulus.edge_time = first_start + first_share * constrained_ramp;
    }
  } else {
    // Both searched edges start after the prelude, the earlier one right at
    // its end, so no point simulates more idle time than its offset needs.
    const bool before = kind.type == "setup_rising" || kind.type == "recovery_rising";
    const double threshold = threshold_of(thresholds, constrained_rise);
    const double lead = (before ? offset : -offset) + threshold_share(threshold, constrained_rise) * constrained_ramp;
    const double clock_time = prelude_end + std::max(lead, 0.0) + thresholds.input_rise * clock_ramp;
    const double crossing = before ? clock_time - offset : clock_time + offset;
    const double high = constrained_rise ? vdd : 0, low = constrained_rise ? 0 : vdd;
    constrained_end = crossing + (1 - threshold_share(threshold, constrained_rise)) * constrained_ramp;

    stimulus.clock = {{0, 0}};
    if (kind.type == "setup_rising" || kind.type == "hold_rising") {
      // setup stores the old level first; hold stores the new one, then D
      // takes the old level with a fast edge before the searched edge
      stimulus.clock = stored(vdd);
      stimulus.clear = released(vdd);
      const double first = kind.type == "setup_rising" ? low : high;
      stimulus.data = {{0, first}};
      if (kind.type == "hold_rising") append(stimulus.data, {{store_back + fast_ramp, high}, {old_level_end, low}});
      append(stimulus.data, ramp_wave(low, high, crossing, constrained_ramp, threshold));
    } else {
      // Q starts cleared and D is high, so a clock edge after the release stores a 1
      stimulus.data = level_wave(vdd);
      stimulus.clear = ramp_wave(0, vdd, crossing, constrained_ramp, threshold);
    }
    append(stimulus.clock, ramp_wave(0, vdd, clock_time, clock_ramp, thresholds.input_rise));
    stimulus.edge_node = "clock";
    stimulus.edge_rises = true;
    stimulus.edge_time = clock_time;
    stimulus.edge_start = clock_time - thresholds.input_rise * clock_ramp;
  }

  // the last sample covers the constrained edge, the push-out and a settling time
  const double edge_end = std::max(stimulus.edge_time, constrained_end);
  if (reference_delay > 0) {
    stimulus.push_out = stimulus.edge_time + timing.push_out * reference_delay;
    stimulus.stop = std::max(edge_end, stimulus.push_out) + timing.settle;
  } else {
    stimulus.stop = edge_end + reference_tail;
  }
  return stimulus;
}

// ---- decks -------------------------------------------------------------------
std::vector<PointOutcome> run_constraint_points(const Kit& kit, const Cell& cell, const DeckSetup& setup,
                                                const Thresholds& thresholds, double load,
                                                const ConstraintSettings& settings,
                                                const std::vector<ConstraintPoint>& points, const std::string& stage,
                                                const spice::Pool& pool) {
  const ConstraintTiming timing{settings.push_out, settings.settle};
  const ConstraintDeck characterisation{"constraint.sp", "constraint", settings.step, [&](const ConstraintPoint& point) {
                                          return constraint_stimulus(*point.kind, thresholds, setup.vdd, point.constrained_slew,
                                                                     point.related_slew, point.offset, point.reference_delay,
                                                                     timing);
                                        }};
  return run_constraint_points(kit, cell, setup, thresholds, load, settings, points, stage, pool, characterisation);
}

std::vector<PointOutcome> run_constraint_points(const Kit& kit, const Cell& cell, const DeckSetup& setup,
                                                const Thresholds& thresholds, double load,
                                                const ConstraintSettings& settings,
                                                const std::vector<ConstraintPoint>& points, const std::string& stage,
                                                const spice::Pool& pool, const ConstraintDeck& deck_plan) {
  if (points.empty()) return {};
  if (cell.other_outputs.size() != 1) throw std::runtime_error(cell.name + ": the constraint deck loads exactly two outputs");
  if (!(deck_plan.step > 0)) throw std::runtime_error(deck_plan.file + ": the largest time step must be positive");
  const spice::DeckTemplate deck(setup.decks / deck_plan.file);
  const std::map<std::string, std::string> nodes = {{cell.ff.clocked_on, "clock"},
                                                    {cell.ff.next_state, "data"},
                                                    {cell.ff.clear_pin(), "clear"},
                                                    {cell.output, "q"},
                                                    {cell.other_outputs.front(), "qn"}};
  const std::string instance = deck.fragment("cell", {{"cell", cell.name},
                                                      {"nodes", port_nodes(kit, cell, "1", nodes, {})},
                                                      {"load", spice_number(load)}});
  const double vdd = setup.vdd;

  // one transient a point, alternate points to alternate parts
  const std::size_t parts = 2;
  std::vector<std::string> controls(parts);
  std::vector<std::vector<std::string>> ids(parts);
  std::vector<ConstraintStimulus> stimuli;
  for (std::size_t k = 0; k < points.size(); ++k) {
    const ConstraintPoint& point = points[k];
    const ConstraintKind& kind = *point.kind;
    const auto stimulus = deck_plan.stimulus(point);
    stimuli.push_back(stimulus);
    const std::string id = std::to_string(k);
    std::string text = deck.fragment("drive", {{"clock", wave_text(stimulus.clock)},
                                               {"data", wave_text(stimulus.data)},
                                               {"clear", wave_text(stimulus.clear)}});
    text += deck.fragment("transient", {{"step", spice_number(deck_plan.step)}, {"stop", spice_number(stimulus.stop + 2 * deck_plan.step)}});
    text += deck.fragment("samples", {{"id", id},
                                      {"stop_sample", spice_number(stimulus.stop)},
                                      {"window_start", spice_number(stimulus.edge_start)}});
    const bool keep = kind.expect == Expect::stay_low || kind.expect == Expect::stay_high;
    if (point.reference_delay > 0 && !keep) {
      text += deck.fragment("push_out", {{"id", id}, {"push_out", spice_number(stimulus.push_out)}});
      text += deck.fragment("result_switch", {{"id", id}, {"point", point.name}});
    } else if (keep) {
      text += deck.fragment("result_keep", {{"id", id}, {"point", point.name}});
    } else {
      const bool q_rises = kind.expect == Expect::rise;
      text += deck.fragment("reference", {{"id", id},
                                          {"edge_node", stimulus.edge_node},
                                          {"input", spice_number(vdd * threshold_of(thresholds, stimulus.edge_rises))},
                                          {"edge_after", spice_number(stimulus.edge_start)},
                                          {"edge", stimulus.edge_rises ? "rise" : "fall"},
                                          {"output", spice_number(vdd * (q_rises ? thresholds.output_rise : thresholds.output_fall))},
                                          {"q_edge", q_rises ? "rise" : "fall"}});
      text += deck.fragment("result_reference", {{"id", id}, {"point", point.name}});
    }
    text += deck.fragment("cleanup", {});
    controls[k % parts] += text;
    ids[k % parts].push_back(point.name);
  }

  const auto jobs = part_jobs(setup, setup.decks / deck_plan.file, deck_plan.kind, stage, instance, controls, ids);
  std::map<std::string, std::pair<spice::PointResult, std::string>> results;
  for (const auto& result : pool.run(jobs))
    for (const auto& [name, fields] : result.points) results[name] = {fields, result.log_path.string()};

  // judge every point by its samples
  std::vector<PointOutcome> outcomes;
  for (std::size_t k = 0; k < points.size(); ++k) {
    const ConstraintPoint& point = points[k];
    const ConstraintKind& kind = *point.kind;
    const auto found = results.find(point.name);
    if (found == results.end()) throw std::runtime_error("constraint point " + point.name + " has no result");
    const auto& [fields, log] = found->second;
    auto field = [&](const char* name) {
      const auto value = fields.find(name);
      if (value == fields.end() || !std::isfinite(value->second))
        throw std::runtime_error("constraint point " + point.name + ": no " + name + " (log " + log + ")");
      return value->second;
    };
    const bool keep = kind.expect == Expect::stay_low || kind.expect == Expect::stay_high;
    QSamples samples;
    samples.at_stop = field("s");
    samples.least = field("l");
    samples.greatest = field("g");
    PointOutcome outcome;
    if (keep) {
      outcome.works = cell_works(kind.expect, samples, vdd, thresholds.output_rise, settings.rail_fraction);
    } else if (point.reference_delay > 0) {
      samples.at_push_out = field("p");
      const double threshold = kind.expect == Expect::rise ? thresholds.output_rise : thresholds.output_fall;
      outcome.works = cell_works(kind.expect, samples, vdd, threshold, settings.rail_fraction);
    } else {
      // a reference point works where Q crossed and ends at its rail
      outcome.reference_delay = field("d");
      if (!(outcome.reference_delay > 0))
        throw std::runtime_error("constraint point " + point.name + ": reference delay is not positive (log " + log + ")");
      samples.at_push_out = kind.expect == Expect::rise ? vdd : 0;
      outcome.works = cell_works(kind.expect, samples, vdd, 0.5, settings.rail_fraction);
    }
    outcomes.push_back(outcome);
  }
  return outcomes;
}

// ---- searches ----------------------------------------------------------------
std::vector<ConstraintModel> characterise_constraints(const Kit& kit, const std::vector<Cell>& cells,
                                                      const DeckSetup& setup, const Thresholds& thresholds,
                                                      const GridSettings& grid, const ConstraintSettings& settings,
                                                      const spice::Pool& pool, std::ostream& progress) {
  const SearchLimits limits{settings.relative, settings.absolute, settings.floor, settings.rounds, settings.short_fraction};
  const auto slews = constraint_slews(grid);
  std::vector<ConstraintModel> models;

  for (const auto& cell : cells) {
    const auto kinds = constraint_kinds(cell);
    if (kinds.empty()) continue;

    // one search per table point
    struct Search {
      std::size_t kind;
      std::size_t constrained;
      std::size_t related;
      OffsetSearch offsets;
      double reference_delay = 0;
    };
    std::vector<Search> searches;
    for (std::size_t k = 0; k < kinds.size(); ++k) {
      const auto& kind = kinds[k];
      const std::size_t related_count = kind.pulse() ? 1 : slews.size();
      for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < related_count; ++j) {
          std::string name = kind_name(kind) + " at " + kind.pin + " slew " + slew_text(slews[i]);
          if (!kind.pulse()) name += ", " + kind.related_pin + " slew " + slew_text(slews[j]);
          const double working = kind.pulse() ? thresholds.full_ramp(slews[i]) + settings.window : settings.window;
          const double failing = kind.pulse() ? settings.floor : -settings.window;
          searches.push_back({k, i, j, OffsetSearch(name, working, failing, limits)});
        }
    }

    auto point_of = [&](const Search& search, double offset, std::size_t index, const std::string& stage) {
      ConstraintPoint point;
      point.kind = &kinds[search.kind];
      point.constrained_slew = slews[search.constrained];
      point.related_slew = kinds[search.kind].pulse() ? slews[search.constrained] : slews[search.related];
      point.offset = offset;
      point.reference_delay = search.reference_delay;
      point.name = stage + "_k" + std::to_string(search.kind) + "_" + std::to_string(search.constrained) + "_" +
                   std::to_string(search.related) + "_" + std::to_string(index);
      return point;
    };

    // every search advances one round per deck
    for (std::size_t round = 0;; ++round) {
      std::vector<ConstraintPoint> points;
      std::vector<std::size_t> owner;
      const std::string stage = "r" + std::to_string(round);
      for (std::size_t s = 0; s < searches.size(); ++s) {
        const auto offsets = searches[s].offsets.offsets();
        for (std::size_t m = 0; m < offsets.size(); ++m) {
          points.push_back(point_of(searches[s], offsets[m], m, stage));
          owner.push_back(s);
        }
      }
      if (points.empty()) break;
      if (round >= settings.rounds) throw std::runtime_error(cell.name + ": constraint searches still open after " +
                                                             std::to_string(settings.rounds) + " rounds");
      const auto outcomes = run_constraint_points(kit, cell, setup, thresholds, grid.load_first, settings, points, stage, pool);
      std::map<std::size_t, std::vector<bool>> works;
      for (std::size_t p = 0; p < points.size(); ++p) {
        works[owner[p]].push_back(outcomes[p].works);
        if (round == 0) searches[owner[p]].reference_delay = outcomes[p].reference_delay;
      }
      for (auto& [s, list] : works) searches[s].offsets.record(list);
      progress << "[constraints " << setup.kit << " " << setup.corner << " " << cell.name << "] round " << round << ": "
               << points.size() << " points\n" << std::flush;
    }

    // the point 30% short of each written value
    std::vector<ConstraintPoint> short_points;
    for (std::size_t s = 0; s < searches.size(); ++s) short_points.push_back(point_of(searches[s], searches[s].offsets.short_offset(), 0, "short"));
    const auto short_outcomes =
        run_constraint_points(kit, cell, setup, thresholds, grid.load_first, settings, short_points, "short", pool);

    // tables
    for (std::size_t k = 0; k < kinds.size(); ++k) {
      const auto& kind = kinds[k];
      ConstraintModel model;
      model.cell = cell.name;
      model.pin = kind.pin;
      model.related_pin = kind.related_pin;
      model.type = kind.type;
      model.edge = kind.edge;
      model.constrained_slews = slews;
      if (!kind.pulse()) model.related_slews = slews;
      const std::size_t columns = kind.pulse() ? 1 : slews.size();
      model.values.assign(slews.size(), std::vector<double>(columns, 0.0));
      model.rounds.assign(slews.size(), std::vector<std::size_t>(columns, 0));
      for (std::size_t s = 0; s < searches.size(); ++s) {
        const Search& search = searches[s];
        if (search.kind != k) continue;
        if (!search.offsets.closed())
          progress << "  " << search.offsets.name() << ": stopped after " << search.offsets.rounds()
                   << " rounds with the bracket open\n";
        model.values[search.constrained][search.related] = search.offsets.value();
        model.rounds[search.constrained][search.related] = search.offsets.rounds();
        if (short_outcomes[s].works)
          model.short_points.push_back({search.constrained, search.related, search.offsets.value(), search.offsets.short_offset()});
      }
      models.push_back(model);
    }
  }
  return models;
}

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// sequential_check.cpp  flip-flop arcs again at a fine step
// ----------------------------------------------------------------------------
#include "characterise/sequential_check.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>
#include <tuple>

#include "characterise/refine.h"

namespace loadmodel::characterise {

namespace {

// Windows are whole picoseconds, as in the characterisation's own decks.
constexpr double window_grid = 1e-12;   // s

bool sequential_type(const std::string& type) { return type == "rising_edge" || type == "clear" || type == "preset"; }

std::string arc_label(const SequentialCheck& check) {
  return check.cell + "/" + check.related_pin + " to " + check.pin + " " + check.timing_type;
}

std::string check_name(const SequentialCheck& check) { return arc_label(check) + " " + check.table; }

double table_value(const ArcFigures& figures, const std::string& table) {
  if (table == "cell_rise") return figures.cell_rise;
  if (table == "cell_fall") return figures.cell_fall;
  if (table == "rise_transition") return figures.rise_transition;
  if (table == "fall_transition") return figures.fall_transition;
  throw std::runtime_error("the sequential bench has no table " + table);
}

using ArcKey = std::tuple<std::string, std::string, std::string, std::string>;   // cell, related pin, pin, type
ArcKey arc_key(const SequentialCheck& check) { return {check.cell, check.related_pin, check.pin, check.timing_type}; }

// the arcs of the checks, each once, in order of first appearance
std::vector<ArcKey> arc_keys(const std::vector<SequentialCheck>& checks) {
  std::vector<ArcKey> keys;
  for (const auto& check : checks)
    if (std::find(keys.begin(), keys.end(), arc_key(check)) == keys.end()) keys.push_back(arc_key(check));
  return keys;
}

}  // namespace

// ---- points ----------------------------------------------------------------
std::vector<SequentialCheck> sequential_checks(const std::vector<liberty::ArcTables>& arcs) {
  std::vector<SequentialCheck> checks;
  for (const auto& arc : arcs) {
    if (!sequential_type(arc.timing_type)) continue;
    const std::string label = arc.cell + "/" + arc.related_pin + " to " + arc.pin + " " + arc.timing_type;
    const std::vector<std::pair<std::string, const liberty::Table*>> tables = {{"cell_rise", &arc.cell_rise},
                                                                                {"cell_fall", &arc.cell_fall},
                                                                                {"rise_transition", &arc.rise_transition},
                                                                                {"fall_transition", &arc.fall_transition}};
    const liberty::Table* axes = nullptr;
    for (const auto& [name, table] : tables) {
      if (table->index_1.empty()) continue;
      try {
        table->validate();
      } catch (const std::invalid_argument& error) {
        throw std::runtime_error(label + " " + name + ": " + error.what());
      }
      if (!axes) axes = table;
      if (table->index_1 != axes->index_1 || table->index_2 != axes->index_2)
        throw std::runtime_error(label + ": " + name + " is on other axes than the arc's other tables");
    }
    if (!axes) throw std::runtime_error(label + " has no table");

    const auto& slews = axes->index_1;
    const auto& loads = axes->index_2;
    const double between_slew = 0.5 * (slews[slews.size() - 2] + slews.back());
    const double between_load = 0.5 * (loads[0] + loads[1]);
    for (const bool on_grid : {true, false})
      for (const auto& [name, table] : tables) {
        if (table->index_1.empty()) continue;
        SequentialCheck check;
        check.cell = arc.cell;
        check.pin = arc.pin;
        check.related_pin = arc.related_pin;
        check.timing_type = arc.timing_type;
        check.table = name;
        check.on_grid = on_grid;
        check.slew = on_grid ? slews.back() : between_slew;
        check.load = on_grid ? loads.front() : between_load;
        check.written = on_grid ? table->values.back().front() : table->interpolate(check.slew, check.load);
        checks.push_back(check);
      }
  }
  if (checks.empty()) throw std::runtime_error("the Liberty holds no rising_edge, clear or preset arc");
  return checks;
}

// ---- arcs ------------------------------------------------------------------
std::vector<ArcTarget> sequential_targets(const std::vector<Cell>& cells, const std::vector<SequentialCheck>& checks) {
  std::vector<ArcTarget> targets;
  for (const auto& key : arc_keys(checks)) {
    const auto& check = *std::find_if(checks.begin(), checks.end(), [&](const SequentialCheck& each) { return arc_key(each) == key; });
    const auto cell = std::find_if(cells.begin(), cells.end(), [&](const Cell& each) { return each.name == check.cell; });
    if (cell == cells.end()) throw std::runtime_error(arc_label(check) + ": the kit's cell list has no cell " + check.cell);
    const auto arc = std::find_if(cell->arcs.begin(), cell->arcs.end(), [&](const Arc& each) {
      const std::string& to = each.to.empty() ? cell->output : each.to;
      return each.from == check.related_pin && to == check.pin && each.type == check.timing_type;
    });
    if (arc == cell->arcs.end()) throw std::runtime_error(arc_label(check) + ": the kit's cell list has no such arc");
    targets.push_back({&*cell, *arc});
  }
  return targets;
}

// ---- runs ------------------------------------------------------------------
void run_sequential_checks(std::vector<SequentialCheck>& checks, const std::vector<Cell>& cells, const Kit& kit,
                           const DeckSetup& setup, const Thresholds& thresholds, const SequentialSettings& settings,
                           const spice::Pool& pool) {
  const auto targets = sequential_targets(cells, checks);
  const auto keys = arc_keys(checks);

  // one request per arc and point
  std::vector<PointRequest> requests;
  std::vector<std::size_t> request_of(checks.size());
  for (std::size_t i = 0; i < checks.size(); ++i) {
    const auto& check = checks[i];
    const std::size_t arc = std::find(keys.begin(), keys.end(), arc_key(check)) - keys.begin();
    const auto found = std::find_if(requests.begin(), requests.end(), [&](const PointRequest& request) {
      return request.arc == arc && request.slew == check.slew && request.load == check.load;
    });
    request_of[i] = found - requests.begin();
    if (found != requests.end()) continue;
    const double window = std::ceil((thresholds.full_ramp(check.slew) + settings.window) / window_grid) * window_grid;
    requests.push_back({arc, check.slew, check.load, window, settings.step});
  }

  const auto results = pool.run(nldm_jobs(setup, kit, thresholds, targets, requests, "sequential", 2));
  std::map<std::string, std::pair<spice::PointResult, std::string>> points;
  for (const auto& result : results)
    for (const auto& [point, fields] : result.points) points[point] = {fields, result.log_path.string()};

  const auto instances = arc_instances(targets);
  std::vector<ArcFigures> figures;
  for (std::size_t index = 0; index < requests.size(); ++index)
    figures.push_back(request_figures(targets, instances, requests[index].arc, index, thresholds, setup.vdd, points));
  for (std::size_t i = 0; i < checks.size(); ++i) judge_sequential_check(checks[i], figures[request_of[i]], settings);
}

// ---- judge -----------------------------------------------------------------
void judge_sequential_check(SequentialCheck& check, const ArcFigures& figures, const SequentialSettings& settings) {
  check.simulated = table_value(figures, check.table);
  if (!std::isfinite(check.simulated) || !(check.simulated > 0) || !std::isfinite(check.written))
    throw std::runtime_error(check_name(check) + ": written " + std::to_string(check.written) + " s, simulated " +
                             std::to_string(check.simulated) + " s");
  check.ratio = miss_ratio(check.simulated, check.written, settings.bound_relative, settings.bound_absolute);
}

const SequentialCheck& worst_sequential_check(const std::vector<SequentialCheck>& checks) {
  if (checks.empty()) throw std::runtime_error("the sequential bench has no check to judge");
  const SequentialCheck* worst = &checks.front();
  for (const auto& check : checks) {
    if (!std::isfinite(check.ratio)) throw std::runtime_error(check_name(check) + ": ratio is not finite");
    if (check.ratio > worst->ratio) worst = &check;
  }
  return *worst;
}

}  // namespace loadmodel::characterise

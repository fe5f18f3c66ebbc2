// ----------------------------------------------------------------------------
// disable.cpp  three_state_disable delays by the held-output current
// ----------------------------------------------------------------------------
#include "characterise/disable.h"

#include <algorithm>
#include <cmath>
#include <ostream>
#include <set>
#include <stdexcept>

#include "characterise/refine.h"
#include "spice/template.h"

namespace loadmodel::characterise {

namespace {

constexpr double edge_start = 50e-12;     // s, start of the enable pin's ramp
constexpr double least_step = 0.1e-12;    // s
constexpr std::size_t max_rounds = 10;

std::string arc_name(const ArcTarget& target) { return target.cell->name + "/" + target.arc.from; }

std::string point_name(std::size_t request, bool rise) {
  return "r" + std::to_string(request) + (rise ? "" : "s1");
}

// The held source draws current out of Z on 1 to Z, so it falls towards zero
// there and rises towards it on 0 to Z.
std::string towards_zero(bool rise) { return rise ? "rise" : "fall"; }

double ramp_step(double ramp, const DisableSettings& settings) {
  return std::clamp(ramp / 50, least_step, settings.step_max);
}

}  // namespace

double hold_level(bool rise, double vdd, const DisableSettings& settings) {
  return rise ? settings.hold_offset * vdd : (1 - settings.hold_offset) * vdd;
}

// ---- decks -----------------------------------------------------------------
std::vector<spice::Job> disable_jobs(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                     const DisableSettings& settings, const std::vector<ArcTarget>& arcs,
                                     const std::vector<DisableRequest>& requests, const std::string& stage,
                                     std::size_t parts) {
  const spice::DeckTemplate deck(setup.decks / "disable.sp");
  const std::string vdd_text = spice_number(setup.vdd);

  // instances: the 0 to Z edge, then the 1 to Z edge of each arc
  std::string instances;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const auto& target = arcs[k];
    if (target.arc.type != "three_state_disable") throw std::runtime_error(arc_name(target) + " is not a three_state_disable arc");
    for (bool rise : {true, false}) {
      const std::string id = std::to_string(k) + (rise ? "r" : "f");
      const std::map<std::string, std::string> nodes = {{target.arc.from, "in" + id}, {target.cell->output, "out" + id}};
      instances += deck.fragment("hold", {{"id", id},
                                          {"arc", arc_name(target)},
                                          {"output", target.cell->output},
                                          {"edge", rise ? "0 to Z" : "1 to Z"},
                                          {"level", spice_number(hold_level(rise, setup.vdd, settings))},
                                          {"nodes", port_nodes(kit, *target.cell, id, nodes, rise ? target.arc.rise : target.arc.fall)},
                                          {"cell", target.cell->name}});
    }
  }

  // requests of each arc, slowest last
  std::vector<std::vector<std::size_t>> queue(arcs.size());
  for (std::size_t index = 0; index < requests.size(); ++index) {
    if (requests[index].arc >= arcs.size()) throw std::runtime_error(stage + ": request for an unknown disable arc");
    queue[requests[index].arc].push_back(index);
  }
  std::size_t transients = 0;
  for (auto& list : queue) {
    std::stable_sort(list.begin(), list.end(), [&](std::size_t a, std::size_t b) { return requests[a].slew < requests[b].slew; });
    transients = std::max(transients, list.size());
  }

  std::vector<std::string> controls(parts);
  std::vector<std::vector<std::string>> ids(parts);
  for (std::size_t t = 0; t < transients; ++t) {
    std::string alters, measures;
    double stop = 0, step = 1;
    for (std::size_t k = 0; k < arcs.size(); ++k)
      for (bool rise : {true, false}) {
        const std::string id = std::to_string(k) + (rise ? "r" : "f");
        if (t >= queue[k].size()) {
          alters += deck.fragment("idle", {{"id", id}});
          continue;
        }
        const std::size_t index = queue[k][t];
        const double ramp = thresholds.full_ramp(requests[index].slew);
        const double end = edge_start + ramp + settings.window;
        stop = std::max(stop, end);
        step = std::min(step, ramp_step(ramp, settings));

        alters += deck.fragment("drive", {{"id", id},
                                          {"vdd", vdd_text},
                                          {"rise_start", spice_number(edge_start)},
                                          {"rise_end", spice_number(edge_start + ramp)}});
        const double upper = rise ? thresholds.upper_rise : thresholds.upper_fall;
        const double lower = rise ? thresholds.lower_rise : thresholds.lower_fall;
        measures += deck.fragment("measure", {{"id", id},
                                              {"rise_start", spice_number(edge_start)},
                                              {"input_rise", spice_number(setup.vdd * thresholds.input_rise)},
                                              {"fraction", spice_number(settings.current_fraction)},
                                              {"upper", spice_number(upper)},
                                              {"lower", spice_number(lower)},
                                              {"end", spice_number(end)},
                                              {"point", point_name(index, rise)},
                                              {"towards_zero", towards_zero(rise)}});
        ids[t % parts].push_back(point_name(index, rise));
      }
    stop += 2 * step;
    controls[t % parts] += alters +
                           deck.fragment("transient", {{"step", spice_number(step)}, {"stop", spice_number(stop)}}) +
                           measures + deck.fragment("cleanup", {});
  }

  return part_jobs(setup, setup.decks / "disable.sp", "disable", stage, instances, controls, ids);
}

// ---- results ---------------------------------------------------------------
DisableEdge disable_edge(bool rise, const Thresholds& thresholds, const DisableSettings& settings,
                         const spice::PointResult& fields, const std::string& point, const std::string& log) {
  auto field = [&](const char* name) {
    const auto found = fields.find(name);
    if (found == fields.end() || !std::isfinite(found->second))
      throw std::runtime_error("disable point " + point + ": no " + name + " (log " + log + ")");
    return found->second;
  };

  // The source holding Z sinks the driver's current on 1 to Z and sources it on 0 to Z.
  const double before = field("before");
  if (!(rise ? before < 0 : before > 0))
    throw std::runtime_error("disable point " + point + ": the held output draws " + spice_number(before) +
                             " A before the edge, not in the driven direction (log " + log + ")");
  if (!(std::fabs(field("after")) < settings.settle_fraction * std::fabs(before)))
    throw std::runtime_error("disable point " + point + ": the held current has not fallen below " +
                             spice_number(settings.settle_fraction) + " of its value within the window (log " + log + ")");

  DisableEdge edge;
  edge.delay = field("off") - field("input");
  edge.transition = (field("lower") - field("upper")) / thresholds.derate;
  if (!(edge.transition > 0))
    throw std::runtime_error("disable point " + point + ": the current's transition is not positive (log " + log + ")");
  return edge;
}

// ---- characterisation ------------------------------------------------------
std::vector<ArcModel> characterise_disable(const Kit& kit, const std::vector<Cell>& cells, const DeckSetup& setup,
                                           const Thresholds& thresholds, const GridSettings& grid,
                                           const DisableSettings& settings, double reference_slew,
                                           const spice::Pool& pool, std::ostream& progress) {
  std::vector<ArcTarget> arcs;
  for (const auto& cell : cells)
    for (const auto& arc : cell.arcs)
      if (arc.type == "three_state_disable") arcs.push_back({&cell, arc});
  if (arcs.empty()) return {};

  // one round of points: the 0 to Z and the 1 to Z edge of each request
  auto run_round = [&](const std::vector<DisableRequest>& requests, const std::string& stage) {
    std::vector<std::pair<DisableEdge, DisableEdge>> edges(requests.size());
    if (requests.empty()) return edges;
    const auto jobs = disable_jobs(setup, kit, thresholds, settings, arcs, requests, stage, 2);
    const auto results = pool.run(jobs, [&](std::size_t done, std::size_t planned) {
      progress << "[disable " << setup.kit << " " << setup.corner << " " << stage << "] " << done << " of " << planned
               << " points\n" << std::flush;
    });
    std::map<std::string, std::pair<spice::PointResult, std::string>> points;
    for (const auto& result : results)
      for (const auto& [point, fields] : result.points) points[point] = {fields, result.log_path.string()};
    for (std::size_t index = 0; index < requests.size(); ++index)
      for (bool rise : {true, false}) {
        const std::string point = point_name(index, rise);
        const auto found = points.find(point);
        if (found == points.end()) throw std::runtime_error("disable point " + point + " has no result");
        (rise ? edges[index].first : edges[index].second) =
            disable_edge(rise, thresholds, settings, found->second.first, point, found->second.second);
      }
    return edges;
  };

  std::vector<std::vector<double>> slews(arcs.size());
  std::vector<std::map<double, std::pair<DisableEdge, DisableEdge>>> simulated(arcs.size());
  std::vector<ArcModel> models(arcs.size());
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    for (double slew : geometric_axis(grid.slew_first, grid.slew_last, grid.points)) slews[k].push_back(round_significant(slew, 5));
    if (std::find(slews[k].begin(), slews[k].end(), reference_slew) == slews[k].end())
      throw std::runtime_error(arc_name(arcs[k]) + ": the reference slew " + spice_number(reference_slew) +
                               " s is not a starting point of the slew axis");
    models[k].cell = arcs[k].cell->name;
    models[k].from = arcs[k].arc.from;
    models[k].to = arcs[k].arc.to.empty() ? arcs[k].cell->output : arcs[k].arc.to;
    models[k].sense = arcs[k].arc.sense;
    models[k].type = arcs[k].arc.type;
  }

  // every point and every midpoint, then refinement along the slew axis
  auto midpoints = [](const std::vector<double>& axis) {
    std::vector<double> middle;
    for (std::size_t i = 0; i + 1 < axis.size(); ++i) middle.push_back(round_significant(0.5 * (axis[i] + axis[i + 1]), 6));
    return middle;
  };
  auto table_of = [&](std::size_t k, bool rise) {
    liberty::SlewTable table{slews[k], {}};
    for (double slew : slews[k]) {
      const auto& both = simulated[k].at(slew);
      table.values.push_back(rise ? both.first.delay : both.second.delay);
    }
    return table;
  };

  std::vector<bool> done(arcs.size(), false);
  for (std::size_t round = 0;; ++round) {
    if (round == max_rounds) throw std::runtime_error("disable refinement did not end within " + std::to_string(max_rounds) + " rounds");

    std::vector<DisableRequest> requests;
    for (std::size_t k = 0; k < arcs.size(); ++k) {
      if (done[k]) continue;
      std::set<double> needed(slews[k].begin(), slews[k].end());
      for (double slew : midpoints(slews[k])) needed.insert(slew);
      for (double slew : needed)
        if (!simulated[k].count(slew)) requests.push_back({k, slew});
    }
    const auto edges = run_round(requests, "r" + std::to_string(round));
    for (std::size_t index = 0; index < requests.size(); ++index) simulated[requests[index].arc][requests[index].slew] = edges[index];

    bool any_split = false;
    for (std::size_t k = 0; k < arcs.size(); ++k) {
      if (done[k]) continue;
      models[k].rounds = round + 1;
      const auto rise_table = table_of(k, true), fall_table = table_of(k, false);
      std::vector<double> ratio;
      for (double slew : midpoints(slews[k])) {
        const auto& both = simulated[k].at(slew);
        ratio.push_back(std::max(miss_ratio(both.first.delay, rise_table.interpolate(slew), grid.refine_relative, grid.refine_absolute),
                                 miss_ratio(both.second.delay, fall_table.interpolate(slew), grid.refine_relative, grid.refine_absolute)));
      }
      models[k].worst_midpoint_ratio = *std::max_element(ratio.begin(), ratio.end());
      const auto middle = midpoints(slews[k]);
      const auto splits = intervals_to_split(ratio, slews[k].size(), settings.max_points);
      for (std::size_t interval : splits) slews[k].push_back(middle[interval]);
      std::sort(slews[k].begin(), slews[k].end());
      if (splits.empty()) done[k] = true;
      else any_split = true;
    }
    if (!any_split) break;
  }

  for (std::size_t k = 0; k < arcs.size(); ++k) {
    models[k].disable_rise = table_of(k, true);
    models[k].disable_fall = table_of(k, false);
    models[k].disable_rise_transition = simulated[k].at(reference_slew).first.transition;
    models[k].disable_fall_transition = simulated[k].at(reference_slew).second.transition;
    models[k].simulated = simulated[k].size();
  }
  return models;
}

}  // namespace loadmodel::characterise

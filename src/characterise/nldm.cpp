// ----------------------------------------------------------------------------
// nldm.cpp  NLDM delay and slew tables per arc
// ----------------------------------------------------------------------------
#include "characterise/nldm.h"

#include <algorithm>
#include <cmath>
#include <ostream>
#include <set>
#include <stdexcept>

#include "characterise/refine.h"
#include "spice/template.h"

namespace loadmodel::characterise {

namespace {

constexpr double edge_start = 50e-12;        // s, first input edge
constexpr double settle_tolerance = 0.01;    // of vdd, at the end of each edge
constexpr double least_step = 0.05e-12;      // s
constexpr double least_edge = 5e-12;         // s, fastest output edge expected
constexpr std::size_t max_rounds = 10;
constexpr double sweep_window = 40e-9;       // s, after the ramp, for the first sweep loads
constexpr double sweep_step = 10e-12;        // s

using Point = std::pair<double, double>;     // slew, load
using Simulated = std::map<Point, ArcFigures>;

std::string request_id(std::size_t index) { return "r" + std::to_string(index); }

double round_significant(double value, int digits) {
  if (value == 0) return 0;
  const double scale = std::pow(10.0, digits - 1 - static_cast<int>(std::floor(std::log10(std::fabs(value)))));
  return std::round(value * scale) / scale;
}

double worst_slew(const ArcFigures& figures) { return std::max(figures.rise_transition, figures.fall_transition); }

std::string arc_name(const ArcTarget& target) { return target.cell->name + "/" + target.arc.from; }

// slope is the output slew per farad of load, from the sweep
PointRequest sized_request(std::size_t arc, double slew, double load, double slope, const Thresholds& thresholds) {
  // The ramp corners are breakpoints, so the step only has to follow the
  // output edge, which is no faster than the load term or a tenth of the ramp.
  // The window ends six load time constants after the ramp; a point that has
  // not settled by then fails its settle check.
  const double ramp = thresholds.full_ramp(slew);
  const double edge = std::max({slope * load, 0.1 * ramp, least_edge});
  PointRequest request;
  request.arc = arc;
  request.slew = slew;
  request.load = load;
  request.window = ramp + 6 * (slope * load + 30e-12) + 300e-12;
  request.step = std::max(edge / 25, least_step);
  return request;
}

}  // namespace

// ---- thresholds ------------------------------------------------------------
Thresholds Thresholds::from_header(const liberty::KitHeader& header) {
  Thresholds thresholds;
  thresholds.input_rise = header.input_threshold_pct_rise / 100;
  thresholds.input_fall = header.input_threshold_pct_fall / 100;
  thresholds.output_rise = header.output_threshold_pct_rise / 100;
  thresholds.output_fall = header.output_threshold_pct_fall / 100;
  thresholds.lower_rise = header.slew_lower_threshold_pct_rise / 100;
  thresholds.upper_rise = header.slew_upper_threshold_pct_rise / 100;
  thresholds.lower_fall = header.slew_lower_threshold_pct_fall / 100;
  thresholds.upper_fall = header.slew_upper_threshold_pct_fall / 100;
  thresholds.derate = header.slew_derate_from_library;
  if (!(thresholds.upper_rise > thresholds.lower_rise) || !(thresholds.upper_fall > thresholds.lower_fall) ||
      !(thresholds.derate > 0))
    throw std::runtime_error("kit header has slew thresholds or derate that give no ramp");
  return thresholds;
}

// The table slew times the derate is the time between the slew thresholds.
double Thresholds::full_ramp(double slew) const { return slew * derate / (upper_rise - lower_rise); }

// ---- decks -----------------------------------------------------------------
std::vector<spice::Job> nldm_jobs(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                  const std::vector<ArcTarget>& arcs, const std::vector<PointRequest>& requests,
                                  const std::string& stage, std::size_t parts) {
  const spice::DeckTemplate deck(setup.decks / "nldm.sp");
  const double vdd = setup.vdd;
  const std::string vdd_text = spice_number(vdd);

  // instances
  std::string instances;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const std::string id = std::to_string(k);
    const auto& target = arcs[k];
    const std::map<std::string, std::string> nodes = {{target.arc.from, "in" + id}, {target.cell->output, "out" + id}};
    instances += deck.fragment("arc", {{"id", id},
                                       {"arc", arc_name(target)},
                                       {"output", target.cell->output},
                                       {"nodes", port_nodes(kit, *target.cell, id, nodes, target.arc.side)},
                                       {"cell", target.cell->name}});
  }

  // requests of each arc, slowest last
  std::vector<std::vector<std::size_t>> queue(arcs.size());
  for (std::size_t index = 0; index < requests.size(); ++index) {
    if (requests[index].arc >= arcs.size()) throw std::runtime_error(stage + ": request for an unknown arc");
    queue[requests[index].arc].push_back(index);
  }
  std::size_t transients = 0;
  for (auto& list : queue) {
    std::stable_sort(list.begin(), list.end(), [&](std::size_t a, std::size_t b) {
      return std::make_pair(requests[a].slew, requests[a].load) < std::make_pair(requests[b].slew, requests[b].load);
    });
    transients = std::max(transients, list.size());
  }

  // measurement levels
  const std::map<std::string, std::string> levels = {{"input_rise", spice_number(vdd * thresholds.input_rise)},
                                                      {"input_fall", spice_number(vdd * thresholds.input_fall)},
                                                      {"output_rise", spice_number(vdd * thresholds.output_rise)},
                                                      {"output_fall", spice_number(vdd * thresholds.output_fall)},
                                                      {"lower_rise", spice_number(vdd * thresholds.lower_rise)},
                                                      {"upper_rise", spice_number(vdd * thresholds.upper_rise)},
                                                      {"lower_fall", spice_number(vdd * thresholds.lower_fall)},
                                                      {"upper_fall", spice_number(vdd * thresholds.upper_fall)}};

  std::vector<std::string> controls(parts);
  std::vector<std::vector<std::string>> ids(parts);
  for (std::size_t t = 0; t < transients; ++t) {
    std::string alters, measures;
    double stop = 0, step = 1;

    for (std::size_t k = 0; k < arcs.size(); ++k) {
      const std::string id = std::to_string(k);
      if (t >= queue[k].size()) {
        alters += deck.fragment("idle", {{"id", id}});
        continue;
      }
      const std::size_t index = queue[k][t];
      const PointRequest& request = requests[index];
      const double ramp = thresholds.full_ramp(request.slew);
      const double second = edge_start + request.window;
      const double end = second + request.window;
      stop = std::max(stop, end);
      step = std::min(step, request.step);

      // first edge: input rises; second edge: input falls
      alters += deck.fragment("drive", {{"id", id},
                                        {"load", spice_number(request.load)},
                                        {"vdd", vdd_text},
                                        {"rise_start", spice_number(edge_start)},
                                        {"rise_end", spice_number(edge_start + ramp)},
                                        {"fall_start", spice_number(second)},
                                        {"fall_end", spice_number(second + ramp)}});

      // Each sense has its own fragment, so a sense without one (non_unate) stops the deck.
      auto edges = levels;
      edges["id"] = id;
      measures += deck.fragment("measure_" + arcs[k].arc.sense, edges);
      measures += deck.fragment("result", {{"id", id},
                                           {"second", spice_number(second)},
                                           {"end", spice_number(end)},
                                           {"point", request_id(index)}});
      ids[t % parts].push_back(request_id(index));
    }

    // The last sample must lie past every settle check.
    stop += 2 * step;
    controls[t % parts] += alters +
                           deck.fragment("transient", {{"step", spice_number(step)}, {"stop", spice_number(stop)}}) +
                           measures + deck.fragment("cleanup", {});
  }

  std::vector<spice::Job> jobs;
  for (std::size_t part = 0; part < parts; ++part) {
    if (ids[part].empty()) continue;
    const std::string text = deck.deck({{"stage", stage},
                                        {"kit", setup.kit},
                                        {"corner", setup.corner},
                                        {"part", std::to_string(part)},
                                        {"library", setup.library},
                                        {"temperature", spice_number(setup.temperature)},
                                        {"vdd", vdd_text},
                                        {"instances", instances},
                                        {"points", controls[part]}});
    jobs.push_back(make_job(setup, setup.corner + "-nldm-" + stage + "-" + std::to_string(part), text, ids[part]));
  }
  return jobs;
}

// ---- results ---------------------------------------------------------------
ArcFigures point_figures(const ArcTarget& arc, const Thresholds& thresholds, double vdd,
                         const spice::PointResult& fields, const std::string& point, const std::string& log) {
  auto field = [&](const char* name) {
    const auto found = fields.find(name);
    if (found == fields.end()) throw std::runtime_error("point " + point + " of " + arc_name(arc) + ": no " + name + " (log " + log + ")");
    return found->second;
  };
  const bool positive = arc.arc.sense == "positive_unate";

  // settled at each rail
  const double first_rail = positive ? vdd : 0, second_rail = positive ? 0 : vdd;
  if (std::fabs(field("v1") - first_rail) > settle_tolerance * vdd || std::fabs(field("v2") - second_rail) > settle_tolerance * vdd)
    throw std::runtime_error("point " + point + " of " + arc_name(arc) + ": output did not settle within the window (log " + log + ")");

  ArcFigures figures;
  const double d1 = field("d1"), s1 = field("s1") / thresholds.derate;
  const double d2 = field("d2"), s2 = field("s2") / thresholds.derate;
  if (positive) figures = {d1, d2, s1, s2};
  else figures = {d2, d1, s2, s1};
  if (!(figures.rise_transition > 0) || !(figures.fall_transition > 0))
    throw std::runtime_error("point " + point + " of " + arc_name(arc) + ": transition is not positive (log " + log + ")");
  return figures;
}

// ---- characterisation ------------------------------------------------------
std::vector<ArcModel> characterise_nldm(const Kit& kit, const std::vector<Cell>& cells, const DeckSetup& setup,
                                        const liberty::KitHeader& header, const GridSettings& grid,
                                        const spice::Pool& pool, std::ostream& progress) {
  const Thresholds thresholds = Thresholds::from_header(header);
  std::vector<ArcTarget> arcs;
  for (const auto& cell : cells)
    for (const auto& arc : cell.arcs) arcs.push_back({&cell, arc});

  // run one stage and sort the figures by request
  auto run_stage = [&](const std::vector<PointRequest>& requests, const std::string& stage) {
    std::vector<ArcFigures> figures(requests.size());
    if (requests.empty()) return figures;
    const auto jobs = nldm_jobs(setup, kit, thresholds, arcs, requests, stage, 2);
    const auto results = pool.run(jobs, [&](std::size_t done, std::size_t planned) {
      progress << "[nldm " << setup.kit << " " << setup.corner << " " << stage << "] " << done << " of " << planned
               << " points\n" << std::flush;
    });
    for (const auto& result : results)
      for (const auto& [point, fields] : result.points) {
        const std::size_t index = std::stoul(point.substr(1));
        figures.at(index) = point_figures(arcs[requests[index].arc], thresholds, setup.vdd, fields, point,
                                          result.log_path.string());
      }
    return figures;
  };

  // last load: two sweep loads, then one secant step
  std::vector<PointRequest> sweep;
  for (std::size_t k = 0; k < arcs.size(); ++k)
    for (double load : grid.sweep_loads)
      sweep.push_back({k, grid.slew_last, load, thresholds.full_ramp(grid.slew_last) + sweep_window, sweep_step});
  const auto swept = run_stage(sweep, "sweep1");

  std::vector<PointRequest> secant;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const double load_a = sweep[2 * k].load, load_b = sweep[2 * k + 1].load;
    const double slew_a = worst_slew(swept[2 * k]), slew_b = worst_slew(swept[2 * k + 1]);
    if (!(slew_b > slew_a)) throw std::runtime_error(arc_name(arcs[k]) + ": output slew does not grow with load in the sweep");
    const double guess = load_b + (grid.load_slew - slew_b) * (load_b - load_a) / (slew_b - slew_a);
    if (!(guess > 4 * grid.load_first))
      throw std::runtime_error(arc_name(arcs[k]) + ": output slew reaches " + spice_number(grid.load_slew) + " s below " +
                               spice_number(4 * grid.load_first) + " F");
    const double ramp = thresholds.full_ramp(grid.slew_last);
    secant.push_back({k, grid.slew_last, guess, ramp + 8 * grid.load_slew + 500e-12, grid.load_slew / 40});
  }
  const auto secant_figures = run_stage(secant, "sweep2");

  std::vector<ArcModel> models(arcs.size());
  std::vector<double> slopes(arcs.size());
  std::vector<std::vector<double>> slews(arcs.size()), loads(arcs.size());
  std::vector<Simulated> simulated(arcs.size());
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const double load_a = sweep[2 * k].load, slew_a = worst_slew(swept[2 * k]);
    const double load_b = sweep[2 * k + 1].load, slew_b = worst_slew(swept[2 * k + 1]);
    const double load_s = secant[k].load, slew_s = worst_slew(secant_figures[k]);
    const bool a_nearer = std::fabs(load_a - load_s) < std::fabs(load_b - load_s);
    const double load_n = a_nearer ? load_a : load_b, slew_n = a_nearer ? slew_a : slew_b;
    if (!(slew_s != slew_n)) throw std::runtime_error(arc_name(arcs[k]) + ": sweep gives equal slews at two loads");
    const double last = load_s + (grid.load_slew - slew_s) * (load_s - load_n) / (slew_s - slew_n);
    if (!(last > 4 * grid.load_first)) throw std::runtime_error(arc_name(arcs[k]) + ": last load is not above the first");

    slopes[k] = (slew_s - slew_a) / (load_s - load_a);
    for (double slew : geometric_axis(grid.slew_first, grid.slew_last, grid.points)) slews[k].push_back(round_significant(slew, 5));
    for (double load : geometric_axis(grid.load_first, last, grid.points)) loads[k].push_back(round_significant(load, 5));

    models[k].cell = arcs[k].cell->name;
    models[k].from = arcs[k].arc.from;
    models[k].sense = arcs[k].arc.sense;
  }

  // grid and boundary midpoints, then refinement
  auto table_of = [](const std::vector<double>& x1, const std::vector<double>& x2, const Simulated& points,
                     double ArcFigures::*member) {
    liberty::Table table{x1, x2, {}};
    for (double slew : x1) {
      table.values.emplace_back();
      for (double load : x2) table.values.back().push_back(points.at({slew, load}).*member);
    }
    return table;
  };
  auto midpoints = [](const std::vector<double>& axis) {
    std::vector<double> middle;
    for (std::size_t i = 0; i + 1 < axis.size(); ++i) middle.push_back(round_significant(0.5 * (axis[i] + axis[i + 1]), 6));
    return middle;
  };
  double ArcFigures::*const members[] = {&ArcFigures::cell_rise, &ArcFigures::cell_fall, &ArcFigures::rise_transition,
                                          &ArcFigures::fall_transition};

  std::vector<bool> done(arcs.size(), false);
  for (std::size_t round = 0;; ++round) {
    if (round == max_rounds) throw std::runtime_error("NLDM refinement did not end within " + std::to_string(max_rounds) + " rounds");

    std::vector<PointRequest> requests;
    for (std::size_t k = 0; k < arcs.size(); ++k) {
      if (done[k]) continue;
      std::set<Point> needed;
      for (double slew : slews[k])
        for (double load : loads[k]) needed.insert({slew, load});
      for (double slew : midpoints(slews[k])) needed.insert({slew, loads[k].front()}), needed.insert({slew, loads[k].back()});
      for (double load : midpoints(loads[k])) needed.insert({slews[k].front(), load}), needed.insert({slews[k].back(), load});
      for (const auto& point : needed)
        if (!simulated[k].count(point)) requests.push_back(sized_request(k, point.first, point.second, slopes[k], thresholds));
    }
    const auto figures = run_stage(requests, "r" + std::to_string(round));
    for (std::size_t index = 0; index < requests.size(); ++index)
      simulated[requests[index].arc][{requests[index].slew, requests[index].load}] = figures[index];

    bool any_split = false;
    for (std::size_t k = 0; k < arcs.size(); ++k) {
      if (done[k]) continue;
      models[k].rounds = round + 1;

      // worst miss of each interval on the boundary lines
      std::vector<liberty::Table> tables;
      for (auto member : members) tables.push_back(table_of(slews[k], loads[k], simulated[k], member));
      auto worst_at = [&](double slew, double load) {
        double worst = 0;
        const ArcFigures& simulated_point = simulated[k].at({slew, load});
        for (std::size_t m = 0; m < 4; ++m)
          worst = std::max(worst, miss_ratio(simulated_point.*members[m], tables[m].interpolate(slew, load),
                                             grid.refine_relative, grid.refine_absolute));
        return worst;
      };
      std::vector<double> slew_ratio, load_ratio;
      for (double slew : midpoints(slews[k]))
        slew_ratio.push_back(std::max(worst_at(slew, loads[k].front()), worst_at(slew, loads[k].back())));
      for (double load : midpoints(loads[k]))
        load_ratio.push_back(std::max(worst_at(slews[k].front(), load), worst_at(slews[k].back(), load)));
      models[k].worst_midpoint_ratio = std::max(*std::max_element(slew_ratio.begin(), slew_ratio.end()),
                                                *std::max_element(load_ratio.begin(), load_ratio.end()));

      const auto slew_splits = intervals_to_split(slew_ratio, slews[k].size(), grid.max_points);
      const auto load_splits = intervals_to_split(load_ratio, loads[k].size(), grid.max_points);
      const auto slew_middle = midpoints(slews[k]), load_middle = midpoints(loads[k]);
      for (std::size_t interval : slew_splits) slews[k].push_back(slew_middle[interval]);
      for (std::size_t interval : load_splits) loads[k].push_back(load_middle[interval]);
      std::sort(slews[k].begin(), slews[k].end());
      std::sort(loads[k].begin(), loads[k].end());
      if (slew_splits.empty() && load_splits.empty()) done[k] = true;
      else any_split = true;
    }
    if (!any_split) break;
  }

  for (std::size_t k = 0; k < arcs.size(); ++k) {
    models[k].cell_rise = table_of(slews[k], loads[k], simulated[k], &ArcFigures::cell_rise);
    models[k].cell_fall = table_of(slews[k], loads[k], simulated[k], &ArcFigures::cell_fall);
    models[k].rise_transition = table_of(slews[k], loads[k], simulated[k], &ArcFigures::rise_transition);
    models[k].fall_transition = table_of(slews[k], loads[k], simulated[k], &ArcFigures::fall_transition);
    models[k].simulated = simulated[k].size();
  }
  return models;
}

}  // namespace loadmodel::characterise

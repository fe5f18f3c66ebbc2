// ----------------------------------------------------------------------------
// nldm.cpp  NLDM delay and slew tables per arc
// ----------------------------------------------------------------------------
#include "characterise/nldm.h"

#include <algorithm>
#include <cmath>
#include <ostream>
#include <set>
#include <stdexcept>
#include <tuple>

#include "characterise/refine.h"
#include "spice/template.h"

namespace loadmodel::characterise {

namespace {

constexpr double edge_start = 50e-12;        // s, first input edge
constexpr double settle_tolerance = 0.01;    // of vdd, at the end of each edge
constexpr double least_step = 0.05e-12;      // s
constexpr double least_edge = 5e-12;         // s, fastest output edge expected

// A flip-flop's outputs switch no faster than about 14 ps at the smallest
// load, and its points hold two clock cycles, so its step is at least 2 ps.
// Against a 1 ps step that moved its delays by 0.07 ps and its slews by
// 0.09 ps at the fastest points, and took a sixth less time.
constexpr double least_clocked_edge = 50e-12;   // s
constexpr std::size_t max_rounds = 10;
constexpr double sweep_window = 40e-9;       // s, after the ramp, for the first sweep loads
constexpr double sweep_step = 10e-12;        // s

// A flip-flop point starts cleared or with a level stored by a fast clock
// edge; its own edges follow these fast edges after a gap.
constexpr double fast_ramp = 50e-12;         // s
constexpr double clock_gap = 300e-12;        // s

// Windows are whole picoseconds, because second edges of two arcs that start
// 1e-17 s apart stop ngspice with a time step too small.
constexpr double window_grid = 1e-12;        // s

using Point = std::pair<double, double>;     // slew, load
using Simulated = std::map<Point, ArcFigures>;

std::string request_id(std::size_t index) { return "r" + std::to_string(index); }

double worst_slew(const ArcFigures& figures) { return std::max(figures.rise_transition, figures.fall_transition); }

std::string arc_name(const ArcTarget& target) {
  const std::string name = target.cell->name + "/" + target.arc.from;
  return target.arc.to == target.cell->output || target.arc.to.empty() ? name : name + " to " + target.arc.to;
}

// Whether the output rises on the first of the two edges of a point: the
// input's rising edge for a combinational arc, the first clock edge after
// the clear for a clocked one.
bool first_edge_rises(const ArcTarget& target) {
  if (target.arc.type == "rising_edge") {
    const Cell& cell = *target.cell;
    if (!cell.ff.present()) throw std::runtime_error(arc_name(target) + ": a clocked arc needs the cell's ff group");
    const std::string function = cell.function_of(target.arc.to);
    if (function != cell.ff.state && function != cell.ff.inverted_state)
      throw std::runtime_error(arc_name(target) + ": output function " + function + " is neither ff state");
    return function == cell.ff.state;
  }
  return target.arc.sense == "positive_unate";
}

bool reset_arc(const Arc& arc) { return arc.type == "clear" || arc.type == "preset"; }
bool sequential_arc(const Arc& arc) { return arc.type == "rising_edge" || reset_arc(arc); }

// Deck groups: gates, clocked flip-flop points, and clear and preset points,
// whose transients hold one output window where a clocked point holds two.
enum class DeckGroup { gate, clocked, reset };
DeckGroup group_of(const Arc& arc) {
  if (arc.type == "rising_edge") return DeckGroup::clocked;
  return reset_arc(arc) ? DeckGroup::reset : DeckGroup::gate;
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

// ---- point sizes -----------------------------------------------------------
PointRequest sized_request(std::size_t arc, double slew, double load, double slope, double least, bool sequential,
                           const Thresholds& thresholds) {
  // The ramp corners are breakpoints, so the step only has to follow the
  // output edge. A gate's output follows its input and is no faster than the
  // load term or a tenth of the ramp. A flip-flop's output switches at its own
  // rate whatever the slew of CLK or RESET_B, so only the load term counts.
  // The window ends six load time constants after the ramp; a point that has
  // not settled by then fails its settle check.
  const double ramp = thresholds.full_ramp(slew);
  const double edge = sequential ? std::max(slope * load, least) : std::max({slope * load, 0.1 * ramp, least});
  PointRequest request;
  request.arc = arc;
  request.slew = slew;
  request.load = load;
  request.window = std::ceil((ramp + 6 * (slope * load + 30e-12) + 300e-12) / window_grid) * window_grid;
  request.step = std::max(edge / 25, least_step);
  return request;
}

// ---- instances ---------------------------------------------------------------
std::vector<ArcInstance> arc_instances(const std::vector<ArcTarget>& arcs) {
  std::vector<ArcInstance> instances;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const Arc& arc = arcs[k].arc;
    if (arc.type == "three_state_enable") {
      instances.push_back({k, 0, arc.rise, InstanceEdges::rise});
      instances.push_back({k, 1, arc.fall, InstanceEdges::fall});
    } else if (arc.type == "combinational") {
      if (arc.sides.empty()) instances.push_back({k, 0, arc.side, InstanceEdges::both});
      for (std::size_t j = 0; j < arc.sides.size(); ++j) instances.push_back({k, j, arc.sides[j], InstanceEdges::both});
    } else if (arc.type == "rising_edge") {
      instances.push_back({k, 0, arc.side, InstanceEdges::both});
    } else if (reset_arc(arc)) {
      // an active-low clear or preset pin falls, so the sense gives the output edge
      instances.push_back({k, 0, arc.side, arc.sense == "positive_unate" ? InstanceEdges::fall : InstanceEdges::rise});
    } else {
      throw std::runtime_error(arc_name(arcs[k]) + ": a " + arc.type + " arc has no NLDM deck");
    }
  }
  return instances;
}

std::string instance_point(std::size_t request, std::size_t state) {
  return request_id(request) + (state ? "s" + std::to_string(state) : "");
}

// ---- decks -----------------------------------------------------------------
std::vector<spice::Job> nldm_jobs(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                  const std::vector<ArcTarget>& arcs, const std::vector<PointRequest>& requests,
                                  const std::string& stage, std::size_t parts) {
  const spice::DeckTemplate deck(setup.decks / "nldm.sp");
  const double vdd = setup.vdd;
  const std::string vdd_text = spice_number(vdd);
  const auto all_instances = arc_instances(arcs);
  auto instance_id = [](const ArcInstance& instance) {
    return std::to_string(instance.arc) + (instance.state ? "s" + std::to_string(instance.state) : "");
  };

  // A flip-flop's points run in decks of their own, because its transients
  // are several times longer than a gate's and a shared transient takes the
  // smallest step and the longest stop of all its instances. Its clear and
  // preset points, one output window long, are apart from its clocked ones.
  std::vector<spice::Job> jobs;
  for (const DeckGroup group : {DeckGroup::gate, DeckGroup::clocked, DeckGroup::reset}) {
    std::vector<ArcInstance> instances;
    for (const auto& instance : all_instances)
      if (group_of(arcs[instance.arc].arc) == group) instances.push_back(instance);
    if (instances.empty()) continue;

    // instances
    std::string instance_lines;
    bool held = false;
    for (const auto& instance : instances) {
      const std::string id = instance_id(instance);
      const auto& target = arcs[instance.arc];
      const Arc& arc = target.arc;
      const std::string output = arc.to.empty() ? target.cell->output : arc.to;
      std::map<std::string, std::string> nodes = {{arc.from, "in" + id}, {output, "out" + id}};
      for (const auto& other : target.cell->outputs())
        if (other != output) nodes[other] = "open" + id + "_" + other;
      if (arc.type == "rising_edge") {
        nodes[arc.data] = "data" + id;
        if (!arc.clear.empty()) nodes[arc.clear] = "clear" + id;
      } else if (reset_arc(arc)) {
        nodes[target.cell->ff.clocked_on] = "clock" + id;
      }
      std::map<std::string, std::string> values = {{"id", id},
                                                   {"arc", target.cell->name + "/" + arc.from},
                                                   {"output", output},
                                                   {"nodes", port_nodes(kit, *target.cell, id, nodes, instance.side)},
                                                   {"cell", target.cell->name}};
      if (arc.type == "rising_edge") {
        if (arc.clear.empty()) throw std::runtime_error(arc_name(target) + ": a clocked arc starts cleared and needs its clear pin");
        instance_lines += deck.fragment("clocked", values);
      } else if (reset_arc(arc)) {
        // the output is held at the rail the stored level gives until the switch opens
        values["vdd"] = vdd_text;
        values["rail"] = instance.edges == InstanceEdges::fall ? "vdd" : "vss";
        instance_lines += deck.fragment("reset", values);
        held = true;
      } else if (instance.edges == InstanceEdges::both) {
        instance_lines += deck.fragment("arc", values);
      } else {
        // an enabled output starts at the rail opposite to the one it is driven to
        const bool rise = instance.edges == InstanceEdges::rise;
        values["vdd"] = vdd_text;
        values["edge"] = rise ? "rising" : "falling";
        values["start"] = rise ? "0" : vdd_text;
        instance_lines += deck.fragment("enable", values);
      }
    }
    if (held) instance_lines += deck.fragment("hold_model", {});

    // requests of each arc of the group, slowest last
    std::vector<std::vector<std::size_t>> queue(arcs.size());
    for (std::size_t index = 0; index < requests.size(); ++index) {
      if (requests[index].arc >= arcs.size()) throw std::runtime_error(stage + ": request for an unknown arc");
      if (group_of(arcs[requests[index].arc].arc) == group) queue[requests[index].arc].push_back(index);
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

      for (const auto& instance : instances) {
        const std::string id = instance_id(instance);
        const std::size_t k = instance.arc;
        const Arc& arc = arcs[k].arc;
        const bool both = instance.edges == InstanceEdges::both;
        const bool clocked = arc.type == "rising_edge", reset = reset_arc(arc);
        if (t >= queue[k].size()) {
          if (clocked) alters += deck.fragment("idle_clocked", {{"id", id}});
          else if (reset) alters += deck.fragment("idle_reset", {{"id", id}, {"vdd", vdd_text}});
          else alters += both ? deck.fragment("idle", {{"id", id}}) : deck.fragment("idle_enable", {{"id", id}, {"vdd", vdd_text}});
          continue;
        }
        const std::size_t index = queue[k][t];
        const PointRequest& request = requests[index];
        const double ramp = thresholds.full_ramp(request.slew);
        const std::string point = instance_point(index, instance.state);
        auto edges = levels;
        edges["id"] = id;

        if (clocked) {
          // cleared, released, then two measured clock edges: D high, then low
          const double rise_start = edge_start + fast_ramp + clock_gap;
          const double second = rise_start + request.window;
          const double second_start = second + fast_ramp + clock_gap;
          const double end = second_start + request.window;
          stop = std::max(stop, end);
          step = std::min(step, request.step);
          alters += deck.fragment("drive_clocked", {{"id", id},
                                                    {"load", spice_number(request.load)},
                                                    {"vdd", vdd_text},
                                                    {"release_start", spice_number(edge_start)},
                                                    {"release_end", spice_number(edge_start + fast_ramp)},
                                                    {"rise_start", spice_number(rise_start)},
                                                    {"rise_end", spice_number(rise_start + ramp)},
                                                    {"back_start", spice_number(second)},
                                                    {"back_end", spice_number(second + fast_ramp)},
                                                    {"data_start", spice_number(second)},
                                                    {"data_end", spice_number(second + fast_ramp)},
                                                    {"second_start", spice_number(second_start)},
                                                    {"second_end", spice_number(second_start + ramp)}});
          // both measured edges are clock rises
          auto clock_edges = edges;
          clock_edges.erase("input_fall");
          measures += deck.fragment(first_edge_rises(arcs[k]) ? "measure_clock_rise_first" : "measure_clock_fall_first", clock_edges);
          measures += deck.fragment("result", {{"id", id}, {"second", spice_number(second)}, {"end", spice_number(end)}, {"point", point}});
        } else if (reset) {
          // a fast clock edge stores the level, the hold opens, then the pin falls
          const double clock_back = edge_start + fast_ramp + clock_gap;
          const double open_start = clock_back + fast_ramp + clock_gap;
          const double fall_start = open_start + fast_ramp + clock_gap;
          const double end = fall_start + request.window;
          stop = std::max(stop, end);
          step = std::min(step, request.step);
          alters += deck.fragment("drive_reset", {{"id", id},
                                                  {"load", spice_number(request.load)},
                                                  {"vdd", vdd_text},
                                                  {"clock_start", spice_number(edge_start)},
                                                  {"clock_end", spice_number(edge_start + fast_ramp)},
                                                  {"clock_back_start", spice_number(clock_back)},
                                                  {"clock_back_end", spice_number(clock_back + fast_ramp)},
                                                  {"open_start", spice_number(open_start)},
                                                  {"open_end", spice_number(open_start + fast_ramp)},
                                                  {"fall_start", spice_number(fall_start)},
                                                  {"fall_end", spice_number(fall_start + ramp)}});
          const std::string edge = instance.edges == InstanceEdges::rise ? "rise" : "fall";
          measures += deck.fragment("measure_enable_" + edge, {{"id", id},
                                                               {"input_fall", levels.at("input_fall")},
                                                               {"output_" + edge, levels.at("output_" + edge)},
                                                               {"lower_" + edge, levels.at("lower_" + edge)},
                                                               {"upper_" + edge, levels.at("upper_" + edge)}});
          measures += deck.fragment("result_reset", {{"id", id},
                                                     {"start", spice_number(fall_start)},
                                                     {"end", spice_number(end)},
                                                     {"point", point}});
        } else if (both) {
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
          measures += deck.fragment("measure_" + arc.sense, edges);
          measures += deck.fragment("result", {{"id", id}, {"second", spice_number(second)}, {"end", spice_number(end)}, {"point", point}});
        } else {
          const double end = edge_start + request.window;
          stop = std::max(stop, end);
          step = std::min(step, request.step);

          // the enable pin falls once
          alters += deck.fragment("drive_enable", {{"id", id},
                                                   {"load", spice_number(request.load)},
                                                   {"vdd", vdd_text},
                                                   {"fall_start", spice_number(edge_start)},
                                                   {"fall_end", spice_number(edge_start + ramp)}});
          const bool rise = instance.edges == InstanceEdges::rise;
          const std::string edge = rise ? "rise" : "fall";
          measures += deck.fragment("measure_enable_" + edge, {{"id", id},
                                                               {"input_fall", levels.at("input_fall")},
                                                               {"output_" + edge, levels.at("output_" + edge)},
                                                               {"lower_" + edge, levels.at("lower_" + edge)},
                                                               {"upper_" + edge, levels.at("upper_" + edge)}});
          measures += deck.fragment("result_enable", {{"id", id}, {"end", spice_number(end)}, {"point", point}});
        }
        ids[t % parts].push_back(point);
      }

      // The last sample must lie past every settle check.
      stop += 2 * step;
      controls[t % parts] += alters +
                             deck.fragment("transient", {{"step", spice_number(step)}, {"stop", spice_number(stop)}}) +
                             measures + deck.fragment("cleanup", {});
    }

    const char* kind = group == DeckGroup::gate ? "nldm" : group == DeckGroup::clocked ? "nldm-flipflop" : "nldm-reset";
    const auto group_jobs = part_jobs(setup, setup.decks / "nldm.sp", kind, stage, instance_lines, controls, ids);
    jobs.insert(jobs.end(), group_jobs.begin(), group_jobs.end());
  }
  return jobs;
}

// ---- results ---------------------------------------------------------------
ArcFigures point_figures(const ArcTarget& arc, const Thresholds& thresholds, double vdd,
                         const spice::PointResult& fields, const std::string& point, const std::string& log) {
  auto field = [&](const char* name) {
    const auto found = fields.find(name);
    if (found == fields.end() || !std::isfinite(found->second))
      throw std::runtime_error("point " + point + " of " + arc_name(arc) + ": no " + name + " (log " + log + ")");
    return found->second;
  };
  const bool positive = first_edge_rises(arc);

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

std::pair<double, double> enable_figures(const ArcTarget& arc, bool rise, const Thresholds& thresholds, double vdd,
                                         const spice::PointResult& fields, const std::string& point,
                                         const std::string& log) {
  auto field = [&](const char* name) {
    const auto found = fields.find(name);
    if (found == fields.end() || !std::isfinite(found->second))
      throw std::runtime_error("point " + point + " of " + arc_name(arc) + ": no " + name + " (log " + log + ")");
    return found->second;
  };
  if (std::fabs(field("v") - (rise ? vdd : 0)) > settle_tolerance * vdd)
    throw std::runtime_error("point " + point + " of " + arc_name(arc) + ": enabled output did not settle within the window (log " +
                             log + ")");
  const double delay = field("d"), transition = field("s") / thresholds.derate;
  if (!(transition > 0))
    throw std::runtime_error("point " + point + " of " + arc_name(arc) + ": transition is not positive (log " + log + ")");
  return {delay, transition};
}

void check_start(const ArcTarget& arc, bool rise, double vdd, const spice::PointResult& fields, const std::string& point,
                 const std::string& log) {
  const auto found = fields.find("v0");
  if (found == fields.end() || !std::isfinite(found->second))
    throw std::runtime_error("point " + point + " of " + arc_name(arc) + ": no v0 (log " + log + ")");
  if (std::fabs(found->second - (rise ? 0 : vdd)) > settle_tolerance * vdd)
    throw std::runtime_error("point " + point + " of " + arc_name(arc) + ": output not at its starting rail when the edge begins (log " +
                             log + ")");
}

ArcFigures slowest_state(const std::vector<ArcFigures>& states) {
  if (states.empty()) throw std::runtime_error("no side state to take the slowest of");
  ArcFigures slowest = states.front();
  for (const auto& state : states) {
    if (state.cell_rise > slowest.cell_rise) slowest.cell_rise = state.cell_rise, slowest.rise_transition = state.rise_transition;
    if (state.cell_fall > slowest.cell_fall) slowest.cell_fall = state.cell_fall, slowest.fall_transition = state.fall_transition;
  }
  return slowest;
}

ArcFigures request_figures(const std::vector<ArcTarget>& arcs, const std::vector<ArcInstance>& instances,
                           std::size_t arc, std::size_t request, const Thresholds& thresholds, double vdd,
                           const std::map<std::string, std::pair<spice::PointResult, std::string>>& points) {
  const ArcTarget& target = arcs.at(arc);
  std::vector<ArcFigures> states;
  ArcFigures enabled;
  std::size_t edges = 0;
  for (const auto& instance : instances) {
    if (instance.arc != arc) continue;
    const std::string point = instance_point(request, instance.state);
    const auto found = points.find(point);
    if (found == points.end()) throw std::runtime_error("point " + point + " of " + arc_name(target) + " has no result");
    const auto& [fields, log] = found->second;
    if (instance.edges == InstanceEdges::both) {
      states.push_back(point_figures(target, thresholds, vdd, fields, point, log));
    } else {
      const bool rise = instance.edges == InstanceEdges::rise;
      if (reset_arc(target.arc)) check_start(target, rise, vdd, fields, point, log);
      const auto figures = enable_figures(target, rise, thresholds, vdd, fields, point, log);
      if (rise) std::tie(enabled.cell_rise, enabled.rise_transition) = figures;
      else std::tie(enabled.cell_fall, enabled.fall_transition) = figures;
      ++edges;
    }
  }
  if (edges) {
    const std::size_t expected = target.arc.type == "three_state_enable" ? 2 : 1;
    if (edges != expected || !states.empty())
      throw std::runtime_error(arc_name(target) + ": an enable arc needs one rising and one falling state, a clear or preset arc one state");
    return enabled;
  }
  return slowest_state(states);
}

// ---- characterisation ------------------------------------------------------
std::vector<ArcModel> characterise_nldm(const Kit& kit, const std::vector<Cell>& cells, const DeckSetup& setup,
                                        const liberty::KitHeader& header, const GridSettings& grid,
                                        const spice::Pool& pool, std::ostream& progress) {
  const Thresholds thresholds = Thresholds::from_header(header);
  std::vector<ArcTarget> arcs;
  for (const auto& cell : cells)
    for (const auto& arc : cell.arcs)
      if (arc.type != "three_state_disable") arcs.push_back({&cell, arc});
  const auto instances = arc_instances(arcs);

  // run one stage and sort the figures by request
  auto run_stage = [&](const std::vector<PointRequest>& requests, const std::string& stage) {
    std::vector<ArcFigures> figures(requests.size());
    if (requests.empty()) return figures;
    const auto jobs = nldm_jobs(setup, kit, thresholds, arcs, requests, stage, 2);
    const auto results = pool.run(jobs, [&](std::size_t done, std::size_t planned) {
      progress << "[nldm " << setup.kit << " " << setup.corner << " " << stage << "] " << done << " of " << planned
               << " points\n" << std::flush;
    });
    std::map<std::string, std::pair<spice::PointResult, std::string>> points;
    for (const auto& result : results)
      for (const auto& [point, fields] : result.points) points[point] = {fields, result.log_path.string()};
    for (std::size_t index = 0; index < requests.size(); ++index)
      figures[index] = request_figures(arcs, instances, requests[index].arc, index, thresholds, setup.vdd, points);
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
    models[k].type = arcs[k].arc.type;
    models[k].to = arcs[k].arc.to.empty() ? arcs[k].cell->output : arcs[k].arc.to;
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
        if (!simulated[k].count(point)) {
          const bool sequential = sequential_arc(arcs[k].arc);
          const double least = sequential ? least_clocked_edge : least_edge;
          requests.push_back(sized_request(k, point.first, point.second, slopes[k], least, sequential, thresholds));
        }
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
    if (arcs[k].arc.type == "clear" || arcs[k].arc.type == "preset") {
      const bool rise = arcs[k].arc.sense == "negative_unate";
      (rise ? models[k].cell_fall : models[k].cell_rise) = {};
      (rise ? models[k].fall_transition : models[k].rise_transition) = {};
    }
  }
  return models;
}

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// ceff.cpp  effective capacitance iterated in ngspice
// ----------------------------------------------------------------------------
#include "nets/ceff.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <ostream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "liberty/header.h"
#include "liberty/reader.h"
#include "nets/histogram.h"
#include "rc/spef.h"
#include "reduce/subcircuit.h"
#include "spice/files.h"
#include "spice/template.h"

namespace fs = std::filesystem;

namespace loadmodel::nets {

using characterise::CeffSettings;
using characterise::Cell;
using characterise::Corner;
using characterise::Edge;
using characterise::edge_name;
using characterise::Kit;
using characterise::Thresholds;
using characterise::deck_setup;
using characterise::load_cells;
using characterise::load_kit;
using characterise::load_settings;
using characterise::make_job;
using characterise::port_nodes;
using characterise::spice_number;

namespace {

constexpr double integrator = 1e-12;     // F, a volt on it is 1 pC of charge
constexpr double fast_ramp = 50e-12;     // s, the flip-flop's first clock edge, D edge, clear release and hold opening
constexpr double clock_gap = 300e-12;    // s, between those edges and before the measured edge
constexpr double hold_closed = 1.0;      // V, control of a closed hold switch; its threshold is half this
constexpr double settle_tolerance = 0.01;   // of vdd, the output's start against its rail

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

char kind_letter(PointKind kind) {
  switch (kind) {
    case PointKind::pi: return 'p';
    case PointKind::ladder: return 'd';
    case PointKind::lumped: return 'l';
    case PointKind::full: return 'f';
  }
  return '?';
}

std::string instance_name(std::size_t case_index, PointKind kind) {
  return "k" + std::to_string(case_index) + kind_letter(kind);
}

bool is_clock(const CeffDriver& driver) { return !driver.ramp() && driver.arc.type == "rising_edge"; }

// a rising clock point whose output is cleared at the operating point
bool cleared(const CeffDriver& driver, Edge edge) {
  return is_clock(driver) && !driver.arc.clear.empty() && edge == Edge::rise;
}

// a clock point whose load is held at its starting rail until D turns
bool held(const CeffDriver& driver, Edge edge) { return is_clock(driver) && !cleared(driver, edge); }

// the input edge that gives this output edge
Edge input_edge(const CeffDriver& driver, Edge output) {
  if (is_clock(driver)) return Edge::rise;
  if (!driver.ramp() && driver.arc.sense == "negative_unate") return opposite(output);
  return output;
}

const EdgeReduction& edge_reduction(const CeffNet& net, Edge edge) {
  for (const auto& reduction : net.reduction.edges)
    if (reduction.edge == edge_name(edge)) return reduction;
  throw std::runtime_error(net.scope + ": no " + edge_name(edge) + " edge in its reduction");
}

const EdgeReduction& case_loads(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  if (case_index >= context.loads.size() || slew >= context.loads[case_index].at_slew.size())
    throw std::runtime_error("Ceff: case " + std::to_string(case_index) + " has no loads at slew " + std::to_string(slew));
  return context.loads[case_index].at_slew[slew];
}

double case_loads_late(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  case_loads(context, case_index, slew);
  const auto& late = context.loads[case_index].late;
  if (slew >= late.size()) throw std::runtime_error("Ceff: case " + std::to_string(case_index) + " has no late capacitance at slew " + std::to_string(slew));
  return late[slew];
}

const reduce::PiModel& slew_pi(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  const auto& reduction = case_loads(context, case_index, slew);
  if (!reduction.pi.accepted) {
    const CeffCase& item = context.cases.at(case_index);
    throw std::runtime_error(context.nets.at(item.net).scope + ", " + edge_name(item.edge) + " edge at " +
                             format("%g", context.settings.slews.at(slew) * 1e12) + " ps: pi rejected: " + reduction.pi.reason);
  }
  return reduction.pi.model;
}

// the ladder drives the loop and the playback where it was accepted
bool ladder_drives(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  return case_loads(context, case_index, slew).ladder.accepted;
}

const reduce::Ladder& slew_ladder(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  const auto& fit = case_loads(context, case_index, slew).ladder;
  if (!fit.accepted) throw std::runtime_error("Ceff: ladder point of case " + std::to_string(case_index) + " at slew " +
                                              std::to_string(slew) + ", where the ladder was rejected: " + fit.reason);
  return fit.model;
}

PointKind model_kind(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  return ladder_drives(context, case_index, slew) ? PointKind::ladder : PointKind::pi;
}

double net_time_constant(const CeffContext& context, const CeffCase& item) {
  const auto& net = context.nets.at(item.net);
  double capacitance = net.reduction.tree.total_capacitance();
  for (double pin : edge_reduction(net, item.edge).pin_capacitance) capacitance += pin;
  const auto& driver = context.drivers.at(item.driver);
  const double drive = driver.ramp() ? driver.series_ohms
                       : driver.cell.drive_ohms > 0 ? driver.cell.drive_ohms
                                                    : context.settings.drive_ohms;
  return (net.reduction.tree.total_resistance() + drive) * capacitance;
}

// Only the cell output's threshold crossing is measured, so a point ends a
// window after its ramp. A point that has not crossed by then fails.
struct Timing {
  double ramp = 0;     // full 0 to 100% ramp
  double start = 0;    // of the measured input edge
  double end = 0;      // last time the point needs
  double fall = 0;     // clock: end of the first cycle
  double turn = 0;     // clock: D turns and the hold opens
};

// A rising clock point with a clear starts cleared and releases it. Any other
// clock point stores the opposite level with a fast clock edge while its load
// is held at that rail, so the net needs no time to settle. D turns and the
// hold opens together, and the measured edge follows.
Timing point_timing(const CeffContext& context, const CeffCase& item, double slew) {
  const auto& settings = context.settings;
  const CeffDriver& driver = context.drivers.at(item.driver);
  const double time_constant = net_time_constant(context, item);
  Timing timing;
  timing.ramp = context.thresholds.full_ramp(slew);
  timing.start = settings.edge_start;
  if (cleared(driver, item.edge)) {
    timing.start = settings.edge_start + fast_ramp + clock_gap;
  } else if (is_clock(driver)) {
    timing.fall = settings.edge_start + fast_ramp + clock_gap;
    timing.turn = timing.fall + fast_ramp + clock_gap;
    timing.start = timing.turn + fast_ramp + clock_gap;
  }
  timing.end = timing.start + timing.ramp + settings.window_base + settings.window_factor * time_constant;
  return timing;
}

std::string wave_text(const std::vector<std::pair<double, double>>& corners) {
  std::string text;
  for (const auto& [time, level] : corners)
    text += (text.empty() ? "" : " ") + spice_number(time) + " " + spice_number(level);
  return text;
}

}  // namespace

// ---- loop ------------------------------------------------------------------
std::string status_name(LoopStatus status) {
  switch (status) {
    case LoopStatus::running: return "running";
    case LoopStatus::converged: return "converged";
    case LoopStatus::measurement_fault: return "measurement_fault";
    case LoopStatus::not_converged: return "not_converged";
  }
  return "unknown";
}

CeffLoop::CeffLoop(const CeffSettings& settings, double first_guess, double charge_model)
    : settings_(settings), charge_model_(charge_model), guesses_{first_guess} {
  if (!(first_guess > 0) || !std::isfinite(first_guess)) throw std::runtime_error("Ceff loop: first guess is not positive");
  if (!(charge_model > 0) || !std::isfinite(charge_model)) throw std::runtime_error("Ceff loop: model charge is not positive");
}

void CeffLoop::add_round(double charge, double delay) {
  if (status_ != LoopStatus::running) throw std::runtime_error("Ceff loop: a round after the loop stopped");
  if (!(charge > 0) || !std::isfinite(charge)) throw std::runtime_error("Ceff loop: round charge is not positive");
  const double current = guesses_.back();
  const double next = current * charge_model_ / charge;
  change_ = std::fabs(next - current) / next;
  guesses_.push_back(next);
  delays_.push_back(delay);

  if (change_ <= settings_.convergence_limit)
    status_ = rounds() > settings_.fault_rounds ? LoopStatus::measurement_fault : LoopStatus::converged;
  else if (rounds() >= settings_.iteration_limit)
    status_ = LoopStatus::not_converged;
}

double CeffLoop::delay() const {
  if (delays_.empty()) throw std::runtime_error("Ceff loop: no round simulated");
  return delays_.back();
}

double CeffLoop::first_delay() const {
  if (delays_.empty()) throw std::runtime_error("Ceff loop: no round simulated");
  return delays_.front();
}

double bound_ratio(double model, double reference, double relative, double absolute) {
  return std::fabs(model - reference) / std::max(relative * std::fabs(reference), absolute);
}

// ---- drivers ---------------------------------------------------------------
std::string CeffDriver::name() const {
  return ramp() ? "ramp_" + format("%g", series_ohms) + "ohm" : cell.name;
}

std::string CeffDriver::arc_name() const { return ramp() ? "ramp to out" : arc.from + " to " + cell.output; }

std::string point_name(std::size_t case_index, PointKind kind, std::size_t slew) {
  return instance_name(case_index, kind) + "s" + std::to_string(slew);
}

std::string pin_point_name(std::size_t case_index, PointKind kind, std::size_t slew, std::size_t load) {
  return point_name(case_index, kind, slew) + "j" + std::to_string(load);
}

PointId parse_point_name(const std::string& name) {
  auto garbled = [&]() { return std::runtime_error("Ceff: point name '" + name + "' is garbled"); };
  auto number = [&](std::size_t& at) {
    if (at >= name.size() || !std::isdigit(static_cast<unsigned char>(name[at]))) throw garbled();
    std::size_t value = 0;
    while (at < name.size() && std::isdigit(static_cast<unsigned char>(name[at]))) value = 10 * value + (name[at++] - '0');
    return value;
  };
  PointId id;
  std::size_t at = 1;
  if (name.empty() || name[0] != 'k') throw garbled();
  id.case_index = number(at);
  if (at >= name.size()) throw garbled();
  const char letter = name[at++];
  if (letter == 'p') id.kind = PointKind::pi;
  else if (letter == 'd') id.kind = PointKind::ladder;
  else if (letter == 'l') id.kind = PointKind::lumped;
  else if (letter == 'f') id.kind = PointKind::full;
  else throw garbled();
  if (at >= name.size() || name[at++] != 's') throw garbled();
  id.slew = number(at);
  if (at < name.size()) {
    if (name[at++] != 'j' || id.kind == PointKind::lumped) throw garbled();
    id.pin = true;
    id.load = number(at);
  }
  if (at != name.size()) throw garbled();
  return id;
}

// ---- decks -----------------------------------------------------------------
std::vector<spice::Job> ceff_jobs(const CeffContext& context, const std::vector<CeffInstance>& instances,
                                  const std::string& stage) {
  const spice::DeckTemplate deck(context.setup.decks / "ceff.sp");
  const spice::DeckTemplate tree_deck(context.setup.decks / "full_tree.sp");
  const double vdd = context.setup.vdd;
  const auto& thresholds = context.thresholds;

  // Cases are sorted by the time their points need and cut into parts of at
  // most deck_instances instances, longest first. A shared transient costs
  // about its instances times the time points of all their edges, so small
  // parts run faster than two halves despite the extra model loads.
  std::map<std::size_t, std::pair<double, std::size_t>> need;   // case: end, instances
  for (const auto& instance : instances) {
    if (instance.case_index >= context.cases.size()) throw std::runtime_error(stage + ": instance of an unknown case");
    auto& [end, count] = need[instance.case_index];
    ++count;
    for (std::size_t slew : instance.slews)
      end = std::max(end, point_timing(context, context.cases[instance.case_index], context.settings.slews.at(slew)).end);
  }
  std::vector<std::size_t> order;
  for (const auto& [case_index, value] : need) order.push_back(case_index);
  std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return need[a].first > need[b].first; });
  std::map<std::size_t, std::size_t> part_of;
  std::size_t parts = 0;
  for (std::size_t k = 0, filled = 0; k < order.size(); ++k) {
    const std::size_t count = need[order[k]].second;
    if (parts == 0 || filled + count > context.settings.deck_instances) ++parts, filled = 0;
    part_of[order[k]] = parts - 1;
    filled += count;
  }

  std::vector<std::string> netlists(parts), definitions(parts);
  std::vector<std::set<std::string>> defined(parts);
  std::vector<std::map<std::size_t, std::vector<std::string>>> pin_nodes(instances.size());   // per slew and load, empty where unmeasured
  std::vector<std::size_t> transients(parts, 0);
  std::vector<bool> holding(parts, false);
  for (std::size_t i = 0; i < instances.size(); ++i) {
    const CeffInstance& instance = instances[i];
    if (instance.kind == PointKind::lumped && instance.capacitance.size() != instance.slews.size())
      throw std::runtime_error(stage + ": lumped instance without a capacitor per point");
    const CeffCase& item = context.cases[instance.case_index];
    const CeffDriver& driver = context.drivers.at(item.driver);
    const CeffNet& net = context.nets.at(item.net);
    const std::string name = instance_name(instance.case_index, instance.kind);
    const std::size_t part = part_of[instance.case_index];
    std::string& text = netlists[part];
    transients[part] = std::max(transients[part], instance.slews.size());

    // driver
    const Edge in_edge = input_edge(driver, item.edge);
    const double in_level = is_clock(driver) ? 0.0 : (in_edge == Edge::rise ? 0.0 : vdd);
    text += deck.fragment("label", {{"text", net.scope + " " + driver.name() + " " + driver.arc_name() + " " +
                                                 edge_name(item.edge) + " " + std::string(1, kind_letter(instance.kind))}});
    text += deck.fragment("source", {{"name", name + "_in"}, {"node", name + "_in"}, {"level", spice_number(in_level)}});
    if (!driver.ramp()) {
      std::map<std::string, std::string> nodes{{driver.arc.from, name + "_in"}, {driver.cell.output, name + "_out"}};
      if (is_clock(driver)) {
        const double data_level = item.edge == Edge::rise ? 0.0 : vdd;
        text += deck.fragment("source", {{"name", name + "_d"}, {"node", name + "_d"}, {"level", spice_number(data_level)}});
        nodes[driver.arc.data] = name + "_d";
      }
      if (cleared(driver, item.edge)) {
        text += deck.fragment("source", {{"name", name + "_clear"}, {"node", name + "_clear"}, {"level", "0"}});
        nodes[driver.arc.clear] = name + "_clear";
      }
      for (const auto& other : driver.cell.other_outputs) nodes[other] = name + "_open_" + other;
      text += deck.fragment("cell", {{"name", name},
                                     {"nodes", port_nodes(context.kit, driver.cell, name, nodes, driver.arc.side)},
                                     {"cell", driver.cell.name}});
    } else {
      text += deck.fragment("series_driver", {{"name", name + "_drive"}, {"input", name + "_in"}, {"output", name + "_out"},
                                              {"ohms", spice_number(driver.series_ohms)}});
    }
    const bool charged = instance.kind != PointKind::full;
    text += deck.fragment("sense", {{"name", name + "_sense"}, {"output", name + "_out"}, {"load", name + "_load"}});
    if (charged) text += deck.fragment("charge", {{"name", name + "_sense"}, {"integrator", spice_number(integrator)}});

    // load
    const auto& tree = net.reduction.tree;
    std::vector<std::string> load_nodes;
    if (instance.kind == PointKind::pi || instance.kind == PointKind::ladder) {
      // The elements of the first slew are in the netlist, and each point
      // sets its own.
      if (instance.slews.empty()) throw std::runtime_error(stage + ": model instance without a point");
      const std::size_t first = instance.slews.front();
      if (instance.kind == PointKind::pi) {
        const auto& pi = slew_pi(context, instance.case_index, first);
        text += deck.fragment("pi", {{"name", name}, {"load", name + "_load"}, {"c1", spice_number(pi.c1)},
                                     {"r", spice_number(pi.r)}, {"c2", spice_number(pi.c2)}});
        load_nodes = {name + "_load", name + "_far"};
      } else {
        const auto& ladder = slew_ladder(context, instance.case_index, first);
        text += deck.fragment("ladder", {{"name", name}, {"load", name + "_load"}, {"c1", spice_number(ladder.c1)},
                                         {"r1", spice_number(ladder.r1)}, {"c2", spice_number(ladder.c2)},
                                         {"r2", spice_number(ladder.r2)}, {"c3", spice_number(ladder.c3)}});
        load_nodes = {name + "_load", name + "_middle", name + "_far"};
      }
      text += deck.fragment("late", {{"name", name},
                                     {"far", name + "_far"},
                                     {"extra", spice_number(case_loads_late(context, instance.case_index, first) * 1e15)},
                                     {"direction", item.edge == Edge::rise ? "1" : "-1"},
                                     {"half", spice_number(0.5 * vdd)}});

      // H'(s) of every load pin that has one, at every slew where this point
      // is the model point; they sense the cell output and load nothing.
      // Receivers at their reference value give one fit for every slew, so
      // those points share one set.
      std::vector<std::size_t> model_slews;
      for (std::size_t s : instance.slews)
        if (model_kind(context, instance.case_index, s) == instance.kind) model_slews.push_back(s);
      const bool shared = context.loads.at(instance.case_index).pin_slews.empty();
      for (std::size_t s : model_slews) {
        auto& nodes = pin_nodes[i][s];
        if (shared && s != model_slews.front()) {
          nodes = pin_nodes[i][model_slews.front()];
          continue;
        }
        const auto& reduction = case_loads(context, instance.case_index, s);
        nodes.assign(tree.loads.size(), "");
        for (std::size_t j = 0; j < tree.loads.size(); ++j) {
          const auto& fit = reduction.transfers.at(j);
          if (!fit.accepted) continue;
          const std::string subcircuit = subcircuit_name(net.reduction, j, reduction) + "_k" +
                                         std::to_string(instance.case_index) + "s" + std::to_string(s);
          if (defined[part].insert(subcircuit).second)
            definitions[part] += reduce::subcircuit_text(context.setup.decks.parent_path(), subcircuit, fit.model);
          nodes[j] = name + "_h" + std::to_string(j) + "s" + std::to_string(s);
          text += deck.fragment("far_model", {{"name", nodes[j]},
                                              {"pin", load_name(tree.loads[j])},
                                              {"drive", name + "_out"},
                                              {"far", nodes[j]},
                                              {"subcircuit", subcircuit}});
        }
      }
    } else if (instance.kind == PointKind::lumped) {
      text += deck.fragment("lumped", {{"name", name}, {"load", name + "_load"},
                                       {"capacitance", spice_number(instance.capacitance.front())}});
      load_nodes = {name + "_load"};
    } else {
      auto node = [&](std::size_t k) { return k == 0 ? name + "_load" : name + "_n" + std::to_string(k); };
      for (std::size_t k = 0; k < tree.nodes.size(); ++k) load_nodes.push_back(node(k));
      for (std::size_t k = 1; k < tree.nodes.size(); ++k)
        text += tree_deck.fragment("resistor", {{"name", name + "_r" + std::to_string(k)},
                                                {"from", node(static_cast<std::size_t>(tree.nodes[k].parent))},
                                                {"to", node(k)},
                                                {"value", spice_number(tree.nodes[k].resistance)}});
      for (std::size_t k = 0; k < tree.nodes.size(); ++k)
        if (tree.nodes[k].capacitance > 0)
          text += tree_deck.fragment("capacitor", {{"name", name + "_c" + std::to_string(k)}, {"node", node(k)},
                                                   {"value", spice_number(tree.nodes[k].capacitance)}});
      std::vector<std::string> nodes(tree.loads.size());
      for (std::size_t j = 0; j < tree.loads.size(); ++j) nodes[j] = node(static_cast<std::size_t>(tree.loads[j].node));
      for (std::size_t s : instance.slews) pin_nodes[i][s] = nodes;
      for (std::size_t j = 0; j < tree.loads.size(); ++j) {
        const auto& load = tree.loads[j];

        // a port of the design has no receiver
        if (load.instance.empty() && load.cell.empty()) continue;
        const auto receiver = std::find_if(context.cells.begin(), context.cells.end(),
                                           [&](const Cell& cell) { return cell.name == load.cell; });
        if (receiver == context.cells.end())
          throw std::runtime_error(net.scope + ": load " + load_name(load) + " is a " + load.cell + ", which config/cells does not list");
        const std::string receiver_name = name + "_x" + std::to_string(j);
        const auto& arc = receiver->first_arc_from(load.pin);
        std::map<std::string, std::string> nodes{{load.pin, node(static_cast<std::size_t>(load.node))},
                                                 {receiver->output, receiver_name + "_out"}};
        for (const auto& other : receiver->other_outputs) nodes[other] = receiver_name + "_open_" + other;
        text += tree_deck.fragment("receiver", {{"name", receiver_name},
                                                {"nodes", port_nodes(context.kit, *receiver, receiver_name, nodes, arc.side)},
                                                {"cell", receiver->name}});
      }
    }

    // Every load node is held at the starting rail. The integrator is held
    // at 0 V with them, because an output that starts at the other rail
    // drives a DC current through the sense source at the operating point,
    // and the bleed resistor would turn it into a voltage of order 1e11 V.
    if (held(driver, item.edge)) {
      holding[part] = true;
      text += deck.fragment("source", {{"name", name + "_hold"}, {"node", name + "_hold"}, {"level", spice_number(hold_closed)}});
      for (std::size_t k = 0; k < load_nodes.size(); ++k)
        text += deck.fragment("hold", {{"name", name + "_hold" + std::to_string(k)},
                                       {"node", load_nodes[k]},
                                       {"rail", item.edge == Edge::fall ? "vdd" : "vss"},
                                       {"control", name + "_hold"}});
      if (charged)
        text += deck.fragment("hold", {{"name", name + "_sense_hold"}, {"node", name + "_sense_charge"}, {"rail", "0"},
                                       {"control", name + "_hold"}});
    }
    if (charged) text += deck.fragment("save_charge", {{"input", name + "_in"}, {"output", name + "_out"}, {"sense", name + "_sense"}});
    else text += deck.fragment("save", {{"input", name + "_in"}, {"output", name + "_out"}});
    std::set<std::string> saved;
    for (const auto& [slew, nodes] : pin_nodes[i])
      for (const auto& pin : nodes)
        if (!pin.empty() && saved.insert(pin).second) text += deck.fragment("save_pin", {{"node", pin}});
    text += "\n";
  }

  // points: transient t takes point t of every instance of the part
  std::vector<std::string> controls(parts);
  std::vector<std::vector<std::string>> ids(parts);
  for (std::size_t part = 0; part < parts; ++part)
    for (std::size_t t = 0; t < transients[part]; ++t) {
      std::string& control = controls[part];
      std::string measures;
      double stop = 0, step = context.settings.step_max;
      for (std::size_t i = 0; i < instances.size(); ++i) {
        const CeffInstance& instance = instances[i];
        if (part_of[instance.case_index] != part) continue;
        const CeffCase& item = context.cases[instance.case_index];
        const CeffDriver& driver = context.drivers.at(item.driver);
        const std::string name = instance_name(instance.case_index, instance.kind);
        const Edge in_edge = input_edge(driver, item.edge);
        const double in_low = in_edge == Edge::rise ? 0.0 : vdd;
        const double in_high = vdd - in_low;
        const double data_final = item.edge == Edge::rise ? vdd : 0.0;

        // idle: sources stay at their first level
        if (t >= instance.slews.size()) {
          control += deck.fragment("wave", {{"source", name + "_in"}, {"wave", wave_text({{0, is_clock(driver) ? 0.0 : in_low}, {1, is_clock(driver) ? 0.0 : in_low}})}});
          if (is_clock(driver))
            control += deck.fragment("wave", {{"source", name + "_d"}, {"wave", wave_text({{0, vdd - data_final}, {1, vdd - data_final}})}});
          if (cleared(driver, item.edge))
            control += deck.fragment("wave", {{"source", name + "_clear"}, {"wave", wave_text({{0, 0}, {1, 0}})}});
          if (held(driver, item.edge))
            control += deck.fragment("wave", {{"source", name + "_hold"}, {"wave", wave_text({{0, hold_closed}, {1, hold_closed}})}});
          continue;
        }

        const std::size_t slew_index = instance.slews[t];
        const double slew = context.settings.slews.at(slew_index);
        const Timing timing = point_timing(context, item, slew);
        stop = std::max(stop, timing.end);
        step = std::min(step, timing.ramp / context.settings.step_fraction);

        if (cleared(driver, item.edge)) {
          const double release = context.settings.edge_start;
          control += deck.fragment("wave", {{"source", name + "_clear"},
                                            {"wave", wave_text({{0, 0}, {release, 0}, {release + fast_ramp, vdd}})}});
          control += deck.fragment("wave", {{"source", name + "_d"}, {"wave", wave_text({{0, vdd}, {1, vdd}})}});
          control += deck.fragment("wave", {{"source", name + "_in"},
                                            {"wave", wave_text({{0, 0}, {timing.start, 0}, {timing.start + timing.ramp, vdd}})}});
        } else if (is_clock(driver)) {
          const double first = context.settings.edge_start;
          control += deck.fragment("wave", {{"source", name + "_in"},
                                            {"wave", wave_text({{0, 0}, {first, 0}, {first + fast_ramp, vdd}, {timing.fall, vdd},
                                                                {timing.fall + fast_ramp, 0}, {timing.start, 0},
                                                                {timing.start + timing.ramp, vdd}})}});
          control += deck.fragment("wave", {{"source", name + "_d"},
                                            {"wave", wave_text({{0, vdd - data_final}, {timing.turn, vdd - data_final},
                                                                {timing.turn + fast_ramp, data_final}})}});
          control += deck.fragment("wave", {{"source", name + "_hold"},
                                            {"wave", wave_text({{0, hold_closed}, {timing.turn, hold_closed},
                                                                {timing.turn + fast_ramp, 0}})}});
        } else {
          control += deck.fragment("wave", {{"source", name + "_in"},
                                            {"wave", wave_text({{0, in_low}, {timing.start, in_low},
                                                                {timing.start + timing.ramp, in_high}})}});
        }
        if (instance.kind == PointKind::lumped)
          control += deck.fragment("capacitor", {{"name", name}, {"capacitance", spice_number(instance.capacitance[t])}});
        const std::string extra = spice_number(case_loads_late(context, instance.case_index, slew_index) * 1e15);
        if (instance.kind == PointKind::pi) {
          const auto& pi = slew_pi(context, instance.case_index, slew_index);
          control += deck.fragment("pi_values", {{"name", name}, {"c1", spice_number(pi.c1)}, {"r", spice_number(pi.r)},
                                                 {"c2", spice_number(pi.c2)}, {"extra", extra}});
        }
        if (instance.kind == PointKind::ladder) {
          const auto& ladder = slew_ladder(context, instance.case_index, slew_index);
          control += deck.fragment("ladder_values", {{"name", name}, {"c1", spice_number(ladder.c1)},
                                                     {"r1", spice_number(ladder.r1)}, {"c2", spice_number(ladder.c2)},
                                                     {"r2", spice_number(ladder.r2)}, {"c3", spice_number(ladder.c3)},
                                                     {"extra", extra}});
        }

        const std::string point = point_name(instance.case_index, instance.kind, slew_index);
        const double input_fraction = in_edge == Edge::rise ? thresholds.input_rise : thresholds.input_fall;
        const double output_fraction = item.edge == Edge::rise ? thresholds.output_rise : thresholds.output_fall;
        std::map<std::string, std::string> fields{{"tag", point},
                                                  {"point", point},
                                                  {"input", name + "_in"},
                                                  {"input_level", spice_number(input_fraction * vdd)},
                                                  {"input_edge", edge_name(in_edge)},
                                                  {"output", name + "_out"},
                                                  {"output_level", spice_number(output_fraction * vdd)},
                                                  {"output_edge", edge_name(item.edge)},
                                                  {"start", spice_number(timing.start)}};
        if (instance.kind == PointKind::lumped) {
          fields["sense"] = name + "_sense";
          measures += deck.fragment("measure_charge", fields);
          ids[part].push_back(point);
          continue;
        }

        // model and full points: output slew, then every load pin
        const bool rising = item.edge == Edge::rise;
        fields["slew_first"] = spice_number((rising ? thresholds.lower_rise : thresholds.upper_fall) * vdd);
        fields["slew_second"] = spice_number((rising ? thresholds.upper_rise : thresholds.lower_fall) * vdd);
        if (instance.kind == PointKind::full) {
          measures += deck.fragment("measure_delay", fields);
        } else {
          fields["sense"] = name + "_sense";
          measures += deck.fragment("measure_pi", fields);
        }
        ids[part].push_back(point);
        fields.erase("sense");
        const auto& nodes = pin_nodes[i][slew_index];
        for (std::size_t j = 0; j < nodes.size(); ++j) {
          if (nodes[j].empty()) continue;
          const std::string pin_point = pin_point_name(instance.case_index, instance.kind, slew_index, j);
          fields["tag"] = pin_point;
          fields["point"] = pin_point;
          fields["pin"] = nodes[j];
          measures += deck.fragment("measure_pin", fields);
          ids[part].push_back(pin_point);
        }
      }
      step = std::max(step, 0.05e-12);
      control += deck.fragment("transient", {{"step", spice_number(step)}, {"stop", spice_number(stop + 2 * step)}});
      control += measures + deck.fragment("clear", {});
    }

  std::vector<spice::Job> jobs;
  for (std::size_t part = 0; part < parts; ++part) {
    if (ids[part].empty()) continue;
    const std::string text = deck.deck({{"stage", stage},
                                        {"kit", context.setup.kit},
                                        {"corner", context.setup.corner},
                                        {"part", std::to_string(part)},
                                        {"library", context.setup.library},
                                        {"temperature", spice_number(context.setup.temperature)},
                                        {"vdd", spice_number(vdd)},
                                        {"instances", (holding[part] ? deck.fragment("hold_model", {{"threshold", spice_number(hold_closed / 2)}}) : std::string()) +
                                                          definitions[part] + netlists[part]},
                                        {"points", controls[part]}});
    jobs.push_back(make_job(context.setup, context.setup.corner + "-ceff-" + stage + "-" + std::to_string(part), text, ids[part]));
  }
  return jobs;
}

// ---- results ---------------------------------------------------------------
namespace {

// Fields of one RESULT point, each error naming the deck, point and log
class PointFields {
 public:
  PointFields(const spice::PointResult& fields, const std::string& point, const std::string& deck,
              const std::string& log)
      : fields_(fields), point_(point), deck_(deck), log_(log) {}

  double operator()(const char* name) const {
    const auto found = fields_.find(name);
    if (found == fields_.end()) fail(std::string("has no ") + name);
    return found->second;
  }

  [[noreturn]] void fail(const std::string& what) const {
    throw std::runtime_error(deck_ + ": point " + point_ + " " + what + " (log " + log_ + ")");
  }

  // settled at the starting rail when the measured edge begins
  void check_settled(Edge edge, double vdd) const {
    const double rail = edge == Edge::rise ? 0.0 : vdd;
    const double initial = (*this)("initial");
    if (!(std::fabs(initial - rail) <= settle_tolerance * vdd))
      fail("starts at " + format("%.4g", initial) + " V, not settled within " + format("%g", 100 * settle_tolerance) +
           "% of vdd of its " + format("%g", rail) + " V rail");
  }

 private:
  const spice::PointResult& fields_;
  const std::string& point_;
  const std::string& deck_;
  const std::string& log_;
};

}  // namespace

PointFigures point_figures(const spice::PointResult& fields, Edge edge, PointKind kind, double vdd,
                           const std::string& point, const std::string& deck, const std::string& log) {
  const PointFields field(fields, point, deck, log);
  PointFigures figures;
  figures.delay = field("delay");
  if (!std::isfinite(figures.delay)) field.fail("has no finite delay");
  field.check_settled(edge, vdd);

  if (kind != PointKind::lumped) {
    figures.slew = field("slew");
    if (!(figures.slew > 0) || !std::isfinite(figures.slew)) field.fail("has no positive output slew");
  }
  if (kind == PointKind::full) return figures;
  figures.charge = (edge == Edge::rise ? 1.0 : -1.0) * (field("charge_end") - field("charge_start")) * integrator;
  if (!(figures.charge > 0) || !std::isfinite(figures.charge))
    field.fail("delivered no charge in the direction of its " + edge_name(edge) + " edge");
  return figures;
}

PinTimes pin_times(const spice::PointResult& fields, Edge edge, double vdd, const std::string& point,
                   const std::string& deck, const std::string& log) {
  const PointFields field(fields, point, deck, log);
  PinTimes times;
  times.far_delay = field("far_delay");
  times.wire_delay = field("wire_delay");
  times.far_slew = field("far_slew");
  if (!std::isfinite(times.far_delay) || !std::isfinite(times.wire_delay)) field.fail("has no finite pin delay");
  if (!(times.far_slew > 0) || !std::isfinite(times.far_slew)) field.fail("has no positive pin slew");
  field.check_settled(edge, vdd);
  return times;
}

double PinPlayback::worst() const {
  return modelled ? std::max({far_delay_ratio, far_slew_ratio, wire_delay_ratio}) : 0.0;
}

// ---- runs ------------------------------------------------------------------
std::vector<CeffRow> run_ceff(const CeffContext& context, const spice::Pool& pool, std::ostream& progress) {
  struct StageFigures {
    std::map<std::string, PointFigures> points;
    std::map<std::string, PinTimes> pins;
  };
  const std::size_t slew_count = context.settings.slews.size();
  std::vector<std::size_t> all_slews(slew_count);
  for (std::size_t s = 0; s < slew_count; ++s) all_slews[s] = s;

  auto run_stage = [&](const std::vector<CeffInstance>& instances, const std::string& stage, std::size_t iterating) {
    const auto jobs = ceff_jobs(context, instances, stage);
    const auto results = pool.run(jobs, [&](std::size_t done, std::size_t planned) {
      progress << "[ceff " << context.setup.kit << " " << context.setup.corner << " " << stage << "] " << done << " of "
               << planned << " points, " << iterating << " nets still iterating\n" << std::flush;
    });
    StageFigures figures;
    for (const auto& result : results)
      for (const auto& [point, fields] : result.points) {
        const PointId id = parse_point_name(point);
        const Edge edge = context.cases.at(id.case_index).edge;
        if (id.pin)
          figures.pins[point] = pin_times(fields, edge, context.setup.vdd, point, result.deck_path.string(),
                                          result.log_path.string());
        else
          figures.points[point] = point_figures(fields, edge, id.kind, context.setup.vdd, point,
                                                result.deck_path.string(), result.log_path.string());
      }
    return figures;
  };
  auto figure = [](const StageFigures& figures, const std::string& point) {
    const auto found = figures.points.find(point);
    if (found == figures.points.end()) throw std::runtime_error("Ceff: no result for point " + point);
    return found->second;
  };
  auto pin_figure = [](const StageFigures& figures, const std::string& point) {
    const auto found = figures.pins.find(point);
    if (found == figures.pins.end()) throw std::runtime_error("Ceff: no result for pin point " + point);
    return found->second;
  };

  // round 0: pi, ladder, Ceff_0 and full tree
  std::vector<CeffInstance> first;
  for (std::size_t c = 0; c < context.cases.size(); ++c) {
    std::vector<double> totals;
    std::vector<std::size_t> ladder_slews;
    for (std::size_t s = 0; s < slew_count; ++s) {
      totals.push_back(slew_pi(context, c, s).c1 + slew_pi(context, c, s).c2);
      if (ladder_drives(context, c, s)) ladder_slews.push_back(s);
    }
    first.push_back({c, PointKind::pi, all_slews, {}});
    if (!ladder_slews.empty()) first.push_back({c, PointKind::ladder, ladder_slews, {}});
    first.push_back({c, PointKind::lumped, all_slews, totals});
    first.push_back({c, PointKind::full, all_slews, {}});
  }
  std::set<std::size_t> nets_open;
  for (const auto& item : context.cases) nets_open.insert(item.net);
  const auto round0 = run_stage(first, "round0", nets_open.size());

  std::vector<std::vector<CeffLoop>> loops(context.cases.size());
  std::vector<std::vector<PointFigures>> pi_point(context.cases.size()), model_point(context.cases.size()),
      full_point(context.cases.size());
  for (std::size_t c = 0; c < context.cases.size(); ++c) {
    for (std::size_t s = 0; s < slew_count; ++s) {
      const auto& pi = slew_pi(context, c, s);
      pi_point[c].push_back(figure(round0, point_name(c, PointKind::pi, s)));
      model_point[c].push_back(figure(round0, point_name(c, model_kind(context, c, s), s)));
      full_point[c].push_back(figure(round0, point_name(c, PointKind::full, s)));
      const auto lumped = figure(round0, point_name(c, PointKind::lumped, s));
      loops[c].emplace_back(context.settings, pi.c1 + pi.c2, model_point[c].back().charge);
      loops[c].back().add_round(lumped.charge, lumped.delay);
    }
  }

  // later rounds: the Ceff points still open
  for (std::size_t round = 1;; ++round) {
    std::vector<CeffInstance> open;
    nets_open.clear();
    for (std::size_t c = 0; c < context.cases.size(); ++c) {
      CeffInstance instance{c, PointKind::lumped, {}, {}};
      for (std::size_t s = 0; s < slew_count; ++s)
        if (loops[c][s].running()) instance.slews.push_back(s), instance.capacitance.push_back(loops[c][s].next_guess());
      if (!instance.slews.empty()) open.push_back(instance), nets_open.insert(context.cases[c].net);
    }
    if (open.empty()) break;
    const auto figures = run_stage(open, "round" + std::to_string(round), nets_open.size());
    for (const auto& instance : open)
      for (std::size_t s : instance.slews) {
        const auto point = figure(figures, point_name(instance.case_index, PointKind::lumped, s));
        loops[instance.case_index][s].add_round(point.charge, point.delay);
      }
  }

  std::vector<CeffRow> rows;
  for (std::size_t c = 0; c < context.cases.size(); ++c) {
    const CeffCase& item = context.cases[c];
    const CeffNet& net = context.nets.at(item.net);
    const CeffDriver& driver = context.drivers.at(item.driver);
    for (std::size_t s = 0; s < slew_count; ++s) {
      const CeffLoop& loop = loops[c][s];
      CeffRow row;
      row.net = net.scope;
      row.shape = net.shape;
      row.driver = driver.name();
      row.arc = driver.arc_name();
      row.edge = edge_name(item.edge);
      row.slew = context.settings.slews[s];
      row.pi = slew_pi(context, c, s);
      const auto& ladder = case_loads(context, c, s).ladder;
      row.ladder_drives = ladder.accepted;
      row.ladder = ladder.accepted ? ladder.model : reduce::Ladder{};
      row.model = ladder.accepted ? "ladder" : "pi: " + ladder.reason;
      row.lumped_delay = loop.first_delay();
      row.pi_delay = pi_point[c][s].delay;
      row.ladder_delay = ladder.accepted ? model_point[c][s].delay : 0.0;
      row.charge_pi = pi_point[c][s].charge;
      row.charge_model = loop.charge_model();
      row.ceff = loop.ceff();
      row.iterations = loop.rounds();
      row.final_change = loop.final_change();
      row.limit = context.settings.convergence_limit;
      row.ceff_delay = loop.delay();
      row.full_delay = full_point[c][s].delay;
      auto ratio = [&](double model, double full) {
        return bound_ratio(model, full, context.settings.bound_relative, context.settings.bound_absolute);
      };
      row.ratio = ratio(row.ceff_delay, row.full_delay);
      row.pi_ratio = ratio(row.pi_delay, row.full_delay);
      row.model_ratio = ratio(model_point[c][s].delay, row.full_delay);
      row.status = loop.status();
      row.driver_slew = model_point[c][s].slew;
      row.full_driver_slew = full_point[c][s].slew;

      // far end of every load pin
      const auto& reduction = case_loads(context, c, s);
      for (std::size_t j = 0; j < net.reduction.tree.loads.size(); ++j) {
        PinPlayback pin;
        pin.pin = load_name(net.reduction.tree.loads[j]);
        pin.full = pin_figure(round0, pin_point_name(c, PointKind::full, s, j));
        const auto& fit = reduction.transfers.at(j);
        pin.modelled = fit.accepted;
        if (!fit.accepted) {
          pin.reason = fit.reason();
        } else {
          pin.model = pin_figure(round0, pin_point_name(c, model_kind(context, c, s), s, j));
          pin.far_delay_ratio = ratio(pin.model.far_delay, pin.full.far_delay);
          pin.far_slew_ratio = ratio(pin.model.far_slew, pin.full.far_slew);
          pin.wire_delay_ratio = ratio(pin.model.wire_delay, pin.full.wire_delay);
        }
        row.pins.push_back(pin);
      }
      rows.push_back(row);
    }
  }
  return rows;
}

// ---- receiver loads --------------------------------------------------------
void set_reference_loads(CeffContext& context, const std::string& source) {
  context.loads.clear();
  for (const auto& item : context.cases) {
    CaseLoads loads;
    loads.at_slew.assign(context.settings.slews.size(), edge_reduction(context.nets.at(item.net), item.edge));
    loads.late.assign(context.settings.slews.size(), 0.0);
    loads.source = source;
    context.loads.push_back(std::move(loads));
  }
}

namespace {

// receivers' second part less their first, summed
double late_extra(const std::vector<double>& early, const std::vector<double>& late) {
  double extra = 0;
  for (std::size_t j = 0; j < early.size(); ++j) extra += late.at(j) - early[j];
  return extra;
}

CaseLoads estimate_loads(const CeffContext& context, const CeffCase& item,
                         const std::vector<liberty::PinCapacitanceEntry>& written,
                         const std::vector<liberty::TransitionArc>& transitions, const std::string& liberty_name,
                         double reference_slew) {
  const CeffNet& net = context.nets.at(item.net);
  const CeffDriver& driver = context.drivers.at(item.driver);
  const EdgeReduction& reference = edge_reduction(net, item.edge);
  const auto& tree = net.reduction.tree;
  CaseLoads loads;
  const auto arc = std::find_if(transitions.begin(), transitions.end(), [&](const liberty::TransitionArc& each) {
    return !driver.ramp() && each.cell == driver.cell.name && each.related_pin == driver.arc.from;
  });
  const std::vector<double> at_reference(tree.loads.size(), reference_slew);
  const double reference_extra = late_extra(reference.pin_capacitance,
                                            characterise::load_late_capacitances_at(tree, written, item.edge, at_reference,
                                                                                    liberty_name));
  if (arc == transitions.end()) {
    loads.source = "reference value, " + driver.name() + " has no arc from " + (driver.ramp() ? std::string("its ramp") : driver.arc.from) +
                   " in " + liberty_name;
    loads.at_slew.assign(context.settings.slews.size(), reference);
    loads.late.assign(context.settings.slews.size(), reference_extra);
    return loads;
  }

  // The slew lookup takes each receiver at the mean of its two parts, which
  // share the 20% to 80% window about equally.
  loads.source = "at the slew expected at each pin";
  const auto& table = item.edge == Edge::rise ? arc->rise_transition : arc->fall_transition;
  const double total = reference.moments.y1 + 0.5 * reference_extra;
  std::vector<double> elmore;
  for (const auto& load : reference.moments.loads) elmore.push_back(-load.m1);
  const double factor = characterise::pole_slew_factor(context.thresholds, item.edge);
  for (double slew : context.settings.slews) {
    const double driver_slew = table.interpolate(slew, total);
    const auto pin_slews = characterise::expected_pin_slews(driver_slew, elmore, factor);
    const auto capacitance = characterise::load_pin_capacitances_at(tree, written, item.edge, pin_slews, liberty_name);
    loads.at_slew.push_back(reduce_edge(tree, edge_name(item.edge), capacitance));
    loads.late.push_back(late_extra(capacitance, characterise::load_late_capacitances_at(tree, written, item.edge,
                                                                                          pin_slews, liberty_name)));
    loads.pin_slews.push_back(pin_slews);
  }
  return loads;
}

}  // namespace

void set_case_loads(CeffContext& context, const fs::path& lib, double reference_slew) {
  const auto written = liberty::read_pin_capacitances(lib);
  const auto transitions = liberty::read_transition_arcs(lib);
  context.loads.clear();
  for (const auto& item : context.cases)
    context.loads.push_back(estimate_loads(context, item, written, transitions, lib.string(), reference_slew));
}

// ---- context ---------------------------------------------------------------
CeffContext ceff_context(const CeffOptions& options) {
  CeffContext context;
  context.kit = load_kit(options.root, options.kit);
  const Kit& kit = context.kit;
  const Corner& corner = kit.corner(options.corner);
  context.setup = deck_setup(options.root, kit, corner);
  context.thresholds = Thresholds::from_header(liberty::read_kit_header(kit.liberty_files));
  context.settings = load_settings(options.root).ceff;
  context.cells = load_cells(options.root, kit);

  // nets, with the written Liberty's pin capacitance per edge
  const fs::path lib = options.lib.empty() ? options.root / "liberty" / kit.name / (corner.name + ".lib") : options.lib;
  const auto written = liberty::read_pin_capacitances(lib);
  const PinSource pins{&written, lib.string()};
  for (const auto& file : spef_files(options.paths)) {
    const auto spef = rc::read_spef(file);
    if (spef.nets.size() != 1) throw std::runtime_error(file.string() + " holds " + std::to_string(spef.nets.size()) + " nets, not one");
    const auto tree = rc::build_tree(spef.nets.front(), spef.delimiter, file.string());
    CeffNet net;
    const std::string stem = file.stem().string();
    net.scope = net_scope(file, kit.name);
    const auto underscore = stem.find_last_of('_');
    net.shape = underscore != std::string::npos && stem.find_first_not_of("0123456789", underscore + 1) == std::string::npos
                    ? stem.substr(0, underscore)
                    : stem;
    net.reduction = reduce_net(tree, file.string(), net.scope, pins);
    for (const auto& edge : net.reduction.edges)
      if (!edge.pi.accepted) throw std::runtime_error(file.string() + ", " + edge.edge + " edge: pi rejected: " + edge.pi.reason);
    context.nets.push_back(std::move(net));
  }

  // driver arcs
  const std::set<std::string> asked(options.drivers.begin(), options.drivers.end());
  std::set<std::string> found;
  for (const auto& cell : context.cells) {
    if (cell.role != "driver" || (!asked.empty() && !asked.count(cell.name))) continue;
    found.insert(cell.name);
    context.drivers.push_back({cell, cell.data_arc(), 0});
  }
  for (const auto& name : asked)
    if (!found.count(name)) throw std::runtime_error("kit " + kit.name + " has no driver " + name);
  if (context.drivers.empty()) throw std::runtime_error("kit " + kit.name + ": no driver arcs to run");

  for (std::size_t n = 0; n < context.nets.size(); ++n)
    for (std::size_t d = 0; d < context.drivers.size(); ++d)
      for (Edge edge : {Edge::rise, Edge::fall}) context.cases.push_back({n, d, edge});

  set_case_loads(context, lib, load_settings(options.root).pincap.reference_slew);
  return context;
}

// ---- lists and worst -------------------------------------------------------
std::string row_key(const CeffRow& row);

std::string miss_trace(const CeffRow& row) {
  auto offset = [&](double delay) { return format("%+.1f%%", 100 * (delay - row.full_delay) / row.full_delay); };
  const std::string point = row.ladder_drives ? "ladder" : "pi";
  const double model_delay = row.ladder_drives ? row.ladder_delay : row.pi_delay;
  std::string text = "Ceff " + format("%.1f", row.ceff_delay * 1e12) + " ps, full tree " +
                     format("%.1f", row.full_delay * 1e12) + " ps; the " + point + " point itself is " +
                     offset(model_delay) + " off (ratio " + format("%.3f", row.model_ratio) + ")";
  if (row.ladder_drives) text += ", the pi point " + offset(row.pi_delay);
  return text + (row.model_ratio > 1.0 ? ", traced to the reduced model" : ", traced to Ceff");
}

std::vector<ListedPin> left_out(const std::vector<CeffRow>& rows) {
  std::vector<ListedPin> listed;
  for (const auto& row : rows) {
    if (row.written()) continue;
    ListedPin pin;
    pin.key = row_key(row);
    if (row.status == LoopStatus::not_converged)
      pin.reason = "not converged after " + std::to_string(row.iterations) + " rounds, last change " + format("%.3g", row.final_change);
    else if (row.status == LoopStatus::measurement_fault)
      pin.reason = "measurement fault: converged only after " + std::to_string(row.iterations) + " rounds";
    else
      pin.reason = "driver delay ratio " + format("%.3f", row.ratio) + ": " + miss_trace(row);
    listed.push_back(pin);
  }
  return listed;
}

Worst worst_ratio(const std::vector<CeffRow>& rows) { return worst_of(rows, &CeffRow::ratio); }

Worst worst_of(const std::vector<CeffRow>& rows, double CeffRow::*ratio) {
  Worst worst;
  for (std::size_t i = 0; i < rows.size(); ++i)
    if (rows[i].*ratio > worst.ratio) worst = {rows[i].*ratio, i};
  return worst;
}

std::string row_key(const CeffRow& row) {
  return ceff_prefix + row.net + ":" + row.driver + ":" + row.edge + ":" + format("%g", row.slew * 1e12) + "ps";
}

std::string far_end_key(const CeffRow& row, const PinPlayback& pin) {
  return far_end_prefix + row.net + ":" + row.driver + ":" + row.edge + ":" + format("%g", row.slew * 1e12) + "ps:" + pin.pin;
}

std::vector<ListedPin> far_end_left_out(const std::vector<CeffRow>& rows) {
  std::vector<ListedPin> listed;
  for (const auto& row : rows)
    for (const auto& pin : row.pins)
      if (pin.modelled && pin.worst() > 1.0)
        listed.push_back({far_end_key(row, pin), "far delay ratio " + format("%.3f", pin.far_delay_ratio) +
                                                     ", far slew ratio " + format("%.3f", pin.far_slew_ratio) +
                                                     ", wire delay ratio " + format("%.3f", pin.wire_delay_ratio)});
  return listed;
}

BenchFigures bench_figures(const std::vector<CeffRow>& rows, const std::set<std::string>& pending_keys,
                           const std::set<std::string>& far_end_keys) {
  BenchFigures figures;
  for (std::size_t i = 0; i < rows.size(); ++i) {
    // far end, on its own list
    for (std::size_t k = 0; k < rows[i].pins.size(); ++k) {
      const auto& pin = rows[i].pins[k];
      if (!pin.modelled) {
        ++figures.pins_without_model;
        continue;
      }
      if (far_end_keys.count(far_end_key(rows[i], pin))) {
        ++figures.pins_excused;
        continue;
      }
      if (pin.far_delay_ratio > figures.far_delay.ratio) figures.far_delay = {pin.far_delay_ratio, i, k};
      if (pin.far_slew_ratio > figures.far_slew.ratio) figures.far_slew = {pin.far_slew_ratio, i, k};
      if (pin.wire_delay_ratio > figures.wire_delay.ratio) figures.wire_delay = {pin.wire_delay_ratio, i, k};
    }

    // driver delay
    if (pending_keys.count(row_key(rows[i]))) {
      ++figures.excused;
      continue;
    }
    if (rows[i].ratio > figures.worst.ratio) figures.worst = {rows[i].ratio, i};
    if (rows[i].status == LoopStatus::not_converged) ++figures.unconverged;
    if (rows[i].status == LoopStatus::measurement_fault) ++figures.measurement_faults;
  }
  return figures;
}

// ---- report ----------------------------------------------------------------
namespace {

// quoted where the text holds a comma or a quote
std::string csv_field(const std::string& text) {
  if (text.find_first_of(",\"\n") == std::string::npos) return text;
  std::string quoted = "\"";
  for (char c : text) quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
  return quoted + "\"";
}

int net_width(const std::vector<CeffRow>& rows) {
  std::size_t width = 3;
  for (const auto& row : rows) width = std::max(width, row.net.size());
  return static_cast<int>(width + 2);
}

}  // namespace

void print_ceff_table(const std::vector<CeffRow>& rows, std::ostream& out) {
  const int width = net_width(rows);
  out << std::left << std::setw(width) << "net" << std::setw(26) << "driver" << std::setw(11) << "arc" << std::setw(5)
      << "edge" << std::right << std::setw(6) << "slew" << std::setw(9) << "C1" << std::setw(9) << "R" << std::setw(9)
      << "C2" << std::setw(10) << "C1+C2 d" << std::setw(10) << "pi d" << std::setw(10) << "ladder d" << std::setw(9)
      << "Ceff" << std::setw(4) << "it" << std::setw(10) << "change" << std::setw(8) << "limit" << std::setw(10) << "Ceff d"
      << std::setw(10) << "full d" << std::setw(8) << "ratio" << "  model   status\n";
  std::set<std::string> stand_ins;
  for (const auto& row : rows) {
    out << std::left << std::setw(width) << row.net << std::setw(26) << row.driver << std::setw(11) << row.arc << std::setw(5)
        << row.edge << std::right << std::setw(6) << format("%g", row.slew * 1e12) << std::setw(9)
        << format("%.3f", row.pi.c1 * 1e15) << std::setw(9) << format("%.1f", row.pi.r) << std::setw(9)
        << format("%.3f", row.pi.c2 * 1e15) << std::setw(10) << format("%.3f", row.lumped_delay * 1e12) << std::setw(10)
        << format("%.3f", row.pi_delay * 1e12) << std::setw(10)
        << (row.ladder_drives ? format("%.3f", row.ladder_delay * 1e12) : std::string("-")) << std::setw(9)
        << format("%.3f", row.ceff * 1e15) << std::setw(4) << row.iterations << std::setw(10)
        << format("%.2e", row.final_change) << std::setw(8) << format("%g", row.limit) << std::setw(10)
        << format("%.3f", row.ceff_delay * 1e12) << std::setw(10) << format("%.3f", row.full_delay * 1e12) << std::setw(8)
        << format("%.3f", row.ratio) << "  " << std::left << std::setw(8) << (row.ladder_drives ? "ladder" : "pi")
        << status_name(row.status) << "\n";
    if (!row.ladder_drives) stand_ins.insert(row.net + " " + row.edge + " at " + format("%g", row.slew * 1e12) + " ps: " + row.model);
  }
  out << "(C1, C2, Ceff in fF, R in ohm, slew and delays in ps; the model point, ladder or pi, gives Q_model;\n"
         " ratio |Ceff d - full d| / max(0.05 full d, 2 ps))\n";
  for (const auto& line : stand_ins) out << "pi in place of the ladder, " << line << "\n";
}

void print_playback_table(const std::vector<CeffRow>& rows, std::ostream& out) {
  const int width = net_width(rows);
  out << std::left << std::setw(width) << "net" << std::setw(26) << "driver" << std::setw(5) << "edge" << std::right
      << std::setw(6) << "slew" << "  " << std::left << std::setw(14) << "pin" << std::right << std::setw(10) << "drv slew"
      << std::setw(10) << "full" << std::setw(10) << "far d" << std::setw(10) << "full" << std::setw(10) << "far s"
      << std::setw(10) << "full" << std::setw(10) << "wire d" << std::setw(10) << "full" << std::setw(8) << "d ratio"
      << std::setw(8) << "s ratio" << std::setw(8) << "w ratio" << "\n";
  for (const auto& row : rows)
    for (const auto& pin : row.pins) {
      out << std::left << std::setw(width) << row.net << std::setw(26) << row.driver << std::setw(5) << row.edge << std::right
          << std::setw(6) << format("%g", row.slew * 1e12) << "  " << std::left << std::setw(14) << pin.pin << std::right
          << std::setw(10) << format("%.3f", row.driver_slew * 1e12) << std::setw(10)
          << format("%.3f", row.full_driver_slew * 1e12);
      auto pair = [&](double model, double full) {
        out << std::setw(10) << (pin.modelled ? format("%.3f", model * 1e12) : std::string("-")) << std::setw(10)
            << format("%.3f", full * 1e12);
      };
      pair(pin.model.far_delay, pin.full.far_delay);
      pair(pin.model.far_slew, pin.full.far_slew);
      pair(pin.model.wire_delay, pin.full.wire_delay);
      if (pin.modelled)
        out << std::setw(8) << format("%.3f", pin.far_delay_ratio) << std::setw(8) << format("%.3f", pin.far_slew_ratio)
            << std::setw(8) << format("%.3f", pin.wire_delay_ratio) << "\n";
      else
        out << "  no H'(s): " << pin.reason << "\n";
    }
  out << "(slews and delays in ps; drv slew and its full are the cell output's slew at the model point and in\n"
         " the full tree, with no bound; each ratio is |model and H'(s) - full tree| / max(0.05 full tree, 2 ps))\n";
}

void write_ceff_csv(const std::vector<CeffRow>& rows, const std::string& kit, const std::string& corner,
                    const fs::path& file) {
  std::ostringstream text;
  text << "kit,corner,net,shape,driver,arc,edge,slew_ps,c1_ff,r_ohm,c2_ff,lumped_delay_ps,pi_delay_ps,ladder_delay_ps,model,"
          "ceff_ff,iterations,"
          "final_change,limit,ceff_delay_ps,full_delay_ps,ratio,status,pin,far_delay_ps,full_far_delay_ps,far_slew_ps,"
          "full_far_slew_ps,wire_delay_ps,full_wire_delay_ps,driver_slew_ps,full_driver_slew_ps\n";
  auto ps = [](double value) { return format("%.6g", value * 1e12); };
  for (const auto& row : rows) {
    std::ostringstream head;
    head << kit << "," << corner << "," << row.net << "," << row.shape << "," << row.driver << "," << row.arc << ","
         << row.edge << "," << format("%g", row.slew * 1e12) << "," << format("%.6g", row.pi.c1 * 1e15) << ","
         << format("%.6g", row.pi.r) << "," << format("%.6g", row.pi.c2 * 1e15) << "," << ps(row.lumped_delay) << ","
         << ps(row.pi_delay) << "," << (row.ladder_drives ? ps(row.ladder_delay) : std::string()) << ","
         << csv_field(row.model) << "," << format("%.6g", row.ceff * 1e15) << "," << row.iterations << ","
         << format("%.6g", row.final_change) << "," << format("%g", row.limit) << "," << ps(row.ceff_delay) << ","
         << ps(row.full_delay) << "," << format("%.6g", row.ratio) << "," << status_name(row.status) << ",";

    // one line per load pin; a pin with no H'(s) leaves its model columns empty
    const std::string slews = ps(row.driver_slew) + "," + ps(row.full_driver_slew) + "\n";
    if (row.pins.empty()) text << head.str() << ",,,,,,," << slews;
    for (const auto& pin : row.pins) {
      auto model = [&](double value) { return pin.modelled ? ps(value) : std::string(); };
      text << head.str() << pin.pin << "," << model(pin.model.far_delay) << "," << ps(pin.full.far_delay) << ","
           << model(pin.model.far_slew) << "," << ps(pin.full.far_slew) << "," << model(pin.model.wire_delay) << ","
           << ps(pin.full.wire_delay) << "," << slews;
    }
  }
  if (file.has_parent_path()) fs::create_directories(file.parent_path());
  spice::write_text(file, text.str());
}

void write_ceff_stage(const std::vector<CeffRow>& rows, const std::string& kit, const std::string& corner,
                      const std::string& command, const fs::path& file) {
  toml::table table{{"kit", kit}, {"corner", corner}};
  toml::array list;
  for (const auto& row : rows) {
    if (!row.written()) continue;
    list.push_back(toml::table{{"net", row.net},
                               {"shape", row.shape},
                               {"driver", row.driver},
                               {"arc", row.arc},
                               {"edge", row.edge},
                               {"slew", row.slew},
                               {"c1", row.pi.c1},
                               {"r", row.pi.r},
                               {"c2", row.pi.c2},
                               {"model", row.ladder_drives ? std::string("ladder") : std::string("pi")},
                               {"ladder", row.ladder_drives ? toml::array{row.ladder.c1, row.ladder.r1, row.ladder.c2,
                                                                          row.ladder.r2, row.ladder.c3}
                                                            : toml::array{}},
                               {"ceff", row.ceff},
                               {"iterations", static_cast<int64_t>(row.iterations)},
                               {"final_change", row.final_change},
                               {"limit", row.limit},
                               {"lumped_delay", row.lumped_delay},
                               {"pi_delay", row.pi_delay},
                               {"ladder_delay", row.ladder_delay},
                               {"ceff_delay", row.ceff_delay},
                               {"full_delay", row.full_delay},
                               {"ratio", row.ratio}});
  }
  table.insert("ceff", list);
  std::ostringstream text;
  text << "# Generated by " << command << "\n"
       << "# Ceff per net, driver arc, output edge and input slew; F, ohm and s. The\n"
       << "# ladder is C1, R1, C2, R2, C3, empty where the pi gave Q_model. Rows that\n"
       << "# missed the bound or did not converge are not written.\n"
       << table << "\n";
  fs::create_directories(file.parent_path());
  spice::write_text(file, text.str());
}

// ---- command ---------------------------------------------------------------
int run_ceff_command(const CeffOptions& options, std::ostream& out, bool bench) {
  const CeffContext context = ceff_context(options);
  out << "ceff " << options.kit << " " << options.corner << ": " << context.nets.size() << " nets, "
      << context.drivers.size() << " driver arcs, " << context.settings.slews.size() << " slews, "
      << context.cases.size() * context.settings.slews.size() << " loops\n";
  for (std::size_t d = 0; d < context.drivers.size(); ++d) {
    std::string source;
    std::vector<double> slews;
    for (std::size_t c = 0; c < context.cases.size(); ++c) {
      if (context.cases[c].driver != d) continue;
      source = context.loads.at(c).source;
      for (const auto& each : context.loads.at(c).pin_slews) slews.insert(slews.end(), each.begin(), each.end());
    }
    out << "  " << context.drivers[d].name() << " " << context.drivers[d].arc_name() << ": pin capacitance " << source;
    if (!slews.empty()) {
      std::sort(slews.begin(), slews.end());
      out << ", expected pin slews " << format("%.1f", slews.front() * 1e12) << " ps to "
          << format("%.1f", slews.back() * 1e12) << " ps, median " << format("%.1f", slews[slews.size() / 2] * 1e12) << " ps";
    }
    out << "\n";
  }
  out << std::flush;
  const spice::Pool pool(options.run);
  const auto rows = run_ceff(context, pool, out);

  out << "\n";
  print_ceff_table(rows, out);
  out << "\n";
  print_playback_table(rows, out);
  if (!options.csv.empty()) write_ceff_csv(rows, options.kit, options.corner, options.csv);
  if (!options.stage.empty()) write_ceff_stage(rows, options.kit, options.corner, options.command, options.stage / "ceff.toml");

  // left out, by name
  const auto listed = left_out(rows);
  out << "\nrows left out of ceff.toml:";
  for (const auto& pin : listed) out << "\n  " << pin.key << "  " << pin.reason;
  out << (listed.empty() ? " none\n" : "\n");
  const auto far_listed = far_end_left_out(rows);
  out << "load pins whose far end misses the bound:";
  for (const auto& pin : far_listed) out << "\n  " << pin.key << "  " << pin.reason;
  out << (far_listed.empty() ? " none\n" : "\n");
  std::vector<ListedPin> missing;
  std::vector<std::string> scopes;
  for (const auto& net : context.nets) {
    scopes.push_back(net.scope);
    for (auto& pin : missing_models(net.reduction)) missing.push_back(std::move(pin));
  }
  out << "load pins with no H'(s), not measured:";
  for (const auto& pin : missing) out << "\n  " << pin.key << "  " << pin.reason;
  out << (missing.empty() ? " none\n" : "\n");

  const std::string pending_text = options.pending.empty() ? std::string() : spice::read_text(options.pending);
  const auto all = worst_ratio(rows);
  if (all.ratio < 0) throw std::runtime_error("Ceff: no row has a ratio");
  const auto figures = bench_figures(rows, pending_keys(ceff_prefix, pending_text), pending_keys(far_end_prefix, pending_text));
  out << "worst driver delay over every row: " << rows[all.row].net << " " << rows[all.row].driver << " "
      << rows[all.row].edge << " " << format("%g", rows[all.row].slew * 1e12) << " ps, ratio " << format("%.4f", all.ratio)
      << "\n";
  for (const auto& [name, worst] : {std::pair<const char*, Worst>{"model point (ladder, or pi where it stands in)",
                                                                  worst_of(rows, &CeffRow::model_ratio)},
                                    {"pi point", worst_of(rows, &CeffRow::pi_ratio)}}) {
    const auto& at = rows[worst.row];
    out << "worst " << name << " against the full tree: " << at.net << " " << at.driver << " " << at.edge << " "
        << format("%g", at.slew * 1e12) << " ps, ratio " << format("%.4f", worst.ratio) << "\n";
  }
  std::size_t stand_ins = 0;
  for (const auto& row : rows) stand_ins += !row.ladder_drives;
  out << "rows whose Q_model and playback come from the pi, the ladder rejected: " << stand_ins << " of " << rows.size() << "\n";
  if (figures.excused)
    out << figures.excused << " rows stand on " << options.pending.string() << " by name and are left out of the driver delay\n";
  if (figures.pins_excused)
    out << figures.pins_excused << " pins stand on " << options.pending.string() << " by name and are left out of the far-end figures\n";
  if (figures.worst.ratio >= 0) {
    const auto& at = rows[figures.worst.row];
    out << "worst driver delay counted: " << at.net << " " << at.driver << " " << at.edge << " "
        << format("%g", at.slew * 1e12) << " ps, ratio " << format("%.4f", figures.worst.ratio) << "\n";
  }
  for (const auto& [name, worst] : {std::pair<const char*, WorstPin>{"far delay", figures.far_delay},
                                    {"far slew", figures.far_slew},
                                    {"wire delay", figures.wire_delay}}) {
    if (worst.ratio < 0) continue;
    const auto& at = rows[worst.row];
    out << "worst " << name << " counted: " << at.net << " " << at.driver << " " << at.edge << " "
        << format("%g", at.slew * 1e12) << " ps " << at.pins[worst.pin].pin << ", ratio " << format("%.4f", worst.ratio)
        << "\n";
  }
  if (bench) {
    if (figures.worst.ratio < 0) throw std::runtime_error("nets bench: every row stands on the pending list; nothing is counted");
    if (figures.far_delay.ratio < 0) throw std::runtime_error("nets bench: no load pin is measured and counted");
    out << "driver_delay_ratio = " << format("%.4f", figures.worst.ratio) << "\n"
        << "far_delay_ratio = " << format("%.4f", figures.far_delay.ratio) << "\n"
        << "far_slew_ratio = " << format("%.4f", figures.far_slew.ratio) << "\n"
        << "wire_delay_ratio = " << format("%.4f", figures.wire_delay.ratio) << "\n"
        << "unconverged = " << figures.unconverged << "\n"
        << "measurement_faults = " << figures.measurement_faults << "\n"
        << "pins_without_model = " << missing.size() << "\n";
  }

  // histograms of every row and pin measured, listed ones included
  if (!options.histograms.empty()) {
    std::vector<RatioSample> samples;
    std::map<std::string, std::string> shapes;
    for (const auto& net : context.nets) shapes[net.scope] = net.shape;
    for (const auto& row : rows) {
      samples.push_back({context.kit.name, shapes.at(row.net), "driver_delay", row.ratio});
      for (const auto& pin : row.pins) {
        if (!pin.modelled) continue;
        samples.push_back({context.kit.name, shapes.at(row.net), "far_delay", pin.far_delay_ratio});
        samples.push_back({context.kit.name, shapes.at(row.net), "far_slew", pin.far_slew_ratio});
        samples.push_back({context.kit.name, shapes.at(row.net), "wire_delay", pin.wire_delay_ratio});
      }
    }
    const auto histograms = make_histograms(samples);
    write_histograms(histograms, options.histograms, options.root, options.command);
    out << "\n" << kit_summary(histograms, context.kit.name) << "histograms written to " << options.histograms.string() << "\n";
  }

  if (options.pending.empty()) return 0;

  // A row left out but not listed already counts in the bench figures; a
  // listed row that this run no longer leaves out fails every run. A pin with
  // no H'(s) must be listed in every run.
  int status = 0;
  for (const auto& [prefix, list] : {std::pair<std::string, const std::vector<ListedPin>*>{ceff_prefix, &listed},
                                     {far_end_prefix, &far_listed}}) {
    const auto keys = pending_keys(prefix, pending_text);
    std::set<std::string> covered(scopes.begin(), scopes.end()), wanted;
    std::size_t unlisted = 0, stale = 0;
    for (const auto& pin : *list) {
      wanted.insert(pin.key);
      if (!keys.count(pin.key)) out << "  " << pin.key << " has no pending row (" << pin.reason << ")\n", ++unlisted;
    }
    for (const auto& key : keys) {
      const std::string rest = key.substr(prefix.size());
      if (covered.count(rest.substr(0, rest.find(':'))) && !wanted.count(key))
        out << "  " << key << " stands, but this run leaves out no such row\n", ++stale;
    }
    out << "pending " << prefix << ": " << list->size() << " left out, " << unlisted << " not listed, " << stale
        << " listed but not left out, against " << options.pending.string() << "\n";
    if (stale || (unlisted && !bench)) status = 1;
  }
  const auto problems = compare_pending(no_transfer_prefix, missing, scopes, pending_text);
  for (const auto& problem : problems) out << "  " << problem << "\n";
  out << "pending " << no_transfer_prefix << ": " << missing.size() << " pins with no H'(s), " << problems.size()
      << " disagreements with " << options.pending.string() << "\n";
  if (!problems.empty()) status = 1;
  return status;
}

}  // namespace loadmodel::nets

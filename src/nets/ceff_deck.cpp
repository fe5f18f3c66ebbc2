// ----------------------------------------------------------------------------
// ceff_deck.cpp  Ceff, playback and trace decks
// ----------------------------------------------------------------------------
#include "nets/ceff_deck.h"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

#include "reduce/subcircuit.h"
#include "spice/template.h"

namespace loadmodel::nets {

using characterise::Cell;
using characterise::Edge;
using characterise::edge_name;
using characterise::make_job;
using characterise::port_nodes;
using characterise::spice_number;

namespace {

constexpr double fast_ramp = 50e-12;     // s, the flip-flop's first clock edge, D edge, clear release and hold opening
constexpr double clock_gap = 300e-12;    // s, between those edges and before the measured edge
constexpr double hold_closed = 1.0;      // V, control of a closed hold switch; its threshold is half this

Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

// the receiver, or its trace capacitor, at load j of an instance
std::string receiver_instance(const std::string& name, std::size_t load) { return name + "_x" + std::to_string(load); }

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
    const bool charging = charged(instance.kind);
    text += deck.fragment("sense", {{"name", name + "_sense"}, {"output", name + "_out"}, {"load", name + "_load"}});
    if (charging) text += deck.fragment("charge", {{"name", name + "_sense"}, {"integrator", spice_number(charge_integrator)}});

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
        if (load.port()) continue;
        const std::string pin_node = node(static_cast<std::size_t>(load.node));

        // trace points: the written receiver tables in place of the cell, at
        // the first slew of the instance; each point sets its own
        if (instance.kind != PointKind::full) {
          if (instance.slews.empty()) throw std::runtime_error(stage + ": trace instance without a point");
          const std::size_t first = instance.slews.front();
          const std::string receiver_name = receiver_instance(name, j);
          text += tree_deck.fragment("linear_receiver",
                                     {{"name", receiver_name},
                                      {"node", pin_node},
                                      {"value", spice_number(case_loads(context, instance.case_index, first).pin_capacitance.at(j))}});
          if (instance.kind == PointKind::two_part)
            text += deck.fragment("late", {{"name", receiver_name},
                                           {"far", pin_node},
                                           {"extra", spice_number(pin_late(context, instance.case_index, first, j) * 1e15)},
                                           {"direction", item.edge == Edge::rise ? "1" : "-1"},
                                           {"half", spice_number(0.5 * vdd)}});
          continue;
        }
        const auto receiver = std::find_if(context.cells.begin(), context.cells.end(),
                                           [&](const Cell& cell) { return cell.name == load.cell; });
        if (receiver == context.cells.end())
          throw std::runtime_error(net.scope + ": load " + load_name(load) + " is a " + load.cell + ", which config/cells does not list");
        const std::string receiver_name = receiver_instance(name, j);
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
      if (charging)
        text += deck.fragment("hold", {{"name", name + "_sense_hold"}, {"node", name + "_sense_charge"}, {"rail", "0"},
                                       {"control", name + "_hold"}});
    }
    if (charging) text += deck.fragment("save_charge", {{"input", name + "_in"}, {"output", name + "_out"}, {"sense", name + "_sense"}});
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
        if (instance.kind == PointKind::linear || instance.kind == PointKind::two_part) {
          const auto& net = context.nets.at(item.net);
          const auto& loads = case_loads(context, instance.case_index, slew_index);
          for (std::size_t j = 0; j < net.reduction.tree.loads.size(); ++j) {
            const auto& load = net.reduction.tree.loads[j];
            if (load.port()) continue;
            const std::string receiver_name = receiver_instance(name, j);
            control += deck.fragment("capacitor", {{"name", receiver_name}, {"capacitance", spice_number(loads.pin_capacitance.at(j))}});
            if (instance.kind == PointKind::two_part)
              control += deck.fragment("late_value", {{"name", receiver_name},
                                                      {"extra", spice_number(pin_late(context, instance.case_index, slew_index, j) * 1e15)}});
          }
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

        // model, full and trace points: output slew, then every load pin
        const bool rising = item.edge == Edge::rise;
        fields["slew_first"] = spice_number((rising ? thresholds.lower_rise : thresholds.upper_fall) * vdd);
        fields["slew_second"] = spice_number((rising ? thresholds.upper_rise : thresholds.lower_fall) * vdd);
        if (!charged(instance.kind)) {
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

}  // namespace loadmodel::nets

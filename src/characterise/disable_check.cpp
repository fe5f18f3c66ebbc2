// ----------------------------------------------------------------------------
// disable_check.cpp  disable bench by the other ports' currents
// ----------------------------------------------------------------------------
#include "characterise/disable_check.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "characterise/disable.h"
#include "spice/template.h"

namespace loadmodel::characterise {

namespace {

constexpr double edge_start = 100e-12;    // s
constexpr double least_step = 0.05e-12;   // s
constexpr double most_step = 0.5e-12;     // s
constexpr double closure = 0.01;          // summed and held currents before the edge

std::string check_name(const DisableCheck& check) {
  return check.cell + "/" + check.related_pin + " to " + check.pin + (check.rise ? " 0 to Z" : " 1 to Z");
}

const Arc& disable_arc(const Cell& cell, const std::string& related_pin) {
  for (const auto& arc : cell.arcs)
    if (arc.type == "three_state_disable" && arc.from == related_pin) return arc;
  throw std::runtime_error(cell.name + " has no three_state_disable arc from " + related_pin);
}

const Cell& find_cell(const std::vector<Cell>& cells, const std::string& name) {
  for (const auto& cell : cells)
    if (cell.name == name) return cell;
  throw std::runtime_error("the disable bench finds no cell " + name + " in the kit's cell list");
}

}  // namespace

// ---- points ----------------------------------------------------------------
std::vector<DisableCheck> disable_checks(const std::vector<liberty::DisableArc>& arcs) {
  std::vector<DisableCheck> checks;
  for (const auto& arc : arcs)
    for (bool rise : {true, false}) {
      const liberty::SlewTable& table = rise ? arc.cell_rise : arc.cell_fall;
      table.validate();
      if (table.index_1.size() < 3)
        throw std::runtime_error(arc.cell + "/" + arc.pin + " disable table from " + arc.related_pin +
                                 " has fewer than three slews");
      const std::size_t middle = table.index_1.size() / 2;
      DisableCheck check;
      check.cell = arc.cell;
      check.pin = arc.pin;
      check.related_pin = arc.related_pin;
      check.rise = rise;
      check.slew = table.index_1[middle];
      check.written = table.values[middle];
      checks.push_back(check);

      check.on_grid = false;
      check.slew = 0.5 * (table.index_1[middle] + table.index_1[middle + 1]);
      check.written = table.interpolate(check.slew);
      checks.push_back(check);
    }
  return checks;
}

// ---- deck ------------------------------------------------------------------
spice::Job disable_check_job(const DeckSetup& setup, const Kit& kit, const std::vector<Cell>& cells,
                             const Thresholds& thresholds, const DisableSettings& settings,
                             const std::vector<DisableCheck>& checks) {
  if (checks.empty()) throw std::runtime_error("the disable bench has no entry to simulate");
  const spice::DeckTemplate deck(setup.decks / "disable_check.sp");
  const std::string vdd = spice_number(setup.vdd);

  std::string instances, measures;
  std::vector<std::string> points;
  double stop = 0, step = most_step;
  for (std::size_t i = 0; i < checks.size(); ++i) {
    const DisableCheck& check = checks[i];
    const Cell& cell = find_cell(cells, check.cell);
    if (cell.output != check.pin) throw std::runtime_error(check_name(check) + ": the cell's output is " + cell.output);
    const Arc& arc = disable_arc(cell, check.related_pin);
    const SideState& state = check.rise ? arc.rise : arc.fall;
    const std::string id = std::to_string(i), point = "c" + id;
    const double ramp = thresholds.full_ramp(check.slew);
    const double end = edge_start + ramp + settings.window;
    stop = std::max(stop, end);
    step = std::min(step, std::max(ramp / 100, least_step));

    // every port on a node and a source of its own
    std::map<std::string, std::string> nodes;
    for (const auto& port : cell.ports) nodes[port] = "n" + id + "_" + port;
    std::string sources, sums = deck.fragment("sum_start", {{"id", id}});
    for (const auto& port : cell.ports) {
      if (port == cell.output) continue;
      if (port == check.related_pin) {
        sources += deck.fragment("enable_source", {{"id", id},
                                                   {"node", nodes[port]},
                                                   {"vdd", vdd},
                                                   {"rise_start", spice_number(edge_start)},
                                                   {"rise_end", spice_number(edge_start + ramp)}});
        continue;
      }
      double level = 0;
      if (const auto held = state.find(port); held != state.end()) level = held->second ? setup.vdd : 0;
      else if (port == kit.supplies.power || port == kit.supplies.nwell) level = setup.vdd;
      else if (port != kit.supplies.ground && port != kit.supplies.pwell)
        throw std::runtime_error(check_name(check) + ": port " + port + " has no level");
      sources += deck.fragment("held_source", {{"id", id}, {"port", port}, {"node", nodes[port]}, {"level", spice_number(level)}});
      sums += deck.fragment("sum_port", {{"id", id}, {"port", port}});
    }
    instances += deck.fragment("instance", {{"id", id},
                                            {"point", point},
                                            {"cell", cell.name},
                                            {"pin", check.related_pin},
                                            {"output", cell.output},
                                            {"edge", check.rise ? "0 to Z" : "1 to Z"},
                                            {"slew", spice_number(check.slew)},
                                            {"nodes", port_nodes(kit, cell, id, nodes, {})},
                                            {"output_node", nodes[cell.output]},
                                            {"level", spice_number(hold_level(check.rise, setup.vdd, settings))}}) +
                 sources;
    measures += sums + deck.fragment("measure", {{"id", id},
                                                 {"rise_start", spice_number(edge_start)},
                                                 {"enable_node", nodes[check.related_pin]},
                                                 {"input_rise", spice_number(setup.vdd * thresholds.input_rise)},
                                                 {"fraction", spice_number(settings.current_fraction)},
                                                 {"end", spice_number(end)},
                                                 {"point", point},
                                                 {"towards_zero", check.rise ? "rise" : "fall"}});
    points.push_back(point);
  }

  const std::string text = deck.deck({{"kit", setup.kit},
                                      {"corner", setup.corner},
                                      {"library", setup.library},
                                      {"temperature", spice_number(setup.temperature)},
                                      {"instances", instances},
                                      {"step", spice_number(step)},
                                      {"stop", spice_number(stop + 2 * step)},
                                      {"points", measures}});
  return make_job(setup, setup.corner + "-disable-check", text, points);
}

// ---- results ---------------------------------------------------------------
double disable_check_delay(bool rise, const DisableSettings& settings, const spice::PointResult& fields,
                           const std::string& point) {
  auto field = [&](const char* name) {
    const auto found = fields.find(name);
    if (found == fields.end() || !std::isfinite(found->second))
      throw std::runtime_error("disable bench point " + point + ": no " + name);
    return found->second;
  };

  const double before = field("before"), held = field("held");
  if (!(std::fabs(before - held) <= closure * std::fabs(held)))
    throw std::runtime_error("disable bench point " + point + ": the other ports give " + spice_number(before) +
                             " A out of Z before the edge, the holding source " + spice_number(held) + " A");
  if (!(rise ? before < 0 : before > 0))
    throw std::runtime_error("disable bench point " + point + ": the current out of Z before the edge is " +
                             spice_number(before) + " A, not in the driven direction");
  if (!(std::fabs(field("after")) < settings.settle_fraction * std::fabs(before)))
    throw std::runtime_error("disable bench point " + point + ": the current out of Z has not fallen below " +
                             spice_number(settings.settle_fraction) + " of its value within the window");
  return field("off") - field("input");
}

void judge_disable_checks(std::vector<DisableCheck>& checks, const DisableSettings& settings,
                          const spice::JobResult& result) {
  for (std::size_t i = 0; i < checks.size(); ++i) {
    const std::string point = "c" + std::to_string(i);
    const auto found = result.points.find(point);
    if (found == result.points.end())
      throw std::runtime_error("disable bench point " + point + " has no result (log " + result.log_path.string() + ")");
    DisableCheck& check = checks[i];
    check.simulated = disable_check_delay(check.rise, settings, found->second, point);
    const double bound = std::max(settings.bound_relative * std::fabs(check.simulated), settings.bound_absolute);
    check.ratio = std::fabs(check.written - check.simulated) / bound;
  }
}

const DisableCheck& worst_disable_check(const std::vector<DisableCheck>& checks) {
  if (checks.empty()) throw std::runtime_error("the disable bench has no entry to judge");
  const DisableCheck* worst = &checks.front();
  for (const auto& check : checks) {
    if (!std::isfinite(check.ratio)) throw std::runtime_error(check_name(check) + ": ratio is not finite");
    if (check.ratio > worst->ratio) worst = &check;
  }
  return *worst;
}

}  // namespace loadmodel::characterise

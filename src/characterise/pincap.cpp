// ----------------------------------------------------------------------------
// pincap.cpp  input pin capacitance per edge
// ----------------------------------------------------------------------------
#include "characterise/pincap.h"

#include <map>
#include <stdexcept>

#include "spice/template.h"

namespace loadmodel::characterise {

namespace {

// rising edge, falling edge and stop time, s
constexpr double rise_start = 100e-12;
constexpr double fall_start = 1.1e-9;
constexpr double stop_time = 2.2e-9;

std::string point_id(const PinProbe& probe) { return probe.cell + "/" + probe.pin; }

std::string route_name(PincapRoute route) { return route == PincapRoute::ramp ? "ramp" : "series"; }

// nodes of the probe's instance, its pin on pin<id> and its output on out<id>
std::string probe_nodes(const PinProbe& probe, const std::string& id) {
  Kit kit;
  kit.supplies = probe.supplies;
  Cell cell;
  cell.name = probe.cell;
  cell.ports = probe.ports;
  return port_nodes(kit, cell, id, {{probe.pin, "pin" + id}, {probe.output, "out" + id}}, probe.side);
}

}  // namespace

std::vector<PinProbe> cell_probes(const Kit& kit, const std::vector<Cell>& cells, double output_load) {
  std::vector<PinProbe> probes;
  for (const auto& cell : cells)
    for (const auto& pin : cell.inputs) {
      PinProbe probe;
      probe.cell = cell.name;
      probe.pin = pin;
      probe.output = cell.output;
      probe.ports = cell.ports;
      probe.supplies = kit.supplies;
      probe.side = cell.first_arc_from(pin).side;
      probe.output_load = output_load;
      probes.push_back(probe);
    }
  return probes;
}

spice::Job pincap_job(const DeckSetup& setup, PincapRoute route, const PincapSettings& settings,
                      const std::vector<PinProbe>& probes, const std::string& name) {
  if (probes.empty()) throw std::runtime_error(name + ": no pins to measure");
  const spice::DeckTemplate deck(setup.decks / "pincap.sp");
  const std::string route_text = route_name(route);
  const double full_ramp = settings.ramp / 0.6;
  const std::string vdd = spice_number(setup.vdd);

  std::string instances, points;
  std::vector<std::string> ids;
  for (std::size_t k = 0; k < probes.size(); ++k) {
    const std::string id = std::to_string(k);

    // drive, instance and load
    std::map<std::string, std::string> pin = {{"id", id},
                                              {"point", point_id(probes[k])},
                                              {"vdd", vdd},
                                              {"rise_start", spice_number(rise_start)},
                                              {"rise_end", spice_number(rise_start + full_ramp)},
                                              {"fall_start", spice_number(fall_start)},
                                              {"fall_end", spice_number(fall_start + full_ramp)},
                                              {"nodes", probe_nodes(probes[k], id)},
                                              {"cell", probes[k].cell},
                                              {"load", spice_number(probes[k].output_load)}};
    if (route == PincapRoute::series) pin["ohms"] = spice_number(settings.series_ohms);
    instances += deck.fragment("pin_" + route_text, pin);

    // window of the pin voltage, then the charge in it
    points += deck.fragment("window", {{"id", id},
                                       {"low", spice_number(0.2 * setup.vdd)},
                                       {"high", spice_number(0.8 * setup.vdd)}});
    points += deck.fragment("charge_" + route_text, {{"id", id}, {"point", point_id(probes[k])}});
    ids.push_back(point_id(probes[k]));
  }

  const std::string step = spice_number(full_ramp / 100);
  const std::string control = deck.fragment("transient", {{"step", step}, {"stop", spice_number(stop_time)}}) + points;
  const std::string text = deck.deck({{"route", route_text},
                                      {"kit", setup.kit},
                                      {"corner", setup.corner},
                                      {"library", setup.library},
                                      {"temperature", spice_number(setup.temperature)},
                                      {"vdd", vdd},
                                      {"instances", instances},
                                      {"points", control}});
  return make_job(setup, name, text, ids);
}

std::vector<PinCapacitance> pincap_values(PincapRoute route, const std::vector<PinProbe>& probes,
                                          const spice::JobResult& result, double vdd) {
  // The ramp route's source current is positive into the pin's source, the
  // series route's sense current is positive towards the pin.
  const double sign = route == PincapRoute::ramp ? -1.0 : 1.0;
  const double swing = 0.6 * vdd;

  std::vector<PinCapacitance> values;
  for (const auto& probe : probes) {
    const auto point = result.points.find(point_id(probe));
    if (point == result.points.end()) throw std::runtime_error(result.name + ": no result for " + point_id(probe));
    const auto rise = point->second.find("q_rise"), fall = point->second.find("q_fall");
    if (rise == point->second.end() || fall == point->second.end())
      throw std::runtime_error(result.name + ": " + point_id(probe) + " lacks q_rise or q_fall (log " + result.log_path.string() + ")");

    PinCapacitance value;
    value.cell = probe.cell;
    value.pin = probe.pin;
    value.rise = sign * rise->second / swing;
    value.fall = -sign * fall->second / swing;
    if (!(value.rise > 0) || !(value.fall > 0))
      throw std::runtime_error(result.name + ": " + point_id(probe) + " capacitance is not positive (log " + result.log_path.string() + ")");
    values.push_back(value);
  }
  return values;
}

}  // namespace loadmodel::characterise

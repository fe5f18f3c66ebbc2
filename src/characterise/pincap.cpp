// ----------------------------------------------------------------------------
// pincap.cpp  input pin capacitance per edge
// ----------------------------------------------------------------------------
#include "characterise/pincap.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

#include "spice/template.h"

namespace loadmodel::characterise {

namespace {

// Settle after each ramp before the next edge. The integrator's leak keeps
// the operating point finite under gate leakage; with its capacitor it holds
// the charge for 1 us, far beyond the longest window.
constexpr double settle = 500e-12;       // s
constexpr double rise_start = 100e-12;   // s
constexpr double integrator = 1e-12;     // F
constexpr double gain = 1000;            // current into the integrator per ampere sensed
constexpr double leak = 1e6;             // ohm

std::string probe_id(const PinProbe& probe) {
  return probe.cell + "/" + probe.pin + (probe.state.empty() ? "" : "/" + probe.state);
}

std::string route_name(PincapRoute route) { return route == PincapRoute::ramp ? "ramp" : "series"; }

// nodes of the probe's instance, its pin on pin<id> and its output on out<id>
std::string probe_nodes(const PinProbe& probe, const std::string& id) {
  Kit kit;
  kit.supplies = probe.supplies;
  Cell cell;
  cell.name = probe.cell;
  cell.ports = probe.ports;
  std::map<std::string, std::string> nodes = {{probe.pin, "pin" + id}, {probe.output, "out" + id}};
  for (const auto& other : probe.open) nodes[other] = "open" + id + "_" + other;
  return port_nodes(kit, cell, id, nodes, probe.side);
}

double value_at(const std::vector<double>& slews, const std::vector<double>& values, double slew,
                const std::string& where) {
  for (std::size_t k = 0; k < slews.size() && k < values.size(); ++k)
    if (std::fabs(slews[k] - slew) <= 1e-5 * slew) return values[k];
  throw std::runtime_error(where + ": slew " + spice_number(slew) + " s is not on the pin's axis");
}

}  // namespace

double PinCapacitance::rise_at(double slew) const { return value_at(slews, rise, slew, cell + "/" + pin); }
double PinCapacitance::fall_at(double slew) const { return value_at(slews, fall, slew, cell + "/" + pin); }

PincapTiming pincap_timing(const Thresholds& thresholds, double slew) {
  PincapTiming timing;
  timing.ramp = thresholds.full_ramp(slew);
  timing.rise_start = rise_start;
  timing.fall_start = rise_start + timing.ramp + settle;
  timing.stop = timing.fall_start + timing.ramp + settle;
  return timing;
}

std::vector<PinProbe> cell_probes(const Kit& kit, const std::vector<Cell>& cells, double output_load) {
  std::vector<PinProbe> probes;
  for (const auto& cell : cells)
    for (const auto& pin : cell.inputs) {
      PinProbe probe;
      probe.cell = cell.name;
      probe.pin = pin;
      probe.output = cell.output;
      probe.open = cell.other_outputs;
      probe.ports = cell.ports;
      probe.supplies = kit.supplies;
      probe.side = cell.pincap_state(pin);
      const bool own_arc = std::any_of(cell.arcs.begin(), cell.arcs.end(), [&](const Arc& arc) { return arc.from == pin; });
      if (!own_arc) probe.axis_from = cell.arcs.front().from;
      probe.output_load = output_load;
      probes.push_back(probe);
    }

  // a three-state output, driven in each state that turns the driver off
  for (const auto& cell : cells)
    for (std::size_t k = 0; k < cell.off.size(); ++k) {
      PinProbe probe;
      probe.cell = cell.name;
      probe.pin = cell.output;
      probe.state = "off" + std::to_string(k);
      probe.ports = cell.ports;
      probe.supplies = kit.supplies;
      probe.side = cell.off[k];
      probes.push_back(probe);
    }
  return probes;
}

std::vector<PinCapacitance> merge_off_states(const std::vector<PinCapacitance>& values) {
  std::vector<PinCapacitance> merged;
  for (const auto& value : values) {
    auto same = std::find_if(merged.begin(), merged.end(),
                             [&](const PinCapacitance& each) { return each.cell == value.cell && each.pin == value.pin; });
    if (same == merged.end()) {
      merged.push_back(value);
      continue;
    }
    if (same->slews != value.slews) throw std::runtime_error(value.cell + "/" + value.pin + ": off states differ in slews");
    for (auto member : {&PinCapacitance::rise, &PinCapacitance::fall, &PinCapacitance::rise_late, &PinCapacitance::fall_late})
      for (std::size_t k = 0; k < value.slews.size(); ++k)
        ((*same).*member).at(k) = std::max(((*same).*member).at(k), (value.*member).at(k));
  }
  return merged;
}

void set_probe_slews(std::vector<PinProbe>& probes, const std::vector<ArcModel>& arcs) {
  for (auto& probe : probes) {
    // a three-state output takes the axis of its cell's first arc
    const std::string& from = probe.axis_from.empty() ? probe.pin : probe.axis_from;
    const auto arc = std::find_if(arcs.begin(), arcs.end(), [&](const ArcModel& each) {
      return each.cell == probe.cell && (probe.output.empty() || each.from == from) && each.type != "three_state_disable";
    });
    if (arc == arcs.end()) throw std::runtime_error(probe_id(probe) + ": no NLDM arc from " + from + " gives its slew axis");
    probe.slews = arc->delay_table().index_1;
  }
}

std::string pincap_point(const PinProbe& probe, std::size_t slew) { return probe_id(probe) + "/s" + std::to_string(slew); }

std::vector<spice::Job> pincap_jobs(const DeckSetup& setup, const Thresholds& thresholds, PincapRoute route,
                                    const PincapSettings& settings, const std::vector<PinProbe>& probes,
                                    const std::string& name) {
  if (probes.empty()) throw std::runtime_error(name + ": no pins to measure");
  const spice::DeckTemplate deck(setup.decks / "pincap.sp");
  const std::string route_text = route_name(route);
  const std::string vdd = spice_number(setup.vdd);

  std::set<double> slews;
  for (const auto& probe : probes) {
    if (probe.slews.empty()) throw std::runtime_error(name + ": " + probe_id(probe) + " has no slew axis");
    slews.insert(probe.slews.begin(), probe.slews.end());
  }

  std::vector<spice::Job> jobs;
  std::size_t index = 0;
  for (double slew : slews) {
    const PincapTiming timing = pincap_timing(thresholds, slew);
    std::string instances, points;
    std::vector<std::string> ids;
    for (const auto& probe : probes) {
      const auto at = std::find(probe.slews.begin(), probe.slews.end(), slew);
      if (at == probe.slews.end()) continue;
      const std::string id = std::to_string(ids.size());
      const std::string point = pincap_point(probe, static_cast<std::size_t>(at - probe.slews.begin()));

      // drive, instance, load and integrator
      std::map<std::string, std::string> pin = {{"id", id},
                                                {"point", point},
                                                {"vdd", vdd},
                                                {"rise_start", spice_number(timing.rise_start)},
                                                {"rise_end", spice_number(timing.rise_start + timing.ramp)},
                                                {"fall_start", spice_number(timing.fall_start)},
                                                {"fall_end", spice_number(timing.fall_start + timing.ramp)},
                                                {"nodes", probe_nodes(probe, id)},
                                                {"cell", probe.cell},
                                                {"load", spice_number(probe.output_load)},
                                                {"gain", spice_number(gain)},
                                                {"integrator", spice_number(integrator)},
                                                {"leak", spice_number(leak)}};
      if (route == PincapRoute::series) pin["ohms"] = spice_number(settings.series_ohms);
      if (probe.output.empty()) pin.erase("load");
      instances += deck.fragment("pin_" + route_text + (probe.output.empty() ? "_off" : ""), pin);

      // charge up to the pin's own crossing on each edge
      points += deck.fragment("charge", {{"id", id},
                                         {"point", point},
                                         {"half", spice_number(0.5 * setup.vdd)},
                                         {"upper", spice_number(thresholds.upper_rise * setup.vdd)},
                                         {"lower", spice_number(thresholds.lower_fall * setup.vdd)},
                                         {"rise_start", spice_number(timing.rise_start)},
                                         {"fall_start", spice_number(timing.fall_start)}});
      ids.push_back(point);
    }

    const std::string step = spice_number(timing.ramp / 100);
    const std::string control = deck.fragment("transient", {{"step", step}, {"stop", spice_number(timing.stop)}}) + points;
    const std::string text = deck.deck({{"route", route_text},
                                        {"kit", setup.kit},
                                        {"corner", setup.corner},
                                        {"slew", spice_number(slew)},
                                        {"library", setup.library},
                                        {"temperature", spice_number(setup.temperature)},
                                        {"vdd", vdd},
                                        {"instances", instances},
                                        {"points", control}});
    jobs.push_back(make_job(setup, name + "-s" + std::to_string(index++), text, ids));
  }
  return jobs;
}

std::vector<PinCapacitance> pincap_values(PincapRoute route, const Thresholds& thresholds,
                                          const std::vector<PinProbe>& probes,
                                          const std::vector<spice::JobResult>& results, double vdd) {
  // The ramp route's source current is positive into the pin's source, the
  // series route's sense current is positive towards the pin.
  const double sign = route == PincapRoute::ramp ? -1.0 : 1.0;
  const double half = 0.5 * vdd;
  const double coulombs_per_volt = integrator / gain;

  std::vector<PinCapacitance> values;
  for (const auto& probe : probes) {
    PinCapacitance value;
    value.cell = probe.cell;
    value.pin = probe.pin;
    value.slews = probe.slews;
    for (std::size_t k = 0; k < probe.slews.size(); ++k) {
      const std::string point = pincap_point(probe, k);
      const spice::JobResult* found = nullptr;
      for (const auto& result : results)
        if (result.points.count(point)) found = &result;
      if (!found) throw std::runtime_error("pincap: no result for " + point);
      const auto& fields = found->points.at(point);
      const std::string where = found->name + ": " + point + " (log " + found->log_path.string() + ")";
      auto field = [&](const char* key) {
        const auto at = fields.find(key);
        if (at == fields.end() || !std::isfinite(at->second)) throw std::runtime_error(where + " lacks " + key);
        return at->second;
      };

      // each crossing within its own edge
      const PincapTiming timing = pincap_timing(thresholds, probe.slews[k]);
      const double cross_rise = field("cross_rise"), cross_fall = field("cross_fall");
      if (!(cross_rise > timing.rise_start && cross_rise <= timing.fall_start))
        throw std::runtime_error(where + ": rising crossing at " + spice_number(cross_rise) + " s is outside its edge");
      if (!(cross_fall > timing.fall_start && cross_fall <= timing.stop))
        throw std::runtime_error(where + ": falling crossing at " + spice_number(cross_fall) + " s is outside its edge");

      const double slew_rise = field("slew_rise"), slew_fall = field("slew_fall");
      if (!(slew_rise > cross_rise && slew_rise <= timing.fall_start))
        throw std::runtime_error(where + ": rising slew threshold at " + spice_number(slew_rise) + " s is outside its edge");
      if (!(slew_fall > cross_fall && slew_fall <= timing.stop))
        throw std::runtime_error(where + ": falling slew threshold at " + spice_number(slew_fall) + " s is outside its edge");

      const double rise = sign * (field("end_rise") - field("start_rise")) * coulombs_per_volt / half;
      const double fall = -sign * (field("end_fall") - field("start_fall")) * coulombs_per_volt / half;
      const double rise_late = sign * (field("late_rise") - field("end_rise")) * coulombs_per_volt /
                               ((thresholds.upper_rise - 0.5) * vdd);
      const double fall_late = -sign * (field("late_fall") - field("end_fall")) * coulombs_per_volt /
                               ((0.5 - thresholds.lower_fall) * vdd);
      if (!(rise > 0) || !(fall > 0) || !(rise_late > 0) || !(fall_late > 0))
        throw std::runtime_error(where + ": capacitance is not positive");
      value.rise.push_back(rise);
      value.fall.push_back(fall);
      value.rise_late.push_back(rise_late);
      value.fall_late.push_back(fall_late);
    }
    values.push_back(value);
  }
  return values;
}

}  // namespace loadmodel::characterise

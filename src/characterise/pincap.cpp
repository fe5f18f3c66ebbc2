// ----------------------------------------------------------------------------
// pincap.cpp  input pin capacitance per edge
// ----------------------------------------------------------------------------
#include "characterise/pincap.h"

#include <sstream>
#include <stdexcept>

#include "spice/template.h"

namespace loadmodel::characterise {

namespace {

// rising edge, falling edge and stop time, s
constexpr double rise_start = 100e-12;
constexpr double fall_start = 1.1e-9;
constexpr double stop_time = 2.2e-9;

std::string replace_all(std::string text, const std::string& from, const std::string& to) {
  for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
    text.replace(at, from.size(), to);
  return text;
}

std::string point_id(const PinProbe& probe) { return probe.cell + "/" + probe.pin; }

}  // namespace

std::vector<PinProbe> cell_probes(const Kit& kit, const std::vector<Cell>& cells, double output_load) {
  std::vector<PinProbe> probes;
  for (const auto& cell : cells)
    for (const auto& pin : cell.inputs) {
      const Arc& arc = cell.first_arc_from(pin);
      PinProbe probe;
      probe.cell = cell.name;
      probe.pin = pin;
      probe.netlist = instance_line(kit, cell, "{id}", {{pin, "{pin}"}, {cell.output, "out{id}"}}, arc.side) + "\n" +
                      "cout{id} out{id} 0 " + spice_number(output_load);
      probes.push_back(probe);
    }
  return probes;
}

spice::Job pincap_job(const DeckSetup& setup, PincapRoute route, const PincapSettings& settings,
                      const std::vector<PinProbe>& probes, const std::string& name) {
  if (probes.empty()) throw std::runtime_error(name + ": no pins to measure");
  const double full_ramp = settings.ramp / 0.6;
  const std::string vdd = spice_number(setup.vdd);
  const std::string wave = "pwl(0 0 " + spice_number(rise_start) + " 0 " + spice_number(rise_start + full_ramp) + " " +
                           vdd + " " + spice_number(fall_start) + " " + vdd + " " +
                           spice_number(fall_start + full_ramp) + " 0)";

  std::ostringstream instances, points;
  std::vector<std::string> ids;
  for (std::size_t k = 0; k < probes.size(); ++k) {
    const std::string id = std::to_string(k);
    const std::string pin = "pin" + id;
    const std::string sense = route == PincapRoute::ramp ? "vpin" + id : "vsense" + id;

    // drive
    instances << "* " << point_id(probes[k]) << "\n";
    if (route == PincapRoute::ramp) {
      instances << "vpin" << id << " " << pin << " 0 " << wave << "\n";
    } else {
      instances << "vsource" << id << " source" << id << " 0 " << wave << "\n"
                << "vsense" << id << " source" << id << " middle" << id << " 0\n"
                << "rseries" << id << " middle" << id << " " << pin << " " << spice_number(settings.series_ohms) << "\n";
    }
    instances << replace_all(replace_all(probes[k].netlist, "{pin}", pin), "{id}", id) << "\n";
    instances << ".save v(" << pin << ") i(" << sense << ")\n\n";

    // window of the pin voltage
    const std::string low = spice_number(0.2 * setup.vdd), high = spice_number(0.8 * setup.vdd);
    const std::string m = "c" + id + "_";
    points << "meas tran " << m << "t20r when v(" << pin << ")=" << low << " rise=1\n"
           << "meas tran " << m << "t80r when v(" << pin << ")=" << high << " rise=1\n"
           << "meas tran " << m << "t80f when v(" << pin << ")=" << high << " fall=1\n"
           << "meas tran " << m << "t20f when v(" << pin << ")=" << low << " fall=1\n"
           << "meas tran " << m << "qr integ i(" << sense << ") from=$&" << m << "t20r to=$&" << m << "t80r\n"
           << "meas tran " << m << "qf integ i(" << sense << ") from=$&" << m << "t80f to=$&" << m << "t20f\n"
           << "echo RESULT point=" << point_id(probes[k]) << " q_rise=$&" << m << "qr q_fall=$&" << m << "qf\n";
    ids.push_back(point_id(probes[k]));
  }

  const std::string step = spice_number(full_ramp / 100);
  const std::string control = "tran " + step + " " + spice_number(stop_time) + " 0 " + step + "\n" + points.str();
  const std::string deck = spice::render_file(setup.decks / "pincap.sp",
                                              {{"route", route == PincapRoute::ramp ? "ramp" : "series"},
                                               {"kit", setup.kit},
                                               {"corner", setup.corner},
                                               {"library", setup.library},
                                               {"temperature", spice_number(setup.temperature)},
                                               {"vdd", vdd},
                                               {"instances", instances.str()},
                                               {"points", control}});
  return make_job(setup, name, deck, ids);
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

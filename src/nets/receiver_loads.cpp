// ----------------------------------------------------------------------------
// receiver_loads.cpp  receiver pin capacitances of each Ceff case
// ----------------------------------------------------------------------------
#include "nets/receiver_loads.h"

#include <algorithm>
#include <stdexcept>

#include "characterise/loads.h"
#include "liberty/reader.h"

namespace fs = std::filesystem;

namespace loadmodel::nets {

using characterise::Edge;
using characterise::edge_name;

// ---- receiver loads --------------------------------------------------------
void set_reference_loads(CeffContext& context, const std::string& source) {
  context.loads.clear();
  for (const auto& item : context.cases) {
    CaseLoads loads;
    loads.at_slew.assign(context.settings.slews.size(), edge_reduction(context.nets.at(item.net), item.edge));
    loads.late.assign(context.settings.slews.size(), 0.0);
    loads.pin_late.assign(context.settings.slews.size(),
                          std::vector<double>(context.nets.at(item.net).reduction.tree.loads.size(), 0.0));
    loads.source = source;
    context.loads.push_back(std::move(loads));
  }
}

namespace {

// receivers' second part less their first, per load and summed
std::vector<double> late_parts(const std::vector<double>& early, const std::vector<double>& late) {
  std::vector<double> parts;
  for (std::size_t j = 0; j < early.size(); ++j) parts.push_back(late.at(j) - early[j]);
  return parts;
}

double sum(const std::vector<double>& values) {
  double total = 0;
  for (double value : values) total += value;
  return total;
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
    return !driver.ramp() && each.cell == driver.cell.name && each.pin == driver.arc.to &&
           each.related_pin == driver.arc.from;
  });
  const std::vector<double> at_reference(tree.loads.size(), reference_slew);
  const auto reference_parts = late_parts(reference.pin_capacitance,
                                          characterise::load_late_capacitances_at(tree, written, item.edge, at_reference,
                                                                                  liberty_name));
  const double reference_extra = sum(reference_parts);
  if (arc == transitions.end()) {
    loads.source = "reference value, " + driver.name() + " has no arc from " + (driver.ramp() ? std::string("its ramp") : driver.arc.from) +
                   " in " + liberty_name;
    loads.at_slew.assign(context.settings.slews.size(), reference);
    loads.late.assign(context.settings.slews.size(), reference_extra);
    loads.pin_late.assign(context.settings.slews.size(), reference_parts);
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
    loads.pin_late.push_back(late_parts(capacitance, characterise::load_late_capacitances_at(tree, written, item.edge,
                                                                                             pin_slews, liberty_name)));
    loads.late.push_back(sum(loads.pin_late.back()));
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

}  // namespace loadmodel::nets

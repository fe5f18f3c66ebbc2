// ----------------------------------------------------------------------------
// loads.cpp  load pin capacitances of a tree from Liberty
// ----------------------------------------------------------------------------
#include "characterise/loads.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace loadmodel::characterise {

Edge edge_from_name(const std::string& name) {
  if (name == "rise") return Edge::rise;
  if (name == "fall") return Edge::fall;
  throw std::runtime_error("edge must be rise or fall, not '" + name + "'");
}

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

namespace {

// the written entry of each load, null for a port without a cell
std::vector<const liberty::PinCapacitanceEntry*> load_entries(const rc::Tree& tree,
                                                              const std::vector<liberty::PinCapacitanceEntry>& written,
                                                              const std::string& liberty_name) {
  std::vector<const liberty::PinCapacitanceEntry*> entries;
  for (const auto& load : tree.loads) {
    const std::string name = load.instance.empty() ? load.pin : load.instance + "/" + load.pin;

    // a port holds what the tree gives it
    if (load.port()) {
      entries.push_back(nullptr);
      continue;
    }
    if (load.cell.empty()) throw std::runtime_error("net " + tree.net + ": load " + name + " names no cell (*D)");
    const auto found = std::find_if(written.begin(), written.end(), [&](const liberty::PinCapacitanceEntry& entry) {
      return entry.cell == load.cell && entry.pin == load.pin;
    });
    if (found == written.end())
      throw std::runtime_error("net " + tree.net + ": load " + name + " is " + load.cell + "/" + load.pin +
                               ", which " + liberty_name + " does not hold");
    entries.push_back(&*found);
  }
  return entries;
}

}  // namespace

std::vector<double> load_pin_capacitances(const rc::Tree& tree,
                                          const std::vector<liberty::PinCapacitanceEntry>& written, Edge edge,
                                          const std::string& liberty_name) {
  std::vector<double> values;
  for (const auto* entry : load_entries(tree, written, liberty_name))
    values.push_back(!entry ? 0.0 : edge == Edge::rise ? entry->rise : entry->fall);
  return values;
}

namespace {

// Each load's value from one of its receiver tables at the slew given for it.
// A three-state output holds no tables, so its scalar for the edge is taken
// at every slew, as an STA tool does without a receiver model.
std::vector<double> table_values(const rc::Tree& tree, const std::vector<liberty::PinCapacitanceEntry>& written,
                                 liberty::SlewTable liberty::PinCapacitanceEntry::*table,
                                 double liberty::PinCapacitanceEntry::*scalar, const std::vector<double>& slews,
                                 const std::string& liberty_name) {
  if (slews.size() != tree.loads.size())
    throw std::runtime_error("net " + tree.net + ": " + std::to_string(slews.size()) + " pin slews for " +
                             std::to_string(tree.loads.size()) + " loads");
  const auto entries = load_entries(tree, written, liberty_name);
  std::vector<double> values;
  for (std::size_t j = 0; j < entries.size(); ++j) {
    const auto* entry = entries[j];
    if (!entry) values.push_back(0.0);
    else if ((entry->*table).index_1.empty()) values.push_back(entry->*scalar);
    else values.push_back((entry->*table).interpolate(slews[j]));
  }
  return values;
}

}  // namespace

std::vector<double> load_pin_capacitances_at(const rc::Tree& tree,
                                             const std::vector<liberty::PinCapacitanceEntry>& written, Edge edge,
                                             const std::vector<double>& slews, const std::string& liberty_name) {
  const bool rise = edge == Edge::rise;
  return table_values(tree, written,
                      rise ? &liberty::PinCapacitanceEntry::rise_table : &liberty::PinCapacitanceEntry::fall_table,
                      rise ? &liberty::PinCapacitanceEntry::rise : &liberty::PinCapacitanceEntry::fall, slews,
                      liberty_name);
}

std::vector<double> load_late_capacitances_at(const rc::Tree& tree,
                                              const std::vector<liberty::PinCapacitanceEntry>& written, Edge edge,
                                              const std::vector<double>& slews, const std::string& liberty_name) {
  const bool rise = edge == Edge::rise;
  return table_values(tree, written,
                      rise ? &liberty::PinCapacitanceEntry::rise_late_table
                           : &liberty::PinCapacitanceEntry::fall_late_table,
                      rise ? &liberty::PinCapacitanceEntry::rise : &liberty::PinCapacitanceEntry::fall, slews,
                      liberty_name);
}

double pole_slew_factor(const Thresholds& thresholds, Edge edge) {
  const double factor = edge == Edge::rise ? std::log((1 - thresholds.lower_rise) / (1 - thresholds.upper_rise))
                                           : std::log(thresholds.upper_fall / thresholds.lower_fall);
  return factor / thresholds.derate;
}

std::vector<double> expected_pin_slews(double driver_slew, const std::vector<double>& elmore, double pole_factor) {
  if (!(driver_slew >= 0) || !std::isfinite(driver_slew)) throw std::runtime_error("pin slew estimate: driver slew is not a time");
  if (!(pole_factor > 0) || !std::isfinite(pole_factor)) throw std::runtime_error("pin slew estimate: pole factor is not positive");
  std::vector<double> slews;
  for (double delay : elmore) {
    if (!(delay >= 0) || !std::isfinite(delay)) throw std::runtime_error("pin slew estimate: an Elmore delay is not a time");
    slews.push_back(std::hypot(driver_slew, pole_factor * delay));
  }
  return slews;
}

reduce::PinCapacitances rising_pin_capacitances(const std::vector<liberty::PinCapacitanceEntry>& written,
                                                const std::string& liberty_name) {
  return [written, liberty_name](const rc::Tree& tree) {
    std::vector<double> values;
    for (const auto* entry : load_entries(tree, written, liberty_name)) {
      if (!entry) values.push_back(0.0);
      else if (entry->rise_range.second > 0) values.push_back(entry->rise_range.second);
      else values.push_back(entry->rise);   // three-state output, no range
    }
    return values;
  };
}

}  // namespace loadmodel::characterise

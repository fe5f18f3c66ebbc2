// ----------------------------------------------------------------------------
// loads.cpp  load pin capacitances of a tree from Liberty
// ----------------------------------------------------------------------------
#include "characterise/loads.h"

#include <algorithm>
#include <stdexcept>

namespace loadmodel::characterise {

Edge edge_from_name(const std::string& name) {
  if (name == "rise") return Edge::rise;
  if (name == "fall") return Edge::fall;
  throw std::runtime_error("edge must be rise or fall, not '" + name + "'");
}

std::vector<double> load_pin_capacitances(const rc::Tree& tree,
                                          const std::vector<liberty::PinCapacitanceEntry>& written, Edge edge,
                                          const std::string& liberty_name) {
  std::vector<double> values;
  for (const auto& load : tree.loads) {
    const std::string name = load.instance.empty() ? load.pin : load.instance + "/" + load.pin;

    // a port holds what the tree gives it
    if (load.instance.empty() && load.cell.empty()) {
      values.push_back(0.0);
      continue;
    }
    if (load.cell.empty()) throw std::runtime_error("net " + tree.net + ": load " + name + " names no cell (*D)");
    const auto found = std::find_if(written.begin(), written.end(), [&](const liberty::PinCapacitanceEntry& entry) {
      return entry.cell == load.cell && entry.pin == load.pin;
    });
    if (found == written.end())
      throw std::runtime_error("net " + tree.net + ": load " + name + " is " + load.cell + "/" + load.pin +
                               ", which " + liberty_name + " does not hold");
    values.push_back(edge == Edge::rise ? found->rise : found->fall);
  }
  return values;
}

reduce::PinCapacitances rising_pin_capacitances(const std::vector<liberty::PinCapacitanceEntry>& written,
                                                const std::string& liberty_name) {
  return [written, liberty_name](const rc::Tree& tree) {
    return load_pin_capacitances(tree, written, Edge::rise, liberty_name);
  };
}

}  // namespace loadmodel::characterise

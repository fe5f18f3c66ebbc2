// ----------------------------------------------------------------------------
// tree.cpp  RC tree of one net
// ----------------------------------------------------------------------------
#include "rc/tree.h"

#include <map>
#include <stdexcept>

namespace loadmodel::rc {

namespace {

bool drives(const Connection& connection) {
  return connection.direction == 'B' || connection.direction == (connection.port ? 'I' : 'O');
}

std::string at_line(int line) { return line > 0 ? " (line " + std::to_string(line) + ")" : ""; }

// the file's own id, or the position for a net built in memory
std::string resistor_id(const Resistor& resistor, std::size_t position) {
  return resistor.id.empty() ? std::to_string(position + 1) : resistor.id;
}

TreePin pin_of(const Connection& connection, char delimiter, const std::string& where) {
  TreePin pin;
  pin.cell = connection.cell;
  if (connection.port) {
    pin.pin = connection.name;
    return pin;
  }
  const auto split = connection.name.rfind(delimiter);
  if (split == std::string::npos || split == 0 || split + 1 == connection.name.size())
    throw std::runtime_error(where + ": instance pin '" + connection.name + "' has no '" + delimiter + "'" +
                             at_line(connection.line));
  pin.instance = connection.name.substr(0, split);
  pin.pin = connection.name.substr(split + 1);
  return pin;
}

}  // namespace

double Tree::total_capacitance() const {
  double total = 0;
  for (const auto& node : nodes) total += node.capacitance;
  return total;
}

double Tree::total_resistance() const {
  double total = 0;
  for (const auto& node : nodes) total += node.resistance;
  return total;
}

Tree build_tree(const DetailedNet& net, char delimiter, const std::string& source) {
  const std::string where = source + ": net " + net.name;
  Tree tree;
  tree.net = net.name;

  // driver
  const Connection* driver = nullptr;
  for (const auto& connection : net.connections) {
    if (!drives(connection)) continue;
    if (driver)
      throw std::runtime_error(where + ": second driver " + connection.name + at_line(connection.line) + ", after " +
                               driver->name + at_line(driver->line));
    driver = &connection;
  }
  if (!driver) throw std::runtime_error(where + ": no driver in *CONN");

  // nodes in file order, for naming the first floating one
  std::vector<std::string> order;
  std::map<std::string, int> first_line;
  auto note = [&](const std::string& name, int line) {
    if (first_line.emplace(name, line).second) order.push_back(name);
  };
  for (const auto& connection : net.connections) {
    if (first_line.count(connection.name))
      throw std::runtime_error(where + ": second *CONN entry for " + connection.name + at_line(connection.line));
    note(connection.name, connection.line);
  }
  for (const auto& capacitor : net.capacitors) note(capacitor.node, capacitor.line);
  for (const auto& resistor : net.resistors) note(resistor.from, resistor.line), note(resistor.to, resistor.line);

  std::map<std::string, std::vector<std::size_t>> incident;
  for (std::size_t r = 0; r < net.resistors.size(); ++r) {
    const auto& resistor = net.resistors[r];
    if (resistor.from == resistor.to)
      throw std::runtime_error(where + ": resistor " + resistor_id(resistor, r) + " closes a loop on node " +
                               resistor.from + at_line(resistor.line));
    incident[resistor.from].push_back(r);
    incident[resistor.to].push_back(r);
  }

  // breadth first from the driver; an edge back to a reached node is a loop
  std::map<std::string, int> index;
  std::vector<bool> used(net.resistors.size(), false);
  tree.nodes.push_back({driver->name, -1, 0, 0});
  index[driver->name] = 0;
  for (std::size_t at = 0; at < tree.nodes.size(); ++at) {
    const std::string name = tree.nodes[at].name;
    for (std::size_t r : incident[name]) {
      if (used[r]) continue;
      used[r] = true;
      const auto& resistor = net.resistors[r];
      const std::string& other = resistor.from == name ? resistor.to : resistor.from;
      if (index.count(other))
        throw std::runtime_error(where + ": resistor " + resistor_id(resistor, r) + " between " + resistor.from +
                                 " and " + resistor.to + " closes a loop" + at_line(resistor.line));
      index[other] = static_cast<int>(tree.nodes.size());
      tree.nodes.push_back({other, static_cast<int>(at), resistor.value, 0});
    }
  }

  for (const auto& name : order)
    if (!index.count(name))
      throw std::runtime_error(where + ": floating node " + name + at_line(first_line[name]) +
                               " is not connected to the driver " + driver->name);

  for (const auto& capacitor : net.capacitors) tree.nodes[index[capacitor.node]].capacitance += capacitor.value;

  tree.driver = pin_of(*driver, delimiter, where);
  for (const auto& connection : net.connections) {
    if (&connection == driver) continue;
    TreePin pin = pin_of(connection, delimiter, where);
    pin.node = index[connection.name];
    tree.loads.push_back(pin);
  }
  return tree;
}

}  // namespace loadmodel::rc

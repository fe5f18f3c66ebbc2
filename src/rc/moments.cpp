// ----------------------------------------------------------------------------
// moments.cpp  admittance and transfer moments by traversal
// ----------------------------------------------------------------------------
#include "rc/moments.h"

#include <array>
#include <stdexcept>
#include <string>

namespace loadmodel::rc {

std::vector<double> node_capacitances(const Tree& tree, const std::vector<double>& load_capacitance) {
  if (load_capacitance.size() != tree.loads.size())
    throw std::invalid_argument("net " + tree.net + ": " + std::to_string(load_capacitance.size()) +
                                " pin capacitances for " + std::to_string(tree.loads.size()) + " loads");
  std::vector<double> capacitance(tree.nodes.size());
  for (std::size_t i = 0; i < tree.nodes.size(); ++i) capacitance[i] = tree.nodes[i].capacitance;
  for (std::size_t k = 0; k < tree.loads.size(); ++k) {
    if (!(load_capacitance[k] >= 0))
      throw std::invalid_argument("net " + tree.net + ": negative pin capacitance at load " +
                                  tree.loads[k].instance + "/" + tree.loads[k].pin);
    capacitance[tree.loads[k].node] += load_capacitance[k];
  }
  return capacitance;
}

Moments compute_moments(const Tree& tree, const std::vector<double>& load_capacitance) {
  const auto capacitance = node_capacitances(tree, load_capacitance);
  const std::size_t count = tree.nodes.size();
  Moments result;

  // admittance, leaves first: each subtree seen through its resistor as
  // Y / (1 + R Y) = Y - R Y^2 + R^2 Y^3 - R^3 Y^4 + R^4 Y^5, term by term.
  // The first three orders keep the expressions the pi was fitted with, so
  // their rounding and every pi stay as they were.
  std::vector<std::array<double, 5>> admittance(count, std::array<double, 5>{});
  for (std::size_t i = count; i-- > 0;) {
    auto& a = admittance[i];
    a[0] += capacitance[i];
    const int parent = tree.nodes[i].parent;
    if (parent < 0) continue;
    const double r = tree.nodes[i].resistance;
    auto& up = admittance[parent];
    up[0] += a[0];
    up[1] += a[1] - r * a[0] * a[0];
    up[2] += a[2] - 2 * r * a[0] * a[1] + r * r * a[0] * a[0] * a[0];
    up[3] += a[3] - r * (2 * a[0] * a[2] + a[1] * a[1]) + 3 * r * r * a[0] * a[0] * a[1] -
             r * r * r * a[0] * a[0] * a[0] * a[0];
    up[4] += a[4] - 2 * r * (a[0] * a[3] + a[1] * a[2]) + 3 * r * r * a[0] * (a[0] * a[2] + a[1] * a[1]) -
             4 * r * r * r * a[0] * a[0] * a[0] * a[1] + r * r * r * r * a[0] * a[0] * a[0] * a[0] * a[0];
  }
  result.y1 = admittance[0][0];
  result.y2 = admittance[0][1];
  result.y3 = admittance[0][2];
  result.y4 = admittance[0][3];
  result.y5 = admittance[0][4];

  // transfer moments, one order at a time
  std::vector<double> previous(count, 1.0), current(count, 0.0), downstream(count, 0.0);
  std::array<std::vector<double>, 3> order;
  for (int q = 0; q < 3; ++q) {
    for (std::size_t i = 0; i < count; ++i) downstream[i] = capacitance[i] * previous[i];
    for (std::size_t i = count; i-- > 1;) downstream[tree.nodes[i].parent] += downstream[i];
    current[0] = 0;
    for (std::size_t i = 1; i < count; ++i)
      current[i] = current[tree.nodes[i].parent] - tree.nodes[i].resistance * downstream[i];
    order[q] = current;
    previous = current;
  }
  for (const auto& load : tree.loads)
    result.loads.push_back({order[0][load.node], order[1][load.node], order[2][load.node]});
  return result;
}

std::size_t farthest_load(const std::vector<TransferMoments>& loads) {
  if (loads.empty()) throw std::invalid_argument("no loads to pick the farthest from");
  std::size_t farthest = 0;
  for (std::size_t k = 1; k < loads.size(); ++k)
    if (-loads[k].m1 > -loads[farthest].m1) farthest = k;
  return farthest;
}

}  // namespace loadmodel::rc

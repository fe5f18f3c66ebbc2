// ----------------------------------------------------------------------------
// test_trees.h  small RC trees built in the unit tests
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "rc/tree.h"

namespace loadmodel::fixture {

// driver at node 0, a load of pin A on each node named
inline rc::Tree make_tree(const std::vector<rc::TreeNode>& nodes, const std::vector<int>& load_nodes) {
  rc::Tree tree;
  tree.net = "unit";
  tree.nodes = nodes;
  tree.driver = {"driver", "X", "cell", 0};
  for (std::size_t k = 0; k < load_nodes.size(); ++k)
    tree.loads.push_back({"load_" + std::to_string(k + 1), "A", "cell", load_nodes[k]});
  return tree;
}

// N segments of R with C at the end of each, one load at the far end
inline rc::Tree uniform_line(int segments, double resistance, double capacitance) {
  std::vector<rc::TreeNode> nodes = {{"n0", -1, 0, 0}};
  for (int k = 1; k <= segments; ++k) nodes.push_back({"n" + std::to_string(k), k - 1, resistance, capacitance});
  return make_tree(nodes, {segments});
}

// trunk R0 to node a (Ca), branches R1 to b (Cb) and R2 to c (Cc)
struct TwoBranch {
  double r0, ca, r1, cb, r2, cc;
};

// b_first false lists the branches, and so the loads, the other way round
inline rc::Tree two_branch(const TwoBranch& t, bool b_first = true) {
  std::vector<rc::TreeNode> nodes = {{"root", -1, 0, 0}, {"a", 0, t.r0, t.ca}};
  if (b_first) {
    nodes.push_back({"b", 1, t.r1, t.cb});
    nodes.push_back({"c", 1, t.r2, t.cc});
    return make_tree(nodes, {2, 3});
  }
  nodes.push_back({"c", 1, t.r2, t.cc});
  nodes.push_back({"b", 1, t.r1, t.cb});
  return make_tree(nodes, {3, 2});
}

}  // namespace loadmodel::fixture

// ----------------------------------------------------------------------------
// tree.h  RC tree of one net
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "rc/spef.h"

namespace loadmodel::rc {

struct TreeNode {
  std::string name;
  int parent = -1;           // -1 at the driver
  double resistance = 0;     // ohm, to the parent
  double capacitance = 0;    // F, wire capacitance at the node; zero where none or 0 is given
};

struct TreePin {
  std::string instance;      // empty for a port
  std::string pin;           // pin name, or the port name
  std::string cell;
  int node = 0;

  // a port of the design, with no receiver cell
  bool port() const { return instance.empty() && cell.empty(); }
};

// nodes[0] is the driver pin and every parent comes before its children.
struct Tree {
  std::string net;
  std::vector<TreeNode> nodes;
  TreePin driver;
  std::vector<TreePin> loads;   // in *CONN order

  double total_capacitance() const;   // wire only, F
  double total_resistance() const;    // ohm
};

// Builds the tree from the driver out. A net with no driver or a second one,
// a pin listed twice in *CONN, a loop, and a node not connected to the driver
// (floating) are errors naming the resistor, node or *CONN entry and its line. An instance pin drives with
// direction O or B, a port with I or B. Floating is judged by resistor paths
// alone: a node's capacitance, zero included, plays no part.
Tree build_tree(const DetailedNet& net, char delimiter, const std::string& source);

}  // namespace loadmodel::rc

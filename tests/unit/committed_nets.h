// ----------------------------------------------------------------------------
// committed_nets.h  committed nets with their pin capacitance per edge
// ----------------------------------------------------------------------------
#pragma once

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "characterise/loads.h"
#include "liberty/reader.h"
#include "rc/spef.h"
#include "rc/tree.h"
#include "source_root.h"

namespace loadmodel::fixture {

struct CommittedEdge {
  std::string where;             // SET/KIT/FILE EDGE
  rc::Tree tree;
  std::vector<double> pins;      // F, the written Liberty's value of the edge per load
};

// Both edges of every net of the tuning and unseen sets of both kits. Each
// set must hold twelve nets.
inline std::vector<CommittedEdge> committed_edges() {
  namespace fs = std::filesystem;
  const fs::path root = source_root();
  const std::vector<std::pair<std::string, std::string>> kits = {{"sky130A", "tt_025C_1v80"},
                                                                  {"ihp-sg13g2", "typ_1p20V_25C"}};
  std::vector<CommittedEdge> edges;
  for (const auto& [kit, corner] : kits) {
    const fs::path lib = root / "liberty" / kit / (corner + ".lib");
    const auto written = liberty::read_pin_capacitances(lib);
    for (const char* set : {"tuning", "unseen"}) {
      std::vector<fs::path> files;
      for (const auto& entry : fs::directory_iterator(root / "tests" / "cases" / "nets" / set / kit))
        if (entry.path().extension() == ".spef") files.push_back(entry.path());
      std::sort(files.begin(), files.end());
      EXPECT_EQ(files.size(), 12u) << set << " " << kit;
      for (const auto& file : files) {
        const auto spef = rc::read_spef(file);
        const auto tree = rc::build_tree(spef.nets.at(0), spef.delimiter, file.string());
        for (auto edge : {characterise::Edge::rise, characterise::Edge::fall})
          edges.push_back({std::string(set) + "/" + kit + "/" + file.filename().string() + " " + characterise::edge_name(edge),
                           tree, characterise::load_pin_capacitances(tree, written, edge, lib.string())});
      }
    }
  }
  return edges;
}

}  // namespace loadmodel::fixture

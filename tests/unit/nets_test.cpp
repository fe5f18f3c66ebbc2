// ----------------------------------------------------------------------------
// nets_test.cpp  net generator, metal values and committed sets
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "characterise/kit.h"
#include "characterise/loads.h"
#include "liberty/reader.h"
#include "nets/nets.h"
#include "rc/generator.h"
#include "rc/moments.h"
#include "rc/spef.h"
#include "rc/tree.h"
#include "source_root.h"

namespace loadmodel::nets {

using characterise::Kit;
using characterise::load_cells;
using characterise::load_kit;
namespace {

namespace fs = std::filesystem;
const fs::path root = source_root();
const std::vector<std::string> kits = {"sky130A", "ihp-sg13g2"};

std::string read_text(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + file.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// ---- metal values ----------------------------------------------------------
// A LAYER block's number after a keyword, as the LEF writes it
double lef_value(const std::string& lef, const std::string& layer, const std::string& keyword) {
  const auto start = lef.find("\nLAYER " + layer + "\n");
  if (start == std::string::npos) throw std::runtime_error("no LAYER " + layer);
  const auto end = lef.find("\nEND " + layer, start);
  const std::string block = lef.substr(start, end - start);
  const std::regex pattern("\\n\\s*" + keyword + "\\s+([0-9.eE+-]+)\\s*;");
  std::smatch match;
  if (!std::regex_search(block, match, pattern)) throw std::runtime_error("no " + keyword + " in LAYER " + layer);
  return std::stod(match[1]);
}

TEST(Nets, MetalValuesMatchTheCitedLef) {
  for (const auto& name : kits) {
    const Kit kit = load_kit(root, name);
    const auto metals = load_metals(root, kit);
    ASSERT_EQ(metals.size(), 2u) << name;
    for (const auto& metal : metals) {
      const std::string lef = read_text(metal.source);
      const std::string at = name + " " + metal.layer;
      EXPECT_DOUBLE_EQ(metal.width, lef_value(lef, metal.layer, "WIDTH")) << at;
      EXPECT_DOUBLE_EQ(metal.rpersq, lef_value(lef, metal.layer, "RESISTANCE RPERSQ")) << at;
      EXPECT_DOUBLE_EQ(metal.cpersqdist, lef_value(lef, metal.layer, "CAPACITANCE\\s+CPERSQDIST")) << at;
      EXPECT_DOUBLE_EQ(metal.edgecap, lef_value(lef, metal.layer, "EDGECAPACITANCE")) << at;
    }
  }
}

// sky130A met1: 0.125 / 0.14 = 0.892857 ohm/um and
// 25.7784e-6 x 0.14 + 2 x 40.567e-6 = 84.743e-6 pF/um
TEST(Nets, PerMicronHandValues) {
  const rc::Metal metal = metal_per_um({"metal1", "met1", "", 0.14, 0.125, 25.7784e-6, 40.567e-6});
  EXPECT_NEAR(metal.ohms_per_um, 0.892857, 1e-6);
  EXPECT_NEAR(metal.farads_per_um, 84.7430e-18, 0.001e-18);
}

TEST(Nets, WrongKitAndShapeAreErrors) {
  EXPECT_THROW(load_kit(root, "nokit"), std::runtime_error);
  EXPECT_THROW(rc::shape_from_name("spiral"), std::runtime_error);
  EXPECT_EQ(rc::shape_from_name("far_heavy"), rc::Shape::far_heavy);
}

// The draws are seeded with the shape's value, so the older shapes must keep
// theirs for the committed sets to stand.
TEST(Nets, ShapeValuesAreFixed) {
  const std::vector<std::string> names = {"uniform_line", "branched_tree", "near_heavy",
                                          "far_heavy",    "resistive",     "many_load"};
  EXPECT_EQ(rc::shape_names(), names);
  for (std::size_t k = 0; k < names.size(); ++k) {
    EXPECT_EQ(static_cast<std::size_t>(rc::shape_from_name(names[k])), k) << names[k];
    EXPECT_EQ(rc::shape_name(static_cast<rc::Shape>(k)), names[k]);
  }
  EXPECT_EQ(static_cast<int>(rc::Shape::resistive), 4);
  EXPECT_EQ(static_cast<int>(rc::Shape::many_load), 5);
}

// ---- settings --------------------------------------------------------------
// A project root holding the sky130A kit file and config/nets.toml with one
// edit, so that a bad [many_load] table can be read
class ManyLoadSettings : public ::testing::Test {
 protected:
  void SetUp() override {
    scratch_ = fs::temp_directory_path() / ("loadmodel_nets_settings_" + std::to_string(getpid()));
    fs::create_directories(scratch_ / "config" / "kits");
    fs::copy_file(root / "config/kits/sky130A.toml", scratch_ / "config/kits/sky130A.toml");
    nets_ = read_text(root / "config/nets.toml");
  }
  void TearDown() override { fs::remove_all(scratch_); }

  rc::GeneratorSettings load(const std::string& from, const std::string& to) {
    std::string text = nets_;
    const auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("config/nets.toml has no '" + from + "'");
    text.replace(at, from.size(), to);
    std::ofstream(scratch_ / "config/nets.toml", std::ios::binary) << text;
    const Kit kit = load_kit(root, "sky130A");
    return load_generator_settings(scratch_, kit, load_cells(root, kit));
  }

  std::string failure(const std::string& from, const std::string& to) {
    try {
      load(from, to);
    } catch (const std::runtime_error& error) {
      return error.what();
    }
    return "no error";
  }

  fs::path scratch_;
  std::string nets_;
};

TEST_F(ManyLoadSettings, CommittedTableIsRead) {
  const auto settings = load("[many_load]", "[many_load]");
  EXPECT_EQ(settings.many_load.min_receivers, 8);
  EXPECT_EQ(settings.many_load.max_receivers, 24);
  EXPECT_EQ(settings.many_load.trunk_layer, "metal2");
  EXPECT_EQ(settings.many_load.stub_layer, "metal1");
  EXPECT_GT(settings.many_load.stub_length.high, settings.many_load.stub_length.low);
}

TEST_F(ManyLoadSettings, TwoReceiversAtLeast) {
  EXPECT_EQ(load("receivers   = [8, 24]", "receivers   = [2, 24]").many_load.min_receivers, 2);
  EXPECT_NE(failure("receivers   = [8, 24]", "receivers   = [1, 24]").find("[many_load] needs at least two receivers"),
            std::string::npos);
}

TEST_F(ManyLoadSettings, MissingOrGarbledEntriesAreErrors) {
  const std::vector<std::tuple<std::string, std::string, std::string>> cases = {
      {"[many_load]", "[few_loads]", "[many_load] receivers must be [low, high]"},
      {"receivers   = [8, 24]", "receivers   = \"many\"", "[many_load] receivers must be [low, high]"},
      {"trunk_pitch = [2.0, 6.0]", "trunk_pitch = [6.0, 2.0]", "[many_load] trunk_pitch must hold 0 < low < high"},
      {"stub_length = [2.0, 16.0]", "stub_length = [0.0, 16.0]", "[many_load] stub_length must hold 0 < low < high"},
      {"stub_layer  = \"metal1\"", "stub_layer  = \"metal9\"", "layer metal9 is not a [metal] table of kit sky130A"},
      {"trunk_layer = \"metal2\"", "", "[many_load] trunk_layer must be a string"},
  };
  for (const auto& [from, to, expected] : cases) {
    const std::string message = failure(from, to);
    EXPECT_NE(message.find(expected), std::string::npos) << to << ": " << message;
  }
}

// ---- committed sets --------------------------------------------------------
std::string set_folder(const std::string& set, const std::string& kit) { return "tests/cases/nets/" + set + "/" + kit; }

TEST(Nets, CommittedSetsRegenerateExactly) {
  int files = 0;
  for (const auto& name : kits) {
    const Kit kit = load_kit(root, name);
    const auto settings = load_generator_settings(root, kit, load_cells(root, kit));
    for (const auto& [set, seed] : {std::pair<std::string, int>{"tuning", 1}, {"unseen", 2}}) {
      for (const auto& shape_name : rc::shape_names()) {
        const std::string out = set_folder(set, name);
        const std::string command = "loadmodel nets --kit " + name + " --shape " + shape_name + " --seed " +
                                    std::to_string(seed) + " --count 2 --out " + out;
        for (const auto& net : rc::generate_nets(settings, rc::shape_from_name(shape_name), seed, 2, command)) {
          EXPECT_EQ(rc::spef_text(net.spef), read_text(root / out / (net.name + ".spef"))) << out << "/" << net.name;
          EXPECT_EQ(net.verilog, read_text(root / out / (net.name + ".v"))) << out << "/" << net.name;
          files += 2;
        }
      }
    }
  }
  EXPECT_EQ(files, 96);
}

// Only the draw's nets on which a row missed are committed, each under its
// seed and with the command that wrote the whole draw.
TEST(Nets, DrawsSetRegeneratesExactly) {
  int files = 0;
  for (const auto& name : kits) {
    const Kit kit = load_kit(root, name);
    const auto settings = load_generator_settings(root, kit, load_cells(root, kit));
    const std::string out = set_folder("draws", name);
    for (const auto& entry : fs::directory_iterator(root / out)) {
      if (entry.path().extension() != ".spef") continue;
      std::smatch match;
      const std::string stem = entry.path().stem().string();
      ASSERT_TRUE(std::regex_match(stem, match, std::regex(R"(draw(\d+)_([a-z_]+)_(\d+))"))) << stem;
      const int seed = std::stoi(match[1]);
      const std::string shape = match[2];
      const std::size_t index = std::stoul(match[3]);
      const std::string prefix = "draw" + std::string(match[1]) + "_";
      const std::string command = "loadmodel nets --kit " + name + " --shape " + shape + " --seed " + std::to_string(seed) +
                                  " --count 2 --prefix " + prefix + " --out " + out;
      const auto nets = rc::generate_nets(settings, rc::shape_from_name(shape), seed, 2, command);
      ASSERT_GE(nets.size(), index) << stem;
      const auto& net = nets[index - 1];
      EXPECT_EQ(prefix + net.name, stem);
      EXPECT_EQ(rc::spef_text(net.spef), read_text(entry.path())) << stem;
      EXPECT_EQ(net.verilog, read_text(root / out / (stem + ".v"))) << stem;
      files += 2;
    }
  }
  EXPECT_EQ(files, 14);
}

TEST(Nets, SeedsGiveDifferentNets) {
  const Kit kit = load_kit(root, "sky130A");
  const auto settings = load_generator_settings(root, kit, load_cells(root, kit));
  const auto first = rc::generate_nets(settings, rc::Shape::uniform_line, 1, 1, "unit");
  const auto second = rc::generate_nets(settings, rc::Shape::uniform_line, 2, 1, "unit");
  EXPECT_NE(first[0].length, second[0].length);
  EXPECT_EQ(rc::spef_text(first[0].spef), rc::spef_text(rc::generate_nets(settings, rc::Shape::uniform_line, 1, 1, "unit")[0].spef));
}

struct Loaded {
  std::string name;
  rc::SpefFile spef;
  rc::Tree tree;
};

std::vector<Loaded> committed(const std::string& kit, const std::string& shape) {
  std::vector<Loaded> nets;
  for (const char* set : {"tuning", "unseen"})
    for (int k = 1; k <= 2; ++k) {
      const fs::path file = root / set_folder(set, kit) / (shape + "_" + std::to_string(k) + ".spef");
      Loaded net{file.string(), rc::read_spef(file), {}};
      net.tree = rc::build_tree(net.spef.nets.at(0), net.spef.delimiter, net.name);
      nets.push_back(net);
    }
  return nets;
}

// The Totals line is the generator's own sum; the uniform line's resistance
// is also length x RPERSQ / WIDTH of its layer.
TEST(Nets, UniformLineTotalsByHand) {
  for (const auto& kit_name : kits) {
    const Kit kit = load_kit(root, kit_name);
    const auto settings = load_generator_settings(root, kit, load_cells(root, kit));
    const rc::Metal& metal = settings.metals.at(settings.uniform_line.layer);
    for (const auto& net : committed(kit_name, "uniform_line")) {
      std::smatch match;
      const std::string totals = net.spef.comments.at(3);
      ASSERT_TRUE(std::regex_match(totals, match, std::regex(R"(Totals: length (\d+) um, resistance ([0-9.]+) ohm, capacitance ([0-9.]+) fF)")))
          << totals;
      const double length = std::stod(match[1]);
      EXPECT_NEAR(net.tree.total_resistance(), length * metal.ohms_per_um, 1e-5 * length * metal.ohms_per_um) << net.name;
      EXPECT_NEAR(net.tree.total_capacitance(), length * metal.farads_per_um, 1e-5 * length * metal.farads_per_um) << net.name;
      EXPECT_NEAR(std::stod(match[2]), net.tree.total_resistance(), 1e-3) << net.name;
      EXPECT_NEAR(std::stod(match[3]) * 1e-15, net.tree.total_capacitance(), 1e-19) << net.name;
      ASSERT_EQ(net.tree.loads.size(), 1u);
      for (std::size_t i = 1; i < net.tree.nodes.size(); ++i)
        EXPECT_DOUBLE_EQ(net.tree.nodes[i].resistance, net.tree.nodes[1].resistance) << net.name;
    }
  }
}

// The description line lists the trunk first, then each branch.
TEST(Nets, BranchedTreesHaveUnequalBranches) {
  for (const auto& kit : kits)
    for (const auto& net : committed(kit, "branched_tree")) {
      EXPECT_GE(net.tree.loads.size(), 2u) << net.name;
      EXPECT_LE(net.tree.loads.size(), 4u) << net.name;
      const std::string description = net.spef.comments.at(2);
      const std::regex wire(R"((\d+) um of )");
      std::vector<double> lengths;
      for (auto it = std::sregex_iterator(description.begin(), description.end(), wire); it != std::sregex_iterator(); ++it)
        lengths.push_back(std::stod((*it)[1]));
      ASSERT_EQ(lengths.size(), net.tree.loads.size() + 1) << description;
      std::vector<double> branches(lengths.begin() + 1, lengths.end());
      std::sort(branches.begin(), branches.end());
      for (std::size_t k = 1; k < branches.size(); ++k) EXPECT_GT(branches[k], branches[k - 1]) << description;
    }
}

// ---- many_load nets --------------------------------------------------------
// Every receiver ends its own stub, and every leaf is a receiver.
void expect_receivers_at_leaves(const rc::Tree& tree, const std::string& where) {
  EXPECT_GE(tree.loads.size(), 8u) << where;
  EXPECT_LE(tree.loads.size(), 24u) << where;
  std::vector<int> children(tree.nodes.size(), 0);
  for (std::size_t k = 1; k < tree.nodes.size(); ++k) ++children.at(tree.nodes[k].parent);
  std::vector<int> leaves, loads;
  for (std::size_t k = 1; k < tree.nodes.size(); ++k)
    if (children[k] == 0) leaves.push_back(static_cast<int>(k));
  for (const auto& load : tree.loads) loads.push_back(load.node);
  std::sort(loads.begin(), loads.end());
  EXPECT_EQ(loads, leaves) << where;
}

TEST(Nets, ManyLoadReceiversAreLeaves) {
  for (const auto& kit : kits)
    for (const auto& net : committed(kit, "many_load")) expect_receivers_at_leaves(net.tree, net.name);
}

// Seeds beyond the committed two, to reach both ends of the receiver range
TEST(Nets, ManyLoadReceiverCountOverSeeds) {
  const Kit kit = load_kit(root, "ihp-sg13g2");
  const auto settings = load_generator_settings(root, kit, load_cells(root, kit));
  std::size_t fewest = 100, most = 0;
  for (std::uint64_t seed = 1; seed <= 40; ++seed)
    for (const auto& net : rc::generate_nets(settings, rc::Shape::many_load, seed, 2, "unit")) {
      const std::string where = net.name + " seed " + std::to_string(seed);
      const auto tree = rc::build_tree(net.spef.nets.at(0), net.spef.delimiter, where);
      expect_receivers_at_leaves(tree, where);
      fewest = std::min(fewest, tree.loads.size());
      most = std::max(most, tree.loads.size());
    }
  EXPECT_LE(fewest, 10u);
  EXPECT_GE(most, 22u);
}

// The receivers' rising pin capacitance from the committed typical Liberty
// must be well over the wire's own, on every committed many_load net.
TEST(Nets, ManyLoadPinsOutweighTheWire) {
  const std::vector<std::pair<std::string, std::string>> libraries = {{"sky130A", "tt_025C_1v80"},
                                                                      {"ihp-sg13g2", "typ_1p20V_25C"}};
  for (const auto& [kit, corner] : libraries) {
    const fs::path lib = root / "liberty" / kit / (corner + ".lib");
    const auto written = liberty::read_pin_capacitances(lib);
    for (const auto& net : committed(kit, "many_load")) {
      const auto pins = characterise::load_pin_capacitances(net.tree, written, characterise::Edge::rise, lib.string());
      double total = 0;
      for (const double pin : pins) {
        EXPECT_GT(pin, 1e-15) << net.name;
        EXPECT_LT(pin, 5e-15) << net.name;
        total += pin;
      }
      EXPECT_GT(total, 1.5 * net.tree.total_capacitance())
          << net.name << ": pins " << total / 1e-15 << " fF, wire " << net.tree.total_capacitance() / 1e-15 << " fF";
    }
  }
}

TEST(Nets, ManyLoadSameSeedSameNet) {
  const Kit kit = load_kit(root, "sky130A");
  const auto settings = load_generator_settings(root, kit, load_cells(root, kit));
  const auto first = rc::generate_nets(settings, rc::Shape::many_load, 1, 2, "unit");
  const auto again = rc::generate_nets(settings, rc::Shape::many_load, 1, 2, "unit");
  const auto other = rc::generate_nets(settings, rc::Shape::many_load, 2, 2, "unit");
  for (std::size_t k = 0; k < first.size(); ++k) {
    EXPECT_EQ(rc::spef_text(first[k].spef), rc::spef_text(again[k].spef)) << first[k].name;
    EXPECT_EQ(first[k].verilog, again[k].verilog) << first[k].name;
    EXPECT_NE(rc::spef_text(first[k].spef), rc::spef_text(other[k].spef)) << first[k].name;
  }
}

// The heaviest node sits at the far end (far_heavy) or next to the driver
// (near_heavy), and holds more than half the net's capacitance.
TEST(Nets, HeavyEndsWhereTheShapeSaysSo) {
  for (const auto& kit : kits) {
    for (const char* shape : {"near_heavy", "far_heavy"}) {
      for (const auto& net : committed(kit, shape)) {
        const auto& nodes = net.tree.nodes;
        const auto heaviest = std::max_element(nodes.begin(), nodes.end(), [](const auto& a, const auto& b) {
          return a.capacitance < b.capacitance;
        });
        EXPECT_GT(heaviest->capacitance, 0.5 * net.tree.total_capacitance()) << net.name;
        double path = 0;
        for (int at = static_cast<int>(heaviest - nodes.begin()); at > 0; at = nodes[at].parent) path += nodes[at].resistance;
        if (std::string(shape) == "far_heavy") {
          EXPECT_EQ(static_cast<int>(heaviest - nodes.begin()), net.tree.loads.at(0).node) << net.name;
        } else {
          EXPECT_LT(path, 0.05 * net.tree.total_resistance()) << net.name;
        }
      }
    }
  }
}

// Output resistance of the net driver: slope of cell_rise or cell_fall over
// the last load interval, at the middle slew row, divided by ln 2.
double driver_resistance(const fs::path& lib, const std::string& cell) {
  const std::string text = read_text(lib);
  const auto start = text.find("cell (" + cell + ")");
  if (start == std::string::npos) throw std::runtime_error(lib.string() + " has no cell " + cell);
  double largest = 0;
  for (const char* table : {"cell_rise", "cell_fall"}) {
    const auto at = text.find(std::string(table) + " (", start);
    std::smatch match;
    const std::string group = text.substr(at, 4000);
    if (!std::regex_search(group, match, std::regex(R"re(index_2\s*\(\s*"([^"]+)")re")))
      throw std::runtime_error("no index_2 in " + std::string(table));
    std::vector<double> loads, row;
    std::stringstream index(match[1].str());
    for (std::string item; std::getline(index, item, ',');) loads.push_back(std::stod(item));
    const auto values = group.find("values");
    std::vector<std::string> rows;
    const std::regex quoted(R"re("([^"]+)")re");
    for (auto it = std::sregex_iterator(group.begin() + values, group.end(), quoted); it != std::sregex_iterator(); ++it)
      rows.push_back((*it)[1]);
    std::stringstream middle(rows.at(rows.size() / 2));
    for (std::string item; std::getline(middle, item, ',');) row.push_back(std::stod(item));
    const std::size_t n = loads.size();
    largest = std::max(largest, (row.at(n - 1) - row.at(n - 2)) / (loads[n - 1] - loads[n - 2]) / std::log(2.0));
  }
  return largest * 1e3;   // ns/pF is kohm
}

TEST(Nets, ResistiveWiresOutweighTheDriver) {
  const std::vector<std::pair<std::string, std::string>> libraries = {{"sky130A", "tt_025C_1v80"},
                                                                      {"ihp-sg13g2", "typ_1p20V_25C"}};
  for (const auto& [kit, corner] : libraries) {
    const auto nets = committed(kit, "resistive");
    const double driver = driver_resistance(root / "liberty" / kit / (corner + ".lib"), nets[0].tree.driver.cell);
    EXPECT_GT(driver, 50.0) << kit;
    for (const auto& net : nets) EXPECT_GT(net.tree.total_resistance(), driver) << net.name;
  }
}

}  // namespace
}  // namespace loadmodel::nets

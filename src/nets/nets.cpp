// ----------------------------------------------------------------------------
// nets.cpp  generator settings of a kit
// ----------------------------------------------------------------------------
#include "nets/nets.h"

#include <algorithm>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace fs = std::filesystem;

namespace loadmodel::nets {

using characterise::Arc;
using characterise::Cell;
using characterise::Kit;

namespace {

toml::table parse(const fs::path& file) {
  try {
    return toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(file.string() + ": " + std::string(error.description()));
  }
}

std::string text(const toml::node_view<const toml::node>& node, const std::string& where) {
  auto value = node.value<std::string>();
  if (!value || value->empty()) throw std::runtime_error(where + " must be a string");
  return *value;
}

double positive(const toml::node_view<const toml::node>& node, const std::string& where) {
  auto value = node.value<double>();
  if (!value || !(*value > 0)) throw std::runtime_error(where + " must be a positive number");
  return *value;
}

rc::Range range(const toml::node_view<const toml::node>& node, const std::string& where) {
  const auto* array = node.as_array();
  if (!array || array->size() != 2) throw std::runtime_error(where + " must be [low, high]");
  auto low = (*array)[0].value<double>(), high = (*array)[1].value<double>();
  if (!low || !high || !(*low > 0) || !(*high > *low)) throw std::runtime_error(where + " must hold 0 < low < high");
  return {*low, *high};
}

const Cell& find_cell(const std::vector<Cell>& cells, const std::string& name, const std::string& where) {
  const auto found = std::find_if(cells.begin(), cells.end(), [&](const Cell& cell) { return cell.name == name; });
  if (found == cells.end()) throw std::runtime_error(where + ": cell " + name + " is not in the kit's cell list");
  return *found;
}

}  // namespace

std::vector<MetalSource> load_metals(const fs::path& project_root, const Kit& kit) {
  const fs::path file = project_root / "config" / "kits" / (kit.name + ".toml");
  const toml::table config = parse(file);
  const auto* metals = config["metal"].as_table();
  if (!metals || metals->empty()) throw std::runtime_error(file.string() + ": no [metal.NAME] tables");
  std::vector<MetalSource> result;
  for (const auto& [key, node] : *metals) {
    const auto* table = node.as_table();
    const std::string where = file.string() + ": [metal." + std::string(key.str()) + "]";
    if (!table) throw std::runtime_error(where + " is not a table");
    const toml::node_view<const toml::node> view(table);
    MetalSource metal;
    metal.name = std::string(key.str());
    metal.layer = text(view["layer"], where + " layer");
    metal.source = kit.root / text(view["source"], where + " source");
    if (!fs::exists(metal.source)) throw std::runtime_error(where + ": source " + metal.source.string() + " not found");
    metal.width = positive(view["width"], where + " width");
    metal.rpersq = positive(view["rpersq"], where + " rpersq");
    metal.cpersqdist = positive(view["cpersqdist"], where + " cpersqdist");
    metal.edgecap = positive(view["edgecap"], where + " edgecap");
    result.push_back(metal);
  }
  return result;
}

rc::Metal metal_per_um(const MetalSource& metal) {
  return {metal.layer, metal.rpersq / metal.width, (metal.cpersqdist * metal.width + 2 * metal.edgecap) * 1e-12};
}

rc::GeneratorSettings load_generator_settings(const fs::path& project_root, const Kit& kit,
                                              const std::vector<Cell>& cells) {
  rc::GeneratorSettings settings;
  for (const auto& metal : load_metals(project_root, kit)) settings.metals[metal.name] = metal_per_um(metal);

  // driver and receivers
  const fs::path kit_file = project_root / "config" / "kits" / (kit.name + ".toml");
  const toml::table kit_config = parse(kit_file);
  const std::string where = kit_file.string() + ": [nets]";
  const Cell& driver = find_cell(cells, text(kit_config["nets"]["driver"], where + " driver"), where);
  if (driver.role != "driver") throw std::runtime_error(where + ": " + driver.name + " is not a driver");
  const Arc& arc = driver.data_arc();
  settings.driver = {driver.name, driver.output, arc.from, arc.side};

  const auto* receivers = kit_config["nets"]["receivers"].as_array();
  if (!receivers || receivers->empty()) throw std::runtime_error(where + " receivers must list CELL/PIN entries");
  for (const auto& node : *receivers) {
    const std::string entry = node.value_or(std::string());
    const auto slash = entry.find('/');
    if (slash == std::string::npos) throw std::runtime_error(where + ": receiver '" + entry + "' is not CELL/PIN");
    const Cell& cell = find_cell(cells, entry.substr(0, slash), where);
    const std::string pin = entry.substr(slash + 1);
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
      throw std::runtime_error(where + ": " + cell.name + " has no input " + pin);
    settings.receivers.push_back({cell.name, pin, cell.output, cell.first_arc_from(pin).side});
  }

  // shapes
  const fs::path file = project_root / "config" / "nets.toml";
  const toml::table config = parse(file);
  const std::string in = file.string() + ": ";
  settings.segment_length = positive(config["segments"]["length"], in + "[segments] length");
  settings.min_segments = static_cast<int>(positive(config["segments"]["min"], in + "[segments] min"));

  settings.uniform_line.layer = text(config["uniform_line"]["layer"], in + "[uniform_line] layer");
  settings.uniform_line.length = range(config["uniform_line"]["length"], in + "[uniform_line] length");

  auto& tree = settings.branched_tree;
  tree.trunk_layer = text(config["branched_tree"]["trunk_layer"], in + "[branched_tree] trunk_layer");
  tree.trunk_length = range(config["branched_tree"]["trunk_length"], in + "[branched_tree] trunk_length");
  tree.branch_layer = text(config["branched_tree"]["branch_layer"], in + "[branched_tree] branch_layer");
  tree.branch_length = range(config["branched_tree"]["branch_length"], in + "[branched_tree] branch_length");
  const rc::Range branches = range(config["branched_tree"]["branches"], in + "[branched_tree] branches");
  tree.min_branches = static_cast<int>(branches.low);
  tree.max_branches = static_cast<int>(branches.high);
  if (tree.min_branches < 2) throw std::runtime_error(in + "[branched_tree] needs at least two branches");

  auto& near = settings.near_heavy;
  near.stub_layer = text(config["near_heavy"]["stub_layer"], in + "[near_heavy] stub_layer");
  near.stub_length = range(config["near_heavy"]["stub_length"], in + "[near_heavy] stub_length");
  near.heavy_capacitance = range(config["near_heavy"]["heavy_capacitance"], in + "[near_heavy] heavy_capacitance");
  near.wire_layer = text(config["near_heavy"]["wire_layer"], in + "[near_heavy] wire_layer");
  near.wire_length = range(config["near_heavy"]["wire_length"], in + "[near_heavy] wire_length");

  auto& far = settings.far_heavy;
  far.layer = text(config["far_heavy"]["layer"], in + "[far_heavy] layer");
  far.length = range(config["far_heavy"]["length"], in + "[far_heavy] length");
  far.heavy_capacitance = range(config["far_heavy"]["heavy_capacitance"], in + "[far_heavy] heavy_capacitance");

  settings.resistive.layer = text(config["resistive"]["layer"], in + "[resistive] layer");
  settings.resistive.length = range(config["resistive"]["length"], in + "[resistive] length");

  auto& many = settings.many_load;
  const rc::Range fanout = range(config["many_load"]["receivers"], in + "[many_load] receivers");
  many.min_receivers = static_cast<int>(fanout.low);
  many.max_receivers = static_cast<int>(fanout.high);
  if (many.min_receivers < 2) throw std::runtime_error(in + "[many_load] needs at least two receivers");
  many.trunk_layer = text(config["many_load"]["trunk_layer"], in + "[many_load] trunk_layer");
  many.trunk_pitch = range(config["many_load"]["trunk_pitch"], in + "[many_load] trunk_pitch");
  many.stub_layer = text(config["many_load"]["stub_layer"], in + "[many_load] stub_layer");
  many.stub_length = range(config["many_load"]["stub_length"], in + "[many_load] stub_length");

  for (const auto& layer : {settings.uniform_line.layer, tree.trunk_layer, tree.branch_layer, near.stub_layer,
                            near.wire_layer, far.layer, settings.resistive.layer, many.trunk_layer, many.stub_layer})
    if (!settings.metals.count(layer))
      throw std::runtime_error(in + "layer " + layer + " is not a [metal] table of kit " + kit.name);
  return settings;
}

}  // namespace loadmodel::nets

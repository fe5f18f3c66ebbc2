// ----------------------------------------------------------------------------
// kit.cpp  kit, corner and cell configuration
// ----------------------------------------------------------------------------
#include "characterise/kit.h"
#include "spice/files.h"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <utility>

#include <toml++/toml.hpp>

namespace fs = std::filesystem;

namespace loadmodel::characterise {

namespace {

std::string required_string(const toml::table& table, const std::string& key, const fs::path& file) {
  auto value = table[key].value<std::string>();
  if (!value || value->empty()) throw std::runtime_error(file.string() + ": missing string '" + key + "'");
  return *value;
}

double required_number(const toml::table& table, const std::string& key, const fs::path& file) {
  auto value = table[key].value<double>();
  if (!value) throw std::runtime_error(file.string() + ": missing number '" + key + "'");
  return *value;
}

// a string that may be left out, but not given as another type
std::string optional_string(const toml::table& table, const std::string& key, const std::string& fallback,
                            const std::string& where) {
  const auto node = table[key];
  if (!node) return fallback;
  auto value = node.value<std::string>();
  if (!value) throw std::runtime_error(where + ": " + key + " must be a string");
  return *value;
}

// a table that may be left out, but not given as another type
const toml::table* optional_table(const toml::table& table, const std::string& key, const std::string& where) {
  const auto node = table[key];
  if (node && !node.as_table()) throw std::runtime_error(where + ": " + key + " must be a table");
  return node.as_table();
}

// CELL/PIN as its two names
std::pair<std::string, std::string> cell_pin(const toml::table& table, const std::string& key, const fs::path& file) {
  const std::string entry = required_string(table, key, file);
  const auto slash = entry.find('/');
  if (slash == std::string::npos || slash == 0 || slash + 1 == entry.size() || entry.find('/', slash + 1) != std::string::npos)
    throw std::runtime_error(file.string() + ": " + key + " '" + entry + "' is not CELL/PIN");
  return {entry.substr(0, slash), entry.substr(slash + 1)};
}

// glob with one '*' in the file name, sorted
std::vector<fs::path> glob_files(const fs::path& pattern) {
  const std::string name = pattern.filename().string();
  const auto star = name.find('*');
  std::vector<fs::path> found;
  if (star == std::string::npos) {
    if (fs::exists(pattern)) found.push_back(pattern);
    return found;
  }
  const std::string head = name.substr(0, star), tail = name.substr(star + 1);
  if (!fs::is_directory(pattern.parent_path())) return found;
  for (const auto& entry : fs::directory_iterator(pattern.parent_path())) {
    const std::string file = entry.path().filename().string();
    if (file.size() >= head.size() + tail.size() && file.compare(0, head.size(), head) == 0 &&
        file.compare(file.size() - tail.size(), tail.size(), tail) == 0)
      found.push_back(entry.path());
  }
  std::sort(found.begin(), found.end());
  return found;
}

std::vector<std::string> subckt_ports(const fs::path& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in) throw std::runtime_error("cannot read cell netlist " + netlist.string());
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    std::transform(keyword.begin(), keyword.end(), keyword.begin(), ::tolower);
    if (keyword != ".subckt" || name != cell) continue;
    std::vector<std::string> ports;
    for (std::string port; words >> port;) ports.push_back(port);
    if (ports.empty()) throw std::runtime_error(netlist.string() + ": subcircuit " + cell + " has no ports");
    return ports;
  }
  throw std::runtime_error(netlist.string() + ": no subcircuit " + cell);
}

double lef_area(const fs::path& lef, const std::string& cell) {
  std::ifstream in(lef);
  if (!in) throw std::runtime_error("cannot read LEF " + lef.string());
  std::string line;
  bool inside = false;
  const std::regex size_pattern(R"(^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;)");
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (keyword == "MACRO") inside = (name == cell);
    if (!inside) continue;
    std::smatch match;
    if (std::regex_search(line, match, size_pattern)) return std::stod(match[1]) * std::stod(match[2]);
    if (keyword == "END" && name == cell) break;
  }
  throw std::runtime_error(lef.string() + ": no SIZE for macro " + cell);
}

// side inputs of one state, each held at 0 or 1
SideState side_state(const toml::table& table, const std::string& where) {
  SideState state;
  for (const auto& [pin, level] : table) {
    auto value = level.value_exact<int64_t>();
    if (!value || (*value != 0 && *value != 1))
      throw std::runtime_error(where + ": side input " + std::string(pin.str()) + " is not 0 or 1");
    state[std::string(pin.str())] = static_cast<int>(*value);
  }
  return state;
}

SideState side_state(const toml::table& parent, const std::string& key, const std::string& where) {
  const auto* table = parent[key].as_table();
  if (!table) throw std::runtime_error(where + ": " + key + " must be a table of side inputs");
  return side_state(*table, where);
}

}  // namespace

// ---- expansion -------------------------------------------------------------
std::string expand_environment(const std::string& text) {
  static const std::regex word(R"(\$([A-Za-z_][A-Za-z0-9_]*))");
  std::string result;
  auto begin = std::sregex_iterator(text.begin(), text.end(), word);
  std::size_t last = 0;
  for (auto it = begin; it != std::sregex_iterator(); ++it) {
    const std::string name = (*it)[1];
    const char* value = std::getenv(name.c_str());
    if (!value || !*value) throw std::runtime_error("environment variable " + name + " is not set (needed by '" + text + "')");
    result += text.substr(last, it->position() - last) + value;
    last = it->position() + it->length();
  }
  return result + text.substr(last);
}

// ---- kit -------------------------------------------------------------------
const Corner& Kit::corner(const std::string& corner_name) const {
  for (const auto& corner : corners)
    if (corner.name == corner_name) return corner;
  throw std::runtime_error("kit " + name + " has no corner " + corner_name);
}

std::string Kit::model_lines(const Corner& corner) const {
  return ".lib \"" + model_lib.string() + "\" " + section_prefix + corner.section + "\n";
}

const Arc& Cell::first_arc_from(const std::string& pin) const {
  for (const auto& arc : arcs)
    if (arc.from == pin) return arc;
  throw std::runtime_error("cell " + name + " has no arc from pin " + pin);
}

std::vector<std::string> Cell::outputs() const {
  std::vector<std::string> pins = {output};
  pins.insert(pins.end(), other_outputs.begin(), other_outputs.end());
  return pins;
}

std::string Cell::function_of(const std::string& output_pin) const {
  if (output_pin == output) return function;
  const auto found = functions.find(output_pin);
  if (found == functions.end()) throw std::runtime_error("cell " + name + " gives no function for output " + output_pin);
  return found->second;
}

const SideState& Cell::pincap_state(const std::string& pin) const {
  const auto held = pin_states.find(pin);
  if (held != pin_states.end()) return held->second;
  return first_arc_from(pin).side;
}

std::string FlipFlop::clear_pin() const {
  if (clear.empty()) return "";
  if (clear.size() < 2 || clear.front() != '!') throw std::runtime_error("ff clear '" + clear + "' is not an active-low pin (!PIN)");
  return clear.substr(1);
}

std::vector<Cell> liberty_cells(const std::vector<Cell>& cells) {
  std::vector<Cell> written;
  for (const auto& cell : cells)
    if (cell.liberty) written.push_back(cell);
  return written;
}

std::vector<std::string> kit_names(const fs::path& project_root) {
  std::vector<std::string> names;
  for (const auto& file : glob_files(project_root / "config" / "kits" / "*.toml")) names.push_back(file.stem().string());
  return names;
}

Kit load_kit(const fs::path& project_root, const std::string& name) {
  const fs::path file = project_root / "config" / "kits" / (name + ".toml");
  if (!fs::exists(file)) throw std::runtime_error("unknown kit " + name + ": no " + file.string());

  toml::table config;
  try {
    config = toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(file.string() + ": " + std::string(error.description()));
  }

  Kit kit;
  kit.name = required_string(config, "name", file);
  if (kit.name != name) throw std::runtime_error(file.string() + ": name is " + kit.name + ", not " + name);
  kit.signoff_kit = required_string(config, "signoff_kit", file);
  kit.root = expand_environment(required_string(config, "root", file));

  // models
  const auto* models = config["models"].as_table();
  if (!models) throw std::runtime_error(file.string() + ": missing [models]");
  kit.model_lib = kit.root / required_string(*models, "lib", file);
  kit.section_prefix = (*models)["section_prefix"].value_or(std::string());
  if (auto text = (*models)["spiceinit"].value<std::string>()) kit.spiceinit = *text;
  else if (auto init = (*models)["spiceinit_file"].value<std::string>()) kit.spiceinit = spice::read_text(kit.root / *init);
  else throw std::runtime_error(file.string() + ": [models] needs spiceinit or spiceinit_file");
  if (const auto* environment = (*models)["environment"].as_table())
    for (const auto& [key, value] : *environment) {
      auto text = value.value<std::string>();
      if (!text) throw std::runtime_error(file.string() + ": environment " + std::string(key.str()) + " is not a string");
      kit.environment[std::string(key.str())] = *text;
    }
  if (!fs::exists(kit.model_lib)) throw std::runtime_error(file.string() + ": model file " + kit.model_lib.string() + " not found");

  // cells
  const auto* cells = config["cells"].as_table();
  if (!cells) throw std::runtime_error(file.string() + ": missing [cells]");
  kit.netlist = kit.root / required_string(*cells, "netlist", file);
  kit.lef = kit.root / required_string(*cells, "lef", file);
  kit.liberty_files = glob_files(kit.root / required_string(*cells, "liberty", file));
  if (kit.liberty_files.empty()) throw std::runtime_error(file.string() + ": no shipped Liberty matches " + required_string(*cells, "liberty", file));

  // supplies
  const auto* supplies = config["supplies"].as_table();
  if (!supplies) throw std::runtime_error(file.string() + ": missing [supplies]");
  kit.supplies.power = required_string(*supplies, "power", file);
  kit.supplies.ground = required_string(*supplies, "ground", file);
  kit.supplies.nwell = (*supplies)["nwell"].value_or(std::string());
  kit.supplies.pwell = (*supplies)["pwell"].value_or(std::string());
  kit.supplies.pg_pins = (*supplies)["pg_pins"].value_or(false);

  // corners
  const auto* corners = config["corner"].as_array();
  if (!corners || corners->empty()) throw std::runtime_error(file.string() + ": no [[corner]]");
  for (const auto& node : *corners) {
    const auto* table = node.as_table();
    if (!table) throw std::runtime_error(file.string() + ": [[corner]] is not a table");
    Corner corner;
    corner.name = required_string(*table, "name", file);
    corner.section = required_string(*table, "section", file);
    corner.vdd = required_number(*table, "vdd", file);
    corner.temperature = required_number(*table, "temperature", file);
    corner.built = (*table)["built"].value_or(false);
    if (corner.vdd <= 0) throw std::runtime_error(file.string() + ": corner " + corner.name + " has vdd <= 0");
    kit.corners.push_back(corner);
  }

  // delay-matched pin capacitance
  const auto* match = config["delay_match"].as_table();
  if (!match) throw std::runtime_error(file.string() + ": missing [delay_match]");
  auto& choice = kit.delay_match;
  std::tie(choice.driver, choice.driver_pin) = cell_pin(*match, "driver", file);
  std::tie(choice.receiver, choice.receiver_pin) = cell_pin(*match, "receiver", file);
  const auto receivers = (*match)["receivers"].value_exact<int64_t>();
  if (!receivers || *receivers < 1) throw std::runtime_error(file.string() + ": [delay_match] receivers must be a positive integer");
  choice.receivers = static_cast<std::size_t>(*receivers);
  choice.wire = required_number(*match, "wire", file);
  choice.slew = required_number(*match, "slew", file);
  if (!(choice.wire >= 0) || !(choice.slew > 0))
    throw std::runtime_error(file.string() + ": [delay_match] needs wire >= 0 and slew > 0");
  return kit;
}

// ---- cells -----------------------------------------------------------------
std::vector<Cell> load_cells(const fs::path& project_root, const Kit& kit) {
  const fs::path file = project_root / "config" / "cells" / (kit.name + ".toml");
  if (!fs::exists(file)) throw std::runtime_error("kit " + kit.name + " has no cell list " + file.string());
  toml::table config;
  try {
    config = toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(file.string() + ": " + std::string(error.description()));
  }
  const auto* list = config["cell"].as_array();
  if (!list || list->empty()) throw std::runtime_error(file.string() + ": no [[cell]]");

  const std::set<std::string> supply_pins = {kit.supplies.power, kit.supplies.ground, kit.supplies.nwell, kit.supplies.pwell};
  std::vector<Cell> cells;
  for (const auto& node : *list) {
    const auto* table = node.as_table();
    if (!table) throw std::runtime_error(file.string() + ": [[cell]] is not a table");
    Cell cell;
    cell.name = required_string(*table, "name", file);
    cell.role = required_string(*table, "role", file);
    cell.output = required_string(*table, "output", file);
    cell.function = required_string(*table, "function", file);
    const auto* arcs = (*table)["arc"].as_array();
    if (!arcs || arcs->empty()) throw std::runtime_error(file.string() + ": cell " + cell.name + " has no arc");
    for (const auto& arc_node : *arcs) {
      const auto* arc_table = arc_node.as_table();
      if (!arc_table) throw std::runtime_error(file.string() + ": an arc of " + cell.name + " is not a table");
      Arc arc;
      arc.from = required_string(*arc_table, "from", file);
      arc.sense = required_string(*arc_table, "sense", file);
      arc.type = (*arc_table)["type"].value_or(std::string("combinational"));
      const std::string arc_name = cell.name + "/" + arc.from;
      arc.to = optional_string(*arc_table, "to", cell.output, file.string() + ": arc " + arc_name);
      arc.data = (*arc_table)["data"].value_or(std::string());
      arc.clear = (*arc_table)["clear"].value_or(std::string());
      if (arc.type == "combinational") {
        if (arc.sense != "positive_unate" && arc.sense != "negative_unate")
          throw std::runtime_error(file.string() + ": arc " + arc_name + " has sense " + arc.sense);
        if (!arc.data.empty() || !arc.clear.empty())
          throw std::runtime_error(file.string() + ": combinational arc " + arc_name + " names a data or clear pin");
      } else if (arc.type == "rising_edge") {
        if (arc.sense != "non_unate") throw std::runtime_error(file.string() + ": clock arc " + arc_name + " must be non_unate");
        if (arc.data.empty()) throw std::runtime_error(file.string() + ": clock arc " + arc_name + " names no data pin");
      } else if (arc.type == "clear" || arc.type == "preset") {
        if (arc.sense != "positive_unate" && arc.sense != "negative_unate")
          throw std::runtime_error(file.string() + ": " + arc.type + " arc " + arc_name + " has sense " + arc.sense);
        if (!arc.data.empty() || !arc.clear.empty())
          throw std::runtime_error(file.string() + ": " + arc.type + " arc " + arc_name + " names a data or clear pin");
      } else if (arc.type == "three_state_enable" || arc.type == "three_state_disable") {
        // Both kits' three-state drivers are enabled by a low TE_B.
        const std::string sense = arc.type == "three_state_enable" ? "negative_unate" : "positive_unate";
        if (arc.sense != sense)
          throw std::runtime_error(file.string() + ": " + arc.type + " arc " + arc_name + " must be " + sense +
                                   " (an active-low enable)");
      } else {
        throw std::runtime_error(file.string() + ": arc " + arc_name + " has type " + arc.type);
      }

      const std::string where = file.string() + ": arc " + arc_name;
      if (arc.three_state()) {
        if ((*arc_table)["side"] || (*arc_table)["sides"]) throw std::runtime_error(where + " takes rise and fall states, not side");
        arc.rise = side_state(*arc_table, "rise", where);
        arc.fall = side_state(*arc_table, "fall", where);
        arc.side = arc.rise;
        arc.sides = {arc.rise, arc.fall};
      } else {
        if ((*arc_table)["rise"] || (*arc_table)["fall"]) throw std::runtime_error(where + " takes side states, not rise and fall");
        if ((*arc_table)["side"] && (*arc_table)["sides"]) throw std::runtime_error(where + " has both side and sides");
        if (const auto* list = (*arc_table)["sides"].as_array()) {
          if (list->empty()) throw std::runtime_error(where + ": sides is empty");
          for (const auto& state : *list) {
            const auto* state_table = state.as_table();
            if (!state_table) throw std::runtime_error(where + ": sides must hold tables");
            arc.sides.push_back(side_state(*state_table, where));
          }
        } else {
          arc.sides.push_back((*arc_table)["side"] ? side_state(*arc_table, "side", where) : SideState{});
        }
        arc.side = arc.sides.front();
        if (arc.sides.size() > 1 && arc.type != "combinational")
          throw std::runtime_error(where + ": only a combinational arc may list several side states");
      }
      if (!arc.clear.empty() && (!arc.side.count(arc.clear) || arc.side.at(arc.clear) != 1))
        throw std::runtime_error(file.string() + ": clear pin " + arc.clear + " of " + arc_name + " must be held at 1 on the arc");
      cell.arcs.push_back(arc);
    }

    cell.liberty = (*table)["liberty"].value_or(true);
    cell.drive_ohms = (*table)["drive_ohms"].value_or(0.0);
    if (!(cell.drive_ohms >= 0)) throw std::runtime_error(file.string() + ": drive_ohms of " + cell.name + " is negative");
    if (const auto* others = (*table)["other_outputs"].as_array())
      for (const auto& other : *others) {
        auto pin = other.value<std::string>();
        if (!pin) throw std::runtime_error(file.string() + ": other_outputs of " + cell.name + " must be pin names");
        cell.other_outputs.push_back(*pin);
      }
    const std::string cell_where = file.string() + ": cell " + cell.name;
    if (const auto* functions = optional_table(*table, "functions", cell_where))
      for (const auto& [pin, function] : *functions) {
        auto text = function.value<std::string>();
        if (!text || text->empty()) throw std::runtime_error(file.string() + ": functions of " + cell.name + " must be strings");
        cell.functions[std::string(pin.str())] = *text;
      }
    if (const auto* ff = optional_table(*table, "ff", cell_where)) {
      const fs::path where = file.string() + ": ff of " + cell.name;
      cell.ff.state = required_string(*ff, "state", where);
      cell.ff.inverted_state = required_string(*ff, "inverted_state", where);
      cell.ff.next_state = required_string(*ff, "next_state", where);
      cell.ff.clocked_on = required_string(*ff, "clocked_on", where);
      cell.ff.clear = optional_string(*ff, "clear", "", where.string());
      try {
        cell.ff.clear_pin();
      } catch (const std::runtime_error& error) {
        throw std::runtime_error(where.string() + ": " + error.what());
      }
    }
    if (const auto* states = optional_table(*table, "pin_states", cell_where))
      for (const auto& [pin, state] : *states) {
        const auto* held = state.as_table();
        if (!held) throw std::runtime_error(file.string() + ": pin_states of " + cell.name + " must hold tables of side inputs");
        cell.pin_states[std::string(pin.str())] = side_state(*held, file.string() + ": pin_states of " + cell.name);
      }

    cell.ports = subckt_ports(kit.netlist, cell.name);
    auto is_port = [&](const std::string& pin) { return std::find(cell.ports.begin(), cell.ports.end(), pin) != cell.ports.end(); };
    if (!is_port(cell.output)) throw std::runtime_error(cell.name + ": output " + cell.output + " is not a port of the netlist");
    for (const auto& other : cell.other_outputs)
      if (!is_port(other)) throw std::runtime_error(cell.name + ": output " + other + " is not a port of the netlist");
    for (const auto& [pin, function] : cell.functions)
      if (std::find(cell.other_outputs.begin(), cell.other_outputs.end(), pin) == cell.other_outputs.end())
        throw std::runtime_error(cell.name + ": functions names " + pin + ", which is not one of its other outputs");
    for (const auto& arc : cell.arcs) {
      const auto outputs = cell.outputs();
      if (std::find(outputs.begin(), outputs.end(), arc.to) == outputs.end())
        throw std::runtime_error(cell.name + ": arc from " + arc.from + " drives " + arc.to + ", which is not an output");
    }
    for (const auto& port : cell.ports)
      if (!supply_pins.count(port) && port != cell.output &&
          std::find(cell.other_outputs.begin(), cell.other_outputs.end(), port) == cell.other_outputs.end())
        cell.inputs.push_back(port);

    // every other input held, the clock's data pin excepted
    for (const auto& arc : cell.arcs) {
      if (!is_port(arc.from) || (!arc.data.empty() && !is_port(arc.data)))
        throw std::runtime_error(cell.name + ": arc from " + arc.from + " names a pin the netlist lacks");
      for (const auto& state : arc.sides) {
        for (const auto& other : cell.inputs)
          if (other != arc.from && other != arc.data && !state.count(other))
            throw std::runtime_error(cell.name + ": arc from " + arc.from + " does not hold input " + other);
        for (const auto& [pin, level] : state)
          if (pin == arc.from || std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
            throw std::runtime_error(cell.name + ": arc from " + arc.from + " holds " + pin + ", which is not a side input");
      }
    }

    // a three-state output: its enable arcs and the state that turns it off
    const bool enabled_arcs = std::any_of(cell.arcs.begin(), cell.arcs.end(), [](const Arc& arc) { return arc.three_state(); });
    cell.three_state = (*table)["three_state"].value_or(std::string());
    if (cell.three_state.empty() != !enabled_arcs)
      throw std::runtime_error(file.string() + ": cell " + cell.name + " needs three_state exactly when it has three-state arcs");
    if (enabled_arcs) {
      const std::string where = file.string() + ": cell " + cell.name;
      const auto* states = (*table)["off"].as_array();
      if (!states || states->empty()) throw std::runtime_error(where + ": off must list the states that turn the output off");
      for (const auto& node : *states) {
        const auto* state = node.as_table();
        if (!state) throw std::runtime_error(where + ": off must hold tables of side inputs");
        cell.off.push_back(side_state(*state, where));
      }
      for (const auto& state : cell.off) {
        for (const auto& input : cell.inputs)
          if (!state.count(input)) throw std::runtime_error(cell.name + ": off state does not hold input " + input);
        if (state.size() != cell.inputs.size()) throw std::runtime_error(cell.name + ": off state holds a pin that is not an input");
      }
    }
    // a flip-flop's pins are inputs
    if (cell.ff.present())
      for (const auto& pin : {cell.ff.next_state, cell.ff.clocked_on, cell.ff.clear_pin()})
        if (!pin.empty() && std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
          throw std::runtime_error(cell.name + ": ff names " + pin + ", which is not an input");

    // held inputs of a pin capacitance state given apart from the arcs
    for (const auto& [pin, state] : cell.pin_states) {
      if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
        throw std::runtime_error(cell.name + ": pin_states names " + pin + ", which is not an input");
      for (const auto& other : cell.inputs)
        if (other != pin && !state.count(other))
          throw std::runtime_error(cell.name + ": pin_states of " + pin + " does not hold input " + other);
      if (state.count(pin) || state.size() + 1 != cell.inputs.size())
        throw std::runtime_error(cell.name + ": pin_states of " + pin + " holds a pin that is not a side input");
    }

    // a Liberty cell's pin capacitance is taken in a held state of every input,
    // and each of its other outputs has a function
    if (cell.liberty) {
      for (const auto& input : cell.inputs) cell.pincap_state(input);
      for (const auto& other : cell.other_outputs) cell.function_of(other);
    }
    cell.area = lef_area(kit.lef, cell.name);
    cells.push_back(cell);
  }
  return cells;
}

}  // namespace loadmodel::characterise

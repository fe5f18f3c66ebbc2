// ----------------------------------------------------------------------------
// reader.cpp  pin capacitances and transitions from a written Liberty
// ----------------------------------------------------------------------------
#include "liberty/reader.h"

#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "liberty/header.h"

namespace loadmodel::liberty {

namespace {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------------
// Statements
// ----------------------------------------------------------------------------

// group kind and its argument, outermost first
using Stack = std::vector<std::pair<std::string, std::string>>;

struct Statement {
  enum Kind { open, close, simple, complex } kind;
  std::string name;
  std::string value;   // group argument, attribute value or a complex attribute's text inside the parentheses
};

std::string read_text(const fs::path& file) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error("cannot read Liberty " + file.string());
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

std::string strip_comments(const std::string& text) {
  std::string result;
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (text.compare(i, 2, "/*") == 0) {
      const auto end = text.find("*/", i + 2);
      if (end == std::string::npos) return result;
      i = end + 1;
      continue;
    }
    result += text[i];
  }
  return result;
}

// Splits the text at braces and semicolons and hands every group opening,
// group closing and attribute to visit along with the groups around it. A
// closing is visited before its group leaves the stack.
void walk(const fs::path& file, const std::string& text,
          const std::function<void(const Statement&, const Stack&)>& visit) {
  const std::regex group(R"re(^\s*([A-Za-z_][A-Za-z_0-9]*)\s*\(\s*"?([^")]*)"?\s*\)\s*\{)re");
  const std::regex simple(R"re(^\s*([A-Za-z_][A-Za-z_0-9]*)\s*:\s*"?([^";]*)"?\s*;)re");
  const std::regex complex(R"re(^\s*([A-Za-z_][A-Za-z_0-9]*)\s*\()re");
  Stack stack;

  std::size_t position = 0;
  while (position < text.size()) {
    const auto next = text.find_first_of("{};", position);
    if (next == std::string::npos) {
      if (text.find_first_not_of(" \t\r\n", position) != std::string::npos)
        throw std::runtime_error(file.string() + ": text after the last statement");
      break;
    }
    const std::string statement = text.substr(position, next - position + 1);
    position = next + 1;
    std::smatch match;

    if (text[next] == '{') {
      if (!std::regex_search(statement, match, group))
        throw std::runtime_error(file.string() + ": garbled group '" + statement + "'");
      stack.emplace_back(match[1], match[2]);
      visit({Statement::open, match[1], match[2]}, stack);
    } else if (text[next] == '}') {
      if (stack.empty()) throw std::runtime_error(file.string() + ": unbalanced '}'");
      visit({Statement::close, stack.back().first, stack.back().second}, stack);
      stack.pop_back();
    } else if (std::regex_search(statement, match, simple)) {
      visit({Statement::simple, match[1], match[2]}, stack);
    } else if (std::regex_search(statement, match, complex)) {
      // The closing parenthesis is found by hand because a regex over a long
      // values list recurses once per character in libstdc++.
      const auto start = static_cast<std::size_t>(match.length(0));
      const auto end = statement.find_last_of(')');
      if (end != std::string::npos && end >= start &&
          statement.find_first_not_of(" \t\r\n", end + 1) == statement.size() - 1)
        visit({Statement::complex, match[1], statement.substr(start, end - start)}, stack);
    }
  }
  if (!stack.empty()) throw std::runtime_error(file.string() + ": group " + stack.back().first + " is not closed");
}

// true when the innermost groups are the given kinds, innermost last
bool inside(const Stack& stack, std::initializer_list<const char*> kinds) {
  if (stack.size() < kinds.size()) return false;
  auto group = stack.end() - static_cast<std::ptrdiff_t>(kinds.size());
  for (const char* kind : kinds)
    if ((group++)->first != kind) return false;
  return true;
}

// argument of the innermost group of the kind, empty when there is none
std::string enclosing(const Stack& stack, const std::string& kind) {
  for (auto group = stack.rbegin(); group != stack.rend(); ++group)
    if (group->first == kind) return group->second;
  return "";
}

// ----------------------------------------------------------------------------
// Values
// ----------------------------------------------------------------------------

double parse_value(const std::string& text, const std::string& where) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (text.empty() || used != text.size() || !std::isfinite(value))
    throw std::runtime_error(where + ": garbled value '" + text + "'");
  return value;
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

// Arguments of a complex attribute. A quoted string is one argument and
// unquoted text splits at commas.
std::vector<std::string> arguments(const std::string& raw, const std::string& where) {
  static const std::regex continuation(R"re(\\\r?\n)re");
  const std::string text = std::regex_replace(raw, continuation, " ");
  std::vector<std::string> result;
  std::string unquoted;
  auto close_unquoted = [&] {
    if (!trim(unquoted).empty()) result.push_back(trim(unquoted));
    unquoted.clear();
  };

  for (std::size_t i = 0; i < text.size(); ++i) {
    const char c = text[i];
    if (c == '"') {
      if (!trim(unquoted).empty()) throw std::runtime_error(where + ": garbled list '" + trim(text) + "'");
      const auto end = text.find('"', i + 1);
      if (end == std::string::npos) throw std::runtime_error(where + ": unterminated string in '" + trim(text) + "'");
      result.push_back(text.substr(i + 1, end - i - 1));
      unquoted.clear();
      i = end;
    } else if (c == ',') {
      close_unquoted();
    } else {
      unquoted += c;
    }
  }
  close_unquoted();
  return result;
}

std::vector<double> numbers(const std::string& list, double scale, const std::string& where) {
  std::vector<double> result;
  std::size_t start = 0;
  while (true) {
    const auto comma = list.find(',', start);
    result.push_back(parse_value(trim(list.substr(start, comma - start)), where) * scale);
    if (comma == std::string::npos) return result;
    start = comma + 1;
  }
}

// index_1 or index_2: one quoted list
std::vector<double> axis(const std::string& text, double scale, const std::string& where) {
  const auto lists = arguments(text, where);
  if (lists.size() != 1) throw std::runtime_error(where + ": expected one quoted list");
  return numbers(lists.front(), scale, where);
}

// ----------------------------------------------------------------------------
// Pin capacitances
// ----------------------------------------------------------------------------

struct SlewTableState {
  bool group = false;
  bool index = false;
  bool values = false;
  SlewTable table;
};

struct PinState {
  PinCapacitanceEntry entry;
  std::string direction;
  std::string three_state;
  bool three_state_given = false;
  bool capacitance = false;
  bool rise = false;
  bool fall = false;
  bool rise_range = false;
  bool fall_range = false;
  SlewTableState rise_table;
  SlewTableState fall_table;
  SlewTableState rise_late_table;
  SlewTableState fall_late_table;
};

std::pair<double, double> range(const std::string& text, double scale, const std::string& where) {
  const auto bounds = arguments(text, where);
  if (bounds.size() != 2) throw std::runtime_error(where + ": expected two values");
  return {parse_value(bounds[0], where) * scale, parse_value(bounds[1], where) * scale};
}

PinCapacitanceEntry finish_input_pin(const PinState& state, const std::string& where) {
  std::string missing;
  auto need = [&](bool present, const char* name) {
    if (!present) missing += (missing.empty() ? "" : ", ") + std::string(name);
  };
  need(state.rise, "rise_capacitance");
  need(state.fall, "fall_capacitance");
  need(state.rise_range, "rise_capacitance_range");
  need(state.fall_range, "fall_capacitance_range");
  const std::pair<const char*, const SlewTableState*> tables[] = {{"receiver_capacitance1_rise", &state.rise_table},
                                                                   {"receiver_capacitance1_fall", &state.fall_table},
                                                                   {"receiver_capacitance2_rise", &state.rise_late_table},
                                                                   {"receiver_capacitance2_fall", &state.fall_late_table}};
  for (const auto& [name, table] : tables) {
    need(table->group, name);
    if (table->group && !table->index) missing += (missing.empty() ? "" : ", ") + std::string(name) + " index_1";
    if (table->group && !table->values) missing += (missing.empty() ? "" : ", ") + std::string(name) + " values";
  }
  if (!missing.empty()) throw std::runtime_error(where + ": input pin lacks " + missing);

  PinCapacitanceEntry entry = state.entry;
  entry.rise_table = state.rise_table.table;
  entry.fall_table = state.fall_table.table;
  entry.rise_late_table = state.rise_late_table.table;
  entry.fall_late_table = state.fall_late_table.table;
  for (const auto& [name, table] : {std::pair{"receiver_capacitance1_rise", &entry.rise_table},
                                    std::pair{"receiver_capacitance1_fall", &entry.fall_table},
                                    std::pair{"receiver_capacitance2_rise", &entry.rise_late_table},
                                    std::pair{"receiver_capacitance2_fall", &entry.fall_late_table}}) {
    try {
      table->validate();
    } catch (const std::invalid_argument& error) {
      throw std::runtime_error(where + " " + name + ": " + error.what());
    }
  }
  return entry;
}

// A three-state output must give each edge, because the scalar capacitance
// alone would hide which edge it belongs to.
PinCapacitanceEntry finish_three_state_pin(const PinState& state, const std::string& where) {
  if (state.three_state.empty()) throw std::runtime_error(where + ": three_state names no expression");
  if (!state.rise || !state.fall) {
    std::string missing = !state.rise && !state.fall ? "rise_capacitance, fall_capacitance"
                          : !state.rise              ? "rise_capacitance"
                                                     : "fall_capacitance";
    throw std::runtime_error(where + ": three-state output lacks " + missing +
                             (state.capacitance ? " (capacitance alone does not do)" : ""));
  }
  PinCapacitanceEntry entry;
  entry.cell = state.entry.cell;
  entry.pin = state.entry.pin;
  entry.rise = state.entry.rise;
  entry.fall = state.entry.fall;
  return entry;
}

// ----------------------------------------------------------------------------
// Transitions
// ----------------------------------------------------------------------------

struct TableState {
  bool group = false;
  bool index_1 = false;
  bool index_2 = false;
  bool values = false;
  Table table;
};

struct TimingState {
  std::string related_pin;
  std::string timing_type;
  TableState rise;
  TableState fall;
};

Table finish_table(const TableState& state, const std::string& name, const std::string& where) {
  std::string missing;
  if (!state.group) missing = name;
  else if (!state.index_1) missing = name + " index_1";
  else if (!state.index_2) missing = name + " index_2";
  else if (!state.values) missing = name + " values";
  if (!missing.empty()) throw std::runtime_error(where + ": timing group lacks " + missing);
  try {
    state.table.validate();
  } catch (const std::invalid_argument& error) {
    throw std::runtime_error(where + " " + name + ": " + error.what());
  }
  return state.table;
}

// ----------------------------------------------------------------------------
// Disable arcs
// ----------------------------------------------------------------------------

// Lists are kept as text until the pin closes, because timing_type may follow
// the tables in its group and only a disable group is read.
struct RawTable {
  bool group = false;
  std::string template_name;
  std::string index_1;
  bool index_2 = false;
  std::vector<std::string> values;
};

struct RawTemplate {
  std::string variable_1;
  std::string variable_2;
  std::string index_1;
};

struct DisableState {
  std::string related_pin;
  std::string timing_type;
  RawTable cell_rise;
  RawTable cell_fall;
  RawTable rise_transition;
  RawTable fall_transition;
};

std::vector<double> raw_values(const RawTable& table, double scale, const std::string& where) {
  std::vector<double> values;
  for (const auto& text : table.values)
    for (const auto& list : arguments(text, where))
      for (double value : numbers(list, scale, where)) values.push_back(value);
  return values;
}

SlewTable finish_disable_table(const RawTable& table, const char* name, const std::map<std::string, RawTemplate>& templates,
                               double seconds, const std::string& where) {
  const std::string place = where + " " + name;
  if (!table.group) throw std::runtime_error(where + ": three_state_disable group lacks " + name);

  // the axis must be input_net_transition alone
  const auto found = templates.find(table.template_name);
  if (found == templates.end())
    throw std::runtime_error(place + ": template " + table.template_name + " is not over input_net_transition");
  const RawTemplate& shape = found->second;
  if (shape.variable_1 != "input_net_transition" || !shape.variable_2.empty() || table.index_2)
    throw std::runtime_error(place + ": template " + table.template_name + " is over " +
                             (shape.variable_1.empty() ? std::string("no variable") : shape.variable_1) +
                             (shape.variable_2.empty() && !table.index_2 ? "" : " and a second variable") +
                             ", not input_net_transition alone");

  const std::string& index = table.index_1.empty() ? shape.index_1 : table.index_1;
  if (index.empty()) throw std::runtime_error(where + ": three_state_disable group lacks " + name + " index_1");
  if (table.values.empty()) throw std::runtime_error(where + ": three_state_disable group lacks " + name + " values");
  SlewTable result{axis(index, seconds, place + " index_1"), raw_values(table, seconds, place + " values")};
  try {
    result.validate();
  } catch (const std::invalid_argument& error) {
    throw std::runtime_error(place + ": " + error.what());
  }
  return result;
}

double finish_disable_scalar(const RawTable& table, const char* name, double seconds, const std::string& where) {
  const std::string place = where + " " + name;
  if (!table.group) throw std::runtime_error(where + ": three_state_disable group lacks " + name);
  if (table.values.empty()) throw std::runtime_error(where + ": three_state_disable group lacks " + name + " values");
  const auto values = raw_values(table, seconds, place + " values");
  if (values.size() != 1 || !table.index_1.empty() || table.index_2)
    throw std::runtime_error(place + ": holds " + std::to_string(values.size()) + " values, not one scalar");
  return values.front();
}

}  // namespace

// ----------------------------------------------------------------------------
// Readers
// ----------------------------------------------------------------------------

std::vector<PinCapacitanceEntry> read_pin_capacitances(const fs::path& file) {
  const std::string text = strip_comments(read_text(file));
  const KitHeader header = read_header(file);
  const double farads = header.farads_per_capacitance_unit();
  const double seconds = header.seconds_per_time_unit();

  std::vector<PinCapacitanceEntry> entries, three_state_outputs;
  PinState pin;
  auto where = [&] { return file.string() + ": " + pin.entry.cell + "/" + pin.entry.pin; };

  walk(file, text, [&](const Statement& statement, const Stack& stack) {
    const std::string& name = statement.name;

    // pin groups
    if (statement.kind == Statement::open && name == "pin") {
      pin = {};
      pin.entry.cell = enclosing(stack, "cell");
      pin.entry.pin = statement.value;
      return;
    }
    if (statement.kind == Statement::close && name == "pin") {
      if (pin.direction == "input") entries.push_back(finish_input_pin(pin, where()));
      if (pin.direction == "output" && pin.three_state_given)
        three_state_outputs.push_back(finish_three_state_pin(pin, where()));
      return;
    }

    // pin attributes
    if (inside(stack, {"pin"})) {
      const std::string place = where() + " " + name;
      if (statement.kind == Statement::simple) {
        if (name == "direction") pin.direction = statement.value;
        if (name == "three_state") pin.three_state = trim(statement.value), pin.three_state_given = true;
        if (name == "capacitance") parse_value(statement.value, place), pin.capacitance = true;
        if (name == "rise_capacitance") pin.entry.rise = parse_value(statement.value, place) * farads, pin.rise = true;
        if (name == "fall_capacitance") pin.entry.fall = parse_value(statement.value, place) * farads, pin.fall = true;
      }
      if (statement.kind == Statement::complex && name == "rise_capacitance_range")
        pin.entry.rise_range = range(statement.value, farads, place), pin.rise_range = true;
      if (statement.kind == Statement::complex && name == "fall_capacitance_range")
        pin.entry.fall_range = range(statement.value, farads, place), pin.fall_range = true;
      return;
    }

    // receiver tables
    for (auto [edge, state] : {std::pair{"receiver_capacitance1_rise", &pin.rise_table},
                               std::pair{"receiver_capacitance1_fall", &pin.fall_table},
                               std::pair{"receiver_capacitance2_rise", &pin.rise_late_table},
                               std::pair{"receiver_capacitance2_fall", &pin.fall_late_table}}) {
      SlewTableState& table = *state;
      if (statement.kind == Statement::open && inside(stack, {"pin", "receiver_capacitance", edge})) table.group = true;
      if (statement.kind != Statement::complex || !inside(stack, {"pin", "receiver_capacitance", edge})) continue;

      const std::string place = where() + " " + edge + " " + name;
      if (name == "index_1") table.table.index_1 = axis(statement.value, seconds, place), table.index = true;
      if (name == "values") {
        table.table.values.clear();
        for (const auto& list : arguments(statement.value, place))
          for (double value : numbers(list, farads, place)) table.table.values.push_back(value);
        table.values = true;
      }
    }
  });

  if (entries.empty()) throw std::runtime_error(file.string() + ": no input pin with capacitance");
  entries.insert(entries.end(), three_state_outputs.begin(), three_state_outputs.end());
  return entries;
}

std::vector<TransitionArc> read_transition_arcs(const fs::path& file) {
  const std::string text = strip_comments(read_text(file));
  const KitHeader header = read_header(file);
  const double farads = header.farads_per_capacitance_unit();
  const double seconds = header.seconds_per_time_unit();

  std::vector<TransitionArc> arcs;
  std::string cell, pin, direction;
  std::vector<TimingState> timings;
  auto where = [&](const TimingState& timing) {
    return file.string() + ": " + cell + "/" + pin + " related_pin " + timing.related_pin;
  };

  walk(file, text, [&](const Statement& statement, const Stack& stack) {
    const std::string& name = statement.name;

    // pin groups
    if (statement.kind == Statement::open && name == "pin") {
      cell = enclosing(stack, "cell");
      pin = statement.value;
      direction.clear();
      timings.clear();
      return;
    }
    if (statement.kind == Statement::close && name == "pin") {
      if (direction != "output") return;
      for (const auto& timing : timings)
        if (timing.timing_type != "three_state_disable")
          arcs.push_back({cell, pin, timing.related_pin, finish_table(timing.rise, "rise_transition", where(timing)),
                        finish_table(timing.fall, "fall_transition", where(timing))});
      return;
    }
    if (statement.kind == Statement::simple && name == "direction" && inside(stack, {"pin"}))
      direction = statement.value;

    // timing groups
    if (statement.kind == Statement::open && name == "timing" && inside(stack, {"pin", "timing"})) {
      timings.emplace_back();
      return;
    }
    if (statement.kind == Statement::simple && name == "related_pin" && inside(stack, {"pin", "timing"})) {
      timings.back().related_pin = statement.value;
      return;
    }
    if (statement.kind == Statement::simple && name == "timing_type" && inside(stack, {"pin", "timing"})) {
      timings.back().timing_type = trim(statement.value);
      return;
    }

    // transition tables
    for (const char* edge : {"rise_transition", "fall_transition"}) {
      if (!inside(stack, {"pin", "timing", edge})) continue;
      TableState& table = edge == std::string("rise_transition") ? timings.back().rise : timings.back().fall;
      if (statement.kind == Statement::open) table.group = true;
      if (statement.kind != Statement::complex) continue;

      const std::string place = where(timings.back()) + " " + edge + " " + name;
      if (name == "index_1") table.table.index_1 = axis(statement.value, seconds, place), table.index_1 = true;
      if (name == "index_2") table.table.index_2 = axis(statement.value, farads, place), table.index_2 = true;
      if (name == "values") {
        table.table.values.clear();
        for (const auto& row : arguments(statement.value, place))
          table.table.values.push_back(numbers(row, seconds, place));
        table.values = true;
      }
    }
  });

  if (arcs.empty()) throw std::runtime_error(file.string() + ": no timing group with transition tables");
  return arcs;
}

std::vector<DisableArc> read_disable_arcs(const fs::path& file) {
  const std::string text = strip_comments(read_text(file));
  const double seconds = read_header(file).seconds_per_time_unit();

  std::vector<DisableArc> arcs;
  std::map<std::string, RawTemplate> templates;
  std::string template_name, cell, pin;
  std::vector<DisableState> timings;
  auto where = [&](const DisableState& timing) {
    return file.string() + ": " + cell + "/" + pin + " related_pin " + timing.related_pin;
  };

  walk(file, text, [&](const Statement& statement, const Stack& stack) {
    const std::string& name = statement.name;

    // templates
    if (statement.kind == Statement::open && name == "lu_table_template") {
      template_name = statement.value;
      templates[template_name] = {};
      return;
    }
    if (inside(stack, {"lu_table_template"})) {
      RawTemplate& shape = templates[template_name];
      if (statement.kind == Statement::simple && name == "variable_1") shape.variable_1 = trim(statement.value);
      if (statement.kind == Statement::simple && name == "variable_2") shape.variable_2 = trim(statement.value);
      if (statement.kind == Statement::complex && name == "index_1") shape.index_1 = statement.value;
      return;
    }

    // pin groups
    if (statement.kind == Statement::open && name == "pin") {
      cell = enclosing(stack, "cell");
      pin = statement.value;
      timings.clear();
      return;
    }
    if (statement.kind == Statement::close && name == "pin") {
      for (const auto& timing : timings) {
        if (timing.timing_type != "three_state_disable") continue;
        DisableArc arc{cell, pin, timing.related_pin, {}, {}, 0, 0};
        arc.cell_rise = finish_disable_table(timing.cell_rise, "cell_rise", templates, seconds, where(timing));
        arc.cell_fall = finish_disable_table(timing.cell_fall, "cell_fall", templates, seconds, where(timing));
        arc.rise_transition = finish_disable_scalar(timing.rise_transition, "rise_transition", seconds, where(timing));
        arc.fall_transition = finish_disable_scalar(timing.fall_transition, "fall_transition", seconds, where(timing));
        arcs.push_back(arc);
      }
      return;
    }

    // timing groups
    if (statement.kind == Statement::open && name == "timing" && inside(stack, {"pin", "timing"})) {
      timings.emplace_back();
      return;
    }
    if (statement.kind == Statement::simple && inside(stack, {"pin", "timing"})) {
      if (name == "related_pin") timings.back().related_pin = statement.value;
      if (name == "timing_type") timings.back().timing_type = trim(statement.value);
      return;
    }

    // delay and transition groups
    for (const char* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
      if (!inside(stack, {"pin", "timing", kind})) continue;
      DisableState& timing = timings.back();
      RawTable& table = kind == std::string("cell_rise")         ? timing.cell_rise
                        : kind == std::string("cell_fall")       ? timing.cell_fall
                        : kind == std::string("rise_transition") ? timing.rise_transition
                                                                 : timing.fall_transition;
      if (statement.kind == Statement::open) table.group = true, table.template_name = statement.value;
      if (statement.kind != Statement::complex) continue;
      if (name == "index_1") table.index_1 = statement.value;
      if (name == "index_2") table.index_2 = true;
      if (name == "values") table.values.push_back(statement.value);
    }
  });

  return arcs;
}

}  // namespace loadmodel::liberty

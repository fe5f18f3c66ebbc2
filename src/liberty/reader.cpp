// ----------------------------------------------------------------------------
// reader.cpp  pin capacitances and transitions from a written Liberty
// ----------------------------------------------------------------------------
#include "liberty/reader.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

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

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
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

// true when the innermost groups are the given kinds, innermost last
bool inside(const Stack& stack, std::initializer_list<const char*> kinds) {
  if (stack.size() < kinds.size()) return false;
  auto group = stack.end() - static_cast<std::ptrdiff_t>(kinds.size());
  for (const char* kind : kinds)
    if ((group++)->first != kind) return false;
  return true;
}

bool holds(const Stack& stack, const std::string& kind) {
  return std::any_of(stack.begin(), stack.end(), [&](const auto& group) { return group.first == kind; });
}

// argument of the innermost group of the kind, empty when there is none
std::string enclosing(const Stack& stack, const std::string& kind) {
  for (auto group = stack.rbegin(); group != stack.rend(); ++group)
    if (group->first == kind) return group->second;
  return "";
}

// Splits the text at braces and semicolons and hands every group opening,
// group closing and attribute to visit along with the groups around it. A
// closing is visited before its group leaves the stack.
//
// A missing or extra brace shows as a cell, pin, timing or ff group inside
// one of its own kind, or as a cell or pin outside its parent, so it is
// caught there and named by the pin where the count went wrong.
void walk(const fs::path& file, const std::string& text,
          const std::function<void(const Statement&, const Stack&)>& visit) {
  const std::regex group(R"re(^\s*([A-Za-z_][A-Za-z_0-9]*)\s*\(\s*"?([^")]*)"?\s*\)\s*\{)re");
  const std::regex simple(R"re(^\s*([A-Za-z_][A-Za-z_0-9]*)\s*:\s*"?([^";]*)"?\s*;)re");
  const std::regex complex(R"re(^\s*([A-Za-z_][A-Za-z_0-9]*)\s*\()re");
  Stack stack;
  std::string last;   // the latest cell or cell/pin opened
  auto where = [&] {
    const std::string cell = enclosing(stack, "cell"), pin = enclosing(stack, "pin");
    if (holds(stack, "cell")) return file.string() + ": " + cell + (holds(stack, "pin") ? "/" + pin : "");
    return file.string() + (last.empty() ? "" : ": after " + last);
  };

  std::size_t position = 0;
  while (position < text.size()) {
    const auto next = text.find_first_of("{};", position);
    if (next == std::string::npos) {
      if (text.find_first_not_of(" \t\r\n", position) != std::string::npos)
        throw std::runtime_error(where() + ": text after the last statement");
      break;
    }
    const std::string statement = text.substr(position, next - position + 1);
    position = next + 1;
    std::smatch match;

    if (text[next] == '{') {
      if (!std::regex_search(statement, match, group))
        throw std::runtime_error(where() + ": garbled group '" + trim(statement) + "'");
      const std::string kind = match[1], argument = match[2];
      for (const char* single : {"cell", "pin", "timing", "ff"})
        if (kind == single && holds(stack, kind))
          throw std::runtime_error(where() + ": group " + kind + " (" + argument + ") opens inside another " + kind +
                                   ", so a '}' is missing before it");
      if ((kind == "cell" && !inside(stack, {"library"})) || (kind == "pin" && !holds(stack, "cell")))
        throw std::runtime_error(where() + ": group " + kind + " (" + argument + ") lies outside its " +
                                 (kind == "cell" ? "library" : "cell") + ", so a '}' before it is one too many");
      stack.emplace_back(kind, argument);
      if (kind == "cell") last = argument;
      if (kind == "pin") last = enclosing(stack, "cell") + "/" + argument;
      visit({Statement::open, kind, argument}, stack);
    } else if (text[next] == '}') {
      if (stack.empty()) throw std::runtime_error(where() + ": unbalanced '}'");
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
  if (!stack.empty()) throw std::runtime_error(where() + ": group " + stack.back().first + " is not closed");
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
  TableState rise;             // rise_transition
  TableState fall;             // fall_transition
  TableState cell_rise;
  TableState cell_fall;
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
// Templates and raw tables
// ----------------------------------------------------------------------------

// Lists are kept as text until the pin closes, because timing_type may follow
// the tables in its group and only some groups are read.
struct RawTable {
  bool group = false;
  std::string template_name;
  std::string index_1;
  std::string index_2;
  std::vector<std::string> values;
};

struct RawTemplate {
  std::string variable_1;
  std::string variable_2;
  std::string index_1;
  std::string index_2;
};

using Templates = std::map<std::string, RawTemplate>;

// One timing group, its tables by group name (cell_rise, rise_constraint)
struct RawTiming {
  std::string related_pin;
  std::string timing_type;
  std::map<std::string, RawTable> tables;

  const RawTable& table(const std::string& name) const {
    static const RawTable none;
    const auto found = tables.find(name);
    return found == tables.end() ? none : found->second;
  }
};

// Takes the statement when it belongs to an lu_table_template group.
bool take_template(const Statement& statement, const Stack& stack, Templates& templates) {
  if (statement.kind == Statement::open && statement.name == "lu_table_template") {
    templates[statement.value] = {};
    return true;
  }
  if (!inside(stack, {"lu_table_template"})) return false;
  RawTemplate& shape = templates[stack.back().second];
  if (statement.kind == Statement::simple && statement.name == "variable_1") shape.variable_1 = trim(statement.value);
  if (statement.kind == Statement::simple && statement.name == "variable_2") shape.variable_2 = trim(statement.value);
  if (statement.kind == Statement::complex && statement.name == "index_1") shape.index_1 = statement.value;
  if (statement.kind == Statement::complex && statement.name == "index_2") shape.index_2 = statement.value;
  return true;
}

// Takes the statement when it belongs to a timing group of a pin or to one of
// its tables.
bool take_timing(const Statement& statement, const Stack& stack, std::vector<RawTiming>& timings) {
  if (statement.kind == Statement::open && statement.name == "timing" && inside(stack, {"pin", "timing"})) {
    timings.emplace_back();
    return true;
  }
  if (inside(stack, {"pin", "timing"})) {
    if (statement.kind != Statement::simple) return true;
    if (statement.name == "related_pin") timings.back().related_pin = trim(statement.value);
    if (statement.name == "timing_type") timings.back().timing_type = trim(statement.value);
    return true;
  }
  if (stack.size() < 3 || !inside(stack, {"pin", "timing", stack.back().first.c_str()})) return false;

  RawTable& table = timings.back().tables[stack.back().first];
  if (statement.kind == Statement::open) table.group = true, table.template_name = statement.value;
  if (statement.kind != Statement::complex) return true;
  if (statement.name == "index_1") table.index_1 = statement.value;
  if (statement.name == "index_2") table.index_2 = statement.value;
  if (statement.name == "values") table.values.push_back(statement.value);
  return true;
}

std::vector<double> raw_values(const RawTable& table, double scale, const std::string& where) {
  std::vector<double> values;
  for (const auto& text : table.values)
    for (const auto& list : arguments(text, where))
      for (double value : numbers(list, scale, where)) values.push_back(value);
  return values;
}

// one row for each quoted list
std::vector<std::vector<double>> raw_rows(const RawTable& table, double scale, const std::string& where) {
  std::vector<std::vector<double>> rows;
  for (const auto& text : table.values)
    for (const auto& list : arguments(text, where)) rows.push_back(numbers(list, scale, where));
  return rows;
}

// The table's template, which must be over variable_1 alone or, when
// variable_2 is given, over both in that order.
const RawTemplate& table_template(const RawTable& table, const std::string& variable_1, const std::string& variable_2,
                                  const Templates& templates, const std::string& place) {
  const std::string wanted = variable_2.empty() ? variable_1 : variable_1 + " and " + variable_2;
  const auto found = templates.find(table.template_name);
  if (found == templates.end())
    throw std::runtime_error(place + ": template " + table.template_name + " is not over " + wanted);
  const RawTemplate& shape = found->second;
  auto named = [](const std::string& variable, const char* none) {
    return variable.empty() ? std::string(none) : variable;
  };

  if (variable_2.empty()) {
    if (shape.variable_1 != variable_1 || !shape.variable_2.empty() || !table.index_2.empty())
      throw std::runtime_error(place + ": template " + table.template_name + " is over " +
                               named(shape.variable_1, "no variable") +
                               (shape.variable_2.empty() && table.index_2.empty() ? "" : " and a second variable") +
                               ", not " + wanted + " alone");
  } else if (shape.variable_1 != variable_1 || shape.variable_2 != variable_2) {
    throw std::runtime_error(place + ": template " + table.template_name + " is over " +
                             named(shape.variable_1, "no variable") + " and " +
                             named(shape.variable_2, "no second variable") + ", not " + wanted);
  }
  return shape;
}

// A table over one time axis with time values. An index the group does not
// give comes from its template.
SlewTable finish_slew_table(const RawTable& table, const std::string& name, const std::string& group,
                            const std::string& variable, const Templates& templates, double seconds,
                            const std::string& where) {
  const std::string place = where + " " + name;
  if (!table.group) throw std::runtime_error(where + ": " + group + " group lacks " + name);
  const RawTemplate& shape = table_template(table, variable, "", templates, place);

  const std::string& index = table.index_1.empty() ? shape.index_1 : table.index_1;
  if (index.empty()) throw std::runtime_error(where + ": " + group + " group lacks " + name + " index_1");
  if (table.values.empty()) throw std::runtime_error(where + ": " + group + " group lacks " + name + " values");
  SlewTable result{axis(index, seconds, place + " index_1"), raw_values(table, seconds, place + " values")};
  try {
    result.validate();
  } catch (const std::invalid_argument& error) {
    throw std::runtime_error(place + ": " + error.what());
  }
  return result;
}

// A table over two time axes with time values, as a constraint holds it
Table finish_time_grid(const RawTable& table, const std::string& name, const std::string& group,
                       const std::string& variable_1, const std::string& variable_2, const Templates& templates,
                       double seconds, const std::string& where) {
  const std::string place = where + " " + name;
  if (!table.group) throw std::runtime_error(where + ": " + group + " group lacks " + name);
  const RawTemplate& shape = table_template(table, variable_1, variable_2, templates, place);

  const std::string& index_1 = table.index_1.empty() ? shape.index_1 : table.index_1;
  const std::string& index_2 = table.index_2.empty() ? shape.index_2 : table.index_2;
  if (index_1.empty()) throw std::runtime_error(where + ": " + group + " group lacks " + name + " index_1");
  if (index_2.empty()) throw std::runtime_error(where + ": " + group + " group lacks " + name + " index_2");
  if (table.values.empty()) throw std::runtime_error(where + ": " + group + " group lacks " + name + " values");
  Table result{axis(index_1, seconds, place + " index_1"), axis(index_2, seconds, place + " index_2"),
               raw_rows(table, seconds, place + " values")};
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
  if (values.size() != 1 || !table.index_1.empty() || !table.index_2.empty())
    throw std::runtime_error(place + ": holds " + std::to_string(values.size()) + " values, not one scalar");
  return values.front();
}

// ----------------------------------------------------------------------------
// Constraints and flip-flops
// ----------------------------------------------------------------------------

const std::set<std::string> constraint_types = {"setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                                                "min_pulse_width"};

ConstraintEntry finish_constraint(const std::string& cell, const std::string& pin, const RawTiming& timing,
                                  const Templates& templates, double seconds, const std::string& where) {
  if (timing.related_pin.empty()) throw std::runtime_error(where + ": timing group names no related_pin");
  if (!constraint_types.count(timing.timing_type))
    throw std::runtime_error(where + ": timing_type '" + timing.timing_type + "' is not a constraint");
  const RawTable& rise = timing.table("rise_constraint");
  const RawTable& fall = timing.table("fall_constraint");
  if (!rise.group && !fall.group)
    throw std::runtime_error(where + ": " + timing.timing_type + " group lacks rise_constraint and fall_constraint");

  ConstraintEntry entry{cell, pin, timing.related_pin, timing.timing_type, {}, {}, {}, {}};
  const bool pulse = timing.timing_type == "min_pulse_width";
  for (const auto& [name, raw, grid, slew] : {std::tuple{"rise_constraint", &rise, &entry.rise, &entry.rise_pulse},
                                              std::tuple{"fall_constraint", &fall, &entry.fall, &entry.fall_pulse}}) {
    if (!raw->group) continue;
    if (pulse)
      *slew = finish_slew_table(*raw, name, timing.timing_type, "constrained_pin_transition", templates, seconds, where);
    else
      *grid = finish_time_grid(*raw, name, timing.timing_type, "constrained_pin_transition", "related_pin_transition",
                               templates, seconds, where);
  }
  return entry;
}

// a state variable of the ff group: a name such as IQ
bool state_name(const std::string& text) {
  static const std::regex name(R"re([A-Za-z_][A-Za-z_0-9]*)re");
  return std::regex_match(text, name);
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
        if (name == "clock") {
          const std::string value = trim(statement.value);
          if (value != "true" && value != "false") throw std::runtime_error(place + ": garbled value '" + value + "'");
          pin.entry.clock = value == "true";
        }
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

// Every timing group but three_state_disable of every output pin, handed
// over when its pin closes, with the place to name in errors.
using TimingVisit = std::function<void(const std::string& cell, const std::string& pin, const std::string& type,
                                       const TimingState& timing, const std::string& where)>;
void walk_output_timings(const fs::path& file, const TimingVisit& visit) {
  const std::string text = strip_comments(read_text(file));
  const KitHeader header = read_header(file);
  const double farads = header.farads_per_capacitance_unit();
  const double seconds = header.seconds_per_time_unit();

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
      for (const auto& timing : timings) {
        if (timing.timing_type == "three_state_disable") continue;
        const std::string type = timing.timing_type.empty() ? "combinational" : timing.timing_type;
        const std::string place = where(timing);
        if (type == "clear" && (timing.rise.group || timing.cell_rise.group))
          throw std::runtime_error(place + ": a clear group holds " + (timing.rise.group ? "rise_transition" : "cell_rise"));
        if (type == "preset" && (timing.fall.group || timing.cell_fall.group))
          throw std::runtime_error(place + ": a preset group holds " + (timing.fall.group ? "fall_transition" : "cell_fall"));
        visit(cell, pin, type, timing, place);
      }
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

    // delay and transition tables
    for (const char* group : {"rise_transition", "fall_transition", "cell_rise", "cell_fall"}) {
      if (!inside(stack, {"pin", "timing", group})) continue;
      TimingState& timing = timings.back();
      const std::string edge = group;
      TableState& table = edge == "rise_transition" ? timing.rise
                          : edge == "fall_transition" ? timing.fall
                          : edge == "cell_rise"       ? timing.cell_rise
                                                      : timing.cell_fall;
      if (statement.kind == Statement::open) table.group = true;
      if (statement.kind != Statement::complex) continue;

      const std::string place = where(timing) + " " + edge + " " + name;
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
}

std::vector<TransitionArc> read_transition_arcs(const fs::path& file) {
  std::vector<TransitionArc> arcs;
  walk_output_timings(file, [&](const std::string& cell, const std::string& pin, const std::string& type,
                                const TimingState& timing, const std::string& where) {
    TransitionArc arc{cell, pin, timing.related_pin, {}, {}, type};
    if (type != "clear") arc.rise_transition = finish_table(timing.rise, "rise_transition", where);
    if (type != "preset") arc.fall_transition = finish_table(timing.fall, "fall_transition", where);
    arcs.push_back(arc);
  });
  if (arcs.empty()) throw std::runtime_error(file.string() + ": no timing group with transition tables");
  return arcs;
}

std::vector<ArcTables> read_timing_arcs(const fs::path& file) {
  std::vector<ArcTables> arcs;
  walk_output_timings(file, [&](const std::string& cell, const std::string& pin, const std::string& type,
                                const TimingState& timing, const std::string& where) {
    ArcTables arc{cell, pin, timing.related_pin, type, {}, {}, {}, {}};
    if (type != "clear") {
      arc.cell_rise = finish_table(timing.cell_rise, "cell_rise", where);
      arc.rise_transition = finish_table(timing.rise, "rise_transition", where);
    }
    if (type != "preset") {
      arc.cell_fall = finish_table(timing.cell_fall, "cell_fall", where);
      arc.fall_transition = finish_table(timing.fall, "fall_transition", where);
    }
    arcs.push_back(arc);
  });
  if (arcs.empty()) throw std::runtime_error(file.string() + ": no timing group with delay tables");
  return arcs;
}

std::vector<DisableArc> read_disable_arcs(const fs::path& file) {
  const std::string text = strip_comments(read_text(file));
  const double seconds = read_header(file).seconds_per_time_unit();

  std::vector<DisableArc> arcs;
  Templates templates;
  std::string cell, pin;
  std::vector<RawTiming> timings;
  auto where = [&](const RawTiming& timing) {
    return file.string() + ": " + cell + "/" + pin + " related_pin " + timing.related_pin;
  };

  walk(file, text, [&](const Statement& statement, const Stack& stack) {
    if (take_template(statement, stack, templates) || take_timing(statement, stack, timings)) return;

    // pin groups
    if (statement.kind == Statement::open && statement.name == "pin") {
      cell = enclosing(stack, "cell");
      pin = statement.value;
      timings.clear();
      return;
    }
    if (statement.kind != Statement::close || statement.name != "pin") return;
    for (const auto& timing : timings) {
      if (timing.timing_type != "three_state_disable") continue;
      const std::string group = "three_state_disable";
      DisableArc arc{cell, pin, timing.related_pin, {}, {}, 0, 0};
      arc.cell_rise = finish_slew_table(timing.table("cell_rise"), "cell_rise", group, "input_net_transition", templates,
                                        seconds, where(timing));
      arc.cell_fall = finish_slew_table(timing.table("cell_fall"), "cell_fall", group, "input_net_transition", templates,
                                        seconds, where(timing));
      arc.rise_transition =
          finish_disable_scalar(timing.table("rise_transition"), "rise_transition", seconds, where(timing));
      arc.fall_transition =
          finish_disable_scalar(timing.table("fall_transition"), "fall_transition", seconds, where(timing));
      arcs.push_back(arc);
    }
  });

  return arcs;
}

std::vector<ConstraintEntry> read_constraint_arcs(const fs::path& file) {
  const std::string text = strip_comments(read_text(file));
  const double seconds = read_header(file).seconds_per_time_unit();

  std::vector<ConstraintEntry> entries;
  Templates templates;
  std::string cell, pin, direction;
  std::vector<RawTiming> timings;

  walk(file, text, [&](const Statement& statement, const Stack& stack) {
    if (take_template(statement, stack, templates) || take_timing(statement, stack, timings)) return;

    // pin groups
    if (statement.kind == Statement::open && statement.name == "pin") {
      cell = enclosing(stack, "cell");
      pin = statement.value;
      direction.clear();
      timings.clear();
      return;
    }
    if (statement.kind == Statement::simple && statement.name == "direction" && inside(stack, {"pin"}))
      direction = trim(statement.value);
    if (statement.kind != Statement::close || statement.name != "pin" || direction != "input") return;
    for (const auto& timing : timings)
      entries.push_back(finish_constraint(cell, pin, timing, templates, seconds,
                                          file.string() + ": " + cell + "/" + pin + " related_pin " + timing.related_pin));
  });

  return entries;
}

std::vector<FlipFlopEntry> read_flip_flops(const fs::path& file) {
  const std::string text = strip_comments(read_text(file));
  read_header(file);

  std::vector<FlipFlopEntry> entries;
  FlipFlopEntry ff;
  auto where = [&] { return file.string() + ": " + ff.cell + " ff"; };

  walk(file, text, [&](const Statement& statement, const Stack& stack) {
    if (statement.kind == Statement::open && statement.name == "ff") {
      ff = {};
      ff.cell = enclosing(stack, "cell");
      if (!inside(stack, {"cell", "ff"})) throw std::runtime_error(where() + ": group lies outside a cell");
      if (!entries.empty() && entries.back().cell == ff.cell)
        throw std::runtime_error(where() + ": a second ff group in the cell");
      const auto comma = statement.value.find(',');
      ff.state = trim(statement.value.substr(0, comma));
      ff.inverted_state = comma == std::string::npos ? "" : trim(statement.value.substr(comma + 1));
      if (!state_name(ff.state) || !state_name(ff.inverted_state))
        throw std::runtime_error(where() + ": garbled state names '" + statement.value + "', not a state and its inverse");
      return;
    }
    if (!inside(stack, {"cell", "ff"})) return;

    if (statement.kind == Statement::simple) {
      const std::string value = trim(statement.value);
      if (statement.name == "clear") ff.clear = value;
      else if (statement.name == "clocked_on") ff.clocked_on = value;
      else if (statement.name == "next_state") ff.next_state = value;
      else throw std::runtime_error(where() + ": attribute " + statement.name + " is not read");
      if (value.empty()) throw std::runtime_error(where() + ": " + statement.name + " is empty");
    }
    if (statement.kind == Statement::close) {
      if (ff.next_state.empty()) throw std::runtime_error(where() + ": group lacks next_state");
      if (ff.clocked_on.empty()) throw std::runtime_error(where() + ": group lacks clocked_on");
      entries.push_back(ff);
    }
  });

  return entries;
}

}  // namespace loadmodel::liberty

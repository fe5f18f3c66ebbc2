// ----------------------------------------------------------------------------
// writer.cpp  Liberty library view and its writer
// ----------------------------------------------------------------------------
#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <ostream>
#include <set>
#include <stdexcept>
#include <tuple>

namespace loadmodel::liberty {

namespace {

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string list(const std::vector<double>& values, double scale) {
  std::string text;
  for (std::size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + number(values[i] / scale);
  return text;
}

const std::set<std::string> arc_types = {"combinational", "three_state_enable", "three_state_disable", "rising_edge",
                                         "clear", "preset"};
const std::set<std::string> constraint_types = {"setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                                                "min_pulse_width"};

bool empty(const Table& table) { return table.index_1.empty() && table.index_2.empty() && table.values.empty(); }
bool empty(const SlewTable& table) { return table.index_1.empty() && table.values.empty(); }

// A clear arc has no cell_rise, so its template takes the axes of cell_fall.
const Table& template_axes(const TimingArc& arc) { return arc.timing_type == "clear" ? arc.cell_fall : arc.cell_rise; }

std::string receiver_template(const std::string& cell, const InputPin& pin) {
  return cell + "__" + pin.name + "__receiver";
}

std::string constraint_template(const std::string& cell, const InputPin& pin, const ConstraintArc& constraint) {
  return cell + "__" + pin.name + "__" + constraint.timing_type;
}

// The first 2-D arc of a related pin keeps the plain CELL__PIN name, so the
// committed libraries stay unchanged. A later arc from the same pin, on the
// same output or another, adds its sense, then its type, then a count.
std::vector<std::vector<std::string>> arc_templates(const CellView& cell) {
  std::set<std::string> taken;
  for (const auto& pin : cell.inputs) {
    taken.insert(receiver_template(cell.name, pin));
    for (const auto& constraint : pin.constraints) taken.insert(constraint_template(cell.name, pin, constraint));
  }

  std::vector<std::vector<std::string>> names;
  for (const auto& output : cell.outputs) {
    names.emplace_back();
    for (const auto& arc : output.arcs) {
      const std::string base = cell.name + "__" + arc.related_pin;
      std::vector<std::string> candidates;
      if (arc.disable()) {
        candidates = {base + "__disable"};
      } else {
        candidates = {base, base + "__" + arc.timing_sense, base + "__" + arc.timing_type + "__" + arc.timing_sense};
      }
      std::string name;
      for (const auto& candidate : candidates)
        if (!taken.count(candidate)) {
          name = candidate;
          break;
        }
      for (int count = 2; name.empty(); ++count)
        if (!taken.count(candidates.back() + "__" + std::to_string(count)))
          name = candidates.back() + "__" + std::to_string(count);
      taken.insert(name);
      names.back().push_back(name);
    }
  }
  return names;
}

// Template names carry the cell name, so they clash only for a repeated cell
// or for names that run into each other at a double underscore (cell a with
// pin b__c against cell a__b with pin c).
void check_unique_templates(const LibraryView& library,
                            const std::map<std::string, std::vector<std::vector<std::string>>>& templates) {
  std::map<std::string, std::string> owner;
  auto claim = [&](const std::string& name, const std::string& cell) {
    const auto [found, fresh] = owner.emplace(name, cell);
    if (!fresh)
      throw std::runtime_error("template " + name + " of cell " + cell + " is also a template of cell " + found->second);
  };
  for (const auto& cell : library.cells) {
    for (const auto& output : templates.at(cell.name))
      for (const auto& name : output) claim(name, cell.name);
    for (const auto& pin : cell.inputs) {
      claim(receiver_template(cell.name, pin), cell.name);
      for (const auto& constraint : pin.constraints) claim(constraint_template(cell.name, pin, constraint), cell.name);
    }
  }
}

std::string range(const SlewTable& table, double scale) {
  return number(table.least() / scale) + ", " + number(table.greatest() / scale);
}

void check_input_pin(const std::string& cell, const InputPin& pin) {
  const std::string where = cell + "/" + pin.name;
  if (!(pin.rise_capacitance > 0) || !(pin.fall_capacitance > 0))
    throw std::runtime_error(where + ": pin capacitance is not positive");

  struct Edge {
    const char* name;
    const SlewTable& table;
    double reference;
  };
  for (const Edge& edge : {Edge{"rise", pin.rise_table, pin.rise_capacitance},
                           Edge{"fall", pin.fall_table, pin.fall_capacitance}}) {
    try {
      edge.table.validate();
    } catch (const std::invalid_argument& error) {
      throw std::runtime_error(where + ": receiver_capacitance1_" + edge.name + ": " + error.what());
    }
    for (double value : edge.table.values)
      if (!(value > 0))
        throw std::runtime_error(where + ": receiver_capacitance1_" + edge.name + " holds a value not positive");
    if (edge.reference < edge.table.least() || edge.reference > edge.table.greatest())
      throw std::runtime_error(where + ": " + edge.name + "_capacitance " + number(edge.reference) +
                               " F lies outside its table (" + number(edge.table.least()) + " to " +
                               number(edge.table.greatest()) + " F)");
  }

  for (const auto& [name, table] : {std::pair{"receiver_capacitance2_rise", &pin.rise_late_table},
                                    std::pair{"receiver_capacitance2_fall", &pin.fall_late_table}}) {
    try {
      table->validate();
    } catch (const std::invalid_argument& error) {
      throw std::runtime_error(where + ": " + name + ": " + error.what());
    }
    for (double value : table->values)
      if (!(value > 0)) throw std::runtime_error(where + ": " + name + " holds a value not positive");
    if (table->index_1 != pin.rise_table.index_1)
      throw std::runtime_error(where + ": " + name + " has another index_1 than receiver_capacitance1_rise");
  }

  if (pin.rise_table.index_1 != pin.fall_table.index_1)
    throw std::runtime_error(where + ": rise and fall receiver tables have different index_1");

  // constraint groups
  std::set<std::string> types;
  for (const auto& constraint : pin.constraints) {
    const std::string place = where + " related_pin " + constraint.related_pin + " " + constraint.timing_type;
    if (!constraint_types.count(constraint.timing_type))
      throw std::runtime_error(place + ": not a constraint timing_type");
    if (!types.insert(constraint.timing_type).second)
      throw std::runtime_error(place + ": a second group of this timing_type on the pin");
    if (constraint.pulse() && constraint.related_pin != pin.name)
      throw std::runtime_error(place + ": min_pulse_width must name the pin itself as related_pin");

    bool given = false;
    const std::tuple<const char*, const Table*, const SlewTable*> edges[] = {
        {"rise_constraint", &constraint.rise_constraint, &constraint.rise_pulse},
        {"fall_constraint", &constraint.fall_constraint, &constraint.fall_pulse}};
    for (const auto& [name, table, pulse] : edges) {
      const bool two_axes = !empty(*table), one_axis = !empty(*pulse);
      if (constraint.pulse() ? two_axes : one_axis)
        throw std::runtime_error(place + " " + name + ": a table over " + (constraint.pulse() ? "two axes" : "one axis") +
                                 ", which " + constraint.timing_type + " does not take");
      try {
        if (two_axes) table->validate();
        if (one_axis) pulse->validate();
      } catch (const std::invalid_argument& error) {
        throw std::runtime_error(place + " " + name + ": " + error.what());
      }
      given = given || two_axes || one_axis;
    }
    if (!given) throw std::runtime_error(place + ": neither rise_constraint nor fall_constraint is given");
  }
}

// A clear arc gives only the falling edge and a preset arc only the rising
// one, and every other 2-D arc both.
void check_arc_tables(const TimingArc& arc, const std::string& place) {
  if (arc.timing_type == "rising_edge" && arc.timing_sense != "non_unate")
    throw std::runtime_error(place + ": a rising_edge arc is non_unate, not " + arc.timing_sense);

  const bool rising = arc.timing_type != "clear", falling = arc.timing_type != "preset";
  const struct {
    const char* name;
    const Table& table;
    bool given;
  } tables[] = {{"cell_rise", arc.cell_rise, rising},
                {"rise_transition", arc.rise_transition, rising},
                {"cell_fall", arc.cell_fall, falling},
                {"fall_transition", arc.fall_transition, falling}};
  for (const auto& each : tables) {
    if (!each.given) {
      if (!empty(each.table)) throw std::runtime_error(place + ": a " + arc.timing_type + " arc carries " + each.name);
      continue;
    }
    if (empty(each.table)) throw std::runtime_error(place + ": lacks " + each.name);
    try {
      each.table.validate();
    } catch (const std::invalid_argument& error) {
      throw std::runtime_error(place + " " + each.name + ": " + error.what());
    }
  }
}

void check_flip_flop(const CellView& cell) {
  const FlipFlopGroup& ff = cell.ff;
  if (!ff.present()) {
    if (!ff.state.empty() || !ff.inverted_state.empty() || !ff.clocked_on.empty() || !ff.clear.empty())
      throw std::runtime_error(cell.name + ": ff group has no next_state");
    return;
  }
  if (ff.state.empty() || ff.inverted_state.empty() || ff.clocked_on.empty())
    throw std::runtime_error(cell.name + ": ff group lacks its state, inverted_state or clocked_on");
}

void check_output_pin(const std::string& cell, const OutputPin& pin) {
  const std::string where = cell + "/" + pin.name;
  if (!pin.three_state.empty()) {
    if (!(pin.rise_capacitance > 0) || !(pin.fall_capacitance > 0))
      throw std::runtime_error(where + ": three-state pin capacitance is not positive");
  } else if (pin.rise_capacitance != 0 || pin.fall_capacitance != 0) {
    throw std::runtime_error(where + ": pin capacitance given on an output that is not three-state");
  }

  for (const auto& arc : pin.arcs) {
    const std::string place = where + " related_pin " + arc.related_pin + " " + arc.timing_type;
    if (!arc_types.count(arc.timing_type)) throw std::runtime_error(place + ": not a timing_type of an output arc");
    if (!arc.disable()) {
      check_arc_tables(arc, place);
      continue;
    }
    for (const auto& [name, table] : {std::pair{"cell_rise", &arc.disable_rise}, std::pair{"cell_fall", &arc.disable_fall}}) {
      try {
        table->validate();
      } catch (const std::invalid_argument& error) {
        throw std::runtime_error(place + " " + name + ": " + error.what());
      }
    }
    if (!std::isfinite(arc.disable_rise_transition) || !std::isfinite(arc.disable_fall_transition))
      throw std::runtime_error(place + ": a transition is not finite");
  }
}

void write_slew_table(std::ostream& out, const char* group, const std::string& templ, const SlewTable& table,
                      double index_scale, double value_scale) {
  out << "        " << group << " (" << templ << ") {\n"
      << "          index_1 (\"" << list(table.index_1, index_scale) << "\");\n"
      << "          values (\"" << list(table.values, value_scale) << "\");\n"
      << "        }\n";
}

void write_scalar(std::ostream& out, const char* group, double value, double scale) {
  out << "        " << group << " (scalar) {\n"
      << "          values (\"" << number(value / scale) << "\");\n"
      << "        }\n";
}

void write_table(std::ostream& out, const char* group, const std::string& templ, const Table& table,
                 double index_1_scale, double index_2_scale, double value_scale) {
  table.validate();
  out << "        " << group << " (" << templ << ") {\n"
      << "          index_1 (\"" << list(table.index_1, index_1_scale) << "\");\n"
      << "          index_2 (\"" << list(table.index_2, index_2_scale) << "\");\n"
      << "          values ( \\\n";
  for (std::size_t i = 0; i < table.values.size(); ++i)
    out << "            \"" << list(table.values[i], value_scale) << "\""
        << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
  out << "          );\n"
      << "        }\n";
}

}  // namespace

void write_liberty(const LibraryView& library, std::ostream& out) {
  const KitHeader& header = library.header;
  const double time_scale = header.seconds_per_time_unit();
  const double capacitance_scale = header.farads_per_capacitance_unit();

  // ---- pins ----------------------------------------------------------------
  std::map<std::string, std::vector<std::vector<std::string>>> templates;
  for (const auto& cell : library.cells) {
    for (const auto& pin : cell.inputs) check_input_pin(cell.name, pin);
    for (const auto& pin : cell.outputs) check_output_pin(cell.name, pin);
    check_flip_flop(cell);
    templates[cell.name] = arc_templates(cell);
  }
  check_unique_templates(library, templates);

  // ---- header --------------------------------------------------------------
  out << "/*\n";
  for (const auto& line : library.comment) out << " * " << line << "\n";
  out << " */\n"
      << "library (\"" << library.name << "\") {\n"
      << "  technology (cmos);\n"
      << "  delay_model : table_lookup;\n"
      << "  time_unit : \"" << header.time_unit << "\";\n"
      << "  voltage_unit : \"" << header.voltage_unit << "\";\n"
      << "  current_unit : \"" << header.current_unit << "\";\n"
      << "  pulling_resistance_unit : \"" << header.pulling_resistance_unit << "\";\n"
      << "  capacitive_load_unit (" << number(header.capacitive_load_scale) << ", " << header.capacitive_load_unit << ");\n"
      << "  input_threshold_pct_rise : " << number(header.input_threshold_pct_rise) << ";\n"
      << "  input_threshold_pct_fall : " << number(header.input_threshold_pct_fall) << ";\n"
      << "  output_threshold_pct_rise : " << number(header.output_threshold_pct_rise) << ";\n"
      << "  output_threshold_pct_fall : " << number(header.output_threshold_pct_fall) << ";\n"
      << "  slew_lower_threshold_pct_rise : " << number(header.slew_lower_threshold_pct_rise) << ";\n"
      << "  slew_lower_threshold_pct_fall : " << number(header.slew_lower_threshold_pct_fall) << ";\n"
      << "  slew_upper_threshold_pct_rise : " << number(header.slew_upper_threshold_pct_rise) << ";\n"
      << "  slew_upper_threshold_pct_fall : " << number(header.slew_upper_threshold_pct_fall) << ";\n"
      << "  slew_derate_from_library : " << number(header.slew_derate_from_library) << ";\n"
      << "  nom_process : 1;\n"
      << "  nom_temperature : " << number(library.temperature) << ";\n"
      << "  nom_voltage : " << number(library.vdd) << ";\n"
      << "  default_operating_conditions : " << library.corner << ";\n"
      << "  operating_conditions (" << library.corner << ") {\n"
      << "    process : 1;\n"
      << "    temperature : " << number(library.temperature) << ";\n"
      << "    voltage : " << number(library.vdd) << ";\n"
      << "    tree_type : balanced_tree;\n"
      << "  }\n";
  for (const auto& [name, volts] : library.voltage_map) out << "  voltage_map (" << name << ", " << number(volts) << ");\n";

  // ---- templates -----------------------------------------------------------
  for (const auto& cell : library.cells)
    for (std::size_t o = 0; o < cell.outputs.size(); ++o)
      for (std::size_t k = 0; k < cell.outputs[o].arcs.size(); ++k) {
        const TimingArc& arc = cell.outputs[o].arcs[k];
        out << "  lu_table_template (" << templates[cell.name][o][k] << ") {\n"
            << "    variable_1 : input_net_transition;\n";
        if (arc.disable()) {
          out << "    index_1 (\"" << list(arc.disable_rise.index_1, time_scale) << "\");\n"
              << "  }\n";
          continue;
        }
        const Table& axes = template_axes(arc);
        out << "    variable_2 : total_output_net_capacitance;\n"
            << "    index_1 (\"" << list(axes.index_1, time_scale) << "\");\n"
            << "    index_2 (\"" << list(axes.index_2, capacitance_scale) << "\");\n"
            << "  }\n";
      }
  for (const auto& cell : library.cells)
    for (const auto& pin : cell.inputs)
      for (const auto& constraint : pin.constraints) {
        out << "  lu_table_template (" << constraint_template(cell.name, pin, constraint) << ") {\n"
            << "    variable_1 : constrained_pin_transition;\n";
        if (constraint.pulse()) {
          const SlewTable& axis = empty(constraint.rise_pulse) ? constraint.fall_pulse : constraint.rise_pulse;
          out << "    index_1 (\"" << list(axis.index_1, time_scale) << "\");\n"
              << "  }\n";
          continue;
        }
        const Table& axes = empty(constraint.rise_constraint) ? constraint.fall_constraint : constraint.rise_constraint;
        out << "    variable_2 : related_pin_transition;\n"
            << "    index_1 (\"" << list(axes.index_1, time_scale) << "\");\n"
            << "    index_2 (\"" << list(axes.index_2, time_scale) << "\");\n"
            << "  }\n";
      }
  for (const auto& cell : library.cells)
    for (const auto& pin : cell.inputs)
      out << "  lu_table_template (" << receiver_template(cell.name, pin) << ") {\n"
          << "    variable_1 : input_net_transition;\n"
          << "    index_1 (\"" << list(pin.rise_table.index_1, time_scale) << "\");\n"
          << "  }\n";

  // ---- cells ---------------------------------------------------------------
  for (const auto& cell : library.cells) {
    out << "  cell (" << cell.name << ") {\n"
        << "    area : " << number(cell.area) << ";\n";
    std::string power, ground;
    for (const auto& pg : cell.pg_pins) {
      out << "    pg_pin (" << pg.name << ") {\n"
          << "      pg_type : " << pg.pg_type << ";\n"
          << "      voltage_name : " << pg.name << ";\n"
          << "    }\n";
      if (pg.pg_type == "primary_power") power = pg.name;
      if (pg.pg_type == "primary_ground") ground = pg.name;
    }
    auto related = [&](const char* indent) {
      if (!power.empty()) out << indent << "related_power_pin : " << power << ";\n";
      if (!ground.empty()) out << indent << "related_ground_pin : " << ground << ";\n";
    };

    // inputs
    for (const auto& pin : cell.inputs) {
      const std::string templ = receiver_template(cell.name, pin);
      out << "    pin (" << pin.name << ") {\n"
          << "      direction : input;\n";
      if (pin.clock) out << "      clock : true;\n";
      out << "      capacitance : " << number(std::max(pin.rise_capacitance, pin.fall_capacitance) / capacitance_scale) << ";\n"
          << "      rise_capacitance : " << number(pin.rise_capacitance / capacitance_scale) << ";\n"
          << "      fall_capacitance : " << number(pin.fall_capacitance / capacitance_scale) << ";\n"
          << "      rise_capacitance_range (" << range(pin.rise_table, capacitance_scale) << ");\n"
          << "      fall_capacitance_range (" << range(pin.fall_table, capacitance_scale) << ");\n"
          << "      max_transition : " << number(pin.max_transition / time_scale) << ";\n";
      related("      ");
      out << "      receiver_capacitance () {\n";
      write_slew_table(out, "receiver_capacitance1_rise", templ, pin.rise_table, time_scale, capacitance_scale);
      write_slew_table(out, "receiver_capacitance1_fall", templ, pin.fall_table, time_scale, capacitance_scale);
      write_slew_table(out, "receiver_capacitance2_rise", templ, pin.rise_late_table, time_scale, capacitance_scale);
      write_slew_table(out, "receiver_capacitance2_fall", templ, pin.fall_late_table, time_scale, capacitance_scale);
      out << "      }\n";

      for (const auto& constraint : pin.constraints) {
        const std::string constraint_templ = constraint_template(cell.name, pin, constraint);
        out << "      timing () {\n"
            << "        related_pin : \"" << constraint.related_pin << "\";\n"
            << "        timing_type : " << constraint.timing_type << ";\n";
        if (constraint.pulse()) {
          if (!empty(constraint.rise_pulse))
            write_slew_table(out, "rise_constraint", constraint_templ, constraint.rise_pulse, time_scale, time_scale);
          if (!empty(constraint.fall_pulse))
            write_slew_table(out, "fall_constraint", constraint_templ, constraint.fall_pulse, time_scale, time_scale);
        } else {
          if (!empty(constraint.rise_constraint))
            write_table(out, "rise_constraint", constraint_templ, constraint.rise_constraint, time_scale, time_scale,
                        time_scale);
          if (!empty(constraint.fall_constraint))
            write_table(out, "fall_constraint", constraint_templ, constraint.fall_constraint, time_scale, time_scale,
                        time_scale);
        }
        out << "      }\n";
      }
      out << "    }\n";
    }

    // outputs
    for (std::size_t o = 0; o < cell.outputs.size(); ++o) {
      const OutputPin& output = cell.outputs[o];
      out << "    pin (" << output.name << ") {\n"
          << "      direction : output;\n"
          << "      function : \"" << output.function << "\";\n";
      if (!output.three_state.empty())
        out << "      three_state : \"" << output.three_state << "\";\n"
            << "      capacitance : " << number(std::max(output.rise_capacitance, output.fall_capacitance) / capacitance_scale) << ";\n"
            << "      rise_capacitance : " << number(output.rise_capacitance / capacitance_scale) << ";\n"
            << "      fall_capacitance : " << number(output.fall_capacitance / capacitance_scale) << ";\n";
      out << "      max_capacitance : " << number(output.max_capacitance / capacitance_scale) << ";\n";
      related("      ");
      for (std::size_t k = 0; k < output.arcs.size(); ++k) {
        const TimingArc& arc = output.arcs[k];
        const std::string& templ = templates[cell.name][o][k];
        out << "      timing () {\n"
            << "        related_pin : \"" << arc.related_pin << "\";\n"
            << "        timing_sense : " << arc.timing_sense << ";\n"
            << "        timing_type : " << arc.timing_type << ";\n";
        if (arc.disable()) {
          write_slew_table(out, "cell_rise", templ, arc.disable_rise, time_scale, time_scale);
          write_scalar(out, "rise_transition", arc.disable_rise_transition, time_scale);
          write_slew_table(out, "cell_fall", templ, arc.disable_fall, time_scale, time_scale);
          write_scalar(out, "fall_transition", arc.disable_fall_transition, time_scale);
          out << "      }\n";
          continue;
        }
        for (const auto& [group, table] : {std::pair{"cell_rise", &arc.cell_rise},
                                           std::pair{"rise_transition", &arc.rise_transition},
                                           std::pair{"cell_fall", &arc.cell_fall},
                                           std::pair{"fall_transition", &arc.fall_transition}})
          if (!empty(*table)) write_table(out, group, templ, *table, time_scale, capacitance_scale, time_scale);
        out << "      }\n";
      }
      out << "    }\n";
    }

    // state
    if (cell.ff.present()) {
      out << "    ff (" << cell.ff.state << "," << cell.ff.inverted_state << ") {\n";
      if (!cell.ff.clear.empty()) out << "      clear : \"" << cell.ff.clear << "\";\n";
      out << "      clocked_on : \"" << cell.ff.clocked_on << "\";\n"
          << "      next_state : \"" << cell.ff.next_state << "\";\n"
          << "    }\n";
    }
    out << "  }\n";
  }
  out << "}\n";
}

}  // namespace loadmodel::liberty

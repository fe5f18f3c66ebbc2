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

// The first 2-D arc of a related pin keeps the plain CELL__PIN name, so the
// committed libraries stay unchanged. A later arc from the same pin adds its
// sense, then its type, then a count.
std::vector<std::string> arc_templates(const CellView& cell) {
  std::set<std::string> taken;
  for (const auto& pin : cell.inputs) taken.insert(cell.name + "__" + pin.name + "__receiver");

  std::vector<std::string> names;
  for (const auto& arc : cell.output.arcs) {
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
    names.push_back(name);
  }
  return names;
}

std::string receiver_template(const std::string& cell, const InputPin& pin) {
  return cell + "__" + pin.name + "__receiver";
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
    if (!arc.disable()) continue;
    const std::string place = where + " related_pin " + arc.related_pin + " three_state_disable";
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
                      double time_scale, double capacitance_scale) {
  out << "        " << group << " (" << templ << ") {\n"
      << "          index_1 (\"" << list(table.index_1, time_scale) << "\");\n"
      << "          values (\"" << list(table.values, capacitance_scale) << "\");\n"
      << "        }\n";
}

void write_scalar(std::ostream& out, const char* group, double value, double scale) {
  out << "        " << group << " (scalar) {\n"
      << "          values (\"" << number(value / scale) << "\");\n"
      << "        }\n";
}

void write_table(std::ostream& out, const char* group, const std::string& templ, const Table& table, double time_scale,
                 double capacitance_scale) {
  table.validate();
  out << "        " << group << " (" << templ << ") {\n"
      << "          index_1 (\"" << list(table.index_1, time_scale) << "\");\n"
      << "          index_2 (\"" << list(table.index_2, capacitance_scale) << "\");\n"
      << "          values ( \\\n";
  for (std::size_t i = 0; i < table.values.size(); ++i)
    out << "            \"" << list(table.values[i], time_scale) << "\""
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
  std::map<std::string, std::vector<std::string>> templates;
  for (const auto& cell : library.cells) {
    for (const auto& pin : cell.inputs) check_input_pin(cell.name, pin);
    check_output_pin(cell.name, cell.output);
    templates[cell.name] = arc_templates(cell);
  }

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
    for (std::size_t k = 0; k < cell.output.arcs.size(); ++k) {
      const TimingArc& arc = cell.output.arcs[k];
      out << "  lu_table_template (" << templates[cell.name][k] << ") {\n"
          << "    variable_1 : input_net_transition;\n";
      if (arc.disable()) {
        out << "    index_1 (\"" << list(arc.disable_rise.index_1, time_scale) << "\");\n"
            << "  }\n";
        continue;
      }
      out << "    variable_2 : total_output_net_capacitance;\n"
          << "    index_1 (\"" << list(arc.cell_rise.index_1, time_scale) << "\");\n"
          << "    index_2 (\"" << list(arc.cell_rise.index_2, capacitance_scale) << "\");\n"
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

    for (const auto& pin : cell.inputs) {
      const std::string templ = receiver_template(cell.name, pin);
      out << "    pin (" << pin.name << ") {\n"
          << "      direction : input;\n"
          << "      capacitance : " << number(std::max(pin.rise_capacitance, pin.fall_capacitance) / capacitance_scale) << ";\n"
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
      out << "      }\n"
          << "    }\n";
    }

    const OutputPin& output = cell.output;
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
      const std::string& templ = templates[cell.name][k];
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
      write_table(out, "cell_rise", templ, arc.cell_rise, time_scale, capacitance_scale);
      write_table(out, "rise_transition", templ, arc.rise_transition, time_scale, capacitance_scale);
      write_table(out, "cell_fall", templ, arc.cell_fall, time_scale, capacitance_scale);
      write_table(out, "fall_transition", templ, arc.fall_transition, time_scale, capacitance_scale);
      out << "      }\n";
    }
    out << "    }\n"
        << "  }\n";
  }
  out << "}\n";
}

}  // namespace loadmodel::liberty

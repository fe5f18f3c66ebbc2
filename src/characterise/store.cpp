// ----------------------------------------------------------------------------
// store.cpp  stage results on disk and the Liberty they give
// ----------------------------------------------------------------------------
#include "characterise/store.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <stdexcept>
#include <tuple>

#include <toml++/toml.hpp>

namespace fs = std::filesystem;

namespace loadmodel::characterise {

namespace {

toml::table parse(const fs::path& file) {
  if (!fs::exists(file)) throw std::runtime_error("stage result " + file.string() + " is missing; run loadmodel characterise first");
  try {
    return toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(file.string() + ": " + std::string(error.description()));
  }
}

void check_owner(const toml::table& table, const fs::path& file, const Kit& kit, const Corner& corner) {
  if (table["kit"].value_or(std::string()) != kit.name || table["corner"].value_or(std::string()) != corner.name)
    throw std::runtime_error(file.string() + ": not a result of " + kit.name + " " + corner.name);
}

void write(const fs::path& file, const std::string& comment, const toml::table& table) {
  fs::create_directories(file.parent_path());
  const fs::path partial = file.string() + ".partial";
  {
    std::ofstream out(partial);
    if (!out) throw std::runtime_error("cannot write " + partial.string());
    out << "# " << comment << "\n" << table << "\n";
    if (!out) throw std::runtime_error("cannot write " + partial.string());
  }
  fs::rename(partial, file);
}

double number(const toml::table& table, const char* key, const std::string& where) {
  auto value = table[key].value<double>();
  if (!value || !std::isfinite(*value)) throw std::runtime_error(where + ": no number " + key);
  return *value;
}

std::string text(const toml::table& table, const char* key, const std::string& where) {
  auto value = table[key].value<std::string>();
  if (!value) throw std::runtime_error(where + ": no string " + key);
  return *value;
}

toml::array to_array(const std::vector<double>& values) {
  toml::array array;
  for (double value : values) array.push_back(value);
  return array;
}

std::vector<double> from_array(const toml::node_view<const toml::node>& node, const std::string& where) {
  const auto* array = node.as_array();
  if (!array) throw std::runtime_error(where + ": not a list");
  std::vector<double> values;
  for (const auto& item : *array) {
    auto value = item.value<double>();
    if (!value) throw std::runtime_error(where + ": not a number list");
    values.push_back(*value);
  }
  return values;
}

// non-negative whole numbers, such as search rounds
std::vector<std::size_t> counts_from_array(const toml::node& node, const std::string& where) {
  const auto* array = node.as_array();
  if (!array) throw std::runtime_error(where + ": not a list");
  std::vector<std::size_t> counts;
  for (const auto& item : *array) {
    const auto* count = item.as_integer();
    if (!count || count->get() < 0) throw std::runtime_error(where + ": not a list of counts");
    counts.push_back(static_cast<std::size_t>(count->get()));
  }
  return counts;
}

// rows of a list of lists, each row read by row_of
template <typename Row>
std::vector<Row> rows_from_array(const toml::node_view<const toml::node>& node, const std::string& where,
                                 Row (*row_of)(const toml::node&, const std::string&)) {
  const auto* array = node.as_array();
  if (!array) throw std::runtime_error(where + ": not a list of rows");
  std::vector<Row> rows;
  for (std::size_t i = 0; i < array->size(); ++i)
    rows.push_back(row_of(*array->get(i), where + " row " + std::to_string(i)));
  return rows;
}

std::vector<double> numbers_from_array(const toml::node& node, const std::string& where) {
  return from_array(toml::node_view<const toml::node>(node), where);
}

std::size_t count(const toml::table& table, const char* key, const std::string& where) {
  const auto* value = table[key].as_integer();
  if (!value || value->get() < 0) throw std::runtime_error(where + ": no count " + key);
  return static_cast<std::size_t>(value->get());
}

const std::set<std::string> constraint_types = {"setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                                                "min_pulse_width"};

// A constraint model holds one row of values for each constrained slew, with
// one value for each related slew, or exactly one for min_pulse_width.
void check_constraint(const ConstraintModel& model, const std::string& where) {
  if (!constraint_types.count(model.type))
    throw std::runtime_error(where + ": type " + model.type + " is not a constraint");
  if (model.edge != "rise" && model.edge != "fall")
    throw std::runtime_error(where + ": edge " + model.edge + " is neither rise nor fall");
  if (model.constrained_slews.empty()) throw std::runtime_error(where + ": constrained_slews is empty");
  if (model.pulse() && !model.related_slews.empty())
    throw std::runtime_error(where + ": min_pulse_width takes no related_slews");
  if (!model.pulse() && model.related_slews.empty()) throw std::runtime_error(where + ": related_slews is empty");
  for (const auto* slews : {&model.constrained_slews, &model.related_slews})
    for (double slew : *slews)
      if (!std::isfinite(slew)) throw std::runtime_error(where + ": a slew is not finite");

  const std::size_t rows = model.constrained_slews.size();
  const std::size_t columns = model.pulse() ? 1 : model.related_slews.size();
  if (model.values.size() != rows || model.rounds.size() != rows)
    throw std::runtime_error(where + ": values has " + std::to_string(model.values.size()) + " rows and rounds " +
                             std::to_string(model.rounds.size()) + " for " + std::to_string(rows) + " constrained_slews");
  for (std::size_t i = 0; i < rows; ++i) {
    if (model.values[i].size() != columns || model.rounds[i].size() != columns)
      throw std::runtime_error(where + ": row " + std::to_string(i) + " holds " + std::to_string(model.values[i].size()) +
                               " values and " + std::to_string(model.rounds[i].size()) + " rounds for " +
                               std::to_string(columns) + " columns");
    for (double value : model.values[i])
      if (!std::isfinite(value))
        throw std::runtime_error(where + ": row " + std::to_string(i) + " holds a value that is not finite");
  }
  for (const auto& point : model.short_points)
    if (point.constrained >= rows || point.related >= columns || !std::isfinite(point.written) ||
        !std::isfinite(point.short_offset))
      throw std::runtime_error(where + ": short point (" + std::to_string(point.constrained) + ", " +
                               std::to_string(point.related) + ") lies outside the table or is not finite");
}

std::string constraint_name(const ConstraintModel& model) {
  return model.cell + "/" + model.pin + " " + model.type + " " + model.edge;
}

}  // namespace

// ---- pin capacitance -------------------------------------------------------
void save_pincap(const fs::path& file, const Kit& kit, const Corner& corner, const std::vector<PinCapacitance>& values) {
  toml::table table{{"kit", kit.name}, {"corner", corner.name}};
  toml::array pins;
  for (const auto& value : values)
    pins.push_back(toml::table{{"cell", value.cell},
                               {"pin", value.pin},
                               {"slews", to_array(value.slews)},
                               {"rise", to_array(value.rise)},
                               {"fall", to_array(value.fall)},
                               {"rise_late", to_array(value.rise_late)},
                               {"fall_late", to_array(value.fall_late)}});
  table.insert("pin", pins);
  write(file, "generated by loadmodel characterise: pin capacitance per edge over the pin's slew axis, to the half-swing crossing and on to the slew threshold (late), s and F", table);
}

std::vector<PinCapacitance> load_pincap(const fs::path& file, const Kit& kit, const Corner& corner) {
  const toml::table table = parse(file);
  check_owner(table, file, kit, corner);
  const auto* pins = table["pin"].as_array();
  if (!pins) throw std::runtime_error(file.string() + ": no [[pin]]");
  std::vector<PinCapacitance> values;
  for (const auto& node : *pins) {
    const auto* pin = node.as_table();
    if (!pin) throw std::runtime_error(file.string() + ": [[pin]] is not a table");
    const std::string where = file.string() + " pin";
    PinCapacitance value;
    value.cell = text(*pin, "cell", where);
    value.pin = text(*pin, "pin", where);
    value.slews = from_array((*pin)["slews"], where + " " + value.cell + "/" + value.pin + " slews");
    value.rise = from_array((*pin)["rise"], where + " " + value.cell + "/" + value.pin + " rise");
    value.fall = from_array((*pin)["fall"], where + " " + value.cell + "/" + value.pin + " fall");
    value.rise_late = from_array((*pin)["rise_late"], where + " " + value.cell + "/" + value.pin + " rise_late");
    value.fall_late = from_array((*pin)["fall_late"], where + " " + value.cell + "/" + value.pin + " fall_late");
    for (const auto* values : {&value.rise, &value.fall, &value.rise_late, &value.fall_late})
      if (value.slews.empty() || values->size() != value.slews.size())
        throw std::runtime_error(where + " " + value.cell + "/" + value.pin + ": a value list differs in length from slews");
    values.push_back(value);
  }
  return values;
}

// ---- NLDM ------------------------------------------------------------------
void save_nldm(const fs::path& file, const Kit& kit, const Corner& corner, const std::vector<ArcModel>& arcs) {
  toml::table table{{"kit", kit.name}, {"corner", corner.name}};
  toml::array list;
  for (const auto& arc : arcs) {
    if (arc.to.empty()) throw std::runtime_error(arc.cell + "/" + arc.from + ": the arc names no output pin");
    toml::table entry{{"cell", arc.cell},
                      {"from", arc.from},
                      {"to", arc.to},
                      {"sense", arc.sense},
                      {"type", arc.type},
                      {"rounds", static_cast<int64_t>(arc.rounds)},
                      {"simulated", static_cast<int64_t>(arc.simulated)},
                      {"worst_midpoint_ratio", arc.worst_midpoint_ratio}};

    // disable delays over slew alone
    if (arc.type == "three_state_disable") {
      if (arc.disable_fall.index_1 != arc.disable_rise.index_1)
        throw std::runtime_error(arc.cell + "/" + arc.from + ": disable_rise and disable_fall have different index_1");
      entry.insert("index_1", to_array(arc.disable_rise.index_1));
      entry.insert("disable_rise", to_array(arc.disable_rise.values));
      entry.insert("disable_fall", to_array(arc.disable_fall.values));
      entry.insert("disable_rise_transition", arc.disable_rise_transition);
      entry.insert("disable_fall_transition", arc.disable_fall_transition);
      list.push_back(entry);
      continue;
    }

    // a clear arc keeps its falling tables, a preset arc its rising ones
    const bool rising = arc.type != "clear", falling = arc.type != "preset";
    const liberty::Table& axes = rising ? arc.cell_rise : arc.cell_fall;
    entry.insert("index_1", to_array(axes.index_1));
    entry.insert("index_2", to_array(axes.index_2));
    const std::tuple<const char*, const liberty::Table*, bool> tables[] = {
        {"cell_rise", &arc.cell_rise, rising},
        {"cell_fall", &arc.cell_fall, falling},
        {"rise_transition", &arc.rise_transition, rising},
        {"fall_transition", &arc.fall_transition, falling}};
    for (const auto& [name, values, given] : tables) {
      if (!given) {
        if (!values->values.empty() || !values->index_1.empty() || !values->index_2.empty())
          throw std::runtime_error(arc.cell + "/" + arc.from + " to " + arc.to + ": a " + arc.type + " arc carries " +
                                   name);
        continue;
      }
      toml::array rows;
      for (const auto& row : values->values) rows.push_back(to_array(row));
      entry.insert(name, rows);
    }
    list.push_back(entry);
  }
  table.insert("arc", list);
  write(file, "generated by loadmodel characterise: NLDM tables per arc, s and F", table);
}

std::vector<ArcModel> load_nldm(const fs::path& file, const Kit& kit, const Corner& corner) {
  const toml::table table = parse(file);
  check_owner(table, file, kit, corner);
  const auto* list = table["arc"].as_array();
  if (!list) throw std::runtime_error(file.string() + ": no [[arc]]");
  std::vector<ArcModel> arcs;
  for (const auto& node : *list) {
    const auto* entry = node.as_table();
    if (!entry) throw std::runtime_error(file.string() + ": [[arc]] is not a table");
    ArcModel arc;
    const std::string where = file.string() + " arc";
    arc.cell = text(*entry, "cell", where);
    arc.from = text(*entry, "from", where);
    arc.to = text(*entry, "to", where + " " + arc.cell + "/" + arc.from);
    if (arc.to.empty()) throw std::runtime_error(where + " " + arc.cell + "/" + arc.from + ": to is empty");
    arc.sense = text(*entry, "sense", where);
    const std::string name = where + " " + arc.cell + "/" + arc.from + " to " + arc.to;
    arc.type = text(*entry, "type", name);
    arc.rounds = static_cast<std::size_t>(number(*entry, "rounds", where));
    arc.simulated = static_cast<std::size_t>(number(*entry, "simulated", where));
    arc.worst_midpoint_ratio = number(*entry, "worst_midpoint_ratio", where);
    const auto index_1 = from_array((*entry)["index_1"], where + " index_1");

    // disable delays over slew alone
    if (arc.type == "three_state_disable") {
      for (const auto& [key, target] : {std::pair{"disable_rise", &arc.disable_rise},
                                        std::pair{"disable_fall", &arc.disable_fall}}) {
        *target = {index_1, from_array((*entry)[key], name + " " + key)};
        try {
          target->validate();
        } catch (const std::invalid_argument& error) {
          throw std::runtime_error(name + " " + key + ": " + error.what());
        }
      }
      arc.disable_rise_transition = number(*entry, "disable_rise_transition", name);
      arc.disable_fall_transition = number(*entry, "disable_fall_transition", name);
      arcs.push_back(arc);
      continue;
    }

    const auto index_2 = from_array((*entry)["index_2"], where + " index_2");
    const bool rising = arc.type != "clear", falling = arc.type != "preset";
    const std::tuple<const char*, liberty::Table*, bool> tables[] = {
        {"cell_rise", &arc.cell_rise, rising},
        {"cell_fall", &arc.cell_fall, falling},
        {"rise_transition", &arc.rise_transition, rising},
        {"fall_transition", &arc.fall_transition, falling}};
    for (const auto& [key, target, given] : tables) {
      if (!given) {
        if ((*entry)[key]) throw std::runtime_error(name + ": a " + arc.type + " arc holds " + key);
        continue;
      }
      target->index_1 = index_1;
      target->index_2 = index_2;
      const auto* rows = (*entry)[key].as_array();
      if (!rows) throw std::runtime_error(name + ": no " + key);
      for (const auto& row : *rows)
        target->values.push_back(from_array(toml::node_view<const toml::node>(row), name + " " + key));
      try {
        target->validate();
      } catch (const std::invalid_argument& error) {
        throw std::runtime_error(name + " " + key + ": " + error.what());
      }
    }
    arcs.push_back(arc);
  }
  return arcs;
}

// ---- constraints -----------------------------------------------------------
void save_constraints(const fs::path& file, const Kit& kit, const Corner& corner,
                      const std::vector<ConstraintModel>& models) {
  toml::table table{{"kit", kit.name}, {"corner", corner.name}};
  toml::array list;
  for (const auto& model : models) {
    check_constraint(model, constraint_name(model));
    toml::array values, rounds, short_points;
    for (const auto& row : model.values) values.push_back(to_array(row));
    for (const auto& row : model.rounds) {
      toml::array counts;
      for (std::size_t rounds_run : row) counts.push_back(static_cast<int64_t>(rounds_run));
      rounds.push_back(counts);
    }
    for (const auto& point : model.short_points)
      short_points.push_back(toml::table{{"constrained", static_cast<int64_t>(point.constrained)},
                                         {"related", static_cast<int64_t>(point.related)},
                                         {"written", point.written},
                                         {"short_offset", point.short_offset}});
    list.push_back(toml::table{{"cell", model.cell},
                               {"pin", model.pin},
                               {"related_pin", model.related_pin},
                               {"type", model.type},
                               {"edge", model.edge},
                               {"constrained_slews", to_array(model.constrained_slews)},
                               {"related_slews", to_array(model.related_slews)},
                               {"values", values},
                               {"rounds", rounds},
                               {"short_points", short_points}});
  }
  table.insert("constraint", list);
  write(file,
        "generated by loadmodel characterise: constraint tables per pin, type and edge over the constrained and "
        "related slews, s",
        table);
}

std::vector<ConstraintModel> load_constraints(const fs::path& file, const Kit& kit, const Corner& corner) {
  const toml::table table = parse(file);
  check_owner(table, file, kit, corner);
  const auto* list = table["constraint"].as_array();
  if (!list) throw std::runtime_error(file.string() + ": no [[constraint]]");
  std::vector<ConstraintModel> models;
  for (const auto& node : *list) {
    const auto* entry = node.as_table();
    if (!entry) throw std::runtime_error(file.string() + ": [[constraint]] is not a table");
    ConstraintModel model;
    std::string where = file.string() + " constraint";
    model.cell = text(*entry, "cell", where);
    model.pin = text(*entry, "pin", where);
    where += " " + model.cell + "/" + model.pin;
    model.type = text(*entry, "type", where);
    where += " " + model.type;
    model.edge = text(*entry, "edge", where);
    where += " " + model.edge;
    model.related_pin = text(*entry, "related_pin", where);

    model.constrained_slews = from_array((*entry)["constrained_slews"], where + " constrained_slews");
    model.related_slews = from_array((*entry)["related_slews"], where + " related_slews");
    model.values = rows_from_array((*entry)["values"], where + " values", numbers_from_array);
    model.rounds = rows_from_array((*entry)["rounds"], where + " rounds", counts_from_array);
    const auto* points = (*entry)["short_points"].as_array();
    if (!points) throw std::runtime_error(where + " short_points: not a list");
    for (const auto& item : *points) {
      const auto* point = item.as_table();
      if (!point) throw std::runtime_error(where + " short_points: not a list of tables");
      const std::string place = where + " short_points";
      model.short_points.push_back({count(*point, "constrained", place), count(*point, "related", place),
                                    number(*point, "written", place), number(*point, "short_offset", place)});
    }
    check_constraint(model, where);
    models.push_back(model);
  }
  return models;
}

// ---- library ---------------------------------------------------------------
liberty::LibraryView library_view(const Kit& kit, const Corner& corner, const liberty::KitHeader& header,
                                  const std::vector<Cell>& cells, const std::vector<PinCapacitance>& pins,
                                  const std::vector<ArcModel>& arcs, const std::vector<ConstraintModel>& constraints,
                                  double reference_slew) {
  liberty::LibraryView library;
  library.name = "loadmodel_" + kit.name + "__" + corner.name;
  library.header = header;
  library.corner = corner.name;
  library.vdd = corner.vdd;
  library.temperature = corner.temperature;
  if (kit.supplies.pg_pins) {
    library.voltage_map = {{kit.supplies.power, corner.vdd}, {kit.supplies.ground, 0}};
    if (!kit.supplies.nwell.empty()) library.voltage_map.emplace_back(kit.supplies.nwell, corner.vdd);
    if (!kit.supplies.pwell.empty()) library.voltage_map.emplace_back(kit.supplies.pwell, 0);
  }

  // constraints on written inputs, one model for each edge
  std::set<std::tuple<std::string, std::string, std::string, std::string>> edges;
  for (const auto& model : constraints) {
    const std::string where = "constraint " + constraint_name(model);
    const auto cell =
        std::find_if(cells.begin(), cells.end(), [&](const Cell& each) { return each.name == model.cell; });
    if (cell == cells.end()) throw std::runtime_error(where + ": cell " + model.cell + " is not in the library");
    if (std::find(cell->inputs.begin(), cell->inputs.end(), model.pin) == cell->inputs.end())
      throw std::runtime_error(where + ": " + model.pin + " is not an input of " + model.cell);
    check_constraint(model, where);
    if (!edges.insert({model.cell, model.pin, model.type, model.edge}).second)
      throw std::runtime_error(where + ": a second model for the same pin, type and edge");
  }

  for (const auto& cell : cells) {
    liberty::CellView view;
    view.name = cell.name;
    view.area = cell.area;
    if (kit.supplies.pg_pins) {
      view.pg_pins = {{kit.supplies.power, "primary_power"}, {kit.supplies.ground, "primary_ground"}};
      if (!kit.supplies.nwell.empty()) view.pg_pins.push_back({kit.supplies.nwell, "nwell"});
      if (!kit.supplies.pwell.empty()) view.pg_pins.push_back({kit.supplies.pwell, "pwell"});
    }

    // outputs and their arcs
    for (const auto& name : cell.outputs()) {
      liberty::OutputPin output;
      output.name = name;
      output.function = cell.function_of(name);
      view.outputs.push_back(output);
    }
    double max_slew = 0;
    for (const auto& arc : cell.arcs) {
      const auto output = std::find_if(view.outputs.begin(), view.outputs.end(),
                                       [&](const liberty::OutputPin& each) { return each.name == arc.to; });
      if (output == view.outputs.end())
        throw std::runtime_error(cell.name + ": arc from " + arc.from + " drives '" + arc.to + "', which is not an output");
      const auto model = std::find_if(arcs.begin(), arcs.end(), [&](const ArcModel& m) {
        return m.cell == cell.name && m.from == arc.from && m.to == arc.to && m.type == arc.type && m.sense == arc.sense;
      });
      if (model == arcs.end())
        throw std::runtime_error("no NLDM tables for " + cell.name + "/" + arc.from + " " + arc.type + " " + arc.sense +
                                 " (output " + arc.to + ")");
      liberty::TimingArc timing;
      timing.related_pin = arc.from;
      timing.timing_sense = arc.sense;
      timing.timing_type = arc.type;
      if (timing.disable()) {
        timing.disable_rise = model->disable_rise;
        timing.disable_fall = model->disable_fall;
        timing.disable_rise_transition = model->disable_rise_transition;
        timing.disable_fall_transition = model->disable_fall_transition;
        output->arcs.push_back(timing);
        continue;
      }
      timing.cell_rise = model->cell_rise;
      timing.cell_fall = model->cell_fall;
      timing.rise_transition = model->rise_transition;
      timing.fall_transition = model->fall_transition;
      const liberty::Table& axes = arc.type == "clear" ? model->cell_fall : model->cell_rise;
      if (axes.index_1.empty() || axes.index_2.empty())
        throw std::runtime_error("NLDM tables for " + cell.name + "/" + arc.from + " " + arc.type + " " + arc.sense +
                                 " (output " + arc.to + ") have no axes");
      max_slew = std::max(max_slew, axes.index_1.back());
      output->max_capacitance = std::max(output->max_capacitance, axes.index_2.back());
      output->arcs.push_back(timing);
    }

    // a three-state output as a load, measured with the driver off
    if (!cell.three_state.empty()) {
      const auto pin = std::find_if(pins.begin(), pins.end(),
                                    [&](const PinCapacitance& p) { return p.cell == cell.name && p.pin == cell.output; });
      if (pin == pins.end())
        throw std::runtime_error("no pin capacitance for the three-state output " + cell.name + "/" + cell.output);
      liberty::OutputPin& output = view.outputs.front();
      output.three_state = cell.three_state;
      output.rise_capacitance = pin->rise_at(reference_slew);
      output.fall_capacitance = pin->fall_at(reference_slew);
    }

    if (cell.ff.present())
      view.ff = {cell.ff.state, cell.ff.inverted_state, cell.ff.next_state, cell.ff.clocked_on, cell.ff.clear};

    for (const auto& input : cell.inputs) {
      const auto pin = std::find_if(pins.begin(), pins.end(),
                                    [&](const PinCapacitance& p) { return p.cell == cell.name && p.pin == input; });
      if (pin == pins.end()) throw std::runtime_error("no pin capacitance for " + cell.name + "/" + input);
      liberty::InputPin written;
      written.name = input;
      written.rise_capacitance = pin->rise_at(reference_slew);
      written.fall_capacitance = pin->fall_at(reference_slew);
      written.max_transition = max_slew;
      written.rise_table = {pin->slews, pin->rise};
      written.fall_table = {pin->slews, pin->fall};
      written.rise_late_table = {pin->slews, pin->rise_late};
      written.fall_late_table = {pin->slews, pin->fall_late};
      written.clock = cell.ff.present() && input == cell.ff.clocked_on;

      // one group for each related pin and type, in the order first met
      for (const auto& model : constraints) {
        if (model.cell != cell.name || model.pin != input) continue;
        auto group = std::find_if(written.constraints.begin(), written.constraints.end(),
                                  [&](const liberty::ConstraintArc& each) {
                                    return each.related_pin == model.related_pin && each.timing_type == model.type;
                                  });
        if (group == written.constraints.end()) {
          liberty::ConstraintArc added;
          added.related_pin = model.related_pin;
          added.timing_type = model.type;
          written.constraints.push_back(added);
          group = written.constraints.end() - 1;
        }
        const bool rise = model.edge == "rise";
        if (model.pulse()) {
          liberty::SlewTable table{model.constrained_slews, {}};
          for (const auto& row : model.values) table.values.push_back(row.front());
          (rise ? group->rise_pulse : group->fall_pulse) = table;
        } else {
          (rise ? group->rise_constraint : group->fall_constraint) = {model.constrained_slews, model.related_slews,
                                                                      model.values};
        }
      }
      view.inputs.push_back(written);
    }
    library.cells.push_back(view);
  }
  return library;
}

}  // namespace loadmodel::characterise

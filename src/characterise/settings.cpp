// ----------------------------------------------------------------------------
// settings.cpp  grid and pin capacitance settings
// ----------------------------------------------------------------------------
#include "characterise/settings.h"

#include <stdexcept>
#include <string>

#include <toml++/toml.hpp>

namespace loadmodel::characterise {

namespace {

double number(const toml::table& table, const char* group, const char* key, const std::string& file) {
  auto value = table[group][key].value<double>();
  if (!value || !(*value > 0)) throw std::runtime_error(file + ": [" + group + "] " + key + " must be a positive number");
  return *value;
}

// a whole number of at least one; a float or a string is an error
std::size_t count(const toml::table& table, const char* group, const char* key, const std::string& file) {
  auto value = table[group][key].value_exact<int64_t>();
  if (!value || *value < 1) throw std::runtime_error(file + ": [" + group + "] " + key + " must be a positive integer");
  return static_cast<std::size_t>(*value);
}

}  // namespace

Settings load_settings(const std::filesystem::path& project_root) {
  const std::string file = (project_root / "config" / "grid.toml").string();
  toml::table config;
  try {
    config = toml::parse_file(file);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(file + ": " + std::string(error.description()));
  }

  Settings settings;
  auto& grid = settings.grid;
  grid.points = static_cast<std::size_t>(number(config, "nldm", "points", file));
  grid.max_points = static_cast<std::size_t>(number(config, "nldm", "max_points", file));
  grid.slew_first = number(config, "nldm", "slew_first", file);
  grid.slew_last = number(config, "nldm", "slew_last", file);
  grid.load_first = number(config, "nldm", "load_first", file);
  grid.load_slew = number(config, "nldm", "load_slew", file);
  grid.refine_relative = number(config, "nldm", "refine_relative", file);
  grid.refine_absolute = number(config, "nldm", "refine_absolute", file);
  const auto* sweep = config["nldm"]["sweep_loads"].as_array();
  if (!sweep || sweep->size() != 2) throw std::runtime_error(file + ": [nldm] sweep_loads must hold two loads");
  for (const auto& load : *sweep) {
    auto value = load.value<double>();
    if (!value || !(*value > 0)) throw std::runtime_error(file + ": [nldm] sweep_loads must be positive");
    grid.sweep_loads.push_back(*value);
  }
  if (grid.points < 2 || grid.max_points < grid.points) throw std::runtime_error(file + ": [nldm] needs 2 <= points <= max_points");

  auto& pincap = settings.pincap;
  pincap.reference_slew = number(config, "pincap", "reference_slew", file);
  pincap.series_ohms = number(config, "pincap", "series_ohms", file);
  pincap.relative = number(config, "pincap", "relative", file);
  pincap.absolute = number(config, "pincap", "absolute", file);

  auto& disable = settings.disable;
  disable.hold_offset = number(config, "disable", "hold_offset", file);
  disable.current_fraction = number(config, "disable", "current_fraction", file);
  disable.settle_fraction = number(config, "disable", "settle_fraction", file);
  disable.window = number(config, "disable", "window", file);
  disable.step_max = number(config, "disable", "step_max", file);
  disable.max_points = count(config, "disable", "max_points", file);
  disable.bound_relative = number(config, "disable", "bound_relative", file);
  disable.bound_absolute = number(config, "disable", "bound_absolute", file);
  if (disable.max_points < settings.grid.points)
    throw std::runtime_error(file + ": [disable] max_points must not be below [nldm] points");
  if (!(disable.hold_offset < 0.5) || !(disable.current_fraction < 1) || !(disable.settle_fraction < disable.current_fraction))
    throw std::runtime_error(file + ": [disable] needs hold_offset < 0.5 and settle_fraction < current_fraction < 1");

  auto& ceff = settings.ceff;
  const auto* slews = config["ceff"]["slews"].as_array();
  if (!slews || slews->empty()) throw std::runtime_error(file + ": [ceff] slews must list input slews");
  for (const auto& slew : *slews) {
    auto value = slew.value<double>();
    if (!value || !(*value > 0)) throw std::runtime_error(file + ": [ceff] slews must be positive");
    ceff.slews.push_back(*value);
  }
  ceff.convergence_limit = number(config, "ceff", "convergence_limit", file);
  ceff.iteration_limit = static_cast<std::size_t>(number(config, "ceff", "iteration_limit", file));
  ceff.fault_rounds = static_cast<std::size_t>(number(config, "ceff", "fault_rounds", file));
  ceff.bound_relative = number(config, "ceff", "bound_relative", file);
  ceff.bound_absolute = number(config, "ceff", "bound_absolute", file);
  ceff.edge_start = number(config, "ceff", "edge_start", file);
  ceff.drive_ohms = number(config, "ceff", "drive_ohms", file);
  ceff.window_base = number(config, "ceff", "window_base", file);
  ceff.window_factor = number(config, "ceff", "window_factor", file);
  ceff.step_fraction = number(config, "ceff", "step_fraction", file);
  ceff.step_max = number(config, "ceff", "step_max", file);
  ceff.deck_instances = static_cast<std::size_t>(number(config, "ceff", "deck_instances", file));
  if (ceff.fault_rounds >= ceff.iteration_limit)
    throw std::runtime_error(file + ": [ceff] fault_rounds must be below iteration_limit");

  auto& match = settings.delay_match;
  match.low = number(config, "delay_match", "low", file);
  match.high = number(config, "delay_match", "high", file);
  match.rounds = count(config, "delay_match", "rounds", file);
  match.window = number(config, "delay_match", "window", file);
  match.step = number(config, "delay_match", "step", file);
  if (!(match.low < match.high)) throw std::runtime_error(file + ": [delay_match] low must be below high");

  auto& constraint = settings.constraint;
  constraint.window = number(config, "constraint", "window", file);
  constraint.relative = number(config, "constraint", "relative", file);
  constraint.absolute = number(config, "constraint", "absolute", file);
  constraint.floor = number(config, "constraint", "floor", file);
  constraint.rounds = count(config, "constraint", "rounds", file);
  constraint.short_fraction = number(config, "constraint", "short_fraction", file);
  constraint.push_out = number(config, "constraint", "push_out", file);
  constraint.rail_fraction = number(config, "constraint", "rail_fraction", file);
  constraint.settle = number(config, "constraint", "settle", file);
  constraint.step = number(config, "constraint", "step", file);
  constraint.sweep_step = number(config, "constraint", "sweep_step", file);
  constraint.sweep_span = number(config, "constraint", "sweep_span", file);
  if (!(constraint.window > 0) || !(constraint.floor > 0) || !(constraint.relative > 0) || !(constraint.absolute > constraint.floor) ||
      !(constraint.push_out > 1) ||
      !(constraint.rail_fraction > 0 && constraint.rail_fraction < 0.5) || !(constraint.sweep_step > 0) ||
      !(constraint.sweep_span > constraint.sweep_step))
    throw std::runtime_error(file + ": [constraint] needs positive window, floor and relative, absolute above floor, push_out above 1, "
                                    "rail_fraction below 0.5 and a sweep span above its step");

  auto& sequential = settings.sequential;
  sequential.step = number(config, "sequential", "step", file);
  sequential.window = number(config, "sequential", "window", file);
  sequential.bound_relative = number(config, "sequential", "bound_relative", file);
  sequential.bound_absolute = number(config, "sequential", "bound_absolute", file);

  auto& corner = settings.constraint_corner;
  corner.quiet = number(config, "constraint_corner", "quiet", file);
  corner.step = number(config, "constraint_corner", "step", file);
  corner.span = number(config, "constraint_corner", "span", file);
  corner.closing = number(config, "constraint_corner", "closing", file);
  corner.bound_relative = number(config, "constraint_corner", "bound_relative", file);
  corner.bound_absolute = number(config, "constraint_corner", "bound_absolute", file);
  if (!(corner.span > 1) || !(corner.closing < 1))
    throw std::runtime_error(file + ": [constraint_corner] needs a span above 1 and a closing below 1");
  return settings;
}

}  // namespace loadmodel::characterise

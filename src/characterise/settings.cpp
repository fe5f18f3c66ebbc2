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
  pincap.ramp = number(config, "pincap", "ramp", file);
  pincap.series_ohms = number(config, "pincap", "series_ohms", file);
  pincap.relative = number(config, "pincap", "relative", file);
  pincap.absolute = number(config, "pincap", "absolute", file);
  return settings;
}

}  // namespace loadmodel::characterise

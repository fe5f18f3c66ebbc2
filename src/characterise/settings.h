// ----------------------------------------------------------------------------
// settings.h  grid and pin capacitance settings
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <vector>

namespace loadmodel::characterise {

struct GridSettings {
  std::size_t points = 0;
  std::size_t max_points = 0;
  double slew_first = 0;
  double slew_last = 0;
  double load_first = 0;
  double load_slew = 0;
  double refine_relative = 0;
  double refine_absolute = 0;
  std::vector<double> sweep_loads;
};

struct PincapSettings {
  double ramp = 0;
  double series_ohms = 0;
  double relative = 0;
  double absolute = 0;
};

struct Settings {
  GridSettings grid;
  PincapSettings pincap;
};

// config/grid.toml; every key is required
Settings load_settings(const std::filesystem::path& project_root);

}  // namespace loadmodel::characterise

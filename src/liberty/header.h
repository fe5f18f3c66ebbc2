// ----------------------------------------------------------------------------
// header.h  kit Liberty header attributes and their reader
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace loadmodel::liberty {

struct KitHeader {
  std::string time_unit;                 // "1ns"
  std::string voltage_unit;              // "1V"
  std::string current_unit;              // "1mA"
  std::string pulling_resistance_unit;   // "1kohm"
  double capacitive_load_scale = 0;      // first argument of capacitive_load_unit
  std::string capacitive_load_unit;      // second argument, lower case ("pf")

  double input_threshold_pct_rise = 0;
  double input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0;
  double output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0;
  double slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_rise = 0;
  double slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;

  // SI value of one library unit
  double seconds_per_time_unit() const;
  double farads_per_capacitance_unit() const;
  double volts_per_voltage_unit() const;
};

// Reads one file up to its first cell group. Throws std::runtime_error whose
// message names the file and the attribute that is missing or garbled.
KitHeader read_header(const std::filesystem::path& file);

// Reads every file and requires each attribute to agree across them. Throws
// naming the attribute and the two files that disagree, or an empty list.
KitHeader read_kit_header(const std::vector<std::filesystem::path>& files);

}  // namespace loadmodel::liberty

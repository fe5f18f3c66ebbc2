// ----------------------------------------------------------------------------
// reader.h  pin capacitances from a written Liberty
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace loadmodel::liberty {

struct PinCapacitanceEntry {
  std::string cell;
  std::string pin;
  double rise = 0;   // F
  double fall = 0;   // F
};

// Every input pin of every cell, with rise_capacitance and fall_capacitance
// scaled by the file's capacitive_load_unit. An input pin without both, a
// garbled value, an unbalanced group or a missing file is an error naming the
// file and, where there is one, the cell and pin.
std::vector<PinCapacitanceEntry> read_pin_capacitances(const std::filesystem::path& file);

}  // namespace loadmodel::liberty

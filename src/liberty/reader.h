// ----------------------------------------------------------------------------
// reader.h  pin capacitances and transitions from a written Liberty
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "liberty/table.h"

namespace loadmodel::liberty {

// rise and fall are rise_capacitance and fall_capacitance, the ranges the
// least and greatest value of each receiver_capacitance1 table.
struct PinCapacitanceEntry {
  std::string cell;
  std::string pin;
  double rise = 0;                          // F
  double fall = 0;                          // F
  std::pair<double, double> rise_range{};   // F
  std::pair<double, double> fall_range{};   // F
  SlewTable rise_table{};                   // s, F, receiver_capacitance1
  SlewTable fall_table{};                   // s, F
  SlewTable rise_late_table{};              // s, F, receiver_capacitance2
  SlewTable fall_late_table{};              // s, F
};

// Every input pin of every cell, scaled to SI by the file's time_unit and
// capacitive_load_unit. An input pin lacking a scalar capacitance, a range or
// a receiver_capacitance1 or receiver_capacitance2 table, a garbled value, a table that fails
// validate, an unbalanced group or a missing file is an error naming the file
// and, where there is one, the cell and pin.
std::vector<PinCapacitanceEntry> read_pin_capacitances(const std::filesystem::path& file);

// Tables in SI units, index_1 input_net_transition and index_2
// total_output_net_capacitance
struct TransitionArc {
  std::string cell;
  std::string pin;            // output pin
  std::string related_pin;
  Table rise_transition;
  Table fall_transition;
};

// Every timing group of every output pin, with both transition tables scaled
// to SI. A timing group lacking one, a garbled or incomplete table or a
// missing file is an error naming the file, cell, pin and related pin.
std::vector<TransitionArc> read_transition_arcs(const std::filesystem::path& file);

}  // namespace loadmodel::liberty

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
// capacitive_load_unit, then every three-state output pin, which holds only
// rise and fall (its ranges and tables are left empty). An input pin lacking a scalar capacitance, a range or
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

// Every timing group of every output pin but the three_state_disable ones,
// with both transition tables scaled to SI. A timing group lacking one, a
// garbled or incomplete table or a missing file is an error naming the file,
// cell, pin and related pin.
std::vector<TransitionArc> read_transition_arcs(const std::filesystem::path& file);

// Delays of a three_state_disable group over input_net_transition, in SI:
// cell_rise for 0 to Z, cell_fall for 1 to Z
struct DisableArc {
  std::string cell;
  std::string pin;
  std::string related_pin;
  SlewTable cell_rise;
  SlewTable cell_fall;
  double rise_transition = 0;
  double fall_transition = 0;
};

// Every three_state_disable group of every output pin. A group lacking a
// table, a table over another variable than input_net_transition, a garbled
// value or a missing file is an error naming the file, cell, pin and related
// pin.
std::vector<DisableArc> read_disable_arcs(const std::filesystem::path& file);

}  // namespace loadmodel::liberty

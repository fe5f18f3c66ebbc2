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
// least and greatest value of each receiver_capacitance1 table. clock is the
// pin's clock attribute, false where it has none.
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
  bool clock = false;                       // clock : true
};

// Every input pin of every cell, scaled to SI by the file's time_unit and
// capacitive_load_unit, then every three-state output pin, which holds only
// rise and fall (its ranges and tables are left empty). An input pin lacking a scalar capacitance, a range or
// a receiver_capacitance1 or receiver_capacitance2 table, a garbled value or
// clock attribute, a table that fails validate, an unbalanced group or a
// missing file is an error naming the file and, where there is one, the cell
// and pin.
std::vector<PinCapacitanceEntry> read_pin_capacitances(const std::filesystem::path& file);

// Tables in SI units, index_1 input_net_transition and index_2
// total_output_net_capacitance. A clear arc has only fall_transition and a
// preset arc only rise_transition, and the other table is left empty.
struct TransitionArc {
  std::string cell;
  std::string pin;            // output pin
  std::string related_pin;
  Table rise_transition;
  Table fall_transition;
  std::string timing_type = "combinational";
};

// Every timing group of every output pin but the three_state_disable ones,
// with the transition tables of its edges scaled to SI. A timing group
// lacking one, a clear group holding rise_transition or a preset group
// holding fall_transition, a garbled or incomplete table or a missing file is
// an error naming the file, cell, pin and related pin.
std::vector<TransitionArc> read_transition_arcs(const std::filesystem::path& file);

// Delay and transition tables of one timing group in SI units, over
// input_net_transition and total_output_net_capacitance. A clear arc has
// only its falling tables and a preset arc only its rising ones.
struct ArcTables {
  std::string cell;
  std::string pin;            // output pin
  std::string related_pin;
  std::string timing_type = "combinational";
  Table cell_rise;
  Table cell_fall;
  Table rise_transition;
  Table fall_transition;
};

// Every timing group of every output pin but the three_state_disable ones.
// Errors as read_transition_arcs, for the delay tables too.
std::vector<ArcTables> read_timing_arcs(const std::filesystem::path& file);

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

// One constraint group of an input pin in SI units. setup_rising,
// hold_rising, recovery_rising and removal_rising fill rise and fall, each
// over constrained_pin_transition (index_1) and related_pin_transition
// (index_2). min_pulse_width fills rise_pulse (high pulse) and fall_pulse
// (low pulse) over constrained_pin_transition. An edge the group does not
// give is left empty.
struct ConstraintEntry {
  std::string cell;
  std::string pin;
  std::string related_pin;
  std::string timing_type;
  Table rise;                 // s over s and s, rise_constraint
  Table fall;                 // fall_constraint
  SlewTable rise_pulse{};     // s over s
  SlewTable fall_pulse{};
};

// Every timing group of every input pin, each of which must be one of the
// five constraint types. An index is taken from the template where the table
// gives none. A group lacking its related pin or both tables, a template over
// other variables, a missing index or values list, a garbled value, a table
// that fails validate, an unbalanced group or a missing file is an error
// naming the file, cell, pin and related pin.
std::vector<ConstraintEntry> read_constraint_arcs(const std::filesystem::path& file);

// Liberty's ff group of a cell; clear is empty when the group gives none.
struct FlipFlopEntry {
  std::string cell;
  std::string state;
  std::string inverted_state;
  std::string next_state;
  std::string clocked_on;
  std::string clear;
};

// Every ff group. Garbled state names, an empty or unknown attribute, a
// group lacking next_state or clocked_on, a second group in one cell, an
// unbalanced group or a missing file is an error naming the file and cell.
std::vector<FlipFlopEntry> read_flip_flops(const std::filesystem::path& file);

}  // namespace loadmodel::liberty

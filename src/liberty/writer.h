// ----------------------------------------------------------------------------
// writer.h  Liberty library view and its writer
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <string>
#include <utility>
#include <vector>

#include "liberty/header.h"
#include "liberty/table.h"

namespace loadmodel::liberty {

// A three_state_disable arc holds its delays over input_net_transition alone
// (disable_rise for 0 to Z, disable_fall for 1 to Z) and scalar transitions.
// A clear arc holds cell_fall and fall_transition only, a preset arc
// cell_rise and rise_transition only, and the tables of the other edge stay
// empty. Every other arc holds the four tables over slew and load.
struct TimingArc {
  std::string related_pin;
  std::string timing_sense;
  std::string timing_type = "combinational";
  Table cell_rise;
  Table cell_fall;
  Table rise_transition;
  Table fall_transition;
  SlewTable disable_rise{};          // s over s
  SlewTable disable_fall{};          // s over s
  double disable_rise_transition = 0;   // s
  double disable_fall_transition = 0;   // s

  bool disable() const { return timing_type == "three_state_disable"; }
};

// A constraint timing group of an input pin. setup_rising, hold_rising,
// recovery_rising and removal_rising hold 2-D tables over
// constrained_pin_transition (index_1) and related_pin_transition (index_2).
// min_pulse_width relates the pin to itself and holds 1-D tables over
// constrained_pin_transition, rise for the high pulse and fall for the low
// one. An edge that is not constrained stays empty, and values may be
// negative.
struct ConstraintArc {
  std::string related_pin;
  std::string timing_type;
  Table rise_constraint;             // s over s and s
  Table fall_constraint;
  SlewTable rise_pulse{};            // min_pulse_width, s over s
  SlewTable fall_pulse{};

  bool pulse() const { return timing_type == "min_pulse_width"; }
};

// rise_capacitance and fall_capacitance are the values at the reference slew.
// Both tables share one index_1 and hold every reference value within their
// range.
struct InputPin {
  std::string name;
  double rise_capacitance = 0;   // F
  double fall_capacitance = 0;   // F
  double max_transition = 0;     // s
  SlewTable rise_table{};        // s, F, receiver_capacitance1
  SlewTable fall_table{};        // s, F
  SlewTable rise_late_table{};   // s, F, receiver_capacitance2
  SlewTable fall_late_table{};   // s, F
  bool clock = false;            // clocked_on of the ff group
  std::vector<ConstraintArc> constraints{};
};

// A three-state output names its three_state expression and carries the
// capacitance measured with the driver off.
struct OutputPin {
  std::string name;
  std::string function;
  std::string three_state;
  double rise_capacitance = 0;   // F, three-state only
  double fall_capacitance = 0;   // F, three-state only
  double max_capacitance = 0;    // F
  std::vector<TimingArc> arcs;
};

struct PgPin {
  std::string name;
  std::string pg_type;
};

// Liberty's ff group, written when next_state is given
struct FlipFlopGroup {
  std::string state;             // IQ
  std::string inverted_state;    // IQN
  std::string next_state;
  std::string clocked_on;
  std::string clear;             // !PIN, empty for none

  bool present() const { return !next_state.empty(); }
};

struct CellView {
  std::string name;
  double area = 0;               // um2
  std::vector<PgPin> pg_pins;
  std::vector<InputPin> inputs;
  std::vector<OutputPin> outputs;
  FlipFlopGroup ff;
};

struct LibraryView {
  std::string name;
  std::vector<std::string> comment;                      // lines of the opening comment
  KitHeader header;
  std::string corner;
  double vdd = 0;
  double temperature = 0;
  std::vector<std::pair<std::string, double>> voltage_map;
  std::vector<CellView> cells;
};

// Every cell is checked before the first line is written, so a rejected view
// writes nothing. An error names the cell and, where there is one, the pin,
// with a timing group's related pin and timing type.
void write_liberty(const LibraryView& library, std::ostream& out);

}  // namespace loadmodel::liberty

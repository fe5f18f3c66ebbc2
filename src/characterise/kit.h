// ----------------------------------------------------------------------------
// kit.h  kit, corner and cell configuration
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace loadmodel::characterise {

struct Corner {
  std::string name;
  std::string section;      // process section, before the kit's prefix
  double vdd = 0;           // V
  double temperature = 0;   // C
  bool built = false;
};

struct Supplies {
  std::string power;
  std::string ground;
  std::string nwell;        // empty where the cells have no bias pins
  std::string pwell;
  bool pg_pins = false;
};

// Driver arc and receiver pin of the delay-matched pin capacitance check
struct DelayMatchChoice {
  std::string driver;             // cell
  std::string driver_pin;         // input of the driven arc
  std::string receiver;           // cell
  std::string receiver_pin;
  std::size_t receivers = 0;
  double wire = 0;                // F
  double slew = 0;                // s, 20% to 80%, at the driver input
};

struct Kit {
  std::string name;
  std::string signoff_kit;
  std::filesystem::path root;
  std::filesystem::path model_lib;
  std::string section_prefix;
  std::string spiceinit;                          // bytes of the start-up file
  std::map<std::string, std::string> environment;
  std::filesystem::path netlist;
  std::filesystem::path lef;
  std::vector<std::filesystem::path> liberty_files;
  Supplies supplies;
  std::vector<Corner> corners;
  DelayMatchChoice delay_match;

  const Corner& corner(const std::string& name) const;
  std::string model_lines(const Corner& corner) const;
};

using SideState = std::map<std::string, int>;   // side inputs held at 0 or 1

// A combinational arc may list several side states, and the slowest of them
// is written. A three-state arc names the side state of each output edge it
// gives, and side is its rise state.
struct Arc {
  std::string from;
  std::string sense;                   // positive_unate, negative_unate, or non_unate on a clock
  SideState side;                      // the state the nets benches and the pin capacitance take
  std::vector<SideState> sides;        // combinational: every side state simulated, side first
  SideState rise;                      // three-state: state of the cell_rise edge
  SideState fall;                      // three-state: state of the cell_fall edge
  std::string type = "combinational";  // rising_edge, clear, preset, three_state_enable or three_state_disable
  std::string to;                      // output pin, the cell's output unless the arc names another
  std::string data;                    // rising_edge: the pin that sets the output before the edge
  std::string clear;                   // rising_edge: an active-low clear, held high on the arc

  bool three_state() const { return type == "three_state_enable" || type == "three_state_disable"; }
};

// Liberty's ff group of a flip-flop. clear is written as Liberty's
// expression of an active-low pin (!RESET_B).
struct FlipFlop {
  std::string state;                   // IQ
  std::string inverted_state;          // IQN
  std::string next_state;              // the data pin
  std::string clocked_on;              // the clock pin, rising edge
  std::string clear;                   // !PIN, empty for none
  bool present() const { return !next_state.empty(); }
  std::string clear_pin() const;       // PIN of !PIN, empty for none
};

struct Cell {
  std::string name;
  std::string role;
  std::string output;
  std::string function;
  std::vector<Arc> arcs;
  bool liberty = true;                 // false: driven in the nets benches only, no Liberty yet
  double drive_ohms = 0;               // output resistance assumed when timing a window, 0 for the default
  std::vector<std::string> other_outputs;   // left open, such as Q_N
  std::map<std::string, std::string> functions;   // Liberty function of each other output
  FlipFlop ff;
  std::map<std::string, SideState> pin_states;    // held inputs for the pin capacitance of a pin, where its first arc gives none
  std::string three_state;             // Liberty's three_state expression of the output, empty if none
  std::vector<SideState> off;          // states that turn a three-state output off; the larger capacitance is written
  std::vector<std::string> ports;      // subcircuit order
  std::vector<std::string> inputs;     // signal inputs, subcircuit order
  double area = 0;                     // um2, from the kit's LEF

  const Arc& first_arc_from(const std::string& pin) const;
  // the output first, then the other outputs
  std::vector<std::string> outputs() const;
  std::string function_of(const std::string& output_pin) const;
  // the held state in which an input's pin capacitance is measured
  const SideState& pincap_state(const std::string& pin) const;
  // the arc the nets benches drive the cell through
  const Arc& data_arc() const { return arcs.front(); }
};

// Expands $PDK_ROOT and other $NAME words from the environment; an unset
// variable is an error.
std::string expand_environment(const std::string& text);

// config/kits/NAME.toml under the project root; an unknown kit is an error.
Kit load_kit(const std::filesystem::path& project_root, const std::string& name);

// config/cells/KIT.toml, with ports from the kit netlist and area from its LEF
std::vector<Cell> load_cells(const std::filesystem::path& project_root, const Kit& kit);

// the cells that go into the written Liberty
std::vector<Cell> liberty_cells(const std::vector<Cell>& cells);

// every kit under config/kits, by name
std::vector<std::string> kit_names(const std::filesystem::path& project_root);

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// spef.h  SPEF detailed and reduced nets, reader and writer
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <filesystem>
#include <iosfwd>
#include <string>
#include <utility>
#include <vector>

namespace loadmodel::rc {

// One *CONN entry. A port (*P) is named by itself, an instance pin (*I) as
// INSTANCE:PIN with the file's delimiter.
struct Connection {
  bool port = false;
  std::string name;
  char direction = 'I';   // I, O or B
  std::string cell;       // *D, empty where none is given
  int line = 0;           // source line, 0 for a net built in memory
};

struct Capacitor {
  std::string node;
  double value = 0;       // F, zero or more (a file's 0 is read)
  int line = 0;
  std::string id;         // as the file numbers it; the writer numbers afresh
};

struct Resistor {
  std::string from;
  std::string to;
  double value = 0;       // ohm, positive
  int line = 0;
  std::string id;
};

struct DetailedNet {
  std::string name;
  std::vector<Connection> connections;
  std::vector<Capacitor> capacitors;
  std::vector<Resistor> resistors;
  int line = 0;

  double total_capacitance() const;   // F
  double total_resistance() const;    // ohm
};

// One *RC entry of a reduced net. The poles and residues are those of the
// IEEE 1481 form H(s) = sum of residues[i] / (s - poles[i]); both are empty
// for a pin given with its Elmore delay only.
struct ReducedLoad {
  std::string pin;                                 // INSTANCE:PIN, or a port
  double elmore = 0;                               // s
  std::vector<std::complex<double>> poles;         // rad/s
  std::vector<std::complex<double>> residues;      // 1/s
  int line = 0;
};

// One *R_NET with a single driver. c1 is the capacitance at the driver and
// c2 the far one; the file's *C2_R1_C1 takes c1 first, because the SPEF
// names count from the load.
struct ReducedNet {
  std::string name;
  double total_capacitance = 0;   // F
  std::string driver;             // INSTANCE:PIN, or a port
  std::string cell;
  double c1 = 0;                  // F
  double r = 0;                   // ohm
  double c2 = 0;                  // F
  std::vector<ReducedLoad> loads;
  int line = 0;
};

// Header values are kept as written so that a file round-trips. Units are
// the scale of one written number in seconds, farads, ohms and henries.
struct SpefFile {
  std::vector<std::string> comments;  // leading // lines, without the slashes
  std::string standard = "IEEE 1481-1998";
  std::string design;
  std::string date = "not recorded";
  std::string vendor = "loadmodel-bench";
  std::string program = "loadmodel";
  std::string version = "1";
  std::string design_flow = "PIN_CAP NONE";
  char divider = '/';
  char delimiter = ':';
  std::string bus_delimiter = "[ ]";
  double time_unit = 1e-12;
  double capacitance_unit = 1e-15;
  double resistance_unit = 1;
  double inductance_unit = 1;
  std::vector<DetailedNet> nets;
  std::vector<ReducedNet> reduced_nets;

  // A name that belongs to an *R_NET is an error saying so, because only a
  // detailed net gives an RC tree.
  const DetailedNet& net(const std::string& name) const;
  const ReducedNet& reduced_net(const std::string& name) const;
};

// Reads the subset the project writes and integrators deliver: the header
// with its units, an optional *NAME_MAP, *D_NET groups with *CONN, *CAP and
// *RES, and *R_NET groups with one *DRIVER, *CELL, *C2_R1_C1 and *LOADS.
// Names from the name map are resolved. A *D_NET capacitor of zero is read
// (routed flows write 0 fF at pin nodes). A coupling capacitor (grounding it is
// left to the user), a negative capacitor, a resistor of zero or less, a pole
// outside the left half plane, an unknown unit, a garbled line and a missing
// section or header entry are errors naming the file and line.
SpefFile read_spef(const std::filesystem::path& file);
SpefFile parse_spef(const std::string& text, const std::string& source_name);

// Writes names as they are, element values with six significant digits in the
// file's units, and the *D_NET total as the sum of the written capacitors.
// Every *R_NET follows the detailed nets, its total as given, and complex
// values as ( real imaginary ).
void write_spef(const SpefFile& spef, std::ostream& out);
std::string spef_text(const SpefFile& spef);

// Value in the file's units as it is written; six significant digits.
std::string spef_number(double value_in_units);

// The .spef files of files and folders (a folder's in name order), each
// paired with an empty string, or a path paired with why it gives none: no
// such file or folder, not a .spef file, or no .spef file in the folder.
std::vector<std::pair<std::filesystem::path, std::string>> spef_inputs(const std::vector<std::filesystem::path>& paths);

}  // namespace loadmodel::rc

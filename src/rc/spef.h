// ----------------------------------------------------------------------------
// spef.h  SPEF detailed nets, reader and writer
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <iosfwd>
#include <string>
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
  double value = 0;       // F
  int line = 0;
  std::string id;         // as the file numbers it; the writer numbers afresh
};

struct Resistor {
  std::string from;
  std::string to;
  double value = 0;       // ohm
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

  const DetailedNet& net(const std::string& name) const;
};

// Reads the subset the project writes and integrators deliver: the header
// with its units, an optional *NAME_MAP, and *D_NET groups with *CONN, *CAP
// and *RES. Names from the name map are resolved. A coupling capacitor, an
// *R_NET, a non-positive element, an unknown unit, a garbled line and a
// missing section or header entry are errors naming the file and line.
SpefFile read_spef(const std::filesystem::path& file);
SpefFile parse_spef(const std::string& text, const std::string& source_name);

// Writes names as they are, element values with six significant digits in the
// file's units, and the *D_NET total as the sum of the written capacitors.
void write_spef(const SpefFile& spef, std::ostream& out);
std::string spef_text(const SpefFile& spef);

// Value in the file's units as it is written; six significant digits.
std::string spef_number(double value_in_units);

}  // namespace loadmodel::rc

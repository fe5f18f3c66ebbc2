// ----------------------------------------------------------------------------
// generator.h  RC tree generator by shape and seed
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "rc/spef.h"

namespace loadmodel::rc {

// New shapes go at the end: the draws are seeded with the shape's value, so
// renumbering one would change every committed net of that shape.
enum class Shape { uniform_line, branched_tree, near_heavy, far_heavy, resistive, many_load };

const std::vector<std::string>& shape_names();
std::string shape_name(Shape shape);
Shape shape_from_name(const std::string& name);   // unknown names are an error

struct Metal {
  std::string layer;
  double ohms_per_um = 0;
  double farads_per_um = 0;
};

struct CellPin {
  std::string cell;
  std::string pin;                    // the pin on the net
  std::string other;                  // driver: its input, fed by port in; receiver: its output
  std::map<std::string, int> ties;    // remaining inputs held at 0 or 1
};

struct Range {
  double low = 0;
  double high = 0;
};

struct GeneratorSettings {
  std::map<std::string, Metal> metals;   // by the names config/nets.toml uses
  CellPin driver;
  std::vector<CellPin> receivers;
  double segment_length = 0;             // um
  int min_segments = 0;

  struct {
    std::string layer;
    Range length;
  } uniform_line;
  struct {
    std::string trunk_layer;
    Range trunk_length;
    std::string branch_layer;
    Range branch_length;
    int min_branches = 0;
    int max_branches = 0;
  } branched_tree;
  struct {
    std::string stub_layer;
    Range stub_length;
    Range heavy_capacitance;             // F
    std::string wire_layer;
    Range wire_length;
  } near_heavy;
  struct {
    std::string layer;
    Range length;
    Range heavy_capacitance;             // F
  } far_heavy;
  struct {
    std::string layer;
    Range length;
  } resistive;
  struct {
    int min_receivers = 0;
    int max_receivers = 0;
    std::string trunk_layer;
    Range trunk_pitch;                   // um of trunk per receiver
    std::string stub_layer;
    Range stub_length;
  } many_load;
};

struct GeneratedNet {
  std::string name;        // file stem and Verilog module, SHAPE_K
  SpefFile spef;           // one *D_NET named route
  std::string verilog;     // the netlist OpenSTA links the SPEF against
  double length = 0;       // um of wire
  double lumped = 0;       // F, the heavy end where the shape has one
};

// Nets SHAPE_1 .. SHAPE_count from one seed. Element values are rounded to
// what the SPEF holds, so a net read back equals the one generated. The
// command is written into both files' headers.
std::vector<GeneratedNet> generate_nets(const GeneratorSettings& settings, Shape shape, std::uint64_t seed, int count,
                                        const std::string& command);

}  // namespace loadmodel::rc

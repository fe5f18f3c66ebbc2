// ----------------------------------------------------------------------------
// nets.h  generator settings and load pin capacitances of a kit
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/kit.h"
#include "liberty/reader.h"
#include "rc/generator.h"
#include "rc/tree.h"

namespace loadmodel::characterise {

struct MetalSource {
  std::string name;                 // metal1, metal2
  std::string layer;                // the kit's layer name
  std::filesystem::path source;     // the kit document the values were read from
  double width = 0;                 // um
  double rpersq = 0;                // ohm
  double cpersqdist = 0;            // pF/um2
  double edgecap = 0;               // pF/um
};

// [metal.NAME] tables of config/kits/KIT.toml, each naming its source
// document under the kit root; a missing key or source is an error.
std::vector<MetalSource> load_metals(const std::filesystem::path& project_root, const Kit& kit);

// Per-micron values of a minimum-width wire: rpersq / width and
// cpersqdist x width + 2 edgecap.
rc::Metal metal_per_um(const MetalSource& metal);

// config/nets.toml with the kit's [nets] driver and receivers and its metals
rc::GeneratorSettings load_generator_settings(const std::filesystem::path& project_root, const Kit& kit,
                                              const std::vector<Cell>& cells);

enum class Edge { rise, fall };
Edge edge_from_name(const std::string& name);   // rise or fall; anything else is an error

// One pin capacitance per load of the tree, for a rising or falling net, from
// a written Liberty. A port with no cell adds none, because the tree holds any
// capacitance it has. An instance with no cell, or a cell or pin the Liberty
// lacks, is an error naming it.
std::vector<double> load_pin_capacitances(const rc::Tree& tree,
                                          const std::vector<liberty::PinCapacitanceEntry>& written, Edge edge,
                                          const std::string& liberty_name);

}  // namespace loadmodel::characterise

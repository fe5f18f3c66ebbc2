// ----------------------------------------------------------------------------
// nets.h  generator settings of a kit
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/kit.h"
#include "rc/generator.h"

namespace loadmodel::nets {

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
std::vector<MetalSource> load_metals(const std::filesystem::path& project_root, const characterise::Kit& kit);

// Per-micron values of a minimum-width wire: rpersq / width and
// cpersqdist x width + 2 edgecap.
rc::Metal metal_per_um(const MetalSource& metal);

// config/nets.toml with the kit's [nets] driver and receivers and its metals
rc::GeneratorSettings load_generator_settings(const std::filesystem::path& project_root,
                                              const characterise::Kit& kit,
                                              const std::vector<characterise::Cell>& cells);

}  // namespace loadmodel::nets

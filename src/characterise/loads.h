// ----------------------------------------------------------------------------
// loads.h  load pin capacitances of a tree from Liberty
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty/reader.h"
#include "rc/tree.h"
#include "reduce/reduced_spef.h"

namespace loadmodel::characterise {

enum class Edge { rise, fall };
Edge edge_from_name(const std::string& name);   // rise or fall; anything else is an error

// One pin capacitance per load of the tree, for a rising or falling net, from
// a written Liberty. A port with no cell adds none, because the tree holds any
// capacitance it has. An instance with no cell, or a cell or pin the Liberty
// lacks, is an error naming it.
std::vector<double> load_pin_capacitances(const rc::Tree& tree,
                                          const std::vector<liberty::PinCapacitanceEntry>& written, Edge edge,
                                          const std::string& liberty_name);

// load_pin_capacitances of the rising edge, as the reduced SPEF takes them
reduce::PinCapacitances rising_pin_capacitances(const std::vector<liberty::PinCapacitanceEntry>& written,
                                                const std::string& liberty_name);

}  // namespace loadmodel::characterise

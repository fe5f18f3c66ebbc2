// ----------------------------------------------------------------------------
// loads.h  load pin capacitances of a tree from Liberty
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "characterise/nldm.h"
#include "liberty/reader.h"
#include "rc/tree.h"
#include "reduce/reduced_spef.h"

namespace loadmodel::characterise {

enum class Edge { rise, fall };
Edge edge_from_name(const std::string& name);   // rise or fall; anything else is an error
std::string edge_name(Edge edge);

// One pin capacitance per load of the tree, for a rising or falling net, from
// a written Liberty. A port with no cell adds none, because the tree holds any
// capacitance it has. An instance with no cell, or a cell or pin the Liberty
// lacks, is an error naming it.
std::vector<double> load_pin_capacitances(const rc::Tree& tree,
                                          const std::vector<liberty::PinCapacitanceEntry>& written, Edge edge,
                                          const std::string& liberty_name);

// Each load's value from its receiver table at the slew given for that load
// (one per load of the tree, s). A port adds none, as above.
std::vector<double> load_pin_capacitances_at(const rc::Tree& tree,
                                             const std::vector<liberty::PinCapacitanceEntry>& written, Edge edge,
                                             const std::vector<double>& slews, const std::string& liberty_name);

// Each load's receiver_capacitance2 at its slew, the capacitance it adds once
// its pin has crossed half the swing. A port adds none.
std::vector<double> load_late_capacitances_at(const rc::Tree& tree,
                                              const std::vector<liberty::PinCapacitanceEntry>& written, Edge edge,
                                              const std::vector<double>& slews, const std::string& liberty_name);

// Slew of a single pole over its time constant between the kit's slew
// thresholds, in Liberty's slew units: ln((1 - lower) / (1 - upper)) for a
// rising edge and ln(upper / lower) for a falling one, over the derate as
// the table slews are.
double pole_slew_factor(const Thresholds& thresholds, Edge edge);

// Slew expected at each load pin without a further simulation: the driver's
// output slew and the pin's Elmore delay times the pole factor, combined as
// the square root of the sum of their squares. An input that is negative or
// not finite is an error.
std::vector<double> expected_pin_slews(double driver_slew, const std::vector<double>& elmore, double pole_factor);

// The greatest value of each load's rise_capacitance_range, which OpenSTA
// adds to a *D_NET in max analysis, so the reduced SPEF takes it too; a
// three-state output, which has no range, gives its rise_capacitance
reduce::PinCapacitances rising_pin_capacitances(const std::vector<liberty::PinCapacitanceEntry>& written,
                                                const std::string& liberty_name);

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// pincap.h  input pin capacitance per edge
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/kit.h"
#include "characterise/nldm.h"
#include "characterise/settings.h"
#include "characterise/setup.h"
#include "spice/pool.h"

namespace loadmodel::characterise {

// ramp: ideal ramp on the pin, charge from that source.
// series: ramp through a series resistor, charge through the resistor.
enum class PincapRoute { ramp, series };

// One measured pin of a cell instance. The other inputs are held in the side
// state of the pin's first arc and the output carries output_load. A probe
// with no output measures a three-state output, its inputs in the state that
// turns the driver off.
struct PinProbe {
  std::string cell;
  std::string pin;
  std::string output;                  // empty for a three-state output
  std::vector<std::string> open;       // other outputs, left open
  std::string axis_from;               // the pin whose arc gives the slew axis, where not the pin itself
  std::string state;                   // names the off state of a three-state output
  std::vector<std::string> ports;      // subcircuit order
  Supplies supplies;                   // the kit's rail pins
  std::map<std::string, int> side;     // inputs held at 0 or 1
  double output_load = 0;              // F
  std::vector<double> slews;           // s, the pin's own NLDM slew axis
};

// Charge from the start of the ramp to the pin's own half-swing crossing over
// half the swing, at every slew of the pin's axis, and the charge from there
// on to the slew threshold the edge ends at over that part of the swing
// (Liberty's receiver_capacitance1 and receiver_capacitance2)
struct PinCapacitance {
  std::string cell;
  std::string pin;
  std::vector<double> slews;        // s
  std::vector<double> rise;         // F, one per slew
  std::vector<double> fall;         // F
  std::vector<double> rise_late;    // F, half swing to the upper slew threshold
  std::vector<double> fall_late;    // F, half swing to the lower slew threshold

  // value at a slew of the axis; a slew off the axis is an error
  double rise_at(double slew) const;
  double fall_at(double slew) const;
};

// Edges of one transient: the rising ramp, then the falling one once the
// cell has settled. A crossing must lie within its own edge's window.
struct PincapTiming {
  double ramp = 0;          // full 0 to 100% ramp
  double rise_start = 0;
  double fall_start = 0;    // also the end of the rising window
  double stop = 0;          // end of the falling window
};
PincapTiming pincap_timing(const Thresholds& thresholds, double slew);

// One probe per input of every cell, with the pin's held state (its first
// arc's side state unless the cell names one) and output_load on the output, then one per three-state output and off
// state. Slews are left for the caller.
std::vector<PinProbe> cell_probes(const Kit& kit, const std::vector<Cell>& cells, double output_load);

// The slew axis of each probe's pin: index_1 of its cell's first arc from
// that pin (or from axis_from), or of its cell's first arc for a three-state
// output. A pin with no such arc is an error.
void set_probe_slews(std::vector<PinProbe>& probes, const std::vector<ArcModel>& arcs);

// One deck per distinct slew over all probes, one transient each, holding
// every probe whose axis has that slew: a rising then a falling ramp.
std::vector<spice::Job> pincap_jobs(const DeckSetup& setup, const Thresholds& thresholds, PincapRoute route,
                                    const PincapSettings& settings, const std::vector<PinProbe>& probes,
                                    const std::string& name);

// Point name of a probe at slew k of its axis: CELL/PIN/sK
std::string pincap_point(const PinProbe& probe, std::size_t slew);

// One value per cell and pin: the probes of a three-state output's off states
// are merged into the larger value of each edge and slew. Entries of one pin
// must share their slews.
std::vector<PinCapacitance> merge_off_states(const std::vector<PinCapacitance>& values);

// Values of every probe from the results of pincap_jobs, in any order. A
// missing or garbled figure, a crossing outside its edge's window or a
// capacitance that is not positive is an error naming the point and log.
std::vector<PinCapacitance> pincap_values(PincapRoute route, const Thresholds& thresholds,
                                          const std::vector<PinProbe>& probes,
                                          const std::vector<spice::JobResult>& results, double vdd);

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// pincap.h  input pin capacitance per edge
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/kit.h"
#include "characterise/settings.h"
#include "characterise/setup.h"
#include "spice/pool.h"

namespace loadmodel::characterise {

// ramp: ideal ramp on the pin, charge from that source.
// series: ramp through a series resistor, charge through the resistor.
enum class PincapRoute { ramp, series };

// One measured pin of a cell instance. The other inputs are held in the side
// state of the pin's first arc and the output carries output_load.
struct PinProbe {
  std::string cell;
  std::string pin;
  std::string output;
  std::vector<std::string> ports;      // subcircuit order
  Supplies supplies;                   // the kit's rail pins
  std::map<std::string, int> side;     // inputs held at 0 or 1
  double output_load = 0;              // F
};

struct PinCapacitance {
  std::string cell;
  std::string pin;
  double rise = 0;   // F
  double fall = 0;   // F
};

// One probe per input of every cell, with the side state of the pin's first
// arc and output_load on the output.
std::vector<PinProbe> cell_probes(const Kit& kit, const std::vector<Cell>& cells, double output_load);

// One deck and one transient for every probe: a rising then a falling ramp.
spice::Job pincap_job(const DeckSetup& setup, PincapRoute route, const PincapSettings& settings,
                      const std::vector<PinProbe>& probes, const std::string& name);

// Charge between the 20% and 80% crossings of the pin voltage over 0.6 vdd.
// A capacitance that is not positive is an error naming the pin.
std::vector<PinCapacitance> pincap_values(PincapRoute route, const std::vector<PinProbe>& probes,
                                          const spice::JobResult& result, double vdd);

}  // namespace loadmodel::characterise

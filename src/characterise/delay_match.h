// ----------------------------------------------------------------------------
// delay_match.h  receiver pin capacitance matched by driver delay
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "characterise/kit.h"
#include "characterise/loads.h"
#include "characterise/nldm.h"
#include "characterise/settings.h"
#include "characterise/setup.h"
#include "spice/pool.h"

namespace loadmodel::characterise {

// ---- bench -----------------------------------------------------------------
// The driver arc and its fixed load. The reference load adds the receiver
// instances to the wire, each with its pin on the net, its other inputs in the
// side state of the pin's first arc and receiver_load on its output.
struct DelayMatchBench {
  Cell driver;
  Arc arc;                              // driven arc, with its side inputs
  Cell receiver;
  std::string pin;                      // receiver input on the net
  std::size_t receivers = 0;
  double wire = 0;                      // F
  double slew = 0;                      // s, library slew at the driver input
  double receiver_load = 0;             // F
};

// The kit's [delay_match] choice resolved against its cells, with the
// smallest NLDM load on every receiver output.
DelayMatchBench delay_match_bench(const Kit& kit, const std::vector<Cell>& cells, const GridSettings& grid);

// ---- bisection -------------------------------------------------------------
// Lumped capacitance C_x, in F, around the driver's own wire
struct Bracket {
  double low = 0;
  double high = 0;

  double middle() const { return 0.5 * (low + high); }
  double width() const { return high - low; }
};

// The delay at low must lie below the reference and the delay at high above
// it; otherwise the error names the case and both delays.
void check_bracket(const Bracket& bracket, double delay_low, double delay_high, double reference,
                   const std::string& name);

// The half of the bracket that holds the reference, from the delay at its middle
Bracket narrow(const Bracket& bracket, double delay_middle, double reference);


// ---- decks -----------------------------------------------------------------
// One driver instance with a lumped capacitor beside the wire
struct LumpedPoint {
  std::string point;
  Edge edge = Edge::rise;               // driver output
  double capacitance = 0;               // F
};

// One driver instance per edge with the receivers on its net. Edge E prints
// point "reference/E" with delay and slew.
spice::Job delay_match_reference_job(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                     const DelayMatchBench& bench, const DelayMatchSettings& settings,
                                     const std::vector<Edge>& edges, const std::string& name);

// One driver instance per point, each printing its delay
spice::Job delay_match_lumped_job(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                  const DelayMatchBench& bench, const DelayMatchSettings& settings,
                                  const std::vector<LumpedPoint>& points, const std::string& name);

// A positive figure of one point; a missing point or field, or a value that is
// not positive, is an error naming the point and the log.
double delay_match_field(const spice::JobResult& result, const std::string& point, const std::string& field);

// ---- check -----------------------------------------------------------------
struct DelayMatchResult {
  Edge edge = Edge::rise;               // driver output, so also every receiver pin
  double reference_delay = 0;           // s, input to net at the kit's thresholds
  double net_slew = 0;                  // s, library slew at every receiver pin
  double matched = 0;                   // F, C_x at the middle of the final bracket
  double per_pin = 0;                   // F, matched over the receiver count
  std::size_t rounds = 0;
  double bracket_width = 0;             // F, of C_x
};

// Round 0 runs the reference deck and the bracket ends side by side, then
// every round is one deck holding both edges at their bracket middles.
std::vector<DelayMatchResult> run_delay_match(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                              const DelayMatchBench& bench, const DelayMatchSettings& settings,
                                              const spice::Pool& pool, std::ostream& progress);

// ---- comparison ------------------------------------------------------------
// Written pin capacitance in F at a library slew in s, as a receiver table
// of the Liberty gives it
using WrittenTable = std::function<double(double slew)>;

// ratio is |written - matched| / (0.03 matched); 1.0 is the limit.
struct WrittenComparison {
  double written = 0;                   // F
  double ratio = 0;

  bool within() const { return ratio <= 1.0; }
};

WrittenComparison compare_written(double matched, double slew, const WrittenTable& written);

// Figures per edge and, where written holds a table for the edge, the written
// value at the net slew with its ratio, then the line
// pincap_delay_matched_ratio. An edge missing from a non-empty written is an
// error. Returns the worst ratio, 0 when written is empty.
double report_delay_match(const std::string& kit, const std::string& corner, const DelayMatchBench& bench,
                          const std::vector<DelayMatchResult>& results, const std::map<Edge, WrittenTable>& written,
                          std::ostream& out);

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// trace.h  far-end misses split into reduction and receiver parts
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <iosfwd>
#include <string>
#include <vector>

#include "nets/ceff.h"
#include "spice/pool.h"

namespace loadmodel::nets {

enum class TracePart { reduction, receiver };
std::string part_name(TracePart part);   // "reduction" or "receiver"

// The larger part; the receiver part where they are equal
TracePart larger_part(double reduction, double receiver);

// A linear and a two-part instance of every case, at each slew of its rows
// that miss at the far end
std::vector<CeffInstance> trace_instances(const std::vector<CeffRow>& rows);

// Every modelled pin of a row that misses at the far end takes its two trace
// points from the figures and its parts from them. A point with no result is
// an error.
void set_traces(const CeffContext& context, const StageFigures& figures, std::vector<CeffRow>& rows);

// The trace deck of the rows that miss at the far end, and their traces; no
// deck runs when no row misses
void run_trace(const CeffContext& context, const spice::Pool& pool, std::vector<CeffRow>& rows, std::ostream& progress);

// One row of the far end: worst ratio of each figure over its modelled pins,
// for the model point and for both trace points against the transistor
// receivers (the two-part point's are the receiver parts), and the worst of
// each part over the pins that miss
struct RowTrace {
  std::size_t pins = 0;      // modelled
  std::size_t missing = 0;
  FigureRatios model;
  FigureRatios linear;
  FigureRatios two_part;
  double reduction = 0;
  double receiver = 0;
  TracePart part = TracePart::receiver;
};

// A row that misses with a pin left untraced is an error
RowTrace row_trace(const CeffRow& row);

}  // namespace loadmodel::nets

// ----------------------------------------------------------------------------
// trace.cpp  far-end misses split into reduction and receiver parts
// ----------------------------------------------------------------------------
#include "nets/trace.h"

#include <algorithm>
#include <map>
#include <ostream>
#include <stdexcept>

namespace loadmodel::nets {

std::string part_name(TracePart part) { return part == TracePart::reduction ? "reduction" : "receiver"; }

TracePart larger_part(double reduction, double receiver) {
  return reduction > receiver ? TracePart::reduction : TracePart::receiver;
}

// ---- trace points ----------------------------------------------------------
std::vector<CeffInstance> trace_instances(const std::vector<CeffRow>& rows) {
  std::map<std::size_t, std::vector<std::size_t>> slews;   // case: slews
  for (const auto& row : rows)
    if (row.far_end_misses()) slews[row.case_index].push_back(row.slew_index);
  std::vector<CeffInstance> instances;
  for (const auto& [case_index, list] : slews) {
    instances.push_back({case_index, PointKind::linear, list, {}});
    instances.push_back({case_index, PointKind::two_part, list, {}});
  }
  return instances;
}

void set_traces(const CeffContext& context, const StageFigures& figures, std::vector<CeffRow>& rows) {
  const double relative = context.settings.bound_relative;
  const double absolute = context.settings.bound_absolute;
  for (auto& row : rows) {
    if (!row.far_end_misses()) continue;
    for (std::size_t j = 0; j < row.pins.size(); ++j) {
      auto& pin = row.pins[j];
      if (!pin.modelled) continue;
      auto& trace = pin.trace;
      trace.linear = figures.pin(pin_point_name(row.case_index, PointKind::linear, row.slew_index, j));
      trace.two_part = figures.pin(pin_point_name(row.case_index, PointKind::two_part, row.slew_index, j));
      trace.reduction = figure_ratios(pin.model, trace.two_part, relative, absolute);
      trace.receiver = figure_ratios(trace.two_part, pin.full, relative, absolute);
      trace.linear_ratio = figure_ratios(trace.linear, pin.full, relative, absolute);
      pin.traced = true;
    }
  }
}

void run_trace(const CeffContext& context, const spice::Pool& pool, std::vector<CeffRow>& rows, std::ostream& progress) {
  const auto instances = trace_instances(rows);
  if (instances.empty()) return;
  std::size_t traced = 0;
  for (const auto& row : rows) traced += row.far_end_misses() > 0;
  const auto figures = run_stage(context, pool, instances, "trace", std::to_string(traced) + " rows traced", progress);
  set_traces(context, figures, rows);
}

// ---- rows ------------------------------------------------------------------
RowTrace row_trace(const CeffRow& row) {
  RowTrace trace;
  for (const auto& pin : row.pins) {
    if (!pin.modelled) continue;
    ++trace.pins;
    trace.model = larger_each(trace.model, {pin.far_delay_ratio, pin.far_slew_ratio, pin.wire_delay_ratio});
    if (!pin.traced) {
      if (pin.misses())
        throw std::runtime_error(row.net + " " + row.driver + " " + row.edge + ": pin " + pin.pin +
                                 " misses at the far end and has no trace");
      continue;
    }
    trace.linear = larger_each(trace.linear, pin.trace.linear_ratio);
    trace.two_part = larger_each(trace.two_part, pin.trace.receiver);
    if (!pin.misses()) continue;
    ++trace.missing;
    trace.reduction = std::max(trace.reduction, pin.trace.reduction.worst());
    trace.receiver = std::max(trace.receiver, pin.trace.receiver.worst());
  }
  trace.part = larger_part(trace.reduction, trace.receiver);
  return trace;
}

}  // namespace loadmodel::nets

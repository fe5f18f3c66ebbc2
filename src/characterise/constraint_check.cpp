// ----------------------------------------------------------------------------
// constraint_check.cpp  written constraints against an offset sweep
// ----------------------------------------------------------------------------
#include "characterise/constraint_check.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace loadmodel::characterise {

namespace {

const Cell& cell_named(const std::vector<Cell>& cells, const std::string& name) {
  const auto found = std::find_if(cells.begin(), cells.end(), [&](const Cell& cell) { return cell.name == name; });
  if (found == cells.end()) throw std::runtime_error("no cell " + name + " in the kit's cell list");
  return *found;
}

}  // namespace

const liberty::ConstraintEntry& written_group(const std::vector<liberty::ConstraintEntry>& written,
                                              const ConstraintKind& kind) {
  const auto entry = std::find_if(written.begin(), written.end(), [&](const liberty::ConstraintEntry& each) {
    return each.cell == kind.cell && each.pin == kind.pin && each.related_pin == kind.related_pin && each.timing_type == kind.type;
  });
  if (entry == written.end()) throw std::runtime_error(kind_name(kind) + ": no such constraint group in the Liberty");
  return *entry;
}

std::vector<ConstraintSweep> constraint_sweeps(const std::vector<Cell>& cells,
                                               const std::vector<liberty::ConstraintEntry>& written) {
  std::vector<ConstraintSweep> sweeps;
  for (const auto& cell : cells)
    for (const auto& kind : constraint_kinds(cell)) {
      const auto& entry = written_group(written, kind);
      ConstraintSweep sweep;
      sweep.kind = kind;
      const bool rise = kind.edge == "rise";
      if (kind.pulse()) {
        const auto& table = rise ? entry.rise_pulse : entry.fall_pulse;
        if (table.index_1.size() < 3) throw std::runtime_error(kind_name(kind) + ": the written table has no middle point");
        const std::size_t i = table.index_1.size() / 2;
        sweep.constrained_slew = sweep.related_slew = table.index_1[i];
        sweep.written = table.values.at(i);
      } else {
        const auto& table = rise ? entry.rise : entry.fall;
        if (table.index_1.size() < 3 || table.index_2.size() < 3)
          throw std::runtime_error(kind_name(kind) + ": the written table has no middle point");
        const std::size_t i = table.index_1.size() / 2, j = table.index_2.size() / 2;
        sweep.constrained_slew = table.index_1[i];
        sweep.related_slew = table.index_2[j];
        sweep.written = table.values.at(i).at(j);
      }
      if (!std::isfinite(sweep.written)) throw std::runtime_error(kind_name(kind) + ": the written value is not finite");
      sweeps.push_back(sweep);
    }
  if (sweeps.empty()) throw std::runtime_error("no cell of the list has an ff group, so there is no constraint to sweep");
  return sweeps;
}

std::vector<double> sweep_offsets(const ConstraintKind& kind, double written, double span, double step) {
  if (!(step > 0) || !(span > step)) throw std::runtime_error("a constraint sweep needs a span above its step");
  const auto count = static_cast<long>(std::lround(span / step));
  std::vector<double> offsets;
  for (long k = 0; k <= count; ++k) {
    const double offset = written - 0.5 * span + static_cast<double>(k) * step;
    if (kind.pulse() && !(offset > 0)) continue;
    offsets.push_back(offset);
  }
  if (offsets.size() < 2) throw std::runtime_error(kind_name(kind) + ": the sweep holds fewer than two offsets");
  return offsets;
}

void run_constraint_sweeps(std::vector<ConstraintSweep>& sweeps, const Kit& kit, const std::vector<Cell>& cells,
                           const DeckSetup& setup, const Thresholds& thresholds, double load,
                           const ConstraintSettings& settings, const spice::Pool& pool) {
  for (const auto& cell : cells) {
    std::vector<std::size_t> mine;
    for (std::size_t s = 0; s < sweeps.size(); ++s)
      if (sweeps[s].kind.cell == cell.name) mine.push_back(s);
    if (mine.empty()) continue;
    const Cell& target = cell_named(cells, cell.name);

    // reference delay of each sweep at its working end
    std::vector<ConstraintPoint> references;
    for (std::size_t s : mine) {
      const auto& sweep = sweeps[s];
      ConstraintPoint point;
      point.kind = &sweep.kind;
      point.constrained_slew = sweep.constrained_slew;
      point.related_slew = sweep.related_slew;
      point.offset = sweep.kind.pulse() ? thresholds.full_ramp(sweep.constrained_slew) + settings.window : settings.window;
      point.name = "reference_" + std::to_string(s);
      references.push_back(point);
    }
    const auto reference = run_constraint_points(kit, target, setup, thresholds, load, settings, references, "sweep-reference", pool);
    for (std::size_t m = 0; m < mine.size(); ++m) {
      if (!reference[m].works)
        throw std::runtime_error(kind_name(sweeps[mine[m]].kind) + ": the cell fails at the working end of the sweep's reference run");
      sweeps[mine[m]].reference_delay = reference[m].reference_delay;
    }

    // every offset of every sweep
    std::vector<ConstraintPoint> points;
    std::vector<std::size_t> owner;
    for (std::size_t s : mine) {
      auto& sweep = sweeps[s];
      sweep.sweep.written = sweep.written;
      sweep.sweep.offsets = sweep_offsets(sweep.kind, sweep.written, settings.sweep_span, settings.sweep_step);
      for (std::size_t k = 0; k < sweep.sweep.offsets.size(); ++k) {
        ConstraintPoint point;
        point.kind = &sweep.kind;
        point.constrained_slew = sweep.constrained_slew;
        point.related_slew = sweep.related_slew;
        point.offset = sweep.sweep.offsets[k];
        point.reference_delay = sweep.reference_delay;
        point.name = "sweep_" + std::to_string(s) + "_" + std::to_string(k);
        points.push_back(point);
        owner.push_back(s);
      }
    }
    const auto outcomes = run_constraint_points(kit, target, setup, thresholds, load, settings, points, "sweep", pool);
    for (std::size_t p = 0; p < points.size(); ++p) sweeps[owner[p]].sweep.works.push_back(outcomes[p].works);
    for (std::size_t s : mine) sweeps[s].error = sweep_error(sweeps[s].sweep);
  }
}

}  // namespace loadmodel::characterise

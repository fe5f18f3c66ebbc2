// ----------------------------------------------------------------------------
// store.h  stage results on disk and the Liberty they give
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <vector>

#include "characterise/constraint.h"
#include "characterise/kit.h"
#include "characterise/nldm.h"
#include "characterise/pincap.h"
#include "liberty/header.h"
#include "liberty/writer.h"

namespace loadmodel::characterise {

void save_pincap(const std::filesystem::path& file, const Kit& kit, const Corner& corner,
                 const std::vector<PinCapacitance>& values);
std::vector<PinCapacitance> load_pincap(const std::filesystem::path& file, const Kit& kit, const Corner& corner);

// Every arc names its output pin (to). A clear arc keeps only its falling
// tables and a preset arc only its rising ones.
void save_nldm(const std::filesystem::path& file, const Kit& kit, const Corner& corner, const std::vector<ArcModel>& arcs);
std::vector<ArcModel> load_nldm(const std::filesystem::path& file, const Kit& kit, const Corner& corner);

// constraints.toml beside nldm.toml. Every field is required on load, and a
// list of the wrong length or shape is an error naming the cell, pin, type
// and edge.
void save_constraints(const std::filesystem::path& file, const Kit& kit, const Corner& corner,
                      const std::vector<ConstraintModel>& models);
std::vector<ConstraintModel> load_constraints(const std::filesystem::path& file, const Kit& kit, const Corner& corner);

// Every cell must have a capacitance for each input and a model for each arc.
// rise_ and fall_capacitance are the values at the reference slew, which
// must be on every pin's axis. Each constraint model becomes one edge of the
// constraint group of its pin, related pin and type, and one that names a
// cell or input not in the list, or a second model for the same pin, type and
// edge, is an error.
liberty::LibraryView library_view(const Kit& kit, const Corner& corner, const liberty::KitHeader& header,
                                  const std::vector<Cell>& cells, const std::vector<PinCapacitance>& pins,
                                  const std::vector<ArcModel>& arcs, const std::vector<ConstraintModel>& constraints,
                                  double reference_slew);

}  // namespace loadmodel::characterise

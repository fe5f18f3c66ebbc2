// ----------------------------------------------------------------------------
// store.h  stage results on disk and the Liberty they give
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <vector>

#include "characterise/kit.h"
#include "characterise/nldm.h"
#include "characterise/pincap.h"
#include "liberty/header.h"
#include "liberty/writer.h"

namespace loadmodel::characterise {

void save_pincap(const std::filesystem::path& file, const Kit& kit, const Corner& corner,
                 const std::vector<PinCapacitance>& values);
std::vector<PinCapacitance> load_pincap(const std::filesystem::path& file, const Kit& kit, const Corner& corner);

void save_nldm(const std::filesystem::path& file, const Kit& kit, const Corner& corner, const std::vector<ArcModel>& arcs);
std::vector<ArcModel> load_nldm(const std::filesystem::path& file, const Kit& kit, const Corner& corner);

// Every cell must have a capacitance for each input and a model for each arc.
// rise_ and fall_capacitance are the values at the reference slew, which
// must be on every pin's axis.
liberty::LibraryView library_view(const Kit& kit, const Corner& corner, const liberty::KitHeader& header,
                                  const std::vector<Cell>& cells, const std::vector<PinCapacitance>& pins,
                                  const std::vector<ArcModel>& arcs, double reference_slew);

}  // namespace loadmodel::characterise

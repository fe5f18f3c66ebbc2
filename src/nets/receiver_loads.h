// ----------------------------------------------------------------------------
// receiver_loads.h  receiver pin capacitances of each Ceff case
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

#include "nets/ceff.h"

namespace loadmodel::nets {

// Every case at every slew of the context's settings, from the written
// Liberty's receiver tables and its drivers' transition tables. A driver
// without a transition table takes every receiver at the reference slew.
void set_case_loads(CeffContext& context, const std::filesystem::path& lib, double reference_slew);

// Every case at the reference value of its edge, as the written
// rise_capacitance and fall_capacitance give it
void set_reference_loads(CeffContext& context, const std::string& source);

}  // namespace loadmodel::nets

// ----------------------------------------------------------------------------
// reduced_spef.h  detailed nets written as reduced SPEF
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "rc/spef.h"
#include "rc/tree.h"

namespace loadmodel::reduce {

// A load pin written with its Elmore delay only
struct UnfittedPin {
  std::string net;
  std::string pin;
  std::string reason;   // both reasons of the H'(s) fit
};

struct ReducedSpef {
  rc::SpefFile spef;
  std::vector<UnfittedPin> unfitted;
};

// Names that go into the header comments of the reduced file
struct ReductionSource {
  std::string spef;      // the full SPEF as named on the command line
  std::string liberty;   // the Liberty of the pin capacitances
  std::string command;   // the command line that writes the file
};

// One pin capacitance per load of a tree, in the order of its loads
using PinCapacitances = std::function<std::vector<double>(const rc::Tree&)>;

// Every *D_NET of a full SPEF (PIN_CAP NONE) as an *R_NET. The moments of
// each tree take the load pin capacitances that pin_capacitances gives. The
// pi model is fit_pi on them, and each load gets its Elmore delay (-m1) with
// the poles and residues of fit_transfer where that fit is accepted. The
// header is copied, with PIN_CAP INPUT_ONLY, and the Totals comment is kept
// unchanged. A pi fit that is rejected and a full file holding *R_NETs are
// errors naming the net.
ReducedSpef reduce_spef(const rc::SpefFile& full, const PinCapacitances& pin_capacitances,
                        const ReductionSource& source);

}  // namespace loadmodel::reduce

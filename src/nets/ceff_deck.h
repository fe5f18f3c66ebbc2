// ----------------------------------------------------------------------------
// ceff_deck.h  Ceff, playback and trace decks
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "nets/ceff.h"
#include "spice/pool.h"

namespace loadmodel::nets {

// F; one volt on the integrator of a charged point is 1 pC
inline constexpr double charge_integrator = 1e-12;

// Decks of one stage: the cases, sorted by the time their points need, longest
// first, are cut into parts of at most deck_instances instances (a case is
// never split), and transient t takes point t of every instance that has one.
// A ladder point, or a pi point where no ladder stands for it, carries the
// H'(s) subcircuit of every load pin that has one, sensing the cell output,
// and such model points and the full points measure every load pin. A
// clock point that first stores the opposite level holds every node of its
// load at that rail through a switch until D turns.
std::vector<spice::Job> ceff_jobs(const CeffContext& context, const std::vector<CeffInstance>& instances,
                                  const std::string& stage);

}  // namespace loadmodel::nets

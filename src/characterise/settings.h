// ----------------------------------------------------------------------------
// settings.h  grid and pin capacitance settings
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <vector>

namespace loadmodel::characterise {

struct GridSettings {
  std::size_t points = 0;
  std::size_t max_points = 0;
  double slew_first = 0;
  double slew_last = 0;
  double load_first = 0;
  double load_slew = 0;
  double refine_relative = 0;
  double refine_absolute = 0;
  std::vector<double> sweep_loads;
};

struct PincapSettings {
  double reference_slew = 0;   // s, the slew of the written rise_ and fall_capacitance
  double series_ohms = 0;
  double relative = 0;
  double absolute = 0;
};

struct CeffSettings {
  std::vector<double> slews;              // s, 20% to 80%
  double convergence_limit = 0;           // of the latest guess
  std::size_t iteration_limit = 0;        // rounds
  std::size_t fault_rounds = 0;           // more rounds than this is a measurement fault
  double bound_relative = 0;              // driver delay bound against the full tree
  double bound_absolute = 0;              // s
  double edge_start = 0;                  // s, start of the measured input edge
  double drive_ohms = 0;                  // weak driver assumed for the windows
  double window_base = 0;                 // s, time after the measured ramp
  double window_factor = 0;               // times (net R + drive_ohms) x net C
  double step_fraction = 0;               // largest step is the full ramp over this
  double step_max = 0;                    // s
  std::size_t deck_instances = 0;         // most instances in one deck
};

struct DelayMatchSettings {
  double low = 0;                         // F per receiver pin, bracket of the lumped load
  double high = 0;                        // F per receiver pin
  std::size_t rounds = 0;                 // bisection rounds after round 0
  double window = 0;                      // s, after the input ramp
  double step = 0;                        // s, largest time step
};

// three_state_disable: Z is held hold_offset x vdd inside the rail it was
// driven to, and the delay ends where the holding source's current has fallen
// to current_fraction of its value before the edge.
struct DisableSettings {
  double hold_offset = 0;                 // of vdd
  double current_fraction = 0;            // of the current before the edge
  double settle_fraction = 0;             // the current at the window's end must lie below this share
  double window = 0;                      // s, after the input ramp
  double step_max = 0;                    // s
  std::size_t max_points = 0;             // cap of the slew axis after refinement
  double bound_relative = 0;              // disable bench bound
  double bound_absolute = 0;              // s
};

// Flip-flop constraints by bisection on the offset, one round per deck. Q is
// judged at push_out times the reference delay after the capturing edge and
// at a stop time settle after the later of that and the constrained edge.
struct ConstraintSettings {
  double window = 0;                      // s, offsets searched from -window to +window
  double relative = 0;                    // bracket closes at this share of |working end|
  double absolute = 0;                    // s, or at this width where that is smaller
  double floor = 0;                       // s, least bracket
  std::size_t rounds = 0;                 // round 0 included
  double short_fraction = 0;              // of |value|, the short check towards the failing end
  double push_out = 0;                    // times the reference delay
  double rail_fraction = 0;               // of vdd, at the stop time
  double settle = 0;                      // s
  double step = 0;                        // s, largest time step
  double sweep_step = 0;                  // s, second route
  double sweep_span = 0;                  // s, second route, centred on the written value
};

// Second run of the clocked, clear and preset arcs at a fine step
struct SequentialSettings {
  double step = 0;                        // s, largest time step
  double window = 0;                      // s, after the input ramp
  double bound_relative = 0;
  double bound_absolute = 0;              // s
};

// Second search of the constraint tables at their corners, in decks of their own
struct ConstraintCornerSettings {
  double quiet = 0;                       // s, last prelude edge to first searched edge
  double step = 0;                        // s, largest time step
  double span = 0;                        // bounds each side of the written value
  double closing = 0;                     // of the bound, the bracket at which a search ends
  double bound_relative = 0;
  double bound_absolute = 0;              // s
};

struct Settings {
  GridSettings grid;
  PincapSettings pincap;
  DisableSettings disable;
  CeffSettings ceff;
  DelayMatchSettings delay_match;
  ConstraintSettings constraint;
  SequentialSettings sequential;
  ConstraintCornerSettings constraint_corner;
};

// config/grid.toml; every key is required
Settings load_settings(const std::filesystem::path& project_root);

}  // namespace loadmodel::characterise

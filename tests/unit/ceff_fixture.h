// ----------------------------------------------------------------------------
// ceff_fixture.h  loop settings and linear-only decks for Ceff tests
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

#include "nets/ceff.h"
#include "source_root.h"

namespace loadmodel::nets::fixture {

inline characterise::CeffSettings loop_settings() {
  characterise::CeffSettings settings;
  settings.slews = {100e-12};
  settings.convergence_limit = 0.001;
  settings.iteration_limit = 12;
  settings.fault_rounds = 3;
  settings.bound_relative = 0.05;
  settings.bound_absolute = 2e-12;
  settings.edge_start = 50e-12;
  settings.drive_ohms = 4000;
  settings.window_base = 1e-9;
  settings.window_factor = 1;
  settings.step_fraction = 40;
  settings.step_max = 1e-12;
  settings.deck_instances = 3;
  return settings;
}

// Decks of linear elements driven by an ideal ramp need no device models
inline CeffContext linear_context() {
  CeffContext context;
  context.kit.name = "handcheck";
  context.setup.kit = "handcheck";
  context.setup.corner = "plain";
  context.setup.library = "* no models: linear elements only";
  context.setup.vdd = 1.2;
  context.setup.temperature = 25;
  context.setup.spiceinit = "set num_threads=1\n";
  context.setup.decks = source_root() / "decks";
  context.settings = loop_settings();
  return context;
}

// A tree with no pin capacitance, reduced once and taken for both edges
inline CeffNet both_edges_net(const rc::Tree& tree, const std::string& scope, const std::string& shape) {
  CeffNet net;
  net.scope = scope;
  net.shape = shape;
  net.reduction = reduce_net(tree, "hand.spef", net.scope, {});
  EdgeReduction only = net.reduction.edges.at(0);
  net.reduction.edges.clear();
  for (const char* edge : {"rise", "fall"}) {
    only.edge = edge;
    net.reduction.edges.push_back(only);
  }
  return net;
}

}  // namespace loadmodel::nets::fixture

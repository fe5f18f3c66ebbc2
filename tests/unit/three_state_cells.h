// ----------------------------------------------------------------------------
// three_state_cells.h  tribuf cell, rails, decks and failure messages
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/disable_check.h"
#include "characterise/kit.h"
#include "characterise/settings.h"
#include "characterise/setup.h"
#include "source_root.h"

namespace loadmodel::fixture {

// ---- tribuf cell -----------------------------------------------------------
// Z follows A with TE_B low, off with TE_B high and A low
inline characterise::Cell tribuf_cell(const std::vector<characterise::Arc>& arcs = {},
                                      const std::string& name = "tribuf") {
  characterise::Cell cell;
  cell.name = name;
  cell.output = "Z";
  cell.ports = {"A", "TE_B", "VDD", "VSS", "Z"};
  cell.inputs = {"A", "TE_B"};
  cell.three_state = "TE_B";
  cell.off = {{{"TE_B", 1}, {"A", 0}}};
  cell.arcs = arcs;
  return cell;
}

// A to Z with TE_B low
inline characterise::Arc data_arc() {
  characterise::Arc arc;
  arc.from = "A";
  arc.sense = "positive_unate";
  arc.side = {{"TE_B", 0}};
  arc.sides = {arc.side};
  return arc;
}

// TE_B to Z, the side state of cell_rise taken first
inline characterise::Arc three_state_arc(const std::string& type, const std::string& sense,
                                         const characterise::SideState& rise, const characterise::SideState& fall) {
  characterise::Arc arc;
  arc.from = "TE_B";
  arc.sense = sense;
  arc.type = type;
  arc.rise = rise;
  arc.fall = fall;
  arc.side = rise;
  arc.sides = {rise, fall};
  return arc;
}

inline characterise::Arc enable_arc() {
  return three_state_arc("three_state_enable", "negative_unate", {{"A", 1}}, {{"A", 0}});
}

inline characterise::Arc disable_arc() {
  return three_state_arc("three_state_disable", "positive_unate", {{"A", 0}}, {{"A", 1}});
}

// ---- rails and decks -------------------------------------------------------
inline characterise::Kit rail_kit() {
  characterise::Kit kit;
  kit.supplies.power = "VDD";
  kit.supplies.ground = "VSS";
  return kit;
}

// plain corner over the project's deck templates
inline characterise::DeckSetup plain_setup(const std::string& kit, double vdd, const std::string& library = "* none") {
  characterise::DeckSetup setup;
  setup.kit = kit;
  setup.corner = "plain";
  setup.library = library;
  setup.vdd = vdd;
  setup.decks = source_root() / "decks";
  return setup;
}

// ---- disable bench ---------------------------------------------------------
inline characterise::DisableSettings disable_settings(double hold_offset = 0.05) {
  return {hold_offset, 0.1, 0.02, 1e-9, 1e-12, 24, 0.05, 2e-12};
}

// one point of the bench on the cell's Z from TE_B
inline characterise::DisableCheck check_of(bool rise, double slew, double written = 0,
                                           const std::string& cell = "tribuf") {
  characterise::DisableCheck check;
  check.cell = cell;
  check.pin = "Z";
  check.related_pin = "TE_B";
  check.rise = rise;
  check.slew = slew;
  check.written = written;
  return check;
}

// ---- failure messages ------------------------------------------------------
// message of the exception the call throws, empty when it throws none
inline std::string failure(const std::function<void()>& call) {
  try {
    call();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace loadmodel::fixture

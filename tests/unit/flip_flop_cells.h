// ----------------------------------------------------------------------------
// flip_flop_cells.h  made-up flip-flop cell and its arcs
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "characterise/kit.h"

namespace loadmodel::fixture {

// ---- arcs ------------------------------------------------------------------
// CLK to an output, D set before each edge and RESET_B held high
inline characterise::Arc clocked_arc(const std::string& to) {
  characterise::Arc arc;
  arc.from = "CLK";
  arc.to = to;
  arc.sense = "non_unate";
  arc.type = "rising_edge";
  arc.data = "D";
  arc.clear = "RESET_B";
  arc.side = {{"RESET_B", 1}};
  arc.sides = {arc.side};
  return arc;
}

// RESET_B to an output: clear with positive_unate, preset with negative_unate
inline characterise::Arc reset_arc(const std::string& type, const std::string& sense, const std::string& to) {
  characterise::Arc arc;
  arc.from = "RESET_B";
  arc.to = to;
  arc.sense = sense;
  arc.type = type;
  arc.side = {{"CLK", 0}, {"D", 1}};
  arc.sides = {arc.side};
  return arc;
}

// ---- cell ------------------------------------------------------------------
// Pins and arcs as in sg13g2_dfrbp_1, Q arcs first. The held states of D and
// CLK differ from every arc side state.
inline characterise::Cell flop_cell() {
  characterise::Cell cell;
  cell.name = "made_up_dff";
  cell.output = "Q";
  cell.function = "IQ";
  cell.other_outputs = {"Q_N"};
  cell.functions = {{"Q_N", "IQN"}};
  cell.ff = {"IQ", "IQN", "D", "CLK", "!RESET_B"};
  cell.pin_states = {{"D", {{"CLK", 1}, {"RESET_B", 1}}}, {"CLK", {{"D", 0}, {"RESET_B", 1}}}};
  cell.ports = {"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"};
  cell.inputs = {"CLK", "D", "RESET_B"};
  cell.arcs = {clocked_arc("Q"), reset_arc("clear", "positive_unate", "Q"), clocked_arc("Q_N"),
               reset_arc("preset", "negative_unate", "Q_N")};
  return cell;
}

}  // namespace loadmodel::fixture

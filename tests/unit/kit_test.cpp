// ----------------------------------------------------------------------------
// kit_test.cpp  kit, corner and cell configuration
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <fstream>
#include <sstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "characterise/kit.h"
#include "characterise/refine.h"
#include "characterise/settings.h"
#include "source_root.h"

namespace loadmodel::characterise {
namespace {

const std::filesystem::path root = source_root();

Cell find_cell(const std::vector<Cell>& cells, const std::string& name) {
  const auto found = std::find_if(cells.begin(), cells.end(), [&](const Cell& c) { return c.name == name; });
  if (found == cells.end()) throw std::runtime_error("no cell " + name);
  return *found;
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

TEST(Kit, BothKitsLoad) {
  const Kit sky130 = load_kit(root, "sky130A");
  EXPECT_EQ(sky130.signoff_kit, "sky130hd");
  EXPECT_EQ(sky130.corner("tt_025C_1v80").vdd, 1.80);
  EXPECT_EQ(sky130.model_lines(sky130.corner("ss_100C_1v60")).find(".lib"), 0u);
  EXPECT_NE(sky130.model_lines(sky130.corner("ss_100C_1v60")).find(" ss\n"), std::string::npos);
  EXPECT_EQ(sky130.liberty_files.size(), 18u);

  const Kit sg13g2 = load_kit(root, "ihp-sg13g2");
  EXPECT_EQ(sg13g2.environment.at("PDK"), "ihp-sg13g2");
  EXPECT_NE(sg13g2.spiceinit.find("osdi"), std::string::npos);
  EXPECT_NE(sg13g2.model_lines(sg13g2.corner("slow_1p08V_125C")).find(" mos_ss\n"), std::string::npos);
  EXPECT_EQ(sg13g2.corner("fast_1p32V_m40C").temperature, -40);
}

TEST(Kit, UnknownKitFails) {
  const std::string message = error_of([] { load_kit(root, "nokit"); });
  EXPECT_NE(message.find("unknown kit nokit"), std::string::npos) << message;
}

TEST(Kit, UnknownCornerFails) {
  const Kit kit = load_kit(root, "sky130A");
  const std::string message = error_of([&] { kit.corner("tt_nokit"); });
  EXPECT_NE(message.find("no corner tt_nokit"), std::string::npos) << message;
}

TEST(Kit, UnsetVariableFails) {
  EXPECT_THROW(expand_environment("$LOADMODEL_SURELY_UNSET_VARIABLE/x"), std::runtime_error);
  EXPECT_EQ(expand_environment("plain"), "plain");
}

TEST(Cells, PortsInputsAndAreaFromTheKit) {
  const Kit sky130 = load_kit(root, "sky130A");
  const auto cells = load_cells(root, sky130);
  const auto nand = std::find_if(cells.begin(), cells.end(), [](const Cell& c) { return c.name == "sky130_fd_sc_hd__nand2_1"; });
  ASSERT_NE(nand, cells.end());
  EXPECT_EQ(nand->inputs, (std::vector<std::string>{"A", "B"}));
  EXPECT_EQ(nand->first_arc_from("B").side.at("A"), 1);
  const auto inverter = std::find_if(cells.begin(), cells.end(), [](const Cell& c) { return c.name == "sky130_fd_sc_hd__inv_1"; });
  ASSERT_NE(inverter, cells.end());
  EXPECT_NEAR(inverter->area, 1.38 * 2.72, 1e-9);

  const Kit sg13g2 = load_kit(root, "ihp-sg13g2");
  const auto sg_cells = load_cells(root, sg13g2);
  const auto buffer = std::find_if(sg_cells.begin(), sg_cells.end(), [](const Cell& c) { return c.name == "sg13g2_buf_16"; });
  ASSERT_NE(buffer, sg_cells.end());
  EXPECT_EQ(buffer->ports, (std::vector<std::string>{"X", "A", "VDD", "VSS"}));
  EXPECT_EQ(buffer->inputs, (std::vector<std::string>{"A"}));
}

TEST(Cells, EveryDriverIsWrittenAndDrivesThroughItsFirstArc) {
  const Kit sky130 = load_kit(root, "sky130A");
  const auto cells = load_cells(root, sky130);
  for (const auto& cell : cells)
    if (cell.role == "driver") {
      EXPECT_EQ(&cell.data_arc(), &cell.arcs.front()) << cell.name;
    }
  const auto ebufn = find_cell(cells, "sky130_fd_sc_hd__ebufn_4");
  EXPECT_EQ(ebufn.data_arc().from, "A");
  EXPECT_EQ(ebufn.data_arc().type, "combinational");
  const auto mux = find_cell(cells, "sky130_fd_sc_hd__mux2_4");
  EXPECT_TRUE(mux.liberty);
  EXPECT_EQ(mux.data_arc().from, "A0");
  EXPECT_EQ(mux.data_arc().side, (SideState{{"S", 0}, {"A1", 0}}));
  const auto written = liberty_cells(cells);
  EXPECT_EQ(written.size(), cells.size());

  const Kit sg13g2 = load_kit(root, "ihp-sg13g2");
  const auto sg_cells = load_cells(root, sg13g2);
  for (const auto& cell : sg_cells)
    if (cell.role == "driver") {
      EXPECT_EQ(&cell.data_arc(), &cell.arcs.front()) << cell.name;
    }
  EXPECT_EQ(find_cell(sg_cells, "sg13g2_ebufn_2").data_arc().from, "A");
  EXPECT_EQ(liberty_cells(sg_cells).size(), sg_cells.size());

  const auto flop = find_cell(sg_cells, "sg13g2_dfrbp_1");
  EXPECT_TRUE(flop.liberty);
  EXPECT_EQ(flop.inputs, (std::vector<std::string>{"CLK", "D", "RESET_B"}));
  EXPECT_EQ(flop.other_outputs, (std::vector<std::string>{"Q_N"}));
  EXPECT_EQ(flop.arcs.front().type, "rising_edge");
  EXPECT_EQ(flop.arcs.front().data, "D");
  EXPECT_EQ(flop.arcs.front().clear, "RESET_B");
  EXPECT_EQ(flop.arcs.front().side.at("RESET_B"), 1);
}

// ---- three-state drivers of the committed lists ----------------------------
void expect_three_state_arcs(const Cell& cell) {
  EXPECT_EQ(cell.output, "Z");
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "TE_B"}));
  EXPECT_EQ(cell.off, (std::vector<SideState>{{{"TE_B", 1}, {"A", 0}}, {{"TE_B", 1}, {"A", 1}}}));
  ASSERT_EQ(cell.arcs.size(), 3u);

  EXPECT_EQ(cell.arcs[0].from, "A");
  EXPECT_EQ(cell.arcs[0].type, "combinational");
  EXPECT_EQ(cell.arcs[0].sense, "positive_unate");
  EXPECT_EQ(cell.arcs[0].sides, (std::vector<SideState>{{{"TE_B", 0}}}));

  EXPECT_EQ(cell.arcs[1].from, "TE_B");
  EXPECT_EQ(cell.arcs[1].type, "three_state_enable");
  EXPECT_EQ(cell.arcs[1].sense, "negative_unate");
  EXPECT_EQ(cell.arcs[1].rise, (SideState{{"A", 1}}));
  EXPECT_EQ(cell.arcs[1].fall, (SideState{{"A", 0}}));

  EXPECT_EQ(cell.arcs[2].from, "TE_B");
  EXPECT_EQ(cell.arcs[2].type, "three_state_disable");
  EXPECT_EQ(cell.arcs[2].sense, "positive_unate");
  EXPECT_EQ(cell.arcs[2].rise, (SideState{{"A", 0}}));
  EXPECT_EQ(cell.arcs[2].fall, (SideState{{"A", 1}}));
}

TEST(Cells, ThreeStateBuffersOfBothKits) {
  const auto sky130 = find_cell(load_cells(root, load_kit(root, "sky130A")), "sky130_fd_sc_hd__ebufn_4");
  EXPECT_EQ(sky130.three_state, "(TE_B)");
  expect_three_state_arcs(sky130);

  const auto sg13g2 = find_cell(load_cells(root, load_kit(root, "ihp-sg13g2")), "sg13g2_ebufn_2");
  EXPECT_EQ(sg13g2.three_state, "TE_B");
  expect_three_state_arcs(sg13g2);
}

TEST(Cells, MuxArcsOfTheCommittedList) {
  const auto mux = find_cell(load_cells(root, load_kit(root, "sky130A")), "sky130_fd_sc_hd__mux2_4");
  EXPECT_TRUE(mux.three_state.empty());
  EXPECT_TRUE(mux.off.empty());
  ASSERT_EQ(mux.arcs.size(), 4u);
  EXPECT_EQ(mux.arcs[0].from, "A0");
  EXPECT_EQ(mux.arcs[0].sides, (std::vector<SideState>{{{"S", 0}, {"A1", 0}}, {{"S", 0}, {"A1", 1}}}));
  EXPECT_EQ(mux.arcs[1].from, "A1");
  EXPECT_EQ(mux.arcs[1].sides, (std::vector<SideState>{{{"S", 1}, {"A0", 0}}, {{"S", 1}, {"A0", 1}}}));
  EXPECT_EQ(mux.arcs[2].from, "S");
  EXPECT_EQ(mux.arcs[2].sense, "positive_unate");
  EXPECT_EQ(mux.arcs[2].sides, (std::vector<SideState>{{{"A0", 0}, {"A1", 1}}}));
  EXPECT_EQ(mux.arcs[3].from, "S");
  EXPECT_EQ(mux.arcs[3].sense, "negative_unate");
  EXPECT_EQ(mux.arcs[3].side, (SideState{{"A0", 1}, {"A1", 0}}));
  for (const auto& arc : mux.arcs) EXPECT_EQ(arc.type, "combinational");
}

// config/cells/ihp-sg13g2.toml of a scratch root holding one cell
std::string cell_error(const std::string& cell) {
  const auto scratch = std::filesystem::temp_directory_path() / ("loadmodel-cells-" + std::to_string(getpid()));
  std::filesystem::create_directories(scratch / "config" / "cells");
  std::ofstream(scratch / "config" / "cells" / "ihp-sg13g2.toml") << "[[cell]]\n" << cell;
  const Kit kit = load_kit(root, "ihp-sg13g2");
  const std::string message = error_of([&] { load_cells(scratch, kit); });
  std::filesystem::remove_all(scratch);
  return message;
}

TEST(Cells, GarbledArcsFail) {
  const std::string flop = "name = \"sg13g2_dfrbp_1\"\nrole = \"driver\"\nliberty = false\noutput = \"Q\"\n"
                           "other_outputs = [\"Q_N\"]\nfunction = \"IQ\"\n";
  EXPECT_EQ(cell_error(flop + "arc = [ { from = \"CLK\", sense = \"non_unate\", type = \"rising_edge\", data = \"D\", side = { RESET_B = 1 } } ]\n"), "");
  EXPECT_NE(cell_error(flop + "arc = [ { from = \"CLK\", sense = \"non_unate\", type = \"rising_edge\", side = { RESET_B = 1 } } ]\n")
                .find("names no data pin"), std::string::npos);
  EXPECT_NE(cell_error(flop + "arc = [ { from = \"CLK\", sense = \"positive_unate\", type = \"rising_edge\", data = \"D\", side = { RESET_B = 1 } } ]\n")
                .find("must be non_unate"), std::string::npos);
  EXPECT_NE(cell_error(flop + "arc = [ { from = \"CLK\", sense = \"non_unate\", type = \"falling\", data = \"D\", side = { RESET_B = 1 } } ]\n")
                .find("has type falling"), std::string::npos);
  EXPECT_NE(cell_error(flop + "arc = [ { from = \"CLK\", sense = \"non_unate\", type = \"rising_edge\", data = \"D\" } ]\n")
                .find("does not hold input RESET_B"), std::string::npos);
  EXPECT_NE(cell_error(flop + "arc = [ { from = \"CLK\", sense = \"non_unate\", type = \"rising_edge\", data = \"DX\", side = { RESET_B = 1 } } ]\n")
                .find("names a pin the netlist lacks"), std::string::npos);

  EXPECT_NE(cell_error(flop + "arc = [ { from = \"CLK\", sense = \"non_unate\", type = \"rising_edge\", data = \"D\", clear = \"RESET_B\", side = { RESET_B = 0 } } ]\n")
                .find("must be held at 1"), std::string::npos);

  // without other_outputs, Q_N counts as an input that no arc holds
  const std::string no_other = "name = \"sg13g2_dfrbp_1\"\nrole = \"driver\"\nliberty = false\noutput = \"Q\"\nfunction = \"IQ\"\n";
  EXPECT_NE(cell_error(no_other + "arc = [ { from = \"CLK\", sense = \"non_unate\", type = \"rising_edge\", data = \"D\", side = { RESET_B = 1 } } ]\n")
                .find("does not hold input Q_N"), std::string::npos);

  // a Liberty cell needs an arc from every input for its pin capacitance
  const std::string mux = "name = \"sg13g2_ebufn_2\"\nrole = \"driver\"\noutput = \"Z\"\nfunction = \"A\"\n"
                          "arc = [ { from = \"A\", sense = \"positive_unate\", side = { TE_B = 0 } } ]\n";
  EXPECT_NE(cell_error(mux).find("no arc from pin TE_B"), std::string::npos);
  EXPECT_EQ(cell_error(mux + "liberty = false\n"), "");
  EXPECT_NE(cell_error(mux + "liberty = false\ndrive_ohms = -1\n").find("drive_ohms of sg13g2_ebufn_2 is negative"), std::string::npos);
}

// ---- made-up cells ---------------------------------------------------------
// The list, netlist and LEF live in a scratch root, so these cells need no PDK.
const std::string made_up_netlist = ".subckt tribuf A TE_B VDD VSS Z\n.ends\n"
                                    ".subckt selector A0 A1 S VDD VSS X\n.ends\n";
const std::string made_up_lef = "MACRO tribuf\n  SIZE 2.0 BY 3.0 ;\nEND tribuf\n"
                                "MACRO selector\n  SIZE 4.0 BY 3.0 ;\nEND selector\n";

std::vector<Cell> made_up_cells(const std::string& cell) {
  const auto scratch = std::filesystem::temp_directory_path() / ("loadmodel-made-up-" + std::to_string(getpid()));
  std::filesystem::create_directories(scratch / "config" / "cells");
  std::ofstream(scratch / "config" / "cells" / "ihp-sg13g2.toml") << "[[cell]]\n" << cell;
  std::ofstream(scratch / "cells.spice") << made_up_netlist;
  std::ofstream(scratch / "cells.lef") << made_up_lef;

  Kit kit;
  kit.name = "ihp-sg13g2";
  kit.netlist = scratch / "cells.spice";
  kit.lef = scratch / "cells.lef";
  kit.supplies.power = "VDD";
  kit.supplies.ground = "VSS";
  try {
    auto cells = load_cells(scratch, kit);
    std::filesystem::remove_all(scratch);
    return cells;
  } catch (...) {
    std::filesystem::remove_all(scratch);
    throw;
  }
}

std::string made_up_error(const std::string& cell) {
  return error_of([&] { made_up_cells(cell); });
}

const std::string tribuf = "name = \"tribuf\"\nrole = \"driver\"\noutput = \"Z\"\nfunction = \"A\"\n";
const std::string tribuf_off = "three_state = \"TE_B\"\noff = [ { TE_B = 1, A = 0 }, { TE_B = 1, A = 1 } ]\n";
const std::string data_arc = "{ from = \"A\", sense = \"positive_unate\", side = { TE_B = 0 } }";
const std::string enable_arc =
    "{ from = \"TE_B\", sense = \"negative_unate\", type = \"three_state_enable\", rise = { A = 1 }, fall = { A = 0 } }";
const std::string disable_arc =
    "{ from = \"TE_B\", sense = \"positive_unate\", type = \"three_state_disable\", rise = { A = 0 }, fall = { A = 1 } }";
const std::string selector = "name = \"selector\"\nrole = \"driver\"\nliberty = false\noutput = \"X\"\nfunction = \"(A0&!S) | (A1&S)\"\n";

std::string arc_list(const std::vector<std::string>& arcs) {
  std::string text = "arc = [ ";
  for (std::size_t k = 0; k < arcs.size(); ++k) text += (k ? ",\n        " : "") + arcs[k];
  return text + " ]\n";
}

bool mentions(const std::string& message, const std::string& part) { return message.find(part) != std::string::npos; }

TEST(MadeUpCells, ThreeStateCellLoads) {
  const auto cells = made_up_cells(tribuf + tribuf_off + arc_list({data_arc, enable_arc, disable_arc}));
  ASSERT_EQ(cells.size(), 1u);
  const Cell& cell = cells[0];
  EXPECT_EQ(cell.three_state, "TE_B");
  EXPECT_EQ(cell.off, (std::vector<SideState>{{{"TE_B", 1}, {"A", 0}}, {{"TE_B", 1}, {"A", 1}}}));
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "TE_B"}));
  EXPECT_NEAR(cell.area, 6.0, 1e-12);
  ASSERT_EQ(cell.arcs.size(), 3u);
  EXPECT_FALSE(cell.arcs[0].three_state());
  EXPECT_EQ(cell.data_arc().from, "A");

  const Arc& enable = cell.arcs[1];
  EXPECT_TRUE(enable.three_state());
  EXPECT_EQ(enable.rise, (SideState{{"A", 1}}));
  EXPECT_EQ(enable.fall, (SideState{{"A", 0}}));
  EXPECT_EQ(enable.side, enable.rise);
  EXPECT_EQ(enable.sides, (std::vector<SideState>{enable.rise, enable.fall}));

  const Arc& disable = cell.arcs[2];
  EXPECT_TRUE(disable.three_state());
  EXPECT_EQ(disable.rise, (SideState{{"A", 0}}));
  EXPECT_EQ(disable.fall, (SideState{{"A", 1}}));
  EXPECT_EQ(disable.side, disable.rise);
}

TEST(MadeUpCells, SidesGiveSideAndEveryState) {
  const auto cells = made_up_cells(
      selector + arc_list({"{ from = \"A0\", sense = \"positive_unate\", sides = [ { S = 0, A1 = 1 }, { S = 0, A1 = 0 } ] }"}));
  ASSERT_EQ(cells.size(), 1u);
  const Arc& arc = cells[0].arcs.front();
  EXPECT_EQ(arc.side, (SideState{{"S", 0}, {"A1", 1}}));
  EXPECT_EQ(arc.sides, (std::vector<SideState>{{{"S", 0}, {"A1", 1}}, {{"S", 0}, {"A1", 0}}}));

  const auto single = made_up_cells(selector + arc_list({"{ from = \"A0\", sense = \"positive_unate\", side = { S = 0, A1 = 1 } }"}));
  EXPECT_EQ(single[0].arcs.front().sides, (std::vector<SideState>{{{"S", 0}, {"A1", 1}}}));
}

TEST(MadeUpCells, SideAndSidesTogetherFail) {
  const std::string message = made_up_error(
      selector + arc_list({"{ from = \"A0\", sense = \"positive_unate\", side = { S = 0, A1 = 1 }, sides = [ { S = 0, A1 = 0 } ] }"}));
  EXPECT_TRUE(mentions(message, "has both side and sides")) << message;
}

TEST(MadeUpCells, EmptyOrGarbledSidesFail) {
  std::string message = made_up_error(selector + arc_list({"{ from = \"A0\", sense = \"positive_unate\", sides = [] }"}));
  EXPECT_TRUE(mentions(message, "sides is empty")) << message;
  message = made_up_error(selector + arc_list({"{ from = \"A0\", sense = \"positive_unate\", sides = [ 0, 1 ] }"}));
  EXPECT_TRUE(mentions(message, "sides must hold tables")) << message;
  message = made_up_error(selector + arc_list({"{ from = \"S\", sense = \"non_unate\", type = \"rising_edge\", data = \"A0\", "
                                               "sides = [ { A1 = 0 }, { A1 = 1 } ] }"}));
  EXPECT_TRUE(mentions(message, "only a combinational arc may list several side states")) << message;
}

TEST(MadeUpCells, ThreeStateArcWithSideFails) {
  const std::string with_side = "{ from = \"TE_B\", sense = \"negative_unate\", type = \"three_state_enable\", "
                                "side = { A = 1 }, rise = { A = 1 }, fall = { A = 0 } }";
  std::string message = made_up_error(tribuf + tribuf_off + arc_list({data_arc, with_side, disable_arc}));
  EXPECT_TRUE(mentions(message, "takes rise and fall states, not side")) << message;

  const std::string with_sides = "{ from = \"TE_B\", sense = \"positive_unate\", type = \"three_state_disable\", "
                                 "sides = [ { A = 0 } ], rise = { A = 0 }, fall = { A = 1 } }";
  message = made_up_error(tribuf + tribuf_off + arc_list({data_arc, enable_arc, with_sides}));
  EXPECT_TRUE(mentions(message, "takes rise and fall states, not side")) << message;

  const std::string no_fall = "{ from = \"TE_B\", sense = \"negative_unate\", type = \"three_state_enable\", rise = { A = 1 } }";
  message = made_up_error(tribuf + tribuf_off + arc_list({data_arc, no_fall, disable_arc}));
  EXPECT_TRUE(mentions(message, "fall must be a table of side inputs")) << message;
}

TEST(MadeUpCells, CombinationalArcWithRiseFails) {
  const std::string message = made_up_error(
      tribuf + "liberty = false\n" + arc_list({"{ from = \"A\", sense = \"positive_unate\", rise = { TE_B = 0 }, fall = { TE_B = 0 } }"}));
  EXPECT_TRUE(mentions(message, "takes side states, not rise and fall")) << message;
}

TEST(MadeUpCells, ThreeStateSenseMustBeActiveLow) {
  const std::string positive_enable =
      "{ from = \"TE_B\", sense = \"positive_unate\", type = \"three_state_enable\", rise = { A = 1 }, fall = { A = 0 } }";
  std::string message = made_up_error(tribuf + tribuf_off + arc_list({data_arc, positive_enable, disable_arc}));
  EXPECT_TRUE(mentions(message, "three_state_enable arc tribuf/TE_B must be negative_unate")) << message;

  const std::string negative_disable =
      "{ from = \"TE_B\", sense = \"negative_unate\", type = \"three_state_disable\", rise = { A = 0 }, fall = { A = 1 } }";
  message = made_up_error(tribuf + tribuf_off + arc_list({data_arc, enable_arc, negative_disable}));
  EXPECT_TRUE(mentions(message, "three_state_disable arc tribuf/TE_B must be positive_unate")) << message;
}

TEST(MadeUpCells, ThreeStateExpressionGoesWithThreeStateArcs) {
  std::string message = made_up_error(tribuf + "off = [ { TE_B = 1, A = 0 } ]\n" + arc_list({data_arc, enable_arc, disable_arc}));
  EXPECT_TRUE(mentions(message, "needs three_state exactly when it has three-state arcs")) << message;

  message = made_up_error(tribuf + "liberty = false\n" + tribuf_off + arc_list({data_arc}));
  EXPECT_TRUE(mentions(message, "needs three_state exactly when it has three-state arcs")) << message;
}

TEST(MadeUpCells, OffStateMustHoldEveryInput) {
  std::string message = made_up_error(tribuf + "three_state = \"TE_B\"\noff = [ { TE_B = 1, A = 0 }, { TE_B = 1 } ]\n" +
                                      arc_list({data_arc, enable_arc, disable_arc}));
  EXPECT_TRUE(mentions(message, "off state does not hold input A")) << message;

  message = made_up_error(tribuf + "three_state = \"TE_B\"\noff = [ { TE_B = 1, A = 0, Z = 0 } ]\n" +
                          arc_list({data_arc, enable_arc, disable_arc}));
  EXPECT_TRUE(mentions(message, "off state holds a pin that is not an input")) << message;

  message = made_up_error(tribuf + "three_state = \"TE_B\"\n" + arc_list({data_arc, enable_arc, disable_arc}));
  EXPECT_TRUE(mentions(message, "off must list the states that turn the output off")) << message;

  message = made_up_error(tribuf + "three_state = \"TE_B\"\noff = { TE_B = 1, A = 0 }\n" + arc_list({data_arc, enable_arc, disable_arc}));
  EXPECT_TRUE(mentions(message, "off must list the states that turn the output off")) << message;

  message = made_up_error(tribuf + "three_state = \"TE_B\"\noff = [ 1 ]\n" + arc_list({data_arc, enable_arc, disable_arc}));
  EXPECT_TRUE(mentions(message, "off must hold tables of side inputs")) << message;
}

// 0 and 1 are the only levels, and -1 and 2 lie just past them.
TEST(MadeUpCells, SideValuePastZeroOrOneFails) {
  for (const std::string level : {"2", "-1", "\"1\"", "1.0", "true"}) {
    std::string message = made_up_error(
        tribuf + tribuf_off + arc_list({"{ from = \"A\", sense = \"positive_unate\", side = { TE_B = " + level + " } }", enable_arc, disable_arc}));
    EXPECT_TRUE(mentions(message, "side input TE_B is not 0 or 1")) << level << ": " << message;

    message = made_up_error(tribuf + tribuf_off + arc_list({data_arc, enable_arc,
        "{ from = \"TE_B\", sense = \"positive_unate\", type = \"three_state_disable\", rise = { A = 0 }, fall = { A = " + level + " } }"}));
    EXPECT_TRUE(mentions(message, "side input A is not 0 or 1")) << level << ": " << message;

    message = made_up_error(tribuf + "three_state = \"TE_B\"\noff = [ { TE_B = " + level + ", A = 0 } ]\n" +
                            arc_list({data_arc, enable_arc, disable_arc}));
    EXPECT_TRUE(mentions(message, "side input TE_B is not 0 or 1")) << level << ": " << message;

    message = made_up_error(selector + arc_list({"{ from = \"A0\", sense = \"positive_unate\", sides = [ { S = 0, A1 = 0 }, { S = 0, A1 = " + level + " } ] }"}));
    EXPECT_TRUE(mentions(message, "side input A1 is not 0 or 1")) << level << ": " << message;
  }
}

TEST(Settings, GridFileLoads) {
  const Settings settings = load_settings(root);
  EXPECT_EQ(settings.grid.points, 8u);
  EXPECT_EQ(settings.grid.max_points, 12u);
  EXPECT_EQ(settings.grid.sweep_loads.size(), 2u);
  EXPECT_EQ(settings.pincap.series_ohms, 100);
  EXPECT_EQ(settings.ceff.slews, (std::vector<double>{20e-12, 100e-12, 500e-12}));
  EXPECT_EQ(settings.ceff.convergence_limit, 0.001);
  EXPECT_EQ(settings.ceff.iteration_limit, 12u);
  EXPECT_EQ(settings.ceff.fault_rounds, 3u);
  EXPECT_EQ(settings.ceff.bound_relative, 0.05);
  EXPECT_EQ(settings.ceff.bound_absolute, 2e-12);
}

TEST(Settings, DisableSectionLoads) {
  const DisableSettings disable = load_settings(root).disable;
  EXPECT_EQ(disable.hold_offset, 0.2);
  EXPECT_EQ(disable.current_fraction, 0.1);
  EXPECT_EQ(disable.settle_fraction, 0.02);
  EXPECT_EQ(disable.window, 1e-9);
  EXPECT_EQ(disable.step_max, 1e-12);
  EXPECT_EQ(disable.bound_relative, 0.05);
  EXPECT_EQ(disable.bound_absolute, 2e-12);
}

// The disable transitions are read at the reference slew, so it must be a
// starting point of the slew axis exactly as the axis is rounded.
TEST(Settings, ReferenceSlewIsAStartingSlew) {
  const Settings settings = load_settings(root);
  std::vector<double> slews;
  for (double slew : geometric_axis(settings.grid.slew_first, settings.grid.slew_last, settings.grid.points))
    slews.push_back(round_significant(slew, 5));
  EXPECT_NE(std::find(slews.begin(), slews.end(), settings.pincap.reference_slew), slews.end());
}

// config/grid.toml of a scratch root, with one line of the committed file replaced
std::string settings_error(const std::string& line, const std::string& replacement) {
  std::ifstream in(root / "config" / "grid.toml");
  std::stringstream text;
  text << in.rdbuf();
  std::string grid = text.str();
  const auto at = grid.find(line);
  if (at == std::string::npos) return "no line " + line;
  grid.replace(at, line.size(), replacement);

  const auto scratch = std::filesystem::temp_directory_path() / ("loadmodel-grid-" + std::to_string(getpid()));
  std::filesystem::create_directories(scratch / "config");
  std::ofstream(scratch / "config" / "grid.toml") << grid;
  const std::string message = error_of([&] { load_settings(scratch); });
  std::filesystem::remove_all(scratch);
  return message;
}

TEST(Settings, DisableLimitsOnBothSides) {
  EXPECT_EQ(settings_error("hold_offset       = 0.2 ", "hold_offset = 0.4999"), "");
  EXPECT_TRUE(mentions(settings_error("hold_offset       = 0.2 ", "hold_offset = 0.5"), "[disable] needs hold_offset < 0.5"));
  EXPECT_EQ(settings_error("current_fraction  = 0.1", "current_fraction = 0.9999"), "");
  EXPECT_TRUE(mentions(settings_error("current_fraction  = 0.1", "current_fraction = 1"), "[disable] needs"));
  EXPECT_EQ(settings_error("settle_fraction   = 0.02", "settle_fraction = 0.0999"), "");
  EXPECT_TRUE(mentions(settings_error("settle_fraction   = 0.02", "settle_fraction = 0.1"), "[disable] needs"));
  EXPECT_TRUE(mentions(settings_error("window            = 1e-9", "window = 0"), "[disable] window must be a positive number"));
  EXPECT_TRUE(mentions(settings_error("bound_absolute    = 2e-12", "bound_absolute = \"2 ps\""),
                    "[disable] bound_absolute must be a positive number"));
  EXPECT_TRUE(mentions(settings_error("step_max          = 1e-12    # s\nmax", "max"), "[disable] step_max must be a positive number"));
  EXPECT_EQ(settings_error("max_points        = 24", "max_points = 8"), "");
  EXPECT_TRUE(mentions(settings_error("max_points        = 24", "max_points = 7"), "[disable] max_points must not be below [nldm] points"));
  EXPECT_TRUE(mentions(settings_error("max_points        = 24", "max_points = 2.5"), "[disable] max_points must be a positive integer"));
}

TEST(Settings, ConstraintSectionLoads) {
  const ConstraintSettings constraint = load_settings(root).constraint;
  EXPECT_EQ(constraint.window, 2e-9);
  EXPECT_EQ(constraint.relative, 0.1);
  EXPECT_EQ(constraint.floor, 0.05e-12);
  EXPECT_EQ(constraint.rounds, 18u);
  EXPECT_EQ(constraint.short_fraction, 0.3);
  EXPECT_EQ(constraint.push_out, 1.1);
  EXPECT_EQ(constraint.rail_fraction, 0.1);
  EXPECT_EQ(constraint.settle, 0.5e-9);
  EXPECT_EQ(constraint.step, 10e-12);
  EXPECT_EQ(constraint.sweep_step, 1e-12);
  EXPECT_EQ(constraint.sweep_span, 20e-12);
}

TEST(Settings, ConstraintLimitsOnBothSides) {
  const std::string needs = "[constraint] needs positive window, floor and relative";
  EXPECT_EQ(settings_error("push_out        = 1.1", "push_out = 1.0001"), "");
  EXPECT_TRUE(mentions(settings_error("push_out        = 1.1", "push_out = 1"), needs));
  EXPECT_EQ(settings_error("rail_fraction   = 0.1", "rail_fraction = 0.4999"), "");
  EXPECT_TRUE(mentions(settings_error("rail_fraction   = 0.1", "rail_fraction = 0.5"), needs));
  EXPECT_TRUE(mentions(settings_error("rail_fraction   = 0.1", "rail_fraction = 0"), "[constraint] rail_fraction must be a positive number"));
  EXPECT_EQ(settings_error("sweep_span      = 20e-12", "sweep_span = 1.0001e-12"), "");
  EXPECT_TRUE(mentions(settings_error("sweep_span      = 20e-12", "sweep_span = 1e-12"), needs));
  EXPECT_TRUE(mentions(settings_error("sweep_span      = 20e-12", "sweep_span = 0.5e-12"), needs));
  EXPECT_TRUE(mentions(settings_error("window          = 2e-9", "window = 0"), "[constraint] window must be a positive number"));
  EXPECT_TRUE(mentions(settings_error("floor           = 0.05e-12", "floor = -0.05e-12"), "[constraint] floor must be a positive number"));
  EXPECT_TRUE(mentions(settings_error("relative        = 0.1 ", "relative = 0 "), "[constraint] relative must be a positive number"));
  EXPECT_TRUE(mentions(settings_error("rounds          = 18", "rounds = 0"), "[constraint] rounds must be a positive integer"));
  EXPECT_TRUE(mentions(settings_error("rounds          = 18", "rounds = 18.0"), "[constraint] rounds must be a positive integer"));
}

TEST(Settings, ConstraintKeyMissingFails) {
  for (const std::string line : {"window          = 2e-9", "relative        = 0.1 ", "floor           = 0.05e-12",
                                 "rounds          = 18", "short_fraction  = 0.3", "push_out        = 1.1",
                                 "rail_fraction   = 0.1", "settle          = 0.5e-9", "step            = 10e-12",
                                 "sweep_step      = 1e-12", "sweep_span      = 20e-12"}) {
    const std::string key = line.substr(0, line.find(' '));
    const std::string message = settings_error(line, "");
    EXPECT_TRUE(mentions(message, "[constraint] " + key + " must be a positive")) << key << ": " << message;
  }
}

TEST(Settings, ConstraintCornerSectionLoads) {
  const ConstraintCornerSettings corner = load_settings(root).constraint_corner;
  EXPECT_EQ(corner.quiet, 3e-9);
  EXPECT_EQ(corner.step, 2e-12);
  EXPECT_EQ(corner.span, 2);
  EXPECT_EQ(corner.closing, 0.05);
  EXPECT_EQ(corner.bound_relative, 0.05);
  EXPECT_EQ(corner.bound_absolute, 2e-12);
}

TEST(Settings, ConstraintCornerLimitsOnBothSides) {
  const std::string needs = "[constraint_corner] needs a span above 1 and a closing below 1";
  EXPECT_EQ(settings_error("span            = 2 ", "span = 1.0001 "), "");
  EXPECT_TRUE(mentions(settings_error("span            = 2 ", "span = 1 "), needs));
  EXPECT_EQ(settings_error("closing         = 0.05", "closing = 0.9999"), "");
  EXPECT_TRUE(mentions(settings_error("closing         = 0.05", "closing = 1"), needs));
  EXPECT_TRUE(mentions(settings_error("quiet           = 3e-9", "quiet = 0"), "[constraint_corner] quiet must be a positive number"));
  EXPECT_TRUE(mentions(settings_error("quiet           = 3e-9", "quiet = \"3 ns\""),
                       "[constraint_corner] quiet must be a positive number"));
}

TEST(Settings, ConstraintCornerKeyMissingFails) {
  // the two bound keys are written after closing, since [sequential] holds them too
  const std::string closing = "closing         = 0.05       # of the bound\n";
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"quiet", "quiet           = 3e-9"},
      {"step", "step            = 2e-12"},
      {"span", "span            = 2 "},
      {"closing", "closing         = 0.05"},
      {"bound_relative", closing + "bound_relative  = 0.05"},
      {"bound_absolute", closing + "bound_relative  = 0.05\nbound_absolute  = 2e-12"}};
  for (const auto& [key, line] : cases) {
    const std::string kept = line.substr(0, line.rfind('\n') == std::string::npos ? 0 : line.rfind('\n') + 1);
    const std::string message = settings_error(line, kept);
    EXPECT_TRUE(mentions(message, "[constraint_corner] " + key + " must be a positive")) << key << ": " << message;
  }
}

}  // namespace
}  // namespace loadmodel::characterise

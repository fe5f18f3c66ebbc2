// ----------------------------------------------------------------------------
// kit_test.cpp  kit, corner and cell configuration
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <fstream>
#include <stdexcept>
#include <string>

#include "characterise/kit.h"
#include "characterise/settings.h"
#include "source_root.h"

namespace loadmodel::characterise {
namespace {

const std::filesystem::path root = source_root();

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

TEST(Cells, DriversOfTheNetsBenchStayOutOfLiberty) {
  const Kit sky130 = load_kit(root, "sky130A");
  const auto cells = load_cells(root, sky130);
  const auto mux = std::find_if(cells.begin(), cells.end(), [](const Cell& c) { return c.name == "sky130_fd_sc_hd__mux2_4"; });
  ASSERT_NE(mux, cells.end());
  EXPECT_FALSE(mux->liberty);
  EXPECT_EQ(mux->arcs.front().side.at("S"), 0);
  const auto written = liberty_cells(cells);
  EXPECT_TRUE(std::none_of(written.begin(), written.end(), [](const Cell& c) { return !c.liberty; }));
  EXPECT_EQ(written.size(), 3u);

  const Kit sg13g2 = load_kit(root, "ihp-sg13g2");
  const auto sg_cells = load_cells(root, sg13g2);
  const auto flop = std::find_if(sg_cells.begin(), sg_cells.end(), [](const Cell& c) { return c.name == "sg13g2_dfrbp_1"; });
  ASSERT_NE(flop, sg_cells.end());
  EXPECT_EQ(flop->inputs, (std::vector<std::string>{"CLK", "D", "RESET_B"}));
  EXPECT_EQ(flop->other_outputs, (std::vector<std::string>{"Q_N"}));
  EXPECT_EQ(flop->arcs.front().type, "rising_edge");
  EXPECT_EQ(flop->arcs.front().data, "D");
  EXPECT_EQ(flop->arcs.front().clear, "RESET_B");
  EXPECT_EQ(flop->arcs.front().side.at("RESET_B"), 1);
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

}  // namespace
}  // namespace loadmodel::characterise

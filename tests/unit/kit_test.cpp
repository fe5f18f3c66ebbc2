// ----------------------------------------------------------------------------
// kit_test.cpp  kit, corner and cell configuration
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <stdexcept>
#include <string>

#include "characterise/kit.h"
#include "characterise/settings.h"

namespace loadmodel::characterise {
namespace {

const std::filesystem::path root = LOADMODEL_SOURCE_DIR;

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

TEST(Settings, GridFileLoads) {
  const Settings settings = load_settings(root);
  EXPECT_EQ(settings.grid.points, 8u);
  EXPECT_EQ(settings.grid.max_points, 12u);
  EXPECT_EQ(settings.grid.sweep_loads.size(), 2u);
  EXPECT_EQ(settings.pincap.series_ohms, 100);
}

}  // namespace
}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// writer_test.cpp  Liberty writer, pin reader and corner headers
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "characterise/kit.h"
#include "characterise/store.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "source_root.h"

namespace loadmodel::liberty {
namespace {

namespace fs = std::filesystem;
const fs::path root = source_root();

KitHeader sky130_header() {
  const auto kit = characterise::load_kit(root, "sky130A");
  return read_kit_header(kit.liberty_files);
}

Table small_table(double base) {
  return {{5e-12, 1.5e-9}, {0.5e-15, 100e-15}, {{base, base + 1e-12}, {base + 2e-12, base + 3e-12}}};
}

LibraryView one_cell_library(double rise, double fall) {
  LibraryView library;
  library.name = "unit";
  library.header = sky130_header();
  library.corner = "unit";
  library.vdd = 1.8;
  library.temperature = 25;
  CellView cell;
  cell.name = "unitcell";
  cell.area = 3.75;
  cell.inputs = {{"A", rise, fall, 1.5e-9}};
  cell.output.name = "Y";
  cell.output.function = "(!A)";
  cell.output.max_capacitance = 100e-15;
  TimingArc arc;
  arc.related_pin = "A";
  arc.timing_sense = "negative_unate";
  arc.cell_rise = small_table(10e-12);
  arc.cell_fall = small_table(20e-12);
  arc.rise_transition = small_table(30e-12);
  arc.fall_transition = small_table(40e-12);
  cell.output.arcs = {arc};
  library.cells = {cell};
  return library;
}

fs::path write_file(const LibraryView& library, const std::string& name) {
  const fs::path file = fs::temp_directory_path() / ("loadmodel-writer-" + std::to_string(getpid()) + "-" + name + ".lib");
  std::ofstream out(file);
  write_liberty(library, out);
  return file;
}

// ---- pin capacitance round trip --------------------------------------------
TEST(Writer, PinCapacitanceRoundTripInBothOrders) {
  for (auto [rise, fall] : {std::pair{2.0e-15, 3.0e-15}, std::pair{3.0e-15, 2.0e-15}}) {
    const fs::path file = write_file(one_cell_library(rise, fall), "round");
    const auto pins = read_pin_capacitances(file);
    ASSERT_EQ(pins.size(), 1u);
    EXPECT_NEAR(pins[0].rise, rise, 1e-21);
    EXPECT_NEAR(pins[0].fall, fall, 1e-21);

    std::ifstream in(file);
    std::stringstream text;
    text << in.rdbuf();
    EXPECT_NE(text.str().find("capacitance : 0.003;"), std::string::npos);
    fs::remove(file);
  }
}

TEST(Writer, NonPositiveCapacitanceFails) {
  std::ostringstream out;
  EXPECT_THROW(write_liberty(one_cell_library(0, 2e-15), out), std::runtime_error);
}

// ---- reader errors ---------------------------------------------------------
TEST(Reader, MissingAndGarbledFilesFail) {
  EXPECT_THROW(read_pin_capacitances(root / "tests/cases/liberty/no_such_file.lib"), std::runtime_error);

  const fs::path file = write_file(one_cell_library(2e-15, 3e-15), "garbled");
  std::ifstream in(file);
  std::stringstream text;
  text << in.rdbuf();
  in.close();
  std::string broken = text.str();
  broken.replace(broken.find("rise_capacitance : 0.002"), 24, "rise_capacitance : 0.0x2");
  std::ofstream(file) << broken;
  EXPECT_THROW(read_pin_capacitances(file), std::runtime_error);

  broken = text.str();
  broken.erase(broken.find("      fall_capacitance"), broken.find('\n', broken.find("      fall_capacitance")) - broken.find("      fall_capacitance") + 1);
  std::ofstream(file) << broken;
  EXPECT_THROW(read_pin_capacitances(file), std::runtime_error);
  fs::remove(file);
}

// ---- corners the kit does not ship -----------------------------------------
// The header comes from the kit, voltage and temperature from the corner, so
// a corner outside the shipped ones still gets a whole header.
TEST(Writer, UnshippedCornersTakeTheirOwnConditions) {
  const auto kit = characterise::load_kit(root, "sky130A");
  const auto header = read_kit_header(kit.liberty_files);
  const characterise::Corner corners[] = {{"tt_n55C_1v80", "tt", 1.80, -55, false},
                                          {"tt_150C_1v80", "tt", 1.80, 150, false},
                                          {"tt_025C_1v70", "tt", 1.70, 25, false}};
  for (const auto& corner : corners) {
    auto library = characterise::library_view(kit, corner, header, {}, {}, {});
    std::ostringstream out;
    write_liberty(library, out);
    const std::string text = out.str();
    std::ostringstream voltage, temperature;
    voltage << "    voltage : " << corner.vdd << ";";
    temperature << "    temperature : " << corner.temperature << ";";
    EXPECT_NE(text.find(voltage.str()), std::string::npos) << corner.name;
    EXPECT_NE(text.find(temperature.str()), std::string::npos) << corner.name;
    EXPECT_NE(text.find("operating_conditions (" + corner.name + ")"), std::string::npos);
    EXPECT_NE(text.find("time_unit : \"1ns\";"), std::string::npos);
    EXPECT_NE(text.find("slew_derate_from_library : 1;"), std::string::npos);
  }
}

}  // namespace
}  // namespace loadmodel::liberty

// ----------------------------------------------------------------------------
// spef_test.cpp  SPEF reader, writer and RC tree builder
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "rc/moments.h"
#include "rc/spef.h"
#include "rc/tree.h"
#include "reduce/pi.h"
#include "source_root.h"

namespace loadmodel::rc {
namespace {

namespace fs = std::filesystem;
const fs::path root     = source_root();
const fs::path bad_dir  = root / "tests/cases/bad";
const fs::path spef_dir = root / "tests/cases/spef";
const fs::path nets_dir = root / "tests/cases/nets";

std::string file_bytes(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

Tree tree_of(const fs::path& file) {
  const auto spef = read_spef(file);
  return build_tree(spef.nets.at(0), spef.delimiter, file.string());
}

// ---- small nets in text ----------------------------------------------------

std::string header_text(const std::string& capacitance_unit = "1 FF", const std::string& resistance_unit = "1 OHM") {
  return "*SPEF \"IEEE 1481-1998\"\n"
         "*DESIGN \"unit\"\n"
         "*DIVIDER /\n"
         "*DELIMITER :\n"
         "*T_UNIT 1 PS\n"
         "*C_UNIT " + capacitance_unit + "\n"
         "*R_UNIT " + resistance_unit + "\n"
         "*L_UNIT 1 HENRY\n\n";
}

const std::string two_pins = "*I driver:X O\n*I load_1:A I\n";

std::string net_text(const std::string& connections, const std::string& capacitors, const std::string& resistors,
                     const std::string& header = header_text()) {
  return header + "*D_NET route 0\n*CONN\n" + connections + "*CAP\n" + capacitors + "*RES\n" + resistors + "*END\n";
}

std::string line_net(const std::string& capacitor_value, const std::string& resistor_value) {
  return net_text(two_pins, "1 route:1 " + capacitor_value + "\n",
                  "1 driver:X route:1 " + resistor_value + "\n2 route:1 load_1:A 10\n");
}

Tree text_tree(const std::string& text) {
  const auto spef = parse_spef(text, "unit.spef");
  return build_tree(spef.nets.at(0), spef.delimiter, "unit.spef");
}

// ---- bad files -------------------------------------------------------------

enum class Stage { read, tree };

struct BadCase {
  std::string file;
  Stage stage;
  int line;                             // 0 where the error names no line
  std::vector<std::string> fragments;
};

const std::vector<BadCase> bad_cases = {
    {"loop.spef",                   Stage::tree, 31, {"resistor 4 between route:2 and route:3", "closes a loop"}},
    {"floating_node.spef",          Stage::tree, 26, {"floating node route:9", "driver:X"}},
    {"second_driver.spef",          Stage::tree, 21, {"second driver load_2:Y", "after driver:X (line 19)"}},
    {"zero_resistor.spef",          Stage::read, 28, {"non-positive resistor 2", "route:1", "route:2"}},
    {"negative_capacitor.spef",     Stage::read, 24, {"negative capacitor 3 at node route:2 (-1.5)"}},
    {"negative_capacitor_1ff.spef", Stage::read, 24, {"negative capacitor 3 at node route:2 (-1)"}},
    {"unknown_unit.spef",           Stage::read, 13, {"unknown unit 'XF'", "*C_UNIT"}},
    {"garbled_line.spef",           Stage::read, 28, {"garbled number 'low'", "2 route:1 route:2 low"}},
    {"missing_res.spef",            Stage::read, 0,  {"net route (line 17)", "missing section *RES"}},
    {"missing_conn.spef",           Stage::read, 0,  {"net route (line 17)", "missing section *CONN"}},
    {"missing_cap.spef",            Stage::read, 0,  {"net route (line 17)", "missing section *CAP"}},
    {"missing_c_unit.spef",         Stage::read, 0,  {"missing header entry *C_UNIT"}},
    {"coupling_capacitor.spef",     Stage::read, 26, {"coupling capacitor 5 between route:2 and victim:1 in net route is refused",
                                                      "route:2 victim:1 0.4", "grounded trees only",
                                                      "grounding a coupling capacitor (or dropping it) is left to the user"}},
    {"no_driver.spef",              Stage::tree, 0,  {"net route", "no driver"}},
    {"self_loop.spef",              Stage::tree, 30, {"resistor 4", "closes a loop on node route:2"}},
    {"unknown_name_map_entry.spef", Stage::read, 29, {"*12", "*NAME_MAP"}},
    {"no_end.spef",                 Stage::read, 0,  {"net route (line 17)", "missing *END"}},
    {"reduced_missing_pi.spef",     Stage::read, 20, {"net route", "missing *C2_R1_C1 before *LOADS"}},
};

class SpefBadFile : public ::testing::TestWithParam<BadCase> {};

TEST_P(SpefBadFile, IsRejectedNamingTheFault) {
  const BadCase& bad = GetParam();
  const fs::path file = bad_dir / bad.file;
  ASSERT_TRUE(fs::exists(file)) << file;

  std::string message;
  if (bad.stage == Stage::read) {
    message = error_of([&] { read_spef(file); });
  } else {
    SpefFile spef;
    ASSERT_NO_THROW(spef = read_spef(file));
    message = error_of([&] { build_tree(spef.nets.at(0), spef.delimiter, file.string()); });
  }
  ASSERT_FALSE(message.empty()) << bad.file << " was accepted";

  EXPECT_NE(message.find(file.string()), std::string::npos) << message;
  if (bad.line > 0) {
    const std::string line = bad.stage == Stage::read ? file.string() + ":" + std::to_string(bad.line) + ":"
                                                      : "(line " + std::to_string(bad.line) + ")";
    EXPECT_NE(message.find(line), std::string::npos) << "no " << line << " in: " << message;
  }
  for (const auto& fragment : bad.fragments)
    EXPECT_NE(message.find(fragment), std::string::npos) << "no '" << fragment << "' in: " << message;
}

INSTANTIATE_TEST_SUITE_P(SpefBad, SpefBadFile, ::testing::ValuesIn(bad_cases),
                         [](const ::testing::TestParamInfo<BadCase>& info) {
                           return info.param.file.substr(0, info.param.file.find('.'));
                         });

TEST(SpefBadFiles, EveryFileHasACaseAndSaysWhatItHolds) {
  std::set<std::string> named;
  for (const auto& bad : bad_cases) named.insert(bad.file);

  std::set<std::string> found;
  for (const auto& entry : fs::directory_iterator(bad_dir)) {
    if (entry.path().extension() != ".spef") continue;
    found.insert(entry.path().filename().string());
    EXPECT_EQ(file_bytes(entry.path()).rfind("// ", 0), 0u) << entry.path() << " has no leading comment";
  }
  EXPECT_EQ(found, named);
}

// ---- missing and empty input -----------------------------------------------

TEST(SpefRead, MissingFileThrows) {
  const fs::path file = bad_dir / "absent.spef";
  const std::string message = error_of([&] { read_spef(file); });
  EXPECT_NE(message.find(file.string()), std::string::npos) << message;
}

TEST(SpefRead, HeaderWithoutNetThrows) {
  const std::string message = error_of([] { parse_spef(header_text(), "unit.spef"); });
  EXPECT_NE(message.find("missing section *D_NET or *R_NET"), std::string::npos) << message;
}

TEST(SpefRead, EmptyTextThrows) {
  const std::string message = error_of([] { parse_spef("", "unit.spef"); });
  EXPECT_NE(message.find("missing header entry *SPEF"), std::string::npos) << message;
}

// ---- units and element limits ----------------------------------------------

TEST(SpefUnits, PicofaradsAndKilohmsScaleToFaradsAndOhms) {
  const std::string resistors = "1 driver:X route:1 0.0177\n2 route:1 load_1:A 1.5\n";
  const auto spef = parse_spef(net_text(two_pins, "1 route:1 0.002\n", resistors, header_text("1 PF", "1 KOHM")),
                               "unit.spef");
  const auto& net = spef.nets.at(0);
  EXPECT_DOUBLE_EQ(spef.capacitance_unit, 1e-12);
  EXPECT_DOUBLE_EQ(spef.resistance_unit,  1e3);
  EXPECT_NEAR(net.capacitors.at(0).value, 2e-15,  1e-27);
  EXPECT_NEAR(net.resistors.at(0).value,  17.7,   1e-12);
  EXPECT_NEAR(net.resistors.at(1).value,  1500.0, 1e-9);
}

TEST(SpefUnits, MultiplierScalesTheUnit) {
  const auto spef = parse_spef(net_text(two_pins, "1 route:1 1.5\n", "1 driver:X route:1 2\n2 route:1 load_1:A 3\n",
                                        header_text("10 FF", "100 OHM")),
                               "unit.spef");
  EXPECT_NEAR(spef.nets.at(0).capacitors.at(0).value, 1.5e-14, 1e-26);
  EXPECT_NEAR(spef.nets.at(0).resistors.at(0).value,  200.0,   1e-9);
}

TEST(SpefUnits, ZeroAndNegativeMultipliersThrow) {
  const auto small = parse_spef(net_text(two_pins, "", "1 driver:X load_1:A 1\n", header_text("1e-3 FF")), "unit.spef");
  EXPECT_NEAR(small.capacitance_unit, 1e-18, 1e-30);

  for (const auto& multiplier : {"0", "-1"}) {
    const std::string message = error_of([&] {
      parse_spef(net_text(two_pins, "", "", header_text(std::string(multiplier) + " FF")), "unit.spef");
    });
    EXPECT_NE(message.find("unit.spef:6: non-positive unit multiplier"), std::string::npos) << message;
  }
}

TEST(SpefUnits, UnitWordIsCaseBlind) {
  const auto spef = parse_spef(net_text(two_pins, "", "1 driver:X load_1:A 1\n", header_text("1 pf", "1 kohm")),
                               "unit.spef");
  EXPECT_DOUBLE_EQ(spef.capacitance_unit, 1e-12);
  EXPECT_DOUBLE_EQ(spef.resistance_unit,  1e3);
}

TEST(SpefLimits, SmallestPositiveElementsAreRead) {
  const auto spef = parse_spef(line_net("1e-9", "1e-9"), "unit.spef");
  EXPECT_NEAR(spef.nets.at(0).capacitors.at(0).value, 1e-24, 1e-36);
  EXPECT_NEAR(spef.nets.at(0).resistors.at(0).value,  1e-9,  1e-21);
}

// Routed flows write capacitors of 0 at pin nodes; every way of writing zero
// reads as +0 and is written back as 0.
TEST(SpefLimits, ZeroCapacitorIsRead) {
  for (const auto& zero : {"0", "0.0", "0.000", "-0", "-0.0", "+0", "0e0", "0E-3"}) {
    SpefFile spef;
    ASSERT_NO_THROW(spef = parse_spef(line_net(zero, "1"), "unit.spef")) << zero;
    const auto& capacitor = spef.nets.at(0).capacitors.at(0);
    EXPECT_EQ(capacitor.value, 0.0) << zero;
    EXPECT_FALSE(std::signbit(capacitor.value)) << zero;
    EXPECT_EQ(capacitor.node, "route:1");
    const std::string written = spef_text(spef);
    EXPECT_NE(written.find("*D_NET route 0\n"), std::string::npos) << zero << ":\n" << written;
    EXPECT_NE(written.find("*CAP\n1 route:1 0\n*RES\n"), std::string::npos) << zero << ":\n" << written;
  }
}

TEST(SpefLimits, NegativeCapacitorsThrowNamingElementAndNode) {
  // -1e-6 fF is the smallest negative value at six significant digits of the writer; -1e-300 is far below it
  for (const auto& value : {"-1", "-1.5", "-1e-6", "-0.000001", "-1e-9", "-1e-300"}) {
    const std::string message = error_of([&] { parse_spef(line_net(value, "1"), "unit.spef"); });
    const std::string expected = "unit.spef:15: negative capacitor 1 at node route:1 (" + std::string(value) + ")";
    EXPECT_NE(message.find(expected), std::string::npos) << value << ": " << message;
    EXPECT_EQ(message.find("non-positive"), std::string::npos) << value << ": " << message;
  }
}

TEST(SpefLimits, ZeroAndNegativeResistorsThrowNamingTheElement) {
  for (const auto& value : {"0", "0.0", "-0", "-1", "-1e-9"}) {
    const std::string message = error_of([&] { parse_spef(line_net("1", value), "unit.spef"); });
    EXPECT_NE(message.find("unit.spef:17: non-positive resistor 1 between driver:X and route:1"), std::string::npos)
        << value << ": " << message;
  }
}

// A coupling capacitor is refused whatever its value; grounding it is the user's call.
TEST(SpefLimits, CouplingCapacitorIsRefusedWithTheReason) {
  for (const auto& value : {"0.4", "0"}) {
    const std::string message = error_of([&] {
      parse_spef(net_text(two_pins, "1 route:1 0\n7 route:1 other:3 " + std::string(value) + "\n",
                          "1 driver:X route:1 1\n2 route:1 load_1:A 1\n"),
                 "unit.spef");
    });
    EXPECT_NE(message.find("unit.spef:16: coupling capacitor 7 between route:1 and other:3 in net route is refused"),
              std::string::npos)
        << value << ": " << message;
    EXPECT_NE(message.find("grounding a coupling capacitor (or dropping it) is left to the user"), std::string::npos)
        << message;
  }
}

TEST(SpefLimits, GarbledValuesThrowNamingTheLine) {
  for (const auto& value : {"1.5x", "nan", "inf", "0x10", "1..5", "-", "1e999"}) {
    const std::string message = error_of([&] { parse_spef(line_net(value, "1"), "unit.spef"); });
    EXPECT_NE(message.find("unit.spef:15: garbled number"), std::string::npos) << value << ": " << message;
  }
}

TEST(SpefLimits, ShortAndLongElementLinesThrow) {
  const std::string short_resistor = error_of([] {
    parse_spef(net_text(two_pins, "", "1 driver:X 5\n"), "unit.spef");
  });
  EXPECT_NE(short_resistor.find("unit.spef:16: garbled *RES entry"), std::string::npos) << short_resistor;

  const std::string long_capacitor = error_of([] {
    parse_spef(net_text(two_pins, "1 route:1 route:2 0.4 7\n", ""), "unit.spef");
  });
  EXPECT_NE(long_capacitor.find("unit.spef:15: garbled *CAP entry"), std::string::npos) << long_capacitor;
}

// ---- drivers ---------------------------------------------------------------

TEST(SpefDriver, SecondDriverIsNamedInEitherOrder) {
  const std::string resistors = "1 first:X second:Y 5\n";
  const std::string forward = error_of([&] { text_tree(net_text("*I first:X O\n*I second:Y O\n", "", resistors)); });
  const std::string reverse = error_of([&] { text_tree(net_text("*I second:Y O\n*I first:X O\n", "", resistors)); });
  EXPECT_NE(forward.find("second driver second:Y (line 13), after first:X (line 12)"), std::string::npos) << forward;
  EXPECT_NE(reverse.find("second driver first:X (line 13), after second:Y (line 12)"), std::string::npos) << reverse;
}

TEST(SpefDriver, InputPortAndBidirectionalPinDrive) {
  const std::string port = error_of([] { text_tree(net_text("*P in I\n*I u1:X O\n", "", "1 in u1:X 5\n")); });
  EXPECT_NE(port.find("second driver u1:X"), std::string::npos) << port;

  const Tree tree = text_tree(net_text("*I u1:A I\n*I u2:Y B\n*P out O\n", "", "1 u2:Y u1:A 5\n2 u2:Y out 7\n"));
  EXPECT_EQ(tree.driver.instance, "u2");
  EXPECT_EQ(tree.driver.pin,      "Y");
  ASSERT_EQ(tree.loads.size(), 2u);
  EXPECT_EQ(tree.loads[1].instance, "");
  EXPECT_EQ(tree.loads[1].pin,      "out");
}

// ---- topology --------------------------------------------------------------

TEST(SpefTree, ParallelResistorsCloseALoop) {
  const std::string message = error_of([] {
    text_tree(net_text(two_pins, "", "1 driver:X load_1:A 5\n2 load_1:A driver:X 7\n"));
  });
  EXPECT_NE(message.find("resistor 2 between load_1:A and driver:X closes a loop (line 17)"), std::string::npos)
      << message;
}

TEST(SpefTree, LoopNamesTheResistorByItsFileId) {
  const std::string resistors = "10 driver:X route:1 1\n20 route:1 route:2 1\n30 route:1 route:3 1\n"
                                "40 route:2 route:3 1\n50 route:3 load_1:A 1\n";
  const std::string loop = error_of([&] { text_tree(net_text(two_pins, "", resistors)); });
  EXPECT_NE(loop.find("resistor 40 between route:2 and route:3"), std::string::npos) << loop;

  const std::string self = error_of([&] { text_tree(net_text(two_pins, "", resistors + "60 route:2 route:2 1\n")); });
  EXPECT_NE(self.find("resistor 60 closes a loop on node route:2"), std::string::npos) << self;
}

TEST(SpefTree, RepeatedElementIdsThrow) {
  const std::string resistor = error_of([] {
    parse_spef(net_text(two_pins, "", "1 driver:X route:1 1\n1 route:1 load_1:A 1\n"), "unit.spef");
  });
  EXPECT_NE(resistor.find("unit.spef:17: second *RES element 1 (the first is on line 16)"), std::string::npos) << resistor;

  const std::string capacitor = error_of([] {
    parse_spef(net_text(two_pins, "7 route:1 1\n7 load_1:A 1\n", "1 driver:X route:1 1\n2 route:1 load_1:A 1\n"),
               "unit.spef");
  });
  EXPECT_NE(capacitor.find("unit.spef:16: second *CAP element 7 (the first is on line 15)"), std::string::npos) << capacitor;

  // ids restart in every net
  const std::string two_nets = net_text(two_pins, "1 route:1 1\n", "1 driver:X route:1 1\n2 route:1 load_1:A 1\n") +
                               "*D_NET other 0\n*CONN\n*I driver_2:X O\n*I load_2:A I\n*CAP\n1 other:1 1\n"
                               "*RES\n1 driver_2:X other:1 1\n2 other:1 load_2:A 1\n*END\n";
  EXPECT_EQ(parse_spef(two_nets, "unit.spef").nets.size(), 2u);
}

TEST(SpefTree, RepeatedNetNameThrows) {
  const std::string net = net_text(two_pins, "1 route:1 1\n", "1 driver:X route:1 1\n2 route:1 load_1:A 1\n");
  const std::string body = net.substr(header_text().size());
  const std::string message = error_of([&] { parse_spef(net + body, "unit.spef"); });
  EXPECT_NE(message.find("second *D_NET route (the first is on line 10)"), std::string::npos) << message;
}

TEST(SpefTree, RepeatedConnectionThrows) {
  const std::string message = error_of([] {
    text_tree(net_text(two_pins + "*I load_1:A I\n", "", "1 driver:X load_1:A 5\n"));
  });
  EXPECT_NE(message.find("second *CONN entry for load_1:A (line 14)"), std::string::npos) << message;
}

TEST(SpefTree, UnreachedLoadPinIsFloating) {
  const std::string message = error_of([] { text_tree(net_text(two_pins, "1 driver:X 1\n", "")); });
  EXPECT_NE(message.find("floating node load_1:A (line 13)"), std::string::npos) << message;
}

TEST(SpefTree, FloatingIslandIsNamedNotLooped) {
  const std::string message = error_of([] {
    text_tree(net_text(two_pins, "",
                       "1 driver:X load_1:A 5\n2 route:7 route:8 1\n3 route:8 route:9 1\n4 route:9 route:7 1\n"));
  });
  EXPECT_NE(message.find("floating node route:7 (line 17)"), std::string::npos) << message;
}

TEST(SpefTree, CapacitorsAddUpAtTheirNode) {
  const Tree tree = text_tree(net_text(two_pins, "1 load_1:A 1\n2 load_1:A 2.5\n", "1 driver:X load_1:A 5\n"));
  ASSERT_EQ(tree.nodes.size(), 2u);
  EXPECT_NEAR(tree.nodes[1].capacitance, 3.5e-15, 1e-27);
  EXPECT_EQ(tree.nodes[0].capacitance, 0.0);
}

// ---- capacitors of zero ----------------------------------------------------

const std::vector<std::string> zero_capacitor_pins = {"u_drv:X", "u_inv_a:A", "u_inv_b:A", "u_nand:B"};

TEST(SpefZeroCapacitor, RoutedNetReadsWithZeroAtThePins) {
  const auto spef = read_spef(spef_dir / "zero_capacitor.spef");
  ASSERT_EQ(spef.nets.size(), 1u);
  const auto& net = spef.nets[0];
  ASSERT_EQ(net.capacitors.size(), 8u);
  std::vector<std::string> zero_nodes;
  for (const auto& capacitor : net.capacitors) {
    EXPECT_GE(capacitor.value, 0.0) << capacitor.node;
    if (capacitor.value == 0) zero_nodes.push_back(capacitor.node);
  }
  EXPECT_EQ(zero_nodes, zero_capacitor_pins);
  // the positive ones: 1.25 + 1.25 + 1.5 + 0.75 fF
  EXPECT_NEAR(net.total_capacitance(), 4.75e-15, 1e-27);
}

TEST(SpefZeroCapacitor, TreeBuildsWithZeroAtThePinNodes) {
  const Tree tree = tree_of(spef_dir / "zero_capacitor.spef");
  ASSERT_EQ(tree.nodes.size(), 8u);
  EXPECT_EQ(tree.driver.instance, "u_drv");
  ASSERT_EQ(tree.loads.size(), 3u);
  for (const auto& node : tree.nodes) {
    SCOPED_TRACE(node.name);
    const bool pin = std::find(zero_capacitor_pins.begin(), zero_capacitor_pins.end(), node.name) !=
                     zero_capacitor_pins.end();
    if (pin) EXPECT_EQ(node.capacitance, 0.0);
    else EXPECT_GT(node.capacitance, 0.0);
  }
  for (const auto& load : tree.loads) EXPECT_EQ(tree.nodes.at(load.node).capacitance, 0.0) << load.instance;
  EXPECT_NEAR(tree.total_capacitance(), 4.75e-15, 1e-27);
  EXPECT_NEAR(tree.total_resistance(), 101.0, 1e-12);
}

TEST(SpefZeroCapacitor, MomentsAreFiniteWithAndWithoutPinCapacitance) {
  const Tree tree = tree_of(spef_dir / "zero_capacitor.spef");
  for (const auto& pins : {std::vector<double>{2.4e-15, 2.4e-15, 2.3e-15}, std::vector<double>{0.0, 0.0, 0.0}}) {
    SCOPED_TRACE(pins.front());
    const Moments m = compute_moments(tree, pins);
    double total = tree.total_capacitance();
    for (double pin : pins) total += pin;
    EXPECT_NEAR(m.y1, total, 1e-27);
    EXPECT_TRUE(std::isfinite(m.y2) && m.y2 < 0) << m.y2;
    EXPECT_TRUE(std::isfinite(m.y3) && m.y3 > 0) << m.y3;
    ASSERT_EQ(m.loads.size(), 3u);
    for (const auto& load : m.loads) {
      EXPECT_TRUE(std::isfinite(load.m1) && load.m1 < 0) << load.m1;
      EXPECT_TRUE(std::isfinite(load.m2) && load.m2 > 0) << load.m2;
      EXPECT_TRUE(std::isfinite(load.m3) && load.m3 < 0) << load.m3;
    }
    EXPECT_TRUE(reduce::fit_pi(m).accepted) << reduce::fit_pi(m).reason;
  }
}

TEST(SpefZeroCapacitor, RoundTripsWritingZero) {
  const auto spef = read_spef(spef_dir / "zero_capacitor.spef");
  const std::string written = spef_text(spef);
  EXPECT_NE(written.find("*D_NET n42 4.75\n"), std::string::npos) << written;
  EXPECT_NE(written.find("*CAP\n1 u_drv:X 0\n"), std::string::npos) << written;
  EXPECT_NE(written.find("\n6 u_inv_b:A 0\n"), std::string::npos) << written;
  EXPECT_EQ(spef_text(parse_spef(written, "written.spef")), written);
}

// Floating is a matter of connection: a node with only a capacitor of 0 is still floating.
TEST(SpefZeroCapacitor, ZeroAtAnUnconnectedNodeIsStillFloating) {
  const std::string message = error_of([] {
    text_tree(net_text(two_pins, "1 load_1:A 0\n2 route:9 0\n", "1 driver:X load_1:A 5\n"));
  });
  EXPECT_NE(message.find("floating node route:9 (line 16) is not connected to the driver driver:X"), std::string::npos)
      << message;
}

// A net with no capacitance anywhere gives moments of exactly zero, not NaN; the pi fit refuses it by name.
TEST(SpefZeroCapacitor, NetWithoutCapacitanceGivesZeroMoments) {
  const Tree tree = text_tree(net_text(two_pins, "1 driver:X 0\n2 route:1 0\n3 load_1:A 0\n",
                                       "1 driver:X route:1 10\n2 route:1 load_1:A 10\n"));
  const Moments m = compute_moments(tree, {0.0});
  EXPECT_EQ(m.y1, 0.0);
  EXPECT_EQ(m.y2, 0.0);
  EXPECT_EQ(m.y3, 0.0);
  ASSERT_EQ(m.loads.size(), 1u);
  EXPECT_EQ(m.loads[0].m1, 0.0);
  const auto pi = reduce::fit_pi(m);
  EXPECT_FALSE(pi.accepted);
  EXPECT_NE(pi.reason.find("y2 is not negative"), std::string::npos) << pi.reason;
}

// ---- committed nets --------------------------------------------------------

std::vector<fs::path> committed_nets() {
  std::vector<fs::path> files;
  for (const auto& entry : fs::recursive_directory_iterator(nets_dir))
    if (entry.is_regular_file() && entry.path().extension() == ".spef") files.push_back(entry.path());
  std::sort(files.begin(), files.end());
  return files;
}

TEST(SpefCommitted, EveryNetRoundTripsExactly) {
  const auto files = committed_nets();
  const auto generated = std::count_if(files.begin(), files.end(), [](const fs::path& file) {
    const auto set = file.parent_path().parent_path().filename();
    return set == "tuning" || set == "unseen";
  });
  ASSERT_EQ(generated, 48);
  for (const auto& file : files) EXPECT_EQ(spef_text(read_spef(file)), file_bytes(file)) << file;
}

TEST(SpefCommitted, EveryTreeReachesEveryLoadParentsFirst) {
  for (const auto& file : committed_nets()) {
    SCOPED_TRACE(file.string());
    const auto spef = read_spef(file);
    ASSERT_EQ(spef.nets.size(), 1u);
    const auto& net = spef.nets[0];
    Tree tree;
    ASSERT_NO_THROW(tree = build_tree(net, spef.delimiter, file.string()));

    ASSERT_FALSE(tree.nodes.empty());
    EXPECT_EQ(tree.nodes[0].parent, -1);
    for (std::size_t i = 1; i < tree.nodes.size(); ++i) {
      EXPECT_GE(tree.nodes[i].parent, 0) << tree.nodes[i].name;
      EXPECT_LT(tree.nodes[i].parent, static_cast<int>(i)) << tree.nodes[i].name;
    }

    // one branch per resistor
    EXPECT_EQ(tree.nodes.size(), net.resistors.size() + 1);
    EXPECT_NEAR(tree.total_resistance(),  net.total_resistance(),  1e-9 * net.total_resistance());
    EXPECT_NEAR(tree.total_capacitance(), net.total_capacitance(), 1e-9 * net.total_capacitance());

    ASSERT_EQ(tree.loads.size(), net.connections.size() - 1);
    for (const auto& load : tree.loads) {
      ASSERT_GE(load.node, 1);
      ASSERT_LT(load.node, static_cast<int>(tree.nodes.size()));
      EXPECT_EQ(tree.nodes[load.node].name, load.instance.empty() ? load.pin : load.instance + spef.delimiter + load.pin);
      int at = load.node;
      for (std::size_t steps = 0; at > 0 && steps < tree.nodes.size(); ++steps) at = tree.nodes[at].parent;
      EXPECT_EQ(at, 0) << load.instance << " does not reach the driver";
    }
  }
}

// ---- reduced nets ----------------------------------------------------------

// Header lines 1 to 9, then the net from line 10.
std::string reduced_text(const std::string& pi = "*C2_R1_C1 1.5 250 40\n",
                         const std::string& loads = "*RC load_1:A 10.75 *Q 1 ( -0.0930233 0 ) *K 1 ( 0.0930233 0 )\n",
                         const std::string& header = header_text()) {
  return header + "*R_NET route 41.5\n*DRIVER driver:X\n*CELL sky130_fd_sc_hd__buf_8\n" + pi + "*LOADS\n" + loads +
         "*END\n";
}

ReducedNet reduced_of(const std::string& text) {
  const auto spef = parse_spef(text, "unit.spef");
  EXPECT_TRUE(spef.nets.empty());
  return spef.reduced_nets.at(0);
}

TEST(SpefReduced, FieldsAndUnits) {
  const auto net = reduced_of(reduced_text());
  EXPECT_EQ(net.name, "route");
  EXPECT_EQ(net.line, 10);
  EXPECT_NEAR(net.total_capacitance, 41.5e-15, 1e-27);
  EXPECT_EQ(net.driver, "driver:X");
  EXPECT_EQ(net.cell, "sky130_fd_sc_hd__buf_8");
  EXPECT_NEAR(net.c1, 1.5e-15, 1e-27);
  EXPECT_NEAR(net.r, 250, 1e-12);
  EXPECT_NEAR(net.c2, 40e-15, 1e-27);
  ASSERT_EQ(net.loads.size(), 1u);
  const auto& load = net.loads[0];
  EXPECT_EQ(load.pin, "load_1:A");
  EXPECT_EQ(load.line, 15);
  EXPECT_NEAR(load.elmore, 10.75e-12, 1e-24);
  ASSERT_EQ(load.poles.size(), 1u);
  ASSERT_EQ(load.residues.size(), 1u);
  EXPECT_NEAR(load.poles[0].real(), -0.0930233e12, 1);
  EXPECT_EQ(load.poles[0].imag(), 0.0);
  EXPECT_NEAR(load.residues[0].real(), 0.0930233e12, 1);
}

// The file's first *C2_R1_C1 slot is the capacitance at the driver.
TEST(SpefReduced, NearCapacitanceIsWrittenFirst) {
  SpefFile spef;
  spef.design = "unit";
  ReducedNet net;
  net.name = "route";
  net.total_capacitance = 12e-15;
  net.driver = "driver:X";
  net.cell = "sky130_fd_sc_hd__buf_8";
  net.c1 = 3e-15;
  net.r = 100;
  net.c2 = 9e-15;
  net.loads.push_back({"load_1:A", 0.9e-12, {}, {}, 0});
  spef.reduced_nets.push_back(net);
  const std::string text = spef_text(spef);
  EXPECT_NE(text.find("\n*R_NET route 12\n*DRIVER driver:X\n*CELL sky130_fd_sc_hd__buf_8\n*C2_R1_C1 3 100 9\n"
                      "*LOADS\n*RC load_1:A 0.9\n*END\n"),
            std::string::npos)
      << text;
  const auto back = parse_spef(text, "unit.spef").reduced_nets.at(0);
  EXPECT_NEAR(back.c1, 3e-15, 1e-27);
  EXPECT_NEAR(back.c2, 9e-15, 1e-27);
  EXPECT_TRUE(back.loads.at(0).poles.empty());
}

// Poles and residues are written per time unit of the file.
TEST(SpefReduced, ComplexValuesRoundTripInTheFileUnits) {
  const std::string header = header_text();
  std::string nanoseconds = header;
  nanoseconds.replace(nanoseconds.find("*T_UNIT 1 PS"), 12, "*T_UNIT 1 NS");
  const std::string loads = "*RC load_1:A 0.02 *Q 2 ( -0.25 0.125 ) ( -0.25 -0.125 ) *K 2 ( 0.5 -1.5 ) ( 0.5 1.5 )\n"
                            "*RC load_2:B 0.01 *Q 1 -300 *K 1 300\n"
                            "*RC load_3:A 0.005\n";
  const auto spef = parse_spef(reduced_text("*C2_R1_C1 0 250 40\n", loads, nanoseconds), "unit.spef");
  const auto& net = spef.reduced_nets.at(0);
  ASSERT_EQ(net.loads.size(), 3u);
  EXPECT_EQ(net.c1, 0.0);
  EXPECT_NEAR(net.loads[0].elmore, 20e-12, 1e-24);
  EXPECT_NEAR(net.loads[0].poles[1].real(), -0.25e9, 1e-3);
  EXPECT_NEAR(net.loads[0].poles[1].imag(), -0.125e9, 1e-3);
  EXPECT_NEAR(net.loads[0].residues[0].imag(), -1.5e9, 1e-3);
  EXPECT_NEAR(net.loads[1].poles[0].real(), -300e9, 1);
  EXPECT_EQ(net.loads[1].poles[0].imag(), 0.0);
  EXPECT_TRUE(net.loads[2].poles.empty());

  const std::string written = spef_text(spef);
  EXPECT_NE(written.find("*RC load_1:A 0.02 *Q 2 ( -0.25 0.125 ) ( -0.25 -0.125 ) *K 2 ( 0.5 -1.5 ) ( 0.5 1.5 )\n"
                         "*RC load_2:B 0.01 *Q 1 ( -300 0 ) *K 1 ( 300 0 )\n*RC load_3:A 0.005\n"),
            std::string::npos)
      << written;
  EXPECT_EQ(spef_text(parse_spef(written, "unit.spef")), written);
}

TEST(SpefReduced, DetailedAndReducedNetsShareAFile) {
  const std::string detailed = net_text(two_pins, "1 route:1 1\n", "1 driver:X route:1 1\n2 route:1 load_1:A 1\n");
  const std::string reduced = reduced_text();
  std::string other = reduced.substr(header_text().size());
  other.replace(other.find("route"), 5, "other");
  const auto spef = parse_spef(detailed + other, "unit.spef");
  EXPECT_EQ(spef.nets.size(), 1u);
  EXPECT_EQ(spef.reduced_nets.size(), 1u);
  EXPECT_EQ(spef_text(parse_spef(spef_text(spef), "unit.spef")), spef_text(spef));

  const std::string repeated = error_of([&] { parse_spef(detailed + reduced.substr(header_text().size()), "unit.spef"); });
  EXPECT_NE(repeated.find("unit.spef:20: second *R_NET route (the first, a *D_NET, is on line 10)"), std::string::npos)
      << repeated;
}

// A reduced net gives no RC tree, and asking for one names it.
TEST(SpefReduced, TreeOfAReducedNetIsRefusedByName) {
  const auto spef = read_spef(root / "tests/cases/sta/reduced_far_heavy.spef");
  ASSERT_TRUE(spef.nets.empty());
  const std::string message = error_of([&] { spef.net("route"); });
  EXPECT_NE(message.find("net route of design far_heavy_1 is a reduced net (*R_NET, line 26)"), std::string::npos)
      << message;
  EXPECT_EQ(spef.reduced_net("route").cell, "sky130_fd_sc_hd__buf_8");
  EXPECT_NE(error_of([&] { spef.reduced_net("other"); }).find("no reduced net other"), std::string::npos);
}

TEST(SpefReduced, GarbledOrMissingPartsThrowNamingTheLine) {
  const std::string rc = "*RC load_1:A 10\n";
  const std::string header = header_text();
  const auto net = [&](const std::string& body) { return header + "*R_NET route 41.5\n" + body; };
  const std::vector<std::pair<std::string, std::string>> cases = {
      {net("*CELL c\n*C2_R1_C1 1 2 3\n*LOADS\n" + rc + "*END\n"), "unit.spef:11: net route: missing *DRIVER before *CELL"},
      {net("*DRIVER driver:X\n*C2_R1_C1 1 2 3\n*LOADS\n" + rc + "*END\n"), "unit.spef:12: net route: missing *CELL"},
      {net("*DRIVER driver:X\n*CELL c\n*C2_R1_C1 1 2 3\n" + rc + "*END\n"), "unit.spef:14: net route: missing *LOADS before *RC"},
      {net("*DRIVER driver:X\n*CELL c\n*C2_R1_C1 1 2 3\n*END\n"), "net route (line 10): missing *LOADS"},
      {net("*DRIVER driver:X\n*CELL c\n*C2_R1_C1 1 2 3\n*LOADS\n*END\n"), "net route (line 10): *LOADS holds no *RC entry"},
      {net("*DRIVER driver:X\n*CELL c\n*C2_R1_C1 1 2 3\n*LOADS\n" + rc), "net route (line 10): missing *END"},
      {net("*DRIVER driver:X\n*DRIVER driver:Y\n"), "unit.spef:12: second *DRIVER in net route"},
      {net("*DRIVER driver:X extra\n"), "unit.spef:11: garbled *DRIVER line"},
      {net("*DRIVER driver:X\n*CELL c\n*C2_R1_C1 1 2\n"), "unit.spef:13: garbled *C2_R1_C1 line"},
      {net("*DRIVER driver:X\n*CELL c\n*C2_R1_C1 -1e-9 2 3\n"), "unit.spef:13: negative near capacitance -1e-9"},
      {net("*DRIVER driver:X\n*CELL c\n*C2_R1_C1 1 0 3\n"), "unit.spef:13: non-positive pi resistance 0"},
      {net("*DRIVER driver:X\n*CELL c\n*C2_R1_C1 1 2 0\n"), "unit.spef:13: non-positive far capacitance 0"},
      {net("*DRIVER driver:X\n*CELL c\n*C2_R1_C1 1 2x 3\n"), "unit.spef:13: garbled number '2x'"},
      {header + "*R_NET route 0\n", "unit.spef:10: non-positive total capacitance"},
      {header + "*R_NET route\n", "unit.spef:10: garbled *R_NET line"},
  };
  for (const auto& [text, expected] : cases) {
    const std::string message = error_of([&] { parse_spef(text, "unit.spef"); });
    EXPECT_NE(message.find(expected), std::string::npos) << "expected '" << expected << "' in: " << message;
  }
}

TEST(SpefReduced, GarbledLoadEntriesThrowNamingTheLine) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"*RC load_1:A\n", "unit.spef:15: garbled *RC entry"},
      {"*RC load_1:A -1\n", "unit.spef:15: negative Elmore delay -1 at load_1:A"},
      {"*RC load_1:A 10 *Q 2 -1 *K 2 1 1\n", "unit.spef:15: *Q 2 lists 1 values"},
      {"*RC load_1:A 10 *Q 1 -1 *K 2 1\n", "unit.spef:15: *K 2 lists 1 values"},
      {"*RC load_1:A 10 *Q 1 -1 *K 1 1 2\n", "unit.spef:15: garbled *RC entry"},
      {"*RC load_1:A 10 *Q 2 -1 -2 *K 1 1\n", "unit.spef:15: *RC entry for load_1:A gives 2 poles and 1 residues"},
      {"*RC load_1:A 10 *Q 1 -1\n", "unit.spef:15: garbled *RC entry"},
      {"*RC load_1:A 10 *K 1 1\n", "unit.spef:15: garbled *RC entry"},
      {"*RC load_1:A 10 *Q 0 *K 0\n", "unit.spef:15: *RC entry with *Q 0"},
      {"*RC load_1:A 10 *Q 1 ( -1 ) *K 1 1\n", "unit.spef:15: garbled complex value"},
      {"*RC load_1:A 10 *Q 1 ( -1 0 *K 1 1\n", "unit.spef:15: garbled complex value"},
      {"*RC load_1:A 10 *Q 1 ( -1 nan ) *K 1 1\n", "unit.spef:15: garbled number 'nan'"},
      {"*RC load_1:A 10 *Q 1 0 *K 1 1\n", "unit.spef:15: pole ( 0 0 ) of load_1:A is not in the left half plane"},
      {"*RC load_1:A 10 *Q 1 ( 1e-3 -2 ) *K 1 1\n", "is not in the left half plane"},
      {"*RC load_1:A 10\n*RC load_1:A 11\n", "unit.spef:16: second *RC entry for load_1:A (the first is on line 15)"},
      {"*RC load_1:A 10\n*C2_R1_C1 1 2 3\n", "unit.spef:16: second *C2_R1_C1 in net route"},
      {"*RC load_1:A 10\n*D_NET other 1\n", "unit.spef:16: net route has no *END before this line"},
      {"*RC load_1:A 10\n1 route:1 4\n", "unit.spef:16: garbled line '1 route:1 4'"},
  };
  for (const auto& [loads, expected] : cases) {
    const std::string message = error_of([&] { parse_spef(reduced_text("*C2_R1_C1 1 2 3\n", loads), "unit.spef"); });
    EXPECT_NE(message.find(expected), std::string::npos) << loads << "expected '" << expected << "' in: " << message;
  }
}

TEST(SpefReduced, ParenthesesMayTouchTheNumbers) {
  const auto net = reduced_of(reduced_text("*C2_R1_C1 1 2 3\n", "*RC load_1:A 10 *Q 1 (-0.5 0.25) *K 1 (0.5 0)\n"));
  EXPECT_NEAR(net.loads.at(0).poles.at(0).imag(), 0.25e12, 1e-3);
}

TEST(SpefReduced, NameMapResolvesReducedNames) {
  std::string header = header_text();
  header += "*NAME_MAP\n*1 route\n*2 driver\n*3 load_1\n\n";
  const std::string text = header + "*R_NET *1 41.5\n*DRIVER *2:X\n*CELL sky130_fd_sc_hd__buf_8\n"
                                    "*C2_R1_C1 1 2 3\n*LOADS\n*RC *3:A 10\n*END\n";
  const auto net = reduced_of(text);
  EXPECT_EQ(net.name, "route");
  EXPECT_EQ(net.driver, "driver:X");
  EXPECT_EQ(net.loads.at(0).pin, "load_1:A");
}

TEST(SpefReduced, WriterRefusesAnIncompleteNet) {
  SpefFile spef;
  ReducedNet net;
  net.name = "route";
  net.driver = "driver:X";
  net.cell = "cell";
  spef.reduced_nets.push_back(net);
  EXPECT_NE(error_of([&] { spef_text(spef); }).find("reduced net route lacks"), std::string::npos);

  spef.reduced_nets[0].loads.push_back({"load_1:A", 1e-12, {{-1e9, 0}}, {}, 0});
  EXPECT_NE(error_of([&] { spef_text(spef); }).find("has 1 poles and 0 residues"), std::string::npos);
}

// ---- name map --------------------------------------------------------------

TEST(SpefNameMap, GivesTheSameTreeAsPlainNames) {
  const Tree mapped = tree_of(spef_dir / "name_map.spef");
  const Tree plain  = tree_of(spef_dir / "plain.spef");

  EXPECT_EQ(mapped.net, "out_bus");
  EXPECT_EQ(mapped.net, plain.net);
  ASSERT_EQ(mapped.nodes.size(), 7u);
  ASSERT_EQ(mapped.nodes.size(), plain.nodes.size());
  for (std::size_t i = 0; i < plain.nodes.size(); ++i) {
    SCOPED_TRACE(plain.nodes[i].name);
    EXPECT_EQ(mapped.nodes[i].name,   plain.nodes[i].name);
    EXPECT_EQ(mapped.nodes[i].parent, plain.nodes[i].parent);
    EXPECT_LT(plain.nodes[i].parent,  static_cast<int>(i));
    EXPECT_DOUBLE_EQ(mapped.nodes[i].resistance,  plain.nodes[i].resistance);
    EXPECT_DOUBLE_EQ(mapped.nodes[i].capacitance, plain.nodes[i].capacitance);
  }

  auto same_pin = [](const TreePin& a, const TreePin& b) {
    EXPECT_EQ(a.instance, b.instance);
    EXPECT_EQ(a.pin,      b.pin);
    EXPECT_EQ(a.cell,     b.cell);
    EXPECT_EQ(a.node,     b.node);
  };
  EXPECT_EQ(plain.driver.instance, "u_drive");
  same_pin(mapped.driver, plain.driver);
  ASSERT_EQ(mapped.loads.size(), 3u);
  ASSERT_EQ(mapped.loads.size(), plain.loads.size());
  for (std::size_t i = 0; i < plain.loads.size(); ++i) same_pin(mapped.loads[i], plain.loads[i]);
  EXPECT_EQ(mapped.loads[1].cell, "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(mapped.loads[2].pin,  "out_port");
}

TEST(SpefNameMap, RewritesAsThePlainFile) {
  auto mapped = read_spef(spef_dir / "name_map.spef");
  const auto plain = read_spef(spef_dir / "plain.spef");
  mapped.comments = plain.comments;
  EXPECT_EQ(spef_text(mapped), file_bytes(spef_dir / "plain.spef"));
}

TEST(SpefNameMap, IndexInsideANameIsLeftAlone) {
  const auto spef = parse_spef(header_text() + "*NAME_MAP\n*1 route\n\n" +
                                   "*D_NET *1 0\n*CONN\n*I a*1:X O\n*I *1:A I\n*CAP\n*RES\n1 a*1:X *1:A 5\n*END\n",
                               "unit.spef");
  EXPECT_EQ(spef.nets.at(0).name, "route");
  EXPECT_EQ(spef.nets.at(0).connections.at(0).name, "a*1:X");
  EXPECT_EQ(spef.nets.at(0).connections.at(1).name, "route:A");
}

TEST(SpefNameMap, SecondEntryForAnIndexThrows) {
  const std::string message = error_of([] {
    parse_spef(header_text() + "*NAME_MAP\n*1 route\n*1 other\n\n" + "*D_NET *1 0\n*CONN\n" + two_pins +
                   "*CAP\n*RES\n1 driver:X load_1:A 5\n*END\n",
               "unit.spef");
  });
  EXPECT_NE(message.find("unit.spef:12: second *NAME_MAP entry *1"), std::string::npos) << message;
}

}  // namespace
}  // namespace loadmodel::rc

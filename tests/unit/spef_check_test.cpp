// ----------------------------------------------------------------------------
// spef_check_test.cpp  OpenSTA reading of generated nets
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

#include "rc/spef.h"
#include "sta/spef_check.h"
#include "source_root.h"

namespace loadmodel::sta {
namespace {

namespace fs = std::filesystem;

const fs::path source = source_root();
const fs::path script = source / "sta/read_net.tcl";
const fs::path sky130_liberty = source / "liberty/sky130A/tt_025C_1v80.lib";
const fs::path sg13g2_liberty = source / "liberty/ihp-sg13g2/typ_1p20V_25C.lib";
const fs::path logs = fs::temp_directory_path() / ("loadmodel-sta-logs-" + std::to_string(getpid()));

const std::string totals_line = "// Totals: length 100 um, resistance 50.000 ohm, capacitance 100.0000 fF\n";

std::string spef_text(const std::string& comments) {
  return comments +
         "*SPEF \"IEEE 1481-1998\"\n"
         "*DESIGN \"uniform_line_1\"\n"
         "*DATE \"not recorded\"\n"
         "*VENDOR \"loadmodel-bench\"\n"
         "*PROGRAM \"loadmodel nets\"\n"
         "*VERSION \"1\"\n"
         "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
         "*DIVIDER /\n"
         "*DELIMITER :\n"
         "*BUS_DELIMITER [ ]\n"
         "*T_UNIT 1 PS\n"
         "*C_UNIT 1 FF\n"
         "*R_UNIT 1 OHM\n"
         "*L_UNIT 1 HENRY\n"
         "\n"
         "*D_NET route 100\n"
         "*CONN\n"
         "*I driver:X O *D sky130_fd_sc_hd__buf_8\n"
         "*I load_1:A I *D sky130_fd_sc_hd__inv_1\n"
         "*CAP\n"
         "1 driver:X 50\n"
         "2 load_1:A 50\n"
         "*RES\n"
         "1 driver:X load_1:A 50\n"
         "*END\n";
}

rc::SpefFile spef(const std::string& comments = totals_line) {
  return rc::parse_spef(spef_text(comments), "unit.spef");
}

// Output of sta/read_net.tcl as OpenSTA 3.1.0 prints it.
std::string report(const std::string& wire = "100.000000-100.000001",
                   const std::string& unannotated = "Found 2 unannotated drivers.\n in\n load_1/Y\n",
                   const std::string& partial = "Found 0 partially unannotated drivers.\n") {
  return unannotated + partial +
         "Net route\n"
         " Pin capacitance: 1.573840-1.718900\n"
         " Wire capacitance: " + wire + "\n"
         " Total capacitance: 101.573837-101.718903\n"
         " Number of drivers: 1\n"
         " Number of loads: 1\n"
         " Number of pins: 2\n"
         "\n"
         "Driver pins\n"
         " driver/X output (sky130_fd_sc_hd__buf_8)\n"
         "\n"
         "Load pins\n"
         " load_1/A input (sky130_fd_sc_hd__inv_1) 1.573840-1.718900\n";
}

bool holds(const SpefCheck& check, const std::string& text) { return check.reason().find(text) != std::string::npos; }

// ---- judge -----------------------------------------------------------------

TEST(SpefReport, CleanReportPasses) {
  const auto check = judge_spef_report(report(), spef());
  EXPECT_TRUE(check.passed()) << check.reason();
  EXPECT_DOUBLE_EQ(check.wire, 100.000001e-15);
  EXPECT_DOUBLE_EQ(check.totals, 100e-15);
  EXPECT_EQ(check.warnings, 0);
}

// The driver comes from the tree builder, which takes direction B as driving.
TEST(SpefReport, BidirectionalDriverIsFound) {
  std::string text = spef_text(totals_line);
  const std::string output = " O *D sky130_fd_sc_hd__buf_8";
  text.replace(text.find(output), output.size(), " B *D sky130_fd_sc_hd__buf_8");
  const auto bidirectional = rc::parse_spef(text, "unit.spef");
  EXPECT_TRUE(judge_spef_report(report(), bidirectional).passed());

  const auto check =
      judge_spef_report(report("100.000000-100.000001", "Found 2 unannotated drivers.\n in\n driver/X\n"), bidirectional);
  EXPECT_FALSE(check.passed());
  EXPECT_NE(check.reason().find("driver driver/X is unannotated"), std::string::npos) << check.reason();
}

TEST(SpefReport, SingleValuePasses) {
  const auto check = judge_spef_report(report("100.000000"), spef());
  EXPECT_TRUE(check.passed()) << check.reason();
  EXPECT_DOUBLE_EQ(check.wire, 100e-15);
}

TEST(SpefReport, WarningLineFails) {
  const auto check = judge_spef_report("Warning 345: unit.lib line 12, capacitance units mismatch.\n" + report(), spef());
  EXPECT_FALSE(check.passed());
  EXPECT_EQ(check.warnings, 1);
  EXPECT_TRUE(holds(check, "Warning 345")) << check.reason();
}

TEST(SpefReport, ErrorLineFails) {
  const auto check = judge_spef_report(report() + "Error: read_net.tcl, 20 unknown command.\n", spef());
  EXPECT_FALSE(check.passed());
  EXPECT_EQ(check.warnings, 1);
}

// ---- wire capacitance against the Totals line ------------------------------

TEST(SpefReport, JustOverLimitAboveFails) {
  const auto check = judge_spef_report(report("100.010100-100.010100"), spef());
  EXPECT_FALSE(check.passed());
  EXPECT_NEAR(check.relative, 1.01e-4, 1e-9);
  EXPECT_TRUE(holds(check, "differ by +1.01e-04")) << check.reason();
}

TEST(SpefReport, JustUnderLimitAbovePasses) {
  const auto check = judge_spef_report(report("100.009900-100.009900"), spef());
  EXPECT_TRUE(check.passed()) << check.reason();
  EXPECT_NEAR(check.relative, 0.99e-4, 1e-9);
}

TEST(SpefReport, JustOverLimitBelowFails) {
  const auto check = judge_spef_report(report("99.989900-99.989900"), spef());
  EXPECT_FALSE(check.passed());
  EXPECT_NEAR(check.relative, -1.01e-4, 1e-9);
}

TEST(SpefReport, JustUnderLimitBelowPasses) {
  const auto check = judge_spef_report(report("99.990100-99.990100"), spef());
  EXPECT_TRUE(check.passed()) << check.reason();
  EXPECT_NEAR(check.relative, -0.99e-4, 1e-9);
}

// ---- min-max pair ----------------------------------------------------------

TEST(SpefReport, GreaterOfPairInEitherOrder) {
  for (const std::string wire : {"99.995000-100.004000", "100.004000-99.995000"}) {
    const auto check = judge_spef_report(report(wire), spef());
    EXPECT_TRUE(check.passed()) << wire << ": " << check.reason();
    EXPECT_DOUBLE_EQ(check.wire, 100.004e-15) << wire;
  }
}

TEST(SpefReport, PairSpreadJustOverLimitFails) {
  for (const std::string wire : {"99.994899-100.005000", "100.005000-99.994899"}) {
    const auto check = judge_spef_report(report(wire), spef());
    EXPECT_FALSE(check.passed()) << wire;
    EXPECT_TRUE(holds(check, "min and max differ")) << wire << ": " << check.reason();
  }
}

TEST(SpefReport, PairSpreadJustUnderLimitPasses) {
  const auto check = judge_spef_report(report("99.995100-100.005000"), spef());
  EXPECT_TRUE(check.passed()) << check.reason();
}

// ---- missing or garbled report ---------------------------------------------

TEST(SpefReport, EmptyOutputFails) {
  const auto check = judge_spef_report("", spef());
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "no parasitic annotation report")) << check.reason();
  EXPECT_TRUE(holds(check, "no Wire capacitance line")) << check.reason();
}

TEST(SpefReport, MissingWireLineFails) {
  std::string text = report();
  text.erase(text.find(" Wire capacitance"), text.find(" Total capacitance") - text.find(" Wire capacitance"));
  const auto check = judge_spef_report(text, spef());
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "no Wire capacitance line")) << check.reason();
}

TEST(SpefReport, WireLineOfAnotherNetFails) {
  std::string text = report();
  text.replace(text.find("Net route"), 9, "Net other");
  const auto check = judge_spef_report(text, spef());
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "no Wire capacitance line for net route")) << check.reason();
}

TEST(SpefReport, GarbledWireNumberFails) {
  for (const std::string wire : {"100.0x0000-100.000000", "100.000000-", "", "-100.000000"}) {
    const auto check = judge_spef_report(report(wire), spef());
    EXPECT_FALSE(check.passed()) << "'" << wire << "'";
    EXPECT_TRUE(holds(check, "garbled Wire capacitance")) << check.reason();
  }
}

TEST(SpefReport, MissingAnnotationReportFails) {
  const auto check = judge_spef_report(report("100.000000-100.000001", "", ""), spef());
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "no parasitic annotation report")) << check.reason();
}

TEST(SpefReport, AnnotationCountMismatchFails) {
  const auto check = judge_spef_report(report("100.000000-100.000001", "Found 3 unannotated drivers.\n in\n load_1/Y\n"),
                                       spef());
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "garbled parasitic annotation report")) << check.reason();
}

TEST(SpefReport, HugeAnnotationCountFails) {
  const auto check = judge_spef_report(
      report("100.000000-100.000001", "Found 99999999999999999999999 unannotated drivers.\n in\n"), spef());
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "garbled parasitic annotation report")) << check.reason();
}

TEST(SpefReport, DriverUnannotatedFails) {
  const auto check = judge_spef_report(
      report("100.000000-100.000001", "Found 3 unannotated drivers.\n in\n driver/X\n load_1/Y\n"), spef());
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "driver driver/X is unannotated")) << check.reason();
}

TEST(SpefReport, DriverPartiallyAnnotatedFails) {
  const auto check = judge_spef_report(
      report("100.000000-100.000001", "Found 2 unannotated drivers.\n in\n load_1/Y\n",
             "Found 1 partially unannotated drivers.\n driver/X\n  load_1/A\n"),
      spef());
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "driver driver/X is partially annotated")) << check.reason();
}

TEST(SpefReport, OtherUnannotatedDriversPass) {
  const auto check = judge_spef_report(
      report("100.000000-100.000001", "Found 2 unannotated drivers.\n in\n load_1/Y\n",
             "Found 1 partially unannotated drivers.\n load_1/Y\n  out_1\n"),
      spef());
  EXPECT_TRUE(check.passed()) << check.reason();
}

// ---- Totals line -----------------------------------------------------------

TEST(SpefReport, SpefWithoutTotalsFails) {
  const auto check = judge_spef_report(report(), spef("// Generated by loadmodel nets; do not edit.\n"));
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "no Totals line")) << check.reason();
}

TEST(SpefReport, GarbledTotalsFails) {
  for (const std::string line : {"// Totals: length 100 um, resistance 50.000 ohm, capacitance 1O0.0000 fF\n",
                                 "// Totals: length 100 um, resistance 50.000 ohm, capacitance 0.1 pF\n",
                                 "// Totals: length 100 um, resistance 50.000 ohm, capacitance fF\n",
                                 "// Totals: length 100 um, resistance 50.000 ohm, capacitance -100 fF\n",
                                 "// Totals: length 100 um, resistance 50.000 ohm\n"}) {
    const auto check = judge_spef_report(report(), spef(line));
    EXPECT_FALSE(check.passed()) << line;
    EXPECT_TRUE(holds(check, "Totals")) << check.reason();
  }
}

TEST(SpefReport, RepeatedTotalsFails) {
  const auto check = judge_spef_report(report(), spef(totals_line + totals_line));
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "more than one Totals line")) << check.reason();
}

// ---- reduced nets ----------------------------------------------------------

const std::string reduced_totals = "// Totals: length 698 um, resistance 623.214 ohm, capacitance 500.0786 fF\n";

rc::SpefFile reduced_spef(const std::string& comments = reduced_totals, const std::string& driver = "driver:X") {
  std::string text = spef_text(comments);
  text.erase(text.find("*D_NET"));
  text += "*R_NET route 502.315\n*DRIVER " + driver + "\n*CELL sky130_fd_sc_hd__buf_8\n*C2_R1_C1 17.4423 599.076 484.873\n"
          "*LOADS\n*RC load_1:A 296.108\n*END\n";
  return rc::parse_spef(text, "reduced.spef");
}

// OpenSTA 3.1.0 on an *R_NET: the pair starts at zero.
std::string reduced_report(const std::string& wire = "0.000000-500.078613",
                           const std::string& unannotated = "Found 2 unannotated drivers.\n in\n load_1/Y\n") {
  return report(wire, unannotated);
}

TEST(SpefReportReduced, CleanReportPasses) {
  const auto check = judge_spef_report(reduced_report(), reduced_spef());
  EXPECT_TRUE(check.passed()) << check.reason();
  EXPECT_DOUBLE_EQ(check.wire, 500.078613e-15);
  EXPECT_NEAR(check.relative, 2.6e-8, 1e-9);
}

TEST(SpefReportReduced, LowerValueOtherThanZeroFails) {
  for (const std::string wire : {"500.078613-500.078613", "0.000001-500.078613", "500.078613"}) {
    const auto check = judge_spef_report(reduced_report(wire), reduced_spef());
    EXPECT_FALSE(check.passed()) << wire;
    EXPECT_TRUE(holds(check, "not 0")) << wire << ": " << check.reason();
  }
}

TEST(SpefReportReduced, TotalsJustPastLimitFailsOnBothSides) {
  for (const auto& [wire, pass] : {std::pair<const char*, bool>{"0.000000-500.129200", false},
                                   std::pair<const char*, bool>{"0.000000-500.128600", true},
                                   std::pair<const char*, bool>{"0.000000-500.028000", false},
                                   std::pair<const char*, bool>{"0.000000-500.028600", true}}) {
    const auto check = judge_spef_report(reduced_report(wire), reduced_spef());
    EXPECT_EQ(check.passed(), pass) << wire << ": " << check.reason() << " " << check.relative;
  }
}

// The wire-only pi leaves OpenSTA one load pin (2.236 fF) short of the Totals line.
TEST(SpefReportReduced, WireOnlyPiFails) {
  const auto check = judge_spef_report(reduced_report("0.000000-497.842438"), reduced_spef());
  EXPECT_FALSE(check.passed());
  EXPECT_NEAR(check.relative, -2.236162 / 500.0786, 1e-9);
}

TEST(SpefReportReduced, DriverFromItsDriverLine) {
  const auto unannotated = "Found 3 unannotated drivers.\n in\n driver/X\n load_1/Y\n";
  const auto check = judge_spef_report(reduced_report("0.000000-500.078613", unannotated), reduced_spef());
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "driver driver/X is unannotated")) << check.reason();

  const auto other = judge_spef_report(reduced_report("0.000000-500.078613", unannotated), reduced_spef(reduced_totals, "buffer:Z"));
  EXPECT_TRUE(other.passed()) << other.reason();
}

TEST(SpefReportReduced, MissingOrGarbledInputFails) {
  EXPECT_TRUE(holds(judge_spef_report("", reduced_spef()), "no Wire capacitance line for net route"));
  EXPECT_TRUE(holds(judge_spef_report(reduced_report("0.000000-5OO.078613"), reduced_spef()), "garbled Wire capacitance"));
  EXPECT_TRUE(holds(judge_spef_report(reduced_report(), reduced_spef("// Generated by hand.\n")), "no Totals line"));
}

// ---- sta runs --------------------------------------------------------------

TEST(SpefCheck, CommittedSky130NetPasses) {
  const auto check = check_spef(source / "tests/cases/nets/tuning/sky130A/branched_tree_1.spef", sky130_liberty, script, logs);
  EXPECT_TRUE(check.passed()) << check.reason();
  EXPECT_NEAR(check.wire, 119.3766e-15, 1e-19);
  EXPECT_EQ(check.warnings, 0);
}

TEST(SpefCheck, CommittedSg13g2NetPasses) {
  const auto check = check_spef(source / "tests/cases/nets/unseen/ihp-sg13g2/far_heavy_2.spef", sg13g2_liberty, script, logs);
  EXPECT_TRUE(check.passed()) << check.reason();
  EXPECT_NEAR(check.wire, 449.0654e-15, 1e-19);
  EXPECT_EQ(check.warnings, 0);
}

TEST(SpefCheck, RenamedNetFails) {
  const auto check = check_spef(source / "tests/cases/sta/renamed_net.spef", sky130_liberty, script, logs);
  EXPECT_FALSE(check.passed());
  EXPECT_GT(check.warnings, 0);
  EXPECT_TRUE(holds(check, "net route not found")) << check.reason();
  EXPECT_TRUE(holds(check, "driver driver/X is unannotated")) << check.reason();
}

TEST(SpefCheck, DoubledTotalsFails) {
  const auto check = check_spef(source / "tests/cases/sta/doubled_totals.spef", sky130_liberty, script, logs);
  EXPECT_FALSE(check.passed());
  EXPECT_EQ(check.warnings, 0);
  EXPECT_NEAR(check.relative, -0.5, 1e-6);
  EXPECT_TRUE(holds(check, "OpenSTA and Totals differ")) << check.reason();
}

TEST(SpefCheck, ReducedSky130NetPasses) {
  const auto check = check_spef(source / "tests/cases/sta/reduced_far_heavy.spef", sky130_liberty, script, logs);
  EXPECT_TRUE(check.passed()) << check.reason();
  EXPECT_NEAR(check.wire, 500.07904e-15, 1e-19);
  EXPECT_EQ(check.warnings, 0);
}

TEST(SpefCheck, ReducedSg13g2NetPasses) {
  const auto check = check_spef(source / "tests/cases/sta/reduced_sg13g2_far_heavy.spef", sg13g2_liberty, script, logs);
  EXPECT_TRUE(check.passed()) << check.reason();
  EXPECT_NEAR(check.wire, 449.06561e-15, 1e-19);
  EXPECT_EQ(check.warnings, 0);
}

TEST(SpefCheck, ReducedWireOnlyPiFails) {
  const auto check = check_spef(source / "tests/cases/sta/reduced_wire_only.spef", sky130_liberty, script, logs);
  EXPECT_FALSE(check.passed());
  EXPECT_EQ(check.warnings, 0);
  EXPECT_NEAR(check.relative, -4.73e-3, 1e-5);
  EXPECT_TRUE(holds(check, "OpenSTA and Totals differ")) << check.reason();
}

TEST(SpefCheck, ReducedUnknownDriverFails) {
  const auto check = check_spef(source / "tests/cases/sta/reduced_unknown_driver.spef", sky130_liberty, script, logs);
  EXPECT_FALSE(check.passed());
  EXPECT_GT(check.warnings, 0);
  EXPECT_TRUE(holds(check, "pin driver:Y not found")) << check.reason();
}

// A build folder of reduced nets, each with its Verilog beside it
TEST(SpefCheck, FolderOfReducedNetsPasses) {
  const fs::path folder = fs::temp_directory_path() / ("loadmodel-reduced-folder-" + std::to_string(getpid()));
  fs::create_directories(folder);
  for (const std::string name : {"reduced_far_heavy", "reduced_wire_only"})
    for (const std::string extension : {".spef", ".v"})
      fs::copy_file(source / "tests/cases/sta" / (name + extension), folder / (name + extension),
                    fs::copy_options::overwrite_existing);
  std::ostringstream out;
  const int status = report_spef_checks({folder}, sky130_liberty, script, logs, out);
  fs::remove(folder / "reduced_wire_only.spef");
  std::ostringstream clean;
  const int clean_status = report_spef_checks({folder}, sky130_liberty, script, logs, clean);
  fs::remove_all(folder);
  EXPECT_EQ(status, 1) << out.str();
  EXPECT_NE(out.str().find("verify spef: FAIL, 1 of 2 nets passed"), std::string::npos) << out.str();
  EXPECT_EQ(clean_status, 0) << clean.str();
  EXPECT_NE(clean.str().find("verify spef: pass, 1 of 1 nets passed"), std::string::npos) << clean.str();
}

TEST(SpefCheck, MissingStaFails) {
  const auto check = check_spef(source / "tests/cases/nets/tuning/sky130A/branched_tree_1.spef", sky130_liberty, script,
                                logs, "loadmodel-no-such-sta");
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "cannot start loadmodel-no-such-sta")) << check.reason();
}

TEST(SpefCheck, MissingLibertyFails) {
  const auto check = check_spef(source / "tests/cases/nets/tuning/sky130A/branched_tree_1.spef",
                                source / "liberty/nokit/typical.lib", script, logs);
  EXPECT_FALSE(check.passed());
  EXPECT_TRUE(holds(check, "no Liberty")) << check.reason();
}

TEST(SpefCheck, ReportFailsOnOneBadNet) {
  std::ostringstream out;
  const int status = report_spef_checks({source / "tests/cases/nets/tuning/sky130A/branched_tree_1.spef",
                                         source / "tests/cases/sta/doubled_totals.spef"},
                                        sky130_liberty, script, logs, out);
  EXPECT_EQ(status, 1) << out.str();
  EXPECT_NE(out.str().find("verify spef: FAIL, 1 of 2 nets passed"), std::string::npos) << out.str();
}

TEST(SpefCheck, ReportWithoutNetsFails) {
  const fs::path empty = fs::temp_directory_path() / ("loadmodel-spef-check-" + std::to_string(getpid()));
  fs::create_directories(empty);
  std::ostringstream out;
  const int status = report_spef_checks({empty, source / "tests/cases/sta/no_such.spef"}, sky130_liberty, script, logs, out);
  fs::remove_all(empty);
  EXPECT_EQ(status, 1) << out.str();
  EXPECT_NE(out.str().find("verify spef: FAIL, no net found"), std::string::npos) << out.str();
}

}  // namespace
}  // namespace loadmodel::sta

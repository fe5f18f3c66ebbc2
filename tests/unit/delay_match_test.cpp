// ----------------------------------------------------------------------------
// delay_match_test.cpp  delay-matched receiver pin capacitance
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include "characterise/delay_match.h"
#include "spice/files.h"
#include "spice/result.h"
#include "source_root.h"

namespace loadmodel::characterise {
namespace {

namespace fs = std::filesystem;

const fs::path root = source_root();

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

// ---- fixtures --------------------------------------------------------------
DelayMatchSettings match_settings() { return {1e-15, 8e-15, 12, 2e-9, 0.5e-12}; }

Arc make_arc(const std::string& from, const std::string& sense, const std::map<std::string, int>& side = {}) {
  Arc arc;
  arc.from = from;
  arc.sense = sense;
  arc.side = side;
  return arc;
}

Cell make_cell(const std::string& name, const std::vector<std::string>& ports, const std::string& output, const Arc& arc) {
  Cell cell;
  cell.name = name;
  cell.ports = ports;
  cell.output = output;
  for (const auto& port : ports)
    if (port != output && port != "VDD" && port != "VSS") cell.inputs.push_back(port);
  cell.arcs = {arc};
  return cell;
}

Kit rail_kit() {
  Kit kit;
  kit.name = "handcheck";
  kit.supplies.power = "VDD";
  kit.supplies.ground = "VSS";
  return kit;
}

DeckSetup plain_setup(const std::string& cells) {
  DeckSetup setup;
  setup.kit = "handcheck";
  setup.corner = "plain";
  setup.library = "* no models: linear elements only\n" + cells;
  setup.vdd = 1.8;
  setup.temperature = 25;
  setup.spiceinit = "set num_threads=1\n";
  setup.decks = root / "decks";
  return setup;
}

// A 2 kohm resistor stands in for the driver and a 3 fF capacitor for each
// receiver pin.
const std::string linear_cells = ".subckt lineardriver A Z\n"
                                 "rdrive A Z 2k\n"
                                 ".ends lineardriver\n"
                                 ".subckt linearreceiver P Y\n"
                                 "cpin P 0 3f\n"
                                 "rhold Y 0 1k\n"
                                 ".ends linearreceiver";

DelayMatchBench linear_bench() {
  DelayMatchBench bench;
  bench.driver = make_cell("lineardriver", {"A", "Z"}, "Z", make_arc("A", "positive_unate"));
  bench.arc = bench.driver.arcs.front();
  bench.receiver = make_cell("linearreceiver", {"P", "Y"}, "Y", make_arc("P", "negative_unate"));
  bench.pin = "P";
  bench.receivers = 16;
  bench.wire = 26e-15;
  bench.slew = 100e-12;
  bench.receiver_load = 0.5e-15;
  return bench;
}

// Cells with rails and side inputs, for the deck text only
DelayMatchBench rail_bench(const std::string& sense) {
  DelayMatchBench bench;
  bench.driver = make_cell("ebuf", {"A", "TE_B", "VDD", "VSS", "Z"}, "Z", make_arc("A", sense, {{"TE_B", 0}}));
  bench.arc = bench.driver.arcs.front();
  bench.receiver = make_cell("nand", {"A", "B", "VDD", "VSS", "Y"}, "Y", make_arc("A", "negative_unate", {{"B", 1}}));
  bench.pin = "A";
  bench.receivers = 16;
  bench.wire = 26e-15;
  bench.slew = 100e-12;
  bench.receiver_load = 0.5e-15;
  return bench;
}

std::size_t count_of(const std::string& text, const std::string& wanted) {
  std::size_t found = 0;
  for (auto at = text.find(wanted); at != std::string::npos; at = text.find(wanted, at + 1)) ++found;
  return found;
}

spice::JobResult log_result(const std::string& file, const std::vector<std::string>& points) {
  const fs::path log = root / "tests" / "cases" / "logs" / file;
  spice::JobResult result;
  result.name = "unit";
  result.log_path = log;
  result.points = spice::parse_results(spice::read_text(log), points, result.name, log.string());
  return result;
}

// The loop of run_delay_match on a delay given as a function: the bracket
// check, then exactly rounds narrowings
Bracket bisect(const std::function<double(double capacitance)>& delay, double reference, Bracket bracket,
               std::size_t rounds, const std::string& name) {
  check_bracket(bracket, delay(bracket.low), delay(bracket.high), reference, name);
  for (std::size_t round = 0; round < rounds; ++round) bracket = narrow(bracket, delay(bracket.middle()), reference);
  return bracket;
}

// ---- bisection -------------------------------------------------------------
// 20 ps plus 1.5 kohm times C_x meets 91 ps at exactly 47.3 fF.
TEST(DelayMatchBisection, ConvergesOnKnownRootInFixedRounds) {
  const double root_capacitance = 47.3e-15;
  std::size_t calls = 0;
  auto delay = [&](double capacitance) { return ++calls, 20e-12 + 1500 * capacitance; };
  const double reference = delay(root_capacitance);
  calls = 0;

  const Bracket start{16e-15, 128e-15};
  const Bracket end = bisect(delay, reference, start, 12, "linear");
  EXPECT_EQ(calls, 14u);
  EXPECT_NEAR(end.width(), start.width() / 4096, 1e-24);
  EXPECT_LE(end.low, root_capacitance);
  EXPECT_GE(end.high, root_capacitance);
  EXPECT_LE(std::fabs(end.middle() - root_capacitance), end.width() / 2);
}

TEST(DelayMatchBisection, NarrowKeepsTheHalfHoldingTheReference) {
  const Bracket bracket{10e-15, 30e-15};
  EXPECT_EQ(narrow(bracket, 1e-12, 2e-12).low, 20e-15);
  EXPECT_EQ(narrow(bracket, 1e-12, 2e-12).high, 30e-15);
  EXPECT_EQ(narrow(bracket, 3e-12, 2e-12).low, 10e-15);
  EXPECT_EQ(narrow(bracket, 3e-12, 2e-12).high, 20e-15);
}

// Delay at low above the reference: the root lies below the bracket.
TEST(DelayMatchBisection, BracketAboveTheRootFails) {
  auto delay = [](double capacitance) { return 20e-12 + 1500 * capacitance; };
  const std::string message = error_of([&] { bisect(delay, delay(10e-15), {16e-15, 128e-15}, 12, "case above"); });
  EXPECT_NE(message.find("case above"), std::string::npos) << message;
  EXPECT_NE(message.find("delay at low 44.000 ps, at high 212.000 ps"), std::string::npos) << message;
  EXPECT_NE(message.find("reference delay 35.000 ps"), std::string::npos) << message;
}

// Delay at high below the reference: the root lies above the bracket.
TEST(DelayMatchBisection, BracketBelowTheRootFails) {
  auto delay = [](double capacitance) { return 20e-12 + 1500 * capacitance; };
  const std::string message = error_of([&] { bisect(delay, delay(200e-15), {16e-15, 128e-15}, 12, "case below"); });
  EXPECT_NE(message.find("case below"), std::string::npos) << message;
  EXPECT_NE(message.find("delay at low 44.000 ps, at high 212.000 ps"), std::string::npos) << message;
}

// ---- comparison ------------------------------------------------------------
// 3% of 3 fF is 0.09 fF.
TEST(DelayMatchCompare, WrittenAboveMatchedOnBothSidesOfTheLimit) {
  const auto inside = compare_written(3e-15, 50e-12, [](double) { return 3.0899e-15; });
  EXPECT_EQ(inside.written, 3.0899e-15);
  EXPECT_LT(inside.ratio, 1.0);
  EXPECT_TRUE(inside.within());

  const auto past = compare_written(3e-15, 50e-12, [](double) { return 3.0901e-15; });
  EXPECT_GT(past.ratio, 1.0);
  EXPECT_FALSE(past.within());
}

TEST(DelayMatchCompare, WrittenBelowMatchedOnBothSidesOfTheLimit) {
  const auto inside = compare_written(3e-15, 50e-12, [](double) { return 2.9101e-15; });
  EXPECT_LT(inside.ratio, 1.0);
  EXPECT_TRUE(inside.within());

  const auto past = compare_written(3e-15, 50e-12, [](double) { return 2.9099e-15; });
  EXPECT_GT(past.ratio, 1.0);
  EXPECT_FALSE(past.within());
}

TEST(DelayMatchCompare, GarbledTableOrValueFails) {
  EXPECT_THROW(compare_written(3e-15, 50e-12, [](double) { return std::nan(""); }), std::runtime_error);
  EXPECT_THROW(compare_written(0, 50e-12, [](double) { return 3e-15; }), std::runtime_error);
  EXPECT_THROW(compare_written(3e-15, 50e-12, WrittenTable{}), std::runtime_error);
}

// ---- results ---------------------------------------------------------------
TEST(DelayMatchField, MissingFieldFails) {
  const auto result = log_result("delay_match_missing_field.log", {"reference/rise", "reference/fall"});
  EXPECT_GT(delay_match_field(result, "reference/fall", "slew"), 0);
  const std::string message = error_of([&] { delay_match_field(result, "reference/rise", "slew"); });
  EXPECT_NE(message.find("point reference/rise has no field slew"), std::string::npos) << message;
  EXPECT_NE(message.find("delay_match_missing_field.log"), std::string::npos) << message;

  EXPECT_NE(error_of([&] { delay_match_field(result, "round1/rise", "delay"); }).find("point round1/rise has no result"),
            std::string::npos);
}

TEST(DelayMatchField, GarbledFieldFails) {
  const std::string message =
      error_of([] { log_result("delay_match_garbled_field.log", {"reference/rise", "reference/fall"}); });
  EXPECT_NE(message.find("point reference/rise: garbled RESULT"), std::string::npos) << message;
  EXPECT_NE(message.find("delay_match_garbled_field.log"), std::string::npos) << message;

  spice::JobResult result;
  result.name = "unit";
  result.log_path = "unit.log";
  result.points["round1/fall"] = {{"delay", 0.0}};
  EXPECT_NE(error_of([&] { delay_match_field(result, "round1/fall", "delay"); }).find("is not positive (log unit.log)"),
            std::string::npos);
  result.points["round1/fall"] = {{"delay", -1e-12}};
  EXPECT_THROW(delay_match_field(result, "round1/fall", "delay"), std::runtime_error);
}

// ---- decks -----------------------------------------------------------------
TEST(DelayMatchJob, ReferenceDeckHoldsEveryReceiverInItsSideState) {
  const auto job = delay_match_reference_job(plain_setup(""), rail_kit(), {}, rail_bench("positive_unate"),
                                             match_settings(), {Edge::rise, Edge::fall}, "reference");
  EXPECT_EQ(job.deck.rfind("* loadmodel delay-matched pin capacitance reference: handcheck plain\n", 0), 0u);
  EXPECT_EQ(job.points, (std::vector<std::string>{"reference/rise", "reference/fall"}));
  EXPECT_EQ(count_of(job.deck, " nand\n"), 32u);
  EXPECT_NE(job.deck.find("xreceiver1_15 net1 vdd vdd vss load1_15 nand\ncload1_15 load1_15 0 5e-16\n"), std::string::npos);
  EXPECT_NE(job.deck.find("xdriver0 in0 vss vdd vss net0 ebuf\ncwire0 net0 0 2.6e-14\n"), std::string::npos);
  EXPECT_NE(job.deck.find("vin0 in0 0 pwl(0 0 1e-10 0 2.66666667e-10 1.8)\n"), std::string::npos);
  EXPECT_NE(job.deck.find("vin1 in1 0 pwl(0 1.8 1e-10 1.8 2.66666667e-10 0)\n"), std::string::npos);
  EXPECT_NE(job.deck.find("meas tran m1_slew trig v(net1) val=1.44 fall=1 targ v(net1) val=0.36 fall=1\n"), std::string::npos);
  EXPECT_NE(job.deck.find("echo RESULT point=reference/rise delay=$&m0_delay slew=$&m0_slew\n"), std::string::npos);
  EXPECT_EQ(job.deck.find("cmatch"), std::string::npos);
}

// A negative arc takes a falling input for a rising output.
TEST(DelayMatchJob, LumpedDeckFollowsTheArcSense) {
  const auto job = delay_match_lumped_job(plain_setup(""), rail_kit(), {}, rail_bench("negative_unate"), match_settings(),
                                          {{"round3/rise", Edge::rise, 48e-15}, {"round3/fall", Edge::fall, 50e-15}}, "lumped");
  EXPECT_NE(job.deck.find("vin0 in0 0 pwl(0 1.8 1e-10 1.8 2.66666667e-10 0)\n"), std::string::npos);
  EXPECT_NE(job.deck.find("cmatch0 net0 0 4.8e-14\n"), std::string::npos);
  EXPECT_NE(job.deck.find("cmatch1 net1 0 5e-14\n"), std::string::npos);
  EXPECT_NE(job.deck.find("meas tran m0_delay trig v(in0) val=0.9 fall=1 targ v(net0) val=0.9 rise=1\n"), std::string::npos);
  EXPECT_NE(job.deck.find("echo RESULT point=round3/fall delay=$&m1_delay\n"), std::string::npos);
  EXPECT_EQ(job.deck.find("xreceiver"), std::string::npos);
  EXPECT_EQ(job.deck.find("_slew"), std::string::npos);
}

TEST(DelayMatchJob, NonUnateArcFails) {
  EXPECT_THROW(delay_match_lumped_job(plain_setup(""), rail_kit(), {}, rail_bench("non_unate"), match_settings(),
                                      {{"round1/rise", Edge::rise, 48e-15}}, "lumped"),
               std::runtime_error);
}

// ---- report ----------------------------------------------------------------
std::vector<DelayMatchResult> two_edges() {
  DelayMatchResult rise{Edge::rise, 100e-12, 120e-12, 48e-15, 3e-15, 12, 0.0273e-15};
  DelayMatchResult fall{Edge::fall, 90e-12, 110e-12, 44.8e-15, 2.8e-15, 12, 0.0273e-15};
  return {rise, fall};
}

TEST(DelayMatchReport, MatchedValuesWithoutWrittenTables) {
  std::ostringstream out;
  EXPECT_EQ(report_delay_match("handcheck", "plain", linear_bench(), two_edges(), {}, out), 0.0);
  EXPECT_NE(out.str().find("3.0000"), std::string::npos) << out.str();
  EXPECT_NE(out.str().find("2.8000"), std::string::npos) << out.str();
  EXPECT_EQ(out.str().find("pincap_delay_matched_ratio"), std::string::npos) << out.str();
}

TEST(DelayMatchReport, WorstRatioOverBothEdges) {
  std::ostringstream out;
  const std::map<Edge, WrittenTable> written = {{Edge::rise, [](double) { return 3.045e-15; }},
                                                {Edge::fall, [](double) { return 2.8e-15; }}};
  EXPECT_NEAR(report_delay_match("handcheck", "plain", linear_bench(), two_edges(), written, out), 0.5, 1e-9);
  EXPECT_NE(out.str().find("\npincap_delay_matched_ratio = 0.5000\n"), std::string::npos) << out.str();

  const std::map<Edge, WrittenTable> rise_only = {{Edge::rise, [](double) { return 3e-15; }}};
  EXPECT_THROW(report_delay_match("handcheck", "plain", linear_bench(), two_edges(), rise_only, out), std::runtime_error);
}

// ---- hand calculation ------------------------------------------------------
// Sixteen linear 3 fF pins load the resistor exactly as one 48 fF capacitor
// does, so the matched C_x must be 48 fF within the final bracket.
TEST(DelayMatchHand, LinearReceiversMatchTheirSum) {
  const fs::path run = fs::temp_directory_path() / ("loadmodel-delay-match-" + std::to_string(getpid()));
  fs::remove_all(run);
  const spice::Pool pool(run);
  std::ostringstream progress;

  const auto results = run_delay_match(plain_setup(linear_cells), rail_kit(), {}, linear_bench(), match_settings(), pool, progress);
  ASSERT_EQ(results.size(), 2u);
  for (const auto& result : results) {
    EXPECT_EQ(result.rounds, 12u);
    EXPECT_NEAR(result.bracket_width, 16 * 7e-15 / 4096, 1e-24);
    EXPECT_NEAR(result.matched, 48e-15, result.bracket_width);
    EXPECT_NEAR(result.per_pin, 3e-15, result.bracket_width / 16);
    EXPECT_GT(result.reference_delay, 0);
    EXPECT_GT(result.net_slew, 0);
  }
  EXPECT_EQ(results[0].edge, Edge::rise);
  EXPECT_EQ(results[1].edge, Edge::fall);
  EXPECT_NE(progress.str().find("round 12 of 12"), std::string::npos);
  fs::remove_all(run);
}

// A divider holds the net below a third of the supply, so no delay is measured.
TEST(DelayMatchHand, NetThatNeverCrossesFails) {
  const fs::path run = fs::temp_directory_path() / ("loadmodel-delay-match-flat-" + std::to_string(getpid()));
  fs::remove_all(run);
  const spice::Pool pool(run);
  std::ostringstream progress;
  const std::string divider = ".subckt lineardriver A Z\nrdrive A Z 2k\nrdown Z 0 1k\n.ends lineardriver\n"
                              ".subckt linearreceiver P Y\ncpin P 0 3f\nrhold Y 0 1k\n.ends linearreceiver";

  const std::string message = error_of([&] {
    run_delay_match(plain_setup(divider), rail_kit(), {}, linear_bench(), match_settings(), pool, progress);
  });
  EXPECT_NE(message.find("point reference/rise: measurement delay failed"), std::string::npos) << message;
  EXPECT_NE(message.find("plain-delay-match-reference.log"), std::string::npos) << message;
  fs::remove_all(run);
}

// ---- settings --------------------------------------------------------------
TEST(DelayMatchConfig, KitAndGridTablesLoad) {
  const auto settings = load_settings(root).delay_match;
  EXPECT_EQ(settings.rounds, 10u);
  EXPECT_LT(settings.low, settings.high);

  const Kit sg13g2 = load_kit(root, "ihp-sg13g2");
  const auto bench = delay_match_bench(sg13g2, load_cells(root, sg13g2), load_settings(root).grid);
  EXPECT_EQ(bench.driver.name, "sg13g2_ebufn_2");
  EXPECT_EQ(bench.arc.side.at("TE_B"), 0);
  EXPECT_EQ(bench.receiver.name, "sg13g2_inv_1");
  EXPECT_EQ(bench.pin, "A");
  EXPECT_EQ(bench.receivers, 16u);
  EXPECT_EQ(bench.wire, 26e-15);
  EXPECT_EQ(bench.slew, 100e-12);
  EXPECT_EQ(bench.receiver_load, 0.5e-15);

  const Kit sky130 = load_kit(root, "sky130A");
  EXPECT_EQ(sky130.delay_match.driver, "sky130_fd_sc_hd__ebufn_4");
  EXPECT_EQ(sky130.delay_match.receiver_pin, "A");
}

// A copy of one project file in a scratch root, with one line replaced
std::string scratch_error(const fs::path& file, const std::string& line, const std::string& replacement,
                          const std::function<void(const fs::path&)>& load) {
  const fs::path scratch = fs::temp_directory_path() / ("loadmodel-delay-match-settings-" + std::to_string(getpid()));
  fs::remove_all(scratch);
  fs::create_directories((scratch / file).parent_path());
  std::string text = spice::read_text(root / file);
  const auto at = text.find(line);
  if (at == std::string::npos) return "line '" + line + "' not in " + file.string();
  text.replace(at, line.size(), replacement);
  spice::write_text(scratch / file, text);
  const std::string message = error_of([&] { load(scratch); });
  fs::remove_all(scratch);
  return message;
}

TEST(DelayMatchConfig, MissingOrWrongTypeFails) {
  const fs::path grid = fs::path("config") / "grid.toml";
  auto settings = [](const fs::path& scratch) { load_settings(scratch); };
  EXPECT_NE(scratch_error(grid, "rounds            = 10       # after round 0", "", settings)
                .find("[delay_match] rounds must be a positive integer"), std::string::npos);
  EXPECT_NE(scratch_error(grid, "rounds            = 10       # after round 0", "rounds = 12.0", settings)
                .find("[delay_match] rounds must be a positive integer"), std::string::npos);
  EXPECT_NE(scratch_error(grid, "high              = 8e-15", "high = \"8e-15\"", settings)
                .find("[delay_match] high must be a positive number"), std::string::npos);
  EXPECT_NE(scratch_error(grid, "high              = 8e-15", "high = 0.5e-15", settings)
                .find("[delay_match] low must be below high"), std::string::npos);

  const fs::path kit = fs::path("config") / "kits" / "ihp-sg13g2.toml";
  auto kit_loads = [](const fs::path& scratch) { load_kit(scratch, "ihp-sg13g2"); };
  EXPECT_EQ(scratch_error(kit, "receivers = 16", "receivers = 16", kit_loads), "");
  EXPECT_NE(scratch_error(kit, "receivers = 16", "receivers = \"16\"", kit_loads)
                .find("[delay_match] receivers must be a positive integer"), std::string::npos);
  EXPECT_NE(scratch_error(kit, "receivers = 16", "", kit_loads).find("[delay_match] receivers"), std::string::npos);
  EXPECT_NE(scratch_error(kit, "wire      = 26e-15", "wire = \"26 fF\"", kit_loads).find("'wire'"), std::string::npos);
  EXPECT_NE(scratch_error(kit, "driver    = \"sg13g2_ebufn_2/A\"", "driver = \"sg13g2_ebufn_2\"", kit_loads)
                .find("is not CELL/PIN"), std::string::npos);
  EXPECT_NE(scratch_error(kit, "[delay_match]", "[delay_matched]", kit_loads).find("missing [delay_match]"),
            std::string::npos);
}

TEST(DelayMatchConfig, UnknownReceiverPinFails) {
  Kit kit = load_kit(root, "ihp-sg13g2");
  const auto cells = load_cells(root, kit);
  kit.delay_match.receiver_pin = "B";
  EXPECT_NE(error_of([&] { delay_match_bench(kit, cells, load_settings(root).grid); }).find("sg13g2_inv_1 has no input B"),
            std::string::npos);
  kit.delay_match.receiver_pin = "A";
  kit.delay_match.driver = "nokit_ebufn_2";
  EXPECT_NE(error_of([&] { delay_match_bench(kit, cells, load_settings(root).grid); }).find("is not in the kit's cell list"),
            std::string::npos);
}

}  // namespace
}  // namespace loadmodel::characterise

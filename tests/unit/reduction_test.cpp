// ----------------------------------------------------------------------------
// reduction_test.cpp  reduce command lists and names
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "nets/reduction.h"
#include "source_root.h"

namespace loadmodel::nets {
namespace {

namespace fs = std::filesystem;
const fs::path root = source_root();

// one load on a single section, with its fits replaced below
NetReduction one_load_net() {
  rc::Tree tree;
  tree.net = "route";
  tree.nodes = {{"root", -1, 0, 0}, {"end", 0, 100, 10e-15}};
  tree.driver = {"driver", "X", "cell", 0};
  tree.loads = {{"load_1", "A", "cell", 1}};
  const std::vector<liberty::PinCapacitanceEntry> written = {{"cell", "A", 2e-15, 1e-15}};
  return reduce_net(tree, "unit.spef", "unseen/sky130A/unit", {&written, "unit.lib"});
}

TEST(Reduction, EdgesTakeTheirOwnPinCapacitance) {
  const auto net = one_load_net();
  ASSERT_EQ(net.edges.size(), 2u);
  EXPECT_EQ(net.edges[0].edge, "rise");
  EXPECT_EQ(net.edges[1].edge, "fall");
  EXPECT_DOUBLE_EQ(net.edges[0].moments.y1, 12e-15);
  EXPECT_DOUBLE_EQ(net.edges[1].moments.y1, 11e-15);
  EXPECT_TRUE(net.edges[0].transfers[0].accepted);
  EXPECT_EQ(net.edges[0].transfers[0].model.form, reduce::TransferForm::one_pole);
}

TEST(Reduction, ScopesNameSetKitAndNet) {
  EXPECT_EQ(net_scope("tests/cases/nets/unseen/sky130A/resistive_2.spef", "sky130A"), "unseen/sky130A/resistive_2");
  EXPECT_EQ(net_scope("tests/cases/nets/tuning/ihp-sg13g2/far_heavy_1.spef", "ihp-sg13g2"), "tuning/ihp-sg13g2/far_heavy_1");
  EXPECT_EQ(net_scope("tests/cases/nets/review/review_3.spef", "sky130A"), "sky130A/review/review_3");
  EXPECT_EQ(net_scope("tests/cases/nets/review/review_3.spef", ""), "review/review_3");
}

TEST(Reduction, SubcircuitNamesAreSpiceNames) {
  const auto net = one_load_net();
  EXPECT_EQ(subcircuit_name(net, 0, net.edges[0]), "hp_unseen_sky130A_unit_load_1_A_rise");
  EXPECT_EQ(subcircuit_name(net, 0, net.edges[1]), "hp_unseen_sky130A_unit_load_1_A_fall");
  auto review = net;
  review.scope = "review/review-1";
  review.edges[0].edge = "";
  EXPECT_EQ(subcircuit_name(review, 0, review.edges[0]), "hp_review_review_1_load_1_A");
  EXPECT_THROW(subcircuit_name(net, 1, net.edges[0]), std::out_of_range);
}

TEST(Reduction, PinWithNoModelIsKeyedWithBothReasons) {
  auto net = one_load_net();
  net.edges[1].transfers[0] = reduce::fit_transfer({-1, 1 + 2e-9, -1});
  ASSERT_FALSE(net.edges[1].transfers[0].accepted);

  const auto missing = missing_models(net);
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_EQ(missing[0].key, "loadmodel:no_transfer:unseen/sky130A/unit:load_1/A:fall");
  EXPECT_NE(missing[0].reason.find("two poles, one zero: "), std::string::npos) << missing[0].reason;
  EXPECT_NE(missing[0].reason.find("; two poles: "), std::string::npos) << missing[0].reason;

  const auto accepted = accepted_transfers(net);
  ASSERT_EQ(accepted.size(), 1u);
  EXPECT_EQ(accepted[0].name, "hp_unseen_sky130A_unit_load_1_A_rise");
}

// ---- pending list ----------------------------------------------------------
TEST(Reduction, PendingRowsAgreeWithThePinsWithNoModel) {
  const std::vector<ListedPin> missing = {{"loadmodel:no_transfer:unseen/sky130A/unit:load_1/A:fall", "why"}};
  const std::vector<std::string> scopes = {"unseen/sky130A/unit", "unseen/sky130A/other"};
  const std::string agree =
      "# comment\n\nloadmodel:no_transfer:unseen/sky130A/unit:load_1/A:fall   why\n"
      "loadmodel:no_transfer:tuning/sky130A/elsewhere:load_1/A:rise   a scope not run here\n"
      "loadmodel:pi_model   another row\n";
  EXPECT_TRUE(compare_pending(no_transfer_prefix, missing, scopes, agree).empty());

  // a pin with no row
  const auto absent = compare_pending(no_transfer_prefix, missing, scopes, "loadmodel:pi_model   another row\n");
  ASSERT_EQ(absent.size(), 1u);
  EXPECT_NE(absent[0].find("has no pending row"), std::string::npos) << absent[0];

  // a row whose pin has a model now
  const auto stale = compare_pending(no_transfer_prefix, {}, scopes, "loadmodel:no_transfer:unseen/sky130A/other:load_2/A:rise  old\n");
  ASSERT_EQ(stale.size(), 1u);
  EXPECT_NE(stale[0].find("lists no such pin"), std::string::npos) << stale[0];

  // a garbled row
  const auto garbled = compare_pending(no_transfer_prefix, {}, scopes, "loadmodel:no_transfer:unseen/sky130A/unit  no pin\n");
  ASSERT_EQ(garbled.size(), 1u);
  EXPECT_NE(garbled[0].find("garbled"), std::string::npos) << garbled[0];
}

// ---- inputs ----------------------------------------------------------------
TEST(Reduction, SpefFilesOfFilesAndFolders) {
  const fs::path folder = root / "tests" / "cases" / "nets" / "unseen" / "sky130A";
  const auto files = spef_files({folder});
  ASSERT_EQ(files.size(), 12u);
  EXPECT_EQ(files.front().filename(), "branched_tree_1.spef");
  EXPECT_EQ(files.back().filename(), "uniform_line_2.spef");
  EXPECT_EQ(spef_files({folder / "far_heavy_1.spef"}).size(), 1u);

  EXPECT_THROW(spef_files({folder / "no_such.spef"}), std::runtime_error);
  EXPECT_THROW(spef_files({folder / "far_heavy_1.v"}), std::runtime_error);
  const fs::path empty = fs::temp_directory_path() / "loadmodel_reduction_empty";
  fs::create_directories(empty);
  EXPECT_THROW(spef_files({empty}), std::runtime_error);
  fs::remove_all(empty);
}

}  // namespace
}  // namespace loadmodel::nets

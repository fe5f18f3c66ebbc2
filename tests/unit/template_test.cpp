// ----------------------------------------------------------------------------
// template_test.cpp  deck template fields
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <stdexcept>

#include "spice/template.h"

namespace loadmodel::spice {
namespace {

TEST(Template, FillsEveryField) {
  EXPECT_EQ(render("* title {{a}}\nr1 {{b}} 0 1k\n", {{"a", "x"}, {"b", "n1"}}, "t"), "* title x\nr1 n1 0 1k\n");
}

TEST(Template, MissingValueUnusedValueAndNoTitleFail) {
  EXPECT_THROW(render("* title {{a}}\n", {}, "t"), std::runtime_error);
  EXPECT_THROW(render("* title\n", {{"a", "x"}}, "t"), std::runtime_error);
  EXPECT_THROW(render("r1 1 0 1k\n", {}, "t"), std::runtime_error);
  EXPECT_THROW(render("* title {{a\n", {{"a", "x"}}, "t"), std::runtime_error);
  EXPECT_THROW(render_file("decks/no_such_deck.sp", {}), std::runtime_error);
}

}  // namespace
}  // namespace loadmodel::spice

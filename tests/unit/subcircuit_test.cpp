// ----------------------------------------------------------------------------
// subcircuit_test.cpp  H'(s) realised as an ngspice subcircuit
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "reduce/subcircuit.h"
#include "reduce/transfer.h"
#include "source_root.h"

namespace loadmodel::reduce {
namespace {

namespace fs = std::filesystem;
const fs::path root = source_root();
constexpr double relative = 1e-9;

// m1..m3 of (1 + b1 s) / (1 + a1 s + a2 s^2)
rc::TransferMoments series(double a1, double a2, double b1) {
  const double m1 = b1 - a1;
  const double m2 = -a1 * m1 - a2;
  return {m1, m2, -a1 * m2 - a2 * m1};
}

struct Case {
  std::string name;
  TransferForm form;
  rc::TransferMoments moments;
  int matched;   // moments the form is fitted to
};

// One transfer of each form, in units of 100 ps. The last case's moments
// put a pole of the two-pole, one-zero fit in the right half plane, so the
// two-pole fit stands, with real poles and a nonzero m3.
std::vector<Case> cases() {
  const double t = 100e-12;
  return {
      {"one_pole", TransferForm::one_pole, {-t, t * t, -t * t * t}, 3},
      {"real_pair", TransferForm::two_pole_one_zero, series(1.2 * t, 0.2 * t * t, 0.1 * t), 3},
      {"complex_pair", TransferForm::two_pole_one_zero, series(t, 0.5 * t * t, 0.2 * t), 3},
      {"all_pole", TransferForm::two_pole, {-t, 0.8 * t * t, -t * t * t}, 2},
  };
}

Transfer fitted(const Case& c) {
  const TransferFit fit = fit_transfer(c.moments);
  if (!fit.accepted) throw std::runtime_error(c.name + ": " + fit.reason());
  if (fit.model.form != c.form) throw std::runtime_error(c.name + ": fitted as " + form_name(fit.model.form));
  return fit.model;
}

std::vector<std::vector<std::string>> element_lines(const std::string& text) {
  std::vector<std::vector<std::string>> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (line.empty() || line[0] == '*' || line[0] == '.') continue;
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    lines.push_back(tokens);
  }
  return lines;
}

double value_of(const std::string& text) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (*end != '\0') throw std::runtime_error("not a number: " + text);
  return value;
}

// ---- moments from the element values ---------------------------------------

struct Realised {
  double resistance = 0, capacitance = 0, inductance = 0, transresistance = 0, gain = 0;
  bool complex_pair = false;
};

// Sections read back from the rendered text by element name
std::map<std::string, Realised> read_sections(const std::string& text) {
  std::map<std::string, Realised> sections;
  for (const auto& tokens : element_lines(text)) {
    const std::string& name = tokens.at(0);
    if (name == "esense" || name.rfind("ecopy", 0) == 0) {
      EXPECT_EQ(tokens.at(5), "1") << name;
      continue;
    }
    const auto split = name.find_first_of("0123456789");
    const std::string kind = name.substr(0, split), index = name.substr(split);
    Realised& section = sections[index];
    if (kind == "rsec") {
      section.resistance = value_of(tokens.at(3));
    } else if (kind == "csec") {
      section.capacitance = value_of(tokens.at(3));
    } else if (kind == "lsec") {
      section.inductance = value_of(tokens.at(3));
      section.complex_pair = true;
    } else if (kind == "hsec") {
      section.transresistance = value_of(tokens.at(4));
    } else if (kind == "esum") {
      section.gain = value_of(tokens.at(5));
    } else if (kind != "vsec") {
      ADD_FAILURE() << "unknown element " << name;
    }
  }
  return sections;
}

// 1 / (1 + R C s) or (1 + zero s) / (1 + R C s + L C s^2) times the gain, summed
rc::TransferMoments realised_moments(const std::map<std::string, Realised>& sections) {
  rc::TransferMoments sum;
  for (const auto& [index, section] : sections) {
    const double a1 = section.resistance * section.capacitance;
    const double a2 = section.complex_pair ? section.inductance * section.capacitance : 0;
    const double zero = section.complex_pair ? section.transresistance * section.capacitance : 0;
    const auto moments = series(a1, a2, zero);
    sum.m1 += section.gain * moments.m1;
    sum.m2 += section.gain * moments.m2;
    sum.m3 += section.gain * moments.m3;
  }
  return sum;
}

void expect_relative(double actual, double expected, const std::string& what) {
  EXPECT_LE(std::fabs(actual - expected), relative * std::fabs(expected))
      << what << ": " << actual << " against " << expected;
}

TEST(Subcircuit, MomentsOfTheElementsMatchTheFit) {
  for (const Case& c : cases()) {
    SCOPED_TRACE(c.name);
    const Transfer transfer = fitted(c);
    const auto sections = read_sections(subcircuit_text(root, c.name, transfer));
    ASSERT_EQ(sections.size(), transfer.sections.size());
    const auto realised = realised_moments(sections);

    // against the pole-residue form of the fit
    const auto model = transfer_moments(transfer);
    expect_relative(realised.m1, model.m1, "m1 against the fit");
    expect_relative(realised.m2, model.m2, "m2 against the fit");
    expect_relative(realised.m3, model.m3, "m3 against the fit");

    // against the moments the form was fitted to
    expect_relative(realised.m1, c.moments.m1, "m1 against the tree");
    expect_relative(realised.m2, c.moments.m2, "m2 against the tree");
    if (c.matched == 3) expect_relative(realised.m3, c.moments.m3, "m3 against the tree");
  }
}

TEST(Subcircuit, FormsUseTheirSections) {
  const auto all = cases();
  EXPECT_EQ(read_sections(subcircuit_text(root, "a", fitted(all[0]))).size(), 1u);
  const auto real = read_sections(subcircuit_text(root, "b", fitted(all[1])));
  ASSERT_EQ(real.size(), 2u);
  for (const auto& [index, section] : real) EXPECT_FALSE(section.complex_pair) << index;
  const auto complex = read_sections(subcircuit_text(root, "c", fitted(all[2])));
  ASSERT_EQ(complex.size(), 1u);
  EXPECT_TRUE(complex.begin()->second.complex_pair);
  EXPECT_NE(complex.begin()->second.transresistance, 0);
}

// ---- rendered text ---------------------------------------------------------

// Template lines with every {{field}} as a run of non-blank characters
std::vector<std::regex> template_lines() {
  std::ifstream in(root / "decks" / "transfer.sp");
  if (!in) throw std::runtime_error("cannot read decks/transfer.sp");
  std::vector<std::regex> patterns;
  const std::regex field(R"(\\\{\\\{[a-z_]+\\\}\\\})");
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("*@", 0) == 0) continue;
    const std::string escaped = std::regex_replace(line, std::regex(R"([.^$|()\[\]{}*+?\\])"), R"(\$&)");
    patterns.emplace_back(std::regex_replace(escaped, field, R"(\S+)"));
  }
  return patterns;
}

TEST(Subcircuit, TextComesFromTheTemplate) {
  const auto patterns = template_lines();
  for (const Case& c : cases()) {
    SCOPED_TRACE(c.name);
    const std::string text = subcircuit_text(root, c.name, fitted(c));
    EXPECT_EQ(text.find("{{"), std::string::npos);
    EXPECT_EQ(text.find("}}"), std::string::npos);

    std::istringstream stream(text);
    std::vector<std::string> lines;
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
    ASSERT_GE(lines.size(), 3u);
    EXPECT_EQ(lines.front(), ".subckt " + c.name + " drive far gnd");
    EXPECT_EQ(lines.back(), ".ends " + c.name);
    for (const std::string& line : lines) {
      bool found = false;
      for (const auto& pattern : patterns) found = found || std::regex_match(line, pattern);
      EXPECT_TRUE(found) << "not a template line: " << line;
    }
  }
}

TEST(Subcircuit, NamesAreUniqueAndValid) {
  const std::regex name(R"([a-z][a-z0-9_]*)");
  for (const Case& c : cases()) {
    SCOPED_TRACE(c.name);
    const Transfer transfer = fitted(c);
    std::set<std::string> elements;
    std::set<std::string> nodes;
    bool far_driven = false;
    for (const auto& tokens : element_lines(subcircuit_text(root, c.name, transfer))) {
      EXPECT_TRUE(elements.insert(tokens[0]).second) << "element " << tokens[0] << " twice";
      EXPECT_TRUE(std::regex_match(tokens[0], name)) << tokens[0];
      const std::size_t node_count = tokens[0][0] == 'e' ? 4 : 2;
      for (std::size_t i = 1; i <= node_count; ++i) {
        EXPECT_TRUE(std::regex_match(tokens.at(i), name)) << tokens.at(i);
        nodes.insert(tokens[i]);
      }
      far_driven = far_driven || (tokens[0].rfind("esum", 0) == 0 && tokens[1] == "far");
    }
    EXPECT_TRUE(far_driven);
    EXPECT_TRUE(nodes.count("drive") && nodes.count("gnd"));
  }
}

TEST(Subcircuit, SumIsStackedFromGroundToFar) {
  const auto lines = element_lines(subcircuit_text(root, "stack", fitted(cases()[1])));
  std::vector<std::vector<std::string>> sums;
  for (const auto& tokens : lines)
    if (tokens[0].rfind("esum", 0) == 0) sums.push_back(tokens);
  ASSERT_EQ(sums.size(), 2u);
  EXPECT_EQ(sums[0][2], "gnd");
  EXPECT_EQ(sums[1][2], sums[0][1]);
  EXPECT_EQ(sums[1][1], "far");
}

TEST(Subcircuit, ValuesKeepFifteenDigits) {
  Transfer transfer = fitted(cases()[0]);
  transfer.sections[0].capacitance = 1.23456789012345e-13;
  const std::string text = subcircuit_text(root, "digits", transfer);
  EXPECT_NE(text.find("csec1 x1 gnd 1.23456789012345e-13"), std::string::npos) << text;
}

// ---- rejections ------------------------------------------------------------

TEST(Subcircuit, ElementsThatAreNotPositiveThrow) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const Transfer one = fitted(cases()[0]);
  const Transfer complex = fitted(cases()[2]);

  for (double bad : {0.0, -1e3, nan}) {
    Transfer transfer = one;
    transfer.sections[0].resistance = bad;
    EXPECT_THROW(subcircuit_text(root, "bad", transfer), std::runtime_error) << "R " << bad;
    transfer = one;
    transfer.sections[0].capacitance = bad;
    EXPECT_THROW(subcircuit_text(root, "bad", transfer), std::runtime_error) << "C " << bad;
    transfer = complex;
    transfer.sections[0].inductance = bad;
    EXPECT_THROW(subcircuit_text(root, "bad", transfer), std::runtime_error) << "L " << bad;
  }

  Transfer transfer = one;
  transfer.sections[0].gain = nan;
  EXPECT_THROW(subcircuit_text(root, "bad", transfer), std::runtime_error);
  transfer = complex;
  transfer.sections[0].zero = std::numeric_limits<double>::infinity();
  EXPECT_THROW(subcircuit_text(root, "bad", transfer), std::runtime_error);
  transfer.sections.clear();
  EXPECT_THROW(subcircuit_text(root, "bad", transfer), std::runtime_error);

  // a negative gain is a weight, not an element
  transfer = one;
  transfer.sections[0].gain = -0.5;
  EXPECT_NO_THROW(subcircuit_text(root, "negative", transfer));
}

TEST(Subcircuit, BadNameOrMissingTemplateThrows) {
  const Transfer transfer = fitted(cases()[0]);
  for (const std::string name : {"", "1load", "load.a", "load a", "load/a"})
    EXPECT_THROW(subcircuit_text(root, name, transfer), std::runtime_error) << "'" << name << "'";
  EXPECT_THROW(subcircuit_text(root / "tests" / "cases", "load", transfer), std::runtime_error);
}

}  // namespace
}  // namespace loadmodel::reduce

// ----------------------------------------------------------------------------
// spef_check.cpp  OpenSTA reading of generated nets
// ----------------------------------------------------------------------------
#include "sta/spef_check.h"

#include "rc/tree.h"
#include "spice/process.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <ostream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace loadmodel::sta {

namespace fs = std::filesystem;

namespace {

// ---- text ------------------------------------------------------------------

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t");
  return text.substr(first, last - first + 1);
}

std::vector<std::string> words(const std::string& text) {
  std::vector<std::string> list;
  std::istringstream stream(text);
  std::string word;
  while (stream >> word) list.push_back(word);
  return list;
}

// Whole text as one finite number.
bool parse_number(const std::string& text, double& value) {
  if (text.empty() || std::isspace(static_cast<unsigned char>(text.front()))) return false;
  char* end = nullptr;
  errno = 0;
  value = std::strtod(text.c_str(), &end);
  return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

// ---- SPEF side -------------------------------------------------------------

struct Reference {
  std::string net;
  std::string driver;    // instance/pin as OpenSTA names it
  bool reduced = false;
};

// The driver of a detailed net is the tree builder's, so both agree on which
// pin drives. A reduced net names its own.
Reference reference_of(const rc::SpefFile& spef) {
  const std::size_t count = spef.nets.size() + spef.reduced_nets.size();
  if (count != 1) throw std::runtime_error("SPEF holds " + std::to_string(count) + " nets, not one");
  if (!spef.reduced_nets.empty()) {
    const auto& net = spef.reduced_nets.front();
    std::string driver = net.driver;
    const auto delimiter = driver.rfind(spef.delimiter);
    if (delimiter != std::string::npos) driver[delimiter] = '/';
    return {net.name, driver, true};
  }
  const rc::Tree tree = rc::build_tree(spef.nets.front(), spef.delimiter, "SPEF");
  const auto& driver = tree.driver;
  return {tree.net, driver.instance.empty() ? driver.pin : driver.instance + "/" + driver.pin, false};
}

// ---- OpenSTA side ----------------------------------------------------------

struct AnnotationList {
  std::size_t count = 0;
  std::vector<std::string> drivers;
};

// "Found N ... drivers." followed by N driver lines, each indented by one
// space. A partially annotated driver is followed by its unannotated loads,
// indented by two.
bool read_annotation_list(const std::vector<std::string>& lines, std::size_t& index, const std::regex& header,
                          AnnotationList& list) {
  std::smatch match;
  if (index >= lines.size() || !std::regex_match(lines[index], match, header)) return false;
  try {
    list.count = std::stoul(match[1].str());
  } catch (const std::out_of_range&) {
    return false;
  }
  for (++index; index < lines.size() && !lines[index].empty() && lines[index].front() == ' '; ++index) {
    const std::string& line = lines[index];
    if (line.size() > 1 && line[1] == ' ') continue;
    list.drivers.push_back(trim(line));
  }
  return list.drivers.size() == list.count;
}

}  // namespace

// ---- judge -----------------------------------------------------------------

std::string SpefCheck::reason() const {
  std::string text;
  for (const auto& failure : failures) text += (text.empty() ? "" : ", ") + failure;
  return text;
}

double totals_capacitance(const rc::SpefFile& spef) {
  const std::string* found = nullptr;
  for (const auto& comment : spef.comments) {
    if (comment.rfind("Totals:", 0) != 0) continue;
    if (found) throw std::runtime_error("SPEF has more than one Totals line");
    found = &comment;
  }
  if (!found) throw std::runtime_error("SPEF has no Totals line");

  std::istringstream fields(found->substr(7));
  std::string field;
  while (std::getline(fields, field, ',')) {
    const auto parts = words(field);
    if (parts.empty() || parts.front() != "capacitance") continue;
    double value = 0;
    if (parts.size() != 3 || parts[2] != "fF" || !parse_number(parts[1], value) || !(value > 0))
      throw std::runtime_error("garbled Totals capacitance '" + trim(field) + "'");
    return value * 1e-15;
  }
  throw std::runtime_error("Totals line gives no capacitance");
}

SpefCheck judge_spef_report(const std::string& output, const rc::SpefFile& spef) {
  SpefCheck check;
  Reference reference;
  try {
    reference = reference_of(spef);
  } catch (const std::exception& error) {
    check.failures.push_back(error.what());
  }
  try {
    check.totals = totals_capacitance(spef);
  } catch (const std::exception& error) {
    check.failures.push_back(error.what());
  }

  const auto lines = split_lines(output);

  // warnings and errors
  std::string first_warning;
  for (const auto& line : lines) {
    if (line.find("Warning") == std::string::npos && line.find("Error") == std::string::npos) continue;
    if (!check.warnings++) first_warning = trim(line);
  }
  if (check.warnings)
    check.failures.push_back(std::to_string(check.warnings) + " OpenSTA warning or error lines, first '" +
                             first_warning + "'");

  // annotation report
  static const std::regex unannotated_header(R"(Found (\d+) unannotated drivers\.)");
  static const std::regex partial_header(R"(Found (\d+) partially unannotated drivers\.)");
  const auto start = std::find_if(lines.begin(), lines.end(), [](const std::string& line) {
    return std::regex_match(line, unannotated_header);
  });
  if (start == lines.end()) {
    check.failures.push_back("no parasitic annotation report");
  } else {
    std::size_t index = static_cast<std::size_t>(start - lines.begin());
    AnnotationList unannotated, partial;
    if (!read_annotation_list(lines, index, unannotated_header, unannotated) ||
        !read_annotation_list(lines, index, partial_header, partial)) {
      check.failures.push_back("garbled parasitic annotation report");
    } else if (!reference.driver.empty()) {
      const auto holds = [&](const AnnotationList& list) {
        return std::find(list.drivers.begin(), list.drivers.end(), reference.driver) != list.drivers.end();
      };
      if (holds(unannotated)) check.failures.push_back("driver " + reference.driver + " is unannotated");
      if (holds(partial)) check.failures.push_back("driver " + reference.driver + " is partially annotated");
    }
  }

  // wire capacitance of the net
  const auto net_line = std::find_if(lines.begin(), lines.end(), [&](const std::string& line) {
    return !reference.net.empty() && line == "Net " + reference.net;
  });
  const auto wire_line = std::find_if(net_line, lines.end(), [](const std::string& line) {
    return trim(line).rfind("Wire capacitance:", 0) == 0;
  });
  if (net_line == lines.end() || wire_line == lines.end()) {
    check.failures.push_back("no Wire capacitance line" +
                             (reference.net.empty() ? std::string() : " for net " + reference.net));
  } else {
    const std::string text = trim(trim(*wire_line).substr(17));
    const auto dash = text.find('-', 1);
    double low = 0, high = 0;
    bool parsed = false;
    if (dash == std::string::npos) {
      parsed = parse_number(text, low);
      high = low;
    } else {
      parsed = parse_number(text.substr(0, dash), low) && parse_number(text.substr(dash + 1), high);
    }
    if (!parsed || low < 0 || high < 0) {
      check.failures.push_back("garbled Wire capacitance '" + text + "'");
    } else if (reference.reduced) {
      // OpenSTA 3.1.0 keeps an *R_NET for the rising edge at max only, so the
      // pair runs from zero to the pi total less the loads' rise_capacitance.
      check.wire = high * 1e-15;
      if (low != 0)
        check.failures.push_back("Wire capacitance of a reduced net starts at " + format("%.6f", low) +
                                 " fF, not 0, so OpenSTA times more than its rising edge with the *R_NET");
    } else {
      const double greater = std::max(low, high);
      check.wire = greater * 1e-15;
      const double spread = greater > 0 ? std::fabs(high - low) / greater : 0;
      if (spread > spef_check_limit)
        check.failures.push_back("Wire capacitance min and max differ by " + format("%.2e", spread) + " relative");
    }
  }

  // against the Totals line
  if (std::isfinite(check.wire) && std::isfinite(check.totals)) {
    check.relative = (check.wire - check.totals) / check.totals;
    if (std::fabs(check.relative) > spef_check_limit)
      check.failures.push_back("OpenSTA and Totals differ by " + format("%+.2e", check.relative) + " relative");
  }
  return check;
}

SpefCheck check_spef(const fs::path& spef_file, const fs::path& liberty, const fs::path& script,
                     const fs::path& log_folder, const std::string& sta) {
  SpefCheck check;
  const auto fail = [&](const std::string& failure) {
    check.failures.push_back(failure);
    check.file = spef_file.string();
    return check;
  };

  // inputs
  rc::SpefFile spef;
  try {
    spef = rc::read_spef(spef_file);
  } catch (const std::exception& error) {
    return fail(std::string("cannot read SPEF: ") + error.what());
  }
  fs::path verilog = spef_file;
  verilog.replace_extension(".v");
  if (!fs::is_regular_file(verilog)) return fail("no Verilog " + verilog.string());
  if (!fs::is_regular_file(liberty)) return fail("no Liberty " + liberty.string());
  if (!fs::is_regular_file(script)) return fail("no OpenSTA script " + script.string());
  if (spef.design.empty()) return fail("SPEF names no design");
  const std::size_t count = spef.nets.size() + spef.reduced_nets.size();
  if (count != 1) return fail("SPEF holds " + std::to_string(count) + " nets, not one");
  const std::string net = spef.nets.empty() ? spef.reduced_nets.front().name : spef.nets.front().name;

  // OpenSTA
  std::error_code error;
  fs::create_directories(log_folder, error);
  // tuning and unseen nets share design names, so the log is named by path
  std::string log_name = spef_file.relative_path().replace_extension(".log").string();
  std::replace(log_name.begin(), log_name.end(), '/', '_');
  const fs::path log = log_folder / log_name;
  fs::remove(log, error);
  const std::string failure = spice::run_process(sta, {"-no_init", "-no_splash", "-exit", script.string()}, {}, log,
                                                 {{"LOADMODEL_LIBERTY", liberty.string()},
                                                  {"LOADMODEL_VERILOG", verilog.string()},
                                                  {"LOADMODEL_TOP",     spef.design},
                                                  {"LOADMODEL_SPEF",    spef_file.string()},
                                                  {"LOADMODEL_NET",     net}});
  std::ifstream in(log, std::ios::binary);
  std::ostringstream output;
  output << in.rdbuf();
  check = judge_spef_report(output.str(), spef);
  check.file = spef_file.string();
  if (!in) check.failures.insert(check.failures.begin(), "no OpenSTA log " + log.string());
  if (!failure.empty()) check.failures.insert(check.failures.begin(), failure);
  return check;
}

// ---- inputs ----------------------------------------------------------------

// ---- report ----------------------------------------------------------------

int report_spef_checks(const std::vector<fs::path>& paths, const fs::path& liberty, const fs::path& script,
                       const fs::path& log_folder, std::ostream& out, const std::string& sta) {
  const auto inputs = rc::spef_inputs(paths);

  std::size_t width = 0;
  for (const auto& input : inputs) width = std::max(width, input.first.string().size());
  const auto number = [](const char* pattern, double value) {
    if (std::isfinite(value)) return format(pattern, value);
    return std::string(format(pattern, 0.0).size() - 1, ' ') + "-";
  };

  out << "OpenSTA reading of SPEF, Liberty " << liberty.string() << "\n";
  std::size_t nets = 0, passed = 0, unusable = 0;
  for (const auto& [file, problem] : inputs) {
    SpefCheck check;
    if (problem.empty()) {
      check = check_spef(file, liberty, script, log_folder, sta);
      ++nets;
      if (check.passed()) ++passed;
    } else {
      check.file = file.string();
      check.failures.push_back(problem);
      ++unusable;
    }

    std::string line = "  " + check.file + std::string(width - check.file.size(), ' ');
    line += "  OpenSTA " + number("%12.6f", check.wire * 1e15) + " fF";
    line += "  Totals " + number("%10.4f", check.totals * 1e15) + " fF";
    line += "  difference " + number("%+9.2e", check.relative);
    line += "  warnings " + std::to_string(check.warnings);
    line += check.passed() ? "  pass" : "  FAIL " + check.reason();
    out << line << "\n" << std::flush;
  }

  // summary
  std::string summary = std::to_string(passed) + " of " + std::to_string(nets) + " nets passed";
  if (unusable) summary += ", " + std::to_string(unusable) + (unusable == 1 ? " path" : " paths") + " without a net";
  const bool clean = nets > 0 && passed == nets && unusable == 0;
  out << "verify spef: " << (clean ? "pass, " : "FAIL, ") << (nets ? summary : "no net found") << "\n";
  return clean ? 0 : 1;
}

}  // namespace loadmodel::sta

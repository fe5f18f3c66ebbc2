// ----------------------------------------------------------------------------
// result.cpp  RESULT lines of an ngspice log
// ----------------------------------------------------------------------------
#include "spice/result.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>
#include <stdexcept>

namespace loadmodel::spice {

namespace {

// ---- line tests ------------------------------------------------------------

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

bool is_error_line(const std::string& line) {
  const std::string text = lower(line);
  const std::size_t start = text.find_first_not_of(" \t");
  if (start != std::string::npos && text.compare(start, 5, "error") == 0 && start + 5 < text.size() &&
      (text[start + 5] == ':' || text[start + 5] == ' '))
    return true;
  for (const char* mark : {"failed!", "fatal", "timestep too small", "aborted"})
    if (text.find(mark) != std::string::npos) return true;
  return false;
}

bool parse_number(const std::string& text, double& value) {
  const char* begin = text.c_str();
  char* end = nullptr;
  value = std::strtod(begin, &end);
  return end == begin + text.size() && std::isfinite(value);
}

std::string quote(std::size_t number, const std::string& line) {
  return "line " + std::to_string(number) + " '" + line + "'";
}

}  // namespace

// ---- parser ----------------------------------------------------------------

std::map<std::string, PointResult> parse_results(const std::string& log_text,
                                                 const std::vector<std::string>& expected_points,
                                                 const std::string& deck_name,
                                                 const std::string& log_path) {
  const std::set<std::string> expected(expected_points.begin(), expected_points.end());
  std::map<std::string, PointResult> results;
  std::map<std::string, std::size_t> printed_on;

  // RESULT line problems are listed first, as they name the point, then the
  // ngspice error lines, then missing points, which usually follow from an
  // error line.
  std::vector<std::string> point_problems;
  std::vector<std::string> error_lines;

  std::istringstream stream(log_text);
  std::string line;
  std::size_t number = 0;
  while (std::getline(stream, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();

    std::istringstream fields(line);
    std::string token;
    fields >> token;
    if (token != "RESULT") {
      if (is_error_line(line)) error_lines.push_back(quote(number, line));
      continue;
    }

    // point field
    fields >> token;
    if (token.rfind("point=", 0) != 0 || token.size() == 6) {
      point_problems.push_back("garbled RESULT " + quote(number, line) + ", no point field first");
      continue;
    }
    const std::string point = token.substr(6);
    const std::string where = "point " + point + ": ";

    if (!expected.count(point)) {
      point_problems.push_back(where + "not expected, " + quote(number, line));
      continue;
    }
    if (printed_on.count(point)) {
      point_problems.push_back(where + "printed twice, on lines " + std::to_string(printed_on[point]) +
                               " and " + std::to_string(number));
      continue;
    }
    printed_on[point] = number;

    // measurement fields
    PointResult figures;
    bool garbled = false;
    while (fields >> token) {
      const std::size_t equals = token.find('=');
      const std::string name = token.substr(0, equals);
      if (equals == std::string::npos || equals == 0 || figures.count(name)) {
        garbled = true;
        break;
      }
      const std::string value = token.substr(equals + 1);
      if (value.empty()) {
        point_problems.push_back(where + "measurement " + name + " failed, " + quote(number, line));
        figures[name] = 0.0;
        continue;
      }
      if (!parse_number(value, figures[name])) {
        garbled = true;
        break;
      }
    }
    if (garbled || figures.empty()) {
      point_problems.push_back(where + "garbled RESULT " + quote(number, line));
      continue;
    }
    results[point] = figures;
  }

  // report
  std::vector<std::string> problems = point_problems;
  problems.insert(problems.end(), error_lines.begin(), error_lines.end());
  for (const std::string& point : expected_points)
    if (!printed_on.count(point)) problems.push_back("point " + point + ": missing from the log");
  if (problems.empty()) return results;

  const std::size_t shown = std::min<std::size_t>(problems.size(), 4);
  std::string message = deck_name + ": ";
  for (std::size_t i = 0; i < shown; ++i) message += (i ? "; " : "") + problems[i];
  if (problems.size() > shown) message += "; and " + std::to_string(problems.size() - shown) + " more";
  message += " (log " + log_path + ")";
  throw std::runtime_error(message);
}

}  // namespace loadmodel::spice

// ----------------------------------------------------------------------------
// reader.cpp  pin capacitances from a written Liberty
// ----------------------------------------------------------------------------
#include "liberty/reader.h"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "liberty/header.h"

namespace loadmodel::liberty {

namespace {

std::string strip_comments(const std::string& text) {
  std::string result;
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (text.compare(i, 2, "/*") == 0) {
      const auto end = text.find("*/", i + 2);
      if (end == std::string::npos) return result;
      i = end + 1;
      continue;
    }
    result += text[i];
  }
  return result;
}

double parse_value(const std::string& text, const std::string& where) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used != text.size() || !std::isfinite(value)) throw std::runtime_error(where + ": garbled value '" + text + "'");
  return value;
}

}  // namespace

std::vector<PinCapacitanceEntry> read_pin_capacitances(const std::filesystem::path& file) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error("cannot read Liberty " + file.string());
  std::ostringstream buffer;
  buffer << in.rdbuf();
  const std::string text = strip_comments(buffer.str());
  const double scale = read_header(file).farads_per_capacitance_unit();

  // groups and attributes, statement by statement
  const std::regex group(R"re(^\s*([A-Za-z_]+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{)re");
  const std::regex attribute(R"re(^\s*([A-Za-z_]+)\s*:\s*"?([^";]*)"?\s*;)re");
  std::vector<std::pair<std::string, std::string>> stack;
  std::vector<PinCapacitanceEntry> entries;
  std::string direction;
  bool has_rise = false, has_fall = false;
  PinCapacitanceEntry current;

  std::size_t position = 0;
  while (position < text.size()) {
    const auto next = text.find_first_of("{};", position);
    if (next == std::string::npos) {
      if (text.find_first_not_of(" \t\r\n", position) != std::string::npos)
        throw std::runtime_error(file.string() + ": text after the last statement");
      break;
    }
    const std::string statement = text.substr(position, next - position + 1);
    position = next + 1;
    std::smatch match;

    if (text[next] == '{') {
      if (!std::regex_search(statement, match, group)) throw std::runtime_error(file.string() + ": garbled group '" + statement + "'");
      stack.emplace_back(match[1], match[2]);
      if (match[1] == "pin") {
        current = {};
        current.pin = match[2];
        current.cell = stack.size() >= 2 ? stack[stack.size() - 2].second : "";
        direction.clear();
        has_rise = has_fall = false;
      }
      continue;
    }
    if (text[next] == '}') {
      if (stack.empty()) throw std::runtime_error(file.string() + ": unbalanced '}'");
      if (stack.back().first == "pin" && direction == "input") {
        const std::string where = file.string() + ": " + current.cell + "/" + current.pin;
        if (!has_rise || !has_fall) throw std::runtime_error(where + ": input pin lacks rise_capacitance or fall_capacitance");
        entries.push_back(current);
      }
      stack.pop_back();
      continue;
    }
    if (stack.empty() || stack.back().first != "pin") continue;
    if (!std::regex_search(statement, match, attribute)) continue;
    const std::string name = match[1], value = match[2];
    const std::string where = file.string() + ": " + current.cell + "/" + current.pin + " " + name;
    if (name == "direction") direction = value;
    if (name == "rise_capacitance") current.rise = parse_value(value, where) * scale, has_rise = true;
    if (name == "fall_capacitance") current.fall = parse_value(value, where) * scale, has_fall = true;
  }
  if (!stack.empty()) throw std::runtime_error(file.string() + ": group " + stack.back().first + " is not closed");
  if (entries.empty()) throw std::runtime_error(file.string() + ": no input pin with capacitance");
  return entries;
}

}  // namespace loadmodel::liberty

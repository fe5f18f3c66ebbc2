// ----------------------------------------------------------------------------
// header.cpp  Liberty library header reader
// ----------------------------------------------------------------------------
#include "liberty/header.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <optional>
#include <set>
#include <stdexcept>
#include <string_view>

namespace loadmodel::liberty {

namespace {

// ----------------------------------------------------------------------------
// Values and units
// ----------------------------------------------------------------------------

std::optional<double> parse_number(std::string_view text) {
  double value = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, value);
  if (text.empty() || error != std::errc() || stop != end || !std::isfinite(value))
    return std::nullopt;
  return value;
}

std::optional<double> prefix_scale(std::string_view prefix) {
  if (prefix.empty()) return 1.0;
  if (prefix.size() != 1) return std::nullopt;
  switch (prefix[0]) {
    case 'f': return 1e-15;
    case 'p': return 1e-12;
    case 'n': return 1e-9;
    case 'u': return 1e-6;
    case 'm': return 1e-3;
    case 'k': return 1e3;
    case 'M': return 1e6;
    default:  return std::nullopt;
  }
}

// "10ps" with base "s" gives 1e-11
std::optional<double> unit_scale(std::string_view text, std::string_view base) {
  double count = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, count);
  if (error != std::errc() || !std::isfinite(count) || count <= 0) return std::nullopt;

  std::string_view suffix(stop, static_cast<std::size_t>(end - stop));
  if (suffix.size() < base.size() || suffix.substr(suffix.size() - base.size()) != base)
    return std::nullopt;
  auto scale = prefix_scale(suffix.substr(0, suffix.size() - base.size()));
  if (!scale) return std::nullopt;
  return count * *scale;
}

std::string format_number(double value) {
  char text[32];
  auto result = std::to_chars(text, text + sizeof text, value);
  return std::string(text, result.ptr);
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// ----------------------------------------------------------------------------
// Attribute tables
// ----------------------------------------------------------------------------

struct UnitField {
  const char* name;
  const char* base;
  std::string KitHeader::*member;
};

struct NumberField {
  const char* name;
  double KitHeader::*member;
};

const UnitField unit_fields[] = {
    {"time_unit",               "s",   &KitHeader::time_unit},
    {"voltage_unit",            "V",   &KitHeader::voltage_unit},
    {"current_unit",            "A",   &KitHeader::current_unit},
    {"pulling_resistance_unit", "ohm", &KitHeader::pulling_resistance_unit},
};

const NumberField number_fields[] = {
    {"input_threshold_pct_rise",      &KitHeader::input_threshold_pct_rise},
    {"input_threshold_pct_fall",      &KitHeader::input_threshold_pct_fall},
    {"output_threshold_pct_rise",     &KitHeader::output_threshold_pct_rise},
    {"output_threshold_pct_fall",     &KitHeader::output_threshold_pct_fall},
    {"slew_lower_threshold_pct_rise", &KitHeader::slew_lower_threshold_pct_rise},
    {"slew_lower_threshold_pct_fall", &KitHeader::slew_lower_threshold_pct_fall},
    {"slew_upper_threshold_pct_rise", &KitHeader::slew_upper_threshold_pct_rise},
    {"slew_upper_threshold_pct_fall", &KitHeader::slew_upper_threshold_pct_fall},
    {"slew_derate_from_library",      &KitHeader::slew_derate_from_library},
};

const char* const capacitance_name = "capacitive_load_unit";

// ----------------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------------

enum class Kind { word, string, punct, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
  bool starts_line = false;
};

class Lexer {
 public:
  explicit Lexer(std::istream& in) : in_(in) {}

  Token next() {
    bool new_line = skip_blank();
    Token token;
    token.line = line_;
    token.starts_line = new_line;

    int c = in_.get();
    if (c == EOF) return token;
    if (c == '"') {
      token.kind = Kind::string;
      read_string(token.text);
    } else if (is_punct(c)) {
      token.kind = Kind::punct;
      token.text = static_cast<char>(c);
    } else {
      token.kind = Kind::word;
      token.text = static_cast<char>(c);
      while (in_.peek() != EOF && !is_space(in_.peek()) && !is_punct(in_.peek()) &&
             in_.peek() != '"' && in_.peek() != '\\' && !comment_ahead())
        token.text += static_cast<char>(in_.get());
    }
    return token;
  }

 private:
  static bool is_space(int c) { return std::isspace(c) != 0; }
  static bool is_punct(int c) {
    return c == ':' || c == ';' || c == '(' || c == ')' || c == '{' || c == '}' || c == ',';
  }

  bool comment_ahead() {
    if (in_.peek() != '/') return false;
    in_.get();
    bool star = in_.peek() == '*';
    in_.unget();
    return star;
  }

  // Whitespace, comments and backslash continuations. Returns true if a line
  // break was passed that was not continued.
  bool skip_blank() {
    bool new_line = false;
    for (;;) {
      int c = in_.peek();
      if (c == '\n') {
        ++line_;
        new_line = true;
        in_.get();
      } else if (is_space(c)) {
        in_.get();
      } else if (c == '\\') {
        in_.get();
        while (in_.peek() == ' ' || in_.peek() == '\t' || in_.peek() == '\r') in_.get();
        if (in_.peek() == '\n') {
          ++line_;
          in_.get();
        }
      } else if (comment_ahead()) {
        in_.get();
        in_.get();
        int previous = 0;
        for (int d = in_.get(); d != EOF; d = in_.get()) {
          if (d == '\n') ++line_;
          if (previous == '*' && d == '/') break;
          previous = d;
        }
      } else {
        return new_line;
      }
    }
  }

  void read_string(std::string& text) {
    for (int c = in_.get(); c != EOF && c != '"'; c = in_.get()) {
      if (c == '\\' && in_.peek() == '\n') {
        ++line_;
        in_.get();
        continue;
      }
      if (c == '\\' && in_.peek() != EOF) c = in_.get();
      if (c == '\n') ++line_;
      text += static_cast<char>(c);
    }
  }

  std::istream& in_;
  int line_ = 1;
};

// ----------------------------------------------------------------------------
// Header parser
// ----------------------------------------------------------------------------

class HeaderParser {
 public:
  HeaderParser(std::istream& in, const std::filesystem::path& file) : lexer_(in), file_(file) {}

  KitHeader parse() {
    int depth = 0;
    bool in_library = false;
    Token token = advance();

    while (token.kind != Kind::end) {
      if (token.kind == Kind::punct && token.text == "{") {
        ++depth;
        token = advance();
        continue;
      }
      if (token.kind == Kind::punct && token.text == "}") {
        if (--depth == 0 && in_library) break;
        token = advance();
        continue;
      }
      if (token.kind != Kind::word) {
        token = advance();
        continue;
      }

      Token name = token;
      token = advance();

      // simple attribute
      if (token.kind == Kind::punct && token.text == ":") {
        std::vector<Token> value;
        token = advance();
        while (token.kind != Kind::end && !token.starts_line &&
               !(token.kind == Kind::punct && (token.text == ";" || token.text == "}"))) {
          value.push_back(token);
          token = advance();
        }
        if (token.kind == Kind::punct && token.text == ";") token = advance();
        if (depth == 1 && in_library) take_simple(name, value);
        continue;
      }

      // group or complex attribute
      if (token.kind == Kind::punct && token.text == "(") {
        if (name.text == "cell") {
          if (!in_library) fail(name, "library", "cell group comes before any library group");
          return finish();
        }
        std::vector<std::vector<Token>> arguments(1);
        for (token = advance(); token.kind != Kind::end && !(token.kind == Kind::punct && token.text == ")");
             token = advance()) {
          if (token.kind == Kind::punct && token.text == ",")
            arguments.emplace_back();
          else
            arguments.back().push_back(token);
        }
        token = advance();
        if (token.kind == Kind::punct && token.text == "{") {
          if (depth == 0 && name.text == "library") in_library = true;
        } else if (depth == 1 && in_library && name.text == capacitance_name) {
          take_capacitance(name, arguments);
        }
        continue;
      }
    }

    if (!in_library) throw std::runtime_error(file_.string() + ": no library group found");
    throw std::runtime_error(file_.string() + ": no cell group found in the library group");
  }

 private:
  Token advance() { return lexer_.next(); }

  [[noreturn]] void fail(const Token& at, const std::string& attribute, const std::string& problem) const {
    throw std::runtime_error(file_.string() + ":" + std::to_string(at.line) + ": " + attribute + ": " + problem);
  }

  void take_simple(const Token& name, const std::vector<Token>& value) {
    std::string text = value.size() == 1 ? value[0].text : std::string();
    auto garbled = [&](const std::string& expected) {
      std::string shown;
      for (const Token& part : value) shown += (shown.empty() ? "" : " ") + part.text;
      fail(name, name.text, "value '" + shown + "' is not " + expected);
    };

    for (const UnitField& field : unit_fields) {
      if (name.text != field.name) continue;
      if (value.size() != 1 || !unit_scale(text, field.base))
        garbled(std::string("a number and a unit of ") + field.base);
      if (seen_.count(field.name) && header_.*field.member != text)
        fail(name, name.text, "given twice, as '" + header_.*field.member + "' and '" + text + "'");
      header_.*field.member = text;
      seen_.insert(field.name);
      return;
    }

    for (const NumberField& field : number_fields) {
      if (name.text != field.name) continue;
      auto number = value.size() == 1 ? parse_number(text) : std::nullopt;
      if (!number) garbled("a number");
      if (seen_.count(field.name) && header_.*field.member != *number)
        fail(name, name.text,
             "given twice, as " + format_number(header_.*field.member) + " and " + format_number(*number));
      header_.*field.member = *number;
      seen_.insert(field.name);
      return;
    }
  }

  void take_capacitance(const Token& name, const std::vector<std::vector<Token>>& arguments) {
    bool shaped = arguments.size() == 2 && arguments[0].size() == 1 && arguments[1].size() == 1;
    auto scale = shaped ? parse_number(arguments[0][0].text) : std::nullopt;
    std::string unit = shaped ? lower(arguments[1][0].text) : std::string();
    bool known = !unit.empty() && unit.back() == 'f' && prefix_scale(unit.substr(0, unit.size() - 1));
    if (!scale || *scale <= 0 || !known)
      fail(name, name.text, "expected a positive scale and a farad unit such as (1, pf)");

    if (seen_.count(capacitance_name) &&
        (header_.capacitive_load_scale != *scale || header_.capacitive_load_unit != unit))
      fail(name, name.text, "given twice with different values");
    header_.capacitive_load_scale = *scale;
    header_.capacitive_load_unit = unit;
    seen_.insert(capacitance_name);
  }

  KitHeader finish() const {
    std::vector<std::string> missing;
    for (const UnitField& field : unit_fields)
      if (!seen_.count(field.name)) missing.push_back(field.name);
    if (!seen_.count(capacitance_name)) missing.push_back(capacitance_name);
    for (const NumberField& field : number_fields)
      if (!seen_.count(field.name)) missing.push_back(field.name);

    if (!missing.empty()) {
      std::string names;
      for (const std::string& name : missing) names += (names.empty() ? "" : ", ") + name;
      throw std::runtime_error(file_.string() + ": missing at library level: " + names);
    }
    return header_;
  }

  Lexer lexer_;
  std::filesystem::path file_;
  KitHeader header_;
  std::set<std::string> seen_;
};

}  // namespace

// ----------------------------------------------------------------------------
// Unit conversion
// ----------------------------------------------------------------------------

double KitHeader::seconds_per_time_unit() const {
  auto scale = unit_scale(time_unit, "s");
  if (!scale) throw std::runtime_error("time_unit '" + time_unit + "' is not a known time unit");
  return *scale;
}

double KitHeader::volts_per_voltage_unit() const {
  auto scale = unit_scale(voltage_unit, "V");
  if (!scale) throw std::runtime_error("voltage_unit '" + voltage_unit + "' is not a known voltage unit");
  return *scale;
}

double KitHeader::farads_per_capacitance_unit() const {
  const std::string& unit = capacitive_load_unit;
  auto scale = !unit.empty() && unit.back() == 'f' ? prefix_scale(unit.substr(0, unit.size() - 1))
                                                   : std::nullopt;
  if (!scale || !(capacitive_load_scale > 0))
    throw std::runtime_error("capacitive_load_unit (" + format_number(capacitive_load_scale) + ", " + unit +
                             ") is not a known capacitance unit");
  return capacitive_load_scale * *scale;
}

// ----------------------------------------------------------------------------
// Readers
// ----------------------------------------------------------------------------

KitHeader read_header(const std::filesystem::path& file) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error(file.string() + ": cannot open Liberty file");
  KitHeader header = HeaderParser(in, file).parse();
  if (in.bad()) throw std::runtime_error(file.string() + ": read error");
  return header;
}

KitHeader read_kit_header(const std::vector<std::filesystem::path>& files) {
  if (files.empty()) throw std::runtime_error("read_kit_header: no Liberty files given");

  KitHeader first = read_header(files.front());
  for (std::size_t k = 1; k < files.size(); ++k) {
    KitHeader other = read_header(files[k]);
    auto disagree = [&](const std::string& attribute, const std::string& a, const std::string& b) {
      throw std::runtime_error(attribute + " differs between " + files.front().string() + " (" + a + ") and " +
                               files[k].string() + " (" + b + ")");
    };

    for (const UnitField& field : unit_fields)
      if (first.*field.member != other.*field.member)
        disagree(field.name, first.*field.member, other.*field.member);

    if (first.capacitive_load_scale != other.capacitive_load_scale ||
        first.capacitive_load_unit != other.capacitive_load_unit)
      disagree(capacitance_name, format_number(first.capacitive_load_scale) + ", " + first.capacitive_load_unit,
               format_number(other.capacitive_load_scale) + ", " + other.capacitive_load_unit);

    for (const NumberField& field : number_fields)
      if (first.*field.member != other.*field.member)
        disagree(field.name, format_number(first.*field.member), format_number(other.*field.member));
  }
  return first;
}

}  // namespace loadmodel::liberty

// ----------------------------------------------------------------------------
// spef.cpp  SPEF detailed and reduced nets, reader and writer
// ----------------------------------------------------------------------------
#include "rc/spef.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <ostream>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace loadmodel::rc {

namespace {

struct Unit {
  const char* name;
  double scale;
};

const Unit time_units[]        = {{"S", 1}, {"NS", 1e-9}, {"PS", 1e-12}};
const Unit capacitance_units[] = {{"PF", 1e-12}, {"FF", 1e-15}};
const Unit resistance_units[]  = {{"KOHM", 1e3}, {"OHM", 1}};
const Unit inductance_units[]  = {{"HENRY", 1}, {"MH", 1e-3}, {"UH", 1e-6}};

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> words;
  std::istringstream in(line);
  for (std::string word; in >> word;) words.push_back(word);
  return words;
}

std::string complex_text(std::complex<double> value) {
  // a zero imaginary part is written as 0, never -0
  const double imaginary = value.imag() == 0 ? 0.0 : value.imag();
  return "( " + spef_number(value.real()) + " " + spef_number(imaginary) + " )";
}

std::string upper(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

class Parser {
 public:
  Parser(const std::string& text, std::string source) : source_(std::move(source)) {
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
      if (!line.empty() && line.back() == '\r') line.pop_back();
      lines_.push_back(line);
    }
  }

  SpefFile parse() {
    SpefFile spef;
    spef.comments.clear();
    read_leading_comments(spef);
    read_header(spef);
    capacitance_unit_ = spef.capacitance_unit;
    resistance_unit_ = spef.resistance_unit;
    time_unit_ = spef.time_unit;
    while (next()) {
      const std::string keyword = words_.front();
      if (keyword == "*NAME_MAP") {
        read_name_map();
      } else if (keyword == "*PORTS" || keyword == "*POWER_NETS" || keyword == "*GROUND_NETS") {
        skip_block();
      } else if (keyword == "*D_NET") {
        DetailedNet net = read_net();
        check_new_name(spef, keyword, net.name, net.line);
        spef.nets.push_back(std::move(net));
      } else if (keyword == "*R_NET") {
        ReducedNet net = read_reduced_net();
        check_new_name(spef, keyword, net.name, net.line);
        spef.reduced_nets.push_back(std::move(net));
      } else {
        fail("garbled line '" + raw_ + "'");
      }
    }
    if (spef.nets.empty() && spef.reduced_nets.empty())
      throw std::runtime_error(source_ + ": missing section *D_NET or *R_NET");
    return spef;
  }

 private:
  std::string source_;
  std::vector<std::string> lines_;
  std::size_t index_ = 0;
  int line_ = 0;
  std::string raw_;
  std::vector<std::string> words_;
  bool pushed_back_ = false;
  std::map<std::string, std::string> names_;
  double capacitance_unit_ = 0;
  double resistance_unit_ = 0;
  double time_unit_ = 0;
  std::map<std::string, int> capacitor_ids_;
  std::map<std::string, int> resistor_ids_;

  [[noreturn]] void fail(const std::string& message) const {
    throw std::runtime_error(source_ + ":" + std::to_string(line_) + ": " + message);
  }

  // next line that holds anything, comments removed
  bool next() {
    if (pushed_back_) {
      pushed_back_ = false;
      return true;
    }
    while (index_ < lines_.size()) {
      raw_ = lines_[index_++];
      line_ = static_cast<int>(index_);
      const auto comment = raw_.find("//");
      words_ = split(comment == std::string::npos ? raw_ : raw_.substr(0, comment));
      if (!words_.empty()) return true;
    }
    words_.clear();
    return false;
  }

  void push_back() { pushed_back_ = true; }

  void check_new_name(const SpefFile& spef, const std::string& keyword, const std::string& name, int line) const {
    const auto repeat = [&](const std::string& earlier_keyword, int earlier_line) {
      const std::string kind = earlier_keyword == keyword ? "" : ", a " + earlier_keyword + ",";
      throw std::runtime_error(source_ + ":" + std::to_string(line) + ": second " + keyword + " " + name +
                               " (the first" + kind + " is on line " + std::to_string(earlier_line) + ")");
    };
    for (const auto& earlier : spef.nets)
      if (earlier.name == name) repeat("*D_NET", earlier.line);
    for (const auto& earlier : spef.reduced_nets)
      if (earlier.name == name) repeat("*R_NET", earlier.line);
  }

  bool at_keyword() const { return !words_.empty() && words_.front().size() > 1 && words_.front()[0] == '*' &&
                                   std::isalpha(static_cast<unsigned char>(words_.front()[1])); }

  void read_leading_comments(SpefFile& spef) {
    while (index_ < lines_.size()) {
      std::string line = lines_[index_];
      if (!line.empty() && line.back() == '\r') line.pop_back();
      const auto start = line.find_first_not_of(" \t");
      if (start == std::string::npos) {
        ++index_;
        continue;
      }
      if (line.compare(start, 2, "//") != 0) return;
      std::string text = line.substr(start + 2);
      if (!text.empty() && text.front() == ' ') text.erase(0, 1);
      spef.comments.push_back(text);
      ++index_;
    }
  }

  std::string quoted(std::size_t first) const {
    std::string rest;
    for (std::size_t i = first; i < words_.size(); ++i) rest += (i > first ? " " : "") + words_[i];
    if (rest.size() < 2 || rest.front() != '"' || rest.back() != '"') fail("garbled line '" + raw_ + "'");
    return rest.substr(1, rest.size() - 2);
  }

  double number(const std::string& text) const {
    std::size_t used = 0;
    double value = 0;
    // stod also takes hexadecimal, inf and nan, none of which SPEF writes
    if (text.find_first_not_of("0123456789+-.eE") == std::string::npos) {
      try {
        value = std::stod(text, &used);
      } catch (const std::exception&) {
        used = 0;
      }
    }
    if (used != text.size() || !std::isfinite(value)) fail("garbled number '" + text + "' in '" + raw_ + "'");
    return value;
  }

  template <std::size_t N>
  double unit(const Unit (&units)[N]) const {
    if (words_.size() != 3) fail("garbled line '" + raw_ + "'");
    const double multiplier = number(words_[1]);
    if (multiplier <= 0) fail("non-positive unit multiplier in '" + raw_ + "'");
    for (const auto& each : units)
      if (upper(words_[2]) == each.name) return multiplier * each.scale;
    fail("unknown unit '" + words_[2] + "' in " + words_[0]);
  }

  char single(const std::string& keyword) const {
    if (words_.size() != 2 || words_[1].size() != 1) fail("garbled " + keyword + " line '" + raw_ + "'");
    return words_[1][0];
  }

  void read_header(SpefFile& spef) {
    const std::vector<std::string> required = {"*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER",
                                               "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"};
    std::map<std::string, int> seen;
    while (next()) {
      const std::string keyword = words_.front();
      if (keyword == "*SPEF") spef.standard = quoted(1);
      else if (keyword == "*DESIGN") spef.design = quoted(1);
      else if (keyword == "*DATE") spef.date = quoted(1);
      else if (keyword == "*VENDOR") spef.vendor = quoted(1);
      else if (keyword == "*PROGRAM") spef.program = quoted(1);
      else if (keyword == "*VERSION") spef.version = quoted(1);
      else if (keyword == "*DESIGN_FLOW") spef.design_flow = quoted(1);
      else if (keyword == "*DIVIDER") spef.divider = single(keyword);
      else if (keyword == "*DELIMITER") spef.delimiter = single(keyword);
      else if (keyword == "*BUS_DELIMITER") {
        if (words_.size() < 2 || words_.size() > 3) fail("garbled *BUS_DELIMITER line '" + raw_ + "'");
        spef.bus_delimiter = words_[1] + (words_.size() == 3 ? " " + words_[2] : "");
      } else if (keyword == "*T_UNIT") spef.time_unit = unit(time_units);
      else if (keyword == "*C_UNIT") spef.capacitance_unit = unit(capacitance_units);
      else if (keyword == "*R_UNIT") spef.resistance_unit = unit(resistance_units);
      else if (keyword == "*L_UNIT") spef.inductance_unit = unit(inductance_units);
      else {
        push_back();
        break;
      }
      if (seen.count(keyword)) fail("second " + keyword + " in the header");
      seen[keyword] = line_;
    }
    for (const auto& keyword : required)
      if (!seen.count(keyword)) throw std::runtime_error(source_ + ": missing header entry " + keyword);
  }

  void read_name_map() {
    if (words_.size() != 1) fail("garbled line '" + raw_ + "'");
    while (next()) {
      if (at_keyword()) {
        push_back();
        return;
      }
      if (words_.size() != 2 || words_[0].size() < 2 || words_[0][0] != '*' ||
          words_[0].find_first_not_of("0123456789", 1) != std::string::npos)
        fail("garbled *NAME_MAP entry '" + raw_ + "'");
      if (!names_.emplace(words_[0], words_[1]).second) fail("second *NAME_MAP entry " + words_[0]);
    }
  }

  void skip_block() {
    while (next()) {
      if (at_keyword() && words_.front() != "*P" && words_.front() != "*I") {
        push_back();
        return;
      }
    }
  }

  // *12 or *12:3 from the name map
  std::string resolve(const std::string& name) const {
    if (name.size() < 2 || name[0] != '*' || !std::isdigit(static_cast<unsigned char>(name[1]))) return name;
    auto end = name.find_first_not_of("0123456789", 1);
    const std::string key = name.substr(0, end);
    const auto found = names_.find(key);
    if (found == names_.end()) fail("name " + key + " is not in the *NAME_MAP");
    return found->second + (end == std::string::npos ? "" : name.substr(end));
  }

  void element_id(const std::string& word, std::map<std::string, int>& seen, const char* section) const {
    if (word.empty() || word.find_first_not_of("0123456789") != std::string::npos)
      fail("garbled element line '" + raw_ + "'");
    if (!seen.emplace(word, line_).second)
      fail(std::string("second ") + section + " element " + word + " (the first is on line " +
           std::to_string(seen[word]) + ")");
  }

  DetailedNet read_net() {
    DetailedNet net;
    net.line = line_;
    capacitor_ids_.clear();
    resistor_ids_.clear();
    if (words_.size() < 3) fail("garbled *D_NET line '" + raw_ + "'");
    net.name = resolve(words_[1]);
    number(words_[2]);

    bool has_conn = false, has_cap = false, has_res = false;
    std::string section;
    while (true) {
      if (!next()) throw std::runtime_error(source_ + ": net " + net.name + " (line " + std::to_string(net.line) +
                                            "): missing *END");
      const std::string first = words_.front();
      if (first == "*END") break;
      if (first == "*D_NET" || first == "*R_NET") fail("net " + net.name + " has no *END before this line");
      if (first == "*CONN" || first == "*CAP" || first == "*RES") {
        if (words_.size() != 1) fail("garbled line '" + raw_ + "'");
        section = first;
        bool& seen = first == "*CONN" ? has_conn : first == "*CAP" ? has_cap : has_res;
        if (seen) fail("second " + first + " section in net " + net.name);
        seen = true;
        continue;
      }
      if (first == "*INDUC") fail("inductors are not read");
      if (section == "*CONN") read_connection(net);
      else if (section == "*CAP") read_capacitor(net);
      else if (section == "*RES") read_resistor(net);
      else fail("garbled line '" + raw_ + "'");
    }
    for (const auto& [name, seen] : {std::pair<const char*, bool>{"*CONN", has_conn},
                                     std::pair<const char*, bool>{"*CAP", has_cap},
                                     std::pair<const char*, bool>{"*RES", has_res}})
      if (!seen) throw std::runtime_error(source_ + ": net " + net.name + " (line " + std::to_string(net.line) +
                                          "): missing section " + name);
    return net;
  }

  void read_connection(DetailedNet& net) {
    Connection connection;
    connection.line = line_;
    if (words_.size() < 3 || (words_[0] != "*P" && words_[0] != "*I")) fail("garbled *CONN entry '" + raw_ + "'");
    connection.port = words_[0] == "*P";
    connection.name = resolve(words_[1]);
    if (words_[2].size() != 1 || std::string("IOB").find(words_[2][0]) == std::string::npos)
      fail("garbled direction '" + words_[2] + "' in '" + raw_ + "'");
    connection.direction = words_[2][0];
    // optional *C x y, *L load, *S slews, *D cell
    for (std::size_t i = 3; i < words_.size();) {
      const std::string& key = words_[i];
      const std::size_t count = (key == "*C" || key == "*S") ? 2 : (key == "*L" || key == "*D") ? 1 : 0;
      if (count == 0 || i + count >= words_.size()) fail("garbled *CONN entry '" + raw_ + "'");
      if (key == "*D") connection.cell = resolve(words_[i + 1]);
      else
        for (std::size_t k = 1; k <= count; ++k) number(words_[i + k]);
      i += count + 1;
    }
    net.connections.push_back(connection);
  }

  // A grounded capacitor of zero is read: routed flows write 0 at many pin
  // nodes. A negative one and a coupling capacitor are refused.
  void read_capacitor(DetailedNet& net) {
    if (words_.size() == 4)
      fail("coupling capacitor " + words_[0] + " between " + words_[1] + " and " + words_[2] + " in net " + net.name +
           " is refused ('" + raw_ + "'): the reduction takes grounded trees only, and grounding a coupling "
           "capacitor (or dropping it) is left to the user");
    if (words_.size() != 3) fail("garbled *CAP entry '" + raw_ + "'");
    element_id(words_[0], capacitor_ids_, "*CAP");
    Capacitor capacitor{resolve(words_[1]), number(words_[2]), line_, words_[0]};
    if (capacitor.value < 0)
      fail("negative capacitor " + words_[0] + " at node " + capacitor.node + " (" + words_[2] + ")");
    // -0 is read as 0, so that the writer never gives -0
    if (capacitor.value == 0) capacitor.value = 0.0;
    capacitor.value *= capacitance_unit_;
    net.capacitors.push_back(capacitor);
  }

  void read_resistor(DetailedNet& net) {
    if (words_.size() != 4) fail("garbled *RES entry '" + raw_ + "'");
    element_id(words_[0], resistor_ids_, "*RES");
    Resistor resistor{resolve(words_[1]), resolve(words_[2]), number(words_[3]), line_, words_[0]};
    if (resistor.value <= 0)
      fail("non-positive resistor " + words_[0] + " between " + resistor.from + " and " + resistor.to);
    resistor.value *= resistance_unit_;
    net.resistors.push_back(resistor);
  }

  // ---- reduced nets --------------------------------------------------------

  ReducedNet read_reduced_net() {
    ReducedNet net;
    net.line = line_;
    if (words_.size() != 3) fail("garbled *R_NET line '" + raw_ + "'");
    net.name = resolve(words_[1]);
    net.total_capacitance = number(words_[2]);
    if (net.total_capacitance <= 0) fail("non-positive total capacitance of *R_NET " + net.name);
    net.total_capacitance *= capacitance_unit_;

    // *DRIVER, *CELL, *C2_R1_C1 and *LOADS in this order, then *RC entries
    const std::vector<std::string> order = {"*DRIVER", "*CELL", "*C2_R1_C1", "*LOADS"};
    std::size_t step = 0;
    while (true) {
      if (!next()) throw std::runtime_error(source_ + ": net " + net.name + " (line " + std::to_string(net.line) +
                                            "): missing *END");
      const std::string first = words_.front();
      if (first == "*END") break;
      if (first == "*D_NET" || first == "*R_NET") fail("net " + net.name + " has no *END before this line");

      const auto found = std::find(order.begin(), order.end(), first);
      const std::size_t index = static_cast<std::size_t>(found - order.begin());
      if (found != order.end() && index < step) fail("second " + first + " in net " + net.name);
      if (found != order.end() && index > step) fail("net " + net.name + ": missing " + order[step] + " before " + first);
      if (first == "*RC" && step < order.size())
        fail("net " + net.name + ": missing " + order[step] + " before *RC");

      if (first == "*DRIVER" || first == "*CELL") {
        if (words_.size() != 2) fail("garbled " + first + " line '" + raw_ + "'");
        (first == "*DRIVER" ? net.driver : net.cell) = resolve(words_[1]);
      } else if (first == "*C2_R1_C1") {
        read_pi(net);
      } else if (first == "*LOADS") {
        if (words_.size() != 1) fail("garbled line '" + raw_ + "'");
      } else if (first == "*RC") {
        read_reduced_load(net);
        continue;
      } else {
        fail("garbled line '" + raw_ + "'");
      }
      ++step;
    }
    if (step < order.size())
      throw std::runtime_error(source_ + ": net " + net.name + " (line " + std::to_string(net.line) +
                               "): missing " + order[step]);
    if (net.loads.empty())
      throw std::runtime_error(source_ + ": net " + net.name + " (line " + std::to_string(net.line) +
                               "): *LOADS holds no *RC entry");
    return net;
  }

  // The first value is the capacitance at the driver.
  void read_pi(ReducedNet& net) {
    if (words_.size() != 4) fail("garbled *C2_R1_C1 line '" + raw_ + "'");
    net.c1 = number(words_[1]);
    net.r = number(words_[2]);
    net.c2 = number(words_[3]);
    if (net.c1 < 0) fail("negative near capacitance " + words_[1] + " in net " + net.name);
    if (net.r <= 0) fail("non-positive pi resistance " + words_[2] + " in net " + net.name);
    if (net.c2 <= 0) fail("non-positive far capacitance " + words_[3] + " in net " + net.name);
    net.c1 *= capacitance_unit_;
    net.r *= resistance_unit_;
    net.c2 *= capacitance_unit_;
  }

  // *RC PIN ELMORE [*Q N pole ... *K N residue ...]
  void read_reduced_load(ReducedNet& net) {
    // parentheses may touch the numbers, so they become words of their own
    std::string spaced;
    for (char c : raw_.substr(0, raw_.find("//"))) {
      if (c == '(' || c == ')') spaced += std::string(" ") + c + " ";
      else spaced += c;
    }
    const std::vector<std::string> tokens = split(spaced);
    if (tokens.size() < 3) fail("garbled *RC entry '" + raw_ + "'");

    ReducedLoad load;
    load.line = line_;
    load.pin = resolve(tokens[1]);
    for (const auto& earlier : net.loads)
      if (earlier.pin == load.pin)
        fail("second *RC entry for " + load.pin + " (the first is on line " + std::to_string(earlier.line) + ")");
    load.elmore = number(tokens[2]);
    if (load.elmore < 0) fail("negative Elmore delay " + tokens[2] + " at " + load.pin);
    load.elmore *= time_unit_;

    std::size_t at = 3;
    if (at < tokens.size()) {
      load.poles = complex_list(tokens, at, "*Q");
      load.residues = complex_list(tokens, at, "*K");
      if (at != tokens.size()) fail("garbled *RC entry '" + raw_ + "'");
      if (load.residues.size() != load.poles.size())
        fail("*RC entry for " + load.pin + " gives " + std::to_string(load.poles.size()) + " poles and " +
             std::to_string(load.residues.size()) + " residues");
      for (const auto& pole : load.poles)
        if (!(pole.real() < 0)) fail("pole " + complex_text(pole) + " of " + load.pin + " is not in the left half plane");
    }
    // per time unit of the file to per second
    for (auto& pole : load.poles) pole /= time_unit_;
    for (auto& residue : load.residues) residue /= time_unit_;
    net.loads.push_back(load);
  }

  // KEY N value ... with a value either a number or ( real imaginary )
  std::vector<std::complex<double>> complex_list(const std::vector<std::string>& tokens, std::size_t& at,
                                                 const char* key) const {
    if (at + 1 >= tokens.size() || tokens[at] != key ||
        tokens[at + 1].find_first_not_of("0123456789") != std::string::npos || tokens[at + 1].size() > 3)
      fail("garbled *RC entry '" + raw_ + "'");
    const std::string stated = std::string(key) + " " + tokens[at + 1];
    const int count = std::stoi(tokens[at + 1]);
    if (count < 1) fail("*RC entry with " + stated + " in '" + raw_ + "'");
    at += 2;
    std::vector<std::complex<double>> values;
    for (int i = 0; i < count; ++i) {
      if (at >= tokens.size() || tokens[at] == "*K") fail(stated + " lists " + std::to_string(i) + " values in '" + raw_ + "'");
      if (tokens[at] == "(") {
        if (at + 3 >= tokens.size() || tokens[at + 3] != ")") fail("garbled complex value in '" + raw_ + "'");
        values.emplace_back(number(tokens[at + 1]), number(tokens[at + 2]));
        at += 4;
      } else {
        values.emplace_back(number(tokens[at]), 0.0);
        at += 1;
      }
    }
    return values;
  }

};

template <std::size_t N>
std::string unit_text(double scale, const Unit (&units)[N], const char* what) {
  for (const auto& each : units) {
    const double multiplier = scale / each.scale;
    if (multiplier >= 1 - 1e-9 && multiplier < 1000) return spef_number(multiplier) + " " + each.name;
  }
  throw std::runtime_error(std::string("no SPEF unit for a ") + what + " scale of " + spef_number(scale));
}

}  // namespace

double DetailedNet::total_capacitance() const {
  double total = 0;
  for (const auto& capacitor : capacitors) total += capacitor.value;
  return total;
}

double DetailedNet::total_resistance() const {
  double total = 0;
  for (const auto& resistor : resistors) total += resistor.value;
  return total;
}

const DetailedNet& SpefFile::net(const std::string& name) const {
  for (const auto& each : nets)
    if (each.name == name) return each;
  for (const auto& each : reduced_nets)
    if (each.name == name)
      throw std::runtime_error("net " + name + " of design " + design + " is a reduced net (*R_NET, line " +
                               std::to_string(each.line) + "), which gives no RC tree");
  throw std::runtime_error("no net " + name + " in the SPEF of design " + design);
}

const ReducedNet& SpefFile::reduced_net(const std::string& name) const {
  for (const auto& each : reduced_nets)
    if (each.name == name) return each;
  throw std::runtime_error("no reduced net " + name + " in the SPEF of design " + design);
}

SpefFile parse_spef(const std::string& text, const std::string& source_name) {
  return Parser(text, source_name).parse();
}

SpefFile read_spef(const std::filesystem::path& file) {
  std::ifstream in(file, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read SPEF " + file.string());
  std::ostringstream text;
  text << in.rdbuf();
  return parse_spef(text.str(), file.string());
}

std::string spef_number(double value_in_units) {
  char text[48];
  std::snprintf(text, sizeof text, "%.6g", value_in_units);
  return text;
}

void write_spef(const SpefFile& spef, std::ostream& out) {
  for (const auto& comment : spef.comments) out << "//" << (comment.empty() ? "" : " ") << comment << "\n";
  out << "*SPEF \"" << spef.standard << "\"\n"
      << "*DESIGN \"" << spef.design << "\"\n"
      << "*DATE \"" << spef.date << "\"\n"
      << "*VENDOR \"" << spef.vendor << "\"\n"
      << "*PROGRAM \"" << spef.program << "\"\n"
      << "*VERSION \"" << spef.version << "\"\n"
      << "*DESIGN_FLOW \"" << spef.design_flow << "\"\n"
      << "*DIVIDER " << spef.divider << "\n"
      << "*DELIMITER " << spef.delimiter << "\n"
      << "*BUS_DELIMITER " << spef.bus_delimiter << "\n"
      << "*T_UNIT " << unit_text(spef.time_unit, time_units, "time") << "\n"
      << "*C_UNIT " << unit_text(spef.capacitance_unit, capacitance_units, "capacitance") << "\n"
      << "*R_UNIT " << unit_text(spef.resistance_unit, resistance_units, "resistance") << "\n"
      << "*L_UNIT " << unit_text(spef.inductance_unit, inductance_units, "inductance") << "\n";

  for (const auto& net : spef.nets) {
    // the total is the sum of the values as written
    double total = 0;
    for (const auto& capacitor : net.capacitors)
      total += std::stod(spef_number(capacitor.value / spef.capacitance_unit));
    out << "\n*D_NET " << net.name << " " << spef_number(total) << "\n*CONN\n";
    for (const auto& connection : net.connections) {
      out << (connection.port ? "*P " : "*I ") << connection.name << " " << connection.direction;
      if (!connection.cell.empty()) out << " *D " << connection.cell;
      out << "\n";
    }
    out << "*CAP\n";
    int id = 0;
    for (const auto& capacitor : net.capacitors)
      out << ++id << " " << capacitor.node << " " << spef_number(capacitor.value / spef.capacitance_unit) << "\n";
    out << "*RES\n";
    id = 0;
    for (const auto& resistor : net.resistors)
      out << ++id << " " << resistor.from << " " << resistor.to << " "
          << spef_number(resistor.value / spef.resistance_unit) << "\n";
    out << "*END\n";
  }

  // poles and residues per time unit of the file
  for (const auto& net : spef.reduced_nets) {
    if (net.driver.empty() || net.cell.empty() || net.loads.empty())
      throw std::runtime_error("reduced net " + net.name + " lacks its driver, driver cell or loads");
    out << "\n*R_NET " << net.name << " " << spef_number(net.total_capacitance / spef.capacitance_unit) << "\n"
        << "*DRIVER " << net.driver << "\n"
        << "*CELL " << net.cell << "\n"
        << "*C2_R1_C1 " << spef_number(net.c1 / spef.capacitance_unit) << " "
        << spef_number(net.r / spef.resistance_unit) << " " << spef_number(net.c2 / spef.capacitance_unit) << "\n"
        << "*LOADS\n";
    for (const auto& load : net.loads) {
      if (load.poles.size() != load.residues.size())
        throw std::runtime_error("net " + net.name + ": load " + load.pin + " has " + std::to_string(load.poles.size()) +
                                 " poles and " + std::to_string(load.residues.size()) + " residues");
      out << "*RC " << load.pin << " " << spef_number(load.elmore / spef.time_unit);
      if (!load.poles.empty()) {
        out << " *Q " << load.poles.size();
        for (const auto& pole : load.poles) out << " " << complex_text(pole * spef.time_unit);
        out << " *K " << load.residues.size();
        for (const auto& residue : load.residues) out << " " << complex_text(residue * spef.time_unit);
      }
      out << "\n";
    }
    out << "*END\n";
  }
}

std::string spef_text(const SpefFile& spef) {
  std::ostringstream out;
  write_spef(spef, out);
  return out.str();
}

// ---- inputs ----------------------------------------------------------------
std::vector<std::pair<fs::path, std::string>> spef_inputs(const std::vector<fs::path>& paths) {
  std::vector<std::pair<fs::path, std::string>> inputs;
  for (const auto& path : paths) {
    std::error_code error;
    if (fs::is_directory(path, error)) {
      std::vector<fs::path> found;
      for (const auto& entry : fs::directory_iterator(path))
        if (entry.is_regular_file() && entry.path().extension() == ".spef") found.push_back(entry.path());
      std::sort(found.begin(), found.end());
      if (found.empty()) inputs.push_back({path, "no .spef file in folder"});
      for (const auto& file : found) inputs.push_back({file, ""});
    } else if (!fs::is_regular_file(path, error)) {
      inputs.push_back({path, "no such file or folder"});
    } else if (path.extension() != ".spef") {
      inputs.push_back({path, "not a .spef file"});
    } else {
      inputs.push_back({path, ""});
    }
  }
  return inputs;
}

}  // namespace loadmodel::rc

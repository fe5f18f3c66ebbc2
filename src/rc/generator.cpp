// ----------------------------------------------------------------------------
// generator.cpp  RC tree generator by shape and seed
// ----------------------------------------------------------------------------
#include "rc/generator.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <random>
#include <sstream>
#include <stdexcept>

namespace loadmodel::rc {

namespace {

const std::string net_name = "route";

// mt19937_64 and seed_seq are fully specified by the standard; the
// distributions are not, so the draws are mapped here.
class Draw {
 public:
  Draw(std::uint64_t seed, int shape) {
    std::seed_seq sequence{static_cast<std::uint32_t>(seed), static_cast<std::uint32_t>(seed >> 32),
                           static_cast<std::uint32_t>(shape)};
    engine_.seed(sequence);
  }

  double unit() { return static_cast<double>(engine_() >> 11) * 0x1.0p-53; }
  double in(const Range& range) { return range.low + (range.high - range.low) * unit(); }
  double length(const Range& range) { return std::round(in(range)); }
  int integer(int low, int high) { return std::min(high, low + static_cast<int>(unit() * (high - low + 1))); }

 private:
  std::mt19937_64 engine_;
};

double rounded(double value, double unit) { return std::stod(spef_number(value / unit)) * unit; }

std::string fixed(double value, int digits) {
  char text[48];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
  return text;
}

class Builder {
 public:
  Builder(const GeneratorSettings& settings, SpefFile& spef) : settings_(settings), spef_(spef) {
    spef_.nets.push_back({});
    spef_.nets.back().name = net_name;
  }

  DetailedNet& net() { return spef_.nets.back(); }

  std::string pin(const std::string& instance, const std::string& name) {
    return instance + spef_.delimiter + name;
  }

  void connect(const std::string& node, char direction, const std::string& cell) {
    net().connections.push_back({false, node, direction, cell, 0});
    touch(node);
  }

  // A wire of equal pi segments from one node to another (a new node when
  // to is empty); returns every node along it, both ends included. An
  // unlisted wire is left out of the description, for a shape that sums its
  // wires in a note instead.
  std::vector<std::string> wire(const std::string& from, std::string to, const std::string& layer, double length,
                                bool listed = true) {
    const auto found = settings_.metals.find(layer);
    if (found == settings_.metals.end()) throw std::runtime_error("no metal " + layer + " in the kit's [metal]");
    const Metal& metal = found->second;
    const int count = std::max(settings_.min_segments,
                               static_cast<int>(std::ceil(length / settings_.segment_length - 1e-9)));
    const double resistance = metal.ohms_per_um * length / count;
    const double capacitance = metal.farads_per_um * length / count;
    std::vector<std::string> nodes = {from};
    touch(from);
    for (int k = 1; k <= count; ++k) {
      const std::string next = (k == count && !to.empty()) ? to : internal();
      touch(next);
      net().resistors.push_back({nodes.back(), next, resistance, 0, ""});
      capacitance_[nodes.back()] += capacitance / 2;
      capacitance_[next] += capacitance / 2;
      nodes.push_back(next);
    }
    segments_ += count;
    length_ += length;
    if (listed)
      layers_.push_back(std::to_string(static_cast<long>(length)) + " um of " + metal.layer + " in " +
                        std::to_string(count) + " segments");
    return nodes;
  }

  void note(const std::string& text) { layers_.push_back(text); }

  void lump(const std::string& node, double capacitance) {
    capacitance_[node] += capacitance;
    lumped_ += capacitance;
  }

  // capacitors in node order, every value as the file will hold it
  void finish() {
    for (const auto& node : order_)
      if (capacitance_[node] > 0) net().capacitors.push_back({node, rounded(capacitance_[node], spef_.capacitance_unit), 0, ""});
    for (auto& resistor : net().resistors) resistor.value = rounded(resistor.value, spef_.resistance_unit);
  }

  double length() const { return length_; }
  double lumped() const { return lumped_; }
  const std::vector<std::string>& layers() const { return layers_; }

 private:
  const GeneratorSettings& settings_;
  SpefFile& spef_;
  std::vector<std::string> order_;
  std::map<std::string, double> capacitance_;
  int internal_ = 0;
  int segments_ = 0;
  double length_ = 0;
  double lumped_ = 0;
  std::vector<std::string> layers_;

  std::string internal() { return net_name + spef_.delimiter + std::to_string(++internal_); }

  void touch(const std::string& node) {
    if (std::find(order_.begin(), order_.end(), node) == order_.end()) order_.push_back(node);
  }
};

std::string tie_value(int level) { return level ? "1'b1" : "1'b0"; }

std::string verilog(const std::string& module, const std::vector<std::string>& comments, const CellPin& driver,
                    const std::vector<CellPin>& loads) {
  std::ostringstream out;
  for (const auto& line : comments) out << "// " << line << "\n";
  out << "module " << module << " (in";
  for (std::size_t k = 1; k <= loads.size(); ++k) out << ", out_" << k;
  out << ");\n  input in;\n";
  for (std::size_t k = 1; k <= loads.size(); ++k) out << "  output out_" << k << ";\n";
  out << "  wire " << net_name << ";\n\n";

  auto instance = [&](const CellPin& cell, const std::string& name, const std::string& net_pin_role,
                      const std::string& other_net) {
    out << "  " << cell.cell << " " << name << " (";
    std::vector<std::string> connections;
    if (net_pin_role == "input") connections.push_back("." + cell.other + "(" + other_net + ")");
    for (const auto& [pin, level] : cell.ties) connections.push_back("." + pin + "(" + tie_value(level) + ")");
    connections.push_back("." + cell.pin + "(" + net_name + ")");
    if (net_pin_role == "output") connections.push_back("." + cell.other + "(" + other_net + ")");
    for (std::size_t i = 0; i < connections.size(); ++i) out << (i ? ", " : "") << connections[i];
    out << ");\n";
  };
  instance(driver, "driver", "input", "in");
  for (std::size_t k = 0; k < loads.size(); ++k)
    instance(loads[k], "load_" + std::to_string(k + 1), "output", "out_" + std::to_string(k + 1));
  out << "endmodule\n";
  return out.str();
}

}  // namespace

const std::vector<std::string>& shape_names() {
  static const std::vector<std::string> names = {"uniform_line", "branched_tree", "near_heavy", "far_heavy",
                                                 "resistive", "many_load"};
  return names;
}

std::string shape_name(Shape shape) { return shape_names().at(static_cast<std::size_t>(shape)); }

Shape shape_from_name(const std::string& name) {
  const auto& names = shape_names();
  const auto found = std::find(names.begin(), names.end(), name);
  if (found == names.end()) {
    std::string known;
    for (const auto& each : names) known += (known.empty() ? "" : ", ") + each;
    throw std::runtime_error("unknown net shape '" + name + "' (shapes: " + known + ")");
  }
  return static_cast<Shape>(found - names.begin());
}

std::vector<GeneratedNet> generate_nets(const GeneratorSettings& settings, Shape shape, std::uint64_t seed, int count,
                                        const std::string& command) {
  if (count < 1) throw std::invalid_argument("net count must be at least 1");
  if (settings.receivers.empty()) throw std::invalid_argument("no receiver pins to place at the leaves");
  if (!(settings.segment_length > 0) || settings.min_segments < 1)
    throw std::invalid_argument("segment length and minimum segment count must be positive");

  Draw draw(seed, static_cast<int>(shape));
  std::vector<GeneratedNet> nets;
  for (int index = 1; index <= count; ++index) {
    GeneratedNet result;
    result.name = shape_name(shape) + "_" + std::to_string(index);
    result.spef.design = result.name;
    result.spef.program = "loadmodel nets";
    Builder build(settings, result.spef);
    const std::string driver = build.pin("driver", settings.driver.pin);
    build.connect(driver, 'O', settings.driver.cell);

    std::vector<CellPin> loads;
    auto receiver = [&]() {
      loads.push_back(settings.receivers[draw.integer(0, static_cast<int>(settings.receivers.size()) - 1)]);
      const std::string node = build.pin("load_" + std::to_string(loads.size()), loads.back().pin);
      build.connect(node, 'I', loads.back().cell);
      return node;
    };

    std::string lumped_where;
    switch (shape) {
      case Shape::uniform_line: {
        const double length = draw.length(settings.uniform_line.length);
        build.wire(driver, receiver(), settings.uniform_line.layer, length);
        break;
      }
      case Shape::branched_tree: {
        const auto& tree = settings.branched_tree;
        const double trunk = draw.length(tree.trunk_length);
        const int branches = draw.integer(tree.min_branches, tree.max_branches);
        const auto nodes = build.wire(driver, "", tree.trunk_layer, trunk);
        const int interior = static_cast<int>(nodes.size()) - 2;
        if (interior < branches - 1) throw std::runtime_error("trunk too short for " + std::to_string(branches) + " branches");

        // attachment points: the trunk end and distinct interior nodes
        std::vector<int> points;
        for (int k = 1; k <= interior; ++k) points.push_back(k);
        for (int k = 0; k + 1 < static_cast<int>(points.size()); ++k)
          std::swap(points[k], points[draw.integer(k, static_cast<int>(points.size()) - 1)]);
        points.resize(branches - 1);
        points.push_back(interior + 1);
        std::sort(points.begin(), points.end());

        // one length from each stratum of the range, so no two are equal
        std::vector<double> lengths;
        const double width = (tree.branch_length.high - tree.branch_length.low) / branches;
        for (int k = 0; k < branches; ++k)
          lengths.push_back(std::round(tree.branch_length.low + width * (k + draw.unit())));
        for (int k = 0; k + 1 < branches; ++k) std::swap(lengths[k], lengths[draw.integer(k, branches - 1)]);

        for (int k = 0; k < branches; ++k) build.wire(nodes[points[k]], receiver(), tree.branch_layer, lengths[k]);
        break;
      }
      case Shape::near_heavy: {
        const auto& near = settings.near_heavy;
        const double stub = draw.length(near.stub_length);
        const double heavy = draw.in(near.heavy_capacitance);
        const double length = draw.length(near.wire_length);
        const auto nodes = build.wire(driver, "", near.stub_layer, stub);
        build.lump(nodes.back(), heavy);
        build.wire(driver, receiver(), near.wire_layer, length);
        lumped_where = "at the end of the stub";
        break;
      }
      case Shape::far_heavy: {
        const auto& far = settings.far_heavy;
        const double length = draw.length(far.length);
        const double heavy = draw.in(far.heavy_capacitance);
        const std::string load = receiver();
        build.wire(driver, load, far.layer, length);
        build.lump(load, heavy);
        lumped_where = "at the far end";
        break;
      }
      case Shape::resistive: {
        const double length = draw.length(settings.resistive.length);
        build.wire(driver, receiver(), settings.resistive.layer, length);
        break;
      }
      case Shape::many_load: {
        const auto& many = settings.many_load;
        const int fanout = draw.integer(many.min_receivers, many.max_receivers);
        const double trunk = std::round(fanout * draw.in(many.trunk_pitch));
        const auto nodes = build.wire(driver, "", many.trunk_layer, trunk);
        const int last = static_cast<int>(nodes.size()) - 1;

        // taps on trunk nodes, always one at the trunk end
        std::vector<int> taps = {last};
        for (int k = 1; k < fanout; ++k) taps.push_back(draw.integer(1, last));
        std::sort(taps.begin(), taps.end());

        // one stub per receiver, summed in the description
        double stubs = 0;
        int segments = 0;
        for (const int tap : taps) {
          const double stub = draw.length(many.stub_length);
          const std::string load = receiver();
          segments += static_cast<int>(build.wire(nodes[tap], load, many.stub_layer, stub, false).size()) - 1;
          stubs += stub;
        }
        build.note(std::to_string(fanout) + " stubs of " + settings.metals.at(many.stub_layer).layer + ", " +
                   fixed(stubs, 0) + " um in " + std::to_string(segments) + " segments");
        break;
      }
    }
    build.finish();
    result.length = build.length();
    result.lumped = build.lumped();

    const DetailedNet& net = result.spef.nets.back();
    std::string description = shape_name(shape) + " net " + std::to_string(index) + " of " + std::to_string(count) + ":";
    for (std::size_t k = 0; k < build.layers().size(); ++k) description += (k ? ", " : " ") + build.layers()[k];
    if (result.lumped > 0)
      description += ", " + spef_number(result.lumped / 1e-15) + " fF lumped " + lumped_where;
    const std::vector<std::string> comments = {
        "Generated by loadmodel nets; do not edit.",
        "Written by: " + command,
        description,
        "Totals: length " + fixed(result.length, 0) + " um, resistance " + fixed(net.total_resistance(), 3) +
            " ohm, capacitance " + fixed(net.total_capacitance() / 1e-15, 4) + " fF",
    };
    result.spef.comments = comments;
    result.verilog = verilog(result.name, comments, settings.driver, loads);
    nets.push_back(std::move(result));
  }
  return nets;
}

}  // namespace loadmodel::rc

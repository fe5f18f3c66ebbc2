// ----------------------------------------------------------------------------
// reduction.cpp  pi and H'(s) of every net, report and lists
// ----------------------------------------------------------------------------
#include "nets/reduction.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <ostream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterise/kit.h"
#include "rc/spef.h"
#include "reduce/reduced_spef.h"
#include "reduce/subcircuit.h"
#include "spice/files.h"
#include "spice/template.h"

namespace loadmodel::nets {

using characterise::Edge;
using characterise::load_kit;
using characterise::load_pin_capacitances;

namespace {

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

// poles in 1/ns, complex as a+jb
std::string complex_text(std::complex<double> value, double scale) {
  std::string text = format("%.5g", value.real() * scale);
  if (value.imag() != 0) text += (value.imag() < 0 ? "-j" : "+j") + format("%.5g", std::fabs(value.imag()) * scale);
  return text;
}

std::string list(const std::vector<std::complex<double>>& values, double scale) {
  std::string text;
  for (const auto& value : values) text += (text.empty() ? "" : ", ") + complex_text(value, scale);
  return text;
}

}  // namespace

// ---- inputs ----------------------------------------------------------------
std::vector<std::filesystem::path> spef_files(const std::vector<std::filesystem::path>& paths) {
  std::vector<std::filesystem::path> files;
  for (const auto& [path, problem] : rc::spef_inputs(paths)) {
    if (!problem.empty()) throw std::runtime_error(path.string() + ": " + problem);
    files.push_back(path);
  }
  return files;
}

std::string net_scope(const std::filesystem::path& file, const std::string& kit) {
  const std::string parent = file.parent_path().filename().string();
  const std::string stem = file.stem().string();
  if (kit.empty()) return parent + "/" + stem;
  if (parent == kit) return file.parent_path().parent_path().filename().string() + "/" + parent + "/" + stem;
  return kit + "/" + parent + "/" + stem;
}

// ---- fits ------------------------------------------------------------------
NetReduction reduce_net(const rc::Tree& tree, const std::string& source, const std::string& scope,
                        const PinSource& pins) {
  NetReduction net{source, scope, tree, {}};
  std::vector<std::pair<std::string, std::vector<double>>> edges;
  if (pins.written) {
    edges.emplace_back("rise", load_pin_capacitances(tree, *pins.written, Edge::rise, pins.liberty));
    edges.emplace_back("fall", load_pin_capacitances(tree, *pins.written, Edge::fall, pins.liberty));
  } else {
    edges.emplace_back("", std::vector<double>(tree.loads.size(), 0.0));
  }

  for (auto& [name, capacitance] : edges) net.edges.push_back(reduce_edge(tree, name, capacitance));
  return net;
}

EdgeReduction reduce_edge(const rc::Tree& tree, const std::string& edge_name, const std::vector<double>& pin_capacitance) {
  EdgeReduction edge;
  edge.edge = edge_name;
  edge.pin_capacitance = pin_capacitance;
  edge.moments = rc::compute_moments(tree, pin_capacitance);
  edge.pi = reduce::fit_pi(edge.moments);
  edge.ladder = reduce::fit_ladder(edge.moments);
  for (const auto& load : edge.moments.loads) edge.transfers.push_back(reduce::fit_transfer(load));
  return edge;
}

std::string load_name(const rc::TreePin& pin) { return pin.instance.empty() ? pin.pin : pin.instance + "/" + pin.pin; }

std::string subcircuit_name(const NetReduction& net, std::size_t load, const EdgeReduction& edge) {
  std::string name = "hp_" + net.scope + "_" + load_name(net.tree.loads.at(load)) + (edge.edge.empty() ? "" : "_" + edge.edge);
  for (char& c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = '_';
  return name;
}

// ---- report ----------------------------------------------------------------
void print_reduction(const NetReduction& net, std::ostream& out) {
  const auto& tree = net.tree;
  out << "net " << tree.net << " of " << net.source << " (" << net.scope << ")\n"
      << "  driver " << load_name(tree.driver) << (tree.driver.cell.empty() ? "" : " (" + tree.driver.cell + ")") << ", "
      << tree.loads.size() << (tree.loads.size() == 1 ? " load, " : " loads, ") << tree.nodes.size() << " nodes, " << format("%.3f", tree.total_resistance())
      << " ohm and " << format("%.4f", tree.total_capacitance() * 1e15) << " fF of wire\n";

  for (const auto& edge : net.edges) {
    out << "\n  " << (edge.edge.empty() ? "no pin capacitance (the tree holds its own)" : edge.edge + " edge, " + edge.edge + "_capacitance of the loads") << "\n"
        << "    y1 " << format("%13.6e", edge.moments.y1 * 1e15) << " fF    y2 " << format("%13.6e", edge.moments.y2 * 1e27)
        << " fF ps    y3 " << format("%13.6e", edge.moments.y3 * 1e39) << " fF ps^2\n"
        << "    y4 " << format("%13.6e", edge.moments.y4 * 1e51) << " fF ps^3  y5 " << format("%13.6e", edge.moments.y5 * 1e63)
        << " fF ps^4\n";
    if (edge.pi.accepted)
      out << "    pi C1 " << format("%.4f", edge.pi.model.c1 * 1e15) << " fF (near)   R " << format("%.3f", edge.pi.model.r)
          << " ohm   C2 " << format("%.4f", edge.pi.model.c2 * 1e15) << " fF (far)\n";
    else
      out << "    pi rejected: " << edge.pi.reason << "\n";
    if (edge.ladder.accepted)
      out << "    ladder C1 " << format("%.4f", edge.ladder.model.c1 * 1e15) << " fF   R1 " << format("%.3f", edge.ladder.model.r1)
          << " ohm   C2 " << format("%.4f", edge.ladder.model.c2 * 1e15) << " fF   R2 " << format("%.3f", edge.ladder.model.r2)
          << " ohm   C3 " << format("%.4f", edge.ladder.model.c3 * 1e15) << " fF\n";
    else
      out << "    ladder rejected, the pi stands in: " << edge.ladder.reason << "\n";

    for (std::size_t k = 0; k < tree.loads.size(); ++k) {
      const auto& m = edge.moments.loads[k];
      const auto& fit = edge.transfers[k];
      out << "    " << load_name(tree.loads[k]) << "   Cpin " << format("%.4f", edge.pin_capacitance[k] * 1e15)
          << " fF   m1 " << format("%.6e", m.m1 * 1e12) << " ps   m2 " << format("%.6e", m.m2 * 1e24)
          << " ps^2   m3 " << format("%.6e", m.m3 * 1e36) << " ps^3\n";
      if (fit.accepted) {
        out << "      H'(s) " << reduce::form_name(fit.model.form) << ", subcircuit " << subcircuit_name(net, k, edge)
            << "\n        poles " << list(fit.model.poles, 1e-9) << " 1/ns   residues " << list(fit.model.residues, 1)
            << "\n";
        if (!fit.first_reason.empty()) out << "        first fit rejected: " << fit.first_reason << "\n";
      } else {
        out << "      no H'(s): " << fit.reason() << "\n";
      }
    }
  }
  out << "\n";
}

// ---- lists -----------------------------------------------------------------
std::vector<reduce::NamedTransfer> accepted_transfers(const NetReduction& net) {
  std::vector<reduce::NamedTransfer> transfers;
  for (const auto& edge : net.edges)
    for (std::size_t k = 0; k < edge.transfers.size(); ++k)
      if (edge.transfers[k].accepted) transfers.push_back({subcircuit_name(net, k, edge), edge.transfers[k].model});
  return transfers;
}

std::vector<ListedPin> missing_models(const NetReduction& net) {
  std::vector<ListedPin> missing;
  for (const auto& edge : net.edges)
    for (std::size_t k = 0; k < edge.transfers.size(); ++k)
      if (!edge.transfers[k].accepted)
        missing.push_back({no_transfer_prefix + net.scope + ":" + load_name(net.tree.loads[k]) +
                               (edge.edge.empty() ? "" : ":" + edge.edge),
                           edge.transfers[k].reason()});
  return missing;
}

std::set<std::string> pending_keys(const std::string& prefix, const std::string& pending_text) {
  std::set<std::string> keys;
  std::istringstream lines(pending_text);
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string key;
    if ((words >> key) && key[0] != '#' && key.rfind(prefix, 0) == 0) keys.insert(key);
  }
  return keys;
}

std::vector<std::string> compare_pending(const std::string& prefix, const std::vector<ListedPin>& listed,
                                         const std::vector<std::string>& scopes, const std::string& pending_text) {
  const std::set<std::string> rows = pending_keys(prefix, pending_text);

  std::vector<std::string> problems;
  std::set<std::string> wanted;
  for (const auto& pin : listed) {
    wanted.insert(pin.key);
    if (!rows.count(pin.key)) problems.push_back(pin.key + " has no pending row (" + pin.reason + ")");
  }
  const std::set<std::string> covered(scopes.begin(), scopes.end());
  for (const auto& row : rows) {
    const auto rest = row.substr(prefix.size());
    const auto scope = rest.substr(0, rest.find(':'));
    if (rest.find(':') == std::string::npos)
      problems.push_back(row + " is garbled: no pin after the scope");
    else if (covered.count(scope) && !wanted.count(row))
      problems.push_back(row + " stands, but this run lists no such pin");
  }
  return problems;
}

// ---- command ---------------------------------------------------------------
int run_reduce(const ReduceOptions& options, std::ostream& out) {
  namespace fs = std::filesystem;
  const auto files = spef_files(options.paths);

  // pin capacitance
  std::vector<liberty::PinCapacitanceEntry> written;
  PinSource pins;
  std::string kit_name;
  if (!options.no_pins) {
    const auto kit = load_kit(options.root, options.kit);
    const auto& corner = kit.corner(options.corner);
    const fs::path lib = options.lib.empty() ? options.root / "liberty" / kit.name / (corner.name + ".lib") : options.lib;
    written = liberty::read_pin_capacitances(lib);
    pins = {&written, lib.string()};
    kit_name = kit.name;
    out << "reduce: kit " << kit.name << ", corner " << corner.name << ", pin capacitance per edge from "
        << lib.string() << "\n\n";
  } else {
    out << "reduce: no pin capacitance added, the trees hold their own\n\n";
  }
  fs::create_directories(options.out);

  // nets
  const spice::DeckTemplate file_template(options.root / "decks" / "subcircuits.sp");
  std::vector<reduce::NamedTransfer> transfers;
  std::vector<ListedPin> missing;
  std::vector<std::string> scopes;
  std::map<std::string, int> forms;
  int fits = 0;
  for (const auto& file : files) {
    const auto spef = rc::read_spef(file);
    const std::string stem = file.stem().string();
    std::string subcircuits;
    fs::path folder;
    for (const auto& detailed : spef.nets) {
      std::string scope = net_scope(file, kit_name);
      if (spef.nets.size() > 1) scope += "/" + detailed.name;
      const auto tree = rc::build_tree(detailed, spef.delimiter, file.string());
      const auto net = reduce_net(tree, file.string(), scope, pins);
      print_reduction(net, out);
      scopes.push_back(scope);
      folder = options.out / fs::path(scope).parent_path();

      for (const auto& edge : net.edges) {
        if (!edge.pi.accepted) throw std::runtime_error(file.string() + ": net " + tree.net + (edge.edge.empty() ? "" : ", " + edge.edge + " edge") + ": pi rejected: " + edge.pi.reason);
        for (const auto& fit : edge.transfers) {
          ++fits;
          if (fit.accepted) ++forms[reduce::form_name(fit.model.form)];
        }
      }
      for (auto& transfer : accepted_transfers(net)) {
        subcircuits += reduce::subcircuit_text(options.root, transfer.name, transfer.transfer);
        transfers.push_back(std::move(transfer));
      }
      for (auto& pin : missing_models(net)) missing.push_back(std::move(pin));
    }

    // files of this SPEF
    fs::create_directories(folder);
    spice::write_text(folder / (stem + ".sub"),
               file_template.deck({{"source", file.string()},
                                   {"command", options.command},
                                   {"pins", options.no_pins ? std::string("none added") : "per edge from " + pins.liberty},
                                   {"subcircuits", subcircuits}}));
    if (!options.no_pins) {
      const auto reduced = reduce::reduce_spef(spef, characterise::rising_pin_capacitances(written, pins.liberty),
                                               {file.string(), pins.liberty, options.command});
      spice::write_text(folder / (stem + ".spef"), rc::spef_text(reduced.spef));
      const fs::path verilog = fs::path(file).replace_extension(".v");
      if (fs::exists(verilog)) fs::copy_file(verilog, folder / (stem + ".v"), fs::copy_options::overwrite_existing);
    }
  }

  // summary
  out << "reduce: " << scopes.size() << " nets, " << fits << " pin fits (pins x edges)";
  for (const auto& [form, count] : forms) out << ", " << count << " " << form;
  out << ", " << missing.size() << " with no model\n";
  for (const auto& pin : missing) out << "  no model: " << pin.key << "  " << pin.reason << "\n";
  out << "reduce: subcircuits" << (options.no_pins ? "" : ", reduced SPEF and Verilog") << " written to "
      << options.out.string() << "\n";

  int status = 0;
  if (options.ac) {
    out << "\nAC check of " << transfers.size() << " subcircuits\n";
    const auto checks = reduce::run_ac_check(options.root, options.run, transfers);
    if (reduce::report_ac_check(checks, out) != 0) status = 1;
  }
  if (!options.pending.empty()) {
    const auto problems = compare_pending(no_transfer_prefix, missing, scopes, spice::read_text(options.pending));
    out << "\npending: " << missing.size() << " pins with no model, " << problems.size() << " problems against "
        << options.pending.string() << "\n";
    for (const auto& problem : problems) out << "  " << problem << "\n";
    if (!problems.empty()) status = 1;
  }
  return status;
}

}  // namespace loadmodel::nets

// ----------------------------------------------------------------------------
// reduction.h  pi and H'(s) of every net, report and lists
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <iosfwd>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "characterise/loads.h"
#include "liberty/reader.h"
#include "rc/moments.h"
#include "rc/tree.h"
#include "reduce/ac_check.h"
#include "reduce/ladder.h"
#include "reduce/pi.h"
#include "reduce/transfer.h"

namespace loadmodel::nets {

struct EdgeReduction {
  std::string edge;                       // rise, fall, or empty with no pin capacitance
  std::vector<double> pin_capacitance;    // F, one per load
  rc::Moments moments;
  reduce::PiFit pi;
  reduce::LadderFit ladder;               // drives Ceff and playback where accepted
  std::vector<reduce::TransferFit> transfers;   // one per load
};

struct NetReduction {
  std::string source;    // the SPEF as named
  std::string scope;     // [KIT/]FOLDER/STEM of the SPEF
  rc::Tree tree;
  std::vector<EdgeReduction> edges;
};

// Pin capacitances of the loads: per edge from a written Liberty, or none
// where the tree holds its own (ports of the review trees).
struct PinSource {
  const std::vector<liberty::PinCapacitanceEntry>* written = nullptr;   // null for none
  std::string liberty;
};

// The .spef files of files and folders (a folder's in name order). A path
// that does not exist, a file not named .spef and a folder with none are
// errors.
std::vector<std::filesystem::path> spef_files(const std::vector<std::filesystem::path>& paths);

// Scope of a net file in reports and pending rows: SET/KIT/STEM for a folder
// named after the kit (the committed sets), KIT/FOLDER/STEM for any other
// folder, and FOLDER/STEM with no kit.
std::string net_scope(const std::filesystem::path& file, const std::string& kit);

// Fits the pi of each edge and the H'(s) of every load. A pi that is
// rejected stays in the result with its reason.
NetReduction reduce_net(const rc::Tree& tree, const std::string& source, const std::string& scope,
                        const PinSource& pins);

// Moments, pi, ladder and every load's H'(s) of one edge with the pin
// capacitances given
EdgeReduction reduce_edge(const rc::Tree& tree, const std::string& edge_name, const std::vector<double>& pin_capacitance);

// INSTANCE/PIN, or the port name
std::string load_name(const rc::TreePin& pin);

// hp_SCOPE_INSTANCE_PIN_EDGE with every character that SPICE names do not
// take turned into '_'
std::string subcircuit_name(const NetReduction& net, std::size_t load, const EdgeReduction& edge);

void print_reduction(const NetReduction& net, std::ostream& out);

// Every accepted H'(s), named as its subcircuit
std::vector<reduce::NamedTransfer> accepted_transfers(const NetReduction& net);

// A pin that must stand on the pending list, keyed PREFIX:SCOPE:PIN[:MORE]
struct ListedPin {
  std::string key;
  std::string reason;
};

inline const std::string no_transfer_prefix = "loadmodel:no_transfer:";

// Pins with no model, keyed loadmodel:no_transfer:SCOPE:PIN[:EDGE]
std::vector<ListedPin> missing_models(const NetReduction& net);

// Keys of the pending rows that start with the prefix
std::set<std::string> pending_keys(const std::string& prefix, const std::string& pending_text);

// Problems between the listed pins and the pending rows that start with
// PREFIX, for the scopes given: a listed pin with no row, and a row of one of
// those scopes that lists no pin of this run. Empty when they agree.
std::vector<std::string> compare_pending(const std::string& prefix, const std::vector<ListedPin>& listed,
                                         const std::vector<std::string>& scopes, const std::string& pending_text);

// ---- command ---------------------------------------------------------------
struct ReduceOptions {
  std::filesystem::path root = ".";
  std::vector<std::filesystem::path> paths;   // SPEF files or folders
  std::string kit;                            // with corner, for the Liberty pin capacitances
  std::string corner;
  std::filesystem::path lib;                  // default liberty/KIT/CORNER.lib
  bool no_pins = false;                       // the trees hold their pin capacitance
  std::filesystem::path out;                  // SCOPE.sub, SCOPE.spef and SCOPE.v go under it
  std::filesystem::path run;                  // ngspice run root of the AC check
  bool ac = false;
  std::filesystem::path pending;              // compared with the pins that have no model
  std::string command;                        // as typed, for the file headers
};

// Prints every net's reduction and writes its subcircuits, and with Liberty
// pin capacitances its reduced SPEF and a copy of its Verilog. Returns 1 when
// the AC check or the pending comparison fails, else 0; a file that cannot be
// read, fitted or written throws.
int run_reduce(const ReduceOptions& options, std::ostream& out);

}  // namespace loadmodel::nets

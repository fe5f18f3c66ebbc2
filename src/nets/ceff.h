// ----------------------------------------------------------------------------
// ceff.h  effective capacitance iterated in ngspice
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <iosfwd>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "characterise/kit.h"
#include "characterise/loads.h"
#include "characterise/nldm.h"
#include "characterise/settings.h"
#include "characterise/setup.h"
#include "nets/reduction.h"
#include "reduce/pi.h"
#include "spice/pool.h"

namespace loadmodel::nets {

// ---- loop ------------------------------------------------------------------
enum class LoopStatus { running, converged, measurement_fault, not_converged };
std::string status_name(LoopStatus status);

// Ceff_k+1 = Ceff_k x Q_model / Q_k, stopped when two successive guesses
// differ by at most the convergence limit of the latest. guesses[k] is the
// capacitor of round k; the last guess is the one no run has simulated yet.
class CeffLoop {
 public:
  CeffLoop(const characterise::CeffSettings& settings, double first_guess, double charge_model);

  // Q_k and the driver delay of the run at guesses[k]
  void add_round(double charge, double delay);

  LoopStatus status() const { return status_; }
  bool running() const { return status_ == LoopStatus::running; }
  std::size_t rounds() const { return delays_.size(); }
  double next_guess() const { return guesses_.back(); }   // capacitor of the next round
  double ceff() const { return guesses_.back(); }
  double delay() const;                                    // of the last run simulated
  double first_delay() const;                              // at Ceff_0
  double final_change() const { return change_; }
  double charge_model() const { return charge_model_; }

 private:
  characterise::CeffSettings settings_;
  double charge_model_;
  std::vector<double> guesses_;
  std::vector<double> delays_;
  double change_ = 0;
  LoopStatus status_ = LoopStatus::running;
};

// |model - reference| / max(relative x reference, absolute)
double bound_ratio(double model, double reference, double relative, double absolute);

// ---- nets and drivers ------------------------------------------------------
// What drives the nets: a cell through one arc, or an ideal ramp through a
// series resistor (the second simulation of the hand checks).
struct CeffDriver {
  characterise::Cell cell;   // no name for the ramp
  characterise::Arc arc;
  double series_ohms = 0;

  bool ramp() const { return cell.name.empty(); }

  std::string name() const;       // cell name, or ramp_OHMSohm
  std::string arc_name() const;   // "A to X"
};

struct CeffNet {
  std::string scope;    // net_scope of the file, as the pending rows name it
  std::string shape;    // the stem without its count
  NetReduction reduction;
};

// One net, driver and output edge; each runs at every slew.
struct CeffCase {
  std::size_t net = 0;
  std::size_t driver = 0;
  characterise::Edge edge = characterise::Edge::rise;
};

// The model point is the cell driving the ladder of the net, or the pi where
// the ladder is rejected; the pi point is simulated beside it either way.
// The two trace points are the full tree with each receiver replaced by its
// written linear capacitance (linear), or by receiver_capacitance1 switched
// to receiver_capacitance2 at the pin's own 50% crossing (two_part).
enum class PointKind { pi, ladder, lumped, full, linear, two_part };

// pi, ladder and lumped points measure the charge the cell delivers
bool charged(PointKind kind);

// Loads of one case at each input slew: the receivers' capacitance at the
// slew expected at each pin, or their reference value where the driver has
// no Liberty to estimate its output slew from.
struct CaseLoads {
  std::vector<EdgeReduction> at_slew;           // one per settings slew
  std::vector<double> late;                     // F per slew, receivers' second part less their first, summed
  std::vector<std::vector<double>> pin_late;    // the same per slew and load; a port adds none
  std::vector<std::vector<double>> pin_slews;   // per slew and load, s; empty with reference values
  std::string source;                           // how the pin capacitances were taken, for the report
};

// What a deck needs beyond its instances
struct CeffContext {
  characterise::Kit kit;
  characterise::DeckSetup setup;
  characterise::Thresholds thresholds;
  characterise::CeffSettings settings;
  std::vector<characterise::Cell> cells;   // receivers of the full trees
  std::vector<CeffNet> nets;
  std::vector<CeffDriver> drivers;
  std::vector<CeffCase> cases;
  std::vector<CaseLoads> loads;            // one per case
};

// A net's reduction for one edge; an edge it lacks is an error
const EdgeReduction& edge_reduction(const CeffNet& net, characterise::Edge edge);

// The loads of a case at one slew, and its receivers' second part less their
// first, summed and per load; an index out of range is an error
const EdgeReduction& case_loads(const CeffContext& context, std::size_t case_index, std::size_t slew);
double case_loads_late(const CeffContext& context, std::size_t case_index, std::size_t slew);
double pin_late(const CeffContext& context, std::size_t case_index, std::size_t slew, std::size_t load);

// The model point's reduced load at one slew: the ladder where it was
// accepted, else the pi. A pi that was rejected is an error.
const reduce::PiModel& slew_pi(const CeffContext& context, std::size_t case_index, std::size_t slew);
bool ladder_drives(const CeffContext& context, std::size_t case_index, std::size_t slew);
const reduce::Ladder& slew_ladder(const CeffContext& context, std::size_t case_index, std::size_t slew);
PointKind model_kind(const CeffContext& context, std::size_t case_index, std::size_t slew);

// One instance of a deck and the points it takes, one per transient
struct CeffInstance {
  std::size_t case_index = 0;
  PointKind kind = PointKind::lumped;
  std::vector<std::size_t> slews;          // indices into settings.slews
  std::vector<double> capacitance;         // lumped: the capacitor of each point, F
};

// "k<case><p|d|l|f|c|t>" (pi, ladder, lumped, full, linear, two_part), the
// prefix of every element and node of an instance
char kind_letter(PointKind kind);
std::string instance_name(std::size_t case_index, PointKind kind);

// "k<case><p|d|l|f|c|t>s<slew>", and for a load pin of any point but a
// lumped one "k<case><p|d|f|c|t>s<slew>j<load>"
std::string point_name(std::size_t case_index, PointKind kind, std::size_t slew);
std::string pin_point_name(std::size_t case_index, PointKind kind, std::size_t slew, std::size_t load);

struct PointId {
  std::size_t case_index = 0;
  PointKind kind = PointKind::lumped;
  std::size_t slew = 0;
  bool pin = false;
  std::size_t load = 0;
};
// Throws for a name that is not one of the above
PointId parse_point_name(const std::string& name);

// Delay and, where charged, charge of one point, the charge taken in the
// direction of the output edge. A missing field, a delay that is not finite,
// an output more than 1% of vdd off its starting rail when the measured edge
// begins, or a charge that is not positive is an error naming the deck, point
// and log.
// Pi, ladder and full points also give the output slew, which must be
// positive.
struct PointFigures {
  double delay = 0;    // s, input threshold to the cell output's threshold
  double charge = 0;   // C, from the start of the input ramp to the output threshold
  double slew = 0;     // s, between the slew thresholds at the cell output
};
PointFigures point_figures(const spice::PointResult& fields, characterise::Edge edge, PointKind kind,
                           double vdd, const std::string& point, const std::string& deck, const std::string& log);

// One load pin of a pi or full point. A missing field, a delay that is not
// finite, a slew that is not positive, or a pin more than 1% of vdd off its
// starting rail when the measured edge begins is an error.
struct PinTimes {
  double far_delay = 0;    // s, input threshold to the pin's threshold
  double wire_delay = 0;   // s, cell output threshold to the pin's threshold
  double far_slew = 0;     // s, between the slew thresholds at the pin
};
PinTimes pin_times(const spice::PointResult& fields, characterise::Edge edge, double vdd,
                   const std::string& point, const std::string& deck, const std::string& log);

// ---- runs ------------------------------------------------------------------
// Bound ratios of the three far-end figures of one pin against a reference
struct FigureRatios {
  double far_delay = 0;
  double far_slew = 0;
  double wire_delay = 0;

  double worst() const;
};
FigureRatios figure_ratios(const PinTimes& model, const PinTimes& reference, double relative, double absolute);

// The larger of each figure
FigureRatios larger_each(const FigureRatios& a, const FigureRatios& b);

// The trace points of a pin whose row misses at the far end. The model point
// carries the receivers' second part as well as their first, so it is split
// at the two-part point: the reduction part is the model point against the
// two-part point, and the receiver part the two-part point against the
// transistor receivers. The linear point shows what the written linear
// capacitance alone reaches.
struct PinTrace {
  PinTimes linear;
  PinTimes two_part;
  FigureRatios reduction;
  FigureRatios receiver;
  FigureRatios linear_ratio;   // linear point against the transistor receivers
};

// Far-end figures of one load pin: the model point with H'(s) against the
// full tree. A pin with no H'(s) has full-tree figures only, and its reason.
struct PinPlayback {
  std::string pin;             // load_name
  bool modelled = false;
  std::string reason;          // both rejection reasons, when not modelled
  PinTimes model;
  PinTimes full;
  double far_delay_ratio = 0;
  double far_slew_ratio = 0;
  double wire_delay_ratio = 0;
  bool traced = false;
  PinTrace trace;

  double worst() const;        // of the three ratios; 0 when not modelled
  bool misses() const { return modelled && worst() > 1.0; }
};

struct CeffRow {
  std::size_t case_index = 0;
  std::size_t slew_index = 0;
  std::string net;            // scope
  std::string shape;
  std::string driver;
  std::string arc;
  std::string edge;
  double slew = 0;            // s
  reduce::PiModel pi;
  reduce::Ladder ladder;      // zero where the pi stands in
  bool ladder_drives = false;
  std::string model;          // "ladder", or "pi: " and the ladder's rejection
  double lumped_delay = 0;    // s, at C1 + C2
  double pi_delay = 0;
  double ladder_delay = 0;    // zero where the pi stands in
  double charge_pi = 0;       // C, pi point to its output threshold
  double charge_model = 0;    // C, Q_model of the loop
  double pi_ratio = 0;        // pi point's own delay against the full tree
  double model_ratio = 0;     // model point's own delay against the full tree
  double ceff = 0;            // F
  std::size_t iterations = 0;
  double final_change = 0;
  double limit = 0;
  double ceff_delay = 0;
  double full_delay = 0;
  double ratio = 0;
  LoopStatus status = LoopStatus::running;
  double driver_slew = 0;          // s, of the model point, reported with no bound
  double full_driver_slew = 0;
  std::vector<PinPlayback> pins;   // in the tree's load order

  bool misses() const { return status == LoopStatus::converged && ratio > 1.0; }
  std::size_t far_end_misses() const;   // load pins whose far end misses the bound
  bool written() const { return status == LoopStatus::converged && ratio <= 1.0; }
};

// Figures of one stage by point name
struct StageFigures {
  std::map<std::string, PointFigures> points;
  std::map<std::string, PinTimes> pins;

  // a point with no result is an error
  const PointFigures& point(const std::string& name) const;
  const PinTimes& pin(const std::string& name) const;
};

// Runs the decks of one stage and reads every point; the note ends each
// progress line
StageFigures run_stage(const CeffContext& context, const spice::Pool& pool, const std::vector<CeffInstance>& instances,
                       const std::string& stage, const std::string& note, std::ostream& progress);

// Runs round 0 (pi, ladder, Ceff_0 and full tree of every case and slew),
// the later rounds until every loop has stopped, and the trace pass of the
// rows that miss at the far end.
std::vector<CeffRow> run_ceff(const CeffContext& context, const spice::Pool& pool, std::ostream& progress);

// ---- command ---------------------------------------------------------------
struct CeffOptions {
  std::filesystem::path root = ".";
  std::filesystem::path run = "build/run";    // ngspice run root
  std::vector<std::filesystem::path> paths;   // SPEF files or folders
  std::string kit;
  std::string corner;
  std::filesystem::path lib;                  // pin capacitances, default liberty/KIT/CORNER.lib
  std::vector<std::string> drivers;           // default every driver cell of the kit
  std::filesystem::path csv;
  std::filesystem::path stage;                // ceff.toml goes here; empty writes none
  std::filesystem::path pending;              // compared with the rows left out
  std::filesystem::path histograms;           // bound-ratio histograms go here; empty writes none
  std::string command;                        // as typed, for the file headers
};

// The shape of a net file's stem: uniform_line_2 and draw7373_uniform_line_2
// are both uniform_line
std::string net_shape(const std::string& stem);

// Context for the nets of the options, with the kit's driver arcs
CeffContext ceff_context(const CeffOptions& options);

// The tables, then the CSV, ceff.toml, the histograms and the pending
// comparison as asked. Returns 1 when a Ceff or far-end pending row names a
// row this run does not leave out, outside the bench when a row left out has
// no pending row, and when the pins with no H'(s) disagree with the pending
// list; else 0.
int run_ceff_command(const CeffOptions& options, std::ostream& out, bool bench);

}  // namespace loadmodel::nets

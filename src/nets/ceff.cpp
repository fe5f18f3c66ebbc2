// ----------------------------------------------------------------------------
// ceff.cpp  effective capacitance iterated in ngspice
// ----------------------------------------------------------------------------
#include "nets/ceff.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <set>
#include <stdexcept>

#include "liberty/header.h"
#include "liberty/reader.h"
#include "nets/ceff_deck.h"
#include "nets/ceff_report.h"
#include "nets/histogram.h"
#include "nets/receiver_loads.h"
#include "nets/trace.h"
#include "rc/spef.h"
#include "spice/files.h"

namespace fs = std::filesystem;

namespace loadmodel::nets {

using characterise::CeffSettings;
using characterise::Cell;
using characterise::Corner;
using characterise::Edge;
using characterise::edge_name;
using characterise::Kit;
using characterise::Thresholds;
using characterise::deck_setup;
using characterise::load_cells;
using characterise::load_kit;
using characterise::load_settings;

namespace {

constexpr double settle_tolerance = 0.01;   // of vdd, the output's start against its rail

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

}  // namespace

// ---- loop ------------------------------------------------------------------
std::string status_name(LoopStatus status) {
  switch (status) {
    case LoopStatus::running: return "running";
    case LoopStatus::converged: return "converged";
    case LoopStatus::measurement_fault: return "measurement_fault";
    case LoopStatus::not_converged: return "not_converged";
  }
  return "unknown";
}

CeffLoop::CeffLoop(const CeffSettings& settings, double first_guess, double charge_model)
    : settings_(settings), charge_model_(charge_model), guesses_{first_guess} {
  if (!(first_guess > 0) || !std::isfinite(first_guess)) throw std::runtime_error("Ceff loop: first guess is not positive");
  if (!(charge_model > 0) || !std::isfinite(charge_model)) throw std::runtime_error("Ceff loop: model charge is not positive");
}

void CeffLoop::add_round(double charge, double delay) {
  if (status_ != LoopStatus::running) throw std::runtime_error("Ceff loop: a round after the loop stopped");
  if (!(charge > 0) || !std::isfinite(charge)) throw std::runtime_error("Ceff loop: round charge is not positive");
  const double current = guesses_.back();
  const double next = current * charge_model_ / charge;
  change_ = std::fabs(next - current) / next;
  guesses_.push_back(next);
  delays_.push_back(delay);

  if (change_ <= settings_.convergence_limit)
    status_ = rounds() > settings_.fault_rounds ? LoopStatus::measurement_fault : LoopStatus::converged;
  else if (rounds() >= settings_.iteration_limit)
    status_ = LoopStatus::not_converged;
}

double CeffLoop::delay() const {
  if (delays_.empty()) throw std::runtime_error("Ceff loop: no round simulated");
  return delays_.back();
}

double CeffLoop::first_delay() const {
  if (delays_.empty()) throw std::runtime_error("Ceff loop: no round simulated");
  return delays_.front();
}

double bound_ratio(double model, double reference, double relative, double absolute) {
  return std::fabs(model - reference) / std::max(relative * std::fabs(reference), absolute);
}

// ---- drivers ---------------------------------------------------------------
std::string CeffDriver::name() const {
  return ramp() ? "ramp_" + format("%g", series_ohms) + "ohm" : cell.name;
}

std::string CeffDriver::arc_name() const { return ramp() ? "ramp to out" : arc.from + " to " + cell.output; }

char kind_letter(PointKind kind) {
  switch (kind) {
    case PointKind::pi: return 'p';
    case PointKind::ladder: return 'd';
    case PointKind::lumped: return 'l';
    case PointKind::full: return 'f';
    case PointKind::linear: return 'c';
    case PointKind::two_part: return 't';
  }
  return '?';
}

bool charged(PointKind kind) {
  return kind == PointKind::pi || kind == PointKind::ladder || kind == PointKind::lumped;
}

std::string instance_name(std::size_t case_index, PointKind kind) {
  return "k" + std::to_string(case_index) + kind_letter(kind);
}

std::string point_name(std::size_t case_index, PointKind kind, std::size_t slew) {
  return instance_name(case_index, kind) + "s" + std::to_string(slew);
}

std::string pin_point_name(std::size_t case_index, PointKind kind, std::size_t slew, std::size_t load) {
  return point_name(case_index, kind, slew) + "j" + std::to_string(load);
}

PointId parse_point_name(const std::string& name) {
  auto garbled = [&]() { return std::runtime_error("Ceff: point name '" + name + "' is garbled"); };
  auto number = [&](std::size_t& at) {
    if (at >= name.size() || !std::isdigit(static_cast<unsigned char>(name[at]))) throw garbled();
    std::size_t value = 0;
    while (at < name.size() && std::isdigit(static_cast<unsigned char>(name[at]))) value = 10 * value + (name[at++] - '0');
    return value;
  };
  PointId id;
  std::size_t at = 1;
  if (name.empty() || name[0] != 'k') throw garbled();
  id.case_index = number(at);
  if (at >= name.size()) throw garbled();
  const char letter = name[at++];
  if (letter == 'p') id.kind = PointKind::pi;
  else if (letter == 'd') id.kind = PointKind::ladder;
  else if (letter == 'l') id.kind = PointKind::lumped;
  else if (letter == 'f') id.kind = PointKind::full;
  else if (letter == 'c') id.kind = PointKind::linear;
  else if (letter == 't') id.kind = PointKind::two_part;
  else throw garbled();
  if (at >= name.size() || name[at++] != 's') throw garbled();
  id.slew = number(at);
  if (at < name.size()) {
    if (name[at++] != 'j' || id.kind == PointKind::lumped) throw garbled();
    id.pin = true;
    id.load = number(at);
  }
  if (at != name.size()) throw garbled();
  return id;
}

// ---- cases -----------------------------------------------------------------
const EdgeReduction& edge_reduction(const CeffNet& net, Edge edge) {
  for (const auto& reduction : net.reduction.edges)
    if (reduction.edge == edge_name(edge)) return reduction;
  throw std::runtime_error(net.scope + ": no " + edge_name(edge) + " edge in its reduction");
}

const EdgeReduction& case_loads(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  if (case_index >= context.loads.size() || slew >= context.loads[case_index].at_slew.size())
    throw std::runtime_error("Ceff: case " + std::to_string(case_index) + " has no loads at slew " + std::to_string(slew));
  return context.loads[case_index].at_slew[slew];
}

double case_loads_late(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  case_loads(context, case_index, slew);
  const auto& late = context.loads[case_index].late;
  if (slew >= late.size()) throw std::runtime_error("Ceff: case " + std::to_string(case_index) + " has no late capacitance at slew " + std::to_string(slew));
  return late[slew];
}

double pin_late(const CeffContext& context, std::size_t case_index, std::size_t slew, std::size_t load) {
  case_loads(context, case_index, slew);
  const auto& late = context.loads[case_index].pin_late;
  if (slew >= late.size() || load >= late[slew].size())
    throw std::runtime_error("Ceff: case " + std::to_string(case_index) + " has no late capacitance of load " +
                             std::to_string(load) + " at slew " + std::to_string(slew));
  return late[slew][load];
}

const reduce::PiModel& slew_pi(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  const auto& reduction = case_loads(context, case_index, slew);
  if (!reduction.pi.accepted) {
    const CeffCase& item = context.cases.at(case_index);
    throw std::runtime_error(context.nets.at(item.net).scope + ", " + edge_name(item.edge) + " edge at " +
                             format("%g", context.settings.slews.at(slew) * 1e12) + " ps: pi rejected: " + reduction.pi.reason);
  }
  return reduction.pi.model;
}

// the ladder drives the loop and the playback where it was accepted
bool ladder_drives(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  return case_loads(context, case_index, slew).ladder.accepted;
}

const reduce::Ladder& slew_ladder(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  const auto& fit = case_loads(context, case_index, slew).ladder;
  if (!fit.accepted) throw std::runtime_error("Ceff: ladder point of case " + std::to_string(case_index) + " at slew " +
                                              std::to_string(slew) + ", where the ladder was rejected: " + fit.reason);
  return fit.model;
}

PointKind model_kind(const CeffContext& context, std::size_t case_index, std::size_t slew) {
  return ladder_drives(context, case_index, slew) ? PointKind::ladder : PointKind::pi;
}

// ---- results ---------------------------------------------------------------
namespace {

// Fields of one RESULT point, each error naming the deck, point and log
class PointFields {
 public:
  PointFields(const spice::PointResult& fields, const std::string& point, const std::string& deck,
              const std::string& log)
      : fields_(fields), point_(point), deck_(deck), log_(log) {}

  double operator()(const char* name) const {
    const auto found = fields_.find(name);
    if (found == fields_.end()) fail(std::string("has no ") + name);
    return found->second;
  }

  [[noreturn]] void fail(const std::string& what) const {
    throw std::runtime_error(deck_ + ": point " + point_ + " " + what + " (log " + log_ + ")");
  }

  // settled at the starting rail when the measured edge begins
  void check_settled(Edge edge, double vdd) const {
    const double rail = edge == Edge::rise ? 0.0 : vdd;
    const double initial = (*this)("initial");
    if (!(std::fabs(initial - rail) <= settle_tolerance * vdd))
      fail("starts at " + format("%.4g", initial) + " V, not settled within " + format("%g", 100 * settle_tolerance) +
           "% of vdd of its " + format("%g", rail) + " V rail");
  }

 private:
  const spice::PointResult& fields_;
  const std::string& point_;
  const std::string& deck_;
  const std::string& log_;
};

}  // namespace

PointFigures point_figures(const spice::PointResult& fields, Edge edge, PointKind kind, double vdd,
                           const std::string& point, const std::string& deck, const std::string& log) {
  const PointFields field(fields, point, deck, log);
  PointFigures figures;
  figures.delay = field("delay");
  if (!std::isfinite(figures.delay)) field.fail("has no finite delay");
  field.check_settled(edge, vdd);

  if (kind != PointKind::lumped) {
    figures.slew = field("slew");
    if (!(figures.slew > 0) || !std::isfinite(figures.slew)) field.fail("has no positive output slew");
  }
  if (!charged(kind)) return figures;
  figures.charge = (edge == Edge::rise ? 1.0 : -1.0) * (field("charge_end") - field("charge_start")) * charge_integrator;
  if (!(figures.charge > 0) || !std::isfinite(figures.charge))
    field.fail("delivered no charge in the direction of its " + edge_name(edge) + " edge");
  return figures;
}

PinTimes pin_times(const spice::PointResult& fields, Edge edge, double vdd, const std::string& point,
                   const std::string& deck, const std::string& log) {
  const PointFields field(fields, point, deck, log);
  PinTimes times;
  times.far_delay = field("far_delay");
  times.wire_delay = field("wire_delay");
  times.far_slew = field("far_slew");
  if (!std::isfinite(times.far_delay) || !std::isfinite(times.wire_delay)) field.fail("has no finite pin delay");
  if (!(times.far_slew > 0) || !std::isfinite(times.far_slew)) field.fail("has no positive pin slew");
  field.check_settled(edge, vdd);
  return times;
}

double FigureRatios::worst() const { return std::max({far_delay, far_slew, wire_delay}); }

FigureRatios figure_ratios(const PinTimes& model, const PinTimes& reference, double relative, double absolute) {
  return {bound_ratio(model.far_delay, reference.far_delay, relative, absolute),
          bound_ratio(model.far_slew, reference.far_slew, relative, absolute),
          bound_ratio(model.wire_delay, reference.wire_delay, relative, absolute)};
}

FigureRatios larger_each(const FigureRatios& a, const FigureRatios& b) {
  return {std::max(a.far_delay, b.far_delay), std::max(a.far_slew, b.far_slew), std::max(a.wire_delay, b.wire_delay)};
}

double PinPlayback::worst() const {
  return modelled ? std::max({far_delay_ratio, far_slew_ratio, wire_delay_ratio}) : 0.0;
}

std::size_t CeffRow::far_end_misses() const {
  return static_cast<std::size_t>(std::count_if(pins.begin(), pins.end(), [](const PinPlayback& pin) { return pin.misses(); }));
}

// ---- runs ------------------------------------------------------------------
const PointFigures& StageFigures::point(const std::string& name) const {
  const auto found = points.find(name);
  if (found == points.end()) throw std::runtime_error("Ceff: no result for point " + name);
  return found->second;
}

const PinTimes& StageFigures::pin(const std::string& name) const {
  const auto found = pins.find(name);
  if (found == pins.end()) throw std::runtime_error("Ceff: no result for pin point " + name);
  return found->second;
}

StageFigures run_stage(const CeffContext& context, const spice::Pool& pool, const std::vector<CeffInstance>& instances,
                       const std::string& stage, const std::string& note, std::ostream& progress) {
  const auto jobs = ceff_jobs(context, instances, stage);
  const auto results = pool.run(jobs, [&](std::size_t done, std::size_t planned) {
    progress << "[ceff " << context.setup.kit << " " << context.setup.corner << " " << stage << "] " << done << " of "
             << planned << " points, " << note << "\n" << std::flush;
  });
  StageFigures figures;
  for (const auto& result : results)
    for (const auto& [point, fields] : result.points) {
      const PointId id = parse_point_name(point);
      const Edge edge = context.cases.at(id.case_index).edge;
      if (id.pin)
        figures.pins[point] = pin_times(fields, edge, context.setup.vdd, point, result.deck_path.string(),
                                        result.log_path.string());
      else
        figures.points[point] = point_figures(fields, edge, id.kind, context.setup.vdd, point,
                                              result.deck_path.string(), result.log_path.string());
    }
  return figures;
}

std::vector<CeffRow> run_ceff(const CeffContext& context, const spice::Pool& pool, std::ostream& progress) {
  const std::size_t slew_count = context.settings.slews.size();
  std::vector<std::size_t> all_slews(slew_count);
  for (std::size_t s = 0; s < slew_count; ++s) all_slews[s] = s;
  auto iterating = [](std::size_t nets) { return std::to_string(nets) + " nets still iterating"; };

  // round 0: pi, ladder, Ceff_0 and full tree
  std::vector<CeffInstance> first;
  for (std::size_t c = 0; c < context.cases.size(); ++c) {
    std::vector<double> totals;
    std::vector<std::size_t> ladder_slews;
    for (std::size_t s = 0; s < slew_count; ++s) {
      totals.push_back(slew_pi(context, c, s).c1 + slew_pi(context, c, s).c2);
      if (ladder_drives(context, c, s)) ladder_slews.push_back(s);
    }
    first.push_back({c, PointKind::pi, all_slews, {}});
    if (!ladder_slews.empty()) first.push_back({c, PointKind::ladder, ladder_slews, {}});
    first.push_back({c, PointKind::lumped, all_slews, totals});
    first.push_back({c, PointKind::full, all_slews, {}});
  }
  std::set<std::size_t> nets_open;
  for (const auto& item : context.cases) nets_open.insert(item.net);
  const auto round0 = run_stage(context, pool, first, "round0", iterating(nets_open.size()), progress);

  std::vector<std::vector<CeffLoop>> loops(context.cases.size());
  std::vector<std::vector<PointFigures>> pi_point(context.cases.size()), model_point(context.cases.size()),
      full_point(context.cases.size());
  for (std::size_t c = 0; c < context.cases.size(); ++c) {
    for (std::size_t s = 0; s < slew_count; ++s) {
      const auto& pi = slew_pi(context, c, s);
      pi_point[c].push_back(round0.point(point_name(c, PointKind::pi, s)));
      model_point[c].push_back(round0.point(point_name(c, model_kind(context, c, s), s)));
      full_point[c].push_back(round0.point(point_name(c, PointKind::full, s)));
      const auto lumped = round0.point(point_name(c, PointKind::lumped, s));
      loops[c].emplace_back(context.settings, pi.c1 + pi.c2, model_point[c].back().charge);
      loops[c].back().add_round(lumped.charge, lumped.delay);
    }
  }

  // later rounds: the Ceff points still open
  for (std::size_t round = 1;; ++round) {
    std::vector<CeffInstance> open;
    nets_open.clear();
    for (std::size_t c = 0; c < context.cases.size(); ++c) {
      CeffInstance instance{c, PointKind::lumped, {}, {}};
      for (std::size_t s = 0; s < slew_count; ++s)
        if (loops[c][s].running()) instance.slews.push_back(s), instance.capacitance.push_back(loops[c][s].next_guess());
      if (!instance.slews.empty()) open.push_back(instance), nets_open.insert(context.cases[c].net);
    }
    if (open.empty()) break;
    const auto figures = run_stage(context, pool, open, "round" + std::to_string(round), iterating(nets_open.size()), progress);
    for (const auto& instance : open)
      for (std::size_t s : instance.slews) {
        const auto point = figures.point(point_name(instance.case_index, PointKind::lumped, s));
        loops[instance.case_index][s].add_round(point.charge, point.delay);
      }
  }

  std::vector<CeffRow> rows;
  for (std::size_t c = 0; c < context.cases.size(); ++c) {
    const CeffCase& item = context.cases[c];
    const CeffNet& net = context.nets.at(item.net);
    const CeffDriver& driver = context.drivers.at(item.driver);
    for (std::size_t s = 0; s < slew_count; ++s) {
      const CeffLoop& loop = loops[c][s];
      CeffRow row;
      row.case_index = c;
      row.slew_index = s;
      row.net = net.scope;
      row.shape = net.shape;
      row.driver = driver.name();
      row.arc = driver.arc_name();
      row.edge = edge_name(item.edge);
      row.slew = context.settings.slews[s];
      row.pi = slew_pi(context, c, s);
      const auto& ladder = case_loads(context, c, s).ladder;
      row.ladder_drives = ladder.accepted;
      row.ladder = ladder.accepted ? ladder.model : reduce::Ladder{};
      row.model = ladder.accepted ? "ladder" : "pi: " + ladder.reason;
      row.lumped_delay = loop.first_delay();
      row.pi_delay = pi_point[c][s].delay;
      row.ladder_delay = ladder.accepted ? model_point[c][s].delay : 0.0;
      row.charge_pi = pi_point[c][s].charge;
      row.charge_model = loop.charge_model();
      row.ceff = loop.ceff();
      row.iterations = loop.rounds();
      row.final_change = loop.final_change();
      row.limit = context.settings.convergence_limit;
      row.ceff_delay = loop.delay();
      row.full_delay = full_point[c][s].delay;
      auto ratio = [&](double model, double full) {
        return bound_ratio(model, full, context.settings.bound_relative, context.settings.bound_absolute);
      };
      row.ratio = ratio(row.ceff_delay, row.full_delay);
      row.pi_ratio = ratio(row.pi_delay, row.full_delay);
      row.model_ratio = ratio(model_point[c][s].delay, row.full_delay);
      row.status = loop.status();
      row.driver_slew = model_point[c][s].slew;
      row.full_driver_slew = full_point[c][s].slew;

      // far end of every load pin
      const auto& reduction = case_loads(context, c, s);
      for (std::size_t j = 0; j < net.reduction.tree.loads.size(); ++j) {
        PinPlayback pin;
        pin.pin = load_name(net.reduction.tree.loads[j]);
        pin.full = round0.pin(pin_point_name(c, PointKind::full, s, j));
        const auto& fit = reduction.transfers.at(j);
        pin.modelled = fit.accepted;
        if (!fit.accepted) {
          pin.reason = fit.reason();
        } else {
          pin.model = round0.pin(pin_point_name(c, model_kind(context, c, s), s, j));
          pin.far_delay_ratio = ratio(pin.model.far_delay, pin.full.far_delay);
          pin.far_slew_ratio = ratio(pin.model.far_slew, pin.full.far_slew);
          pin.wire_delay_ratio = ratio(pin.model.wire_delay, pin.full.wire_delay);
        }
        row.pins.push_back(pin);
      }
      rows.push_back(row);
    }
  }
  run_trace(context, pool, rows, progress);
  return rows;
}

// ---- context ---------------------------------------------------------------
std::string net_shape(const std::string& stem) {
  auto digits = [](const std::string& text) {
    return !text.empty() && text.find_first_not_of("0123456789") == std::string::npos;
  };
  std::string shape = stem;
  const auto first = shape.find('_');
  if (shape.rfind("draw", 0) == 0 && first != std::string::npos && digits(shape.substr(4, first - 4)))
    shape = shape.substr(first + 1);
  const auto last = shape.find_last_of('_');
  if (last != std::string::npos && digits(shape.substr(last + 1))) shape = shape.substr(0, last);
  return shape;
}

CeffContext ceff_context(const CeffOptions& options) {
  CeffContext context;
  context.kit = load_kit(options.root, options.kit);
  const Kit& kit = context.kit;
  const Corner& corner = kit.corner(options.corner);
  context.setup = deck_setup(options.root, kit, corner);
  context.thresholds = Thresholds::from_header(liberty::read_kit_header(kit.liberty_files));
  context.settings = load_settings(options.root).ceff;
  context.cells = load_cells(options.root, kit);

  // nets, with the written Liberty's pin capacitance per edge
  const fs::path lib = options.lib.empty() ? options.root / "liberty" / kit.name / (corner.name + ".lib") : options.lib;
  const auto written = liberty::read_pin_capacitances(lib);
  const PinSource pins{&written, lib.string()};
  for (const auto& file : spef_files(options.paths)) {
    const auto spef = rc::read_spef(file);
    if (spef.nets.size() != 1) throw std::runtime_error(file.string() + " holds " + std::to_string(spef.nets.size()) + " nets, not one");
    const auto tree = rc::build_tree(spef.nets.front(), spef.delimiter, file.string());
    CeffNet net;
    net.scope = net_scope(file, kit.name);
    net.shape = net_shape(file.stem().string());
    net.reduction = reduce_net(tree, file.string(), net.scope, pins);
    for (const auto& edge : net.reduction.edges)
      if (!edge.pi.accepted) throw std::runtime_error(file.string() + ", " + edge.edge + " edge: pi rejected: " + edge.pi.reason);
    context.nets.push_back(std::move(net));
  }

  // driver arcs
  const std::set<std::string> asked(options.drivers.begin(), options.drivers.end());
  std::set<std::string> found;
  for (const auto& cell : context.cells) {
    if (cell.role != "driver" || (!asked.empty() && !asked.count(cell.name))) continue;
    found.insert(cell.name);
    context.drivers.push_back({cell, cell.data_arc(), 0});
  }
  for (const auto& name : asked)
    if (!found.count(name)) throw std::runtime_error("kit " + kit.name + " has no driver " + name);
  if (context.drivers.empty()) throw std::runtime_error("kit " + kit.name + ": no driver arcs to run");

  for (std::size_t n = 0; n < context.nets.size(); ++n)
    for (std::size_t d = 0; d < context.drivers.size(); ++d)
      for (Edge edge : {Edge::rise, Edge::fall}) context.cases.push_back({n, d, edge});

  set_case_loads(context, lib, load_settings(options.root).pincap.reference_slew);
  return context;
}

// ---- command ---------------------------------------------------------------
int run_ceff_command(const CeffOptions& options, std::ostream& out, bool bench) {
  const CeffContext context = ceff_context(options);
  out << "ceff " << options.kit << " " << options.corner << ": " << context.nets.size() << " nets, "
      << context.drivers.size() << " driver arcs, " << context.settings.slews.size() << " slews, "
      << context.cases.size() * context.settings.slews.size() << " loops\n";
  for (std::size_t d = 0; d < context.drivers.size(); ++d) {
    std::string source;
    std::vector<double> slews;
    for (std::size_t c = 0; c < context.cases.size(); ++c) {
      if (context.cases[c].driver != d) continue;
      source = context.loads.at(c).source;
      for (const auto& each : context.loads.at(c).pin_slews) slews.insert(slews.end(), each.begin(), each.end());
    }
    out << "  " << context.drivers[d].name() << " " << context.drivers[d].arc_name() << ": pin capacitance " << source;
    if (!slews.empty()) {
      std::sort(slews.begin(), slews.end());
      out << ", expected pin slews " << format("%.1f", slews.front() * 1e12) << " ps to "
          << format("%.1f", slews.back() * 1e12) << " ps, median " << format("%.1f", slews[slews.size() / 2] * 1e12) << " ps";
    }
    out << "\n";
  }
  out << std::flush;
  const spice::Pool pool(options.run);
  const auto rows = run_ceff(context, pool, out);

  out << "\n";
  print_ceff_table(rows, out);
  out << "\n";
  print_playback_table(rows, out);
  if (std::any_of(rows.begin(), rows.end(), [](const CeffRow& row) { return row.far_end_misses() > 0; })) {
    out << "\nfar-end trace of the rows that miss, every modelled pin:\n";
    print_trace_table(rows, out);
  }
  if (!options.csv.empty()) write_ceff_csv(rows, options.kit, options.corner, options.csv);
  if (!options.stage.empty()) write_ceff_stage(rows, options.kit, options.corner, options.command, options.stage / "ceff.toml");

  // left out, by name
  const auto listed = left_out(rows);
  out << "\nrows left out of ceff.toml:";
  for (const auto& pin : listed) out << "\n  " << pin.key << "  " << pin.reason;
  out << (listed.empty() ? " none\n" : "\n");
  const auto far_listed = far_end_left_out(rows);
  out << "rows whose far end misses the bound:";
  for (const auto& pin : far_listed) out << "\n  " << pin.key << "  " << pin.reason;
  out << (far_listed.empty() ? " none\n" : "\n");
  print_trace_summary(rows, out);
  std::vector<ListedPin> missing;
  std::vector<std::string> scopes;
  for (const auto& net : context.nets) {
    scopes.push_back(net.scope);
    for (auto& pin : missing_models(net.reduction)) missing.push_back(std::move(pin));
  }
  out << "load pins with no H'(s), not measured:";
  for (const auto& pin : missing) out << "\n  " << pin.key << "  " << pin.reason;
  out << (missing.empty() ? " none\n" : "\n");

  const std::string pending_text = options.pending.empty() ? std::string() : spice::read_text(options.pending);
  const auto all = worst_ratio(rows);
  if (all.ratio < 0) throw std::runtime_error("Ceff: no row has a ratio");
  const auto figures = bench_figures(rows, pending_keys(ceff_prefix, pending_text), pending_keys(far_end_prefix, pending_text));
  out << "worst driver delay over every row: " << rows[all.row].net << " " << rows[all.row].driver << " "
      << rows[all.row].edge << " " << format("%g", rows[all.row].slew * 1e12) << " ps, ratio " << format("%.4f", all.ratio)
      << "\n";
  for (const auto& [name, worst] : {std::pair<const char*, Worst>{"model point (ladder, or pi where it stands in)",
                                                                  worst_of(rows, &CeffRow::model_ratio)},
                                    {"pi point", worst_of(rows, &CeffRow::pi_ratio)}}) {
    const auto& at = rows[worst.row];
    out << "worst " << name << " against the full tree: " << at.net << " " << at.driver << " " << at.edge << " "
        << format("%g", at.slew * 1e12) << " ps, ratio " << format("%.4f", worst.ratio) << "\n";
  }
  std::size_t stand_ins = 0;
  for (const auto& row : rows) stand_ins += !row.ladder_drives;
  out << "rows whose Q_model and playback come from the pi, the ladder rejected: " << stand_ins << " of " << rows.size() << "\n";
  if (figures.excused)
    out << figures.excused << " rows stand on " << options.pending.string() << " by name and are left out of the driver delay\n";
  if (figures.pins_excused)
    out << figures.pins_excused << " pins belong to far-end rows that stand on " << options.pending.string()
        << " by name and are left out of the far-end figures\n";
  if (figures.worst.ratio >= 0) {
    const auto& at = rows[figures.worst.row];
    out << "worst driver delay counted: " << at.net << " " << at.driver << " " << at.edge << " "
        << format("%g", at.slew * 1e12) << " ps, ratio " << format("%.4f", figures.worst.ratio) << "\n";
  }
  for (const auto& [name, worst] : {std::pair<const char*, WorstPin>{"far delay", figures.far_delay},
                                    {"far slew", figures.far_slew},
                                    {"wire delay", figures.wire_delay}}) {
    if (worst.ratio < 0) continue;
    const auto& at = rows[worst.row];
    out << "worst " << name << " counted: " << at.net << " " << at.driver << " " << at.edge << " "
        << format("%g", at.slew * 1e12) << " ps " << at.pins[worst.pin].pin << ", ratio " << format("%.4f", worst.ratio)
        << "\n";
  }
  if (bench) {
    if (figures.worst.ratio < 0) throw std::runtime_error("nets bench: every row stands on the pending list; nothing is counted");
    if (figures.far_delay.ratio < 0) throw std::runtime_error("nets bench: no load pin is measured and counted");
    out << "driver_delay_ratio = " << format("%.4f", figures.worst.ratio) << "\n"
        << "far_delay_ratio = " << format("%.4f", figures.far_delay.ratio) << "\n"
        << "far_slew_ratio = " << format("%.4f", figures.far_slew.ratio) << "\n"
        << "wire_delay_ratio = " << format("%.4f", figures.wire_delay.ratio) << "\n"
        << "unconverged = " << figures.unconverged << "\n"
        << "measurement_faults = " << figures.measurement_faults << "\n"
        << "pins_without_model = " << missing.size() << "\n";
  }

  // histograms of every row and pin measured, listed ones included
  if (!options.histograms.empty()) {
    std::vector<RatioSample> samples;
    std::map<std::string, std::string> shapes;
    for (const auto& net : context.nets) shapes[net.scope] = net.shape;
    for (const auto& row : rows) {
      samples.push_back({context.kit.name, shapes.at(row.net), "driver_delay", row.ratio});
      for (const auto& pin : row.pins) {
        if (!pin.modelled) continue;
        samples.push_back({context.kit.name, shapes.at(row.net), "far_delay", pin.far_delay_ratio});
        samples.push_back({context.kit.name, shapes.at(row.net), "far_slew", pin.far_slew_ratio});
        samples.push_back({context.kit.name, shapes.at(row.net), "wire_delay", pin.wire_delay_ratio});
      }
    }
    const auto histograms = make_histograms(samples);
    write_histograms(histograms, options.histograms, options.root, options.command);
    out << "\n" << kit_summary(histograms, context.kit.name) << "histograms written to " << options.histograms.string() << "\n";
  }

  if (options.pending.empty()) return 0;

  // A row left out but not listed already counts in the bench figures; a
  // listed row that this run no longer leaves out fails every run. A pin with
  // no H'(s) must be listed in every run.
  int status = 0;
  for (const auto& [prefix, list] : {std::pair<std::string, const std::vector<ListedPin>*>{ceff_prefix, &listed},
                                     {far_end_prefix, &far_listed}}) {
    const RowComparison comparison = compare_rows(prefix, *list, scopes, pending_text);
    for (const auto& row : comparison.unlisted) out << "  " << row.key << " has no pending row (" << row.reason << ")\n";
    for (const auto& key : comparison.stale) out << "  " << key << " stands, but this run leaves out no such row\n";
    for (const auto& key : comparison.garbled) out << "  " << key << " is not " << prefix << "SCOPE:DRIVER:EDGE:SLEWps\n";
    out << "pending " << prefix << ": " << list->size() << " left out, " << comparison.unlisted.size() << " not listed, "
        << comparison.stale.size() << " listed but not left out, " << comparison.garbled.size() << " garbled, against "
        << options.pending.string() << "\n";
    if (comparison.fails(bench)) status = 1;
  }
  const auto problems = compare_pending(no_transfer_prefix, missing, scopes, pending_text);
  for (const auto& problem : problems) out << "  " << problem << "\n";
  out << "pending " << no_transfer_prefix << ": " << missing.size() << " pins with no H'(s), " << problems.size()
      << " disagreements with " << options.pending.string() << "\n";
  if (!problems.empty()) status = 1;
  return status;
}

}  // namespace loadmodel::nets

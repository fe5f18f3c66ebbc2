// ----------------------------------------------------------------------------
// delay_match.cpp  receiver pin capacitance matched by driver delay
// ----------------------------------------------------------------------------
#include "characterise/delay_match.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iomanip>
#include <ostream>
#include <stdexcept>

#include "spice/template.h"

namespace loadmodel::characterise {

namespace {

constexpr double ramp_start = 100e-12;       // s
constexpr double written_limit = 0.03;       // of the matched value

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

std::string femtofarads(double farads) { return format("%.4f", farads * 1e15); }
std::string picoseconds(double seconds) { return format("%.3f", seconds * 1e12); }

const Cell& find_cell(const std::vector<Cell>& cells, const std::string& name, const std::string& where) {
  const auto found = std::find_if(cells.begin(), cells.end(), [&](const Cell& cell) { return cell.name == name; });
  if (found == cells.end()) throw std::runtime_error(where + ": cell " + name + " is not in the kit's cell list");
  return *found;
}

// The input edge that gives an output edge
Edge input_edge(const Arc& arc, Edge output) {
  if (arc.sense == "positive_unate") return output;
  if (arc.sense == "negative_unate") return output == Edge::rise ? Edge::fall : Edge::rise;
  throw std::runtime_error("arc from " + arc.from + " has sense " + arc.sense + ", not a unate one");
}

// One driver instance of a deck, with receivers or a lumped capacitor
struct Instance {
  std::string point;
  Edge edge = Edge::rise;
  bool receivers = false;
  double capacitance = 0;
};

spice::Job deck_job(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds, const DelayMatchBench& bench,
                    const DelayMatchSettings& settings, const std::vector<Instance>& instances, const std::string& stage,
                    const std::string& name) {
  if (instances.empty()) throw std::runtime_error(name + ": no driver instances");
  const spice::DeckTemplate deck(setup.decks / "delay_match.sp");
  const double vdd = setup.vdd;
  const std::string vdd_text = spice_number(vdd);
  const double ramp_end = ramp_start + thresholds.full_ramp(bench.slew);
  const double stop = ramp_end + settings.window;
  const auto& receiver_side = bench.receiver.first_arc_from(bench.pin).side;

  std::string text, measures;
  std::vector<std::string> points;
  for (std::size_t k = 0; k < instances.size(); ++k) {
    const Instance& instance = instances[k];
    const std::string id = std::to_string(k);
    const bool input_rises = input_edge(bench.arc, instance.edge) == Edge::rise;

    // source, driver and wire
    const std::map<std::string, std::string> driver_nodes = {{bench.arc.from, "in" + id}, {bench.driver.output, "net" + id}};
    text += deck.fragment("driver", {{"id", id},
                                     {"point", instance.point},
                                     {"cell", bench.driver.name},
                                     {"edge", edge_name(instance.edge)},
                                     {"from", input_rises ? "0" : vdd_text},
                                     {"to", input_rises ? vdd_text : "0"},
                                     {"ramp_start", spice_number(ramp_start)},
                                     {"ramp_end", spice_number(ramp_end)},
                                     {"nodes", port_nodes(kit, bench.driver, "xdriver" + id, driver_nodes, bench.arc.side)},
                                     {"wire", spice_number(bench.wire)}});

    // receivers or the lumped capacitor
    if (instance.receivers) {
      for (std::size_t r = 0; r < bench.receivers; ++r) {
        const std::string index = std::to_string(r);
        const std::map<std::string, std::string> nodes = {{bench.pin, "net" + id},
                                                          {bench.receiver.output, "load" + id + "_" + index}};
        text += deck.fragment("receiver", {{"id", id},
                                           {"index", index},
                                           {"nodes", port_nodes(kit, bench.receiver, "xreceiver" + id + "_" + index, nodes, receiver_side)},
                                           {"cell", bench.receiver.name},
                                           {"load", spice_number(bench.receiver_load)}});
      }
    } else {
      text += deck.fragment("lumped", {{"id", id}, {"capacitance", spice_number(instance.capacitance)}});
    }

    // delay, net slew on the reference, result
    const bool output_rises = instance.edge == Edge::rise;
    measures += deck.fragment("delay_" + edge_name(instance.edge) + "_" + bench.arc.sense,
                              {{"id", id},
                               {"input", spice_number(vdd * (input_rises ? thresholds.input_rise : thresholds.input_fall))},
                               {"output", spice_number(vdd * (output_rises ? thresholds.output_rise : thresholds.output_fall))}});
    if (instance.receivers)
      measures += deck.fragment("slew_" + edge_name(instance.edge),
                                {{"id", id},
                                 {"lower", spice_number(vdd * (output_rises ? thresholds.lower_rise : thresholds.lower_fall))},
                                 {"upper", spice_number(vdd * (output_rises ? thresholds.upper_rise : thresholds.upper_fall))}});
    measures += deck.fragment(instance.receivers ? "result_reference" : "result_lumped", {{"id", id}, {"point", instance.point}});
    points.push_back(instance.point);
  }

  const std::string control =
      deck.fragment("transient", {{"step", spice_number(settings.step)}, {"stop", spice_number(stop)}}) + measures;
  const std::string whole = deck.deck({{"stage", stage},
                                       {"kit", setup.kit},
                                       {"corner", setup.corner},
                                       {"library", setup.library},
                                       {"temperature", spice_number(setup.temperature)},
                                       {"vdd", vdd_text},
                                       {"instances", text},
                                       {"points", control}});
  return make_job(setup, name, whole, points);
}

}  // namespace

// ---- bench -----------------------------------------------------------------
DelayMatchBench delay_match_bench(const Kit& kit, const std::vector<Cell>& cells, const GridSettings& grid) {
  const auto& choice = kit.delay_match;
  const std::string where = "kit " + kit.name + " [delay_match]";
  DelayMatchBench bench;
  bench.driver = find_cell(cells, choice.driver, where);
  bench.arc = bench.driver.first_arc_from(choice.driver_pin);
  if (bench.arc.type != "combinational")
    throw std::runtime_error(where + ": arc " + choice.driver + "/" + choice.driver_pin + " is not combinational");
  bench.receiver = find_cell(cells, choice.receiver, where);
  bench.pin = choice.receiver_pin;
  if (std::find(bench.receiver.inputs.begin(), bench.receiver.inputs.end(), bench.pin) == bench.receiver.inputs.end())
    throw std::runtime_error(where + ": " + bench.receiver.name + " has no input " + bench.pin);
  bench.receiver.first_arc_from(bench.pin);   // the side state must exist before any deck
  bench.receivers = choice.receivers;
  bench.wire = choice.wire;
  bench.slew = choice.slew;
  bench.receiver_load = grid.load_first;
  return bench;
}

// ---- bisection -------------------------------------------------------------
void check_bracket(const Bracket& bracket, double delay_low, double delay_high, double reference, const std::string& name) {
  if (std::isfinite(delay_low) && std::isfinite(delay_high) && delay_low < reference && delay_high > reference) return;
  throw std::runtime_error(name + ": C_x from " + femtofarads(bracket.low) + " to " + femtofarads(bracket.high) +
                           " fF does not hold the reference delay " + picoseconds(reference) + " ps (delay at low " +
                           picoseconds(delay_low) + " ps, at high " + picoseconds(delay_high) + " ps)");
}

Bracket narrow(const Bracket& bracket, double delay_middle, double reference) {
  if (!std::isfinite(delay_middle)) throw std::runtime_error("delay at the bracket middle is not a number");
  if (delay_middle < reference) return {bracket.middle(), bracket.high};
  return {bracket.low, bracket.middle()};
}

// ---- decks -----------------------------------------------------------------
spice::Job delay_match_reference_job(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                     const DelayMatchBench& bench, const DelayMatchSettings& settings,
                                     const std::vector<Edge>& edges, const std::string& name) {
  std::vector<Instance> instances;
  for (Edge edge : edges) instances.push_back({"reference/" + edge_name(edge), edge, true, 0});
  return deck_job(setup, kit, thresholds, bench, settings, instances, "reference", name);
}

spice::Job delay_match_lumped_job(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                  const DelayMatchBench& bench, const DelayMatchSettings& settings,
                                  const std::vector<LumpedPoint>& points, const std::string& name) {
  std::vector<Instance> instances;
  for (const auto& point : points) {
    if (!(point.capacitance > 0)) throw std::runtime_error(name + ": point " + point.point + " has no positive capacitance");
    instances.push_back({point.point, point.edge, false, point.capacitance});
  }
  return deck_job(setup, kit, thresholds, bench, settings, instances, "lumped", name);
}

double delay_match_field(const spice::JobResult& result, const std::string& point, const std::string& field) {
  const std::string where = result.name + ": point " + point;
  const std::string log = " (log " + result.log_path.string() + ")";
  const auto found = result.points.find(point);
  if (found == result.points.end()) throw std::runtime_error(where + " has no result" + log);
  const auto value = found->second.find(field);
  if (value == found->second.end()) throw std::runtime_error(where + " has no field " + field + log);
  if (!std::isfinite(value->second) || !(value->second > 0))
    throw std::runtime_error(where + ": " + field + " = " + format("%g", value->second) + " is not positive" + log);
  return value->second;
}

// ---- check -----------------------------------------------------------------
std::vector<DelayMatchResult> run_delay_match(const DeckSetup& setup, const Kit& kit, const Thresholds& thresholds,
                                              const DelayMatchBench& bench, const DelayMatchSettings& settings,
                                              const spice::Pool& pool, std::ostream& progress) {
  if (bench.receivers == 0) throw std::runtime_error("delay-match bench has no receivers");
  const std::vector<Edge> edges = {Edge::rise, Edge::fall};
  const double count = static_cast<double>(bench.receivers);
  const Bracket start{count * settings.low, count * settings.high};
  const std::string name = setup.corner + "-delay-match";
  const std::string label = "[delay-match " + setup.kit + " " + setup.corner + "] ";

  // round 0: reference beside the bracket ends
  std::vector<LumpedPoint> ends;
  for (Edge edge : edges) {
    ends.push_back({"low/" + edge_name(edge), edge, start.low});
    ends.push_back({"high/" + edge_name(edge), edge, start.high});
  }
  const auto first = pool.run({delay_match_reference_job(setup, kit, thresholds, bench, settings, edges, name + "-reference"),
                               delay_match_lumped_job(setup, kit, thresholds, bench, settings, ends, name + "-r0")});

  std::vector<DelayMatchResult> results;
  std::vector<Bracket> brackets;
  for (Edge edge : edges) {
    const std::string edge_text = edge_name(edge);
    DelayMatchResult result;
    result.edge = edge;
    result.reference_delay = delay_match_field(first[0], "reference/" + edge_text, "delay");
    // The net slew indexes the written table, so it is a library slew.
    result.net_slew = delay_match_field(first[0], "reference/" + edge_text, "slew") / thresholds.derate;
    check_bracket(start, delay_match_field(first[1], "low/" + edge_text, "delay"),
                  delay_match_field(first[1], "high/" + edge_text, "delay"), result.reference_delay,
                  bench.driver.name + "/" + bench.arc.from + " " + edge_text + " (deck " + first[1].deck_path.string() + ")");
    results.push_back(result);
    brackets.push_back(start);
  }
  progress << label << "round 0: reference and bracket ends\n" << std::flush;

  // bisection, both edges in one deck a round
  for (std::size_t round = 1; round <= settings.rounds; ++round) {
    const std::string stage = "round" + std::to_string(round);
    std::vector<LumpedPoint> middles;
    for (std::size_t k = 0; k < edges.size(); ++k)
      middles.push_back({stage + "/" + edge_name(edges[k]), edges[k], brackets[k].middle()});
    const auto result = pool.run({delay_match_lumped_job(setup, kit, thresholds, bench, settings, middles,
                                                         name + "-r" + std::to_string(round))}).front();
    for (std::size_t k = 0; k < edges.size(); ++k)
      brackets[k] = narrow(brackets[k], delay_match_field(result, middles[k].point, "delay"), results[k].reference_delay);
    progress << label << "round " << round << " of " << settings.rounds << "\n" << std::flush;
  }

  for (std::size_t k = 0; k < edges.size(); ++k) {
    results[k].matched = brackets[k].middle();
    results[k].per_pin = results[k].matched / count;
    results[k].rounds = settings.rounds;
    results[k].bracket_width = brackets[k].width();
  }
  return results;
}

// ---- comparison ------------------------------------------------------------
WrittenComparison compare_written(double matched, double slew, const WrittenTable& written) {
  if (!(matched > 0)) throw std::runtime_error("matched pin capacitance is not positive");
  if (!written) throw std::runtime_error("no written table to compare with");
  WrittenComparison comparison;
  comparison.written = written(slew);
  if (!std::isfinite(comparison.written)) throw std::runtime_error("written pin capacitance is not a number");
  comparison.ratio = std::fabs(comparison.written - matched) / (written_limit * matched);
  return comparison;
}

double report_delay_match(const std::string& kit, const std::string& corner, const DelayMatchBench& bench,
                          const std::vector<DelayMatchResult>& results, const std::map<Edge, WrittenTable>& written,
                          std::ostream& out) {
  out << "delay-matched pin capacitance, " << kit << " " << corner << "\n"
      << "  driver " << bench.driver.name << "/" << bench.arc.from << ", " << bench.receivers << " x "
      << bench.receiver.name << "/" << bench.pin << " on " << femtofarads(bench.wire) << " fF of wire, input slew "
      << picoseconds(bench.slew) << " ps\n"
      << "  " << std::left << std::setw(6) << "edge" << std::right << std::setw(12) << "delay ps" << std::setw(14)
      << "net slew ps" << std::setw(12) << "C_x fF" << std::setw(12) << "per pin fF" << std::setw(8) << "rounds"
      << std::setw(12) << "bracket fF";
  if (!written.empty()) out << std::setw(12) << "written fF" << std::setw(8) << "ratio";
  out << "\n";

  double worst = 0;
  for (const auto& result : results) {
    out << "  " << std::left << std::setw(6) << edge_name(result.edge) << std::right << std::setw(12)
        << picoseconds(result.reference_delay) << std::setw(14) << picoseconds(result.net_slew) << std::setw(12)
        << femtofarads(result.matched) << std::setw(12) << femtofarads(result.per_pin) << std::setw(8) << result.rounds
        << std::setw(12) << femtofarads(result.bracket_width);
    if (!written.empty()) {
      const auto table = written.find(result.edge);
      if (table == written.end()) throw std::runtime_error("no written table for the " + edge_name(result.edge) + " edge");
      const auto comparison = compare_written(result.per_pin, result.net_slew, table->second);
      out << std::setw(12) << femtofarads(comparison.written) << std::setw(8) << format("%.4f", comparison.ratio);
      worst = std::max(worst, comparison.ratio);
    }
    out << "\n";
  }
  if (!written.empty()) out << "pincap_delay_matched_ratio = " << format("%.4f", worst) << "\n";
  return worst;
}

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// ceff_report.cpp  Ceff lists, bench figures, tables and CSV
// ----------------------------------------------------------------------------
#include "nets/ceff_report.h"

#include <algorithm>
#include <cstdio>
#include <iomanip>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "nets/trace.h"
#include "spice/files.h"

namespace fs = std::filesystem;

namespace loadmodel::nets {

namespace {

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

}  // namespace

// ---- lists and worst -------------------------------------------------------
std::string miss_trace(const CeffRow& row) {
  auto offset = [&](double delay) { return format("%+.1f%%", 100 * (delay - row.full_delay) / row.full_delay); };
  const std::string point = row.ladder_drives ? "ladder" : "pi";
  const double model_delay = row.ladder_drives ? row.ladder_delay : row.pi_delay;
  std::string text = "Ceff " + format("%.1f", row.ceff_delay * 1e12) + " ps, full tree " +
                     format("%.1f", row.full_delay * 1e12) + " ps; the " + point + " point itself is " +
                     offset(model_delay) + " off (ratio " + format("%.3f", row.model_ratio) + ")";
  if (row.ladder_drives) text += ", the pi point " + offset(row.pi_delay);
  return text + (row.model_ratio > 1.0 ? ", traced to the reduced model" : ", traced to Ceff");
}

std::vector<ListedPin> left_out(const std::vector<CeffRow>& rows) {
  std::vector<ListedPin> listed;
  for (const auto& row : rows) {
    if (row.written()) continue;
    ListedPin pin;
    pin.key = row_key(row);
    if (row.status == LoopStatus::not_converged)
      pin.reason = "not converged after " + std::to_string(row.iterations) + " rounds, last change " + format("%.3g", row.final_change);
    else if (row.status == LoopStatus::measurement_fault)
      pin.reason = "measurement fault: converged only after " + std::to_string(row.iterations) + " rounds";
    else
      pin.reason = "driver delay ratio " + format("%.3f", row.ratio) + ": " + miss_trace(row);
    listed.push_back(pin);
  }
  return listed;
}

Worst worst_ratio(const std::vector<CeffRow>& rows) { return worst_of(rows, &CeffRow::ratio); }

Worst worst_of(const std::vector<CeffRow>& rows, double CeffRow::*ratio) {
  Worst worst;
  for (std::size_t i = 0; i < rows.size(); ++i)
    if (rows[i].*ratio > worst.ratio) worst = {rows[i].*ratio, i};
  return worst;
}

std::string row_key(const CeffRow& row) {
  return ceff_prefix + row.net + ":" + row.driver + ":" + row.edge + ":" + format("%g", row.slew * 1e12) + "ps";
}

std::string far_end_key(const CeffRow& row) {
  return far_end_prefix + row.net + ":" + row.driver + ":" + row.edge + ":" + format("%g", row.slew * 1e12) + "ps";
}

std::string far_end_reason(const CeffRow& row) {
  const RowTrace trace = row_trace(row);
  auto three = [](const FigureRatios& ratios) {
    return format("%.3f", ratios.far_delay) + ", " + format("%.3f", ratios.far_slew) + ", " + format("%.3f", ratios.wire_delay);
  };
  return std::to_string(trace.missing) + " of " + std::to_string(trace.pins) +
         " pins miss, worst far delay, far slew and wire delay ratio " + three(trace.model) + "; reduction part " +
         format("%.3f", trace.reduction) + ", receiver part " + format("%.3f", trace.receiver) + ", traced to the " +
         part_name(trace.part) + "; two-part receivers " + three(trace.two_part) + ", linear receivers " +
         three(trace.linear);
}

std::vector<ListedPin> far_end_left_out(const std::vector<CeffRow>& rows) {
  std::vector<ListedPin> listed;
  for (const auto& row : rows)
    if (row.far_end_misses()) listed.push_back({far_end_key(row), far_end_reason(row)});
  return listed;
}

bool row_key_fields(const std::string& rest) {
  std::vector<std::string> fields;
  std::istringstream parts(rest);
  for (std::string field; std::getline(parts, field, ':');) fields.push_back(field);
  if (fields.size() != 4 || rest.back() == ':') return false;
  const std::string& slew = fields[3];
  const bool picoseconds = slew.size() > 2 && slew.compare(slew.size() - 2, 2, "ps") == 0 &&
                           slew.find_first_not_of("0123456789.", 0) == slew.size() - 2;
  return fields[0].find('/') != std::string::npos && !fields[1].empty() && (fields[2] == "rise" || fields[2] == "fall") &&
         picoseconds;
}

RowComparison compare_rows(const std::string& prefix, const std::vector<ListedPin>& left_out,
                           const std::vector<std::string>& scopes, const std::string& pending_text) {
  const auto keys = pending_keys(prefix, pending_text);
  const std::set<std::string> covered(scopes.begin(), scopes.end());
  std::set<std::string> wanted;
  RowComparison comparison;
  for (const auto& row : left_out) {
    wanted.insert(row.key);
    if (!keys.count(row.key)) comparison.unlisted.push_back(row);
  }
  for (const auto& key : keys) {
    const std::string rest = key.substr(prefix.size());
    if (!row_key_fields(rest)) {
      comparison.garbled.push_back(key);
      continue;
    }
    if (covered.count(rest.substr(0, rest.find(':'))) && !wanted.count(key)) comparison.stale.push_back(key);
  }
  return comparison;
}

BenchFigures bench_figures(const std::vector<CeffRow>& rows, const std::set<std::string>& pending_keys,
                           const std::set<std::string>& far_end_keys) {
  BenchFigures figures;
  for (std::size_t i = 0; i < rows.size(); ++i) {
    // far end, on its own list by row
    const bool far_end_listed = far_end_keys.count(far_end_key(rows[i])) > 0;
    for (std::size_t k = 0; k < rows[i].pins.size(); ++k) {
      const auto& pin = rows[i].pins[k];
      if (!pin.modelled) {
        ++figures.pins_without_model;
        continue;
      }
      if (far_end_listed) {
        ++figures.pins_excused;
        continue;
      }
      if (pin.far_delay_ratio > figures.far_delay.ratio) figures.far_delay = {pin.far_delay_ratio, i, k};
      if (pin.far_slew_ratio > figures.far_slew.ratio) figures.far_slew = {pin.far_slew_ratio, i, k};
      if (pin.wire_delay_ratio > figures.wire_delay.ratio) figures.wire_delay = {pin.wire_delay_ratio, i, k};
    }

    // driver delay
    if (pending_keys.count(row_key(rows[i]))) {
      ++figures.excused;
      continue;
    }
    if (rows[i].ratio > figures.worst.ratio) figures.worst = {rows[i].ratio, i};
    if (rows[i].status == LoopStatus::not_converged) ++figures.unconverged;
    if (rows[i].status == LoopStatus::measurement_fault) ++figures.measurement_faults;
  }
  return figures;
}

// ---- report ----------------------------------------------------------------
namespace {

// quoted where the text holds a comma or a quote
std::string csv_field(const std::string& text) {
  if (text.find_first_of(",\"\n") == std::string::npos) return text;
  std::string quoted = "\"";
  for (char c : text) quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
  return quoted + "\"";
}

int net_width(const std::vector<CeffRow>& rows) {
  std::size_t width = 3;
  for (const auto& row : rows) width = std::max(width, row.net.size());
  return static_cast<int>(width + 2);
}

}  // namespace

void print_ceff_table(const std::vector<CeffRow>& rows, std::ostream& out) {
  const int width = net_width(rows);
  out << std::left << std::setw(width) << "net" << std::setw(26) << "driver" << std::setw(11) << "arc" << std::setw(5)
      << "edge" << std::right << std::setw(6) << "slew" << std::setw(9) << "C1" << std::setw(9) << "R" << std::setw(9)
      << "C2" << std::setw(10) << "C1+C2 d" << std::setw(10) << "pi d" << std::setw(10) << "ladder d" << std::setw(9)
      << "Ceff" << std::setw(4) << "it" << std::setw(10) << "change" << std::setw(8) << "limit" << std::setw(10) << "Ceff d"
      << std::setw(10) << "full d" << std::setw(8) << "ratio" << "  model   status\n";
  std::set<std::string> stand_ins;
  for (const auto& row : rows) {
    out << std::left << std::setw(width) << row.net << std::setw(26) << row.driver << std::setw(11) << row.arc << std::setw(5)
        << row.edge << std::right << std::setw(6) << format("%g", row.slew * 1e12) << std::setw(9)
        << format("%.3f", row.pi.c1 * 1e15) << std::setw(9) << format("%.1f", row.pi.r) << std::setw(9)
        << format("%.3f", row.pi.c2 * 1e15) << std::setw(10) << format("%.3f", row.lumped_delay * 1e12) << std::setw(10)
        << format("%.3f", row.pi_delay * 1e12) << std::setw(10)
        << (row.ladder_drives ? format("%.3f", row.ladder_delay * 1e12) : std::string("-")) << std::setw(9)
        << format("%.3f", row.ceff * 1e15) << std::setw(4) << row.iterations << std::setw(10)
        << format("%.2e", row.final_change) << std::setw(8) << format("%g", row.limit) << std::setw(10)
        << format("%.3f", row.ceff_delay * 1e12) << std::setw(10) << format("%.3f", row.full_delay * 1e12) << std::setw(8)
        << format("%.3f", row.ratio) << "  " << std::left << std::setw(8) << (row.ladder_drives ? "ladder" : "pi")
        << status_name(row.status) << "\n";
    if (!row.ladder_drives) stand_ins.insert(row.net + " " + row.edge + " at " + format("%g", row.slew * 1e12) + " ps: " + row.model);
  }
  out << "(C1, C2, Ceff in fF, R in ohm, slew and delays in ps; the model point, ladder or pi, gives Q_model;\n"
         " ratio |Ceff d - full d| / max(0.05 full d, 2 ps))\n";
  for (const auto& line : stand_ins) out << "pi in place of the ladder, " << line << "\n";
}

void print_playback_table(const std::vector<CeffRow>& rows, std::ostream& out) {
  const int width = net_width(rows);
  out << std::left << std::setw(width) << "net" << std::setw(26) << "driver" << std::setw(5) << "edge" << std::right
      << std::setw(6) << "slew" << "  " << std::left << std::setw(14) << "pin" << std::right << std::setw(10) << "drv slew"
      << std::setw(10) << "full" << std::setw(10) << "far d" << std::setw(10) << "full" << std::setw(10) << "far s"
      << std::setw(10) << "full" << std::setw(10) << "wire d" << std::setw(10) << "full" << std::setw(8) << "d ratio"
      << std::setw(8) << "s ratio" << std::setw(8) << "w ratio" << "\n";
  for (const auto& row : rows)
    for (const auto& pin : row.pins) {
      out << std::left << std::setw(width) << row.net << std::setw(26) << row.driver << std::setw(5) << row.edge << std::right
          << std::setw(6) << format("%g", row.slew * 1e12) << "  " << std::left << std::setw(14) << pin.pin << std::right
          << std::setw(10) << format("%.3f", row.driver_slew * 1e12) << std::setw(10)
          << format("%.3f", row.full_driver_slew * 1e12);
      auto pair = [&](double model, double full) {
        out << std::setw(10) << (pin.modelled ? format("%.3f", model * 1e12) : std::string("-")) << std::setw(10)
            << format("%.3f", full * 1e12);
      };
      pair(pin.model.far_delay, pin.full.far_delay);
      pair(pin.model.far_slew, pin.full.far_slew);
      pair(pin.model.wire_delay, pin.full.wire_delay);
      if (pin.modelled)
        out << std::setw(8) << format("%.3f", pin.far_delay_ratio) << std::setw(8) << format("%.3f", pin.far_slew_ratio)
            << std::setw(8) << format("%.3f", pin.wire_delay_ratio) << "\n";
      else
        out << "  no H'(s): " << pin.reason << "\n";
    }
  out << "(slews and delays in ps; drv slew and its full are the cell output's slew at the model point and in\n"
         " the full tree, with no bound; each ratio is |model and H'(s) - full tree| / max(0.05 full tree, 2 ps))\n";
}

void print_trace_table(const std::vector<CeffRow>& rows, std::ostream& out) {
  const int width = net_width(rows);
  out << std::left << std::setw(width) << "net" << std::setw(26) << "driver" << std::setw(5) << "edge" << std::right
      << std::setw(6) << "slew" << "  " << std::left << std::setw(14) << "pin" << std::right << std::setw(9) << "lin d"
      << std::setw(9) << "lin s" << std::setw(9) << "lin w" << std::setw(9) << "two d" << std::setw(9) << "two s"
      << std::setw(9) << "two w" << std::setw(7) << "red d" << std::setw(7) << "red s" << std::setw(7) << "red w"
      << std::setw(7) << "rcv d" << std::setw(7) << "rcv s" << std::setw(7) << "rcv w" << std::setw(7) << "lin d"
      << std::setw(7) << "lin s" << std::setw(7) << "lin w" << "  trace\n";
  for (const auto& row : rows)
    for (const auto& pin : row.pins) {
      if (!pin.traced) continue;
      const auto& trace = pin.trace;
      out << std::left << std::setw(width) << row.net << std::setw(26) << row.driver << std::setw(5) << row.edge << std::right
          << std::setw(6) << format("%g", row.slew * 1e12) << "  " << std::left << std::setw(14) << pin.pin << std::right;
      for (const auto* times : {&trace.linear, &trace.two_part})
        out << std::setw(9) << format("%.3f", times->far_delay * 1e12) << std::setw(9) << format("%.3f", times->far_slew * 1e12)
            << std::setw(9) << format("%.3f", times->wire_delay * 1e12);
      for (const auto* ratios : {&trace.reduction, &trace.receiver, &trace.linear_ratio})
        out << std::setw(7) << format("%.3f", ratios->far_delay) << std::setw(7) << format("%.3f", ratios->far_slew)
            << std::setw(7) << format("%.3f", ratios->wire_delay);
      out << "  " << part_name(larger_part(trace.reduction.worst(), trace.receiver.worst())) << (pin.misses() ? "" : ", holds")
          << "\n";
    }
  out << "(far delay, far slew and wire delay in ps of the linear (lin) and two-part (two) trace points; red is the\n"
         " model point against the two-part point, rcv the two-part point against the transistor receivers, and the\n"
         " last three the linear point against the transistor receivers, each as a bound ratio; trace is the larger\n"
         " of red and rcv)\n";
}

void print_trace_summary(const std::vector<CeffRow>& rows, std::ostream& out) {
  std::size_t missing_rows = 0, missing_pins = 0;
  std::map<TracePart, std::pair<std::size_t, std::size_t>> by_part;   // rows, pins
  FigureRatios linear, two_part;
  for (const auto& row : rows) {
    if (!row.far_end_misses()) continue;
    const RowTrace trace = row_trace(row);
    ++missing_rows;
    missing_pins += trace.missing;
    ++by_part[trace.part].first;
    linear = larger_each(linear, trace.linear);
    two_part = larger_each(two_part, trace.two_part);
    for (const auto& pin : row.pins)
      if (pin.misses()) ++by_part[larger_part(pin.trace.reduction.worst(), pin.trace.receiver.worst())].second;
  }
  out << "far-end trace: " << missing_rows << " rows miss on " << missing_pins << " pins";
  if (!missing_rows) {
    out << ", nothing traced\n";
    return;
  }
  for (TracePart part : {TracePart::receiver, TracePart::reduction})
    out << "; traced to the " << part_name(part) << ": " << by_part[part].first << " rows, " << by_part[part].second
        << " pins";
  out << "\n";
  for (const auto& [name, worst] : {std::pair<const char*, FigureRatios>{"linear", linear}, {"two-part", two_part}})
    out << "worst " << name << " trace point against the transistor receivers over the traced rows: far delay "
        << format("%.4f", worst.far_delay) << ", far slew " << format("%.4f", worst.far_slew) << ", wire delay "
        << format("%.4f", worst.wire_delay) << "\n";
}

void write_ceff_csv(const std::vector<CeffRow>& rows, const std::string& kit, const std::string& corner,
                    const fs::path& file) {
  std::ostringstream text;
  text << "kit,corner,net,shape,driver,arc,edge,slew_ps,c1_ff,r_ohm,c2_ff,lumped_delay_ps,pi_delay_ps,ladder_delay_ps,model,"
          "ceff_ff,iterations,"
          "final_change,limit,ceff_delay_ps,full_delay_ps,ratio,status,pin,far_delay_ps,full_far_delay_ps,far_slew_ps,"
          "full_far_slew_ps,wire_delay_ps,full_wire_delay_ps,driver_slew_ps,full_driver_slew_ps,linear_far_delay_ps,"
          "linear_far_slew_ps,linear_wire_delay_ps,two_part_far_delay_ps,two_part_far_slew_ps,two_part_wire_delay_ps,"
          "reduction_far_delay_part,reduction_far_slew_part,reduction_wire_delay_part,receiver_far_delay_part,"
          "receiver_far_slew_part,receiver_wire_delay_part,linear_far_delay_ratio,linear_far_slew_ratio,"
          "linear_wire_delay_ratio,trace\n";
  auto ps = [](double value) { return format("%.6g", value * 1e12); };
  for (const auto& row : rows) {
    std::ostringstream head;
    head << kit << "," << corner << "," << row.net << "," << row.shape << "," << row.driver << "," << row.arc << ","
         << row.edge << "," << format("%g", row.slew * 1e12) << "," << format("%.6g", row.pi.c1 * 1e15) << ","
         << format("%.6g", row.pi.r) << "," << format("%.6g", row.pi.c2 * 1e15) << "," << ps(row.lumped_delay) << ","
         << ps(row.pi_delay) << "," << (row.ladder_drives ? ps(row.ladder_delay) : std::string()) << ","
         << csv_field(row.model) << "," << format("%.6g", row.ceff * 1e15) << "," << row.iterations << ","
         << format("%.6g", row.final_change) << "," << format("%g", row.limit) << "," << ps(row.ceff_delay) << ","
         << ps(row.full_delay) << "," << format("%.6g", row.ratio) << "," << status_name(row.status) << ",";

    // One line per load pin. A pin with no H'(s) leaves its model columns
    // empty, and a pin with no trace its trace columns.
    const std::string slews = ps(row.driver_slew) + "," + ps(row.full_driver_slew);
    const std::string untraced = std::string(15, ',') + "\n";
    if (row.pins.empty()) text << head.str() << ",,,,,,," << slews << "," << untraced;
    for (const auto& pin : row.pins) {
      auto model = [&](double value) { return pin.modelled ? ps(value) : std::string(); };
      text << head.str() << pin.pin << "," << model(pin.model.far_delay) << "," << ps(pin.full.far_delay) << ","
           << model(pin.model.far_slew) << "," << ps(pin.full.far_slew) << "," << model(pin.model.wire_delay) << ","
           << ps(pin.full.wire_delay) << "," << slews << ",";
      if (!pin.traced) {
        text << untraced;
        continue;
      }
      const auto& trace = pin.trace;
      auto ratios = [](const FigureRatios& each) {
        return format("%.6g", each.far_delay) + "," + format("%.6g", each.far_slew) + "," + format("%.6g", each.wire_delay);
      };
      text << ps(trace.linear.far_delay) << "," << ps(trace.linear.far_slew) << "," << ps(trace.linear.wire_delay) << ","
           << ps(trace.two_part.far_delay) << "," << ps(trace.two_part.far_slew) << "," << ps(trace.two_part.wire_delay)
           << "," << ratios(trace.reduction) << "," << ratios(trace.receiver) << "," << ratios(trace.linear_ratio) << ","
           << part_name(larger_part(trace.reduction.worst(), trace.receiver.worst())) << "\n";
    }
  }
  if (file.has_parent_path()) fs::create_directories(file.parent_path());
  spice::write_text(file, text.str());
}

void write_ceff_stage(const std::vector<CeffRow>& rows, const std::string& kit, const std::string& corner,
                      const std::string& command, const fs::path& file) {
  toml::table table{{"kit", kit}, {"corner", corner}};
  toml::array list;
  for (const auto& row : rows) {
    if (!row.written()) continue;
    list.push_back(toml::table{{"net", row.net},
                               {"shape", row.shape},
                               {"driver", row.driver},
                               {"arc", row.arc},
                               {"edge", row.edge},
                               {"slew", row.slew},
                               {"c1", row.pi.c1},
                               {"r", row.pi.r},
                               {"c2", row.pi.c2},
                               {"model", row.ladder_drives ? std::string("ladder") : std::string("pi")},
                               {"ladder", row.ladder_drives ? toml::array{row.ladder.c1, row.ladder.r1, row.ladder.c2,
                                                                          row.ladder.r2, row.ladder.c3}
                                                            : toml::array{}},
                               {"ceff", row.ceff},
                               {"iterations", static_cast<int64_t>(row.iterations)},
                               {"final_change", row.final_change},
                               {"limit", row.limit},
                               {"lumped_delay", row.lumped_delay},
                               {"pi_delay", row.pi_delay},
                               {"ladder_delay", row.ladder_delay},
                               {"ceff_delay", row.ceff_delay},
                               {"full_delay", row.full_delay},
                               {"ratio", row.ratio}});
  }
  table.insert("ceff", list);
  std::ostringstream text;
  text << "# Generated by " << command << "\n"
       << "# Ceff per net, driver arc, output edge and input slew; F, ohm and s. The\n"
       << "# ladder is C1, R1, C2, R2, C3, empty where the pi gave Q_model. Rows that\n"
       << "# missed the bound or did not converge are not written.\n"
       << table << "\n";
  fs::create_directories(file.parent_path());
  spice::write_text(file, text.str());
}

}  // namespace loadmodel::nets

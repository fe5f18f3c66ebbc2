// ----------------------------------------------------------------------------
// reduced_check.cpp  OpenSTA driver delay, reduced against detailed net
// ----------------------------------------------------------------------------
#include "sta/reduced_check.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <ostream>
#include <sstream>
#include <stdexcept>

#include "characterise/loads.h"
#include "liberty/reader.h"
#include "rc/spef.h"
#include "reduce/reduced_spef.h"
#include "spice/files.h"
#include "spice/process.h"
#include "spice/result.h"
#include "sta/spef_check.h"

namespace loadmodel::sta {

namespace fs = std::filesystem;

namespace {

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

// tests/cases/nets/tuning/sky130A -> tests_cases_nets_tuning_sky130A
std::string folder_name(const fs::path& file) {
  std::string name = file.parent_path().lexically_normal().generic_string();
  while (!name.empty() && (name.front() == '/' || name.front() == '.')) name.erase(0, 1);
  std::replace(name.begin(), name.end(), '/', '_');
  return name.empty() ? "here" : name;
}

// INSTANCE:PIN -> INSTANCE/PIN
std::string sta_pin(std::string pin, char delimiter) {
  const auto at = pin.rfind(delimiter);
  if (at != std::string::npos) pin[at] = '/';
  return pin;
}

std::string percent(double ratio) {
  if (!std::isfinite(ratio)) return "        -";
  return format("%+9.4f", ratio * 100) + "%";
}

std::string picoseconds(double seconds) {
  if (!std::isfinite(seconds)) return "        -";
  return format("%9.4f", seconds * 1e12);
}

}  // namespace

// ---- judge -----------------------------------------------------------------

std::string ReducedComparison::reason() const {
  std::string text;
  for (const auto& failure : failures) text += (text.empty() ? "" : ", ") + failure;
  return text;
}

DriverDelay parse_driver_delay(const std::string& output, const std::string& log_name) {
  std::istringstream lines(output);
  std::string line;
  int warnings = 0;
  std::string first;
  while (std::getline(lines, line)) {
    if (line.find("Warning") == std::string::npos && line.find("Error") == std::string::npos) continue;
    if (!warnings++) first = line;
  }
  if (warnings)
    throw std::runtime_error(std::to_string(warnings) + " OpenSTA warning or error lines, first '" + first + "' (log " +
                             log_name + ")");

  const auto results = spice::parse_results(output, {"driver"}, "OpenSTA driver delay", log_name);
  const auto& figures = results.at("driver");
  DriverDelay delay;
  for (const auto& [name, value] : figures) {
    if (name != "rise" && name != "fall")
      throw std::runtime_error("unexpected figure " + name + " in the RESULT line (log " + log_name + ")");
    if (!(value > 0))
      throw std::runtime_error("driver " + name + " delay " + format("%g", value) + " ps is not positive (log " +
                               log_name + ")");
    (name == "rise" ? delay.rise : delay.fall) = value * 1e-12;
  }
  if (!std::isfinite(delay.rise) || !std::isfinite(delay.fall))
    throw std::runtime_error("RESULT line lacks the rise or fall delay (log " + log_name + ")");
  return delay;
}

ReducedComparison compare_driver_delays(const std::string& full_output, const std::string& reduced_output,
                                        const std::string& full_log, const std::string& reduced_log) {
  ReducedComparison comparison;
  try {
    comparison.full = parse_driver_delay(full_output, full_log);
  } catch (const std::exception& error) {
    comparison.failures.push_back(std::string("detailed run: ") + error.what());
  }
  try {
    comparison.reduced = parse_driver_delay(reduced_output, reduced_log);
  } catch (const std::exception& error) {
    comparison.failures.push_back(std::string("reduced run: ") + error.what());
  }
  if (!comparison.failures.empty()) return comparison;

  comparison.rise_error = (comparison.reduced.rise - comparison.full.rise) / comparison.full.rise;
  comparison.fall_error = (comparison.reduced.fall - comparison.full.fall) / comparison.full.fall;
  if (std::fabs(comparison.rise_error) > reduced_delay_limit)
    comparison.failures.push_back("rising edge differs by " + percent(comparison.rise_error) + ", past " +
                                  format("%g", reduced_delay_limit * 100) + "%");
  return comparison;
}

std::size_t worst_error(const std::vector<double>& errors) {
  std::size_t worst = errors.size();
  for (std::size_t i = 0; i < errors.size(); ++i) {
    if (!std::isfinite(errors[i])) continue;
    if (worst == errors.size() || std::fabs(errors[i]) > std::fabs(errors[worst])) worst = i;
  }
  return worst;
}

// ---- runs ------------------------------------------------------------------

namespace {

struct StaRun {
  fs::path liberty;
  fs::path script;
  std::string sta;
};

// Output of one run; a run that did not finish is an error.
std::string run_driver_delay(const StaRun& run, const fs::path& spef, const fs::path& verilog, const std::string& design,
                             const std::string& driver, const fs::path& log) {
  std::error_code error;
  fs::remove(log, error);
  const std::string failure =
      spice::run_process(run.sta, {"-no_init", "-no_splash", "-exit", run.script.string()}, {}, log,
                         {{"LOADMODEL_LIBERTY",    run.liberty.string()},
                          {"LOADMODEL_VERILOG",    verilog.string()},
                          {"LOADMODEL_TOP",        design},
                          {"LOADMODEL_SPEF",       spef.string()},
                          {"LOADMODEL_DRIVER",     driver},
                          {"LOADMODEL_TRANSITION", format("%g", reduced_input_transition * 1e12)}});
  if (!failure.empty()) throw std::runtime_error(failure + " (log " + log.string() + ")");
  return spice::read_text(log);
}

ReducedComparison compare_file(const fs::path& file, const StaRun& run,
                               const std::vector<liberty::PinCapacitanceEntry>& pins, const fs::path& out_folder,
                               const std::string& command) {
  // inputs
  const rc::SpefFile full = rc::read_spef(file);
  const std::size_t count = full.nets.size() + full.reduced_nets.size();
  if (count != 1) throw std::runtime_error("SPEF holds " + std::to_string(count) + " nets, not one");
  fs::path verilog = file;
  verilog.replace_extension(".v");
  if (!fs::is_regular_file(verilog)) throw std::runtime_error("no Verilog " + verilog.string());
  if (!fs::is_regular_file(run.script)) throw std::runtime_error("no OpenSTA script " + run.script.string());

  // reduced SPEF with its Verilog
  const auto reduced = reduce::reduce_spef(full, characterise::rising_pin_capacitances(pins, run.liberty.string()),
                                           {file.string(), run.liberty.string(), command});
  const fs::path folder = out_folder / folder_name(file);
  fs::create_directories(folder);
  const fs::path stem = folder / file.stem();
  const fs::path reduced_file = stem.string() + ".spef";
  spice::write_text(reduced_file, rc::spef_text(reduced.spef));
  fs::copy_file(verilog, stem.string() + ".v", fs::copy_options::overwrite_existing);

  // both runs
  const auto& net = reduced.spef.reduced_nets.front();
  const std::string driver = sta_pin(net.driver, full.delimiter);
  const fs::path full_log = stem.string() + ".full.log";
  const fs::path reduced_log = stem.string() + ".reduced.log";
  const std::string full_output = run_driver_delay(run, file, verilog, full.design, driver, full_log);
  const std::string reduced_output = run_driver_delay(run, reduced_file, verilog, full.design, driver, reduced_log);
  return compare_driver_delays(full_output, reduced_output, full_log.string(), reduced_log.string());
}

}  // namespace

// ---- report ----------------------------------------------------------------

int report_reduced_checks(const std::vector<fs::path>& paths, const fs::path& liberty, const fs::path& script,
                          const fs::path& out_folder, const std::string& command, std::ostream& out,
                          const std::string& sta) {
  out << "OpenSTA driver arc delay, *R_NET against *D_NET, Liberty " << liberty.string() << ", "
      << format("%g", reduced_input_transition * 1e12) << " ps at the inputs\n";

  std::vector<liberty::PinCapacitanceEntry> pins;
  try {
    pins = liberty::read_pin_capacitances(liberty);
  } catch (const std::exception& error) {
    out << "verify reduced: FAIL, " << error.what() << "\n";
    return 1;
  }

  const auto inputs = rc::spef_inputs(paths);

  std::size_t width = 0;
  for (const auto& input : inputs) width = std::max(width, input.first.string().size());

  // per net and edge
  const StaRun run{liberty, script, sta};
  std::vector<ReducedComparison> comparisons;
  std::size_t nets = 0, passed = 0, unusable = 0;
  for (const auto& [file, problem] : inputs) {
    ReducedComparison comparison;
    if (problem.empty()) {
      try {
        comparison = compare_file(file, run, pins, out_folder, command);
      } catch (const std::exception& error) {
        comparison.failures.push_back(error.what());
      }
      ++nets;
      if (comparison.passed()) ++passed;
    } else {
      comparison.failures.push_back(problem);
      ++unusable;
    }
    comparison.file = file.string();

    const std::string name = "  " + comparison.file + std::string(width - comparison.file.size(), ' ');
    const bool completed = std::isfinite(comparison.rise_error);
    if (completed) {
      out << name << "  rise  D_NET " << picoseconds(comparison.full.rise) << " ps  R_NET "
          << picoseconds(comparison.reduced.rise) << " ps  error " << percent(comparison.rise_error)
          << (comparison.passed() ? "  pass" : "  FAIL") << "\n";
      out << name << "  fall  D_NET " << picoseconds(comparison.full.fall) << " ps  R_NET "
          << picoseconds(comparison.reduced.fall) << " ps  error " << percent(comparison.fall_error)
          << "  not gated\n";
    } else {
      out << name << "  FAIL " << comparison.reason() << "\n";
    }
    out << std::flush;
    comparisons.push_back(comparison);
  }

  // worst of each edge
  std::vector<double> rise, fall;
  for (const auto& comparison : comparisons) {
    rise.push_back(comparison.rise_error);
    fall.push_back(comparison.fall_error);
  }
  const std::size_t worst_rise = worst_error(rise);
  const std::size_t worst_fall = worst_error(fall);
  if (worst_rise < comparisons.size())
    out << "worst rise: " << comparisons[worst_rise].file << ", error " << percent(rise[worst_rise]) << ", limit "
        << format("%g", reduced_delay_limit * 100) << "%\n";
  if (worst_fall < comparisons.size())
    out << "worst fall, not gated: " << comparisons[worst_fall].file << ", error " << percent(fall[worst_fall]) << "\n";
  if (worst_rise < comparisons.size())
    out << "reduced_delay_error_pct = " << format("%.4f", std::fabs(rise[worst_rise]) * 100) << "\n";

  // summary
  std::string summary = std::to_string(passed) + " of " + std::to_string(nets) + " nets within " +
                        format("%g", reduced_delay_limit * 100) + "% on the rising edge";
  if (unusable) summary += ", " + std::to_string(unusable) + (unusable == 1 ? " path" : " paths") + " without a net";
  const bool clean = nets > 0 && passed == nets && unusable == 0;
  out << "verify reduced: " << (clean ? "pass, " : "FAIL, ") << (nets ? summary : "no net found") << "\n";
  return clean ? 0 : 1;
}

}  // namespace loadmodel::sta

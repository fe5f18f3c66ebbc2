// ----------------------------------------------------------------------------
// reduced_check.h  OpenSTA driver delay, reduced against detailed net
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <filesystem>
#include <iosfwd>
#include <limits>
#include <string>
#include <vector>

namespace loadmodel::sta {

// Limit on |reduced - full| / full of OpenSTA's driver arc delay, rising edge
inline constexpr double reduced_delay_limit = 0.02;

// Transition at every input port of a net's design
inline constexpr double reduced_input_transition = 100e-12;   // s

// Driver arc delay by output edge, as sta/driver_delay.tcl prints it
struct DriverDelay {
  double rise = std::numeric_limits<double>::quiet_NaN();   // s
  double fall = std::numeric_limits<double>::quiet_NaN();   // s
};

// Reads the RESULT line of sta/driver_delay.tcl. A Warning or Error line, a
// missing, repeated or garbled RESULT line and a delay that is not finite and
// positive are errors naming the log.
DriverDelay parse_driver_delay(const std::string& output, const std::string& log_name);

// One net, its SPEF once detailed and once reduced. The rising edge is gated
// by reduced_delay_limit. The falling edge is reported only, because OpenSTA
// 3.1.0 keeps an *R_NET for the rising edge and times the falling one with
// the pin capacitance alone.
struct ReducedComparison {
  std::string file;
  DriverDelay full;
  DriverDelay reduced;
  double rise_error = std::numeric_limits<double>::quiet_NaN();   // (reduced - full) / full
  double fall_error = std::numeric_limits<double>::quiet_NaN();
  std::vector<std::string> failures;                              // empty for a pass

  bool passed() const { return failures.empty(); }
  std::string reason() const;
};

// Judges the two outputs of sta/driver_delay.tcl for one net.
ReducedComparison compare_driver_delays(const std::string& full_output, const std::string& reduced_output,
                                        const std::string& full_log, const std::string& reduced_log);

// Index of the largest magnitude, the first of equal ones; values that are
// not finite are passed over. An empty list, or one with no finite value,
// gives errors.size().
std::size_t worst_error(const std::vector<double>& errors);

// Reduces every PATH (a full SPEF holding one *D_NET, or a folder of them in
// name order) with the pin capacitances of LIBERTY, writes NAME.spef and a
// copy of NAME.v into OUT_FOLDER under a folder named after the input's
// folder, runs SCRIPT on the full and the reduced SPEF, and prints one line
// per net and edge with the worst of each edge. Returns 0 only when at least
// one net was compared, every run completed and every rising edge is within
// reduced_delay_limit.
int report_reduced_checks(const std::vector<std::filesystem::path>& paths, const std::filesystem::path& liberty,
                          const std::filesystem::path& script, const std::filesystem::path& out_folder,
                          const std::string& command, std::ostream& out, const std::string& sta = "sta");

}  // namespace loadmodel::sta

// ----------------------------------------------------------------------------
// spef_check.h  OpenSTA reading of generated nets
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <iosfwd>
#include <limits>
#include <string>
#include <utility>
#include <vector>

#include "rc/spef.h"

namespace loadmodel::sta {

// Relative limit on OpenSTA's wire capacitance against the SPEF Totals line,
// and on the spread of its min-max pair.
inline constexpr double spef_check_limit = 1e-4;

struct SpefCheck {
  std::string file;
  double wire = std::numeric_limits<double>::quiet_NaN();      // F, greater of OpenSTA's min-max pair
  double totals = std::numeric_limits<double>::quiet_NaN();    // F, from the Totals comment
  double relative = std::numeric_limits<double>::quiet_NaN();  // (wire - totals) / totals
  int warnings = 0;                                             // output lines holding Warning or Error
  std::vector<std::string> failures;                            // empty for a pass

  bool passed() const { return failures.empty(); }
  std::string reason() const;
};

// Capacitance of the "Totals:" comment in F. A missing, repeated or garbled
// line is an error.
double totals_capacitance(const rc::SpefFile& spef);

// Judges the output of sta/read_net.tcl for the single net of a SPEF: no
// Warning or Error line, the net's driver pin absent from both lists of the
// annotation report, and a wire capacitance whose min and max agree and
// match the Totals line, each within spef_check_limit. The net may be an
// *R_NET, whose driver is its *DRIVER. OpenSTA 3.1.0 gives such a net the
// wire capacitance pair 0 to C1 + C2 less the loads' rise_capacitance, so the
// lower value must be 0 and the upper one must match the Totals line, which
// it does when the pi includes those pin capacitances.
SpefCheck judge_spef_report(const std::string& output, const rc::SpefFile& spef);

// Runs `STA -no_init -no_splash -exit SCRIPT` on one SPEF with the Verilog
// beside it (same stem, .v) and the design named by the SPEF, its output
// going to a log in LOG_FOLDER named after the SPEF's path, then judges that
// output. A check that
// cannot run is a failure.
SpefCheck check_spef(const std::filesystem::path& spef_file, const std::filesystem::path& liberty,
                     const std::filesystem::path& script, const std::filesystem::path& log_folder,
                     const std::string& sta = "sta");

// Checks every PATH, a .spef file or a folder of them taken in name order,
// prints one line per net and a summary, and returns 0 only when at least
// one net was checked and every one passed.
int report_spef_checks(const std::vector<std::filesystem::path>& paths, const std::filesystem::path& liberty,
                       const std::filesystem::path& script, const std::filesystem::path& log_folder,
                       std::ostream& out, const std::string& sta = "sta");

}  // namespace loadmodel::sta

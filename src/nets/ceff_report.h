// ----------------------------------------------------------------------------
// ceff_report.h  Ceff lists, bench figures, tables and CSV
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <filesystem>
#include <iosfwd>
#include <set>
#include <string>
#include <vector>

#include "nets/ceff.h"
#include "nets/reduction.h"

namespace loadmodel::nets {

// Rows left out of ceff.toml, keyed loadmodel:ceff:SCOPE:DRIVER:EDGE:SLEWps.
// A row that misses names its trace.
inline const std::string ceff_prefix = "loadmodel:ceff:";
std::vector<ListedPin> left_out(const std::vector<CeffRow>& rows);
std::string row_key(const CeffRow& row);

// A miss is traced to the reduced model when the model point's own delay
// misses the bound against the full tree, and to Ceff when it holds.
std::string miss_trace(const CeffRow& row);

// Worst ratio over the rows that ran to a ratio; -1 with none. The first of
// equal ones.
struct Worst {
  double ratio = -1;
  std::size_t row = 0;
};
Worst worst_ratio(const std::vector<CeffRow>& rows);

// The same over one ratio of the rows, such as model_ratio or pi_ratio
Worst worst_of(const std::vector<CeffRow>& rows, double CeffRow::*ratio);

// Rows with a load pin whose far end misses the bound, keyed
// loadmodel:far_end:SCOPE:DRIVER:EDGE:SLEWps. The reason gives the pins that
// miss, the worst ratio of each figure and the measured trace; a row that
// misses without a trace is an error.
inline const std::string far_end_prefix = "loadmodel:far_end:";
std::vector<ListedPin> far_end_left_out(const std::vector<CeffRow>& rows);
std::string far_end_key(const CeffRow& row);
std::string far_end_reason(const CeffRow& row);

// The rows left out against the pending rows of one prefix, for the net
// scopes of this run: rows with no pending row, pending rows of these scopes
// that name no row left out, and pending keys that are not
// SCOPE:DRIVER:EDGE:SLEWps, of any scope. A row with no pending row counts in
// the bench figures, so it fails the run only outside the bench; a stale or
// garbled pending row fails every run.
struct RowComparison {
  std::vector<ListedPin> unlisted;
  std::vector<std::string> stale;
  std::vector<std::string> garbled;

  bool fails(bool bench) const { return !stale.empty() || !garbled.empty() || (!unlisted.empty() && !bench); }
};

// A key after its prefix holds a scope with a folder, a driver, rise or
// fall, and a slew in ps
bool row_key_fields(const std::string& rest);
RowComparison compare_rows(const std::string& prefix, const std::vector<ListedPin>& left_out,
                           const std::vector<std::string>& scopes, const std::string& pending_text);

// Worst pin figure over the rows; -1 with none
struct WorstPin {
  double ratio = -1;
  std::size_t row = 0;
  std::size_t pin = 0;
};

// The nets bench: rows named on the pending list (left out and listed with
// their ratio) are excused; every other row counts. Ceff rows are excused on
// their own list, and every pin of a row on the far-end list. Pins with no
// H'(s) are counted, not measured.
struct BenchFigures {
  Worst worst;                   // driver_delay_ratio
  std::size_t unconverged = 0;
  std::size_t measurement_faults = 0;
  std::size_t excused = 0;
  WorstPin far_delay;            // far_delay_ratio
  WorstPin far_slew;             // far_slew_ratio
  WorstPin wire_delay;           // wire_delay_ratio
  std::size_t pins_excused = 0;
  std::size_t pins_without_model = 0;   // row and pin pairs
};
BenchFigures bench_figures(const std::vector<CeffRow>& rows, const std::set<std::string>& pending_keys,
                           const std::set<std::string>& far_end_keys = {});

void print_ceff_table(const std::vector<CeffRow>& rows, std::ostream& out);
void print_playback_table(const std::vector<CeffRow>& rows, std::ostream& out);
void print_trace_table(const std::vector<CeffRow>& rows, std::ostream& out);   // traced pins only

// The rows and pins that miss at the far end, how many of each are traced to
// the receivers and to the reduction, and the worst ratio of each figure of
// both trace points against the transistor receivers
void print_trace_summary(const std::vector<CeffRow>& rows, std::ostream& out);
void write_ceff_csv(const std::vector<CeffRow>& rows, const std::string& kit, const std::string& corner,
                    const std::filesystem::path& file);
void write_ceff_stage(const std::vector<CeffRow>& rows, const std::string& kit, const std::string& corner,
                      const std::string& command, const std::filesystem::path& file);

}  // namespace loadmodel::nets

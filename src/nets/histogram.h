// ----------------------------------------------------------------------------
// histogram.h  bound-ratio histograms per kit and net shape
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

namespace loadmodel::nets {

// ---- bins ------------------------------------------------------------------
inline constexpr std::size_t ratio_bins = 11;   // 0.1 wide up to 1.0, then one above

// Bin k holds [0.1 k, 0.1 (k + 1)) for k up to 8. Bin 9 holds [0.9, 1.0]
// because a ratio of exactly 1.0 is at the bound and passes. Bin 10 holds
// the misses. A ratio that is NaN, infinite or negative is an error naming it.
std::size_t ratio_bin(double ratio);
std::string bin_label(std::size_t bin);   // "0.0-0.1" to "0.9-1.0", "above 1.0"

// ---- histograms ------------------------------------------------------------
// count columns, in this order
inline const std::vector<std::string> histogram_figures = {"driver_delay", "far_delay", "far_slew", "wire_delay"};

struct RatioSample {
  std::string kit;      // sky130A
  std::string shape;    // resistive
  std::string figure;   // one of histogram_figures
  double ratio = 0;
};

struct Histogram {
  std::string kit;
  std::string shape;
  std::vector<std::array<std::size_t, ratio_bins>> counts;   // one per histogram_figures entry
};

// One histogram per kit and shape, sorted by kit, then shape. An empty kit or
// shape, an unknown figure or a bad ratio is an error.
std::vector<Histogram> make_histograms(const std::vector<RatioSample>& samples);

// ---- reports ---------------------------------------------------------------
// Title, one row per bin with a column per figure, then the totals
std::string histogram_table(const Histogram& histogram);

// One row per shape and figure of the kit, one column per bin. A kit with no
// histogram is an error.
std::string kit_summary(const std::vector<Histogram>& histograms, const std::string& kit);

// Writes KIT_SHAPE.txt, KIT_SHAPE.dat and KIT_SHAPE.png for every histogram
// and KIT.txt for every kit into folder, each text file headed "# Generated
// by COMMAND". The PNG is drawn by gnuplot from root/plots/histogram.gp with
// its output in KIT_SHAPE.gnuplot.log. A gnuplot that cannot start or fails,
// or a PNG that is missing or not a PNG, is an error naming that log.
// Returns the files written, the logs aside.
std::vector<std::filesystem::path> write_histograms(const std::vector<Histogram>& histograms,
                                                    const std::filesystem::path& folder,
                                                    const std::filesystem::path& root,
                                                    const std::string& command);

}  // namespace loadmodel::nets

// ----------------------------------------------------------------------------
// wave_checks.h  crossings and levels of stimulus waveforms
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <vector>

#include "characterise/constraint.h"

namespace loadmodel::fixture {

using characterise::Wave;

// times at which a wave passes level in one direction
inline std::vector<double> crossings(const Wave& wave, double level, bool rising) {
  std::vector<double> times;
  for (std::size_t k = 1; k < wave.size(); ++k) {
    const auto [t0, v0] = wave[k - 1];
    const auto [t1, v1] = wave[k];
    if (rising ? (v0 < level && v1 >= level) : (v0 > level && v1 <= level))
      times.push_back(t0 + (level - v0) * (t1 - t0) / (v1 - v0));
  }
  return times;
}

inline double level_at(const Wave& wave, double time) {
  if (time <= wave.front().first) return wave.front().second;
  for (std::size_t k = 1; k < wave.size(); ++k) {
    const auto [t0, v0] = wave[k - 1];
    const auto [t1, v1] = wave[k];
    if (time <= t1) return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
  }
  return wave.back().second;
}

// the end of the last ramp of a wave that starts more than margin before limit
inline double last_move_before(const Wave& wave, double limit, double margin) {
  double last = 0;
  for (std::size_t k = 1; k < wave.size(); ++k)
    if (wave[k].second != wave[k - 1].second && wave[k - 1].first < limit - margin) last = std::max(last, wave[k].first);
  return last;
}

}  // namespace loadmodel::fixture

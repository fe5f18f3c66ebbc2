// ----------------------------------------------------------------------------
// result.h  RESULT lines of an ngspice log
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace loadmodel::spice {

// figures of one point, by measurement name
using PointResult = std::map<std::string, double>;

// A deck prints one line per point:
//   RESULT point=ID name=value name=value ...
// parse_results returns the figures of every expected point. It throws
// std::runtime_error, naming the deck, the point (where there is one) and the
// log, for an ngspice error line, a measurement that failed, a garbled RESULT
// line, a point printed twice, a point not expected and a missing point.
std::map<std::string, PointResult> parse_results(const std::string& log_text,
                                                 const std::vector<std::string>& expected_points,
                                                 const std::string& deck_name,
                                                 const std::string& log_path);

}  // namespace loadmodel::spice

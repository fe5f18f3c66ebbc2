// ----------------------------------------------------------------------------
// number_text.h  values in the fits' rejection reasons
// ----------------------------------------------------------------------------
#pragma once

#include <cstdio>
#include <string>

namespace loadmodel::reduce {

// six significant digits, as every rejection reason prints them
inline std::string value_text(double number) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g", number);
  return text;
}

}  // namespace loadmodel::reduce

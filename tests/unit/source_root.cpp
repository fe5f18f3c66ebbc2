// ----------------------------------------------------------------------------
// source_root.cpp  project root of the unit tests
// ----------------------------------------------------------------------------
#include "source_root.h"

#include <stdexcept>

namespace fs = std::filesystem;

namespace loadmodel {

fs::path source_root() {
  const fs::path root = fs::current_path();
  if (!fs::is_regular_file(root / "CMakeLists.txt") || !fs::is_directory(root / "tests" / "cases"))
    throw std::runtime_error("the unit tests run from the project root, and " + root.string() + " is not one");
  return root;
}

}  // namespace loadmodel

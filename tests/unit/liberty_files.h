// ----------------------------------------------------------------------------
// liberty_files.h  written libraries in temporary files
// ----------------------------------------------------------------------------
#pragma once

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "liberty/writer.h"

namespace loadmodel::fixture {

// loadmodel-PREFIX-PID-NAME.lib in the temporary folder
inline std::filesystem::path write_library_file(const liberty::LibraryView& library, const std::string& prefix,
                                                const std::string& name) {
  const auto file = std::filesystem::temp_directory_path() /
                    ("loadmodel-" + prefix + "-" + std::to_string(getpid()) + "-" + name + ".lib");
  std::ofstream out(file);
  liberty::write_liberty(library, out);
  return file;
}

inline std::string read_text_file(const std::filesystem::path& file) {
  std::ifstream in(file);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// the library written to a file and read back, the file removed again
template <typename Read>
auto read_library_back(const liberty::LibraryView& library, const std::string& prefix, const std::string& name, Read read) {
  const auto file = write_library_file(library, prefix, name);
  const auto entries = read(file);
  std::filesystem::remove(file);
  return entries;
}

}  // namespace loadmodel::fixture

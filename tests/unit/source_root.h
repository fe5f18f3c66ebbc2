// ----------------------------------------------------------------------------
// source_root.h  project root of the unit tests
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

namespace loadmodel {

// The working folder, which must be the project root (ctest and the signoff
// faults run the tests from there). No path is compiled in, so a copy of the
// project in another folder compiles to the same objects and hits ccache.
std::filesystem::path source_root();

}  // namespace loadmodel

// ----------------------------------------------------------------------------
// process.h  one tool run as a subprocess
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace loadmodel::spice {

// Runs PROGRAM ARGUMENTS from PATH with this process's environment plus the
// changes given, in folder (the current one when empty), with stdin from
// /dev/null and stdout and stderr written to log. Returns an empty string
// when the program exited with status 0, and otherwise why not: it could not
// start, it was stopped by a signal, or its exit status.
std::string run_process(const std::string& program, const std::vector<std::string>& arguments,
                        const std::filesystem::path& folder, const std::filesystem::path& log,
                        const std::map<std::string, std::string>& environment_changes);

}  // namespace loadmodel::spice

// ----------------------------------------------------------------------------
// template.h  SPICE deck templates with {{name}} fields
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace loadmodel::spice {

// Replaces every {{name}} in the text. A field with no value, a value with no
// field, and a text whose first line is not a title (starts with '*') are errors.
std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& template_name);

std::string render_file(const std::filesystem::path& file, const std::map<std::string, std::string>& values);

}  // namespace loadmodel::spice

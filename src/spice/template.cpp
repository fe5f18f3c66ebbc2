// ----------------------------------------------------------------------------
// template.cpp  SPICE deck templates with {{name}} fields
// ----------------------------------------------------------------------------
#include "spice/template.h"

#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace loadmodel::spice {

std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& template_name) {
  if (text.empty() || text[0] != '*')
    throw std::runtime_error("deck template " + template_name + ": first line must be a '*' title line");

  std::string result;
  std::set<std::string> used;
  std::size_t position = 0;
  while (true) {
    const auto open = text.find("{{", position);
    if (open == std::string::npos) break;
    const auto close = text.find("}}", open);
    if (close == std::string::npos) throw std::runtime_error("deck template " + template_name + ": unclosed {{");
    const std::string name = text.substr(open + 2, close - open - 2);
    const auto value = values.find(name);
    if (value == values.end()) throw std::runtime_error("deck template " + template_name + ": no value for {{" + name + "}}");
    result += text.substr(position, open - position) + value->second;
    used.insert(name);
    position = close + 2;
  }
  result += text.substr(position);

  for (const auto& [name, value] : values)
    if (!used.count(name)) throw std::runtime_error("deck template " + template_name + ": has no field {{" + name + "}}");
  return result;
}

std::string render_file(const std::filesystem::path& file, const std::map<std::string, std::string>& values) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error("cannot read deck template " + file.string());
  std::ostringstream text;
  text << in.rdbuf();
  return render(text.str(), values, file.filename().string());
}

}  // namespace loadmodel::spice

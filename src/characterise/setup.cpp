// ----------------------------------------------------------------------------
// setup.cpp  deck context and cell instances
// ----------------------------------------------------------------------------
#include "characterise/setup.h"

#include <cstdio>
#include <stdexcept>

namespace loadmodel::characterise {

DeckSetup deck_setup(const std::filesystem::path& project_root, const Kit& kit, const Corner& corner) {
  DeckSetup setup;
  setup.kit = kit.name;
  setup.corner = corner.name;
  setup.library = kit.model_lines(corner) + ".include \"" + kit.netlist.string() + "\"";
  setup.vdd = corner.vdd;
  setup.temperature = corner.temperature;
  // ngspice sets its own OpenMP thread count for device evaluation and ignores
  // OMP_NUM_THREADS, so each run is held to one thread here.
  setup.spiceinit = "set num_threads=1\n" + kit.spiceinit;
  setup.environment = kit.environment;
  if (const char* root = std::getenv("PDK_ROOT")) setup.environment.emplace("PDK_ROOT", root);
  setup.decks = project_root / "decks";
  return setup;
}

std::string port_nodes(const Kit& kit, const Cell& cell, const std::string& instance,
                       const std::map<std::string, std::string>& nodes,
                       const std::map<std::string, int>& side) {
  std::string line;
  for (const auto& port : cell.ports) {
    std::string node;
    if (auto named = nodes.find(port); named != nodes.end()) node = named->second;
    else if (auto held = side.find(port); held != side.end()) node = held->second ? "vdd" : "vss";
    else if (port == kit.supplies.power || port == kit.supplies.nwell) node = "vdd";
    else if (port == kit.supplies.ground || port == kit.supplies.pwell) node = "vss";
    else throw std::runtime_error("instance " + instance + " of " + cell.name + ": port " + port + " is not connected");
    line += (line.empty() ? "" : " ") + node;
  }
  return line;
}

spice::Job make_job(const DeckSetup& setup, const std::string& name, const std::string& deck,
                    const std::vector<std::string>& points) {
  spice::Job job;
  job.kit = setup.kit;
  job.name = name;
  job.deck = deck;
  job.spiceinit = setup.spiceinit;
  job.environment = setup.environment;
  job.points = points;
  return job;
}

std::string spice_number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

}  // namespace loadmodel::characterise

// ----------------------------------------------------------------------------
// setup.cpp  deck context and cell instances
// ----------------------------------------------------------------------------
#include "characterise/setup.h"

#include <cstdio>
#include <stdexcept>

#include "spice/template.h"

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

std::vector<spice::Job> part_jobs(const DeckSetup& setup, const std::filesystem::path& deck_file, const std::string& kind,
                                  const std::string& stage, const std::string& instances,
                                  const std::vector<std::string>& controls,
                                  const std::vector<std::vector<std::string>>& points) {
  if (controls.size() != points.size()) throw std::runtime_error(kind + " " + stage + ": parts and point lists differ");
  const spice::DeckTemplate deck(deck_file);
  std::vector<spice::Job> jobs;
  for (std::size_t part = 0; part < controls.size(); ++part) {
    if (points[part].empty()) continue;
    const std::string text = deck.deck({{"stage", stage},
                                        {"kit", setup.kit},
                                        {"corner", setup.corner},
                                        {"part", std::to_string(part)},
                                        {"library", setup.library},
                                        {"temperature", spice_number(setup.temperature)},
                                        {"vdd", spice_number(setup.vdd)},
                                        {"instances", instances},
                                        {"points", controls[part]}});
    jobs.push_back(make_job(setup, setup.corner + "-" + kind + "-" + stage + "-" + std::to_string(part), text, points[part]));
  }
  return jobs;
}

std::string spice_number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

}  // namespace loadmodel::characterise

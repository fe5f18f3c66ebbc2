// ----------------------------------------------------------------------------
// setup.h  deck context and cell instances
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "characterise/kit.h"
#include "spice/pool.h"

namespace loadmodel::characterise {

// What every deck of one kit and corner shares
struct DeckSetup {
  std::string kit;
  std::string corner;
  std::string library;                            // model and netlist lines
  double vdd = 0;
  double temperature = 0;
  std::string spiceinit;
  std::map<std::string, std::string> environment;
  std::filesystem::path decks;                    // template folder
};

DeckSetup deck_setup(const std::filesystem::path& project_root, const Kit& kit, const Corner& corner);

// Nodes of an instance of the cell in subcircuit port order, for a deck
// template's instance line. Signal pins take the nodes given, side inputs
// tie to vdd or vss, supplies to their rails. Every signal port must be named.
std::string port_nodes(const Kit& kit, const Cell& cell, const std::string& instance,
                       const std::map<std::string, std::string>& nodes,
                       const std::map<std::string, int>& side);

spice::Job make_job(const DeckSetup& setup, const std::string& name, const std::string& deck,
                    const std::vector<std::string>& points);

// One job per part that holds a point, from a deck template whose head takes
// stage, kit, corner, part, library, temperature, vdd, instances and points.
// Job names are CORNER-KIND-STAGE-PART.
std::vector<spice::Job> part_jobs(const DeckSetup& setup, const std::filesystem::path& deck_file, const std::string& kind,
                                  const std::string& stage, const std::string& instances,
                                  const std::vector<std::string>& controls,
                                  const std::vector<std::vector<std::string>>& points);

// SPICE number with enough digits for a deck
std::string spice_number(double value);

}  // namespace loadmodel::characterise

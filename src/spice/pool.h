// ----------------------------------------------------------------------------
// pool.h  two-worker ngspice job pool
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "spice/result.h"

namespace loadmodel::spice {

struct Job {
  std::string kit;                                 // run folder group, one per kit
  std::string name;                                // deck file stem, unique in a run
  std::string deck;                                // whole deck text, title line first
  std::string spiceinit;                           // written as .spiceinit in the run folder
  std::map<std::string, std::string> environment;  // added to ngspice's environment
  std::vector<std::string> points;                 // point ids the deck must print
};

struct JobResult {
  std::string name;
  std::filesystem::path deck_path;
  std::filesystem::path log_path;
  std::map<std::string, PointResult> points;
};

// Called after each finished job with the points done and planned so far.
using Progress = std::function<void(std::size_t points_done, std::size_t points_planned)>;

class Pool {
 public:
  // run_root is build/run; worker N runs a job of kit K in run_root/K/worker-N.
  explicit Pool(std::filesystem::path run_root, int workers = 2, std::string ngspice = "ngspice");

  // Runs every job, each worker taking the next job from a shared queue. Each
  // job writes its deck and .spiceinit into the worker's folder and runs
  // `ngspice -b DECK` there with OMP_NUM_THREADS=1 and SPICE_USERINIT_DIR set
  // to that folder, its output going to NAME.log. Results come back in the
  // order of the jobs. Throws std::runtime_error naming the deck and log when
  // ngspice cannot start, exits non-zero, or its log fails parse_results; the
  // first such error is thrown after the running jobs end.
  std::vector<JobResult> run(const std::vector<Job>& jobs, const Progress& progress = {}) const;

  std::filesystem::path worker_folder(const std::string& kit, int worker) const;

 private:
  std::filesystem::path run_root_;
  int workers_;
  std::string ngspice_;
};

}  // namespace loadmodel::spice

#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace refin::check {

struct ReplayOptions {
  std::string folder;        // a corner folder: corner.json, the library, netlists/
  std::string templates;     // templates/ngspice
  std::string output;        // default: check/ inside the folder
  int jobs = 0;              // 0: one a core
  uint64_t seed = 1;
  bool shift = true;         // compare a shifted corner's INVx8 shift with ngspice's
  bool drop_misses = true;   // write the library again without the cells that missed
};

// One compared figure of the sample.
struct ReplayRow {
  std::string cell;
  std::string kind;          // grid, off-grid, hidden, leakage
  std::string quantity;      // delay, transition, energy_vdd, energy_vss, hidden_energy, leakage
  std::string arc;           // A-Y, B@(A1 * A2), or a leakage state
  std::string edge;          // rise or fall of the output (of the input for hidden energy)
  double slew = 0, load = 0; // ps, fF
  double liberty = 0, ngspice = 0;
  double allowed = 0;        // the bound at this value; 0 where the figure has none
};

// Bound of a class: a percentage of the ngspice value or an absolute floor, whichever is larger.
struct Bound {
  double percent = 0, floor = 0;
  bool same_sign = false;
  bool gated = true;
};
Bound bound_of(const std::string& kind, const std::string& quantity);

// The worst row of each class; fails when any gated class misses its bound.
struct ClassResult {
  std::string kind, quantity;
  size_t rows = 0;
  double worst_ratio = 0;    // |liberty - ngspice| / allowed
  const ReplayRow* worst = nullptr;
  bool sign_ok = true;
  bool pass = true;
};
std::vector<ClassResult> classify(const std::vector<ReplayRow>& rows);

void write_points(const std::string& path, const std::vector<ReplayRow>& rows);
std::vector<ReplayRow> read_points(const std::string& path);  // throws with file:line on a garbled row

// Replays the fixed sample in ngspice and writes check/points.csv and check/report.md; cells that miss are
// dropped from the library (see drop_cells). Returns 0 when every gated class holds its bound, 1 otherwise.
int run_replay(const ReplayOptions& options);

}  // namespace refin::check

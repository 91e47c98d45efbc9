#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "check/replay.h"

namespace refin::check {

// A cell whose model missed a bound after the corner run, and why.
struct Miss {
  std::string cell;     // full name, INVx8_ASAP7_75t_L
  std::string reason;   // the class, point and measured error, or the finding of another tool
};

// The worst missed row of each cell over the gated classes of a cell's own model; the shift of a corner
// from the kit's is the corner's, not a cell's, and drops nothing.
std::vector<Miss> misses_of(const std::vector<ReplayRow>& rows);

struct DropRequest {
  std::filesystem::path corner;   // the caller holds its lock
  std::vector<Miss> misses;
  std::string by;                 // refin check, or the tool a refin drop names
  std::string templates;          // ngspice deck templates, to check a stand-in
  int jobs = 0;
};

struct DropOutcome {
  std::vector<std::string> notes;  // stand-ins tried and taken, for the report
  bool library_left = true;
};

// Writes the corner's library again without the cells that missed. The library as refin corner wrote it is
// kept beside it as <library>.lib.unchecked, which no tool reads as a library. A dropped BUFx2 or NAND2x1 (or
// its stand-in) is replaced by the first stand-in from the kit that refin characterises and refin check passes
// at this corner. corner.json names every dropped cell with its reason and replacement. When no cell is left,
// no library is left either.
DropOutcome drop_cells(const DropRequest& request);

// refin drop: the same for a miss that another tool found. Returns the exit status.
int run_drop(const std::string& folder, const std::vector<std::string>& cells, const std::string& reason,
             const std::string& templates, int jobs);

}  // namespace refin::check

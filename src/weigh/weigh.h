#pragma once

#include <string>
#include <vector>

#include "weigh/contribution.h"

namespace refin::weigh {

struct WeighOptions {
  std::string design;             // Verilog
  std::string top;                // default: the design file's name without its extension
  std::string corner;             // the corner folder to weigh
  std::string reference;          // empty: the default corner of the same flavour, process and cells
  std::string lambda;             // empty: 10
  std::string fixed;              // a corner whose earlier weigh gives the netlist, the set-up and the weights
  std::string weights = "0.5,0.5";
  std::string templates;          // the project's templates folder
  int jobs = 0;                   // workers of a reference build and of the path runs; 0: one a core
  int paths = 0;                  // worst paths replayed in ngspice; 0: none
};

// Maps, times and scores the design; writes <corner>/weigh/. With fixed set, times the fixed corner's mapped
// netlist instead and scores it with that weigh's weights. Returns the exit status; the objective goes to scored
// when given.
int run_weigh(const WeighOptions& options, Objective* scored = nullptr);

// What weigh records for a later --fixed run, beside its report
inline constexpr const char* kFixedFile = "fixed.json";

// The cell types of the mapped netlist that a corner's weigh/fixed.json names, full names; throws as --fixed
// refuses the corner.
std::vector<std::string> fixed_cells(const std::string& corner);

struct MapOptions {
  std::string design, top, corner, templates;
};

// Maps the design onto the corner's library alone; writes <corner>/map/.
int run_map(const MapOptions& options);

// Folder name of the default corner that weigh builds as a reference: "L_tt.ref-3f9a1c", with a digest of the
// sorted cell list, so that a corner of another cell list is never taken or replaced.
std::string reference_name(const std::string& flavour, const std::string& process, std::vector<std::string> cells);

}  // namespace refin::weigh

#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace refin::corner {

struct CornerOptions {
  std::string flavour = "L";
  std::string process = "tt";
  std::string set;              // technology parameters, "phig_n=4.31,lg_nm=18"
  std::string cells_file;
  std::string output;
  int jobs = 0;                 // 0: one a core
  int refine_rounds = 2;        // 0: the shipped grid, unprobed
  bool create_only = false;     // refuse a target that exists, even a corner
};

struct Flavour {
  std::string name;          // L
  std::string threshold;     // LVT, as the shipped file names it
  std::string cell_suffix;   // _ASAP7_75t_L
  std::string netlist;       // asap7sc7p5t_28_L.sp
};
Flavour flavour_of(const std::string& name);          // L, R or SL
std::string process_card(const std::string& process);  // tt, ff or ss to 7nm_TT.pm

// The kit files of a flavour and process from $PDK_ROOT and $FLOW_HOME; throws naming the first one missing.
struct KitFiles {
  std::string netlist, card, osdi;
  std::string nldm;          // the shipped Liberty folder
};
KitFiles kit_files(const Flavour& flavour, const std::string& process);

// The cells that ABC needs, each with the kit cells that may stand in for it, in the order they are tried.
const std::vector<std::pair<std::string, std::vector<std::string>>>& mapping_stand_ins();

// Thrown by run_corner when every cell was left out, apart from a run that could not start.
struct NoCellPassed : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Builds the corner folder; returns the process exit status.
int run_corner(const CornerOptions& options);

}  // namespace refin::corner

#pragma once

#include <map>
#include <string>
#include <vector>

#include "spice/corner_netlist.h"

namespace refin::corner {

struct Corner {
  std::string flavour;                   // L, R or SL
  std::string process;                   // tt, ff or ss
  std::string name;                      // L_tt_phign4p31_lg18, also the model card suffix
  std::map<std::string, double> values;  // each parameter set or derived, in nm or V
  spice::CornerOverrides overrides;
  std::vector<std::string> notes;
};

// Reads a --set list such as "phig_n=4.31,lg_nm=18"; an empty list gives the kit's own corner.
// Throws std::invalid_argument naming the parameter at fault.
Corner parse_corner(const std::string& flavour, const std::string& process, const std::string& set_list);

}  // namespace refin::corner

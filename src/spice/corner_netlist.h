#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "spice/netlist.h"

namespace refin::spice {

struct CornerOverrides {
  std::string suffix;                                 // appended to model names: "L_tt" gives nmos_lvt_L_tt
  std::map<std::string, std::string> model_params;   // phig, hfin, per polarity below
  std::map<std::string, std::string> nmos_params;
  std::map<std::string, std::string> pmos_params;
  std::map<std::string, double> instance_params;     // l, tfin in metres
};

struct CornerNetlist {
  std::string text;
  std::vector<std::string> dropped_params;  // card parameters the compiled model does not know
};

// Writes the cell's subcircuit tree as in the kit file, device lines rewritten as
// OSDI instances ('N' prefix, W removed, instance overrides set), preceded by the
// model cards it uses, renamed with the suffix and with overrides applied.
CornerNetlist write_corner_netlist(const Library& kit_netlist, const Library& kit_cards,
                                   const std::string& cell, const CornerOverrides& overrides,
                                   const std::function<bool(const std::string&)>& known_model_param);

}  // namespace refin::spice

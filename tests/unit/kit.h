#pragma once

#include <cstdlib>
#include <stdexcept>
#include <string>

// Kit locations for tests; a missing variable fails the test that asks for it.
inline std::string kit_variable(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw std::runtime_error(std::string(name) + " is not set; this test needs the kit");
  return value;
}

inline std::string kit_netlist(const std::string& flavour = "L") {
  return kit_variable("PDK_ROOT") + "/asap7/netlist/asap7sc7p5t_28_" + flavour + ".sp";
}
inline std::string kit_card(const std::string& process = "TT") {
  return kit_variable("PDK_ROOT") + "/asap7/models/ngspice/7nm_" + process + ".pm";
}
inline std::string kit_osdi() { return kit_variable("PDK_ROOT") + "/asap7/models/osdi/bsimcmg.osdi"; }
inline std::string kit_nldm() { return kit_variable("FLOW_HOME") + "/platforms/asap7/lib/NLDM"; }

#pragma once

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <stdexcept>
#include <string>

// Kit and project locations for tests; a missing variable fails the test that asks for it.
inline std::string kit_variable(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw std::runtime_error(std::string(name) + " is not set, and this test needs it");
  return value;
}

// CTest sets REFIN_SOURCE_DIR, so that no absolute path is compiled into the tests.
inline std::string project_path(const std::string& relative) { return kit_variable("REFIN_SOURCE_DIR") + "/" + relative; }

// refin is built beside the test program.
inline std::string refin_binary() {
  return (std::filesystem::read_symlink("/proc/self/exe").parent_path() / "refin").string();
}

inline std::string kit_netlist(const std::string& flavour = "L") {
  return kit_variable("PDK_ROOT") + "/asap7/netlist/asap7sc7p5t_28_" + flavour + ".sp";
}
inline std::string kit_card(const std::string& process = "TT") {
  return kit_variable("PDK_ROOT") + "/asap7/models/ngspice/7nm_" + process + ".pm";
}
inline std::string kit_osdi() { return kit_variable("PDK_ROOT") + "/asap7/models/osdi/bsimcmg.osdi"; }
inline std::string kit_nldm() { return kit_variable("FLOW_HOME") + "/platforms/asap7/lib/NLDM"; }

// The message of the exception an action throws; the test fails when it throws none.
inline std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  throw std::runtime_error("expected an exception, and none was thrown");
}

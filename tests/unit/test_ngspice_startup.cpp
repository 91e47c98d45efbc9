#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "check/ngspice.h"
#include "kit.h"
#include "scratch.h"

using namespace refin::check;
using Catch::Matchers::ContainsSubstring;

namespace {

NgspiceSetup kit_setup(const ScratchFolder& folder, const std::string& run) {
  NgspiceSetup setup;
  setup.kit_netlist = kit_netlist("L");
  setup.model_card = kit_card("TT");
  setup.osdi = kit_osdi();
  setup.template_folder = project_path("templates/ngspice");
  setup.run_folder = (folder.root / run).string();
  return setup;
}

// INVx8 A rising under a straight 80 ps edge into 46.08 fF, over a 200 ps window
ArcPoint invx8_point() {
  ArcPoint point;
  point.cell = "INVx8_ASAP7_75t_L";
  point.ports = {"VSS", "VDD", "A", "Y"};
  point.input_pin = "A";
  point.output_pin = "Y";
  point.edge = {{0, 0}, {80, 1}};
  point.load_ff = 46.08;
  point.window_start_ps = 0;
  point.window_end_ps = 200;
  point.accounting = true;
  return point;
}

std::vector<std::string> deck_lines(const NgspiceSetup& setup) {
  std::ifstream in(setup.run_folder + "/deck.sp");
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  return lines;
}

}  // namespace

TEST_CASE("ngspice start-up deck is the arc deck with its transient and measures commented out", "[ngspice]") {
  ScratchFolder folder("startup_deck");
  NgspiceSetup arc_setup = kit_setup(folder, "arc");
  NgspiceSetup startup_setup = kit_setup(folder, "startup");
  ArcResult arc = run_arc(arc_setup, invx8_point());
  double startup = startup_cpu_seconds(startup_setup, invx8_point());
  CHECK(startup > 0);
  CHECK(startup < arc.cpu_seconds);

  std::vector<std::string> expected;
  for (const std::string& line : deck_lines(arc_setup)) {
    if (line.empty()) continue;
    bool analysis = line.rfind(".tran ", 0) == 0 || line.rfind(".meas ", 0) == 0;
    expected.push_back(analysis ? "* " + line : line);
    if (line.rfind(".tran ", 0) == 0) expected.insert(expected.end(), {".control", "quit", ".endc"});
  }
  CHECK(deck_lines(startup_setup) == expected);
  CHECK(std::count(expected.begin(), expected.end(), ".control") == 1);
}

TEST_CASE("ngspice arc run reports the step ceiling of its transient", "[ngspice]") {
  ScratchFolder folder("startup_ceiling");
  NgspiceSetup setup = kit_setup(folder, "run");
  ArcPoint point = invx8_point();
  CHECK(run_arc(setup, point).step_ceiling_ps == 0.5);
  point.step_ceiling_ps = 2;
  CHECK(run_arc(setup, point).step_ceiling_ps == 2);
  point.step_ceiling_ps = -1;
  point.edge = {{0, 0}, {10, 1}};
  CHECK(run_arc(setup, point).step_ceiling_ps == 0.2);
}

TEST_CASE("ngspice start-up deck needs exactly one transient line in the arc deck", "[ngspice]") {
  ScratchFolder folder("startup_transients");
  for (const auto& [template_folder, count] :
       std::vector<std::pair<std::string, std::string>>{{"two_transients", "2"}, {"no_transient", "0"}}) {
    NgspiceSetup setup = kit_setup(folder, template_folder);
    setup.template_folder = project_path("tests/cases/ngspice/" + template_folder);
    CHECK_THAT(error_of([&] { startup_cpu_seconds(setup, invx8_point()); }),
               ContainsSubstring("the arc deck of INVx8_ASAP7_75t_L holds " + count + " .tran lines"));
  }
}

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "kit.h"
#include "scratch.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

const std::vector<std::string> kNand2{"arc", "--cell", "NAND2x1", "--pin", "A", "--edge", "rise", "--slew", "20",
                                      "--load", "1.44"};

std::vector<std::string> with(std::vector<std::string> arguments, const std::vector<std::string>& more) {
  arguments.insert(arguments.end(), more.begin(), more.end());
  return arguments;
}

// The arguments with one option's value replaced
std::vector<std::string> replaced(std::vector<std::string> arguments, const std::string& option,
                                  const std::string& value) {
  auto found = std::find(arguments.begin(), arguments.end(), option);
  REQUIRE(found + 1 < arguments.end());
  *(found + 1) = value;
  return arguments;
}

// A refused input: a non-zero exit and one line, the reason, with no figure before it
void require_refusal(const std::vector<std::string>& arguments, const std::string& reason) {
  RefinRun run = run_refin({}, arguments);
  INFO("output: " << run.output);
  CHECK(run.exited);
  CHECK(run.status != 0);
  CHECK(std::count(run.output.begin(), run.output.end(), '\n') == 1);
  CHECK_THAT(run.output, StartsWith("refin arc: "));
  CHECK_THAT(run.output, ContainsSubstring(reason));
}

// The "name value unit" lines of an accepted run, in order; any other line fails the test.
std::vector<std::pair<std::string, double>> figures_of(const std::vector<std::string>& arguments) {
  RefinRun run = run_refin({}, arguments);
  INFO("output: " << run.output);
  REQUIRE(run.exited);
  REQUIRE(run.status == 0);
  std::vector<std::pair<std::string, double>> figures;
  std::istringstream lines(run.output);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string name, value, unit, extra;
    words >> name >> value >> unit;
    INFO("line: " << line);
    REQUIRE(!unit.empty());
    REQUIRE_FALSE(words >> extra);
    char* end = nullptr;
    double number = std::strtod(value.c_str(), &end);
    REQUIRE(*end == '\0');
    REQUIRE(std::isfinite(number));
    figures.push_back({name, number});
  }
  return figures;
}

std::map<std::string, double> by_name(const std::vector<std::pair<std::string, double>>& figures) {
  return {figures.begin(), figures.end()};
}

struct ShellRun {
  int status = -1;
  std::string output;
};

// Runs bash with tests/bench sourced for its functions, then the given lines.
ShellRun bench_functions(const std::string& lines) {
  std::string script = "source " + shell_quoted(project_path("tests/bench")) + "\n" + lines;
  std::string command = "bash -c " + shell_quoted(script) + " 2>&1";
  ShellRun run;
  FILE* pipe = popen(command.c_str(), "r");
  REQUIRE(pipe);
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) run.output.append(buffer, count);
  int status = pclose(pipe);
  run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return run;
}

}  // namespace

// REFUSALS

TEST_CASE("refin arc refuses a state that lacks, repeats or misnames an input") {
  require_refusal(kNand2, "--state lacks input B of NAND2x1_ASAP7_75t_L");
  require_refusal(with(kNand2, {"--state", ""}), "--state lacks input B");
  require_refusal(with(kNand2, {"--state", "C=1"}), "--state names C, which is no input of NAND2x1_ASAP7_75t_L");
  require_refusal(with(kNand2, {"--state", "B=1,B=1"}), "--state gives input B more than once");
  require_refusal(with(kNand2, {"--state", "B=1", "--state", "b=0"}), "--state gives input B more than once");
  require_refusal(with(kNand2, {"--state", "A=1,B=1"}), "--state holds A, the input that switches");
  require_refusal(with(kNand2, {"--state", "B=2"}), "--state entry 'B=2' is not NAME=0 or NAME=1");
  require_refusal(with(kNand2, {"--state", "B="}), "--state entry 'B=' is not NAME=0 or NAME=1");
  require_refusal(with(kNand2, {"--state", "B"}), "--state entry 'B' is not NAME=0 or NAME=1");
  require_refusal(with(kNand2, {"--state", "B=1,"}), "--state entry '' is not NAME=0 or NAME=1");
  require_refusal(with(kNand2, {"--state", ",B=1"}), "--state entry '' is not NAME=0 or NAME=1");

  std::vector<std::string> aoi21{"arc", "--cell", "AOI21x1", "--pin", "A1", "--edge", "rise", "--slew", "20",
                                 "--load", "0.72"};
  require_refusal(with(aoi21, {"--state", "A2=1"}), "--state lacks input B of AOI21x1_ASAP7_75t_L");
  require_refusal(with(aoi21, {"--state", "B=0"}), "--state lacks input A2");
}

TEST_CASE("refin arc refuses a state that leaves the output still") {
  require_refusal(with(kNand2, {"--state", "B=0"}),
                  "output Y of NAND2x1_ASAP7_75t_L stays at 1 when A makes its rise in this state");
}

TEST_CASE("refin arc refuses an edge that is neither rise nor fall") {
  std::vector<std::string> arguments = with(kNand2, {"--state", "B=1"});
  require_refusal(replaced(arguments, "--edge", "up"), "--edge must be rise or fall, got 'up'");
  require_refusal(replaced(arguments, "--edge", "Rise"), "--edge must be rise or fall, got 'Rise'");
  require_refusal(replaced(arguments, "--edge", ""), "--edge must be rise or fall, got ''");
}

TEST_CASE("refin arc refuses a slew or load that is not a positive number") {
  std::vector<std::string> arguments = with(kNand2, {"--state", "B=1"});
  for (std::string slew : {"0", "-0.001", "-20", "nan", "inf", "20ps", "", " 20", "1e400"})
    require_refusal(replaced(arguments, "--slew", slew), "--slew must be a positive number of ps, got '" + slew + "'");
  for (std::string load : {"0", "-0.001", "abc", "1.44f"})
    require_refusal(replaced(arguments, "--load", load), "--load must be a positive number of fF, got '" + load + "'");
}

TEST_CASE("refin arc refuses an unknown cell, pin or output") {
  std::vector<std::string> arguments = with(kNand2, {"--state", "B=1"});
  require_refusal(replaced(arguments, "--cell", "NAND2x9"),
                  "unknown cell 'NAND2x9': asap7sc7p5t_28_L.sp has no NAND2x9_ASAP7_75t_L");
  require_refusal(replaced(arguments, "--cell", "NAND2x1_ASAP7_75t_L"), "unknown cell 'NAND2x1_ASAP7_75t_L'");
  require_refusal(replaced(arguments, "--pin", "C"), "--pin C is no input of NAND2x1_ASAP7_75t_L (A, B)");
  require_refusal(replaced(arguments, "--pin", "Y"), "--pin Y is no input");
  require_refusal(with(arguments, {"--output", "Z"}), "--output Z is no output of NAND2x1_ASAP7_75t_L");
  require_refusal({"arc", "--cell", "HAxp5", "--pin", "A", "--edge", "rise", "--state", "B=1", "--slew", "20", "--load",
                   "1"},
                  "HAxp5_ASAP7_75t_L has outputs CON, SN; name one with --output");
}

TEST_CASE("refin arc refuses a sequential cell by name before it asks for a pin value") {
  const std::string reason = "sequential cells are not characterised yet";
  std::vector<std::string> flip_flop{"arc", "--cell", "DFFHQNx1", "--pin", "D", "--edge", "rise", "--slew", "20",
                                     "--load", "1.44"};
  require_refusal(flip_flop, "DFFHQNx1_ASAP7_75t_L is a sequential cell (clock pin CLK), and " + reason);
  require_refusal(with(flip_flop, {"--state", "CLK=1"}), "DFFHQNx1_ASAP7_75t_L is a sequential cell");
  require_refusal(replaced(with(flip_flop, {"--state", "D=1"}), "--pin", "CLK"), reason);
  require_refusal(replaced(flip_flop, "--pin", "IQN"), "DFFHQNx1_ASAP7_75t_L is a sequential cell");
  require_refusal(replaced(flip_flop, "--cell", "DHLx1"), "DHLx1_ASAP7_75t_L is a sequential cell (clock pin CLK)");
  require_refusal({"arc", "--cell", "ICGx1", "--pin", "ENA", "--edge", "rise", "--state", "SE=0,CLK=0", "--slew", "20",
                   "--load", "1"},
                  "ICGx1_ASAP7_75t_L is a sequential cell (statetable group), and " + reason);
}

TEST_CASE("refin arc refuses a bad --set, flavour or process") {
  std::vector<std::string> arguments = with(kNand2, {"--state", "B=1"});
  require_refusal(with(arguments, {"--set", "phig_n=4.3121"}), "phig_n");
  require_refusal(with(arguments, {"--set", "phig_n"}), "phig_n");
  require_refusal(with(arguments, {"--set", "vth=0.3"}), "vth");
  require_refusal(with(arguments, {"--flavour", "X"}), "unknown flavour 'X'");
  require_refusal(with(arguments, {"--process", "tf"}), "unknown process 'tf'");
}

TEST_CASE("refin arc --ngspice without ngspice on PATH fails before any run") {
  ScratchFolder empty("arc_no_ngspice");
  for (const char* option : {"--ngspice", "--reference", "--ngspice-startup"}) {
    RefinRun run = run_refin({"PATH=" + empty.root.string()}, with(kNand2, {"--state", "B=1", option}));
    INFO("output: " << run.output);
    CHECK(run.exited);
    CHECK(run.status != 0);
    CHECK(run.output == "refin arc: ngspice is not on PATH\n");
  }
}

TEST_CASE("refin arc refuses an ngspice step ceiling that is not a positive number or has no ngspice run") {
  std::vector<std::string> arguments = with(kNand2, {"--state", "B=1", "--ngspice", "--ngspice-step-ceiling", "2"});
  for (std::string ceiling : {"0", "-0.001", "-2", "nan", "inf", "2ps", "", " 2"})
    require_refusal(replaced(arguments, "--ngspice-step-ceiling", ceiling),
                    "--ngspice-step-ceiling must be a positive number of ps, got '" + ceiling + "'");
  require_refusal(with(kNand2, {"--state", "B=1", "--ngspice-step-ceiling", "2"}),
                  "--ngspice-step-ceiling sets the step of the --ngspice run, and --ngspice was not given");
  require_refusal(with(kNand2, {"--state", "B=1", "--reference", "--ngspice-step-ceiling", "2"}),
                  "--ngspice was not given");
}

// ACCEPTED JUST PAST THE LIMITS

TEST_CASE("refin arc takes a tiny slew and a tiny load") {
  std::vector<std::string> arguments = with(kNand2, {"--state", "B=1"});
  for (const auto& [option, value] : {std::pair<std::string, std::string>{"--slew", "0.001"}, {"--load", "1e-06"}}) {
    INFO(option << " " << value);
    std::map<std::string, double> figures = by_name(figures_of(replaced(arguments, option, value)));
    CHECK(figures.at("delay") > 0);
    CHECK(figures.at("transition") > 0);
  }
}

TEST_CASE("refin arc takes a set parameter at the end of its range, with the state in any case") {
  std::map<std::string, double> figures =
      by_name(figures_of(with(kNand2, {"--state", "b=1", "--set", "phig_n=4.312"})));
  CHECK(figures.at("delay") > 0);
}

// ONE REAL POINT

TEST_CASE("refin arc on INVx8 A rise at 20 ps and 5.76 fF matches its ngspice runs") {
  std::vector<std::pair<std::string, double>> lines = figures_of(
      {"arc", "--cell", "INVx8", "--pin", "A", "--edge", "rise", "--slew", "20", "--load", "5.76", "--ngspice",
       "--reference"});
  std::vector<std::string> names;
  for (const auto& [name, value] : lines) names.push_back(name);
  CHECK(names == std::vector<std::string>{
                     "delay", "transition", "energy_vdd", "energy_vss", "window", "steps", "newton_iterations", "cpu",
                     "ngspice_delay", "ngspice_transition", "ngspice_energy_vdd", "ngspice_energy_vss",
                     "ngspice_window", "ngspice_step_ceiling", "ngspice_timepoints", "ngspice_rejected_timepoints", "ngspice_iterations",
                     "ngspice_transient_iterations", "ngspice_cpu", "ngspice_leakage_cpu", "reference_delay",
                     "reference_transition", "reference_energy_vdd", "reference_energy_vss", "reference_window",
                     "reference_step_ceiling"});
  std::map<std::string, double> figure = by_name(lines);

  // the check's grid bounds, of the ngspice value: 2 % or 1 ps, 3 % or 0.05 fJ
  auto timing = [](double value) { return std::max(0.02 * std::fabs(value), 1.0); };
  auto energy = [](double value) { return std::max(0.03 * std::fabs(value), 0.05); };
  for (std::string run : {"ngspice_", "reference_"}) {
    INFO(run << " against refin");
    CHECK(std::fabs(figure.at("delay") - figure.at(run + "delay")) <= timing(figure.at(run + "delay")));
    CHECK(std::fabs(figure.at("transition") - figure.at(run + "transition")) <= timing(figure.at(run + "transition")));
    CHECK(std::fabs(figure.at("energy_vdd") - figure.at(run + "energy_vdd")) <= energy(figure.at(run + "energy_vdd")));
    CHECK(std::fabs(figure.at("energy_vss") - figure.at(run + "energy_vss")) <= energy(figure.at(run + "energy_vss")));
  }

  CHECK(figure.at("delay") > 0);
  CHECK(figure.at("ngspice_window") == figure.at("window"));
  CHECK(figure.at("reference_window") > 0);
  CHECK(figure.at("reference_step_ceiling") == 0.1);
  for (const char* count : {"steps", "newton_iterations", "ngspice_timepoints", "ngspice_iterations",
                            "ngspice_transient_iterations"})
    CHECK(figure.at(count) > 0);
  CHECK(figure.at("ngspice_iterations") >= figure.at("ngspice_transient_iterations"));
  CHECK(figure.at("ngspice_rejected_timepoints") >= 0);
  for (const char* seconds : {"cpu", "ngspice_cpu", "ngspice_leakage_cpu"}) CHECK(figure.at(seconds) > 0);
}

TEST_CASE("refin arc runs ngspice at the step ceiling given, and times its start-up apart") {
  std::map<std::string, double> figure = by_name(figures_of(
      with(kNand2, {"--state", "B=1", "--ngspice", "--ngspice-step-ceiling", "0.01", "--ngspice-startup"})));
  CHECK(figure.at("ngspice_step_ceiling") == 0.01);
  CHECK(figure.at("ngspice_startup_cpu") > 0);
  CHECK(figure.at("ngspice_startup_cpu") < figure.at("ngspice_cpu"));
  CHECK(figure.count("reference_delay") == 0);

  // the check's own ceiling, a fiftieth of the 20 ps edge's span within 0.1 to 0.5 ps, when none is given
  std::map<std::string, double> own = by_name(figures_of(with(kNand2, {"--state", "B=1", "--ngspice"})));
  CHECK(own.at("ngspice_step_ceiling") >= 0.1);
  CHECK(own.at("ngspice_step_ceiling") <= 0.5);
  CHECK(own.count("ngspice_startup_cpu") == 0);
  CHECK(std::fabs(own.at("ngspice_delay") - figure.at("ngspice_delay")) <= 1);
}

// BENCH SCRIPT

TEST_CASE("bench keeps the least of two CPU times in either order") {
  ShellRun run = bench_functions("least 0.25 0.125\nleast 0.125 0.25\nleast 2e-3 0.01\n");
  CHECK(run.status == 0);
  CHECK(run.output == "0.125\n0.125\n2e-3\n");
}

TEST_CASE("bench holds each figure to the larger of its percentage and its floor") {
  ShellRun run = bench_functions(
      "mark ps 2 1 104.03 102\n"
      "mark ps 2 1 104.05 102\n"
      "mark ps 2 1 99.97 102\n"
      "mark ps 2 1 99.95 102\n"
      "mark ps 2 1 10.9 10\n"
      "mark ps 2 1 11.1 10\n"
      "mark fJ 3 0.05 -0.16 -0.2\n"
      "mark fJ 3 0.05 -0.14 -0.2\n"
      "bound ps 2 1 102\n"
      "bound ps 2 1 10\n"
      "bound fJ 3 0.05 -0.2\n"
      "bound fJ 3 0.05 -2\n");
  CHECK(run.status == 0);
  CHECK(run.output ==
        "104.030 yes\n"
        "104.050 NO\n"
        "99.970 yes\n"
        "99.950 NO\n"
        "10.900 yes\n"
        "11.100 NO\n"
        "-0.1600 yes\n"
        "-0.1400 NO\n"
        "2.040\n"
        "1.000\n"
        "0.0500\n"
        "0.0600\n");
}

TEST_CASE("bench names each ngspice setting") {
  ShellRun run = bench_functions("setting_name check\nsetting_name 2\nratio 3.5 1.4\n");
  CHECK(run.status == 0);
  CHECK(run.output == "the check's deck\nTMAX 2 ps\n2.50\n");
}

// The bench's choice of ngspice setting for its headline, from a fixture of "setting cpu held figures" lines
ShellRun cheapest_of(const std::string& fixture) {
  return bench_functions("cheapest_holding " + shell_quoted(project_path("tests/cases/bench/" + fixture)));
}

TEST_CASE("bench picks the cheapest setting whose every figure held, in either order") {
  for (std::string fixture : {"costs_falling.txt", "costs_rising.txt"}) {
    INFO(fixture);
    ShellRun run = cheapest_of(fixture);
    CHECK(run.status == 0);
    CHECK(run.output == "2\n");
  }
  ShellRun run = cheapest_of("tie.txt");
  CHECK(run.status == 0);
  CHECK(run.output == "2\n");
  run = cheapest_of("tiny_cpu.txt");
  CHECK(run.status == 0);
  CHECK(run.output == "2\n");
}

TEST_CASE("bench never picks a setting that missed one figure") {
  ShellRun run = cheapest_of("one_miss.txt");
  CHECK(run.status == 0);
  CHECK(run.output == "check\n");
}

TEST_CASE("bench picks nothing when no setting held every figure") {
  ShellRun run = cheapest_of("none_held.txt");
  CHECK(run.status == 2);
  CHECK(run.output.empty());
}

TEST_CASE("bench fails on a settings line it cannot parse, a setting named twice or no settings") {
  for (std::string fixture : {"garbled_cpu.txt", "short_line.txt", "held_above_figures.txt", "no_figures.txt",
                              "zero_cpu.txt", "negative_cpu.txt", "named_twice.txt", "empty.txt"}) {
    INFO(fixture);
    ShellRun run = cheapest_of(fixture);
    CHECK(run.status == 1);
    CHECK_THAT(run.output, ContainsSubstring(fixture));
    CHECK_THAT(run.output, !ContainsSubstring("\ncheck\n"));
    CHECK_THAT(run.output, !StartsWith("check\n"));
  }
  CHECK_THAT(cheapest_of("garbled_cpu.txt").output, ContainsSubstring("unparsed line: 2 fast 56 56"));
  CHECK_THAT(cheapest_of("empty.txt").output, ContainsSubstring("no settings"));
}

TEST_CASE("bench fails on a line it cannot parse and on a figure missing or given twice") {
  ScratchFolder folder("bench_lines");
  std::string good = folder.write("good", "delay 12.5 ps\nsteps 200 count\nenergy_vdd -1.5e-02 fJ\n");
  std::string garbled = folder.write("garbled", "delay 12.5 ps\nsteps two count\n");
  std::string short_line = folder.write("short", "delay 12.5\n");
  std::string twice = folder.write("twice", "delay 12.5 ps\ndelay 13 ps\n");
  std::string empty = folder.write("empty", "");

  CHECK(bench_functions("check_lines " + shell_quoted(good)).status == 0);
  ShellRun run = bench_functions("check_lines " + shell_quoted(garbled));
  CHECK(run.status != 0);
  CHECK_THAT(run.output, ContainsSubstring("unparsed line: steps two count"));
  CHECK(bench_functions("check_lines " + shell_quoted(short_line)).status != 0);
  CHECK_THAT(bench_functions("check_lines " + shell_quoted(empty)).output, ContainsSubstring("no output"));

  run = bench_functions("value figure " + shell_quoted(good) + " energy_vdd\necho \"$figure\"");
  CHECK(run.status == 0);
  CHECK(run.output == "-1.5e-02\n");
  run = bench_functions("value figure " + shell_quoted(good) + " transition\necho reached");
  CHECK(run.status != 0);
  CHECK_THAT(run.output, ContainsSubstring("holds no single line 'transition'"));
  CHECK_THAT(run.output, !ContainsSubstring("reached"));
  run = bench_functions("value figure " + shell_quoted(twice) + " delay\necho reached");
  CHECK(run.status != 0);
  CHECK_THAT(run.output, !ContainsSubstring("reached"));
}

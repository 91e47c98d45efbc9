#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/stat.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "check/ngspice.h"
#include "kit.h"

using namespace refin::check;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace fs = std::filesystem;

namespace {

// PATHS AND FOLDERS

std::string source_file(const std::string& relative) { return project_path(relative); }

struct ScratchRoot {
  fs::path path = fs::temp_directory_path() / ("refin_ngspice_" + std::to_string(::getpid()));
  ~ScratchRoot() {
    std::error_code error;
    fs::remove_all(path, error);
  }
};

fs::path scratch(const std::string& name) {
  static ScratchRoot root;
  fs::path folder = root.path / name;
  fs::create_directories(folder);
  return folder;
}

std::string read_file(const fs::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// Sets PATH for one scope and puts the old value back.
struct PathGuard {
  std::string saved;
  bool had = false;
  explicit PathGuard(const std::string& path) {
    if (const char* old = std::getenv("PATH")) {
      saved = old;
      had = true;
    }
    ::setenv("PATH", path.c_str(), 1);
  }
  ~PathGuard() {
    if (had)
      ::setenv("PATH", saved.c_str(), 1);
    else
      ::unsetenv("PATH");
  }
};

// A stand-in ngspice that checks how it was started, then prints the given lines.
fs::path fake_ngspice(const std::string& name, const std::string& body) {
  fs::path folder = scratch("fake_" + name);
  fs::path program = folder / "ngspice";
  std::ofstream out(program);
  out << "#!/bin/sh\n"
      << "[ \"$1\" = \"-b\" ] && [ \"$2\" = \"deck.sp\" ] || { echo \"Error: started as $*\"; exit 2; }\n"
      << "[ \"$(cd \"$HOME\" && pwd -P)\" = \"$(pwd -P)\" ] || { echo \"Error: HOME is $HOME\"; exit 2; }\n"
      << "[ -f .spiceinit ] && [ -f deck.sp ] && [ -f cell.sp ] || { echo \"Error: run folder incomplete\"; exit 2; }\n"
      << body << "\n";
  out.close();
  ::chmod(program.c_str(), 0755);
  return folder;
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const NgspiceError& error) {
    return error.what();
  }
  return "no error";
}

// POINTS

NgspiceSetup kit_setup(const std::string& run_name) {
  NgspiceSetup setup;
  setup.kit_netlist = kit_netlist("L");
  setup.model_card = kit_card("TT");
  setup.osdi = kit_osdi();
  setup.template_folder = source_file("templates/ngspice");
  setup.run_folder = scratch(run_name).string();
  setup.vdd = 0.7;
  setup.temperature = 25;
  return setup;
}

// The shipped INVBUF LVT TT header's PreDriver20.5 row for an 80 ps slew, as (ps, share of the swing) pairs;
// a driver waveform definition, not a table of results.
std::vector<std::pair<double, double>> predriver_80ps() {
  return {{0, 0},          {6, 0.03},        {10, 0.1},       {13.5, 0.158744}, {17.5, 0.221271}, {21.5, 0.279374},
          {25.5, 0.333513}, {29.5, 0.3841},   {34, 0.437223},  {43, 0.533203},   {48, 0.58153},    {53, 0.626864},
          {64, 0.717883},  {76, 0.806555},   {90, 0.9},       {99.5, 0.958983}, {106.5, 1}};
}

std::vector<std::pair<double, double>> ramp(double length_ps) { return {{0, 0}, {length_ps, 1}}; }

ArcPoint invx8_point() {
  ArcPoint point;
  point.cell = "INVx8_ASAP7_75t_L";
  point.ports = {"VSS", "VDD", "A", "Y"};
  point.input_pin = "A";
  point.output_pin = "Y";
  point.input_rises = true;
  point.edge = predriver_80ps();
  point.load_ff = 46.08;
  return point;
}

ArcPoint nand2_point(bool a_rises, bool b_high) {
  ArcPoint point;
  point.cell = "NAND2x1_ASAP7_75t_L";
  point.ports = {"VSS", "VDD", "A", "B", "Y"};
  point.input_pin = "A";
  point.output_pin = "Y";
  point.input_rises = a_rises;
  point.side_inputs = {{"B", b_high}};
  point.edge = predriver_80ps();
  point.load_ff = 11.52;
  return point;
}

// Runs with an empty PATH, so the deck is written but ngspice never starts.
std::string run_without_ngspice(const NgspiceSetup& setup, const ArcPoint& point) {
  PathGuard guard(scratch("empty_path").string());
  return error_of([&] { run_arc(setup, point); });
}

std::string tran_line(const NgspiceSetup& setup) {
  std::istringstream deck(read_file(fs::path(setup.run_folder) / "deck.sp"));
  std::string line;
  while (std::getline(deck, line))
    if (line.rfind(".tran ", 0) == 0) return line;
  return "";
}

}  // namespace

// KIT RUNS

TEST_CASE("ngspice INVx8 rising input gives the hand-run fall", "[ngspice]") {
  NgspiceSetup setup = kit_setup("invx8");
  ArcResult result = run_arc(setup, invx8_point());

  // Expected values are this deck's own ngspice run on this machine when the test was written.
  CHECK_FALSE(result.output_rises);
  CHECK_THAT(result.delay_ps, WithinRel(39.11, 0.15));
  CHECK_THAT(result.transition_ps, WithinRel(54.50, 0.15));
  CHECK(result.seconds > 0);
  CHECK(result.deck == (fs::absolute(setup.run_folder) / "deck.sp").string());
  CHECK(fs::is_regular_file(result.deck));
}

TEST_CASE("ngspice NAND2x1 with B held high falls when A rises", "[ngspice]") {
  ArcResult result = run_arc(kit_setup("nand2_rise"), nand2_point(true, true));
  CHECK_FALSE(result.output_rises);
  CHECK(result.delay_ps > 0);
  CHECK(result.transition_ps > 0);
}

TEST_CASE("ngspice NAND2x1 with B held high rises when A falls", "[ngspice]") {
  ArcResult result = run_arc(kit_setup("nand2_fall"), nand2_point(false, true));
  CHECK(result.output_rises);
  CHECK(result.delay_ps > 0);
  CHECK(result.transition_ps > 0);
}

TEST_CASE("ngspice output that never moves fails naming the deck", "[ngspice]") {
  NgspiceSetup setup = kit_setup("nand2_held");
  std::string message = error_of([&] { run_arc(setup, nand2_point(false, false)); });
  CHECK_THAT(message, ContainsSubstring("measure"));
  CHECK_THAT(message, ContainsSubstring((fs::absolute(setup.run_folder) / "deck.sp").string()));
}

TEST_CASE("ngspice cell missing from the kit netlist fails", "[ngspice]") {
  ArcPoint point = invx8_point();
  point.cell = "INVx9_ASAP7_75t_L";
  std::string message = error_of([&] { run_arc(kit_setup("missing_cell"), point); });
  CHECK_THAT(message, ContainsSubstring("INVx9_ASAP7_75t_L is not in kit netlist"));
}

TEST_CASE("ngspice missing from PATH fails naming the deck", "[ngspice]") {
  NgspiceSetup setup = kit_setup("no_ngspice");
  std::string before = std::getenv("PATH") ? std::getenv("PATH") : "";
  std::string message = run_without_ngspice(setup, invx8_point());
  CHECK_THAT(message, ContainsSubstring("ngspice is not on PATH"));
  CHECK_THAT(message, ContainsSubstring((fs::absolute(setup.run_folder) / "deck.sp").string()));
  CHECK(std::string(std::getenv("PATH") ? std::getenv("PATH") : "") == before);
}

// DECK CONTENTS

TEST_CASE("ngspice cell netlist turns kit devices into OSDI instances", "[ngspice]") {
  NgspiceSetup setup = kit_setup("invx8_netlist");
  run_without_ngspice(setup, invx8_point());
  std::string cell = read_file(fs::path(setup.run_folder) / "cell.sp");
  CHECK_THAT(cell, ContainsSubstring(".subckt PM_INVx8_ASAP7_75t_L%A "));
  CHECK_THAT(cell, ContainsSubstring(".subckt PM_INVx8_ASAP7_75t_L%Y "));
  CHECK_THAT(cell, ContainsSubstring(".subckt INVx8_ASAP7_75t_L VSS VDD A Y"));
  CHECK_THAT(cell, ContainsSubstring("NM0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=3 $X=0.071 $Y=0.027\n"));
  CHECK_THAT(cell, ContainsSubstring("NM15 N_M15_d N_M15_g VDD VDD pmos_lvt L=2e-08 nfin=3"));
  CHECK_THAT(cell, !ContainsSubstring("W=8.1e-08"));
  CHECK_THAT(cell, !ContainsSubstring("\nM"));
  CHECK_THAT(cell, !ContainsSubstring("INVxp33"));
  CHECK(read_file(fs::path(setup.run_folder) / ".spiceinit") ==
        "osdi " + fs::absolute(setup.osdi).string() + "\nset num_threads=1\n");
}

TEST_CASE("ngspice cell netlist drops W from continuation lines only before the comment", "[ngspice]") {
  NgspiceSetup setup = kit_setup("continued");
  setup.kit_netlist = source_file("tests/cases/ngspice/continued_device.sp");
  ArcPoint point = invx8_point();
  point.cell = "TINV";
  run_without_ngspice(setup, point);
  std::string cell = read_file(fs::path(setup.run_folder) / "cell.sp");
  CHECK_THAT(cell, ContainsSubstring("NM0 Y N_g VSS VSS nmos_lvt L=2e-08 nfin=3 $X=0.071 $Y=0.027\n"));
  CHECK_THAT(cell, ContainsSubstring("Nm1 Y N_g VDD VDD pmos_lvt L=2e-08 nfin=3 $X=0.071 $Y=0.162 $W=1\n"));
  CHECK_THAT(cell, ContainsSubstring(".subckt PM_TINV%A vss 1 2"));
}

TEST_CASE("ngspice deck drives, holds and measures as asked", "[ngspice]") {
  NgspiceSetup setup = kit_setup("nand2_deck");
  ArcPoint point = nand2_point(false, true);
  point.input_threshold = 0.4;
  point.output_threshold = 0.6;
  point.slew_lower = 0.2;
  point.slew_upper = 0.8;
  run_without_ngspice(setup, point);
  std::string deck = read_file(fs::path(setup.run_folder) / "deck.sp");
  CHECK(deck.rfind("refin arc check NAND2x1_ASAP7_75t_L A to Y\n", 0) == 0);
  CHECK_THAT(deck, ContainsSubstring("VINPUT input 0 PWL(0 0.7 20p 0.7 26p 0.679 30p 0.63 "));
  CHECK_THAT(deck, ContainsSubstring(" 126.5p 0)"));
  CHECK_THAT(deck, ContainsSubstring("VSIDE_B side_B 0 0.7\n"));
  CHECK_THAT(deck, ContainsSubstring("XCELL vss vdd input side_B output NAND2x1_ASAP7_75t_L\n"));
  CHECK_THAT(deck, ContainsSubstring("CLOAD output 0 11.52f\n"));
  CHECK_THAT(deck, ContainsSubstring("VAL=0.28 FALL=1 TARG v(output) VAL=0.42 CROSS=1"));
  CHECK_THAT(deck, ContainsSubstring("VAL=0.14 CROSS=1 TARG v(output) VAL=0.56 CROSS=1"));
  CHECK_THAT(deck, ContainsSubstring(".temp 25\n"));
  CHECK_THAT(deck, !ContainsSubstring("{{"));
}

TEST_CASE("ngspice step ceiling follows the edge between its limits", "[ngspice]") {
  NgspiceSetup setup = kit_setup("step");
  ArcPoint point = invx8_point();
  point.load_ff = 1;
  auto step_for = [&](double length_ps) {
    point.edge = ramp(length_ps);
    run_without_ngspice(setup, point);
    return tran_line(setup);
  };
  CHECK(step_for(4.9) == ".tran 0.1p 629.8p 0 0.1p");
  CHECK(step_for(5) == ".tran 0.1p 630p 0 0.1p");
  CHECK(step_for(5.5) == ".tran 0.11p 631p 0 0.11p");
  CHECK(step_for(24) == ".tran 0.48p 668p 0 0.48p");
  CHECK(step_for(25) == ".tran 0.5p 670p 0 0.5p");
  CHECK(step_for(26) == ".tran 0.5p 672p 0 0.5p");
}

TEST_CASE("ngspice stop time grows with edge and load", "[ngspice]") {
  NgspiceSetup setup = kit_setup("stop");
  run_without_ngspice(setup, invx8_point());
  CHECK(tran_line(setup) == ".tran 0.5p 5341p 0 0.5p");
}

// STAND-IN NGSPICE

TEST_CASE("ngspice output is read with the output sense from the transition sign", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_read");
  {
    PathGuard guard(fake_ngspice("falls", "echo 'output_start        =  6.999988e-01'\n"
                                          "echo 'delay               =  3.911332e-11 targ=  9.9e-11 trig=  5.9e-11'\n"
                                          "echo 'transition          =  -5.449799e-11 targ=  7.2e-11 trig=  1.2e-10'")
                        .string());
    ArcResult result = run_arc(setup, invx8_point());
    CHECK_FALSE(result.output_rises);
    CHECK_THAT(result.delay_ps, WithinRel(39.11332, 1e-9));
    CHECK_THAT(result.transition_ps, WithinRel(54.49799, 1e-9));
  }
  {
    PathGuard guard(fake_ngspice("rises", "echo 'output_start = 1e-6'\necho 'delay = 2e-11'\necho 'transition = 3e-11'")
                        .string());
    ArcResult result = run_arc(setup, invx8_point());
    CHECK(result.output_rises);
    CHECK_THAT(result.delay_ps, WithinRel(20.0, 1e-9));
    CHECK_THAT(result.transition_ps, WithinRel(30.0, 1e-9));
  }
}

TEST_CASE("ngspice output starting at the wrong rail fails", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_rail");
  ArcPoint point = invx8_point();
  {
    PathGuard guard(fake_ngspice("high_rises", "echo 'output_start = 0.7'\necho 'delay = 2e-11'\necho 'transition = 3e-11'")
                        .string());
    CHECK_THAT(error_of([&] { run_arc(setup, point); }), ContainsSubstring("not at the rail its rise leaves"));
  }
  {
    PathGuard guard(fake_ngspice("low_falls", "echo 'output_start = 0'\necho 'delay = 2e-11'\necho 'transition = -3e-11'")
                        .string());
    CHECK_THAT(error_of([&] { run_arc(setup, point); }), ContainsSubstring("not at the rail its fall leaves"));
  }
  {
    PathGuard guard(fake_ngspice("near_rises", "echo 'output_start = 0.0699'\necho 'delay = 2e-11'\necho 'transition = 3e-11'")
                        .string());
    CHECK(run_arc(setup, point).output_rises);
  }
  {
    PathGuard guard(fake_ngspice("past_rises", "echo 'output_start = 0.0701'\necho 'delay = 2e-11'\necho 'transition = 3e-11'")
                        .string());
    CHECK_THAT(error_of([&] { run_arc(setup, point); }), ContainsSubstring("output started at 0.0701 V"));
  }
}

TEST_CASE("ngspice failures in its output name the deck", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_fail");
  std::string deck = (fs::absolute(setup.run_folder) / "deck.sp").string();
  auto failure = [&](const std::string& name, const std::string& body) {
    PathGuard guard(fake_ngspice(name, body).string());
    return error_of([&] { run_arc(setup, invx8_point()); });
  };
  const std::string good = "echo 'output_start = 0.7'\necho 'delay = 2e-11'\necho 'transition = -3e-11'\n";

  std::string message = failure("exit", good + "exit 3");
  CHECK_THAT(message, ContainsSubstring("exited with status 3"));
  CHECK_THAT(message, ContainsSubstring(deck));

  message = failure("error_word", good + "echo 'Error: no such vector'");
  CHECK_THAT(message, ContainsSubstring("Error: no such vector"));
  CHECK_THAT(message, ContainsSubstring(deck));

  message = failure("error_colon", "echo 'osdi error: bad parameter'\n" + good);
  CHECK_THAT(message, ContainsSubstring("osdi error: bad parameter"));

  message = failure("failed", good + "echo ' .meas tran delay trig v(input) val=0.35 failed!'");
  CHECK_THAT(message, ContainsSubstring("failed measure"));
  CHECK_THAT(message, ContainsSubstring(deck));

  message = failure("garbled", "echo 'output_start = 0.7'\necho 'delay = 2e-11x'\necho 'transition = -3e-11'");
  CHECK_THAT(message, ContainsSubstring("measure delay gave '2e-11x', not a number"));
  CHECK_THAT(message, ContainsSubstring(deck));

  message = failure("missing", "echo 'output_start = 0.7'\necho 'delay = 2e-11'");
  CHECK_THAT(message, ContainsSubstring("did not report measure transition"));
  CHECK_THAT(message, ContainsSubstring(deck));

  message = failure("signal", good + "kill -9 $$");
  CHECK_THAT(message, ContainsSubstring("exited with status 137"));
}

TEST_CASE("ngspice run past its time limit is ended", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_slow");
  setup.time_limit_seconds = 0.5;
  PathGuard guard(fake_ngspice("slow", "while :; do :; done").string());
  std::string message = error_of([&] { run_arc(setup, invx8_point()); });
  CHECK_THAT(message, ContainsSubstring("did not finish deck"));
  CHECK_THAT(message, ContainsSubstring("within 0.5 s"));
}

// POINT CHECKS

TEST_CASE("ngspice point limits are checked before any run", "[ngspice]") {
  NgspiceSetup setup = kit_setup("limits");
  auto message_for = [&](const std::function<void(NgspiceSetup&, ArcPoint&)>& change) {
    NgspiceSetup changed = setup;
    ArcPoint point = invx8_point();
    change(changed, point);
    return run_without_ngspice(changed, point);
  };
  const std::string reached_run = "ngspice is not on PATH";

  CHECK_THAT(message_for([](NgspiceSetup&, ArcPoint& p) { p.input_threshold = 0; }),
             ContainsSubstring("input threshold must lie between 0 and 1"));
  CHECK_THAT(message_for([](NgspiceSetup&, ArcPoint& p) { p.output_threshold = 1; }),
             ContainsSubstring("output threshold must lie between 0 and 1"));
  CHECK_THAT(message_for([](NgspiceSetup&, ArcPoint& p) { p.slew_upper = 1.0001; }),
             ContainsSubstring("upper slew threshold must lie between 0 and 1"));
  CHECK_THAT(message_for([](NgspiceSetup&, ArcPoint& p) { p.slew_lower = p.slew_upper = 0.5; }),
             ContainsSubstring("is not below upper"));
  CHECK_THAT(message_for([](NgspiceSetup&, ArcPoint& p) { std::swap(p.slew_lower, p.slew_upper); }),
             ContainsSubstring("lower slew threshold 0.9 is not below upper 0.1"));
  CHECK_THAT(message_for([](NgspiceSetup&, ArcPoint& p) { p.load_ff = -0.001; }),
             ContainsSubstring("load must be 0 fF or more"));
  CHECK_THAT(message_for([](NgspiceSetup&, ArcPoint& p) { p.load_ff = 0; }), ContainsSubstring(reached_run));
  CHECK_THAT(message_for([](NgspiceSetup& s, ArcPoint&) { s.vdd = 0; }), ContainsSubstring("vdd must be positive"));
  CHECK_THAT(message_for([](NgspiceSetup& s, ArcPoint&) { s.time_limit_seconds = 0; }),
             ContainsSubstring("time limit must be positive"));
}

TEST_CASE("ngspice input edge must rise through the whole swing", "[ngspice]") {
  NgspiceSetup setup = kit_setup("edges");
  auto message_for = [&](std::vector<std::pair<double, double>> edge) {
    ArcPoint point = invx8_point();
    point.edge = std::move(edge);
    return run_without_ngspice(setup, point);
  };
  CHECK_THAT(message_for({{0, 0}}), ContainsSubstring("at least two points"));
  CHECK_THAT(message_for({{0, 0}, {10, 0.5}, {10, 1}}), ContainsSubstring("edge times must rise, got 10 then 10 ps"));
  CHECK_THAT(message_for({{0, 0}, {10, 0.5}, {9, 1}}), ContainsSubstring("edge times must rise, got 10 then 9 ps"));
  CHECK_THAT(message_for({{-0.001, 0}, {10, 1}}), ContainsSubstring("edge time -0.001 ps is not 0 or more"));
  CHECK_THAT(message_for({{0, 0}, {10, 1.001}}), ContainsSubstring("edge share 1.001 lies outside 0 to 1"));
  CHECK_THAT(message_for({{0, 0.001}, {10, 1}}), ContainsSubstring("must run from share 0 to share 1"));
  CHECK_THAT(message_for({{0, 0}, {10, 0.999}}), ContainsSubstring("must run from share 0 to share 1"));
  CHECK_THAT(message_for({{0, 0}, {10, 1}}), ContainsSubstring("ngspice is not on PATH"));
}

TEST_CASE("ngspice ports must match the kit and all be driven", "[ngspice]") {
  NgspiceSetup setup = kit_setup("ports");

  ArcPoint swapped = nand2_point(true, true);
  swapped.ports = {"VSS", "VDD", "B", "A", "Y"};
  CHECK_THAT(run_without_ngspice(setup, swapped),
             ContainsSubstring("has ports (VSS VDD A B Y)"));

  ArcPoint floating = nand2_point(true, true);
  floating.side_inputs.clear();
  CHECK_THAT(run_without_ngspice(setup, floating),
             ContainsSubstring("port B is neither the input, the output nor a held side input"));

  ArcPoint held_output = nand2_point(true, true);
  held_output.side_inputs["Y"] = true;
  CHECK_THAT(run_without_ngspice(setup, held_output), ContainsSubstring("side input 'Y' is also the input or output"));

  ArcPoint rail_input = invx8_point();
  rail_input.input_pin = "VDD";
  CHECK_THAT(run_without_ngspice(setup, rail_input), ContainsSubstring("input pin 'VDD' is not a signal port"));

  ArcPoint same_pins = invx8_point();
  same_pins.output_pin = "A";
  CHECK_THAT(run_without_ngspice(setup, same_pins), ContainsSubstring("input and output are both A"));
}

// KIT AND TEMPLATE FILES

TEST_CASE("ngspice garbled kit netlists fail with the file named", "[ngspice]") {
  NgspiceSetup setup = kit_setup("garbled");
  ArcPoint point = invx8_point();
  point.cell = "TINV";
  auto message_for = [&](const std::string& file) {
    NgspiceSetup changed = setup;
    changed.kit_netlist = source_file("tests/cases/ngspice/" + file);
    return run_without_ngspice(changed, point);
  };
  CHECK_THAT(message_for("missing_ends.sp"), ContainsSubstring("TINV has no .ends before the next .subckt"));
  CHECK_THAT(message_for("missing_child.sp"),
             ContainsSubstring("TINV instantiates PM_TINV%A, which is not in the file"));
  CHECK_THAT(message_for("stray_continuation.sp"),
             ContainsSubstring("stray_continuation.sp:1: continuation line with nothing to continue"));
  CHECK_THAT(message_for("no_such_netlist.sp"), ContainsSubstring("cannot read kit netlist"));
}

TEST_CASE("ngspice missing kit files fail before any run", "[ngspice]") {
  NgspiceSetup setup = kit_setup("kit_files");
  NgspiceSetup no_card = setup;
  no_card.model_card += ".missing";
  CHECK_THAT(run_without_ngspice(no_card, invx8_point()), ContainsSubstring("7nm_TT.pm.missing' does not exist"));

  NgspiceSetup blank_osdi = setup;
  blank_osdi.osdi = "/tmp/kit copy/bsimcmg.osdi";
  CHECK_THAT(run_without_ngspice(blank_osdi, invx8_point()), ContainsSubstring("has a blank"));
}

TEST_CASE("ngspice deck template problems fail with the template named", "[ngspice]") {
  NgspiceSetup setup = kit_setup("templates");
  auto message_for = [&](const std::string& folder) {
    NgspiceSetup changed = setup;
    changed.template_folder = folder;
    return run_without_ngspice(changed, invx8_point());
  };
  CHECK_THAT(message_for(source_file("tests/cases/ngspice/no_such_folder")), ContainsSubstring("cannot read deck template"));
  CHECK_THAT(message_for(source_file("tests/cases/ngspice/unknown_placeholder")),
             ContainsSubstring("unknown placeholder {{LOADS}}"));
  CHECK_THAT(message_for(source_file("tests/cases/ngspice/unclosed_placeholder")),
             ContainsSubstring("unclosed_placeholder/arc.sp:18: placeholder not closed by }}"));
}

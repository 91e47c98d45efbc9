#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/stat.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "check/ngspice.h"
#include "run/process.h"
#include "spice/netlist.h"
#include "kit.h"

using namespace refin::check;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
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

std::string ngspice_error_of(const std::function<void()>& action) {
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

// The same header's PreDriver20.5 rows for 5 ps and 20 ps slews, on the same shares of the swing.
std::vector<std::pair<double, double>> predriver_5ps() {
  return {{0, 0},           {0.375, 0.03},      {0.625, 0.1},       {0.84375, 0.158744}, {1.09375, 0.221271},
          {1.34375, 0.279374}, {1.59375, 0.333513}, {1.84375, 0.3841}, {2.125, 0.437223},  {2.6875, 0.533203},
          {3, 0.58153},     {3.3125, 0.626864},  {4, 0.717883},      {4.75, 0.806555},    {5.625, 0.9},
          {6.21875, 0.958983}, {6.65625, 1}};
}

std::vector<std::pair<double, double>> predriver_20ps() {
  return {{0, 0},        {1.5, 0.03},      {2.5, 0.1},      {3.375, 0.158744}, {4.375, 0.221271}, {5.375, 0.279374},
          {6.375, 0.333513}, {7.375, 0.3841}, {8.5, 0.437223}, {10.75, 0.533203}, {12, 0.58153},     {13.25, 0.626864},
          {16, 0.717883}, {19, 0.806555},   {22.5, 0.9},     {24.875, 0.958983}, {26.625, 1}};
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

// AOI21x1 with B toggling while A1 and A2 hold Y low
ArcPoint aoi21_still_point(bool b_rises) {
  ArcPoint point;
  point.cell = "AOI21x1_ASAP7_75t_L";
  point.ports = {"VSS", "VDD", "B", "A1", "A2", "Y"};
  point.input_pin = "B";
  point.output_pin = "Y";
  point.input_rises = b_rises;
  point.side_inputs = {{"A1", true}, {"A2", true}};
  point.edge = predriver_20ps();
  point.load_ff = 0.72;
  point.window_start_ps = 0;
  point.window_end_ps = 200;
  point.output_still = true;
  return point;
}

LeakagePoint invx8_leakage(bool a_high) {
  LeakagePoint point;
  point.cell = "INVx8_ASAP7_75t_L";
  point.ports = {"VSS", "VDD", "A", "Y"};
  point.inputs = {{"A", a_high}};
  return point;
}

// Runs with an empty PATH, so the deck is written but ngspice never starts.
std::string run_without_ngspice(const NgspiceSetup& setup, const ArcPoint& point) {
  PathGuard guard(scratch("empty_path").string());
  return ngspice_error_of([&] { run_arc(setup, point); });
}

std::string leakage_without_ngspice(const NgspiceSetup& setup, const LeakagePoint& point) {
  PathGuard guard(scratch("empty_path").string());
  return ngspice_error_of([&] { run_leakage(setup, point); });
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
  CHECK(result.cpu_seconds > 0);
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
  std::string message = ngspice_error_of([&] { run_arc(setup, nand2_point(false, false)); });
  CHECK_THAT(message, ContainsSubstring("measure"));
  CHECK_THAT(message, ContainsSubstring((fs::absolute(setup.run_folder) / "deck.sp").string()));
}

TEST_CASE("ngspice cell missing from the kit netlist fails", "[ngspice]") {
  ArcPoint point = invx8_point();
  point.cell = "INVx9_ASAP7_75t_L";
  std::string message = ngspice_error_of([&] { run_arc(kit_setup("missing_cell"), point); });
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
  CHECK(read_file(fs::path(setup.run_folder) / ".spiceinit") == "osdi ./bsimcmg.osdi\nset num_threads=1\n");
  CHECK(fs::read_symlink(fs::path(setup.run_folder) / "bsimcmg.osdi") == fs::absolute(setup.osdi));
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
  CHECK(step_for(5.5) == ".tran 0.11p 631.05p 0 0.11p");
  CHECK(step_for(24) == ".tran 0.48p 668p 0 0.48p");
  CHECK(step_for(25) == ".tran 0.5p 670p 0 0.5p");
  CHECK(step_for(26) == ".tran 0.5p 672p 0 0.5p");
}

TEST_CASE("ngspice stop time grows with edge and load", "[ngspice]") {
  NgspiceSetup setup = kit_setup("stop");
  run_without_ngspice(setup, invx8_point());
  CHECK(tran_line(setup) == ".tran 0.5p 5341p 0 0.5p");
}

TEST_CASE("ngspice step ceiling given by the point replaces the edge's own", "[ngspice]") {
  NgspiceSetup setup = kit_setup("step_given");
  ArcPoint point = invx8_point();
  run_without_ngspice(setup, point);
  CHECK(tran_line(setup) == ".tran 0.5p 5341p 0 0.5p");
  point.step_ceiling_ps = 0.1;
  run_without_ngspice(setup, point);
  CHECK(tran_line(setup) == ".tran 0.1p 5341p 0 0.1p");
  point.edge = predriver_5ps();
  point.step_ceiling_ps = 0.3;
  run_without_ngspice(setup, point);
  CHECK(tran_line(setup) == ".tran 0.3p 5141.35625p 0 0.3p");

  point.step_ceiling_ps = 1e-6;
  CHECK_THAT(run_without_ngspice(setup, point), ContainsSubstring("ngspice is not on PATH"));
  for (double ceiling : {0.0, -0.001, -2.0, std::nan(""), HUGE_VAL}) {
    point.step_ceiling_ps = ceiling;
    CHECK_THAT(run_without_ngspice(setup, point), ContainsSubstring("step ceiling must be a positive number of ps"));
  }
}

TEST_CASE("ngspice deck asks for accounting only when the point does", "[ngspice]") {
  NgspiceSetup setup = kit_setup("accounting_deck");
  ArcPoint point = invx8_point();
  run_without_ngspice(setup, point);
  std::string deck = read_file(fs::path(setup.run_folder) / "deck.sp");
  CHECK_THAT(deck, ContainsSubstring("\n.option autostop\n"));
  CHECK_THAT(deck, !ContainsSubstring("acct"));

  point.accounting = true;
  run_without_ngspice(setup, point);
  CHECK_THAT(read_file(fs::path(setup.run_folder) / "deck.sp"), ContainsSubstring("\n.option autostop acct\n"));
}

// STAND-IN NGSPICE

TEST_CASE("ngspice output is read with the output sense from the transition sign", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_read");
  {
    PathGuard guard(fake_ngspice("falls", "echo 'output_start        =  6.999988e-01'\n"
                                          "echo 'delay               =  3.911332e-11 targ=  9.9e-11 trig=  5.9e-11'\n"
                                          "echo 'transition          =  -5.449799e-11 targ=  7.2e-11 trig=  1.2e-10'\necho 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'")
                        .string());
    ArcResult result = run_arc(setup, invx8_point());
    CHECK_FALSE(result.output_rises);
    CHECK_THAT(result.delay_ps, WithinRel(39.11332, 1e-9));
    CHECK_THAT(result.transition_ps, WithinRel(54.49799, 1e-9));
  }
  {
    PathGuard guard(fake_ngspice("rises", "echo 'output_start = 1e-6'\necho 'delay = 2e-11'\necho 'transition = 3e-11'\necho 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'")
                        .string());
    ArcResult result = run_arc(setup, invx8_point());
    CHECK(result.output_rises);
    CHECK_THAT(result.delay_ps, WithinRel(20.0, 1e-9));
    CHECK_THAT(result.transition_ps, WithinRel(30.0, 1e-9));
  }
}

TEST_CASE("ngspice accounting is read from its log, and a missing or garbled count fails", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_accounting");
  std::string deck = (fs::absolute(setup.run_folder) / "deck.sp").string();
  const std::string good = "echo 'output_start = 0.7'\necho 'delay = 2e-11'\necho 'transition = -3e-11'\n"
                           "echo 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'\n";
  const std::string counts = "echo 'Total iterations = 1075'\necho 'Transient iterations = 815'\n"
                             "echo 'Transient timepoints = 331'\necho 'Accepted timepoints = 328'\n"
                             "echo 'Rejected timepoints = 3'\n"
                             "echo 'Transient iterations for the last time point = 2'\n";
  ArcPoint point = invx8_point();
  point.accounting = true;
  auto run_with = [&](const std::string& name, const std::string& body) {
    PathGuard guard(fake_ngspice(name, body).string());
    return run_arc(setup, point);
  };

  ArcResult result = run_with("counts", good + counts);
  CHECK(result.timepoints == 328);
  CHECK(result.rejected_timepoints == 3);
  CHECK(result.iterations == 1075);
  CHECK(result.transient_iterations == 815);

  // the last-point line comes first here, and is not taken for the transient total
  result = run_with("counts_reordered", good + "echo 'Transient iterations for the last time point = 2'\n" + counts);
  CHECK(result.transient_iterations == 815);

  std::string message = ngspice_error_of([&] { run_with("no_rejected", good + "echo 'Total iterations = 1075'\n"
                                                        "echo 'Transient iterations = 815'\n"
                                                        "echo 'Accepted timepoints = 328'\n"); });
  CHECK_THAT(message, ContainsSubstring("did not report 'Rejected timepoints'"));
  CHECK_THAT(message, ContainsSubstring(deck));

  for (std::string garbled : {"12x", "-1", "", "1.5"}) {
    std::string before = good + "echo 'Accepted timepoints = " + garbled + "'\n" + counts;
    CHECK_THAT(ngspice_error_of([&] { run_with("garbled", before); }),
               ContainsSubstring("accounting line 'Accepted timepoints = " + garbled + "' holds no count"));
  }

  point.accounting = false;
  result = run_with("no_counts", good);
  CHECK(result.timepoints == 0);
  CHECK(result.iterations == 0);
}

TEST_CASE("ngspice run reports the CPU time of the child, not its wall time", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_cpu");
  const std::string good = "echo 'output_start = 0.7'\necho 'delay = 2e-11'\necho 'transition = -3e-11'\n"
                           "echo 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'\n";
  // The stand-in runs with PATH holding its own folder alone, so sleep is named by its full path.
  std::string sleep = refin::run::find_on_path("sleep");
  REQUIRE(!sleep.empty());
  {
    PathGuard guard(fake_ngspice("sleeps", sleep + " 0.3\n" + good).string());
    ArcResult result = run_arc(setup, invx8_point());
    CHECK(result.seconds >= 0.3);
    CHECK(result.cpu_seconds < 0.15);
  }
  {
    PathGuard guard(fake_ngspice("busy", "i=0\nwhile [ $i -lt 200000 ]; do i=$((i + 1)); done\n" + good).string());
    ArcResult result = run_arc(setup, invx8_point());
    CHECK(result.cpu_seconds > 0.02);
    CHECK(result.cpu_seconds <= result.seconds + 0.01);
  }
}

TEST_CASE("ngspice output starting at the wrong rail fails", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_rail");
  ArcPoint point = invx8_point();
  {
    PathGuard guard(fake_ngspice("high_rises", "echo 'output_start = 0.7'\necho 'delay = 2e-11'\necho 'transition = 3e-11'\necho 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'")
                        .string());
    CHECK_THAT(ngspice_error_of([&] { run_arc(setup, point); }), ContainsSubstring("not at the rail its rise leaves"));
  }
  {
    PathGuard guard(fake_ngspice("low_falls", "echo 'output_start = 0'\necho 'delay = 2e-11'\necho 'transition = -3e-11'\necho 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'")
                        .string());
    CHECK_THAT(ngspice_error_of([&] { run_arc(setup, point); }), ContainsSubstring("not at the rail its fall leaves"));
  }
  {
    PathGuard guard(fake_ngspice("near_rises", "echo 'output_start = 0.0699'\necho 'delay = 2e-11'\necho 'transition = 3e-11'\necho 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'")
                        .string());
    CHECK(run_arc(setup, point).output_rises);
  }
  {
    PathGuard guard(fake_ngspice("past_rises", "echo 'output_start = 0.0701'\necho 'delay = 2e-11'\necho 'transition = 3e-11'\necho 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'")
                        .string());
    CHECK_THAT(ngspice_error_of([&] { run_arc(setup, point); }), ContainsSubstring("output started at 0.0701 V"));
  }
}

TEST_CASE("ngspice failures in its output name the deck", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_fail");
  std::string deck = (fs::absolute(setup.run_folder) / "deck.sp").string();
  auto failure = [&](const std::string& name, const std::string& body) {
    PathGuard guard(fake_ngspice(name, body).string());
    return ngspice_error_of([&] { run_arc(setup, invx8_point()); });
  };
  const std::string good = "echo 'output_start = 0.7'\necho 'delay = 2e-11'\necho 'transition = -3e-11'\necho 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'\n";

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

  message = failure("garbled", "echo 'output_start = 0.7'\necho 'delay = 2e-11x'\necho 'transition = -3e-11'\necho 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'");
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
  std::string message = ngspice_error_of([&] { run_arc(setup, invx8_point()); });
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

  NgspiceSetup no_osdi = setup;
  no_osdi.osdi = (scratch("kit copy") / "bsimcmg.osdi").string();
  CHECK_THAT(run_without_ngspice(no_osdi, invx8_point()), ContainsSubstring("kit copy/bsimcmg.osdi' does not exist"));
}

TEST_CASE("ngspice runs from kit files and a run folder whose paths hold a blank", "[ngspice]") {
  fs::path kit = scratch("kit with blank");
  fs::create_symlink(kit_netlist("L"), kit / "cells L.sp");
  fs::create_symlink(kit_card("TT"), kit / "card TT.pm");
  fs::create_symlink(kit_osdi(), kit / "bsim cmg.osdi");
  NgspiceSetup blank = kit_setup("run with blank");
  blank.kit_netlist = (kit / "cells L.sp").string();
  blank.model_card = (kit / "card TT.pm").string();
  blank.osdi = (kit / "bsim cmg.osdi").string();

  ArcResult spaced = run_arc(blank, invx8_point());
  ArcResult plain = run_arc(kit_setup("run without blank"), invx8_point());
  CHECK(spaced.delay_ps == plain.delay_ps);
  CHECK(spaced.transition_ps == plain.transition_ps);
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

// RAIL CHARGES

// Charge conservation: only the load capacitor goes to ground outside VSS, so VDD plus input charge less VSS
// charge is what the load took, C times its swing. VDD must cover that when the output rises and VSS when it falls.
TEST_CASE("ngspice rail charges carry a rising load from VDD and a falling one out through VSS", "[ngspice]") {
  const double load_charge_fc = 46.08 * 0.7;
  for (bool a_rises : {false, true}) {
    CAPTURE(a_rises);
    ArcPoint point = invx8_point();
    point.input_rises = a_rises;
    point.window_start_ps = 0;
    point.window_end_ps = 400;
    ArcResult result = run_arc(kit_setup(a_rises ? "charge_fall" : "charge_rise"), point);
    double taken_by_load = result.vdd_charge_fc + result.input_charge_fc - result.vss_charge_fc;

    CHECK(result.output_rises == !a_rises);
    if (result.output_rises) {
      CHECK(result.vdd_charge_fc > load_charge_fc);
      CHECK(std::fabs(result.vss_charge_fc) < 0.1 * load_charge_fc);
      CHECK(result.input_charge_fc < 0);
      CHECK_THAT(taken_by_load, WithinRel(load_charge_fc, 0.01));
    } else {
      CHECK(result.vss_charge_fc > load_charge_fc);
      CHECK(std::fabs(result.vdd_charge_fc) < 0.1 * load_charge_fc);
      CHECK(result.input_charge_fc > 0);
      CHECK_THAT(taken_by_load, WithinRel(-load_charge_fc, 0.01));
    }
  }
}

TEST_CASE("ngspice INVx8 charges on the 5 ps edge balance the load", "[ngspice]") {
  const double load_charge_fc = 5.76 * 0.7;
  for (bool a_rises : {true, false}) {
    CAPTURE(a_rises);
    ArcPoint point = invx8_point();
    point.input_rises = a_rises;
    point.edge = predriver_5ps();
    point.load_ff = 5.76;
    point.window_start_ps = 0;
    point.window_end_ps = 200;
    ArcResult result = run_arc(kit_setup(a_rises ? "charge_5ps_fall" : "charge_5ps_rise"), point);
    double taken_by_load = result.vdd_charge_fc + result.input_charge_fc - result.vss_charge_fc;
    CHECK_THAT(taken_by_load, WithinRel(a_rises ? -load_charge_fc : load_charge_fc, 0.01));
    CHECK(result.delay_ps > 0);
    CHECK(result.output_excursion == 0);
  }
}

TEST_CASE("ngspice window measures span the window and the run covers its end", "[ngspice]") {
  NgspiceSetup setup = kit_setup("window_deck");
  ArcPoint point = invx8_point();
  point.window_start_ps = 10;
  point.window_end_ps = 6000;
  run_without_ngspice(setup, point);
  std::string deck = read_file(fs::path(setup.run_folder) / "deck.sp");
  CHECK_THAT(deck, ContainsSubstring(".meas tran vdd_integral INTEG i(VVDD) FROM=30p TO=6020p\n"));
  CHECK_THAT(deck, ContainsSubstring(".meas tran vss_integral INTEG i(VVSS) FROM=30p TO=6020p\n"));
  CHECK_THAT(deck, ContainsSubstring(".meas tran input_integral INTEG i(VINPUT) FROM=30p TO=6020p\n"));
  CHECK_THAT(deck, ContainsSubstring(".meas tran delay TRIG"));
  CHECK(tran_line(setup) == ".tran 0.5p 6025p 0 0.5p");

  // a window that closes early ends the run there too
  point.window_end_ps = 200;
  run_without_ngspice(setup, point);
  CHECK(tran_line(setup) == ".tran 0.5p 225p 0 0.5p");

  point.output_still = true;
  run_without_ngspice(setup, point);
  deck = read_file(fs::path(setup.run_folder) / "deck.sp");
  CHECK_THAT(deck, ContainsSubstring(".meas tran output_high MAX v(output) FROM=30p TO=220p\n"));
  CHECK_THAT(deck, ContainsSubstring(".meas tran output_low MIN v(output) FROM=30p TO=220p\n"));
  CHECK_THAT(deck, !ContainsSubstring(".meas tran delay"));
  CHECK(tran_line(setup) == ".tran 0.5p 225p 0 0.5p");
}

// ngspice 45 stopped this deck with "timestep too small" at 5940 ps, half a step off the grid from its last
// input corner at 392.75 ps.
TEST_CASE("ngspice BUFx8 window run stops on the step grid of its last input corner and finishes", "[ngspice]") {
  NgspiceSetup setup = kit_setup("stop_on_grid");
  ArcPoint point;
  point.cell = "BUFx8_ASAP7_75t_L";
  point.ports = {"VSS", "VDD", "A", "Y"};
  point.input_pin = "A";
  point.output_pin = "Y";
  point.input_rises = true;
  point.edge = {{0, 0},        {21, 0.03},       {35, 0.1},        {47.25, 0.158744}, {61.25, 0.221271},
                {75.25, 0.279374}, {89.25, 0.333513}, {103.25, 0.3841}, {119, 0.437223},   {150.5, 0.533203},
                {168, 0.58153},    {185.5, 0.626864}, {224, 0.717883},  {266, 0.806555},   {315, 0.9},
                {348.25, 0.958983}, {372.75, 1}};
  point.load_ff = 34.56;
  point.window_start_ps = 0;
  point.window_end_ps = 5915;
  ArcResult result = run_arc(setup, point);
  CHECK(tran_line(setup) == ".tran 0.5p 5940.25p 0 0.5p");
  CHECK(result.output_rises);
  CHECK_THAT(result.delay_ps, WithinRel(67.8, 0.01));
}

TEST_CASE("ngspice deck without a window measures no charge", "[ngspice]") {
  NgspiceSetup setup = kit_setup("no_window_deck");
  run_without_ngspice(setup, invx8_point());
  std::string deck = read_file(fs::path(setup.run_folder) / "deck.sp");
  CHECK_THAT(deck, !ContainsSubstring("INTEG"));
  CHECK_THAT(deck, ContainsSubstring("* no charge window\n"));
}

TEST_CASE("ngspice charge window limits", "[ngspice]") {
  NgspiceSetup setup = kit_setup("window_limits");
  auto message_for = [&](double start, double end, bool still = false) {
    ArcPoint point = invx8_point();
    point.window_start_ps = start;
    point.window_end_ps = end;
    point.output_still = still;
    return run_without_ngspice(setup, point);
  };
  const std::string reached_run = "ngspice is not on PATH";

  CHECK_THAT(message_for(50, 10), ContainsSubstring("charge window ends at 10 ps, not after its start at 50 ps"));
  CHECK_THAT(message_for(10, 50), ContainsSubstring(reached_run));
  CHECK_THAT(message_for(50, 50), ContainsSubstring("not after its start"));
  CHECK_THAT(message_for(50, 50.001), ContainsSubstring(reached_run));
  CHECK_THAT(message_for(0, 0.001), ContainsSubstring(reached_run));
  CHECK_THAT(message_for(0, -1), ContainsSubstring("needs both a start and an end, got 0 to -1 ps"));
  CHECK_THAT(message_for(-1, 200), ContainsSubstring("needs both a start and an end"));
  CHECK_THAT(message_for(-0.5, 200), ContainsSubstring("window time -0.5 ps is not 0 or more"));
  CHECK_THAT(message_for(0, std::nan("")), ContainsSubstring("window time nan ps is not 0 or more"));

  std::string message = message_for(-1, -1, true);
  CHECK_THAT(message, ContainsSubstring("needs a charge window"));
  CHECK_THAT(message, ContainsSubstring((fs::absolute(setup.run_folder) / "deck.sp").string()));
}

// STILL OUTPUTS

TEST_CASE("ngspice AOI21x1 output stays low while B toggles with A1 and A2 high", "[ngspice]") {
  for (bool b_rises : {true, false}) {
    CAPTURE(b_rises);
    ArcResult result = run_arc(kit_setup(b_rises ? "aoi21_still_rise" : "aoi21_still_fall"), aoi21_still_point(b_rises));
    CHECK(result.output_excursion >= 0);
    CHECK(result.output_excursion < 0.1);
    CHECK(result.delay_ps == 0);
    CHECK(result.transition_ps == 0);
    CHECK((b_rises ? result.input_charge_fc > 0 : result.input_charge_fc < 0));
  }
}

TEST_CASE("ngspice still-output point on a switching arc reports a full swing", "[ngspice]") {
  ArcPoint point = invx8_point();
  point.window_start_ps = 0;
  point.window_end_ps = 400;
  point.output_still = true;
  ArcResult result = run_arc(kit_setup("invx8_still"), point);
  CHECK_THAT(result.output_excursion, WithinAbs(1.0, 0.1));
  CHECK(result.vss_charge_fc > 46.08 * 0.7);
}

TEST_CASE("ngspice window charges are read with the source current senses", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_charges");
  ArcPoint point = invx8_point();
  point.window_start_ps = 0;
  point.window_end_ps = 200;
  PathGuard guard(fake_ngspice("charges", "echo 'output_start = 0.7'\necho 'delay = 2e-11'\necho 'transition = -3e-11'\necho 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'\n"
                                          "echo 'vdd_integral = -6e-15 from= 2e-11 to= 2.2e-10'\n"
                                          "echo 'vss_integral = 2e-15 from= 2e-11 to= 2.2e-10'\n"
                                          "echo 'input_integral = -3e-15 from= 2e-11 to= 2.2e-10'")
                      .string());
  ArcResult result = run_arc(setup, point);
  CHECK_THAT(result.vdd_charge_fc, WithinRel(6.0, 1e-12));
  CHECK_THAT(result.vss_charge_fc, WithinRel(2.0, 1e-12));
  CHECK_THAT(result.input_charge_fc, WithinRel(3.0, 1e-12));
  CHECK(result.output_excursion == 0);
}

TEST_CASE("ngspice still output takes the larger excursion from its starting rail", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_still");
  ArcPoint point = aoi21_still_point(true);
  const std::string charges = "echo 'vdd_integral = 0'\necho 'vss_integral = 0'\necho 'input_integral = 0'\n";
  int count = 0;
  auto excursion = [&](double start, double high, double low) {
    PathGuard guard(fake_ngspice("still_" + std::to_string(++count),
                                 charges + "echo 'output_start = " + std::to_string(start) + "'\n" +
                                     "echo 'output_high = " + std::to_string(high) + " at= 1e-11'\n" +
                                     "echo 'output_low = " + std::to_string(low) + " at= 1e-11'")
                        .string());
    ArcResult result = run_arc(setup, point);
    CHECK(result.delay_ps == 0);
    CHECK(result.transition_ps == 0);
    return result.output_excursion;
  };
  auto message = [&](double start) {
    return ngspice_error_of([&] { excursion(start, start, start); });
  };

  CHECK_THAT(excursion(0, 0.2, -0.01), WithinRel(0.2 / 0.7, 1e-6));
  CHECK_THAT(excursion(0, 0.01, -0.3), WithinRel(0.3 / 0.7, 1e-6));
  CHECK_THAT(excursion(0.7, 0.75, 0.5), WithinRel(0.2 / 0.7, 1e-6));
  CHECK_THAT(excursion(0.7, 0.95, 0.65), WithinRel(0.25 / 0.7, 1e-6));
  CHECK_THAT(excursion(0.0699, 0.0699, 0), WithinRel(0.0699 / 0.7, 1e-6));
  CHECK_THAT(excursion(0.6301, 0.7, 0.6301), WithinRel(0.0699 / 0.7, 1e-6));
  CHECK_THAT(message(0.0701), ContainsSubstring("output started at 0.0701 V, between the rails"));
  CHECK_THAT(message(0.6299), ContainsSubstring("output started at 0.6299 V, between the rails"));
}

TEST_CASE("ngspice still output with a garbled or missing extreme fails naming the deck", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_still_bad");
  std::string deck = (fs::absolute(setup.run_folder) / "deck.sp").string();
  const std::string charges = "echo 'vdd_integral = 0'\necho 'vss_integral = 0'\necho 'input_integral = 0'\n";
  auto failure = [&](const std::string& name, const std::string& body) {
    PathGuard guard(fake_ngspice(name, body).string());
    return ngspice_error_of([&] { run_arc(setup, aoi21_still_point(true)); });
  };

  std::string message = failure("garbled_high", charges + "echo 'output_start = 0'\necho 'output_high = 0.0x2'\n"
                                                          "echo 'output_low = 0'");
  CHECK_THAT(message, ContainsSubstring("measure output_high gave '0.0x2', not a number"));
  CHECK_THAT(message, ContainsSubstring(deck));

  message = failure("missing_low", charges + "echo 'output_start = 0'\necho 'output_high = 0.02'");
  CHECK_THAT(message, ContainsSubstring("did not report measure output_low"));
  CHECK_THAT(message, ContainsSubstring(deck));

  message = failure("missing_charge", "echo 'vdd_integral = 0'\necho 'input_integral = 0'\necho 'output_start = 0'\n"
                                      "echo 'output_high = 0.02'\necho 'output_low = 0'");
  CHECK_THAT(message, ContainsSubstring("did not report measure vss_integral"));
}

// LEAKAGE

TEST_CASE("ngspice INVx8 leakage in both input states", "[ngspice]") {
  LeakageResult low = run_leakage(kit_setup("leakage_a0"), invx8_leakage(false));
  LeakageResult high = run_leakage(kit_setup("leakage_a1"), invx8_leakage(true));

  for (const LeakageResult& result : {low, high}) {
    CHECK(result.vdd_current > 0);
    CHECK(result.vss_current > 0);
    CHECK_THAT(result.vdd_current, WithinRel(result.vss_current, 0.01));
    CHECK(fs::is_regular_file(result.deck));
    CHECK(result.cpu_seconds > 0);
  }
  // This ordering is what this machine's run showed for the kit's INVx8, not a law of the cell.
  CHECK(high.vdd_current > low.vdd_current);
}

TEST_CASE("ngspice leakage deck holds every input and leaves the outputs open", "[ngspice]") {
  NgspiceSetup setup = kit_setup("leakage_deck");
  leakage_without_ngspice(setup, invx8_leakage(true));
  std::string deck = read_file(fs::path(setup.run_folder) / "deck.sp");
  CHECK(deck.rfind("refin leakage check INVx8_ASAP7_75t_L A=1\n", 0) == 0);
  CHECK_THAT(deck, ContainsSubstring("VVSS vss 0 0\n"));
  CHECK_THAT(deck, ContainsSubstring("VVDD vdd 0 0.7\n"));
  CHECK_THAT(deck, ContainsSubstring("VIN_A in_A 0 0.7\n"));
  CHECK_THAT(deck, ContainsSubstring("XCELL vss vdd in_A open_Y INVx8_ASAP7_75t_L\n"));
  CHECK_THAT(deck, ContainsSubstring("\n.op\n"));
  CHECK_THAT(deck, !ContainsSubstring("{{"));
}

TEST_CASE("ngspice leakage with an input left out fails on the floating port", "[ngspice]") {
  NgspiceSetup setup = kit_setup("leakage_floating");
  LeakagePoint point = invx8_leakage(false);
  point.inputs.clear();
  std::string message = ngspice_error_of([&] { run_leakage(setup, point); });
  CHECK_THAT(message, ContainsSubstring("open port A settled at"));
  CHECK_THAT(message, ContainsSubstring("between the rails"));
  CHECK_THAT(message, ContainsSubstring((fs::absolute(setup.run_folder) / "deck.sp").string()));
}

TEST_CASE("ngspice leakage point limits are checked before any run", "[ngspice]") {
  NgspiceSetup setup = kit_setup("leakage_limits");
  auto message_for = [&](const std::function<void(NgspiceSetup&, LeakagePoint&)>& change) {
    NgspiceSetup changed = setup;
    LeakagePoint point = invx8_leakage(false);
    change(changed, point);
    return leakage_without_ngspice(changed, point);
  };
  CHECK_THAT(message_for([](NgspiceSetup&, LeakagePoint& p) { p.inputs["B"] = true; }),
             ContainsSubstring("input 'B' is not a signal port"));
  CHECK_THAT(message_for([](NgspiceSetup&, LeakagePoint& p) { p.inputs["VDD"] = true; }),
             ContainsSubstring("input 'VDD' is not a signal port"));
  CHECK_THAT(message_for([](NgspiceSetup&, LeakagePoint& p) { p.inputs["a"] = true; }),
             ContainsSubstring("input A is given more than once"));
  CHECK_THAT(message_for([](NgspiceSetup&, LeakagePoint& p) { p.ports = {"VDD", "A", "Y"}; }),
             ContainsSubstring("ports must include VDD and VSS"));
  CHECK_THAT(message_for([](NgspiceSetup&, LeakagePoint& p) { p.cell.clear(); }), ContainsSubstring("no cell name"));
  CHECK_THAT(message_for([](NgspiceSetup& s, LeakagePoint&) { s.vdd = -0.7; }), ContainsSubstring("vdd must be positive"));
  CHECK_THAT(message_for([](NgspiceSetup& s, LeakagePoint&) { s.model_card += ".missing"; }),
             ContainsSubstring("7nm_TT.pm.missing' does not exist"));
  CHECK_THAT(message_for([](NgspiceSetup& s, LeakagePoint&) { s.template_folder += "/missing"; }),
             ContainsSubstring("cannot read deck template"));
  CHECK_THAT(message_for([](NgspiceSetup&, LeakagePoint& p) { p.ports = {"VSS", "VDD", "Y", "A"}; }),
             ContainsSubstring("has ports (VSS VDD A Y)"));
  CHECK_THAT(message_for([](NgspiceSetup&, LeakagePoint&) {}), ContainsSubstring("ngspice is not on PATH"));
}

TEST_CASE("ngspice leakage is read with the source current senses", "[ngspice]") {
  NgspiceSetup setup = kit_setup("fake_leakage");
  std::string deck = (fs::absolute(setup.run_folder) / "deck.sp").string();
  auto run_with = [&](const std::string& name, const std::string& body) {
    PathGuard guard(fake_ngspice(name, body).string());
    return run_leakage(setup, invx8_leakage(false));
  };
  auto failure = [&](const std::string& name, const std::string& body) {
    return ngspice_error_of([&] { run_with(name, body); });
  };

  LeakageResult result = run_with("leak_good", "echo '\topen_y   6.999988e-01'\necho '\tvvss#branch   3.3e-09'\n"
                                                "echo '\tvvdd#branch   -3.4e-09'");
  CHECK_THAT(result.vdd_current, WithinRel(3.4e-9, 1e-12));
  CHECK_THAT(result.vss_current, WithinRel(3.3e-9, 1e-12));
  CHECK(result.deck == deck);

  std::string message = failure("leak_garbled", "echo 'open_y 0.7'\necho 'vvss#branch 3.3e-09'\necho 'vvdd#branch -3.4e-9x'");
  CHECK_THAT(message, ContainsSubstring("vvdd#branch gave '-3.4e-9x', not a number"));
  CHECK_THAT(message, ContainsSubstring(deck));

  message = failure("leak_missing", "echo 'open_y 0.7'\necho 'vvdd#branch -3.4e-09'");
  CHECK_THAT(message, ContainsSubstring("did not report vvss#branch"));
  CHECK_THAT(message, ContainsSubstring(deck));

  message = failure("leak_no_output", "echo 'vvss#branch 3.3e-09'\necho 'vvdd#branch -3.4e-09'");
  CHECK_THAT(message, ContainsSubstring("did not report open_y"));

  CHECK(run_with("leak_low_edge", "echo 'open_y 0.0699'\necho 'vvss#branch 1e-9'\necho 'vvdd#branch -1e-9'").deck == deck);
  CHECK(run_with("leak_high_edge", "echo 'open_y 0.6301'\necho 'vvss#branch 1e-9'\necho 'vvdd#branch -1e-9'").deck == deck);
  CHECK_THAT(failure("leak_low_past", "echo 'open_y 0.0701'\necho 'vvss#branch 1e-9'\necho 'vvdd#branch -1e-9'"),
             ContainsSubstring("open port Y settled at 0.0701 V"));
  CHECK_THAT(failure("leak_high_past", "echo 'open_y 0.6299'\necho 'vvss#branch 1e-9'\necho 'vvdd#branch -1e-9'"),
             ContainsSubstring("open port Y settled at 0.6299 V"));

  message = failure("leak_error", "echo 'open_y 0.7'\necho 'vvss#branch 1e-9'\necho 'vvdd#branch -1e-9'\n"
                                  "echo 'Error: singular matrix'");
  CHECK_THAT(message, ContainsSubstring("Error: singular matrix"));
  CHECK_THAT(message, ContainsSubstring(deck));
}

// CORNER OVERRIDES

namespace {

std::vector<std::string> lines_in(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

// Each card's value of one parameter, as written; cards without it are left out.
std::map<std::string, std::string> card_values(const std::string& card_text, const std::string& parameter) {
  std::map<std::string, std::string> values;
  std::regex head(R"(^\.model\s+(\S+))", std::regex::icase);
  std::regex assignment("(^|[\\s(+])" + parameter + R"(\s*=\s*([^\s)]+))", std::regex::icase);
  std::string card;
  for (const std::string& line : lines_in(card_text)) {
    std::smatch match;
    if (std::regex_search(line, match, head)) card = match[1];
    if (line.empty() || line[0] == '*' || card.empty()) continue;
    if (std::regex_search(line, match, assignment)) values[card] = match[2];
  }
  return values;
}

std::vector<std::string> device_lines(const std::string& cell_text) {
  std::vector<std::string> devices;
  for (const std::string& line : lines_in(cell_text))
    if (!line.empty() && (line[0] == 'N' || line[0] == 'n')) devices.push_back(line);
  return devices;
}

std::string written(const NgspiceSetup& setup, const std::string& file) {
  return read_file(fs::path(setup.run_folder) / file);
}

NgspiceSetup small_card_setup(const std::string& run_name, const std::string& card = "small_cards.pm") {
  NgspiceSetup setup = kit_setup(run_name);
  setup.model_card = source_file("tests/cases/ngspice/" + card);
  return setup;
}

}  // namespace

TEST_CASE("ngspice nmos phig override sets every nmos kit card and leaves the pmos cards", "[ngspice]") {
  NgspiceSetup setup = kit_setup("override_phig");
  setup.overrides.nmos_model = {{"phig", 4.31}};
  run_without_ngspice(setup, invx8_point());

  std::string card = written(setup, "model_card.pm");
  std::map<std::string, std::string> expected{
      {"nmos_lvt", "4.31"},    {"nmos_rvt", "4.31"},    {"nmos_slvt", "4.31"},    {"nmos_sram", "4.31"},
      {"pmos_lvt", "4.8681"},  {"pmos_rvt", "4.8108"},  {"pmos_slvt", "4.9278"},  {"pmos_sram", "4.78"}};
  CHECK(card_values(card, "phig") == expected);

  std::string deck = written(setup, "deck.sp");
  CHECK_THAT(deck, ContainsSubstring(".include \"model_card.pm\"\n"));
  CHECK_THAT(deck, !ContainsSubstring(setup.model_card));

  // Only the four nmos phig lines differ from the kit card, past the copy's own comment lines.
  std::vector<std::string> kit = lines_in(read_file(setup.model_card));
  std::vector<std::string> copy = lines_in(card);
  REQUIRE(copy.size() == kit.size() + 2);
  CHECK(copy[0] == "* " + fs::absolute(setup.model_card).string() + " with these parameters set by the ngspice check:");
  CHECK(copy[1] == "* nmos phig = 4.31");
  int changed = 0;
  for (std::size_t i = 0; i < kit.size(); ++i) {
    if (copy[i + 2] == kit[i]) continue;
    ++changed;
    CHECK_THAT(copy[i + 2], ContainsSubstring("phig    = 4.31 "));
  }
  CHECK(changed == 4);
}

TEST_CASE("ngspice model overrides reach cards in any layout and are added where a card lacks them", "[ngspice]") {
  NgspiceSetup setup = small_card_setup("override_small");
  setup.overrides.nmos_model = {{"PHIG", 4.31}};
  setup.overrides.all_models = {{"hfin", 3.3e-08}};
  setup.overrides.pmos_model = {{"eot", 1.1e-09}};
  run_without_ngspice(setup, invx8_point());
  std::string card = written(setup, "model_card.pm");

  CHECK(card_values(card, "phig") ==
        std::map<std::string, std::string>{{"nmos_a", "4.31"}, {"nmos_b", "4.31"}, {"nmos_c", "4.31"}, {"pmos_a", "4.8681"}});
  CHECK(card_values(card, "hfin") ==
        std::map<std::string, std::string>{{"nmos_a", "3.3e-08"}, {"nmos_b", "3.3e-08"}, {"nmos_c", "3.3e-08"},
                                           {"pmos_a", "3.3e-08"}});
  CHECK(card_values(card, "eot") == std::map<std::string, std::string>{{"pmos_a", "1.1e-09"}});
  CHECK_THAT(card, ContainsSubstring("(TYPE=1 PHIG=4.31\n+ HFIN=3.3e-08 $ fin height\n"));
  CHECK_THAT(card, ContainsSubstring(".model nmos_c bsimcmg_va type = 1\n+hfin = 3.3e-08\n+phig = 4.31\n"));
  CHECK_THAT(card, ContainsSubstring("+phig    = 4.8681          hfin    = 3.3e-08        eot     = 1.1e-09\n"));
}

TEST_CASE("ngspice override values are written to read back exactly", "[ngspice]") {
  NgspiceSetup setup = small_card_setup("override_digits");
  // One step past 4.31 and 18 nm: both need all seventeen digits.
  const double phig = std::nextafter(4.31, 5.0);
  const double length = std::nextafter(1.8e-8, 1.0);
  setup.overrides.nmos_model = {{"phig", phig}};
  setup.overrides.instance = {{"l", length}};
  run_without_ngspice(setup, invx8_point());

  std::string value = card_values(written(setup, "model_card.pm"), "phig").at("nmos_a");
  CHECK(std::strtod(value.c_str(), nullptr) == phig);
  std::smatch match;
  std::string device = device_lines(written(setup, "cell.sp")).at(0);
  REQUIRE(std::regex_search(device, match, std::regex(R"( L=(\S+))")));
  CHECK(std::strtod(match[1].str().c_str(), nullptr) == length);
}

TEST_CASE("ngspice instance l override replaces the length on every device line", "[ngspice]") {
  NgspiceSetup setup = kit_setup("override_l");
  setup.overrides.instance = {{"l", 1.8e-8}};
  run_without_ngspice(setup, invx8_point());
  std::string cell = written(setup, "cell.sp");
  std::vector<std::string> devices = device_lines(cell);

  CHECK(devices.size() == 16);
  for (const std::string& device : devices) {
    CAPTURE(device);
    CHECK_THAT(device, ContainsSubstring(" L=1.8e-08 "));
    CHECK_THAT(device, !ContainsSubstring("TFIN"));
  }
  CHECK_THAT(cell, !ContainsSubstring("L=2e-08"));
  CHECK_THAT(cell, ContainsSubstring("NM0 N_M0_d N_M0_g VSS VSS nmos_lvt L=1.8e-08 nfin=3 $X=0.071 $Y=0.027\n"));

  // An instance override alone leaves the kit card in the deck.
  CHECK_THAT(written(setup, "deck.sp"), ContainsSubstring(".include \"" + fs::absolute(setup.model_card).string() + "\"\n"));
  CHECK_FALSE(fs::exists(fs::path(setup.run_folder) / "model_card.pm"));
}

TEST_CASE("ngspice instance tfin override is added to every device line before its comment", "[ngspice]") {
  NgspiceSetup setup = kit_setup("override_tfin");
  setup.overrides.instance = {{"TFIN", 6e-9}};
  run_without_ngspice(setup, invx8_point());
  std::vector<std::string> devices = device_lines(written(setup, "cell.sp"));
  CHECK(devices.size() == 16);
  for (const std::string& device : devices) {
    CAPTURE(device);
    CHECK_THAT(device, ContainsSubstring(" L=2e-08 nfin=3 TFIN=6e-09 $X="));
  }

  NgspiceSetup continued = kit_setup("override_tfin_continued");
  continued.kit_netlist = source_file("tests/cases/ngspice/continued_device.sp");
  continued.overrides.instance = {{"tfin", 6e-9}, {"L", 1.9e-8}};
  ArcPoint point = invx8_point();
  point.cell = "TINV";
  run_without_ngspice(continued, point);
  std::string cell = written(continued, "cell.sp");
  CHECK_THAT(cell, ContainsSubstring("NM0 Y N_g VSS VSS nmos_lvt L=1.9e-08 nfin=3 TFIN=6e-09 $X=0.071 $Y=0.027\n"));
  CHECK_THAT(cell, ContainsSubstring("Nm1 Y N_g VDD VDD pmos_lvt L=1.9e-08 nfin=3 TFIN=6e-09 $X=0.071 $Y=0.162 $W=1\n"));
}

TEST_CASE("ngspice empty overrides include the kit card and clear an earlier copy", "[ngspice]") {
  NgspiceSetup setup = kit_setup("override_none");
  setup.overrides.all_models = {{"hfin", 3.3e-08}};
  run_without_ngspice(setup, invx8_point());
  REQUIRE(fs::exists(fs::path(setup.run_folder) / "model_card.pm"));

  setup.overrides = {};
  run_without_ngspice(setup, invx8_point());
  CHECK_THAT(written(setup, "deck.sp"), ContainsSubstring(".include \"" + fs::absolute(setup.model_card).string() + "\"\n"));
  CHECK_FALSE(fs::exists(fs::path(setup.run_folder) / "model_card.pm"));
  CHECK_THAT(written(setup, "cell.sp"),
             ContainsSubstring("NM0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=3 $X=0.071 $Y=0.027\n"));
}

TEST_CASE("ngspice leakage decks carry the overrides too", "[ngspice]") {
  NgspiceSetup setup = kit_setup("override_leakage");
  setup.overrides.pmos_model = {{"phig", 4.87}};
  setup.overrides.instance = {{"l", 1.8e-8}};
  leakage_without_ngspice(setup, invx8_leakage(true));
  CHECK_THAT(written(setup, "deck.sp"),
             ContainsSubstring(".include \"model_card.pm\"\n"));
  CHECK(card_values(written(setup, "model_card.pm"), "phig").at("pmos_lvt") == "4.87");
  CHECK(card_values(written(setup, "model_card.pm"), "phig").at("nmos_lvt") == "4.307");
  CHECK_THAT(written(setup, "cell.sp"), !ContainsSubstring("L=2e-08"));
}

TEST_CASE("ngspice override names and values are checked before any run", "[ngspice]") {
  NgspiceSetup setup = kit_setup("override_limits");
  auto message_for = [&](const std::function<void(NgspiceSetup::Overrides&)>& change) {
    NgspiceSetup changed = setup;
    change(changed.overrides);
    return run_without_ngspice(changed, invx8_point());
  };
  const std::string reached_run = "ngspice is not on PATH";

  CHECK_THAT(message_for([](auto& o) { o.instance = {{"nfin", 2}}; }),
             ContainsSubstring("instance override 'nfin' is not one of l, tfin"));
  CHECK_THAT(message_for([](auto& o) { o.instance = {{"phig", 4.31}}; }),
             ContainsSubstring("instance override 'phig' is not one of l, tfin"));
  CHECK_THAT(message_for([](auto& o) { o.instance = {{"l", 0}}; }),
             ContainsSubstring("instance override l must be positive, got 0"));
  CHECK_THAT(message_for([](auto& o) { o.instance = {{"tfin", -6e-9}}; }),
             ContainsSubstring("instance override tfin must be positive"));
  CHECK_THAT(message_for([](auto& o) { o.instance = {{"l", 1e-300}}; }), ContainsSubstring(reached_run));
  CHECK_THAT(message_for([](auto& o) { o.instance = {{"l", std::nan("")}}; }),
             ContainsSubstring("instance override l is nan, not a finite number"));
  CHECK_THAT(message_for([](auto& o) { o.instance = {{"L", 1.8e-8}, {"l", 1.9e-8}}; }),
             ContainsSubstring("instance override l is given more than once"));
  CHECK_THAT(message_for([](auto& o) { o.nmos_model = {{"phig", INFINITY}}; }),
             ContainsSubstring("nmos model override phig is inf, not a finite number"));
  CHECK_THAT(message_for([](auto& o) { o.pmos_model = {{"ph ig", 4.8}}; }),
             ContainsSubstring("pmos model override 'ph ig' is not a parameter name"));
  CHECK_THAT(message_for([](auto& o) { o.all_models = {{"", 1}}; }),
             ContainsSubstring("all model override '' is not a parameter name"));
  CHECK_THAT(message_for([](auto& o) { o.nmos_model = {{"TYPE", -1}}; }),
             ContainsSubstring("would change a card's polarity"));
  CHECK_THAT(message_for([](auto& o) {
               o.all_models = {{"phig", 4.5}};
               o.pmos_model = {{"PHIG", 4.8}};
             }),
             ContainsSubstring("model override phig is given both for all models and for pmos models"));
  CHECK_THAT(message_for([](auto& o) {
               o.nmos_model = {{"phig", 4.31}};
               o.pmos_model = {{"phig", 4.87}};
             }),
             ContainsSubstring(reached_run));
  CHECK_THAT(message_for([](auto& o) { o.nmos_model = {{"phig", -4.31}}; }), ContainsSubstring(reached_run));
}

TEST_CASE("ngspice model overrides no card can take fail naming the card", "[ngspice]") {
  NgspiceSetup setup = small_card_setup("override_unknown");
  auto message_for = [&](const std::function<void(NgspiceSetup&)>& change) {
    NgspiceSetup changed = setup;
    change(changed);
    return run_without_ngspice(changed, invx8_point());
  };
  const std::string card = setup.model_card;

  std::string message = message_for([](NgspiceSetup& s) { s.overrides.all_models = {{"zeta", 1}}; });
  CHECK_THAT(message, ContainsSubstring("model override zeta is on no model card in " + card));
  CHECK_THAT(message, ContainsSubstring("not among the BSIM-CMG parameters the check may add (hfin, l, phig, tfin)"));

  // eot is on the pmos card only.
  CHECK_THAT(message_for([](NgspiceSetup& s) { s.overrides.nmos_model = {{"eot", 1.1e-9}}; }),
             ContainsSubstring("model override eot is on no nmos model card (type = 1) in " + card));
  CHECK_THAT(message_for([](NgspiceSetup& s) { s.overrides.pmos_model = {{"eot", 1.1e-9}}; }),
             ContainsSubstring("ngspice is not on PATH"));
  CHECK_THAT(message_for([](NgspiceSetup& s) { s.overrides.all_models = {{"EOT", 1.1e-9}}; }),
             ContainsSubstring("ngspice is not on PATH"));

  CHECK_THAT(message_for([](NgspiceSetup& s) {
               s.model_card = source_file("tests/cases/ngspice/nmos_only.pm");
               s.overrides.pmos_model = {{"phig", 4.87}};
             }),
             ContainsSubstring("nmos_only.pm has no pmos model card (type = -1) to take override phig"));
}

TEST_CASE("ngspice garbled model cards fail with the file named", "[ngspice]") {
  auto message_for = [&](const std::string& file) {
    NgspiceSetup setup = small_card_setup("override_garbled", file);
    setup.overrides.nmos_model = {{"phig", 4.31}};
    return run_without_ngspice(setup, invx8_point());
  };
  CHECK_THAT(message_for("untyped_card.pm"), ContainsSubstring("untyped_card.pm: model card pmos_a has no type"));
  CHECK_THAT(message_for("odd_type_card.pm"),
             ContainsSubstring("odd_type_card.pm: model card nmos_a has type 2, neither 1 nor -1"));
  CHECK_THAT(message_for("garbled_card.pm"),
             ContainsSubstring("garbled_card.pm:4: expected 'name = value' at 'phig    4.307"));
  CHECK_THAT(message_for("stray_card_continuation.pm"),
             ContainsSubstring("stray_card_continuation.pm:1: continuation line with nothing to continue"));
  CHECK_THAT(message_for("no_cards.pm"), ContainsSubstring("no_cards.pm: no .model card"));
}

TEST_CASE("ngspice device lines with blanks beside '=' fail when an instance override is set", "[ngspice]") {
  fs::path netlist = scratch("spaced_equals") / "spaced.sp";
  std::ofstream(netlist) << ".subckt TINV VSS VDD A Y\nM0 Y A VSS VSS nmos_lvt L= 2e-08 nfin=3\n.ends\n";
  NgspiceSetup setup = kit_setup("override_spaced");
  setup.kit_netlist = netlist.string();
  ArcPoint point = invx8_point();
  point.cell = "TINV";

  CHECK_THAT(run_without_ngspice(setup, point), ContainsSubstring("ngspice is not on PATH"));
  setup.overrides.instance = {{"l", 1.8e-8}};
  std::string message = run_without_ngspice(setup, point);
  CHECK_THAT(message, ContainsSubstring("spaced.sp: device line 'M0 Y A VSS VSS nmos_lvt L= 2e-08 nfin=3'"));
  CHECK_THAT(message, ContainsSubstring("instance parameters cannot be set"));
}

namespace {

struct InverterDelays {
  double fall_ps = 0;  // input rising
  double rise_ps = 0;  // input falling
};

InverterDelays invx8_delays(const std::string& run_name, const NgspiceSetup::Overrides& overrides) {
  InverterDelays delays;
  for (bool a_rises : {true, false}) {
    NgspiceSetup setup = kit_setup(run_name + (a_rises ? "_fall" : "_rise"));
    setup.overrides = overrides;
    ArcPoint point = invx8_point();
    point.input_rises = a_rises;
    ArcResult result = run_arc(setup, point);
    CHECK(result.output_rises == !a_rises);
    (a_rises ? delays.fall_ps : delays.rise_ps) = result.delay_ps;
  }
  return delays;
}

}  // namespace

// This machine's run when the test was written, in ps: kit fall 39.11 and rise 45.47; nmos phig 4.310 fall 39.57
// (+1.2 %) and rise 45.44 (-0.08 %); 18 nm gate fall 38.17 and rise 43.80. The checks hold the directions only.
TEST_CASE("ngspice INVx8 delays follow the nmos phig and the gate length", "[ngspice]") {
  InverterDelays kit = invx8_delays("delay_kit", {});
  NgspiceSetup::Overrides raised_phig;
  raised_phig.nmos_model = {{"phig", 4.310}};
  InverterDelays phig = invx8_delays("delay_phig", raised_phig);
  NgspiceSetup::Overrides short_gate;
  short_gate.instance = {{"l", 1.8e-8}};
  InverterDelays gate = invx8_delays("delay_lg18", short_gate);
  CAPTURE(kit.fall_ps, kit.rise_ps, phig.fall_ps, phig.rise_ps, gate.fall_ps, gate.rise_ps);

  // Nmos pulls the output down
  CHECK(phig.fall_ps > kit.fall_ps);
  CHECK(phig.rise_ps < kit.rise_ps);
  CHECK(std::fabs(phig.rise_ps - kit.rise_ps) < std::fabs(phig.fall_ps - kit.fall_ps));

  // Shorter gate
  CHECK(gate.fall_ps < kit.fall_ps);
  CHECK(gate.rise_ps < kit.rise_ps);
}

TEST_CASE("ngspice model override the compiled model ignores fails naming the deck", "[ngspice]") {
  const std::string ignored = "echo 'unrecognized parameter (version) - ignored'\n"
                              "echo 'unrecognized parameter (coremod) - ignored'\n";
  const std::string good = "echo 'output_start = 0.7'\necho 'delay = 2e-11'\necho 'transition = -3e-11'\necho 'output_lower_time = 1.2e-10'\necho 'output_upper_time = 7.2e-11'\n";
  NgspiceSetup setup = kit_setup("override_ignored");
  std::string deck = (fs::absolute(setup.run_folder) / "deck.sp").string();
  auto message_for = [&](const std::string& name, const std::map<std::string, double>& models) {
    NgspiceSetup changed = setup;
    changed.overrides.all_models = models;
    PathGuard guard(fake_ngspice(name, ignored + good).string());
    return ngspice_error_of([&] { run_arc(changed, invx8_point()); });
  };

  std::string message = message_for("ignored_coremod", {{"COREMOD", 1}});
  CHECK_THAT(message, ContainsSubstring("ngspice ignored model override COREMOD"));
  CHECK_THAT(message, ContainsSubstring(deck));
  CHECK(message_for("taken_phig", {{"phig", 4.31}}) == "no error");
  CHECK(message_for("taken_none", {}) == "no error");
}

TEST_CASE("ngspice INVx8 run with a card parameter the compiled model lacks fails", "[ngspice]") {
  NgspiceSetup setup = kit_setup("override_ignored_kit");
  setup.overrides.nmos_model = {{"version", 107}};
  CHECK_THAT(ngspice_error_of([&] { run_arc(setup, invx8_point()); }), ContainsSubstring("ngspice ignored model override version"));
}

TEST_CASE("ngspice cell netlist raises resistors below 0.05 ohm and keeps the rest", "[ngspice]") {
  NgspiceSetup setup = kit_setup("raised_resistors");
  ArcPoint point = invx8_point();
  point.cell = "AOI21x1_ASAP7_75t_L";
  point.ports = {"VSS", "VDD", "B", "A1", "A2", "Y"};
  point.input_pin = "B";
  point.side_inputs = {{"A1", false}, {"A2", false}};
  run_without_ngspice(setup, point);
  std::string netlist = read_file(fs::path(setup.run_folder) / "cell.sp");
  std::istringstream lines(netlist);
  std::string line;
  int resistors = 0, raised = 0;
  while (std::getline(lines, line)) {
    if (line.empty() || (line[0] != 'r' && line[0] != 'R')) continue;
    std::istringstream tokens(line);
    std::string name, a, b, value;
    tokens >> name >> a >> b >> value;
    ++resistors;
    double ohms = refin::spice::parse_number(value);
    CHECK(ohms >= 0.05);
    if (ohms == 0.05) ++raised;
  }
  // AOI21x1 holds two 1e-5 ohm resistors on Y among others below 0.05 ohm
  CHECK(resistors > 50);
  CHECK(raised >= 2);
}

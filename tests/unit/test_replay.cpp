#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "check/replay.h"
#include "kit.h"
#include "scratch.h"

using namespace refin::check;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

ReplayRow row(const std::string& kind, const std::string& quantity, double liberty, double ngspice) {
  ReplayRow r;
  r.cell = "CELL";
  r.kind = kind;
  r.quantity = quantity;
  r.arc = "A-Y";
  r.edge = "rise";
  r.liberty = liberty;
  r.ngspice = ngspice;
  return r;
}

// A subfolder of one scratch folder a test run, removed when the run ends
fs::path scratch(const std::string& name) {
  static ScratchFolder root("replay");
  fs::path path = root.root / name;
  fs::remove_all(path);
  fs::create_directories(path);
  return path;
}

}  // namespace

TEST_CASE("bounds of each class are the specification's") {
  CHECK(bound_of("grid", "delay").percent == 2);
  CHECK(bound_of("grid", "delay").floor == 1);
  CHECK(bound_of("grid", "energy_vss").percent == 3);
  CHECK(bound_of("grid", "energy_vss").floor == 0.05);
  CHECK(bound_of("off-grid", "transition").floor == 2);
  CHECK(bound_of("off-grid", "energy_vdd").floor == 0.1);
  CHECK(bound_of("hidden", "hidden_energy").same_sign);
  CHECK_FALSE(bound_of("leakage", "leakage").gated);
  CHECK_THROWS(bound_of("grid", "nokit"));
}

TEST_CASE("the worst row of a class does not depend on row order") {
  // 100 ps against 101 ps is 0.5 of its 2 ps bound; 10 ps against 11.5 ps is 1.5 of 1 ps
  std::vector<ReplayRow> forward{row("grid", "delay", 101, 100), row("grid", "delay", 11.5, 10)};
  std::vector<ReplayRow> backward{forward[1], forward[0]};
  for (const auto* rows : {&forward, &backward}) {
    auto classes = classify(*rows);
    REQUIRE(classes.size() == 1);
    CHECK(classes[0].worst->liberty == 11.5);
    CHECK(classes[0].worst_ratio == Catch::Approx(1.5));
    CHECK_FALSE(classes[0].pass);
  }
}

TEST_CASE("a class passes at its bound and fails just past it") {
  // 2 % of 100 ps is the bound
  CHECK(classify({row("grid", "delay", 102, 100)})[0].pass);
  CHECK_FALSE(classify({row("grid", "delay", 102.01, 100)})[0].pass);
  // 0.05 fJ floor under 3 % of 1 fJ
  CHECK(classify({row("grid", "energy_vdd", 1.0499, 1.0)})[0].pass);
  CHECK_FALSE(classify({row("grid", "energy_vdd", 1.0501, 1.0)})[0].pass);
  // hidden energy of the wrong sign fails even inside the floor
  CHECK_FALSE(classify({row("hidden", "hidden_energy", -0.002, 0.002)})[0].pass);
  CHECK(classify({row("hidden", "hidden_energy", 0.0021, 0.002)})[0].pass);
  // leakage is a figure: far off and still no fail
  CHECK(classify({row("leakage", "leakage", 1000, 1)})[0].pass);
}

TEST_CASE("points file round trip and garbled files") {
  fs::path folder = scratch("points");
  std::vector<ReplayRow> rows{row("grid", "delay", 10.5, 10.25), row("hidden", "hidden_energy", 0.15, 0.16)};
  write_points((folder / "points.csv").string(), rows);
  auto read = read_points((folder / "points.csv").string());
  REQUIRE(read.size() == 2);
  CHECK(read[1].ngspice == 0.16);

  std::ofstream(folder / "short.csv") << "cell,kind,quantity,arc,edge,slew_ps,load_ff,liberty,ngspice,allowed\n"
                                      << "CELL,grid,delay,A-Y,rise,5,1\n";
  CHECK_THROWS_WITH(read_points((folder / "short.csv").string()), ContainsSubstring("short.csv:2") &&
                                                                      ContainsSubstring("7 fields"));
  std::ofstream(folder / "number.csv") << "cell,kind,quantity,arc,edge,slew_ps,load_ff,liberty,ngspice,allowed\n"
                                       << "CELL,grid,delay,A-Y,rise,5,1,10x,10,1\n";
  CHECK_THROWS_WITH(read_points((folder / "number.csv").string()), ContainsSubstring("bad number '10x'"));
  std::ofstream(folder / "header.csv") << "cell,kind\n";
  CHECK_THROWS_WITH(read_points((folder / "header.csv").string()), ContainsSubstring("header.csv:1"));
  CHECK_THROWS_WITH(read_points((folder / "missing.csv").string()), ContainsSubstring("cannot read"));
}

TEST_CASE("points file lines are counted as CSV fields, an empty last one too") {
  fs::path folder = scratch("fields");
  const std::string header = "cell,kind,quantity,arc,edge,slew_ps,load_ff,liberty,ngspice,allowed\n";
  auto read = [&](const std::string& name, const std::string& line) {
    std::ofstream(folder / name) << header << "CELL,grid,delay,A-Y,rise,5,1,10.5,10,1\n" << line;
    return read_points((folder / name).string());
  };

  CHECK(read("ten.csv", "CELL,grid,delay,A-Y,fall,5,1,10.5,10,1\n").size() == 2);
  CHECK(read("leakage.csv", "CELL,leakage,leakage,!A,,0,0,100,80,0\n").at(1).edge.empty());
  CHECK_THROWS_WITH(read("trailing.csv", "CELL,grid,delay,A-Y,fall,5,1,10.5,10,1,\n"),
                    ContainsSubstring("trailing.csv:3: 11 fields, not 10"));
  CHECK_THROWS_WITH(read("two_trailing.csv", "CELL,grid,delay,A-Y,fall,5,1,10.5,10,1,,\n"),
                    ContainsSubstring("two_trailing.csv:3: 12 fields, not 10"));
  CHECK_THROWS_WITH(read("nine.csv", "CELL,grid,delay,A-Y,fall,5,1,10.5,10\n"),
                    ContainsSubstring("nine.csv:3: 9 fields, not 10"));
  CHECK_THROWS_WITH(read("empty_last.csv", "CELL,grid,delay,A-Y,fall,5,1,10.5,10,\n"),
                    ContainsSubstring("empty_last.csv:3: bad number ''"));
  CHECK_THROWS_WITH(read("blank.csv", "\n"), ContainsSubstring("blank.csv:3: 1 fields, not 10"));
  CHECK_THROWS_WITH(read("quoted.csv", "\"CELL\",grid,delay,A-Y,fall,5,1,10.5,10,1\n"),
                    ContainsSubstring("quoted.csv:3: a quoted field"));
  CHECK_THROWS_WITH(read("spaced.csv", "CELL,grid,delay,A-Y,fall, 5,1,10.5,10,1\n"),
                    ContainsSubstring("spaced.csv:3: bad number ' 5'"));
  for (const std::string text : {"nan", "inf", "1e999", "5ps", "0x"}) {
    INFO(text);
    CHECK_THROWS_WITH(read("number.csv", "CELL,grid,delay,A-Y,fall,5,1," + text + ",10,1\n"),
                      ContainsSubstring("number.csv:3: bad number '" + text + "'"));
  }
  CHECK_THROWS_WITH(read("class.csv", "CELL,grid,nokit,A-Y,fall,5,1,10.5,10,1\n"),
                    ContainsSubstring("class.csv:3: no class grid nokit"));
}

TEST_CASE("a folder without corner.json is refused") {
  ReplayOptions options;
  options.folder = scratch("empty").string();
  CHECK_THROWS_WITH(run_replay(options), ContainsSubstring("no corner.json in"));
}

// ON A BUILT CORNER
TEST_CASE("replay fails naming the deck when ngspice errors or is missing", "[library]") {
  std::string library = kit_variable("REFIN_LIBRARY");

  SECTION("a deck that ngspice refuses") {
    fs::path templates = scratch("broken_templates");
    for (const auto& entry : fs::directory_iterator(project_path("templates/ngspice")))
      fs::copy(entry.path(), templates / entry.path().filename());
    std::ofstream(templates / "arc.sp", std::ios::app) << "\nthis line is no SPICE\n";
    ReplayOptions options{library, templates.string(), scratch("broken_out").string(), 2, 1};
    CHECK_THROWS_WITH(run_replay(options), ContainsSubstring("deck"));
  }
  SECTION("no ngspice on PATH") {
    std::string path = std::getenv("PATH");
    fs::path empty = scratch("empty_path");
    setenv("PATH", empty.c_str(), 1);
    ReplayOptions options{library, project_path("templates/ngspice"), scratch("path_out").string(), 2, 1};
    CHECK_THROWS_WITH(run_replay(options), ContainsSubstring("ngspice"));
    setenv("PATH", path.c_str(), 1);
  }
}

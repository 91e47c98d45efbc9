#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>

#include "kit.h"
#include "scratch.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

struct Run {
  int status = -1;
  std::string output;
};

// Runs refin with an environment prefix; output holds stdout and stderr.
Run refin(const std::string& environment, const std::string& arguments) {
  std::string command = "env " + environment + " " + refin_binary() + " " + arguments + " 2>&1";
  Run run;
  FILE* pipe = popen(command.c_str(), "r");
  REQUIRE(pipe);
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) run.output.append(buffer, count);
  int status = pclose(pipe);
  run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return run;
}

// A scratch kit folder of its own whose files link to the real kit, less what a case removes.
struct ScratchKit {
  ScratchFolder folder;
  fs::path root;
  explicit ScratchKit(const std::string& name) : folder("corner_" + name), root(folder.root) {
    fs::create_directories(root / "asap7/netlist");
    fs::create_directories(root / "asap7/models/ngspice");
    fs::create_directories(root / "asap7/models/osdi");
    fs::create_symlink(kit_netlist(), root / "asap7/netlist/asap7sc7p5t_28_L.sp");
    fs::create_symlink(kit_card(), root / "asap7/models/ngspice/7nm_TT.pm");
    fs::create_symlink(kit_osdi(), root / "asap7/models/osdi/bsimcmg.osdi");
  }
  std::string cells(const std::string& text) const {
    fs::path file = root / "cells.txt";
    std::ofstream(file) << text;
    return file.string();
  }
};

std::string environment_with(const std::string& pdk, const std::string& flow) {
  return "PDK_ROOT=" + pdk + " FLOW_HOME=" + flow;
}

}  // namespace

TEST_CASE("corner refuses missing kit files with the path") {
  ScratchKit kit("missing");
  std::string flow = kit_variable("FLOW_HOME");
  std::string cells = kit.cells("INVx8\n");
  std::string out = (kit.root / "out").string();

  SECTION("no OSDI model") {
    fs::remove(kit.root / "asap7/models/osdi/bsimcmg.osdi");
    Run run = refin(environment_with(kit.root.string(), flow), "corner --cells " + cells + " -o " + out);
    CHECK(run.status != 0);
    CHECK_THAT(run.output, ContainsSubstring("OSDI model not found") && ContainsSubstring("bsimcmg.osdi"));
  }
  SECTION("no netlist") {
    fs::remove(kit.root / "asap7/netlist/asap7sc7p5t_28_L.sp");
    Run run = refin(environment_with(kit.root.string(), flow), "corner --cells " + cells + " -o " + out);
    CHECK(run.status != 0);
    CHECK_THAT(run.output, ContainsSubstring("kit netlist not found"));
  }
  SECTION("no shipped Liberty folder") {
    Run run = refin(environment_with(kit.root.string(), kit.root.string()), "corner --cells " + cells + " -o " + out);
    CHECK(run.status != 0);
    CHECK_THAT(run.output, ContainsSubstring("shipped Liberty folder not found"));
  }
  SECTION("no shipped cell") {
    fs::create_directories(kit.root / "platforms/asap7/lib/NLDM");
    Run run = refin(environment_with(kit.root.string(), kit.root.string()), "corner --cells " + cells + " -o " + out);
    CHECK(run.status != 0);
    CHECK_THAT(run.output, ContainsSubstring("INVx8_ASAP7_75t_L left out") && ContainsSubstring("nothing written"));
    CHECK_FALSE(fs::exists(out));
  }
  SECTION("an unset variable") {
    Run run = refin("-u PDK_ROOT FLOW_HOME=" + flow, "corner --cells " + cells + " -o " + out);
    CHECK(run.status != 0);
    CHECK_THAT(run.output, ContainsSubstring("PDK_ROOT is not set"));
  }
}

TEST_CASE("corner refuses a garbled netlist line with its file and line") {
  ScratchKit kit("garbled");
  fs::path netlist = kit.root / "asap7/netlist/asap7sc7p5t_28_L.sp";
  fs::remove(netlist);
  std::ofstream(netlist) << "* scratch netlist\n.subckt INVx8_ASAP7_75t_L VSS VDD A Y\nr1 A Y 1k2x\n.ends\n";
  Run run = refin(environment_with(kit.root.string(), kit_variable("FLOW_HOME")),
                  "corner --cells " + kit.cells("INVx8\n") + " -o " + (kit.root / "out").string());
  CHECK(run.status != 0);
  CHECK_THAT(run.output, ContainsSubstring("asap7sc7p5t_28_L.sp:3"));
}

TEST_CASE("corner refuses unknown names and garbled cell lists") {
  ScratchKit kit("names");
  std::string environment = environment_with(kit.root.string(), kit_variable("FLOW_HOME"));
  std::string out = " -o " + (kit.root / "out").string();

  Run flavour = refin(environment, "corner --flavour nokit --cells " + kit.cells("INVx8\n") + out);
  CHECK(flavour.status != 0);
  CHECK_THAT(flavour.output, ContainsSubstring("unknown flavour 'nokit'"));

  Run process = refin(environment, "corner --process nokit --cells " + kit.cells("INVx8\n") + out);
  CHECK(process.status != 0);
  CHECK_THAT(process.output, ContainsSubstring("unknown process 'nokit'"));

  Run cell = refin(environment, "corner --cells " + kit.cells("INVx99\n") + out);
  CHECK(cell.status != 0);
  CHECK_THAT(cell.output, ContainsSubstring("unknown cell INVx99"));

  Run list = refin(environment, "corner --cells " + kit.cells("INVx8 BUFx2\n") + out);
  CHECK(list.status != 0);
  CHECK_THAT(list.output, ContainsSubstring("cells.txt:1: one cell name a line"));

  Run empty = refin(environment, "corner --cells " + kit.cells("# nothing\n") + out);
  CHECK(empty.status != 0);
  CHECK_THAT(empty.output, ContainsSubstring("names no cell"));
}

TEST_CASE("a failed cell is left out and the rest of the library is written") {
  ScratchKit kit("partial");

  // a shipped folder with the INVBUF group only, so NAND2x1 has no shipped cell
  fs::path nldm = kit.root / "platforms/asap7/lib/NLDM";
  fs::create_directories(nldm);
  for (const auto& entry : fs::directory_iterator(kit_nldm())) {
    std::string name = entry.path().filename().string();
    if (name.find("INVBUF_LVT_TT") != std::string::npos) fs::create_symlink(entry.path(), nldm / name);
  }
  fs::path out = kit.root / "out";
  Run run = refin(environment_with(kit.root.string(), kit.root.string()),
                  "corner --cells " + kit.cells("BUFx2\nNAND2x1\n") + " -o " + out.string() + " --jobs 2");
  CHECK(run.status == 2);
  CHECK_THAT(run.output, ContainsSubstring("NAND2x1_ASAP7_75t_L left out"));

  std::ifstream library(out / "refin_asap7_L_tt.lib");
  std::string text((std::istreambuf_iterator<char>(library)), std::istreambuf_iterator<char>());
  CHECK_THAT(text, ContainsSubstring("cell (BUFx2_ASAP7_75t_L)"));
  CHECK(text.find("NAND2x1") == std::string::npos);

  std::ifstream report(out / "report.md");
  std::string report_text((std::istreambuf_iterator<char>(report)), std::istreambuf_iterator<char>());
  CHECK_THAT(report_text, ContainsSubstring("## Left out") && ContainsSubstring("NAND2x1_ASAP7_75t_L"));
}

TEST_CASE("a missed NAND2x1 is replaced by the first passing stand-in") {
  ScratchKit kit("stand_in");

  // the SIMPLE group with NAND2x1 renamed, so that the shipped cell is not found
  fs::path nldm = kit.root / "platforms/asap7/lib/NLDM";
  fs::create_directories(nldm);
  std::string simple;
  for (const auto& entry : fs::directory_iterator(kit_nldm()))
    if (entry.path().filename().string().find("SIMPLE_LVT_TT") != std::string::npos) simple = entry.path().string();
  REQUIRE_FALSE(simple.empty());
  std::string copy = "zcat " + simple + " | sed 's/cell (NAND2x1_ASAP7_75t_L)/cell (NAND2x1_ASAP7_75t_L_renamed)/' > " +
                     (nldm / "asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib").string();
  REQUIRE(std::system(copy.c_str()) == 0);

  fs::path out = kit.root / "out";
  Run run = refin(environment_with(kit.root.string(), kit.root.string()),
                  "corner --cells " + kit.cells("NAND2x1\n") + " -o " + out.string() + " --jobs 2 --refine-rounds 0");
  CHECK(run.status == 2);
  CHECK_THAT(run.output, ContainsSubstring("NAND2x1_ASAP7_75t_L left out"));

  std::ifstream report(out / "report.md");
  std::string text((std::istreambuf_iterator<char>(report)), std::istreambuf_iterator<char>());
  CHECK_THAT(text, ContainsSubstring("NAND2xp5_ASAP7_75t_L stands in for NAND2x1_ASAP7_75t_L"));
  std::ifstream manifest(out / "corner.json");
  std::string json((std::istreambuf_iterator<char>(manifest)), std::istreambuf_iterator<char>());
  CHECK_THAT(json, ContainsSubstring("\"NAND2x1\": \"NAND2xp5_ASAP7_75t_L\""));
}

TEST_CASE("mapping check fails with the dropped cells' reasons when no NAND2 passed") {
  ScratchKit kit("no_nand");
  fs::path corner = kit.root / "corner";
  fs::create_directories(corner);
  // the digest that refin corner records, taken here by sha256sum
  std::ofstream(corner / "refin_asap7_L_tt.lib") << "library (empty) { }\n";
  FILE* digest_pipe = popen(("sha256sum " + (corner / "refin_asap7_L_tt.lib").string()).c_str(), "r");
  REQUIRE(digest_pipe);
  char digest[65] = {};
  REQUIRE(fread(digest, 1, 64, digest_pipe) == 64);
  REQUIRE(pclose(digest_pipe) == 0);
  std::ofstream(corner / "corner.json")
      << R"({"written_by": "refin corner", "library": "refin_asap7_L_tt",)"
      << R"( "library_sha256": ")" << digest << R"(",)"
      << R"( "mapping": {"NAND2x1": null, "BUFx2": "BUFx2_ASAP7_75t_L"},)"
      << R"( "left_out": [{"cell": "NAND2x1_ASAP7_75t_L", "reason": "Newton failed 11 times in a row"}]})";
  std::string command = project_path("tests/map_design") + " " + corner.string() + " " +
                        project_path("tests/cases/adder4.v") + " adder4 2>&1";
  FILE* pipe = popen(command.c_str(), "r");
  REQUIRE(pipe);
  std::string output;
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) output.append(buffer, count);
  int status = pclose(pipe);
  CHECK(WEXITSTATUS(status) != 0);
  CHECK_THAT(output, ContainsSubstring("no passing cell for a two-input NAND") &&
                         ContainsSubstring("Newton failed 11 times"));
}

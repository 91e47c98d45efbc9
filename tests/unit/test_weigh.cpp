#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <nlohmann/json.hpp>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "kit.h"
#include "scratch.h"
#include "weigh/mapping.h"
#include "weigh/sta.h"
#include "weigh/weigh.h"

namespace fs = std::filesystem;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace refin::weigh;

namespace {

std::string read_text(const fs::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// The hand-written run of tests/cases/weigh/sta_run copied into a scratch folder, with one file replaced.
fs::path sta_run_copy(const ScratchFolder& scratch, const std::string& name, const std::string& file = "",
                      const std::string& text = "") {
  fs::path folder = scratch.root / name;
  fs::copy(project_path("tests/cases/weigh/sta_run"), folder);
  if (!file.empty()) std::ofstream(folder / file) << text;
  return folder;
}

std::string sta_error(const fs::path& folder) {
  return error_of([&] { read_sta_run(folder, read_text(folder / "sta.log")); });
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.replace(at, from.size(), to);
}

}  // namespace

// OPENSTA OUTPUT
TEST_CASE("a weigh timing run is read from its log and reports", "[weigh]") {
  ScratchFolder scratch("sta_read");
  fs::path folder = sta_run_copy(scratch, "good");
  StaResult run = read_sta_run(folder, read_text(folder / "sta.log"));
  CHECK(run.critical_ps == 62.5);
  REQUIRE(run.instances.size() == 3);
  CHECK(run.instances[2].name == "u3");
  CHECK(run.instances[2].cell == "BUFx2_ASAP7_75t_L");
  CHECK(run.instances[2].worst_path_ps == 40);
  CHECK(run.instances[2].arc_delay_ps == 22.5);
  CHECK(run.instances[2].power_w == Approx(6.002e-7));
  CHECK(run.common_period_ps == 80);
  CHECK(run.own_period_ps == 62.5);
  CHECK(run.common_power_w == Approx(3.001e-6));
  CHECK(run.own_power_w == Approx(3.841e-6));
  REQUIRE(run.critical_path.size() == 6);
  CHECK(run.critical_path[4].pin == "u2/Y");
  CHECK(run.critical_path[4].arrival_ps == Approx(62.5));
}

TEST_CASE("a weigh timing run with a missing, garbled or foreign line fails", "[weigh]") {
  ScratchFolder scratch("sta_garbled");
  std::string log = read_text(project_path("tests/cases/weigh/sta_run/sta.log"));
  auto log_error = [&](const std::string& name, const std::string& text) {
    return sta_error(sta_run_copy(scratch, name, "sta.log", text));
  };
  CHECK_THAT(log_error("warning", log + "Warning: sta.tcl line 3, pin u4/A not found.\n"),
             ContainsSubstring("OpenSTA printed 'Warning"));
  CHECK_THAT(log_error("unknown", log + "refin slack 3\n"), ContainsSubstring("cannot read 'refin slack 3'"));
  CHECK_THAT(log_error("number", replaced(log, "62.5 10", "62.5 1O")), ContainsSubstring("'1O' is not a number"));
  CHECK_THAT(log_error("infinite", replaced(log, "refin critical 62.5", "refin critical inf")),
             ContainsSubstring("not a number"));
  CHECK_THAT(log_error("no_critical", replaced(log, "refin critical 62.5\n", "")),
             ContainsSubstring("no critical path delay"));
  CHECK_THAT(log_error("no_power", replaced(log, "refin power own 62.5\n", "")),
             ContainsSubstring("no power at the own period"));
  CHECK_THAT(log_error("no_arcs", replaced(log, "62.5 10", "62.5 -1")), ContainsSubstring("has no timed arc"));
  CHECK_THAT(log_error("empty", ""), ContainsSubstring("no critical path delay"));
}

TEST_CASE("a weigh timing run with a missing or garbled power report fails", "[weigh]") {
  ScratchFolder scratch("sta_power");
  std::string instances = read_text(project_path("tests/cases/weigh/sta_run/instances_common.json"));
  fs::path missing = sta_run_copy(scratch, "missing");
  fs::remove(missing / "power_own.json");
  CHECK_THAT(sta_error(missing), ContainsSubstring("cannot read") && ContainsSubstring("power_own.json"));
  CHECK_THAT(sta_error(sta_run_copy(scratch, "garbled", "power_common.json", "{\"Total\": {\"internal\": 1e-6")),
             ContainsSubstring("power_common.json"));
  CHECK_THAT(sta_error(sta_run_copy(scratch, "no_total", "power_common.json", "{\"Combinational\": {}}")),
             ContainsSubstring("no total power"));
  CHECK_THAT(sta_error(sta_run_copy(scratch, "lost", "instances_common.json",
                                    replaced(instances, "\"u3\"", "\"u4\""))),
             ContainsSubstring("no power for instance u3"));
  CHECK_THAT(sta_error(sta_run_copy(scratch, "sum", "instances_common.json",
                                    replaced(instances, "6.002e-07", "7.002e-07"))),
             ContainsSubstring("add up to"));
  CHECK_THAT(sta_error(sta_run_copy(scratch, "no_path", "critical.json", "{\"checks\": []}")),
             ContainsSubstring("no path"));
}

TEST_CASE("the reference folder name follows the sorted cell list", "[weigh]") {
  std::string name = reference_name("L", "tt", {"INVx8", "BUFx2"});
  CHECK(std::regex_match(name, std::regex(R"(L_tt\.ref-[0-9a-f]{6})")));
  CHECK(reference_name("L", "tt", {"BUFx2", "INVx8"}) == name);
  CHECK(reference_name("L", "tt", {"BUFx2", "INVx8", "NAND2x1"}) != name);
  CHECK(reference_name("R", "tt", {"BUFx2", "INVx8"}).rfind("R_tt.ref-", 0) == 0);
}

TEST_CASE("mapping needs a two-input NAND and a buffer, and names the cells left out", "[weigh]") {
  nlohmann::json manifest = {{"left_out", {{{"cell", "NAND2x1_ASAP7_75t_L"}, {"reason", "Newton failed"}}}}};
  require_mapping_cells({"NAND2xp5_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"}, {manifest});
  CHECK_THAT(error_of([&] { require_mapping_cells({"BUFx2_ASAP7_75t_L"}, {manifest}); }),
             ContainsSubstring("a two-input NAND") && ContainsSubstring("NAND2x1_ASAP7_75t_L: Newton failed"));
  CHECK_THAT(error_of([&] { require_mapping_cells({"NAND2x1_ASAP7_75t_L"}, {nlohmann::json::object()}); }),
             ContainsSubstring("a buffer") && ContainsSubstring("no cell was left out"));
}

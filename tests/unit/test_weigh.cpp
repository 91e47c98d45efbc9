#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <nlohmann/json.hpp>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "run/output_folder.h"
#include "corner_copy.h"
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

// ON A BUILT CORNER
// Runs after a corner is built: REFIN_LIBRARY names the L TT corner folder.
namespace {

RefinRun weigh_run(const fs::path& corner, const std::vector<std::string>& more = {}) {
  std::vector<std::string> arguments{"weigh", "--design", project_path("tests/cases/mac4.v"), "--lib", corner.string()};
  arguments.insert(arguments.end(), more.begin(), more.end());
  return run_refin({}, arguments);
}

std::map<std::string, std::map<std::string, double>> cells_table(const fs::path& corner) {
  std::map<std::string, std::map<std::string, double>> table;
  std::istringstream lines(read_text(corner / "weigh/cells.csv"));
  std::string line;
  std::getline(lines, line);
  REQUIRE(line == "cell,instances,w_delay,w_power,norm_delay,norm_power");
  while (std::getline(lines, line)) {
    std::vector<std::string> fields;
    std::istringstream parts(line);
    for (std::string field; std::getline(parts, field, ',');) fields.push_back(field);
    REQUIRE(fields.size() == 6);
    for (size_t k = 1; k < 6; ++k)
      table[fields[0]][std::vector<std::string>{"", "instances", "w_delay", "w_power", "norm_delay", "norm_power"}[k]] =
          std::stod(fields[k]);
  }
  return table;
}

// Delay(C), Power(C) and y from the report's objective row
std::vector<double> objective_of(const fs::path& corner) {
  std::smatch match;
  std::string report = read_text(corner / "weigh/report.md");
  REQUIRE(std::regex_search(report, match, std::regex(R"(\n\| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|\n)")));
  return {std::stod(match[1]), std::stod(match[2]), std::stod(match[3])};
}

}  // namespace

TEST_CASE("weigh on the reference itself gives every norm 1 and y the sum of the weights", "[library]") {
  ScratchFolder scratch("weigh_self");
  fs::path corner = corner_copy(scratch.root / "L_tt");
  RefinRun run = weigh_run(corner, {"--weights", "0.25,0.5"});
  REQUIRE(run.status == 0);
  for (const auto& [cell, row] : cells_table(corner)) {
    CHECK(row.at("norm_delay") == 1);
    CHECK(row.at("norm_power") == 1);
  }
  CHECK(objective_of(corner)[2] == Approx(0.75));
  for (const char* file : {"report.md", "cells.csv", "instances.csv", "mac4.sdf", "map/mac4.mapped.v"})
    CHECK(fs::is_regular_file(corner / "weigh" / file));
}

TEST_CASE("weigh of a library with delays times 0.9 and power unchanged scores below the reference", "[library]") {
  ScratchFolder scratch("weigh_faster");
  fs::path faster = corner_copy(scratch.root / "faster", [](nlohmann::json& manifest) { manifest["corner"] = "L_tt_faster"; });
  scale_delays(faster, 0.9);
  RefinRun run = weigh_run(faster, {"--reference", built_corner().string()});
  REQUIRE(run.status == 0);
  std::vector<double> objective = objective_of(faster);
  CHECK(objective[0] == Approx(0.9).margin(1e-4));
  CHECK(objective[1] == Approx(1).margin(1e-4));
  CHECK(objective[2] < 1);
}

TEST_CASE("the timing set-up comes from the reference's buffer grid, in both orders", "[library]") {
  ScratchFolder scratch("weigh_setup");
  fs::path plain = corner_copy(scratch.root / "plain");
  fs::path moved = corner_copy(scratch.root / "moved", [](nlohmann::json& manifest) { manifest["corner"] = "L_tt_moved"; });

  // BUFx2's third slew and fourth load moved in one copy, as a refined grid would move them
  std::istringstream lines(read_text(library_file(moved)));
  std::ostringstream out;
  bool buffer = false;
  int replaced_lines = 0;
  for (std::string line; std::getline(lines, line);) {
    if (line.find("cell (") != std::string::npos) buffer = line.find("cell (BUFx2_ASAP7_75t_L)") != std::string::npos;
    if (buffer && line.find("index_1 (\"5, 10, 20, 40,") != std::string::npos) {
      line = replaced(line, "5, 10, 20, 40,", "5, 10, 25, 40,");
      ++replaced_lines;
    }
    if (buffer && line.find("index_2 (\"1.44, 2.88, 5.76, 11.52,") != std::string::npos) {
      line = replaced(line, "5.76, 11.52,", "5.76, 12.5,");
      ++replaced_lines;
    }
    out << line << "\n";
  }
  REQUIRE(replaced_lines > 0);
  std::ofstream(library_file(moved)) << out.str();
  renew_digest(moved);

  REQUIRE(weigh_run(moved, {"--reference", plain.string()}).status == 0);
  std::string report = read_text(moved / "weigh/report.md");
  CHECK_THAT(report, ContainsSubstring("| input slew | 20 ps") && ContainsSubstring("| output load | 11.52 fF"));

  REQUIRE(weigh_run(plain, {"--reference", moved.string()}).status == 0);
  report = read_text(plain / "weigh/report.md");
  CHECK_THAT(report, ContainsSubstring("| input slew | 25 ps") && ContainsSubstring("| output load | 12.5 fF"));
}

TEST_CASE("weigh keeps a cell that one library lacks out of the mapping, in both orders", "[library]") {
  ScratchFolder scratch("weigh_one_library");
  fs::path full = corner_copy(scratch.root / "full");
  fs::path lacking = corner_copy(scratch.root / "lacking");
  remove_cell(lacking, "AO21x1_ASAP7_75t_L");

  RefinRun lacking_run = weigh_run(lacking, {"--reference", full.string()});
  REQUIRE(lacking_run.status == 0);
  CHECK_THAT(read_text(lacking / "weigh/report.md"), ContainsSubstring("AO21x1_ASAP7_75t_L (the reference only)"));
  CHECK_FALSE(cells_table(lacking).count("AO21x1_ASAP7_75t_L"));

  RefinRun full_run = weigh_run(full, {"--reference", lacking.string()});
  REQUIRE(full_run.status == 0);
  CHECK_THAT(read_text(full / "weigh/report.md"), ContainsSubstring("AO21x1_ASAP7_75t_L (this corner only)"));
  CHECK(read_text(full / "weigh/map/mac4.mapped.v").find("AO21x1") == std::string::npos);
  CHECK_FALSE(cells_table(full).count("AO21x1_ASAP7_75t_L"));
}

TEST_CASE("weigh builds a missing reference as a new folder and replaces nothing", "[library]") {
  ScratchFolder scratch("weigh_reference");
  std::vector<std::string> small{"INVx8", "BUFx2", "NAND2x1"};
  auto shifted = [&](nlohmann::json& manifest) {
    manifest["corner"] = "L_tt_lg18";
    manifest["cell_list"] = small;
    manifest["refine_rounds"] = 0;
  };
  fs::path plain = corner_copy(scratch.root / "L_tt");
  fs::path weighed = corner_copy(scratch.root / "shifted", shifted);
  std::string before = listing(plain);
  fs::path reference = scratch.root / reference_name("L", "tt", small);

  // a folder of another kind in the reference's place is refused
  fs::create_directories(reference);
  std::ofstream(reference / "notes.txt") << "user data\n";
  RefinRun blocked = weigh_run(weighed, {"--jobs", "2"});
  CHECK(blocked.status == 3);
  CHECK_THAT(blocked.output, ContainsSubstring("was not written by refin corner; nothing was replaced"));
  CHECK(read_text(reference / "notes.txt") == "user data\n");
  fs::remove_all(reference);

  RefinRun run = weigh_run(weighed, {"--jobs", "2"});
  REQUIRE(run.status == 0);
  CHECK(listing(plain) == before);
  CHECK(refin::run::is_corner(reference));
  CHECK_THAT(read_text(weighed / "weigh/report.md"), ContainsSubstring("built beside the corner"));

  // a weighed corner that carries the plain name finds the reference and replaces neither
  fs::path named = scratch.root / "elsewhere" / "L_tt";
  corner_copy(named, shifted);
  fs::copy(reference, named.parent_path() / reference.filename(), fs::copy_options::recursive);
  std::string named_before = listing(named / "netlists") + read_text(library_file(named));
  RefinRun again = weigh_run(named);
  REQUIRE(again.status == 0);
  CHECK_THAT(read_text(named / "weigh/report.md"), ContainsSubstring("found beside the corner"));
  CHECK(listing(named / "netlists") + read_text(library_file(named)) == named_before);
}

TEST_CASE("one instance's worst path matches its own report_checks -through run", "[library]") {
  ScratchFolder scratch("weigh_through");
  fs::path corner = corner_copy(scratch.root / "L_tt");
  REQUIRE(weigh_run(corner).status == 0);

  // the first instance the weigh run lists
  std::istringstream lines(read_text(corner / "weigh/instances.csv"));
  std::string line;
  std::getline(lines, line);
  std::getline(lines, line);
  std::string instance = line.substr(0, line.find(','));
  double worst = std::stod(line.substr(line.find(',', line.find(',') + 1) + 1));

  // the weigh run's own set-up, sourced from its run folder, where its relative paths hold
  fs::path folder = corner / "weigh/sta";
  std::string set_up = read_text(folder / "run.tcl");
  set_up = set_up.substr(0, set_up.rfind("source "));
  std::ofstream(folder / "through.tcl")
      << set_up << "read_liberty $liberty\nread_verilog $netlist\nlink_design $top\n"
      << "create_clock -name virtual -period $timing_period\n"
      << "set_input_delay 0 -clock virtual [all_inputs]\nset_output_delay 0 -clock virtual [all_outputs]\n"
      << "set_input_transition $input_slew [all_inputs]\nset_load $output_load [all_outputs]\n"
      << "report_checks -through [get_pins " << instance << "/Y] -digits 4 > through.txt\n";
  // run.tcl reads its values from the environment, as weigh set it; values.json keeps them
  nlohmann::json values = nlohmann::json::parse(read_text(folder / "values.json"));
  std::string environment = "env";
  for (const auto& [name, value] : values.items())
    if (value.is_string()) environment += " " + shell_quoted("REFIN_TCL_" + name + "=" + value.get<std::string>());
  std::string command = "cd " + shell_quoted(folder.string()) + " && " + environment +
                        " sta -no_init -no_splash -exit through.tcl > through.log 2>&1";
  int status = std::system(command.c_str());
  INFO(read_text(folder / "through.log"));
  REQUIRE(status == 0);
  // the JSON form rounds arrivals to four digits, so the text report is read
  std::smatch match;
  std::string report = read_text(folder / "through.txt");
  REQUIRE(std::regex_search(report, match, std::regex(R"(([0-9.]+)\s+data arrival time)")));
  double arrival = std::stod(match[1]);
  INFO(instance << ": weigh " << worst << " ps, report_checks -through " << arrival << " ps");
  CHECK(worst == Approx(arrival).margin(0.01));
}

TEST_CASE("the worst path through an instance is its longer path, in either netlist order", "[library]") {
  ScratchFolder scratch("weigh_two_paths");
  fs::path liberty = library_file(built_corner());
  std::map<std::string, StaResult> runs;
  for (const char* order : {"short_first", "long_first"}) {
    StaRequest request;
    request.liberty = liberty;
    request.netlist = project_path(std::string("tests/cases/weigh/two_paths_") + order + ".v");
    request.top = "two_paths";
    request.setup.input_slew_ps = 20;
    request.setup.output_load_ff = 5.76;
    request.folder = scratch.root / order;
    request.script = project_path("templates/sta/weigh.tcl");
    runs[order] = run_sta(request);
  }
  for (auto& [order, run] : runs) {
    std::map<std::string, double> worst;
    for (const InstanceFigures& instance : run.instances) worst[instance.name] = instance.worst_path_ps;
    INFO(order << ": u1 " << worst["u1"] << " ps, short branch u2 " << worst["u2"] << " ps, long branch u5 "
               << worst["u5"] << " ps");
    CHECK(worst["u1"] == Approx(run.critical_ps).margin(1e-3));
    CHECK(worst["u1"] == Approx(worst["u5"]).margin(1e-3));
    CHECK(worst["u2"] < worst["u1"] - 10);
  }
  CHECK(runs["short_first"].critical_ps == Approx(runs["long_first"].critical_ps).margin(1e-3));
}

TEST_CASE("weigh refuses bad input with one line and writes nothing", "[library]") {
  ScratchFolder scratch("weigh_refused");
  fs::path corner = corner_copy(scratch.root / "L_tt");
  auto refused = [&](const std::vector<std::string>& arguments, const std::string& reason) {
    RefinRun run = run_refin({}, arguments);
    INFO(run.output);
    CHECK(run.status == 3);
    CHECK_THAT(run.output, ContainsSubstring(reason));
    CHECK(std::count(run.output.begin(), run.output.end(), '\n') == 1);
    CHECK_FALSE(fs::exists(corner / "weigh"));
  };
  std::string design = project_path("tests/cases/mac4.v");
  std::vector<std::string> base{"weigh", "--design", design, "--lib", corner.string()};
  auto with = [&](std::vector<std::string> more) {
    std::vector<std::string> arguments = base;
    arguments.insert(arguments.end(), more.begin(), more.end());
    return arguments;
  };
  refused(with({"--lambda", "-1e-12"}), "lambda");
  refused(with({"--lambda", "nan"}), "lambda");
  refused(with({"--lambda", "inf"}), "lambda");
  refused(with({"--lambda", "ten"}), "lambda");
  refused(with({"--weights", "-1e-12,1"}), "weight");
  refused(with({"--weights", "a,b"}), "weight");
  refused({"weigh", "--design", (scratch.root / "none.v").string(), "--lib", corner.string()},
          "design " + (scratch.root / "none.v").string() + " does not exist");
  refused({"weigh", "--design", project_path("tests/cases/weigh/garbled.v"), "--lib", corner.string()},
          "yosys could not map");
  refused(with({"--top", "nosuch"}), "yosys could not map");
  refused({"weigh", "--design", design, "--lib", scratch.root.string()}, "was not written by refin corner");

  for (const char* key : {"flavour", "process"}) {
    fs::path other = corner_copy(scratch.root / (std::string("other_") + key), [&](nlohmann::json& manifest) {
      manifest[key] = std::string(key) == "flavour" ? "R" : "ss";
    });
    refused(with({"--reference", other.string()}), std::string("the reference ") + other.string() + " is of " + key);
  }
}

// INSTANCE COUNT
TEST_CASE("the instances of a mapped netlist are counted by cell, and a foreign cell fails", "[weigh]") {
  std::set<std::string> cells{"NAND2x1_ASAP7_75t_L", "INVx8_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"};
  fs::path netlist = project_path("tests/cases/inputs/mapped_netlist.v");
  std::map<std::string, int> counts = count_instances(netlist, cells);
  CHECK(counts == std::map<std::string, int>{{"INVx8_ASAP7_75t_L", 2}, {"NAND2x1_ASAP7_75t_L", 1}});
  MappedDesign mapped{netlist, counts};
  CHECK(instance_count(mapped) == 3);
  CHECK_THAT(error_of([&] { count_instances(netlist, {"INVx8_ASAP7_75t_L"}); }),
             ContainsSubstring("mapped_netlist.v:12: instance _2_ of NAND2x1_ASAP7_75t_L, which the library does not hold"));
  CHECK_THROWS(count_instances(netlist.parent_path() / "none.v", cells));
}

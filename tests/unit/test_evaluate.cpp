#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <nlohmann/json.hpp>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "corner_copy.h"
#include "kit.h"
#include "scratch.h"
#include "weigh/contribution.h"

namespace fs = std::filesystem;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace refin::weigh;

namespace {

// FIGURES

InstanceFigures figure(const std::string& name, const std::string& cell, double worst, double delay, double power) {
  return {name, cell, worst, delay, power};
}

std::vector<InstanceFigures> reference_figures() {
  return {figure("u1", "INV", 60, 10, 2e-6), figure("u2", "INV", 40, 14, 3e-6), figure("u3", "NAND", 50, 20, 5e-6)};
}

std::map<std::string, CellWeights> reference_weights() { return {{"INV", {0.25, 0.5}}, {"NAND", {0.75, 0.5}}}; }

// A copy of the figures with every arc delay times delay_factor and every power times power_factor
std::vector<InstanceFigures> scaled(double delay_factor, double power_factor) {
  std::vector<InstanceFigures> figures = reference_figures();
  for (InstanceFigures& instance : figures) {
    instance.arc_delay_ps *= delay_factor;
    instance.power_w *= power_factor;
    instance.worst_path_ps *= delay_factor;
  }
  return figures;
}

// LIBRARY COPIES

RefinRun refin_run(const std::vector<std::string>& arguments, const std::vector<std::string>& environment = {}) {
  return run_refin(environment, arguments);
}

// Delay(C), Power(C) and y from the report's objective row
std::vector<double> objective_of(const fs::path& corner) {
  std::smatch match;
  std::string report = file_text(corner / "weigh/report.md");
  REQUIRE(std::regex_search(report, match, std::regex(R"(\n\| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|\n)")));
  return {std::stod(match[1]), std::stod(match[2]), std::stod(match[3])};
}

// norm_delay and norm_power of each cell from cells.csv
std::map<std::string, std::pair<double, double>> norms_of(const fs::path& corner) {
  std::map<std::string, std::pair<double, double>> norms;
  std::istringstream lines(file_text(corner / "weigh/cells.csv"));
  std::string line;
  std::getline(lines, line);
  REQUIRE(line == "cell,instances,w_delay,w_power,norm_delay,norm_power");
  while (std::getline(lines, line)) {
    std::vector<std::string> fields;
    std::istringstream parts(line);
    for (std::string field; std::getline(parts, field, ',');) fields.push_back(field);
    REQUIRE(fields.size() == 6);
    norms[fields[0]] = {std::stod(fields[4]), std::stod(fields[5])};
  }
  REQUIRE_FALSE(norms.empty());
  return norms;
}

RefinRun weigh_mac4(const fs::path& corner) {
  return refin_run({"weigh", "--design", project_path("tests/cases/mac4.v"), "--lib", corner.string(), "--lambda", "10"});
}

}  // namespace

// OBJECTIVE WITH FIXED WEIGHTS

TEST_CASE("fixed weights on the reference's own figures give every norm 1 and y the sum of the weights", "[evaluate]") {
  Objective objective = weigh_fixed(reference_figures(), reference_figures(), reference_weights(), {1, 2, 3}, {0.7, 0.3});
  for (const CellContribution& cell : objective.cells) {
    CHECK(cell.norm_delay == 1);
    CHECK(cell.norm_power == 1);
  }
  CHECK(objective.delay == Approx(1).margin(1e-15));
  CHECK(objective.power == Approx(1).margin(1e-15));
  CHECK(objective.y == Approx(1).margin(1e-15));
  CHECK(objective.instance_weights == std::vector<double>{1, 2, 3});
}

TEST_CASE("fixed weights take the reference's shares, not the corner's, in both weight orders", "[evaluate]") {
  // Slower paths would move the corner's own w_g; the fixed shares must not move.
  Objective objective = weigh_fixed(scaled(1.1, 1), reference_figures(), reference_weights(), {1, 2, 3}, {0.7, 0.3});
  CHECK(objective.cells.at(0).w_delay == 0.25);
  CHECK(objective.cells.at(1).w_delay == 0.75);
  CHECK(objective.delay == Approx(1.1).margin(1e-12));
  CHECK(objective.power == Approx(1).margin(1e-12));
  CHECK(objective.y == Approx(0.7 * 1.1 + 0.3).margin(1e-12));
  Objective swapped = weigh_fixed(scaled(1.1, 1), reference_figures(), reference_weights(), {1, 2, 3}, {0.3, 0.7});
  CHECK(swapped.y == Approx(0.3 * 1.1 + 0.7).margin(1e-12));

  // unequal cell weights in both orders
  Objective inv_heavy = weigh_fixed(scaled(1, 1), reference_figures(), {{"INV", {0.9, 0.5}}, {"NAND", {0.1, 0.5}}},
                                    {1, 2, 3}, {1, 0});
  std::vector<InstanceFigures> nand_slower = reference_figures();
  nand_slower[2].arc_delay_ps *= 2;
  CHECK(weigh_fixed(nand_slower, reference_figures(), {{"INV", {0.9, 0.5}}, {"NAND", {0.1, 0.5}}}, {1, 2, 3}, {1, 0}).y ==
        Approx(0.9 + 0.2));
  CHECK(weigh_fixed(nand_slower, reference_figures(), {{"INV", {0.1, 0.5}}, {"NAND", {0.9, 0.5}}}, {1, 2, 3}, {1, 0}).y ==
        Approx(0.1 + 1.8));
  CHECK(inv_heavy.y == Approx(1));
}

TEST_CASE("fixed weights that miss a cell, weigh a cell absent, or are not finite are refused", "[evaluate]") {
  CHECK_THAT(error_of([] { weigh_fixed(reference_figures(), reference_figures(), {{"INV", {1, 1}}}, {1, 2, 3}, {}); }),
             ContainsSubstring("NAND has no fixed weight"));
  CHECK_THAT(error_of([] {
               weigh_fixed(reference_figures(), reference_figures(),
                           {{"INV", {0.5, 0.5}}, {"NAND", {0.5, 0.5}}, {"XOR", {0, 0}}}, {1, 2, 3}, {});
             }),
             ContainsSubstring("XOR has a fixed weight but no instance"));
  CHECK_THAT(error_of([] {
               weigh_fixed(reference_figures(), reference_figures(), {{"INV", {-0.1, 0.5}}, {"NAND", {0.5, 0.5}}},
                           {1, 2, 3}, {});
             }),
             ContainsSubstring("not a finite number"));
  CHECK_THAT(error_of([] { weigh_fixed(reference_figures(), reference_figures(), reference_weights(), {1, 2}, {}); }),
             ContainsSubstring("2 instance weights for 3 instances"));
  std::vector<InstanceFigures> other = reference_figures();
  other[2].cell = "INV";
  CHECK_THAT(error_of([&] { weigh_fixed(other, reference_figures(), reference_weights(), {1, 2, 3}, {}); }),
             ContainsSubstring("u3"));
}

// WEIGH --FIXED ON THE L TT LIBRARY

TEST_CASE("weigh --fixed on the reference itself gives every norm 1 and y the sum of the weights", "[library]") {
  ScratchFolder scratch("fixed_self");
  fs::path reference = corner_copy(scratch.root / "L_tt");
  REQUIRE(weigh_mac4(reference).status == 0);
  REQUIRE(fs::is_regular_file(reference / "weigh/fixed.json"));

  RefinRun run = refin_run({"weigh", "--lib", reference.string(), "--fixed", reference.string(), "--weights", "0.7,0.3"});
  INFO(run.output);
  REQUIRE(run.status == 0);
  for (const auto& [cell, norms] : norms_of(reference)) {
    CHECK(norms.first == 1);
    CHECK(norms.second == 1);
  }
  CHECK(objective_of(reference) == std::vector<double>{1, 1, 1});
  CHECK_THAT(file_text(reference / "weigh/report.md"), ContainsSubstring("fixed weights (`--fixed`)"));

  // the record goes along, so the reference stays one to fix by
  REQUIRE(fs::is_regular_file(reference / "weigh/fixed.json"));
  CHECK(refin_run({"weigh", "--lib", reference.string(), "--fixed", reference.string()}).status == 0);
}

TEST_CASE("weigh --fixed of a library with delays times 1.1 and equal power gives y = 1.1 W_delay + W_power",
          "[library]") {
  ScratchFolder scratch("fixed_slower");
  fs::path reference = corner_copy(scratch.root / "L_tt");
  REQUIRE(weigh_mac4(reference).status == 0);
  fs::path slower = corner_copy(scratch.root / "slower", [](nlohmann::json& manifest) { manifest["corner"] = "L_tt_slower"; });
  scale_delays(slower, 1.1);

  // The copy is 1.1 times the reference to 5e-9. OpenSTA holds table values as 32-bit floats (6e-8) and
  // weigh.tcl prints mean arc delays to 1e-6 ps, which leaves each norm within 1e-7 of 1.1 on mac4, and the
  // report rounds the objective to six decimals (5e-7), so 1e-6 bounds each figure.
  for (const auto& [delay_weight, power_weight] : {std::pair{0.7, 0.3}, std::pair{0.3, 0.7}}) {
    std::string weights = std::to_string(delay_weight) + "," + std::to_string(power_weight);
    RefinRun run = refin_run({"weigh", "--lib", slower.string(), "--fixed", reference.string(), "--weights", weights});
    INFO(weights << "\n" << run.output);
    REQUIRE(run.status == 0);
    std::vector<double> objective = objective_of(slower);
    CHECK(objective[0] == Approx(1.1).margin(1e-6));
    CHECK(objective[1] == Approx(1).margin(1e-6));
    CHECK(objective[2] == Approx(1.1 * delay_weight + power_weight).margin(1e-6));
    CHECK_FALSE(fs::exists(slower / "weigh/fixed.json"));
  }
}

TEST_CASE("weigh --fixed refuses a reference without its record, a lacking library and --reference", "[library]") {
  ScratchFolder scratch("fixed_refused");
  fs::path reference = corner_copy(scratch.root / "L_tt");
  fs::path corner = corner_copy(scratch.root / "other", [](nlohmann::json& manifest) { manifest["corner"] = "L_tt_other"; });

  // no weigh yet
  RefinRun unweighed = refin_run({"weigh", "--lib", corner.string(), "--fixed", reference.string()});
  CHECK(unweighed.status == 3);
  CHECK_THAT(unweighed.output, ContainsSubstring("holds no weigh/fixed.json"));
  CHECK_THAT(unweighed.output, ContainsSubstring("refin weigh --design"));

  REQUIRE(weigh_mac4(reference).status == 0);
  RefinRun both = refin_run({"weigh", "--lib", corner.string(), "--fixed", reference.string(), "--reference",
                         reference.string()});
  CHECK(both.status == 3);
  CHECK_THAT(both.output, ContainsSubstring("--fixed and --reference cannot be given together"));
  RefinRun design = refin_run({"weigh", "--lib", corner.string(), "--fixed", reference.string(), "--design",
                           project_path("tests/cases/mac4.v")});
  CHECK(design.status == 3);
  CHECK_THAT(design.output, ContainsSubstring("--design"));

  // a cell of the netlist missing from the library
  nlohmann::json record = nlohmann::json::parse(file_text(reference / "weigh/fixed.json"));
  REQUIRE(record.at("cells").contains("XOR2x2_ASAP7_75t_L"));
  remove_cell(corner, "XOR2x2_ASAP7_75t_L");
  RefinRun lacking = refin_run({"weigh", "--lib", corner.string(), "--fixed", reference.string()});
  CHECK(lacking.status == 3);
  CHECK_THAT(lacking.output, ContainsSubstring("lacks XOR2x2_ASAP7_75t_L, which the mapped netlist of"));
  CHECK_FALSE(fs::exists(corner / "weigh"));

  // a garbled record, and one for another library
  fs::path full = corner_copy(scratch.root / "full", [](nlohmann::json& manifest) { manifest["corner"] = "L_tt_full"; });
  std::string text = file_text(reference / "weigh/fixed.json");
  std::ofstream(reference / "weigh/fixed.json") << text.substr(0, text.size() / 2);
  RefinRun garbled = refin_run({"weigh", "--lib", full.string(), "--fixed", reference.string()});
  CHECK(garbled.status == 3);
  CHECK_THAT(garbled.output, ContainsSubstring("fixed.json cannot be read"));
  std::ofstream(reference / "weigh/fixed.json") << text;
  scale_delays(reference, 1.0 + 1e-6);
  RefinRun stale = refin_run({"weigh", "--lib", full.string(), "--fixed", reference.string()});
  CHECK(stale.status == 3);
  CHECK_THAT(stale.output, ContainsSubstring("written for another library"));
}

// EVALUATE

TEST_CASE("evaluate scores a corner on the reference's cells, and a cell left out fails it with no y", "[evaluate]") {
  ScratchFolder scratch("evaluate");
  std::string cells = scratch.write("cells.txt", "INVx8\nBUFx2\nNAND2x1\n");
  fs::path reference = scratch.root / "L_tt";
  REQUIRE(refin_run({"corner", "--cells", cells, "-o", reference.string(), "--refine-rounds", "0", "--jobs", "2"}).status == 0);
  REQUIRE(refin_run({"weigh", "--design", project_path("tests/cases/adder4.v"), "--lib", reference.string()}).status == 0);
  nlohmann::json record = nlohmann::json::parse(file_text(reference / "weigh/fixed.json"));

  // a passing evaluation
  fs::path candidate = scratch.root / "candidate";
  RefinRun run = refin_run({"evaluate", "--reference", reference.string(), "--set", "phig_n=4.310,lg_nm=18", "-o",
                        candidate.string(), "--refine-rounds", "0", "--jobs", "2", "--weights", "0.7,0.3"});
  INFO(run.output);
  REQUIRE(run.status == 0);
  nlohmann::json evaluation = nlohmann::json::parse(file_text(candidate / "evaluation.json"));
  CHECK(evaluation.at("status") == "passed");
  CHECK(evaluation.at("reason").is_null());
  CHECK(evaluation.at("parameters").at("given") == "phig_n=4.310,lg_nm=18");
  CHECK(evaluation.at("parameters").at("applied").at("lg_nm") == 18.0);
  CHECK(evaluation.at("parameters").at("corner") == "L_tt_phign4p31_lg18");
  CHECK(evaluation.at("reference").at("folder") == reference.string());
  CHECK(evaluation.at("transients").get<int>() > 0);
  std::vector<std::string> expected;
  for (const auto& [cell, weight] : record.at("cells").items()) expected.push_back(cell.substr(0, cell.find('_')));
  CHECK(evaluation.at("cells").get<std::vector<std::string>>() == expected);
  CHECK(nlohmann::json::parse(file_text(candidate / "corner.json")).at("cell_list").get<std::vector<std::string>>() ==
        expected);
  double y = evaluation.at("y").get<double>(), delay = evaluation.at("delay").get<double>(),
         power = evaluation.at("power").get<double>();
  CHECK(y == Approx(0.7 * delay + 0.3 * power).margin(1e-12));
  CHECK(delay != Approx(1).margin(1e-3));
  std::smatch lines;
  REQUIRE(std::regex_search(run.output, lines, std::regex(R"(y (\S+)\ndelay (\S+)\npower (\S+)\n)")));
  CHECK(std::stod(lines[1]) == Approx(y).margin(1e-8));
  CHECK(std::stod(lines[2]) == Approx(delay).margin(1e-8));
  CHECK(std::stod(lines[3]) == Approx(power).margin(1e-8));
  CHECK(objective_of(candidate)[2] == Approx(y).margin(1e-6));

  // The kit's INVBUF file is kept out of a copy of the shipped folder, so INVx8 has no shipped Liberty.
  fs::path nldm = scratch.root / "flow/platforms/asap7/lib/NLDM";
  fs::create_directories(nldm);
  for (const auto& entry : fs::directory_iterator(kit_nldm()))
    if (entry.path().filename().string().find("_INVBUF_") == std::string::npos)
      fs::create_symlink(entry.path(), nldm / entry.path().filename());
  fs::path failed = scratch.root / "failed";
  RefinRun left_out = refin_run({"evaluate", "--reference", reference.string(), "-o", failed.string(), "--refine-rounds",
                             "0", "--jobs", "2"},
                            {"FLOW_HOME=" + (scratch.root / "flow").string()});
  INFO(left_out.output);
  CHECK(left_out.status == 2);
  CHECK(left_out.output.find("\ny ") == std::string::npos);
  nlohmann::json failure = nlohmann::json::parse(file_text(failed / "evaluation.json"));
  CHECK(failure.at("status") == "failed");
  CHECK(failure.at("y").is_null());
  CHECK(failure.at("delay").is_null());
  CHECK(failure.at("power").is_null());
  CHECK_THAT(failure.at("reason").get<std::string>(), ContainsSubstring("INVx8_ASAP7_75t_L left out"));
  CHECK_FALSE(fs::exists(failed / "weigh"));

  // the reference as the output
  std::string before = listing(reference);
  RefinRun onto = refin_run({"evaluate", "--reference", reference.string(), "-o", reference.string()});
  CHECK(onto.status == 3);
  CHECK_THAT(onto.output, ContainsSubstring("is the reference corner"));
  CHECK(listing(reference) == before);

  // a reference never weighed
  RefinRun unweighed = refin_run({"evaluate", "--reference", candidate.string() + "_none", "-o",
                              (scratch.root / "other").string()});
  CHECK(unweighed.status == 3);
  fs::remove_all(reference / "weigh");
  RefinRun no_record = refin_run({"evaluate", "--reference", reference.string(), "-o", (scratch.root / "other").string()});
  CHECK(no_record.status == 3);
  CHECK_THAT(no_record.output, ContainsSubstring("holds no weigh/fixed.json"));
  CHECK_FALSE(fs::exists(scratch.root / "other"));
}

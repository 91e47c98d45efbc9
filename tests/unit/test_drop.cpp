#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <string>
#include <vector>

#include "check/drop.h"
#include "corner_copy.h"
#include "kit.h"
#include "scratch.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace refin::check;

namespace {

ReplayRow row_of(const std::string& cell, const std::string& kind, const std::string& quantity, double liberty,
                 double ngspice) {
  ReplayRow row{cell, kind, quantity, "A-Y", "rise", 20, 5.76, liberty, ngspice};
  return row;
}

}  // namespace

// MISSES
TEST_CASE("each cell that misses is named with its own worst miss, in either order", "[drop]") {
  // delay bound 2 % or 1 ps: 110 against 100 is 5 times it, 104 against 100 twice
  std::vector<ReplayRow> rows{row_of("MAJx2", "grid", "delay", 110, 100), row_of("MAJx2", "grid", "delay", 104, 100),
                              row_of("XOR2x2", "grid", "delay", 103, 100), row_of("INVx8", "grid", "delay", 101.9, 100)};
  for (bool reversed : {false, true}) {
    std::vector<ReplayRow> ordered = rows;
    if (reversed) std::reverse(ordered.begin(), ordered.end());
    std::vector<Miss> misses = misses_of(ordered);
    REQUIRE(misses.size() == 2);
    CHECK(misses[0].cell == "MAJx2");
    CHECK_THAT(misses[0].reason, ContainsSubstring("liberty 110.0000 ps, ngspice 100.0000 ps, 5.000 times"));
    CHECK(misses[1].cell == "XOR2x2");
    CHECK_THAT(misses[1].reason, ContainsSubstring("1.500 times"));
  }
}

TEST_CASE("a miss just past a bound drops its cell and one just inside does not", "[drop]") {
  CHECK(misses_of({row_of("C", "off-grid", "delay", 105.0001, 100)}).size() == 1);
  CHECK(misses_of({row_of("C", "off-grid", "delay", 104.9999, 100)}).empty());
  CHECK(misses_of({row_of("C", "grid", "energy_vdd", 0.0501, 0)}).size() == 1);
  CHECK(misses_of({row_of("C", "grid", "energy_vdd", 0.0499, 0)}).empty());
  // hidden energy of the other sign misses even inside its floor
  CHECK_THAT(misses_of({row_of("C", "hidden", "hidden_energy", -0.004, 0.004)}).at(0).reason,
             ContainsSubstring("of the other sign"));
  // leakage has no bound here, and a corner's shift is no cell's miss
  CHECK(misses_of({row_of("C", "leakage", "leakage", 300, 100)}).empty());
  CHECK(misses_of({row_of("C", "differential", "delay_shift", 3, 1)}).empty());
}

// ON A BUILT CORNER
// Runs after a corner is built and checked: REFIN_LIBRARY names the L TT corner folder.
namespace {

std::string state_of(const fs::path& corner) {
  return listing(corner) + file_text(corner / "corner.json") + file_text(library_file(corner));
}

std::vector<std::string> cells_in(const fs::path& liberty) {
  std::vector<std::string> cells;
  std::istringstream lines(file_text(liberty));
  for (std::string line; std::getline(lines, line);)
    if (line.rfind("  cell (", 0) == 0) cells.push_back(line.substr(8, line.find(')') - 8));
  return cells;
}

bool holds(const std::vector<std::string>& cells, const std::string& cell) {
  return std::find(cells.begin(), cells.end(), cell) != cells.end();
}

// Removes every cell of the corner's library but the given ones, whichever cell list built it.
void keep_only(const fs::path& corner, const std::vector<std::string>& kept) {
  for (const std::string& cell : cells_in(library_file(corner)))
    if (!holds(kept, cell)) remove_cell(corner, cell);
}

// OpenSTA reads the library; its output is empty when it says nothing
std::string sta_reading(const fs::path& liberty, const fs::path& folder) {
  std::ofstream(folder / "read.tcl") << "read_liberty " << liberty.string() << "\n";
  std::string command = "cd " + folder.string() + " && sta -no_init -no_splash -exit read.tcl > read.log 2>&1";
  REQUIRE(std::system(command.c_str()) == 0);
  return file_text(folder / "read.log");
}

// Multiplies one value of a timing table that the check's sample reads: row and column by index value.
void move_entry(const fs::path& liberty, const std::string& cell, const std::string& related_pin,
                const std::string& table, double slew, double load, double factor) {
  std::vector<std::string> lines;
  std::istringstream in(file_text(liberty));
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  size_t k = 0;
  while (k < lines.size() && lines[k] != "  cell (" + cell + ") {") ++k;
  while (k < lines.size() && lines[k].find("related_pin : \"" + related_pin + "\"") == std::string::npos) ++k;
  while (k < lines.size() && lines[k].find(table + " (") == std::string::npos) ++k;
  REQUIRE(k + 3 < lines.size());
  auto axis = [](const std::string& line) {
    std::vector<double> values;
    std::istringstream list(line.substr(line.find('"') + 1, line.rfind('"') - line.find('"') - 1));
    for (std::string value; std::getline(list, value, ',');) values.push_back(std::stod(value));
    return values;
  };
  std::vector<double> slews = axis(lines[k + 1]), loads = axis(lines[k + 2]);
  size_t row = std::find_if(slews.begin(), slews.end(), [&](double v) { return std::fabs(v - slew) < 1e-6; }) - slews.begin();
  size_t column = std::find_if(loads.begin(), loads.end(), [&](double v) { return std::fabs(v - load) < 1e-6; }) - loads.begin();
  REQUIRE(row < slews.size());
  REQUIRE(column < loads.size());
  std::string& line = lines[k + 4 + row];
  size_t open = line.find('"');
  std::vector<double> values = axis(line);
  values[column] *= factor;
  std::string rebuilt = line.substr(0, open + 1);
  for (size_t c = 0; c < values.size(); ++c) rebuilt += (c ? ", " : "") + std::to_string(values[c]);
  line = rebuilt + line.substr(line.rfind('"'));
  std::ofstream out(liberty);
  for (const std::string& text : lines) out << text << "\n";
}

}  // namespace

TEST_CASE("refin drop refuses an unknown cell, an empty reason and a folder that is no corner", "[library]") {
  ScratchFolder scratch("drop_refused");
  fs::path corner = corner_copy(scratch.root / "L_tt");
  fs::create_directories(scratch.root / "plain");
  std::string before = state_of(corner);

  RefinRun unknown = run_refin({}, {"drop", corner.string(), "NOSUCH_ASAP7_75t_L", "--reason", "a test"});
  CHECK(unknown.status == 3);
  CHECK_THAT(unknown.output, ContainsSubstring("holds no cell NOSUCH_ASAP7_75t_L"));
  RefinRun empty = run_refin({}, {"drop", corner.string(), "MAJx2_ASAP7_75t_L", "--reason", " "});
  CHECK(empty.status == 3);
  CHECK_THAT(empty.output, ContainsSubstring("needs a --reason"));
  RefinRun none = run_refin({}, {"drop", corner.string(), "MAJx2_ASAP7_75t_L"});
  CHECK(none.status != 0);
  CHECK_THAT(none.output, ContainsSubstring("--reason"));
  RefinRun plain = run_refin({}, {"drop", (scratch.root / "plain").string(), "MAJx2_ASAP7_75t_L", "--reason", "x"});
  CHECK(plain.status == 3);
  CHECK_THAT(plain.output, ContainsSubstring("was not written by refin corner"));
  CHECK(state_of(corner) == before);
  CHECK(fs::is_empty(scratch.root / "plain"));
}

TEST_CASE("refin drop takes two cells out with their reason, and weigh refuses what nothing replaces", "[library]") {
  ScratchFolder scratch("drop_two");
  fs::path corner = corner_copy(scratch.root / "L_tt");
  const size_t built = cells_in(library_file(corner)).size();
  std::string reason = "signoff arcs | delay between grid points past 5 % (a planted reason)";
  RefinRun run =
      run_refin({}, {"drop", corner.string(), "MAJx2_ASAP7_75t_L", "AO21x1_ASAP7_75t_L", "--reason", reason});
  INFO(run.output);
  REQUIRE(run.status == 0);

  std::vector<std::string> written = cells_in(library_file(corner));
  CHECK_FALSE(holds(written, "MAJx2_ASAP7_75t_L"));
  CHECK_FALSE(holds(written, "AO21x1_ASAP7_75t_L"));
  CHECK(written.size() == built - 2);
  fs::path unchecked = library_file(corner).string() + ".unchecked";
  CHECK(cells_in(unchecked).size() == built);
  nlohmann::json manifest = nlohmann::json::parse(file_text(corner / "corner.json"));
  REQUIRE(manifest.at("dropped").size() == 2);
  CHECK(manifest["dropped"][0]["reason"] == reason);
  CHECK(manifest["dropped"][1]["replacement"].is_null());
  CHECK(sta_reading(library_file(corner), scratch.root).empty());
  CHECK_THAT(file_text(corner / "report.md"),
             ContainsSubstring("| MAJx2_ASAP7_75t_L | refin drop | signoff arcs \\| delay between grid points"));

  RefinRun weigh = run_refin({}, {"weigh", "--design", project_path("tests/cases/mac4.v"), "--lib", corner.string()});
  CHECK(weigh.status == 3);
  CHECK_THAT(weigh.output, ContainsSubstring("lost cells that nothing replaces: MAJx2_ASAP7_75t_L"));
}

TEST_CASE("a corner whose every cell is dropped keeps no library", "[library]") {
  ScratchFolder scratch("drop_all");
  fs::path corner = corner_copy(scratch.root / "L_tt");
  keep_only(corner, {"INVx8_ASAP7_75t_L", "MAJx2_ASAP7_75t_L"});
  RefinRun run = run_refin({}, {"drop", corner.string(), "INVx8_ASAP7_75t_L", "MAJx2_ASAP7_75t_L", "--reason", "x"});
  CHECK(run.status == 1);
  CHECK_THAT(run.output, ContainsSubstring("no library is left"));
  CHECK_FALSE(fs::exists(library_file(corner)));
  for (const auto& entry : fs::directory_iterator(corner)) CHECK(entry.path().extension() != ".lib");
}

TEST_CASE("refin check drops the cell of a planted miss, a stand-in takes its place, and a second check passes",
          "[library]") {
  ScratchFolder scratch("drop_check");
  fs::path corner = corner_copy(scratch.root / "L_tt", [](nlohmann::json& manifest) { manifest["refine_rounds"] = 0; });
  keep_only(corner, {"INVx8_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "NAND2x1_ASAP7_75t_L"});

  // a grid delay of NAND2x1 that the check's fixed sample reads, moved by 20 %
  std::istringstream points(file_text(built_corner() / "check" / "points.csv"));
  std::string line, planted;
  while (std::getline(points, line))
    if (line.rfind("NAND2x1_ASAP7_75t_L,grid,delay,", 0) == 0) planted = line;
  REQUIRE_FALSE(planted.empty());
  std::vector<std::string> fields;
  std::istringstream parts(planted);
  for (std::string field; std::getline(parts, field, ',');) fields.push_back(field);
  std::string related_pin = fields[3].substr(0, fields[3].find('-'));
  move_entry(library_file(corner), "NAND2x1_ASAP7_75t_L", related_pin, fields[4] == "rise" ? "cell_rise" : "cell_fall",
             std::stod(fields[5]), std::stod(fields[6]), 1.2);
  renew_digest(corner);

  RefinRun check = run_refin({}, {"check", corner.string(), "--against", "ngspice", "--jobs", "2"});
  INFO(check.output);
  CHECK(check.status == 1);
  std::string report = file_text(corner / "check" / "report.md");
  CHECK_THAT(report, ContainsSubstring("| NAND2x1_ASAP7_75t_L | grid delay " + fields[3]));
  nlohmann::json manifest = nlohmann::json::parse(file_text(corner / "corner.json"));
  REQUIRE(manifest.at("dropped").size() == 1);
  CHECK(manifest["dropped"][0]["cell"] == "NAND2x1_ASAP7_75t_L");
  CHECK(manifest["dropped"][0]["replacement"] == "NAND2xp5_ASAP7_75t_L");
  CHECK(manifest["mapping"]["NAND2x1"] == "NAND2xp5_ASAP7_75t_L");
  std::vector<std::string> written = cells_in(library_file(corner));
  CHECK(written == std::vector<std::string>{"INVx8_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L"});
  CHECK(sta_reading(library_file(corner), scratch.root).empty());

  RefinRun mapped = run_refin({}, {"map", "--lib", corner.string(), "--design", project_path("tests/cases/adder4.v"),
                                   "--top", "adder4"});
  INFO(mapped.output);
  CHECK(mapped.status == 0);
  RefinRun again = run_refin({}, {"check", corner.string(), "--against", "ngspice", "--jobs", "2"});
  INFO(again.output);
  CHECK(again.status == 0);
}

TEST_CASE("a corner whose every cell is dropped, BUFx2 and NAND2x1 among them, seeks no stand-in and keeps no library",
          "[library]") {
  ScratchFolder scratch("drop_all_mapped");
  fs::path corner = corner_copy(scratch.root / "L_tt", [](nlohmann::json& manifest) { manifest["refine_rounds"] = 0; });
  std::vector<std::string> kept{"INVx8_ASAP7_75t_L", "MAJx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "NAND2x1_ASAP7_75t_L"};
  keep_only(corner, kept);
  std::vector<std::string> arguments{"drop", corner.string()};
  arguments.insert(arguments.end(), kept.begin(), kept.end());
  arguments.insert(arguments.end(), {"--reason", "x"});
  RefinRun run = run_refin({}, arguments);
  INFO(run.output);
  CHECK(run.status == 1);
  CHECK_THAT(run.output, ContainsSubstring("no library is left"));
  CHECK_THAT(run.output, !ContainsSubstring("trying"));
  CHECK_FALSE(fs::exists(library_file(corner)));
  for (const auto& entry : fs::directory_iterator(corner)) CHECK(entry.path().extension() != ".lib");
  nlohmann::json manifest = nlohmann::json::parse(file_text(corner / "corner.json"));
  CHECK(manifest["mapping"]["BUFx2"].is_null());
  CHECK(manifest["mapping"]["NAND2x1"].is_null());
  for (const nlohmann::json& entry : manifest.at("dropped")) CHECK(entry["replacement"].is_null());
}

TEST_CASE("a stand-in already in the library is recorded as the dropped cell's replacement, and the note says so",
          "[library]") {
  ScratchFolder scratch("drop_in_library");
  // BUFx3 left out of the corner, so the search comes to BUFx4, which the library holds
  fs::path corner = corner_copy(scratch.root / "L_tt", [](nlohmann::json& manifest) {
    manifest["left_out"].push_back({{"cell", "BUFx3_ASAP7_75t_L"}, {"reason", "a planted reason"}});
  });
  REQUIRE(holds(cells_in(library_file(corner)), "BUFx4_ASAP7_75t_L"));
  RefinRun run = run_refin({}, {"drop", corner.string(), "BUFx2_ASAP7_75t_L", "--reason", "a planted reason"});
  INFO(run.output);
  REQUIRE(run.status == 0);
  CHECK_THAT(run.output, !ContainsSubstring("trying"));

  nlohmann::json manifest = nlohmann::json::parse(file_text(corner / "corner.json"));
  CHECK(manifest["mapping"]["BUFx2"] == "BUFx4_ASAP7_75t_L");
  REQUIRE(manifest.at("dropped").size() == 1);
  CHECK(manifest["dropped"][0]["replacement"] == "BUFx4_ASAP7_75t_L");
  std::string note = "BUFx4_ASAP7_75t_L stands in for BUFx2_ASAP7_75t_L, already in the library.";
  CHECK_THAT(run.output, ContainsSubstring(note));
  CHECK_THAT(file_text(corner / "report.md"), ContainsSubstring(note));
}

TEST_CASE("a stand-in that a later drop finds replaces the cell of an earlier drop that found none", "[library]") {
  ScratchFolder scratch("drop_later");
  fs::path corner = corner_copy(scratch.root / "L_tt", [](nlohmann::json& manifest) {
    manifest["refine_rounds"] = 0;
    for (const char* cell : {"NAND2xp5_ASAP7_75t_L", "NAND2x1p5_ASAP7_75t_L"})
      manifest["left_out"].push_back({{"cell", cell}, {"reason", "a planted reason"}});
  });

  // NAND2x2, the last candidate, goes with NAND2x1, so the first drop finds no stand-in
  RefinRun first = run_refin(
      {}, {"drop", corner.string(), "NAND2x1_ASAP7_75t_L", "NAND2x2_ASAP7_75t_L", "--reason", "a planted reason"});
  INFO(first.output);
  REQUIRE(first.status == 0);
  nlohmann::json manifest = nlohmann::json::parse(file_text(corner / "corner.json"));
  REQUIRE(manifest["mapping"]["NAND2x1"].is_null());
  REQUIRE(manifest["dropped"][0]["replacement"].is_null());

  // NAND2xp5 back in the kit's reach, and a second drop of a cell that stands in for nothing
  manifest["left_out"].erase(std::remove_if(manifest["left_out"].begin(), manifest["left_out"].end(),
                                            [](const nlohmann::json& entry) {
                                              return entry["cell"] == "NAND2xp5_ASAP7_75t_L";
                                            }),
                             manifest["left_out"].end());
  std::ofstream(corner / "corner.json") << manifest.dump(2);
  RefinRun second = run_refin({}, {"drop", corner.string(), "MAJx2_ASAP7_75t_L", "--reason", "a planted reason"});
  INFO(second.output);
  REQUIRE(second.status == 0);

  manifest = nlohmann::json::parse(file_text(corner / "corner.json"));
  CHECK(manifest["mapping"]["NAND2x1"] == "NAND2xp5_ASAP7_75t_L");
  REQUIRE(manifest.at("dropped").size() == 3);
  CHECK(manifest["dropped"][0]["cell"] == "NAND2x1_ASAP7_75t_L");
  CHECK(manifest["dropped"][0]["replacement"] == "NAND2xp5_ASAP7_75t_L");
  // NAND2x2 and MAJx2 held no mapping, so nothing replaces them
  CHECK(manifest["dropped"][1]["replacement"].is_null());
  CHECK(manifest["dropped"][2]["replacement"].is_null());
  CHECK(holds(cells_in(library_file(corner)), "NAND2xp5_ASAP7_75t_L"));
}

TEST_CASE("the cell notes of a stand-in that a drop brings in reach report.md as they reach corner.json",
          "[library]") {
  ScratchFolder scratch("drop_notes");
  fs::path corner = corner_copy(scratch.root / "L_tt", [](nlohmann::json& manifest) { manifest["refine_rounds"] = 0; });
  keep_only(corner, {"INVx8_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "NAND2x1_ASAP7_75t_L"});
  RefinRun run = run_refin({}, {"drop", corner.string(), "NAND2x1_ASAP7_75t_L", "--reason", "a planted reason"});
  INFO(run.output);
  REQUIRE(run.status == 0);

  nlohmann::json manifest = nlohmann::json::parse(file_text(corner / "corner.json"));
  REQUIRE(manifest["mapping"]["NAND2x1"] == "NAND2xp5_ASAP7_75t_L");
  const nlohmann::json& notes = manifest["cells"]["NAND2xp5_ASAP7_75t_L"]["notes"];
  REQUIRE_FALSE(notes.empty());
  std::string report = file_text(corner / "report.md");
  for (const nlohmann::json& note : notes)
    CHECK_THAT(report, ContainsSubstring("| NAND2xp5_ASAP7_75t_L | " + note.get<std::string>() + " |"));
}

TEST_CASE("a stand-in trial that cannot run stops the drop with status 3 and leaves the corner as it was",
          "[library]") {
  ScratchFolder scratch("drop_cannot_run");
  fs::path corner = corner_copy(scratch.root / "L_tt", [](nlohmann::json& manifest) { manifest["refine_rounds"] = 0; });
  keep_only(corner, {"INVx8_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "NAND2x1_ASAP7_75t_L"});
  // a report, as refin corner leaves one
  std::ofstream(corner / "report.md") << "# Corner L_tt\n";
  std::string before = state_of(corner) + file_text(corner / "report.md");
  fs::create_directories(scratch.root / "empty");

  // no ngspice on PATH, so the check of NAND2xp5 cannot run
  RefinRun run = run_refin({"PATH=" + (scratch.root / "empty").string()},
                           {"drop", corner.string(), "NAND2x1_ASAP7_75t_L", "--reason", "a planted reason"});
  INFO(run.output);
  CHECK(run.status == 3);
  std::string last = run.output.substr(run.output.rfind('\n', run.output.size() - 2) + 1);
  CHECK_THAT(last, ContainsSubstring("refin: drop could not run"));
  CHECK_THAT(last, ContainsSubstring("ngspice is not on PATH"));
  CHECK(state_of(corner) + file_text(corner / "report.md") == before);
  CHECK_FALSE(fs::exists(library_file(corner).string() + ".unchecked"));
}

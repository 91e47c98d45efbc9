#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "check/kit_power.h"
#include "kit.h"

using namespace refin::check;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// HELPERS

std::string case_path(const std::string& name) { return project_path("tests/cases/kit_power/" + name); }
std::string kit_folder() { return case_path("kit"); }
std::string kit_file() { return kit_folder() + "/asap7sc7p5t_SIMPLE_LVT_TT_nldm_000000.lib"; }

std::string vdd_kit_folder() { return case_path("kit_vdd"); }
std::string vdd_kit_file() { return vdd_kit_folder() + "/asap7sc7p5t_SIMPLE_RVT_FF_nldm_000000.lib"; }

KitPowerData data_of(const std::string& name) {
  return collect_kit_power(case_path(name), kit_folder(), "LVT", "TT");
}

KitPowerData vdd_data_of(const std::string& name) {
  return collect_kit_power(case_path(name), vdd_kit_folder(), "RVT", "FF");
}

const InternalClass& class_of(const KitPowerFigures& figures, const std::string& rail, const std::string& table,
                              SenseClass sense) {
  for (const InternalClass& figure : figures.classes)
    if (figure.rail == rail && figure.table == table && figure.sense == sense) return figure;
  FAIL("no class " + rail + " " + table + " " + sense_class_name(sense));
  return figures.classes.front();
}

InternalEntry internal_entry(const std::string& cell, double transition, double own, double kit) {
  InternalEntry entry;
  entry.cell = cell;
  entry.arc = "A-Y";
  entry.rail = "VDD";
  entry.table = "rise_power";
  entry.transition = transition;
  entry.load = 1;
  entry.own = own;
  entry.kit = kit;
  return entry;
}

HiddenEntry hidden_entry(double transition, double own, double kit) {
  HiddenEntry entry;
  entry.cell = "P_T";
  entry.pin = "A";
  entry.rail = "VSS";
  entry.table = "fall_power";
  entry.transition = transition;
  entry.own = own;
  entry.kit = kit;
  return entry;
}

KitPowerData memory_data(const std::vector<std::string>& cells, const std::vector<InternalEntry>& internal,
                         const std::vector<HiddenEntry>& hidden = {}) {
  KitPowerData data;
  data.own_path = "memory.lib";
  data.cells = cells;
  data.internal = internal;
  data.hidden = hidden;
  data.leakage = {{"P_T", "A", 90, 100}};
  return data;
}

// A folder of edited copies of the case files, removed with the test.
class Scratch {
 public:
  Scratch() : folder_(std::filesystem::temp_directory_path() / ("refin_kit_power_" + std::to_string(::getpid()))) {
    std::filesystem::create_directories(folder_);
  }
  ~Scratch() {
    std::error_code ignored;
    std::filesystem::remove_all(folder_, ignored);
  }

  // Each edit replaces the first occurrence of its text, which must be there.
  std::string library(const std::string& base, const std::string& name,
                      const std::vector<std::pair<std::string, std::string>>& edits) const {
    return write(case_path(base), folder_ / name, edits);
  }

  // An edited kit folder; returns the folder.
  std::string kit(const std::string& name, const std::vector<std::pair<std::string, std::string>>& edits,
                  const std::string& source = kit_file()) const {
    std::filesystem::create_directories(folder_ / name);
    write(source, folder_ / name / std::filesystem::path(source).filename(), edits);
    return (folder_ / name).string();
  }

 private:
  static std::string write(const std::string& source, const std::filesystem::path& target,
                           const std::vector<std::pair<std::string, std::string>>& edits) {
    std::ifstream in(source);
    std::stringstream buffer;
    buffer << in.rdbuf();
    std::string text = buffer.str();
    for (const auto& [from, to] : edits) {
      const std::size_t at = text.find(from);
      REQUIRE(at != std::string::npos);
      text.replace(at, from.size(), to);
    }
    std::ofstream(target) << text;
    return target.string();
  }

  std::filesystem::path folder_;
};

std::string temporary_markdown(const std::string& name) {
  return (std::filesystem::temp_directory_path() / ("refin_kit_power_" + name + "_" + std::to_string(::getpid()) + ".md"))
      .string();
}

std::string contents(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// MARKDOWN STRUCTURE

// The cells of a table row, between its unescaped pipes
std::vector<std::string> row_cells(const std::string& line) {
  std::vector<std::string> cells;
  std::string cell;
  for (std::size_t i = 1; i < line.size(); ++i) {
    if (line[i] == '|' && line[i - 1] != '\\') {
      cells.push_back(cell);
      cell.clear();
    } else {
      cell += line[i];
    }
  }
  return cells;
}

bool is_separator(const std::string& line) {
  const std::vector<std::string> cells = row_cells(line);
  if (cells.empty() || line.back() != '|') return false;
  for (const std::string& cell : cells) {
    if (cell.empty()) return false;
    const std::size_t first = cell.front() == ':' ? 1 : 0, last = cell.back() == ':' ? cell.size() - 1 : cell.size();
    if (first >= last || cell.find_first_not_of('-', first) < last) return false;
  }
  return true;
}

// What breaks a report's headings and tables, one entry each: the headings must be exactly the ones given,
// each set apart by blank lines, and every table a header, a separator and rows of the header's width.
std::vector<std::string> markdown_problems(const std::string& text, const std::vector<std::string>& headings) {
  std::vector<std::string> lines, problems, found;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  auto blank = [&](std::size_t k) { return k >= lines.size() || lines[k].empty(); };

  for (std::size_t k = 0; k < lines.size(); ++k) {
    const std::string where = "line " + std::to_string(k + 1) + " '" + lines[k] + "'";
    if (lines[k].rfind('#', 0) == 0) {
      found.push_back(lines[k]);
      if ((k > 0 && !blank(k - 1)) || !blank(k + 1)) problems.push_back(where + ": a heading without blank lines");
      continue;
    }
    if (lines[k].rfind('|', 0) != 0 || (k > 0 && lines[k - 1].rfind('|', 0) == 0)) continue;

    // a table starts here
    if (k > 0 && !blank(k - 1)) problems.push_back(where + ": a table without a blank line before it");
    std::size_t end = k;
    while (end < lines.size() && lines[end].rfind('|', 0) == 0) ++end;
    if (!blank(end)) problems.push_back(where + ": a table without a blank line after it");
    if (end - k < 3) problems.push_back(where + ": a table without a header, a separator and a row");
    const std::size_t width = row_cells(lines[k]).size();
    for (std::size_t row = k; row < end; ++row) {
      const std::string row_where = "line " + std::to_string(row + 1) + " '" + lines[row] + "'";
      if (lines[row].back() != '|') problems.push_back(row_where + ": a row that does not end in '|'");
      if (row_cells(lines[row]).size() != width)
        problems.push_back(row_where + ": " + std::to_string(row_cells(lines[row]).size()) + " cells, header has " +
                           std::to_string(width));
      if ((row == k + 1) != is_separator(lines[row]))
        problems.push_back(row_where + (row == k + 1 ? ": no separator row" : ": a separator among the rows"));
    }
    k = end - 1;
  }
  if (found != headings) {
    std::string list;
    for (const std::string& heading : found) list += " '" + heading + "'";
    problems.push_back("headings" + list);
  }
  return problems;
}

const std::vector<std::string> kReportHeadings{"## Power against the kit", "### Internal power of output arcs",
                                               "### Leakage", "### Hidden power"};

}  // namespace

// CONDITIONS

TEST_CASE("kit power: a when condition becomes a set of input literals", "[kit_power]") {
  const std::set<std::string> inputs = {"A1", "A2", "B"};
  const std::set<std::string> outputs = {"Y"};
  auto literals = [&](const std::string& when) { return input_literals(when, inputs, outputs, "here"); };

  CHECK(literals("(A2 * B * !Y)") == Literals{{"A2", true}, {"B", true}});
  CHECK(literals("(B * Y * A2)") == literals("(A2 * B)"));
  CHECK(literals("(!B * A1 * Y * A2)") == Literals{{"A1", true}, {"A2", true}, {"B", false}});
  CHECK(literals("!B") == Literals{{"B", false}});
  CHECK(literals(" ( A1 ) & ( !A2 ) ") == Literals{{"A1", true}, {"A2", false}});
  CHECK(literals("(Y)").empty());
  CHECK(literals("(A1 * A1)") == Literals{{"A1", true}});

  CHECK(literals_text(literals("(B * !A1 * A2)")) == "!A1&A2&B");
  CHECK(literals_text({}) == "");
}

TEST_CASE("kit power: a condition that is no conjunction of the cell's pins fails", "[kit_power]") {
  const std::set<std::string> inputs = {"A", "B"};
  const std::set<std::string> outputs = {"Y"};
  auto message = [&](const std::string& when) {
    return error_of([&] { input_literals(when, inputs, outputs, "cell.lib:12"); });
  };

  CHECK_THAT(message("(A + B)"), ContainsSubstring("cell.lib:12: when \"(A + B)\" has '+'"));
  CHECK_THAT(message("(A | B)"), ContainsSubstring("has '|'"));
  CHECK_THAT(message("!(A * B)"), ContainsSubstring("negates a parenthesised term"));
  CHECK_THAT(message("(A * !A)"), ContainsSubstring("gives A both ways"));
  CHECK_THAT(message("(A * C)"), ContainsSubstring("names C, which is no input or output pin"));
  CHECK_THAT(message(""), ContainsSubstring("is empty"));
  CHECK_THAT(message("()"), ContainsSubstring("is empty"));
  CHECK_THAT(message("(A * )"), ContainsSubstring("has an empty term"));
  CHECK_THAT(message("((A)"), ContainsSubstring("leaves a parenthesis open"));
  CHECK_THAT(message("A)"), ContainsSubstring("closes a parenthesis it never opened"));
  CHECK_THAT(message("A!B"), ContainsSubstring("has '!' after A, where '*' or the end is expected"));

  // blanks and parentheses are no operators
  CHECK_THAT(message("A B"), ContainsSubstring("has 'B' after A"));
  CHECK_THAT(message("A()"), ContainsSubstring("has '(' after A"));
  CHECK_THAT(message("(!)A"), ContainsSubstring("has an empty term"));
  CHECK_THAT(message("A (*) B"), ContainsSubstring("has '(' after A"));
  CHECK_THAT(message("()B*A"), ContainsSubstring("has an empty term"));
  CHECK_THAT(message("(A)(B)"), ContainsSubstring("has '(' after )"));
}

// BINS

TEST_CASE("kit power: each bin holds its lower edge", "[kit_power]") {
  const double low = -std::numeric_limits<double>::infinity();
  const double high = std::numeric_limits<double>::infinity();
  for (std::size_t i = 0; i < internal_bin_edges.size(); ++i) {
    INFO("internal edge " << internal_bin_edges[i]);
    CHECK(internal_bin(internal_bin_edges[i]) == i + 1);
    CHECK(internal_bin(std::nextafter(internal_bin_edges[i], low)) == i);
  }
  for (std::size_t i = 0; i < hidden_bin_edges.size(); ++i) {
    INFO("hidden edge " << hidden_bin_edges[i]);
    CHECK(hidden_bin(hidden_bin_edges[i]) == i + 1);
    CHECK(hidden_bin(std::nextafter(hidden_bin_edges[i], low)) == i);
  }
  CHECK(internal_bin(high) == power_bin_count - 1);
  CHECK(hidden_bin(low) == 0);

  CHECK(internal_bin_label(0) == "< -100");
  CHECK(internal_bin_label(3) == "-10 to 0");
  CHECK(internal_bin_label(7) == ">= 100");
  CHECK(hidden_bin_label(0) == "< -0.05");
  CHECK(hidden_bin_label(5) == "0.01 to 0.02");
  CHECK(hidden_bin_label(7) == ">= 0.05");
}

TEST_CASE("kit power: relative error is signed against the magnitude of the kit value", "[kit_power]") {
  CHECK(relative_error_percent(1.2, 1) == Approx(20));
  CHECK(relative_error_percent(-0.2, -0.5) == Approx(60));     // less negative than the kit: above it
  CHECK(relative_error_percent(-0.6, -0.5) == Approx(-20));
}

// GATES

TEST_CASE("kit power: medians just under both bounds pass", "[kit_power]") {
  // Against kit values 1 (VSS fall_power -0.5), per entry at (10,1) (10,2) (20,1) (20,2):
  // VDD rise +5 +5 +5 +5; VDD fall +12 +12 +12 -39.8; VSS rise +40.02 +50 +50 +50; VSS fall +60 x4.
  // |error| sorted: 5 x4, 12 x3, 39.8, 40.02, 50 x3, 60 x4; median (39.8 + 40.02) / 2 = 39.91.
  // Leakage 202 and 200 against 1000: -79.8 and -80, median 79.9.
  const KitPowerData data = data_of("gate_pass.lib");
  const KitPowerFigures figures = kit_power_figures(data);

  CHECK(figures.internal_entries == 16);
  CHECK(figures.internal_median_abs == Approx(39.91));
  CHECK(figures.internal_pass);
  CHECK(figures.leakage_states == 2);
  CHECK(figures.leakage_median_abs == Approx(79.9));
  CHECK(figures.leakage_pass);
  CHECK(figures.hidden_entries == 0);

  const std::string output = temporary_markdown("pass");
  CHECK(write_kit_power_report(case_path("gate_pass.lib"), kit_folder(), "LVT", "TT", output) == 0);
  const std::string text = contents(output);
  std::filesystem::remove(output);
  CHECK_THAT(text, ContainsSubstring("Internal-power gate: the median |error| over all 16 entries of output arcs is "
                                     "39.91 %, bound 40 %: PASS.\n"));
  CHECK_THAT(text, ContainsSubstring("Leakage gate: the median |error| over all 2 states is 79.90 %, bound 80 %: PASS.\n"));
  CHECK_THAT(text, ContainsSubstring("Neither library has hidden-power groups for these cells."));
}

TEST_CASE("kit power: an internal-power median just over 40 % fails", "[kit_power]") {
  // The VDD fall entry at (20,2) becomes -40.2: |error| sorted 5 x4, 12 x3, 40.02, 40.2, ...; median 40.11.
  const KitPowerFigures figures = kit_power_figures(data_of("gate_internal_over.lib"));
  CHECK(figures.internal_median_abs == Approx(40.11));
  CHECK_FALSE(figures.internal_pass);
  CHECK(figures.leakage_pass);

  const std::string output = temporary_markdown("internal_over");
  CHECK(write_kit_power_report(case_path("gate_internal_over.lib"), kit_folder(), "LVT", "TT", output) == 1);
  CHECK_THAT(contents(output), ContainsSubstring("is 40.11 %, bound 40 %: FAIL.\n"));
  std::filesystem::remove(output);
}

TEST_CASE("kit power: a leakage median just over 80 % fails", "[kit_power]") {
  // Leakage 200 and 198 against 1000: -80 and -80.2, median 80.1.
  const KitPowerFigures figures = kit_power_figures(data_of("gate_leakage_over.lib"));
  CHECK(figures.leakage_median_abs == Approx(80.1));
  CHECK_FALSE(figures.leakage_pass);
  CHECK(figures.internal_pass);

  const std::string output = temporary_markdown("leakage_over");
  CHECK(write_kit_power_report(case_path("gate_leakage_over.lib"), kit_folder(), "LVT", "TT", output) == 1);
  CHECK_THAT(contents(output), ContainsSubstring("is 80.10 %, bound 80 %: FAIL.\n"));
  std::filesystem::remove(output);
}

TEST_CASE("kit power: class figures of the gate pair", "[kit_power]") {
  const KitPowerFigures figures = kit_power_figures(data_of("gate_pass.lib"));
  REQUIRE(figures.classes.size() == 12);
  using H = PowerHistogram;

  SECTION("VDD rise_power: four equal errors, the first is worst") {
    const InternalClass& figure = class_of(figures, "VDD", "rise_power", SenseClass::unate);
    CHECK(figure.entries == 4);
    CHECK(figure.median_abs == Approx(5));
    CHECK(figure.mean_signed == Approx(5));
    CHECK(figure.worst.transition == 10);
    CHECK(figure.worst.load == 1);
    CHECK(figure.histogram == H{0, 0, 0, 0, 4, 0, 0, 0});
  }
  SECTION("VDD fall_power: the last entry is worst") {
    // +12 x3 and -39.8: median 12, mean (36 - 39.8) / 4 = -0.95.
    const InternalClass& figure = class_of(figures, "VDD", "fall_power", SenseClass::unate);
    CHECK(figure.median_abs == Approx(12));
    CHECK(figure.mean_signed == Approx(-0.95));
    CHECK(figure.worst_abs == Approx(39.8));
    CHECK(figure.worst.transition == 20);
    CHECK(figure.worst.load == 2);
    CHECK(figure.worst.own == Approx(0.602));
    CHECK(figure.histogram == H{0, 0, 1, 0, 0, 3, 0, 0});
  }
  SECTION("VSS classes") {
    // Rise +40.02 then +50 x3: median 50, mean 190.02 / 4, worst the first 50 at (10,2).
    const InternalClass& rise = class_of(figures, "VSS", "rise_power", SenseClass::unate);
    CHECK(rise.median_abs == Approx(50));
    CHECK(rise.mean_signed == Approx(47.505));
    CHECK(rise.worst.transition == 10);
    CHECK(rise.worst.load == 2);
    CHECK(rise.histogram == H{0, 0, 0, 0, 0, 0, 4, 0});
    // Fall -0.2 against -0.5 is +60 each.
    const InternalClass& fall = class_of(figures, "VSS", "fall_power", SenseClass::unate);
    CHECK(fall.mean_signed == Approx(60));
    CHECK(fall.histogram == H{0, 0, 0, 0, 0, 0, 4, 0});
  }
  SECTION("the over case moves the worst into -100 to -40") {
    const KitPowerFigures over = kit_power_figures(data_of("gate_internal_over.lib"));
    const InternalClass& figure = class_of(over, "VDD", "fall_power", SenseClass::unate);
    CHECK(figure.worst_abs == Approx(40.2));
    CHECK(figure.histogram == H{0, 1, 0, 0, 0, 3, 0, 0});
  }
}

// MATCHING

TEST_CASE("kit power: conditions match with output literals dropped and literals in any order", "[kit_power]") {
  const KitPowerData data = data_of("match.lib");
  CHECK(data.cells == std::vector<std::string>{"AO21_T", "XOR2_T"});
  REQUIRE(data.kit_paths.size() == 1);
  CHECK_THAT(data.kit_paths.front(), ContainsSubstring("asap7sc7p5t_SIMPLE_LVT_TT_nldm_000000.lib"));

  SECTION("leakage: (!A1 * A2 * B) against (B * A2 * !A1 * Y), (A1 * A2 * !B) against (!B * A1 * Y * A2)") {
    REQUIRE(data.leakage.size() == 2);
    CHECK(data.leakage[0].state == "!A1&A2&B");
    CHECK(data.leakage[0].own == 500);
    CHECK(data.leakage[0].kit == 1000);
    CHECK(data.leakage[1].state == "A1&A2&!B");
    CHECK(data.leakage[1].own == 300);
    CHECK(data.leakage[1].kit == 400);
  }
  SECTION("output arcs: (!A1 * A2) against (A2 * !A1), (!B) against !B, each at the four shipped points") {
    REQUIRE(data.internal.size() == 24);
    std::vector<std::string> arcs;
    for (const InternalEntry& entry : data.internal)
      if (arcs.empty() || arcs.back() != entry.arc + " " + entry.table) arcs.push_back(entry.arc + " " + entry.table);
    CHECK(arcs == std::vector<std::string>{"A1-Y rise_power", "A1-Y fall_power", "B-Y@(!A1&A2) rise_power",
                                           "B-Y@(!A1&A2) fall_power", "A-Y@(!B) rise_power", "A-Y@(B) rise_power"});
    // Our 3 x 3 tables hold 9 at every midpoint, so only the shipped corners give these.
    CHECK(data.internal[3].transition == 20);
    CHECK(data.internal[3].load == 2);
    CHECK(data.internal[3].own == Approx(8.8));
    CHECK(data.internal[3].kit == 8);
  }
  SECTION("sense classes from our timing groups") {
    CHECK(data.internal[0].sense == SenseClass::unate);        // A1-Y
    CHECK(data.internal[8].sense == SenseClass::when_state);   // B-Y@(!A1&A2), both B groups positive
    CHECK(data.internal[16].sense == SenseClass::non_unate);   // A-Y@(!B), XOR2_T has both senses on A
  }
  SECTION("hidden: the kit cube (B * Y) covers our (A2 * B) and (!A2 * B)") {
    REQUIRE(data.hidden.size() == 12);
    CHECK(data.hidden[0].state == "A2&B");
    CHECK(data.hidden[0].kit == 0.05);
    CHECK(data.hidden[4].state == "!A2&B");
    CHECK(data.hidden[4].kit == 0.05);
    CHECK(data.hidden[8].state == "!A2&!B");
    CHECK(data.hidden[8].kit == 0.02);
  }
}

TEST_CASE("kit power: hidden power differences in fJ", "[kit_power]") {
  // Own - kit at 10 and 20, rise then fall, per group:
  // A2&B +0.015 +0.002, 0 +0.015; !A2&B -0.035 0, 0 0; !A2&!B 0 +0.08, 0 -0.007.
  // |difference| sorted: 0 x6, 0.002, 0.007, 0.015, 0.015, 0.035, 0.08; median (0 + 0.002) / 2 = 0.001.
  const KitPowerData data = data_of("match.lib");
  const KitPowerFigures figures = kit_power_figures(data);

  CHECK(data.hidden[1].own - data.hidden[1].kit == Approx(0.002));
  CHECK(figures.hidden_entries == 12);
  CHECK(figures.hidden_median_abs == Approx(0.001));
  CHECK(figures.hidden_worst_abs == Approx(0.08));
  CHECK(figures.hidden_worst.state == "!A2&!B");
  CHECK(figures.hidden_worst.table == "rise_power");
  CHECK(figures.hidden_worst.transition == 20);
  CHECK(figures.hidden_histogram == PowerHistogram{0, 1, 0, 1, 7, 2, 0, 1});
}

TEST_CASE("kit power: class and cell figures of the matched pair", "[kit_power]") {
  // AO21_T: A1-Y +10 rise, -10 fall; B-Y@(!A1&A2) +30 rise, -50 fall. XOR2_T: +20 for !B, -30 for B.
  const KitPowerFigures figures = kit_power_figures(data_of("match.lib"));
  using H = PowerHistogram;

  CHECK(class_of(figures, "VDD", "rise_power", SenseClass::unate).median_abs == Approx(10));
  CHECK(class_of(figures, "VDD", "fall_power", SenseClass::unate).mean_signed == Approx(-10));
  CHECK(class_of(figures, "VDD", "rise_power", SenseClass::when_state).mean_signed == Approx(30));
  CHECK(class_of(figures, "VDD", "fall_power", SenseClass::when_state).median_abs == Approx(50));
  CHECK(class_of(figures, "VDD", "fall_power", SenseClass::non_unate).entries == 0);
  CHECK(class_of(figures, "VSS", "rise_power", SenseClass::unate).entries == 0);

  // Non-unate: +20 x4 then -30 x4: median 25, mean -5, worst the first -30.
  const InternalClass& non_unate = class_of(figures, "VDD", "rise_power", SenseClass::non_unate);
  CHECK(non_unate.entries == 8);
  CHECK(non_unate.median_abs == Approx(25));
  CHECK(non_unate.mean_signed == Approx(-5));
  CHECK(non_unate.worst.arc == "A-Y@(B)");
  CHECK(non_unate.worst.transition == 10);
  CHECK(non_unate.worst.load == 1);
  CHECK(non_unate.histogram == H{0, 0, 4, 0, 0, 4, 0, 0});

  // |error| 10 x8, 20 x4, 30 x8, 50 x4: median (20 + 30) / 2 over all; AO21_T (10 + 30) / 2, XOR2_T 25.
  CHECK(figures.internal_median_abs == Approx(25));
  REQUIRE(figures.cells.size() == 2);
  CHECK(figures.cells[0].entries == 16);
  CHECK(figures.cells[0].median_abs == Approx(20));
  CHECK(figures.cells[1].median_abs == Approx(25));
  CHECK(figures.furthest_cell == 1);

  // Leakage -50 and -25.
  CHECK(figures.leakage_median_abs == Approx(37.5));
}

// PICKS

TEST_CASE("kit power: the worst entry does not depend on order", "[kit_power]") {
  const InternalEntry smaller = internal_entry("P_T", 10, 1.09, 1);   // +9
  const InternalEntry larger = internal_entry("P_T", 20, 0.88, 1);    // -12

  for (const auto& entries : {std::vector<InternalEntry>{smaller, larger}, std::vector<InternalEntry>{larger, smaller}}) {
    const InternalClass& figure =
        class_of(kit_power_figures(memory_data({"P_T"}, entries)), "VDD", "rise_power", SenseClass::unate);
    CHECK(figure.worst_abs == Approx(12));
    CHECK(figure.worst.transition == 20);
  }

  SECTION("equal magnitudes keep the first entry") {
    const InternalEntry above = internal_entry("P_T", 10, 2.5, 2);   // +25
    const InternalEntry minus = internal_entry("P_T", 20, 0.75, 1);  // -25
    CHECK(class_of(kit_power_figures(memory_data({"P_T"}, {above, minus})), "VDD", "rise_power", SenseClass::unate)
              .worst.transition == 10);
    CHECK(class_of(kit_power_figures(memory_data({"P_T"}, {minus, above})), "VDD", "rise_power", SenseClass::unate)
              .worst.transition == 20);
  }
}

TEST_CASE("kit power: the worst hidden difference does not depend on order", "[kit_power]") {
  const InternalEntry any = internal_entry("P_T", 10, 1, 1);
  const HiddenEntry smaller = hidden_entry(10, 0.13, 0.1);   // +0.03
  const HiddenEntry larger = hidden_entry(20, 0.06, 0.1);    // -0.04

  for (const auto& hidden : {std::vector<HiddenEntry>{smaller, larger}, std::vector<HiddenEntry>{larger, smaller}}) {
    const KitPowerFigures figures = kit_power_figures(memory_data({"P_T"}, {any}, hidden));
    CHECK(figures.hidden_worst_abs == Approx(0.04));
    CHECK(figures.hidden_worst.transition == 20);
    CHECK(figures.hidden_median_abs == Approx(0.035));
  }

  SECTION("equal magnitudes keep the first entry") {
    const HiddenEntry up = hidden_entry(10, 0.5, 0.25);
    const HiddenEntry down = hidden_entry(20, 0, 0.25);
    CHECK(kit_power_figures(memory_data({"P_T"}, {any}, {up, down})).hidden_worst.transition == 10);
    CHECK(kit_power_figures(memory_data({"P_T"}, {any}, {down, up})).hidden_worst.transition == 20);
  }
}

TEST_CASE("kit power: the furthest cell does not depend on cell order", "[kit_power]") {
  SECTION("larger median first") {
    const KitPowerFigures figures = kit_power_figures(
        memory_data({"P_T", "Q_T"}, {internal_entry("P_T", 10, 1.08, 1), internal_entry("Q_T", 10, 0.97, 1)}));
    CHECK(figures.furthest_cell == 0);
    CHECK(figures.cells[0].median_abs == Approx(8));
  }
  SECTION("larger median last") {
    const KitPowerFigures figures = kit_power_figures(
        memory_data({"P_T", "Q_T"}, {internal_entry("P_T", 10, 1.03, 1), internal_entry("Q_T", 10, 0.92, 1)}));
    CHECK(figures.furthest_cell == 1);
    CHECK(figures.cells[1].median_abs == Approx(8));
  }
  SECTION("a tie keeps the first, and a cell without entries is never furthest") {
    const KitPowerFigures tie = kit_power_figures(
        memory_data({"P_T", "Q_T"}, {internal_entry("P_T", 10, 1.5, 2), internal_entry("Q_T", 10, 0.75, 1)}));
    CHECK(tie.furthest_cell == 0);
    const KitPowerFigures empty_first =
        kit_power_figures(memory_data({"E_T", "P_T"}, {internal_entry("P_T", 10, 1.01, 1)}));
    CHECK(empty_first.cells[0].entries == 0);
    CHECK(empty_first.furthest_cell == 1);
  }
}

TEST_CASE("kit power: figures refuse data they cannot gate or place", "[kit_power]") {
  KitPowerData no_internal = memory_data({"P_T"}, {});
  CHECK_THAT(error_of([&] { kit_power_figures(no_internal); }),
             ContainsSubstring("memory.lib: no internal-power entry of an output arc"));

  KitPowerData no_leakage = memory_data({"P_T"}, {internal_entry("P_T", 10, 1, 1)});
  no_leakage.leakage.clear();
  CHECK_THAT(error_of([&] { kit_power_figures(no_leakage); }), ContainsSubstring("memory.lib: no leakage state"));

  InternalEntry stray = internal_entry("P_T", 10, 1, 1);
  stray.rail = "VBB";
  CHECK_THAT(error_of([&] { kit_power_figures(memory_data({"P_T"}, {stray})); }),
             ContainsSubstring("unknown cell, rail or table"));
  CHECK_THAT(error_of([&] { kit_power_figures(memory_data({"Q_T"}, {internal_entry("P_T", 10, 1, 1)})); }),
             ContainsSubstring("unknown cell, rail or table"));
  CHECK_THAT(error_of([&] { kit_power_figures(memory_data({"P_T"}, {internal_entry("P_T", 10, 1, 0)})); }),
             ContainsSubstring("no finite relative error"));
}

// COUNTERPARTS

TEST_CASE("kit power: a group without counterpart fails naming both files", "[kit_power]") {
  SECTION("kit VSS internal_power group absent from ours") {
    const std::string text = error_of([] { data_of("missing_vss.lib"); });
    CHECK_THAT(text, ContainsSubstring(kit_file() + ":63: internal_power group of INV_T pin Y "
                                                    "(related_pin A, VSS, no when) has no counterpart in " +
                                       case_path("missing_vss.lib")));
  }
  SECTION("kit leakage state absent from ours") {
    const std::string text = error_of([] { data_of("missing_state.lib"); });
    CHECK_THAT(text, ContainsSubstring(kit_file() + ":17: leakage_power group of INV_T (VDD, when (A * !Y)) "
                                                    "has no counterpart in " +
                                       case_path("missing_state.lib")));
  }
  SECTION("our hidden group absent from the kit") {
    const std::string text = error_of([] { data_of("extra_hidden.lib"); });
    CHECK_THAT(text, ContainsSubstring(case_path("extra_hidden.lib") + ":58: hidden internal_power group of INV_T "
                                                                       "pin A (VDD, no when) has no counterpart in " +
                                       kit_file()));
  }
}

// BAD INPUT

TEST_CASE("kit power: a garbled or missing input fails with a clear message", "[kit_power]") {
  auto message = [](const std::string& name) { return error_of([&] { data_of(name); }); };

  SECTION("missing Liberty") {
    CHECK_THAT(message("absent.lib"), ContainsSubstring("absent.lib: cannot open"));
  }
  SECTION("missing kit folder") {
    CHECK_THAT(error_of([] { collect_kit_power(case_path("gate_pass.lib"), case_path("no_kit"), "LVT", "TT"); }),
               ContainsSubstring("no_kit does not exist"));
  }
  SECTION("no kit file for the corner") {
    CHECK_THAT(error_of([] { collect_kit_power(case_path("gate_pass.lib"), kit_folder(), "LVT", "SS"); }),
               ContainsSubstring("no shipped Liberty file"));
  }
  SECTION("cell absent from the kit") {
    CHECK_THAT(message("absent_cell.lib"), ContainsSubstring("has cell NOR2_T"));
  }
  SECTION("garbled number") {
    const std::string text = message("garbled_values.lib");
    CHECK_THAT(text, ContainsSubstring("garbled_values.lib:35: rise_power (power_3x3) values row 3"));
    CHECK_THAT(text, ContainsSubstring("garbled number '1.O5'"));
  }
  SECTION("unbalanced braces") {
    CHECK_THAT(message("garbled_syntax.lib"),
               ContainsSubstring("garbled_syntax.lib:2: group library (kit_power_garbled_syntax) is not closed"));
  }
  SECTION("disjunction as a state") {
    CHECK_THAT(message("garbled_when.lib"),
               ContainsSubstring("garbled_when.lib:20: when \"(A + !A)\" has '+', where only a conjunction"));
  }
  SECTION("shipped point missing from our grid") {
    const std::string text = message("off_grid.lib");
    CHECK_THAT(text, ContainsSubstring("off_grid.lib:34: rise_power of internal_power group of INV_T pin Y"));
    CHECK_THAT(text, ContainsSubstring("lacks the shipped index_1 point 20 of " + kit_file() + ":56"));
  }
  SECTION("template axes named the other way round") {
    const std::string text = message("swapped_axes.lib");
    CHECK_THAT(text, ContainsSubstring("swapped_axes.lib:6: template power_3x3 has variable_1 "
                                       "'total_output_net_capacitance' where " + kit_file()));
  }
  SECTION("no timing group to class the arc") {
    CHECK_THAT(message("no_timing.lib"), ContainsSubstring("has no timing group of the same arc and condition"));
  }
  SECTION("zero kit entry") {
    CHECK_THAT(message("zero_kit.lib"),
               ContainsSubstring(kit_file() + ":231: rise_power of internal_power group of BUF_T pin Y "
                                              "(related_pin A, VDD, no when) is zero at (10, 2)"));
  }
  SECTION("unwritable report") {
    CHECK_THAT(error_of([] {
                 write_kit_power_report(case_path("match.lib"), kit_folder(), "LVT", "TT", "/nonexistent/folder/power.md");
               }),
               ContainsSubstring("/nonexistent/folder/power.md: cannot write"));
  }
}

// MARKDOWN

TEST_CASE("kit power: markdown of the matched pair", "[kit_power]") {
  const KitPowerData data = data_of("match.lib");
  const std::string text = kit_power_markdown(data, kit_power_figures(data));

  CHECK_THAT(text, ContainsSubstring("`match.lib` against `asap7sc7p5t_SIMPLE_LVT_TT_nldm_000000.lib`, at the shipped "
                                     "grid points only"));
  CHECK_THAT(text, ContainsSubstring("| rail | table | class | entries | median \\|error\\| % | mean error % | "
                                     "worst error % | worst at | < -100 | -100 to -40 | -40 to -10 | -10 to 0 | "
                                     "0 to 10 | 10 to 40 | 40 to 100 | >= 100 |\n"));
  CHECK_THAT(text, ContainsSubstring("| VDD | rise_power | non-unate | 8 | 25.00 | -5.00 | -30.00 | `XOR2_T A-Y@(B)` "
                                     "at (10, 1) | 0 | 0 | 4 | 0 | 0 | 4 | 0 | 0 |\n"));
  CHECK_THAT(text, ContainsSubstring("| VSS | fall_power | non-unate | 0 | - | - | - | - | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |\n"));
  CHECK_THAT(text, ContainsSubstring("| AO21_T | 16 | 20.00 |\n| XOR2_T | 8 | 25.00 |\n"));
  CHECK_THAT(text, ContainsSubstring("The furthest cell is XOR2_T, median |error| 25.00 %."));
  CHECK_THAT(text, ContainsSubstring("Internal-power gate: the median |error| over all 24 entries of output arcs is "
                                     "25.00 %, bound 40 %: PASS.\n"));
  CHECK_THAT(text, ContainsSubstring("| AO21_T | `!A1&A2&B` | 500.0 | 1000.0 | 0.500 | -50.00 |\n"));
  CHECK_THAT(text, ContainsSubstring("| AO21_T | `A1&A2&!B` | 300.0 | 400.0 | 0.750 | -25.00 |\n"));
  CHECK_THAT(text, ContainsSubstring("Leakage gate: the median |error| over all 2 states is 37.50 %, bound 80 %: PASS.\n"));
  CHECK_THAT(text, ContainsSubstring("reads 21 to 44 % below the kit's leakage (median 39 %)"));
  CHECK_THAT(text, ContainsSubstring("| 12 | 0.0010 | 0.0800 | `AO21_T A1@(!A2&!B)` VSS rise_power at 20 | "
                                     "0 | 1 | 0 | 1 | 7 | 2 | 0 | 1 |\n"));

  const std::string output = temporary_markdown("match");
  CHECK(write_kit_power_report(case_path("match.lib"), kit_folder(), "LVT", "TT", output) == 0);
  CHECK(contents(output) == std::string(kKitPowerFirstLine) + "\n\n" + text);
  std::filesystem::remove(output);
}

TEST_CASE("kit power: the structure check finds a lost heading and a table row run into its separator",
          "[kit_power]") {
  const std::string whole = "## Power against the kit\n\n### Internal power of output arcs\n\n| a | b \\| c |\n"
                            "|---|--:|\n| 1 | 2 |\n\n### Leakage\n\n| cell | pW |\n|---|--:|\n| X | 3 |\n\n"
                            "### Hidden power\n\nNone.\n";
  CHECK(markdown_problems(whole, kReportHeadings).empty());

  auto without = [&](const std::string& from, const std::string& to) {
    std::string text = whole;
    text.replace(text.find(from), from.size(), to);
    return markdown_problems(text, kReportHeadings);
  };
  CHECK_FALSE(without("### Leakage\n\n", "").empty());
  CHECK_FALSE(without("|---|--:|\n| X", "|---|--:|| X").empty());
  CHECK_FALSE(without("|---|--:|\n| 1", "|---|--:|| 1").empty());
  CHECK_FALSE(without("| 1 | 2 |", "| 1 |").empty());
  CHECK_FALSE(without("| 1 | 2 |", "| 1 | 2").empty());
  CHECK_FALSE(without("|---|--:|\n| 1 | 2 |\n", "| 1 | 2 |\n").empty());
  CHECK_FALSE(without("\n\n| cell", "\n| cell").empty());
  CHECK_FALSE(without("| X | 3 |\n\n", "| X | 3 |\n").empty());
  CHECK_FALSE(without("### Hidden power", "### Hidden").empty());
}

TEST_CASE("kit power: every report keeps its headings and whole tables", "[kit_power]") {
  const std::vector<std::pair<std::string, std::string>> cases{
      {"match.lib", "kit"}, {"gate_pass.lib", "kit"}, {"vdd_sum_equal.lib", "kit_vdd"}, {"vdd_sum_off.lib", "kit_vdd"}};
  for (const auto& [library, folder] : cases) {
    INFO(library);
    const bool vdd_only = folder == "kit_vdd";
    const std::string output = temporary_markdown("structure");
    CHECK(write_kit_power_report(case_path(library), case_path(folder), vdd_only ? "RVT" : "LVT",
                                 vdd_only ? "FF" : "TT", output) == 0);
    const std::string text = contents(output);
    std::filesystem::remove(output);
    for (const std::string& problem : markdown_problems(text, kReportHeadings)) FAIL_CHECK(problem);
    CHECK(std::count(text.begin(), text.end(), '|') > 0);
  }
}

// GROUP CHECKS

TEST_CASE("kit power: our groups must name their pins, rails and senses", "[kit_power]") {
  const Scratch scratch;
  auto message = [&](const std::string& name, const std::vector<std::pair<std::string, std::string>>& edits) {
    const std::string path = scratch.library("gate_pass.lib", name, edits);
    return error_of([&] { collect_kit_power(path, kit_folder(), "LVT", "TT"); });
  };
  const std::string vdd_arc = "related_pin : \"A\";\n        related_pg_pin : VDD;";

  CHECK_THAT(message("no_cells.lib", {{"cell (INV_T)", "type (INV_T)"}}), ContainsSubstring("no cell groups to compare"));
  CHECK_THAT(message("no_cell_name.lib", {{"cell (INV_T)", "cell ()"}}),
             ContainsSubstring("no_cell_name.lib:12: cell group has no name"));
  CHECK_THAT(message("no_pin_name.lib", {{"pin (A)", "pin ()"}}), ContainsSubstring("pin group of cell INV_T has no name"));
  CHECK_THAT(message("internal_pin.lib", {{"direction : input;", "direction : internal;"}}),
             ContainsSubstring("pin A of cell INV_T has direction 'internal', neither input nor output"));
  CHECK_THAT(message("no_related_pin.lib", {{vdd_arc, "related_pg_pin : VDD;"}}),
             ContainsSubstring("internal_power group of INV_T pin Y has no related_pin"));
  CHECK_THAT(message("no_arc_rail.lib", {{vdd_arc, "related_pin : \"A\";"}}),
             ContainsSubstring("internal_power group of INV_T pin Y has no related_pg_pin"));
  CHECK_THAT(message("stray_rail.lib", {{"related_pg_pin : VSS;", "related_pg_pin : VBB;"}}),
             ContainsSubstring("(related_pin A, VBB, no when) has related_pg_pin VBB, neither VDD nor VSS"));
  CHECK_THAT(message("no_leakage_rail.lib", {{"when : \"(!A)\";\n      related_pg_pin : VDD;", "when : \"(!A)\";"}}),
             ContainsSubstring("leakage_power group of INV_T has no related_pg_pin"));
  CHECK_THAT(message("no_sense.lib", {{"timing_sense : negative_unate;", ""}}),
             ContainsSubstring("timing group of INV_T (related_pin A) has no timing_sense"));
  CHECK_THAT(message("bad_sense.lib", {{"timing_sense : negative_unate;", "timing_sense : negative;"}}),
             ContainsSubstring("timing_sense 'negative' is none of positive_unate, negative_unate, non_unate"));
}

TEST_CASE("kit power: repeated or ambiguous groups fail", "[kit_power]") {
  const Scratch scratch;
  const std::string vss_group =
      "      internal_power () {\n        related_pin : \"A\";\n        related_pg_pin : VSS;";

  SECTION("our group repeats a condition") {
    const std::string doubled = scratch.library(
        "gate_pass.lib", "repeat.lib",
        {{vss_group, "      internal_power () {\n        related_pin : \"A\";\n        related_pg_pin : VSS;\n"
                     "      }\n" + vss_group}});
    CHECK_THAT(error_of([&] { collect_kit_power(doubled, kit_folder(), "LVT", "TT"); }),
               ContainsSubstring("repeat.lib:45: internal_power group of INV_T pin Y (related_pin A, VSS, no when) "
                                 "repeats the condition of the one at line 41"));
  }
  SECTION("two kit cubes cover one of our states") {
    // (A2 * Y) and (B * Y) both hold A2&B.
    const std::string folder = scratch.kit(
        "two_cubes", {{"        when : \"(B * Y)\";",
                       "        when : \"(A2 * Y)\";\n        related_pg_pin : VSS;\n      }\n"
                       "      internal_power () {\n        when : \"(B * Y)\";"}});
    CHECK_THAT(error_of([&] { collect_kit_power(case_path("match.lib"), folder, "LVT", "TT"); }),
               ContainsSubstring("match.lib:70: hidden internal_power group of AO21_T pin A1 (VSS, when (A2 * B)) "
                                 "is covered by both"));
  }
}

TEST_CASE("kit power: tables must pair up on the same axes", "[kit_power]") {
  const Scratch scratch;
  auto message = [&](const std::string& base, const std::string& name,
                     const std::vector<std::pair<std::string, std::string>>& edits, const std::string& folder) {
    const std::string path = scratch.library(base, name, edits);
    return error_of([&] { collect_kit_power(path, folder, "LVT", "TT"); });
  };
  const std::string vdd_fall = "        fall_power (power_3x3) {\n          values (\"1.12, 9, 1.12\", \"9, 9, 9\", "
                               "\"1.12, 9, 0.602\");\n        }\n";

  SECTION("second fall_power") {
    CHECK_THAT(message("gate_pass.lib", "second.lib", {{vdd_fall, vdd_fall + vdd_fall}}, kit_folder()),
               ContainsSubstring("second fall_power in internal_power group of INV_T pin Y (related_pin A, VDD"));
  }
  SECTION("kit table without ours") {
    const std::string text = message("gate_pass.lib", "no_fall.lib", {{vdd_fall, ""}}, kit_folder());
    CHECK_THAT(text, ContainsSubstring(kit_file() + ":59: internal_power group of INV_T pin Y (related_pin A, VDD, "
                                                    "no when) has fall_power and its counterpart at "));
    CHECK_THAT(text, ContainsSubstring("no_fall.lib:31 has none"));
  }
  SECTION("our table without the kit's") {
    const std::string text = message(
        "match.lib", "extra_fall.lib",
        {{"values (\"1.2, 9, 1.2\", \"9, 9, 9\", \"1.2, 9, 1.2\");\n        }\n",
          "values (\"1.2, 9, 1.2\", \"9, 9, 9\", \"1.2, 9, 1.2\");\n        }\n        fall_power (power_3x3) {\n"
          "          values (\"1, 1, 1\", \"1, 1, 1\", \"1, 1, 1\");\n        }\n"}},
        kit_folder());
    CHECK_THAT(text, ContainsSubstring("internal_power group of XOR2_T pin Y (related_pin A, VDD, when (!B)) has "
                                       "fall_power and its counterpart at " + kit_file() + ":"));
  }
  SECTION("neither table") {
    const std::string folder =
        scratch.kit("no_tables", {{"        when : \"!B\";\n        related_pg_pin : VDD;\n        rise_power (power_2x2) {\n"
                                   "          values (\"1, 1\", \"1, 1\");\n        }\n",
                                   "        when : \"!B\";\n        related_pg_pin : VDD;\n"}});
    CHECK_THAT(message("match.lib", "no_tables.lib",
                       {{"        rise_power (power_3x3) {\n          values (\"1.2, 9, 1.2\", \"9, 9, 9\", "
                         "\"1.2, 9, 1.2\");\n        }\n", ""}},
                       folder),
               ContainsSubstring("(related_pin A, VDD, when (!B)) and its counterpart at "));
  }
  SECTION("a second index on a one-dimensional table") {
    CHECK_THAT(message("match.lib", "second_index.lib",
                       {{"values (\"0.065, 0.5, 0.062\");",
                         "index_2 (\"1, 2, 3\");\n          values (\"0.065, 0.065, 0.065\", \"0.5, 0.5, 0.5\", "
                         "\"0.062, 0.062, 0.062\");"}},
                       kit_folder()),
               ContainsSubstring("rise_power of hidden internal_power group of AO21_T pin A1 (VSS, when (A2 * B)) "
                                 "has an index_2"));
  }
  SECTION("our template missing") {
    CHECK_THAT(message("gate_pass.lib", "no_template.lib", {{"power_lut_template (power_3x3)", "power_lut_template (other)"}},
                       kit_folder()),
               ContainsSubstring("names template power_3x3, which the library does not define"));
  }
}

TEST_CASE("kit power: leakage values must be single nonzero numbers", "[kit_power]") {
  const Scratch scratch;

  const std::string two = scratch.library("gate_pass.lib", "two_values.lib", {{"value : 202;", "value : \"202, 3\";"}});
  CHECK_THAT(error_of([&] { collect_kit_power(two, kit_folder(), "LVT", "TT"); }),
             ContainsSubstring("two_values.lib:14: value '202, 3' is not one number"));

  const std::string garbled = scratch.library("gate_pass.lib", "garbled_value.lib", {{"value : 202;", "value : 2O2;"}});
  CHECK_THAT(error_of([&] { collect_kit_power(garbled, kit_folder(), "LVT", "TT"); }),
             ContainsSubstring("garbled_value.lib:14: value: garbled number '2O2'"));

  const std::string folder = scratch.kit("zero_leakage", {{"value : 1000;\n      when : \"(A * !Y)\";",
                                                           "value : 0;\n      when : \"(A * !Y)\";"}});
  CHECK_THAT(error_of([&] { collect_kit_power(case_path("gate_pass.lib"), folder, "LVT", "TT"); }),
             ContainsSubstring("leakage_power group of INV_T (VDD, when (A * !Y)) has value 0"));
}

// KIT CELLS ON VDD ALONE

TEST_CASE("kit power: a cell the kit books on VDD alone is compared as one sum per grid point", "[kit_power]") {
  // NAND_T sums of the kit's VDD rise and fall at (10,1) (10,2) (20,1) (20,2): A-Y 0.68 0.71 0.74 0.78,
  // B-Y 0.45 0.48 0.51 0.54. Ours split them differently between rails and edges, with the same sums.
  const KitPowerData data = vdd_data_of("vdd_sum_equal.lib");
  REQUIRE(data.summed.size() == 1);
  CHECK(data.summed[0].cell == "NAND_T");
  CHECK(data.summed[0].kit_path == vdd_kit_file());
  CHECK(data.summed[0].hidden);

  REQUIRE(data.internal.size() == 24);
  std::vector<double> kit_sums;
  for (const InternalEntry& entry : data.internal) {
    INFO(entry.cell << " " << entry.arc << " " << entry.rail << " " << entry.table);
    if (entry.cell == "INV_T") {
      CHECK(entry.rail != summed_rail);
      CHECK(entry.table != summed_table);
      continue;
    }
    CHECK(entry.rail == summed_rail);
    CHECK(entry.table == summed_table);
    CHECK(entry.own == Approx(entry.kit).margin(1e-12));
    kit_sums.push_back(entry.kit);
  }
  const std::vector<double> expected = {0.68, 0.71, 0.74, 0.78, 0.45, 0.48, 0.51, 0.54};
  REQUIRE(kit_sums.size() == expected.size());
  for (std::size_t i = 0; i < expected.size(); ++i) CHECK(kit_sums[i] == Approx(expected[i]).margin(1e-12));

  SECTION("hidden power is summed too, without the kit's default groups") {
    // A@(!B): -0.14 + 0.15 and -0.15 + 0.17; B@(!A): -0.23 + 0.24 and -0.24 + 0.26. The kit's defaults would
    // give 0.4 on A and 0.2 on B.
    REQUIRE(data.hidden.size() == 4);
    const std::vector<double> hidden_sums = {0.01, 0.02, 0.01, 0.02};
    for (std::size_t i = 0; i < data.hidden.size(); ++i) {
      CHECK(data.hidden[i].rail == summed_rail);
      CHECK(data.hidden[i].table == summed_table);
      CHECK(data.hidden[i].kit == Approx(hidden_sums[i]).margin(1e-12));
      CHECK(data.hidden[i].own == Approx(hidden_sums[i]).margin(1e-12));
    }
    CHECK(data.hidden[0].state == "!B");
    CHECK(data.hidden[2].state == "!A");
  }

  SECTION("figures and report") {
    const KitPowerFigures figures = kit_power_figures(data);
    CHECK(figures.internal_entries == 24);
    CHECK(figures.summed_entries == 8);
    REQUIRE(figures.classes.size() == 15);
    CHECK(class_of(figures, summed_rail, summed_table, SenseClass::unate).entries == 8);
    CHECK(class_of(figures, "VDD", "rise_power", SenseClass::unate).entries == 4);
    CHECK(figures.internal_median_abs == Approx(0).margin(1e-9));
    CHECK(figures.internal_pass);

    const std::string output = temporary_markdown("vdd_sum_equal");
    CHECK(write_kit_power_report(case_path("vdd_sum_equal.lib"), vdd_kit_folder(), "RVT", "FF", output) == 0);
    const std::string text = contents(output);
    std::filesystem::remove(output);
    CHECK_THAT(text, ContainsSubstring("The kit books the cells below on VDD alone, with its own split of the energy "
                                       "between the rise and fall edges, so they are compared as a sum over both "
                                       "rails and both edges"));
    CHECK_THAT(text, ContainsSubstring("| cell | kit file | hidden power |\n|---|---|---|\n| NAND_T | "
                                       "`asap7sc7p5t_SIMPLE_RVT_FF_nldm_000000.lib` | summed the same way |\n\n"));
    CHECK_THAT(text, ContainsSubstring("| VDD+VSS | rise+fall | unate | 8 | 0.00 |"));
    CHECK_THAT(text, ContainsSubstring("Internal-power gate: the median |error| over all 24 entries of output arcs "
                                       "(8 of them sums over both rails and both edges) is 0.00 %, bound 40 %: "
                                       "PASS.\n"));
    CHECK_THAT(text, ContainsSubstring("The kit writes 2 groups without `when` beside `when` groups of the same arc "
                                       "and rail."));
    CHECK_THAT(text, ContainsSubstring("- `asap7sc7p5t_SIMPLE_RVT_FF_nldm_000000.lib:121 hidden internal_power group "
                                       "of NAND_T pin A (VDD, no when)`\n"));
  }
}

// The shipped RVT FF files write a default group beside the when groups of MAJx2's arcs.
TEST_CASE("kit power: a kit default beside its state groups of an arc is left out and listed", "[kit_power]") {
  Scratch scratch;
  const std::string states_only = scratch.library("vdd_sum_equal.lib", "states_only.lib", {
      {"related_pin : \"A\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n      }\n"
       "      timing () {\n        related_pin : \"B\";",
       "related_pin : \"A\";\n        when : \"B\";\n        timing_sense : negative_unate;\n        timing_type : "
       "combinational;\n      }\n      timing () {\n        related_pin : \"B\";"},
      {"related_pin : \"A\";\n        related_pg_pin : VDD;\n        rise_power (power_3x3) {\n          values (\"0.37",
       "related_pin : \"A\";\n        when : \"B\";\n        related_pg_pin : VDD;\n        rise_power (power_3x3) {\n"
       "          values (\"0.37"},
      {"related_pin : \"A\";\n        related_pg_pin : VSS;\n        rise_power (power_3x3) {\n          values (\"-0.10",
       "related_pin : \"A\";\n        when : \"B\";\n        related_pg_pin : VSS;\n        rise_power (power_3x3) {\n"
       "          values (\"-0.10"},
  });
  // the kit's default of A-Y holds 5 fJ everywhere, which no entry may show
  const std::string kit = scratch.kit("kit_with_default", {
      {"related_pin : \"A\";\n        related_pg_pin : VDD;\n        rise_power (power_2x2) {\n"
       "          values (\"0.60, 0.62\", \"0.64, 0.66\");",
       "related_pin : \"A\";\n        related_pg_pin : VDD;\n        rise_power (power_2x2) {\n"
       "          values (\"5, 5\", \"5, 5\");\n        }\n        fall_power (power_2x2) {\n"
       "          values (\"5, 5\", \"5, 5\");\n        }\n      }\n      internal_power () {\n"
       "        related_pin : \"A\";\n        when : \"(B)\";\n        related_pg_pin : VDD;\n"
       "        rise_power (power_2x2) {\n          values (\"0.60, 0.62\", \"0.64, 0.66\");"},
  }, vdd_kit_file());

  const KitPowerData data = collect_kit_power(states_only, kit, "RVT", "FF");
  REQUIRE(data.defaults_left_out.size() == 3);
  CHECK_THAT(data.defaults_left_out[0],
             ContainsSubstring("internal_power group of NAND_T pin Y (related_pin A, VDD, no when)"));
  CHECK_THAT(data.defaults_left_out[1], ContainsSubstring("hidden internal_power group of NAND_T pin A (VDD, no when)"));
  CHECK_THAT(data.defaults_left_out[2], ContainsSubstring("hidden internal_power group of NAND_T pin B (VDD, no when)"));
  REQUIRE(data.internal.size() == 24);
  for (const InternalEntry& entry : data.internal) {
    INFO(entry.cell << " " << entry.arc << " " << entry.rail << " " << entry.table);
    CHECK(entry.kit < 1.5);
    CHECK(entry.own == Approx(entry.kit).margin(1e-12));
  }
  CHECK(std::count_if(data.internal.begin(), data.internal.end(),
                      [](const InternalEntry& entry) { return entry.arc == "A-Y@(B)"; }) == 4);

  SECTION("a default of ours beside our states takes the kit's default") {
    const std::string state_groups =
        "      internal_power () {\n        related_pin : \"A\";\n        when : \"B\";\n        related_pg_pin : VDD;\n"
        "        rise_power (power_3x3) {\n          values (\"0.37, 9, 0.38\", \"9, 9, 9\", \"0.40, 9, 0.41\");\n        }\n"
        "        fall_power (power_3x3) {\n          values (\"-0.03, 9, -0.03\", \"9, 9, 9\", \"-0.04, 9, -0.04\");\n"
        "        }\n      }\n"
        "      internal_power () {\n        related_pin : \"A\";\n        when : \"B\";\n        related_pg_pin : VSS;\n"
        "        rise_power (power_3x3) {\n          values (\"-0.10, 9, -0.09\", \"9, 9, 9\", \"-0.08, 9, -0.07\");\n"
        "        }\n        fall_power (power_3x3) {\n          values (\"0.44, 9, 0.45\", \"9, 9, 9\", \"0.46, 9, 0.48\");\n"
        "        }\n      }\n";
    const std::string with_default = scratch.library("vdd_sum_equal.lib", "with_default.lib", {
        {"      timing () {\n        related_pin : \"B\";",
         "      timing () {\n        related_pin : \"A\";\n        when : \"B\";\n        timing_sense : negative_unate;\n"
         "        timing_type : combinational;\n      }\n      timing () {\n        related_pin : \"B\";"},
        {"      internal_power () {\n        related_pin : \"A\";\n        related_pg_pin : VDD;\n"
         "        rise_power (power_3x3) {\n          values (\"0.37",
         state_groups + "      internal_power () {\n        related_pin : \"A\";\n        related_pg_pin : VDD;\n"
                        "        rise_power (power_3x3) {\n          values (\"0.37"},
    });
    const KitPowerData kept = collect_kit_power(with_default, kit, "RVT", "FF");
    REQUIRE(kept.defaults_left_out.size() == 2);
    CHECK_THAT(kept.defaults_left_out[0], ContainsSubstring("hidden internal_power group of NAND_T pin A"));
    const auto against_default = std::count_if(kept.internal.begin(), kept.internal.end(), [](const InternalEntry& entry) {
      return entry.arc == "A-Y" && entry.kit == Approx(10).margin(1e-12);
    });
    CHECK(against_default == 4);
  }
}

TEST_CASE("kit power: a library without such cells reports as before", "[kit_power]") {
  const KitPowerData data = data_of("match.lib");
  const KitPowerFigures figures = kit_power_figures(data);
  CHECK(data.summed.empty());
  CHECK(figures.summed_entries == 0);
  CHECK(figures.classes.size() == 12);
  const std::string text = kit_power_markdown(data, figures);
  CHECK_THAT(text, !ContainsSubstring("VDD alone"));
  CHECK_THAT(text, !ContainsSubstring(summed_rail));
  CHECK_THAT(text, !ContainsSubstring("of them sums"));
}

TEST_CASE("kit power: a summed entry carries the error of the two sums", "[kit_power]") {
  // A-Y at (20, 2): own 0.41 - 0.04 - 0.07 + 0.55 = 0.85 against the kit's 0.66 + 0.12 = 0.78,
  // so (0.85 - 0.78) / 0.78 = +8.974359 %. Every other entry is 0.
  const KitPowerData data = vdd_data_of("vdd_sum_off.lib");
  const InternalEntry* moved = nullptr;
  for (const InternalEntry& entry : data.internal) {
    if (entry.cell == "NAND_T" && entry.arc == "A-Y" && entry.transition == 20 && entry.load == 2) {
      moved = &entry;
      continue;
    }
    CHECK(relative_error_percent(entry.own, entry.kit) == Approx(0).margin(1e-9));
  }
  REQUIRE(moved);
  CHECK(moved->own == Approx(0.85).margin(1e-12));
  CHECK(moved->kit == Approx(0.78).margin(1e-12));
  CHECK(relative_error_percent(moved->own, moved->kit) == Approx(8.974359).margin(1e-6));

  const KitPowerFigures figures = kit_power_figures(data);
  const InternalClass& summed = class_of(figures, summed_rail, summed_table, SenseClass::unate);
  CHECK(summed.worst_abs == Approx(8.974359).margin(1e-6));
  CHECK(summed.worst.arc == "A-Y");
  CHECK(summed.worst.transition == 20);
  CHECK(summed.worst.load == 2);
  CHECK(summed.mean_signed == Approx(8.974359 / 8).margin(1e-6));
  CHECK(summed.histogram[3] + summed.histogram[4] == 8);
  CHECK(figures.internal_median_abs == Approx(0).margin(1e-9));
}

TEST_CASE("kit power: summed entries gate and pick their worst like any other", "[kit_power]") {
  auto summed_entry = [](double transition, double own, double kit) {
    InternalEntry entry = internal_entry("P_T", transition, own, kit);
    entry.rail = summed_rail;
    entry.table = summed_table;
    return entry;
  };

  SECTION("median just under and just over 40 %") {
    // 39.98 and 40.00 give 39.99; 39.98 and 40.04 give 40.01.
    const KitPowerFigures under =
        kit_power_figures(memory_data({"P_T"}, {summed_entry(10, 1.3998, 1), summed_entry(20, 1.4, 1)}));
    CHECK(under.internal_median_abs == Approx(39.99));
    CHECK(under.internal_pass);
    const KitPowerFigures over =
        kit_power_figures(memory_data({"P_T"}, {summed_entry(10, 1.3998, 1), summed_entry(20, 1.4004, 1)}));
    CHECK(over.internal_median_abs == Approx(40.01));
    CHECK_FALSE(over.internal_pass);
  }
  SECTION("the worst does not depend on order") {
    const InternalEntry smaller = summed_entry(10, 1.09, 1);   // +9
    const InternalEntry larger = summed_entry(20, 0.88, 1);    // -12
    for (const auto& entries :
         {std::vector<InternalEntry>{smaller, larger}, std::vector<InternalEntry>{larger, smaller}}) {
      const InternalClass& figure =
          class_of(kit_power_figures(memory_data({"P_T"}, entries)), summed_rail, summed_table, SenseClass::unate);
      CHECK(figure.worst_abs == Approx(12));
      CHECK(figure.worst.transition == 20);
    }
  }
  SECTION("a summed rail with a single table is unknown") {
    InternalEntry stray = summed_entry(10, 1, 1);
    stray.table = "rise_power";
    CHECK_THAT(error_of([&] { kit_power_figures(memory_data({"P_T"}, {stray})); }),
               ContainsSubstring("unknown cell, rail or table"));
  }
}

TEST_CASE("kit power: a kit cell with VSS groups on some arcs only is refused naming the group", "[kit_power]") {
  CHECK_THAT(error_of([] { vdd_data_of("vdd_sum_mixed.lib"); }),
             ContainsSubstring(case_path("vdd_sum_mixed.lib") + ":41: internal_power group of MIX_T pin Y "
                                                               "(related_pin A, VSS, no when) has no counterpart in " +
                               vdd_kit_file()));
}

TEST_CASE("kit power: every group of a summed cell must find its counterpart and its other rail", "[kit_power]") {
  const Scratch scratch;

  SECTION("kit VDD group without counterpart") {
    const std::string folder = scratch.kit(
        "extra_vdd", {{"          values (\"0.08, 0.09\", \"0.10, 0.12\");\n        }\n      }\n",
                       "          values (\"0.08, 0.09\", \"0.10, 0.12\");\n        }\n      }\n"
                       "      internal_power () {\n        related_pin : \"A\";\n        when : \"B\";\n"
                       "        related_pg_pin : VDD;\n        rise_power (power_2x2) {\n"
                       "          values (\"1, 1\", \"1, 1\");\n        }\n      }\n"}},
        vdd_kit_file());
    CHECK_THAT(error_of([&] { collect_kit_power(case_path("vdd_sum_equal.lib"), folder, "RVT", "FF"); }),
               ContainsSubstring("asap7sc7p5t_SIMPLE_RVT_FF_nldm_000000.lib:98: internal_power group of NAND_T pin Y "
                                 "(related_pin A, VDD, when B) has no counterpart in " +
                                 case_path("vdd_sum_equal.lib")));
  }
  SECTION("our VDD group without a VSS group of the same arc and condition") {
    const std::string path = scratch.library(
        "vdd_sum_equal.lib", "lone_vdd.lib",
        {{"related_pin : \"B\";\n        related_pg_pin : VSS;",
          "related_pin : \"B\";\n        when : \"(A)\";\n        related_pg_pin : VSS;"}});
    CHECK_THAT(error_of([&] { collect_kit_power(path, vdd_kit_folder(), "RVT", "FF"); }),
               ContainsSubstring("lone_vdd.lib:104: internal_power group of NAND_T pin Y (related_pin B, VDD, no when) "
                                 "has no VSS group of the same arc and condition to be summed with"));
  }
  SECTION("our VSS group without a VDD group") {
    const std::string path = scratch.library(
        "vdd_sum_equal.lib", "lone_vss.lib",
        {{"      internal_power () {\n        related_pin : \"B\";\n        related_pg_pin : VDD;\n"
          "        rise_power (power_3x3) {\n          values (\"0.20, 9, 0.21\", \"9, 9, 9\", \"0.22, 9, 0.23\");\n"
          "        }\n        fall_power (power_3x3) {\n"
          "          values (\"-0.02, 9, -0.02\", \"9, 9, 9\", \"-0.02, 9, -0.03\");\n        }\n      }\n",
          ""}});
    CHECK_THAT(error_of([&] { collect_kit_power(path, vdd_kit_folder(), "RVT", "FF"); }),
               ContainsSubstring("lone_vss.lib:104: internal_power group of NAND_T pin Y (related_pin B, VSS, no when) "
                                 "has no VDD group of the same arc and condition to be summed with"));
  }
}

TEST_CASE("kit power: a garbled or unsummable VDD-only kit file fails", "[kit_power]") {
  const Scratch scratch;
  auto message = [&](const std::string& name, const std::vector<std::pair<std::string, std::string>>& edits,
                     const std::string& library = case_path("vdd_sum_equal.lib")) {
    const std::string folder = scratch.kit(name, edits, vdd_kit_file());
    return error_of([&] { collect_kit_power(library, folder, "RVT", "FF"); });
  };
  const std::string kit_b_fall =
      "        fall_power (power_2x2) {\n          values (\"0.15, 0.16\", \"0.17, 0.18\");\n        }\n";

  SECTION("garbled number") {
    CHECK_THAT(message("garbled_number", {{"\"0.08, 0.09\"", "\"0.O8, 0.09\""}}),
               ContainsSubstring("garbled number '0.O8'"));
  }
  SECTION("unbalanced braces") {
    CHECK_THAT(message("unbalanced", {{"values (\"0.30, 0.32\", \"0.34, 0.36\");\n        }",
                                       "values (\"0.30, 0.32\", \"0.34, 0.36\");"}}),
               ContainsSubstring("is not closed"));
  }
  SECTION("no kit file for the corner") {
    CHECK_THAT(error_of([] { collect_kit_power(case_path("vdd_sum_equal.lib"), vdd_kit_folder(), "RVT", "SS"); }),
               ContainsSubstring("no shipped Liberty file"));
  }
  SECTION("rise_power alone on both sides") {
    const std::string library = scratch.library(
        "vdd_sum_equal.lib", "rise_alone.lib",
        {{"        fall_power (power_3x3) {\n"
          "          values (\"-0.02, 9, -0.02\", \"9, 9, 9\", \"-0.02, 9, -0.03\");\n        }\n",
          ""},
         {"        fall_power (power_3x3) {\n"
          "          values (\"0.32, 9, 0.34\", \"9, 9, 9\", \"0.37, 9, 0.40\");\n        }\n",
          ""}});
    CHECK_THAT(message("rise_alone", {{kit_b_fall, ""}}, library),
               ContainsSubstring(":101: internal_power group of NAND_T pin Y (related_pin B, VDD, no when) has "
                                 "rise_power alone, so the two edges cannot be summed"));
  }
  SECTION("fall_power on another grid than rise_power") {
    CHECK_THAT(message("other_grid",
                       {{"values (\"0.08, 0.09\"", "index_1 (\"10, 15\");\n          values (\"0.08, 0.09\""}}),
               ContainsSubstring("fall_power of internal_power group of NAND_T pin Y (related_pin A, VDD, no when) is "
                                 "not on the grid of its rise_power"));
  }
  SECTION("rise and fall that sum to zero") {
    CHECK_THAT(message("zero_sum", {{"\"0.60, 0.62\"", "\"-0.08, 0.62\""}}),
               ContainsSubstring(":91: rise_power plus fall_power of internal_power group of NAND_T pin Y (related_pin "
                                 "A, VDD, no when) is zero at (10, 1)"));
  }
}

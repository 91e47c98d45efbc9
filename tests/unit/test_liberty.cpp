#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

#include "kit.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/writer.h"

using namespace refin::liberty;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

// HELPERS

std::string case_path(const std::string& name) {
  return project_path("tests/cases/liberty/" + name);
}

std::string nldm_folder() {
  const char* flow_home = std::getenv("FLOW_HOME");
  if (!flow_home || !*flow_home) FAIL("FLOW_HOME is not set, so the shipped Liberty files cannot be found");
  const std::string folder = std::string(flow_home) + "/platforms/asap7/lib/NLDM";
  if (!std::filesystem::is_directory(folder)) FAIL("shipped Liberty folder " + folder + " is missing");
  return folder;
}

struct Run {
  int status = -1;
  std::string output;
};

Run run(const std::string& command) {
  Run result;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) FAIL("cannot start: " + command);
  char buffer[4096];
  size_t count = 0;
  while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0) result.output.append(buffer, count);
  const int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

void require_program(const std::string& program) {
  if (run("command -v " + program).status != 0) FAIL(program + " is not on PATH");
}

std::string temporary_path(const std::string& stem, const std::string& extension) {
  const std::string name = "refin_" + stem + "_" + std::to_string(getpid()) + extension;
  return (std::filesystem::temp_directory_path() / name).string();
}

void write_text(const std::string& path, const std::string& text) {
  std::ofstream out(path);
  out << text;
  if (!out) FAIL("cannot write " + path);
}

Table grid_table(std::vector<double> index_1, std::vector<double> index_2, std::vector<double> values) {
  Table table;
  table.index_1 = std::move(index_1);
  table.index_2 = std::move(index_2);
  table.values = std::move(values);
  return table;
}

const Group& only(const Group& parent, const std::string& type) {
  const std::vector<const Group*> found = parent.children(type);
  REQUIRE(found.size() == 1);
  return *found.front();
}

const Group* template_of(const Group& library, const Group& table) {
  REQUIRE(table.args.size() == 1);
  const Group* found = library.child("lu_table_template", table.args.front());
  if (!found) found = library.child("power_lut_template", table.args.front());
  return found;
}

}  // namespace

// PARSER

TEST_CASE("liberty: parses every construct of a small file", "[liberty]") {
  const Group library = read_file(case_path("constructs.lib"));

  CHECK(library.type == "library");
  REQUIRE(library.args == std::vector<std::string>{"constructs_lib"});
  CHECK(library.line == 4);

  SECTION("simple and complex attributes") {
    CHECK(library.value("delay_model") == "table_lookup");
    CHECK(library.attribute("delay_model")->quoted == std::vector<bool>{false});
    CHECK(library.value("time_unit") == "1ps");
    CHECK(library.attribute("time_unit")->quoted == std::vector<bool>{true});
    CHECK(library.value("nom_voltage") == "0.7");

    const Attribute* load_unit = library.attribute("capacitive_load_unit");
    REQUIRE(load_unit);
    CHECK(load_unit->complex);
    CHECK(load_unit->values == std::vector<std::string>{"1", "ff"});
    CHECK(load_unit->line == 8);
  }

  SECTION("cell level, unindented attribute without a semicolon, empty group arguments") {
    const Group* cell = library.child("cell", "TESTx1");
    REQUIRE(cell);
    CHECK(cell->value("area") == "0.1458");
    CHECK(cell->attribute("area")->line == 22);

    const Group& leakage = only(*cell, "leakage_power");
    CHECK(leakage.args.empty());
    CHECK(leakage.value("when") == "(A * !Y)");
    CHECK(leakage.value("value") == "12.5");
  }

  SECTION("continued group line and a quoted string over two lines") {
    const Group& statetable = only(*library.child("cell", "TESTx1"), "statetable");
    CHECK(statetable.args == std::vector<std::string>{"CLK ENA", "IQ"});
    const std::string table = statetable.value("table");
    CHECK_THAT(table, StartsWith("L L : - : L , "));
    CHECK_THAT(table, ContainsSubstring("H - : - : N "));
    CHECK(table.find('\\') == std::string::npos);
  }

  SECTION("block comment over two lines keeps line numbers") {
    const Group* pin = library.child("cell", "TESTx1")->child("pin", "Y");
    REQUIRE(pin);
    CHECK(pin->line == 31);
    CHECK(pin->attribute("function")->line == 34);
    CHECK(pin->value("function") == "!A");
  }

  SECTION("tables with own indices, template indices and a one-dimensional power table") {
    const Group& timing = only(*library.child("cell", "TESTx1")->child("pin", "Y"), "timing");
    CHECK(timing.value("related_pin") == "A");

    const Group& rise_group = only(timing, "cell_rise");
    const Table rise = read_table(rise_group, template_of(library, rise_group));
    CHECK(rise.index_1 == std::vector<double>{5, 10, 20});
    CHECK(rise.index_2 == std::vector<double>{1, 2});
    CHECK(rise.values == std::vector<double>{1, 2, 3, 4, 5, 6});
    CHECK(rise.at(2, 1) == 6);

    const Group& fall_group = only(timing, "cell_fall");
    const Table fall = read_table(fall_group, template_of(library, fall_group));
    CHECK(fall.index_1 == std::vector<double>{5, 10, 20});
    CHECK(fall.index_2 == std::vector<double>{1, 2});
    CHECK(fall.values == std::vector<double>{7, 8, 9, 10, 11, 12});

    const Group* input = library.child("cell", "TESTx1")->child("pin", "A");
    REQUIRE(input);
    CHECK(input->attribute("rise_capacitance_range")->values == std::vector<std::string>{"0.25", "0.5"});
    const Group& power_group = only(only(*input, "internal_power"), "rise_power");
    const Table power = read_table(power_group, template_of(library, power_group));
    CHECK(power.index_1 == std::vector<double>{5, 10, 20});
    CHECK(power.index_2.empty());
    CHECK(power.values == std::vector<double>{0.1, 0.2, 0.3});
  }

  SECTION("a missing attribute throws naming the group") {
    const Group* cell = library.child("cell", "TESTx1");
    CHECK_THROWS_MATCHES(cell->value("cell_footprint"), ParseError,
                         Catch::Matchers::MessageMatches(ContainsSubstring("cell (TESTx1) has no attribute "
                                                                           "'cell_footprint'")));
    CHECK(cell->attribute("cell_footprint") == nullptr);
    CHECK(cell->child("pin", "Z") == nullptr);
  }
}

TEST_CASE("liberty: garbled files give file and line", "[liberty]") {
  const std::string unclosed = case_path("unclosed.lib");
  const std::string unclosed_error = error_of([&] { read_file(unclosed); });
  CHECK_THAT(unclosed_error, StartsWith(unclosed + ":1: "));
  CHECK_THAT(unclosed_error, ContainsSubstring("library (unclosed_lib) is not closed"));

  const std::string stray = case_path("stray.lib");
  const std::string stray_error = error_of([&] { read_file(stray); });
  CHECK_THAT(stray_error, StartsWith(stray + ":6: "));
  CHECK_THAT(stray_error, ContainsSubstring("'input'"));

  CHECK_THAT(error_of([] { read_file(case_path("absent.lib")); }), ContainsSubstring("absent.lib: cannot open"));
}

TEST_CASE("liberty: parse errors in text", "[liberty]") {
  CHECK_THAT(error_of([] { parse("library (x) {\n  a : \"open;\n}\n", "s.lib"); }),
             StartsWith("s.lib:2: quoted string is not closed"));
  CHECK_THAT(error_of([] { parse("library (x) {\n/* open\n a : 1;\n}\n", "s.lib"); }),
             StartsWith("s.lib:2: comment is not closed"));
  CHECK_THAT(error_of([] { parse("library (x) {\n  values (\"1\" \"2\");\n}\n", "s.lib"); }),
             StartsWith("s.lib:2: expected ',' or ')'"));
  CHECK_THAT(error_of([] { parse("library (x) {\n  a : 1 2;\n}\n", "s.lib"); }), StartsWith("s.lib:2: unexpected '2'"));
  CHECK_THAT(error_of([] { parse("library (x) {\n  a : ;\n}\n", "s.lib"); }),
             StartsWith("s.lib:2: attribute 'a' has no value"));
  CHECK_THAT(error_of([] { parse("library (x) {\n}\n}\n", "s.lib"); }), StartsWith("s.lib:3: unexpected '}'"));
  CHECK_THAT(error_of([] { parse("library (x) {\n}\nlibrary (y) {\n}\n", "s.lib"); }),
             StartsWith("s.lib:3: second top-level group"));
  CHECK_THAT(error_of([] { parse("cell (x) {\n}\n", "s.lib"); }), StartsWith("s.lib:1: expected a library group"));
  CHECK_THAT(error_of([] { parse("/* nothing */\n", "s.lib"); }), StartsWith("s.lib:1: no library group"));
  CHECK_THAT(error_of([] { parse("library (x) {\n  a : 1; \\ b : 2;\n}\n", "s.lib"); }),
             StartsWith("s.lib:2: stray '\\'"));
}

TEST_CASE("liberty: parse_list", "[liberty]") {
  CHECK(parse_list("5, 10, 20") == std::vector<double>{5, 10, 20});
  CHECK(parse_list(" -0.5,1e-3 , 2.5E2 ") == std::vector<double>{-0.5, 1e-3, 250});
  CHECK(parse_list("7") == std::vector<double>{7});
  CHECK(parse_list("  ").empty());
  CHECK_THROWS_MATCHES(parse_list("5, 1x0, 20"), ParseError,
                       Catch::Matchers::MessageMatches(ContainsSubstring("garbled number '1x0'")));
  CHECK_THROWS_AS(parse_list("5,,10"), ParseError);
  CHECK_THROWS_AS(parse_list("5, 10,"), ParseError);
  CHECK_THROWS_AS(parse_list("5 10"), ParseError);
  CHECK_THROWS_AS(parse_list("nan"), ParseError);
  CHECK_THROWS_AS(parse_list("1e999"), ParseError);
}

// NUMBERS

namespace {

// A library of one cell whose line 7 holds the text given, inside a timing, leakage or pin group.
std::string one_cell(const std::string& group, const std::string& line) {
  const std::string opening = group == "cell" ? "" : "    " + group + " () {\n";
  const std::string closing = group == "cell" ? "" : "    }\n";
  return "library (n) {\n"
         "  nom_voltage : 0.7;\n"
         "  cell (C) {\n"
         "    area : 0.1;\n"
         "  pin (Y) {\n" +
         opening + (group == "cell" ? "    direction : output;\n" : "") +
         line + "\n" + closing + "  }\n  }\n}\n";
}

std::string table(const std::string& type, const std::string& row_2) {
  return "      " + type + " (t) {\n        index_1 (\"1, 2\"); index_2 (\"1, 2\");\n        values (\"1, 2\", \\\n" +
         "                \"" + row_2 + "\");\n      }";
}

}  // namespace

TEST_CASE("liberty: a number that is not finite is refused with file and line", "[liberty]") {
  for (const std::string text : {"nan", "NaN", "inf", "-inf", "infinity", "1e999", "-1e999", "0.5x", "x"}) {
    INFO(text);
    CHECK_THAT(error_of([&] { parse(one_cell("cell", "    capacitance : " + text + ";"), "n.lib"); }),
               StartsWith("n.lib:7: capacitance: "));
    CHECK_THAT(error_of([&] { parse(one_cell("timing", table("cell_rise", "3, " + text)), "n.lib"); }),
               StartsWith("n.lib:10: cell_rise (t) values row 2: "));
    CHECK_THAT(error_of([&] { parse(one_cell("timing", table("cell_rise", "3, " + text)), "n.lib"); }),
               ContainsSubstring(", in cell C pin Y"));
  }
  CHECK_THAT(error_of([] { parse("library (n) {\n  nom_voltage : \"nan\";\n}\n", "n.lib"); }),
             StartsWith("n.lib:2: nom_voltage: number 'nan' out of range"));
  CHECK_THAT(error_of([] { parse("library (n) {\n  lu_table_template (t) {\n    index_1 (\"1, inf\");\n  }\n}\n",
                                 "n.lib"); }),
             StartsWith("n.lib:3: lu_table_template (t) index_1: number 'inf' out of range"));
  CHECK_THAT(error_of([] { parse(one_cell("cell", "    capacitance : \"1, 2\";"), "n.lib"); }),
             StartsWith("n.lib:7: capacitance '1, 2' is not one number"));
  CHECK_THAT(error_of([] { parse(one_cell("cell", "    capacitance : \"\";"), "n.lib"); }),
             StartsWith("n.lib:7: capacitance '' is not one number"));
  CHECK_NOTHROW(parse(one_cell("cell", "    capacitance : 0.5;"), "n.lib"));
}

TEST_CASE("liberty: a negative transition or leakage is refused, a negative delay or energy is not", "[liberty]") {
  for (const std::string type : {"rise_transition", "fall_transition"}) {
    INFO(type);
    CHECK_THAT(error_of([&] { parse(one_cell("timing", table(type, "3, -1e-9")), "n.lib"); }),
               StartsWith("n.lib:10: " + type + " (t) values row 2: negative transition -1e-09, in cell C pin Y"));
    CHECK_THAT(error_of([&] { parse(one_cell("timing", table(type, "-2, 3")), "n.lib"); }),
               StartsWith("n.lib:10: " + type + " (t) values row 2: negative transition -2"));
    CHECK_NOTHROW(parse(one_cell("timing", table(type, "0, 3")), "n.lib"));
  }
  for (const std::string type : {"cell_rise", "cell_fall"}) {
    INFO(type);
    const Group library = parse(one_cell("timing", table(type, "-0.25, 3")), "n.lib");
    const Group& timing = library.groups.front().groups.front().groups.front();
    CHECK(read_table(only(timing, type), nullptr).at(1, 0) == -0.25);
  }
  for (const std::string type : {"rise_power", "fall_power"}) {
    INFO(type);
    CHECK_NOTHROW(parse(one_cell("internal_power", table(type, "-0.25, 3")), "n.lib"));
  }

  // leakage of the cell and of one state
  const std::string cell_leakage = "library (n) {\n  cell (C) {\n    cell_leakage_power : %;\n  }\n}\n";
  auto with = [](std::string text, const std::string& value) { return text.replace(text.find('%'), 1, value); };
  CHECK_THAT(error_of([&] { parse(with(cell_leakage, "-1e-9"), "n.lib"); }),
             StartsWith("n.lib:3: cell_leakage_power: negative leakage -1e-09, in cell C"));
  CHECK_NOTHROW(parse(with(cell_leakage, "0"), "n.lib"));
  CHECK_THAT(error_of([&] { parse(one_cell("leakage_power", "      when : \"A\";\n      value : -3;"), "n.lib"); }),
             StartsWith("n.lib:8: value: negative leakage -3, in cell C pin Y"));
  CHECK_NOTHROW(parse(one_cell("leakage_power", "      when : \"A\";\n      value : 0;"), "n.lib"));
  CHECK_THAT(error_of([&] { parse(one_cell("leakage_power", "      value : nan;"), "n.lib"); }),
             StartsWith("n.lib:7: value: number 'nan' out of range"));

  // a value attribute outside a leakage group is not the reader's to judge
  CHECK_NOTHROW(parse(one_cell("timing", "      value : -3;"), "n.lib"));
}

TEST_CASE("liberty: the shipped LVT TT tables hold negative delays and read", "[liberty][shipped]") {
  int negative_delays = 0;
  std::function<void(const Group&)> count = [&](const Group& group) {
    if (group.type == "cell_rise" || group.type == "cell_fall")
      for (const Attribute& attribute : group.attributes)
        if (attribute.name == "values")
          for (const std::string& row : attribute.values)
            for (double value : parse_list(row)) negative_delays += value < 0;
    for (const Group& child : group.groups) count(child);
  };
  for (const ShippedFile& file : shipped_files(nldm_folder(), "LVT", "TT")) count(read_file(file.path));
  CHECK(negative_delays > 0);
}

// TABLE READING

TEST_CASE("liberty: read_table rejects bad tables", "[liberty]") {
  auto table_from = [](const std::string& body) {
    const Group library = parse("library (x) {\n  cell_rise (t) {\n" + body + "\n  }\n}\n", "t.lib");
    return read_table(library.groups.front(), nullptr);
  };

  CHECK_THAT(error_of([&] { table_from("index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\");"); }),
             ContainsSubstring("1 rows of values for 2 index_1 entries"));
  CHECK_THAT(error_of([&] { table_from("index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3\");"); }),
             ContainsSubstring("row 2 has 1 values for 2 index_2 entries"));
  CHECK_THAT(error_of([&] { table_from("index_1 (\"1, 1\"); values (\"1, 2\");"); }),
             ContainsSubstring("index_1 does not increase at entry 2"));
  CHECK_THAT(error_of([&] { table_from("index_1 (\"1, 2\");"); }), ContainsSubstring("line 2: cell_rise (t): no values"));
  CHECK_THAT(error_of([&] { table_from("index_1 (\"1, 2\"); values (\"1, x\");"); }),
             ContainsSubstring("garbled number 'x'"));
  CHECK_THAT(error_of([&] { table_from("values (\"1, 2\");"); }), ContainsSubstring("2 values for 1 index_1 entries"));
  CHECK(table_from("values (\"3.5\");").lookup(1, 2) == 3.5);

  const Group library = parse("library (x) {\n  lu_table_template (u) {\n    index_1 (\"1, 2\");\n  }\n"
                              "  cell_rise (t) {\n    values (\"1, 2\");\n  }\n}\n", "t.lib");
  const Group* table = library.child("cell_rise", "t");
  CHECK_THAT(error_of([&] { read_table(*table, library.child("lu_table_template", "u")); }),
             ContainsSubstring("given template u is not the one it names"));
  CHECK_THAT(error_of([&] { read_table(*table, nullptr); }), ContainsSubstring("2 values for 1 index_1 entries"));
}

// INTERPOLATION

TEST_CASE("liberty: bilinear lookup on a 3x3 table", "[liberty]") {
  // index_1 1, 2, 4 down the rows; index_2 10, 20, 40 across; corners 1, 4, 6, 20
  const Table table = grid_table({1, 2, 4}, {10, 20, 40}, {1, 2, 4, 3, 5, 9, 6, 10, 20});

  CHECK(table.lookup(2, 20) == Approx(5));
  CHECK(table.lookup(1, 40) == Approx(4));
  CHECK(table.lookup(4, 10) == Approx(6));

  // (1.25, 12.5): d1 = 0.25, d2 = 0.25 over 1, 2 / 3, 5;
  // 0.75*0.75*1 + 0.25*0.75*3 + 0.25*0.25*5 + 0.75*0.25*2 = 0.5625 + 0.5625 + 0.3125 + 0.375 = 1.8125
  CHECK(table.lookup(1.25, 12.5) == Approx(1.8125));

  // (3.5, 25) in the last interval of both axes: d1 = 0.75, d2 = 0.25 over 5, 9 / 10, 20;
  // 0.25*0.75*5 + 0.75*0.75*10 + 0.75*0.25*20 + 0.25*0.25*9 = 0.9375 + 5.625 + 3.75 + 0.5625 = 10.875
  CHECK(table.lookup(3.5, 25) == Approx(10.875));

  // (5, 50) beyond both ends: d1 = (5 - 2) / 2 = 1.5, d2 = (50 - 20) / 20 = 1.5;
  // 0.25*5 - 0.75*10 + 2.25*20 - 0.75*9 = 1.25 - 7.5 + 45 - 6.75 = 32
  CHECK(table.lookup(5, 50) == Approx(32));

  // (0, 5) before both starts: d1 = -1, d2 = -0.5 over 1, 2 / 3, 5;
  // 2*1.5*1 - 1*1.5*3 + 1*0.5*5 - 2*0.5*2 = 3 - 4.5 + 2.5 - 2 = -1
  CHECK(table.lookup(0, 5) == Approx(-1));

  // (3, 5): d1 = 0.5 in the last row interval, d2 = -0.5 before the first column;
  // 0.5*1.5*3 + 0.5*1.5*6 - 0.5*0.5*10 - 0.5*0.5*5 = 2.25 + 4.5 - 2.5 - 1.25 = 3
  CHECK(table.lookup(3, 5) == Approx(3));
}

TEST_CASE("liberty: one-dimensional lookup uses index_1 only", "[liberty]") {
  const Table table = grid_table({1, 2, 4}, {}, {10, 30, 20});
  CHECK(table.lookup(1.5) == Approx(20));
  CHECK(table.lookup(3, 999) == Approx(25));         // 30 + 0.5*(20 - 30)
  CHECK(table.lookup(5) == Approx(15));              // 20 + 1*(20 - 30)/2
  CHECK(table.lookup(0) == Approx(-10));             // 10 - 1*(30 - 10)
  CHECK_THROWS_AS(Table{}.lookup(1), std::invalid_argument);
}

// POINTWISE MAXIMUM

TEST_CASE("liberty: pointwise_max", "[liberty]") {
  const Table first = grid_table({1, 2}, {10, 20}, {1, 6, 3, 2});
  const Table second = grid_table({1, 2}, {10, 20}, {4, 2, 3, 7});
  const std::vector<double> expected{4, 6, 3, 7};

  CHECK(pointwise_max({first, second}).values == expected);
  CHECK(pointwise_max({second, first}).values == expected);
  CHECK(pointwise_max({second, first}).index_2 == std::vector<double>{10, 20});
  CHECK(pointwise_max({first}).values == first.values);

  const Table other_columns = grid_table({1, 2}, {10, 30}, {9, 9, 9, 9});
  CHECK_THROWS_MATCHES(pointwise_max({first, other_columns}), std::invalid_argument,
                       Catch::Matchers::MessageMatches(ContainsSubstring("table 2 differs from table 1 in index_2")));
  CHECK_THROWS_AS(pointwise_max({other_columns, first}), std::invalid_argument);
  const Table other_rows = grid_table({1, 2, 3}, {10, 20}, {9, 9, 9, 9, 9, 9});
  CHECK_THROWS_AS(pointwise_max({first, other_rows}), std::invalid_argument);
  CHECK_THROWS_AS(pointwise_max({}), std::invalid_argument);
}

// SHIPPED FILES

TEST_CASE("liberty: INVx8 is found in the INVBUF LVT TT file", "[liberty][shipped]") {
  const ShippedCell found = find_shipped_cell(nldm_folder(), "LVT", "TT", "INVx8_ASAP7_75t_L");

  CHECK(found.file.group == "INVBUF");
  CHECK(found.file.date == "220122");
  CHECK_THAT(found.file.path, ContainsSubstring("asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz"));
  REQUIRE(found.cell);
  CHECK(std::stod(found.cell->value("area")) == Approx(0.1458));

  const Group* input = found.cell->child("pin", "A");
  REQUIRE(input);
  CHECK(std::stod(input->value("capacitance")) == Approx(4.79398));

  const Group& timing = only(*found.cell->child("pin", "Y"), "timing");
  const Group& rise_group = only(timing, "cell_rise");
  const Table rise = read_table(rise_group, template_of(found.library, rise_group));
  CHECK(rise.index_1 == std::vector<double>{5, 10, 20, 40, 80, 160, 320});
  REQUIRE(rise.index_2.size() == 7);
  CHECK(rise.index_2.front() == Approx(5.76));
  CHECK(rise.index_2.back() == Approx(368.64));
  REQUIRE(rise.values.size() == 49);
  CHECK(rise.lookup(rise.index_1[3], rise.index_2[4]) == Approx(rise.at(3, 4)));
}

TEST_CASE("liberty: a plain-text SEQ file is searched too", "[liberty][shipped]") {
  const ShippedCell found = find_shipped_cell(nldm_folder(), "LVT", "TT", "DFFHQNx1_ASAP7_75t_L");
  CHECK(found.file.group == "SEQ");
  CHECK_THAT(found.file.path, ContainsSubstring("_nldm_220123.lib"));
  CHECK(found.file.path.substr(found.file.path.size() - 4) == ".lib");
  REQUIRE(found.cell);
  CHECK(found.cell->child("pin", "CLK") != nullptr);
}

TEST_CASE("liberty: SIMPLE RVT FF takes the 250407 edition", "[liberty][shipped]") {
  const std::vector<ShippedFile> files = shipped_files(nldm_folder(), "RVT", "FF");
  std::vector<std::string> simple_dates;
  for (const ShippedFile& file : files) {
    CHECK(file.flavour == "RVT");
    CHECK(file.process == "FF");
    CHECK_THAT(file.path, !ContainsSubstring("FAKE"));
    if (file.group == "SIMPLE") simple_dates.push_back(file.date);
  }
  CHECK(simple_dates == std::vector<std::string>{"250407", "211120"});

  const ShippedCell found = find_shipped_cell(nldm_folder(), "RVT", "FF", "NAND2xp5_ASAP7_75t_R");
  CHECK(found.file.group == "SIMPLE");
  CHECK(found.file.date == "250407");
  REQUIRE(found.cell);
  CHECK(found.cell->args.front() == "NAND2xp5_ASAP7_75t_R");
}

TEST_CASE("liberty: a missing cell or folder names what was searched", "[liberty][shipped]") {
  const std::string folder = nldm_folder();
  const std::string missing = error_of([&] { find_shipped_cell(folder, "LVT", "TT", "NOSUCHx1_ASAP7_75t_L"); });
  CHECK_THAT(missing, ContainsSubstring(folder));
  CHECK_THAT(missing, ContainsSubstring("LVT"));
  CHECK_THAT(missing, ContainsSubstring("TT"));
  CHECK_THAT(missing, ContainsSubstring("NOSUCHx1_ASAP7_75t_L"));

  // A prefix of a real cell name must not match.
  CHECK_THROWS(find_shipped_cell(folder, "LVT", "TT", "INVx8_ASAP7_75t"));

  const std::string no_flavour = error_of([&] { find_shipped_cell(folder, "XVT", "TT", "INVx8_ASAP7_75t_L"); });
  CHECK_THAT(no_flavour, ContainsSubstring("flavour XVT"));
  CHECK_THAT(error_of([] { shipped_files("/nonexistent/NLDM", "LVT", "TT"); }), ContainsSubstring("/nonexistent/NLDM"));
}

TEST_CASE("liberty: the newest edition that holds a cell wins", "[liberty]") {
  const std::string folder = case_path("nldm");

  const std::vector<ShippedFile> files = shipped_files(folder, "RVT", "FF");
  REQUIRE(files.size() == 3);
  CHECK(files[0].group == "INVBUF");
  CHECK(files[1].date == "250407");
  CHECK(files[2].date == "211120");
  CHECK(files[1].path == folder + "/asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib");

  const ShippedCell both = find_shipped_cell(folder, "RVT", "FF", "AND2x2_TEST");
  CHECK(both.file.date == "250407");
  CHECK(both.cell->value("area") == "2");

  // The newer edition names this cell only in a comment, so the older one is taken.
  const ShippedCell older = find_shipped_cell(folder, "RVT", "FF", "OLDONLYx1_TEST");
  CHECK(older.file.date == "211120");
  CHECK(older.cell->value("area") == "3");

  const ShippedCell quoted = find_shipped_cell(folder, "RVT", "FF", "INVx1_TEST");
  CHECK(quoted.cell->value("area") == "4");

  CHECK(find_shipped_cell(folder, "RVT", "TT", "AND2x2_TEST").cell->value("area") == "7");
  CHECK_THROWS(find_shipped_cell(folder, "RVT", "FF", "FAKEONLYx1_TEST"));
  CHECK_THROWS(find_shipped_cell(folder, "RVT", "FF", "fakeram7_64x21"));
}

TEST_CASE("liberty: every shipped LVT TT file parses", "[liberty][shipped]") {
  const std::vector<ShippedFile> files = shipped_files(nldm_folder(), "LVT", "TT");
  REQUIRE(files.size() == 5);
  for (const ShippedFile& file : files) {
    INFO(file.path);
    const Group library = read_file(file.path);
    const std::vector<const Group*> cells = library.children("cell");
    REQUIRE_FALSE(cells.empty());
    for (const Group* cell : cells) CHECK(cell->attribute("area") != nullptr);
  }
}

// WRITER

namespace {

Table shipped_table(const Group& library, const Group& parent, const std::string& type) {
  const Group& group = only(parent, type);
  return read_table(group, template_of(library, group));
}

// Builds the test cell from the shipped INVx8 read at run time, plus a made-up hidden
// power table on the shipped seven-point transition axis.
Library inverter_library(const ShippedCell& shipped) {
  const Group& y = *shipped.cell->child("pin", "Y");
  const Group& a = *shipped.cell->child("pin", "A");

  Pin output;
  output.name = "Y";
  output.direction = "output";
  output.function = y.value("function");
  output.max_capacitance = std::stod(y.value("max_capacitance"));

  const Group& timing_group = only(y, "timing");
  TimingGroup timing;
  timing.related_pin = "A";
  timing.timing_sense = "negative_unate";
  timing.cell_rise = shipped_table(shipped.library, timing_group, "cell_rise");
  timing.cell_fall = shipped_table(shipped.library, timing_group, "cell_fall");
  timing.rise_transition = shipped_table(shipped.library, timing_group, "rise_transition");
  timing.fall_transition = shipped_table(shipped.library, timing_group, "fall_transition");
  output.timing.push_back(timing);

  for (const Group* power_group : y.children("internal_power")) {
    PowerGroup power;
    power.related_pin = "A";
    power.related_pg_pin = power_group->value("related_pg_pin");
    power.rise_power = shipped_table(shipped.library, *power_group, "rise_power");
    power.fall_power = shipped_table(shipped.library, *power_group, "fall_power");
    output.internal_power.push_back(power);
  }

  Pin input;
  input.name = "A";
  input.direction = "input";
  input.capacitance = std::stod(a.value("capacitance"));
  input.rise_capacitance = std::stod(a.value("rise_capacitance"));
  input.fall_capacitance = std::stod(a.value("fall_capacitance"));
  input.max_transition = std::stod(a.value("max_transition"));
  input.driver_waveform_rise = a.value("driver_waveform_rise");
  input.driver_waveform_fall = a.value("driver_waveform_fall");

  PowerGroup hidden;
  hidden.related_pg_pin = "VDD";
  hidden.when = "!Y";
  hidden.rise_power = grid_table({5, 10, 20, 40, 80, 160, 320}, {}, {0.011, 0.012, 0.013, 0.014, 0.015, 0.016, 0.017});
  hidden.fall_power = grid_table({5, 10, 20, 40, 80, 160, 320}, {}, {0.021, 0.022, 0.023, 0.024, 0.025, 0.026, 0.027});
  input.internal_power.push_back(hidden);

  Cell cell;
  cell.name = "INVx8_ASAP7_75t_L";
  cell.area = std::stod(shipped.cell->value("area"));
  cell.leakage = {{"(A * !Y)", 3000.5}, {"(!A * Y)", 3100.25}};
  cell.cell_leakage_power = 3050.375;
  cell.pins = {output, input};

  Library library;
  library.name = "refin_test_lib";
  library.comments = {"Cell tables rebuilt for a unit test."};
  library.cells = {cell};
  return library;
}

}  // namespace

TEST_CASE("liberty: writer round trip through the reader, sta and yosys", "[liberty][shipped][tools]") {
  const ShippedCell shipped = find_shipped_cell(nldm_folder(), "LVT", "TT", "INVx8_ASAP7_75t_L");
  const Library library = inverter_library(shipped);
  const std::string text = write(library, shipped.library);
  const std::string path = temporary_path("liberty_round_trip", ".lib");
  write_text(path, text);
  INFO("written to " << path);

  SECTION("header kept without name, date, revision and comment") {
    CHECK_THAT(text, StartsWith("library (refin_test_lib) {\n  /* Cell tables rebuilt for a unit test. */\n"));
    const Group back = read_file(path);
    CHECK(back.attribute("date") == nullptr);
    CHECK(back.attribute("revision") == nullptr);
    CHECK(back.attribute("comment") == nullptr);
    CHECK(back.value("time_unit") == "1ps");
    CHECK(back.attribute("time_unit")->quoted == std::vector<bool>{true});
    CHECK(back.attribute("capacitive_load_unit")->values == std::vector<std::string>{"1", "ff"});
    CHECK(back.value("default_operating_conditions") == shipped.library.value("default_operating_conditions"));
    CHECK(back.children("normalized_driver_waveform").size() == shipped.library.children("normalized_driver_waveform").size());
    int voltage_maps = 0;
    for (const Attribute& attribute : back.attributes) voltage_maps += attribute.name == "voltage_map";
    CHECK(voltage_maps == 3);
    CHECK(back.children("cell").size() == 1);
  }

  SECTION("templates reused when equal and added otherwise, ahead of the cells") {
    const Group back = read_file(path);
    const Group& cell = only(back, "cell");
    const Group& timing = only(*cell.child("pin", "Y"), "timing");
    CHECK(only(timing, "cell_rise").args.front() == "delay_template_7x7_refin1");
    CHECK(only(timing, "fall_transition").args.front() == "delay_template_7x7_refin1");
    for (const Group* power : cell.child("pin", "Y")->children("internal_power"))
      CHECK(only(*power, "rise_power").args.front() == "power_template_7x7_refin1");
    CHECK(only(only(*cell.child("pin", "A"), "internal_power"), "rise_power").args.front() ==
          "passive_power_template_7x1_x1");
    REQUIRE(back.child("lu_table_template", "delay_template_7x7_refin1"));
    REQUIRE(back.child("power_lut_template", "power_template_7x7_refin1"));
    CHECK(back.child("lu_table_template", "delay_template_7x7_x1"));
    CHECK(text.find("lu_table_template (delay_template_7x7_refin1)") < text.find("cell ("));

    const Group& added = *back.child("lu_table_template", "delay_template_7x7_refin1");
    CHECK(added.value("variable_1") == "input_net_transition");
    CHECK(added.value("variable_2") == "total_output_net_capacitance");
    CHECK(parse_list(added.value("index_2")) == library.cells[0].pins[0].timing[0].cell_rise.index_2);
  }

  SECTION("numbers read back") {
    const Group back = read_file(path);
    const Group& cell = only(back, "cell");
    const Cell& written = library.cells.front();
    CHECK(std::stod(cell.value("area")) == Approx(written.area));
    CHECK(std::stod(cell.value("cell_leakage_power")) == Approx(3050.375).epsilon(1e-5));
    REQUIRE(cell.children("leakage_power").size() == 2);
    CHECK(cell.children("leakage_power")[1]->value("when") == "(!A * Y)");
    CHECK(std::stod(cell.children("leakage_power")[1]->value("value")) == Approx(3100.25).epsilon(1e-5));
    CHECK(cell.children("pg_pin").size() == 2);
    CHECK(cell.child("pg_pin", "VSS")->value("pg_type") == "primary_ground");

    const Group& input = *cell.child("pin", "A");
    CHECK(std::stod(input.value("capacitance")) == Approx(written.pins[1].capacitance));
    CHECK(input.value("input_voltage") == "default_VDD_VSS_input");
    CHECK(input.value("driver_waveform_rise") == "PreDriver20.5:rise");
    const Table hidden = shipped_table(back, only(input, "internal_power"), "fall_power");
    CHECK(hidden.index_2.empty());
    CHECK(hidden.values == written.pins[1].internal_power[0].fall_power.values);

    const Group& output = *cell.child("pin", "Y");
    CHECK(output.value("output_voltage") == "default_VDD_VSS_output");
    const Group& timing = only(output, "timing");
    CHECK(timing.value("timing_type") == "combinational");
    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
      INFO(name);
      const Table back_table = shipped_table(back, timing, name);
      const TimingGroup& original = written.pins[0].timing[0];
      const Table& expected = std::string(name) == "cell_rise"         ? original.cell_rise
                              : std::string(name) == "cell_fall"       ? original.cell_fall
                              : std::string(name) == "rise_transition" ? original.rise_transition
                                                                       : original.fall_transition;
      REQUIRE(back_table.values.size() == expected.values.size());
      CHECK(back_table.index_1 == expected.index_1);
      for (size_t i = 0; i < expected.values.size(); ++i)
        CHECK(back_table.values[i] == Approx(expected.values[i]).epsilon(1e-5));
    }
  }

  SECTION("OpenSTA reads it without a warning") {
    require_program("sta");
    const std::string script = temporary_path("liberty_read", ".tcl");
    write_text(script, "read_liberty " + path + "\nexit\n");
    const Run result = run("sta -no_init -no_splash -exit " + script);
    INFO(result.output);
    CHECK(result.status == 0);
    CHECK_THAT(result.output, !ContainsSubstring("Warning", Catch::CaseSensitive::No));
    CHECK_THAT(result.output, !ContainsSubstring("Error", Catch::CaseSensitive::No));
    std::filesystem::remove(script);
  }

  SECTION("Yosys reads it without a warning") {
    require_program("yosys");
    const Run result = run("yosys -q -p \"read_liberty -lib " + path + "\"");
    INFO(result.output);
    CHECK(result.status == 0);
    CHECK_THAT(result.output, !ContainsSubstring("Warning", Catch::CaseSensitive::No));
    CHECK_THAT(result.output, !ContainsSubstring("Error", Catch::CaseSensitive::No));
  }

  std::filesystem::remove(path);
}

TEST_CASE("liberty: writer rejects what it cannot write", "[liberty][shipped]") {
  const ShippedCell shipped = find_shipped_cell(nldm_folder(), "LVT", "TT", "INVx8_ASAP7_75t_L");
  const Library good = inverter_library(shipped);
  REQUIRE_NOTHROW(write(good, shipped.library));

  Library short_table = good;
  short_table.cells[0].pins[0].timing[0].cell_fall.values.pop_back();
  CHECK_THAT(error_of([&] { write(short_table, shipped.library); }),
             ContainsSubstring("cell INVx8_ASAP7_75t_L pin Y timing from A cell_fall: 48 values for a 7x7 grid"));

  Library falling_axis = good;
  std::swap(falling_axis.cells[0].pins[0].timing[0].cell_rise.index_2[5],
            falling_axis.cells[0].pins[0].timing[0].cell_rise.index_2[6]);
  CHECK_THAT(error_of([&] { write(falling_axis, shipped.library); }), ContainsSubstring("index_2 does not increase"));

  Library not_finite = good;
  not_finite.cells[0].area = std::nan("");
  CHECK_THAT(error_of([&] { write(not_finite, shipped.library); }), ContainsSubstring("area: value is not finite"));

  Library inout = good;
  inout.cells[0].pins[1].direction = "inout";
  CHECK_THAT(error_of([&] { write(inout, shipped.library); }), ContainsSubstring("neither input nor output"));

  Library closing_comment = good;
  closing_comment.comments.push_back("ends */ early");
  CHECK_THROWS_AS(write(closing_comment, shipped.library), std::invalid_argument);

  CHECK_THAT(error_of([&] { write(good, *shipped.cell); }), ContainsSubstring("not a library"));
  const Group no_ground = read_file(case_path("constructs.lib"));
  CHECK_THAT(error_of([&] { write(good, no_ground); }), ContainsSubstring("no voltage_map for VSS"));
}

TEST_CASE("liberty: writer reuses a shipped template on an equal grid and names new shapes", "[liberty][shipped]") {
  const ShippedCell shipped = find_shipped_cell(nldm_folder(), "LVT", "TT", "INVx8_ASAP7_75t_L");
  Library library = inverter_library(shipped);
  TimingGroup& timing = library.cells[0].pins[0].timing[0];

  const Group* shipped_template = shipped.library.child("lu_table_template", "delay_template_7x7_x1");
  REQUIRE(shipped_template);
  Table on_template;
  on_template.index_1 = parse_list(shipped_template->value("index_1"));
  on_template.index_2 = parse_list(shipped_template->value("index_2"));
  for (size_t i = 0; i < on_template.index_1.size() * on_template.index_2.size(); ++i)
    on_template.values.push_back(1.0 + 0.5 * static_cast<double>(i));
  timing.cell_rise = on_template;
  timing.cell_fall = grid_table({5, 20}, {1, 2, 4}, {1, 2, 3, 4, 5, 6});
  timing.rise_transition = grid_table({5, 20}, {1, 2, 4}, {2, 3, 4, 5, 6, 7});

  const std::string text = write(library, shipped.library);
  const Group back = parse(text, "written.lib");
  const Group& written = only(*only(back, "cell").child("pin", "Y"), "timing");
  CHECK(only(written, "cell_rise").args.front() == "delay_template_7x7_x1");
  CHECK(only(written, "cell_fall").args.front() == "delay_template_2x3_refin1");
  CHECK(only(written, "rise_transition").args.front() == "delay_template_2x3_refin1");
  CHECK(only(written, "fall_transition").args.front() == "delay_template_7x7_refin1");
  CHECK(back.child("lu_table_template", "delay_template_2x3_refin1") != nullptr);
  CHECK(back.child("lu_table_template", "delay_template_2x3_refin2") == nullptr);
}

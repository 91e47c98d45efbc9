#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <initializer_list>
#include <sstream>
#include <string>
#include <vector>

#include "kit.h"
#include "liberty/cells.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

using namespace refin::liberty;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

// HAND-BUILT LIBRARY

// Entry k is (first + k step) / 1000, the same double that its six-digit text reads back as.
Table thousandths(const std::vector<double>& index_1, const std::vector<double>& index_2, long first, long step) {
  Table table;
  table.index_1 = index_1;
  table.index_2 = index_2;
  const size_t count = index_1.size() * std::max<size_t>(index_2.size(), 1);
  for (size_t k = 0; k < count; ++k)
    table.values.push_back(static_cast<double>(first + step * static_cast<long>(k)) / 1000);
  return table;
}

Pin input_pin(const std::string& name, double capacitance, double rise_capacitance, double fall_capacitance) {
  Pin pin;
  pin.name = name;
  pin.direction = "input";
  pin.capacitance = capacitance;
  pin.rise_capacitance = rise_capacitance;
  pin.fall_capacitance = fall_capacitance;
  pin.max_transition = 320;
  pin.driver_waveform_rise = "PreDriver20.5:rise";
  pin.driver_waveform_fall = "PreDriver20.5:fall";
  return pin;
}

TimingGroup timing_group(const std::string& related_pin, const std::string& sense, const std::string& when,
                         const std::vector<double>& slews, const std::vector<double>& loads, long first) {
  TimingGroup timing;
  timing.related_pin = related_pin;
  timing.timing_sense = sense;
  timing.when = when;
  timing.cell_rise = thousandths(slews, loads, first, 1250);
  timing.rise_transition = thousandths(slews, loads, first + 500, 2500);
  timing.cell_fall = thousandths(slews, loads, first + 250, 1125);
  timing.fall_transition = thousandths(slews, loads, first + 750, 2250);
  return timing;
}

PowerGroup power_group(const std::string& related_pin, const std::string& rail, const std::string& when,
                       const std::vector<double>& slews, const std::vector<double>& loads, long first) {
  PowerGroup power;
  power.related_pin = related_pin;
  power.related_pg_pin = rail;
  power.when = when;
  power.rise_power = thousandths(slews, loads, first, 125);
  power.fall_power = thousandths(slews, loads, -first, 75);
  return power;
}

// Two cells: AO21x1_TEST with a state-dependent arc and its default, per-rail power and hidden
// power on A1; INVx2_TEST with one default arc. The INV's cell_fall starts at 17.125, a value
// that no other table of the library holds.
Library hand_library() {
  const std::vector<double> slews{5, 10, 20, 40};
  const std::vector<double> loads{0.72, 1.44, 2.88};

  Pin ao_output;
  ao_output.name = "Y";
  ao_output.direction = "output";
  ao_output.function = "((A1 * A2) + B)";
  ao_output.max_capacitance = 46.08;
  ao_output.timing = {timing_group("A1", "positive_unate", "(A2 * !B)", slews, loads, 11500),
                      timing_group("A1", "positive_unate", "", slews, loads, 12250),
                      timing_group("B", "positive_unate", "", slews, loads, 9875)};
  ao_output.internal_power = {power_group("A1", "VDD", "(A2 * !B)", slews, loads, 312),
                              power_group("A1", "VSS", "(A2 * !B)", slews, loads, -187),
                              power_group("B", "VDD", "", slews, loads, 406),
                              power_group("B", "VSS", "", slews, loads, -93)};

  Pin a1 = input_pin("A1", 0.625, 0.6875, 0.5625);
  a1.internal_power = {power_group("", "VDD", "(!A2 * !B * !Y)", slews, {}, 21),
                       power_group("", "VSS", "(!A2 * !B * !Y)", slews, {}, -17)};
  Pin a2 = input_pin("A2", 0.59375, 0.625, 0.5625);
  Pin b = input_pin("B", 0.71875, 0.75, 0.6875);
  b.max_transition = 0;
  b.driver_waveform_rise.clear();
  b.driver_waveform_fall.clear();

  Cell ao;
  ao.name = "AO21x1_TEST";
  ao.area = 0.08748;
  ao.leakage = {{"(!A1 * !A2 * !B)", 1047.6}, {"(A1 * A2 * !B)", 1353.89}, {"(!A1 * !A2 * B)", 884.302}};
  ao.cell_leakage_power = 1095.26;
  ao.pins = {ao_output, a1, a2, b};

  Pin inverter_output;
  inverter_output.name = "Y";
  inverter_output.direction = "output";
  inverter_output.function = "!A";
  inverter_output.max_capacitance = 23.04;
  TimingGroup inverter_timing = timing_group("A", "negative_unate", "", slews, loads, 8125);
  inverter_timing.cell_fall = thousandths(slews, loads, 17125, 875);
  inverter_output.timing = {inverter_timing};
  inverter_output.internal_power = {power_group("A", "VDD", "", slews, loads, 250),
                                    power_group("A", "VSS", "", slews, loads, -125)};

  Cell inverter;
  inverter.name = "INVx2_TEST";
  inverter.area = 0.04374;
  inverter.leakage = {{"(A * !Y)", 812.5}, {"(!A * Y)", 1203.75}};
  inverter.cell_leakage_power = 1008.13;
  inverter.pins = {inverter_output, input_pin("A", 0.8125, 0.84375, 0.78125)};

  Library library;
  library.name = "refin_read_cells_test";
  library.comments = {"Cells built by hand for a unit test."};
  library.cells = {ao, inverter};
  return library;
}

// COMPARISON

std::string full(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.17g", value);
  return buffer;
}

std::string dump(const std::vector<double>& values) {
  std::string text = "[";
  for (double value : values) text += full(value) + " ";
  return text + "]";
}

std::string dump(const Table& table) {
  return "index_1 " + dump(table.index_1) + " index_2 " + dump(table.index_2) + " values " + dump(table.values);
}

// Every field at full precision, one line each, so that a failed comparison shows where the cells differ.
std::string dump(const std::vector<Cell>& cells) {
  std::ostringstream out;
  for (const Cell& cell : cells) {
    out << "cell " << cell.name << " area " << full(cell.area) << " leakage " << full(cell.cell_leakage_power) << "\n";
    for (const LeakageState& state : cell.leakage) out << "  state " << state.when << " " << full(state.value) << "\n";
    for (const Pin& pin : cell.pins) {
      out << "  pin " << pin.name << " " << pin.direction << " function " << pin.function << " capacitance "
          << full(pin.capacitance) << " " << full(pin.rise_capacitance) << " " << full(pin.fall_capacitance)
          << " max_capacitance " << full(pin.max_capacitance) << " max_transition " << full(pin.max_transition)
          << " waveforms " << pin.driver_waveform_rise << " " << pin.driver_waveform_fall << "\n";
      for (const TimingGroup& timing : pin.timing) {
        out << "    timing " << timing.related_pin << " " << timing.timing_sense << " " << timing.timing_type
            << " when " << timing.when << "\n";
        out << "      cell_rise " << dump(timing.cell_rise) << "\n";
        out << "      rise_transition " << dump(timing.rise_transition) << "\n";
        out << "      cell_fall " << dump(timing.cell_fall) << "\n";
        out << "      fall_transition " << dump(timing.fall_transition) << "\n";
      }
      for (const PowerGroup& power : pin.internal_power) {
        out << "    power " << power.related_pin << " " << power.related_pg_pin << " when " << power.when << "\n";
        out << "      rise_power " << dump(power.rise_power) << "\n";
        out << "      fall_power " << dump(power.fall_power) << "\n";
      }
    }
  }
  return out.str();
}

// The cell groups of a written text, each from its "  cell (" line to the "  }" that closes it.
std::vector<std::string> cell_texts(const std::string& text) {
  std::vector<std::string> cells;
  std::istringstream lines(text);
  std::string line;
  bool inside = false;
  while (std::getline(lines, line)) {
    if (line.rfind("  cell (", 0) == 0) {
      cells.emplace_back();
      inside = true;
    }
    if (inside) cells.back() += line + "\n";
    if (inside && line == "  }") inside = false;
  }
  return cells;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) FAIL("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// EDITS

struct Edit {
  std::string text;
  int line = 0;         // of the replaced text
  int anchor_line = 0;  // of the last anchor
};

int line_at(const std::string& text, size_t position) {
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(position), '\n'));
}

// Replaces the first `from` that follows every anchor in turn.
Edit edit(const std::string& text, std::initializer_list<std::string> anchors, const std::string& from,
          const std::string& to) {
  size_t at = 0;
  Edit result;
  for (const std::string& anchor : anchors) {
    at = text.find(anchor, at);
    REQUIRE(at != std::string::npos);
    result.anchor_line = line_at(text, at);
  }
  at = text.find(from, at);
  REQUIRE(at != std::string::npos);
  result.line = line_at(text, at);
  result.text = text;
  result.text.replace(at, from.size(), to);
  return result;
}

std::string read_error(const Edit& edited) {
  return error_of([&] { read_cells(parse(edited.text, "edited.lib")); });
}

std::string at_line(const std::string& label, int line) { return label + ": line " + std::to_string(line) + ": "; }

}  // namespace

// ROUND TRIPS

TEST_CASE("read_cells: a written library reads back into the same cells and text", "[liberty][shipped]") {
  const ShippedCell shipped = find_shipped_cell(kit_nldm(), "LVT", "TT", "INVx8_ASAP7_75t_L");
  const Library library = hand_library();
  const std::string text = write(library, shipped.library);

  const std::vector<Cell> cells = read_cells(parse(text, "written.lib"));
  CHECK(dump(cells) == dump(library.cells));

  const Library again{library.name, library.comments, cells};
  CHECK(write(again, shipped.library) == text);
}

TEST_CASE("read_cells: a table without its indices takes them from its template", "[liberty][shipped]") {
  const ShippedCell shipped = find_shipped_cell(kit_nldm(), "LVT", "TT", "INVx8_ASAP7_75t_L");
  const Library library = hand_library();
  const std::string text = write(library, shipped.library);

  const std::initializer_list<std::string> table = {"cell (INVx2_TEST)", "cell_fall ("};
  const Edit no_index_2 = edit(text, table, "index_2 (\"0.72, 1.44, 2.88\");", "");
  const Edit no_indices = edit(no_index_2.text, table, "index_1 (\"5, 10, 20, 40\");", "");
  const std::vector<Cell> cells = read_cells(parse(no_indices.text, "edited.lib"));
  CHECK(dump(cells) == dump(library.cells));
  CHECK(write({library.name, library.comments, cells}, shipped.library) == text);

  const Group parsed = parse(no_indices.text, "edited.lib");
  const Group& timing = *parsed.child("cell", "INVx2_TEST")->child("pin", "Y")->children("timing").front();
  const std::string template_name = timing.children("cell_fall").front()->args.front();
  const Edit unknown = edit(no_indices.text, {"cell (INVx2_TEST)"}, "cell_fall (" + template_name + ")",
                            "cell_fall (no_such_template)");
  CHECK_THAT(read_error(unknown), StartsWith(at_line("cell INVx2_TEST pin Y timing from A cell_fall", unknown.line) +
                                             "the library has no lu_table_template no_such_template"));
}

TEST_CASE("read_cells: the MAJx2 sample gives its own cell text again", "[liberty][shipped]") {
  const ShippedCell shipped = find_shipped_cell(kit_nldm(), "LVT", "TT", "INVx8_ASAP7_75t_L");
  const std::string path = project_path("doc/samples/MAJx2_ASAP7_75t_L.lib");
  const std::string sample = read_text(path);
  const Group parsed = parse(sample, path);

  const std::vector<Cell> cells = read_cells(parsed);
  REQUIRE(cells.size() == 1);
  CHECK(cells.front().name == "MAJx2_ASAP7_75t_L");

  const std::vector<std::string> expected = cell_texts(sample);
  REQUIRE(expected.size() == 1);
  const std::string text = write({parsed.args.front(), {}, cells}, shipped.library);
  CHECK(cell_texts(text) == expected);
}

// GARBLED AND MISSING INPUTS

TEST_CASE("read_cells: garbled and missing inputs throw naming the cell, pin and line", "[liberty][shipped]") {
  const ShippedCell shipped = find_shipped_cell(kit_nldm(), "LVT", "TT", "INVx8_ASAP7_75t_L");
  const std::string text = write(hand_library(), shipped.library);
  REQUIRE(read_cells(parse(text, "written.lib")).size() == 2);

  SECTION("an unknown attribute in a cell") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)"}, "    area :", "    dont_use : true;\n    area :");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell INVx2_TEST", edited.line) +
                                              "attribute dont_use is not one that refin writes here"));
  }

  SECTION("a pin with direction inout") {
    const Edit edited = edit(text, {"cell (AO21x1_TEST)", "pin (A2)"}, "direction : input;", "direction : inout;");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell AO21x1_TEST pin A2", edited.line) +
                                              "direction 'inout' is neither input nor output"));
  }

  SECTION("a timing group without related_pin") {
    const Edit edited = edit(text, {"cell (AO21x1_TEST)", "timing () {"}, "        related_pin : \"A1\";\n", "");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell AO21x1_TEST pin Y timing", edited.anchor_line) +
                                              "no related_pin"));
  }

  SECTION("a table with a garbled value") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)", "cell_fall ("}, "17.125", "17.1z5");
    CHECK_THAT(read_error(edited), StartsWith("edited.lib:" + std::to_string(edited.line) + ": cell_fall ("));
    CHECK_THAT(read_error(edited), ContainsSubstring("garbled number '17.1z5'"));
    CHECK_THAT(read_error(edited), ContainsSubstring("in cell INVx2_TEST pin Y"));
  }

  SECTION("a cell without area") {
    const Edit edited = edit(text, {"cell (AO21x1_TEST)"}, "    area : 0.08748;\n", "");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell AO21x1_TEST", edited.anchor_line) + "no area"));
  }

  SECTION("a garbled area") {
    const Edit edited = edit(text, {"cell (AO21x1_TEST)"}, "area : 0.08748;", "area : 0.08748e;");
    CHECK_THAT(read_error(edited), StartsWith("edited.lib:" + std::to_string(edited.line) + ": area: garbled number"));
    CHECK_THAT(read_error(edited), ContainsSubstring("in cell AO21x1_TEST"));
  }

  SECTION("an input pin without rise_capacitance") {
    const Edit edited = edit(text, {"cell (AO21x1_TEST)", "pin (B)"}, "      rise_capacitance : 0.75;\n", "");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell AO21x1_TEST pin B", edited.anchor_line) +
                                              "no rise_capacitance"));
  }

  SECTION("a max_capacitance of zero, which write() leaves out") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)"}, "max_capacitance : 23.04;", "max_capacitance : 0;");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell INVx2_TEST pin Y", edited.line) +
                                              "max_capacitance is not positive"));
  }

  SECTION("an unknown group in a pin") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)", "pin (A)"}, "      direction : input;\n",
                             "      direction : input;\n      receiver_capacitance () {\n      }\n");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell INVx2_TEST pin A", edited.line + 1) +
                                              "group receiver_capacitance is not one that refin writes here"));
  }

  SECTION("an unknown attribute in a timing group") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)", "timing () {"}, "        timing_type : combinational;",
                             "        timing_type : combinational;\n        sdf_cond : \"A\";");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell INVx2_TEST pin Y timing from A", edited.line + 1) +
                                              "attribute sdf_cond is not one that refin writes here"));
  }

  SECTION("a power group on another rail") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)", "internal_power () {"}, "related_pg_pin : VDD;",
                             "related_pg_pin : VDDA;");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell INVx2_TEST pin Y internal_power from A", edited.line) +
                                              "related_pg_pin VDDA is neither VDD nor VSS"));
  }

  SECTION("a pg_pin of the wrong type") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)", "pg_pin (VSS)"}, "pg_type : primary_ground;",
                             "pg_type : primary_power;");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell INVx2_TEST pg_pin VSS", edited.line) +
                                              "pg_type is primary_power, and refin writes primary_ground"));
  }

  SECTION("a cell with pg_pin VDD twice") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)"}, "    pg_pin (VSS) {", "    pg_pin (VDD) {");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell INVx2_TEST pg_pin VDD", edited.line) +
                                              "pg_pin VDD is given twice"));
  }

  SECTION("a cell without its VSS pg_pin") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)"},
                             "    pg_pin (VSS) {\n      direction : input;\n      pg_type : primary_ground;\n"
                             "      voltage_name : \"VSS\";\n    }\n",
                             "");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell INVx2_TEST", edited.anchor_line) + "no pg_pin VSS"));
  }

  SECTION("a leakage state without its value") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)", "leakage_power () {"}, "      value : 812.5;\n", "");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell INVx2_TEST leakage_power", edited.anchor_line) +
                                              "no value"));
  }

  SECTION("a cell given twice") {
    const Edit edited = edit(text, {"cell (INVx2_TEST)"}, "cell (INVx2_TEST)", "cell (AO21x1_TEST)");
    CHECK_THAT(read_error(edited), StartsWith(at_line("cell AO21x1_TEST", edited.line) +
                                              "the cell is given twice, first on line "));
  }
}

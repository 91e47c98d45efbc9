#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <string>

#include "kit.h"
#include "scratch.h"
#include "check/ngspice.h"
#include "weigh/mapping.h"
#include "weigh/paths.h"
#include "weigh/sta.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::EndsWith;
using namespace refin::weigh;

namespace {

std::string top_error(const std::string& given, const std::string& design = "/designs/mac4.v") {
  return error_of([&] { top_name(given, design); });
}

// A top module in Yosys's JSON form, with the library's black boxes beside it.
nlohmann::json netlist_of(const nlohmann::json& ports, const nlohmann::json& cells, const nlohmann::json& nets) {
  nlohmann::json top = {{"attributes", {{"top", "00000000000000000000000000000001"}}},
                        {"ports", ports},
                        {"cells", cells},
                        {"netnames", nets}};
  nlohmann::json box = {{"attributes", {{"blackbox", "00000000000000000000000000000001"}}}};
  return {{"modules", {{"NAND2x1_ASAP7_75t_L", box}, {"design", top}}}};
}

nlohmann::json net(const nlohmann::json& bits, int hidden = 0) { return {{"hide_name", hidden}, {"bits", bits}}; }

nlohmann::json nand(int a, int b, int y) {
  return {{"type", "NAND2x1_ASAP7_75t_L"},
          {"port_directions", {{"A", "input"}, {"B", "input"}, {"Y", "output"}}},
          {"connections", {{"A", {a}}, {"B", {b}}, {"Y", {y}}}}};
}

nlohmann::json storage(const std::string& type, int d, int q) {
  return {{"type", type}, {"connections", {{"C", {2}}, {"D", {d}}, {"Q", {q}}}}};
}

const std::set<std::string> kCells{"NAND2x1_ASAP7_75t_L", "INVx8_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"};

nlohmann::json two_ports() {
  return {{"a", {{"direction", "input"}, {"bits", {2}}}}, {"b", {{"direction", "input"}, {"bits", {3}}}},
          {"y", {{"direction", "output"}, {"bits", {4}}}}};
}

}  // namespace

// TOP NAMES
TEST_CASE("a top name is taken as a simple or escaped Verilog identifier", "[inputs]") {
  CHECK(top_name("mac4", "/designs/other.v") == "mac4");
  CHECK(top_name("_a$1", "/designs/other.v") == "_a$1");
  CHECK(top_name("\\mac;4", "/designs/other.v") == "\\mac;4");
  CHECK(top_name("\\a/b~", "/designs/other.v") == "\\a/b~");
  CHECK(top_name("", "/designs/mac4.v") == "mac4");
}

TEST_CASE("a top name that is no identifier is refused with the name and the reason, on one line", "[inputs]") {
  std::string injected = top_error("mac4; tee -o /tmp/INJECTED.txt stat");
  CHECK_THAT(injected, ContainsSubstring("'mac4; tee -o /tmp/INJECTED.txt stat'") && ContainsSubstring("not ';'"));
  std::string newline = top_error("mac4\nstat");
  CHECK_THAT(newline, ContainsSubstring("'mac4\\nstat'"));
  CHECK(newline.find('\n') == std::string::npos);
  CHECK_THAT(top_error("mac[4]"), ContainsSubstring("not '['"));
  CHECK_THAT(top_error("\"mac4\""), ContainsSubstring("starts with a letter or an underscore"));
  CHECK_THAT(top_error("9mac"), ContainsSubstring("starts with a letter or an underscore"));
  CHECK_THAT(top_error("$mac"), ContainsSubstring("starts with a letter or an underscore"));
  CHECK_THAT(top_error("\\"), ContainsSubstring("needs a character after its backslash"));
  CHECK_THAT(top_error("\\mac 4"), ContainsSubstring("no blank"));
  CHECK_THAT(top_error("\\mac\x7f"), ContainsSubstring("printable characters only"));
  CHECK_THAT(top_error("\\mac\t4"), ContainsSubstring("'\\mac\\t4'"));
}

TEST_CASE("an escaped top name that OpenSTA's reports cannot carry is refused", "[inputs]") {
  for (const char* name : {"\\mac\"4", "\\mac[4", "\\mac]4", "\\mac\\4"})
    CHECK_THAT(top_error(name), ContainsSubstring("OpenSTA cannot report"));
}

TEST_CASE("without --top the design file's stem must be an identifier, with a hint to give --top", "[inputs]") {
  CHECK_THAT(top_error("", "/designs/my design.v"),
             ContainsSubstring("'my design'") && ContainsSubstring("not a blank") && EndsWith("give the top module with --top"));
  CHECK_THAT(top_error("", "/designs/mac-4.v"), ContainsSubstring("not '-'"));
}

TEST_CASE("files named for the top stay inside their folder, and OpenSTA gets its own form of the name", "[inputs]") {
  CHECK(file_stem("mac$4") == "mac$4");
  CHECK(file_stem("\\../a/b") == "___a_b");
  CHECK(file_stem("\\mac;4") == "mac_4");
  CHECK(sta_name("mac4") == "mac4");
  CHECK(sta_name("\\mac;4") == "mac;4");
  CHECK(sta_name("\\a/b") == "a\\/b");
}

TEST_CASE("a design path that is a folder, missing or holds a newline is refused, saying which", "[inputs]") {
  ScratchFolder scratch("design_path");
  fs::create_directories(scratch.root / "folder.v");
  CHECK_THAT(error_of([&] { require_design_file(scratch.root / "folder.v", "folder.v"); }),
             ContainsSubstring("design folder.v is a folder"));
  CHECK_THAT(error_of([&] { require_design_file(scratch.root / "none.v", "none.v"); }),
             ContainsSubstring("design none.v does not exist"));
  std::string odd = scratch.write("odd\nname.v", "module odd; endmodule\n");
  std::string message = error_of([&] { require_design_file(odd, odd); });
  CHECK_THAT(message, ContainsSubstring("holds a newline"));
  CHECK(message.find('\n') == std::string::npos);
  require_design_file(scratch.write("good.v", "module good; endmodule\n"), "good.v");
}

// MAPPED DESIGN
TEST_CASE("a mapped design of library cells without a loop passes", "[inputs]") {
  nlohmann::json cells = {{"u1", nand(2, 3, 5)}, {"u2", nand(5, 3, 4)}};
  CHECK(mapped_design_problem(netlist_of(two_ports(), cells, {{"a", net({2})}, {"b", net({3})}, {"y", net({4})}}),
                              kCells) == "");
  // a constant input makes no edge
  nlohmann::json tied = {{"u1", {{"type", "NAND2x1_ASAP7_75t_L"},
                                 {"port_directions", {{"A", "input"}, {"B", "input"}, {"Y", "output"}}},
                                 {"connections", {{"A", {"1"}}, {"B", {2}}, {"Y", {4}}}}}}};
  CHECK(mapped_design_problem(netlist_of(two_ports(), tied, {{"y", net({4})}}), kCells) == "");
}

TEST_CASE("a combinational loop through library cells is refused, naming its nets", "[inputs]") {
  nlohmann::json nets = {{"a", net({2})}, {"b", net({3})}, {"y", net({4})}, {"q_n", net({5})}, {"$abc$7", net({5}, 1)}};
  nlohmann::json cross = {{"u1", nand(2, 5, 4)}, {"u2", nand(3, 4, 5)}};
  std::string message = mapped_design_problem(netlist_of(two_ports(), cross, nets), kCells);
  CHECK_THAT(message, ContainsSubstring("combinational loop through the nets"));
  CHECK_THAT(message, ContainsSubstring("q_n") && ContainsSubstring("y"));
  CHECK_THAT(message, !ContainsSubstring("$abc$7") && !ContainsSubstring(" a,") && !ContainsSubstring("nets a"));

  nlohmann::json self = {{"u1", nand(2, 4, 4)}};
  CHECK_THAT(mapped_design_problem(netlist_of(two_ports(), self, nets), kCells),
             EndsWith("combinational loop through the nets y"));
}

TEST_CASE("a storage element is refused by the name of its register, the least name first in either order", "[inputs]") {
  nlohmann::json nets = {{"q_a", net({6})}, {"q_b", net({7})}, {"y", net({4})}};
  for (bool swapped : {false, true}) {
    nlohmann::json cells = {{"ff1", storage("$_DFF_P_", 2, swapped ? 6 : 7)}, {"ff2", storage("$_DFF_P_", 3, swapped ? 7 : 6)}};
    CHECK_THAT(mapped_design_problem(netlist_of(two_ports(), cells, nets), kCells),
               ContainsSubstring("holds a flip-flop ($_DFF_P_) on q_a and 1 more storage elements") &&
                   ContainsSubstring("combinational designs only"));
  }
  nlohmann::json latch = {{"l1", storage("$_DLATCH_N_", 2, 6)}};
  CHECK_THAT(mapped_design_problem(netlist_of(two_ports(), latch, nets), kCells),
             ContainsSubstring("holds a latch ($_DLATCH_N_) on q_a;"));
  nlohmann::json set_reset = {{"s1", {{"type", "$_SR_PP_"}, {"connections", {{"S", {2}}, {"R", {3}}, {"Q", {7}}}}}}};
  CHECK_THAT(mapped_design_problem(netlist_of(two_ports(), set_reset, nets), kCells),
             ContainsSubstring("holds a set-reset latch ($_SR_PP_) on q_b"));
}

TEST_CASE("a cell the library lacks is refused by name", "[inputs]") {
  nlohmann::json cells = {{"t1", {{"type", "$_TBUF_"}, {"connections", {{"A", {2}}, {"E", {3}}, {"Y", {4}}}}}}};
  CHECK_THAT(mapped_design_problem(netlist_of(two_ports(), cells, {}), kCells),
             ContainsSubstring("cell t1 of type $_TBUF_, which is not a cell of the library"));
}

TEST_CASE("a design without ports or logic is refused, saying which", "[inputs]") {
  CHECK_THAT(mapped_design_problem(netlist_of(nlohmann::json::object(), nlohmann::json::object(), {}), kCells),
             EndsWith("module design has no ports"));
  nlohmann::json constants = {{"a", {{"direction", "input"}, {"bits", {2}}}},
                              {"y", {{"direction", "output"}, {"bits", {"1", "0"}}}}};
  CHECK_THAT(mapped_design_problem(netlist_of(constants, nlohmann::json::object(), {}), kCells),
             ContainsSubstring("holds only constants"));
  nlohmann::json passed = {{"a", {{"direction", "input"}, {"bits", {2, 3}}}},
                           {"y", {{"direction", "output"}, {"bits", {3, 2}}}}};
  CHECK_THAT(mapped_design_problem(netlist_of(passed, nlohmann::json::object(), {}), kCells),
             ContainsSubstring("is a pass-through"));
  // a constant is never read as the input bit of the same number
  nlohmann::json mixed = {{"a", {{"direction", "input"}, {"bits", {1}}}},
                          {"y", {{"direction", "output"}, {"bits", {"1", 1}}}}};
  CHECK_THAT(mapped_design_problem(netlist_of(mixed, nlohmann::json::object(), {}), kCells),
             ContainsSubstring("every output is a constant or an input wired straight through"));
  nlohmann::json undriven = {{"a", {{"direction", "input"}, {"bits", {2}}}}, {"y", {{"direction", "output"}, {"bits", {9}}}}};
  CHECK_THAT(mapped_design_problem(netlist_of(undriven, nlohmann::json::object(), {{"y", net({9})}}), kCells),
             ContainsSubstring("holds no logic: nothing drives output y"));
  nlohmann::json inputs_only = {{"a", {{"direction", "input"}, {"bits", {2}}}}};
  CHECK_THAT(mapped_design_problem(netlist_of(inputs_only, nlohmann::json::object(), {}), kCells),
             ContainsSubstring("holds no logic: it has no output"));
}

TEST_CASE("a garbled JSON netlist or a cell pin without a direction fails", "[inputs]") {
  CHECK_THROWS(mapped_design_problem(nlohmann::json::object(), kCells));
  nlohmann::json no_top = {{"modules", {{"design", {{"ports", two_ports()}}}}}};
  CHECK_THAT(mapped_design_problem(no_top, kCells), ContainsSubstring("no module as the top"));
  nlohmann::json cell = nand(2, 3, 4);
  cell.erase("port_directions");
  CHECK_THAT(mapped_design_problem(netlist_of(two_ports(), {{"u1", cell}}, {}), kCells),
             ContainsSubstring("pin A of u1 has no direction"));
}

// THE REFERENCE'S CELLS
TEST_CASE("a set of cells without a NAND2 or a buffer is refused naming whose set it is", "[inputs]") {
  CHECK_THAT(error_of([&] { require_mapping_cells({"INVx8_ASAP7_75t_L"}, {nlohmann::json::object()}, "the reference /x/L_tt"); }),
             ContainsSubstring("the reference /x/L_tt holds no passing cell for a two-input NAND and a buffer"));
}

// OPENSTA VALUES
TEST_CASE("values reach an OpenSTA script as they are and never run as Tcl", "[inputs]") {
  ScratchFolder scratch("sta_values");
  std::string script = scratch.write("show.tcl", "puts \"refin value [string length $value]\"\n"
                                                 "puts \"refin items [llength $items] [string length [lindex $items 1]]\"\n");
  std::string value = "a; exec touch injected_1 [exec touch injected_2] $env(HOME) \"q\" {b} \\";
  std::string item = "y [exec touch injected_3]; $z";
  std::string log = run_sta_script(scratch.root / "run", {{"value", value}}, script, "a value test",
                                   {{"items", {"x", item}}});
  CHECK_THAT(log, ContainsSubstring("refin value " + std::to_string(value.size()) + "\n"));
  CHECK_THAT(log, ContainsSubstring("refin items 2 " + std::to_string(item.size()) + "\n"));
  for (const char* file : {"injected_1", "injected_2", "injected_3"}) CHECK_FALSE(fs::exists(scratch.root / "run" / file));

  std::ifstream record(scratch.root / "run" / "values.json");
  nlohmann::json values = nlohmann::json::parse(record);
  CHECK(values.at("value") == value);
  CHECK(values.at("items").at(1) == item);

  CHECK_THAT(error_of([&] { run_sta_script(scratch.root / "run2", {}, script, "a list test", {{"items", {"a\nb"}}}); }),
             ContainsSubstring("cannot be passed to the STA script"));
}

// NAMES IN NGSPICE DECKS
TEST_CASE("a cell or port name that is no plain word never reaches an ngspice deck", "[inputs]") {
  refin::check::NgspiceSetup setup;
  refin::check::ArcPoint point;
  point.ports = {"VDD", "VSS", "A", "Y"};
  point.cell = "INVx8\n.control";
  CHECK_THAT(error_of([&] { refin::check::run_arc(setup, point); }),
             ContainsSubstring("cell name 'INVx8\\n.control' holds a character other than"));
  point.cell = "INVx8_ASAP7_75t_L";
  point.ports = {"VDD", "VSS", "A;B", "Y"};
  CHECK_THAT(error_of([&] { refin::check::run_arc(setup, point); }), ContainsSubstring("port name 'A;B'"));

  refin::check::LeakagePoint leakage;
  leakage.cell = "INV\"x8";
  leakage.ports = {"VDD", "VSS", "A", "Y"};
  CHECK_THAT(error_of([&] { refin::check::run_leakage(setup, leakage); }), ContainsSubstring("cell name 'INV\"x8'"));
}

TEST_CASE("a path deck refuses a cell name that is no plain word", "[inputs]") {
  std::map<std::string, CellPins> cells;
  cells["INV;x8"].inputs = {"A"};
  std::map<std::string, std::vector<std::string>> ports{{"INV;x8", {"vdd", "vss", "a", "y"}}};
  TimedPath path{1, 10, {{"a", true, 0}, {"u1/A", true, 0}, {"u1/Y", false, 10}, {"y", false, 10}}};
  std::vector<Stage> stages{{"u1", "INV;x8", "A", "Y", true, false, {}}};
  PathReport report;
  report.ports["u1/Y"] = {"y"};
  std::set<std::string> used;
  CHECK_THAT(error_of([&] { path_circuit(path, stages, report, cells, ports, 5.76, used); }),
             ContainsSubstring("cell name 'INV;x8' cannot go into an ngspice deck"));
}

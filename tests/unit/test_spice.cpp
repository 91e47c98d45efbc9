#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <chrono>
#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit.h"
#include "spice/corner_netlist.h"
#include "spice/netlist.h"

using namespace refin::spice;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

std::string case_file(const std::string& name) {
  return project_path("tests/cases/spice/" + name);
}

std::string kit_file(const std::string& relative) {
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr || *root == '\0') FAIL("PDK_ROOT is not set; this test needs the ASAP7 kit");
  return std::string(root) + "/asap7/" + relative;
}

const Library& loaded_kit_netlist() {
  static const Library library = Library::read(kit_file("netlist/asap7sc7p5t_28_L.sp"));
  return library;
}

const Library& loaded_kit_cards() {
  static const Library library = Library::read(kit_file("models/ngspice/7nm_TT.pm"));
  return library;
}

// The parameters ngspice drops from the kit card with a warning
bool known_to_ngspice(const std::string& name) {
  return name != "version" && name != "coremod" && name != "capmod" && name != "nseg";
}

CornerNetlist kit_corner(const std::string& cell, const CornerOverrides& overrides) {
  return write_corner_netlist(loaded_kit_netlist(), loaded_kit_cards(), cell, overrides, known_to_ngspice);
}

const std::string& card_value(const ModelCard& card, const std::string& key) {
  for (const auto& [name, value] : card.params)
    if (name == key) return value;
  FAIL("model " << card.name << " has no " << key);
  static const std::string none;
  return none;
}

bool card_has(const ModelCard& card, const std::string& key) {
  for (const auto& entry : card.params)
    if (entry.first == key) return true;
  return false;
}

std::size_t count_of(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
  return count;
}

// kit "x.m0" is "x.nm0" in the corner netlist
std::string osdi_name(const std::string& name) {
  std::size_t dot = name.rfind('.');
  std::size_t start = dot == std::string::npos ? 0 : dot + 1;
  return name.substr(0, start) + "n" + name.substr(start);
}

}  // namespace

// NUMBERS
TEST_CASE("parse_number reads SPICE suffixes, exponents and units", "[spice]") {
  CHECK(parse_number("2e-08") == 2e-08);
  CHECK(parse_number("1e+022") == 1e22);
  CHECK(parse_number("2.1e-008") == 2.1e-8);
  CHECK(parse_number("-0.7") == -0.7);
  CHECK(parse_number("+.5") == 0.5);
  CHECK(parse_number("5.") == 5.0);
  CHECK(parse_number("10.3626") == 10.3626);
  CHECK(parse_number("0.05f") == 0.05e-15);
  CHECK(parse_number("0.0527464F") == 0.0527464e-15);
  CHECK(parse_number("7p") == 7e-12);
  CHECK(parse_number("2n") == 2e-9);
  CHECK(parse_number("4u") == 4e-6);
  CHECK(parse_number("10m") == 10e-3);
  CHECK(parse_number("1kohm") == 1e3);
  CHECK(parse_number("1.5MEG") == 1.5e6);
  CHECK(parse_number("3g") == 3e9);
  CHECK(parse_number("2t") == 2e12);
  CHECK(parse_number("3a") == 3e-18);
  CHECK_THAT(parse_number("1mil"), WithinRel(25.4e-6, 1e-15));
  CHECK(parse_number("1e-3k") == 1.0);
  CHECK(parse_number("0.7v") == 0.7);
  CHECK(parse_number("1e-400") == 0.0);
}

TEST_CASE("parse_number tells m, meg and mil apart", "[spice]") {
  CHECK(parse_number("2m") == 2e-3);
  CHECK(parse_number("2meg") == 2e6);
  CHECK_THAT(parse_number("2mil"), WithinRel(50.8e-6, 1e-15));
  CHECK(parse_number("2me") == 2e-3);
  CHECK(parse_number("2mi") == 2e-3);
}

TEST_CASE("parse_number rejects garbled text", "[spice]") {
  for (const char* text : {"", "abc", "f", ".", "+", "-", "e5", "1.2.3", "1..2", "--1", "+-1", "1e", "1e-",
                           "1e+", "1f5", "1 f", "1,5", "0x10", "nan", "inf", "1e5.5", "1k!", "1/2"}) {
    INFO("text '" << text << "'");
    CHECK_THROWS_AS(parse_number(text), ParseError);
  }
  CHECK_THAT(error_of([] { parse_number("1.2.3"); }), ContainsSubstring("'1.2.3'"));
  CHECK_THROWS_AS(parse_number("1e400"), ParseError);
}

TEST_CASE("parse_number reads letters after the digits as a unit, never as hex", "[spice]") {
  CHECK(parse_number("0xa") == 0.0);
  CHECK(parse_number("1x") == 1.0);
}

// READER
TEST_CASE("reader joins continuations and drops annotations and comments", "[spice]") {
  Library library = Library::read(case_file("continuation.sp"));
  const std::string file = case_file("continuation.sp");

  const Subckt* leaf = library.find("LEAF_CELL");
  REQUIRE(leaf != nullptr);
  CHECK(leaf->name == "leaf_cell");
  CHECK(leaf->ports == std::vector<std::string>{"vss", "a", "b"});
  CHECK(leaf->file == file);
  CHECK(leaf->line == 3);
  REQUIRE(leaf->lines.size() == 4);

  CHECK(leaf->lines[0].tokens == std::vector<std::string>{"r1", "a", "13", "10.3626"});
  CHECK(leaf->lines[0].number == 5);
  CHECK(leaf->lines[0].file == file);
  CHECK(leaf->lines[1].tokens == std::vector<std::string>{"c1", "13", "vss", "0.0527464f"});
  CHECK(leaf->lines[1].number == 7);
  CHECK(leaf->lines[2].tokens == std::vector<std::string>{"r2", "b", "13", "1e-05"});
  CHECK(leaf->lines[2].number == 12);
  CHECK(leaf->lines[3].number == 13);

  const Subckt* top = library.find("top");
  REQUIRE(top != nullptr);
  REQUIRE(top->lines.size() == 3);
  CHECK(top->lines[0].tokens == std::vector<std::string>{"x_leaf", "vss", "in", "out", "leaf_cell"});
  CHECK(top->lines[1].tokens ==
        std::vector<std::string>{"m0", "out", "in", "vss", "vss", "nmos_lvt", "l=2e-08", "w=8.1e-08",
                                 "nfin=3"});
  CHECK(top->lines[1].number == 19);

  REQUIRE(library.models().size() == 1);
  const ModelCard* card = library.find_model("Nmos_Lvt");
  REQUIRE(card != nullptr);
  CHECK(card->name == "nmos_lvt");
  CHECK(card->module == "bsimcmg_va");
  std::vector<std::pair<std::string, std::string>> params = {
      {"type", "1"}, {"version", "107"}, {"bulkmod", "1"}, {"rgatemod", "0"},
      {"phig", "4.307"}, {"deltawcv", "0"}, {"l", "2.1e-008"}};
  CHECK(card->params == params);
  CHECK(library.find_model("pmos_lvt") == nullptr);
  CHECK(library.find("leaf") == nullptr);
}

TEST_CASE("flatten maps ports, prefixes internal nodes and keeps ground", "[spice]") {
  Library library = Library::read(case_file("continuation.sp"));
  FlatCell cell = flatten(library, "TOP");
  CHECK(cell.name == "top");
  CHECK(cell.ports == std::vector<std::string>{"vss", "vdd", "in", "out"});
  REQUIRE(cell.elements.size() == 6);

  const Element& r1 = cell.elements[0];
  CHECK(r1.kind == 'r');
  CHECK(r1.name == "x_leaf.r1");
  CHECK(r1.nodes == std::vector<std::string>{"in", "x_leaf.13"});
  CHECK(r1.value == 10.3626);
  CHECK(r1.file == case_file("continuation.sp"));
  CHECK(r1.line == 5);

  const Element& c1 = cell.elements[1];
  CHECK(c1.kind == 'c');
  CHECK(c1.nodes == std::vector<std::string>{"x_leaf.13", "vss"});
  CHECK(c1.value == 0.0527464e-15);

  CHECK(cell.elements[2].nodes == std::vector<std::string>{"out", "x_leaf.13"});
  CHECK(cell.elements[2].value == 1e-5);
  CHECK(cell.elements[3].nodes == std::vector<std::string>{"out", "0"});

  const Element& m0 = cell.elements[4];
  CHECK(m0.kind == 'm');
  CHECK(m0.name == "m0");
  CHECK(m0.nodes == std::vector<std::string>{"out", "in", "vss", "vss"});
  CHECK(m0.model == "nmos_lvt");
  CHECK(m0.params == std::map<std::string, double>{{"l", 2e-8}, {"w", 8.1e-8}, {"nfin", 3}});
  CHECK(m0.line == 19);

  CHECK(cell.elements[5].nodes == std::vector<std::string>{"vdd", "0"});
  CHECK(cell.elements[5].value == 2e-15);
}

TEST_CASE("a garbled line names its file and line", "[spice]") {
  const std::string file = case_file("garbled_value.sp");
  std::string message = error_of([&] { Library::read(file); });
  CHECK_THAT(message, ContainsSubstring(file + ":4:"));
  CHECK_THAT(message, ContainsSubstring("1.2.3k"));
}

TEST_CASE("malformed lines are refused with file and line", "[spice]") {
  struct Case {
    const char* text;
    const char* where;
    const char* reason;
  };
  std::vector<Case> cases = {
      {".subckt a x y\nr1 x y\n.ends\n", "deck.sp:2:", "two nodes and a value"},
      {".subckt a x y\nr1 x y 1 2\n.ends\n", "deck.sp:2:", "two nodes and a value"},
      {".subckt a x y\nc1 x y 1q!\n.ends\n", "deck.sp:2:", "garbled number"},
      {".subckt a x y\nq1 x y x qmod\n.ends\n", "deck.sp:2:", "unsupported element 'q1'"},
      {".subckt a x y\nv1 x y 0.7\n.ends\n", "deck.sp:2:", "unsupported element 'v1'"},
      {".subckt a x y\nm1 x y x nmos\n.ends\n", "deck.sp:2:", "four nodes and a model"},
      {".subckt a x y\nm1 x y x x nmos l=2e-08 3\n.ends\n", "deck.sp:2:", "unexpected token '3'"},
      {".subckt a x y\nm1 x y x x nmos l=2x-08\n.ends\n", "deck.sp:2:", "parameter l of m1"},
      {".subckt a x y\nm1 x y x x nmos l=\n.ends\n", "deck.sp:2:", "incomplete parameter"},
      {".subckt a x y\nx1\n.ends\n", "deck.sp:2:", "needs a subckt name"},
      {".subckt a x y\nx1 x y b w=2\n.ends\n", "deck.sp:2:", "not supported"},
      {"* title\n.param vdd=0.7\n", "deck.sp:2:", "unsupported control line '.param'"},
      {"* title\n.include other.sp\n", "deck.sp:2:", "unsupported control line '.include'"},
      {"* title\n\n.end\n", "deck.sp:3:", "unsupported control line '.end'"},
      {"* title\n+ r1 a b 1\n", "deck.sp:2:", "no line to continue"},
      {"r1 a b 1\n", "deck.sp:1:", "outside .subckt"},
      {".subckt a x y\n.subckt b x y\n.ends\n", "deck.sp:2:", "inside subckt 'a'"},
      {".ends\n", "deck.sp:1:", ".ends without .subckt"},
      {".subckt a x y\n.ends b\n", "deck.sp:2:", "closes subckt 'a'"},
      {"* title\n.subckt a x y\nr1 x y 1\n", "deck.sp:2:", "has no .ends"},
      {".subckt a x\n.ends\n.subckt A y\n.ends\n", "deck.sp:3:", "already defined at deck.sp:1"},
      {".model nmos bsimcmg_va type = 1\n+ phig\n", "deck.sp:1:", "'phig' has no value"},
      {".model nmos bsimcmg_va type = 1 phig = 4.3.0\n", "deck.sp:1:", "model parameter phig"},
      {".model nmos bsimcmg_va type =\n", "deck.sp:1:", "incomplete"},
      {".model nmos\n", "deck.sp:1:", "needs a name and a module"},
      {".model nmos bsimcmg_va type = 1\n.model NMOS bsimcmg_va type = 1\n", "deck.sp:2:",
       "already defined"},
  };
  for (const Case& entry : cases) {
    INFO("deck:\n" << entry.text);
    std::string message = error_of([&] { Library::parse(entry.text, "deck.sp"); });
    CHECK_THAT(message, ContainsSubstring(entry.where) && ContainsSubstring(entry.reason));
    CHECK_THROWS_AS(Library::parse(entry.text, "deck.sp"), ParseError);
  }
}

TEST_CASE("a file that cannot be opened is refused by path", "[spice]") {
  const std::string path = case_file("no_such_netlist.sp");
  CHECK_THROWS_AS(Library::read(path), ParseError);
  CHECK_THAT(error_of([&] { Library::read(path); }), ContainsSubstring(path + ": cannot open"));
}

TEST_CASE("flatten refuses a missing subckt and a port-count mismatch", "[spice]") {
  const std::string file = case_file("missing_subckt.sp");
  Library library = Library::read(file);
  REQUIRE(library.find("leaf") != nullptr);

  std::string missing = error_of([&] { flatten(library, "top"); });
  CHECK_THAT(missing, ContainsSubstring(file + ":8:") && ContainsSubstring("'absent_leaf'"));

  std::string short_instance = error_of([&] { flatten(library, "short_top"); });
  CHECK_THAT(short_instance, ContainsSubstring(file + ":13:") && ContainsSubstring("has 1 nodes") &&
                                 ContainsSubstring("has 2 ports"));

  CHECK_THROWS_AS(flatten(library, "no_such_cell"), ParseError);
  CHECK_THAT(error_of([&] { flatten(library, "no_such_cell"); }), ContainsSubstring("'no_such_cell'"));
}

TEST_CASE("flatten refuses a subckt that instantiates itself", "[spice]") {
  Library library =
      Library::parse(".subckt a x y\nx1 x y b\n.ends\n.subckt b x y\nx2 y x a\n.ends\n", "loop.sp");
  CHECK_THAT(error_of([&] { flatten(library, "a"); }),
             ContainsSubstring("loop.sp:5:") && ContainsSubstring("instantiates itself"));
}

// KIT NETLIST
TEST_CASE("kit L netlist loads quickly", "[spice][kit]") {
  const std::string path = kit_file("netlist/asap7sc7p5t_28_L.sp");
  auto start = std::chrono::steady_clock::now();
  Library library = Library::read(path);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  INFO("load took " << seconds << " s");
  CHECK(seconds < 1.0);
  CHECK(library.subckts().size() == 1853);
  CHECK(library.find("INVx8_ASAP7_75t_L") != nullptr);
  CHECK(library.find("PM_INVx8_ASAP7_75t_L%A") != nullptr);
}

TEST_CASE("flattening INVx8 of the kit gives 16 devices", "[spice][kit]") {
  FlatCell cell = flatten(loaded_kit_netlist(), "INVx8_ASAP7_75t_L");
  CHECK(cell.ports == std::vector<std::string>{"vss", "vdd", "a", "y"});

  int devices = 0, nmos = 0, pmos = 0, tiny_resistors = 0;
  for (const Element& element : cell.elements) {
    if (element.kind == 'm') {
      ++devices;
      nmos += element.model == "nmos_lvt";
      pmos += element.model == "pmos_lvt";
      CHECK(element.params == std::map<std::string, double>{{"l", 2e-8}, {"w", 8.1e-8}, {"nfin", 3}});
    }
    if (element.kind == 'r' && element.value == 1e-5) ++tiny_resistors;
  }
  CHECK(devices == 16);
  CHECK(nmos == 8);
  CHECK(pmos == 8);
  CHECK(tiny_resistors == 0);

  // ports "1", "13", "15" of PM_INVx8_ASAP7_75t_L%A are wired to N_A_1 ..., "vss" to the cell's VSS
  const Element* c1 = nullptr;
  const Element* r1 = nullptr;
  const Element* r3 = nullptr;
  for (const Element& element : cell.elements) {
    if (element.name == "x_pm_invx8_asap7_75t_l%a.c1") c1 = &element;
    if (element.name == "x_pm_invx8_asap7_75t_l%a.r1") r1 = &element;
    if (element.name == "x_pm_invx8_asap7_75t_l%a.r3") r3 = &element;
  }
  REQUIRE(c1 != nullptr);
  REQUIRE(r1 != nullptr);
  CHECK(c1->nodes == std::vector<std::string>{"n_a_1", "vss"});
  CHECK(c1->value == 0.0527464e-15);
  CHECK(r1->nodes == std::vector<std::string>{"n_a_13", "n_a_15"});
  CHECK(r1->value == 10.3626);
  CHECK(r1->file == kit_file("netlist/asap7sc7p5t_28_L.sp"));
  CHECK(r1->line == 96489);
  REQUIRE(r3 != nullptr);
  CHECK(r3->nodes == std::vector<std::string>{"x_pm_invx8_asap7_75t_l%a.12", "n_a_16"});
  CHECK(r3->value == 3.1337);
}

TEST_CASE("AOI21x1 of the kit holds two 1e-5 ohm resistors", "[spice][kit]") {
  FlatCell cell = flatten(loaded_kit_netlist(), "AOI21x1_ASAP7_75t_L");
  int tiny_resistors = 0, devices = 0;
  for (const Element& element : cell.elements) {
    if (element.kind == 'r' && element.value == 1e-5) ++tiny_resistors;
    if (element.kind == 'm') ++devices;
  }
  CHECK(tiny_resistors == 2);
  CHECK(devices == 12);
}

TEST_CASE("kit TT card is read in file order", "[spice][kit]") {
  REQUIRE(loaded_kit_cards().models().size() == 8);
  const ModelCard* nmos = loaded_kit_cards().find_model("nmos_lvt");
  const ModelCard* pmos = loaded_kit_cards().find_model("pmos_lvt");
  REQUIRE(nmos != nullptr);
  REQUIRE(pmos != nullptr);
  CHECK(nmos->module == "bsimcmg_va");
  REQUIRE(nmos->params.size() > 4);
  CHECK(nmos->params[0] == std::pair<std::string, std::string>{"type", "1"});
  CHECK(nmos->params[1] == std::pair<std::string, std::string>{"version", "107"});
  CHECK(card_value(*nmos, "rgatemod") == "0");
  CHECK(card_value(*nmos, "deltavsat") == "0.24");
  CHECK(card_value(*nmos, "phig") == "4.307");
  CHECK(card_value(*pmos, "type") == "-1");
  CHECK(card_value(*pmos, "phig") == "4.8681");
}

// CORNER NETLIST
TEST_CASE("corner netlist reads back as the kit cell with OSDI devices", "[spice][kit]") {
  CornerOverrides overrides;
  overrides.suffix = "L_tt";

  for (const char* cell :
       {"INVx8_ASAP7_75t_L", "NAND2x1_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "AOI21x1_ASAP7_75t_L"}) {
    INFO("cell " << cell);
    CornerNetlist corner = kit_corner(cell, overrides);
    CHECK(corner.dropped_params == std::vector<std::string>{"version", "coremod", "capmod", "nseg"});
    CHECK(corner.text.rfind("* ", 0) == 0);

    Library reread = Library::parse(corner.text, "corner.sp");
    FlatCell kit = flatten(loaded_kit_netlist(), cell);
    FlatCell back = flatten(reread, cell);
    CHECK(back.ports == kit.ports);
    REQUIRE(back.elements.size() == kit.elements.size());

    for (std::size_t i = 0; i < kit.elements.size(); ++i) {
      const Element& original = kit.elements[i];
      const Element& written = back.elements[i];
      INFO("element " << original.name);
      CHECK(written.nodes == original.nodes);
      if (original.kind == 'm') {
        CHECK(written.kind == 'n');
        CHECK(written.name == osdi_name(original.name));
        CHECK(written.model == original.model + "_l_tt");
        std::map<std::string, double> expected = original.params;
        expected.erase("w");
        CHECK(written.params == expected);
      } else {
        CHECK(written.kind == original.kind);
        CHECK(written.name == original.name);
        CHECK(written.value == original.value);
      }
    }

    // cards: the kit card less the dropped parameters, in file order
    for (const ModelCard& card : reread.models()) {
      REQUIRE(card.name.size() > 5);
      const ModelCard* source = loaded_kit_cards().find_model(card.name.substr(0, card.name.size() - 5));
      REQUIRE(source != nullptr);
      std::vector<std::pair<std::string, std::string>> expected;
      for (const auto& entry : source->params)
        if (known_to_ngspice(entry.first)) expected.push_back(entry);
      CHECK(card.params == expected);
      CHECK(card.module == "bsimcmg_va");
    }
  }
}

TEST_CASE("every cell of the kit L netlist reads back from its corner netlist", "[spice][kit]") {
  CornerOverrides overrides;
  overrides.suffix = "L_tt";
  int cells = 0;
  for (const auto& [name, subckt] : loaded_kit_netlist().subckts()) {
    if (name.rfind("pm_", 0) == 0) continue;
    ++cells;
    INFO("cell " << name);
    CornerNetlist corner = kit_corner(name, overrides);
    FlatCell kit = flatten(loaded_kit_netlist(), name);
    FlatCell back = flatten(Library::parse(corner.text, "corner.sp"), name);
    REQUIRE(back.elements.size() == kit.elements.size());
    std::size_t differences = 0;
    for (std::size_t i = 0; i < kit.elements.size(); ++i) {
      const Element& original = kit.elements[i];
      const Element& written = back.elements[i];
      char kind = original.kind == 'm' ? 'n' : original.kind;
      if (written.kind != kind || written.nodes != original.nodes || written.value != original.value)
        ++differences;
    }
    CHECK(differences == 0);
  }
  CHECK(cells == 208);
}

TEST_CASE("corner netlist holds the cards and subckts the cell needs, in kit order", "[spice][kit]") {
  CornerOverrides overrides;
  overrides.suffix = "L_tt";
  CornerNetlist corner = kit_corner("INVx8_ASAP7_75t_L", overrides);
  Library reread = Library::parse(corner.text, "corner.sp");

  REQUIRE(reread.models().size() == 2);
  CHECK(reread.models()[0].name == "nmos_lvt_l_tt");
  CHECK(reread.models()[1].name == "pmos_lvt_l_tt");
  CHECK(reread.subckts().size() == 3);

  std::size_t input = corner.text.find(".subckt pm_invx8_asap7_75t_l%a ");
  std::size_t output = corner.text.find(".subckt pm_invx8_asap7_75t_l%y ");
  std::size_t top = corner.text.find(".subckt invx8_asap7_75t_l ");
  REQUIRE(input != std::string::npos);
  REQUIRE(output != std::string::npos);
  REQUIRE(top != std::string::npos);
  CHECK(input < output);
  CHECK(output < top);
  CHECK(corner.text.find(".model nmos_lvt_L_tt bsimcmg_va type = 1\n") < input);
  CHECK(corner.text.find(".model pmos_lvt_L_tt bsimcmg_va type = -1\n") < input);
  CHECK(corner.text.find("w=") == std::string::npos);
  CHECK(corner.text.find('$') == std::string::npos);
  CHECK(count_of(corner.text, "\nnm") == 16);
}

TEST_CASE("instance overrides set l and add tfin on every device", "[spice][kit]") {
  CornerOverrides overrides;
  overrides.suffix = "L_ss";
  overrides.instance_params = {{"l", 1.8e-8}, {"tfin", 7e-9}};

  for (const char* cell : {"INVx8_ASAP7_75t_L", "AOI21x1_ASAP7_75t_L"}) {
    INFO("cell " << cell);
    CornerNetlist corner = kit_corner(cell, overrides);
    FlatCell back = flatten(Library::parse(corner.text, "corner.sp"), cell);
    FlatCell kit = flatten(loaded_kit_netlist(), cell);
    REQUIRE(back.elements.size() == kit.elements.size());
    int devices = 0;
    for (std::size_t i = 0; i < back.elements.size(); ++i) {
      const Element& element = back.elements[i];
      if (element.kind != 'n') continue;
      ++devices;
      double fins = kit.elements[i].params.at("nfin");
      CHECK(element.params == std::map<std::string, double>{{"l", 1.8e-8}, {"nfin", fins}, {"tfin", 7e-9}});
    }
    CHECK(devices > 0);
    CHECK(count_of(corner.text, " l=1.8e-08 ") == static_cast<std::size_t>(devices));
    CHECK(count_of(corner.text, " tfin=7e-09\n") == static_cast<std::size_t>(devices));
  }
}

TEST_CASE("polarity overrides reach only their own cards", "[spice][kit]") {
  auto cards_for = [](const CornerOverrides& overrides) {
    return Library::parse(kit_corner("INVx8_ASAP7_75t_L", overrides).text, "corner.sp");
  };

  SECTION("nmos override leaves pmos at its card value") {
    CornerOverrides overrides;
    overrides.suffix = "tt";
    overrides.nmos_params = {{"phig", "4.25"}};
    Library corner = cards_for(overrides);
    CHECK(card_value(*corner.find_model("nmos_lvt_tt"), "phig") == "4.25");
    CHECK(card_value(*corner.find_model("pmos_lvt_tt"), "phig") == "4.8681");
  }

  SECTION("pmos override leaves nmos at its card value") {
    CornerOverrides overrides;
    overrides.suffix = "tt";
    overrides.pmos_params = {{"PHIG", "4.9"}};
    Library corner = cards_for(overrides);
    CHECK(card_value(*corner.find_model("nmos_lvt_tt"), "phig") == "4.307");
    CHECK(card_value(*corner.find_model("pmos_lvt_tt"), "phig") == "4.9");
  }

  SECTION("model override reaches both and a polarity override wins over it") {
    CornerOverrides overrides;
    overrides.suffix = "tt";
    overrides.model_params = {{"phig", "4.0"}, {"hfin", "3.4e-008"}};
    overrides.nmos_params = {{"phig", "4.25"}};
    Library corner = cards_for(overrides);
    const ModelCard& nmos = *corner.find_model("nmos_lvt_tt");
    const ModelCard& pmos = *corner.find_model("pmos_lvt_tt");
    CHECK(card_value(nmos, "phig") == "4.25");
    CHECK(card_value(pmos, "phig") == "4.0");
    CHECK(card_value(nmos, "hfin") == "3.4e-008");
    CHECK(card_value(pmos, "hfin") == "3.4e-008");
  }

  SECTION("an override the card lacks is added, one the model does not know is dropped") {
    CornerOverrides overrides;
    overrides.suffix = "tt";
    overrides.nmos_params = {{"dvtp0", "0.01"}, {"nseg", "4"}};
    REQUIRE_FALSE(card_has(*loaded_kit_cards().find_model("nmos_lvt"), "dvtp0"));
    Library corner = cards_for(overrides);
    const ModelCard& nmos = *corner.find_model("nmos_lvt_tt");
    CHECK(nmos.params.back() == std::pair<std::string, std::string>{"dvtp0", "0.01"});
    CHECK_FALSE(card_has(nmos, "nseg"));
    CHECK_FALSE(card_has(*corner.find_model("pmos_lvt_tt"), "dvtp0"));
  }
}

TEST_CASE("corner writer refuses bad requests", "[spice][kit]") {
  CornerOverrides overrides;
  overrides.suffix = "tt";

  CHECK_THAT(error_of([&] { kit_corner("NOSUCH_CELL", overrides); }), ContainsSubstring("'NOSUCH_CELL'"));

  CornerOverrides garbled = overrides;
  garbled.nmos_params = {{"phig", "4.3.0"}};
  CHECK_THROWS_AS(kit_corner("INVx8_ASAP7_75t_L", garbled), ParseError);

  CornerOverrides retyped = overrides;
  retyped.model_params = {{"type", "-1"}};
  CHECK_THROWS_AS(kit_corner("INVx8_ASAP7_75t_L", retyped), std::invalid_argument);

  CornerOverrides unnamed = overrides;
  unnamed.suffix = "";
  CHECK_THROWS_AS(kit_corner("INVx8_ASAP7_75t_L", unnamed), std::invalid_argument);

  CHECK_THROWS_AS(write_corner_netlist(loaded_kit_netlist(), loaded_kit_cards(), "INVx8_ASAP7_75t_L", overrides, nullptr),
                  std::invalid_argument);
}

TEST_CASE("corner writer refuses a device model missing from the cards", "[spice]") {
  Library netlist = Library::read(case_file("continuation.sp"));
  Library cards = Library::parse(".model pmos_lvt bsimcmg_va type = -1 phig = 4.8681\n", "cards.pm");
  CornerOverrides overrides;
  overrides.suffix = "tt";
  std::string message =
      error_of([&] { write_corner_netlist(netlist, cards, "top", overrides, known_to_ngspice); });
  CHECK_THAT(message, ContainsSubstring(case_file("continuation.sp") + ":19:") &&
                          ContainsSubstring("'nmos_lvt'"));

  Library untyped = Library::parse(".model nmos_lvt bsimcmg_va phig = 4.3\n", "cards.pm");
  CHECK_THAT(error_of([&] { write_corner_netlist(netlist, untyped, "top", overrides, known_to_ngspice); }),
             ContainsSubstring("no type"));
}

TEST_CASE("corner writer works on a small deck", "[spice]") {
  Library netlist = Library::read(case_file("continuation.sp"));
  CornerOverrides overrides;
  overrides.suffix = "ff";
  overrides.instance_params = {{"l", 1.8e-8}};
  CornerNetlist corner = write_corner_netlist(netlist, netlist, "top", overrides, known_to_ngspice);
  CHECK(corner.dropped_params == std::vector<std::string>{"version"});

  Library reread = Library::parse(corner.text, "corner.sp");
  FlatCell back = flatten(reread, "top");
  FlatCell original = flatten(netlist, "top");
  REQUIRE(back.elements.size() == original.elements.size());
  const Element& device = back.elements[4];
  CHECK(device.kind == 'n');
  CHECK(device.name == "nm0");
  CHECK(device.model == "nmos_lvt_ff");
  CHECK(device.params == std::map<std::string, double>{{"l", 1.8e-8}, {"nfin", 3}});
  CHECK(reread.subckts().size() == 2);
  CHECK(corner.text.find(".subckt leaf_cell") < corner.text.find(".subckt top"));
}

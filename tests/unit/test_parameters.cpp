#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <functional>
#include <stdexcept>
#include <string>

#include "corner/parameters.h"
#include "kit.h"
#include "spice/corner_netlist.h"
#include "spice/netlist.h"

using refin::corner::Corner;
using refin::corner::parse_corner;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string invalid_argument_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::invalid_argument& error) {
    return error.what();
  }
  return "no error";
}

std::string error_of_set(const std::string& set_list, const std::string& flavour = "L") {
  return invalid_argument_of([&] { parse_corner(flavour, "tt", set_list); });
}

}  // namespace

// DEFAULT CORNER
TEST_CASE("an empty list gives the kit's own corner", "[parameters]") {
  for (const std::string list : {"", "  "}) {
    Corner corner = parse_corner("L", "tt", list);
    CHECK(corner.name == "L_tt");
    CHECK(corner.flavour == "L");
    CHECK(corner.process == "tt");
    CHECK(corner.overrides.suffix == "L_tt");
    CHECK(corner.overrides.model_params.empty());
    CHECK(corner.overrides.nmos_params.empty());
    CHECK(corner.overrides.pmos_params.empty());
    CHECK(corner.overrides.instance_params.empty());
    CHECK(corner.notes.empty());
    CHECK(corner.values.size() == 3);
    CHECK(corner.values.at("lg_nm") == 20);
    CHECK(corner.values.at("lext_nm") == 5);
    CHECK(corner.values.at("lct_nm") == 24);
  }
  CHECK(parse_corner("SL", "ss", "").name == "SL_ss");
  CHECK(parse_corner("R", "ff", "").name == "R_ff");
}

// OVERRIDES
TEST_CASE("phig and lg fill the polarity and instance overrides", "[parameters]") {
  Corner corner = parse_corner("L", "tt", "phig_n=4.310,lg_nm=18");
  CHECK(corner.name == "L_tt_phign4p31_lg18");
  CHECK(corner.overrides.suffix == corner.name);
  CHECK(corner.overrides.nmos_params.at("phig") == "4.31");
  CHECK(corner.overrides.pmos_params.empty());
  CHECK(corner.overrides.model_params.empty());
  CHECK(corner.overrides.instance_params.size() == 1);
  CHECK(corner.overrides.instance_params.at("l") == 1.8e-08);
  CHECK(corner.values.at("phig_n") == 4.31);
  CHECK(corner.values.at("lg_nm") == 18);
  CHECK(corner.values.at("lct_nm") == 26);
}

TEST_CASE("hfin goes to every card and tfin to every device, in metres", "[parameters]") {
  Corner corner = parse_corner("L", "tt", "hfin_nm=33,tfin_nm=6.1,phig_p=4.87");
  CHECK(corner.name == "L_tt_phigp4p87_hfin33_tfin6p1");
  CHECK(corner.overrides.model_params.at("hfin") == "3.3e-08");
  CHECK(corner.overrides.pmos_params.at("phig") == "4.87");
  CHECK(corner.overrides.nmos_params.empty());
  CHECK(corner.overrides.instance_params.at("tfin") == 6.1e-09);
  CHECK(corner.overrides.instance_params.count("l") == 0);
  CHECK(refin::spice::parse_number(corner.overrides.model_params.at("hfin")) == 3.3e-08);
}

TEST_CASE("lg at the netlist's 20 nm writes no override and no name part", "[parameters]") {
  Corner corner = parse_corner("L", "tt", "lg_nm=20.000");
  CHECK(corner.name == "L_tt");
  CHECK(corner.overrides.instance_params.empty());
  CHECK(parse_corner("L", "tt", "lext_nm=5").name == "L_tt");
}

// CORNER NAME
TEST_CASE("two spellings of one value give one name", "[parameters]") {
  CHECK(parse_corner("L", "tt", "phig_n=4.310").name == parse_corner("L", "tt", "phig_n=4.31").name);
  CHECK(parse_corner("L", "tt", "phig_n=4.310").name == "L_tt_phign4p31");
  CHECK(parse_corner("L", "tt", "lg_nm=18.0").name == parse_corner("L", "tt", "lg_nm=18").name);
  CHECK(parse_corner("L", "tt", "hfin_nm=3.3e1").name == "L_tt_hfin33");
  CHECK(parse_corner("L", "tt", " lg_nm = 18 , phig_n = 4.31 ").name == "L_tt_phign4p31_lg18");
}

TEST_CASE("the name follows the fixed order, whatever the order of the list", "[parameters]") {
  std::string expected = "L_tt_phign4p305_phigp4p87_hfin30_tfin7_lg22_lext4";
  CHECK(parse_corner("L", "tt", "lext_nm=4,lg_nm=22,tfin_nm=7,hfin_nm=30,phig_p=4.87,phig_n=4.305").name ==
        expected);
  CHECK(parse_corner("L", "tt", "phig_n=4.305,phig_p=4.87,hfin_nm=30,tfin_nm=7,lg_nm=22,lext_nm=4").name ==
        expected);
  CHECK(parse_corner("L", "tt", "lg_nm=22,lext_nm=4,lct_nm=24").name == "L_tt_lg22_lext4");
}

// RANGES
TEST_CASE("each parameter is accepted at both ends of its range and refused just past", "[parameters]") {
  struct Ends {
    std::string name, low, high, below, above;
  };
  const Ends ends[] = {
      {"hfin_nm", "28", "36", "27.999", "36.001"},
      {"tfin_nm", "5.8", "7.2", "5.799", "7.201"},
      {"lg_nm", "17", "23", "16.999", "23.001"},
      {"lext_nm", "4", "6", "3", "7"},
  };
  for (const Ends& end : ends) {
    INFO(end.name);
    CHECK_NOTHROW(parse_corner("L", "tt", end.name + "=" + end.low));
    CHECK_NOTHROW(parse_corner("L", "tt", end.name + "=" + end.high));
    for (const std::string& past : {end.below, end.above}) {
      std::string message = error_of_set(end.name + "=" + past);
      CHECK_THAT(message, ContainsSubstring(end.name + " = " + past + " is outside its range"));
      CHECK_THAT(message, ContainsSubstring(end.low + " to " + end.high + " nm"));
    }
  }
}

TEST_CASE("phig is accepted at both ends of its range and refused just past, in every flavour", "[parameters]") {
  for (const std::string flavour : {"L", "R", "SL"}) {
    INFO(flavour);
    CHECK_NOTHROW(parse_corner(flavour, "tt", "phig_n=4.302"));
    CHECK_NOTHROW(parse_corner(flavour, "tt", "phig_n=4.312"));
    CHECK_THAT(error_of_set("phig_n=4.3019", flavour), ContainsSubstring("phig_n = 4.3019 is outside"));
    CHECK_THAT(error_of_set("phig_n=4.3121", flavour), ContainsSubstring("4.302 to 4.312 V"));
    CHECK_NOTHROW(parse_corner(flavour, "tt", "phig_p=4.8631"));
    CHECK_NOTHROW(parse_corner(flavour, "tt", "phig_p=4.8731"));
    CHECK_THAT(error_of_set("phig_p=4.863", flavour), ContainsSubstring("phig_p = 4.863 is outside"));
    CHECK_THAT(error_of_set("phig_p=4.8732", flavour), ContainsSubstring("4.8631 to 4.8731 V"));
  }
}

TEST_CASE("the R and SL card values of phig are outside the ranges and refused", "[parameters]") {
  for (const std::string value : {"4.372", "4.2466"})
    CHECK_THAT(error_of_set("phig_n=" + value), ContainsSubstring("outside"));
  for (const std::string value : {"4.8108", "4.9278"})
    CHECK_THAT(error_of_set("phig_p=" + value), ContainsSubstring("outside"));
}

TEST_CASE("the paper's defaults are accepted in R and SL, with a note on the threshold", "[parameters]") {
  std::string defaults = "phig_n=4.307,phig_p=4.8681,hfin_nm=32,tfin_nm=6.5,lg_nm=20,lext_nm=5,lct_nm=24";
  for (const std::string flavour : {"R", "SL"}) {
    INFO(flavour);
    Corner corner = parse_corner(flavour, "tt", defaults);
    CHECK(corner.name == flavour + "_tt_phign4p307_phigp4p8681_hfin32_tfin6p5");
    CHECK(corner.overrides.nmos_params.at("phig") == "4.307");
    CHECK(corner.overrides.pmos_params.at("phig") == "4.8681");
    CHECK(corner.overrides.model_params.at("hfin") == "3.2e-08");
    CHECK(corner.overrides.instance_params.at("tfin") == 6.5e-09);
    CHECK(corner.overrides.instance_params.count("l") == 0);
    REQUIRE(corner.notes.size() == 3);
    CHECK_THAT(corner.notes[0], ContainsSubstring("phig_n = 4.307 replaces the " + flavour + " nmos card value"));
    CHECK_THAT(corner.notes[1], ContainsSubstring("phig_p = 4.8681 replaces the " + flavour + " pmos card value"));
    CHECK_THAT(corner.notes[0], ContainsSubstring("towards the L range"));
    CHECK_THAT(corner.notes[2], ContainsSubstring("layout rules"));
  }
}

TEST_CASE("phig in the L flavour gives no threshold note", "[parameters]") {
  CHECK(parse_corner("L", "tt", "phig_n=4.307,phig_p=4.8681").notes.empty());
  CHECK(parse_corner("R", "tt", "lg_nm=18").notes.empty());
}

// CPP RULE
TEST_CASE("lct is derived from the CPP rule and lands in range at the ends of lg and lext", "[parameters]") {
  struct Case {
    std::string list;
    double lct;
  };
  const Case cases[] = {
      {"lg_nm=17,lext_nm=6", 25},
      {"lg_nm=23,lext_nm=4", 23},
      {"lg_nm=17,lext_nm=4", 29},
      {"lg_nm=23,lext_nm=6", 19},
  };
  for (const Case& item : cases) {
    INFO(item.list);
    Corner corner = parse_corner("L", "tt", item.list);
    CHECK(corner.values.at("lct_nm") == item.lct);
    CHECK(corner.values.at("lct_nm") >= 19);
    CHECK(corner.values.at("lct_nm") <= 29);
  }
}

TEST_CASE("a given lct is accepted at both ends of its range and refused just past", "[parameters]") {
  CHECK(parse_corner("L", "tt", "lg_nm=23,lext_nm=6,lct_nm=19").values.at("lct_nm") == 19);
  CHECK(parse_corner("L", "tt", "lg_nm=17,lext_nm=4,lct_nm=29").values.at("lct_nm") == 29);
  CHECK_THAT(error_of_set("lg_nm=23,lext_nm=6,lct_nm=18.999"),
             ContainsSubstring("lct_nm = 18.999 is outside its range, 19 to 29 nm"));
  CHECK_THAT(error_of_set("lg_nm=17,lext_nm=4,lct_nm=29.001"), ContainsSubstring("lct_nm = 29.001 is outside"));
}

TEST_CASE("a given triple that breaks the CPP rule by 1 nm either way is refused", "[parameters]") {
  CHECK(parse_corner("L", "tt", "lg_nm=18,lext_nm=5,lct_nm=26").name == "L_tt_lg18");
  std::string short_message = error_of_set("lg_nm=18,lext_nm=5,lct_nm=25");
  CHECK_THAT(short_message, ContainsSubstring("lg_nm 18 + 2 x lext_nm 5 + lct_nm 25 = 53 nm"));
  CHECK_THAT(short_message, ContainsSubstring("Lg + 2 Lext + Lct = 54 nm"));
  CHECK_THAT(error_of_set("lg_nm=18,lext_nm=5,lct_nm=27"),
             ContainsSubstring("lg_nm 18 + 2 x lext_nm 5 + lct_nm 27 = 55 nm"));
  CHECK_THAT(error_of_set("lct_nm=25"),
             ContainsSubstring("lg_nm 20 (default) + 2 x lext_nm 5 (default) + lct_nm 25 = 55 nm"));
}

TEST_CASE("a refused CPP rule names each of lg and lext that was not given as the default", "[parameters]") {
  std::string no_lext = error_of_set("lg_nm=17,lct_nm=29");
  CHECK_THAT(no_lext, ContainsSubstring("lext_nm 5 (default)"));
  CHECK_THAT(no_lext, ContainsSubstring("lg_nm 17 + 2 x lext_nm 5 (default) + lct_nm 29 = 56 nm breaks"));
  std::string no_lg = error_of_set("lext_nm=4,lct_nm=29");
  CHECK_THAT(no_lg, ContainsSubstring("lg_nm 20 (default)"));
  CHECK_THAT(no_lg, ContainsSubstring("lg_nm 20 (default) + 2 x lext_nm 4 + lct_nm 29 = 57 nm breaks"));
  for (const std::string list : {"lg_nm=18,lext_nm=5,lct_nm=25", "lg_nm=20,lext_nm=5,lct_nm=25"}) {
    INFO(list);
    std::string all_given = error_of_set(list);
    CHECK_THAT(all_given, ContainsSubstring("breaks the contacted poly pitch rule"));
    CHECK(all_given.find("(default)") == std::string::npos);
  }
}

TEST_CASE("the CPP rule allows rounding in the sum but not a visible miss", "[parameters]") {
  CHECK_NOTHROW(parse_corner("L", "tt", "lg_nm=18.3,lext_nm=5,lct_nm=25.7"));
  CHECK_THAT(error_of_set("lg_nm=18.3,lext_nm=5,lct_nm=25.70001"),
             ContainsSubstring("breaks the contacted poly pitch rule"));
}

TEST_CASE("lext takes whole numbers only", "[parameters]") {
  CHECK_THAT(error_of_set("lext_nm=4.5"), ContainsSubstring("lext_nm = 4.5 is not a whole number of nm"));
  CHECK(parse_corner("L", "tt", "lext_nm=6.0").name == "L_tt_lext6");
}

// REFUSALS
TEST_CASE("a value in metres is refused as out of range in nm", "[parameters]") {
  std::string message = error_of_set("lg_nm=2e-8");
  CHECK_THAT(message, ContainsSubstring("lg_nm = 2e-8 is outside its range, 17 to 23 nm"));
  CHECK_THAT(message, ContainsSubstring("read in nm, not metres"));
  CHECK_THAT(error_of_set("hfin_nm=3.2e-08"), ContainsSubstring("hfin_nm = 3.2e-08 is outside"));
  CHECK_THAT(error_of_set("tfin_nm=6.5e-9"), ContainsSubstring("tfin_nm"));
}

TEST_CASE("an unknown name is refused with the names that exist", "[parameters]") {
  std::string message = error_of_set("lg=18");
  CHECK_THAT(message, ContainsSubstring("unknown corner parameter 'lg'"));
  CHECK_THAT(message, ContainsSubstring("phig_n, phig_p, hfin_nm, tfin_nm, lg_nm, lext_nm, lct_nm"));
  CHECK_THAT(error_of_set("LG_NM=18"), ContainsSubstring("'LG_NM'"));
}

TEST_CASE("a name given twice is refused", "[parameters]") {
  CHECK_THAT(error_of_set("lg_nm=18,lg_nm=18"), ContainsSubstring("lg_nm is set twice"));
  CHECK_THAT(error_of_set("phig_n=4.31,lg_nm=18,phig_n=4.305"), ContainsSubstring("phig_n is set twice"));
}

TEST_CASE("a garbled list is refused", "[parameters]") {
  for (const std::string list : {"lg_nm=18,", ",lg_nm=18", "lg_nm=18,,phig_n=4.31", ","})
    CHECK_THAT(error_of_set(list), ContainsSubstring("holds an empty item"));
  CHECK_THAT(error_of_set("lg_nm18"), ContainsSubstring("'lg_nm18' has no '='"));
  CHECK_THAT(error_of_set("lg_nm="), ContainsSubstring("lg_nm has no value"));
  CHECK_THAT(error_of_set("=18"), ContainsSubstring("unknown corner parameter ''"));
  for (const std::string value : {"4.3x", "nan", "inf", "-inf", "4..3", "4.3.1", "0x4", "4 3", "1e999"}) {
    INFO(value);
    CHECK_THAT(error_of_set("phig_n=" + value),
               ContainsSubstring("phig_n = " + value) && ContainsSubstring("not a number"));
  }
  CHECK_THAT(error_of_set("lg_nm=18=19"), ContainsSubstring("lg_nm = 18=19 is not a number"));
}

TEST_CASE("an unknown flavour or process is refused", "[parameters]") {
  CHECK_THAT(invalid_argument_of([] { parse_corner("nokit", "tt", ""); }),
             ContainsSubstring("unknown flavour 'nokit' (L, R or SL)"));
  CHECK_THAT(invalid_argument_of([] { parse_corner("L", "nokit", ""); }),
             ContainsSubstring("unknown process 'nokit' (tt, ff or ss)"));
  CHECK_THAT(invalid_argument_of([] { parse_corner("l", "tt", ""); }), ContainsSubstring("unknown flavour 'l'"));
  CHECK_THAT(invalid_argument_of([] { parse_corner("L", "TT", ""); }), ContainsSubstring("unknown process 'TT'"));
}

// KIT NETLIST
TEST_CASE("a parsed corner rewrites the kit's cards and devices", "[parameters][kit]") {
  using namespace refin::spice;
  Library netlist = Library::read(kit_netlist("L"));
  Library cards = Library::read(kit_card("TT"));
  Corner corner = parse_corner("L", "tt", "phig_n=4.31,hfin_nm=33,tfin_nm=6.1,lg_nm=18");
  auto every_parameter = [](const std::string&) { return true; };
  CornerNetlist written = write_corner_netlist(netlist, cards, "INVx1_ASAP7_75t_L", corner.overrides, every_parameter);
  CHECK_THAT(written.text, ContainsSubstring(".model nmos_lvt_L_tt_phign4p31_hfin33_tfin6p1_lg18"));
  CHECK_THAT(written.text, ContainsSubstring("phig = 4.31"));
  CHECK_THAT(written.text, ContainsSubstring("phig = 4.8681"));
  CHECK_THAT(written.text, ContainsSubstring("hfin = 3.3e-08"));
  CHECK_THAT(written.text, ContainsSubstring("l=1.8e-08"));
  CHECK_THAT(written.text, ContainsSubstring("tfin=6.1e-09"));
}

// CARD TEST
// Reads back what a corner writes: PHIG of every card and L of every device.
TEST_CASE("every written card and device carries the corner's values and nothing else", "[parameters][kit]") {
  using namespace refin::spice;
  Library netlist = Library::read(kit_netlist("L"));
  Library cards = Library::read(kit_card("TT"));
  Corner corner = parse_corner("L", "tt", "phig_n=4.310,lg_nm=18");
  auto every_parameter = [](const std::string&) { return true; };
  CornerNetlist written = write_corner_netlist(netlist, cards, "INVx8_ASAP7_75t_L", corner.overrides, every_parameter);
  Library back = Library::parse(written.text, "INVx8_ASAP7_75t_L.sp");

  auto parameter = [](const ModelCard& card, const std::string& name) {
    for (const auto& [key, value] : card.params)
      if (key == name) return parse_number(value);
    FAIL("card " << card.name << " has no " << name);
    return 0.0;
  };
  REQUIRE(back.models().size() == 2);
  for (const ModelCard& card : back.models()) {
    double type = parameter(card, "type");
    INFO(card.name);
    // nmos_lvt takes phig_n; pmos_lvt keeps the card's 4.8681
    CHECK(parameter(card, "phig") == (type > 0 ? 4.31 : 4.8681));
  }
  FlatCell flat = flatten(back, "INVx8_ASAP7_75t_L");
  int devices = 0;
  for (const Element& element : flat.elements)
    if (element.kind == 'n') {
      ++devices;
      CHECK(element.params.at("l") == 1.8e-8);
    }
  CHECK(devices == 16);
}

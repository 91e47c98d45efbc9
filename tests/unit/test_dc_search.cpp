#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cctype>

#include "kit_cell.h"
#include "measure/characterise.h"
#include "solver/circuit.h"
#include "spice/netlist.h"

using namespace refin;
using namespace refin::solver;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// The kit's INVx8 with its rails and a held input, wired as the measurement bench wires it
struct Inverter {
  Circuit circuit;
  int output = 0;
  double vdd = 0;

  Inverter(const KitCell& kit, bool input_high, Limits limits = {}) : circuit({}, limits) {
    spice::FlatCell flat = spice::flatten(kit.corner, kit.name);
    auto models = measure::build_models(kit.corner, kit.module);
    for (const spice::Element& element : flat.elements) {
      std::vector<int> nodes;
      for (const std::string& name : element.nodes) nodes.push_back(circuit.node(name));
      if (element.kind == 'r') {
        circuit.add_resistor(element.name, nodes.at(0), nodes.at(1), element.value);
      } else if (element.kind == 'c') {
        circuit.add_capacitor(element.name, nodes.at(0), nodes.at(1), element.value);
      } else {
        REQUIRE(element.kind == 'n');
        circuit.add_device(element.name, models.at(lower(element.model)), nodes, element.params);
      }
    }
    std::map<std::string, int> ports;
    for (const std::string& port : flat.ports) ports[lower(port)] = circuit.node(port);
    vdd = kit.conditions.vdd;
    circuit.add_source("vdd", ports.at("vdd"), 0, Pwl::constant(vdd));
    circuit.add_source("vss", ports.at("vss"), 0, Pwl::constant(0));
    circuit.add_source("va", ports.at("a"), 0, Pwl::constant(input_high ? vdd : 0));
    output = ports.at("y");
    circuit.finalize(kit.conditions.temperature + 273.15);
  }
};

}  // namespace

// LINEAR CIRCUITS
TEST_CASE("a node held by a source reads its value from Newton and from gmin stepping") {
  for (DcMethod first : {DcMethod::newton, DcMethod::gmin_stepping}) {
    Circuit circuit;
    int node = circuit.node("a");
    int source = circuit.add_source("v1", node, 0, Pwl::constant(0.7));
    circuit.finalize(300);
    std::vector<double> x = circuit.operating_point(0, nullptr, first);
    const Statistics& statistics = circuit.statistics();
    INFO("start " << (first == DcMethod::newton ? "Newton" : "gmin stepping"));
    CHECK(x[node] == Approx(0.7).epsilon(1e-12));
    CHECK(x[circuit.source_branch(source)] == Approx(0).margin(1e-15));
    CHECK(statistics.gmin_rungs == (first == DcMethod::newton ? 0 : 11));
    CHECK(statistics.newton_failures == 0);

    // A linear circuit takes exactly two iterations a solve, one to land and one to confirm, so an
    // extra iteration means a Jacobian entry is missing.
    CHECK(statistics.newton_solves == (first == DcMethod::newton ? 1 : 12));
    CHECK(statistics.newton_iterations == 2 * statistics.newton_solves);
  }
}

TEST_CASE("source stepping gives up after one failure more than the halving limit") {
  for (int halvings : {0, 3}) {
    Limits limits;
    limits.newton_iterations = 1;  // no Newton solve converges in one iteration
    limits.halvings = halvings;
    Circuit circuit({}, limits);
    int node = circuit.node("a");
    circuit.add_source("v1", node, 0, Pwl::constant(0.7));
    circuit.add_resistor("r1", node, 0, 1e3);
    circuit.finalize(300);
    CHECK_THROWS_WITH(circuit.operating_point(0, nullptr, DcMethod::source_stepping),
                      ContainsSubstring("no DC operating point"));
    CHECK(circuit.statistics().newton_failures == halvings + 1);
    CHECK(circuit.statistics().source_steps == 0);
    CHECK(circuit.statistics().gmin_rungs == 0);
  }
}

TEST_CASE("a DC search that fails everywhere runs Newton, one gmin rung and every source halving") {
  Limits limits;
  limits.newton_iterations = 1;
  Circuit circuit({}, limits);
  int node = circuit.node("a");
  circuit.add_source("v1", node, 0, Pwl::constant(0.7));
  circuit.add_resistor("r1", node, 0, 1e3);
  circuit.finalize(300);
  CHECK_THROWS_WITH(circuit.operating_point(0), ContainsSubstring("no DC operating point"));
  CHECK(circuit.statistics().gmin_rungs == 1);
  CHECK(circuit.statistics().source_steps == 0);
  CHECK(circuit.statistics().newton_failures == 1 + 1 + limits.halvings + 1);
}

// KIT INVERTER
// The counts below were read from the solver on this bench. From a zero guess, plain Newton
// fails on INVx8 with its input high.
TEST_CASE("gmin stepping runs eleven rungs on INVx8 where plain Newton fails") {
  KitCell kit("INVx8_ASAP7_75t_L");

  SECTION("input high, from plain Newton") {
    Inverter inverter(kit, true);
    std::vector<double> x = inverter.circuit.operating_point(0);
    const Statistics& statistics = inverter.circuit.statistics();
    CHECK(x[inverter.output] < 0.01 * inverter.vdd);
    CHECK(statistics.newton_failures == 1);
    CHECK(statistics.gmin_rungs == 11);
    CHECK(statistics.source_steps == 0);
  }
  SECTION("input low, started at gmin stepping") {
    Inverter inverter(kit, false);
    std::vector<double> x = inverter.circuit.operating_point(0, nullptr, DcMethod::gmin_stepping);
    const Statistics& statistics = inverter.circuit.statistics();
    CHECK(x[inverter.output] > 0.99 * inverter.vdd);
    CHECK(statistics.newton_failures == 0);
    CHECK(statistics.gmin_rungs == 11);
    CHECK(statistics.newton_solves == 12);
    CHECK(statistics.source_steps == 0);
  }
  SECTION("input low, a Newton limit of 4 fails the third rung and source stepping finishes") {
    Limits limits;
    limits.newton_iterations = 4;
    Inverter inverter(kit, false, limits);
    std::vector<double> x = inverter.circuit.operating_point(0, nullptr, DcMethod::gmin_stepping);
    const Statistics& statistics = inverter.circuit.statistics();
    CHECK(x[inverter.output] > 0.99 * inverter.vdd);
    CHECK(statistics.gmin_rungs == 3);
    CHECK(statistics.source_steps == 9);
  }
}

TEST_CASE("source stepping on INVx8 takes its exact step count") {
  KitCell kit("INVx8_ASAP7_75t_L");
  Inverter newton(kit, false);
  double reference = newton.circuit.operating_point(0)[newton.output];
  REQUIRE(newton.circuit.statistics().newton_failures == 0);

  // With every step converging the scale goes 0.1, 0.25, 0.45, 0.65, 0.85, 1. A Newton limit of 7
  // is the least that keeps it so, and each tighter limit fails steps that are then halved.
  struct Case {
    int newton_iterations;
    long steps, failures;
  };
  for (Case expected :
       {Case{100, 6, 0}, Case{8, 6, 0}, Case{7, 6, 0}, Case{6, 7, 1}, Case{5, 7, 1}, Case{4, 9, 2}, Case{3, 12, 4}}) {
    Limits limits;
    limits.newton_iterations = expected.newton_iterations;
    Inverter inverter(kit, false, limits);
    std::vector<double> x = inverter.circuit.operating_point(0, nullptr, DcMethod::source_stepping);
    const Statistics& statistics = inverter.circuit.statistics();
    INFO("Newton limit " << expected.newton_iterations);
    CHECK(x[inverter.output] == Approx(reference).epsilon(1e-6));
    CHECK(statistics.source_steps == expected.steps);
    CHECK(statistics.newton_failures == expected.failures);
    CHECK(statistics.gmin_rungs == 0);
  }

  Inverter high(kit, true);
  std::vector<double> x = high.circuit.operating_point(0, nullptr, DcMethod::source_stepping);
  CHECK(x[high.output] < 0.01 * high.vdd);
  CHECK(high.circuit.statistics().source_steps == 6);
}

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>

#include "solver/circuit.h"

using namespace refin::solver;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

double sample(const Trace& trace, size_t probe, double time) {
  const auto& t = trace.time;
  const auto& v = trace.voltages[probe];
  for (size_t k = 1; k < t.size(); ++k)
    if (t[k] >= time) return v[k - 1] + (v[k] - v[k - 1]) * (time - t[k - 1]) / (t[k] - t[k - 1]);
  return v.back();
}

// 1 V step through 1 kohm into 1 pF
struct RcStep {
  Circuit circuit;
  int input, output;
  explicit RcStep(Tolerances tolerances = {}, Limits limits = {}) : circuit(tolerances, limits) {
    input = circuit.node("in");
    output = circuit.node("out");
    circuit.add_source("v1", input, 0, Pwl{{0, 1e-15}, {0, 1}});
    circuit.add_resistor("r1", input, output, 1e3);
    circuit.add_capacitor("c1", output, 0, 1e-12);
    circuit.finalize(300);
  }
};

}  // namespace

TEST_CASE("piecewise-linear source holds its ends and interpolates between") {
  Pwl wave{{1, 2, 4}, {0, 1, 3}};
  CHECK(wave.at(0) == 0);
  CHECK(wave.at(1.5) == Approx(0.5));
  CHECK(wave.at(3) == Approx(2));
  CHECK(wave.at(5) == 3);
}

TEST_CASE("RC step follows its exponential") {
  RcStep rc;
  TransientOptions options;
  options.stop_time = 5e-9;
  options.probe_nodes = {rc.output};
  Trace trace = rc.circuit.transient(options);

  // hand calculation: v = 1 - exp(-t / RC), RC = 1 ns
  for (double t : {0.5e-9, 1e-9, 2e-9, 4e-9}) {
    double expected = 1 - std::exp(-(t - 1e-15) / 1e-9);
    CHECK(sample(trace, 0, t) == Approx(expected).margin(2e-3));
  }
}

TEST_CASE("the steps after a ramp's breakpoints follow the exact RC response") {
  // 0 V until 100 ps, 1 V at 101 ps, into 1 kohm and 1 fF (tau 1 ps)
  Circuit circuit;
  int input = circuit.node("in"), output = circuit.node("out");
  circuit.add_source("v1", input, 0, Pwl{{100e-12, 101e-12}, {0, 1}});
  circuit.add_resistor("r1", input, output, 1e3);
  circuit.add_capacitor("c1", output, 0, 1e-15);
  circuit.finalize(300);
  TransientOptions options;
  options.stop_time = 10e-9;
  options.probe_nodes = {output};
  Trace trace = circuit.transient(options);

  // hand calculation: a ramp of slope 1 V/ps, then the exponential settling from the ramp's end
  const double tau = 1e-12, start = 100e-12, end = 101e-12;
  auto exact = [&](double t) {
    if (t <= start) return 0.0;
    auto ramp = [&](double u) { return (u - tau * (1 - std::exp(-u / tau))) / (end - start); };
    if (t <= end) return ramp(t - start);
    return 1 + (ramp(end - start) - 1) * std::exp(-(t - end) / tau);
  };
  double worst = 0;
  int points_after_start = 0;
  for (size_t k = 0; k < trace.time.size(); ++k) {
    worst = std::max(worst, std::fabs(trace.voltages[0][k] - exact(trace.time[k])));
    if (trace.time[k] > start && trace.time[k] < end + 5 * tau) ++points_after_start;
  }
  INFO("worst error " << worst << " V over " << points_after_start << " points in the edge");
  CHECK(worst < 0.01);
  CHECK(points_after_start > 10);
}

TEST_CASE("backward Euler then trapezoidal companion steps match their formulas") {
  Tolerances tolerances;
  tolerances.trtol = 1e30;  // error control off, so both steps keep the given size
  Circuit circuit(tolerances);
  int input = circuit.node("in"), output = circuit.node("out");
  circuit.add_source("v1", input, 0, Pwl::constant(1));
  circuit.add_resistor("r1", input, output, 1e3);
  circuit.add_capacitor("c1", output, 0, 1e-12);
  circuit.finalize(300);

  std::vector<double> initial(circuit.unknown_count() + 1, 0.0);
  initial[input] = 1;
  TransientOptions options;
  options.stop_time = 0.2e-9;
  options.first_step = 0.1e-9;
  options.max_step = 0.1e-9;
  options.probe_nodes = {output};
  Trace trace = circuit.transient(options, &initial);
  REQUIRE(trace.time.size() == 3);

  // h / RC = 0.1: BE gives 0.1 / 1.1, trapezoidal then (0.95 v1 + 0.1) / 1.05
  double v1 = 0.1 / 1.1;
  double v2 = (0.95 * v1 + 0.1) / 1.05;
  CHECK(trace.voltages[0][1] == Approx(v1).epsilon(1e-9));
  CHECK(trace.voltages[0][2] == Approx(v2).epsilon(1e-9));
}

TEST_CASE("tiny resistor beside a large one converges in few iterations") {
  Circuit circuit;
  int supply = circuit.node("vdd"), middle = circuit.node("m"), bottom = circuit.node("y");
  circuit.add_source("v1", supply, 0, Pwl{{0, 10e-12, 30e-12}, {0.7, 0.7, 0.0}});
  circuit.add_resistor("r54", supply, middle, 1e-5);
  circuit.add_resistor("r1", middle, bottom, 1e3);
  circuit.add_resistor("r2", bottom, 0, 1e3);
  circuit.add_capacitor("c1", middle, 0, 1e-16);
  circuit.finalize(300);

  auto x = circuit.operating_point(0);
  CHECK(x[middle] == Approx(0.7 - 0.7 / 2e3 * 1e-5).epsilon(1e-9));
  CHECK(circuit.statistics().newton_iterations <= 3);

  TransientOptions options;
  options.stop_time = 50e-12;
  Trace trace = circuit.transient(options, &x);
  const Statistics& statistics = circuit.statistics();
  CHECK(statistics.newton_failures == 0);
  CHECK(statistics.newton_iterations <= 3 * statistics.newton_solves);
}

TEST_CASE("Newton iteration limit") {
  SECTION("two iterations solve a linear circuit") {
    Limits limits;
    limits.newton_iterations = 2;
    RcStep rc({}, limits);
    CHECK_NOTHROW(rc.circuit.operating_point(0));
  }
  SECTION("one iteration is past the limit") {
    Limits limits;
    limits.newton_iterations = 1;
    RcStep rc({}, limits);
    CHECK_THROWS_WITH(rc.circuit.operating_point(0), ContainsSubstring("no DC operating point"));
  }
}

TEST_CASE("transient step limit") {
  TransientOptions options;
  options.stop_time = 2e-9;
  RcStep free_run;
  free_run.circuit.transient(options);
  long needed = free_run.circuit.statistics().steps;

  Limits exact;
  exact.steps = static_cast<int>(needed);
  RcStep at_limit({}, exact);
  CHECK_NOTHROW(at_limit.circuit.transient(options));

  Limits short_by_one;
  short_by_one.steps = static_cast<int>(needed) - 1;
  RcStep past_limit({}, short_by_one);
  CHECK_THROWS_WITH(past_limit.circuit.transient(options), ContainsSubstring("exceeded"));
}

TEST_CASE("rejected step limit") {
  // a first step as long as RC, doubled twice before error control starts, is rejected in a row
  auto run = [](int halvings) {
    Limits limits;
    limits.halvings = halvings;
    Circuit circuit({}, limits);
    int input = circuit.node("in"), output = circuit.node("out");
    circuit.add_source("v1", input, 0, Pwl::constant(1));
    circuit.add_resistor("r1", input, output, 1e3);
    circuit.add_capacitor("c1", output, 0, 1e-12);
    circuit.finalize(300);
    std::vector<double> initial(circuit.unknown_count() + 1, 0.0);
    initial[input] = 1;
    TransientOptions options;
    options.stop_time = 20e-9;
    options.first_step = 1e-9;
    circuit.transient(options, &initial);
    return circuit.statistics().longest_rejection_run;
  };
  int longest = run(100);
  REQUIRE(longest >= 2);
  CHECK_NOTHROW(run(longest));
  CHECK_THROWS_WITH(run(longest - 1), ContainsSubstring("in a row"));
}

TEST_CASE("bad elements are refused") {
  Circuit circuit;
  int a = circuit.node("a");
  CHECK_THROWS_WITH(circuit.add_resistor("r0", a, 0, 0), ContainsSubstring("r0"));
  CHECK_THROWS_WITH(circuit.add_capacitor("c0", a, 0, -1e-15), ContainsSubstring("c0"));
  CHECK_THROWS_WITH(circuit.add_source("v0", a, 0, Pwl{{1, 0}, {0, 1}}), ContainsSubstring("out of order"));
}

TEST_CASE("a floating node is a singular matrix, not a result") {
  Circuit circuit;
  int a = circuit.node("a"), b = circuit.node("b");
  circuit.add_source("v1", a, 0, Pwl::constant(1));
  circuit.add_capacitor("c1", a, b, 1e-15);
  circuit.finalize(300);
  CHECK_THROWS_WITH(circuit.operating_point(0), ContainsSubstring("no DC operating point"));
}

TEST_CASE("a missing OSDI file is refused with its path") {
  CHECK_THROWS_WITH(refin::osdi::Module::load("/nonexistent/bsimcmg.osdi", "bsimcmg_va"),
                    ContainsSubstring("/nonexistent/bsimcmg.osdi"));
}

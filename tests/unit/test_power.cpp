#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>

#include "cell/function.h"
#include "check/energy.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "kit.h"
#include "kit_cell.h"
#include "measure/characterise.h"
#include "measure/library.h"
#include "measure/shipped.h"
#include "spice/corner_netlist.h"

using namespace refin;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

// CHECK WINDOW
TEST_CASE("the check closes its ngspice window by its own rule from the later edge and the larger slew") {
  check::ArcPoint point;
  point.cell = "CELL";
  point.edge = {{0, 0}, {100, 1}};  // 10 to 90 percent: 10 to 90 ps
  for (bool rises : {true, false}) {
    point.input_rises = rises;
    // output later, input slower
    CHECK(check::ngspice_window_end(point, 120, 30) == Approx(120 + 20 * 80));
    // input later, output slower
    CHECK(check::ngspice_window_end(point, 50, 200) == Approx(90 + 20 * 200));
    // a still output counts the input alone
    CHECK(check::ngspice_window_end(point, -1, 0) == Approx(90 + 20 * 80));
  }
  point.edge = {{0, 0}, {100, 0.5}};
  CHECK_THROWS_WITH(check::ngspice_window_end(point, 120, 30), ContainsSubstring("never reaches"));
}

TEST_CASE("the check books energy only over the window its run measured") {
  check::NgspiceSetup setup;
  check::ArcPoint point;
  point.cell = "CELL";
  point.edge = {{0, 0}, {100, 1}};
  check::ArcResult run;
  for (auto [start, end] : {std::pair<double, double>{-1, -1}, {0, -1}, {-1, 200}, {50, 50}, {50, 10}}) {
    point.window_start_ps = start;
    point.window_end_ps = end;
    INFO("window " << start << " to " << end << " ps");
    CHECK_THROWS_WITH(check::book_energy(setup, point, run),
                      ContainsSubstring("needs the charge window its run measured"));
  }
}

// ENERGY RULE
TEST_CASE("internal energy books the load's C V squared to the rail that moves it") {
  // 2 fC from VDD, 1 fC through VSS, no leakage, 1 fF at 1 V: C V^2 = 1 fJ
  measure::RailCharges charge{2e-15, 1e-15};
  measure::RailCharges leakage{0, 0};
  auto rise = measure::internal_energy(charge, leakage, 1.0, 1e-15, 1);
  CHECK(rise.vdd == Approx(0.5 * (2 - 1)));
  CHECK(rise.vss == Approx(0.5 * 1));
  auto fall = measure::internal_energy(charge, leakage, 1.0, 1e-15, -1);
  CHECK(fall.vdd == Approx(0.5 * 2));
  CHECK(fall.vss == Approx(0.5 * (1 - 1)));
  auto still = measure::internal_energy(charge, {0.5e-15, 0.25e-15}, 1.0, 1e-15, 0);
  CHECK(still.vdd == Approx(0.5 * 1.5));
  CHECK(still.vss == Approx(0.5 * 0.75));
}

// WINDOW
namespace {

measure::WindowCloser::Edge edge_of(double slew) {
  // edge from 1 ps, 10 to 90 percent equal to the slew
  return {1e-12, 1e-12 + 1.25 * slew, 1e-12 + 1.1 * slew, slew};
}

}  // namespace

TEST_CASE("energy window closes on a settled integral while the current still rings") {
  double slew = 10e-12;
  measure::WindowCloser closer({}, 0.7, edge_of(slew), -1);
  // a 1 mA pulse for 20 ps, then +-2 uA alternating every 0.1 ps around 1 nA of leakage
  double time = 0;
  double closed_at = -1;
  for (int k = 0; k < 200000 && closed_at < 0; ++k) {
    time = k * 0.1e-12;
    double pulse = (time > 2e-12 && time < 22e-12) ? 1e-3 : 0;
    double ringing = (time > 22e-12 ? 2e-6 : 0) * ((k % 2) ? 1 : -1);
    double output = time < 12e-12 ? 0.7 : 0.0;
    if (closer.add(time, pulse + 1e-9 + ringing, pulse + 1e-9 - ringing, output)) closed_at = time;
  }
  REQUIRE(closed_at > 0);
  CHECK_FALSE(closer.capped());
  CHECK(closed_at < 22e-12 + 3 * slew);
  CHECK(closed_at >= 22e-12 + slew);
}

TEST_CASE("energy window closes at the cap when the energy never settles") {
  double slew = 10e-12;
  // the output falls through 10 percent at 12 ps, so the cap is 12 ps + 20 slews
  double cap = 12e-12 + 20 * std::max(slew, 0.0);
  auto run = [&](double until) {
    measure::WindowCloser closer({}, 0.7, edge_of(slew), -1);
    for (int k = 0;; ++k) {
      double time = k * 0.1e-12;
      if (time > until) return std::make_pair(false, closer.capped());
      // 10 uA for ever: 0.07 fJ a slew, never settled
      if (closer.add(time, 1e-5, 1e-5, time < 12e-12 ? 0.7 : 0.0)) return std::make_pair(true, closer.capped());
    }
  };
  auto before = run(cap - 0.2e-12);
  CHECK_FALSE(before.first);
  auto after = run(cap + 0.2e-12);
  CHECK(after.first);
  CHECK(after.second);
}

namespace {

// Feeds a current that decays from the edge start on one rail alone, with a step that does not divide the
// slew, so that the energy a slew back is interpolated; returns the time the window closed, or -1.
double close_on_one_rail(bool vdd_rail, double step) {
  double slew = 10e-12, amplitude = 1e-4, decay = 20e-12;
  measure::WindowCloser closer({}, 0.7, edge_of(slew), 0);
  for (int k = 0; k < 100000; ++k) {
    double time = k * step;
    double current = time > 1e-12 ? amplitude * std::exp(-(time - 1e-12) / decay) : 0;
    if (closer.add(time, vdd_rail ? current : 0, vdd_rail ? 0 : current, 0.7)) return closer.capped() ? -1 : time;
  }
  return -1;
}

}  // namespace

TEST_CASE("energy window closes where a decaying current on either rail alone settles") {
  // hand calculation: the energy over the last slew, 0.7 V x 100 uA x 20 ps x exp(-x / 20 ps) x (exp(0.5) - 1),
  // falls below 0.005 fJ at x = 20 ps x ln(1.4 fJ x 0.6487 / 0.005 fJ) after the current starts at 1 ps
  double settled = 1e-12 + 20e-12 * std::log(0.7 * 1e-4 * 20e-12 * (std::exp(0.5) - 1) / 0.005e-15);
  double step = 0.3e-12;
  for (bool vdd_rail : {true, false}) {
    INFO((vdd_rail ? "VDD" : "VSS") << " alone, expected to close at " << settled * 1e12 << " ps");
    double closed = close_on_one_rail(vdd_rail, step);
    CHECK(closed >= settled);
    CHECK(closed < settled + step);
  }
}

// HIDDEN STATES
TEST_CASE("a hidden toggle whose output reaches its threshold is refused, and a bump past 10 percent is noted") {
  CHECK(measure::hidden_refusal("B", {{"A1", true}}, 0.4999, 0.5).empty());
  CHECK_THAT(measure::hidden_refusal("B", {{"A1", true}}, 0.5, 0.5), ContainsSubstring("refused"));
  CHECK_THAT(measure::hidden_refusal("B", {{"A1", true}}, 0.5001, 0.5), ContainsSubstring("across its threshold"));
  CHECK(measure::hidden_note("B", {{"A1", true}}, 0.1).empty());
  CHECK_THAT(measure::hidden_note("B", {{"A1", true}}, 0.101), ContainsSubstring("bumps the output by 10.1 %"));
}

// CELLS ON THE KIT
namespace {

// the specification's bounds for refin against ngspice: 3 % or 0.05 fJ, hidden 3 % or 0.01 fJ
bool within(double own, double reference, double percent, double femtojoules) {
  return std::fabs(own - reference) <= std::max(percent / 100 * std::fabs(reference), femtojoules);
}

}  // namespace

TEST_CASE("per-rail energies of a cycle add up to the dissipated energy less C V squared") {
  KitCell kit("INVx8_ASAP7_75t_L");
  measure::Bench bench = kit.bench({"A"}, {"Y"});
  double load = 5.76e-15, vdd = kit.conditions.vdd;
  auto output_rise = bench.arc("A", "Y", false, {}, 5, 5.76);
  auto output_fall = bench.arc("A", "Y", true, {}, 5, 5.76);
  REQUIRE(output_rise.output_rises);
  REQUIRE_FALSE(output_fall.output_rises);

  // hand calculation: over a cycle VDD delivers C V^2 to the load and the rest is
  // dissipated, so the four groups sum to VDD Q_VDD (both edges) less C V^2. VDD Q_VDD
  // is twice the VDD group plus C V^2 on the rise and twice the VDD group on the fall.
  double load_energy = load * vdd * vdd * 1e15;
  double drawn = (2 * output_rise.energy_vdd + load_energy) + 2 * output_fall.energy_vdd;
  double four_groups = output_rise.energy_vdd + output_rise.energy_vss + output_fall.energy_vdd + output_fall.energy_vss;
  CHECK(four_groups == Approx(drawn - load_energy).epsilon(0.02));

  // VDD draws more than the load's charge on an output rise, and each rail books more on
  // the edge where it moves the load; a swapped edge fails both
  CHECK((2 * output_rise.energy_vdd + load_energy) / vdd > load * 1e15 * vdd);
  CHECK(output_rise.energy_vdd > output_fall.energy_vdd);
  CHECK(output_fall.energy_vss > output_rise.energy_vss);
  CHECK(output_rise.energy_vss < 0);
  CHECK(output_fall.energy_vdd < 0);
}

TEST_CASE("a toggle that switches the output shows a full excursion") {
  KitCell kit("INVx8_ASAP7_75t_L");
  measure::Bench bench = kit.bench({"A"}, {"Y"});
  auto result = bench.hidden("A", "Y", true, {}, 20, 5.76);
  CHECK(result.excursion > 0.9);
  CHECK(!measure::hidden_refusal("A", {}, result.excursion, 0.5).empty());
}

// SECOND SIMULATION
TEST_CASE("INVx8 rail energies match ngspice over the window ngspice closes itself") {
  KitCell kit("INVx8_ASAP7_75t_L");
  measure::Bench bench = kit.bench({"A"}, {"Y"});
  check::NgspiceSetup setup = kit.ngspice("refin_energy_inverter");
  for (bool rises : {true, false}) {
    measure::ArcResult own = bench.arc("A", "Y", rises, {}, 80, 46.08);
    check::ArcPoint point = kit.point({"VSS", "VDD", "A", "Y"}, "A", "Y", rises, {}, 80, 46.08);
    check::NgspiceEnergy reference = check::ngspice_energy(setup, point);
    INFO("input " << (rises ? "rising" : "falling") << ": refin VDD " << own.energy_vdd << " VSS " << own.energy_vss
                  << " fJ over " << own.window << " ps, ngspice VDD " << reference.energy.vdd << " VSS "
                  << reference.energy.vss << " fJ over " << reference.window << " ps");
    CHECK(reference.output_rises == own.output_rises);
    CHECK(within(own.energy_vdd, reference.energy.vdd, 3, 0.05));
    CHECK(within(own.energy_vss, reference.energy.vss, 3, 0.05));
  }
}

TEST_CASE("AOI21x1 B hidden energy matches ngspice in size and sign") {
  KitCell kit("AOI21x1_ASAP7_75t_L");
  measure::Bench bench = kit.bench({"A1", "A2", "B"}, {"Y"});
  check::NgspiceSetup setup = kit.ngspice("refin_energy_hidden");
  cell::State side{{"A1", true}, {"A2", true}};
  for (bool rises : {true, false}) {
    measure::HiddenResult own = bench.hidden("B", "Y", rises, side, 20, 0.72);
    check::ArcPoint point = kit.point({"VSS", "VDD", "B", "A1", "A2", "Y"}, "B", "Y", rises, side, 20, 0.72, true);
    check::NgspiceEnergy reference = check::ngspice_energy(setup, point);
    double own_total = own.energy_vdd + own.energy_vss;
    double reference_total = reference.energy.vdd + reference.energy.vss;
    INFO("B " << (rises ? "rising" : "falling") << ": refin " << own_total << " fJ over " << own.window
              << " ps, ngspice " << reference_total << " fJ over " << reference.window << " ps");
    CHECK(within(own_total, reference_total, 3, 0.01));
    CHECK((own_total > 0) == (reference_total > 0));
    CHECK(std::fabs(reference_total) > 0.05);
    CHECK(own.excursion < measure::kHiddenNoteShare);
  }
}

// LIBRARY AS WRITTEN
// Runs after a corner is built: REFIN_LIBRARY names the corner folder.
TEST_CASE("AOI21x1 B hidden energy as the library books it matches ngspice", "[library]") {
  std::string folder = kit_variable("REFIN_LIBRARY");
  liberty::Group library = liberty::read_file(folder + "/refin_asap7_L_tt.lib");
  const liberty::Group* cell = library.child("cell", "AOI21x1_ASAP7_75t_L");
  REQUIRE(cell);
  const liberty::Group* pin = cell->child("pin", "B");
  REQUIRE(pin);

  // the energy the library books for a B edge with A1 and A2 high: every group of pin B whose when holds
  cell::State state{{"A1", true}, {"A2", true}, {"B", false}};
  auto booked = [&](const char* table_name, double slew) {
    double sum = 0;
    for (const liberty::Group* power : pin->children("internal_power")) {
      const liberty::Attribute* when = power->attribute("when");
      if (when && !cell::Function::parse(when->values.at(0)).evaluate(state)) continue;
      const liberty::Group* table = power->children(table_name).at(0);
      sum += liberty::read_table(*table, nullptr).lookup(slew);
    }
    return sum;
  };

  KitCell kit("AOI21x1_ASAP7_75t_L");
  check::NgspiceSetup setup = kit.ngspice("refin_energy_booked");
  for (bool rises : {true, false}) {
    check::ArcPoint point = kit.point({"VSS", "VDD", "B", "A1", "A2", "Y"}, "B", "Y", rises, {{"A1", true}, {"A2", true}}, 20, 0.72, true);
    check::NgspiceEnergy reference = check::ngspice_energy(setup, point);
    double reference_total = reference.energy.vdd + reference.energy.vss;
    double library_total = booked(rises ? "rise_power" : "fall_power", 20);
    INFO("B " << (rises ? "rising" : "falling") << ": the library books " << library_total << " fJ, ngspice "
              << reference_total << " fJ");
    CHECK(within(library_total, reference_total, 3, 0.01));
    CHECK((library_total > 0) == (reference_total > 0));
  }
}

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstddef>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "weigh/contribution.h"

using namespace refin::weigh;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

// HELPERS

constexpr double kTight = 1e-9;

// The reason of the std::runtime_error an action throws, which must be one line.
std::string reason_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::runtime_error& error) {
    const std::string reason = error.what();
    CHECK(reason.find('\n') == std::string::npos);
    CHECK(reason.find('\r') == std::string::npos);
    CHECK_FALSE(reason.empty());
    return reason;
  }
  FAIL("expected a std::runtime_error, and none was thrown");
  return "";
}

InstanceFigures instance(const std::string& name, const std::string& cell, double worst_path_ps, double arc_delay_ps,
                         double power_w) {
  return {name, cell, worst_path_ps, arc_delay_ps, power_w};
}

const CellContribution& cell_of(const Objective& objective, const std::string& name) {
  for (const CellContribution& cell : objective.cells)
    if (cell.cell == name) return cell;
  FAIL("no cell " + name);
  return objective.cells.front();
}

// HAND CASE
// Four instances of three cell types. u2 and u4 share the worst path of 300 ps.
std::vector<InstanceFigures> hand_corner() {
  return {
      instance("u1", "INVx8", 100, 10, 2e-6),
      instance("u2", "INVx8", 300, 20, 4e-6),
      instance("u3", "NAND2x1", 200, 15, 3e-6),
      instance("u4", "XOR2x2", 300, 30, 1e-6),
  };
}

// Listed in another order than the corner. Its worst paths are not used.
std::vector<InstanceFigures> hand_reference() {
  return {
      instance("u4", "XOR2x2", 350, 40, 0.8e-6),
      instance("u3", "NAND2x1", 180, 12, 2e-6),
      instance("u2", "INVx8", 320, 30, 4e-6),
      instance("u1", "INVx8", 110, 20, 4e-6),
  };
}

double share_total(const Objective& objective, bool delay) {
  double total = 0;
  for (const CellContribution& cell : objective.cells) total += delay ? cell.w_delay : cell.w_power;
  return total;
}

}  // namespace

// HAND CALCULATION
// Norms, the same at every lambda
//   INVx8    delay (10 + 20)/2 = 15 ps over (20 + 30)/2 = 25 ps, 0.6
//            power (2 + 4)/2 = 3 uW over (4 + 4)/2 = 4 uW, 0.75
//   NAND2x1  delay 15/12 = 1.25, power 3/2 = 1.5
//   XOR2x2   delay 30/40 = 0.75, power 1/0.8 = 1.25
// Power shares from a total of 2 + 4 + 3 + 1 = 10 uW
//   INVx8 6/10 = 0.6, NAND2x1 3/10 = 0.3, XOR2x2 1/10 = 0.1
//   Power(C) = 0.6 * 0.75 + 0.3 * 1.5 + 0.1 * 1.25 = 0.45 + 0.45 + 0.125 = 1.025
TEST_CASE("the hand case at lambda 10 and 2.5", "[weigh]") {
  // Lambda 10 per ns, D_max = 0.3 ns
  //   u1 exp(10 (0.1 - 0.3)) = exp(-2) = 0.1353352832366127
  //   u2 exp(0) = 1
  //   u3 exp(10 (0.2 - 0.3)) = exp(-1) = 0.36787944117144233
  //   u4 exp(0) = 1
  //   sum 2.503214724408055
  //   INVx8   (0.1353352832366127 + 1) / 2.503214724408055 = 0.45355089683929926
  //   NAND2x1 0.36787944117144233 / 2.503214724408055 = 0.14696279851039795
  //   XOR2x2  1 / 2.503214724408055 = 0.39948630465030279
  //   Delay(C) = 0.45355089683929926 * 0.6 + 0.14696279851039795 * 1.25 + 0.39948630465030279 * 0.75
  //            = 0.75544876472930409
  //   y = 0.5 * 0.75544876472930409 + 0.5 * 1.025 = 0.89022438236465204
  SECTION("lambda 10, weights 0.5 and 0.5") {
    const Objective objective = weigh(hand_corner(), hand_reference(), 10, Weights{0.5, 0.5});

    REQUIRE(objective.instance_weights.size() == 4);
    CHECK_THAT(objective.instance_weights[0], WithinRel(0.1353352832366127, kTight));
    CHECK(objective.instance_weights[1] == 1);
    CHECK_THAT(objective.instance_weights[2], WithinRel(0.36787944117144233, kTight));
    CHECK(objective.instance_weights[3] == 1);

    REQUIRE(objective.cells.size() == 3);
    CHECK(objective.cells[0].cell == "INVx8");
    CHECK(objective.cells[1].cell == "NAND2x1");
    CHECK(objective.cells[2].cell == "XOR2x2");

    const CellContribution& inverter = cell_of(objective, "INVx8");
    CHECK(inverter.instances == 2);
    CHECK_THAT(inverter.w_delay, WithinRel(0.45355089683929926, kTight));
    CHECK_THAT(inverter.w_power, WithinRel(0.6, kTight));
    CHECK_THAT(inverter.norm_delay, WithinRel(0.6, kTight));
    CHECK_THAT(inverter.norm_power, WithinRel(0.75, kTight));

    const CellContribution& nand = cell_of(objective, "NAND2x1");
    CHECK(nand.instances == 1);
    CHECK_THAT(nand.w_delay, WithinRel(0.14696279851039795, kTight));
    CHECK_THAT(nand.w_power, WithinRel(0.3, kTight));
    CHECK_THAT(nand.norm_delay, WithinRel(1.25, kTight));
    CHECK_THAT(nand.norm_power, WithinRel(1.5, kTight));

    const CellContribution& exclusive_or = cell_of(objective, "XOR2x2");
    CHECK(exclusive_or.instances == 1);
    CHECK_THAT(exclusive_or.w_delay, WithinRel(0.39948630465030279, kTight));
    CHECK_THAT(exclusive_or.w_power, WithinRel(0.1, kTight));
    CHECK_THAT(exclusive_or.norm_delay, WithinRel(0.75, kTight));
    CHECK_THAT(exclusive_or.norm_power, WithinRel(1.25, kTight));

    CHECK_THAT(objective.delay, WithinRel(0.75544876472930409, kTight));
    CHECK_THAT(objective.power, WithinRel(1.025, kTight));
    CHECK_THAT(objective.y, WithinRel(0.89022438236465204, kTight));
  }

  // Lambda 2.5 per ns
  //   u1 exp(2.5 (0.1 - 0.3)) = exp(-0.5) = 0.60653065971263342
  //   u3 exp(2.5 (0.2 - 0.3)) = exp(-0.25) = 0.77880078307140487
  //   u2 and u4 1, sum 3.3853314427840383
  //   INVx8   1.6065306597126334 / 3.3853314427840383 = 0.47455638742168485
  //   NAND2x1 0.77880078307140487 / 3.3853314427840383 = 0.23005156104624501
  //   XOR2x2  1 / 3.3853314427840383 = 0.29539205153207014
  //   Delay(C) = 0.47455638742168485 * 0.6 + 0.23005156104624501 * 1.25 + 0.29539205153207014 * 0.75
  //            = 0.79384232240986978
  //   y = 0.25 * 0.79384232240986978 + 0.75 * 1.025 = 0.96721058060246744
  SECTION("lambda 2.5, weights 0.25 and 0.75") {
    const Objective objective = weigh(hand_corner(), hand_reference(), 2.5, Weights{0.25, 0.75});

    REQUIRE(objective.instance_weights.size() == 4);
    CHECK_THAT(objective.instance_weights[0], WithinRel(0.60653065971263342, kTight));
    CHECK(objective.instance_weights[1] == 1);
    CHECK_THAT(objective.instance_weights[2], WithinRel(0.77880078307140487, kTight));
    CHECK(objective.instance_weights[3] == 1);

    CHECK_THAT(cell_of(objective, "INVx8").w_delay, WithinRel(0.47455638742168485, kTight));
    CHECK_THAT(cell_of(objective, "NAND2x1").w_delay, WithinRel(0.23005156104624501, kTight));
    CHECK_THAT(cell_of(objective, "XOR2x2").w_delay, WithinRel(0.29539205153207014, kTight));
    CHECK_THAT(cell_of(objective, "INVx8").w_power, WithinRel(0.6, kTight));
    CHECK_THAT(cell_of(objective, "NAND2x1").norm_delay, WithinRel(1.25, kTight));
    CHECK_THAT(cell_of(objective, "XOR2x2").norm_power, WithinRel(1.25, kTight));

    CHECK_THAT(objective.delay, WithinRel(0.79384232240986978, kTight));
    CHECK_THAT(objective.power, WithinRel(1.025, kTight));
    CHECK_THAT(objective.y, WithinRel(0.96721058060246744, kTight));
  }
}

// REFERENCE ITSELF
TEST_CASE("at the reference every norm is exactly 1 and y is the sum of the weights", "[weigh]") {
  const Weights weights{0.3, 0.7};
  const Objective objective = weigh(hand_reference(), hand_reference(), 10, weights);
  REQUIRE(objective.cells.size() == 3);
  for (const CellContribution& cell : objective.cells) {
    CHECK(cell.norm_delay == 1);
    CHECK(cell.norm_power == 1);
  }
  CHECK_THAT(objective.delay, WithinRel(1.0, 1e-12));
  CHECK_THAT(objective.power, WithinRel(1.0, 1e-12));
  CHECK_THAT(objective.y, WithinRel(weights.delay + weights.power, 1e-12));

  // Same instances in another order
  std::vector<InstanceFigures> reordered = hand_reference();
  std::swap(reordered.front(), reordered.back());
  const Objective swapped = weigh(reordered, hand_reference(), 10, weights);
  for (const CellContribution& cell : swapped.cells) {
    CHECK(cell.norm_delay == 1);
    CHECK(cell.norm_power == 1);
  }
}

// FASTER CORNER
TEST_CASE("arc delays at 0.9 of the reference give Delay(C) 0.9 and y below the weight sum", "[weigh]") {
  std::vector<InstanceFigures> corner = hand_reference();
  for (InstanceFigures& figures : corner) figures.arc_delay_ps *= 0.9;
  const Weights weights{0.5, 0.5};
  const Objective objective = weigh(corner, hand_reference(), 10, weights);
  for (const CellContribution& cell : objective.cells) {
    CHECK_THAT(cell.norm_delay, WithinRel(0.9, 1e-12));
    CHECK(cell.norm_power == 1);
  }
  CHECK_THAT(objective.delay, WithinRel(0.9, 1e-12));
  CHECK_THAT(objective.power, WithinRel(1.0, 1e-12));
  CHECK_THAT(objective.y, WithinRel(0.95, 1e-12));
  CHECK(objective.y < weights.delay + weights.power);
}

// WORST PATH IN BOTH ORDERS
TEST_CASE("the worst path is found in either order and weighs the most", "[weigh]") {
  const InstanceFigures slow = instance("slow", "NAND2x1", 400, 20, 1e-6);
  const InstanceFigures fast = instance("fast", "INVx8", 100, 10, 1e-6);
  const std::vector<InstanceFigures> slow_first{slow, fast};
  const std::vector<InstanceFigures> fast_first{fast, slow};

  const Objective first = weigh(slow_first, slow_first, 10, Weights{});
  const Objective second = weigh(fast_first, slow_first, 10, Weights{});

  // exp(10 (0.1 - 0.4)) = exp(-3) = 0.049787068367863944
  CHECK(first.instance_weights[0] == 1);
  CHECK_THAT(first.instance_weights[1], WithinRel(0.049787068367863944, kTight));
  CHECK_THAT(second.instance_weights[0], WithinRel(0.049787068367863944, kTight));
  CHECK(second.instance_weights[1] == 1);

  REQUIRE(first.cells.size() == 2);
  REQUIRE(second.cells.size() == 2);
  for (std::size_t i = 0; i < 2; ++i) {
    CHECK(first.cells[i].cell == second.cells[i].cell);
    CHECK(first.cells[i].w_delay == second.cells[i].w_delay);
    CHECK(first.cells[i].w_power == second.cells[i].w_power);
  }
  CHECK(cell_of(first, "NAND2x1").w_delay > cell_of(first, "INVx8").w_delay);
  CHECK(cell_of(second, "NAND2x1").w_delay > cell_of(second, "INVx8").w_delay);
  CHECK(first.y == second.y);
}

// LARGE AND ZERO LAMBDA
TEST_CASE("lambda 1000 stays finite and lambda 0 weighs every instance alike", "[weigh]") {
  // Unscaled, exp(1000 * 3.5) overflows a double.
  const std::vector<InstanceFigures> netlist{
      instance("u1", "INVx8", 3500, 10, 1e-6),
      instance("u2", "NAND2x1", 2500, 12, 2e-6),
      instance("u3", "XOR2x2", 1000, 25, 3e-6),
      instance("u4", "INVx8", 0, 9, 1e-6),
  };

  const Objective large = weigh(netlist, netlist, 1000, Weights{});
  double largest = 0;
  for (double weight : large.instance_weights) {
    CHECK(std::isfinite(weight));
    CHECK(weight >= 0);
    largest = std::fmax(largest, weight);
  }
  CHECK(largest == 1);
  CHECK(large.instance_weights[0] == 1);
  CHECK_THAT(share_total(large, true), WithinAbs(1, 1e-12));
  CHECK_THAT(share_total(large, false), WithinAbs(1, 1e-12));
  CHECK(std::isfinite(large.delay));
  CHECK(std::isfinite(large.y));

  const Objective flat = weigh(netlist, netlist, 0, Weights{});
  for (double weight : flat.instance_weights) CHECK(weight == 1);
  CHECK_THAT(cell_of(flat, "INVx8").w_delay, WithinRel(0.5, kTight));
  CHECK_THAT(cell_of(flat, "NAND2x1").w_delay, WithinRel(0.25, kTight));
  CHECK_THAT(share_total(flat, true), WithinAbs(1, 1e-12));
}

// LAMBDA TEXT
TEST_CASE("lambda text is a finite number at or above zero", "[weigh]") {
  CHECK(parse_lambda("0") == 0);
  CHECK(parse_lambda("10") == 10);
  CHECK(parse_lambda("2.5") == 2.5);
  CHECK(parse_lambda("1e3") == 1000);

  CHECK_THAT(reason_of([] { parse_lambda("-1e-12"); }), ContainsSubstring("below zero"));
  CHECK_THAT(reason_of([] { parse_lambda(""); }), ContainsSubstring("empty"));
  for (const std::string text : {"1e", "ten", "1.0x", " 1", "1 ", "1,0", "1e400"})
    CHECK_THAT(reason_of([&] { parse_lambda(text); }), ContainsSubstring("lambda"));
  for (const std::string text : {"nan", "inf", "-inf", "NaN"})
    CHECK_THAT(reason_of([&] { parse_lambda(text); }), ContainsSubstring("not finite"));
  CHECK_THAT(reason_of([] { parse_lambda("1\n2"); }), ContainsSubstring("1\\x0a2"));
}

// WEIGHT TEXT
TEST_CASE("weights are two finite numbers at or above zero, not both zero", "[weigh]") {
  const Weights delay_only = parse_weights("1,0");
  CHECK(delay_only.delay == 1);
  CHECK(delay_only.power == 0);
  const Weights power_only = parse_weights("0,1");
  CHECK(power_only.delay == 0);
  CHECK(power_only.power == 1);
  const Weights split = parse_weights("0.25,0.75");
  CHECK(split.delay == 0.25);
  CHECK(split.power == 0.75);

  CHECK_THAT(reason_of([] { parse_weights("-1e-12,1"); }), ContainsSubstring("below zero"));
  CHECK_THAT(reason_of([] { parse_weights("1,-1e-12"); }), ContainsSubstring("power weight"));
  CHECK_THAT(reason_of([] { parse_weights("0,0"); }), ContainsSubstring("both zero"));
  for (const std::string text : {"", "0.5", "0.5,0.5,0.5", "0.5;0.5", ",", ",0.5", "0.5,"})
    CHECK_THAT(reason_of([&] { parse_weights(text); }), ContainsSubstring("weight"));
  for (const std::string text : {"a,b", "nan,1", "inf,1", "1,nan", "0.5 ,0.5"})
    CHECK_THAT(reason_of([&] { parse_weights(text); }), ContainsSubstring("delay weight") ||
                                                            ContainsSubstring("power weight"));
}

// REFUSED NETLISTS
TEST_CASE("a reference that does not hold the same instances is refused by name", "[weigh]") {
  SECTION("a missing instance") {
    std::vector<InstanceFigures> reference = hand_reference();
    reference.erase(reference.begin());
    CHECK_THAT(reason_of([&] { weigh(hand_corner(), reference, 10, Weights{}); }),
               ContainsSubstring("u4") && ContainsSubstring("missing from the reference"));
  }
  SECTION("an extra instance") {
    std::vector<InstanceFigures> reference = hand_reference();
    reference.push_back(instance("u5", "INVx8", 100, 10, 1e-6));
    CHECK_THAT(reason_of([&] { weigh(hand_corner(), reference, 10, Weights{}); }),
               ContainsSubstring("u5") && ContainsSubstring("not in the corner"));
  }
  SECTION("a cell type changed") {
    std::vector<InstanceFigures> reference = hand_reference();
    reference[1].cell = "NOR2x1";
    CHECK_THAT(reason_of([&] { weigh(hand_corner(), reference, 10, Weights{}); }),
               ContainsSubstring("u3") && ContainsSubstring("NAND2x1") && ContainsSubstring("NOR2x1"));
  }
  SECTION("an instance named twice") {
    std::vector<InstanceFigures> corner = hand_corner();
    corner[3].name = "u1";
    CHECK_THAT(reason_of([&] { weigh(corner, hand_reference(), 10, Weights{}); }),
               ContainsSubstring("u1") && ContainsSubstring("twice"));
  }
  SECTION("an instance without a name or cell type") {
    std::vector<InstanceFigures> corner = hand_corner();
    corner[2].name = "";
    CHECK_THAT(reason_of([&] { weigh(corner, hand_reference(), 10, Weights{}); }), ContainsSubstring("no name"));
    corner = hand_corner();
    corner[2].cell = "";
    CHECK_THAT(reason_of([&] { weigh(corner, hand_reference(), 10, Weights{}); }),
               ContainsSubstring("u3") && ContainsSubstring("no cell type"));
  }
  SECTION("an empty netlist") {
    CHECK_THAT(reason_of([] { weigh({}, {}, 10, Weights{}); }), ContainsSubstring("no instances"));
    CHECK_THAT(reason_of([] { weigh({}, hand_reference(), 10, Weights{}); }), ContainsSubstring("no instances"));
    CHECK_THAT(reason_of([] { weigh(hand_corner(), {}, 10, Weights{}); }), ContainsSubstring("u1"));
  }
}

TEST_CASE("a negative, non-finite or zero-dividing figure is refused by name", "[weigh]") {
  SECTION("a negative power in the corner") {
    std::vector<InstanceFigures> corner = hand_corner();
    corner[2].power_w = -1e-9;
    CHECK_THAT(reason_of([&] { weigh(corner, hand_reference(), 10, Weights{}); }),
               ContainsSubstring("u3") && ContainsSubstring("power") && ContainsSubstring("below zero"));
  }
  SECTION("a negative arc delay in the reference") {
    std::vector<InstanceFigures> reference = hand_reference();
    reference[0].arc_delay_ps = -1e-12;
    CHECK_THAT(reason_of([&] { weigh(hand_corner(), reference, 10, Weights{}); }),
               ContainsSubstring("u4") && ContainsSubstring("reference") && ContainsSubstring("below zero"));
  }
  SECTION("a negative worst path") {
    std::vector<InstanceFigures> corner = hand_corner();
    corner[0].worst_path_ps = -1;
    CHECK_THAT(reason_of([&] { weigh(corner, hand_reference(), 10, Weights{}); }),
               ContainsSubstring("u1") && ContainsSubstring("worst path"));
  }
  SECTION("figures that are not finite") {
    const double not_a_number = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    for (double value : {not_a_number, infinity, -infinity}) {
      std::vector<InstanceFigures> corner = hand_corner();
      corner[1].worst_path_ps = value;
      CHECK_THAT(reason_of([&] { weigh(corner, hand_reference(), 10, Weights{}); }),
                 ContainsSubstring("u2") && ContainsSubstring("not finite"));
      corner = hand_corner();
      corner[1].power_w = value;
      CHECK_THAT(reason_of([&] { weigh(corner, hand_reference(), 10, Weights{}); }),
                 ContainsSubstring("u2") && ContainsSubstring("not finite"));
    }
  }
  SECTION("a reference mean arc delay of zero") {
    std::vector<InstanceFigures> reference = hand_reference();
    reference[1].arc_delay_ps = 0;
    CHECK_THAT(reason_of([&] { weigh(hand_corner(), reference, 10, Weights{}); }),
               ContainsSubstring("NAND2x1") && ContainsSubstring("arc delay of 0"));
  }
  SECTION("a reference mean power of zero") {
    std::vector<InstanceFigures> reference = hand_reference();
    reference[0].power_w = 0;
    CHECK_THAT(reason_of([&] { weigh(hand_corner(), reference, 10, Weights{}); }),
               ContainsSubstring("XOR2x2") && ContainsSubstring("power of 0"));
  }
  SECTION("one zero among a cell's reference figures leaves its mean above zero") {
    std::vector<InstanceFigures> reference = hand_reference();
    reference[3].arc_delay_ps = 0;
    const Objective objective = weigh(hand_corner(), reference, 10, Weights{});
    CHECK_THAT(cell_of(objective, "INVx8").norm_delay, WithinRel(1.0, kTight));  // 15 / ((0 + 30) / 2)
  }
  SECTION("a total power of zero") {
    std::vector<InstanceFigures> corner = hand_corner();
    for (InstanceFigures& figures : corner) figures.power_w = 0;
    CHECK_THAT(reason_of([&] { weigh(corner, hand_reference(), 10, Weights{}); }),
               ContainsSubstring("total power is 0"));
  }
  SECTION("a lambda or weights out of range") {
    CHECK_THAT(reason_of([] { weigh(hand_corner(), hand_reference(), -1e-12, Weights{}); }),
               ContainsSubstring("lambda"));
    CHECK_THAT(reason_of([] {
                 weigh(hand_corner(), hand_reference(), std::numeric_limits<double>::infinity(), Weights{});
               }),
               ContainsSubstring("lambda"));
    CHECK_THAT(reason_of([] { weigh(hand_corner(), hand_reference(), 10, Weights{0, 0}); }),
               ContainsSubstring("both zero"));
    CHECK_THAT(reason_of([] { weigh(hand_corner(), hand_reference(), 10, Weights{-1e-12, 1}); }),
               ContainsSubstring("weight"));
  }
}

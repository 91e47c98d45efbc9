#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "check/sample.h"

using namespace refin::check;
using Catch::Matchers::ContainsSubstring;

namespace {

Axis slew_axis() { return {{5, 10, 20, 40, 80, 160, 320}, {7.5, 15, 30, 60, 120, 240}}; }
Axis load_axis() { return {{0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08}, {1.08, 2.16, 4.32, 8.64, 17.28, 34.56}}; }

double share_in_interval(double value, const std::vector<double>& index) {
  for (size_t k = 0; k + 1 < index.size(); ++k)
    if (value > index[k] && value < index[k + 1]) return (value - index[k]) / (index[k + 1] - index[k]);
  return -1;
}

}  // namespace

TEST_CASE("the same seed draws the same sample, another seed another") {
  auto first = draw_cell_sample("NAND2x1_ASAP7_75t_L", {1, 1}, slew_axis(), load_axis(), 4, 1);
  auto again = draw_cell_sample("NAND2x1_ASAP7_75t_L", {1, 1}, slew_axis(), load_axis(), 4, 1);
  auto other = draw_cell_sample("NAND2x1_ASAP7_75t_L", {1, 1}, slew_axis(), load_axis(), 4, 2);
  REQUIRE(first.arcs.size() == 2);
  bool same = true, differs = false;
  for (size_t a = 0; a < 2; ++a)
    for (size_t p = 0; p < 4; ++p) {
      same = same && first.arcs[a].points[p].slew == again.arcs[a].points[p].slew &&
             first.arcs[a].points[p].load == again.arcs[a].points[p].load;
      differs = differs || first.arcs[a].points[p].slew != other.arcs[a].points[p].slew;
    }
  CHECK(same);
  CHECK(differs);
}

TEST_CASE("drawn points sit on the grid or well clear of index and probes") {
  for (uint64_t seed = 1; seed <= 50; ++seed) {
    auto sample = draw_cell_sample("AOI21x1_ASAP7_75t_L", {1, 1, 3}, slew_axis(), load_axis(), 8, seed);
    for (const auto& arc : sample.arcs) {
      REQUIRE(arc.points.size() == 4);
      for (size_t p = 0; p < 4; ++p) {
        const Point& point = arc.points[p];
        if (p < 2) {
          CHECK(point.on_grid);
          continue;
        }
        CHECK_FALSE(point.on_grid);
        for (auto [value, axis] : {std::make_pair(point.slew, slew_axis()), std::make_pair(point.load, load_axis())}) {
          double share = share_in_interval(value, axis.index);
          CHECK(((share >= 0.2 && share <= 0.4) || (share >= 0.6 && share <= 0.8)));
          CHECK_FALSE(too_close(value, axis));
        }
      }
      // the last point lies in the last interval of both axes
      CHECK(arc.points[3].slew > 160);
      CHECK(arc.points[3].load > 23.04);
    }
    CHECK(sample.leakage_state < 8);
  }
}

TEST_CASE("a coordinate within one percent of an index or probe is refused") {
  Axis axis{{0, 100}, {30}};
  CHECK(too_close(0.99, axis));
  CHECK_FALSE(too_close(1.01, axis));
  CHECK(too_close(30.99, axis));
  CHECK_FALSE(too_close(31.01, axis));
  CHECK(too_close(99.5, axis));
  CHECK(too_close(-1, axis));
  CHECK(too_close(101, axis));
}

TEST_CASE("an interval covered by probes everywhere the draw may land is refused") {
  // probes every 0.01 of the interval leave no room at 0.2 to 0.4 or 0.6 to 0.8
  Axis axis{{0, 1}, {}};
  for (int k = 1; k < 100; ++k) axis.probes.push_back(k / 100.0);
  std::mt19937_64 engine(1);
  CHECK_THROWS_WITH(draw_off_grid(axis, 0, engine), ContainsSubstring("no off-grid coordinate"));
  CHECK_THROWS_WITH(draw_off_grid(axis, 1, engine), ContainsSubstring("no interval"));
}

TEST_CASE("a cell with one arc gives both of its edges") {
  auto sample = draw_cell_sample("INVx8_ASAP7_75t_L", {1}, slew_axis(), load_axis(), 2, 1);
  REQUIRE(sample.arcs.size() == 2);
  CHECK(sample.arcs[0].input_rises != sample.arcs[1].input_rises);
  CHECK_THROWS(draw_cell_sample("EMPTY", {}, slew_axis(), load_axis(), 2, 1));
}

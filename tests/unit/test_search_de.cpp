#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <limits>
#include <set>
#include <stdexcept>

#include "search/enhanced_de.h"
#include "search/space.h"

using namespace refin::search;
using Catch::Approx;

namespace {

Predictor quadratic(const Point& minimum) {
  return [minimum](const Point& point) {
    double sum = 0;
    for (size_t k = 0; k < point.size(); ++k) sum += (point[k] - minimum[k]) * (point[k] - minimum[k]);
    return sum;
  };
}

const Member& fittest(const std::vector<Member>& members) {
  const Member* best = &members.front();
  for (const Member& member : members)
    if (member.fitness < best->fitness) best = &member;
  return *best;
}

// Root mean square distance of the members from their centroid
double spread(const std::vector<Point>& points) {
  Point centre(points.front().size(), 0.0);
  for (const Point& point : points)
    for (size_t k = 0; k < point.size(); ++k) centre[k] += point[k] / points.size();
  double sum = 0;
  for (const Point& point : points) sum += std::pow(distance(point, centre), 2);
  return std::sqrt(sum / points.size());
}

bool in_box(const Point& point) {
  for (double coordinate : point)
    if (!(coordinate >= 0 && coordinate <= 1)) return false;
  return true;
}

const Point kInside{0.3, 0.6, 0.45, 0.7, 0.2};
const Point kOnEdge{0, 1, 0.35, 1, 0};   // four coordinates on a bound
const Point kCorner{1, 0, 1, 1, 0};

}  // namespace

// STREAMS AND DISTANCE

TEST_CASE("a phase stream repeats for its seed and phase and differs for another seed or phase") {
  auto first = phase_stream(1, 2);
  auto again = phase_stream(1, 2);
  auto other_phase = phase_stream(1, 3);
  auto other_seed = phase_stream(2, 2);
  auto high_seed = phase_stream(1 + (std::uint64_t{1} << 32), 2);
  std::uint64_t value = first();
  CHECK(value == again());
  CHECK(value != other_phase());
  CHECK(value != other_seed());
  CHECK(value != high_seed());
}

TEST_CASE("draws stay in range and an empty draw is refused") {
  auto random = phase_stream(5, 0);
  for (int k = 0; k < 1000; ++k) {
    double unit = draw_unit(random);
    CHECK((unit >= 0 && unit < 1));
    int index = draw_index(3, random);
    CHECK((index >= 0 && index < 3));
  }
  CHECK(draw_index(1, random) == 0);
  CHECK_THROWS_AS(draw_index(0, random), std::invalid_argument);
}

TEST_CASE("distance is Euclidean and refuses points of unequal size") {
  CHECK(distance({0, 0}, {3, 4}) == 5);
  CHECK(distance({3, 4}, {0, 0}) == 5);
  CHECK(distance({0.5}, {0.5}) == 0);
  CHECK_THROWS_AS(distance({0, 0}, {0, 0, 0}), std::invalid_argument);
}

// LATIN HYPERCUBE

TEST_CASE("the Latin hypercube puts exactly one point in each stratum of every axis") {
  for (int points : {1, 2, 3, 7, 40, 100})
    for (int dimensions : {1, 2, 5, 8}) {
      auto random = phase_stream(11, points * 10 + dimensions);
      auto sample = latin_hypercube(points, dimensions, random);
      REQUIRE(static_cast<int>(sample.size()) == points);
      for (int axis = 0; axis < dimensions; ++axis) {
        std::vector<int> hits(points, 0);
        for (const Point& point : sample) {
          REQUIRE(static_cast<int>(point.size()) == dimensions);
          int stratum = -1;
          for (int s = 0; s < points; ++s)
            if (point[axis] >= static_cast<double>(s) / points && point[axis] < (s + 1.0) / points) stratum = s;
          REQUIRE(stratum >= 0);
          ++hits[stratum];
        }
        for (int s = 0; s < points; ++s) CHECK(hits[s] == 1);
      }
    }
}

TEST_CASE("the hypercube's offsets and strata orders are drawn, and repeat with the stream") {
  auto random = phase_stream(1, 1);
  auto sample = latin_hypercube(40, 5, random);
  auto again_stream = phase_stream(1, 1);
  CHECK(sample == latin_hypercube(40, 5, again_stream));

  std::set<double> offsets;
  for (const Point& point : sample) offsets.insert(point[0] * 40 - std::floor(point[0] * 40));
  CHECK(offsets.size() == 40);

  int same_order = 0;
  for (int axis = 1; axis < 5; ++axis) {
    bool same = true;
    for (const Point& point : sample) same = same && std::floor(point[0] * 40) == std::floor(point[axis] * 40);
    same_order += same;
  }
  CHECK(same_order == 0);
}

TEST_CASE("a hypercube of no points or no dimensions is refused") {
  auto random = phase_stream(1, 1);
  CHECK_THROWS_AS(latin_hypercube(0, 5, random), std::invalid_argument);
  CHECK_THROWS_AS(latin_hypercube(40, 0, random), std::invalid_argument);
  CHECK_THROWS_AS(latin_hypercube(-1, 5, random), std::invalid_argument);
  CHECK_THROWS_AS(latin_hypercube(40, -5, random), std::invalid_argument);
  CHECK(latin_hypercube(1, 1, random).size() == 1);
}

// ENHANCEDDE ON A QUADRATIC

// At the paper's 20 generations the best member ends 0.04 to 0.08 from the minimum with PF = 0, so this run takes 100.
TEST_CASE("EnhancedDE without penalty finds a quadratic's minimum within 0.01") {
  DeSettings settings;
  settings.penalty = 0;
  settings.generations = 100;
  for (const Point& minimum : {kInside, kOnEdge, kCorner}) {
    auto random = phase_stream(1, 0);
    auto start = latin_hypercube(settings.population, 5, random);
    auto outcome = enhanced_de(quadratic(minimum), start, {}, settings, random);
    INFO("minimum " << minimum[0] << " " << minimum[1] << " " << minimum[2] << " " << minimum[3] << " " << minimum[4]);
    CHECK(distance(fittest(outcome.population).point, minimum) < 0.01);
    CHECK(distance(outcome.archive.front().point, minimum) < 0.01);
  }
}

// Review row S4: the penalty resolves the minimum only to about PT, so at the default PF the best elite is asked to
// lie within PT of it, at the paper's settings.
TEST_CASE("EnhancedDE at the default penalty holds its best elite within PT of the minimum") {
  DeSettings settings;
  for (const Point& minimum : {kInside, kOnEdge, kCorner}) {
    auto random = phase_stream(1, 0);
    auto start = latin_hypercube(settings.population, 5, random);
    auto outcome = enhanced_de(quadratic(minimum), start, {}, settings, random);
    double best = distance(outcome.archive.front().point, minimum);
    INFO("minimum " << minimum[0] << " " << minimum[1] << " " << minimum[2] << " " << minimum[3] << " " << minimum[4]
                    << ", best elite " << best << " away");
    CHECK(best < settings.threshold);
  }
}

TEST_CASE("the archive is sorted, spaced by PT and no larger than the population") {
  DeSettings settings;
  auto random = phase_stream(3, 0);
  auto start = latin_hypercube(settings.population, 5, random);
  auto outcome = enhanced_de(quadratic(kInside), start, {}, settings, random);
  REQUIRE(outcome.archive.size() >= 2);
  CHECK(static_cast<int>(outcome.archive.size()) <= settings.population);
  for (size_t i = 0; i < outcome.archive.size(); ++i) {
    CHECK(in_box(outcome.archive[i].point));
    if (i > 0) CHECK(outcome.archive[i - 1].fitness <= outcome.archive[i].fitness);
    for (size_t j = 0; j < i; ++j) CHECK(distance(outcome.archive[i].point, outcome.archive[j].point) >= 0.1);
  }
}

TEST_CASE("a mutant far outside the box is folded back into it") {
  DeSettings settings;
  settings.mutation = 3;
  settings.population = 20;
  settings.generations = 5;
  auto random = phase_stream(4, 0);
  auto start = latin_hypercube(settings.population, 5, random);
  auto outcome = enhanced_de(quadratic(kCorner), start, {}, settings, random);
  for (const Member& member : outcome.population) CHECK(in_box(member.point));
  for (const Member& elite : outcome.archive) CHECK(in_box(elite.point));
}

// PENALTY SPREAD

// The objective has its minimum at the cluster, so it pulls the members together. Both runs share the start, the
// stream and the settings, and differ in PF alone, so any spread comes from the penalty.
TEST_CASE("the penalty spreads a population started at one point, and without it the population stays there") {
  const Point centre{0.5, 0.5, 0.5, 0.5, 0.5};
  auto jitter = phase_stream(3, 1);
  std::vector<Point> start(100, centre);
  for (Point& point : start)
    for (double& coordinate : point) coordinate += (draw_unit(jitter) - 0.5) * 1e-3;
  double initial = spread(start);
  REQUIRE(initial < 1e-3);

  auto final_spread = [&](double penalty) {
    DeSettings settings;
    settings.penalty = penalty;
    auto random = phase_stream(3, 0);
    auto outcome = enhanced_de(quadratic(centre), start, {}, settings, random);
    std::vector<Point> points;
    for (const Member& member : outcome.population) points.push_back(member.point);
    return spread(points);
  };
  CHECK(final_spread(1000) > 0.1);
  CHECK(final_spread(0) <= initial);
}

// ONE GENERATION BY HAND

// Three members have no three others, so elite_share is 1 and every member draws b and c from the archive.
// Predictor p0 + p1, MF 0.8, CR 0.9, PT 0.1, PF 1000, archive at most 3.
TEST_CASE("one generation on three members matches the draws worked by hand") {
  Predictor sum = [](const Point& point) { return point[0] + point[1]; };
  std::vector<Member> population{{{0.2, 0.3}, 0.5, 0.5}, {{0.6, 0.2}, 0.8, 0.8}, {{0.5, 0.8}, 1.3, 1.3}};
  std::vector<Member> archive{{{0.1, 0.1}, 0.2, 0.2}, {{0.4, 0.5}, 0.9, 0.9}};
  std::vector<Point> evaluated{{0.3, 0.2}};
  DeSettings settings;
  settings.population = 3;
  settings.elite_share = 1;
  auto random = phase_stream(10, 4);
  auto copy = random;

  // Member 0: a = x2 (0.5, 0.8), b = (0.1, 0.1), c = (0.4, 0.5), mutant (0.26, 0.48), both coordinates taken.
  // Nearest is (0.4, 0.5) at 0.1414, past PT, so no penalty; 0.74 against 0.5 keeps x0.
  // The trial joins the archive: (0.1, 0.1) 0.2, (0.26, 0.48) 0.74, (0.4, 0.5) 0.9.
  draw_unit(copy);
  CHECK(draw_index(2, copy) == 1);
  CHECK(draw_index(2, copy) == 0);
  CHECK(draw_index(1, copy) == 0);
  CHECK(draw_index(2, copy) == 0);
  CHECK(draw_unit(copy) < 0.9);
  CHECK(draw_unit(copy) < 0.9);

  // Member 1: a = x2, b = (0.1, 0.1), c = (0.26, 0.48), mutant (0.372, 0.496); the second draw is past CR and
  // not forced, so the trial keeps x1's 0.2: (0.372, 0.2). It lies 0.072 from the evaluated (0.3, 0.2), so the
  // penalty is 1000 (0.1 - 0.072) = 28 and the fitness 28.572 keeps x1. The full archive drops it as the worst.
  draw_unit(copy);
  CHECK(draw_index(2, copy) == 1);
  CHECK(draw_index(3, copy) == 0);
  CHECK(draw_index(2, copy) == 0);
  CHECK(draw_index(2, copy) == 0);
  CHECK(draw_unit(copy) < 0.9);
  CHECK(draw_unit(copy) >= 0.9);

  // Member 2: a = x1 (0.6, 0.2), b = (0.1, 0.1), c = (0.26, 0.48), mutant (0.472, -0.104) reflected to
  // (0.472, 0.104). The first draw is past CR, so the trial keeps x2's 0.5 and takes the forced second
  // coordinate: (0.5, 0.104). Nearest is x1 at 0.1386, no penalty, and 0.604 replaces x2's 1.3.
  // The archive keeps (0.1, 0.1), (0.5, 0.104) and (0.26, 0.48), and drops (0.4, 0.5).
  draw_unit(copy);
  CHECK(draw_index(2, copy) == 1);
  CHECK(draw_index(3, copy) == 0);
  CHECK(draw_index(2, copy) == 0);
  CHECK(draw_index(2, copy) == 1);
  CHECK(draw_unit(copy) >= 0.9);
  draw_unit(copy);

  de_generation(sum, population, archive, evaluated, settings, random);
  CHECK(random == copy);

  REQUIRE(population.size() == 3);
  CHECK(population[0].point == Point{0.2, 0.3});
  CHECK(population[0].fitness == 0.5);
  CHECK(population[1].point == Point{0.6, 0.2});
  CHECK(population[1].fitness == 0.8);
  CHECK(population[2].point[0] == 0.5);
  CHECK(population[2].point[1] == Approx(0.104).margin(1e-12));
  CHECK(population[2].predicted == Approx(0.604).margin(1e-12));
  CHECK(population[2].fitness == Approx(0.604).margin(1e-12));

  REQUIRE(archive.size() == 3);
  CHECK(archive[0].point == Point{0.1, 0.1});
  CHECK(archive[1].point[0] == 0.5);
  CHECK(archive[1].point[1] == Approx(0.104).margin(1e-12));
  CHECK(archive[2].point[0] == Approx(0.26).margin(1e-12));
  CHECK(archive[2].point[1] == Approx(0.48).margin(1e-12));
  CHECK(archive[2].fitness == Approx(0.74).margin(1e-12));
}

// Population of 4 and no generations: the start's own fitness
TEST_CASE("a penalty just inside PT applies and one just past it does not") {
  Predictor zero = [](const Point&) { return 0.0; };
  auto random = phase_stream(1, 0);
  std::vector<Point> start{{0.0}, {0.3}, {0.6}, {0.9}};
  auto inside = enhanced_de(zero, start, {{0.3 + 0.099}}, {4, 0}, random);
  CHECK(inside.population[1].fitness == Approx(1000 * 0.001).margin(1e-9));
  CHECK(inside.population[0].fitness == 0);
  auto past = enhanced_de(zero, start, {{0.3 + 0.101}}, {4, 0}, random);
  CHECK(past.population[1].fitness == 0);
}

// REFUSALS

TEST_CASE("EnhancedDE refuses a garbled request") {
  Predictor zero = [](const Point&) { return 0.0; };
  auto random = phase_stream(1, 0);
  std::vector<Point> four{{0.1, 0.1}, {0.3, 0.3}, {0.5, 0.5}, {0.7, 0.7}};
  DeSettings settings{4, 2};
  CHECK_NOTHROW(enhanced_de(zero, four, {}, settings, random));

  CHECK_THROWS_AS(enhanced_de(zero, {four[0], four[1], four[2]}, {}, settings, random), std::invalid_argument);
  DeSettings three{3, 2};
  CHECK_THROWS_AS(enhanced_de(zero, {four[0], four[1], four[2]}, {}, three, random), std::invalid_argument);
  CHECK_THROWS_AS(enhanced_de(zero, {{0.1, 0.1}, {0.3, 0.3}, {0.5, 1.5}, {0.7, 0.7}}, {}, settings, random),
                  std::invalid_argument);
  CHECK_THROWS_AS(enhanced_de(zero, {{0.1, 0.1}, {0.3, 0.3}, {0.5}, {0.7, 0.7}}, {}, settings, random),
                  std::invalid_argument);
  CHECK_THROWS_AS(enhanced_de(zero, four, {{0.5, 0.5, 0.5}}, settings, random), std::invalid_argument);
  CHECK_THROWS_AS(enhanced_de(zero, {{}, {}, {}, {}}, {}, settings, random), std::invalid_argument);

  for (auto change : std::vector<void (*)(DeSettings&)>{
           [](DeSettings& s) { s.generations = -1; }, [](DeSettings& s) { s.mutation = 0; },
           [](DeSettings& s) { s.crossover = 1.01; }, [](DeSettings& s) { s.crossover = -0.01; },
           [](DeSettings& s) { s.threshold = -0.1; }, [](DeSettings& s) { s.penalty = -1; },
           [](DeSettings& s) { s.elite_share = 1.5; },
           [](DeSettings& s) { s.mutation = std::numeric_limits<double>::quiet_NaN(); }}) {
    DeSettings garbled = settings;
    change(garbled);
    CHECK_THROWS_AS(enhanced_de(zero, four, {}, garbled, random), std::invalid_argument);
  }

  Predictor broken = [](const Point&) { return std::numeric_limits<double>::quiet_NaN(); };
  CHECK_THROWS_AS(enhanced_de(broken, four, {}, settings, random), std::runtime_error);
}

// VERIFICATION POINTS

TEST_CASE("verification takes the best elites first, whatever their order in the archive") {
  Member better{{0.2, 0.2}, 1.0, 1.0};
  Member worse{{0.8, 0.8}, 2.0, 2.0};
  CHECK(verification_points({better, worse}, {}, 1, 0.1) == std::vector<Point>{better.point});
  CHECK(verification_points({worse, better}, {}, 1, 0.1) == std::vector<Point>{better.point});
  CHECK(verification_points({worse, better}, {}, 2, 0.1) == std::vector<Point>{better.point, worse.point});
}

TEST_CASE("verification passes over an elite within PT of an evaluated point or of a chosen one") {
  Member best{{0.5, 0.5}, 1.0, 1.0};
  Member next{{0.2, 0.2}, 2.0, 2.0};
  Member last{{0.2, 0.45}, 3.0, 3.0};
  CHECK(verification_points({best, next}, {{0.5, 0.599}}, 2, 0.1) == std::vector<Point>{next.point});
  CHECK(verification_points({best, next}, {{0.5, 0.601}}, 2, 0.1) == std::vector<Point>{best.point, next.point});

  Member beside{{0.5, 0.59}, 1.5, 1.5};
  CHECK(verification_points({best, beside, next}, {}, 2, 0.1) == std::vector<Point>{best.point, next.point});
  CHECK(verification_points({next, last}, {}, 2, 0.1) == std::vector<Point>{next.point, last.point});
}

TEST_CASE("verification returns fewer points than asked when the archive runs out") {
  Member only{{0.5, 0.5}, 1.0, 1.0};
  Member near{{0.52, 0.5}, 1.1, 1.1};
  CHECK(verification_points({only, near}, {}, 5, 0.1) == std::vector<Point>{only.point});
  CHECK(verification_points({}, {}, 5, 0.1).empty());
  CHECK(verification_points({only}, {}, 0, 0.1).empty());
  CHECK_THROWS_AS(verification_points({only}, {}, -1, 0.1), std::invalid_argument);
  CHECK_THROWS_AS(verification_points({only}, {}, 1, -0.1), std::invalid_argument);
  CHECK_THROWS_AS(verification_points({only}, {{0.5}}, 1, 0.1), std::invalid_argument);
}

#include "search/enhanced_de.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace refin::search {

namespace {

void check_settings(const DeSettings& settings) {
  auto refuse = [](const std::string& what) { throw std::invalid_argument("EnhancedDE: " + what); };
  if (settings.population < 1) refuse("population of " + std::to_string(settings.population));
  if (settings.generations < 0) refuse(std::to_string(settings.generations) + " generations");
  if (!(settings.mutation > 0) || !std::isfinite(settings.mutation)) refuse("mutation factor not above 0");
  if (!(settings.crossover >= 0 && settings.crossover <= 1)) refuse("crossover outside 0 to 1");
  if (!(settings.threshold >= 0) || !std::isfinite(settings.threshold)) refuse("penalty threshold below 0");
  if (!(settings.penalty >= 0) || !std::isfinite(settings.penalty)) refuse("penalty factor below 0");
  if (!(settings.elite_share >= 0 && settings.elite_share <= 1)) refuse("elite share outside 0 to 1");
}

void check_points(const std::vector<Point>& points, size_t dimensions, const char* what) {
  for (const Point& point : points) {
    if (point.size() != dimensions)
      throw std::invalid_argument(std::string("EnhancedDE: ") + what + " point of " + std::to_string(point.size()) +
                                  " dimensions, not " + std::to_string(dimensions));
    for (double coordinate : point)
      if (!(coordinate >= 0 && coordinate <= 1))
        throw std::invalid_argument(std::string("EnhancedDE: ") + what + " point outside the unit box");
  }
}

// Folding is repeated reflection at 0 and 1, so a mutant more than one box width out is folded again, never clipped.
double reflect(double value) {
  double folded = std::fmod(std::fabs(value), 2.0);
  return folded > 1 ? 2 - folded : folded;
}

double predicted(const Predictor& predict, const Point& point) {
  double value = predict(point);
  if (!std::isfinite(value)) throw std::runtime_error("EnhancedDE: the prediction is not a finite number");
  return value;
}

// The penalty looks at the archive, the population other than the member at skip, and every evaluated point
double penalty(const Point& point, const std::vector<Member>& archive, const std::vector<Member>& population,
               size_t skip, const std::vector<Point>& evaluated, const DeSettings& settings) {
  double nearest = std::numeric_limits<double>::infinity();
  for (const Member& elite : archive) nearest = std::min(nearest, distance(point, elite.point));
  for (size_t j = 0; j < population.size(); ++j)
    if (j != skip) nearest = std::min(nearest, distance(point, population[j].point));
  for (const Point& done : evaluated) nearest = std::min(nearest, distance(point, done));
  return nearest < settings.threshold ? settings.penalty * (settings.threshold - nearest) : 0.0;
}

void update_archive(std::vector<Member>& archive, const Member& trial, const DeSettings& settings) {
  std::vector<Member> candidates = archive;
  candidates.push_back(trial);
  std::stable_sort(candidates.begin(), candidates.end(),
                   [](const Member& a, const Member& b) { return a.fitness < b.fitness; });

  archive.clear();
  for (const Member& candidate : candidates) {
    if (static_cast<int>(archive.size()) == settings.population) break;
    bool clear = std::all_of(archive.begin(), archive.end(), [&](const Member& kept) {
      return distance(candidate.point, kept.point) >= settings.threshold;
    });
    if (clear) archive.push_back(candidate);
  }
}

}  // namespace

void de_generation(const Predictor& predict, std::vector<Member>& population, std::vector<Member>& archive,
                   const std::vector<Point>& evaluated, const DeSettings& settings, std::mt19937_64& random) {
  check_settings(settings);
  if (population.empty()) throw std::invalid_argument("EnhancedDE: empty population");
  size_t dimensions = population.front().point.size();
  if (dimensions == 0) throw std::invalid_argument("EnhancedDE: points of no dimension");
  std::vector<Point> points;
  for (const Member& member : population) points.push_back(member.point);
  check_points(points, dimensions, "population");
  points.clear();
  for (const Member& elite : archive) points.push_back(elite.point);
  check_points(points, dimensions, "archive");
  check_points(evaluated, dimensions, "evaluated");

  int size = static_cast<int>(population.size());
  for (int i = 0; i < size; ++i) {
    // PARENTS
    // The paper's pseudocode asks for |T| < 2 here, which leaves no two elites to draw, so we read it as at least two.
    bool from_elites = draw_unit(random) < settings.elite_share && archive.size() >= 2;
    Point a, b, c;
    if (from_elites) {
      if (size < 2) throw std::invalid_argument("EnhancedDE: a population of one has no other member");
      int other = draw_index(size - 1, random);
      a = population[other < i ? other : other + 1].point;
      int first = draw_index(static_cast<int>(archive.size()), random);
      int second = draw_index(static_cast<int>(archive.size()) - 1, random);
      if (second >= first) ++second;
      b = archive[first].point;
      c = archive[second].point;
    } else {
      if (size < 4)
        throw std::invalid_argument("EnhancedDE: a population of " + std::to_string(size) +
                                    " has no three other members");
      std::vector<int> others;
      for (int j = 0; j < size; ++j)
        if (j != i) others.push_back(j);
      for (Point* parent : {&a, &b, &c}) {
        int k = draw_index(static_cast<int>(others.size()), random);
        *parent = population[others[k]].point;
        others.erase(others.begin() + k);
      }
    }

    // MUTANT AND CROSSOVER
    Member trial;
    trial.point = population[i].point;
    int forced = draw_index(static_cast<int>(dimensions), random);
    for (size_t k = 0; k < dimensions; ++k) {
      double mutant = reflect(a[k] + settings.mutation * (b[k] - c[k]));
      bool take = draw_unit(random) < settings.crossover || static_cast<int>(k) == forced;
      if (take) trial.point[k] = mutant;
    }

    // FITNESS AND SELECTION
    trial.predicted = predicted(predict, trial.point);
    trial.fitness = trial.predicted + penalty(trial.point, archive, population, i, evaluated, settings);
    if (trial.fitness < population[i].fitness) population[i] = trial;
    update_archive(archive, trial, settings);
  }
}

DeOutcome enhanced_de(const Predictor& predict, const std::vector<Point>& start, const std::vector<Point>& evaluated,
                      const DeSettings& settings, std::mt19937_64& random) {
  check_settings(settings);
  if (settings.population < 4)
    throw std::invalid_argument("EnhancedDE: a population of " + std::to_string(settings.population) +
                                " has no three other members");
  if (static_cast<int>(start.size()) != settings.population)
    throw std::invalid_argument("EnhancedDE: " + std::to_string(start.size()) + " start points for a population of " +
                                std::to_string(settings.population));
  size_t dimensions = start.front().size();
  if (dimensions == 0) throw std::invalid_argument("EnhancedDE: points of no dimension");
  check_points(start, dimensions, "start");
  check_points(evaluated, dimensions, "evaluated");

  // START
  DeOutcome outcome;
  for (const Point& point : start) outcome.population.push_back({point, predicted(predict, point), 0});
  for (size_t i = 0; i < start.size(); ++i)
    outcome.population[i].fitness =
        outcome.population[i].predicted + penalty(start[i], {}, outcome.population, i, evaluated, settings);

  // GENERATIONS
  for (int generation = 0; generation < settings.generations; ++generation)
    de_generation(predict, outcome.population, outcome.archive, evaluated, settings, random);
  return outcome;
}

std::vector<Point> verification_points(const std::vector<Member>& archive, const std::vector<Point>& evaluated,
                                       int count, double threshold) {
  if (count < 0) throw std::invalid_argument("verification of " + std::to_string(count) + " points");
  if (!(threshold >= 0) || !std::isfinite(threshold))
    throw std::invalid_argument("verification threshold below 0");

  std::vector<Member> ranked = archive;
  std::stable_sort(ranked.begin(), ranked.end(), [](const Member& a, const Member& b) { return a.fitness < b.fitness; });

  std::vector<Point> chosen;
  for (const Member& elite : ranked) {
    if (static_cast<int>(chosen.size()) == count) break;
    auto clear_of = [&](const Point& other) { return distance(elite.point, other) >= threshold; };
    if (std::all_of(evaluated.begin(), evaluated.end(), clear_of) && std::all_of(chosen.begin(), chosen.end(), clear_of))
      chosen.push_back(elite.point);
  }
  return chosen;
}

}  // namespace refin::search

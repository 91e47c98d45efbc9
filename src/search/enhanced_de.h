#pragma once

#include <functional>
#include <random>
#include <vector>

#include "search/space.h"

namespace refin::search {

struct DeSettings {
  int population = 100;        // s_pop
  int generations = 20;        // n_gen
  double mutation = 0.8;       // MF
  double crossover = 0.9;      // CR
  double threshold = 0.1;      // PT, in normalised distance
  double penalty = 1000;       // PF
  double elite_share = 0.2;    // chance of drawing b and c from the elite archive
};

struct Member {
  Point point;
  double predicted = 0;   // the surrogate's y
  double fitness = 0;     // predicted plus the distance penalty
};

struct DeOutcome {
  std::vector<Member> population;
  std::vector<Member> archive;   // the elite archive T, best fitness first
};

using Predictor = std::function<double(const Point&)>;

// EnhancedDE in the unit box: start holds the initial population (s_pop points), evaluated every point already
// evaluated, which the distance penalty keeps trials away from.
DeOutcome enhanced_de(const Predictor& predict, const std::vector<Point>& start, const std::vector<Point>& evaluated,
                      const DeSettings& settings, std::mt19937_64& random);

// One generation over the population, in place: each member's trial competes with it and then enters the archive.
// The members' fitness must already hold their penalty, as enhanced_de computes it for the start.
void de_generation(const Predictor& predict, std::vector<Member>& population, std::vector<Member>& archive,
                   const std::vector<Point>& evaluated, const DeSettings& settings, std::mt19937_64& random);

// The s_top best archive points that lie at least PT from every evaluated point and from each other
std::vector<Point> verification_points(const std::vector<Member>& archive, const std::vector<Point>& evaluated,
                                       int count, double threshold);

}  // namespace refin::search

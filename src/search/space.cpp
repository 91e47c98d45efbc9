#include "search/space.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace refin::search {

std::mt19937_64 phase_stream(std::uint64_t seed, int phase) {
  std::seed_seq sequence{static_cast<std::uint32_t>(seed), static_cast<std::uint32_t>(seed >> 32),
                         static_cast<std::uint32_t>(phase)};
  return std::mt19937_64(sequence);
}

double draw_unit(std::mt19937_64& random) { return static_cast<double>(random() >> 11) * 0x1.0p-53; }

int draw_index(int count, std::mt19937_64& random) {
  if (count < 1) throw std::invalid_argument("nothing to draw from");
  return static_cast<int>(random() % static_cast<std::uint64_t>(count));
}

double distance(const Point& a, const Point& b) {
  if (a.size() != b.size())
    throw std::invalid_argument("points of " + std::to_string(a.size()) + " and " + std::to_string(b.size()) +
                                " dimensions");
  double sum = 0;
  for (size_t k = 0; k < a.size(); ++k) sum += (a[k] - b[k]) * (a[k] - b[k]);
  return std::sqrt(sum);
}

std::vector<Point> latin_hypercube(int points, int dimensions, std::mt19937_64& random) {
  if (points < 1) throw std::invalid_argument("a Latin hypercube needs at least one point, not " + std::to_string(points));
  if (dimensions < 1)
    throw std::invalid_argument("a Latin hypercube needs at least one dimension, not " + std::to_string(dimensions));

  std::vector<Point> result(points, Point(dimensions));
  std::vector<int> strata(points);
  for (int axis = 0; axis < dimensions; ++axis) {
    // STRATA ORDER
    for (int k = 0; k < points; ++k) strata[k] = k;
    for (int k = points - 1; k > 0; --k) std::swap(strata[k], strata[draw_index(k + 1, random)]);

    // OFFSETS
    // s + u rounds up to s + 1 when u lies within half an ulp of 1, so the value is held below the stratum's top.
    for (int k = 0; k < points; ++k) {
      double top = std::nextafter((strata[k] + 1.0) / points, 0.0);
      result[k][axis] = std::min((strata[k] + draw_unit(random)) / points, top);
    }
  }
  return result;
}

}  // namespace refin::search

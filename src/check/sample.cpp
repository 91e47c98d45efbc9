#include "check/sample.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace refin::check {

namespace {

// FNV-1a, so that the per-cell seed is the same with every standard library.
uint64_t name_hash(const std::string& name) {
  uint64_t hash = 1469598103934665603ull;
  for (unsigned char c : name) hash = (hash ^ c) * 1099511628211ull;
  return hash;
}

size_t pick(size_t count, std::mt19937_64& engine) {
  if (count == 0) throw std::runtime_error("nothing to draw from");
  return static_cast<size_t>(engine() % count);
}

}  // namespace

bool too_close(double value, const Axis& axis) {
  const auto& index = axis.index;
  auto upper = std::upper_bound(index.begin(), index.end(), value);
  if (upper == index.begin() || upper == index.end()) return true;
  double width = *upper - *(upper - 1);
  for (const std::vector<double>* set : {&axis.index, &axis.probes})
    for (double coordinate : *set)
      if (std::fabs(value - coordinate) < kClearance * width) return true;
  return false;
}

double draw_off_grid(const Axis& axis, size_t interval, std::mt19937_64& engine) {
  if (interval + 1 >= axis.index.size()) throw std::runtime_error("no interval " + std::to_string(interval));
  double low = axis.index[interval], width = axis.index[interval + 1] - low;
  std::uniform_real_distribution<double> unit(0, 1);
  for (int attempt = 0; attempt < kDrawAttempts; ++attempt) {
    double share = kOffGridLow[engine() % 2] + kOffGridWidth * unit(engine);
    double value = low + share * width;
    if (!too_close(value, axis)) return value;
  }
  throw std::runtime_error("no off-grid coordinate clear of the index and probes in interval " +
                           std::to_string(interval) + " after " + std::to_string(kDrawAttempts) + " draws");
}

CellSample draw_cell_sample(const std::string& cell, const std::vector<size_t>& states_per_arc, const Axis& slews,
                            const Axis& loads, size_t leakage_states, uint64_t seed) {
  if (slews.index.size() < 2 || loads.index.size() < 2) throw std::runtime_error(cell + ": grid too small to sample");
  std::mt19937_64 engine(seed ^ name_hash(cell));

  // every arc edge of every state, then two of them without repeats
  std::vector<ArcChoice> candidates;
  for (size_t a = 0; a < states_per_arc.size(); ++a)
    for (size_t s = 0; s < states_per_arc[a]; ++s)
      for (bool rises : {true, false}) candidates.push_back({a, s, rises, {}});
  if (candidates.empty()) throw std::runtime_error(cell + " has no arc to sample");

  CellSample sample;
  for (int k = 0; k < 2 && !candidates.empty(); ++k) {
    size_t chosen = pick(candidates.size(), engine);
    ArcChoice choice = candidates[chosen];
    candidates.erase(candidates.begin() + static_cast<long>(chosen));

    for (int g = 0; g < 2; ++g)
      choice.points.push_back({slews.index[pick(slews.index.size(), engine)],
                               loads.index[pick(loads.index.size(), engine)], true});
    size_t slew_interval = pick(slews.index.size() - 1, engine), load_interval = pick(loads.index.size() - 1, engine);
    choice.points.push_back({draw_off_grid(slews, slew_interval, engine), draw_off_grid(loads, load_interval, engine),
                             false});
    choice.points.push_back({draw_off_grid(slews, slews.index.size() - 2, engine),
                             draw_off_grid(loads, loads.index.size() - 2, engine), false});
    sample.arcs.push_back(choice);
  }
  sample.leakage_state = pick(leakage_states, engine);
  return sample;
}

}  // namespace refin::check

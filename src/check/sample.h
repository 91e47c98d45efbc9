#pragma once

#include <cstdint>
#include <random>
#include <string>
#include <vector>

namespace refin::check {

// An off-grid coordinate lies at 0.2 to 0.4 or 0.6 to 0.8 of its interval.
constexpr double kOffGridLow[2] = {0.2, 0.6};
constexpr double kOffGridWidth = 0.2;
// A drawn coordinate this close to an index or probe coordinate, as a share of its interval, is refused.
constexpr double kClearance = 0.01;
constexpr int kDrawAttempts = 100;

struct Axis {
  std::vector<double> index;   // the written grid
  std::vector<double> probes;  // coordinates refin probed while refining it
};

// True when the value lies within kClearance of its interval's width from an index or probe coordinate.
bool too_close(double value, const Axis& axis);

// A coordinate inside interval k of the axis, drawn clear of every index and probe coordinate.
double draw_off_grid(const Axis& axis, size_t interval, std::mt19937_64& engine);

struct Point {
  double slew = 0, load = 0;
  bool on_grid = false;
};

struct ArcChoice {
  size_t arc = 0, state = 0;   // into the cell's plan
  bool input_rises = true;
  std::vector<Point> points;   // two on the grid, one off it in both axes, one in the last interval of both
};

struct CellSample {
  std::vector<ArcChoice> arcs;
  size_t leakage_state = 0;
};

// The fixed sample of one cell: two arc edges (fewer when the cell has fewer), each at two grid
// points, one point off the grid in both axes and one in the last interval of both axes, and one
// leakage state. The draw depends only on the seed, the cell name and the counts and grids given.
CellSample draw_cell_sample(const std::string& cell, const std::vector<size_t>& states_per_arc, const Axis& slews,
                            const Axis& loads, size_t leakage_states, uint64_t seed);

}  // namespace refin::check

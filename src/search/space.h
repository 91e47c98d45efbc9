#pragma once

#include <cstdint>
#include <random>
#include <vector>

namespace refin::search {

// A point of the search space, every axis normalised to 0 to 1
using Point = std::vector<double>;

// Each phase draws from a stream of its own, so that a phase gives the same draws whether or not the phases
// before it ran in this process.
std::mt19937_64 phase_stream(std::uint64_t seed, int phase);

// The draws that every search step takes from a stream, written out so that they are the same with every standard
// library: a number in [0, 1) from the top 53 bits of one output, and an index below count from one output modulo count
double draw_unit(std::mt19937_64& random);
int draw_index(int count, std::mt19937_64& random);

// Euclidean distance of two points of equal size
double distance(const Point& a, const Point& b);

// N points in the unit box of the given dimension, exactly one in each of the N strata of every axis
std::vector<Point> latin_hypercube(int points, int dimensions, std::mt19937_64& random);

}  // namespace refin::search

#pragma once

#include <map>
#include <string>
#include <vector>

namespace refin::weigh {

// FIGURES

struct InstanceFigures {
  std::string name;          // instance name in the mapped netlist
  std::string cell;          // cell type
  double worst_path_ps = 0;  // worst delay of any timed path through it
  double arc_delay_ps = 0;   // mean of its arc delays as timed
  double power_w = 0;        // total power
};

struct CellContribution {
  std::string cell;
  int instances = 0;
  double w_delay = 0, w_power = 0, norm_delay = 0, norm_power = 0;
};

struct Objective {
  std::vector<CellContribution> cells;   // sorted by cell name
  std::vector<double> instance_weights;  // w_g scaled by exp(-lambda D_max), in the order of the input
  double delay = 0, power = 0, y = 0;
};

struct Weights { double delay = 0.5, power = 0.5; };

struct CellWeights { double delay = 0, power = 0; };  // w_c of one cell type

// INPUTS

// Each throws std::runtime_error with a one-line reason on text that is not exactly one finite number
// (or, for weights, "D,P") at or above zero.
double parse_lambda(const std::string& text);
Weights parse_weights(const std::string& text);

// OBJECTIVE

// lambda is per ns. The reference is matched to the corner by instance name, in any order. Throws
// std::runtime_error naming the instance or cell when the two netlists differ, when a figure is negative or
// not finite, when the corner's total power is zero, or when a cell's reference mean is zero.
Objective weigh(const std::vector<InstanceFigures>& corner, const std::vector<InstanceFigures>& reference,
                double lambda, const Weights& weights);

// The same objective with the cell weights of an earlier weigh instead of the corner's own; instance_weights
// are that weigh's w_g, in the reference's order. Also throws when the netlist's cell types and the weighted
// ones differ, or a weight is negative or not finite.
Objective weigh_fixed(const std::vector<InstanceFigures>& corner, const std::vector<InstanceFigures>& reference,
                      const std::map<std::string, CellWeights>& cell_weights,
                      const std::vector<double>& instance_weights, const Weights& weights);

}  // namespace refin::weigh

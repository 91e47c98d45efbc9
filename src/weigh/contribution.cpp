#include "weigh/contribution.h"

#include <charconv>
#include <cmath>
#include <cstddef>
#include <map>
#include <stdexcept>
#include <system_error>

namespace refin::weigh {

namespace {

// TEXT

// Control characters are written as \xNN, so that every reason stays on one line.
std::string printable(const std::string& text) {
  static const char* digits = "0123456789abcdef";
  std::string result;
  for (unsigned char character : text) {
    if (character >= 0x20 && character != 0x7f) {
      result += static_cast<char>(character);
      continue;
    }
    result += "\\x";
    result += digits[character >> 4];
    result += digits[character & 0xf];
  }
  return result;
}

std::string number_text(double value) {
  char buffer[64];
  auto written = std::to_chars(buffer, buffer + sizeof buffer, value);
  return std::string(buffer, written.ptr);
}

std::string describe(const InstanceFigures& instance) {
  return "instance " + printable(instance.name) + " (" + printable(instance.cell) + ")";
}

// NUMBERS

double read_number(const std::string& what, const std::string& text) {
  if (text.empty()) throw std::runtime_error(what + " is empty");
  double value = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, value);
  const std::string quoted = what + " \"" + printable(text) + "\"";
  if (error != std::errc() || stop != end) throw std::runtime_error(quoted + " is not a number");
  if (!std::isfinite(value)) throw std::runtime_error(quoted + " is not finite");
  if (value < 0) throw std::runtime_error(quoted + " is below zero");
  return value;
}

void check_lambda(double lambda) {
  if (!std::isfinite(lambda) || lambda < 0)
    throw std::runtime_error("lambda " + number_text(lambda) + " is not a finite number at or above zero");
}

void check_weights(const Weights& weights) {
  for (double weight : {weights.delay, weights.power})
    if (!std::isfinite(weight) || weight < 0)
      throw std::runtime_error("weight " + number_text(weight) + " is not a finite number at or above zero");
  if (weights.delay == 0 && weights.power == 0) throw std::runtime_error("the delay and power weights are both zero");
}

// NETLISTS

void check_figure(const InstanceFigures& instance, const std::string& side, const char* figure, double value,
                  const char* unit) {
  const std::string where = describe(instance) + " has a " + figure + " of " + number_text(value) + " " + unit +
                            " in the " + side;
  if (!std::isfinite(value)) throw std::runtime_error(where + ", which is not finite");
  if (value < 0) throw std::runtime_error(where + ", which is below zero");
}

std::map<std::string, std::size_t> index_by_name(const std::vector<InstanceFigures>& netlist,
                                                 const std::string& side) {
  std::map<std::string, std::size_t> index;
  for (std::size_t i = 0; i < netlist.size(); ++i) {
    const InstanceFigures& instance = netlist[i];
    if (instance.name.empty())
      throw std::runtime_error("instance " + std::to_string(i + 1) + " of the " + side + " has no name");
    if (instance.cell.empty())
      throw std::runtime_error("instance " + printable(instance.name) + " has no cell type in the " + side);
    check_figure(instance, side, "worst path delay", instance.worst_path_ps, "ps");
    check_figure(instance, side, "mean arc delay", instance.arc_delay_ps, "ps");
    check_figure(instance, side, "power", instance.power_w, "W");
    if (!index.emplace(instance.name, i).second)
      throw std::runtime_error("instance " + printable(instance.name) + " appears twice in the " + side);
  }
  return index;
}

// Position in the reference of each corner instance, in corner order.
std::vector<std::size_t> match_reference(const std::vector<InstanceFigures>& corner,
                                         const std::vector<InstanceFigures>& reference) {
  const std::map<std::string, std::size_t> corner_index = index_by_name(corner, "corner");
  const std::map<std::string, std::size_t> reference_index = index_by_name(reference, "reference");

  std::vector<std::size_t> match;
  for (const InstanceFigures& instance : corner) {
    auto found = reference_index.find(instance.name);
    if (found == reference_index.end()) throw std::runtime_error(describe(instance) + " is missing from the reference");
    const InstanceFigures& counterpart = reference[found->second];
    if (counterpart.cell != instance.cell)
      throw std::runtime_error("instance " + printable(instance.name) + " is " + printable(instance.cell) +
                               " in the corner and " + printable(counterpart.cell) + " in the reference");
    match.push_back(found->second);
  }

  for (const InstanceFigures& instance : reference)
    if (!corner_index.count(instance.name))
      throw std::runtime_error("reference " + describe(instance) + " is not in the corner");
  return match;
}

struct CellSums {
  int instances = 0;
  double power = 0;
  double arc_delay = 0;
  double reference_power = 0;
  double reference_arc_delay = 0;
};

// Cell sums, norms and the weighted sums of Delay(C) and Power(C)
void score(const std::vector<InstanceFigures>& corner, const std::vector<InstanceFigures>& reference,
           const std::vector<std::size_t>& match, const std::map<std::string, CellWeights>& cell_weights,
           Objective& objective) {
  std::map<std::string, CellSums> sums;
  for (std::size_t i = 0; i < corner.size(); ++i) {
    const InstanceFigures& instance = corner[i];
    const InstanceFigures& counterpart = reference[match[i]];
    CellSums& cell = sums[instance.cell];
    cell.instances += 1;
    cell.power += instance.power_w;
    cell.arc_delay += instance.arc_delay_ps;
    cell.reference_power += counterpart.power_w;
    cell.reference_arc_delay += counterpart.arc_delay_ps;
  }

  for (const auto& [name, cell] : sums) {
    const double count = cell.instances;
    const double reference_delay = cell.reference_arc_delay / count;
    const double reference_power = cell.reference_power / count;
    if (reference_delay == 0)
      throw std::runtime_error("cell " + printable(name) +
                               " has a mean arc delay of 0 ps in the reference, which leaves no delay ratio");
    if (reference_power == 0)
      throw std::runtime_error("cell " + printable(name) +
                               " has a mean power of 0 W in the reference, which leaves no power ratio");

    const CellWeights& weight = cell_weights.at(name);
    CellContribution contribution;
    contribution.cell = name;
    contribution.instances = cell.instances;
    contribution.w_delay = weight.delay;
    contribution.w_power = weight.power;
    contribution.norm_delay = (cell.arc_delay / count) / reference_delay;
    contribution.norm_power = (cell.power / count) / reference_power;
    objective.delay += contribution.w_delay * contribution.norm_delay;
    objective.power += contribution.w_power * contribution.norm_power;
    objective.cells.push_back(contribution);
  }
}

}  // namespace

// INPUTS

double parse_lambda(const std::string& text) { return read_number("lambda", text); }

Weights parse_weights(const std::string& text) {
  const std::size_t comma = text.find(',');
  if (comma == std::string::npos || text.find(',', comma + 1) != std::string::npos)
    throw std::runtime_error("weights \"" + printable(text) + "\" are not two numbers D,P");
  Weights weights;
  weights.delay = read_number("delay weight", text.substr(0, comma));
  weights.power = read_number("power weight", text.substr(comma + 1));
  check_weights(weights);
  return weights;
}

// OBJECTIVE

Objective weigh(const std::vector<InstanceFigures>& corner, const std::vector<InstanceFigures>& reference,
                double lambda, const Weights& weights) {
  check_lambda(lambda);
  check_weights(weights);
  if (corner.empty()) throw std::runtime_error("the corner's netlist holds no instances");
  const std::vector<std::size_t> match = match_reference(corner, reference);

  // Instance weights
  // Every exponent is taken relative to the worst path, so that it is never above zero and exp cannot
  // overflow at a large lambda. The shares are unchanged by the common factor.
  double worst_ps = corner.front().worst_path_ps;
  for (const InstanceFigures& instance : corner) worst_ps = std::fmax(worst_ps, instance.worst_path_ps);

  Objective objective;
  double weight_total = 0;
  double power_total = 0;
  for (const InstanceFigures& instance : corner) {
    const double weight = std::exp(lambda * ((instance.worst_path_ps - worst_ps) / 1000));
    objective.instance_weights.push_back(weight);
    weight_total += weight;
    power_total += instance.power_w;
  }
  if (power_total == 0) throw std::runtime_error("the corner's total power is 0 W, which leaves no power shares");

  // Shares
  std::map<std::string, CellWeights> cell_weights;
  for (std::size_t i = 0; i < corner.size(); ++i) {
    CellWeights& cell = cell_weights[corner[i].cell];
    cell.delay += objective.instance_weights[i];
    cell.power += corner[i].power_w;
  }
  for (auto& [name, cell] : cell_weights) {
    cell.delay /= weight_total;
    cell.power /= power_total;
  }
  score(corner, reference, match, cell_weights, objective);
  objective.y = weights.delay * objective.delay + weights.power * objective.power;
  return objective;
}

Objective weigh_fixed(const std::vector<InstanceFigures>& corner, const std::vector<InstanceFigures>& reference,
                      const std::map<std::string, CellWeights>& cell_weights,
                      const std::vector<double>& instance_weights, const Weights& weights) {
  check_weights(weights);
  if (corner.empty()) throw std::runtime_error("the corner's netlist holds no instances");
  const std::vector<std::size_t> match = match_reference(corner, reference);
  if (instance_weights.size() != reference.size())
    throw std::runtime_error("the fixed weights hold " + std::to_string(instance_weights.size()) +
                             " instance weights for " + std::to_string(reference.size()) + " instances");

  std::map<std::string, int> types;
  for (const InstanceFigures& instance : corner) types[instance.cell] += 1;
  for (const auto& [name, weight] : cell_weights) {
    if (!types.count(name)) throw std::runtime_error("cell " + printable(name) + " has a fixed weight but no instance");
    for (double value : {weight.delay, weight.power})
      if (!std::isfinite(value) || value < 0)
        throw std::runtime_error("cell " + printable(name) + " has a fixed weight of " + number_text(value) +
                                 ", which is not a finite number at or above zero");
  }
  for (const auto& [name, count] : types)
    if (!cell_weights.count(name)) throw std::runtime_error("cell " + printable(name) + " has no fixed weight");

  Objective objective;
  for (std::size_t i = 0; i < corner.size(); ++i) objective.instance_weights.push_back(instance_weights[match[i]]);
  score(corner, reference, match, cell_weights, objective);
  objective.y = weights.delay * objective.delay + weights.power * objective.power;
  return objective;
}

}  // namespace refin::weigh

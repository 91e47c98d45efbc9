#include "cell/plan.h"

#include <algorithm>

namespace refin::cell {

namespace {

std::vector<State> all_states(const std::vector<std::string>& pins) {
  std::vector<State> states;
  size_t count = size_t{1} << pins.size();
  for (size_t code = 0; code < count; ++code) {
    State state;
    for (size_t k = 0; k < pins.size(); ++k) state[pins[k]] = (code >> (pins.size() - 1 - k)) & 1;
    states.push_back(state);
  }
  return states;
}

}  // namespace

std::string Arc::sense() const {
  bool any_positive = false, any_negative = false;
  for (const ArcState& state : states) (state.positive ? any_positive : any_negative) = true;
  if (any_positive && any_negative) return "non_unate";
  return any_positive ? "positive_unate" : "negative_unate";
}

Plan plan_cell(const std::vector<std::string>& inputs, const std::map<std::string, Function>& outputs) {
  if (inputs.size() > 16) throw FunctionError("too many inputs to plan");
  Plan plan;
  plan.inputs = inputs;
  for (const auto& [output, function] : outputs) {
    plan.outputs.push_back(output);
    for (const std::string& variable : function.variables())
      if (std::find(inputs.begin(), inputs.end(), variable) == inputs.end())
        throw FunctionError("function of " + output + " names " + variable + ", which is not an input");
  }

  for (const std::string& input : inputs) {
    std::vector<std::string> side_pins;
    for (const std::string& other : inputs)
      if (other != input) side_pins.push_back(other);
    std::vector<State> sides = all_states(side_pins);

    for (const auto& [output, function] : outputs) {
      Arc arc{input, output, {}};
      for (const State& side : sides) {
        State low = side, high = side;
        low[input] = false;
        high[input] = true;
        bool at_low = function.evaluate(low), at_high = function.evaluate(high);
        if (at_low != at_high) arc.states.push_back({side, at_high});
      }
      if (!arc.states.empty()) plan.arcs.push_back(arc);
    }

    for (const State& side : sides) {
      State low = side, high = side;
      low[input] = false;
      high[input] = true;
      bool still = true;
      for (const auto& [output, function] : outputs)
        if (function.evaluate(low) != function.evaluate(high)) still = false;
      if (still) plan.hidden.push_back({input, side});
    }
  }

  plan.leakage = all_states(inputs);
  return plan;
}

const Arc* first_arc(const Plan& plan, const std::string& input) {
  for (const Arc& arc : plan.arcs)
    if (arc.input == input && !arc.states.empty()) return &arc;
  return nullptr;
}

}  // namespace refin::cell

#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/function.h"

namespace refin::cell {

using State = std::map<std::string, bool>;  // side inputs held at a level

struct ArcState {
  State side;
  bool positive = false;  // output follows the input's direction
};

struct Arc {
  std::string input;
  std::string output;
  std::vector<ArcState> states;
  // positive_unate, negative_unate, or non_unate when the states disagree
  std::string sense() const;
};

struct HiddenState {
  std::string input;
  State side;
};

struct Plan {
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<Arc> arcs;
  std::vector<HiddenState> hidden;   // an input toggles and every output stays
  std::vector<State> leakage;        // every input vector
};

// Plans arcs, hidden-power states and leakage states from the output functions.
Plan plan_cell(const std::vector<std::string>& inputs, const std::map<std::string, Function>& outputs);

// The first arc from an input, null when the input moves no output. refin corner measures the input's capacitance
// in its first state, and a path deck holds fanout copies there.
const Arc* first_arc(const Plan& plan, const std::string& input);

}  // namespace refin::cell

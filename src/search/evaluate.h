#pragma once

#include <string>

namespace refin::search {

struct EvaluateOptions {
  std::string reference;          // a corner whose weigh/fixed.json fixes the netlist, set-up and weights
  std::string set;                // technology parameters, as refin corner takes them
  std::string output;             // the corner folder to build
  std::string weights = "0.5,0.5";
  std::string templates;
  int jobs = 0;                   // 0: one a core
  int refine_rounds = 2;
};

// Builds the corner on the cells of the reference's mapped netlist, weighs it with the reference's fixed
// weights and writes <output>/evaluation.json. Returns 0, 2 when a cell failed or was left out (no y), or 3
// when the weigh could not run after the corner was built.
int run_evaluate(const EvaluateOptions& options);

// The result file in the corner folder
inline constexpr const char* kEvaluationFile = "evaluation.json";

}  // namespace refin::search

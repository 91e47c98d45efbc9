#pragma once

#include <string>
#include <vector>

namespace refin::check {

struct ArcOptions {
  std::string cell;                 // kit cell name without its flavour suffix, INVx8
  std::string pin;                  // the input that switches
  std::string edge;                 // rise or fall, of that input
  std::vector<std::string> state;   // every other input as NAME=0 or NAME=1, one an entry or comma separated
  std::string slew;                 // ps, as given
  std::string load;                 // fF, as given
  std::string output;               // empty: the cell's only output
  std::string flavour = "L";
  std::string process = "tt";
  std::string set;                  // technology parameters, as for refin corner
  bool ngspice = false;             // run the point in ngspice too, over refin's own window
  std::string ngspice_step;         // ps, as given: the step ceiling of that run
  bool ngspice_step_given = false;  // otherwise that run takes the check's own ceiling
  bool startup = false;             // time ngspice on that run's deck with the transient taken out
  bool reference = false;           // run it in ngspice with a 0.1 ps step ceiling over the check's window
  std::string templates;            // the ngspice deck templates
};

// The step ceiling of the reference run, ps
constexpr double kReferenceStepPs = 0.1;

// Measures one arc point and prints one "name value unit" line a figure. Throws with a one-line reason when an
// input is refused or a run fails.
void run_arc(const ArcOptions& options);

}  // namespace refin::check

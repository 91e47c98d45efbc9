#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cell/plan.h"
#include "measure/waveform.h"
#include "osdi/device.h"
#include "solver/circuit.h"
#include "spice/netlist.h"

namespace refin::measure {

// Measurement conditions read from the library header.
struct Conditions {
  double vdd = 0.7;
  double temperature = 25;           // Celsius
  double input_threshold_rise = 0.5, input_threshold_fall = 0.5;
  double output_threshold_rise = 0.5, output_threshold_fall = 0.5;
  double slew_lower_rise = 0.1, slew_upper_rise = 0.9;
  double slew_lower_fall = 0.1, slew_upper_fall = 0.9;
  double slew_derate = 1;
  DriverWaveform rise, fall;
  solver::Tolerances tolerances;
  solver::Limits limits;
};

struct ArcResult {
  double delay = 0;        // ps
  double transition = 0;   // ps
  long steps = 0;
  long newton_iterations = 0;
};

// One cell of a corner netlist wired for measurement: VDD and VSS as sources,
// a source on every input and a load capacitor on every output.
class Bench {
 public:
  Bench(const spice::Library& corner_netlist, const std::string& cell, const std::vector<std::string>& inputs,
        const std::vector<std::string>& outputs, std::shared_ptr<const osdi::Module> module,
        const Conditions& conditions);

  double output_voltage(const std::string& output, const cell::State& inputs);
  double leakage_power(const cell::State& inputs);  // W, from the VDD supply

  ArcResult arc(const std::string& input, const std::string& output, bool input_rises, const cell::State& side,
                double slew_ps, double load_ff);

  // Charge (C) delivered into the input over its edge, with the output loaded.
  double pin_charge(const std::string& input, const std::string& output, bool input_rises,
                    const cell::State& side, bool output_rises, double slew_ps, double load_ff);

  const solver::Statistics& statistics() const { return circuit_->statistics(); }

 private:
  int pin_node(const std::string& pin) const;
  void hold_inputs(const cell::State& inputs);
  struct Edge {
    solver::Pwl source;
    double end = 0;        // s
    double crossing = 0;   // s, input at its threshold
  };
  Edge input_edge(bool rises, double slew_ps) const;
  solver::Trace run_edge(const std::string& input, const std::string& output, bool input_rises,
                         const cell::State& side, double slew_ps, double load_ff, bool output_rises,
                         double settle_share, Edge& edge);

  Conditions conditions_;
  std::unique_ptr<solver::Circuit> circuit_;
  std::map<std::string, int> pin_nodes_;       // lower-case pin name
  std::map<std::string, int> input_sources_;   // lower-case pin name
  std::map<std::string, int> output_loads_;    // lower-case pin name
  int vdd_source_ = -1, vss_source_ = -1;
};

// Model objects for every card of a corner netlist, set up once.
std::map<std::string, std::shared_ptr<osdi::Model>> build_models(const spice::Library& corner_netlist,
                                                                 std::shared_ptr<const osdi::Module> module);

}  // namespace refin::measure

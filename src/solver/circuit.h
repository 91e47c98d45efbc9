#pragma once

#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <unordered_map>
#include <vector>

#include "osdi/device.h"

namespace refin::solver {

struct SolverError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Tolerances {
  double reltol = 1e-3;
  double vntol = 1e-6;     // V
  double abstol = 1e-12;   // A
  double trtol = 7;        // truncation error allowance over the Newton tolerance
  double lte_abstol = 1e-9;  // A, floor of the truncation error test on a node's charge current
};

// Every limit is a count.
struct Limits {
  int newton_iterations = 100;  // a DC attempt or a time step
  int steps = 200000;           // accepted steps of one transient
  int halvings = 10;            // rejected steps in a row
};

// Piecewise-linear value, constant before the first and after the last point.
struct Pwl {
  std::vector<double> times;
  std::vector<double> values;
  double at(double time) const;
  static Pwl constant(double value) { return Pwl{{0.0}, {value}}; }
};

struct Statistics {
  long newton_solves = 0;
  long newton_failures = 0;
  long newton_iterations = 0;
  long steps = 0;
  long rejected = 0;
  long factorisations = 0;
  long evaluations = 0;
  long bypassed = 0;                 // device evaluations left out, their terminals unmoved
  int longest_rejection_run = 0;
  long gmin_rungs = 0;    // gmin stepping rungs run, a failed one included
  long source_steps = 0;  // source stepping steps accepted
};

// The method a DC search starts with. A later one skips those before it, as ngspice's
// options noopiter and gminsteps=0 do.
enum class DcMethod { newton, gmin_stepping, source_stepping };

struct TransientOptions {
  double stop_time = 0;          // s
  double max_step = 0;           // s; 0 leaves it to the error control
  double max_probe_change = 0;   // V; a probe node moves no more than this a step, at its last slope; 0: no cap
  double first_step = 1e-15;     // s
  std::vector<int> probe_nodes;  // node voltages to record
  std::vector<int> probe_sources;  // source branch currents to record
  // Called after each accepted step; returning true ends the run there.
  std::function<bool(double time, const std::vector<double>& solution)> stop_when;
};

struct Trace {
  std::vector<double> time;
  std::vector<std::vector<double>> voltages;  // one vector a probe node
  std::vector<std::vector<double>> currents;  // one vector a probe source, current into its + node
};

class Circuit {
 public:
  Circuit(Tolerances tolerances = {}, Limits limits = {});
  ~Circuit();
  Circuit(const Circuit&) = delete;
  Circuit& operator=(const Circuit&) = delete;

  // BUILDING
  int node(const std::string& name);   // "0" and "gnd" are ground, index 0
  int find_node(const std::string& name) const;  // -1 when absent
  void add_resistor(const std::string& name, int a, int b, double ohms);
  int add_capacitor(const std::string& name, int a, int b, double farads);
  void set_capacitance(int capacitor, double farads);
  int add_source(const std::string& name, int plus, int minus, Pwl value);
  void set_source(int source, Pwl value);
  void add_device(const std::string& name, std::shared_ptr<osdi::Model> model, const std::vector<int>& terminals,
                  const std::map<std::string, double>& parameters);
  void finalize(double temperature_kelvin);

  // ANALYSES
  // DC operating point with sources at their value at the given time: Newton from the
  // guess (or zero), then gmin stepping, then source stepping, starting at `first`.
  std::vector<double> operating_point(double time = 0, const std::vector<double>* guess = nullptr,
                                      DcMethod first = DcMethod::newton);
  Trace transient(const TransientOptions& options, const std::vector<double>* initial = nullptr);

  int unknown_count() const { return unknowns_; }
  int node_count() const { return nodes_; }
  int source_branch(int source) const;  // solution index of a source's current
  const Statistics& statistics() const { return statistics_; }
  const Limits& limits() const { return limits_; }

 private:
  struct Resistor { int a, b; double conductance; };
  struct Capacitor { int a, b; double capacitance; };
  struct Source { std::string name; int plus, minus; Pwl value; };
  struct Device {
    std::string name;
    std::unique_ptr<osdi::Instance> instance;
    std::vector<int> terminals;
    std::vector<uint32_t> mapped;          // distinct solution indices it touches
    std::vector<double> voltages;          // at each, when the device was last evaluated
    bool evaluated = false;
    bool transient = false;                // the analysis of that evaluation
  };
  struct Integration {
    double alpha = 0;                      // dQ/dt = alpha Q + history
    std::vector<double> history;
    bool transient = false;
  };

  bool newton(std::vector<double>& x, double time, const Integration& integration, double gmin,
              double source_scale, bool limit_steps, std::vector<double>* charge_out = nullptr);
  void assemble(const std::vector<double>& x, double time, const Integration& integration, double gmin,
                double source_scale, std::vector<double>& residual, std::vector<double>& charge);
  void factor_and_solve(std::vector<double>& rhs);
  std::vector<double> charges(const std::vector<double>& x, double time);
  int pattern_position(int row, int column) const;

  Tolerances tolerances_;
  Limits limits_;
  Statistics statistics_;
  std::unordered_map<std::string, int> node_index_;
  int nodes_ = 0;
  int unknowns_ = 0;
  bool finalized_ = false;
  std::vector<Resistor> resistors_;
  std::vector<Capacitor> capacitors_;
  std::vector<Source> sources_;
  std::vector<Device> devices_;

  // SPARSE MATRIX
  struct Klu;
  std::unique_ptr<Klu> klu_;
  std::vector<int> column_starts_, row_indices_;
  std::vector<double> matrix_;
  std::vector<int> diagonal_;
  std::vector<int> resistor_slots_, capacitor_slots_, source_slots_;
  double trash_ = 0;
};

}  // namespace refin::solver

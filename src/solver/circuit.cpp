#include "solver/circuit.h"

#include <klu.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <numeric>

namespace refin::solver {

struct Circuit::Klu {
  klu_common common;
  klu_symbolic* symbolic = nullptr;
  klu_numeric* numeric = nullptr;
  ~Klu() {
    if (numeric) klu_free_numeric(&numeric, &common);
    if (symbolic) klu_free_symbolic(&symbolic, &common);
  }
};

// PWL
double Pwl::at(double time) const {
  if (times.empty()) return 0;
  if (time <= times.front()) return values.front();
  if (time >= times.back()) return values.back();
  auto upper = std::upper_bound(times.begin(), times.end(), time);
  size_t k = static_cast<size_t>(upper - times.begin());
  double t0 = times[k - 1], t1 = times[k];
  if (t1 <= t0) return values[k];
  return values[k - 1] + (values[k] - values[k - 1]) * (time - t0) / (t1 - t0);
}

// BUILDING
Circuit::Circuit(Tolerances tolerances, Limits limits)
    : tolerances_(tolerances), limits_(limits), klu_(std::make_unique<Klu>()) {
  klu_defaults(&klu_->common);
}

Circuit::~Circuit() = default;

int Circuit::node(const std::string& name) {
  if (name == "0" || name == "gnd") return 0;
  if (finalized_) throw SolverError("node " + name + " added after the circuit was finalised");
  auto found = node_index_.find(name);
  if (found != node_index_.end()) return found->second;
  node_index_.emplace(name, ++nodes_);
  return nodes_;
}

int Circuit::find_node(const std::string& name) const {
  if (name == "0" || name == "gnd") return 0;
  auto found = node_index_.find(name);
  return found == node_index_.end() ? -1 : found->second;
}

void Circuit::add_resistor(const std::string& name, int a, int b, double ohms) {
  if (!(ohms > 0) || !std::isfinite(ohms)) throw SolverError("resistor " + name + " has value " + std::to_string(ohms));
  resistors_.push_back({a, b, 1.0 / ohms});
}

int Circuit::add_capacitor(const std::string& name, int a, int b, double farads) {
  if (!(farads >= 0) || !std::isfinite(farads))
    throw SolverError("capacitor " + name + " has value " + std::to_string(farads));
  capacitors_.push_back({a, b, farads});
  return static_cast<int>(capacitors_.size()) - 1;
}

void Circuit::set_capacitance(int capacitor, double farads) {
  if (!(farads >= 0) || !std::isfinite(farads)) throw SolverError("capacitance " + std::to_string(farads));
  capacitors_.at(capacitor).capacitance = farads;
}

int Circuit::add_source(const std::string& name, int plus, int minus, Pwl value) {
  if (value.times.size() != value.values.size() || value.times.empty())
    throw SolverError("source " + name + " has no value");
  if (!std::is_sorted(value.times.begin(), value.times.end()))
    throw SolverError("source " + name + " has times out of order");
  sources_.push_back({name, plus, minus, std::move(value)});
  return static_cast<int>(sources_.size()) - 1;
}

void Circuit::set_source(int source, Pwl value) {
  if (value.times.size() != value.values.size() || value.times.empty() ||
      !std::is_sorted(value.times.begin(), value.times.end()))
    throw SolverError("source " + sources_.at(source).name + " given a bad waveform");
  sources_.at(source).value = std::move(value);
}

void Circuit::add_device(const std::string& name, std::shared_ptr<osdi::Model> model,
                         const std::vector<int>& terminals, const std::map<std::string, double>& parameters) {
  Device device;
  device.name = name;
  device.instance = std::make_unique<osdi::Instance>(std::move(model), name);
  for (const auto& [parameter, value] : parameters) device.instance->set(parameter, value);
  device.terminals = terminals;
  devices_.push_back(std::move(device));
}

int Circuit::source_branch(int source) const { return nodes_ + 1 + source; }

void Circuit::finalize(double temperature_kelvin) {
  if (finalized_) throw SolverError("circuit finalised twice");

  // DEVICE SETUP AND NODE COLLAPSING
  int next_internal = nodes_;
  std::vector<std::pair<osdi::Instance*, int>> internal_owner;
  for (Device& device : devices_) {
    const osdi::Descriptor& d = device.instance->module().descriptor();
    if (device.terminals.size() > d.terminal_count)
      throw SolverError("device " + device.name + " has " + std::to_string(device.terminals.size()) +
                        " terminals, its model takes " + std::to_string(d.terminal_count));
    device.instance->setup(temperature_kelvin, static_cast<uint32_t>(device.terminals.size()));

    uint32_t count = d.node_count;
    uint32_t ground = count;
    std::vector<uint32_t> parent(count + 1);
    std::iota(parent.begin(), parent.end(), 0u);
    std::function<uint32_t(uint32_t)> root = [&](uint32_t k) {
      while (parent[k] != k) k = parent[k] = parent[parent[k]];
      return k;
    };
    for (const osdi::NodePair& pair : device.instance->collapsed_pairs()) {
      uint32_t a = root(pair.node_1);
      uint32_t b = root(pair.node_2 == osdi::kNoNode ? ground : pair.node_2);
      if (a != b) parent[std::max(a, b)] = std::min(a, b);
    }

    // a class takes ground, else its connected terminal, else a new internal node
    std::vector<int> class_index(count + 1, -1);
    class_index[root(ground)] = 0;
    for (uint32_t k = 0; k < device.terminals.size(); ++k) {
      uint32_t r = root(k);
      if (class_index[r] == -1) {
        class_index[r] = device.terminals[k];
      } else if (class_index[r] != device.terminals[k]) {
        throw SolverError("device " + device.name + " collapses two terminals on different nodes");
      }
    }
    uint32_t* mapping = device.instance->node_mapping();
    for (uint32_t k = 0; k < count; ++k) {
      uint32_t r = root(k);
      if (class_index[r] == -1) class_index[r] = ++next_internal;
      mapping[k] = static_cast<uint32_t>(class_index[r]);
    }
  }
  nodes_ = next_internal;
  unknowns_ = nodes_ + static_cast<int>(sources_.size());
  if (unknowns_ == 0) throw SolverError("empty circuit");

  // SPARSITY PATTERN
  std::map<std::pair<int, int>, int> entries;
  auto want = [&](int row, int column) {
    if (row > 0 && column > 0) entries.emplace(std::make_pair(column, row), 0);
  };
  for (int i = 1; i <= unknowns_; ++i) want(i, i);
  for (const Resistor& r : resistors_) want(r.a, r.a), want(r.a, r.b), want(r.b, r.a), want(r.b, r.b);
  for (const Capacitor& c : capacitors_) want(c.a, c.a), want(c.a, c.b), want(c.b, c.a), want(c.b, c.b);
  for (size_t s = 0; s < sources_.size(); ++s) {
    int branch = source_branch(static_cast<int>(s));
    want(sources_[s].plus, branch), want(sources_[s].minus, branch);
    want(branch, sources_[s].plus), want(branch, sources_[s].minus);
  }
  for (Device& device : devices_) {
    const osdi::Descriptor& d = device.instance->module().descriptor();
    uint32_t* mapping = device.instance->node_mapping();
    for (uint32_t e = 0; e < d.jacobian_entry_count; ++e)
      want(static_cast<int>(mapping[d.jacobian_entries[e].nodes.node_1]),
           static_cast<int>(mapping[d.jacobian_entries[e].nodes.node_2]));
  }

  column_starts_.assign(unknowns_ + 1, 0);
  row_indices_.clear();
  int position = 0;
  for (auto& [key, slot] : entries) {
    slot = position++;
    row_indices_.push_back(key.second - 1);
    column_starts_[key.first]++;
  }
  for (int c = 0; c < unknowns_; ++c) column_starts_[c + 1] += column_starts_[c];
  matrix_.assign(entries.size(), 0.0);

  auto slot = [&](int row, int column) {
    if (row <= 0 || column <= 0) return -1;
    return entries.at(std::make_pair(column, row));
  };
  diagonal_.assign(unknowns_ + 1, -1);
  for (int i = 1; i <= unknowns_; ++i) diagonal_[i] = slot(i, i);
  for (const Resistor& r : resistors_)
    for (int s : {slot(r.a, r.a), slot(r.a, r.b), slot(r.b, r.a), slot(r.b, r.b)}) resistor_slots_.push_back(s);
  for (const Capacitor& c : capacitors_)
    for (int s : {slot(c.a, c.a), slot(c.a, c.b), slot(c.b, c.a), slot(c.b, c.b)}) capacitor_slots_.push_back(s);
  for (size_t s = 0; s < sources_.size(); ++s) {
    int branch = source_branch(static_cast<int>(s));
    for (int k : {slot(sources_[s].plus, branch), slot(sources_[s].minus, branch), slot(branch, sources_[s].plus),
                  slot(branch, sources_[s].minus)})
      source_slots_.push_back(k);
  }
  for (Device& device : devices_) {
    const osdi::Descriptor& d = device.instance->module().descriptor();
    uint32_t* mapping = device.instance->node_mapping();
    double** pointers = device.instance->resist_pointers();
    for (uint32_t e = 0; e < d.jacobian_entry_count; ++e) {
      int k = slot(static_cast<int>(mapping[d.jacobian_entries[e].nodes.node_1]),
                   static_cast<int>(mapping[d.jacobian_entries[e].nodes.node_2]));
      pointers[e] = k < 0 ? &trash_ : &matrix_[k];
      if (double** react = device.instance->react_pointer(e)) *react = k < 0 ? &trash_ : &matrix_[k];
    }
    std::vector<uint32_t> mapped(mapping, mapping + d.node_count);
    std::sort(mapped.begin(), mapped.end());
    mapped.erase(std::unique(mapped.begin(), mapped.end()), mapped.end());
    device.mapped = mapped;
    device.voltages.assign(mapped.size(), 0.0);
  }

  // SYMBOLIC ANALYSIS
  klu_->symbolic = klu_analyze(unknowns_, column_starts_.data(), row_indices_.data(), &klu_->common);
  if (!klu_->symbolic) throw SolverError("sparse analysis failed");
  finalized_ = true;
}

int Circuit::pattern_position(int row, int column) const {
  for (int k = column_starts_[column - 1]; k < column_starts_[column]; ++k)
    if (row_indices_[k] == row - 1) return k;
  return -1;
}

// ASSEMBLY
void Circuit::assemble(const std::vector<double>& x, double time, const Integration& integration, double gmin,
                       double source_scale, std::vector<double>& residual, std::vector<double>& charge) {
  std::fill(matrix_.begin(), matrix_.end(), 0.0);
  residual.assign(unknowns_ + 1, 0.0);
  charge.assign(unknowns_ + 1, 0.0);
  trash_ = 0;
  auto add = [&](int slot, double value) {
    if (slot >= 0) matrix_[slot] += value;
  };

  if (gmin > 0)
    for (int i = 1; i <= nodes_; ++i) {
      matrix_[diagonal_[i]] += gmin;
      residual[i] += gmin * x[i];
    }

  for (size_t k = 0; k < resistors_.size(); ++k) {
    const Resistor& r = resistors_[k];
    double current = r.conductance * (x[r.a] - x[r.b]);
    residual[r.a] += current;
    residual[r.b] -= current;
    const int* s = &resistor_slots_[4 * k];
    add(s[0], r.conductance), add(s[1], -r.conductance), add(s[2], -r.conductance), add(s[3], r.conductance);
  }

  // capacitor charge and its companion conductance
  for (size_t k = 0; k < capacitors_.size(); ++k) {
    const Capacitor& c = capacitors_[k];
    double q = c.capacitance * (x[c.a] - x[c.b]);
    charge[c.a] += q;
    charge[c.b] -= q;
    if (integration.transient) {
      double g = integration.alpha * c.capacitance;
      const int* s = &capacitor_slots_[4 * k];
      add(s[0], g), add(s[1], -g), add(s[2], -g), add(s[3], g);
    }
  }

  for (size_t k = 0; k < sources_.size(); ++k) {
    const Source& source = sources_[k];
    int branch = source_branch(static_cast<int>(k));
    residual[source.plus] += x[branch];
    residual[source.minus] -= x[branch];
    residual[branch] = x[source.plus] - x[source.minus] - source_scale * source.value.at(time);
    const int* s = &source_slots_[4 * k];
    add(s[0], 1), add(s[1], -1), add(s[2], 1), add(s[3], -1);
  }

  uint32_t flags = osdi::kCalcResistResidual | osdi::kCalcReactResidual | osdi::kCalcResistJacobian;
  flags |= integration.transient ? (osdi::kCalcReactJacobian | osdi::kAnalysisTransient)
                                 : (osdi::kAnalysisDc | osdi::kAnalysisStatic);
  for (Device& device : devices_) {
    // BYPASS
    // A device none of whose nodes moved since its last evaluation loads that evaluation again. A bypass
    // within the Newton tolerance, as SPICE's, stalled Newton after source breakpoints, where the small step
    // magnifies the charges left stale.
    bool bypass = device.evaluated && device.transient == integration.transient;
    for (size_t k = 0; bypass && k < device.mapped.size(); ++k) bypass = x[device.mapped[k]] == device.voltages[k];
    if (bypass) {
      statistics_.bypassed++;
    } else {
      uint32_t result = device.instance->eval(const_cast<double*>(x.data()), time, flags);
      if (result & (osdi::kEvalFatal | osdi::kEvalStop))
        throw SolverError("device " + device.name + " stopped the simulation");
      for (size_t k = 0; k < device.mapped.size(); ++k) device.voltages[k] = x[device.mapped[k]];
      device.evaluated = true;
      device.transient = integration.transient;
      statistics_.evaluations++;
    }

    device.instance->load_residual_resist(residual.data());
    device.instance->load_residual_react(charge.data());
    if (integration.transient)
      device.instance->load_jacobian_tran(integration.alpha);
    else
      device.instance->load_jacobian_resist();
  }

  if (integration.transient)
    for (int i = 1; i <= unknowns_; ++i) residual[i] += integration.alpha * charge[i] + integration.history[i];
}

void Circuit::factor_and_solve(std::vector<double>& rhs) {
  klu_common& common = klu_->common;
  bool fresh = false;
  if (klu_->numeric) {
    if (!klu_refactor(column_starts_.data(), row_indices_.data(), matrix_.data(), klu_->symbolic, klu_->numeric,
                      &common) ||
        common.status != KLU_OK) {
      klu_free_numeric(&klu_->numeric, &common);
    }
  }
  if (!klu_->numeric) {
    klu_->numeric = klu_factor(column_starts_.data(), row_indices_.data(), matrix_.data(), klu_->symbolic, &common);
    fresh = true;
    if (!klu_->numeric || common.status != KLU_OK) {
      if (klu_->numeric) klu_free_numeric(&klu_->numeric, &common);
      throw SolverError("singular matrix");
    }
  }
  statistics_.factorisations++;
  std::vector<double> saved = rhs;
  klu_solve(klu_->symbolic, klu_->numeric, unknowns_, 1, rhs.data(), &common);
  bool finite = std::all_of(rhs.begin(), rhs.end(), [](double v) { return std::isfinite(v); });
  if (!finite && !fresh) {
    // a refactorisation keeps the old pivots, which can fail after a large change
    klu_free_numeric(&klu_->numeric, &common);
    rhs = saved;
    factor_and_solve(rhs);
    return;
  }
  if (!finite) throw SolverError("singular matrix");
}

// NEWTON
bool Circuit::newton(std::vector<double>& x, double time, const Integration& integration, double gmin,
                     double source_scale, bool limit_steps, std::vector<double>* charge_out) {
  std::vector<double> residual, charge, update(unknowns_);
  statistics_.newton_solves++;
  for (int iteration = 1; iteration <= limits_.newton_iterations; ++iteration) {
    statistics_.newton_iterations++;
    assemble(x, time, integration, gmin, source_scale, residual, charge);
    for (int i = 0; i < unknowns_; ++i) update[i] = -residual[i + 1];
    try {
      factor_and_solve(update);
    } catch (const SolverError&) {
      statistics_.newton_failures++;
      return false;
    }

    double scale = 1;
    if (limit_steps) {
      double largest = 0;
      for (int i = 0; i < nodes_; ++i) largest = std::max(largest, std::fabs(update[i]));
      if (largest > 1.0) scale = 1.0 / largest;
    }

    bool converged = scale == 1;
    for (int i = 1; i <= unknowns_; ++i) {
      double previous = x[i];
      x[i] += scale * update[i - 1];
      double floor = i <= nodes_ ? tolerances_.vntol : tolerances_.abstol;
      if (std::fabs(x[i] - previous) > tolerances_.reltol * std::max(std::fabs(x[i]), std::fabs(previous)) + floor)
        converged = false;
      if (!std::isfinite(x[i])) {
        statistics_.newton_failures++;
        return false;
      }
    }
    // the charge of the last evaluation stands for the final point, which lies within tolerance of it
    if (converged && iteration > 1) {
      if (charge_out) *charge_out = charge;
      return true;
    }
  }
  statistics_.newton_failures++;
  return false;
}

std::vector<double> Circuit::charges(const std::vector<double>& x, double time) {
  std::vector<double> residual, charge;
  Integration dc;
  assemble(x, time, dc, 0, 1, residual, charge);
  return charge;
}

std::vector<double> Circuit::operating_point(double time, const std::vector<double>* guess, DcMethod first) {
  if (!finalized_) throw SolverError("circuit not finalised");
  Integration dc;
  std::vector<double> start = guess ? *guess : std::vector<double>(unknowns_ + 1, 0.0);
  start.resize(unknowns_ + 1, 0.0);
  start[0] = 0;

  std::vector<double> x = start;
  if (first == DcMethod::newton && newton(x, time, dc, 0, 1, true)) return x;

  // GMIN STEPPING
  if (first != DcMethod::source_stepping) {
    x = start;
    bool stepped = true;
    for (double gmin = 1e-3; gmin >= 1e-13; gmin /= 10) {
      statistics_.gmin_rungs++;
      if (!newton(x, time, dc, gmin, 1, true)) {
        stepped = false;
        break;
      }
    }
    if (stepped && newton(x, time, dc, 0, 1, true)) return x;
  }

  // SOURCE STEPPING
  x.assign(unknowns_ + 1, 0.0);
  double scale = 0, step = 0.1;
  int failures = 0;
  while (scale < 1) {
    double next = std::min(1.0, scale + step);
    std::vector<double> trial = x;
    if (newton(trial, time, dc, 0, next, true)) {
      x = trial;
      scale = next;
      statistics_.source_steps++;
      step = std::min(0.2, step * 1.5);
      failures = 0;
    } else {
      step /= 2;
      if (++failures > limits_.halvings) break;
    }
  }
  if (scale >= 1) return x;
  throw SolverError("no DC operating point: Newton, gmin stepping and source stepping all failed");
}

}  // namespace refin::solver

#include <algorithm>
#include <cmath>
#include <deque>

#include "solver/circuit.h"

namespace refin::solver {

namespace {

struct Accepted {
  double time;
  std::vector<double> charge;
};

// Largest ratio of truncation error to its tolerance over all nodes, from divided differences of the node
// charges (second for backward Euler, third for trapezoidal). The error constants are SPICE's: half the second
// difference times the step for backward Euler, a twelfth of the third times the step squared for trapezoidal.
double truncation_ratio(const std::deque<Accepted>& history, int order, double step,
                        const std::vector<double>& current_now, const std::vector<double>& current_before,
                        const Tolerances& tolerances, int unknowns) {
  size_t needed = static_cast<size_t>(order) + 2;
  if (history.size() < needed) return 0;
  size_t first = history.size() - needed;
  double worst = 0;
  for (int i = 1; i <= unknowns; ++i) {
    double differences[4];
    double times[4];
    for (size_t k = 0; k < needed; ++k) {
      differences[k] = history[first + k].charge[i];
      times[k] = history[first + k].time;
    }
    for (size_t level = 1; level < needed; ++level)
      for (size_t k = 0; k + level < needed; ++k)
        differences[k] = (differences[k + 1] - differences[k]) / (times[k + level] - times[k]);
    double current_error = order == 1 ? 0.5 * std::fabs(differences[0]) * step
                                      : std::fabs(differences[0]) * step * step / 12;
    double tolerance =
        tolerances.trtol * (tolerances.reltol * std::max(std::fabs(current_now[i]), std::fabs(current_before[i])) +
                            tolerances.lte_abstol);
    worst = std::max(worst, current_error / tolerance);
  }
  return worst;
}

}  // namespace

Trace Circuit::transient(const TransientOptions& options, const std::vector<double>* initial) {
  if (!finalized_) throw SolverError("circuit not finalised");
  if (!(options.stop_time > 0)) throw SolverError("transient needs a stop time");

  std::vector<double> x = initial ? *initial : operating_point(0);

  // SOURCE BREAKPOINTS
  std::vector<double> breakpoints;
  for (const Source& source : sources_)
    for (double t : source.value.times)
      if (t > 0 && t < options.stop_time) breakpoints.push_back(t);
  breakpoints.push_back(options.stop_time);
  std::sort(breakpoints.begin(), breakpoints.end());
  breakpoints.erase(std::unique(breakpoints.begin(), breakpoints.end()), breakpoints.end());
  size_t next_breakpoint = 0;

  Trace trace;
  trace.voltages.resize(options.probe_nodes.size());
  trace.currents.resize(options.probe_sources.size());
  auto record = [&](double time) {
    trace.time.push_back(time);
    for (size_t k = 0; k < options.probe_nodes.size(); ++k) trace.voltages[k].push_back(x[options.probe_nodes[k]]);
    for (size_t k = 0; k < options.probe_sources.size(); ++k)
      trace.currents[k].push_back(x[source_branch(options.probe_sources[k])]);
  };

  double time = 0;
  std::vector<double> charge = charges(x, 0);
  std::vector<double> charge_current(unknowns_ + 1, 0.0);
  std::deque<Accepted> history{{0, charge}};
  record(0);

  double step = options.first_step;
  double unchecked_cap = options.first_step;
  double unclipped = step;
  int order = 1;
  int halvings = 0;
  long steps = 0;
  Integration integration;
  integration.transient = true;
  integration.history.assign(unknowns_ + 1, 0.0);
  std::vector<double> new_current(unknowns_ + 1, 0.0);
  std::vector<double> previous_x;
  double previous_time = 0;
  bool have_previous = false;

  while (time < options.stop_time * (1 - 1e-12)) {
    if (options.max_step > 0) step = std::min(step, options.max_step);
    // a probe node's edge gets enough points whatever its input does
    if (options.max_probe_change > 0 && have_previous)
      for (int node : options.probe_nodes) {
        double slope = std::fabs(x[node] - previous_x[node]) / (time - previous_time);
        if (slope > 0) step = std::min(step, options.max_probe_change / slope);
      }
    double target = breakpoints[next_breakpoint];
    bool at_breakpoint = false;
    unclipped = step;
    if (time + step >= target * (1 - 1e-12) || time + 1.01 * step > target) {
      step = target - time;
      at_breakpoint = true;
    }

    // COMPANION COEFFICIENTS
    integration.alpha = (order == 1 ? 1.0 : 2.0) / step;
    for (int i = 1; i <= unknowns_; ++i)
      integration.history[i] =
          -integration.alpha * charge[i] - (order == 1 ? 0.0 : charge_current[i]);

    // linear predictor from the last two points
    std::vector<double> trial = x;
    double trial_time = at_breakpoint ? target : time + step;
    if (have_previous) {
      double factor = (trial_time - time) / (time - previous_time);
      for (int i = 1; i <= unknowns_; ++i) trial[i] += factor * (x[i] - previous_x[i]);
    }
    std::vector<double> trial_charge;
    bool converged = newton(trial, trial_time, integration, 0, 1, false, &trial_charge);

    double ratio = 0;
    if (converged) {
      for (int i = 1; i <= unknowns_; ++i)
        new_current[i] = integration.alpha * trial_charge[i] + integration.history[i];
      history.push_back({trial_time, trial_charge});
      ratio = truncation_ratio(history, order, step, new_current, charge_current, tolerances_, unknowns_);
      history.pop_back();
    }

    // a probe node that moved past twice its cap in one step, where its slope turned faster than the last step
    // showed, sends the step back as an error would
    if (converged && options.max_probe_change > 0)
      for (int node : options.probe_nodes) {
        double change = std::fabs(trial[node] - x[node]) / (2 * options.max_probe_change);
        if (change > 1) ratio = std::max(ratio, std::pow(change, order));
      }

    if (!converged || ratio > 1) {
      statistics_.rejected++;
      statistics_.longest_rejection_run = std::max(statistics_.longest_rejection_run, halvings + 1);
      if (++halvings > limits_.halvings)
        throw SolverError(std::string(converged ? "time step error control" : "Newton") + " failed " +
                          std::to_string(halvings) + " times in a row at t = " + std::to_string(time * 1e12) +
                          " ps");
      step = converged ? step * std::max(0.25, 0.9 * std::pow(ratio, -1.0 / order)) : step / 2;
      continue;
    }

    // ACCEPT
    halvings = 0;
    if (++steps > limits_.steps)
      throw SolverError("transient exceeded " + std::to_string(limits_.steps) + " steps");
    statistics_.steps++;
    previous_time = time;
    previous_x = x;
    have_previous = true;
    time = trial_time;
    x = trial;
    charge = trial_charge;
    charge_current = new_current;
    history.push_back({time, charge});
    if (history.size() > 4) history.pop_front();
    record(time);
    if (options.stop_when && options.stop_when(time, x)) break;

    double growth = ratio > 0 ? std::min(2.0, 0.9 * std::pow(ratio, -1.0 / order)) : 2.0;
    step *= std::max(growth, 0.5);
    if (at_breakpoint) {
      next_breakpoint = std::min(next_breakpoint + 1, breakpoints.size() - 1);
      order = 1;
      // A history across the source's kink reads the kink as truncation error, so the error check starts again
      // once enough points lie past it. The two steps before that go unchecked, so both stay below a tenth of
      // the step that led here and of the gap to the next breakpoint, as SPICE starts after a breakpoint.
      history.erase(history.begin(), history.end() - 1);
      double gap = breakpoints[next_breakpoint] - time;
      unchecked_cap = std::max(options.first_step, 0.1 * (gap > 0 ? std::min(unclipped, gap) : unclipped));
      step = std::min(step, unchecked_cap);
    } else {
      order = 2;
      if (history.size() < 3) step = std::min(step, unchecked_cap);
    }
  }
  return trace;
}

}  // namespace refin::solver

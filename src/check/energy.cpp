#include "check/energy.h"

#include <algorithm>
#include <stdexcept>

namespace refin::check {

namespace {

constexpr double kCapSlews = 20;

// First time the edge reaches the share of its swing, interpolated between its points
double edge_time(const ArcPoint& point, double share) {
  for (size_t k = 1; k < point.edge.size(); ++k) {
    auto [t0, s0] = point.edge[k - 1];
    auto [t1, s1] = point.edge[k];
    if (s0 < share && s1 >= share) return t0 + (t1 - t0) * (share - s0) / (s1 - s0);
  }
  throw NgspiceError("the input edge of " + point.cell + " never reaches " + std::to_string(share) + " of its swing");
}

}  // namespace

double input_crossing_ps(const ArcPoint& point) {
  return edge_time(point, point.input_rises ? point.input_threshold : 1 - point.input_threshold);
}

double ngspice_window_end(const ArcPoint& point, double output_far_ps, double output_transition_ps) {
  // a falling input passes the upper voltage threshold first, which is the lower share of its swing
  double near_share = point.input_rises ? point.slew_lower : 1 - point.slew_upper;
  double far_share = point.input_rises ? point.slew_upper : 1 - point.slew_lower;
  double input_near = edge_time(point, near_share), input_far = edge_time(point, far_share);
  double input_slew = input_far - input_near;
  double far = std::max(input_far, output_far_ps);
  return far + kCapSlews * std::max(input_slew, output_transition_ps) - point.edge.front().first;
}

BookedEnergy book_energy(const NgspiceSetup& setup, const ArcPoint& point, const ArcResult& run) {
  if (point.window_start_ps < 0 || !(point.window_end_ps > point.window_start_ps))
    throw NgspiceError("the energy of " + point.cell + " needs the charge window its run measured");

  double crossing = input_crossing_ps(point);
  LeakagePoint leakage{point.cell, point.ports, point.side_inputs};
  leakage.inputs[point.input_pin] = !point.input_rises;
  LeakageResult before = run_leakage(setup, leakage);
  leakage.inputs[point.input_pin] = point.input_rises;
  LeakageResult after = run_leakage(setup, leakage);
  constexpr double pico = 1e-12, femto = 1e-15;
  double before_ps = crossing - point.window_start_ps, after_ps = point.window_end_ps - crossing;
  measure::RailCharges leaked{before.vdd_current * before_ps * pico + after.vdd_current * after_ps * pico,
                              before.vss_current * before_ps * pico + after.vss_current * after_ps * pico};

  BookedEnergy booked;
  int output_edge = point.output_still ? 0 : (run.output_rises ? 1 : -1);
  booked.energy = measure::internal_energy({run.vdd_charge_fc * femto, run.vss_charge_fc * femto}, leaked,
                                           setup.vdd, point.load_ff * femto, output_edge);
  booked.leakage_cpu_seconds = before.cpu_seconds + after.cpu_seconds;
  return booked;
}

NgspiceEnergy ngspice_energy(const NgspiceSetup& setup, ArcPoint point) {
  // WINDOW
  point.window_start_ps = -1;
  point.window_end_ps = -1;
  double window_ps = 0;
  if (point.output_still) {
    window_ps = ngspice_window_end(point, -1, 0);
  } else {
    ArcResult edge = run_arc(setup, point);
    window_ps = ngspice_window_end(point, edge.output_far_ps, edge.transition_ps);
  }
  point.window_start_ps = 0;
  point.window_end_ps = window_ps;
  ArcResult run = run_arc(setup, point);

  NgspiceEnergy result;
  result.output_rises = run.output_rises;
  result.delay = run.delay_ps;
  result.transition = run.transition_ps;
  result.excursion = run.output_excursion;
  result.window = window_ps;
  result.energy = book_energy(setup, point, run).energy;
  return result;
}

}  // namespace refin::check

#include "check/energy.h"

#include <stdexcept>

namespace refin::check {

NgspiceEnergy ngspice_energy(const NgspiceSetup& setup, ArcPoint point, double window_ps) {
  if (!(window_ps > 0)) throw NgspiceError("energy window of " + std::to_string(window_ps) + " ps");
  point.window_start_ps = 0;
  point.window_end_ps = window_ps;
  ArcResult run = run_arc(setup, point);

  // INPUT CROSSING
  double crossing = -1;
  for (size_t k = 1; k < point.edge.size() && crossing < 0; ++k) {
    auto [t0, s0] = point.edge[k - 1];
    auto [t1, s1] = point.edge[k];
    if (s0 < point.input_threshold && s1 >= point.input_threshold)
      crossing = t0 + (t1 - t0) * (point.input_threshold - s0) / (s1 - s0);
  }
  if (crossing < 0) throw NgspiceError("the input edge never reaches its threshold");

  // LEAKAGE BEFORE AND AFTER
  LeakagePoint leakage{point.cell, point.ports, point.side_inputs};
  leakage.inputs[point.input_pin] = !point.input_rises;
  LeakageResult before = run_leakage(setup, leakage);
  leakage.inputs[point.input_pin] = point.input_rises;
  LeakageResult after = run_leakage(setup, leakage);
  constexpr double pico = 1e-12, femto = 1e-15;
  measure::RailCharges leaked{
      before.vdd_current * crossing * pico + after.vdd_current * (window_ps - crossing) * pico,
      before.vss_current * crossing * pico + after.vss_current * (window_ps - crossing) * pico};

  NgspiceEnergy result;
  result.output_rises = run.output_rises;
  result.delay = run.delay_ps;
  result.transition = run.transition_ps;
  result.excursion = run.output_excursion;
  int output_edge = point.output_still ? 0 : (run.output_rises ? 1 : -1);
  result.energy = measure::internal_energy({run.vdd_charge_fc * femto, run.vss_charge_fc * femto}, leaked,
                                           setup.vdd, point.load_ff * femto, output_edge);
  return result;
}

}  // namespace refin::check

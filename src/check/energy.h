#pragma once

#include "check/ngspice.h"
#include "measure/characterise.h"

namespace refin::check {

// A point's rail energies in ngspice, booked by the same rule as refin's own.
struct NgspiceEnergy {
  measure::RailCharges energy;  // fJ
  double delay = 0, transition = 0;  // ps, for an output that switches
  bool output_rises = false;
  double excursion = 0;         // share of VDD, for an output that stays
};

// Runs the point over the window (ps from the edge start), then the DC leakage of the
// states before and after the edge, split at the input's threshold crossing.
NgspiceEnergy ngspice_energy(const NgspiceSetup& setup, ArcPoint point, double window_ps);

}  // namespace refin::check

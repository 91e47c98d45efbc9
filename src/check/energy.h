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
  double window = 0;            // ps from the edge start
};

// When the input passes its threshold voltage, ps on the edge's own time scale. A falling input's threshold
// lies at (1 - threshold) of the swing it has travelled.
double input_crossing_ps(const ArcPoint& point);

// The check's own window end, ps from the edge start: the later far slew crossing of input and output plus
// 20 times the larger of their 10 to 90 percent times. A still output (output_far_ps < 0) counts the input alone.
double ngspice_window_end(const ArcPoint& point, double output_far_ps, double output_transition_ps);

// A run's window charges booked by the same rule as refin's own, less the DC leakage of the states before and
// after the edge, split at the input's threshold crossing. The point must carry the window that the run measured.
struct BookedEnergy {
  measure::RailCharges energy;       // fJ
  double leakage_cpu_seconds = 0;    // the two DC runs
};
BookedEnergy book_energy(const NgspiceSetup& setup, const ArcPoint& point, const ArcResult& run);

// Runs the point once for its crossings (a switching output), then over the window the check closes by its own
// rule, then the DC leakage of the states before and after the edge, split at the input's threshold crossing.
// refin's own window end is never used, so an error in refin's window closer shows as a difference.
NgspiceEnergy ngspice_energy(const NgspiceSetup& setup, ArcPoint point);

}  // namespace refin::check

#pragma once

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cell/plan.h"
#include "liberty/writer.h"
#include "measure/characterise.h"

namespace refin::measure {

// What the shipped cell lends us: pins, functions, grids and limits.
struct CellSpec {
  std::string name;                              // INVx8_ASAP7_75t_L
  double area = 0;
  std::vector<std::string> inputs;
  std::map<std::string, std::string> functions;  // output pin to Liberty function
  std::map<std::string, double> max_capacitance;
  std::map<std::string, double> max_transition;
  std::map<std::string, std::pair<std::string, std::string>> driver_waveforms;  // input pin to rise, fall names
  std::vector<double> slews;                     // ps, index_1 of the shipped tables
  std::vector<double> loads;                     // fF, index_2
};

// Interpolation bound for grid refinement: a probe at the centre of a grid interval
// that misses the table by more than this gets midpoints added.
struct RefineRule {
  double percent = 2.5;
  double picoseconds = 1.0;
  double femtojoules = 0.05;
  int rounds = 2;            // 0 runs no probe at all
};

// A toggle whose output crosses its logic threshold moves the output, so its energy is no hidden power. A bump
// that stays short of the threshold and returns belongs to the hidden state and is kept; one past this share of
// VDD is noted with its size.
constexpr double kHiddenNoteShare = 0.1;

// Why a hidden state is refused, or empty when its output stayed short of the threshold, which lies this share
// of VDD from the output's rail.
std::string hidden_refusal(const std::string& input, const cell::State& side, double worst_excursion,
                           double threshold_share);

// A note on a kept hidden state whose output bump passes kHiddenNoteShare, or empty.
std::string hidden_note(const std::string& input, const cell::State& side, double worst_excursion);

struct CellOutcome {
  liberty::Cell cell;
  std::vector<double> slews, loads;              // final grid
  std::vector<double> added_slews, added_loads;  // midpoints added by the probes
  std::vector<double> probe_slews, probe_loads;  // every probe coordinate, so that a check can keep clear of them
  int probes = 0;                               // 0 when the grid was not probed
  int hidden_states = 0;
  int probe_misses_left = 0;                     // misses after the last round
  double worst_probe_error_percent = 0;          // last round, against the bound's larger term
  long transients = 0;
  long steps = 0;
  long newton_iterations = 0;                    // transients and operating points
  double seconds = 0;
  std::vector<std::string> notes;
  struct RefusedHidden {
    std::string input, when;
    double excursion = 0;                        // share of VDD
  };
  std::vector<RefusedHidden> refused_hidden;
};

using BenchMaker = std::function<std::unique_ptr<Bench>()>;

// Confirms the function by a DC truth table, then measures every arc, state, edge and
// grid point, the pin capacitances and the leakage states, using up to `workers` threads.
CellOutcome characterise_cell(const CellSpec& spec, const BenchMaker& make_bench, const Conditions& conditions,
                              const RefineRule& rule, int workers);

// The smallest table error against its bound: |table - simulated| over max(percent of |simulated|, ps).
double bound_ratio(double table_value, double simulated, double percent, double picoseconds);

}  // namespace refin::measure

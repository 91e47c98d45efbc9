#pragma once

#include <string>
#include <vector>

#include "liberty/reader.h"
#include "liberty/table.h"

namespace refin::liberty {

struct TimingGroup {
  std::string related_pin;
  std::string timing_sense;             // positive_unate, negative_unate, non_unate
  std::string timing_type = "combinational";
  std::string when;                     // empty for a default group
  Table cell_rise, cell_fall, rise_transition, fall_transition;
};

struct PowerGroup {
  std::string related_pin;              // empty on an input pin's hidden power
  std::string related_pg_pin;           // VDD or VSS
  std::string when;
  Table rise_power, fall_power;
};

struct LeakageState {
  std::string when;
  double value = 0;                     // in the library's leakage unit (pW)
};

struct Pin {
  std::string name;
  std::string direction;                // input, output
  std::string function;                 // outputs
  double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;  // inputs, fF
  double max_capacitance = 0;           // outputs, fF
  double max_transition = 0;            // inputs, ps
  std::string driver_waveform_rise, driver_waveform_fall;
  std::vector<TimingGroup> timing;
  std::vector<PowerGroup> internal_power;
};

struct Cell {
  std::string name;
  double area = 0;
  std::vector<LeakageState> leakage;
  double cell_leakage_power = 0;
  std::vector<Pin> pins;
};

struct Library {
  std::string name;
  std::vector<std::string> comments;    // written as a comment block after the library line
  std::vector<Cell> cells;
};

// Writes the library: the shipped header's attributes and groups (units, thresholds,
// derates, operating conditions, templates, voltages, driver waveforms) with the
// shipped file's own name, date, revision and comment left out, a template for every
// table shape used, then the cells. Numbers carry six significant digits.
std::string write(const Library& library, const Group& shipped_header);

}  // namespace refin::liberty

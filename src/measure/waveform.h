#pragma once

#include <string>
#include <utility>
#include <vector>

#include "liberty/table.h"

namespace refin::measure {

// A normalized driver waveform: one row of times (ps) a slew, over shares of the swing.
class DriverWaveform {
 public:
  DriverWaveform() = default;
  DriverWaveform(std::string name, liberty::Table table);
  const std::string& name() const { return name_; }
  bool empty() const { return table_.values.empty(); }

  // (time in ps from the edge start, share of the swing) for one slew
  std::vector<std::pair<double, double>> edge(double slew_ps) const;

 private:
  std::string name_;
  liberty::Table table_;
};

// Time (in the trace's unit) where a sampled signal first crosses a level in the
// given direction at or after a start time; throws std::runtime_error when it never does.
double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising,
                double after = -1e300);

// Trapezoidal integral of a sampled signal between two times.
double integral(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

}  // namespace refin::measure

#include "measure/waveform.h"

#include <algorithm>
#include <stdexcept>

namespace refin::measure {

DriverWaveform::DriverWaveform(std::string name, liberty::Table table) : name_(std::move(name)), table_(std::move(table)) {
  if (table_.index_1.empty() || table_.index_2.size() < 2 ||
      table_.values.size() != table_.index_1.size() * table_.index_2.size())
    throw std::runtime_error("driver waveform " + name_ + " has a malformed table");
  if (table_.index_2.front() != 0 || table_.index_2.back() != 1)
    throw std::runtime_error("driver waveform " + name_ + " does not run from 0 to 1 of the swing");
}

std::vector<std::pair<double, double>> DriverWaveform::edge(double slew_ps) const {
  if (empty()) throw std::runtime_error("no driver waveform");
  if (!(slew_ps > 0)) throw std::runtime_error("slew must be positive");
  const auto& slews = table_.index_1;
  size_t columns = table_.index_2.size();

  // rows scale with the slew, so beyond the table the nearest row is scaled
  size_t lower = 0, upper = 0;
  double weight = 0, scale = 1;
  if (slew_ps <= slews.front()) {
    scale = slew_ps / slews.front();
  } else if (slew_ps >= slews.back()) {
    lower = upper = slews.size() - 1;
    scale = slew_ps / slews.back();
  } else {
    upper = static_cast<size_t>(std::upper_bound(slews.begin(), slews.end(), slew_ps) - slews.begin());
    lower = upper - 1;
    weight = (slew_ps - slews[lower]) / (slews[upper] - slews[lower]);
  }

  std::vector<std::pair<double, double>> points;
  for (size_t k = 0; k < columns; ++k) {
    double time = (1 - weight) * table_.at(lower, k) + weight * table_.at(upper, k);
    points.emplace_back(scale * time, table_.index_2[k]);
  }
  for (size_t k = 1; k < points.size(); ++k)
    if (points[k].first < points[k - 1].first)
      throw std::runtime_error("driver waveform " + name_ + " runs backwards in time");
  return points;
}

double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising,
                double after) {
  for (size_t k = 1; k < time.size(); ++k) {
    if (time[k] < after) continue;
    double a = value[k - 1], b = value[k];
    bool crossed = rising ? (a < level && b >= level) : (a > level && b <= level);
    if (crossed) {
      double t = time[k - 1] + (time[k] - time[k - 1]) * (level - a) / (b - a);
      if (t >= after) return t;
    }
  }
  throw std::runtime_error(std::string("signal never ") + (rising ? "rises" : "falls") + " through " +
                           std::to_string(level));
}

double integral(const std::vector<double>& time, const std::vector<double>& value, double from, double to) {
  double sum = 0;
  for (size_t k = 1; k < time.size(); ++k) {
    double a = std::max(time[k - 1], from), b = std::min(time[k], to);
    if (b <= a) continue;
    double span = time[k] - time[k - 1];
    auto at = [&](double t) { return value[k - 1] + (value[k] - value[k - 1]) * (t - time[k - 1]) / span; };
    sum += 0.5 * (at(a) + at(b)) * (b - a);
  }
  return sum;
}

}  // namespace refin::measure

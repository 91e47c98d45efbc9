#include "check/statistics.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace refin::check {

double median_of(std::vector<double> values) {
  if (values.empty()) throw std::runtime_error("median of no values");
  std::sort(values.begin(), values.end());
  const std::size_t middle = values.size() / 2;
  if (values.size() % 2 == 1) return values[middle];
  return (values[middle - 1] + values[middle]) / 2;
}

double relative_error_percent(double own, double kit) { return 100 * (own - kit) / std::fabs(kit); }

ErrorSummary summarise(const std::vector<double>& signed_errors) {
  std::vector<double> absolute;
  double sum = 0;
  for (double error : signed_errors) {
    absolute.push_back(std::fabs(error));
    sum += error;
  }
  return {median_of(absolute), sum / static_cast<double>(signed_errors.size())};
}

}  // namespace refin::check

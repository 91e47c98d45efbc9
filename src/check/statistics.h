#pragma once

#include <vector>

namespace refin::check {

// An even count takes the mean of the middle two; an empty list throws.
double median_of(std::vector<double> values);

// (own - kit) / |kit| in percent, so the sign says "ours is above" also where a kit value is negative.
double relative_error_percent(double own, double kit);

struct ErrorSummary {
  double median_abs = 0;   // percent
  double mean_signed = 0;  // percent
};
ErrorSummary summarise(const std::vector<double>& signed_errors);

}  // namespace refin::check

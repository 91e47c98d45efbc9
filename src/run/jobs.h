#pragma once

#include <functional>
#include <vector>

namespace refin::run {

// Runs the jobs on up to `workers` threads, no more than there are jobs; each job gets its worker number.
// The first failure stops the rest and is rethrown.
void run_jobs(const std::vector<std::function<void(int)>>& jobs, int workers);

}  // namespace refin::run

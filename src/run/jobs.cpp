#include "run/jobs.h"

#include <algorithm>
#include <atomic>
#include <mutex>
#include <stdexcept>
#include <string>
#include <thread>

namespace refin::run {

void run_jobs(const std::vector<std::function<void(int)>>& jobs, int workers) {
  std::atomic<size_t> next{0};
  std::atomic<bool> failed{false};
  std::mutex error_mutex;
  std::string first_error;
  auto work = [&](int worker) {
    try {
      while (!failed) {
        size_t k = next++;
        if (k >= jobs.size()) return;
        jobs[k](worker);
      }
    } catch (const std::exception& error) {
      std::lock_guard<std::mutex> lock(error_mutex);
      if (!failed) first_error = error.what();
      failed = true;
    }
  };
  std::vector<std::thread> threads;
  int count = std::min(std::max(workers, 1), std::max(static_cast<int>(jobs.size()), 1));
  for (int w = 1; w < count; ++w) threads.emplace_back(work, w);
  work(0);
  for (auto& thread : threads) thread.join();
  if (failed) throw std::runtime_error(first_error);
}

}  // namespace refin::run

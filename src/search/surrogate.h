#pragma once

#include <cstdint>
#include <memory>
#include <vector>

#include "search/space.h"

namespace refin::search {

struct SurrogateSettings {
  std::vector<int> hidden{16, 8};   // sigmoid units a layer
  double learning_rate = 0.02;      // Adam
  int epochs = 1500;
  // The paper gives neither of these two, so they are our own choice.
  double l2 = 1e-4;                 // weight of the L2 penalty on every layer
  int batch_size = 8;               // points a mini-batch
};

// The feed-forward network of the surrogate, on normalised inputs, with y standardised over the training set.
// mlpack stays inside surrogate.cpp.
class Surrogate {
 public:
  Surrogate();
  ~Surrogate();
  Surrogate(Surrogate&&) noexcept;
  Surrogate& operator=(Surrogate&&) noexcept;

  void train(const std::vector<Point>& inputs, const std::vector<double>& outputs, std::uint64_t seed,
             const SurrogateSettings& settings);
  double predict(const Point& input) const;  // mlpack's Predict writes into the network: one thread a Surrogate

 private:
  struct Network;
  std::unique_ptr<Network> network_;
};

// Coefficient of determination of predictions against the truth
double r_squared(const std::vector<double>& truth, const std::vector<double>& predicted);

struct FitQuality {
  double training = 0;        // R^2 on the points trained on
  double holdout = 0;         // R^2 on the points held out, or of leave-one-out
  int holdout_points = 0;
  bool leave_one_out = false; // below eight points
};

// Trains on all but a hold-out of 20 % (at least three points) and scores both sets; below eight points it
// scores leave-one-out instead.
FitQuality fit_quality(const std::vector<Point>& inputs, const std::vector<double>& outputs, std::uint64_t seed,
                       const SurrogateSettings& settings);

}  // namespace refin::search

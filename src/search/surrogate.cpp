// Debian ships stb as its own package (libstb-dev) and leaves out the copy bundled with mlpack. CMake defines
// this too, and the guard keeps the file compiling on its own.
#ifndef MLPACK_USE_SYSTEM_STB
#define MLPACK_USE_SYSTEM_STB
#endif
#include <mlpack/core.hpp>
#include <mlpack/methods/ann.hpp>

#include "search/surrogate.h"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <stdexcept>
#include <string>

namespace refin::search {

namespace {

using L2Linear = mlpack::LinearType<arma::mat, mlpack::L2Regularizer>;
using Model = mlpack::FFN<mlpack::MeanSquaredError, mlpack::GlorotInitialization>;

void require_finite(const std::vector<double>& values, const std::string& what) {
  for (std::size_t index = 0; index < values.size(); ++index)
    if (!std::isfinite(values[index]))
      throw std::invalid_argument(what + " " + std::to_string(index) + " is not finite");
}

void require_data(const std::vector<Point>& inputs, const std::vector<double>& outputs, std::size_t least) {
  if (inputs.size() != outputs.size())
    throw std::invalid_argument("surrogate: " + std::to_string(inputs.size()) + " points but " +
                                std::to_string(outputs.size()) + " values");
  if (inputs.size() < least)
    throw std::invalid_argument("surrogate: " + std::to_string(inputs.size()) + " points, at least " +
                                std::to_string(least) + " are needed");
  std::size_t dimensions = inputs.front().size();
  if (dimensions == 0) throw std::invalid_argument("surrogate: points of no dimension");
  for (std::size_t index = 0; index < inputs.size(); ++index) {
    if (inputs[index].size() != dimensions)
      throw std::invalid_argument("surrogate: point " + std::to_string(index) + " has " +
                                  std::to_string(inputs[index].size()) + " coordinates, point 0 has " +
                                  std::to_string(dimensions));
    require_finite(inputs[index], "surrogate: a coordinate of point");
  }
  require_finite(outputs, "surrogate: value");
}

// Seeds of the hold-out draw and of the leave-one-out networks, apart from the seed of the main network
std::uint64_t derived_seed(std::uint64_t seed, std::uint64_t salt) {
  std::uint64_t mixed = seed + 0x9e3779b97f4a7c15ULL * (salt + 1);
  mixed = (mixed ^ (mixed >> 30)) * 0xbf58476d1ce4e5b9ULL;
  mixed = (mixed ^ (mixed >> 27)) * 0x94d049bb133111ebULL;
  return mixed ^ (mixed >> 31);
}

}  // namespace

struct Surrogate::Network {
  Model model;
  std::size_t dimensions = 0;
  double mean = 0;
  double scale = 1;
};

Surrogate::Surrogate() = default;
Surrogate::~Surrogate() = default;
Surrogate::Surrogate(Surrogate&&) noexcept = default;
Surrogate& Surrogate::operator=(Surrogate&&) noexcept = default;

void Surrogate::train(const std::vector<Point>& inputs, const std::vector<double>& outputs, std::uint64_t seed,
                      const SurrogateSettings& settings) {
  require_data(inputs, outputs, 1);
  if (settings.hidden.empty() || settings.epochs < 1 || settings.batch_size < 1 || !(settings.learning_rate > 0) ||
      !(settings.l2 >= 0))
    throw std::invalid_argument("surrogate: settings need a hidden layer, a positive learning rate, epochs and "
                                "batch size, and an L2 weight of zero or more");

  // DATA
  auto network = std::make_unique<Network>();
  network->dimensions = inputs.front().size();
  arma::mat predictors(network->dimensions, inputs.size());
  arma::mat responses(1, inputs.size());
  for (std::size_t column = 0; column < inputs.size(); ++column) {
    for (std::size_t row = 0; row < network->dimensions; ++row) predictors(row, column) = inputs[column][row];
    responses(0, column) = outputs[column];
  }
  network->mean = arma::mean(responses.row(0));
  double deviation = arma::stddev(responses.row(0), 1);
  network->scale = deviation > 0 ? deviation : 1.0;
  responses = (responses - network->mean) / network->scale;

  // LAYERS
  for (int units : settings.hidden) {
    network->model.Add<L2Linear>(static_cast<std::size_t>(units), mlpack::L2Regularizer(settings.l2));
    network->model.Add<mlpack::Sigmoid>();
  }
  network->model.Add<L2Linear>(1, mlpack::L2Regularizer(settings.l2));

  // RANDOM STREAMS
  // mlpack::RandomSeed adds an offset that counts the threads which drew before, so one seed would give other
  // weights in another worker thread. Both generators and the cached draws of mlpack's distributions are set here
  // instead, on the calling thread, which is where the training draws.
  arma::arma_rng::set_seed(seed);
  mlpack::RandGen().seed(static_cast<std::uint32_t>(seed ^ (seed >> 32)));
  mlpack::RandUniformDist().reset();
  mlpack::RandNormalDist().reset();

  // TRAINING
  // A negative tolerance keeps Adam from stopping early, so every training runs its full count of epochs.
  ens::Adam adam(settings.learning_rate, static_cast<std::size_t>(settings.batch_size), 0.9, 0.999, 1e-8,
                 static_cast<std::size_t>(settings.epochs) * inputs.size(), -1.0, true, true, false);
  network->model.Train(std::move(predictors), std::move(responses), adam);
  network_ = std::move(network);
}

double Surrogate::predict(const Point& input) const {
  if (!network_) throw std::logic_error("surrogate: predict before train");
  if (input.size() != network_->dimensions)
    throw std::invalid_argument("surrogate: a point of " + std::to_string(input.size()) +
                                " coordinates, trained on " + std::to_string(network_->dimensions));
  require_finite(input, "surrogate: coordinate");
  arma::mat predictor(input);
  arma::mat prediction;
  network_->model.Predict(predictor, prediction);
  return prediction(0, 0) * network_->scale + network_->mean;
}

double r_squared(const std::vector<double>& truth, const std::vector<double>& predicted) {
  if (truth.size() != predicted.size())
    throw std::invalid_argument("r_squared: " + std::to_string(truth.size()) + " true values but " +
                                std::to_string(predicted.size()) + " predictions");
  if (truth.size() < 3)
    throw std::invalid_argument("r_squared: " + std::to_string(truth.size()) + " points, at least 3 are needed");
  require_finite(truth, "r_squared: true value");
  require_finite(predicted, "r_squared: prediction");

  double mean = 0;
  for (double value : truth) mean += value;
  mean /= static_cast<double>(truth.size());
  double total = 0;
  double residual = 0;
  for (std::size_t index = 0; index < truth.size(); ++index) {
    total += (truth[index] - mean) * (truth[index] - mean);
    residual += (truth[index] - predicted[index]) * (truth[index] - predicted[index]);
  }
  if (!(total > 0)) throw std::invalid_argument("r_squared: the true values have no variance");
  return 1.0 - residual / total;
}

FitQuality fit_quality(const std::vector<Point>& inputs, const std::vector<double>& outputs, std::uint64_t seed,
                       const SurrogateSettings& settings) {
  require_data(inputs, outputs, 3);
  const std::size_t count = inputs.size();
  FitQuality quality;

  // LEAVE-ONE-OUT
  // Below eight points a 20 % hold-out is one point, whose R^2 is 0/0.
  if (count < 8) {
    Surrogate whole;
    whole.train(inputs, outputs, seed, settings);
    std::vector<double> fitted;
    for (const Point& input : inputs) fitted.push_back(whole.predict(input));
    quality.training = r_squared(outputs, fitted);

    std::vector<double> left_out;
    for (std::size_t skipped = 0; skipped < count; ++skipped) {
      std::vector<Point> rest_inputs;
      std::vector<double> rest_outputs;
      for (std::size_t index = 0; index < count; ++index) {
        if (index == skipped) continue;
        rest_inputs.push_back(inputs[index]);
        rest_outputs.push_back(outputs[index]);
      }
      Surrogate partial;
      partial.train(rest_inputs, rest_outputs, derived_seed(seed, 1 + skipped), settings);
      left_out.push_back(partial.predict(inputs[skipped]));
    }
    quality.holdout = r_squared(outputs, left_out);
    quality.holdout_points = static_cast<int>(count);
    quality.leave_one_out = true;
    return quality;
  }

  // HOLD-OUT
  // A plain Fisher-Yates draw, so the hold-out does not depend on the standard library's distributions.
  std::vector<std::size_t> order(count);
  for (std::size_t index = 0; index < count; ++index) order[index] = index;
  std::mt19937_64 random(derived_seed(seed, 0));
  for (std::size_t index = count - 1; index > 0; --index) std::swap(order[index], order[random() % (index + 1)]);
  std::size_t held = std::max<std::size_t>(3, static_cast<std::size_t>(std::lround(0.2 * count)));

  std::vector<Point> train_inputs, held_inputs;
  std::vector<double> train_outputs, held_outputs;
  for (std::size_t position = 0; position < count; ++position) {
    std::size_t index = order[position];
    if (position < held) {
      held_inputs.push_back(inputs[index]);
      held_outputs.push_back(outputs[index]);
    } else {
      train_inputs.push_back(inputs[index]);
      train_outputs.push_back(outputs[index]);
    }
  }

  Surrogate network;
  network.train(train_inputs, train_outputs, seed, settings);
  std::vector<double> fitted, predicted;
  for (const Point& input : train_inputs) fitted.push_back(network.predict(input));
  for (const Point& input : held_inputs) predicted.push_back(network.predict(input));
  quality.training = r_squared(train_outputs, fitted);
  quality.holdout = r_squared(held_outputs, predicted);
  quality.holdout_points = static_cast<int>(held);
  return quality;
}

}  // namespace refin::search

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdint>
#include <functional>
#include <limits>
#include <random>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include "search/surrogate.h"

using namespace refin::search;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

// HELPERS

std::vector<Point> uniform_points(int count, int dimensions, std::uint64_t seed) {
  std::mt19937_64 random(seed);
  std::uniform_real_distribution<double> unit(0.0, 1.0);
  std::vector<Point> points(count, Point(dimensions));
  for (Point& point : points)
    for (double& coordinate : point) coordinate = unit(random);
  return points;
}

// A smooth quadratic with a trend on every axis and two cross terms
double quadratic(const Point& x) {
  return 1.0 + 0.8 * x[0] - 0.5 * x[1] + 0.6 * x[2] + 0.3 * x[3] - 0.7 * x[4] + 0.4 * x[0] * x[0] +
         0.3 * x[2] * x[3] - 0.2 * x[1] * x[4];
}

std::vector<double> values_of(const std::vector<Point>& points, const std::function<double(const Point&)>& f) {
  std::vector<double> values;
  for (const Point& point : points) values.push_back(f(point));
  return values;
}

std::string reason_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::invalid_argument& error) {
    return error.what();
  }
  return "no exception";
}

const SurrogateSettings kPaper;

}  // namespace

// FIT

TEST_CASE("the network fits a smooth quadratic of five inputs on points it was not trained on", "[surrogate]") {
  auto training = uniform_points(40, 5, 11);
  auto unseen = uniform_points(200, 5, 12);
  Surrogate network;
  network.train(training, values_of(training, quadratic), 1, kPaper);

  std::vector<double> predicted;
  for (const Point& point : unseen) predicted.push_back(network.predict(point));
  double unseen_r2 = r_squared(values_of(unseen, quadratic), predicted);
  INFO("R^2 on 200 unseen points: " << unseen_r2);
  CHECK(unseen_r2 > 0.99);
}

TEST_CASE("the paper's settings and our own are the defaults", "[surrogate]") {
  CHECK(kPaper.hidden == std::vector<int>{16, 8});
  CHECK(kPaper.learning_rate == 0.02);
  CHECK(kPaper.epochs == 1500);
  CHECK(kPaper.l2 > 0);
  CHECK(kPaper.batch_size > 1);
}

// SEEDS

TEST_CASE("one seed gives the same network to the last bit, another seed another", "[surrogate]") {
  auto training = uniform_points(40, 5, 21);
  auto outputs = values_of(training, quadratic);
  Point probe{0.1, 0.9, 0.2, 0.8, 0.5};

  Surrogate first, second, other;
  first.train(training, outputs, 7, kPaper);
  second.train(training, outputs, 7, kPaper);
  other.train(training, outputs, 8, kPaper);
  CHECK(first.predict(probe) == second.predict(probe));
  CHECK(first.predict(probe) != other.predict(probe));

  // mlpack's own seeding offsets the seed by a count of threads, so a worker thread is the case to try.
  double in_worker = 0;
  std::thread worker([&] {
    Surrogate network;
    network.train(training, outputs, 7, kPaper);
    in_worker = network.predict(probe);
  });
  worker.join();
  CHECK(in_worker == first.predict(probe));
}

TEST_CASE("fit_quality gives the same figures for one seed", "[surrogate]") {
  auto points = uniform_points(10, 5, 31);
  auto outputs = values_of(points, quadratic);
  FitQuality first = fit_quality(points, outputs, 3, kPaper);
  FitQuality second = fit_quality(points, outputs, 3, kPaper);
  CHECK(first.training == second.training);
  CHECK(first.holdout == second.holdout);
}

// R SQUARED

TEST_CASE("r_squared by hand on three points", "[surrogate]") {
  std::vector<double> truth{1.0, 2.0, 6.0};  // mean 3, total sum of squares 4 + 1 + 9 = 14
  CHECK(r_squared(truth, truth) == 1.0);
  CHECK_THAT(r_squared(truth, {3.0, 3.0, 3.0}), WithinAbs(0.0, 1e-15));
  // residuals 2, 2 and 3: 1 - 17/14
  CHECK_THAT(r_squared(truth, {3.0, 0.0, 3.0}), WithinAbs(-3.0 / 14.0, 1e-15));
  // residuals 1, 0 and 1: 1 - 2/14
  CHECK_THAT(r_squared(truth, {2.0, 2.0, 5.0}), WithinAbs(12.0 / 14.0, 1e-15));
}

TEST_CASE("r_squared refuses what it cannot score", "[surrogate]") {
  CHECK_THAT(reason_of([] { r_squared({1.0, 2.0}, {1.0, 2.0}); }), ContainsSubstring("at least 3"));
  CHECK_THAT(reason_of([] { r_squared({1.0, 2.0, 3.0}, {1.0, 2.0}); }), ContainsSubstring("2 predictions"));
  CHECK_THAT(reason_of([] { r_squared({1.0, 2.0}, {1.0, 2.0, 3.0}); }), ContainsSubstring("3 predictions"));
  CHECK_THAT(reason_of([] { r_squared({2.0, 2.0, 2.0}, {1.0, 2.0, 3.0}); }), ContainsSubstring("no variance"));
  double nan = std::numeric_limits<double>::quiet_NaN();
  double inf = std::numeric_limits<double>::infinity();
  CHECK_THAT(reason_of([&] { r_squared({1.0, nan, 3.0}, {1.0, 2.0, 3.0}); }), ContainsSubstring("not finite"));
  CHECK_THAT(reason_of([&] { r_squared({1.0, 2.0, 3.0}, {1.0, 2.0, inf}); }), ContainsSubstring("not finite"));
}

// HOLD-OUT SIZE

TEST_CASE("the hold-out is 20 % with at least three points, and leave-one-out below eight", "[surrogate]") {
  for (int count : {8, 10, 14, 20, 40}) {
    auto points = uniform_points(count, 5, 40 + count);
    FitQuality quality = fit_quality(points, values_of(points, quadratic), 1, kPaper);
    int expected = count == 20 ? 4 : count == 40 ? 8 : 3;
    INFO(count << " points");
    CHECK(quality.holdout_points == expected);
    CHECK_FALSE(quality.leave_one_out);
  }

  for (int count : {3, 7}) {
    auto points = uniform_points(count, 5, 50 + count);
    FitQuality quality = fit_quality(points, values_of(points, quadratic), 1, kPaper);
    INFO(count << " points");
    CHECK(quality.leave_one_out);
    CHECK(quality.holdout_points == count);
    CHECK(std::isfinite(quality.holdout));
  }
}

TEST_CASE("fit_quality refuses what it cannot score", "[surrogate]") {
  auto points = uniform_points(10, 5, 61);
  auto outputs = values_of(points, quadratic);
  auto two = std::vector<Point>(points.begin(), points.begin() + 2);
  CHECK_THAT(reason_of([&] { fit_quality(two, values_of(two, quadratic), 1, kPaper); }),
             ContainsSubstring("at least 3"));
  CHECK_THAT(reason_of([&] { fit_quality(points, std::vector<double>(outputs.begin(), outputs.end() - 1), 1, kPaper); }),
             ContainsSubstring("10 points but 9 values"));
  auto short_point = points;
  short_point[4].pop_back();
  CHECK_THAT(reason_of([&] { fit_quality(short_point, outputs, 1, kPaper); }), ContainsSubstring("point 4"));
  auto garbled = outputs;
  garbled[6] = std::numeric_limits<double>::quiet_NaN();
  CHECK_THAT(reason_of([&] { fit_quality(points, garbled, 1, kPaper); }), ContainsSubstring("value 6"));
  CHECK_THAT(reason_of([&] { fit_quality(points, std::vector<double>(10, 1.5), 1, kPaper); }),
             ContainsSubstring("no variance"));
}

TEST_CASE("train and predict refuse settings and points they cannot use", "[surrogate]") {
  auto points = uniform_points(10, 5, 91);
  auto outputs = values_of(points, quadratic);
  Surrogate network;
  CHECK_THROWS_AS(network.predict(points[0]), std::logic_error);

  for (auto change : std::vector<std::function<void(SurrogateSettings&)>>{
           [](SurrogateSettings& s) { s.hidden.clear(); }, [](SurrogateSettings& s) { s.epochs = 0; },
           [](SurrogateSettings& s) { s.batch_size = 0; }, [](SurrogateSettings& s) { s.learning_rate = 0; },
           [](SurrogateSettings& s) { s.l2 = -1e-9; }}) {
    SurrogateSettings settings;
    change(settings);
    CHECK_THAT(reason_of([&] { network.train(points, outputs, 1, settings); }), ContainsSubstring("settings"));
  }
  CHECK_THAT(reason_of([&] { network.train({}, {}, 1, kPaper); }), ContainsSubstring("0 points"));

  SurrogateSettings quick;
  quick.epochs = 1;
  network.train(points, outputs, 1, quick);
  CHECK_THAT(reason_of([&] { network.predict({0.5, 0.5, 0.5, 0.5}); }), ContainsSubstring("trained on 5"));
  CHECK_THAT(reason_of([&] { network.predict({0.5, 0.5, 0.5, 0.5, 0.5, 0.5}); }), ContainsSubstring("trained on 5"));
  CHECK_THAT(reason_of([&] { network.predict({0.5, 0.5, std::numeric_limits<double>::infinity(), 0.5, 0.5}); }),
             ContainsSubstring("not finite"));
}

// HOLD-OUT HONESTY

// Values drawn at random tell nothing of the value at another point, so a network that did not train on the
// hold-out cannot predict it, while it can learn the points it trained on. The hold-out R^2 is therefore low
// only when the hold-out is scored on points left out of training: scored on the training set, or with a network
// trained on every point, it would come out as high as the training figure.
TEST_CASE("the hold-out is scored on points the network was not trained on", "[surrogate]") {
  auto points = uniform_points(40, 5, 71);
  std::mt19937_64 random(72);
  std::uniform_real_distribution<double> unit(0.0, 1.0);
  std::vector<double> noise;
  for (std::size_t index = 0; index < points.size(); ++index) noise.push_back(unit(random));

  FitQuality quality = fit_quality(points, noise, 1, kPaper);
  INFO("training " << quality.training << ", hold-out " << quality.holdout);
  CHECK(quality.training > 0.9);
  CHECK(quality.holdout < 0.3);
  CHECK(quality.holdout_points == 8);
}

// The other way round: 32 points of a smooth function teach the 8 held out, while 8 points cannot teach the 32,
// so a fit_quality that trained on its hold-out and scored the rest would come out low here.
TEST_CASE("the hold-out is the smaller set and is predicted by the larger", "[surrogate]") {
  auto points = uniform_points(40, 5, 11);
  FitQuality quality = fit_quality(points, values_of(points, quadratic), 1, kPaper);
  INFO("training " << quality.training << ", hold-out " << quality.holdout);
  CHECK(quality.holdout > 0.98);
}

// Seven points on a line whose values alternate: each point left out lies between two neighbours of the other
// value, so a network trained without it predicts it wrongly, while a network trained on all seven fits them.
TEST_CASE("leave-one-out predicts each point with a network that did not train on it", "[surrogate]") {
  std::vector<Point> points;
  std::vector<double> zigzag;
  for (int index = 0; index < 7; ++index) {
    points.push_back({index / 6.0});
    zigzag.push_back(index % 2);
  }

  FitQuality quality = fit_quality(points, zigzag, 1, kPaper);
  INFO("training " << quality.training << ", leave-one-out " << quality.holdout);
  CHECK(quality.leave_one_out);
  CHECK(quality.training > 0.9);
  CHECK(quality.holdout < 0.3);
}

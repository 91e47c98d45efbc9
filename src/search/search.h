#pragma once

#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>
#include <optional>
#include <string>
#include <vector>

#include "search/space.h"

namespace refin::search {

struct SearchOptions {
  std::string design;
  std::string reference;        // an L corner weighed with the design (weigh/fixed.json)
  std::string lambda = "10";
  std::string weights = "0.5,0.5";
  std::uint64_t seed = 1;
  std::string output;
  int samples = 40;             // N
  int iterations = 2;           // I_max
  int top = 5;                  // s_top
  int population = 100;         // s_pop
  int generations = 20;         // n_gen
  double mutation = 0.8;        // MF
  double crossover = 0.9;       // CR
  double threshold = 0.1;       // PT
  double penalty = 1000;        // PF
  int epochs = 1500;
  double learning_rate = 0.02;
  int refine_rounds = 2;
  int jobs = 0;                 // 0: one a core
  int phases = 0;               // stop after this phase; 0: run every phase
  std::string history;          // an earlier search's samples.csv
  std::string binary;           // the refin that runs each evaluation
};

// Runs or resumes the search. Returns 0, or 1 when too many evaluations of a phase failed, no best corner
// passed its check or the best corner's replayed paths missed their bound.
int run_search(const SearchOptions& options);

// The search's status from the best corner's refin weigh --paths status: its miss (1) is the search's, and any
// other failure means the replay could not run (3)
int best_corner_status(int weigh_status);

// CANDIDATES
// The five searched parameters, in the order of a point's axes
struct SearchedParameter {
  const char* name;
  double low;
  double high;
  int decimals;   // the rounding of every candidate, so that a corner name stays short
};
const std::vector<SearchedParameter>& searched_parameters();

struct Candidate {
  Point point;                              // normalised, after rounding
  std::map<std::string, double> physical;   // the five parameters as evaluated
  std::string set;                          // refin corner --set text
  std::string corner;                       // the corner name, L_tt_phign4p3071_...
};

// Denormalises a point to the ranges of the parameters, rounds each and names the corner that refin corner
// would build from it.
Candidate candidate_of(const Point& point, const std::string& flavour, const std::string& process);

// More than a quarter of a phase's evaluations failed, and at least two did
bool too_many_failures(int failed, int evaluated);

// SAMPLES
struct Sample {
  int phase = 0;
  Candidate candidate;
  std::optional<double> y, delay, power, predicted;
  std::string status;   // passed, failed or error
  std::string reason;
  double seconds = 0;
};

std::vector<Sample> read_samples(const std::filesystem::path& file, const std::string& flavour,
                                 const std::string& process);
void write_samples(const std::filesystem::path& file, const std::vector<Sample>& samples);

// The first field of state.json that differs between a search and an earlier one offered as its history, among
// reference, design, lambda and weights; empty when they match.
std::string history_mismatch(const nlohmann::json& state, const nlohmann::json& history_state);

}  // namespace refin::search

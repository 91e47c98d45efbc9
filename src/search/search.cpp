#include "search/search.h"

#include <unistd.h>

#include <algorithm>
#include <charconv>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <mutex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "corner/parameters.h"
#include "run/jobs.h"
#include "run/markdown.h"
#include "run/output_folder.h"
#include "run/process.h"
#include "run/version.h"
#include "search/enhanced_de.h"
#include "search/evaluate.h"
#include "search/surrogate.h"
#include "weigh/contribution.h"
#include "weigh/weigh.h"

namespace fs = std::filesystem;

namespace refin::search {

namespace {

constexpr const char* kWriter = "refin search";
constexpr const char* kStateFile = "state.json";
constexpr const char* kSamplesFile = "samples.csv";
constexpr const char* kSurrogateFile = "surrogate.csv";

// An evaluation ends by the corner's own step and iteration counts; this limit only stops a child that hangs.
constexpr double kChildLimitSeconds = 7 * 24 * 3600.0;

// TEXT
std::string shortest(double value) {
  char buffer[64];
  auto written = std::to_chars(buffer, buffer + sizeof buffer, value);
  return std::string(buffer, written.ptr);
}

std::string decimal(double value, int decimals) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
  return buffer;
}

double read_double(const std::string& text, const std::string& what) {
  double value = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, value);
  if (text.empty() || error != std::errc() || stop != end || !std::isfinite(value))
    throw std::runtime_error(what + " '" + text + "' is not a number");
  return value;
}

std::string quoted(const std::string& text) {
  if (text.find_first_of(",\"\n") == std::string::npos) return text;
  std::string out = "\"";
  for (char c : text) out += c == '"' ? std::string("\"\"") : std::string(1, c);
  return out + "\"";
}

std::vector<std::string> csv_fields(const std::string& line) {
  std::vector<std::string> fields(1);
  bool inside = false;
  for (size_t k = 0; k < line.size(); ++k) {
    char c = line[k];
    if (inside) {
      if (c == '"' && k + 1 < line.size() && line[k + 1] == '"') {
        fields.back() += '"';
        ++k;
      } else if (c == '"') {
        inside = false;
      } else {
        fields.back() += c;
      }
    } else if (c == '"') {
      inside = true;
    } else if (c == ',') {
      fields.emplace_back();
    } else {
      fields.back() += c;
    }
  }
  if (inside) throw std::runtime_error("a quoted field is not closed");
  return fields;
}

std::string shell_word(const std::string& word) {
  if (!word.empty() && word.find_first_not_of("ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz0123456789_-+=.,/:@%") ==
                           std::string::npos)
    return word;
  std::string out = "'";
  for (char c : word) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

std::string last_line(const fs::path& log) {
  std::ifstream in(log);
  std::string line, last;
  while (std::getline(in, line))
    if (!line.empty()) last = line;
  return last;
}

void write_text(const fs::path& file, const std::string& text) {
  fs::path staged = file.parent_path() / ("." + file.filename().string() + "." + std::to_string(::getpid()));
  std::ofstream out(staged);
  out << text;
  out.close();
  if (!out) throw std::runtime_error("cannot write " + staged.string());
  fs::rename(staged, file);
}

nlohmann::json read_json(const fs::path& file) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error("cannot read " + file.string());
  try {
    return nlohmann::json::parse(in);
  } catch (const nlohmann::json::parse_error& error) {
    throw std::runtime_error(file.string() + " cannot be read as JSON: " + error.what());
  }
}

const std::vector<std::string> kColumns = {
    "phase", "corner", "x_phig_n", "x_phig_p", "x_hfin_nm", "x_tfin_nm", "x_lg_nm", "phig_n", "phig_p", "hfin_nm",
    "tfin_nm", "lg_nm", "lct_nm", "y", "delay", "power", "predicted", "status", "reason", "seconds"};

std::string optional_text(const std::optional<double>& value) { return value ? shortest(*value) : ""; }

}  // namespace

// CANDIDATES
// Ranges of Table I of the Orthrus paper, as src/corner/parameters.cpp enforces them; a unit test holds the two
// tables together. lext_nm is not searched, because it moves no simulated device.
const std::vector<SearchedParameter>& searched_parameters() {
  static const std::vector<SearchedParameter> table = {
      {"phig_n", 4.302, 4.312, 4},
      {"phig_p", 4.8631, 4.8731, 4},
      {"hfin_nm", 28, 36, 1},
      {"tfin_nm", 5.8, 7.2, 2},
      {"lg_nm", 17, 23, 2},
  };
  return table;
}

Candidate candidate_of(const Point& point, const std::string& flavour, const std::string& process) {
  const auto& table = searched_parameters();
  if (point.size() != table.size())
    throw std::invalid_argument("a point of " + std::to_string(point.size()) + " axes, not " +
                                std::to_string(table.size()));
  Candidate candidate;
  for (size_t axis = 0; axis < table.size(); ++axis) {
    const SearchedParameter& parameter = table[axis];
    double x = point[axis];
    if (!(x >= 0 && x <= 1)) throw std::invalid_argument(std::string(parameter.name) + " lies outside 0 to 1");
    std::string text = decimal(parameter.low + x * (parameter.high - parameter.low), parameter.decimals);
    double value = read_double(text, parameter.name);
    value = std::clamp(value, parameter.low, parameter.high);
    candidate.physical[parameter.name] = value;
    candidate.point.push_back((value - parameter.low) / (parameter.high - parameter.low));
    candidate.set += std::string(candidate.set.empty() ? "" : ",") + parameter.name + "=" + shortest(value);
  }
  corner::Corner parsed = corner::parse_corner(flavour, process, candidate.set);
  candidate.corner = parsed.name;
  candidate.physical["lct_nm"] = read_double(decimal(parsed.values.at("lct_nm"), 2), "lct_nm");
  return candidate;
}

bool too_many_failures(int failed, int evaluated) { return failed >= 2 && 4 * failed > evaluated; }

// SAMPLES
void write_samples(const fs::path& file, const std::vector<Sample>& samples) {
  std::ostringstream out;
  for (size_t k = 0; k < kColumns.size(); ++k) out << (k ? "," : "") << kColumns[k];
  out << "\n";
  for (const Sample& sample : samples) {
    out << sample.phase << "," << sample.candidate.corner;
    for (double x : sample.candidate.point) out << "," << shortest(x);
    for (const char* name : {"phig_n", "phig_p", "hfin_nm", "tfin_nm", "lg_nm", "lct_nm"})
      out << "," << shortest(sample.candidate.physical.at(name));
    out << "," << optional_text(sample.y) << "," << optional_text(sample.delay) << ","
        << optional_text(sample.power) << "," << optional_text(sample.predicted) << "," << sample.status << ","
        << quoted(sample.reason) << "," << decimal(sample.seconds, 1) << "\n";
  }
  write_text(file, out.str());
}

std::vector<Sample> read_samples(const fs::path& file, const std::string& flavour, const std::string& process) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error("cannot read " + file.string());
  std::string line;
  std::getline(in, line);
  std::string header;
  for (size_t k = 0; k < kColumns.size(); ++k) header += (k ? "," : "") + kColumns[k];
  if (line != header) throw std::runtime_error(file.string() + " does not begin with the header of refin search");

  std::vector<Sample> samples;
  int number = 1;
  while (std::getline(in, line)) {
    ++number;
    std::string where = file.string() + " line " + std::to_string(number);
    try {
      std::vector<std::string> fields = csv_fields(line);
      if (fields.size() != kColumns.size())
        throw std::runtime_error("holds " + std::to_string(fields.size()) + " fields, not " +
                                 std::to_string(kColumns.size()));
      Sample sample;
      double phase = read_double(fields[0], "phase");
      if (phase != std::floor(phase) || phase < 1) throw std::runtime_error("phase '" + fields[0] + "' is not a phase");
      sample.phase = static_cast<int>(phase);
      Point point;
      for (size_t axis = 0; axis < 5; ++axis) point.push_back(read_double(fields[2 + axis], kColumns[2 + axis]));
      sample.candidate = candidate_of(point, flavour, process);
      if (sample.candidate.corner != fields[1])
        throw std::runtime_error("its point names corner " + sample.candidate.corner + ", not " + fields[1]);
      if (sample.candidate.point != point) throw std::runtime_error("its point is not a rounded candidate");
      const char* physical[] = {"phig_n", "phig_p", "hfin_nm", "tfin_nm", "lg_nm", "lct_nm"};
      for (size_t k = 0; k < 6; ++k)
        if (read_double(fields[7 + k], physical[k]) != sample.candidate.physical.at(physical[k]))
          throw std::runtime_error(std::string(physical[k]) + " " + fields[7 + k] + " is not its point's value");
      std::optional<double>* figures[] = {&sample.y, &sample.delay, &sample.power, &sample.predicted};
      for (size_t k = 0; k < 4; ++k)
        if (!fields[13 + k].empty()) *figures[k] = read_double(fields[13 + k], kColumns[13 + k]);
      sample.status = fields[17];
      sample.reason = fields[18];
      sample.seconds = read_double(fields[19], "seconds");
      if (sample.status == "passed") {
        if (!sample.y || !sample.delay || !sample.power) throw std::runtime_error("a passed row lacks y, delay or power");
      } else if (sample.status == "failed" || sample.status == "error") {
        if (sample.y) throw std::runtime_error("a failed row holds a y");
      } else {
        throw std::runtime_error("status '" + sample.status + "' is not passed, failed or error");
      }
      samples.push_back(sample);
    } catch (const std::exception& error) {
      throw std::runtime_error(where + ": " + error.what());
    }
  }
  return samples;
}

std::string history_mismatch(const nlohmann::json& state, const nlohmann::json& history_state) {
  const std::pair<const char*, std::vector<std::string>> fields[] = {
      {"reference", {"reference", "library_sha256"}},
      {"reference", {"reference", "fixed_sha256"}},
      {"design", {"design", "sha256"}},
      {"lambda", {"settings", "lambda"}},
      {"weights", {"settings", "weights"}},
  };
  for (const auto& [name, path] : fields) {
    const nlohmann::json* ours = &state;
    const nlohmann::json* theirs = &history_state;
    for (const std::string& key : path) {
      ours = ours->is_object() && ours->contains(key) ? &ours->at(key) : nullptr;
      theirs = theirs->is_object() && theirs->contains(key) ? &theirs->at(key) : nullptr;
      if (!ours || !theirs) break;
    }
    if (!ours || !theirs || *ours != *theirs) return name;
  }
  return "";
}

namespace {

// SEARCH RUN
struct Context {
  SearchOptions options;
  fs::path folder, reference;
  std::string flavour, process;
  nlohmann::json state;
  std::vector<Sample> samples;          // this search's own, in phase order
  std::vector<Sample> history;          // passed rows of --history
  std::vector<std::string> surrogate_rows;
  int evaluations_at_once = 1, evaluation_jobs = 1;
};

struct Job {
  Candidate candidate;
  std::optional<double> predicted;
};

std::vector<std::string> evaluate_arguments(const Context& context, const Candidate& candidate) {
  return {"evaluate",        "--reference", context.reference.string(),
          "--set",           candidate.set, "-o",
          (context.folder / "corners" / candidate.corner).string(),
          "--refine-rounds", std::to_string(context.options.refine_rounds),
          "--jobs",          std::to_string(context.evaluation_jobs),
          "--weights",       context.options.weights};
}

std::string command_line(const std::string& binary, const std::vector<std::string>& arguments) {
  std::string line = shell_word(binary);
  for (const std::string& argument : arguments) line += " " + shell_word(argument);
  return line;
}

// Reads a corner's evaluation.json back into the sample; false when there is none that this search can take.
bool read_evaluation(const Context& context, const fs::path& corner, Sample& sample) {
  fs::path file = corner / kEvaluationFile;
  if (!fs::is_regular_file(file)) return false;
  nlohmann::json evaluation;
  try {
    evaluation = read_json(file);
    const nlohmann::json& reference = evaluation.at("reference");
    if (reference.at("library_sha256") != context.state["reference"]["library_sha256"] ||
        reference.at("fixed_sha256") != context.state["reference"]["fixed_sha256"] ||
        evaluation.at("parameters").at("corner") != sample.candidate.corner ||
        evaluation.at("weights") != context.options.weights ||
        evaluation.at("refine_rounds") != context.options.refine_rounds)
      return false;
    sample.status = evaluation.at("status").get<std::string>();
    sample.seconds = evaluation.value("seconds", 0.0);
    if (sample.status == "passed") {
      sample.y = evaluation.at("y").get<double>();
      sample.delay = evaluation.at("delay").get<double>();
      sample.power = evaluation.at("power").get<double>();
      sample.reason.clear();
    } else {
      sample.reason = evaluation.value("reason", nlohmann::json("")).is_string()
                          ? evaluation.at("reason").get<std::string>()
                          : "no reason recorded";
    }
    return true;
  } catch (const std::exception& error) {
    sample.status = "failed";
    sample.reason = "unreadable " + file.string() + ": " + error.what();
    return true;
  }
}

std::vector<Sample> evaluate_phase(Context& context, int phase, const std::vector<Job>& jobs) {
  fs::create_directories(context.folder / "jobs");
  fs::create_directories(context.folder / "logs");
  fs::create_directories(context.folder / "corners");
  std::string lines;
  for (const Job& job : jobs) lines += command_line(context.options.binary, evaluate_arguments(context, job.candidate)) + "\n";
  write_text(context.folder / "jobs" / ("phase" + std::to_string(phase) + ".txt"), lines);

  std::vector<Sample> results(jobs.size());
  std::vector<std::function<void(int)>> work;
  std::mutex print;
  for (size_t k = 0; k < jobs.size(); ++k) {
    Sample& sample = results[k];
    sample.phase = phase;
    sample.candidate = jobs[k].candidate;
    sample.predicted = jobs[k].predicted;
    fs::path corner = context.folder / "corners" / sample.candidate.corner;

    // A passed evaluation from an earlier run of this search is taken as it stands.
    Sample earlier = sample;
    if (read_evaluation(context, corner, earlier) && earlier.status == "passed") {
      sample = earlier;
      continue;
    }
    work.push_back([&context, &results, &print, k, corner, phase](int) {
      Sample& sample = results[k];
      run::Program program;
      program.path = context.options.binary;
      program.arguments = evaluate_arguments(context, sample.candidate);
      program.folder = context.folder;
      program.log = context.folder / "logs" / (sample.candidate.corner + ".log");
      program.time_limit_seconds = kChildLimitSeconds;
      program.what = "evaluation " + sample.candidate.corner;
      auto started = std::chrono::steady_clock::now();
      int status = -1;
      try {
        fs::remove(corner / kEvaluationFile);
        status = run::run_program(program).status;
      } catch (const std::exception& error) {
        sample.status = "error";
        sample.reason = error.what();
      }
      if (status >= 0) {
        bool read = read_evaluation(context, corner, sample);
        if (status == 0 && (!read || sample.status != "passed")) {
          sample.status = "failed";
          sample.reason = "refin evaluate exited 0 without a passed " + std::string(kEvaluationFile);
        } else if (status != 0 && (!read || sample.status == "passed")) {
          sample.status = status == 2 ? "failed" : "error";
          sample.y = sample.delay = sample.power = std::nullopt;
          std::string said = last_line(program.log);
          sample.reason = "refin evaluate exited " + std::to_string(status) + (said.empty() ? "" : ": " + said);
        }
      }
      if (sample.status.empty()) sample.status = "error";
      if (sample.status != "passed") sample.y = sample.delay = sample.power = std::nullopt;
      if (sample.seconds == 0)
        sample.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
      std::lock_guard<std::mutex> hold(print);
      std::cerr << "refin search: phase " << phase << " " << sample.candidate.corner << " " << sample.status
                << (sample.y ? " y " + shortest(*sample.y) : "") << "\n";
    });
  }
  if (!work.empty()) run::run_jobs(work, context.evaluations_at_once);
  return results;
}

// STATE
void save(Context& context) {
  write_samples(context.folder / kSamplesFile, context.samples);
  std::string surrogate = "iteration,training_points,training_r2,holdout_r2,holdout_points,leave_one_out,"
                          "verified_r2,verified_points\n";
  for (const std::string& row : context.surrogate_rows) surrogate += row + "\n";
  write_text(context.folder / kSurrogateFile, surrogate);
  write_text(context.folder / kStateFile, context.state.dump(2) + "\n");
}

nlohmann::json settings_of(const SearchOptions& options) {
  return {{"lambda", options.lambda},         {"weights", options.weights},   {"seed", options.seed},
          {"samples", options.samples},       {"iterations", options.iterations}, {"top", options.top},
          {"population", options.population}, {"generations", options.generations},
          {"mutation", options.mutation},     {"crossover", options.crossover}, {"threshold", options.threshold},
          {"penalty", options.penalty},       {"epochs", options.epochs},   {"learning_rate", options.learning_rate},
          {"refine_rounds", options.refine_rounds}};
}

int failed_count(const std::vector<Sample>& rows) {
  return static_cast<int>(std::count_if(rows.begin(), rows.end(), [](const Sample& s) { return s.status != "passed"; }));
}

// Appends a phase's rows; returns false when the phase failed by the failure rule.
bool finish_phase(Context& context, int phase, const std::vector<Sample>& rows) {
  context.samples.insert(context.samples.end(), rows.begin(), rows.end());
  int failed = failed_count(rows);
  if (too_many_failures(failed, static_cast<int>(rows.size()))) {
    context.state["stopped"] = "phase " + std::to_string(phase) + ": " + std::to_string(failed) + " of " +
                               std::to_string(rows.size()) + " evaluations failed, more than a quarter";
    save(context);
    return false;
  }
  context.state["phase"] = phase;
  context.state.erase("stopped");
  save(context);
  return true;
}

std::vector<Sample> training_set(const Context& context) {
  std::vector<Sample> set;
  for (const Sample& sample : context.samples)
    if (sample.status == "passed") set.push_back(sample);
  set.insert(set.end(), context.history.begin(), context.history.end());
  return set;
}

std::vector<Point> evaluated_points(const Context& context) {
  std::vector<Point> points;
  for (const Sample& sample : context.samples) points.push_back(sample.candidate.point);
  for (const Sample& sample : context.history) points.push_back(sample.candidate.point);
  return points;
}

std::string r2_text(double value) { return std::isfinite(value) ? shortest(value) : ""; }

bool run_iteration(Context& context, int iteration) {
  const SearchOptions& options = context.options;
  int phase = iteration + 1;
  std::vector<Sample> data = training_set(context);
  if (data.size() < 4)
    throw std::runtime_error("only " + std::to_string(data.size()) + " evaluations passed, too few to train the "
                             "surrogate on");
  std::vector<Point> inputs;
  std::vector<double> outputs;
  for (const Sample& sample : data) {
    inputs.push_back(sample.candidate.point);
    outputs.push_back(*sample.y);
  }

  // SURROGATE
  SurrogateSettings network;
  network.learning_rate = options.learning_rate;
  network.epochs = options.epochs;
  std::uint64_t network_seed = options.seed * 1000 + static_cast<std::uint64_t>(iteration);
  Surrogate surrogate;
  surrogate.train(inputs, outputs, network_seed, network);
  FitQuality quality = fit_quality(inputs, outputs, network_seed, network);

  // ENHANCED DE
  std::mt19937_64 random = phase_stream(options.seed, phase);
  std::vector<size_t> order(data.size());
  for (size_t k = 0; k < order.size(); ++k) order[k] = k;
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return *data[a].y < *data[b].y; });
  std::vector<Point> start;
  for (size_t k = 0; k < order.size() && static_cast<int>(start.size()) < options.population; ++k)
    start.push_back(data[order[k]].candidate.point);
  if (static_cast<int>(start.size()) < options.population) {
    std::vector<Point> fill = latin_hypercube(options.population - static_cast<int>(start.size()), 5, random);
    start.insert(start.end(), fill.begin(), fill.end());
  }
  DeSettings de;
  de.population = options.population;
  de.generations = options.generations;
  de.mutation = options.mutation;
  de.crossover = options.crossover;
  de.threshold = options.threshold;
  de.penalty = options.penalty;
  std::vector<Point> evaluated = evaluated_points(context);
  Predictor predict = [&](const Point& point) { return surrogate.predict(point); };
  DeOutcome outcome = enhanced_de(predict, start, evaluated, de, random);
  std::vector<Point> picks = verification_points(outcome.archive, evaluated, options.top, options.threshold);

  // VERIFICATION
  // A pick that rounds onto a corner already evaluated is that evaluation, so it is not run again.
  std::set<std::string> names;
  for (const Sample& sample : context.samples) names.insert(sample.candidate.corner);
  for (const Sample& sample : context.history) names.insert(sample.candidate.corner);
  std::vector<Job> jobs;
  for (const Point& pick : picks) {
    Candidate candidate = candidate_of(pick, context.flavour, context.process);
    if (!names.insert(candidate.corner).second) continue;
    jobs.push_back({candidate, surrogate.predict(candidate.point)});
  }
  std::vector<Sample> rows = evaluate_phase(context, phase, jobs);

  std::vector<double> truth, predicted;
  for (const Sample& row : rows)
    if (row.status == "passed") {
      truth.push_back(*row.y);
      predicted.push_back(*row.predicted);
    }
  // R^2 needs three points and some spread of y; without them the figure is left empty.
  double verified = std::nan("");
  try {
    if (truth.size() >= 3) verified = r_squared(truth, predicted);
  } catch (const std::invalid_argument&) {
  }
  context.surrogate_rows.push_back(std::to_string(iteration) + "," + std::to_string(data.size()) + "," +
                                   r2_text(quality.training) + "," + r2_text(quality.holdout) + "," +
                                   std::to_string(quality.holdout_points) + "," +
                                   (quality.leave_one_out ? "yes" : "no") + "," + r2_text(verified) + "," +
                                   std::to_string(truth.size()));
  return finish_phase(context, phase, rows);
}

// BEST CORNER
struct BestOutcome {
  std::optional<Sample> best;
  std::vector<std::pair<std::string, std::string>> missed;   // corner, error
  int weigh_status = 0;
  std::string weigh_error;
  bool ran_check = false;
};

int run_child(const Context& context, const std::vector<std::string>& arguments, const std::string& log_name) {
  fs::create_directories(context.folder / "logs");
  run::Program program;
  program.path = context.options.binary;
  program.arguments = arguments;
  program.folder = context.folder;
  program.log = context.folder / "logs" / log_name;
  program.time_limit_seconds = kChildLimitSeconds;
  program.what = arguments.front() + " of the best corner";
  return run::run_program(program).status;
}

BestOutcome build_best(Context& context) {
  BestOutcome outcome;
  std::vector<const Sample*> ranked;
  for (const Sample& sample : context.samples)
    if (sample.status == "passed") ranked.push_back(&sample);
  std::stable_sort(ranked.begin(), ranked.end(), [](const Sample* a, const Sample* b) { return *a->y < *b->y; });

  nlohmann::json manifest = run::read_corner(context.reference).manifest;
  fs::path cells = context.folder / "best_cells.txt";
  std::string list;
  for (const auto& cell : manifest.at("cell_list")) list += cell.get<std::string>() + "\n";
  write_text(cells, list);

  std::string jobs = std::to_string(std::max(1, context.options.jobs));
  // The best corner is the search's product, so it gets refin corner's own grid refinement whatever the
  // evaluations ran with.
  fs::path best = context.folder / "best";
  for (const Sample* sample : ranked) {
    std::string name = sample->candidate.corner;
    int built = run_child(context,
                          {"corner", "--flavour", context.flavour, "--process", context.process, "--set",
                           sample->candidate.set, "--cells", cells.string(), "-o", best.string(), "--jobs", jobs},
                          "best_corner.log");
    if (built != 0) {
      outcome.missed.emplace_back(name, "refin corner exited " + std::to_string(built) + ": " +
                                            last_line(context.folder / "logs" / "best_corner.log"));
      continue;
    }
    int checked = run_child(context, {"check", best.string(), "--against", "ngspice", "--jobs", jobs}, "best_check.log");
    if (checked == 1) {
      outcome.missed.emplace_back(name, "refin check exited 1: " + last_line(context.folder / "logs" / "best_check.log"));
      continue;
    }
    if (checked != 0)
      throw std::runtime_error("refin check of " + best.string() + " could not run (status " +
                               std::to_string(checked) + "): " + last_line(context.folder / "logs" / "best_check.log"));
    outcome.ran_check = true;
    outcome.best = *sample;
    outcome.weigh_status = run_child(context,
                                     {"weigh", "--lib", best.string(), "--fixed", context.reference.string(),
                                      "--weights", context.options.weights, "--paths", "10", "--jobs", jobs},
                                     "best_weigh.log");
    if (outcome.weigh_status != 0) outcome.weigh_error = last_line(context.folder / "logs" / "best_weigh.log");
    break;
  }
  fs::remove(cells);
  return outcome;
}

// REPORT
std::string paper_value(const std::string& name) {
  static const std::map<std::string, std::string> paper = {
      {"samples", "not given"}, {"iterations", "2"},   {"top", "5"},          {"population", "100"},
      {"generations", "20"},    {"mutation", "0.8"},   {"crossover", "0.9"},  {"threshold", "0.1"},
      {"penalty", "1000"},      {"epochs", "1500"},    {"learning_rate", "0.02"}};
  auto found = paper.find(name);
  return found == paper.end() ? "" : found->second;
}

void write_report(const Context& context, const BestOutcome* best, double seconds) {
  const SearchOptions& options = context.options;
  std::ostringstream out;
  out << "# refin search\n\n"
      << "refin " << run::version_text() << ", reference `" << context.reference.string() << "`, design `"
      << context.state["design"]["path"].get<std::string>() << "`.\n\n"
      << "## Settings\n\n| setting | used | Orthrus paper |\n|---|--:|--:|\n";
  const std::pair<const char*, std::string> rows[] = {
      {"samples", std::to_string(options.samples)},     {"iterations", std::to_string(options.iterations)},
      {"top", std::to_string(options.top)},             {"population", std::to_string(options.population)},
      {"generations", std::to_string(options.generations)}, {"mutation", shortest(options.mutation)},
      {"crossover", shortest(options.crossover)},       {"threshold", shortest(options.threshold)},
      {"penalty", shortest(options.penalty)},           {"epochs", std::to_string(options.epochs)},
      {"learning_rate", shortest(options.learning_rate)}, {"lambda", options.lambda},
      {"weights", options.weights},                     {"seed", std::to_string(options.seed)},
      {"refine_rounds", std::to_string(options.refine_rounds)}};
  for (const auto& [name, value] : rows) {
    std::string paper = paper_value(name);
    out << "| " << name << " | " << value << " | " << (paper.empty() ? "-" : paper) << " |\n";
  }
  SurrogateSettings network;
  out << "\nThe paper gives no L2 weight, batch size or count of initial samples, so ours are an L2 weight of "
      << shortest(network.l2) << ", batches of " << network.batch_size << " points and 40 samples.\n\n"
      << "The search runs over phig_n, phig_p, hfin_nm, tfin_nm and lg_nm. lext_nm stays at 5 nm and lct_nm is "
         "derived from the contacted poly pitch rule, because refin has no layout extraction and lext moves no "
         "simulated device. Searched, it would be a flat axis of the surrogate, and one corner could be evaluated "
         "under several names.\n\n"
      << "The distance penalty keeps every verified point at least PT (" << shortest(options.threshold)
      << ") from the others in normalised distance, so the search resolves the optimum only to about PT, which is "
      << decimal(options.threshold * 10, 2) << " mV of phig, " << decimal(options.threshold * 8, 2) << " nm of hfin, "
      << decimal(options.threshold * 1.4, 2) << " nm of tfin and " << decimal(options.threshold * 6, 2)
      << " nm of lg along one axis.\n\n";

  // SURROGATE
  out << "## Surrogate\n\nR^2 on the verified points comes first, because only those points were unseen when they "
         "were chosen.\n\n| iteration | verified R^2 | verified points | training R^2 | training points | hold-out R^2 "
         "| hold-out points | hold-out kind |\n|--:|--:|--:|--:|--:|--:|--:|---|\n";
  for (const std::string& row : context.surrogate_rows) {
    std::vector<std::string> f = csv_fields(row);
    auto figure = [](const std::string& text) { return text.empty() ? std::string("n/a") : run::fixed(std::stod(text), 4); };
    out << "| " << f[0] << " | " << figure(f[6]) << " | " << f[7] << " | " << figure(f[2]) << " | " << f[1] << " | "
        << figure(f[3]) << " | " << f[4] << " | " << (f[5] == "yes" ? "leave-one-out" : "20 % hold-out") << " |\n";
  }

  // BEST
  out << "\n## Best point\n\n";
  if (best && best->best) {
    const Sample& sample = *best->best;
    out << "The best evaluated point is `" << sample.candidate.corner << "` (phase " << sample.phase << ").\n\n"
        << "| figure | best | reference |\n|---|--:|--:|\n"
        << "| y | " << decimal(*sample.y, 6) << " | " << decimal(context.state["reference_y"].get<double>(), 6) << " |\n"
        << "| Delay(C) | " << decimal(*sample.delay, 6) << " | 1.000000 |\n"
        << "| Power(C) | " << decimal(*sample.power, 6) << " | 1.000000 |\n";
    for (const char* name : {"phig_n", "phig_p", "hfin_nm", "tfin_nm", "lg_nm", "lct_nm"})
      out << "| " << name << " | " << shortest(sample.candidate.physical.at(name)) << " | |\n";
    out << "\nThe corner is rebuilt in `best/` with the reference's whole cell list and refin corner's default grid "
           "refinement, and `refin check` passed on it. "
        << "`refin weigh --fixed --paths 10` on it "
        << (best->weigh_status == 0 ? "passed" : "exited " + std::to_string(best->weigh_status) + ": " + best->weigh_error)
        << ". The y above is the evaluation's.\n";
    if (best->weigh_status == 1)
      out << "\nThe best corner's worst replayed path misses the bound of 10 % (`best/weigh/report.md`), so the "
             "search ends with status 1.\n";
  } else if (best) {
    out << "No evaluated corner passed its check in `best/`.\n";
  } else {
    out << "The search has not reached its end, so no best corner was built.\n";
  }
  if (best && !best->missed.empty()) {
    out << "\n| corner missed in best/ | error |\n|---|---|\n";
    for (const auto& [name, error] : best->missed) out << "| " << name << " | " << run::cell_text(error) << " |\n";
  }

  // FAILURES AND COUNTS
  int failed = failed_count(context.samples);
  out << "\n## Evaluations\n\n";
  if (failed > 0) {
    out << "| phase | corner | status | reason |\n|--:|---|---|---|\n";
    for (const Sample& sample : context.samples)
      if (sample.status != "passed")
        out << "| " << sample.phase << " | " << sample.candidate.corner << " | " << sample.status << " | "
            << run::cell_text(sample.reason) << " |\n";
    out << "\n";
  }
  double evaluation_seconds = 0;
  for (const Sample& sample : context.samples) evaluation_seconds += sample.seconds;
  out << "| figure | value |\n|---|--:|\n| evaluations | " << context.samples.size() << " |\n| failed | " << failed
      << " |\n| history points | " << context.history.size() << " |\n| evaluation seconds, summed | "
      << decimal(evaluation_seconds, 1) << " |\n| wall seconds of this run | " << decimal(seconds, 1) << " |\n";
  if (context.state.contains("stopped"))
    out << "\nThe search stopped: " << context.state["stopped"].get<std::string>() << ".\n";
  write_text(context.folder / "report.md", out.str());
}

// REFUSALS
nlohmann::json reference_state(const fs::path& reference, const SearchOptions& options, const fs::path& design,
                               double lambda, std::string& flavour, std::string& process) {
  nlohmann::json manifest = run::read_corner(reference).manifest;
  flavour = manifest.at("flavour").get<std::string>();
  process = manifest.at("process").get<std::string>();
  if (flavour != "L")
    throw std::runtime_error("the reference " + reference.string() + " is of flavour " + flavour +
                             "; refin search takes flavour L only, because the paper's phig ranges lie 55 to 70 mV "
                             "from the R and SL cards, so every candidate would be an L-like device");
  std::string weigh_command = "refin weigh --design " + options.design + " --lib " + reference.string() +
                              " --lambda " + options.lambda;
  fs::path fixed = reference / "weigh" / weigh::kFixedFile;
  if (!fs::is_regular_file(fixed))
    throw std::runtime_error("the reference holds no weigh of the design (" + fixed.string() + "); run " +
                             weigh_command + " first");
  nlohmann::json record = read_json(fixed);
  if (record.value("library_sha256", "") != manifest.at("library_sha256"))
    throw std::runtime_error(fixed.string() + " was written for another library; run " + weigh_command + " again");
  if (record.value("design_sha256", "") != run::file_digest(design))
    throw std::runtime_error("the reference's weigh is of another design (" + record.value("design", "?") +
                             "); run " + weigh_command + " first");
  if (record.value("lambda", -1.0) != lambda)
    throw std::runtime_error("the reference's weigh took lambda " + shortest(record.value("lambda", -1.0)) +
                             ", not " + options.lambda + "; run " + weigh_command + " first");
  return {{"folder", reference.string()},
          {"library_sha256", manifest.at("library_sha256")},
          {"fixed_sha256", run::file_digest(fixed)},
          {"top", record.value("top", "")}};
}

}  // namespace

int run_search(const SearchOptions& options) {
  auto started = std::chrono::steady_clock::now();
  Context context;
  context.options = options;

  // INPUTS
  weigh::parse_weights(options.weights);
  double lambda = read_double(options.lambda, "--lambda");
  if (options.binary.empty()) throw std::runtime_error("no refin binary to run the evaluations");
  fs::path design = fs::absolute(options.design);
  if (!fs::is_regular_file(design)) throw std::runtime_error("--design " + options.design + " is not a file");
  context.reference = run::absolute_folder(options.reference);
  run::CornerLock reference_lock(context.reference, true);
  nlohmann::json reference =
      reference_state(context.reference, options, design, lambda, context.flavour, context.process);

  // OUTPUT FOLDER
  // The folder is the search's own: absent, or one that an earlier refin search wrote and left its state in.
  context.folder = run::normalised_folder(options.output, "-o");
  if (context.folder == context.reference ||
      std::mismatch(context.reference.begin(), context.reference.end(), context.folder.begin()).first ==
          context.reference.end())
    throw std::runtime_error("-o " + context.folder.string() + " lies in the reference corner; nothing was done");
  run::CornerLock lock(context.folder);
  bool resumed = fs::exists(fs::symlink_status(context.folder));
  nlohmann::json earlier;
  if (resumed) {
    fs::path state = context.folder / kStateFile;
    if (!fs::is_directory(fs::symlink_status(context.folder)) || !fs::is_regular_file(fs::symlink_status(state)))
      throw std::runtime_error("-o " + context.folder.string() + " exists and is not a folder that refin search "
                               "wrote (no " + kStateFile + "); nothing was done");
    earlier = read_json(state);
    if (earlier.value("written_by", "") != kWriter)
      throw std::runtime_error(state.string() + " was not written by refin search; nothing was done");
  }

  context.state = {{"written_by", kWriter},
                   {"version", run::version()},
                   {"commit", run::commit()},
                   {"settings", settings_of(options)},
                   {"reference", reference},
                   {"reference_y", weigh::parse_weights(options.weights).delay + weigh::parse_weights(options.weights).power},
                   {"design", {{"path", design.string()}, {"sha256", run::file_digest(design)}}},
                   {"phase", 0}};

  // HISTORY
  if (!options.history.empty()) {
    fs::path file = fs::absolute(options.history);
    fs::path history_state = file.parent_path() / kStateFile;
    if (!fs::is_regular_file(history_state))
      throw std::runtime_error("--history " + file.string() + " has no " + kStateFile + " beside it");
    std::string field = history_mismatch(context.state, read_json(history_state));
    if (!field.empty())
      throw std::runtime_error("--history " + file.string() + " is of another " + field + " than this search");
    for (const Sample& sample : read_samples(file, context.flavour, context.process))
      if (sample.status == "passed") context.history.push_back(sample);
    context.state["history"] = {{"file", file.string()}, {"sha256", run::file_digest(file)}};
  }

  // RESUMPTION
  if (resumed) {
    for (const char* key : {"settings", "reference", "design", "history"}) {
      nlohmann::json ours = context.state.value(key, nlohmann::json());
      nlohmann::json theirs = earlier.value(key, nlohmann::json());
      if (ours == theirs) continue;
      std::string differing = key;
      if (ours.is_object() && theirs.is_object())
        for (const auto& [name, value] : ours.items())
          if (!theirs.contains(name) || theirs[name] != value) {
            differing += " " + name;
            break;
          }
      throw std::runtime_error(context.folder.string() + " holds a search of another " + differing +
                               "; run it again with its own settings or give another -o");
    }
    int phase = earlier.value("phase", 0);
    for (const Sample& sample : read_samples(context.folder / kSamplesFile, context.flavour, context.process))
      if (sample.phase <= phase) context.samples.push_back(sample);
    std::ifstream in(context.folder / kSurrogateFile);
    std::string line;
    std::getline(in, line);
    while (std::getline(in, line)) {
      std::vector<std::string> fields = csv_fields(line);
      if (fields.size() != 8) throw std::runtime_error(kSurrogateFile + std::string(" holds a garbled row: ") + line);
      if (read_double(fields[0], "iteration") + 1 <= phase) context.surrogate_rows.push_back(line);
    }
    context.state["phase"] = phase;
    if (earlier.contains("best")) {
      std::cout << "refin search: " << context.folder.string() << " has finished; its best corner is "
                << earlier["best"].get<std::string>() << "\n";
      return 0;
    }
  } else {
    fs::create_directories(context.folder);
    save(context);
  }

  // WORKERS
  int jobs = options.jobs > 0 ? options.jobs : std::max(1, static_cast<int>(std::thread::hardware_concurrency()));
  context.evaluations_at_once = std::max(1, jobs / 2);
  context.evaluation_jobs = std::max(1, jobs / context.evaluations_at_once);
  context.options.jobs = jobs;

  // PHASES
  int last = 1 + options.iterations;
  int stop = options.phases > 0 ? std::min(options.phases, last) : last;
  for (int phase = context.state["phase"].get<int>() + 1; phase <= stop; ++phase) {
    bool passed = true;
    if (phase == 1) {
      std::mt19937_64 random = phase_stream(options.seed, 1);
      std::set<std::string> names;
      std::vector<Job> points;
      for (const Point& point : latin_hypercube(options.samples, 5, random)) {
        Candidate candidate = candidate_of(point, context.flavour, context.process);
        if (names.insert(candidate.corner).second) points.push_back({candidate, std::nullopt});
      }
      passed = finish_phase(context, 1, evaluate_phase(context, 1, points));
    } else {
      passed = run_iteration(context, phase - 1);
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    if (!passed) {
      write_report(context, nullptr, seconds);
      std::cerr << "refin search: " << context.state["stopped"].get<std::string>() << "; see "
                << (context.folder / "report.md").string() << "\n";
      return 1;
    }
  }
  if (stop < last) {
    write_report(context, nullptr, std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count());
    std::cout << "refin search: stopped after phase " << stop << " as asked; run it again to go on\n";
    return 0;
  }

  // BEST
  BestOutcome best = build_best(context);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  if (best.best) context.state["best"] = best.best->candidate.corner;
  write_text(context.folder / kStateFile, context.state.dump(2) + "\n");
  write_report(context, &best, seconds);
  std::cout << (context.folder / "report.md").string() << "\n";
  if (!best.best) {
    std::cerr << "refin search: no evaluated corner passed its check in best/\n";
    return 1;
  }
  std::cout << "best " << best.best->candidate.corner << "\ny " << shortest(*best.best->y) << "\ndelay "
            << shortest(*best.best->delay) << "\npower " << shortest(*best.best->power) << "\n";
  if (best.weigh_status == 1)
    std::cerr << "refin search: the best corner's timed paths miss their bound: " << best.weigh_error << "\n";
  return best_corner_status(best.weigh_status);
}

int best_corner_status(int weigh_status) {
  if (weigh_status == 0 || weigh_status == 1) return weigh_status;
  return 3;
}

}  // namespace refin::search

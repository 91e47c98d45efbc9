#include "search/evaluate.h"

#include <unistd.h>

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>
#include <optional>
#include <stdexcept>
#include <vector>

#include "corner/corner.h"
#include "run/output_folder.h"
#include "run/version.h"
#include "weigh/contribution.h"
#include "weigh/weigh.h"

namespace fs = std::filesystem;

namespace refin::search {

namespace {

// A folder of its own under /tmp for the cell list, removed when the evaluation ends
class ListFolder {
 public:
  ListFolder() {
    std::string pattern = (fs::temp_directory_path() / "refin_evaluate_XXXXXX").string();
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    if (!::mkdtemp(buffer.data())) throw std::runtime_error("cannot make a folder from " + pattern);
    path_ = buffer.data();
  }
  ~ListFolder() {
    std::error_code ignored;
    fs::remove_all(path_, ignored);
  }
  ListFolder(const ListFolder&) = delete;
  ListFolder& operator=(const ListFolder&) = delete;
  const fs::path& path() const { return path_; }

 private:
  fs::path path_;
};

std::string number(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

// Written beside the corner and renamed into it under the corner's lock.
void write_evaluation(const fs::path& corner, const nlohmann::json& evaluation) {
  run::CornerLock lock(corner);
  fs::path staged = corner.parent_path() / ("." + corner.filename().string() + ".evaluation." + std::to_string(::getpid()));
  std::ofstream out(staged);
  out << evaluation.dump(2) << "\n";
  out.close();
  if (!out) throw std::runtime_error("cannot write " + staged.string());
  fs::rename(staged, corner / kEvaluationFile);
}

}  // namespace

int run_evaluate(const EvaluateOptions& options) {
  auto started = std::chrono::steady_clock::now();
  weigh::parse_weights(options.weights);

  // REFERENCE
  fs::path reference = run::absolute_folder(options.reference);
  std::vector<std::string> full_names = weigh::fixed_cells(options.reference);
  nlohmann::json reference_manifest = run::read_corner(reference).manifest;
  std::string flavour = reference_manifest.at("flavour").get<std::string>();
  std::string suffix = refin::corner::flavour_of(flavour).cell_suffix;
  std::vector<std::string> cells;
  for (const std::string& name : full_names) {
    if (name.size() <= suffix.size() || name.compare(name.size() - suffix.size(), suffix.size(), suffix) != 0)
      throw std::runtime_error("cell " + name + " of the mapped netlist of " + reference.string() +
                               " does not end in " + suffix);
    cells.push_back(name.substr(0, name.size() - suffix.size()));
  }

  // The reference would lose its record and most of its cells.
  fs::path target = run::normalised_folder(options.output, "-o");
  std::error_code error;
  if (target == reference || fs::equivalent(target, reference, error))
    throw std::runtime_error("-o " + target.string() + " is the reference corner; nothing was replaced");

  // CORNER
  ListFolder list;
  fs::path cells_file = list.path() / "cells.txt";
  std::ofstream(cells_file) << [&] {
    std::string text;
    for (const std::string& cell : cells) text += cell + "\n";
    return text;
  }();
  refin::corner::CornerOptions corner;
  corner.flavour = flavour;
  corner.process = reference_manifest.at("process").get<std::string>();
  corner.set = options.set;
  corner.cells_file = cells_file.string();
  corner.output = options.output;
  corner.jobs = options.jobs;
  corner.refine_rounds = options.refine_rounds;
  int corner_status = 0;
  try {
    corner_status = refin::corner::run_corner(corner);
  } catch (const refin::corner::NoCellPassed& error) {
    std::cerr << "refin: the evaluation failed, and no corner folder holds it: " << error.what() << "\n";
    return 2;
  }
  const fs::path& folder = target;
  nlohmann::json manifest = run::read_corner(folder).manifest;

  nlohmann::json evaluation;
  evaluation["written_by"] = "refin evaluate";
  evaluation["version"] = run::version();
  evaluation["commit"] = run::commit();
  evaluation["reference"] = {{"folder", reference.string()},
                             {"library_sha256", reference_manifest.at("library_sha256")},
                             {"fixed_sha256", run::file_digest(reference / "weigh" / weigh::kFixedFile)}};
  evaluation["parameters"] = {{"given", options.set},
                              {"applied", manifest.value("parameters", nlohmann::json::object())},
                              {"corner", manifest.at("corner")}};
  evaluation["flavour"] = flavour;
  evaluation["process"] = corner.process;
  evaluation["cells"] = cells;
  evaluation["weights"] = options.weights;
  evaluation["refine_rounds"] = options.refine_rounds;
  evaluation["workers"] = manifest.at("workers");
  long transients = 0;
  const nlohmann::json built = manifest.value("cells", nlohmann::json::object());
  for (const auto& [cell, record] : built.items())
    transients += record.value("transients", 0L);
  evaluation["transients"] = transients;
  evaluation["corner_seconds"] = manifest.at("seconds");

  // CELLS LEFT OUT
  std::string reason;
  const nlohmann::json left_out = manifest.value("left_out", nlohmann::json::array());
  for (const nlohmann::json& entry : left_out)
    reason += (reason.empty() ? "" : "; ") + entry.value("cell", std::string("?")) + " left out: " +
              entry.value("reason", std::string("?"));
  if (reason.empty() && corner_status != 0)
    reason = "refin corner ended with status " + std::to_string(corner_status);

  // WEIGH WITH THE REFERENCE'S WEIGHTS
  int status = 0;
  std::optional<weigh::Objective> objective;
  if (reason.empty()) {
    try {
      weigh::WeighOptions fixed_weigh;
      fixed_weigh.corner = folder.string();
      fixed_weigh.fixed = reference.string();
      fixed_weigh.weights = options.weights;
      fixed_weigh.templates = options.templates;
      fixed_weigh.jobs = options.jobs;
      objective.emplace();
      if (weigh::run_weigh(fixed_weigh, &*objective) != 0) throw std::runtime_error("the weigh of the corner failed");
    } catch (const std::exception& error) {
      objective.reset();
      reason = std::string("weigh --fixed could not run: ") + error.what();
      status = 3;
    }
  } else {
    status = 2;
  }

  evaluation["status"] = objective ? "passed" : status == 2 ? "failed" : "error";
  evaluation["reason"] = objective ? nlohmann::json() : nlohmann::json(reason);
  evaluation["y"] = objective ? nlohmann::json(objective->y) : nlohmann::json();
  evaluation["delay"] = objective ? nlohmann::json(objective->delay) : nlohmann::json();
  evaluation["power"] = objective ? nlohmann::json(objective->power) : nlohmann::json();
  evaluation["seconds"] = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  write_evaluation(folder, evaluation);

  if (!objective) {
    std::cerr << "refin: the evaluation of " << folder.string() << " failed: " << reason << "\n";
    return status;
  }
  std::cout << "y " << number(objective->y) << "\ndelay " << number(objective->delay) << "\npower "
            << number(objective->power) << "\n";
  return 0;
}

}  // namespace refin::search

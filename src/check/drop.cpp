#include "check/drop.h"

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>
#include <stdexcept>

#include "run/markdown.h"
#include "corner/corner.h"
#include "run/output_folder.h"
#include "liberty/reader.h"
#include "liberty/cells.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;

namespace refin::check {

using run::cell_text;
using run::fixed;

namespace {

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// REPLACEMENTS
// Each file is written beside its target first, and every rename comes after the last write, with the
// interrupts held, so that an interrupt leaves the corner as it was. A temporary file is removed on an
// interrupt or a failure.
struct Replacement {
  fs::path target, temporary;
  bool removal = false;   // the target goes, with nothing in its place
  bool done = false;
};

class Replacements {
 public:
  ~Replacements() {
    for (const Replacement& replacement : list_)
      if (!replacement.removal && !replacement.done) forget(replacement.temporary);
  }

  void write(const fs::path& target, const std::string& text) {
    fs::path temporary = target.parent_path() / (target.filename().string() + ".partial." + std::to_string(::getpid()));
    if (fs::exists(fs::symlink_status(temporary)))
      throw std::runtime_error("cannot write " + target.string() + ", because " + temporary.string() + " is in the way");
    run::remove_on_interrupt(temporary);
    list_.push_back({target, temporary});
    std::ofstream out(temporary, std::ios::binary);
    out << text;
    out.close();
    if (!out) throw std::runtime_error("cannot write " + target.string());
  }

  void remove(const fs::path& target) { list_.push_back({target, {}, true, false}); }

  // the temporary file that will replace target
  fs::path temporary_of(const fs::path& target) const {
    for (const Replacement& replacement : list_)
      if (replacement.target == target && !replacement.removal) return replacement.temporary;
    throw std::logic_error("no replacement of " + target.string());
  }

  // In the order written. A failure part way leaves the earlier ones in place.
  void put_in_place() {
    run::InterruptsHeld held;
    for (Replacement& replacement : list_) {
      std::error_code error;
      if (replacement.removal)
        fs::remove(replacement.target, error);
      else
        fs::rename(replacement.temporary, replacement.target, error);
      if (error) throw std::runtime_error("cannot replace " + replacement.target.string() + ": " + error.message());
      if (!replacement.removal) run::keep_on_interrupt(replacement.temporary);
      replacement.done = true;
    }
  }

 private:
  static void forget(const fs::path& temporary) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    run::keep_on_interrupt(temporary);
  }

  std::vector<Replacement> list_;
};

std::string unit_of(const std::string& quantity) {
  return quantity == "delay" || quantity == "transition" || quantity == "delay_shift" ? "ps" : "fJ";
}

bool contains(const nlohmann::json& list, const std::string& cell) {
  return std::any_of(list.begin(), list.end(),
                     [&](const nlohmann::json& entry) { return entry.value("cell", std::string()) == cell; });
}

}  // namespace

std::vector<Miss> misses_of(const std::vector<ReplayRow>& rows) {
  std::map<std::string, std::pair<double, const ReplayRow*>> worst;
  for (const ReplayRow& row : rows) {
    if (row.kind == "differential") continue;
    Bound bound = bound_of(row.kind, row.quantity);
    if (!bound.gated) continue;
    double allowed = std::max(bound.percent / 100 * std::fabs(row.ngspice), bound.floor);
    double ratio = std::fabs(row.liberty - row.ngspice) / allowed;
    bool sign_missed = bound.same_sign && (row.liberty > 0) != (row.ngspice > 0);
    if (ratio <= 1 && !sign_missed) continue;
    // a missed sign counts as past any missed size
    double rank = sign_missed ? ratio + 1e9 : ratio;
    auto& entry = worst[row.cell];
    if (!entry.second || rank > entry.first) entry = {rank, &row};
  }

  std::vector<Miss> misses;
  for (const auto& [cell, entry] : worst) {
    const ReplayRow& row = *entry.second;
    Bound bound = bound_of(row.kind, row.quantity);
    double allowed = std::max(bound.percent / 100 * std::fabs(row.ngspice), bound.floor);
    std::string unit = unit_of(row.quantity);
    misses.push_back({cell, row.kind + " " + row.quantity + " " + row.arc + " " + row.edge + " at " +
                                fixed(row.slew, 2) + " ps and " + fixed(row.load, 3) + " fF: liberty " +
                                fixed(row.liberty, 4) + " " + unit + ", ngspice " + fixed(row.ngspice, 4) + " " + unit +
                                ", " + fixed(std::fabs(row.liberty - row.ngspice) / allowed, 3) +
                                " times the bound of " + fixed(bound.percent, 0) + " % or " + fixed(bound.floor, 2) +
                                " " + unit + (bound.same_sign && (row.liberty > 0) != (row.ngspice > 0)
                                                  ? ", and of the other sign"
                                                  : "")});
  }
  return misses;
}

DropOutcome drop_cells(const DropRequest& request) {
  DropOutcome outcome;
  fs::path manifest_path = request.corner / "corner.json";
  run::CornerFiles corner = run::read_corner(request.corner);
  if (!corner.library_left)
    throw std::runtime_error(request.corner.string() + " has no library left, because every cell was dropped");
  nlohmann::json manifest = corner.manifest;
  std::string library_name = manifest.at("library").get<std::string>();
  fs::path library_path = corner.library;
  liberty::Group library = liberty::read_file(library_path.string());
  std::vector<liberty::Cell> cells = liberty::read_cells(library);
  liberty::Group header = liberty::read_file(manifest.at("kit").at("header").get<std::string>());

  std::set<std::string> missed;
  for (const Miss& miss : request.misses) {
    if (std::none_of(cells.begin(), cells.end(), [&](const liberty::Cell& cell) { return cell.name == miss.cell; }))
      throw std::runtime_error(library_path.string() + " holds no cell " + miss.cell);
    missed.insert(miss.cell);
  }

  cells.erase(std::remove_if(cells.begin(), cells.end(),
                             [&](const liberty::Cell& cell) { return missed.count(cell.name) > 0; }),
              cells.end());
  nlohmann::json& mapping = manifest["mapping"];
  if (!manifest.contains("dropped")) manifest["dropped"] = nlohmann::json::array();
  for (const Miss& miss : request.misses) {
    nlohmann::json entry = {{"cell", miss.cell}, {"by", request.by}, {"reason", miss.reason}, {"replacement", nullptr}};
    for (const auto& [wanted, cell] : mapping.items())
      if (cell.is_string() && cell.get<std::string>() == miss.cell) entry["mapped_as"] = wanted;
    manifest["dropped"].push_back(entry);
  }

  // STAND-INS
  // Nothing in the corner folder changes until every trial has run, so that a trial that cannot run leaves the
  // corner as it was.
  std::string suffix = "_ASAP7_75t_" + manifest.at("flavour").get<std::string>();
  std::unique_ptr<run::PartialFolder> work;
  std::vector<fs::path> netlists;
  std::vector<std::pair<std::string, std::string>> cell_notes;
  auto stand_in = [&](const std::string& wanted, const std::string& name) {
    mapping[wanted] = name;
    for (nlohmann::json& entry : manifest["dropped"])
      if (entry.value("mapped_as", std::string()) == wanted && entry.value("replacement", nlohmann::json()).is_null())
        entry["replacement"] = name;
  };
  for (const auto& [wanted, candidates] : refin::corner::mapping_stand_ins()) {
    if (!mapping.contains(wanted)) continue;
    std::string current = mapping[wanted].is_string() ? mapping[wanted].get<std::string>() : "";
    if (!current.empty() && !missed.count(current)) continue;

    mapping[wanted] = nullptr;
    // no cell left, so no library for a stand-in to join
    if (cells.empty()) continue;
    for (const std::string& candidate : candidates) {
      std::string name = candidate + suffix;
      if (std::any_of(cells.begin(), cells.end(), [&](const liberty::Cell& cell) { return cell.name == name; })) {
        stand_in(wanted, name);
        outcome.notes.push_back(name + " stands in for " + wanted + suffix + ", already in the library.");
        break;
      }
      if (contains(manifest["dropped"], name) || contains(manifest.value("left_out", nlohmann::json::array()), name))
        continue;
      if (!work) {
        work = std::make_unique<run::PartialFolder>(run::partial_path(request.corner / "stand_ins"));
        fs::create_directories(work->path());
      }

      // a one-cell corner of the same parameters, characterised and checked as every cell is
      fs::path trial = work->path() / candidate;
      std::ofstream(work->path() / (candidate + ".txt")) << candidate << "\n";
      refin::corner::CornerOptions build;
      build.flavour = manifest.at("flavour").get<std::string>();
      build.process = manifest.at("process").get<std::string>();
      build.set = manifest.value("set", std::string());
      build.cells_file = (work->path() / (candidate + ".txt")).string();
      build.output = trial.string();
      build.jobs = request.jobs;
      build.refine_rounds = manifest.value("refine_rounds", 2);
      std::cerr << "refin: trying " << name << " in place of " << wanted << suffix << "\n";
      ReplayOptions check;
      check.folder = trial.string();
      check.templates = request.templates;
      check.jobs = request.jobs;
      check.shift = false;
      check.drop_misses = false;

      // A candidate that misses is passed over, but a trial that cannot run stops the drop, because a missing
      // tool says nothing of the candidate.
      int built = 0, checked = 0;
      try {
        built = refin::corner::run_corner(build);
        if (built == 0) checked = run_replay(check);
      } catch (const refin::corner::NoCellPassed&) {
        built = 2;
      } catch (const std::exception& error) {
        // The trial's folders go when the drop ends, so they are kept as stand_ins.failed when the message
        // names a file in them.
        std::string message =
            "the trial of " + name + " could not run, so the corner is left as it was: " + error.what();
        if (message.find(work->path().string()) != std::string::npos)
          message = run::keep_failed(*work, request.corner / "stand_ins", message);
        throw std::runtime_error(message);
      }
      if (built != 0) {
        outcome.notes.push_back(name + " was left out of its own corner run, so it stands in for nothing.");
        continue;
      }
      if (checked != 0) {
        // The trial's report goes with the drop's folder, so the note gives the worst miss and names no file.
        std::string worst = "its points could not be read again";
        try {
          std::vector<Miss> trial_misses = misses_of(read_points((trial / "check" / "points.csv").string()));
          if (!trial_misses.empty()) worst = "its worst miss is " + trial_misses.front().reason;
        } catch (const std::exception&) {
        }
        outcome.notes.push_back(name + " missed its own check at this corner, so it stands in for nothing (" +
                                worst + ").");
        continue;
      }

      nlohmann::json trial_manifest = nlohmann::json::parse(read_text(trial / "corner.json"));
      liberty::Group trial_library =
          liberty::read_file((trial / (trial_manifest.at("library").get<std::string>() + ".lib")).string());
      for (liberty::Cell& cell : liberty::read_cells(trial_library)) cells.push_back(cell);
      netlists.push_back(trial / "netlists" / (name + ".sp"));
      manifest["cells"][name] = trial_manifest.at("cells").at(name);
      for (const nlohmann::json& note : manifest["cells"][name].value("notes", nlohmann::json::array()))
        cell_notes.push_back({name, note.get<std::string>()});
      stand_in(wanted, name);
      outcome.notes.push_back(name + " stands in for " + wanted + suffix + ", characterised and checked at this corner.");
      break;
    }
    if (mapping[wanted].is_null()) outcome.notes.push_back("No stand-in from the kit passed for " + wanted + suffix + ".");
  }

  // UNCHECKED LIBRARY, STAND-IN NETLISTS, LIBRARY AND MANIFEST
  // The first drop keeps the library as refin corner wrote it; a later one leaves that copy alone. The
  // manifest goes last and records the digest of the new library, so that a drop stopped between the two is
  // refused by every later command.
  Replacements replacements;
  fs::path unchecked = request.corner / (library_name + ".lib.unchecked");
  if (!fs::exists(unchecked)) replacements.write(unchecked, read_text(library_path));
  for (const fs::path& netlist : netlists)
    replacements.write(request.corner / "netlists" / netlist.filename(), read_text(netlist));

  std::string left_out;
  for (const nlohmann::json& entry : manifest["dropped"])
    left_out += (left_out.empty() ? "" : "; ") + entry.at("cell").get<std::string>() + " (by " +
                entry.at("by").get<std::string>() + ")";
  if (cells.empty()) {
    outcome.library_left = false;
    replacements.remove(library_path);
    run::record_library(manifest, library_path, false);
  } else {
    liberty::Library rewritten;
    rewritten.name = library_name;
    rewritten.cells = cells;
    rewritten.comments = manifest.value("comments", std::vector<std::string>{});
    rewritten.comments.push_back("Left out after the corner run: " + left_out + ".");
    replacements.write(library_path, liberty::write(rewritten, header));
    run::record_library(manifest, replacements.temporary_of(library_path), true);
  }
  replacements.write(manifest_path, manifest.dump(2) + "\n");
  replacements.put_in_place();

  // CORNER REPORT
  std::ofstream report(request.corner / "report.md", std::ios::app);
  report << "\n## Left out after the run\n\n| cell | by | reason |\n|---|---|---|\n";
  for (const Miss& miss : request.misses) report << "| " << miss.cell << " | " << request.by << " | " << cell_text(miss.reason) << " |\n";
  for (const std::string& note : outcome.notes) report << "\n" << note << "\n";
  if (!cell_notes.empty()) {
    report << "\n## Cell notes of the stand-ins\n\n| cell | note |\n|---|---|\n";
    for (const auto& [cell, note] : cell_notes) report << "| " << cell << " | " << cell_text(note) << " |\n";
  }
  if (!outcome.library_left) report << "\nNo cell is left, so no library is written; the unchecked one is kept as `"
                                    << unchecked.filename().string() << "`.\n";
  return outcome;
}

int run_drop(const std::string& folder_name, const std::vector<std::string>& cells, const std::string& reason,
             const std::string& templates, int jobs) {
  if (reason.find_first_not_of(" \t") == std::string::npos) throw std::runtime_error("a drop needs a --reason");
  if (cells.empty()) throw std::runtime_error("a drop needs at least one cell");
  for (size_t at = 0; at < reason.size(); ++at) {
    unsigned char c = static_cast<unsigned char>(reason[at]);
    if (c >= 0x20 && c != 0x7f) continue;
    char code[8];
    std::snprintf(code, sizeof code, "0x%02x", c);
    throw std::runtime_error("the --reason holds a control character (" + std::string(code) + ") at character " +
                             std::to_string(at + 1) + "; give it as one line of printable text");
  }
  fs::path folder = run::absolute_folder(folder_name);
  run::read_corner(folder);
  run::CornerLock lock(folder);
  run::CornerFiles corner = run::read_corner(folder);
  fs::path library_path = corner.library;
  if (!corner.library_left) throw std::runtime_error(folder.string() + " has no library left");

  // every cell named, each once, before anything changes
  std::set<std::string> written;
  liberty::Group library = liberty::read_file(library_path.string());
  for (const liberty::Group* cell : library.children("cell")) written.insert(cell->args.at(0));
  std::vector<Miss> misses;
  std::set<std::string> named;
  for (const std::string& cell : cells) {
    if (!written.count(cell)) throw std::runtime_error(library_path.string() + " holds no cell " + cell);
    if (!named.insert(cell).second) throw std::runtime_error("cell " + cell + " is named twice");
    misses.push_back({cell, reason});
  }

  DropOutcome outcome = drop_cells({folder, misses, "refin drop", templates, jobs});
  for (const std::string& note : outcome.notes) std::cerr << "refin: " << note << "\n";
  if (!outcome.library_left) {
    std::cerr << "refin: every cell of " << folder.string() << " is left out; no library is left\n";
    return 1;
  }
  std::cout << library_path.string() << "\n";
  return 0;
}

}  // namespace refin::check

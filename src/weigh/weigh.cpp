#include "weigh/weigh.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "run/markdown.h"
#include "corner/corner.h"
#include "run/output_folder.h"
#include "run/version.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "weigh/contribution.h"
#include "weigh/mapping.h"
#include "weigh/paths.h"
#include "weigh/sta.h"

namespace fs = std::filesystem;

namespace refin::weigh {

using run::fixed;

using run::fixed;

namespace {

constexpr double kActivity = 0.1;

// Read again under the corner's lock, library digest included
nlohmann::json read_manifest(const fs::path& folder) { return run::read_corner(folder).manifest; }

fs::path corner_folder(const std::string& given) {
  fs::path folder = run::absolute_folder(given);
  if (!fs::is_directory(folder)) throw std::runtime_error(given + " is no corner folder");
  run::read_corner(folder);
  return folder;
}

// A cell that a check or a drop took out, with nothing in its place, leaves the corner's scores without it.
void require_no_unreplaced_drop(const fs::path& folder, const nlohmann::json& manifest) {
  std::string cells;
  for (const nlohmann::json& entry : manifest.value("dropped", nlohmann::json::array()))
    if (entry.value("replacement", nlohmann::json()).is_null())
      cells += (cells.empty() ? "" : "; ") + entry.value("cell", std::string("?")) + " (" +
               entry.value("by", std::string("?")) + ": " + entry.value("reason", std::string("?")) + ")";
  if (!cells.empty())
    throw std::runtime_error("the corner " + folder.string() + " lost cells that nothing replaces: " + cells);
}

fs::path library_of(const fs::path& folder, const nlohmann::json& manifest) {
  require_no_unreplaced_drop(folder, manifest);
  fs::path liberty = folder / (manifest.at("library").get<std::string>() + ".lib");
  if (!fs::is_regular_file(liberty)) throw std::runtime_error("the corner " + folder.string() + " has no " +
                                                              liberty.filename().string());
  return liberty;
}

std::string number(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

// REFERENCE
struct Reference {
  fs::path folder;
  nlohmann::json manifest;
  std::string how;   // for the report
};

bool is_default_corner(const nlohmann::json& manifest) {
  return manifest.at("corner").get<std::string>() ==
         manifest.at("flavour").get<std::string>() + "_" + manifest.at("process").get<std::string>();
}

std::vector<std::string> cell_list_of(const nlohmann::json& manifest, const fs::path& folder) {
  if (!manifest.contains("cell_list"))
    throw std::runtime_error("corner.json of " + folder.string() + " holds no cell list; give --reference");
  return manifest.at("cell_list").get<std::vector<std::string>>();
}

Reference find_reference(const fs::path& corner, const nlohmann::json& manifest, const WeighOptions& options,
                         const fs::path& staging) {
  if (!options.reference.empty()) {
    fs::path folder = corner_folder(options.reference);
    return {folder, read_manifest(folder), "given with --reference"};
  }
  if (is_default_corner(manifest)) return {corner, manifest, "the corner itself, which has the kit's parameters"};

  std::string flavour = manifest.at("flavour").get<std::string>(), process = manifest.at("process").get<std::string>();
  std::vector<std::string> cells = cell_list_of(manifest, corner);
  fs::path folder = corner.parent_path() / reference_name(flavour, process, cells);
  if (fs::exists(fs::symlink_status(folder))) {
    if (!run::is_corner(folder))
      throw std::runtime_error(folder.string() + " is in the way of the reference corner and was not written by refin "
                               "corner; nothing was replaced");
    nlohmann::json found = read_manifest(folder);
    std::vector<std::string> found_cells = cell_list_of(found, folder), wanted = cells;
    std::sort(found_cells.begin(), found_cells.end());
    std::sort(wanted.begin(), wanted.end());
    if (!is_default_corner(found) || found_cells != wanted)
      throw std::runtime_error(folder.string() + " is not the default corner of this cell list; nothing was replaced");
    return {folder, found, "found beside the corner"};
  }

  fs::path list = staging / "reference_cells.txt";
  std::ofstream out(list);
  for (const std::string& cell : cells) out << cell << "\n";
  out.close();
  refin::corner::CornerOptions build;
  build.flavour = flavour;
  build.process = process;
  build.cells_file = list.string();
  build.output = folder.string();
  build.jobs = options.jobs;
  build.refine_rounds = manifest.value("refine_rounds", 2);
  build.create_only = true;
  std::cerr << "refin: building the reference corner " << folder.string() << "\n";
  int status = refin::corner::run_corner(build);
  if (status != 0 && status != 2)
    throw std::runtime_error("the reference corner " + folder.string() + " could not be built");
  return {folder, read_manifest(folder), "built beside the corner for this run"};
}

// TIMING SET-UP
// The third slew and the fourth load of the reference's mapping buffer, so that the set-up sits inside every
// table and stays the same for every corner weighed against one reference, whatever that corner's own grid.
TimingSetup timing_setup(const fs::path& liberty, const nlohmann::json& manifest, const std::set<std::string>& cells,
                         std::string& buffer) {
  buffer.clear();
  const nlohmann::json mapping = manifest.value("mapping", nlohmann::json::object());
  if (mapping.contains("BUFx2") && mapping["BUFx2"].is_string() && cells.count(mapping["BUFx2"].get<std::string>()))
    buffer = mapping["BUFx2"].get<std::string>();
  for (const std::string& cell : cells)
    if (buffer.empty() && cell.rfind("BUF", 0) == 0) buffer = cell;
  liberty::Group library = liberty::read_file(liberty.string());
  const liberty::Group* cell = library.child("cell", buffer);
  if (!cell) throw std::runtime_error(liberty.string() + " has no buffer cell " + buffer);
  for (const liberty::Group* pin : cell->children("pin"))
    for (const liberty::Group* timing : pin->children("timing"))
      for (const liberty::Group* table : timing->children("cell_rise")) {
        liberty::Table grid = liberty::read_table(*table, nullptr);
        if (grid.index_1.size() < 3 || grid.index_2.size() < 4)
          throw std::runtime_error(buffer + " has a grid of " + std::to_string(grid.index_1.size()) + " slews and " +
                                   std::to_string(grid.index_2.size()) + " loads, too few for the timing set-up");
        TimingSetup setup;
        setup.input_slew_ps = grid.index_1[2];
        setup.output_load_ff = grid.index_2[3];
        setup.activity = kActivity;
        return setup;
      }
  throw std::runtime_error(buffer + " has no cell_rise table");
}

// OUTPUTS
void write_cells(const fs::path& path, const Objective& objective) {
  std::ofstream out(path);
  out << "cell,instances,w_delay,w_power,norm_delay,norm_power\n";
  for (const CellContribution& cell : objective.cells)
    out << cell.cell << "," << cell.instances << "," << number(cell.w_delay) << "," << number(cell.w_power) << ","
        << number(cell.norm_delay) << "," << number(cell.norm_power) << "\n";
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

void write_instances(const fs::path& path, const std::vector<InstanceFigures>& instances, const Objective& objective) {
  std::ofstream out(path);
  out << "instance,cell,worst_path_ps,w_g,power_uw\n";
  for (size_t k = 0; k < instances.size(); ++k)
    out << instances[k].name << "," << instances[k].cell << "," << number(instances[k].worst_path_ps) << ","
        << number(objective.instance_weights.at(k)) << "," << number(instances[k].power_w * 1e6) << "\n";
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

void write_paths(const fs::path& path, const std::vector<PathRow>& rows) {
  std::ofstream out(path);
  out << "path,start,end,edges,stages,sta_ps,ngspice_ps,error_percent\n";
  for (const PathRow& row : rows)
    out << row.number << "," << row.start << "," << row.end << "," << (row.start_rises ? "rise" : "fall") << "-"
        << (row.end_rises ? "rise" : "fall") << "," << row.stages << "," << number(row.sta_ps) << ","
        << number(row.ngspice_ps) << "," << number(row.error_percent) << "\n";
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

double share_of(const Objective& objective, const std::vector<std::string>& prefixes, double CellContribution::*field) {
  double share = 0;
  for (const CellContribution& cell : objective.cells)
    for (const std::string& prefix : prefixes)
      if (cell.cell.rfind(prefix, 0) == 0) share += cell.*field;
  return share;
}

// A failed run keeps its folder as "<target>.failed" only when the folder holds something, so that the message
// never names an empty folder.
std::string failure_message(run::PartialFolder& staging, const fs::path& target, const std::string& message) {
  std::error_code error;
  for (auto entry = fs::directory_iterator(staging.path(), error); !error && entry != fs::directory_iterator();
       entry.increment(error))
    if (entry->path().filename() != run::kPartialMarker) return run::keep_failed(staging, target, message);
  return message;
}

// FIXED WEIGHTS
// Everything that a later --fixed run needs from this weigh: the netlist, the set-up, the power period, and
// this corner's own figures and weights. Doubles are written with enough digits to read back exactly.
nlohmann::json fixed_record(const nlohmann::json& manifest, const fs::path& design, const std::string& top,
                            const fs::path& netlist, const TimingSetup& setup, const std::string& buffer,
                            double lambda, const StaResult& run, const Objective& objective,
                            const fs::path& reference) {
  nlohmann::json record;
  record["written_by"] = "refin weigh";
  record["version"] = run::version();
  record["commit"] = run::commit();
  record["library"] = manifest.at("library");
  record["library_sha256"] = manifest.at("library_sha256");
  record["flavour"] = manifest.at("flavour");
  record["process"] = manifest.at("process");
  record["design"] = design.string();
  record["design_sha256"] = run::file_digest(design);
  record["top"] = top;
  record["netlist"] = "map/" + netlist.filename().string();
  record["setup"] = {{"input_slew_ps", setup.input_slew_ps},
                     {"output_load_ff", setup.output_load_ff},
                     {"activity", setup.activity},
                     {"timing_period_ps", setup.timing_period_ps},
                     {"buffer", buffer}};
  record["reference"] = reference.string();
  record["lambda"] = lambda;
  record["critical_ps"] = run.critical_ps;
  record["power_period_ps"] = run.common_period_ps;
  record["power_w"] = run.common_power_w;
  record["own_power_w"] = run.own_power_w;
  for (const CellContribution& cell : objective.cells)
    record["cells"][cell.cell] = {{"instances", cell.instances}, {"w_delay", cell.w_delay}, {"w_power", cell.w_power}};
  record["instances"] = nlohmann::json::array();
  for (size_t k = 0; k < run.instances.size(); ++k) {
    const InstanceFigures& instance = run.instances[k];
    record["instances"].push_back({{"name", instance.name},
                                   {"cell", instance.cell},
                                   {"worst_path_ps", instance.worst_path_ps},
                                   {"arc_delay_ps", instance.arc_delay_ps},
                                   {"power_w", instance.power_w},
                                   {"w_g", objective.instance_weights.at(k)}});
  }
  return record;
}

struct FixedWeigh {
  fs::path folder;      // the fixed corner
  fs::path file;        // its weigh/fixed.json
  nlohmann::json record;
  fs::path netlist;
  std::string top, buffer, commit;
  TimingSetup setup;
  double critical_ps = 0, power_period_ps = 0, power_w = 0, own_power_w = 0;
  std::vector<InstanceFigures> instances;
  std::vector<double> instance_weights;
  std::map<std::string, CellWeights> cells;
};

double positive(const nlohmann::json& value, const std::string& what) {
  double number = value.get<double>();
  if (!std::isfinite(number) || number <= 0)
    throw std::runtime_error(what + " is " + value.dump() + ", not a positive number");
  return number;
}

FixedWeigh read_fixed(const fs::path& folder, const nlohmann::json& manifest) {
  FixedWeigh earlier;
  earlier.folder = folder;
  earlier.file = folder / "weigh" / kFixedFile;
  if (!fs::is_regular_file(earlier.file))
    throw std::runtime_error(folder.string() + " holds no weigh/" + kFixedFile + ", which --fixed reads; weigh the "
                             "design on it first (refin weigh --design DESIGN --lib " + folder.string() + ")");
  std::ifstream in(earlier.file);
  try {
    earlier.record = nlohmann::json::parse(in);
    const nlohmann::json& record = earlier.record;
    if (!record.is_object() || record.value("written_by", "") != "refin weigh")
      throw std::runtime_error("it was not written by refin weigh");
    if (record.at("library_sha256") != manifest.at("library_sha256"))
      throw std::runtime_error("it was written for another library than the one the corner holds now; weigh the "
                               "design on " + folder.string() + " again");
    for (const char* key : {"flavour", "process"})
      if (record.at(key) != manifest.at(key))
        throw std::runtime_error(std::string("its ") + key + " differs from the corner's");
    earlier.top = record.at("top").get<std::string>();
    earlier.commit = record.at("commit").get<std::string>();
    earlier.netlist = folder / "weigh" / record.at("netlist").get<std::string>();
    if (earlier.netlist.parent_path() != folder / "weigh" / "map")
      throw std::runtime_error("its netlist " + record.at("netlist").dump() + " is not a file of weigh/map/");
    if (!fs::is_regular_file(earlier.netlist))
      throw std::runtime_error("the netlist it names, " + earlier.netlist.string() + ", is missing");

    const nlohmann::json& setup = record.at("setup");
    earlier.setup.input_slew_ps = positive(setup.at("input_slew_ps"), "the input slew");
    earlier.setup.output_load_ff = positive(setup.at("output_load_ff"), "the output load");
    earlier.setup.activity = positive(setup.at("activity"), "the input activity");
    earlier.setup.timing_period_ps = positive(setup.at("timing_period_ps"), "the timing period");
    earlier.buffer = setup.at("buffer").get<std::string>();
    earlier.critical_ps = positive(record.at("critical_ps"), "the critical path delay");
    earlier.power_period_ps = positive(record.at("power_period_ps"), "the power period");
    earlier.power_w = positive(record.at("power_w"), "the total power");
    earlier.own_power_w = positive(record.at("own_power_w"), "the power at its own critical path delay");

    for (const auto& [cell, weight] : record.at("cells").items())
      earlier.cells[cell] = {weight.at("w_delay").get<double>(), weight.at("w_power").get<double>()};
    for (const nlohmann::json& entry : record.at("instances")) {
      InstanceFigures instance;
      instance.name = entry.at("name").get<std::string>();
      instance.cell = entry.at("cell").get<std::string>();
      instance.worst_path_ps = entry.at("worst_path_ps").get<double>();
      instance.arc_delay_ps = entry.at("arc_delay_ps").get<double>();
      instance.power_w = entry.at("power_w").get<double>();
      earlier.instances.push_back(instance);
      earlier.instance_weights.push_back(entry.at("w_g").get<double>());
    }
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(earlier.file.string() + " cannot be read: " + error.what());
  } catch (const std::exception& error) {
    throw std::runtime_error(earlier.file.string() + " cannot be used: " + error.what());
  }
  return earlier;
}

// WHOLE TIMED PATHS
PathOutcome replay(const WeighOptions& options, const fs::path& corner, const nlohmann::json& manifest,
                   const fs::path& liberty, const fs::path& netlist, const std::string& top, const TimingSetup& setup,
                   const fs::path& staging) {
  PathRequest request;
  request.liberty = liberty;
  request.netlist = netlist;
  request.top = sta_name(top);
  request.setup = setup;
  request.count = options.paths;
  request.corner_netlists = corner / "netlists";
  request.folder = staging / "paths";
  request.templates = options.templates;
  request.anchor = corner;
  request.ngspice.osdi = manifest.at("kit").at("osdi").get<std::string>();
  request.ngspice.template_folder = (fs::path(options.templates) / "ngspice").string();
  request.jobs = options.jobs > 0 ? options.jobs : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
  PathOutcome outcome = replay_paths(request);
  write_paths(staging / "paths.csv", outcome.rows);
  return outcome;
}

void report_paths(std::ostream& report, const PathOutcome& paths) {
  report << "\n## Whole timed paths against ngspice\n\n"
         << "The " << paths.rows.size() << " worst paths of the design were each timed again in an OpenSTA run of "
            "their own, with the default arc beside each stage's `when` arcs off and case analysis on every side "
            "input at the level that the ngspice deck holds, so that every stage is one `when` arc (or the only "
            "arc of its pin) in the replayed state with its own slew. Each deck "
            "chains the corner netlists of the stages from `netlists/`, drives the start with the header's driver "
            "waveform at the set-up's slew, and times the 50 % crossings. "
         << paths.loads << "\n\n"
         << "| path | start | end | stages | design, default arcs (ps) | replayed state (ps) | ngspice (ps) | error |\n"
         << "|--:|---|---|--:|--:|--:|--:|--:|\n";
  for (const PathRow& row : paths.rows)
    report << "| " << row.number << " | " << row.start << (row.start_rises ? " rise" : " fall") << " | " << row.end
           << (row.end_rises ? " rise" : " fall") << " | " << row.stages << " | " << fixed(row.design_ps, 3) << " | "
           << fixed(row.sta_ps, 3) << " | " << fixed(row.ngspice_ps, 3) << " | " << fixed(row.error_percent, 2)
           << " % |\n";
  report << "\nThe worst error is " << fixed(paths.gate.worst_percent, 2) << " % against the bound of "
         << fixed(kPathBoundPercent, 0) << " %: " << (paths.gate.pass ? "PASS" : "FAIL") << ".\n";
}

int finish(run::PartialFolder& staging, const fs::path& target, const std::optional<PathOutcome>& paths) {
  run::put_in_place(staging, target);
  if (paths && !paths->gate.pass) {
    std::cerr << "refin: whole timed paths miss their bound: worst error " << fixed(paths->gate.worst_percent, 2)
              << " % against " << fixed(kPathBoundPercent, 0) << " %\n";
    return 1;
  }
  return 0;
}

void report_objective(std::ostream& report, const Objective& objective) {
  report << "## Objective\n\n"
         << "| Delay(C) | Power(C) | y |\n|--:|--:|--:|\n"
         << "| " << fixed(objective.delay, 6) << " | " << fixed(objective.power, 6) << " | " << fixed(objective.y, 6)
         << " |\n\n"
         << "| cell | instances | w_c delay | w_c power | norm delay | norm power |\n|---|--:|--:|--:|--:|--:|\n";
  for (const CellContribution& cell : objective.cells)
    report << "| " << cell.cell << " | " << cell.instances << " | " << fixed(cell.w_delay, 4) << " | "
           << fixed(cell.w_power, 4) << " | " << fixed(cell.norm_delay, 4) << " | " << fixed(cell.norm_power, 4) << " |\n";
}

// WEIGH WITH FIXED WEIGHTS
int run_fixed(const WeighOptions& options, Objective* scored) {
  if (!options.reference.empty())
    throw std::runtime_error("--fixed and --reference cannot be given together, because the fixed corner's weigh "
                             "is the reference");
  if (!options.design.empty() || !options.top.empty() || !options.lambda.empty())
    throw std::runtime_error("--fixed takes the design, top and lambda of the fixed corner's weigh, so --design, "
                             "--top and --lambda cannot be given with it");
  Weights weights = parse_weights(options.weights);

  fs::path corner = corner_folder(options.corner);
  fs::path reference = corner_folder(options.fixed);
  bool self = fs::equivalent(reference, corner);
  run::CornerLock lock(corner);
  std::optional<run::CornerLock> reference_lock;
  if (!self) reference_lock.emplace(reference, true);
  nlohmann::json manifest = read_manifest(corner);
  nlohmann::json reference_manifest = self ? manifest : read_manifest(reference);
  fs::path liberty = library_of(corner, manifest);
  for (const char* key : {"flavour", "process"})
    if (reference_manifest.at(key) != manifest.at(key))
      throw std::runtime_error("the fixed corner " + reference.string() + " is of " + key + " " +
                               reference_manifest.at(key).get<std::string>() + ", the corner of " +
                               manifest.at(key).get<std::string>());
  FixedWeigh earlier = read_fixed(reference, reference_manifest);

  // CELLS OF THE NETLIST
  std::set<std::string> own = library_cells(liberty);
  std::vector<std::string> missing;
  for (const auto& [cell, weight] : earlier.cells)
    if (!own.count(cell)) missing.push_back(cell);
  if (!missing.empty())
    throw std::runtime_error("the corner " + corner.string() + " lacks " + run::joined(missing) +
                             ", which the mapped netlist of " + reference.string() + " uses");

  fs::path target = corner / "weigh";
  run::require_run_folder_replaceable(target);
  run::remove_stale(target);
  run::PartialFolder staging(run::partial_path(target));
  fs::create_directories(staging.path() / "map");

  std::optional<PathOutcome> paths;
  try {
    // The fixed corner's own record goes along when it weighs itself, so that it stays a corner to fix by.
    fs::path netlist = staging.path() / "map" / earlier.netlist.filename();
    fs::copy_file(earlier.netlist, netlist);
    if (self) fs::copy_file(earlier.file, staging.path() / kFixedFile);
    std::map<std::string, int> counted = count_instances(netlist, own);

    // TIME AND POWER
    fs::path templates = options.templates;
    StaRequest request{liberty, netlist, sta_name(earlier.top), earlier.setup, earlier.power_period_ps,
                       staging.path() / "sta", templates / "sta" / "weigh.tcl",
                       staging.path() / (file_stem(earlier.top) + ".sdf"), corner};
    StaResult run = run_sta(request);
    read_back_sdf(request, templates / "sta" / "read_sdf.tcl");
    if (options.paths > 0) paths = replay(options, corner, manifest, liberty, netlist, earlier.top, earlier.setup,
                                          staging.path());

    // OBJECTIVE
    Objective objective = weigh_fixed(run.instances, earlier.instances, earlier.cells, earlier.instance_weights, weights);
    write_cells(staging.path() / "cells.csv", objective);
    write_instances(staging.path() / "instances.csv", run.instances, objective);
    if (scored) *scored = objective;

    // REPORT
    int instances = 0;
    for (const auto& [cell, count] : counted) instances += count;
    std::ofstream report(staging.path() / "report.md");
    report << "# Weigh of " << manifest.at("library").get<std::string>() << " on " << printable(earlier.top)
           << " with fixed weights\n\n"
           << "Weighed by refin " << run::version_text() << ".\n\n"
           << "The weights, the mapped netlist and the set-up are those of the earlier weigh of `" << reference.string()
           << "` (`weigh/" << kFixedFile << "`, written by refin " << earlier.record.at("version").get<std::string>()
           << " (" << earlier.commit << ")). Its netlist (`map/" << netlist.filename().string() << "`, "
           << instances << " instances of " << counted.size() << " cell types) was timed by OpenSTA with this "
           << "library alone, and nothing was mapped. Each norm is this corner's figure over the fixed corner's.\n\n"
           << "## Set-up\n\n"
           << "| item | value |\n|---|---|\n"
           << "| mode | fixed weights (`--fixed`) |\n"
           << "| weights from | `" << earlier.file.string() << "` |\n"
           << "| input slew | " << number(earlier.setup.input_slew_ps) << " ps, the third slew of the "
           << earlier.buffer << " grid of the fixed weigh's reference |\n"
           << "| output load | " << number(earlier.setup.output_load_ff) << " fF, the fourth load of the same grid |\n"
           << "| input activity | " << number(earlier.setup.activity) << " transitions a clock period, duty 0.5 |\n"
           << "| power period | " << fixed(earlier.power_period_ps, 3)
           << " ps, the power period of the fixed weigh, for both corners |\n"
           << "| lambda | " << number(earlier.record.at("lambda").get<double>()) << " a ns, of the fixed weigh |\n"
           << "| W_delay, W_power | " << number(weights.delay) << ", " << number(weights.power)
           << " (as given; no direction analysis sets them yet) |\n\n"
           << "## Timing and power\n\n"
           << "| figure | this corner | fixed corner |\n|---|--:|--:|\n"
           << "| critical path delay (ps) | " << fixed(run.critical_ps, 3) << " | " << fixed(earlier.critical_ps, 3)
           << " |\n"
           << "| total power at " << fixed(run.common_period_ps, 3) << " ps (uW) | " << fixed(run.common_power_w * 1e6, 4)
           << " | " << fixed(earlier.power_w * 1e6, 4) << " |\n"
           << "| total power at its own critical path delay (uW) | " << fixed(run.own_power_w * 1e6, 4) << " | "
           << fixed(earlier.own_power_w * 1e6, 4) << " |\n\n";
    report_objective(report, objective);
    if (paths) report_paths(report, *paths);
    report.close();
    if (!report) throw std::runtime_error("cannot write " + (staging.path() / "report.md").string());
  } catch (const std::exception& error) {
    throw std::runtime_error(failure_message(staging, target, error.what()));
  }
  return finish(staging, target, paths);
}

}  // namespace

std::string reference_name(const std::string& flavour, const std::string& process, std::vector<std::string> cells) {
  std::sort(cells.begin(), cells.end());
  // FNV-1a over the sorted names
  uint64_t hash = 1469598103934665603ull;
  for (const std::string& cell : cells)
    for (char c : cell + "\n") hash = (hash ^ static_cast<unsigned char>(c)) * 1099511628211ull;
  char digest[16];
  std::snprintf(digest, sizeof digest, "%06llx", static_cast<unsigned long long>(hash & 0xffffff));
  return flavour + "_" + process + ".ref-" + digest;
}

std::vector<std::string> fixed_cells(const std::string& corner) {
  fs::path folder = corner_folder(corner);
  run::CornerLock lock(folder, true);
  std::vector<std::string> cells;
  for (const auto& [cell, weight] : read_fixed(folder, read_manifest(folder)).cells) cells.push_back(cell);
  return cells;
}

int run_map(const MapOptions& options) {
  fs::path corner = corner_folder(options.corner);
  run::CornerLock lock(corner);
  nlohmann::json manifest = read_manifest(corner);
  fs::path liberty = library_of(corner, manifest);
  std::set<std::string> cells = library_cells(liberty);
  require_mapping_cells(cells, {manifest});

  fs::path design = fs::absolute(options.design);
  require_design_file(design, options.design);
  std::string top = top_name(options.top, design);

  fs::path target = corner / "map";
  run::require_run_folder_replaceable(target);
  run::remove_stale(target);
  run::PartialFolder staging(run::partial_path(target));
  MappedDesign mapped;
  try {
    mapped = map_design({liberty, design, top, {}, staging.path(), fs::path(options.templates) / "yosys" / "map.tcl"});
  } catch (const std::exception& error) {
    throw std::runtime_error(failure_message(staging, target, error.what()));
  }
  run::put_in_place(staging, target);
  std::cout << "refin: " << printable(top) << " mapped onto " << liberty.filename().string() << ", "
            << instance_count(mapped) << " cell instances of " << mapped.cells.size() << " cell types, in "
            << (target / mapped.netlist.filename()).string() << "\n";
  return 0;
}

int run_weigh(const WeighOptions& options, Objective* scored) {
  if (!options.fixed.empty()) return run_fixed(options, scored);
  if (options.design.empty()) throw std::runtime_error("--design is required unless --fixed is given");
  double lambda = parse_lambda(options.lambda.empty() ? "10" : options.lambda);
  Weights weights = parse_weights(options.weights);
  fs::path design = fs::absolute(options.design);
  require_design_file(design, options.design);
  std::string top = top_name(options.top, design);

  fs::path corner = corner_folder(options.corner);
  run::CornerLock lock(corner);
  nlohmann::json manifest = read_manifest(corner);
  fs::path liberty = library_of(corner, manifest);

  fs::path target = corner / "weigh";
  run::require_run_folder_replaceable(target);
  run::remove_stale(target);
  run::PartialFolder staging(run::partial_path(target));
  fs::create_directories(staging.path());

  std::optional<PathOutcome> paths;
  try {
    // REFERENCE
    Reference reference = find_reference(corner, manifest, options, staging.path());
    bool self = fs::equivalent(reference.folder, corner);
    std::optional<run::CornerLock> reference_lock;
    if (!self) reference_lock.emplace(reference.folder);
    for (const char* key : {"flavour", "process"})
      if (reference.manifest.at(key) != manifest.at(key))
        throw std::runtime_error("the reference " + reference.folder.string() + " is of " + key + " " +
                                 reference.manifest.at(key).get<std::string>() + ", the corner of " +
                                 manifest.at(key).get<std::string>());
    fs::path reference_liberty = library_of(reference.folder, reference.manifest);

    // CELLS BOTH LIBRARIES HOLD
    std::set<std::string> own = library_cells(liberty), theirs = library_cells(reference_liberty), common;
    std::vector<std::string> only_own, only_theirs;
    for (const std::string& cell : own) {
      if (theirs.count(cell))
        common.insert(cell);
      else
        only_own.push_back(cell);
    }
    for (const std::string& cell : theirs)
      if (!own.count(cell)) only_theirs.push_back(cell);
    require_mapping_cells(own, {manifest}, "the corner " + corner.string());
    require_mapping_cells(theirs, {reference.manifest}, "the reference " + reference.folder.string());
    require_mapping_cells(common, {manifest, reference.manifest},
                          "the set of cells that the corner and the reference " + reference.folder.string() + " share");

    // MAP
    fs::path templates = options.templates;
    MappedDesign mapped =
        map_design({liberty, design, top, only_own, staging.path() / "map", templates / "yosys" / "map.tcl"});

    // TIME AND POWER
    std::string buffer;
    TimingSetup setup = timing_setup(reference_liberty, reference.manifest, common, buffer);
    fs::path sdf = staging.path() / (file_stem(top) + ".sdf");
    StaRequest own_request{liberty, mapped.netlist, sta_name(top), setup, 0, staging.path() / "sta",
                           templates / "sta" / "weigh.tcl", sdf, corner};
    StaResult reference_run, own_run;
    if (self) {
      own_run = run_sta(own_request);
      reference_run = own_run;
    } else {
      reference_run = run_sta({reference_liberty, mapped.netlist, sta_name(top), setup, 0,
                               staging.path() / "sta_reference", templates / "sta" / "weigh.tcl", {}, corner});
      own_request.common_period_ps = reference_run.critical_ps;
      own_run = run_sta(own_request);
    }
    read_back_sdf(own_request, templates / "sta" / "read_sdf.tcl");

    // WHOLE TIMED PATHS
    if (options.paths > 0)
      paths = replay(options, corner, manifest, liberty, mapped.netlist, top, setup, staging.path());

    // CONTRIBUTIONS AND OBJECTIVE
    Objective objective = weigh(own_run.instances, reference_run.instances, lambda, weights);
    write_cells(staging.path() / "cells.csv", objective);
    write_instances(staging.path() / "instances.csv", own_run.instances, objective);
    std::ofstream(staging.path() / kFixedFile)
        << fixed_record(manifest, design, top, mapped.netlist, setup, buffer, lambda, own_run, objective,
                        reference.folder).dump(2)
        << "\n";
    if (!fs::is_regular_file(staging.path() / kFixedFile))
      throw std::runtime_error("cannot write " + (staging.path() / kFixedFile).string());
    if (scored) *scored = objective;

    // REPORT
    std::ofstream report(staging.path() / "report.md");
    std::string library = manifest.at("library").get<std::string>();
    report << "# Weigh of " << library << " on " << printable(top) << "\n\n"
           << "Weighed by refin " << run::version_text() << ".\n\n"
           << "`" << printable(fs::path(options.design).filename().string()) << "` (top `" << printable(top)
           << "`) was mapped by Yosys and ABC onto `" << liberty.filename().string() << "` alone, into "
           << instance_count(mapped) << " instances of " << mapped.cells.size() << " cell types (`map/"
           << mapped.netlist.filename().string() << "`). OpenSTA timed the one mapped netlist "
           << "with this library and with the reference's, and estimated its power with each.\n\n"
           << "## Set-up\n\n"
           << "| item | value |\n|---|---|\n"
           << "| clock | a virtual clock, input and output delays of 0 |\n"
           << "| input slew | " << number(setup.input_slew_ps) << " ps, the third slew of the reference's " << buffer << " grid |\n"
           << "| output load | " << number(setup.output_load_ff) << " fF, the fourth load of the same grid |\n"
           << "| input activity | " << number(setup.activity) << " transitions a clock period, duty 0.5 |\n"
           << "| power period | " << fixed(own_run.common_period_ps, 3)
           << " ps, the reference's critical path delay, for both corners |\n"
           << "| lambda | " << number(lambda) << " a ns |\n"
           << "| W_delay, W_power | " << number(weights.delay) << ", " << number(weights.power)
           << " (as given; no direction analysis sets them yet) |\n"
           << "| reference | `" << reference.folder.string() << "`, " << reference.how << " |\n"
           << "| mode | mapped onto this corner, weights from its own timing; `weigh/" << kFixedFile
           << "` keeps them for `--fixed` |\n\n";
    if (!only_own.empty() || !only_theirs.empty()) {
      report << "Cells written in one library only are kept out of the mapping (`dont_use`):";
      for (const std::string& cell : only_own) report << " " << cell << " (this corner only)";
      for (const std::string& cell : only_theirs) report << " " << cell << " (the reference only)";
      report << ".\n\n";
    }

    report << "## Timing and power\n\n"
           << "| figure | this corner | reference |\n|---|--:|--:|\n"
           << "| critical path delay (ps) | " << fixed(own_run.critical_ps, 3) << " | " << fixed(reference_run.critical_ps, 3)
           << " |\n"
           << "| total power at " << fixed(own_run.common_period_ps, 3) << " ps (uW) | " << fixed(own_run.common_power_w * 1e6, 4)
           << " | " << fixed(reference_run.common_power_w * 1e6, 4) << " |\n"
           << "| total power at its own critical path delay (uW) | " << fixed(own_run.own_power_w * 1e6, 4) << " | "
           << fixed(reference_run.own_power_w * 1e6, 4) << " |\n\n"
           << "Power at a corner's own critical path delay is its power at its maximum frequency; it is reported only "
              "and never enters y.\n\nCritical path of this corner: "
           << own_run.critical_path.front().pin;
    std::string last;
    for (const PathStage& stage : own_run.critical_path)
      if (!stage.instance.empty() && stage.instance != last) {
        report << " -> " << stage.instance << " (" << stage.cell << ")";
        last = stage.instance;
      }
    report << " -> " << own_run.critical_path.back().pin << ".\n\n";

    report_objective(report, objective);

    report << "\n## Beside the paper's figures\n\n"
           << "The Orthrus paper gives no per-cell contributions, so no row above has a figure of the paper beside it. "
              "It sets lambda to 10 (section IV-A), and it finds full and half adders to carry 53.1 % of the delay "
              "and 65.2 % of the power of its designs (section IV-B, subcircuit fusion). ABC leaves no adder cell, so "
              "the nearest figure here is the share of the majority and exclusive-or cells that carry and sum bits "
              "map onto: "
           << fixed(100 * share_of(objective, {"MAJ", "XOR", "XNOR"}, &CellContribution::w_delay), 1) << " % of w_c delay and "
           << fixed(100 * share_of(objective, {"MAJ", "XOR", "XNOR"}, &CellContribution::w_power), 1)
           << " % of w_c power. These are compared only, never used as pass marks.\n";
    if (paths) report_paths(report, *paths);
    report.close();
    if (!report) throw std::runtime_error("cannot write " + (staging.path() / "report.md").string());
  } catch (const std::exception& error) {
    throw std::runtime_error(failure_message(staging, target, error.what()));
  }

  return finish(staging, target, paths);
}

}  // namespace refin::weigh

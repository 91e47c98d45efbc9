#include "corner/corner.h"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <optional>
#include <set>
#include <iostream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <thread>

#include "liberty/reader.h"
#include "liberty/writer.h"
#include "measure/library.h"
#include "run/markdown.h"
#include "corner/cell_list.h"
#include "run/output_folder.h"
#include "run/version.h"
#include "corner/parameters.h"
#include "measure/shipped.h"
#include "spice/corner_netlist.h"

namespace fs = std::filesystem;

namespace refin::corner {

using run::fixed;

using run::fixed;

namespace {

std::string upper(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
  return text;
}

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw std::runtime_error(std::string(name) + " is not set");
  return value;
}

void require_file(const std::string& path, const std::string& what) {
  if (!fs::is_regular_file(path)) throw std::runtime_error(what + " not found: " + path);
}

}  // namespace

Flavour flavour_of(const std::string& name) {
  if (name == "L") return {"L", "LVT", "_ASAP7_75t_L", "asap7sc7p5t_28_L.sp"};
  if (name == "R") return {"R", "RVT", "_ASAP7_75t_R", "asap7sc7p5t_28_R.sp"};
  if (name == "SL") return {"SL", "SLVT", "_ASAP7_75t_SL", "asap7sc7p5t_28_SL.sp"};
  throw std::runtime_error("unknown flavour '" + name + "' (L, R or SL)");
}

std::string process_card(const std::string& process) {
  if (process == "tt") return "7nm_TT.pm";
  if (process == "ff") return "7nm_FF.pm";
  if (process == "ss") return "7nm_SS.pm";
  throw std::runtime_error("unknown process '" + process + "' (tt, ff or ss)");
}

KitFiles kit_files(const Flavour& flavour, const std::string& process) {
  KitFiles files;
  std::string pdk = environment("PDK_ROOT");
  std::string flow = environment("FLOW_HOME");
  files.netlist = pdk + "/asap7/netlist/" + flavour.netlist;
  files.card = pdk + "/asap7/models/ngspice/" + process_card(process);
  files.osdi = pdk + "/asap7/models/osdi/bsimcmg.osdi";
  files.nldm = flow + "/platforms/asap7/lib/NLDM";
  require_file(files.netlist, "kit netlist");
  require_file(files.card, "model card");
  require_file(files.osdi, "OSDI model");
  if (!fs::is_directory(files.nldm)) throw std::runtime_error("shipped Liberty folder not found: " + files.nldm);
  return files;
}

// ABC needs a buffer and a two-input NAND, so a miss of either is covered from the kit.
const std::vector<std::pair<std::string, std::vector<std::string>>>& mapping_stand_ins() {
  static const std::vector<std::pair<std::string, std::vector<std::string>>> stand_ins{
      {"NAND2x1", {"NAND2xp5", "NAND2x1p5", "NAND2x2"}}, {"BUFx2", {"BUFx3", "BUFx4"}}};
  return stand_ins;
}

int run_corner(const CornerOptions& options) {
  auto started = std::chrono::steady_clock::now();
  Flavour flavour = flavour_of(options.flavour);
  std::string card_name = process_card(options.process);
  corner::Corner parameters = corner::parse_corner(flavour.name, options.process, options.set);
  std::string corner = parameters.name;
  std::string library_name = "refin_asap7_" + corner;
  fs::path target = run::normalised_folder(options.output, "-o");

  // KIT FILES
  KitFiles kit = kit_files(flavour, options.process);
  const std::string& netlist_path = kit.netlist;
  const std::string& card_path = kit.card;
  const std::string& osdi_path = kit.osdi;
  const std::string& nldm = kit.nldm;

  std::vector<std::string> cells = read_cell_list(options.cells_file);
  spice::Library kit_netlist = spice::Library::read(netlist_path);
  spice::Library kit_cards = spice::Library::read(card_path);
  std::shared_ptr<const osdi::Module> module = osdi::Module::load(osdi_path, "bsimcmg_va");
  for (const std::string& cell : cells)
    if (!kit_netlist.find(cell + flavour.cell_suffix))
      throw std::runtime_error("unknown cell " + cell + ": " + flavour.netlist + " has no " + cell + flavour.cell_suffix);

  // FOLDERS
  // The target is checked under its lock and before any transient runs.
  run::CornerLock lock(target);
  run::remove_stale(target);
  if (options.create_only && fs::exists(fs::symlink_status(target)))
    throw std::runtime_error(target.string() + " exists, and this run only creates a corner; nothing was replaced");
  run::require_replaceable(target);
  run::PartialFolder staging(run::partial_path(target));
  const fs::path& partial = staging.path();
  fs::create_directories(partial / "netlists");

  int workers = options.jobs > 0 ? options.jobs : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
  spice::CornerOverrides overrides = parameters.overrides;
  auto known = [&](const std::string& name) { return module->parameter_id(name) >= 0; };
  measure::RefineRule rule;
  rule.rounds = options.refine_rounds;

  liberty::Library library;
  library.name = library_name;
  std::string set_text = options.set.empty() ? "no parameter overrides" : "--set " + options.set;
  library.comments.push_back("Characterised by refin corner: flavour " + flavour.name + ", process " + options.process +
                             ", " + set_text + ".");
  std::optional<liberty::Group> header;
  std::string header_file;
  nlohmann::json manifest;
  nlohmann::json left_out = nlohmann::json::array();
  std::vector<std::string> dropped;
  std::ostringstream cell_rows;
  std::vector<std::string> stand_in_notes;
  std::vector<std::pair<std::string, std::string>> cell_notes;

  // one cell; false when it is left out
  auto characterise = [&](const std::string& short_name) {
    std::string name = short_name + flavour.cell_suffix;
    try {
      liberty::ShippedCell shipped = liberty::find_shipped_cell(nldm, flavour.threshold, upper(options.process), name);
      if (!header) {
        header = shipped.library;
        header_file = shipped.file.path;
        library.comments.push_back("Header attributes, index grids, pin names and functions are read from " +
                                   fs::path(header_file).filename().string() +
                                   " and the other shipped ASAP7 files, which carry the BSD 3-Clause License.");
      }
      measure::Conditions conditions = measure::read_conditions(shipped.library);
      measure::CellSpec spec = measure::cell_spec(shipped);
      const auto& waveform_names = spec.driver_waveforms.begin()->second;
      conditions.rise = measure::driver_waveform(shipped.library, waveform_names.first);
      conditions.fall = measure::driver_waveform(shipped.library, waveform_names.second);

      // the one netlist that refin and signoff both simulate
      spice::CornerNetlist written = spice::write_corner_netlist(kit_netlist, kit_cards, name, overrides, known);
      for (const std::string& parameter : written.dropped_params)
        if (std::find(dropped.begin(), dropped.end(), parameter) == dropped.end()) dropped.push_back(parameter);
      fs::path netlist_file = partial / "netlists" / (name + ".sp");
      std::ofstream(netlist_file) << written.text;
      spice::Library corner_netlist = spice::Library::read(netlist_file.string());

      std::vector<std::string> outputs;
      for (const auto& [output, function] : spec.functions) outputs.push_back(output);
      measure::BenchMaker make_bench = [&, name, outputs, spec, conditions]() {
        return std::make_unique<measure::Bench>(corner_netlist, name, spec.inputs, outputs, module, conditions);
      };
      measure::CellOutcome outcome = measure::characterise_cell(spec, make_bench, conditions, rule, workers);
      library.cells.push_back(outcome.cell);

      manifest["cells"][name] = {{"shipped_file", shipped.file.path},
                                 {"transients", outcome.transients},
                                 {"steps", outcome.steps},
                                 {"newton_iterations", outcome.newton_iterations},
                                 {"seconds", outcome.seconds},
                                 {"probes", outcome.probes},
                                 {"added_slews", outcome.added_slews},
                                 {"added_loads", outcome.added_loads},
                                 {"probe_slews", outcome.probe_slews},
                                 {"probe_loads", outcome.probe_loads},
                                 {"probe_misses_left", outcome.probe_misses_left},
                                 {"worst_probe_error_percent", outcome.worst_probe_error_percent},
                                 {"notes", outcome.notes}};
      for (const auto& refused : outcome.refused_hidden)
        manifest["cells"][name]["refused_hidden"].push_back(
            {{"input", refused.input}, {"when", refused.when}, {"excursion", refused.excursion}});
      for (const std::string& note : outcome.notes) cell_notes.push_back({name, note});
      cell_rows << "| " << name << " | " << outcome.transients << " | " << outcome.steps << " | "
                << outcome.newton_iterations << " | "
                << fixed(outcome.seconds, 1) << " | " << outcome.slews.size() << "x" << outcome.loads.size() << " | "
                << outcome.probe_misses_left << " | " << fixed(outcome.worst_probe_error_percent, 2) << " |\n";
      std::cerr << "refin: " << name << " done, " << outcome.transients << " transients in "
                << fixed(outcome.seconds, 1) << " s\n";
    } catch (const std::exception& error) {
      std::cerr << "refin: " << name << " left out: " << error.what() << "\n";
      left_out.push_back({{"cell", name}, {"reason", error.what()}});
      return false;
    }
    return true;
  };

  for (const std::string& short_name : cells) characterise(short_name);

  // MAPPING STAND-INS
  nlohmann::json mapping = nlohmann::json::object();
  for (const auto& [wanted, candidates] : mapping_stand_ins()) {
    if (std::find(cells.begin(), cells.end(), wanted) == cells.end()) continue;
    bool present = std::any_of(library.cells.begin(), library.cells.end(),
                               [&](const liberty::Cell& cell) { return cell.name == wanted + flavour.cell_suffix; });
    if (present) {
      mapping[wanted] = wanted + flavour.cell_suffix;
      continue;
    }
    mapping[wanted] = nullptr;
    for (const std::string& candidate : candidates) {
      if (std::find(cells.begin(), cells.end(), candidate) != cells.end()) continue;
      std::cerr << "refin: trying " << candidate << " in place of " << wanted << "\n";
      if (characterise(candidate)) {
        mapping[wanted] = candidate + flavour.cell_suffix;
        stand_in_notes.push_back(candidate + flavour.cell_suffix + " stands in for " + wanted + flavour.cell_suffix + ".");
        break;
      }
    }
  }

  if (library.cells.empty()) throw NoCellPassed("no cell passed; nothing written");

  // LIBERTY, MANIFEST AND REPORT
  fs::path library_file = partial / (library_name + ".lib");
  std::ofstream liberty_out(library_file);
  liberty_out << liberty::write(library, *header);
  liberty_out.close();
  if (!liberty_out) throw std::runtime_error("cannot write " + library_file.string());

  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  manifest["written_by"] = run::kCornerWriter;
  manifest["version"] = run::version();
  manifest["commit"] = run::commit();
  manifest["library"] = library_name;
  run::record_library(manifest, library_file, true);
  manifest["corner"] = corner;
  manifest["flavour"] = flavour.name;
  manifest["process"] = options.process;
  manifest["overrides"] = nlohmann::json::object();
  for (const auto& [name, value] : parameters.values) manifest["parameters"][name] = value;
  for (const auto& [name, value] : overrides.nmos_params) manifest["overrides"]["nmos_model"][name] = value;
  for (const auto& [name, value] : overrides.pmos_params) manifest["overrides"]["pmos_model"][name] = value;
  for (const auto& [name, value] : overrides.model_params) manifest["overrides"]["all_models"][name] = value;
  for (const auto& [name, value] : overrides.instance_params) manifest["overrides"]["instance"][name] = value;
  manifest["notes"] = parameters.notes;
  manifest["vdd"] = measure::read_conditions(*header).vdd;
  manifest["temperature"] = measure::read_conditions(*header).temperature;
  manifest["kit"] = {{"netlist", netlist_path}, {"card", card_path}, {"osdi", osdi_path}, {"header", header_file}};
  manifest["dropped_card_parameters"] = dropped;
  manifest["left_out"] = left_out;
  manifest["mapping"] = mapping;
  manifest["cell_list"] = cells;
  manifest["set"] = options.set;
  manifest["comments"] = library.comments;
  manifest["refine_rounds"] = options.refine_rounds;
  manifest["workers"] = workers;
  manifest["seconds"] = seconds;
  std::ofstream(partial / "corner.json") << manifest.dump(2) << "\n";

  std::ofstream report(partial / "report.md");
  report << "# Corner " << corner << "\n\n"
         << "Built by refin " << run::version_text() << ".\n\n"
         << "Library `" << library_name << "`, flavour " << flavour.name << ", card " << card_name << ", "
         << set_text << ". Header, grids, pins and functions from the shipped Liberty; "
         << "every figure from refin's own transients on the corner netlists in `netlists/`.\n\n"
         << "| cell | transients | steps | Newton iterations | seconds | grid | probe misses left | worst probe error (% "
            "of bound term) |\n"
         << "|---|---|---|---|---|---|---|---|\n"
         << cell_rows.str() << "\n"
         << "The run took " << fixed(seconds, 1) << " s on " << workers << " worker threads.\n";
  if (!dropped.empty()) {
    report << "\nCard parameters the compiled model does not know, dropped as ngspice drops them:";
    for (const auto& parameter : dropped) report << " " << parameter;
    report << ".\n";
  }
  for (const std::string& note : stand_in_notes) report << "\n" << note << "\n";
  for (const std::string& note : parameters.notes) report << "\n" << note << "\n";
  std::set<std::string> shipped_used;
  for (const auto& [name, record] : manifest["cells"].items())
    shipped_used.insert(fs::path(record["shipped_file"].get<std::string>()).filename().string());
  report << "\nShipped Liberty read (the newest edition of a group that holds the cell):";
  for (const std::string& file : shipped_used) report << " " << file;
  report << ".\n";
  if (options.refine_rounds == 0) report << "\nThe shipped grids were kept and not probed (--refine-rounds 0).\n";
  if (!cell_notes.empty()) {
    report << "\n## Cell notes\n\n| cell | note |\n|---|---|\n";
    for (const auto& [cell, note] : cell_notes) report << "| " << cell << " | " << run::cell_text(note) << " |\n";
  }
  if (!left_out.empty()) {
    report << "\n## Left out\n\n| cell | reason |\n|---|---|\n";
    for (const auto& entry : left_out)
      report << "| " << entry["cell"].get<std::string>() << " | " << entry["reason"].get<std::string>() << " |\n";
  }
  report.close();

  // PUT IN PLACE
  run::put_in_place(staging, target);
  return left_out.empty() ? 0 : 2;
}

}  // namespace refin::corner

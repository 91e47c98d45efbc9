#include "weigh/mapping.h"

#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "cli/process.h"
#include "cli/template.h"
#include "liberty/reader.h"

namespace fs = std::filesystem;

namespace refin::weigh {

namespace {

constexpr double kYosysSeconds = 600;

bool has_prefix(const std::set<std::string>& cells, const std::string& prefix) {
  for (const std::string& cell : cells)
    if (cell.rfind(prefix, 0) == 0) return true;
  return false;
}

}  // namespace

std::set<std::string> library_cells(const fs::path& liberty) {
  liberty::Group library = liberty::read_file(liberty.string());
  std::set<std::string> cells;
  for (const liberty::Group* cell : library.children("cell"))
    if (!cells.insert(cell->args.at(0)).second)
      throw std::runtime_error(liberty.string() + ":" + std::to_string(cell->line) + ": cell " + cell->args.at(0) +
                               " is written twice");
  return cells;
}

void require_mapping_cells(const std::set<std::string>& cells, const std::vector<nlohmann::json>& manifests) {
  std::vector<std::string> missing;
  if (!has_prefix(cells, "NAND2")) missing.push_back("a two-input NAND");
  if (!has_prefix(cells, "BUF")) missing.push_back("a buffer");
  if (missing.empty()) return;
  std::string reasons;
  for (const nlohmann::json& manifest : manifests)
    for (const auto& entry : manifest.value("left_out", nlohmann::json::array()))
      reasons += (reasons.empty() ? "" : "; ") + entry.value("cell", std::string("?")) + ": " +
                 entry.value("reason", std::string("no reason given"));
  std::string what = missing.size() == 2 ? missing[0] + " and " + missing[1] : missing[0];
  throw std::runtime_error("no passing cell for " + what + " to map onto" +
                           (reasons.empty() ? std::string(" (no cell was left out)") : " (" + reasons + ")"));
}

MappedDesign map_design(const MappingRequest& request) {
  std::string program = cli::find_on_path("yosys");
  if (program.empty()) throw std::runtime_error("yosys is not on PATH");
  if (!fs::is_regular_file(request.design)) throw std::runtime_error("design " + request.design.string() + " not found");
  std::set<std::string> cells = library_cells(request.liberty);
  fs::create_directories(request.folder);

  // SCRIPT
  MappedDesign mapped;
  mapped.netlist = request.folder / (request.top + ".mapped.v");
  std::string dont_use;
  for (const std::string& cell : request.dont_use) dont_use += " -dont_use " + cell;
  std::string script;
  try {
    script = cli::fill_template(request.script.string(),
                                {{"LIBERTY", fs::absolute(request.liberty).string()},
                                 {"DESIGN", fs::absolute(request.design).string()},
                                 {"TOP", request.top},
                                 {"NETLIST", mapped.netlist.filename().string()},
                                 {"DONT_USE", dont_use}},
                                "Yosys script");
  } catch (const cli::TemplateError& error) {
    throw std::runtime_error(error.what());
  }
  std::ofstream(request.folder / "map.ys") << script;

  // MAP
  // ABC hangs with a dumb terminal and a long TMPDIR
  cli::Program run;
  run.path = program;
  run.arguments = {"-q", "-l", "map.log", "-s", "map.ys"};
  run.folder = request.folder;
  run.log = request.folder / "yosys.out";
  run.environment = {{"TERM", "xterm"}, {"TMPDIR", "/tmp"}};
  run.time_limit_seconds = kYosysSeconds;
  run.what = "the mapping of " + request.design.string();
  cli::ProgramOutcome outcome = cli::run_program(run);
  if (outcome.status != 0) {
    std::ifstream log(request.folder / "map.log");
    std::string line, first;
    while (std::getline(log, line))
      if (first.empty() && (line.find("ERROR") != std::string::npos || line.find("Assertion") != std::string::npos))
        first = line;
    throw std::runtime_error("yosys could not map " + request.design.string() + " (top " + request.top + ")" +
                             (first.empty() ? "" : ": " + first) + " (log " + (request.folder / "map.log").string() +
                             ")");
  }

  // INSTANCES
  std::ifstream netlist(mapped.netlist);
  if (!netlist) throw std::runtime_error("yosys wrote no netlist " + mapped.netlist.string());
  static const std::regex instance(R"(^\s+(\S+)\s+(\S+)\s+\($)");
  std::string line;
  int number = 0;
  while (std::getline(netlist, line)) {
    ++number;
    std::smatch match;
    if (!std::regex_match(line, match, instance)) continue;
    if (!cells.count(match[1].str()))
      throw std::runtime_error(mapped.netlist.string() + ":" + std::to_string(number) + ": instance " +
                               match[2].str() + " of " + match[1].str() + ", which the library does not hold");
    mapped.cells[match[1].str()]++;
  }
  if (mapped.cells.empty()) throw std::runtime_error(mapped.netlist.string() + " holds no cell instance");
  return mapped;
}

}  // namespace refin::weigh

#include "weigh/mapping.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "run/interrupt.h"
#include "run/process.h"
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

bool simple_start(char c) { return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || c == '_'; }
bool simple_part(char c) { return simple_start(c) || (c >= '0' && c <= '9') || c == '$'; }

// Why the text is no Verilog identifier, or empty.
std::string identifier_problem(const std::string& text) {
  if (text.empty()) return "it is empty";
  if (text[0] == '\\') {
    if (text.size() == 1) return "an escaped identifier needs a character after its backslash";
    for (char c : text.substr(1)) {
      if (c <= ' ' || c > '~') return "an escaped identifier holds printable characters only, and no blank";
      // OpenSTA escapes these in the module's name and then writes the name into its JSON reports as it is
      if (c == '"' || c == '\\' || c == '[' || c == ']')
        return "OpenSTA cannot report a module whose escaped name holds '" + std::string(1, c) + "'";
    }
    return "";
  }
  if (!simple_start(text[0]))
    return "a simple identifier starts with a letter or an underscore, and an escaped one with a backslash";
  for (char c : text)
    if (!simple_part(c)) {
      std::string shown = c == ' ' ? std::string("a blank") : "'" + printable(std::string(1, c)) + "'";
      return "a simple identifier holds letters, digits, '_' and '$' only, not " + shown;
    }
  return "";
}

// JSON NETLIST
// A bit of Yosys's JSON netlist is a number, or a constant as the string "0", "1", "x" or "z"; a constant's key
// starts with a quote so that the two never meet.
std::string bit_key(const nlohmann::json& bit) {
  return bit.is_string() ? "'" + bit.get<std::string>() : std::to_string(bit.get<long long>());
}

bool is_constant(const std::string& bit) { return !bit.empty() && !std::isdigit(static_cast<unsigned char>(bit[0])); }

// Yosys's own storage cells ($_DFF_P_, $_DLATCH_N_, $_SR_PP_, $dff and their kin); a library cell is never one.
std::string storage_kind(const std::string& type) {
  if (type.empty() || type[0] != '$') return "";
  auto holds = [&](const char* part) { return type.find(part) != std::string::npos; };
  if (holds("LATCH") || holds("latch")) return "latch";
  if (type.rfind("$_SR_", 0) == 0 || type == "$sr") return "set-reset latch";
  if (holds("DFF") || holds("dff") || type == "$_FF_" || type == "$ff") return "flip-flop";
  return "";
}

}  // namespace

// NAMES
std::string printable(const std::string& text) {
  std::string shown;
  for (char c : text) {
    if (c == '\n') {
      shown += "\\n";
    } else if (c == '\t') {
      shown += "\\t";
    } else if (static_cast<unsigned char>(c) < ' ' || c == 0x7f) {
      char code[8];
      std::snprintf(code, sizeof code, "\\x%02x", static_cast<unsigned char>(c));
      shown += code;
    } else {
      shown += c;
    }
  }
  return shown;
}

std::string top_name(const std::string& given, const fs::path& design) {
  if (!given.empty()) {
    std::string problem = identifier_problem(given);
    if (!problem.empty())
      throw std::runtime_error("top name '" + printable(given) + "' is not a Verilog identifier: " + problem);
    return given;
  }
  std::string stem = design.stem().string();
  std::string problem = identifier_problem(stem);
  if (!problem.empty())
    throw std::runtime_error("the design file's name '" + printable(stem) + "', taken as the top module, is not a "
                             "Verilog identifier: " + problem + "; give the top module with --top");
  return stem;
}

std::string file_stem(const std::string& top) {
  std::string stem;
  for (char c : top[0] == '\\' ? top.substr(1) : top) stem += simple_part(c) ? c : '_';
  return stem;
}

std::string sta_name(const std::string& top) {
  if (top.empty() || top[0] != '\\') return top;
  std::string name;
  for (char c : top.substr(1)) {
    if (c == '[' || c == ']' || c == '/' || c == '\\') name += '\\';
    name += c;
  }
  return name;
}

void require_design_file(const fs::path& design, const std::string& given) {
  fs::file_status status = fs::status(design);
  if (fs::is_directory(status))
    throw std::runtime_error("design " + printable(given) + " is a folder, not a Verilog file");
  if (!fs::exists(status)) throw std::runtime_error("design " + printable(given) + " does not exist");
  if (!fs::is_regular_file(status)) throw std::runtime_error("design " + printable(given) + " is not a regular file");
  // Yosys's Verilog reader writes the path into a line directive of its own, which a newline would end
  if (design.string().find('\n') != std::string::npos)
    throw std::runtime_error("design path '" + printable(given) + "' holds a newline, which Yosys cannot read");
  // Yosys expands a file name as a pattern, so "mac[4].v" would read mac4.v where both exist
  if (design.string().find_first_of("*?[") != std::string::npos)
    throw std::runtime_error("design path '" + printable(given) + "' holds '*', '?' or '[', which Yosys reads as a "
                             "file pattern that can name another file");
}

// LIBRARY CELLS
std::set<std::string> library_cells(const fs::path& liberty) {
  liberty::Group library = liberty::read_file(liberty.string());
  std::set<std::string> cells;
  for (const liberty::Group* cell : library.children("cell"))
    if (!cells.insert(cell->args.at(0)).second)
      throw std::runtime_error(liberty.string() + ":" + std::to_string(cell->line) + ": cell " + cell->args.at(0) +
                               " is written twice");
  return cells;
}

void require_mapping_cells(const std::set<std::string>& cells, const std::vector<nlohmann::json>& manifests,
                           const std::string& holder) {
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
  throw std::runtime_error((holder.empty() ? std::string("the library") : holder) + " holds no passing cell for " +
                           what + " to map onto" +
                           (reasons.empty() ? std::string(" (no cell was left out)") : " (" + reasons + ")"));
}

// MAPPED DESIGN
std::string mapped_design_problem(const nlohmann::json& netlist, const std::set<std::string>& cells) {
  const nlohmann::json* top = nullptr;
  std::string module;
  for (const auto& [name, body] : netlist.at("modules").items()) {
    const nlohmann::json attributes = body.value("attributes", nlohmann::json::object());
    if (attributes.contains("top") && attributes["top"].is_string() &&
        attributes["top"].get<std::string>().find('1') != std::string::npos) {
      top = &body;
      module = name;
    }
  }
  if (!top) return "Yosys marked no module as the top";
  std::string label = "module " + printable(module);

  // net names by bit, the visible ones first
  std::map<std::string, std::vector<std::string>> names;
  for (int hidden = 0; hidden < 2; ++hidden)
    for (const auto& [name, net] : top->at("netnames").items())
      if (net.value("hide_name", 0) == hidden)
        for (const nlohmann::json& bit : net.at("bits")) names[bit_key(bit)].push_back(name);
  auto net_name = [&](const std::string& bit) {
    auto found = names.find(bit);
    return found == names.end() ? "(bit " + bit + ")" : printable(found->second.front());
  };

  // PORTS
  const nlohmann::json ports = top->value("ports", nlohmann::json::object());
  if (ports.empty()) return label + " has no ports";
  std::set<std::string> input_bits;
  std::vector<std::string> output_bits;
  for (const auto& [name, port] : ports.items())
    for (const nlohmann::json& bit : port.at("bits"))
      (port.at("direction") == "input" ? input_bits.insert(bit_key(bit)), void() : output_bits.push_back(bit_key(bit)));

  // STORAGE AND FOREIGN CELLS
  // A storage element is named by the net on its output, the name the Verilog gave the register.
  std::map<std::string, std::string> storage;   // net to kind
  std::string foreign;
  const nlohmann::json instances = top->value("cells", nlohmann::json::object());
  for (const auto& [name, cell] : instances.items()) {
    std::string type = cell.at("type").get<std::string>();
    std::string kind = storage_kind(type);
    if (!kind.empty()) {
      const nlohmann::json connections = cell.value("connections", nlohmann::json::object());
      std::string net = connections.contains("Q") && !connections["Q"].empty() ? net_name(bit_key(connections["Q"][0]))
                                                                                : printable(name);
      storage.emplace(net, kind + " (" + type + ")");
    } else if (!cells.count(type) && foreign.empty()) {
      foreign = printable(name) + " of type " + printable(type);
    }
  }
  if (!storage.empty())
    return label + " holds a " + storage.begin()->second + " on " + storage.begin()->first +
           (storage.size() > 1 ? " and " + std::to_string(storage.size() - 1) + " more storage elements" : "") +
           "; weigh and map take combinational designs only";
  if (!foreign.empty()) return label + " holds cell " + foreign + ", which is not a cell of the library";

  // NO CELL AT ALL
  if (instances.empty()) {
    size_t constants = 0, passed = 0;
    for (const std::string& bit : output_bits) {
      if (is_constant(bit))
        ++constants;
      else if (input_bits.count(bit))
        ++passed;
    }
    if (output_bits.empty()) return label + " holds no logic: it has no output";
    if (constants == output_bits.size()) return label + " holds only constants: every output is tied to 0 or 1";
    if (passed == output_bits.size())
      return label + " is a pass-through: every output is an input wired straight through";
    if (constants + passed == output_bits.size())
      return label + " holds no logic: every output is a constant or an input wired straight through";
    return label + " holds no logic: nothing drives output " + net_name(output_bits.front());
  }

  // COMBINATIONAL LOOP
  // Every library cell is combinational, so each of its inputs reaches each of its outputs. Yosys's own check
  // cannot see through the library's black boxes, and OpenSTA breaks a loop without a word.
  std::map<std::string, std::set<std::string>> fanout;
  for (const auto& [name, cell] : instances.items()) {
    const nlohmann::json directions = cell.value("port_directions", nlohmann::json::object());
    const nlohmann::json connections = cell.value("connections", nlohmann::json::object());
    std::vector<std::string> from, to;
    for (const auto& [pin, bits] : connections.items()) {
      std::string direction = directions.value(pin, std::string());
      if (direction != "input" && direction != "output")
        return label + ": pin " + printable(pin) + " of " + printable(name) + " has no direction";
      for (const nlohmann::json& bit : bits) (direction == "input" ? from : to).push_back(bit_key(bit));
    }
    for (const std::string& source : from)
      if (!is_constant(source))
        for (const std::string& sink : to) fanout[source].insert(sink);
  }
  std::map<std::string, int> state;   // 1 on the walk, 2 done
  std::vector<std::string> walk;
  std::vector<std::string> loop;
  std::function<bool(const std::string&)> visit = [&](const std::string& bit) {
    state[bit] = 1;
    walk.push_back(bit);
    for (const std::string& next : fanout[bit]) {
      if (state[next] == 1) {
        loop.assign(std::find(walk.begin(), walk.end(), next), walk.end());
        return true;
      }
      if (state[next] == 0 && visit(next)) return true;
    }
    walk.pop_back();
    state[bit] = 2;
    return false;
  };
  std::vector<std::string> sources;
  for (const auto& [bit, sinks] : fanout) sources.push_back(bit);
  for (const std::string& bit : sources)
    if (state[bit] == 0 && visit(bit)) {
      std::string nets;
      for (const std::string& net : loop) nets += (nets.empty() ? "" : ", ") + net_name(net);
      return label + " holds a combinational loop through the nets " + nets;
    }
  return "";
}

MappedDesign map_design(const MappingRequest& request) {
  std::string program = run::find_on_path("yosys");
  if (program.empty()) throw std::runtime_error("yosys is not on PATH");
  require_design_file(request.design, request.design.string());
  std::set<std::string> cells = library_cells(request.liberty);
  for (const std::string& cell : request.dont_use)
    if (cell.empty() || !std::all_of(cell.begin(), cell.end(), simple_part))
      throw std::runtime_error("cell name '" + printable(cell) + "' cannot be handed to ABC");
  if (!fs::is_regular_file(request.script)) throw std::runtime_error("no Yosys script " + request.script.string());
  fs::create_directories(request.folder);

  // SAFE LIBRARY PATH
  // Yosys writes the liberty path into ABC's own script, where a quote or a semicolon of a folder name would
  // end it, so ABC reads the library through a link in a folder of refin's own naming. The JSON netlist is
  // written there too, because the run folder keeps only what a corner may hold.
  char pattern[] = "/tmp/refin_yosys_XXXXXX";
  if (!::mkdtemp(pattern)) throw std::runtime_error("cannot make a folder for the Yosys run under /tmp");
  run::PartialFolder links(pattern);
  std::error_code error;
  fs::create_symlink(fs::absolute(request.liberty), links.path() / "library.lib", error);
  if (error) throw std::runtime_error("cannot link " + request.liberty.string() + " for Yosys: " + error.message());

  MappedDesign mapped;
  mapped.netlist = request.folder / (file_stem(request.top) + ".mapped.v");
  std::string dont_use;
  for (const std::string& cell : request.dont_use) dont_use += cell + "\n";

  // MAP
  // ABC hangs with a dumb terminal and a long TMPDIR
  run::Program run;
  run.path = program;
  run.arguments = {"-q", "-l", "map.log", "-c", fs::absolute(request.script).string()};
  run.folder = request.folder;
  run.log = request.folder / "yosys.out";
  run.environment = {{"TERM", "xterm"},
                     {"TMPDIR", "/tmp"},
                     {"REFIN_LIBERTY", (links.path() / "library.lib").string()},
                     {"REFIN_DESIGN", fs::absolute(request.design).string()},
                     {"REFIN_TOP", request.top},
                     {"REFIN_DONT_USE", dont_use},
                     {"REFIN_JSON", (links.path() / "mapped.json").string()},
                     {"REFIN_NETLIST", mapped.netlist.filename().string()}};
  run.time_limit_seconds = kYosysSeconds;
  run.what = "the mapping of " + request.design.string();
  run::ProgramOutcome outcome = run::run_program(run);
  if (outcome.status != 0) {
    std::ifstream log(request.folder / "map.log");
    std::string line, first;
    while (std::getline(log, line))
      if (first.empty() && (line.find("ERROR") != std::string::npos || line.find("Assertion") != std::string::npos))
        first = line;
    throw std::runtime_error("yosys could not map " + printable(request.design.string()) + " (top " +
                             printable(request.top) + ")" + (first.empty() ? "" : ": " + printable(first)) + " (log " +
                             (request.folder / "map.log").string() + ")");
  }

  // WHAT WAS MAPPED
  std::ifstream json(links.path() / "mapped.json");
  if (!json) throw std::runtime_error("yosys wrote no JSON netlist of " + request.design.string());
  std::string problem;
  try {
    problem = mapped_design_problem(nlohmann::json::parse(json), cells);
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error("cannot read Yosys's JSON netlist of " + request.design.string() + ": " + error.what());
  }
  if (!problem.empty()) throw std::runtime_error(printable(request.design.string()) + ": " + problem);

  // INSTANCES
  mapped.cells = count_instances(mapped.netlist, cells);
  if (mapped.cells.empty()) throw std::runtime_error(mapped.netlist.string() + " holds no cell instance");
  return mapped;
}

std::map<std::string, int> count_instances(const fs::path& path, const std::set<std::string>& cells) {
  std::ifstream netlist(path);
  if (!netlist) throw std::runtime_error("yosys wrote no netlist " + path.string());
  static const std::regex instance(R"(^\s+(\S+)\s+(\S+)\s+\($)");
  std::map<std::string, int> counts;
  std::string line;
  int number = 0;
  while (std::getline(netlist, line)) {
    ++number;
    std::smatch match;
    if (!std::regex_match(line, match, instance)) continue;
    if (!cells.count(match[1].str()))
      throw std::runtime_error(path.string() + ":" + std::to_string(number) + ": instance " + match[2].str() + " of " +
                               match[1].str() + ", which the library does not hold");
    counts[match[1].str()]++;
  }
  return counts;
}

int instance_count(const MappedDesign& mapped) {
  int count = 0;
  for (const auto& [cell, instances] : mapped.cells) count += instances;
  return count;
}

}  // namespace refin::weigh

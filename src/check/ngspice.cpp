#include "check/ngspice.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <thread>

extern char** environ;

namespace refin::check {

namespace {

namespace fs = std::filesystem;

constexpr double settle_ps = 20;          // flat input before the edge starts
constexpr double stop_margin_ps = 500;
constexpr double stop_ps_per_ff = 100;
constexpr double step_share_of_edge = 1.0 / 50;
constexpr double step_floor_ps = 0.1;
constexpr double step_ceiling_ps = 0.5;
constexpr double window_margin_ps = 5;
constexpr double open_rail_share = 0.1;  // open ports must settle this close to a rail

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool same_name(const std::string& a, const std::string& b) { return lower(a) == lower(b); }

bool starts_with_nocase(const std::string& text, const std::string& head) {
  return text.size() >= head.size() && same_name(text.substr(0, head.size()), head);
}

std::vector<std::string> tokens_of(const std::string& line) {
  std::vector<std::string> tokens;
  std::istringstream stream(line);
  std::string token;
  while (stream >> token) tokens.push_back(token);
  return tokens;
}

// Tokens up to an end-of-line "$" comment
std::vector<std::string> live_tokens(const std::string& line) {
  std::vector<std::string> tokens = tokens_of(line);
  auto comment = std::find_if(tokens.begin(), tokens.end(),
                              [](const std::string& token) { return token[0] == '$'; });
  tokens.erase(comment, tokens.end());
  return tokens;
}

std::string join(const std::vector<std::string>& parts, const std::string& separator) {
  std::string text;
  for (std::size_t i = 0; i < parts.size(); ++i) text += (i ? separator : "") + parts[i];
  return text;
}

std::string number(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

std::string read_text(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw NgspiceError("cannot read " + what + " " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw NgspiceError("cannot write " + path.string());
}

// KIT NETLIST

struct Statement {
  std::string text;  // physical lines joined, continuation marks dropped
  std::string raw;   // physical lines as in the file
};

struct Subcircuit {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Statement> body;  // from .subckt to .ends inclusive
};

std::vector<Statement> statements_of(const std::string& text, const std::string& path) {
  std::vector<Statement> statements;
  std::istringstream stream(text);
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!line.empty() && line[0] == '+') {
      if (statements.empty())
        throw NgspiceError(path + ":" + std::to_string(number) + ": continuation line with nothing to continue");
      statements.back().text += " " + line.substr(1);
      statements.back().raw += "\n" + line;
      continue;
    }
    statements.push_back({line, line});
  }
  return statements;
}

std::vector<Subcircuit> subcircuits_of(const std::string& path) {
  std::vector<Statement> statements = statements_of(read_text(path, "kit netlist"), path);
  std::vector<Subcircuit> subcircuits;
  bool open = false;
  for (const Statement& statement : statements) {
    std::size_t first = statement.text.find_first_not_of(" \t");
    bool control = first != std::string::npos && statement.text[first] == '.';
    std::vector<std::string> tokens = control ? live_tokens(statement.text) : std::vector<std::string>{};
    std::string keyword = tokens.empty() ? "" : lower(tokens[0]);
    if (keyword == ".subckt") {
      if (open)
        throw NgspiceError(path + ": subcircuit " + subcircuits.back().name + " has no .ends before the next .subckt");
      if (tokens.size() < 2) throw NgspiceError(path + ": .subckt without a name: " + statement.text);
      subcircuits.push_back({tokens[1], {tokens.begin() + 2, tokens.end()}, {statement}});
      open = true;
      continue;
    }
    if (!open) continue;
    subcircuits.back().body.push_back(statement);
    if (keyword == ".ends") open = false;
  }
  if (open) throw NgspiceError(path + ": subcircuit " + subcircuits.back().name + " has no .ends");
  return subcircuits;
}

const Subcircuit* find_subcircuit(const std::vector<Subcircuit>& subcircuits, const std::string& name) {
  for (const Subcircuit& subcircuit : subcircuits)
    if (same_name(subcircuit.name, name)) return &subcircuit;
  return nullptr;
}

// ngspice takes the kit devices as OSDI instances, which need the N prefix and refuse W.
std::string osdi_device(const Statement& statement) {
  std::vector<std::string> tokens = tokens_of(statement.text);
  std::vector<std::string> kept{"N" + tokens[0]};
  bool comment = false;
  for (std::size_t i = 1; i < tokens.size(); ++i) {
    comment = comment || tokens[i][0] == '$';
    if (!comment && starts_with_nocase(tokens[i], "w=")) continue;
    kept.push_back(tokens[i]);
  }
  return join(kept, " ");
}

std::string subcircuit_text(const Subcircuit& subcircuit) {
  std::string text;
  for (const Statement& statement : subcircuit.body) {
    bool device = !statement.text.empty() && (statement.text[0] == 'M' || statement.text[0] == 'm');
    text += (device ? osdi_device(statement) : statement.raw) + "\n";
  }
  return text;
}

// The cell and every subcircuit it instantiates, deepest first
std::string cell_netlist(const std::string& path, const std::string& cell,
                         const std::vector<std::string>& ports) {
  std::vector<Subcircuit> subcircuits = subcircuits_of(path);
  const Subcircuit* top = find_subcircuit(subcircuits, cell);
  if (top == nullptr) throw NgspiceError("cell " + cell + " is not in kit netlist " + path);

  bool ports_match = top->ports.size() == ports.size();
  for (std::size_t i = 0; ports_match && i < ports.size(); ++i) ports_match = same_name(top->ports[i], ports[i]);
  if (!ports_match)
    throw NgspiceError("cell " + cell + " has ports (" + join(top->ports, " ") + ") in " + path +
                       ", the point gives (" + join(ports, " ") + ")");

  std::vector<const Subcircuit*> order;
  std::set<std::string> seen{lower(top->name)};
  std::vector<const Subcircuit*> pending{top};
  while (!pending.empty()) {
    const Subcircuit* current = pending.back();
    pending.pop_back();
    order.push_back(current);
    for (const Statement& statement : current->body) {
      std::vector<std::string> tokens = live_tokens(statement.text);
      if (tokens.empty() || std::tolower(static_cast<unsigned char>(tokens[0][0])) != 'x') continue;
      if (tokens.size() < 2)
        throw NgspiceError(path + ": instance without a subcircuit in " + current->name + ": " + statement.text);
      const std::string& name = tokens.back();
      if (!seen.insert(lower(name)).second) continue;
      const Subcircuit* child = find_subcircuit(subcircuits, name);
      if (child == nullptr)
        throw NgspiceError(path + ": " + current->name + " instantiates " + name + ", which is not in the file");
      pending.push_back(child);
    }
  }

  std::string text = "* " + cell + " from " + path + "\n";
  for (auto it = order.rbegin(); it != order.rend(); ++it) text += "\n" + subcircuit_text(**it);
  return text;
}

// POINT CHECKS

using Failure = std::function<void(const std::string&)>;

bool is_rail(const std::string& pin) { return same_name(pin, "VDD") || same_name(pin, "VSS"); }

bool has_port(const std::vector<std::string>& ports, const std::string& pin) {
  return std::any_of(ports.begin(), ports.end(), [&](const std::string& port) { return same_name(port, pin); });
}

void check_setup(const NgspiceSetup& setup, const std::vector<std::string>& ports, const Failure& fail) {
  if (!(setup.vdd > 0) || !std::isfinite(setup.vdd)) fail("vdd must be positive, got " + number(setup.vdd));
  if (!std::isfinite(setup.temperature)) fail("temperature is not a number");
  if (setup.run_folder.empty()) fail("no run folder");
  if (!(setup.time_limit_seconds > 0)) fail("time limit must be positive, got " + number(setup.time_limit_seconds));
  if (!has_port(ports, "VDD") || !has_port(ports, "VSS")) fail("ports must include VDD and VSS");
}

void check_kit_files(const NgspiceSetup& setup, const Failure& fail) {
  if (fs::absolute(setup.osdi).string().find_first_of(" \t") != std::string::npos)
    fail("osdi path '" + setup.osdi + "' has a blank, which the ngspice osdi command cannot take");
  for (const std::string& file : {setup.model_card, setup.osdi})
    if (!fs::is_regular_file(file)) fail("kit file '" + file + "' does not exist");
}

bool has_window(const ArcPoint& point) { return point.window_start_ps != -1 || point.window_end_ps != -1; }

void check_point(const NgspiceSetup& setup, const ArcPoint& point) {
  std::string cell = point.cell.empty() ? std::string("(no cell)") : point.cell;
  Failure fail = [&](const std::string& problem) { throw NgspiceError("ngspice point for " + cell + ": " + problem); };

  if (point.cell.empty()) fail("no cell name");
  check_setup(setup, point.ports, fail);
  if (!(point.load_ff >= 0) || !std::isfinite(point.load_ff)) fail("load must be 0 fF or more, got " + number(point.load_ff));

  auto check_share = [&](double value, const std::string& name) {
    if (!(value > 0 && value < 1)) fail(name + " must lie between 0 and 1, got " + number(value));
  };
  check_share(point.input_threshold, "input threshold");
  check_share(point.output_threshold, "output threshold");
  check_share(point.slew_lower, "lower slew threshold");
  check_share(point.slew_upper, "upper slew threshold");
  if (!(point.slew_lower < point.slew_upper))
    fail("lower slew threshold " + number(point.slew_lower) + " is not below upper " + number(point.slew_upper));

  const auto& edge = point.edge;
  if (edge.size() < 2) fail("the input edge needs at least two points");
  for (std::size_t i = 0; i < edge.size(); ++i) {
    auto [time, share] = edge[i];
    if (!(time >= 0) || !std::isfinite(time)) fail("edge time " + number(time) + " ps is not 0 or more");
    if (!(share >= 0 && share <= 1)) fail("edge share " + number(share) + " lies outside 0 to 1");
    if (i > 0 && !(time > edge[i - 1].first))
      fail("edge times must rise, got " + number(edge[i - 1].first) + " then " + number(time) + " ps");
  }
  if (edge.front().second != 0 || edge.back().second != 1)
    fail("the edge must run from share 0 to share 1, got " + number(edge.front().second) + " to " +
         number(edge.back().second));

  // Charge window
  if (has_window(point)) {
    if (point.window_start_ps == -1 || point.window_end_ps == -1)
      fail("the charge window needs both a start and an end, got " + number(point.window_start_ps) + " to " +
           number(point.window_end_ps) + " ps");
    for (double time : {point.window_start_ps, point.window_end_ps})
      if (!(time >= 0) || !std::isfinite(time)) fail("window time " + number(time) + " ps is not 0 or more");
    if (!(point.window_end_ps > point.window_start_ps))
      fail("the charge window ends at " + number(point.window_end_ps) + " ps, not after its start at " +
           number(point.window_start_ps) + " ps");
  }
  if (point.output_still && !has_window(point))
    fail("a point whose output stays still needs a charge window, and none was set for deck " +
         (fs::absolute(setup.run_folder) / "deck.sp").string());

  // Pins
  const auto& ports = point.ports;
  if (!has_port(ports, point.input_pin) || is_rail(point.input_pin))
    fail("input pin '" + point.input_pin + "' is not a signal port");
  if (!has_port(ports, point.output_pin) || is_rail(point.output_pin))
    fail("output pin '" + point.output_pin + "' is not a signal port");
  if (same_name(point.input_pin, point.output_pin)) fail("input and output are both " + point.input_pin);
  for (const auto& [pin, high] : point.side_inputs) {
    if (!has_port(ports, pin) || is_rail(pin)) fail("side input '" + pin + "' is not a signal port");
    if (same_name(pin, point.input_pin) || same_name(pin, point.output_pin))
      fail("side input '" + pin + "' is also the input or output");
  }
  for (const std::string& port : ports) {
    bool held = std::any_of(point.side_inputs.begin(), point.side_inputs.end(),
                            [&](const auto& side) { return same_name(side.first, port); });
    if (!is_rail(port) && !same_name(port, point.input_pin) && !same_name(port, point.output_pin) && !held)
      fail("port " + port + " is neither the input, the output nor a held side input");
  }

  check_kit_files(setup, fail);
}

void check_leakage_point(const NgspiceSetup& setup, const LeakagePoint& point) {
  std::string cell = point.cell.empty() ? std::string("(no cell)") : point.cell;
  Failure fail = [&](const std::string& problem) {
    throw NgspiceError("ngspice leakage point for " + cell + ": " + problem);
  };

  if (point.cell.empty()) fail("no cell name");
  check_setup(setup, point.ports, fail);
  for (const auto& [pin, high] : point.inputs)
    if (!has_port(point.ports, pin) || is_rail(pin)) fail("input '" + pin + "' is not a signal port");
  for (const std::string& port : point.ports) {
    auto named = std::count_if(point.inputs.begin(), point.inputs.end(),
                               [&](const auto& input) { return same_name(input.first, port); });
    if (named > 1) fail("input " + port + " is given more than once");
  }
  check_kit_files(setup, fail);
}

// DECK

std::string fill_template(const std::string& path, const std::vector<std::pair<std::string, std::string>>& values) {
  std::string text = read_text(path, "deck template");
  std::string filled;
  std::size_t at = 0;
  while (true) {
    std::size_t open = text.find("{{", at);
    if (open == std::string::npos) break;
    std::size_t close = text.find("}}", open);
    if (close == std::string::npos) throw NgspiceError("deck template " + path + " has an unclosed {{");
    std::string name = text.substr(open + 2, close - open - 2);
    bool plain = !name.empty() && std::all_of(name.begin(), name.end(), [](char c) {
      return (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
    });
    if (!plain) {
      auto line = std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(open), '\n') + 1;
      throw NgspiceError("deck template " + path + ":" + std::to_string(line) + ": placeholder not closed by }}");
    }
    auto value = std::find_if(values.begin(), values.end(), [&](const auto& entry) { return entry.first == name; });
    if (value == values.end()) throw NgspiceError("deck template " + path + " has unknown placeholder {{" + name + "}}");
    filled += text.substr(at, open - at) + value->second;
    at = close + 2;
  }
  return filled + text.substr(at);
}

std::string node_of(const ArcPoint& point, const std::string& port) {
  if (same_name(port, "VDD")) return "vdd";
  if (same_name(port, "VSS")) return "vss";
  if (same_name(port, point.input_pin)) return "input";
  if (same_name(port, point.output_pin)) return "output";
  return "side_" + port;
}

std::string edge_measures(const NgspiceSetup& setup, const ArcPoint& point) {
  double vdd = setup.vdd;
  if (point.output_still) {
    std::string span = " FROM=" + number(settle_ps + point.window_start_ps) + "p TO=" +
                       number(settle_ps + point.window_end_ps) + "p";
    return "* The output should keep its rail, so its extremes over the window stand in for delay and transition.\n"
           ".meas tran output_high MAX v(output)" + span + "\n"
           ".meas tran output_low MIN v(output)" + span;
  }
  return "* The output edge is not assumed: both measures look for the first crossing either way,\n"
         "* and the sign of transition tells whether the output rose or fell.\n"
         ".meas tran delay TRIG v(input) VAL=" + number(point.input_threshold * vdd) + " " +
         (point.input_rises ? "RISE" : "FALL") + "=1 TARG v(output) VAL=" + number(point.output_threshold * vdd) +
         " CROSS=1\n"
         ".meas tran transition TRIG v(output) VAL=" + number(point.slew_lower * vdd) +
         " CROSS=1 TARG v(output) VAL=" + number(point.slew_upper * vdd) + " CROSS=1";
}

std::string window_measures(const ArcPoint& point) {
  if (!has_window(point)) return "* no charge window";
  std::string span = " FROM=" + number(settle_ps + point.window_start_ps) + "p TO=" +
                     number(settle_ps + point.window_end_ps) + "p";
  return "* A source's current is positive into its + node, so VDD delivering and the input charging read negative.\n"
         ".meas tran vdd_integral INTEG i(VVDD)" + span + "\n"
         ".meas tran vss_integral INTEG i(VVSS)" + span + "\n"
         ".meas tran input_integral INTEG i(VINPUT)" + span;
}

std::string deck_text(const NgspiceSetup& setup, const ArcPoint& point, const fs::path& cell_path) {
  double vdd = setup.vdd;
  double duration = point.edge.back().first - point.edge.front().first;

  std::vector<std::string> pwl{"0", number(point.input_rises ? 0 : vdd)};
  for (auto [time, share] : point.edge) {
    pwl.push_back(number(settle_ps + time) + "p");
    pwl.push_back(number(point.input_rises ? share * vdd : (1 - share) * vdd));
  }

  std::string sides;
  for (const auto& [pin, high] : point.side_inputs)
    sides += "VSIDE_" + pin + " side_" + pin + " 0 " + number(high ? vdd : 0) + "\n";
  if (sides.empty()) sides = "* no side inputs\n";
  sides.pop_back();

  std::vector<std::string> nodes;
  for (const std::string& port : point.ports) nodes.push_back(node_of(point, port));

  // Step ceiling: a fiftieth of the edge within 0.1 to 0.5 ps kept delay and transition within 0.1 % of 0.05 ps runs.
  double step = std::clamp(duration * step_share_of_edge, step_floor_ps, step_ceiling_ps);
  // The same ceiling serves the window charges: at 0.5 ps the INVx8 and AOI21x1 charges stayed within 0.1 % of 0.02 ps runs.
  // Stop time: 100 ps/fF is more than the weakest kit cells need, and autostop ends a good run early.
  double stop = settle_ps + point.edge.back().first + duration + stop_margin_ps + stop_ps_per_ff * point.load_ff;
  // ngspice's autostop does not fire while an INTEG measure is pending, so a run with a window stops just
  // past it; refin's energy window closes after the output has settled, so the timing measures fall inside.
  if (has_window(point)) stop = settle_ps + point.window_end_ps + window_margin_ps;

  std::string template_path = (fs::path(setup.template_folder) / "arc.sp").string();
  return fill_template(template_path, {
      {"CELL", point.cell},
      {"INPUT_PIN", point.input_pin},
      {"OUTPUT_PIN", point.output_pin},
      {"MODEL_CARD", fs::absolute(setup.model_card).string()},
      {"CELL_NETLIST", cell_path.string()},
      {"TEMPERATURE", number(setup.temperature)},
      {"VDD", number(vdd)},
      {"INPUT_PWL", join(pwl, " ")},
      {"SIDE_SOURCES", sides},
      {"CELL_NODES", join(nodes, " ")},
      {"LOAD_FF", number(point.load_ff)},
      {"STEP_PS", number(step)},
      {"STOP_PS", number(stop)},
      {"EDGE_START_PS", number(settle_ps + point.edge.front().first)},
      {"EDGE_MEASURES", edge_measures(setup, point)},
      {"WINDOW_MEASURES", window_measures(point)},
  });
}

std::string leakage_deck_text(const NgspiceSetup& setup, const LeakagePoint& point, const fs::path& cell_path) {
  std::string sources;
  std::vector<std::string> state;
  for (const auto& [pin, high] : point.inputs) {
    sources += "VIN_" + pin + " in_" + pin + " 0 " + number(high ? setup.vdd : 0) + "\n";
    state.push_back(pin + "=" + (high ? "1" : "0"));
  }
  if (sources.empty()) sources = "* no inputs\n";
  sources.pop_back();

  std::vector<std::string> nodes;
  for (const std::string& port : point.ports) {
    auto input = std::find_if(point.inputs.begin(), point.inputs.end(),
                              [&](const auto& entry) { return same_name(entry.first, port); });
    if (same_name(port, "VDD"))
      nodes.push_back("vdd");
    else if (same_name(port, "VSS"))
      nodes.push_back("vss");
    else if (input != point.inputs.end())
      nodes.push_back("in_" + input->first);
    else
      nodes.push_back("open_" + port);
  }

  std::string template_path = (fs::path(setup.template_folder) / "leakage.sp").string();
  return fill_template(template_path, {
      {"CELL", point.cell},
      {"STATE", state.empty() ? "no inputs" : join(state, " ")},
      {"MODEL_CARD", fs::absolute(setup.model_card).string()},
      {"CELL_NETLIST", cell_path.string()},
      {"TEMPERATURE", number(setup.temperature)},
      {"VDD", number(setup.vdd)},
      {"INPUT_SOURCES", sources},
      {"CELL_NODES", join(nodes, " ")},
  });
}

// RUN

std::string find_on_path(const std::string& program) {
  const char* path = std::getenv("PATH");
  if (path == nullptr) return "";
  std::string folders = path;
  std::size_t start = 0;
  while (start <= folders.size()) {
    std::size_t end = folders.find(':', start);
    if (end == std::string::npos) end = folders.size();
    std::string folder = folders.substr(start, end - start);
    fs::path candidate = fs::path(folder.empty() ? "." : folder) / program;
    struct stat status {};
    if (::stat(candidate.c_str(), &status) == 0 && S_ISREG(status.st_mode) && ::access(candidate.c_str(), X_OK) == 0)
      return candidate.string();
    start = end + 1;
  }
  return "";
}

struct Outcome {
  int status = 0;
  double seconds = 0;
};

// Everything the child needs is built before fork, since a worker may have other threads running.
Outcome run_ngspice(const std::string& program, const fs::path& folder, const std::string& deck_name,
                    const fs::path& log_path, const std::string& deck, double time_limit_seconds) {
  std::vector<std::string> environment;
  for (char** entry = environ; *entry != nullptr; ++entry) {
    std::string text = *entry;
    if (text.rfind("HOME=", 0) == 0 || text.rfind("SPICE_USERINIT_DIR=", 0) == 0) continue;
    environment.push_back(text);
  }
  environment.push_back("HOME=" + folder.string());
  std::vector<char*> envp;
  for (std::string& text : environment) envp.push_back(text.data());
  envp.push_back(nullptr);

  std::string name = "ngspice", batch = "-b", input = deck_name;
  std::vector<char*> argv{name.data(), batch.data(), input.data(), nullptr};
  std::string folder_text = folder.string(), log_text = log_path.string();

  auto start = std::chrono::steady_clock::now();
  pid_t child = ::fork();
  if (child < 0) throw NgspiceError("cannot start ngspice for deck " + deck + ": " + std::strerror(errno));
  if (child == 0) {
    if (::chdir(folder_text.c_str()) != 0) ::_exit(126);
    int log = ::open(log_text.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    int none = ::open("/dev/null", O_RDONLY);
    if (log < 0 || none < 0) ::_exit(126);
    ::dup2(none, 0);
    ::dup2(log, 1);
    ::dup2(log, 2);
    ::execve(program.c_str(), argv.data(), envp.data());
    ::_exit(127);
  }

  // Poll rather than block so that a run stuck in its operating point search can be ended.
  int status = 0;
  auto end = start;
  while (true) {
    pid_t done = ::waitpid(child, &status, WNOHANG);
    end = std::chrono::steady_clock::now();
    if (done == child) break;
    if (done < 0 && errno != EINTR) throw NgspiceError("lost the ngspice run of deck " + deck + ": " + std::strerror(errno));
    if (std::chrono::duration<double>(end - start).count() > time_limit_seconds) {
      ::kill(child, SIGKILL);
      while (::waitpid(child, &status, 0) < 0 && errno == EINTR) {
      }
      throw NgspiceError("ngspice did not finish deck " + deck + " within " + number(time_limit_seconds) + " s");
    }
    std::this_thread::sleep_for(std::chrono::milliseconds(2));
  }

  Outcome outcome;
  outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
  outcome.seconds = std::chrono::duration<double>(end - start).count();
  return outcome;
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::string line;
  for (char c : text) {
    if (c == '\n' || c == '\r') {
      if (!line.empty()) lines.push_back(line);
      line.clear();
    } else {
      line += c;
    }
  }
  if (!line.empty()) lines.push_back(line);
  return lines;
}

double number_of(const std::string& value, const std::string& label, const std::string& deck) {
  char* end = nullptr;
  errno = 0;
  double result = std::strtod(value.c_str(), &end);
  if (value.empty() || *end != '\0' || errno != 0 || !std::isfinite(result))
    throw NgspiceError("ngspice " + label + " gave '" + value + "', not a number, in deck " + deck);
  return result;
}

double measured(const std::vector<std::string>& lines, const std::string& name, const std::string& deck) {
  for (const std::string& line : lines) {
    std::vector<std::string> tokens = tokens_of(line);
    if (tokens.size() < 2 || lower(tokens[0]) != name || tokens[1][0] != '=') continue;
    std::string value = tokens[1].size() > 1 ? tokens[1].substr(1) : (tokens.size() > 2 ? tokens[2] : "");
    return number_of(value, "measure " + name, deck);
  }
  throw NgspiceError("ngspice did not report measure " + name + " for deck " + deck);
}

// A node voltage or source current from the operating point tables, printed as "name value"
double operating_value(const std::vector<std::string>& lines, const std::string& name, const std::string& deck) {
  for (const std::string& line : lines) {
    std::vector<std::string> tokens = tokens_of(line);
    if (tokens.size() == 2 && lower(tokens[0]) == name) return number_of(tokens[1], name, deck);
  }
  throw NgspiceError("ngspice did not report " + name + " in the operating point of deck " + deck);
}

struct RunFiles {
  fs::path folder, cell, deck, log;
};

RunFiles run_files(const NgspiceSetup& setup) {
  RunFiles files;
  files.folder = fs::absolute(setup.run_folder);
  std::error_code error;
  fs::create_directories(files.folder, error);
  if (!fs::is_directory(files.folder)) throw NgspiceError("cannot create run folder " + files.folder.string());
  files.cell = files.folder / "cell.sp";
  files.deck = files.folder / "deck.sp";
  files.log = files.folder / "deck.log";
  return files;
}

// Runs a written deck and returns the lines of its log, once the log shows no error.
std::vector<std::string> run_deck(const NgspiceSetup& setup, const RunFiles& files, double& seconds) {
  std::string deck = files.deck.string();
  std::error_code error;
  fs::remove(files.log, error);

  std::string program = find_on_path("ngspice");
  if (program.empty()) throw NgspiceError("ngspice is not on PATH; cannot run deck " + deck);
  Outcome outcome = run_ngspice(program, files.folder, files.deck.filename().string(), files.log, deck,
                                setup.time_limit_seconds);
  seconds = outcome.seconds;

  std::vector<std::string> lines = lines_of(read_text(files.log.string(), "ngspice log"));
  auto error_line = std::find_if(lines.begin(), lines.end(), [](const std::string& line) {
    return line.find("Error") != std::string::npos || line.find("error:") != std::string::npos;
  });
  std::string first_error = error_line == lines.end() ? "" : *error_line;
  if (outcome.status != 0)
    throw NgspiceError("ngspice exited with status " + std::to_string(outcome.status) + " on deck " + deck +
                       (first_error.empty() ? "" : ": " + first_error) + " (log " + files.log.string() + ")");
  if (!first_error.empty())
    throw NgspiceError("ngspice reported '" + first_error + "' on deck " + deck + " (log " + files.log.string() + ")");
  for (const std::string& line : lines)
    if (line.find("meas") != std::string::npos && line.find("failed") != std::string::npos)
      throw NgspiceError("ngspice reported a failed measure on deck " + deck + ": " + line);
  return lines;
}

void write_run_files(const NgspiceSetup& setup, const RunFiles& files, const std::string& cell, const std::string& deck) {
  write_text(files.cell, cell);
  write_text(files.folder / ".spiceinit", "osdi " + fs::absolute(setup.osdi).string() + "\nset num_threads=1\n");
  write_text(files.deck, deck);
}

}  // namespace

ArcResult run_arc(const NgspiceSetup& setup, const ArcPoint& point) {
  check_point(setup, point);
  std::string cell = cell_netlist(setup.kit_netlist, point.cell, point.ports);

  RunFiles files = run_files(setup);
  write_run_files(setup, files, cell, deck_text(setup, point, files.cell));
  std::string deck = files.deck.string();
  ArcResult result;
  std::vector<std::string> lines = run_deck(setup, files, result.seconds);
  result.deck = deck;

  // CHARGES
  if (has_window(point)) {
    result.vdd_charge_fc = -measured(lines, "vdd_integral", deck) * 1e15;
    result.vss_charge_fc = measured(lines, "vss_integral", deck) * 1e15;
    result.input_charge_fc = -measured(lines, "input_integral", deck) * 1e15;
  }

  // STILL OUTPUT
  double start = measured(lines, "output_start", deck);
  if (point.output_still) {
    bool high = start >= point.slew_upper * setup.vdd;
    if (!high && start > point.slew_lower * setup.vdd)
      throw NgspiceError("output started at " + number(start) + " V, between the rails, on deck " + deck);
    double rail = high ? setup.vdd : 0;
    double upward = measured(lines, "output_high", deck) - rail;
    double downward = rail - measured(lines, "output_low", deck);
    result.output_excursion = std::max(std::fabs(upward), std::fabs(downward)) / setup.vdd;
    return result;
  }

  // EDGE
  double delay = measured(lines, "delay", deck);
  double transition = measured(lines, "transition", deck);
  if (transition == 0) throw NgspiceError("ngspice measured a zero output transition on deck " + deck);

  result.output_rises = transition > 0;
  if (result.output_rises ? start > point.slew_lower * setup.vdd : start < point.slew_upper * setup.vdd)
    throw NgspiceError("output started at " + number(start) + " V, not at the rail its " +
                       (result.output_rises ? "rise" : "fall") + " leaves, on deck " + deck);
  result.delay_ps = delay * 1e12;
  result.transition_ps = std::fabs(transition) * 1e12;
  return result;
}

LeakageResult run_leakage(const NgspiceSetup& setup, const LeakagePoint& point) {
  check_leakage_point(setup, point);
  std::string cell = cell_netlist(setup.kit_netlist, point.cell, point.ports);

  RunFiles files = run_files(setup);
  write_run_files(setup, files, cell, leakage_deck_text(setup, point, files.cell));
  std::string deck = files.deck.string();
  double seconds = 0;
  std::vector<std::string> lines = run_deck(setup, files, seconds);

  // A static output sits at a rail, so an open port between the rails is most likely an input left out of the
  // point, floating at whatever its gate leakage sets.
  for (const std::string& port : point.ports) {
    bool input = std::any_of(point.inputs.begin(), point.inputs.end(),
                             [&](const auto& entry) { return same_name(entry.first, port); });
    if (input || is_rail(port)) continue;
    double voltage = operating_value(lines, "open_" + lower(port), deck);
    if (voltage > open_rail_share * setup.vdd && voltage < (1 - open_rail_share) * setup.vdd)
      throw NgspiceError("open port " + port + " settled at " + number(voltage) +
                         " V, between the rails; is it an input left out of the point? Deck " + deck);
  }

  LeakageResult result;
  result.vdd_current = -operating_value(lines, "vvdd#branch", deck);
  result.vss_current = operating_value(lines, "vvss#branch", deck);
  result.deck = deck;
  return result;
}

}  // namespace refin::check

#include "check/ngspice.h"

#include "run/markdown.h"
#include "run/process.h"
#include "run/template.h"
#include "spice/netlist.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace refin::check {

using run::joined;

namespace {

namespace fs = std::filesystem;

constexpr double settle_ps = 20;          // flat input before the edge starts
constexpr double stop_margin_ps = 500;
constexpr double stop_ps_per_ff = 100;
constexpr double step_share_of_edge = 1.0 / 50;
constexpr double step_floor_ps = 0.1;
constexpr double step_ceiling_ps = 0.5;
constexpr double window_margin_ps = 5;
constexpr double path_step_ps = 1;
constexpr double open_rail_share = 0.1;  // open ports must settle this close to a rail

// ngspice 45 ends a run with "timestep too small" at the stop time when the stop lies half a step ceiling past
// the grid of ceilings counted from the last input corner, where the settled run steps: a NAND2x1 deck with its
// last corner at 126.5 ps failed at 16 of the 18 quarter-step stops from 1881 to 1889.75 ps and finished at every
// stop on the grid.
double on_step_grid(double stop, double last_corner, double step) {
  return last_corner + std::ceil((stop - last_corner) / step - 1e-6) * step;
}

// A path in a deck comment, on one line; a newline in it would start a deck line of its own.
std::string comment_text(const std::string& text) {
  std::string line;
  for (char c : text) line += c == '\n' ? std::string("\\n") : c == '\r' ? std::string("\\r") : std::string(1, c);
  return line;
}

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

std::string number(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

// Shortest text that reads back to the same double
std::string exact_number(double value) {
  char buffer[64];
  auto written = std::to_chars(buffer, buffer + sizeof buffer, value);
  return std::string(buffer, written.ptr);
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

using InstanceOverrides = std::map<std::string, double>;  // lower-case names

// ngspice takes the kit devices as OSDI instances, which need the N prefix and refuse W.
// Instance overrides replace the device's own value, or are added before its comment.
std::string osdi_device(const Statement& statement, const InstanceOverrides& instance, const std::string& path) {
  std::vector<std::string> tokens = tokens_of(statement.text);
  auto comment = std::find_if(tokens.begin() + 1, tokens.end(),
                              [](const std::string& token) { return token[0] == '$'; });
  std::vector<std::string> kept{"N" + tokens[0]};
  std::set<std::string> replaced;
  for (auto token = tokens.begin() + 1; token != comment; ++token) {
    std::size_t equals = token->find('=');
    if (!instance.empty() && (equals == 0 || (equals != std::string::npos && equals + 1 == token->size())))
      throw NgspiceError(path + ": device line '" + statement.text +
                         "' has a blank beside '=', so its instance parameters cannot be set");
    if (equals == std::string::npos) {
      kept.push_back(*token);
      continue;
    }
    std::string name = lower(token->substr(0, equals));
    if (name == "w") continue;
    auto value = instance.find(name);
    if (value == instance.end()) {
      kept.push_back(*token);
      continue;
    }
    kept.push_back(token->substr(0, equals + 1) + exact_number(value->second));
    replaced.insert(name);
  }
  for (const auto& [name, value] : instance) {
    if (replaced.count(name)) continue;
    std::string upper = name;
    for (char& c : upper) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    kept.push_back(upper + "=" + exact_number(value));
  }
  kept.insert(kept.end(), comment, tokens.end());
  return joined(kept, " ");
}

// ngspice's operating point stalls on the kit's 1e-5 ohm resistors (its gmin and source stepping give up on
// some held states, and its transient fallback then runs for minutes), so they are raised to 0.05 ohm as
// signoff does in its own decks; in series with the devices that moves no measured figure.
constexpr double kSmallestResistance = 0.05;

std::string raised_resistor(const Statement& statement, const std::string& path) {
  std::vector<std::string> tokens = tokens_of(statement.text);
  if (tokens.size() < 4) throw NgspiceError(path + ": resistor line '" + statement.text + "' has no value");
  double value = 0;
  try {
    value = spice::parse_number(tokens[3]);
  } catch (const std::exception& error) {
    throw NgspiceError(path + ": resistor line '" + statement.text + "': " + error.what());
  }
  if (value >= kSmallestResistance) return statement.raw;
  tokens[3] = exact_number(kSmallestResistance);
  return joined(tokens, " ");
}

std::string subcircuit_text(const Subcircuit& subcircuit, const InstanceOverrides& instance, const std::string& path) {
  std::string text;
  for (const Statement& statement : subcircuit.body) {
    char kind = statement.text.empty() ? ' ' : static_cast<char>(std::tolower(static_cast<unsigned char>(statement.text[0])));
    if (kind == 'm')
      text += osdi_device(statement, instance, path) + "\n";
    else if (kind == 'r')
      text += raised_resistor(statement, path) + "\n";
    else
      text += statement.raw + "\n";
  }
  return text;
}

// The cell and every subcircuit it instantiates, deepest first
std::string cell_netlist(const std::string& path, const std::string& cell, const std::vector<std::string>& ports,
                         const InstanceOverrides& instance) {
  std::vector<Subcircuit> subcircuits = subcircuits_of(path);
  const Subcircuit* top = find_subcircuit(subcircuits, cell);
  if (top == nullptr) throw NgspiceError("cell " + cell + " is not in kit netlist " + path);

  bool ports_match = top->ports.size() == ports.size();
  for (std::size_t i = 0; ports_match && i < ports.size(); ++i) ports_match = same_name(top->ports[i], ports[i]);
  if (!ports_match)
    throw NgspiceError("cell " + cell + " has ports (" + joined(top->ports, " ") + ") in " + path +
                       ", the point gives (" + joined(ports, " ") + ")");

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

  std::string text = "* " + cell + " from " + comment_text(path) + "\n";
  for (auto it = order.rbegin(); it != order.rend(); ++it) text += "\n" + subcircuit_text(**it, instance, path);
  return text;
}

// MODEL CARD COPY

// Model parameters an override may add to a card that does not write them
const std::set<std::string> known_model_parameters{"hfin", "l", "phig", "tfin"};
const std::set<std::string> instance_parameters{"l", "tfin"};

struct Assignment {
  std::string name;                          // lower case
  std::size_t line = 0, begin = 0, end = 0;  // the value's span in its line
};

struct ModelCard {
  std::string name;
  std::size_t head = 0;  // line of the .model statement
  int type = 0;
  std::vector<Assignment> assignments;

  bool holds(const std::string& parameter) const {
    return std::any_of(assignments.begin(), assignments.end(),
                       [&](const Assignment& assignment) { return assignment.name == parameter; });
  }
};

bool separator(char c) { return std::isspace(static_cast<unsigned char>(c)) || c == '(' || c == ')'; }

bool name_character(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

bool is_parameter_name(const std::string& name) {
  return !name.empty() && !std::isdigit(static_cast<unsigned char>(name[0])) &&
         std::all_of(name.begin(), name.end(), name_character);
}

// Reads "name = value" pairs from column start to the end of the line or a $ comment
void read_assignments(const std::string& line, std::size_t start, std::size_t index, const std::string& where,
                      std::vector<Assignment>& assignments) {
  std::size_t at = start;
  auto skip = [&] {
    while (at < line.size() && separator(line[at])) ++at;
  };
  while (true) {
    skip();
    if (at == line.size() || line[at] == '$') return;
    std::size_t name_begin = at;
    while (at < line.size() && name_character(line[at])) ++at;
    std::string name = line.substr(name_begin, at - name_begin);
    skip();
    if (name.empty() || at == line.size() || line[at] != '=')
      throw NgspiceError(where + ": expected 'name = value' at '" + line.substr(name_begin) + "'");
    ++at;
    skip();
    std::size_t value_begin = at;
    while (at < line.size() && !separator(line[at])) ++at;
    if (at == value_begin) throw NgspiceError(where + ": parameter " + name + " has no value");
    assignments.push_back({lower(name), index, value_begin, at});
  }
}

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

// Comment and blank lines may fall between a .model line and its continuations, as they do in the kit cards.
std::vector<ModelCard> model_cards_of(const std::vector<std::string>& lines, const std::string& path) {
  std::vector<ModelCard> cards;
  bool in_statement = false, in_card = false;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    const std::string& line = lines[i];
    std::string where = path + ":" + std::to_string(i + 1);
    std::size_t first = line.find_first_not_of(" \t");
    if (first == std::string::npos || line[first] == '*') continue;
    if (line[first] == '+') {
      if (!in_statement) throw NgspiceError(where + ": continuation line with nothing to continue");
      if (in_card) read_assignments(line, first + 1, i, where, cards.back().assignments);
      continue;
    }

    in_statement = true;
    in_card = starts_with_nocase(line.substr(first), ".model") &&
              (first + 6 == line.size() || separator(line[first + 6]));
    if (!in_card) continue;

    // Name and kind
    std::size_t at = first + 6;
    std::vector<std::string> words;
    while (words.size() < 2) {
      while (at < line.size() && separator(line[at])) ++at;
      std::size_t begin = at;
      while (at < line.size() && !separator(line[at]) && line[at] != '=') ++at;
      if (at == begin) break;
      words.push_back(line.substr(begin, at - begin));
    }
    if (words.size() < 2) throw NgspiceError(where + ": .model without a name and a kind");
    cards.push_back({words[0], i, 0, {}});
    read_assignments(line, at, i, where, cards.back().assignments);
  }
  if (cards.empty()) throw NgspiceError(path + ": no .model card");

  // Polarity
  for (ModelCard& card : cards) {
    auto type = std::find_if(card.assignments.rbegin(), card.assignments.rend(),
                             [](const Assignment& assignment) { return assignment.name == "type"; });
    if (type == card.assignments.rend()) throw NgspiceError(path + ": model card " + card.name + " has no type");
    std::string text = lines[type->line].substr(type->begin, type->end - type->begin);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (*end != '\0' || (value != 1 && value != -1))
      throw NgspiceError(path + ": model card " + card.name + " has type " + text + ", neither 1 nor -1");
    card.type = static_cast<int>(value);
  }
  return cards;
}

struct OverrideGroup {
  const std::map<std::string, double>& values;
  int type;  // 0 for both polarities
  std::string label;
};

std::vector<OverrideGroup> model_groups(const NgspiceSetup::Overrides& overrides) {
  return {{overrides.nmos_model, 1, "nmos"}, {overrides.pmos_model, -1, "pmos"}, {overrides.all_models, 0, "all"}};
}

bool has_model_overrides(const NgspiceSetup::Overrides& overrides) {
  return !overrides.nmos_model.empty() || !overrides.pmos_model.empty() || !overrides.all_models.empty();
}

// The kit card with the overrides set on every card of the matching polarity
std::string model_card_copy(const std::string& path, const NgspiceSetup::Overrides& overrides) {
  std::vector<std::string> lines = split_lines(read_text(path, "model card"));
  std::vector<ModelCard> cards = model_cards_of(lines, path);
  std::vector<OverrideGroup> groups = model_groups(overrides);

  // Names no card holds
  for (const OverrideGroup& group : groups) {
    std::string kind = group.type == 0 ? "model card"
                                       : group.label + " model card (type = " + std::to_string(group.type) + ")";
    for (const auto& [name, value] : group.values) {
      bool reached = false, held = false;
      for (const ModelCard& card : cards) {
        if (group.type != 0 && card.type != group.type) continue;
        reached = true;
        held = held || card.holds(lower(name));
      }
      if (!reached) throw NgspiceError(path + " has no " + kind + " to take override " + name);
      if (!held && !known_model_parameters.count(lower(name)))
        throw NgspiceError("model override " + name + " is on no " + kind + " in " + path +
                           ", and is not among the BSIM-CMG parameters the check may add (" +
                           joined({known_model_parameters.begin(), known_model_parameters.end()}, ", ") + ")");
    }
  }

  // Edits
  std::map<std::size_t, std::vector<std::pair<Assignment, std::string>>> edits;
  std::map<std::size_t, std::vector<std::string>> added;  // after the card's .model line
  for (const ModelCard& card : cards) {
    std::map<std::string, double> values;
    for (const OverrideGroup& group : groups)
      if (group.type == 0 || group.type == card.type)
        for (const auto& [name, value] : group.values) values[lower(name)] = value;
    for (const auto& [name, value] : values) {
      bool held = false;
      for (const Assignment& assignment : card.assignments) {
        if (assignment.name != name) continue;
        edits[assignment.line].push_back({assignment, exact_number(value)});
        held = true;
      }
      if (!held) added[card.head].push_back("+" + name + " = " + exact_number(value));
    }
  }

  std::string text =
      "* " + comment_text(fs::absolute(path).string()) + " with these parameters set by the ngspice check:\n";
  for (const OverrideGroup& group : groups)
    for (const auto& [name, value] : group.values)
      text += "* " + group.label + " " + name + " = " + exact_number(value) + "\n";
  for (std::size_t i = 0; i < lines.size(); ++i) {
    std::string line = lines[i];
    auto& line_edits = edits[i];
    std::sort(line_edits.begin(), line_edits.end(),
              [](const auto& a, const auto& b) { return a.first.begin > b.first.begin; });
    for (const auto& [assignment, value] : line_edits)
      line.replace(assignment.begin, assignment.end - assignment.begin, value);
    text += line + "\n";
    for (const std::string& addition : added[i]) text += addition + "\n";
  }
  return text;
}

// POINT CHECKS

using Failure = std::function<void(const std::string&)>;

bool is_rail(const std::string& pin) { return same_name(pin, "VDD") || same_name(pin, "VSS"); }

bool has_port(const std::vector<std::string>& ports, const std::string& pin) {
  return std::any_of(ports.begin(), ports.end(), [&](const std::string& port) { return same_name(port, pin); });
}

void check_override_values(const std::map<std::string, double>& values, const std::string& label, const Failure& fail) {
  std::set<std::string> seen;
  for (const auto& [name, value] : values) {
    if (!is_parameter_name(name)) fail(label + " override '" + name + "' is not a parameter name");
    if (!seen.insert(lower(name)).second) fail(label + " override " + lower(name) + " is given more than once");
    if (!std::isfinite(value)) fail(label + " override " + name + " is " + number(value) + ", not a finite number");
  }
}

void check_overrides(const NgspiceSetup::Overrides& overrides, const Failure& fail) {
  for (const OverrideGroup& group : model_groups(overrides)) {
    check_override_values(group.values, group.label + " model", fail);
    for (const auto& [name, value] : group.values)
      if (lower(name) == "type") fail(group.label + " model override type would change a card's polarity");
  }
  for (const auto& [name, value] : overrides.all_models)
    for (const OverrideGroup& group : model_groups(overrides))
      if (group.type != 0 && std::any_of(group.values.begin(), group.values.end(),
                                         [&](const auto& entry) { return same_name(entry.first, name); }))
        fail("model override " + lower(name) + " is given both for all models and for " + group.label + " models");

  check_override_values(overrides.instance, "instance", fail);
  for (const auto& [name, value] : overrides.instance) {
    if (!instance_parameters.count(lower(name)))
      fail("instance override '" + name + "' is not one of " +
           joined({instance_parameters.begin(), instance_parameters.end()}, ", "));
    if (!(value > 0)) fail("instance override " + name + " must be positive, got " + number(value));
  }
}

void check_setup(const NgspiceSetup& setup, const std::vector<std::string>& ports, const Failure& fail) {
  if (!(setup.vdd > 0) || !std::isfinite(setup.vdd)) fail("vdd must be positive, got " + number(setup.vdd));
  if (!std::isfinite(setup.temperature)) fail("temperature is not a number");
  if (setup.run_folder.empty()) fail("no run folder");
  if (!(setup.time_limit_seconds > 0)) fail("time limit must be positive, got " + number(setup.time_limit_seconds));
  if (!has_port(ports, "VDD") || !has_port(ports, "VSS")) fail("ports must include VDD and VSS");
  check_overrides(setup.overrides, fail);
}

// Cell and port names become subcircuit, source and node names of the deck, so each must be a plain word.
void check_deck_names(const std::string& cell, const std::vector<std::string>& ports, const Failure& fail) {
  auto plain = [](const std::string& name) {
    return !name.empty() &&
           std::all_of(name.begin(), name.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
  };
  const std::string reason = "' holds a character other than letters, digits and '_'";
  if (!plain(cell)) fail("cell name '" + comment_text(cell) + reason);
  for (const std::string& port : ports)
    if (!plain(port)) fail("port name '" + comment_text(port) + reason);
}

void check_kit_files(const NgspiceSetup& setup, const Failure& fail) {
  for (const std::string& file : {setup.model_card, setup.osdi})
    if (!fs::is_regular_file(file)) fail("kit file '" + file + "' does not exist");
}

bool has_window(const ArcPoint& point) { return point.window_start_ps != -1 || point.window_end_ps != -1; }

void check_point(const NgspiceSetup& setup, const ArcPoint& point) {
  std::string cell = point.cell.empty() ? std::string("(no cell)") : point.cell;
  Failure fail = [&](const std::string& problem) { throw NgspiceError("ngspice point for " + cell + ": " + problem); };

  if (point.cell.empty()) fail("no cell name");
  check_deck_names(point.cell, point.ports, fail);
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
  if (point.step_ceiling_ps != -1 && !(point.step_ceiling_ps > 0 && std::isfinite(point.step_ceiling_ps)))
    fail("step ceiling must be a positive number of ps, or -1 for the edge's own, got " +
         number(point.step_ceiling_ps));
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
  check_deck_names(point.cell, point.ports, fail);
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
  try {
    return run::fill_template(path, values, "deck template");
  } catch (const run::TemplateError& error) {
    throw NgspiceError(error.what());
  }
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
         " CROSS=1 TARG v(output) VAL=" + number(point.slew_upper * vdd) + " CROSS=1\n"
         "* The output's far crossing, whichever way it goes, ends the edge for a window that the check closes itself.\n"
         ".meas tran output_lower_time WHEN v(output)=" + number(point.slew_lower * vdd) + " CROSS=1\n"
         ".meas tran output_upper_time WHEN v(output)=" + number(point.slew_upper * vdd) + " CROSS=1";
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

// Step ceiling: a fiftieth of the edge within 0.1 to 0.5 ps kept delay and transition within 0.1 % of 0.05 ps runs.
// The same ceiling serves the window charges: at 0.5 ps the INVx8 and AOI21x1 charges stayed within 0.1 % of 0.02 ps runs.
double transient_step_ps(const ArcPoint& point) {
  double duration = point.edge.back().first - point.edge.front().first;
  return point.step_ceiling_ps > 0 ? point.step_ceiling_ps
                                   : std::clamp(duration * step_share_of_edge, step_floor_ps, step_ceiling_ps);
}

std::string deck_text(const NgspiceSetup& setup, const ArcPoint& point, const fs::path& model_path,
                      const fs::path& cell_path) {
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

  double step = transient_step_ps(point);
  // Stop time: 100 ps/fF is more than the weakest kit cells need, and autostop ends a good run early.
  double stop = settle_ps + point.edge.back().first + duration + stop_margin_ps + stop_ps_per_ff * point.load_ff;
  // ngspice's autostop does not fire while an INTEG measure is pending, so a run with a window stops just
  // past it; refin's energy window closes after the output has settled, so the timing measures fall inside.
  if (has_window(point)) stop = settle_ps + point.window_end_ps + window_margin_ps;
  stop = on_step_grid(stop, settle_ps + point.edge.back().first, step);

  std::string template_path = (fs::path(setup.template_folder) / "arc.sp").string();
  return fill_template(template_path, {
      {"CELL", point.cell},
      {"INPUT_PIN", point.input_pin},
      {"OUTPUT_PIN", point.output_pin},
      {"MODEL_CARD", model_path.string()},
      {"CELL_NETLIST", cell_path.string()},
      {"TEMPERATURE", number(setup.temperature)},
      {"VDD", number(vdd)},
      {"INPUT_PWL", joined(pwl, " ")},
      {"SIDE_SOURCES", sides},
      {"CELL_NODES", joined(nodes, " ")},
      {"LOAD_FF", number(point.load_ff)},
      {"STEP_PS", number(step)},
      {"STOP_PS", number(stop)},
      {"ACCOUNTING", point.accounting ? " acct" : ""},
      {"EDGE_START_PS", number(settle_ps + point.edge.front().first)},
      {"EDGE_MEASURES", edge_measures(setup, point)},
      {"WINDOW_MEASURES", window_measures(point)},
  });
}

std::string leakage_deck_text(const NgspiceSetup& setup, const LeakagePoint& point, const fs::path& model_path,
                              const fs::path& cell_path) {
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
      {"STATE", state.empty() ? "no inputs" : joined(state, " ")},
      {"MODEL_CARD", model_path.string()},
      {"CELL_NETLIST", cell_path.string()},
      {"TEMPERATURE", number(setup.temperature)},
      {"VDD", number(setup.vdd)},
      {"INPUT_SOURCES", sources},
      {"CELL_NODES", joined(nodes, " ")},
  });
}

// RUN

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

// A count from the accounting that .option acct prints, as "label = value"
long accounted(const std::vector<std::string>& lines, const std::string& label, const std::string& deck) {
  for (const std::string& line : lines) {
    std::size_t first = line.find_first_not_of(" \t");
    if (first == std::string::npos || line.compare(first, label.size(), label) != 0) continue;
    std::vector<std::string> tokens = tokens_of(line.substr(first + label.size()));
    if (tokens.empty() || tokens[0] != "=") continue;
    std::string value = tokens.size() == 2 ? tokens[1] : "";
    char* end = nullptr;
    errno = 0;
    long count = std::strtol(value.c_str(), &end, 10);
    if (value.empty() || *end != '\0' || errno != 0 || count < 0)
      throw NgspiceError("ngspice accounting line '" + line + "' holds no count, in deck " + deck);
    return count;
  }
  throw NgspiceError("ngspice did not report '" + label + "' in its accounting for deck " + deck);
}

struct RunFiles {
  fs::path folder, model_card, cell, deck, log;
};

RunFiles run_files(const NgspiceSetup& setup) {
  RunFiles files;
  files.folder = fs::absolute(setup.run_folder);
  std::error_code error;
  fs::create_directories(files.folder, error);
  if (!fs::is_directory(files.folder)) throw NgspiceError("cannot create run folder " + files.folder.string());
  files.model_card = files.folder / "model_card.pm";
  files.cell = files.folder / "cell.sp";
  files.deck = files.folder / "deck.sp";
  files.log = files.folder / "deck.log";
  return files;
}

// Runs a written deck and returns the lines of its log, once the log shows no error.
std::vector<std::string> run_deck(const NgspiceSetup& setup, const RunFiles& files, run::ProgramOutcome& outcome) {
  std::string deck = files.deck.string();
  std::error_code error;
  fs::remove(files.log, error);

  std::string program = run::find_on_path("ngspice");
  if (program.empty()) throw NgspiceError("ngspice is not on PATH; cannot run deck " + deck);
  run::Program run;
  run.path = program;
  run.arguments = {"-b", files.deck.filename().string()};
  run.folder = files.folder;
  run.log = files.log;
  run.environment = {{"HOME", files.folder.string()}, {"SPICE_USERINIT_DIR", ""}};
  run.time_limit_seconds = setup.time_limit_seconds;
  run.what = "deck " + deck;
  try {
    outcome = run::run_program(run);
  } catch (const run::ProgramError& error) {
    throw NgspiceError(error.what());
  }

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

  // ngspice only warns when a card names a parameter the compiled model lacks, and runs on without it.
  for (const OverrideGroup& group : model_groups(setup.overrides))
    for (const auto& [name, value] : group.values)
      for (const std::string& line : lines)
        if (lower(line).find("unrecognized parameter (" + lower(name) + ")") != std::string::npos)
          throw NgspiceError("ngspice ignored model override " + name + ", which " + setup.osdi +
                             " does not know, on deck " + deck + ": " + line);
  return lines;
}

// The kit card itself, or a copy in the run folder carrying the model overrides
fs::path model_card_for(const NgspiceSetup& setup, const RunFiles& files) {
  if (has_model_overrides(setup.overrides)) {
    write_text(files.model_card, model_card_copy(setup.model_card, setup.overrides));
    return files.model_card;
  }

  // A copy left by an earlier run in this folder would read as this run's card.
  std::error_code error;
  fs::remove(files.model_card, error);
  if (fs::exists(files.model_card)) throw NgspiceError("cannot remove the earlier card copy " + files.model_card.string());
  fs::path card = fs::absolute(setup.model_card);

  // A quote or a newline in the kit's path would end the include line, so such a card is included through a
  // copy in the run folder.
  if (card.string().find_first_of("\"\n\r") == std::string::npos) return card;
  fs::copy_file(card, files.model_card, error);
  if (error) throw NgspiceError("cannot copy the model card " + comment_text(card.string()) + " into " +
                                files.folder.string() + ": " + error.message());
  return files.model_card;
}

InstanceOverrides instance_overrides(const NgspiceSetup& setup) {
  InstanceOverrides instance;
  for (const auto& [name, value] : setup.overrides.instance) instance[lower(name)] = value;
  return instance;
}

// A file of the run folder is named relative to it, where ngspice runs, so that a deck still runs by hand once
// the check's partial folder is renamed into place.
fs::path in_deck(const RunFiles& files, const fs::path& path) {
  return path.parent_path() == files.folder ? path.filename() : path;
}

// ngspice's osdi command takes no quotes, so the model is linked into the run folder and named relative to it;
// a kit path with a blank then needs nothing special.
void write_run_files(const NgspiceSetup& setup, const RunFiles& files, const std::string& cell, const std::string& deck) {
  std::error_code error;
  if (cell.empty())
    fs::remove(files.cell, error);
  else
    write_text(files.cell, cell);
  fs::path link = files.folder / "bsimcmg.osdi";
  fs::remove(link, error);
  fs::create_symlink(fs::absolute(setup.osdi), link, error);
  if (error) throw NgspiceError("cannot link " + setup.osdi + " into " + files.folder.string() + ": " + error.message());
  write_text(files.folder / ".spiceinit", "osdi ./bsimcmg.osdi\nset num_threads=1\n");
  write_text(files.deck, deck);
}

}  // namespace

void require_ngspice() {
  if (run::find_on_path("ngspice").empty()) throw NgspiceError("ngspice is not on PATH");
}

ArcResult run_arc(const NgspiceSetup& setup, const ArcPoint& point) {
  check_point(setup, point);
  std::string cell = cell_netlist(setup.kit_netlist, point.cell, point.ports, instance_overrides(setup));

  RunFiles files = run_files(setup);
  fs::path model = model_card_for(setup, files);
  write_run_files(setup, files, cell, deck_text(setup, point, in_deck(files, model), in_deck(files, files.cell)));
  std::string deck = files.deck.string();
  ArcResult result;
  run::ProgramOutcome outcome;
  std::vector<std::string> lines = run_deck(setup, files, outcome);
  result.deck = deck;
  result.seconds = outcome.seconds;
  result.cpu_seconds = outcome.cpu_seconds;
  result.step_ceiling_ps = transient_step_ps(point);

  // ACCOUNTING
  if (point.accounting) {
    result.timepoints = accounted(lines, "Accepted timepoints", deck);
    result.rejected_timepoints = accounted(lines, "Rejected timepoints", deck);
    result.iterations = accounted(lines, "Total iterations", deck);
    result.transient_iterations = accounted(lines, "Transient iterations", deck);
  }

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
  result.output_far_ps =
      measured(lines, result.output_rises ? "output_upper_time" : "output_lower_time", deck) * 1e12 - settle_ps;
  if (result.output_rises ? start > point.slew_lower * setup.vdd : start < point.slew_upper * setup.vdd)
    throw NgspiceError("output started at " + number(start) + " V, not at the rail its " +
                       (result.output_rises ? "rise" : "fall") + " leaves, on deck " + deck);
  result.delay_ps = delay * 1e12;
  result.transition_ps = std::fabs(transition) * 1e12;
  return result;
}

double startup_cpu_seconds(const NgspiceSetup& setup, const ArcPoint& point) {
  check_point(setup, point);
  std::string cell = cell_netlist(setup.kit_netlist, point.cell, point.ports, instance_overrides(setup));
  RunFiles files = run_files(setup);
  fs::path model = model_card_for(setup, files);
  std::string deck = deck_text(setup, point, in_deck(files, model), in_deck(files, files.cell));

  // ANALYSIS TAKEN OUT
  // ngspice -b refuses a deck without an analysis, so a control block that only quits takes the transient's place.
  std::string kept;
  int transients = 0;
  for (const std::string& line : lines_of(deck)) {
    std::vector<std::string> tokens = tokens_of(line);
    std::string card = tokens.empty() ? "" : lower(tokens[0]);
    bool analysis = card == ".tran" || card == ".meas" || card == ".measure";
    kept += (analysis ? "* " : "") + line + "\n";
    if (card != ".tran") continue;
    transients++;
    kept += ".control\nquit\n.endc\n";
  }
  if (transients != 1)
    throw NgspiceError("the arc deck of " + point.cell + " holds " + std::to_string(transients) +
                       " .tran lines, so its start-up deck cannot be made by taking one out");

  write_run_files(setup, files, cell, kept);
  run::ProgramOutcome outcome;
  run_deck(setup, files, outcome);
  return outcome.cpu_seconds;
}

PathResult run_path(const NgspiceSetup& setup, const PathPoint& point) {
  std::string title = point.title.empty() ? std::string("(no title)") : point.title;
  Failure fail = [&](const std::string& problem) { throw NgspiceError("ngspice path " + title + ": " + problem); };
  if (point.netlists.empty()) fail("no cell netlist");
  for (const std::string& netlist : point.netlists)
    if (!fs::is_regular_file(netlist)) fail("netlist " + netlist + " does not exist");
  if (point.circuit.empty() || point.output_node.empty()) fail("no circuit");
  if (point.edge.size() < 2 || point.edge.front().second != 0 || point.edge.back().second != 1)
    fail("the input edge must run from share 0 to share 1");
  if (!(point.expected_ps > 0) || !std::isfinite(point.expected_ps))
    fail("the delay estimate must be positive, got " + number(point.expected_ps));
  if (!(setup.vdd > 0)) fail("vdd must be positive, got " + number(setup.vdd));
  if (!fs::is_regular_file(setup.osdi)) fail("kit file '" + setup.osdi + "' does not exist");

  std::vector<std::string> pwl{"0", number(point.input_rises ? 0 : setup.vdd)};
  for (auto [time, share] : point.edge) {
    pwl.push_back(number(settle_ps + time) + "p");
    pwl.push_back(number(point.input_rises ? share * setup.vdd : (1 - share) * setup.vdd));
  }
  RunFiles files = run_files(setup);
  // Each netlist is included by its path from the run folder, which for the corner's own netlists holds no
  // name the user chose; a path that still holds a quote or a newline cannot be included.
  std::string includes;
  for (const std::string& netlist : point.netlists) {
    fs::path file = fs::canonical(fs::absolute(netlist).parent_path()) / fs::path(netlist).filename();
    std::string path = file.lexically_relative(fs::canonical(files.folder)).string();
    if (path.empty() || path.find_first_of("\"\n\r") != std::string::npos)
      fail("netlist " + netlist + " cannot be included from " + files.folder.string() +
           " without a quote or a newline");
    includes += ".include \"" + path + "\"\n";
  }
  includes.pop_back();
  // A 1 ps ceiling moved the worst mac4 path at L TT (13 stages, 312 ps) by 0.07 % from a 0.25 ps run, and
  // halved the run time of a 0.5 ps ceiling.
  double step = path_step_ps;
  // autostop ends the run at the output crossing; the stop time only bounds a path that never arrives
  double stop = settle_ps + point.edge.back().first + stop_margin_ps + 20 * point.expected_ps;

  std::string input_trigger = "TRIG v(path_in) VAL=" + number(point.input_threshold * setup.vdd) +
                              (point.input_rises ? " RISE=1" : " FALL=1");
  std::string stage_measures;
  for (size_t k = 0; k < point.stage_nodes.size(); ++k) {
    const auto& [node, rises] = point.stage_nodes[k];
    stage_measures += ".meas tran stage" + std::to_string(k + 1) + " " + input_trigger + " TARG v(" + node +
                      ") VAL=" + number(point.output_threshold * setup.vdd) + (rises ? " RISE=1" : " FALL=1") + "\n";
  }
  if (stage_measures.empty()) stage_measures = "* no stage measures\n";
  stage_measures.pop_back();

  std::string deck = fill_template((fs::path(setup.template_folder) / "path.sp").string(), {
      {"TITLE", title},
      {"INCLUDES", includes},
      {"TEMPERATURE", number(setup.temperature)},
      {"VDD", number(setup.vdd)},
      {"INPUT_PWL", joined(pwl, " ")},
      {"CIRCUIT", point.circuit},
      {"STEP_PS", number(step)},
      {"STOP_PS", number(stop)},
      {"OUTPUT_NODE", point.output_node},
      {"EDGE_START_PS", number(settle_ps + point.edge.front().first)},
      {"INPUT_LEVEL", number(point.input_threshold * setup.vdd)},
      {"INPUT_EDGE", point.input_rises ? "RISE" : "FALL"},
      {"OUTPUT_LEVEL", number(point.output_threshold * setup.vdd)},
      {"OUTPUT_EDGE", point.output_rises ? "RISE" : "FALL"},
      {"STAGE_MEASURES", stage_measures},
  });
  write_run_files(setup, files, "", deck);
  run::ProgramOutcome outcome;
  std::vector<std::string> lines = run_deck(setup, files, outcome);

  PathResult result;
  result.deck = files.deck.string();
  double start = measured(lines, "output_start", result.deck);
  double rail = point.output_rises ? 0 : setup.vdd;
  if (std::fabs(start - rail) > open_rail_share * setup.vdd)
    throw NgspiceError("the path's output started at " + number(start) + " V, not at the rail its " +
                       (point.output_rises ? "rise" : "fall") + " leaves, so the path is not sensitised; deck " +
                       result.deck);
  result.delay_ps = measured(lines, "path_delay", result.deck) * 1e12;
  for (size_t k = 0; k < point.stage_nodes.size(); ++k)
    result.stage_ps.push_back(measured(lines, "stage" + std::to_string(k + 1), result.deck) * 1e12);
  if (!(result.delay_ps > 0)) throw NgspiceError("ngspice measured a path delay of " + number(result.delay_ps) +
                                                 " ps on deck " + result.deck);
  return result;
}

LeakageResult run_leakage(const NgspiceSetup& setup, const LeakagePoint& point) {
  check_leakage_point(setup, point);
  std::string cell = cell_netlist(setup.kit_netlist, point.cell, point.ports, instance_overrides(setup));

  RunFiles files = run_files(setup);
  fs::path model = model_card_for(setup, files);
  write_run_files(setup, files, cell,
                  leakage_deck_text(setup, point, in_deck(files, model), in_deck(files, files.cell)));
  std::string deck = files.deck.string();
  run::ProgramOutcome outcome;
  std::vector<std::string> lines = run_deck(setup, files, outcome);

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
  result.cpu_seconds = outcome.cpu_seconds;
  return result;
}

}  // namespace refin::check

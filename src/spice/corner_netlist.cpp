#include "spice/corner_netlist.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <set>
#include <sstream>
#include <stdexcept>
#include <unordered_set>

namespace refin::spice {

namespace {

constexpr std::size_t kLineWidth = 100;
constexpr std::size_t kCardColumns = 4;  // parameters per card line

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string where(const Line& line) { return line.file + ":" + std::to_string(line.number) + ": "; }

// Shortest text that reads back to the same double.
std::string format_number(double value) {
  char buffer[64];
  auto written = std::to_chars(buffer, buffer + sizeof buffer, value);
  return std::string(buffer, written.ptr);
}

void check_value(const std::string& key, const std::string& value) {
  try {
    parse_number(value);
  } catch (const ParseError& error) {
    throw ParseError("override " + key + " = " + value + ": " + error.what());
  }
}

void check_name_text(const std::string& what, const std::string& text) {
  if (text.empty()) throw std::invalid_argument(what + " is empty");
  for (char c : text)
    if (std::isspace(static_cast<unsigned char>(c)) || c == '=' || c == '$' || c == '*' || c == '.')
      throw std::invalid_argument(what + " '" + text + "' holds a character SPICE reads otherwise");
}

// Words joined with spaces; a line grows up to the width, then continues with "+".
void write_wrapped(std::ostringstream& out, const std::vector<std::string>& words) {
  std::size_t column = 0;
  for (std::size_t i = 0; i < words.size(); ++i) {
    if (i == 0) {
      out << words[i];
      column = words[i].size();
    } else if (column + 1 + words[i].size() > kLineWidth) {
      out << "\n+ " << words[i];
      column = 2 + words[i].size();
    } else {
      out << ' ' << words[i];
      column += 1 + words[i].size();
    }
  }
  out << '\n';
}

// SUBCKT TREE
void collect_subckts(const Library& netlist, const Subckt& subckt, std::set<std::string>& names) {
  if (!names.insert(subckt.name).second) return;
  for (const Line& line : subckt.lines) {
    if (line.tokens.front().front() != 'x') continue;
    const Subckt* child = netlist.find(line.tokens.back());
    if (!child) throw ParseError(where(line) + "subckt '" + line.tokens.back() + "' is not defined");
    collect_subckts(netlist, *child, names);
  }
}

// MODEL CARD
void set_param(std::vector<std::pair<std::string, std::string>>& params, const std::string& key,
               const std::string& value) {
  for (auto& [name, text] : params)
    if (name == key) {
      text = value;
      return;
    }
  params.emplace_back(key, value);
}

void apply_overrides(std::vector<std::pair<std::string, std::string>>& params,
                     const std::map<std::string, std::string>& overrides) {
  for (const auto& [raw_key, value] : overrides) {
    std::string key = lower(raw_key);
    if (key == "type") throw std::invalid_argument("override of the model type is not allowed");
    check_name_text("override name", key);
    check_value(key, value);
    set_param(params, key, value);
  }
}

void write_card(std::ostringstream& out, const ModelCard& card, const CornerOverrides& overrides,
                const std::function<bool(const std::string&)>& known_model_param,
                std::vector<std::string>& dropped) {
  std::string type;
  std::vector<std::pair<std::string, std::string>> params;
  for (const auto& entry : card.params) {
    if (entry.first == "type")
      type = entry.second;
    else
      params.push_back(entry);
  }
  if (type.empty()) throw ParseError("model '" + card.name + "' has no type");
  double polarity = parse_number(type);
  if (polarity != 1 && polarity != -1)
    throw ParseError("model '" + card.name + "' has type " + type + ", expected 1 or -1");

  apply_overrides(params, overrides.model_params);
  apply_overrides(params, polarity > 0 ? overrides.nmos_params : overrides.pmos_params);

  std::vector<std::string> cells;
  for (const auto& [key, value] : params) {
    if (!known_model_param(key)) {
      if (std::find(dropped.begin(), dropped.end(), key) == dropped.end()) dropped.push_back(key);
      continue;
    }
    cells.push_back(key + " = " + value);
  }

  out << ".model " << card.name << '_' << overrides.suffix << ' ' << card.module << " type = " << type
      << '\n';
  for (std::size_t i = 0; i < cells.size(); i += kCardColumns) {
    out << '+';
    for (std::size_t j = i; j < std::min(cells.size(), i + kCardColumns); ++j) out << ' ' << cells[j];
    out << '\n';
  }
}

// DEVICE LINE
// m0 d g s b nmos_lvt l=2e-08 w=8.1e-08 nfin=3 becomes nm0 d g s b nmos_lvt_<suffix> l=... nfin=3.
std::vector<std::string> device_words(const Line& line, const CornerOverrides& overrides) {
  const std::vector<std::string>& tokens = line.tokens;
  std::vector<std::string> words;
  words.reserve(tokens.size() + overrides.instance_params.size());
  words.push_back(tokens[0].front() == 'm' ? "n" + tokens[0] : tokens[0]);
  for (std::size_t i = 1; i < 5; ++i) words.push_back(tokens[i]);
  words.push_back(tokens[5] + "_" + overrides.suffix);

  std::set<std::string> written;
  for (std::size_t i = 6; i < tokens.size(); ++i) {
    std::size_t equals = tokens[i].find('=');
    std::string key = tokens[i].substr(0, equals);
    if (key == "w") continue;
    auto found = overrides.instance_params.find(key);
    words.push_back(found == overrides.instance_params.end() ? tokens[i]
                                                           : key + "=" + format_number(found->second));
    written.insert(key);
  }
  for (const auto& [key, value] : overrides.instance_params)
    if (!written.count(key)) words.push_back(key + "=" + format_number(value));
  return words;
}

}  // namespace

CornerNetlist write_corner_netlist(const Library& kit_netlist, const Library& kit_cards,
                                   const std::string& cell, const CornerOverrides& overrides,
                                   const std::function<bool(const std::string&)>& known_model_param) {
  if (!known_model_param) throw std::invalid_argument("write_corner_netlist: no model parameter filter");
  check_name_text("model suffix", overrides.suffix);
  for (const auto& [key, value] : overrides.instance_params) {
    if (key != lower(key))
      throw std::invalid_argument("instance parameter '" + key + "' must be lower case");
    check_name_text("instance parameter name", key);
  }

  // hierarchy and models
  FlatCell flat = flatten(kit_netlist, cell);
  std::vector<std::string> used_models;
  for (const Element& element : flat.elements) {
    if (element.kind != 'm' && element.kind != 'n') continue;
    if (std::find(used_models.begin(), used_models.end(), element.model) != used_models.end()) continue;
    if (!kit_cards.find_model(element.model))
      throw ParseError(element.file + ":" + std::to_string(element.line) + ": model '" + element.model +
                       "' of '" + element.name + "' is not in the model cards");
    used_models.push_back(element.model);
  }

  std::set<std::string> names;
  collect_subckts(kit_netlist, *kit_netlist.find(cell), names);
  std::vector<const Subckt*> subckts;
  for (const std::string& name : names) subckts.push_back(kit_netlist.find(name));
  std::sort(subckts.begin(), subckts.end(), [](const Subckt* a, const Subckt* b) {
    return a->file != b->file ? a->file < b->file : a->line < b->line;
  });

  // cards
  CornerNetlist result;
  std::ostringstream out;
  out << "* refin corner netlist " << flat.name << ", models suffixed _" << overrides.suffix << "\n\n";
  for (const ModelCard& card : kit_cards.models()) {
    if (std::find(used_models.begin(), used_models.end(), card.name) == used_models.end()) continue;
    write_card(out, card, overrides, known_model_param, result.dropped_params);
    out << '\n';
  }

  // subcircuits
  for (const Subckt* subckt : subckts) {
    std::vector<std::string> header = {".subckt", subckt->name};
    header.insert(header.end(), subckt->ports.begin(), subckt->ports.end());
    write_wrapped(out, header);

    std::unordered_set<std::string> element_names;
    for (const Line& line : subckt->lines) {
      char kind = line.tokens.front().front();
      std::vector<std::string> words =
          kind == 'm' || kind == 'n' ? device_words(line, overrides) : line.tokens;
      if (!element_names.insert(words.front()).second)
        throw ParseError(where(line) + "renamed element '" + words.front() + "' clashes with another in '" +
                         subckt->name + "'");
      write_wrapped(out, words);
    }
    out << ".ends " << subckt->name << "\n\n";
  }

  result.text = out.str();
  return result;
}

}  // namespace refin::spice

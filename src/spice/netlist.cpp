#include "spice/netlist.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cstring>
#include <fstream>
#include <sstream>
#include <unordered_map>
#include <unordered_set>

namespace refin::spice {

namespace {

std::string where(const std::string& file, int line) {
  return file + ":" + std::to_string(line) + ": ";
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool is_digit(char c) { return c >= '0' && c <= '9'; }
bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\v' || c == '\f'; }
bool is_alpha(char c) { return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z'); }

// SCALE SUFFIX
// Power of ten of the suffix; mil is no power of ten, so it sets the flag and returns 0.
int suffix_power(const char* begin, const char* end, bool& mil) {
  mil = false;
  std::size_t length = static_cast<std::size_t>(end - begin);
  if (length == 0) return 0;
  char first = static_cast<char>(std::tolower(static_cast<unsigned char>(*begin)));
  if (length >= 3) {
    std::string head = lower(std::string(begin, begin + 3));
    if (head == "meg") return 6;
    if (head == "mil") {
      mil = true;
      return 0;
    }
  }
  switch (first) {
    case 'a': return -18;
    case 'f': return -15;
    case 'p': return -12;
    case 'n': return -9;
    case 'u': return -6;
    case 'm': return -3;
    case 'k': return 3;
    case 'g': return 9;
    case 't': return 12;
    default: return 0;  // a bare unit such as "ohm" or "v"
  }
}

bool has_equals(const std::string& token) { return token.find('=') != std::string::npos; }

// TOKENS OF ONE PHYSICAL LINE
// A '$' at the start of a word opens an annotation that runs to the end of the line.
void split_words(const char* p, const char* end, std::vector<std::string>& words) {
  while (p < end) {
    while (p < end && is_space(*p)) ++p;
    if (p == end || *p == '$') return;
    const char* start = p;
    while (p < end && !is_space(*p)) ++p;
    words.emplace_back(start, p);
    for (char& c : words.back()) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  }
}

// "key", "=", "value" and the half-joined forms become one "key=value" token.
std::vector<std::string> join_assignments(std::vector<std::string>& words) {
  std::vector<std::string> tokens;
  tokens.reserve(words.size());
  for (std::string& word : words) {
    if (!tokens.empty() && (tokens.back().back() == '=' || word.front() == '='))
      tokens.back() += word;
    else
      tokens.push_back(std::move(word));
  }
  return tokens;
}

void split_assignment(const std::string& token, std::string& key, std::string& value) {
  std::size_t equals = token.find('=');
  key = token.substr(0, equals);
  value = token.substr(equals + 1);
}

// LIBRARY BUILDER
struct Builder {
  explicit Builder(const std::string& file_name) : file(file_name) {}

  std::string file;
  std::map<std::string, Subckt> subckts;
  std::vector<ModelCard> models;
  std::unordered_set<std::string> model_names;
  Subckt* open = nullptr;

  [[noreturn]] void fail(int line, const std::string& reason) const {
    throw ParseError(where(file, line) + reason);
  }

  void check_number(const std::string& text, int line, const std::string& what) const {
    try {
      parse_number(text);
    } catch (const ParseError& error) {
      fail(line, what + ": " + error.what());
    }
  }

  void take(std::vector<std::string>& words, int line) {
    if (words.empty()) return;
    std::vector<std::string> tokens = join_assignments(words);
    const std::string& head = tokens.front();
    if (head.front() == '.')
      control(tokens, line);
    else
      element(tokens, line);
  }

  void control(std::vector<std::string>& tokens, int line) {
    const std::string& head = tokens.front();
    if (head == ".subckt") {
      if (open) fail(line, ".subckt inside subckt '" + open->name + "'");
      if (tokens.size() < 2) fail(line, ".subckt without a name");
      for (std::size_t i = 1; i < tokens.size(); ++i)
        if (has_equals(tokens[i])) fail(line, "subckt parameter '" + tokens[i] + "' is not supported");
      const std::string& name = tokens[1];
      auto [entry, inserted] = subckts.try_emplace(name);
      if (!inserted)
        fail(line, "subckt '" + name + "' already defined at " + entry->second.file + ":" +
                       std::to_string(entry->second.line));
      open = &entry->second;
      open->name = name;
      open->ports.assign(std::make_move_iterator(tokens.begin() + 2),
                         std::make_move_iterator(tokens.end()));
      open->file = file;
      open->line = line;
    } else if (head == ".ends") {
      if (!open) fail(line, ".ends without .subckt");
      if (tokens.size() > 2) fail(line, ".ends takes at most a name");
      if (tokens.size() == 2 && tokens[1] != open->name)
        fail(line, ".ends " + tokens[1] + " closes subckt '" + open->name + "'");
      open = nullptr;
    } else if (head == ".model") {
      model(tokens, line);
    } else {
      fail(line, "unsupported control line '" + head + "'");
    }
  }

  void model(std::vector<std::string>& tokens, int line) {
    if (tokens.size() < 3) fail(line, ".model needs a name and a module");
    ModelCard card;
    card.name = tokens[1];
    card.module = tokens[2];
    if (has_equals(card.name) || has_equals(card.module)) fail(line, ".model needs a name and a module");
    if (!model_names.insert(card.name).second) fail(line, "model '" + card.name + "' already defined");
    for (std::size_t i = 3; i < tokens.size(); ++i) {
      std::string key, value;
      if (!has_equals(tokens[i])) fail(line, "model parameter '" + tokens[i] + "' has no value");
      split_assignment(tokens[i], key, value);
      if (key.empty() || value.empty()) fail(line, "model parameter '" + tokens[i] + "' is incomplete");
      check_number(value, line, "model parameter " + key);
      card.params.emplace_back(std::move(key), std::move(value));
    }
    models.push_back(std::move(card));
  }

  void element(std::vector<std::string>& tokens, int line) {
    const std::string& name = tokens.front();
    char kind = name.front();
    switch (kind) {
      case 'r':
      case 'c':
        if (tokens.size() != 4)
          fail(line, "'" + name + "' needs two nodes and a value, found " +
                         std::to_string(tokens.size()) + " tokens");
        if (has_equals(tokens[1]) || has_equals(tokens[2]) || has_equals(tokens[3]))
          fail(line, "'" + name + "' needs two nodes and a value");
        check_number(tokens[3], line, "value of " + name);
        break;
      case 'm':
      case 'n':
        if (tokens.size() < 6)
          fail(line, "'" + name + "' needs four nodes and a model, found " +
                         std::to_string(tokens.size()) + " tokens");
        for (std::size_t i = 1; i < 6; ++i)
          if (has_equals(tokens[i])) fail(line, "'" + name + "' needs four nodes and a model");
        for (std::size_t i = 6; i < tokens.size(); ++i) {
          if (!has_equals(tokens[i]))
            fail(line, "'" + name + "': unexpected token '" + tokens[i] + "' after the model");
          std::string key, value;
          split_assignment(tokens[i], key, value);
          if (key.empty() || value.empty())
            fail(line, "'" + name + "': incomplete parameter '" + tokens[i] + "'");
          check_number(value, line, "parameter " + key + " of " + name);
        }
        break;
      case 'x':
        if (tokens.size() < 2) fail(line, "'" + name + "' needs a subckt name");
        for (const std::string& token : tokens)
          if (has_equals(token))
            fail(line, "'" + name + "': subckt parameter '" + token + "' is not supported");
        break;
      default:
        fail(line, "unsupported element '" + name + "'");
    }
    if (!open) fail(line, "element '" + name + "' outside .subckt");
    Line entry;
    entry.file = file;
    entry.number = line;
    entry.tokens = std::move(tokens);
    open->lines.push_back(std::move(entry));
  }

  void finish() const {
    if (open) fail(open->line, "subckt '" + open->name + "' has no .ends");
  }
};

// FLATTENING
struct Flattener {
  const Library& library;
  FlatCell cell;
  std::vector<const Subckt*> stack;

  static bool is_ground(const std::string& node) { return node == "0" || node == "gnd"; }

  void expand(const Subckt& subckt, const std::string& prefix,
              const std::unordered_map<std::string, std::string>& port_nodes) {
    stack.push_back(&subckt);
    auto node_name = [&](const std::string& node) -> std::string {
      if (is_ground(node)) return "0";
      auto found = port_nodes.find(node);
      if (found != port_nodes.end()) return found->second;
      return prefix + node;
    };

    for (const Line& line : subckt.lines) {
      const std::vector<std::string>& tokens = line.tokens;
      char kind = tokens.front().front();

      if (kind == 'x') {
        instance(line, prefix, node_name);
        continue;
      }

      Element element;
      element.kind = kind;
      element.name = prefix + tokens.front();
      element.file = line.file;
      element.line = line.number;
      if (kind == 'r' || kind == 'c') {
        element.nodes = {node_name(tokens[1]), node_name(tokens[2])};
        element.value = number(tokens[3], line);
      } else {
        element.nodes.reserve(4);
        for (std::size_t i = 1; i < 5; ++i) element.nodes.push_back(node_name(tokens[i]));
        element.model = tokens[5];
        for (std::size_t i = 6; i < tokens.size(); ++i) {
          std::string key, value;
          split_assignment(tokens[i], key, value);
          element.params[key] = number(value, line);
        }
      }
      cell.elements.push_back(std::move(element));
    }
    stack.pop_back();
  }

  template <typename NodeName>
  void instance(const Line& line, const std::string& prefix, const NodeName& node_name) {
    const std::vector<std::string>& tokens = line.tokens;
    const std::string& target = tokens.back();
    const Subckt* child = library.find(target);
    if (!child)
      throw ParseError(where(line.file, line.number) + "subckt '" + target + "' of '" + tokens.front() +
                       "' is not defined");
    std::size_t node_count = tokens.size() - 2;
    if (node_count != child->ports.size())
      throw ParseError(where(line.file, line.number) + "'" + tokens.front() + "' has " +
                       std::to_string(node_count) + " nodes, subckt '" + child->name + "' has " +
                       std::to_string(child->ports.size()) + " ports");
    if (std::find(stack.begin(), stack.end(), child) != stack.end())
      throw ParseError(where(line.file, line.number) + "subckt '" + child->name +
                       "' instantiates itself");

    std::unordered_map<std::string, std::string> child_ports;
    child_ports.reserve(node_count);
    for (std::size_t i = 0; i < node_count; ++i) child_ports[child->ports[i]] = node_name(tokens[i + 1]);
    expand(*child, prefix + tokens.front() + ".", child_ports);
  }

  static double number(const std::string& text, const Line& line) {
    try {
      return parse_number(text);
    } catch (const ParseError& error) {
      throw ParseError(where(line.file, line.number) + error.what());
    }
  }
};

}  // namespace

// NUMBERS
double parse_number(const std::string& text) {
  const char* begin = text.data();
  const char* end = begin + text.size();
  auto garbled = [&](const char* reason) -> ParseError {
    return ParseError("garbled number '" + text + "': " + reason);
  };

  // mantissa
  const char* p = begin;
  bool negative = false;
  if (p < end && (*p == '+' || *p == '-')) negative = *p++ == '-';
  const char* mantissa_begin = p;
  int digits = 0;
  while (p < end && is_digit(*p)) ++p, ++digits;
  if (p < end && *p == '.') {
    ++p;
    while (p < end && is_digit(*p)) ++p, ++digits;
  }
  if (digits == 0) throw garbled("no digits");
  const char* mantissa_end = p;

  // exponent
  long exponent = 0;
  if (p < end && (*p == 'e' || *p == 'E')) {
    ++p;
    bool exponent_negative = false;
    if (p < end && (*p == '+' || *p == '-')) exponent_negative = *p++ == '-';
    if (p == end || !is_digit(*p)) throw garbled("exponent without digits");
    while (p < end && is_digit(*p)) {
      exponent = exponent * 10 + (*p++ - '0');
      if (exponent > 100000) throw garbled("exponent out of range");
    }
    if (exponent_negative) exponent = -exponent;
  }

  // suffix and unit
  for (const char* q = p; q < end; ++q)
    if (!is_alpha(*q)) throw garbled("unexpected character after the number");
  bool mil = false;
  exponent += suffix_power(p, end, mil);

  // The suffix goes into the decimal exponent so "0.05f" rounds once, as "0.05e-15" would.
  char buffer[96];
  std::size_t length = static_cast<std::size_t>(mantissa_end - mantissa_begin);
  if (length > 64) throw garbled("too many digits");
  std::memcpy(buffer, mantissa_begin, length);
  buffer[length++] = 'e';
  auto written = std::to_chars(buffer + length, buffer + sizeof buffer, exponent);
  double value = 0;
  auto parsed = std::from_chars(buffer, written.ptr, value);
  if (parsed.ptr != written.ptr) throw garbled("not a number");
  if (parsed.ec == std::errc::result_out_of_range) {
    if (exponent > 0) throw garbled("out of range");
    value = 0;
  }
  if (mil) value *= 25.4e-6;
  return negative ? -value : value;
}

// LIBRARY
Library Library::read(const std::string& path) {
  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw ParseError(path + ": cannot open");
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  if (stream.bad()) throw ParseError(path + ": read failed");
  return parse(buffer.str(), path);
}

Library Library::parse(const std::string& text, const std::string& file_name) {
  Builder builder(file_name);
  std::vector<std::string> words;
  int first_line = 0;
  int number = 0;
  std::size_t position = 0;

  while (position < text.size()) {
    std::size_t end_of_line = text.find('\n', position);
    if (end_of_line == std::string::npos) end_of_line = text.size();
    const char* p = text.data() + position;
    const char* end = text.data() + end_of_line;
    position = end_of_line + 1;
    ++number;

    while (p < end && is_space(*p)) ++p;
    if (p == end || *p == '*' || *p == '$') continue;

    if (*p == '+') {
      if (first_line == 0) builder.fail(number, "continuation line with no line to continue");
      ++p;
    } else {
      if (first_line != 0) builder.take(words, first_line);
      words.clear();
      first_line = number;
    }
    split_words(p, end, words);
  }
  if (first_line != 0) builder.take(words, first_line);
  builder.finish();

  Library library;
  library.subckts_ = std::move(builder.subckts);
  library.models_ = std::move(builder.models);
  return library;
}

const Subckt* Library::find(const std::string& name) const {
  auto found = subckts_.find(lower(name));
  return found == subckts_.end() ? nullptr : &found->second;
}

const ModelCard* Library::find_model(const std::string& name) const {
  std::string key = lower(name);
  for (const ModelCard& card : models_)
    if (card.name == key) return &card;
  return nullptr;
}

FlatCell flatten(const Library& library, const std::string& cell) {
  const Subckt* top = library.find(cell);
  if (!top) throw ParseError("subckt '" + cell + "' is not defined");
  Flattener flattener{library, {}, {}};
  flattener.cell.name = top->name;
  flattener.cell.ports = top->ports;
  flattener.expand(*top, "", {});
  return std::move(flattener.cell);
}

}  // namespace refin::spice

#include "liberty/reader.h"

#include <zlib.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <regex>
#include <set>
#include <sstream>

namespace refin::liberty {

namespace {

// LEXER

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
};

std::string describe(const Token& token) {
  switch (token.kind) {
    case Kind::word: return "'" + token.text + "'";
    case Kind::string: return "\"" + token.text.substr(0, 40) + (token.text.size() > 40 ? "...\"" : "\"");
    case Kind::end: return "end of file";
    default: return "'" + token.text + "'";
  }
}

bool is_separator(char c) {
  switch (c) {
    case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"': case '\\':
      return true;
    default:
      return false;
  }
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& file_name) : text_(text), file_(file_name) {}

  const Token& peek() {
    if (!has_peek_) {
      peeked_ = scan();
      has_peek_ = true;
    }
    return peeked_;
  }

  Token next() {
    if (has_peek_) {
      has_peek_ = false;
      return std::move(peeked_);
    }
    return scan();
  }

  [[noreturn]] void fail(int line, const std::string& reason) const {
    throw ParseError(file_ + ":" + std::to_string(line) + ": " + reason);
  }

 private:
  // Backslash, optional blanks, then a newline joins two lines.
  bool continuation(size_t at) const {
    size_t p = at + 1;
    while (p < text_.size() && (text_[p] == ' ' || text_[p] == '\t' || text_[p] == '\r')) ++p;
    return p < text_.size() && text_[p] == '\n';
  }

  void skip_blank() {
    const size_t n = text_.size();
    while (pos_ < n) {
      const char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++pos_;
      } else if (c == '\\' && continuation(pos_)) {
        pos_ = text_.find('\n', pos_) + 1;
        ++line_;
      } else if (c == '/' && pos_ + 1 < n && text_[pos_ + 1] == '*') {
        const int start = line_;
        const size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) fail(start, "comment is not closed");
        line_ += static_cast<int>(std::count(text_.begin() + pos_, text_.begin() + close, '\n'));
        pos_ = close + 2;
      } else if (c == '/' && pos_ + 1 < n && text_[pos_ + 1] == '/') {
        const size_t end = text_.find('\n', pos_);
        pos_ = end == std::string::npos ? n : end;
      } else {
        return;
      }
    }
  }

  Token scan() {
    skip_blank();
    Token token;
    token.line = line_;
    if (pos_ >= text_.size()) return token;

    const char c = text_[pos_];
    switch (c) {
      case '(': token.kind = Kind::open_paren; break;
      case ')': token.kind = Kind::close_paren; break;
      case '{': token.kind = Kind::open_brace; break;
      case '}': token.kind = Kind::close_brace; break;
      case ':': token.kind = Kind::colon; break;
      case ';': token.kind = Kind::semicolon; break;
      case ',': token.kind = Kind::comma; break;
      case '"': return scan_string();
      case '\\': fail(line_, "stray '\\' not followed by a line end");
      default: return scan_word();
    }
    token.text = std::string(1, c);
    ++pos_;
    return token;
  }

  Token scan_string() {
    Token token;
    token.kind = Kind::string;
    token.line = line_;
    ++pos_;
    const size_t n = text_.size();
    size_t start = pos_;
    while (true) {
      size_t stop = pos_;
      while (stop < n && text_[stop] != '"' && text_[stop] != '\\' && text_[stop] != '\n') ++stop;
      if (stop == n) fail(token.line, "quoted string is not closed");
      const char c = text_[stop];
      if (c == '"') {
        token.text.append(text_, start, stop - start);
        pos_ = stop + 1;
        return token;
      }
      if (c == '\n') {
        ++line_;
        pos_ = stop + 1;
        continue;
      }
      if (continuation(stop)) {
        token.text.append(text_, start, stop - start);
        pos_ = text_.find('\n', stop) + 1;
        ++line_;
        start = pos_;
      } else {
        pos_ = std::min(stop + 2, n);
      }
    }
  }

  Token scan_word() {
    Token token;
    token.kind = Kind::word;
    token.line = line_;
    const size_t start = pos_;
    const size_t n = text_.size();
    while (pos_ < n && !is_separator(text_[pos_])) {
      if (text_[pos_] == '/' && pos_ + 1 < n && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/')) break;
      ++pos_;
    }
    token.text.assign(text_, start, pos_ - start);
    return token;
  }

  const std::string& text_;
  const std::string& file_;
  size_t pos_ = 0;
  int line_ = 1;
  Token peeked_;
  bool has_peek_ = false;
};

// PARSER

std::string label(const Group& group) {
  std::string text = group.type + " (";
  for (size_t i = 0; i < group.args.size(); ++i) text += (i ? ", " : "") + group.args[i];
  return text + ")";
}

class Parser {
 public:
  Parser(const std::string& text, const std::string& file_name) : lexer_(text, file_name) {}

  Group parse_library() {
    Group root;
    while (lexer_.peek().kind != Kind::end) {
      Token name = lexer_.next();
      if (name.kind != Kind::word) lexer_.fail(name.line, "unexpected " + describe(name));
      statement(std::move(name), root);
    }
    if (!root.attributes.empty())
      lexer_.fail(root.attributes.front().line, "attribute '" + root.attributes.front().name + "' outside the library group");
    if (root.groups.empty()) lexer_.fail(1, "no library group");
    if (root.groups.front().type != "library")
      lexer_.fail(root.groups.front().line, "expected a library group, found '" + root.groups.front().type + "'");
    if (root.groups.size() > 1)
      lexer_.fail(root.groups[1].line, "second top-level group '" + root.groups[1].type + "' after the library");
    return std::move(root.groups.front());
  }

 private:
  bool is_value(const Token& token) const { return token.kind == Kind::word || token.kind == Kind::string; }

  // A statement may leave out its ';' only at the end of a line or before a '}'.
  void end_statement(const std::string& name, int line) {
    const Token& after = lexer_.peek();
    if (after.kind == Kind::semicolon) {
      lexer_.next();
      return;
    }
    if (after.kind == Kind::end || after.kind == Kind::close_brace || after.line != line) return;
    lexer_.fail(after.line, "unexpected " + describe(after) + " after '" + name + "'");
  }

  void statement(Token name, Group& parent) {
    Token mark = lexer_.next();
    if (mark.kind == Kind::colon) {
      Token value = lexer_.next();
      if (!is_value(value)) lexer_.fail(value.line, "attribute '" + name.text + "' has no value");
      Attribute attribute;
      attribute.name = std::move(name.text);
      attribute.line = name.line;
      attribute.quoted.push_back(value.kind == Kind::string);
      attribute.lines.push_back(value.line);
      attribute.values.push_back(std::move(value.text));
      end_statement(attribute.name, value.line);
      parent.attributes.push_back(std::move(attribute));
      return;
    }
    if (mark.kind != Kind::open_paren)
      lexer_.fail(mark.line, "expected ':' or '(' after '" + name.text + "', found " + describe(mark));

    std::vector<std::string> args;
    std::vector<bool> quoted;
    std::vector<int> lines;
    int close_line = mark.line;
    while (true) {
      Token token = lexer_.next();
      if (token.kind == Kind::close_paren && args.empty()) {
        close_line = token.line;
        break;
      }
      if (!is_value(token))
        lexer_.fail(token.line, "unexpected " + describe(token) + " in the arguments of '" + name.text + "'");
      quoted.push_back(token.kind == Kind::string);
      lines.push_back(token.line);
      args.push_back(std::move(token.text));
      Token separator = lexer_.next();
      if (separator.kind == Kind::close_paren) {
        close_line = separator.line;
        break;
      }
      if (separator.kind != Kind::comma)
        lexer_.fail(separator.line, "expected ',' or ')' in the arguments of '" + name.text + "', found " +
                                        describe(separator));
    }

    if (lexer_.peek().kind == Kind::open_brace) {
      lexer_.next();
      Group group;
      group.type = std::move(name.text);
      group.args = std::move(args);
      group.line = name.line;
      body(group);
      parent.groups.push_back(std::move(group));
      return;
    }

    Attribute attribute;
    attribute.name = std::move(name.text);
    attribute.values = std::move(args);
    attribute.quoted = std::move(quoted);
    attribute.lines = std::move(lines);
    attribute.complex = true;
    attribute.line = name.line;
    end_statement(attribute.name, close_line);
    parent.attributes.push_back(std::move(attribute));
  }

  void body(Group& group) {
    while (true) {
      Token token = lexer_.next();
      if (token.kind == Kind::close_brace) return;
      if (token.kind == Kind::end) lexer_.fail(group.line, "group " + label(group) + " is not closed");
      if (token.kind != Kind::word) lexer_.fail(token.line, "unexpected " + describe(token));
      statement(std::move(token), group);
    }
  }

  Lexer lexer_;
};

// NUMBERS
// The numbers that refin reads from a library are checked here, where the file name is known, and a table
// reads as numbers wherever it stands. A negative delay or energy stays legal, because the kit's delay tables
// hold some (a slow input edge into a light load) and hidden power is signed.

const std::set<std::string>& number_attributes() {
  static const std::set<std::string> names{
      "area", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance",
      "max_transition", "cell_leakage_power", "nom_voltage", "nom_temperature", "nom_process",
      "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
      "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
      "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
      "default_cell_leakage_power", "default_fanout_load", "default_max_transition", "default_output_pin_cap",
      "default_input_pin_cap", "default_inout_pin_cap"};
  return names;
}

const std::set<std::string>& list_attributes() {
  static const std::set<std::string> names{"index_1", "index_2", "index_3", "values"};
  return names;
}

class NumberCheck {
 public:
  explicit NumberCheck(const std::string& file_name) : file_(file_name) {}

  void group(const Group& group) {
    path_.push_back(&group);
    const bool transition = group.type == "rise_transition" || group.type == "fall_transition";
    for (const Attribute& attribute : group.attributes) {
      if (attribute.complex && list_attributes().count(attribute.name)) {
        for (size_t row = 0; row < attribute.values.size(); ++row) {
          const int line = row < attribute.lines.size() ? attribute.lines[row] : attribute.line;
          auto where = [&] {
            return label(group) + " " + attribute.name +
                   (attribute.values.size() > 1 ? " row " + std::to_string(row + 1) : "");
          };
          for (double number : numbers(line, attribute.values[row], where))
            if (transition && attribute.name == "values" && number < 0)
              fail(line, where() + ": negative transition " + text(number));
        }
        continue;
      }

      const bool leakage = attribute.name == "cell_leakage_power" ||
                           (attribute.name == "value" && group.type == "leakage_power");
      if (attribute.complex || !(leakage || number_attributes().count(attribute.name))) continue;
      const std::string& name = attribute.name;
      const std::vector<double> found = numbers(attribute.line, attribute.values.front(), [&] { return name; });
      if (found.size() != 1) fail(attribute.line, name + " '" + attribute.values.front() + "' is not one number");
      if (leakage && found.front() < 0) fail(attribute.line, name + ": negative leakage " + text(found.front()));
    }
    for (const Group& child : group.groups) this->group(child);
    path_.pop_back();
  }

 private:
  template <typename Where>
  std::vector<double> numbers(int line, const std::string& value, const Where& where) const {
    try {
      return parse_list(value);
    } catch (const ParseError& error) {
      fail(line, where() + ": " + error.what());
    }
  }

  static std::string text(double number) {
    std::ostringstream out;
    out << number;
    return out.str();
  }

  // the cell and pin that hold the value
  std::string context() const {
    std::string names;
    for (const Group* group : path_)
      if ((group->type == "cell" || group->type == "pin" || group->type == "bus") && !group->args.empty())
        names += (names.empty() ? "" : " ") + group->type + " " + group->args.front();
    return names;
  }

  [[noreturn]] void fail(int line, const std::string& reason) const {
    const std::string where = context();
    throw ParseError(file_ + ":" + std::to_string(line) + ": " + reason + (where.empty() ? "" : ", in " + where));
  }

  const std::string& file_;
  std::vector<const Group*> path_;
};

// FILE ACCESS

std::string read_text(const std::string& path) {
  gzFile file = gzopen(path.c_str(), "rb");
  if (!file) throw ParseError(path + ": cannot open: " + std::strerror(errno));
  gzbuffer(file, 1 << 18);

  std::string text;
  std::vector<char> chunk(1 << 20);
  while (true) {
    const int count = gzread(file, chunk.data(), static_cast<unsigned>(chunk.size()));
    if (count < 0) {
      int code = 0;
      const std::string reason = gzerror(file, &code);
      gzclose(file);
      throw ParseError(path + ": cannot read: " + reason);
    }
    if (count == 0) break;
    text.append(chunk.data(), static_cast<size_t>(count));
  }
  gzclose(file);
  return text;
}

bool is_name_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

// Looks for "cell (NAME)" with optional blanks and quotes, without parsing the file.
bool mentions_cell(const std::string& text, const std::string& cell_name) {
  auto blank = [](char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n'; };
  size_t at = 0;
  while ((at = text.find(cell_name, at)) != std::string::npos) {
    size_t after = at + cell_name.size();
    if (after < text.size() && text[after] == '"') ++after;
    while (after < text.size() && blank(text[after])) ++after;
    bool closes = after < text.size() && text[after] == ')';

    size_t before = at;
    if (before > 0 && text[before - 1] == '"') --before;
    while (before > 0 && blank(text[before - 1])) --before;
    bool opens = before > 0 && text[before - 1] == '(';
    if (opens) {
      --before;
      while (before > 0 && blank(text[before - 1])) --before;
      opens = before >= 4 && text.compare(before - 4, 4, "cell") == 0 &&
              (before == 4 || !is_name_char(text[before - 5]));
    }
    if (opens && closes) return true;
    at += cell_name.size();
  }
  return false;
}

}  // namespace

// GROUP ACCESS

const Attribute* Group::attribute(const std::string& name) const {
  for (const Attribute& attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

std::string Group::value(const std::string& name) const {
  const Attribute* found = attribute(name);
  if (!found)
    throw ParseError("line " + std::to_string(line) + ": " + label(*this) + " has no attribute '" + name + "'");
  if (found->values.size() == 1) return found->values.front();
  std::string joined;
  for (size_t i = 0; i < found->values.size(); ++i) joined += (i ? ", " : "") + found->values[i];
  return joined;
}

std::vector<const Group*> Group::children(const std::string& child_type) const {
  std::vector<const Group*> found;
  for (const Group& group : groups)
    if (group.type == child_type) found.push_back(&group);
  return found;
}

const Group* Group::child(const std::string& child_type, const std::string& arg) const {
  for (const Group& group : groups)
    if (group.type == child_type && !group.args.empty() && group.args.front() == arg) return &group;
  return nullptr;
}

// PARSING

bool relates_to(const Group& group, const std::string& pin) {
  const Attribute* related = group.attribute("related_pin");
  if (!related) return false;
  for (const std::string& value : related->values) {
    std::istringstream names(value);
    std::string name;
    while (names >> name)
      if (name == pin) return true;
  }
  return false;
}

Group parse(const std::string& text, const std::string& file_name) {
  Parser parser(text, file_name);
  Group library = parser.parse_library();
  NumberCheck check(file_name);
  check.group(library);
  return library;
}

Group read_file(const std::string& path) { return parse(read_text(path), path); }

std::vector<double> parse_list(const std::string& text) {
  std::vector<double> numbers;
  const char* cursor = text.c_str();
  const char* end = cursor + text.size();
  auto skip_blank = [&] {
    while (cursor < end && std::isspace(static_cast<unsigned char>(*cursor))) ++cursor;
  };

  skip_blank();
  if (cursor == end) return numbers;
  while (true) {
    skip_blank();
    char* stop = nullptr;
    errno = 0;
    const double number = std::strtod(cursor, &stop);
    const char* start = cursor;
    auto entry = [&] {
      const char* entry_end = start;
      while (entry_end < end && *entry_end != ',') ++entry_end;
      return std::string(start, entry_end);
    };
    if (stop == cursor) throw ParseError("garbled number '" + entry() + "' in list \"" + text + "\"");
    if (!std::isfinite(number) || errno == ERANGE)
      throw ParseError("number '" + entry() + "' out of range in list \"" + text + "\"");
    cursor = stop;
    skip_blank();
    if (cursor == end) {
      numbers.push_back(number);
      return numbers;
    }
    if (*cursor != ',') throw ParseError("garbled number '" + entry() + "' in list \"" + text + "\"");
    numbers.push_back(number);
    ++cursor;
  }
}

// SHIPPED FILES

std::vector<ShippedFile> shipped_files(const std::string& nldm_folder, const std::string& flavour,
                                       const std::string& process) {
  namespace fs = std::filesystem;
  std::error_code error;
  if (!fs::is_directory(nldm_folder, error))
    throw std::runtime_error("shipped Liberty folder " + nldm_folder + " does not exist");

  static const std::regex pattern(R"(asap7sc7p5t_([A-Z]+)_([A-Z]+)_([A-Z]+)_nldm_([0-9]{6})\.lib(\.gz)?)");
  std::vector<ShippedFile> files;
  for (const fs::directory_entry& entry : fs::directory_iterator(nldm_folder)) {
    const std::string name = entry.path().filename().string();
    std::smatch match;
    if (!std::regex_match(name, match, pattern)) continue;
    if (match[2] != flavour || match[3] != process) continue;
    if (!entry.is_regular_file(error)) continue;
    files.push_back({entry.path().string(), match[1], match[2], match[3], match[4]});
  }

  std::sort(files.begin(), files.end(), [](const ShippedFile& a, const ShippedFile& b) {
    if (a.group != b.group) return a.group < b.group;
    return a.date > b.date;
  });
  return files;
}

ShippedCell find_shipped_cell(const std::string& nldm_folder, const std::string& flavour,
                              const std::string& process, const std::string& cell_name) {
  std::vector<ShippedFile> files = shipped_files(nldm_folder, flavour, process);
  if (files.empty())
    throw std::runtime_error("no shipped Liberty file in " + nldm_folder + " for flavour " + flavour +
                             ", process " + process);
  std::stable_sort(files.begin(), files.end(),
                   [](const ShippedFile& a, const ShippedFile& b) { return a.date > b.date; });

  for (const ShippedFile& file : files) {
    const std::string text = read_text(file.path);
    if (!mentions_cell(text, cell_name)) continue;

    ShippedCell found;
    found.file = file;
    found.library = parse(text, file.path);
    found.cell = found.library.child("cell", cell_name);
    if (found.cell) return found;
  }
  throw std::runtime_error("no shipped Liberty file in " + nldm_folder + " for flavour " + flavour +
                           ", process " + process + " has cell " + cell_name);
}

}  // namespace refin::liberty

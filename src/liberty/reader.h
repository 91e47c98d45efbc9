#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace refin::liberty {

struct ParseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Simple attributes ("name : value ;") hold one value; complex ones ("name (a, b);")
// hold their arguments. Quotes are removed from values.
struct Attribute {
  std::string name;
  std::vector<std::string> values;
  bool complex = false;
  int line = 0;
  std::vector<bool> quoted;         // per value, as the file wrote it; the writer keeps it
  std::vector<int> lines;           // per value, where it starts
};

struct Group {
  std::string type;                 // library, cell, pin, timing, cell_rise ...
  std::vector<std::string> args;    // the names in parentheses, unquoted
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  const Attribute* attribute(const std::string& name) const;
  std::string value(const std::string& name) const;      // throws ParseError when missing
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& arg) const;
};

// True when a timing or power group's related_pin names the pin (it may list several).
bool relates_to(const Group& group, const std::string& pin);

// Parses Liberty text; comments and line continuations are handled. Errors carry file:line.
Group parse(const std::string& text, const std::string& file_name);

// Reads a .lib or .lib.gz file and returns its library group.
Group read_file(const std::string& path);

// "5, 10, 20" into numbers; throws ParseError on a garbled entry.
std::vector<double> parse_list(const std::string& text);

// SHIPPED FILES
// The kit's NLDM folder holds groups (AO, OA, INVBUF, SIMPLE, SEQ) per threshold flavour
// (LVT, RVT, SLVT) and process (TT, FF, SS), some in two dated editions.
struct ShippedFile {
  std::string path;
  std::string group;    // INVBUF
  std::string flavour;  // LVT
  std::string process;  // TT
  std::string date;     // 220122
};

// Every shipped file of that flavour and process, newest date first within a group.
std::vector<ShippedFile> shipped_files(const std::string& nldm_folder, const std::string& flavour,
                                       const std::string& process);

struct ShippedCell {
  ShippedFile file;     // the newest edition that holds the cell
  Group library;        // the whole library group of that file
  const Group* cell = nullptr;  // points into library
};

// Finds a cell (full name, INVx8_ASAP7_75t_L) in the newest shipped file that has it;
// throws std::runtime_error naming the folder when no file does.
ShippedCell find_shipped_cell(const std::string& nldm_folder, const std::string& flavour,
                              const std::string& process, const std::string& cell_name);

}  // namespace refin::liberty

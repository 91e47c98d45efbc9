#include "corner/cell_list.h"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace refin::corner {

namespace {

const std::string kByteOrderMark = "\xEF\xBB\xBF";

bool printable(unsigned char c) { return c > 0x20 && c < 0x7F; }

std::string hex(unsigned char c) {
  char text[8];
  std::snprintf(text, sizeof text, "0x%02X", c);
  return text;
}

// The name with every byte outside printable ASCII written \xNN, so that the message shows it.
std::string visible(const std::string& name) {
  std::string text;
  for (unsigned char c : name) {
    if (printable(c)) {
      text += static_cast<char>(c);
    } else {
      char escaped[8];
      std::snprintf(escaped, sizeof escaped, "\\x%02X", c);
      text += escaped;
    }
  }
  return text;
}

}  // namespace

std::vector<std::string> read_cell_list(const std::string& path) {
  std::error_code ignored;
  if (std::filesystem::is_directory(path, ignored))
    throw std::runtime_error("cell list " + path + " is a folder, not a file");
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read cell list " + path + ": " + std::strerror(errno));

  std::vector<std::string> cells;
  std::map<std::string, int> first_line;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string at = path + ":" + std::to_string(number) + ": ";
    // the mark is invisible in an editor and in the message that the kit lookup would give
    if (number == 1 && line.compare(0, kByteOrderMark.size(), kByteOrderMark) == 0)
      throw std::runtime_error(at + "the file starts with a UTF-8 byte-order mark (EF BB BF); save it without one");
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream words(line);
    std::string name, extra;
    if (!(words >> name)) continue;
    if (words >> extra) throw std::runtime_error(at + "one cell name a line");
    for (std::size_t i = 0; i < name.size(); ++i)
      if (!printable(static_cast<unsigned char>(name[i])))
        throw std::runtime_error(at + "byte " + hex(static_cast<unsigned char>(name[i])) + " at column " +
                                 std::to_string(line.find(name) + i + 1) + " of cell name \"" + visible(name) +
                                 "\" is outside printable ASCII");
    auto [first, fresh] = first_line.emplace(name, number);
    if (!fresh)
      throw std::runtime_error(at + name + " is listed twice (first at line " + std::to_string(first->second) + ")");
    cells.push_back(name);
  }
  if (in.bad()) throw std::runtime_error("cannot read cell list " + path + ": " + std::strerror(errno));
  if (cells.empty()) throw std::runtime_error("cell list " + path + " names no cell");
  return cells;
}

}  // namespace refin::corner

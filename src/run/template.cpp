#include "run/template.h"

#include <algorithm>
#include <fstream>
#include <sstream>

namespace refin::run {

std::string fill_template(const std::string& path, const std::vector<std::pair<std::string, std::string>>& values,
                          const std::string& kind) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw TemplateError("cannot read " + kind + " " + path);
  std::ostringstream stream;
  stream << in.rdbuf();
  std::string text = stream.str();

  std::string filled;
  std::size_t at = 0;
  while (true) {
    std::size_t open = text.find("{{", at);
    if (open == std::string::npos) break;
    std::size_t close = text.find("}}", open);
    if (close == std::string::npos) throw TemplateError(kind + " " + path + " has an unclosed {{");
    std::string name = text.substr(open + 2, close - open - 2);
    bool plain = !name.empty() && std::all_of(name.begin(), name.end(), [](char c) {
      return (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
    });
    if (!plain) {
      auto line = std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(open), '\n') + 1;
      throw TemplateError(kind + " " + path + ":" + std::to_string(line) + ": placeholder not closed by }}");
    }
    auto value = std::find_if(values.begin(), values.end(), [&](const auto& entry) { return entry.first == name; });
    if (value == values.end()) throw TemplateError(kind + " " + path + " has unknown placeholder {{" + name + "}}");
    filled += text.substr(at, open - at) + value->second;
    at = close + 2;
  }
  return filled + text.substr(at);
}

}  // namespace refin::run

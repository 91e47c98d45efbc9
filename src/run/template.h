#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace refin::run {

struct TemplateError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Replaces every {{NAME}} of a template file; an unknown, unclosed or garbled placeholder fails, named by its
// line. kind names the template in messages ("deck template").
std::string fill_template(const std::string& path, const std::vector<std::pair<std::string, std::string>>& values,
                          const std::string& kind);

}  // namespace refin::run

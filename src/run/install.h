#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace refin::run {

struct TemplatesError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The files a templates folder must hold to be taken, relative to it
const std::vector<std::string>& template_files();

// REFIN_TEMPLATES when given (refused unless it holds every template file), else binary/../share/refin/templates
// for an installed refin, else binary/../templates for a build folder in the source tree. Throws naming every
// path tried when none holds the files.
std::filesystem::path find_templates(const std::filesystem::path& binary_folder,
                                     const std::optional<std::string>& override_folder);

// The same for this process, from /proc/self/exe and the environment
std::filesystem::path find_templates();

}  // namespace refin::run

#include "run/install.h"

#include <cstdlib>
#include <system_error>

namespace fs = std::filesystem;

namespace refin::run {

const std::vector<std::string>& template_files() {
  static const std::vector<std::string> files{
      "ngspice/arc.sp",   "ngspice/leakage.sp", "ngspice/path.sp",   "sta/paths.tcl", "sta/read_sdf.tcl",
      "sta/retime.tcl",   "sta/setup.tcl",      "sta/weigh.tcl",     "yosys/map.tcl"};
  return files;
}

namespace {

// the first template file the folder lacks, or empty when it holds them all
std::string first_missing(const fs::path& folder) {
  std::error_code error;
  if (!fs::is_directory(folder, error)) return "the folder";
  for (const std::string& file : template_files())
    if (!fs::is_regular_file(folder / file, error)) return file;
  return {};
}

}  // namespace

fs::path find_templates(const fs::path& binary_folder, const std::optional<std::string>& override_folder) {
  if (override_folder) {
    if (override_folder->empty()) throw TemplatesError("REFIN_TEMPLATES is set but empty");
    fs::path folder = *override_folder;
    std::string missing = first_missing(folder);
    if (!missing.empty())
      throw TemplatesError("REFIN_TEMPLATES=" + folder.string() + " is not a templates folder (" + missing +
                           " is missing)");
    return folder;
  }

  std::vector<fs::path> tried{binary_folder / ".." / "share" / "refin" / "templates", binary_folder / ".." / "templates"};
  for (const fs::path& folder : tried)
    if (first_missing(folder).empty()) return folder.lexically_normal();

  std::string text = "no templates folder found; tried";
  for (const fs::path& folder : tried) text += " " + folder.lexically_normal().string();
  throw TemplatesError(text + " (set REFIN_TEMPLATES to name one)");
}

fs::path find_templates() {
  std::error_code error;
  fs::path binary = fs::read_symlink("/proc/self/exe", error);
  if (error) throw TemplatesError("cannot read /proc/self/exe: " + error.message());
  const char* given = std::getenv("REFIN_TEMPLATES");
  return find_templates(binary.parent_path(), given ? std::optional<std::string>(given) : std::nullopt);
}

}  // namespace refin::run

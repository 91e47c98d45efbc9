#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <regex>
#include <string>

#include "run/install.h"
#include "run/version.h"
#include "kit.h"
#include "scratch.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using refin::run::find_templates;

namespace {

// a templates folder holding every file, or every file but the one named
void write_templates(const ScratchFolder& scratch, const std::string& folder, const std::string& left_out = "") {
  for (const std::string& file : refin::run::template_files())
    if (file != left_out) scratch.write(folder + "/" + file, "* template\n");
}

}  // namespace

// SEARCH ORDER
TEST_CASE("an installed refin takes share/refin/templates beside its bin folder", "[install]") {
  ScratchFolder scratch("install_share");
  write_templates(scratch, "share/refin/templates");
  write_templates(scratch, "templates");
  fs::create_directories(scratch.root / "bin");
  CHECK(find_templates(scratch.root / "bin", std::nullopt) == scratch.root / "share/refin/templates");
}

TEST_CASE("a build folder in the source tree takes the templates beside it", "[install]") {
  ScratchFolder scratch("install_build");
  write_templates(scratch, "templates");
  fs::create_directories(scratch.root / "build");
  CHECK(find_templates(scratch.root / "build", std::nullopt) == scratch.root / "templates");
  fs::path binary_folder = fs::path(refin_binary()).parent_path();
  CHECK(find_templates(binary_folder, std::nullopt) == fs::path(project_path("templates")).lexically_normal());
}

TEST_CASE("a share folder that lacks one template file is passed over", "[install]") {
  ScratchFolder scratch("install_partial");
  write_templates(scratch, "share/refin/templates", "yosys/map.tcl");
  write_templates(scratch, "templates");
  fs::create_directories(scratch.root / "bin");
  CHECK(find_templates(scratch.root / "bin", std::nullopt) == scratch.root / "templates");
}

TEST_CASE("REFIN_TEMPLATES overrides both folders", "[install]") {
  ScratchFolder scratch("install_override");
  write_templates(scratch, "share/refin/templates");
  write_templates(scratch, "mine");
  std::string mine = (scratch.root / "mine").string();
  CHECK(find_templates(scratch.root / "bin", mine) == mine);
}

// REFUSALS
TEST_CASE("no templates folder is refused in one line naming both paths tried", "[install]") {
  ScratchFolder scratch("install_none");
  fs::create_directories(scratch.root / "bin");
  std::string error = error_of([&] { find_templates(scratch.root / "bin", std::nullopt); });
  CHECK_THAT(error, ContainsSubstring((scratch.root / "share/refin/templates").string()));
  CHECK_THAT(error, ContainsSubstring((scratch.root / "templates").string() + " "));
  CHECK_THAT(error, ContainsSubstring("REFIN_TEMPLATES"));
  CHECK(error.find('\n') == std::string::npos);
}

TEST_CASE("REFIN_TEMPLATES naming an empty folder, a file, a missing folder or nothing is refused", "[install]") {
  ScratchFolder scratch("install_refused");
  write_templates(scratch, "share/refin/templates");
  fs::create_directories(scratch.root / "empty");
  write_templates(scratch, "partial", "ngspice/path.sp");
  std::string file = scratch.write("file", "ngspice\n");
  fs::path bin = scratch.root / "bin";

  CHECK_THAT(error_of([&] { find_templates(bin, (scratch.root / "empty").string()); }),
             ContainsSubstring("is not a templates folder (ngspice/arc.sp is missing)"));
  CHECK_THAT(error_of([&] { find_templates(bin, (scratch.root / "partial").string()); }),
             ContainsSubstring("ngspice/path.sp is missing"));
  CHECK_THAT(error_of([&] { find_templates(bin, file); }), ContainsSubstring("(the folder is missing)"));
  CHECK_THAT(error_of([&] { find_templates(bin, (scratch.root / "absent").string()); }),
             ContainsSubstring("REFIN_TEMPLATES=" + (scratch.root / "absent").string()));
  CHECK_THAT(error_of([&] { find_templates(bin, std::string()); }), ContainsSubstring("set but empty"));
}

// VERSION
TEST_CASE("refin --version prints the project version and a commit", "[install]") {
  RefinRun run = run_refin({}, {"--version"});
  CHECK(run.exited);
  CHECK(run.status == 0);
  CHECK(std::regex_match(run.output, std::regex(R"(1\.0\.0 \(([0-9a-f]{7,40}(-dirty)?|unknown)\)\n)")));
  CHECK(run.output == refin::run::version_text() + "\n");
}

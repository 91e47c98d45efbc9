#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>
#include <vector>

#include "kit.h"
#include "scratch.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

// LAYOUT
// A folder includes only the folders above it.
const std::vector<std::string> kLayout{"osdi", "spice", "liberty", "cell", "run",   "solver",
                                       "measure", "corner", "check", "weigh", "search", "cli"};

int rank_of(const std::string& folder) {
  auto found = std::find(kLayout.begin(), kLayout.end(), folder);
  return found == kLayout.end() ? -1 : static_cast<int>(found - kLayout.begin());
}

// One line a fault: "file:line: ..."; a tree with no source file is a fault too.
std::vector<std::string> layout_faults(const fs::path& source) {
  std::vector<std::string> faults;
  if (!fs::is_directory(source)) return {source.string() + ": no source folder"};
  static const std::regex include(R"(^\s*#\s*include\s+"([^"/]+)/[^"]+")");
  int files = 0;
  for (const auto& entry : fs::recursive_directory_iterator(source)) {
    if (!entry.is_regular_file()) continue;
    std::string extension = entry.path().extension().string();
    if (extension != ".cpp" && extension != ".h") continue;
    ++files;
    fs::path relative = entry.path().lexically_relative(source);
    std::string folder = relative.begin()->string();
    int own = rank_of(folder);
    if (own < 0 || relative.begin() == std::prev(relative.end())) {
      faults.push_back(relative.string() + ": " + folder + " is no folder of the layout");
      continue;
    }
    std::ifstream in(entry.path());
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
      std::smatch match;
      if (!std::regex_search(line, match, include)) continue;
      std::string target = match[1];
      int other = rank_of(target);
      if (other < 0)
        faults.push_back(relative.string() + ":" + std::to_string(number) + ": includes " + target +
                         ", which is no folder of the layout");
      else if (other > own)
        faults.push_back(relative.string() + ":" + std::to_string(number) + ": " + folder + " includes " + target +
                         ", which stands below it");
    }
  }
  if (files == 0) faults.push_back(source.string() + ": no source file");
  return faults;
}

std::string listed(const std::vector<std::string>& faults) {
  std::string text;
  for (const std::string& fault : faults) text += fault + "\n";
  return text;
}

}  // namespace

TEST_CASE("no folder of src includes one that stands below it in the layout", "[layout]") {
  std::vector<std::string> faults = layout_faults(project_path("src"));
  INFO(listed(faults));
  CHECK(faults.empty());
}

TEST_CASE("the layout check names a back include, an unknown folder and an empty tree", "[layout]") {
  ScratchFolder scratch("layout");
  fs::path source = scratch.root / "src";

  SECTION("an include from above is taken, one from below named by file and line") {
    scratch.write("src/run/jobs.cpp", "#include \"run/jobs.h\"\n#include \"liberty/reader.h\"\n");
    scratch.write("src/check/drop.cpp", "#include <vector>\n\n#include \"cli/corner.h\"\n#include \"run/jobs.h\"\n");
    scratch.write("src/cli/main.cpp", "#include \"check/drop.h\"\n");
    std::vector<std::string> faults = layout_faults(source);
    REQUIRE(faults.size() == 1);
    CHECK(faults[0] == "check/drop.cpp:3: check includes cli, which stands below it");
  }

  SECTION("the same two folders the other way round") {
    scratch.write("src/cli/main.cpp", "#include \"check/drop.h\"\n");
    scratch.write("src/check/drop.cpp", "#include \"check/drop.h\"\n");
    CHECK(layout_faults(source).empty());
  }

  SECTION("a neighbour one step below") {
    scratch.write("src/corner/corner.cpp", "  #  include \"check/replay.h\"\n");
    std::vector<std::string> faults = layout_faults(source);
    REQUIRE(faults.size() == 1);
    CHECK_THAT(faults[0], ContainsSubstring("corner/corner.cpp:1: corner includes check"));
  }

  SECTION("a folder that the layout does not name, as includer and as included") {
    scratch.write("src/extra/tool.cpp", "#include \"run/jobs.h\"\n");
    scratch.write("src/run/jobs.cpp", "#include \"extra/tool.h\"\n");
    std::vector<std::string> faults = layout_faults(source);
    REQUIRE(faults.size() == 2);
    CHECK_THAT(listed(faults), ContainsSubstring("extra is no folder of the layout"));
    CHECK_THAT(listed(faults), ContainsSubstring("run/jobs.cpp:1: includes extra, which is no folder of the layout"));
  }

  SECTION("a file straight under src") {
    scratch.write("src/main.cpp", "#include \"cli/main.h\"\n");
    CHECK_THAT(listed(layout_faults(source)), ContainsSubstring("main.cpp: main.cpp is no folder of the layout"));
  }

  SECTION("no source folder, and one without a source file") {
    CHECK_THAT(listed(layout_faults(source)), ContainsSubstring("no source folder"));
    scratch.write("src/run/notes.txt", "#include \"cli/main.h\"\n");
    CHECK_THAT(listed(layout_faults(source)), ContainsSubstring("no source file"));
  }
}

#pragma once

#include <catch2/catch_test_macros.hpp>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <nlohmann/json.hpp>
#include <sstream>
#include <string>

#include "run/output_folder.h"
#include "kit.h"

// Copies of the corner that REFIN_LIBRARY names, for tests that change a corner.

inline std::string file_text(const std::filesystem::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

inline std::filesystem::path built_corner() { return kit_variable("REFIN_LIBRARY"); }

inline std::string listing(const std::filesystem::path& folder) {
  std::string text;
  for (const auto& entry : std::filesystem::recursive_directory_iterator(folder))
    text += entry.path().string() + (entry.is_regular_file() ? " " + std::to_string(entry.file_size()) : "") + "\n";
  return text;
}

// A copy of the built corner, its own results left behind; edit changes its corner.json.
inline std::filesystem::path corner_copy(const std::filesystem::path& to,
                                         const std::function<void(nlohmann::json&)>& edit = {}) {
  std::filesystem::create_directories(to);
  for (const auto& entry : std::filesystem::directory_iterator(built_corner())) {
    std::string name = entry.path().filename().string();
    if (name == "netlists" || name == "corner.json" || entry.path().extension() == ".lib")
      std::filesystem::copy(entry.path(), to / name, std::filesystem::copy_options::recursive);
  }
  if (edit) {
    nlohmann::json manifest = nlohmann::json::parse(file_text(to / "corner.json"));
    edit(manifest);
    std::ofstream(to / "corner.json") << manifest.dump(2);
  }
  return to;
}

inline std::filesystem::path library_file(const std::filesystem::path& corner) {
  return corner / (nlohmann::json::parse(file_text(corner / "corner.json")).at("library").get<std::string>() + ".lib");
}

// Every command refuses a library whose digest differs from the one in corner.json, so a test that edits a
// copy's library records the new digest, as refin check and refin drop do when they write it again.
inline void renew_digest(const std::filesystem::path& corner) {
  nlohmann::json manifest = nlohmann::json::parse(file_text(corner / "corner.json"));
  refin::run::record_library(manifest, library_file(corner), true);
  std::ofstream(corner / "corner.json") << manifest.dump(2);
}

// Multiplies every cell_rise and cell_fall value of a copy's library, written with nine significant digits so
// that the copy is the factor times the original to within 5e-9.
inline void scale_delays(const std::filesystem::path& corner, double factor) {
  std::istringstream lines(file_text(library_file(corner)));
  std::ostringstream out;
  bool delay = false;
  for (std::string line; std::getline(lines, line);) {
    if (line.find("cell_rise (") != std::string::npos || line.find("cell_fall (") != std::string::npos) delay = true;
    size_t first = line.find_first_not_of(' ');
    if (delay && first != std::string::npos && line[first] == '}') delay = false;
    if (delay && first != std::string::npos && line[first] == '"') {
      std::string scaled_line = line.substr(0, first + 1);
      std::istringstream values(line.substr(first + 1, line.rfind('"') - first - 1));
      std::string value;
      for (bool head = true; std::getline(values, value, ','); head = false) {
        char text[32];
        std::snprintf(text, sizeof text, "%.9g", std::stod(value) * factor);
        scaled_line += (head ? "" : ", ") + std::string(text);
      }
      line = scaled_line + line.substr(line.rfind('"'));
    }
    out << line << "\n";
  }
  std::ofstream(library_file(corner)) << out.str();
  renew_digest(corner);
}

// Takes one cell group out of a copy's library, and the cell out of its corner.json, and renews the digest.
inline void remove_cell(const std::filesystem::path& corner, const std::string& cell) {
  std::string text = file_text(library_file(corner));
  size_t start = text.find("  cell (" + cell + ") {");
  REQUIRE(start != std::string::npos);
  size_t end = text.find("\n  }\n", start);
  REQUIRE(end != std::string::npos);
  text.erase(start, end + 5 - start);
  std::ofstream(library_file(corner)) << text;
  nlohmann::json manifest = nlohmann::json::parse(file_text(corner / "corner.json"));
  manifest["cells"].erase(cell);
  std::ofstream(corner / "corner.json") << manifest.dump(2);
  renew_digest(corner);
}


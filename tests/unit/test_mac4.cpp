#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit.h"
#include "scratch.h"

using Catch::Matchers::ContainsSubstring;

namespace {

constexpr long kAllVectors = 65536;
constexpr long kShownMismatches = 8;  // SHOWN_MISMATCHES in the bench

// FILES AND COMMANDS

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// The text with its one occurrence of `from` replaced; anything but exactly one occurrence is an error.
std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
  const size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("'" + from + "' is not in the text");
  if (text.find(from, at + 1) != std::string::npos) throw std::runtime_error("'" + from + "' is in the text twice");
  return text.substr(0, at) + to + text.substr(at + from.size());
}

struct CommandRun {
  int status = -1;
  std::string output;  // stdout and stderr
};

CommandRun run_command(const std::string& command) {
  CommandRun run;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) throw std::runtime_error("cannot start " + command);
  char buffer[4096];
  size_t count;
  while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0) run.output.append(buffer, count);
  const int status = pclose(pipe);
  run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return run;
}

void require_tool(const std::string& tool) {
  if (run_command("command -v " + tool).status != 0) throw std::runtime_error(tool + " is not on PATH");
}

// Sets PATH for one scope and puts the old value back.
struct PathGuard {
  std::string saved;
  bool had = false;
  explicit PathGuard(const std::string& path) {
    if (const char* old = std::getenv("PATH")) {
      saved = old;
      had = true;
    }
    ::setenv("PATH", path.c_str(), 1);
  }
  ~PathGuard() {
    if (had)
      ::setenv("PATH", saved.c_str(), 1);
    else
      ::unsetenv("PATH");
  }
};

// BENCH RUNS

struct BenchRun {
  std::string compile_output;
  long vectors = -1;
  long mismatches = -1;
  std::vector<std::string> mismatch_lines;
};

// Compiles and runs the bench on the given design text in the scratch folder. Every line that vvp prints must be a
// mismatch line or, last and once, the summary line.
BenchRun run_bench(const ScratchFolder& folder, const std::string& design, const std::string& bench) {
  require_tool("iverilog");
  require_tool("vvp");
  folder.write("mac4.v", design);
  folder.write("mac4_bench.v", bench);
  const std::string in_folder = "cd " + shell_quoted(folder.root.string()) + " && ";

  BenchRun result;
  const CommandRun compile =
      run_command(in_folder + "iverilog -g2005 -Wall -s mac4_bench -o mac4_bench.vvp mac4.v mac4_bench.v");
  if (compile.status != 0)
    throw std::runtime_error("iverilog exited with " + std::to_string(compile.status) + ":\n" + compile.output);
  result.compile_output = compile.output;

  const CommandRun simulation = run_command(in_folder + "vvp -n mac4_bench.vvp");
  if (simulation.status != 0)
    throw std::runtime_error("vvp exited with " + std::to_string(simulation.status) + ":\n" + simulation.output);

  static const std::regex summary(R"(mac4: (\d+) vectors, (\d+) mismatches)");
  std::istringstream lines(simulation.output);
  std::string line;
  bool summarised = false;
  while (std::getline(lines, line)) {
    std::smatch match;
    if (summarised) throw std::runtime_error("vvp printed a line after the summary: " + line);
    if (line.rfind("mismatch: ", 0) == 0) {
      result.mismatch_lines.push_back(line);
    } else if (std::regex_match(line, match, summary)) {
      result.vectors = std::stol(match[1]);
      result.mismatches = std::stol(match[2]);
      summarised = true;
    } else {
      throw std::runtime_error("vvp printed an unparsed line: " + line);
    }
  }
  if (!summarised) throw std::runtime_error("the bench printed no summary line:\n" + simulation.output);
  return result;
}

std::string design_text() { return read_text(project_path("tests/cases/mac4.v")); }
std::string bench_text() { return read_text(project_path("tests/cases/mac4_bench.v")); }

}  // namespace

// PROOF

TEST_CASE("mac4: every combination of a, b and c gives a * b + c", "[mac4]") {
  ScratchFolder folder("mac4");
  const BenchRun run = run_bench(folder, design_text(), bench_text());

  CHECK(run.compile_output.empty());
  CHECK(run.vectors == kAllVectors);
  CHECK(run.mismatches == 0);
  CHECK(run.mismatch_lines.empty());
}

TEST_CASE("mac4: a swapped Wallace-tree carry gives mismatches, and the bench shows the first eight", "[mac4]") {
  ScratchFolder folder("mac4_swapped");
  const std::string design = replaced(design_text(), ".carry_in(carry2_5)", ".carry_in(carry2_4)");
  const BenchRun run = run_bench(folder, design, bench_text());

  CHECK(run.vectors == kAllVectors);
  CHECK(run.mismatches > kShownMismatches);
  CHECK(static_cast<long>(run.mismatch_lines.size()) == std::min(run.mismatches, kShownMismatches));
}

TEST_CASE("mac4: a bench cut one vector short reports 65,535 vectors", "[mac4]") {
  ScratchFolder folder("mac4_short");
  const std::string bench = replaced(bench_text(), "vector < 65536", "vector < 65535");
  const BenchRun run = run_bench(folder, design_text(), bench);

  CHECK(run.vectors == kAllVectors - 1);
  CHECK(run.mismatches == 0);
}

// FAILED RUNS

TEST_CASE("mac4: a garbled design fails the run with iverilog's message", "[mac4]") {
  ScratchFolder folder("mac4_garbled");
  const std::string design = design_text();
  const std::string message = error_of([&] { run_bench(folder, design.substr(0, design.size() / 2), bench_text()); });

  CHECK_THAT(message, ContainsSubstring("iverilog exited with"));
}

TEST_CASE("mac4: a bench without its summary line fails the run", "[mac4]") {
  ScratchFolder folder("mac4_unsummarised");
  const std::string bench =
      replaced(bench_text(), R"($display("mac4: %0d vectors, %0d mismatches", vectors, mismatches);)", "");
  const std::string message = error_of([&] { run_bench(folder, design_text(), bench); });

  CHECK_THAT(message, ContainsSubstring("the bench printed no summary line"));
}

TEST_CASE("mac4: a missing iverilog or vvp fails the run", "[mac4]") {
  ScratchFolder folder("mac4_tools");
  const std::string design = design_text();
  const std::string bench = bench_text();

  SECTION("no iverilog") {
    PathGuard path(folder.root.string());
    CHECK_THAT(error_of([&] { run_bench(folder, design, bench); }), ContainsSubstring("iverilog is not on PATH"));
  }

  SECTION("iverilog without vvp") {
    require_tool("iverilog");
    const std::string iverilog = run_command("command -v iverilog").output;
    std::filesystem::create_directories(folder.root / "bin");
    std::filesystem::create_symlink(iverilog.substr(0, iverilog.find('\n')), folder.root / "bin/iverilog");
    PathGuard path((folder.root / "bin").string());
    CHECK_THAT(error_of([&] { run_bench(folder, design, bench); }), ContainsSubstring("vvp is not on PATH"));
  }
}

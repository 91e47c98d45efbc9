#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>

#include <cstdio>
#include <filesystem>
#include <nlohmann/json.hpp>
#include <string>

#include "corner_copy.h"
#include "kit.h"
#include "scratch.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

struct Result {
  int status = -1;
  std::string output;
};

Result refused_states(const std::string& pending, const std::string& corner) {
  std::string command = project_path("tests/refused_states") + " " + shell_quoted(pending) + " " + shell_quoted(corner) +
                        " 2>&1";
  Result result;
  FILE* pipe = popen(command.c_str(), "r");
  REQUIRE(pipe);
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) result.output.append(buffer, count);
  int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

std::string case_path(const std::string& name) { return project_path("tests/cases/refused_states/" + name); }

}  // namespace

TEST_CASE("a refused hidden state must stand on the pending list by corner, cell and state", "[hidden]") {
  Result listed = refused_states(case_path("pending_with_rows"), case_path("refused"));
  INFO(listed.output);
  CHECK(listed.status == 0);

  Result one = refused_states(case_path("pending_one_row"), case_path("refused"));
  CHECK(one.status == 1);
  CHECK_THAT(one.output, ContainsSubstring("specification:hidden_state:R_ss/AOI21x1_ASAP7_75t_R/B(A1*A2)") &&
                             ContainsSubstring("excursion 55.0 % of VDD"));
  CHECK(one.output.find("NAND2x1") == std::string::npos);

  Result garbled = refused_states(case_path("pending_with_rows"), case_path("garbled"));
  CHECK(garbled.status == 1);
  CHECK_THAT(garbled.output, ContainsSubstring("cannot read"));
  Result missing = refused_states(case_path("none"), case_path("refused"));
  CHECK(missing.status == 1);
  CHECK_THAT(missing.output, ContainsSubstring("cannot read the pending list"));
}

TEST_CASE("NAND2x1 B with A low in R SS keeps its hidden-power group and names its bump in both files", "[hidden]") {
  ScratchFolder scratch("hidden_r_ss");
  std::string cells = scratch.write("cells.txt", "NAND2x1\n");
  fs::path corner = scratch.root / "R_ss";
  RefinRun run = run_refin({}, {"corner", "--flavour", "R", "--process", "ss", "--cells", cells, "-o", corner.string(),
                                "--refine-rounds", "0", "--jobs", "2"});
  INFO(run.output);
  REQUIRE(run.status == 0);

  // the pin's hidden-power groups with the state's when, one a rail
  std::string library = file_text(corner / "refin_asap7_R_ss.lib");
  size_t pin = library.find("pin (B) {");
  REQUIRE(pin != std::string::npos);
  std::string pin_text = library.substr(pin, library.find("\n    }\n", pin) - pin);
  size_t count = 0;
  for (size_t at = pin_text.find("when : \"(!A)\""); at != std::string::npos; at = pin_text.find("when : \"(!A)\"", at + 1))
    ++count;
  CHECK(count == 2);

  nlohmann::json manifest = nlohmann::json::parse(file_text(corner / "corner.json"));
  std::string notes = manifest.at("cells").at("NAND2x1_ASAP7_75t_R").at("notes").dump();
  CHECK_THAT(notes, ContainsSubstring("hidden state B (!A) kept: its toggle bumps the output by"));
  CHECK_FALSE(manifest["cells"]["NAND2x1_ASAP7_75t_R"].contains("refused_hidden"));
  CHECK_THAT(file_text(corner / "report.md"), ContainsSubstring("hidden state B (!A) kept"));
}

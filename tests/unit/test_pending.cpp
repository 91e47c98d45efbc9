#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>

#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>

#include "kit.h"
#include "scratch.h"

using Catch::Matchers::ContainsSubstring;

namespace {

struct Result {
  int status = -1;
  std::string output;
};

Result pending_gates(const std::string& list) {
  std::string command = project_path("tests/pending_gates") + " " + shell_quoted(list) + " 2>&1";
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

std::string real_list() {
  std::ifstream in(project_path("signoff/pending"));
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

}  // namespace

TEST_CASE("the real pending list holds no accuracy gate", "[pending]") {
  Result result = pending_gates(project_path("signoff/pending"));
  INFO(result.output);
  CHECK(result.status == 0);
}

TEST_CASE("an accuracy gate planted on a copy of the pending list fails the check", "[pending]") {
  ScratchFolder scratch("pending_gates");
  for (const char* row : {"refin:reference              the kit median misses",
                          "refin_R:arcs:INVx8_ASAP7_75t_R  a delay off the grid misses",
                          "specification:weigh:timed_paths  whole timed paths miss 10 percent",
                          "specification:check:off_grid  unseen points miss their bound",
                          "specification:power:power_median  internal power misses the kit"}) {
    std::string list = scratch.write("planted", real_list() + row + "\n");
    Result result = pending_gates(list);
    INFO(row << "\n" << result.output);
    CHECK(result.status != 0);
    CHECK_THAT(result.output, ContainsSubstring("accuracy gates stand on the pending list"));
  }
  std::string cell_left_out = scratch.write(
      "cell", real_list() + "refin:liberty:MAJx2_ASAP7_75t_L/L_tt/present  left out, delay off the grid 6.1 %\n");
  CHECK(pending_gates(cell_left_out).status == 0);
}

TEST_CASE("a garbled or missing pending list fails the gate check", "[pending]") {
  ScratchFolder scratch("pending_garbled");
  CHECK_THAT(pending_gates(scratch.write("garbled", real_list() + "specification:speed:transient\n")).output,
             ContainsSubstring("a row without a reason"));
  Result missing = pending_gates((scratch.root / "none").string());
  CHECK(missing.status != 0);
  CHECK_THAT(missing.output, ContainsSubstring("no pending list"));
}

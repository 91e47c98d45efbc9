#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <string>
#include <vector>

#include "corner/cell_list.h"
#include "kit.h"
#include "scratch.h"

using Catch::Matchers::ContainsSubstring;
using refin::corner::read_cell_list;

namespace {

std::string list_error(const std::string& path) {
  return error_of([&] { read_cell_list(path); });
}

}  // namespace

// READING
TEST_CASE("a cell list is read one name a line, past comments, blank lines and CRLF ends", "[cell_list]") {
  ScratchFolder scratch("cell_list_read");
  std::string path = scratch.write("cells.txt", "# the first cells\nINVx8\n\n  BUFx2   # a buffer\r\nNAND2x1");
  CHECK(read_cell_list(path) == std::vector<std::string>{"INVx8", "BUFx2", "NAND2x1"});
  CHECK(read_cell_list(project_path("tests/cases/cells.txt")).size() == 8);
}

TEST_CASE("a cell list with two names a line, or none, or no file is refused", "[cell_list]") {
  ScratchFolder scratch("cell_list_kept");
  CHECK(list_error(scratch.write("two.txt", "INVx8\nINVx8 BUFx2\n")) ==
        (scratch.root / "two.txt").string() + ":2: one cell name a line");
  CHECK(list_error(scratch.write("tab.txt", "INVx8\tBUFx2\n")) ==
        (scratch.root / "tab.txt").string() + ":1: one cell name a line");
  CHECK(list_error(scratch.write("empty.txt", "# nothing\n\n")) ==
        "cell list " + (scratch.root / "empty.txt").string() + " names no cell");
  CHECK(list_error(scratch.write("zero.txt", "")) ==
        "cell list " + (scratch.root / "zero.txt").string() + " names no cell");
  std::string missing = (scratch.root / "missing.txt").string();
  CHECK_THAT(list_error(missing), ContainsSubstring("cannot read cell list " + missing));
}

// DUPLICATES
TEST_CASE("a cell listed twice is refused with both lines", "[cell_list]") {
  ScratchFolder scratch("cell_list_twice");
  std::string path = scratch.write("cells.txt", "INVx8\nBUFx2\nINVx8\n");
  CHECK(list_error(path) == path + ":3: INVx8 is listed twice (first at line 1)");

  // lines are counted as the file holds them, comments and blank lines included
  std::string spaced = scratch.write("spaced.txt", "# cells\nINVx8\n\nBUFx2\n  BUFx2  # again\nINVx8\n");
  CHECK(list_error(spaced) == spaced + ":5: BUFx2 is listed twice (first at line 4)");
}

// BYTES
TEST_CASE("a UTF-8 byte-order mark is refused as one, not as an unknown cell", "[cell_list]") {
  ScratchFolder scratch("cell_list_bom");
  std::string path = scratch.write("cells.txt", "\xEF\xBB\xBFINVx8\nBUFx2\n");
  std::string message = list_error(path);
  CHECK_THAT(message, ContainsSubstring(path + ":1:"));
  CHECK_THAT(message, ContainsSubstring("byte-order mark"));

  // the mark alone on the first line is refused too, not read as a cell
  std::string alone = scratch.write("alone.txt", "\xEF\xBB\xBF\nINVx8\n");
  CHECK_THAT(list_error(alone), ContainsSubstring(alone + ":1:") && ContainsSubstring("byte-order mark"));
}

TEST_CASE("a byte outside printable ASCII in a cell name is refused with its line and hex", "[cell_list]") {
  ScratchFolder scratch("cell_list_bytes");
  struct Case {
    std::string text;
    std::string line;
    std::string hex;
  };
  const std::vector<Case> cases{
      {"INVx8\nNAND2x\xC3\xA7" "1\n", ":2:", "0xC3"},     // a UTF-8 letter
      {"INVx8\xC2\xA0\nBUFx2\n", ":1:", "0xC2"},          // a no-break space after the name
      {"INVx8\nBUFx2\nAOI21\x01x1\n", ":3:", "0x01"},     // a control byte
      {"INVx8\nBUF\x7Fx2\n", ":2:", "0x7F"},              // DEL
      {std::string("INV\0x8\n", 7), ":1:", "0x00"},       // NUL
      {"INVx8\n\xEF\xBB\xBF" "BUFx2\n", ":2:", "0xEF"},   // a mark that does not start the file
  };
  int index = 0;
  for (const Case& item : cases) {
    std::string path = scratch.write("cells" + std::to_string(index++) + ".txt", item.text);
    INFO(path);
    std::string message = list_error(path);
    CHECK_THAT(message, ContainsSubstring(path + item.line));
    CHECK_THAT(message, ContainsSubstring(item.hex));
    CHECK_THAT(message, ContainsSubstring("printable ASCII"));
  }
}

// FOLDER
TEST_CASE("a folder given as the cell list is refused as a folder", "[cell_list]") {
  ScratchFolder scratch("cell_list_folder");
  std::string folder = (scratch.root / "cells").string();
  std::filesystem::create_directories(folder);
  std::string message = list_error(folder);
  CHECK_THAT(message, ContainsSubstring(folder));
  CHECK_THAT(message, ContainsSubstring("is a folder, not a file"));
}

// COMMAND
TEST_CASE("corner refuses a duplicated cell list with the line, before any cell is simulated", "[cell_list]") {
  ScratchFolder scratch("cell_list_corner");
  std::string cells = scratch.write("cells.txt", "INVx8\nBUFx2\nINVx8\n");
  std::string out = (scratch.root / "out").string();
  RefinRun run = run_refin({"PDK_ROOT=" + kit_variable("PDK_ROOT"), "FLOW_HOME=" + kit_variable("FLOW_HOME")},
                           {"corner", "--cells", cells, "-o", out, "--refine-rounds", "0"});
  INFO(run.output);
  CHECK(run.exited);
  CHECK(run.status != 0);
  CHECK_THAT(run.output, ContainsSubstring("cells.txt:3: INVx8 is listed twice (first at line 1)"));
  CHECK_FALSE(std::filesystem::exists(out));
}

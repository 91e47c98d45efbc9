#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <nlohmann/json.hpp>
#include <string>

#include "run/output_folder.h"
#include "scratch.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using refin::run::file_digest;
using refin::run::read_corner;

namespace {

std::string sha256sum(const std::string& file) {
  FILE* pipe = popen(("sha256sum " + shell_quoted(file)).c_str(), "r");
  REQUIRE(pipe);
  char digest[65] = {};
  size_t count = fread(digest, 1, 64, pipe);
  REQUIRE(pclose(pipe) == 0);
  REQUIRE(count == 64);
  return digest;
}

// A corner folder of one small library, with the digest that refin corner records.
fs::path small_corner(const ScratchFolder& scratch, const std::string& name = "L_tt") {
  std::string library = scratch.write(name + "/refin_asap7_L_tt.lib", "library (refin_asap7_L_tt) {\n}\n");
  nlohmann::json manifest = {{"written_by", "refin corner"}, {"library", "refin_asap7_L_tt"}};
  refin::run::record_library(manifest, library, true);
  scratch.write(name + "/corner.json", manifest.dump(2));
  return scratch.root / name;
}

}  // namespace

// DIGEST
TEST_CASE("the library digest is SHA-256 of the file's bytes", "[corner_files]") {
  ScratchFolder scratch("digest");
  CHECK(file_digest(scratch.write("empty", "")) == "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  CHECK(file_digest(scratch.write("abc", "abc")) == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  CHECK(file_digest(scratch.write("two_blocks", "abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq")) ==
        "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");

  // each side of the padding's block boundary and of the reader's 64 KiB buffer
  for (size_t size : {55u, 56u, 63u, 64u, 65u, 65535u, 65536u, 65537u}) {
    INFO("size " << size);
    std::string bytes;
    for (size_t k = 0; k < size; ++k) bytes += static_cast<char>((k * 131 + 7) % 256);
    std::string file = scratch.write("size" + std::to_string(size), bytes);
    CHECK(file_digest(file) == sha256sum(file));
  }
  CHECK_THAT(error_of([&] { file_digest(scratch.root / "absent"); }), ContainsSubstring("absent"));
}

// READING A CORNER
TEST_CASE("a corner whose library matches its digest is read", "[corner_files]") {
  ScratchFolder scratch("corner_read");
  fs::path corner = small_corner(scratch);
  refin::run::CornerFiles files = read_corner(corner);
  CHECK(files.library == corner / "refin_asap7_L_tt.lib");
  CHECK(files.library_left);
  CHECK(files.manifest["library_sha256"] == sha256sum(files.library.string()));
}

TEST_CASE("a corner.json that is truncated, binary or empty is said to be unreadable, with where", "[corner_files]") {
  ScratchFolder scratch("corner_unreadable");
  fs::path corner = small_corner(scratch);
  std::ifstream in(corner / "corner.json");
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());

  scratch.write("L_tt/corner.json", text.substr(0, text.size() / 2));
  std::string truncated = error_of([&] { read_corner(corner); });
  CHECK_THAT(truncated, ContainsSubstring((corner / "corner.json").string() + " cannot be read as JSON: parse error at line"));
  CHECK_THAT(truncated, !ContainsSubstring("was not written by refin corner"));

  scratch.write("L_tt/corner.json", std::string("\x7f" "ELF\x02\x01\x01\x00\xff\xfe", 10));
  std::string binary = error_of([&] { read_corner(corner); });
  CHECK_THAT(binary, ContainsSubstring("cannot be read as JSON: parse error at line 1, column 1"));
  CHECK(binary.find('\x7f') == std::string::npos);
  CHECK(binary.find('\xff') == std::string::npos);

  scratch.write("L_tt/corner.json", "");
  CHECK_THAT(error_of([&] { read_corner(corner); }), ContainsSubstring("cannot be read as JSON"));
  fs::remove(corner / "corner.json");
  CHECK_THAT(error_of([&] { read_corner(corner); }), ContainsSubstring("no corner.json in " + corner.string()));
}

TEST_CASE("a corner.json of another writer, or of none, is refused", "[corner_files]") {
  ScratchFolder scratch("corner_writer");
  fs::path corner = small_corner(scratch);
  scratch.write("L_tt/corner.json", R"({"written_by": "refin weigh", "library": "refin_asap7_L_tt"})");
  CHECK_THAT(error_of([&] { read_corner(corner); }),
             ContainsSubstring("was not written by refin corner") && ContainsSubstring("\"refin weigh\""));
  scratch.write("L_tt/corner.json", R"(["refin corner"])");
  CHECK_THAT(error_of([&] { read_corner(corner); }), ContainsSubstring("names no writer"));
  scratch.write("L_tt/corner.json", R"({"written_by": "refin corner", "library": "../elsewhere"})");
  CHECK_THAT(error_of([&] { read_corner(corner); }), ContainsSubstring("names no library file"));
}

TEST_CASE("a library that differs from its digest by one byte, is gone or has no digest is refused", "[corner_files]") {
  ScratchFolder scratch("corner_digest");
  fs::path corner = small_corner(scratch);
  fs::path library = corner / "refin_asap7_L_tt.lib";
  std::string edited = library.string() + " does not match the digest that " + (corner / "corner.json").string() +
                       " records: it was edited after refin wrote it, or left so by a run that did not finish";

  // one byte more, and one byte less
  scratch.write("L_tt/refin_asap7_L_tt.lib", "library (refin_asap7_L_tt) {\n}\n\n");
  CHECK(error_of([&] { read_corner(corner); }) == edited);
  scratch.write("L_tt/refin_asap7_L_tt.lib", "library (refin_asap7_L_tt) {\n}");
  CHECK(error_of([&] { read_corner(corner); }) == edited);

  fs::remove(library);
  CHECK_THAT(error_of([&] { read_corner(corner); }), ContainsSubstring(library.string() + " is missing"));

  fs::path old = small_corner(scratch, "old");
  nlohmann::json manifest = read_corner(old).manifest;
  manifest.erase("library_sha256");
  scratch.write("old/corner.json", manifest.dump(2));
  CHECK_THAT(error_of([&] { read_corner(old); }), ContainsSubstring("records no digest of its library"));
}

TEST_CASE("a corner that records no library left refuses a library put there", "[corner_files]") {
  ScratchFolder scratch("corner_none_left");
  fs::path corner = small_corner(scratch);
  nlohmann::json manifest = read_corner(corner).manifest;
  refin::run::record_library(manifest, corner / "refin_asap7_L_tt.lib", false);
  scratch.write("L_tt/corner.json", manifest.dump(2));
  CHECK_THAT(error_of([&] { read_corner(corner); }), ContainsSubstring("records that no library is left"));
  fs::remove(corner / "refin_asap7_L_tt.lib");
  refin::run::CornerFiles files = read_corner(corner);
  CHECK_FALSE(files.library_left);
}

// RUN FOLDERS
TEST_CASE("a run folder is refused for a user's file in it or in its failed copy, and accepted with refin's own",
          "[corner_files]") {
  ScratchFolder scratch("run_folders");
  fs::path corner = small_corner(scratch);
  scratch.write("L_tt/check/report.md", "# Check\n");
  scratch.write("L_tt/check/run/worker0/deck.sp", "* deck\n");
  scratch.write("L_tt/weigh/map/mac4.mapped.v", "module mac4; endmodule\n");
  CHECK_NOTHROW(refin::run::require_run_folder_replaceable(corner / "check"));
  CHECK_NOTHROW(refin::run::require_run_folder_replaceable(corner / "weigh"));
  CHECK_NOTHROW(refin::run::require_run_folder_replaceable(corner / "map"));

  scratch.write("L_tt/weigh/mine/d.csv", "1,2\n");
  CHECK_THAT(error_of([&] { refin::run::require_run_folder_replaceable(corner / "weigh"); }),
             ContainsSubstring("weigh/mine/d.csv") && ContainsSubstring("nothing was done"));
  fs::create_directories(corner / "map/empty");
  CHECK_THAT(error_of([&] { refin::run::require_run_folder_replaceable(corner / "map"); }),
             ContainsSubstring("(map/empty)"));
  scratch.write("L_tt/check.failed/notes.txt", "user notes\n");
  CHECK_THAT(error_of([&] { refin::run::require_run_folder_replaceable(corner / "check"); }),
             ContainsSubstring("check.failed/notes.txt"));
}

// REPORT FILES
TEST_CASE("a report output that is an input, a link or a file of another kind is refused", "[corner_files]") {
  ScratchFolder scratch("report_output");
  std::string input = scratch.write("in.lib", "library (x) {\n}\n");
  std::string own = scratch.write("own.md", "<!-- written by refin kit-power -->\n## Power\n");
  std::string other = scratch.write("other.md", "<!-- written by refin kit-power --> \n## Power\n");
  fs::create_hard_link(input, scratch.root / "hard.lib");
  fs::create_symlink(own, scratch.root / "link.md");
  const std::string first = "<!-- written by refin kit-power -->";
  auto refusal = [&](const std::string& output) {
    return error_of([&] { refin::run::require_report_output(output, first, {input}); });
  };

  CHECK_NOTHROW(refin::run::require_report_output((scratch.root / "new.md").string(), first, {input}));
  CHECK_NOTHROW(refin::run::require_report_output(own, first, {input}));
  CHECK_THAT(refusal(input), ContainsSubstring("an input of this run"));
  CHECK_THAT(refusal((scratch.root / "hard.lib").string()), ContainsSubstring("an input of this run"));
  CHECK_THAT(refusal((scratch.root / "link.md").string()), ContainsSubstring("is a symbolic link"));
  // a blank past the first line is another line
  CHECK_THAT(refusal(other), ContainsSubstring("is not a report of this kind that refin wrote"));
  CHECK_THAT(refusal(scratch.root.string()), ContainsSubstring("is not a file"));
}

TEST_CASE("a report is written whole with its first line, and a file in the way of its temporary stops it",
          "[corner_files]") {
  ScratchFolder scratch("report_write");
  fs::path output = scratch.root / "power.md";
  refin::run::write_report(output.string(), "<!-- first -->", "## Power\n");
  std::ifstream in(output);
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  CHECK(text == "<!-- first -->\n\n## Power\n");

  fs::path temporary = scratch.root / ("power.md.partial." + std::to_string(::getpid()));
  fs::create_directories(temporary / "user");
  CHECK_THAT(error_of([&] { refin::run::write_report(output.string(), "<!-- first -->", "## Other\n"); }),
             ContainsSubstring("is in the way"));
  CHECK(fs::is_directory(temporary / "user"));
  std::ifstream again(output);
  std::string kept((std::istreambuf_iterator<char>(again)), std::istreambuf_iterator<char>());
  CHECK(kept == text);
}

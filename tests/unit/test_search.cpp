#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <memory>
#include <nlohmann/json.hpp>
#include <set>
#include <stdexcept>
#include <string>

#include "corner/parameters.h"
#include "run/output_folder.h"
#include "scratch.h"
#include "search/search.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace refin::search;

// DENORMALISATION AND ROUNDING
TEST_CASE("the searched ranges are those that refin corner enforces", "[search]") {
  for (const SearchedParameter& parameter : searched_parameters()) {
    std::string name = parameter.name;
    CHECK_NOTHROW(refin::corner::parse_corner("L", "tt", name + "=" + std::to_string(parameter.low)));
    CHECK_NOTHROW(refin::corner::parse_corner("L", "tt", name + "=" + std::to_string(parameter.high)));
    double step = 1.0;
    for (int k = 0; k < parameter.decimals; ++k) step /= 10;
    CHECK_THROWS(refin::corner::parse_corner("L", "tt", name + "=" + std::to_string(parameter.low - step)));
    CHECK_THROWS(refin::corner::parse_corner("L", "tt", name + "=" + std::to_string(parameter.high + step)));
  }
  REQUIRE(searched_parameters().size() == 5);
}

TEST_CASE("a point is denormalised to the paper's ranges and rounded into a corner name", "[search]") {
  Candidate low = candidate_of({0, 0, 0, 0, 0}, "L", "tt");
  CHECK(low.set == "phig_n=4.302,phig_p=4.8631,hfin_nm=28,tfin_nm=5.8,lg_nm=17");
  CHECK(low.corner == "L_tt_phign4p302_phigp4p8631_hfin28_tfin5p8_lg17");
  CHECK(low.physical.at("lct_nm") == 54 - 17 - 10);

  Candidate high = candidate_of({1, 1, 1, 1, 1}, "L", "tt");
  CHECK(high.set == "phig_n=4.312,phig_p=4.8731,hfin_nm=36,tfin_nm=7.2,lg_nm=23");
  CHECK(high.point == Point{1, 1, 1, 1, 1});

  // 0.53 of each range, rounded to 0.1 mV, 0.1 nm, 0.01 nm and 0.01 nm
  Candidate middle = candidate_of({0.53, 0.53, 0.53, 0.53, 0.53}, "L", "tt");
  CHECK(middle.set == "phig_n=4.3073,phig_p=4.8684,hfin_nm=32.2,tfin_nm=6.54,lg_nm=20.18");
  CHECK(middle.corner == "L_tt_phign4p3073_phigp4p8684_hfin32p2_tfin6p54_lg20p18");
  CHECK(middle.physical.at("lct_nm") == refin::corner::parse_corner("L", "tt", middle.set).values.at("lct_nm"));

  // lg at 20 nm is the netlist's own, so the name leaves it out
  Candidate netlist_lg = candidate_of({0.5, 0.5, 0.5, 0.5, 0.5}, "L", "tt");
  CHECK(netlist_lg.corner == "L_tt_phign4p307_phigp4p8681_hfin32_tfin6p5");
}

TEST_CASE("rounding is idempotent and two points within one step are one corner", "[search]") {
  Candidate first = candidate_of({0.2, 0.4, 0.6, 0.8, 0.31}, "L", "tt");
  CHECK(candidate_of(first.point, "L", "tt").point == first.point);
  CHECK(candidate_of(first.point, "L", "tt").corner == first.corner);
  Candidate near = candidate_of({0.2 + 1e-6, 0.4, 0.6, 0.8, 0.31}, "L", "tt");
  CHECK(near.corner == first.corner);
  Candidate apart = candidate_of({0.21, 0.4, 0.6, 0.8, 0.31}, "L", "tt");
  CHECK(apart.corner != first.corner);
}

TEST_CASE("a point off the box or of the wrong size is refused", "[search]") {
  CHECK_THROWS(candidate_of({-0.001, 0, 0, 0, 0}, "L", "tt"));
  CHECK_THROWS(candidate_of({0, 0, 0, 0, 1.001}, "L", "tt"));
  CHECK_THROWS(candidate_of({0, 0, 0, 0}, "L", "tt"));
  CHECK_THROWS(candidate_of({0, 0, 0, 0, 0, 0}, "L", "tt"));
}

TEST_CASE("the hypercube's corners are distinct evaluations", "[search]") {
  std::mt19937_64 random = phase_stream(1, 1);
  std::set<std::string> names;
  std::set<std::string> devices;
  for (const Point& point : latin_hypercube(40, 5, random)) {
    Candidate candidate = candidate_of(point, "L", "tt");
    names.insert(candidate.corner);
    devices.insert(candidate.set);
  }
  CHECK(names.size() == 40);
  CHECK(devices.size() == 40);
}

// FAILURE RULE
TEST_CASE("a phase stops when more than a quarter of it fails and at least two do", "[search]") {
  CHECK_FALSE(too_many_failures(0, 2));
  CHECK_FALSE(too_many_failures(1, 2));  // one of two goes on
  CHECK_FALSE(too_many_failures(1, 1));
  CHECK(too_many_failures(2, 7));        // past a quarter
  CHECK_FALSE(too_many_failures(2, 8));  // a quarter exactly goes on
  CHECK(too_many_failures(3, 11));
  CHECK_FALSE(too_many_failures(3, 12));
  CHECK(too_many_failures(2, 2));
}

TEST_CASE("a best corner whose paths miss fails the search, and a replay that could not run is status 3", "[search]") {
  CHECK(best_corner_status(0) == 0);
  CHECK(best_corner_status(1) == 1);
  CHECK(best_corner_status(2) == 3);
  CHECK(best_corner_status(3) == 3);
  CHECK(best_corner_status(-1) == 3);
}

// SAMPLES
namespace {

Sample passed(int phase, const Point& point, double y) {
  Sample sample;
  sample.phase = phase;
  sample.candidate = candidate_of(point, "L", "tt");
  sample.y = y;
  sample.delay = y - 0.01;
  sample.power = y + 0.01;
  sample.status = "passed";
  sample.seconds = 12.5;
  return sample;
}

std::string read_text(const fs::path& file) {
  std::ifstream in(file);
  return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

void write_file(const fs::path& file, const std::string& text) { std::ofstream(file) << text; }

}  // namespace

TEST_CASE("samples.csv reads back exactly what was written", "[search]") {
  ScratchFolder scratch("search_samples");
  fs::path file = scratch.root / "samples.csv";
  std::vector<Sample> samples = {passed(1, {0.1, 0.2, 0.3, 0.4, 0.5}, 0.9712345678901234),
                                 passed(2, {0.9, 0.8, 0.7, 0.6, 0.5}, 1.0000000000000002)};
  samples[1].predicted = 0.987654321;
  Sample failed;
  failed.phase = 2;
  failed.candidate = candidate_of({0.5, 0.5, 0.5, 0.5, 0.1}, "L", "tt");
  failed.status = "failed";
  failed.reason = "XOR2x2 left out: Newton did not converge, \"step 3\"";
  samples.push_back(failed);
  write_samples(file, samples);

  std::vector<Sample> read = read_samples(file, "L", "tt");
  REQUIRE(read.size() == 3);
  CHECK(*read[0].y == 0.9712345678901234);
  CHECK(*read[1].y == 1.0000000000000002);
  CHECK(*read[1].predicted == 0.987654321);
  CHECK_FALSE(read[0].predicted);
  CHECK(read[1].candidate.point == samples[1].candidate.point);
  CHECK(read[2].reason == failed.reason);
  CHECK_FALSE(read[2].y);
  CHECK(read[2].phase == 2);

  // written again, the file is the same
  fs::path again = scratch.root / "again.csv";
  write_samples(again, read);
  CHECK(read_text(again) == read_text(file));
}

TEST_CASE("a garbled samples.csv is refused with its line", "[search]") {
  ScratchFolder scratch("search_garbled");
  fs::path file = scratch.root / "samples.csv";
  write_samples(file, {passed(1, {0.1, 0.2, 0.3, 0.4, 0.5}, 0.97), passed(1, {0.6, 0.2, 0.3, 0.4, 0.5}, 0.98)});
  std::string good = read_text(file);
  size_t second = good.find('\n') + 1;
  size_t third = good.find('\n', second) + 1;
  std::string header = good.substr(0, second);
  std::string row = good.substr(second, third - second);

  auto refused = [&](const std::string& text, const std::string& words) {
    write_file(file, text);
    CHECK_THROWS_WITH(read_samples(file, "L", "tt"), ContainsSubstring(words));
  };
  refused("", "header");
  refused("phase,corner\n" + row, "header");
  refused(header + row.substr(0, row.size() / 2) + "\n", "line 2");
  refused(header + row + "\x01\x02\xff garbage\n", "line 3");
  std::string renamed = row;
  renamed.replace(renamed.find("L_tt_"), 5, "L_ff_");
  refused(header + renamed, "names corner");
  std::string no_y = row;
  no_y.replace(no_y.find(",0.97,"), 6, ",,");
  refused(header + no_y, "lacks y");
  std::string unknown = row;
  unknown.replace(unknown.find("passed"), 6, "fine");
  refused(header + unknown, "status");
  std::string second_phase = row;
  second_phase[0] = 'x';
  refused(header + second_phase, "phase");
  CHECK_THROWS_WITH(read_samples(scratch.root / "missing.csv", "L", "tt"), ContainsSubstring("cannot read"));

  // and the good file still reads
  write_file(file, good);
  CHECK(read_samples(file, "L", "tt").size() == 2);
}

// HISTORY
TEST_CASE("a history of another reference, design, lambda or weights is refused naming the field", "[search]") {
  nlohmann::json ours = {{"reference", {{"library_sha256", "aa"}, {"fixed_sha256", "bb"}}},
                         {"design", {{"sha256", "cc"}, {"path", "/a/mac4.v"}}},
                         {"settings", {{"lambda", "10"}, {"weights", "0.5,0.5"}, {"seed", 1}}}};
  nlohmann::json theirs = ours;
  theirs["design"]["path"] = "/b/mac4.v";
  theirs["settings"]["seed"] = 7;
  CHECK(history_mismatch(ours, theirs).empty());

  auto changed = [&](const std::vector<std::string>& path, const nlohmann::json& value) {
    nlohmann::json copy = theirs;
    nlohmann::json* at = &copy;
    for (const std::string& key : path) at = &(*at)[key];
    *at = value;
    return history_mismatch(ours, copy);
  };
  CHECK(changed({"reference", "library_sha256"}, "ab") == "reference");
  CHECK(changed({"reference", "fixed_sha256"}, "ab") == "reference");
  CHECK(changed({"design", "sha256"}, "cd") == "design");
  CHECK(changed({"settings", "lambda"}, "5") == "lambda");
  CHECK(changed({"settings", "weights"}, "0.4,0.6") == "weights");
  nlohmann::json missing = theirs;
  missing.erase("design");
  CHECK(history_mismatch(ours, missing) == "design");
  CHECK(history_mismatch(ours, nlohmann::json::array()) == "reference");
}

// REFERENCE LOCK
TEST_CASE("readers share a corner's lock and a writer is kept out while one holds it", "[search]") {
  ScratchFolder scratch("search_lock");
  fs::path corner = scratch.root / "L_tt";
  fs::create_directories(corner);
  fs::path file = scratch.root / ".L_tt.lock";
  {
    refin::run::CornerLock first(corner, true);
    refin::run::CornerLock second(corner, true);
    CHECK_THROWS_WITH(refin::run::CornerLock(corner), ContainsSubstring("in use"));
  }
  CHECK_FALSE(fs::exists(file));
  {
    refin::run::CornerLock writer(corner);
    CHECK_THROWS_WITH(refin::run::CornerLock(corner, true), ContainsSubstring("in use"));
  }
  {
    auto reader = std::make_unique<refin::run::CornerLock>(corner, true);
    {
      refin::run::CornerLock other(corner, true);
    }
    CHECK(fs::exists(file));  // the first reader still holds it
    CHECK_THROWS(refin::run::CornerLock(corner));
    reader.reset();
  }
  CHECK_FALSE(fs::exists(file));
  CHECK_NOTHROW(refin::run::CornerLock(corner));
}

#include "run/output_folder.h"

#include "run/markdown.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/file.h>
#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <array>
#include <cctype>
#include <cerrno>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace fs = std::filesystem;

namespace refin::run {

namespace {

bool holds(const fs::path& outer, const fs::path& inner) {
  auto mismatch = std::mismatch(outer.begin(), outer.end(), inner.begin(), inner.end());
  return mismatch.first == outer.end();
}

nlohmann::json read_manifest(const fs::path& folder) {
  std::ifstream in(folder / "corner.json");
  if (!in) return nullptr;
  try {
    return nlohmann::json::parse(in);
  } catch (const std::exception&) {
    return nullptr;
  }
}

// DIGEST
// SHA-256 as FIPS 180-4 gives it
class Sha256 {
 public:
  void add(const unsigned char* bytes, size_t count) {
    for (size_t k = 0; k < count; ++k) {
      block_[used_++] = bytes[k];
      if (used_ == 64) {
        compress();
        used_ = 0;
      }
    }
    length_ += count;
  }

  std::string hex() {
    uint64_t bits = length_ * 8;
    unsigned char pad = 0x80;
    add(&pad, 1);
    pad = 0;
    while (used_ != 56) add(&pad, 1);
    for (int shift = 56; shift >= 0; shift -= 8) {
      unsigned char byte = static_cast<unsigned char>(bits >> shift);
      add(&byte, 1);
    }
    std::string text;
    char digits[9];
    for (uint32_t word : state_) {
      std::snprintf(digits, sizeof digits, "%08x", word);
      text += digits;
    }
    return text;
  }

 private:
  static uint32_t rotate(uint32_t x, int n) { return (x >> n) | (x << (32 - n)); }

  void compress() {
    static const uint32_t k[64] = {
        0x428a2f98, 0x71374491, 0xb5c0fbcf, 0xe9b5dba5, 0x3956c25b, 0x59f111f1, 0x923f82a4, 0xab1c5ed5,
        0xd807aa98, 0x12835b01, 0x243185be, 0x550c7dc3, 0x72be5d74, 0x80deb1fe, 0x9bdc06a7, 0xc19bf174,
        0xe49b69c1, 0xefbe4786, 0x0fc19dc6, 0x240ca1cc, 0x2de92c6f, 0x4a7484aa, 0x5cb0a9dc, 0x76f988da,
        0x983e5152, 0xa831c66d, 0xb00327c8, 0xbf597fc7, 0xc6e00bf3, 0xd5a79147, 0x06ca6351, 0x14292967,
        0x27b70a85, 0x2e1b2138, 0x4d2c6dfc, 0x53380d13, 0x650a7354, 0x766a0abb, 0x81c2c92e, 0x92722c85,
        0xa2bfe8a1, 0xa81a664b, 0xc24b8b70, 0xc76c51a3, 0xd192e819, 0xd6990624, 0xf40e3585, 0x106aa070,
        0x19a4c116, 0x1e376c08, 0x2748774c, 0x34b0bcb5, 0x391c0cb3, 0x4ed8aa4a, 0x5b9cca4f, 0x682e6ff3,
        0x748f82ee, 0x78a5636f, 0x84c87814, 0x8cc70208, 0x90befffa, 0xa4506ceb, 0xbef9a3f7, 0xc67178f2};
    uint32_t w[64];
    for (int t = 0; t < 16; ++t)
      w[t] = uint32_t(block_[4 * t]) << 24 | uint32_t(block_[4 * t + 1]) << 16 | uint32_t(block_[4 * t + 2]) << 8 |
             uint32_t(block_[4 * t + 3]);
    for (int t = 16; t < 64; ++t) {
      uint32_t s0 = rotate(w[t - 15], 7) ^ rotate(w[t - 15], 18) ^ (w[t - 15] >> 3);
      uint32_t s1 = rotate(w[t - 2], 17) ^ rotate(w[t - 2], 19) ^ (w[t - 2] >> 10);
      w[t] = w[t - 16] + s0 + w[t - 7] + s1;
    }
    uint32_t a = state_[0], b = state_[1], c = state_[2], d = state_[3], e = state_[4], f = state_[5],
             g = state_[6], h = state_[7];
    for (int t = 0; t < 64; ++t) {
      uint32_t t1 = h + (rotate(e, 6) ^ rotate(e, 11) ^ rotate(e, 25)) + ((e & f) ^ (~e & g)) + k[t] + w[t];
      uint32_t t2 = (rotate(a, 2) ^ rotate(a, 13) ^ rotate(a, 22)) + ((a & b) ^ (a & c) ^ (b & c));
      h = g;
      g = f;
      f = e;
      e = d + t1;
      d = c;
      c = b;
      b = a;
      a = t1 + t2;
    }
    uint32_t sums[8] = {a, b, c, d, e, f, g, h};
    for (int i = 0; i < 8; ++i) state_[i] += sums[i];
  }

  std::array<uint32_t, 8> state_{0x6a09e667, 0xbb67ae85, 0x3c6ef372, 0xa54ff53a,
                                 0x510e527f, 0x9b05688c, 0x1f83d9ab, 0x5be0cd19};
  unsigned char block_[64] = {};
  size_t used_ = 0;
  uint64_t length_ = 0;
};

// Bytes of a file or of a parser's message, fit for a one-line reason
std::string printable(const std::string& text) {
  std::string shown;
  for (unsigned char c : text) {
    if (c >= 0x20 && c < 0x7f) {
      shown += static_cast<char>(c);
    } else {
      char escaped[5];
      std::snprintf(escaped, sizeof escaped, "\\x%02x", c);
      shown += escaped;
    }
  }
  return shown;
}

// CORNER
// A corner without a digest is read as refin's when it is to be replaced, because its writer and files are
// still checked, but every command that reads one refuses it.
CornerFiles read_corner_files(const fs::path& folder, bool digest_required) {
  CornerFiles corner;
  corner.folder = folder;
  fs::path path = folder / "corner.json";
  if (!fs::is_directory(folder)) throw std::runtime_error(folder.string() + " is not a folder, so it is no corner");
  if (!fs::exists(fs::symlink_status(path)))
    throw std::runtime_error("no corner.json in " + folder.string() + ", so it was not written by refin corner");
  if (!fs::is_regular_file(path)) throw std::runtime_error(path.string() + " cannot be read: it is not a file");

  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  if (!in) throw std::runtime_error(path.string() + " cannot be read: " + std::strerror(errno));
  try {
    corner.manifest = nlohmann::json::parse(text.str());
  } catch (const nlohmann::json::exception& error) {
    std::string detail = error.what();
    size_t label = detail.find("] ");
    if (label != std::string::npos) detail = detail.substr(label + 2);
    throw std::runtime_error(path.string() + " cannot be read as JSON: " + printable(detail));
  }

  const nlohmann::json& manifest = corner.manifest;
  if (!manifest.is_object() || !manifest.contains("written_by"))
    throw std::runtime_error(folder.string() + " was not written by refin corner: " + path.string() +
                             " names no writer");
  if (manifest["written_by"] != kCornerWriter)
    throw std::runtime_error(folder.string() + " was not written by refin corner: " + path.string() + " names " +
                             printable(manifest["written_by"].dump()) + " as its writer");
  const nlohmann::json& name = manifest.contains("library") ? manifest["library"] : nlohmann::json();
  if (!name.is_string() || name.get<std::string>().empty() || name.get<std::string>().find('/') != std::string::npos)
    throw std::runtime_error(path.string() + " names no library file");
  corner.library = folder / (name.get<std::string>() + ".lib");
  const nlohmann::json written = manifest.value("library_written", nlohmann::json(true));
  corner.library_left = written != false;

  if (!manifest.contains("library_sha256")) {
    if (!digest_required) return corner;
    throw std::runtime_error(path.string() + " records no digest of its library, because an earlier refin wrote it; "
                             "a library edited since cannot be told from refin's own, so build the corner again");
  }
  const nlohmann::json& digest = manifest["library_sha256"];
  if (!corner.library_left) {
    if (fs::exists(fs::symlink_status(corner.library)))
      throw std::runtime_error(corner.library.string() + " is there, though " + path.string() +
                               " records that no library is left: it was put there after refin wrote the corner, "
                               "or left by a run that did not finish");
    return corner;
  }
  if (!fs::is_regular_file(corner.library))
    throw std::runtime_error(corner.library.string() + " is missing, though " + path.string() +
                             " records it: it was removed after refin wrote it, or by a run that did not finish");
  if (!digest.is_string() || file_digest(corner.library) != digest.get<std::string>())
    throw std::runtime_error(corner.library.string() + " does not match the digest that " + path.string() +
                             " records: it was edited after refin wrote it, or left so by a run that did not finish");
  return corner;
}

bool process_alive(long pid) { return pid > 0 && (::kill(static_cast<pid_t>(pid), 0) == 0 || errno == EPERM); }

// RUN FOLDERS
// What check, weigh and map write under their folders, by path inside the folder. A partial folder of
// stand_ins holds the trial corners of refin drop.
const std::string kNgspiceRun = R"((\.spiceinit|bsimcmg\.osdi|cell\.sp|deck\.sp|deck\.log|model_card\.pm))";
const std::string kStaRun = R"((run\.tcl|sta\.log|[a-z_]+\.json))";
const std::string kMapRun = R"((map\.ys|map\.log|yosys\.out|[^/]+\.mapped\.v))";

const std::regex& run_folder_files(const std::string& kind) {
  static const std::map<std::string, std::regex> files{
      {"check", std::regex("(report\\.md|points\\.csv|run|run/worker[0-9]+|run/worker[0-9]+/" + kNgspiceRun + ")")},
      {"weigh", std::regex("(report\\.md|fixed\\.json|cells\\.csv|instances\\.csv|paths\\.csv|reference_cells\\.txt|[^/]+\\.sdf|"
                           "map|map/" + kMapRun + "|sta|sta/" + kStaRun + "|sta/sdf|sta/sdf/" + kStaRun +
                           "|sta_reference|sta_reference/" + kStaRun + "|paths|paths/" + kStaRun +
                           "|paths/path[0-9]+|paths/path[0-9]+/(sta|ngspice)|paths/path[0-9]+/sta/" + kStaRun +
                           "|paths/path[0-9]+/ngspice/" + kNgspiceRun + ")")},
      {"map", std::regex(kMapRun)},
      {"stand_ins", std::regex(R"(([A-Za-z0-9_]+\.txt|[A-Za-z0-9_]+(\.partial\.[0-9]+)?(/.*)?))")}};
  return files.at(kind);
}

// Adds what refin does not write under a run folder to foreign, named from the folder ("check/notes.txt").
void foreign_in_run_folder(const fs::path& folder, const std::string& kind, std::vector<std::string>& foreign) {
  const std::regex& files = run_folder_files(kind);
  std::string name = folder.filename().string();
  bool partial = name.find(".partial.") != std::string::npos;
  for (auto entry = fs::recursive_directory_iterator(folder); entry != fs::recursive_directory_iterator(); ++entry) {
    std::string inside = entry->path().lexically_relative(folder).generic_string();
    bool kind_of_file = entry->is_symlink() ? entry->path().filename() == "bsimcmg.osdi"
                                            : entry->is_regular_file() || entry->is_directory();
    if ((partial && inside == kPartialMarker) || (kind_of_file && std::regex_match(inside, files))) continue;

    // A folder of the user's is named by the files in it, since nothing under it matches refin's paths.
    if (entry->is_directory() && !entry->is_symlink() && !fs::is_empty(entry->path())) continue;
    foreign.push_back(name + "/" + inside);
    entry.disable_recursion_pending();
  }
}

const std::set<std::string>& run_folder_kinds() {
  static const std::set<std::string> kinds{"check", "weigh", "map"};
  return kinds;
}

// Whatever in a corner folder refin did not write, named from the corner ("netlists/my_testbench.sp"). The
// netlists are those of the cells that corner.json names.
std::vector<std::string> foreign_files(const fs::path& corner) {
  static const std::regex run_folder(R"((check|weigh|map|stand_ins)(\.(partial|old)\.[0-9]+|\.failed)?)");
  nlohmann::json manifest = read_manifest(corner);
  std::string library = manifest.value("library", "");
  std::set<std::string> netlists;
  nlohmann::json cells = manifest.value("cells", nlohmann::json::object());
  for (const auto& [cell, record] : cells.items()) netlists.insert(cell + ".sp");
  for (const char* list : {"left_out", "dropped"}) {
    nlohmann::json entries = manifest.value(list, nlohmann::json::array());
    for (const auto& entry : entries)
      if (entry.is_object()) netlists.insert(entry.value("cell", "") + ".sp");
  }

  std::vector<std::string> foreign;
  for (const auto& entry : fs::directory_iterator(corner)) {
    std::string name = entry.path().filename().string();
    std::smatch match;
    if (entry.is_symlink()) {
      foreign.push_back(name);
    } else if (entry.is_directory() && name == "netlists") {
      for (const auto& netlist : fs::directory_iterator(entry.path())) {
        std::string file = netlist.path().filename().string();
        if (netlist.is_symlink() || !netlist.is_regular_file() || !netlists.count(file))
          foreign.push_back("netlists/" + file);
      }
    } else if (entry.is_directory() && std::regex_match(name, match, run_folder)) {
      bool marked = fs::is_regular_file(fs::symlink_status(entry.path() / kPartialMarker));
      if (match[3] == "partial" && !marked)
        foreign.push_back(name);
      else
        foreign_in_run_folder(entry.path(), match[1], foreign);
    } else {
      bool own = name == "corner.json" || name == "report.md" || name == "evaluation.json" || name == "power.md" || name == "reference.md" ||
                 (!library.empty() && (name == library + ".lib" || name == library + ".lib.unchecked"));
      if (!own || !entry.is_regular_file()) foreign.push_back(name);
    }
  }
  return foreign;
}

// A sticky folder (mode 1777, as /tmp) lets only the owner of an entry or of the folder move the entry.
bool movable(const fs::path& entry) {
  struct stat holder {}, own {};
  if (::geteuid() == 0 || ::lstat(entry.parent_path().c_str(), &holder) != 0 || !(holder.st_mode & S_ISVTX)) return true;
  return ::lstat(entry.c_str(), &own) == 0 && (own.st_uid == ::geteuid() || holder.st_uid == ::geteuid());
}

// Removing a folder needs write access to it, to every folder inside it and to the folder that holds it.
void require_removable(const fs::path& folder) {
  std::vector<fs::path> folders{folder.parent_path(), folder};
  std::vector<fs::path> entries{folder};
  for (const auto& entry : fs::recursive_directory_iterator(folder)) {
    if (entry.is_directory() && !entry.is_symlink()) folders.push_back(entry.path());
    entries.push_back(entry.path());
  }
  for (const fs::path& inner : folders)
    if (::access(inner.c_str(), W_OK | X_OK) != 0)
      throw std::runtime_error(folder.string() + " cannot be replaced: " + inner.string() + " is not writable (" +
                               std::strerror(errno) + "); nothing was done");
  for (const fs::path& entry : entries)
    if (!movable(entry))
      throw std::runtime_error(folder.string() + " cannot be replaced: " + entry.string() +
                               " belongs to another user in the sticky folder " + entry.parent_path().string() +
                               "; nothing was done");
}

// An earlier corner or run folder that put_in_place moved aside, holding only what refin writes. One that
// cannot be read is not.
bool moved_aside_by_refin(const fs::path& folder, const fs::path& target) {
  try {
    if (is_corner(folder)) return foreign_files(folder).empty();
    std::string kind = target.filename().string();
    if (kind != "check" && kind != "weigh" && kind != "map") return false;
    std::vector<std::string> foreign;
    foreign_in_run_folder(folder, kind, foreign);
    return foreign.empty();
  } catch (const std::exception&) {
    return false;
  }
}

fs::path sibling(const fs::path& target, const std::string& suffix) {
  return target.parent_path() / (target.filename().string() + suffix);
}

// The folder as given, absolute, with the folders that hold it resolved but not the folder itself
fs::path given_folder(const std::string& given) {
  if (given.empty()) throw std::runtime_error("an empty folder name");
  fs::path path = fs::absolute(given).lexically_normal();
  if (!path.has_filename()) path = path.parent_path();
  if (path == path.root_path()) return path;
  return fs::weakly_canonical(path.parent_path()) / path.filename();
}

}  // namespace

fs::path absolute_folder(const std::string& given) { return fs::weakly_canonical(given_folder(given)); }

fs::path normalised_folder(const std::string& given, const std::string& option) {
  if (given.empty()) throw std::runtime_error(option + " is empty");
  fs::path path = given_folder(given);
  if (path == path.root_path()) throw std::runtime_error(option + " " + given + " is the root folder");

  fs::path current = fs::canonical(fs::current_path());
  if (holds(path, current))
    throw std::runtime_error(option + " " + given + " is " + (path == current ? "the current folder" : "a folder that holds the current folder") +
                             ", which refin never replaces");
  if (fs::is_symlink(path))
    throw std::runtime_error(option + " " + given + " is a symbolic link; give the folder it points to");
  return path;
}

bool is_corner(const fs::path& folder) {
  nlohmann::json manifest = read_manifest(folder);
  return manifest.is_object() && manifest.value("written_by", "") == kCornerWriter;
}

std::string file_digest(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + file.string() + ": " + std::strerror(errno));
  Sha256 digest;
  std::vector<char> buffer(1 << 16);
  while (in.read(buffer.data(), static_cast<std::streamsize>(buffer.size())) || in.gcount() > 0)
    digest.add(reinterpret_cast<const unsigned char*>(buffer.data()), static_cast<size_t>(in.gcount()));
  if (in.bad()) throw std::runtime_error("cannot read " + file.string());
  return digest.hex();
}

CornerFiles read_corner(const fs::path& folder) { return read_corner_files(folder, true); }

void record_library(nlohmann::json& manifest, const fs::path& library, bool left) {
  manifest["library_written"] = left;
  manifest["library_sha256"] = left ? nlohmann::json(file_digest(library)) : nlohmann::json();
}

void require_run_folder_replaceable(const fs::path& run_folder) {
  std::string kind = run_folder.filename().string();
  if (!run_folder_kinds().count(kind)) throw std::logic_error("no run folder kind " + kind);
  std::vector<std::string> foreign;
  for (const fs::path& folder : {run_folder, sibling(run_folder, ".failed")}) {
    fs::file_status status = fs::symlink_status(folder);
    if (!fs::exists(status)) continue;
    if (fs::is_symlink(status) || !fs::is_directory(status))
      throw std::runtime_error(folder.string() + " is " + (fs::is_symlink(status) ? "a symbolic link" : "no folder") +
                               ", which refin does not replace; move it out first; nothing was done");
    foreign_in_run_folder(folder, kind, foreign);
  }
  if (!foreign.empty())
    throw std::runtime_error(run_folder.parent_path().string() + " holds files that refin did not write (" +
                             run::joined(foreign) + "); move them out first; nothing was done");
}

void require_replaceable(const fs::path& target) {
  fs::file_status status = fs::symlink_status(target);
  if (!fs::exists(status)) return;
  if (!fs::is_directory(status))
    throw std::runtime_error(target.string() + " is a file, not a corner folder; nothing was done");
  if (!fs::exists(fs::symlink_status(target / "corner.json")))
    throw std::runtime_error(target.string() +
                             " is a folder that refin did not write as a corner (no corner.json of refin corner); "
                             "nothing was done");
  try {
    read_corner_files(target, false);
  } catch (const std::exception& error) {
    throw std::runtime_error(std::string(error.what()) + "; nothing was done");
  }

  std::vector<std::string> foreign = foreign_files(target);
  if (!foreign.empty())
    throw std::runtime_error(target.string() + " holds files that refin did not write (" + run::joined(foreign) +
                             "); move them out first; nothing was done");
  require_removable(target);
}

// REPORT FILES
void require_report_output(const std::string& output, const std::string& first_line,
                           const std::vector<std::string>& inputs) {
  if (output.empty()) throw std::runtime_error("-o is empty");
  fs::file_status status = fs::symlink_status(output);
  if (!fs::exists(status)) return;
  if (fs::is_symlink(status))
    throw std::runtime_error(output + " is a symbolic link, which refin does not write through; give the file it "
                             "points to; nothing was written");
  std::error_code error;
  for (const std::string& input : inputs)
    if (fs::equivalent(output, input, error))
      throw std::runtime_error(output + " is " + input + ", an input of this run, which refin never replaces with a "
                               "report; nothing was written");
  if (!fs::is_regular_file(status))
    throw std::runtime_error(output + " is not a file; nothing was written");
  std::ifstream in(output, std::ios::binary);
  std::string line;
  if (!in || !std::getline(in, line) || line != first_line)
    throw std::runtime_error(output + " exists and is not a report of this kind that refin wrote (its first line is "
                             "not \"" + first_line + "\"); move it out or give another -o; nothing was written");
}

void write_report(const std::string& output, const std::string& first_line, const std::string& text) {
  fs::path target = output;
  fs::path temporary = sibling(fs::absolute(target), ".partial." + std::to_string(::getpid()));
  if (fs::exists(fs::symlink_status(temporary)))
    throw std::runtime_error(output + ": cannot write, because " + temporary.string() + " is in the way");
  remove_on_interrupt(temporary);
  std::ofstream out(temporary, std::ios::binary);
  out << first_line << "\n\n" << text;
  out.close();
  std::error_code error;
  if (out) fs::rename(temporary, target, error);
  if (!out || error) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    keep_on_interrupt(temporary);
    throw std::runtime_error(output + ": cannot write" + (error ? ": " + error.message() : ""));
  }
  keep_on_interrupt(temporary);
}

// LOCK
// The lock file is removed when the run ends, so a run that takes it checks that the file it locked is
// still the one at the path.
CornerLock::CornerLock(const fs::path& folder, bool shared)
    : path_(folder.parent_path() / ("." + folder.filename().string() + ".lock")), shared_(shared) {
  fs::create_directories(folder.parent_path());
  while (true) {
    descriptor_ = ::open(path_.c_str(), O_RDWR | O_CREAT | O_NOFOLLOW | O_CLOEXEC, 0644);
    if (descriptor_ < 0 && errno == ELOOP)
      throw std::runtime_error("lock file " + path_.string() + " is a symbolic link, which refin does not follow; "
                               "nothing was done");
    if (descriptor_ < 0)
      throw std::runtime_error("cannot open lock file " + path_.string() + ": " + std::strerror(errno));
    if (::flock(descriptor_, (shared ? LOCK_SH : LOCK_EX) | LOCK_NB) != 0) {
      std::string holder;
      std::ifstream(path_) >> holder;
      ::close(descriptor_);
      descriptor_ = -1;
      throw std::runtime_error(folder.string() + " is in use by another refin run" +
                               (holder.empty() ? "" : " (process " + holder + ")") + "; nothing was done");
    }
    struct stat opened {}, named {};
    if (::fstat(descriptor_, &opened) == 0 && ::lstat(path_.c_str(), &named) == 0 && opened.st_ino == named.st_ino &&
        opened.st_dev == named.st_dev)
      break;
    ::close(descriptor_);
  }
  std::string pid = std::to_string(::getpid()) + "\n";
  if (::ftruncate(descriptor_, 0) != 0 || ::write(descriptor_, pid.data(), pid.size()) != static_cast<ssize_t>(pid.size()))
    throw std::runtime_error("cannot write lock file " + path_.string() + ": " + std::strerror(errno));
  if (!shared_) remove_on_interrupt(path_);
}

// A shared holder removes the file only when it is the last one, which it learns by taking the lock alone.
CornerLock::~CornerLock() {
  if (descriptor_ < 0) return;
  if (!shared_) keep_on_interrupt(path_);
  if (!shared_ || ::flock(descriptor_, LOCK_EX | LOCK_NB) == 0) ::unlink(path_.c_str());
  ::close(descriptor_);
}

// PARTIAL FOLDERS
fs::path partial_path(const fs::path& target) { return sibling(target, ".partial." + std::to_string(::getpid())); }

// Only a partial folder with refin's marker, or an earlier folder moved aside that holds only refin's files, is
// removed. A user's "lib.old.2024" is left alone.
void remove_stale(const fs::path& target) {
  if (!fs::is_directory(target.parent_path())) return;
  std::string name = target.filename().string();
  for (const auto& entry : fs::directory_iterator(target.parent_path())) {
    std::string entry_name = entry.path().filename().string();
    std::string pid, kind;
    for (std::string suffix : {".partial.", ".old."})
      if (entry_name.rfind(name + suffix, 0) == 0) {
        pid = entry_name.substr(name.size() + suffix.size());
        kind = suffix;
      }
    bool digits = !pid.empty() && pid.size() < 10 && std::all_of(pid.begin(), pid.end(), ::isdigit);
    if (!digits || !entry.is_directory() || entry.is_symlink() || process_alive(std::stol(pid))) continue;
    bool own = kind == ".partial." ? fs::is_regular_file(fs::symlink_status(entry.path() / kPartialMarker))
                                   : moved_aside_by_refin(entry.path(), target);
    if (!own) continue;
    std::error_code error;
    fs::remove_all(entry.path(), error);
    if (error)
      std::cerr << "refin: could not remove " << entry.path().string() << ", left by a run that is gone: "
                << error.message() << "\n";
    else
      std::cerr << "refin: removed " << entry.path().string() << ", left by a run that is gone\n";
  }
}

std::string keep_failed(PartialFolder& partial, const fs::path& target, std::string message) {
  InterruptsHeld held;
  fs::path failed = sibling(target, ".failed");
  std::error_code error;

  // a run that failed before it wrote anything leaves nothing to read, and an earlier failed run in place
  bool written = false;
  for (const auto& entry : fs::directory_iterator(partial.path(), error))
    if (entry.path().filename() != kPartialMarker) written = true;
  if (!written) return message;

  fs::remove(partial.path() / kPartialMarker, error);
  fs::remove_all(failed, error);
  fs::rename(partial.path(), failed, error);
  if (error) return message;
  partial.release();
  std::string from = partial.path().string();
  for (size_t at = message.find(from); at != std::string::npos; at = message.find(from, at + 1))
    message.replace(at, from.size(), failed.string());
  return message + " (the run's folders are kept in " + failed.string() + ")";
}

// An interrupt waits until the renames and the removal are done, so the target holds one whole folder.
void put_in_place(PartialFolder& partial, const fs::path& target) {
  InterruptsHeld held;
  std::error_code error;
  fs::remove(partial.path() / kPartialMarker, error);
  if (!fs::exists(fs::symlink_status(target))) {
    fs::rename(partial.path(), target, error);
    if (error) {
      partial.release();
      throw std::runtime_error("the finished run is kept at " + partial.path().string() + ", because it could not be renamed to " +
                               target.string() + ": " + error.message());
    }
    partial.release();
    return;
  }

  // files put into the earlier corner or run folder while the run went, or a library edited meanwhile
  std::string kind = target.filename().string();
  bool run_folder = run_folder_kinds().count(kind) && is_corner(target.parent_path());
  if (is_corner(target) || run_folder) {
    std::string reason;
    try {
      std::vector<std::string> foreign;
      if (run_folder)
        foreign_in_run_folder(target, kind, foreign);
      else
        foreign = foreign_files(target);
      if (!foreign.empty()) reason = "now holds files that refin did not write (" + run::joined(foreign) + ")";
      if (!run_folder) read_corner_files(target, false);
    } catch (const std::exception& failure) {
      reason = "could not be read again (" + std::string(failure.what()) + ")";
    }
    if (!reason.empty()) {
      partial.release();
      throw std::runtime_error("the finished run is kept at " + partial.path().string() + ", because " + target.string() +
                               " " + reason + "; " + target.string() + " was left as it was");
    }
  }

  fs::path aside = sibling(target, ".old." + std::to_string(::getpid()));
  fs::rename(target, aside, error);
  if (error) {
    partial.release();
    throw std::runtime_error("the finished run is kept at " + partial.path().string() + ", because the earlier " +
                             target.string() + " could not be moved aside: " + error.message());
  }
  fs::rename(partial.path(), target, error);
  if (error) {
    std::error_code back;
    fs::rename(aside, target, back);
    partial.release();
    throw std::runtime_error("the finished run is kept at " + partial.path().string() + ", because it could not be renamed to " +
                             target.string() + ": " + error.message() +
                             (back ? "; the earlier folder is at " + aside.string() : ""));
  }
  partial.release();
  fs::remove_all(aside, error);
  if (error)
    std::cerr << "refin: the earlier " << target.string() << " could not be removed and is kept at " << aside.string()
              << ": " << error.message() << "\n";
}

}  // namespace refin::run

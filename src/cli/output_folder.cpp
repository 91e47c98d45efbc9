#include "cli/output_folder.h"

#include "check/markdown.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/file.h>
#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>
#include <map>
#include <regex>
#include <set>
#include <stdexcept>
#include <vector>

namespace fs = std::filesystem;

namespace refin::cli {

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
      {"weigh", std::regex("(report\\.md|cells\\.csv|instances\\.csv|paths\\.csv|reference_cells\\.txt|[^/]+\\.sdf|"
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
    foreign.push_back(name + "/" + inside);
    entry.disable_recursion_pending();
  }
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
      bool own = name == "corner.json" || name == "report.md" || name == "power.md" || name == "reference.md" ||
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

void require_replaceable(const fs::path& target) {
  fs::file_status status = fs::symlink_status(target);
  if (!fs::exists(status)) return;
  if (!fs::is_directory(status))
    throw std::runtime_error(target.string() + " is a file, not a corner folder; nothing was done");
  if (!is_corner(target))
    throw std::runtime_error(target.string() +
                             " is a folder that refin did not write as a corner (no corner.json of refin corner); "
                             "nothing was done");

  std::vector<std::string> foreign = foreign_files(target);
  if (!foreign.empty())
    throw std::runtime_error(target.string() + " holds files that refin did not write (" + check::joined(foreign) +
                             "); move them out first; nothing was done");
  require_removable(target);
}

// LOCK
// The lock file is removed when the run ends, so a run that takes it checks that the file it locked is
// still the one at the path.
CornerLock::CornerLock(const fs::path& folder)
    : path_(folder.parent_path() / ("." + folder.filename().string() + ".lock")) {
  fs::create_directories(folder.parent_path());
  while (true) {
    descriptor_ = ::open(path_.c_str(), O_RDWR | O_CREAT | O_NOFOLLOW | O_CLOEXEC, 0644);
    if (descriptor_ < 0 && errno == ELOOP)
      throw std::runtime_error("lock file " + path_.string() + " is a symbolic link, which refin does not follow; "
                               "nothing was done");
    if (descriptor_ < 0)
      throw std::runtime_error("cannot open lock file " + path_.string() + ": " + std::strerror(errno));
    if (::flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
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
  remove_on_interrupt(path_);
}

CornerLock::~CornerLock() {
  if (descriptor_ < 0) return;
  keep_on_interrupt(path_);
  ::unlink(path_.c_str());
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

  // files put into the earlier corner while the run went
  if (is_corner(target)) {
    std::string reason;
    try {
      std::vector<std::string> foreign = foreign_files(target);
      if (!foreign.empty()) reason = "now holds files that refin did not write (" + check::joined(foreign) + ")";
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

}  // namespace refin::cli

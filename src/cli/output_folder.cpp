#include "cli/output_folder.h"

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
#include <regex>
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

// refin's own files in a corner folder; run folders of check and weigh go with the corner they describe
bool written_by_refin(const fs::directory_entry& entry, const std::string& library) {
  static const std::regex run_folder(R"((check|weigh|map|stand_ins)(\.(partial\.[0-9]+|old\.[0-9]+|failed))?)");
  std::string name = entry.path().filename().string();
  if (entry.is_symlink()) return false;
  if (entry.is_directory()) {
    if (std::regex_match(name, run_folder)) return true;
    if (name != "netlists") return false;
    for (const auto& netlist : fs::directory_iterator(entry.path()))
      if (!netlist.is_regular_file() || netlist.is_symlink() || netlist.path().extension() != ".sp") return false;
    return true;
  }
  if (!entry.is_regular_file()) return false;
  for (const char* own : {"corner.json", "report.md", "power.md", "reference.md"})
    if (name == own) return true;
  return !library.empty() && (name == library + ".lib" || name == library + ".lib.unchecked");
}

// Removing a folder needs write access to it, to every folder inside it and to the folder that holds it.
void require_removable(const fs::path& folder) {
  std::vector<fs::path> folders{folder.parent_path(), folder};
  for (const auto& entry : fs::recursive_directory_iterator(folder))
    if (entry.is_directory() && !entry.is_symlink()) folders.push_back(entry.path());
  for (const fs::path& inner : folders)
    if (::access(inner.c_str(), W_OK | X_OK) != 0)
      throw std::runtime_error(folder.string() + " cannot be replaced: " + inner.string() + " is not writable (" +
                               std::strerror(errno) + "); nothing was done");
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

  std::string library = read_manifest(target).value("library", "");
  std::vector<std::string> foreign;
  for (const auto& entry : fs::directory_iterator(target))
    if (!written_by_refin(entry, library)) foreign.push_back(entry.path().filename().string());
  if (!foreign.empty()) {
    std::string names;
    for (const std::string& name : foreign) names += (names.empty() ? "" : ", ") + name;
    throw std::runtime_error(target.string() + " holds files that refin did not write (" + names +
                             "); move them out first; nothing was done");
  }
  require_removable(target);
}

// LOCK
// The lock file is removed when the run ends, so a run that takes it checks that the file it locked is
// still the one at the path.
CornerLock::CornerLock(const fs::path& folder)
    : path_(folder.parent_path() / ("." + folder.filename().string() + ".lock")) {
  fs::create_directories(folder.parent_path());
  while (true) {
    descriptor_ = ::open(path_.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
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
    if (::fstat(descriptor_, &opened) == 0 && ::stat(path_.c_str(), &named) == 0 && opened.st_ino == named.st_ino &&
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

void remove_stale(const fs::path& target) {
  if (!fs::is_directory(target.parent_path())) return;
  std::string name = target.filename().string();
  for (const auto& entry : fs::directory_iterator(target.parent_path())) {
    std::string entry_name = entry.path().filename().string();
    std::string pid;
    for (std::string kind : {".partial.", ".old."})
      if (entry_name.rfind(name + kind, 0) == 0) pid = entry_name.substr(name.size() + kind.size());
    bool digits = !pid.empty() && pid.size() < 10 && std::all_of(pid.begin(), pid.end(), ::isdigit);
    if (!digits || !entry.is_directory() || entry.is_symlink() || process_alive(std::stol(pid))) continue;
    std::error_code error;
    fs::remove_all(entry.path(), error);
    std::cerr << "refin: removed " << entry.path().string() << ", left by a run that is gone\n";
  }
}

std::string keep_failed(PartialFolder& partial, const fs::path& target, std::string message) {
  fs::path failed = sibling(target, ".failed");
  std::error_code error;
  fs::remove_all(failed, error);
  fs::rename(partial.path(), failed, error);
  if (error) return message;
  partial.release();
  std::string from = partial.path().string();
  for (size_t at = message.find(from); at != std::string::npos; at = message.find(from, at + 1))
    message.replace(at, from.size(), failed.string());
  return message + " (the run's folders are kept in " + failed.string() + ")";
}

void put_in_place(PartialFolder& partial, const fs::path& target) {
  std::error_code error;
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

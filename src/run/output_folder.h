#pragma once

#include <filesystem>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "run/interrupt.h"

namespace refin::run {

// corner.json names its writer, so that only a folder refin wrote as a corner is ever replaced
inline constexpr const char* kCornerWriter = "refin corner";

// The real folder that a folder given on the command line names, with "lib/", "lib" and a symbolic link to
// lib the same folder, so that each takes the same lock.
std::filesystem::path absolute_folder(const std::string& given);

// The same for a folder that a run will replace: the root, the current folder and any folder that holds
// it are refused, as is a symbolic link.
std::filesystem::path normalised_folder(const std::string& given, const std::string& option);

bool is_corner(const std::filesystem::path& folder);

// SHA-256 of a file's bytes, in hex
std::string file_digest(const std::filesystem::path& file);

// A corner as every command reads it
struct CornerFiles {
  std::filesystem::path folder;
  nlohmann::json manifest;
  std::filesystem::path library;   // <library>.lib, absent when no cell is left
  bool library_left = true;
};

// Refuses a corner.json that cannot be read or parsed, one that refin corner did not write, one without a
// library digest, and a library that is missing or whose digest differs from the one corner.json records.
CornerFiles read_corner(const std::filesystem::path& folder);

// Records the digest of the library that a command has just written, or that no library is left.
void record_library(nlohmann::json& manifest, const std::filesystem::path& library, bool left);

// Refuses a run folder of a corner (check, weigh, map) or its ".failed" copy that holds a file refin does
// not write there, before the run that would replace it.
void require_run_folder_replaceable(const std::filesystem::path& run_folder);

// Refuses a target that is neither absent nor a corner holding only refin's own files, or that this user
// cannot remove.
void require_replaceable(const std::filesystem::path& target);

// REPORT FILES
// kit-power and reference-report write a file whose first line names them. An output that is one of the inputs
// (by any path or hard link), a symbolic link, or an existing file that does not begin with that line is
// refused before anything is read.
void require_report_output(const std::string& output, const std::string& first_line,
                           const std::vector<std::string>& inputs);

// Writes the first line and the text beside the output and renames it into place.
void write_report(const std::string& output, const std::string& first_line, const std::string& text);

// One refin run at a time on a corner folder (corner, check, weigh), by a lock file beside it. A shared lock is
// for runs that only read the corner, such as the reference of weigh --fixed, so that several evaluations can
// read one reference at once while a run that writes it is still kept out.
class CornerLock {
 public:
  explicit CornerLock(const std::filesystem::path& folder, bool shared = false);
  ~CornerLock();
  CornerLock(const CornerLock&) = delete;
  CornerLock& operator=(const CornerLock&) = delete;

 private:
  std::filesystem::path path_;
  int descriptor_ = -1;
  bool shared_ = false;
};

// "<name>.partial.<pid>" beside the target
std::filesystem::path partial_path(const std::filesystem::path& target);

// Removes "<name>.partial.<pid>" and "<name>.old.<pid>" folders beside the target that refin wrote and whose
// process is gone.
void remove_stale(const std::filesystem::path& target);

// Keeps the partial folder of a failed run as "<name>.failed" beside the target, in place of an earlier one, so
// that the decks and logs an error names can still be read. Returns the message with the folder's new name.
std::string keep_failed(PartialFolder& partial, const std::filesystem::path& target, std::string message);

// Moves an earlier target aside, renames the partial folder onto it and removes the earlier one. When the
// earlier target cannot be moved, or is a corner that now holds files refin did not write, the partial folder
// is kept and the error names it.
void put_in_place(PartialFolder& partial, const std::filesystem::path& target);

}  // namespace refin::run

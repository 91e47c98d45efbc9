#pragma once

#include <filesystem>
#include <string>

#include "cli/interrupt.h"

namespace refin::cli {

// corner.json names its writer, so that only a folder refin wrote as a corner is ever replaced
inline constexpr const char* kCornerWriter = "refin corner";

// The real folder that a folder given on the command line names, with "lib/", "lib" and a symbolic link to
// lib the same folder, so that each takes the same lock.
std::filesystem::path absolute_folder(const std::string& given);

// The same for a folder that a run will replace: the root, the current folder and any folder that holds
// it are refused, as is a symbolic link.
std::filesystem::path normalised_folder(const std::string& given, const std::string& option);

bool is_corner(const std::filesystem::path& folder);

// Refuses a target that is neither absent nor a corner holding only refin's own files, or that this user
// cannot remove.
void require_replaceable(const std::filesystem::path& target);

// One refin run at a time on a corner folder (corner, check, weigh), by a lock file beside it.
class CornerLock {
 public:
  explicit CornerLock(const std::filesystem::path& folder);
  ~CornerLock();
  CornerLock(const CornerLock&) = delete;
  CornerLock& operator=(const CornerLock&) = delete;

 private:
  std::filesystem::path path_;
  int descriptor_ = -1;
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

}  // namespace refin::cli

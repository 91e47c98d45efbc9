#pragma once

#include <sys/types.h>

#include <filesystem>
#include <functional>

namespace refin::run {

// Blocks SIGINT, SIGTERM and SIGHUP in every thread and waits for them on a thread of its own. On a signal it
// kills the registered child processes, removes the registered partial folders and exits with 128 plus the
// signal. Call it before any other thread starts.
void install_interrupt_handler();

// A folder that is removed when the run is interrupted or fails, until it is released. It is made with a
// marker file in it, by which a later run knows the folder as refin's.
inline constexpr const char* kPartialMarker = ".refin_partial";

class PartialFolder {
 public:
  explicit PartialFolder(const std::filesystem::path& path);
  ~PartialFolder();
  PartialFolder(const PartialFolder&) = delete;
  PartialFolder& operator=(const PartialFolder&) = delete;

  const std::filesystem::path& path() const { return path_; }
  void release();   // the folder was put in place, or is kept on purpose; leave it alone

 private:
  std::filesystem::path path_;
  bool held_ = true;
};

// Holds the interrupt clean-up off while it lives, so that folders renamed into place are never removed
// half way. An interrupt meanwhile is handled once it ends.
class InterruptsHeld {
 public:
  InterruptsHeld();
  ~InterruptsHeld();
  InterruptsHeld(const InterruptsHeld&) = delete;
  InterruptsHeld& operator=(const InterruptsHeld&) = delete;
};

// A file or folder removed on an interrupt, such as a lock file, until it is kept.
void remove_on_interrupt(const std::filesystem::path& path);
void keep_on_interrupt(const std::filesystem::path& path);

// Starts a child with fork and exec, registered so that an interrupt kills it. The start function runs in
// the child after fork with the signal mask cleared, and must only make async-signal-safe calls. The child
// is killed when the calling thread ends, so the caller must wait for it on that same thread.
pid_t start_child(const std::function<void()>& start_in_child);
void child_ended(pid_t child);

}  // namespace refin::run

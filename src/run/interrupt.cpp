#include "run/interrupt.h"

#include <signal.h>
#include <sys/prctl.h>
#include <unistd.h>

#include <algorithm>
#include <cstring>
#include <fstream>
#include <iostream>
#include <mutex>
#include <set>
#include <stdexcept>
#include <thread>

namespace fs = std::filesystem;

namespace refin::run {

namespace {

// recursive, so that a folder is released while the interrupts are held
std::recursive_mutex registry_mutex;
std::set<pid_t> children;
std::set<fs::path> removed_paths;

sigset_t interrupt_signals() {
  sigset_t signals;
  sigemptyset(&signals);
  sigaddset(&signals, SIGINT);
  sigaddset(&signals, SIGTERM);
  sigaddset(&signals, SIGHUP);
  return signals;
}

void on_interrupt(int signal_number) {
  std::lock_guard<std::recursive_mutex> lock(registry_mutex);
  for (pid_t child : children) ::kill(child, SIGKILL);
  std::cerr << "refin: interrupted by SIG" << ::sigabbrev_np(signal_number);
  for (const fs::path& path : removed_paths) {
    std::error_code error;
    bool folder = fs::is_directory(path, error);
    fs::remove_all(path, error);
    if (error)
      std::cerr << "; could not remove " << path.string();
    else if (folder)
      std::cerr << "; removed " << path.string();
  }
  std::cerr << std::endl;
  ::_exit(128 + signal_number);
}

}  // namespace

void install_interrupt_handler() {
  sigset_t signals = interrupt_signals();
  pthread_sigmask(SIG_BLOCK, &signals, nullptr);
  std::thread([signals] {
    int signal_number = 0;
    while (sigwait(&signals, &signal_number) != 0) {
    }
    on_interrupt(signal_number);
  }).detach();
}

void remove_on_interrupt(const fs::path& path) {
  std::lock_guard<std::recursive_mutex> lock(registry_mutex);
  removed_paths.insert(path);
}

void keep_on_interrupt(const fs::path& path) {
  std::lock_guard<std::recursive_mutex> lock(registry_mutex);
  removed_paths.erase(path);
}

InterruptsHeld::InterruptsHeld() { registry_mutex.lock(); }

InterruptsHeld::~InterruptsHeld() { registry_mutex.unlock(); }

PartialFolder::PartialFolder(const fs::path& path) : path_(path) {
  remove_on_interrupt(path_);
  std::error_code error;
  fs::create_directories(path_, error);
  std::ofstream marker(path_ / kPartialMarker);
  marker << ::getpid() << "\n";
  marker.close();
  if (error || !marker) {
    std::string reason = error ? error.message() : "its marker file cannot be written";
    fs::remove_all(path_, error);
    keep_on_interrupt(path_);
    throw std::runtime_error("cannot make " + path_.string() + ": " + reason);
  }
}

PartialFolder::~PartialFolder() {
  if (!held_) return;
  std::error_code error;
  fs::remove_all(path_, error);
  release();
}

void PartialFolder::release() {
  if (!held_) return;
  keep_on_interrupt(path_);
  held_ = false;
}

pid_t start_child(const std::function<void()>& start_in_child) {
  std::lock_guard<std::recursive_mutex> lock(registry_mutex);
  sigset_t none;
  sigemptyset(&none);
  pid_t parent = ::getpid();
  pid_t child = ::fork();
  if (child == 0) {
    // The child is killed when refin ends by any means, SIGKILL included. Linux sends the signal when the
    // thread that forked ends, so every caller waits for its child on its own thread (run_program does).
    if (::prctl(PR_SET_PDEATHSIG, SIGKILL) != 0 || ::getppid() != parent) ::_exit(127);

    // the blocked interrupt signals would otherwise stay blocked in the child across exec
    ::sigprocmask(SIG_SETMASK, &none, nullptr);
    start_in_child();
    ::_exit(127);
  }
  if (child > 0) children.insert(child);
  return child;
}

void child_ended(pid_t child) {
  std::lock_guard<std::recursive_mutex> lock(registry_mutex);
  children.erase(child);
}

}  // namespace refin::run

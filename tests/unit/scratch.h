#pragma once

#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit.h"

// A folder of its own under TMPDIR (or /tmp), made by mkdtemp so that parallel tests never share it;
// removed with everything in it when the test ends.
struct ScratchFolder {
  std::filesystem::path root;
  explicit ScratchFolder(const std::string& name) {
    std::string pattern = (std::filesystem::temp_directory_path() / ("refin_" + name + "_XXXXXX")).string();
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    if (!mkdtemp(buffer.data())) throw std::runtime_error("cannot make a scratch folder from " + pattern);
    root = buffer.data();
  }
  ~ScratchFolder() {
    std::error_code ignored;
    std::filesystem::remove_all(root, ignored);
  }
  ScratchFolder(const ScratchFolder&) = delete;
  ScratchFolder& operator=(const ScratchFolder&) = delete;

  // Writes the bytes as they are, with no newline added; returns the path.
  std::string write(const std::string& name, const std::string& bytes) const {
    std::filesystem::path file = root / name;
    std::filesystem::create_directories(file.parent_path());
    std::ofstream(file, std::ios::binary) << bytes;
    return file.string();
  }
};

// One run of the refin binary. The shell execs env, and env execs refin, so that a signal that
// ends refin is seen as a signal and not as the shell's exit status 128 + n.
struct RefinRun {
  bool exited = false;  // ended by exit or return, not by a signal
  int status = -1;      // the exit status when exited
  int signal = 0;       // the signal when not exited
  std::string output;   // stdout and stderr
};

inline std::string shell_quoted(const std::string& text) {
  std::string quoted = "'";
  for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return quoted + "'";
}

// environment: NAME=value words passed to env; arguments: each one a word.
inline RefinRun run_refin(const std::vector<std::string>& environment, const std::vector<std::string>& arguments) {
  std::string command = "exec env";
  for (const std::string& setting : environment) command += " " + shell_quoted(setting);
  command += " " + shell_quoted(refin_binary());
  for (const std::string& argument : arguments) command += " " + shell_quoted(argument);
  command += " 2>&1";
  RefinRun run;
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) throw std::runtime_error("cannot start " + command);
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) run.output.append(buffer, count);
  int status = pclose(pipe);
  run.exited = WIFEXITED(status);
  if (run.exited) run.status = WEXITSTATUS(status);
  if (WIFSIGNALED(status)) run.signal = WTERMSIG(status);
  return run;
}

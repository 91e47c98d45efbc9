#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace refin::run {

struct ProgramError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Full path of a program on PATH, or empty.
std::string find_on_path(const std::string& program);

struct Program {
  std::string path;                               // the executable
  std::vector<std::string> arguments;
  std::filesystem::path folder;                   // working folder
  std::filesystem::path log;                      // stdout and stderr
  std::map<std::string, std::string> environment; // set for the child; an empty value removes the variable
  double time_limit_seconds = 600;                // the child is killed after this long
  std::string what;                               // for messages, "deck /run/deck.sp"
};

struct ProgramOutcome {
  int status = 0;      // exit status, or 128 plus the signal that ended it
  double seconds = 0;
  double cpu_seconds = 0;  // user and system time of the child
};

// Runs a program with its input from /dev/null, registered so that an interrupt of refin ends it too.
ProgramOutcome run_program(const Program& program);

}  // namespace refin::run

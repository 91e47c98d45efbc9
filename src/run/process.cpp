#include "run/process.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <thread>

#include "run/interrupt.h"

extern char** environ;

namespace fs = std::filesystem;

namespace refin::run {

std::string find_on_path(const std::string& program) {
  const char* path = std::getenv("PATH");
  if (path == nullptr) return "";
  std::string folders = path;
  std::size_t start = 0;
  while (start <= folders.size()) {
    std::size_t end = folders.find(':', start);
    if (end == std::string::npos) end = folders.size();
    std::string folder = folders.substr(start, end - start);
    fs::path candidate = fs::path(folder.empty() ? "." : folder) / program;
    struct stat status {};
    if (::stat(candidate.c_str(), &status) == 0 && S_ISREG(status.st_mode) && ::access(candidate.c_str(), X_OK) == 0)
      return candidate.string();
    start = end + 1;
  }
  return "";
}

// Everything the child needs is built before fork, since a worker may have other threads running.
ProgramOutcome run_program(const Program& program) {
  std::string name = fs::path(program.path).filename().string();
  std::vector<std::string> environment;
  for (char** entry = environ; *entry != nullptr; ++entry) {
    std::string text = *entry;
    std::string key = text.substr(0, text.find('='));
    if (!program.environment.count(key)) environment.push_back(text);
  }
  for (const auto& [key, value] : program.environment)
    if (!value.empty()) environment.push_back(key + "=" + value);
  std::vector<char*> envp;
  for (std::string& text : environment) envp.push_back(text.data());
  envp.push_back(nullptr);

  std::vector<std::string> words{name};
  words.insert(words.end(), program.arguments.begin(), program.arguments.end());
  std::vector<char*> argv;
  for (std::string& word : words) argv.push_back(word.data());
  argv.push_back(nullptr);
  std::string folder = program.folder.string(), log = program.log.string(), executable = program.path;

  auto start = std::chrono::steady_clock::now();
  pid_t child = start_child([&] {
    if (::chdir(folder.c_str()) != 0) ::_exit(126);
    int output = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    int none = ::open("/dev/null", O_RDONLY);
    if (output < 0 || none < 0) ::_exit(126);
    ::dup2(none, 0);
    ::dup2(output, 1);
    ::dup2(output, 2);
    ::execve(executable.c_str(), argv.data(), envp.data());
  });
  if (child < 0) throw ProgramError("cannot start " + name + " for " + program.what + ": " + std::strerror(errno));

  // Poll rather than block so that a run stuck in its work can be ended. The wait must stay on this thread,
  // because the child's death signal follows the thread that started it.
  int status = 0;
  struct rusage usage {};
  auto end = start;
  while (true) {
    pid_t done = ::wait4(child, &status, WNOHANG, &usage);
    end = std::chrono::steady_clock::now();
    if (done == child) break;
    if (done < 0 && errno != EINTR) {
      child_ended(child);
      throw ProgramError("lost the " + name + " run of " + program.what + ": " + std::strerror(errno));
    }
    if (std::chrono::duration<double>(end - start).count() > program.time_limit_seconds) {
      ::kill(child, SIGKILL);
      while (::waitpid(child, &status, 0) < 0 && errno == EINTR) {
      }
      child_ended(child);
      char limit[32];
      std::snprintf(limit, sizeof limit, "%.9g", program.time_limit_seconds);
      throw ProgramError(name + " did not finish " + program.what + " within " + limit + " s");
    }
    std::this_thread::sleep_for(std::chrono::milliseconds(2));
  }
  child_ended(child);

  ProgramOutcome outcome;
  outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
  outcome.seconds = std::chrono::duration<double>(end - start).count();
  outcome.cpu_seconds = static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
                        static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec) * 1e-6;
  return outcome;
}

}  // namespace refin::run

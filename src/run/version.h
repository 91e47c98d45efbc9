#pragma once

#include <string>

namespace refin::run {

// Defined in the build folder's version.cpp, written at every build from CMakeLists.txt's project() and git.
const char* version();
const char* commit();  // short hash, with -dirty for uncommitted changes, or "unknown" without git history

// "1.0.0 (e48ca15)"
inline std::string version_text() { return std::string(version()) + " (" + commit() + ")"; }

}  // namespace refin::run

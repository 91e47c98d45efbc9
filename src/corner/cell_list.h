#pragma once

#include <string>
#include <vector>

namespace refin::corner {

// Reads a cell list: one kit cell name a line without its flavour suffix (INVx8), '#' starts a comment.
// Throws std::runtime_error naming the file, and the line where there is one.
std::vector<std::string> read_cell_list(const std::string& path);

}  // namespace refin::corner

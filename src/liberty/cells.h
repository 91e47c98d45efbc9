#pragma once

#include <vector>

#include "liberty/reader.h"
#include "liberty/writer.h"

namespace refin::liberty {

// Reads the cell groups of a library that write() produced back into cells, in file order.
// Anything write() would not give back (an unknown attribute or group, a pg_pin other than
// its VDD and VSS, a fixed attribute with another value), a missing value it needs and a
// garbled number throw ParseError naming the cell, pin and line.
std::vector<Cell> read_cells(const Group& library);

}  // namespace refin::liberty

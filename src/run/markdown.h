#pragma once

#include <string>
#include <vector>

namespace refin::run {

// A number with a fixed count of decimals, as the report tables print it.
std::string fixed(double value, int digits = 2);

// Text for a table cell: a pipe would end the cell, even inside a code span.
std::string cell_text(const std::string& text);

// The parts in order with the separator between them ("A1, A2, B")
std::string joined(const std::vector<std::string>& parts, const std::string& separator = ", ");

}  // namespace refin::run

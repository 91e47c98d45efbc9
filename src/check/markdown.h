#pragma once

#include <string>

namespace refin::check {

// A number with a fixed count of decimals, as the report tables print it.
std::string fixed(double value, int digits = 2);

// Text for a table cell: a pipe would end the cell, even inside a code span.
std::string cell_text(const std::string& text);

}  // namespace refin::check

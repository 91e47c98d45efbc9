#include "liberty/table.h"

#include <algorithm>
#include <stdexcept>

#include "liberty/reader.h"

namespace refin::liberty {

namespace {

std::string where(const Group& table) {
  std::string text = "line " + std::to_string(table.line) + ": " + table.type;
  if (!table.args.empty()) text += " (" + table.args.front() + ")";
  return text;
}

std::vector<double> numbers(const Group& table, const Attribute& attribute) {
  std::vector<double> result;
  for (const std::string& text : attribute.values) {
    std::vector<double> part;
    try {
      part = parse_list(text);
    } catch (const ParseError& error) {
      throw ParseError(where(table) + ": " + attribute.name + ": " + error.what());
    }
    result.insert(result.end(), part.begin(), part.end());
  }
  return result;
}

std::vector<double> axis(const Group& table, const Group* lu_template, const std::string& name) {
  const Attribute* own = table.attribute(name);
  const Group* source = own ? &table : lu_template;
  const Attribute* found = own ? own : (lu_template ? lu_template->attribute(name) : nullptr);
  if (!found) return {};

  std::vector<double> values = numbers(*source, *found);
  if (values.empty()) throw ParseError(where(*source) + ": " + name + " is empty");
  for (size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1]))
      throw ParseError(where(*source) + ": " + name + " does not increase at entry " + std::to_string(i + 1));
  return values;
}

// Index of the interval used for x, clamped to the first and last so that points
// outside the grid extrapolate along the end interval.
size_t interval(const std::vector<double>& axis, double x) {
  if (x <= axis.front()) return 0;
  if (x >= axis.back()) return axis.size() - 2;
  const auto upper = std::upper_bound(axis.begin(), axis.end(), x);
  return static_cast<size_t>(upper - axis.begin()) - 1;
}

}  // namespace

// LOOKUP

double Table::lookup(double x1, double x2) const {
  const size_t size_1 = index_1.size();
  const size_t size_2 = index_2.size();
  if (values.empty()) throw std::invalid_argument("lookup in a table with no values");
  if (size_1 == 0) return values.front();
  if (values.size() != size_1 * std::max<size_t>(size_2, 1))
    throw std::invalid_argument("lookup in a table whose values do not fill its grid");

  const bool vary_1 = size_1 > 1;
  const bool vary_2 = size_2 > 1;
  const size_t i = vary_1 ? interval(index_1, x1) : 0;
  const size_t j = vary_2 ? interval(index_2, x2) : 0;
  const double d1 = vary_1 ? (x1 - index_1[i]) / (index_1[i + 1] - index_1[i]) : 0;
  const double d2 = vary_2 ? (x2 - index_2[j]) / (index_2[j + 1] - index_2[j]) : 0;

  const double y11 = at(i, j);
  const double y12 = vary_2 ? at(i, j + 1) : y11;
  const double y21 = vary_1 ? at(i + 1, j) : y11;
  const double y22 = vary_1 && vary_2 ? at(i + 1, j + 1) : (vary_1 ? y21 : y12);
  return (1 - d1) * (1 - d2) * y11 + d1 * (1 - d2) * y21 + d1 * d2 * y22 + (1 - d1) * d2 * y12;
}

// READING

Table read_table(const Group& table, const Group* lu_template) {
  if (lu_template && !table.args.empty() && !lu_template->args.empty() &&
      table.args.front() != lu_template->args.front())
    throw ParseError(where(table) + ": given template " + lu_template->args.front() + " is not the one it names");

  Table result;
  result.index_1 = axis(table, lu_template, "index_1");
  result.index_2 = axis(table, lu_template, "index_2");
  if (result.index_1.empty() && !result.index_2.empty())
    throw ParseError(where(table) + ": index_2 without index_1");

  const Attribute* values = table.attribute("values");
  if (!values) throw ParseError(where(table) + ": no values");

  if (result.index_2.empty()) {
    result.values = numbers(table, *values);
    const size_t expected = std::max<size_t>(result.index_1.size(), 1);
    if (result.values.size() != expected)
      throw ParseError(where(table) + ": " + std::to_string(result.values.size()) + " values for " +
                       std::to_string(expected) + " index_1 entries");
    return result;
  }

  if (values->values.size() != result.index_1.size())
    throw ParseError(where(table) + ": " + std::to_string(values->values.size()) + " rows of values for " +
                     std::to_string(result.index_1.size()) + " index_1 entries");
  result.values.reserve(result.index_1.size() * result.index_2.size());
  for (size_t row = 0; row < values->values.size(); ++row) {
    std::vector<double> entries;
    try {
      entries = parse_list(values->values[row]);
    } catch (const ParseError& error) {
      throw ParseError(where(table) + ": values: " + error.what());
    }
    if (entries.size() != result.index_2.size())
      throw ParseError(where(table) + ": row " + std::to_string(row + 1) + " has " + std::to_string(entries.size()) +
                       " values for " + std::to_string(result.index_2.size()) + " index_2 entries");
    result.values.insert(result.values.end(), entries.begin(), entries.end());
  }
  return result;
}

// COMBINING

Table pointwise_max(const std::vector<Table>& tables) {
  if (tables.empty()) throw std::invalid_argument("pointwise_max of no tables");

  Table result = tables.front();
  for (size_t k = 1; k < tables.size(); ++k) {
    const Table& other = tables[k];
    const char* differs = other.index_1 != result.index_1   ? "index_1"
                          : other.index_2 != result.index_2 ? "index_2"
                          : other.values.size() != result.values.size() ? "value count"
                                                                         : nullptr;
    if (differs)
      throw std::invalid_argument("pointwise_max: table " + std::to_string(k + 1) + " differs from table 1 in " +
                                  differs);
    for (size_t i = 0; i < result.values.size(); ++i) result.values[i] = std::max(result.values[i], other.values[i]);
  }
  return result;
}

}  // namespace refin::liberty

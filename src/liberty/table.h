#pragma once

#include <string>
#include <vector>

namespace refin::liberty {

struct Group;

// A two-dimensional NLDM table, values row-major over index_1 then index_2.
// A one-dimensional table has an empty index_2.
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;

  double& at(size_t i, size_t j) { return values[i * (index_2.empty() ? 1 : index_2.size()) + j]; }
  double at(size_t i, size_t j) const { return values[i * (index_2.empty() ? 1 : index_2.size()) + j]; }

  // Bilinear in both axes as OpenSTA does, extrapolating linearly beyond the grid.
  double lookup(double x1, double x2 = 0) const;
};

// Reads index_1, index_2 and values of a table group (cell_rise, rise_power ...);
// indices missing from the group come from the template given.
Table read_table(const Group& table, const Group* lu_template);

// Pointwise maximum of tables on the same grid.
Table pointwise_max(const std::vector<Table>& tables);

}  // namespace refin::liberty

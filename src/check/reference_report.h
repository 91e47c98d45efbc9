#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <vector>

#include "liberty/reader.h"

namespace refin::check {

// ROWS

// One entry of our table at a kit grid point, as signoff writes it.
struct ReferenceRow {
  std::string cell;
  std::string arc;           // A-Y, or A-Y@(!B&C) for a when group
  std::string timing_type;
  std::string table;         // cell_rise, cell_fall, rise_transition, fall_transition
  std::string index;         // "0 3"
  double own_ps = 0;
  double kit_ps = 0;
  int line = 0;              // in the CSV, the header being line 1
};

struct ReferenceTable {
  std::string path;
  std::vector<ReferenceRow> rows;
};

// Throws std::runtime_error naming file and line on a header other than
// cell,arc,timing_type,table,index,own_ps,kit_ps, a wrong column count, an unknown table,
// an unparsable or non-finite number, a zero kit value, or a file without rows.
ReferenceTable read_reference_csv(const std::string& path);

// (own - kit) / kit in percent, signed
double error_percent(const ReferenceRow& row);

// CLASSES

enum class SenseClass { unate, when_state, non_unate };

std::string sense_class_name(SenseClass sense);   // unate, when-state, non-unate

// "(!B * C)" and "(!B&C)" both become "!B&C".
std::string normalised_when(const std::string& when);

// Sense class of each row, read from the matching timing group of our Liberty. Throws naming
// the CSV line when a cell, pin or group is missing, and the Liberty line when a timing group
// has no usable timing_sense.
std::vector<SenseClass> classify_rows(const ReferenceTable& table, const liberty::Group& library,
                                      const std::string& liberty_path);

// BINS

constexpr std::size_t bin_count = 10;
constexpr std::array<double, bin_count - 1> bin_edges = {-25, -10, -5, -2, 0, 2, 5, 10, 25};  // percent

// Each bin holds its lower edge: -10 goes to -10 to -5, 0 to 0 to 2, 25 to the last bin.
std::size_t error_bin(double percent);
std::string bin_label(std::size_t bin);

// FIGURES

struct ClassFigures {
  std::string table;
  SenseClass sense = SenseClass::unate;
  std::size_t entries = 0;
  double median_abs = 0;     // percent
  double mean_signed = 0;    // percent
  double worst_abs = 0;      // percent
  ReferenceRow worst;        // first row in file order with the largest |error|
  std::array<std::size_t, bin_count> histogram{};
};

struct ReferenceFigures {
  std::string source;                 // the CSV path
  std::vector<ClassFigures> classes;  // table by sense class in report order, empty ones kept
  std::size_t entries = 0;
  double median_abs = 0;              // over every entry
  std::size_t largest_median = 0;     // index into classes; the first wins a tie
};

// senses runs parallel to table.rows.
ReferenceFigures reference_figures(const ReferenceTable& table, const std::vector<SenseClass>& senses);

std::string reference_markdown(const ReferenceFigures& figures);

// The first line of the written report, by which a later run knows the file as its own
inline constexpr const char* kReferenceReportFirstLine = "<!-- written by refin reference-report -->";

// Reads both inputs, writes the markdown section and returns 0; throws std::runtime_error on
// bad input or an output that cannot be written, and before reading anything on an output that is an input or
// any other file than a report of refin reference-report.
int write_reference_report(const std::string& csv, const std::string& liberty,
                           const std::string& output_markdown);

}  // namespace refin::check

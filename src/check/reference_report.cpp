#include "check/reference_report.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "run/markdown.h"
#include "check/statistics.h"
#include "run/output_folder.h"
#include "run/version.h"

namespace refin::check {

using run::cell_text;
using run::fixed;

namespace {

using liberty::Attribute;
using liberty::Group;

const std::string expected_header = "cell,arc,timing_type,table,index,own_ps,kit_ps";
constexpr std::size_t column_count = 7;

const std::array<std::string, 4> table_names = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
constexpr std::array<SenseClass, 3> sense_order = {SenseClass::unate, SenseClass::when_state,
                                                   SenseClass::non_unate};

[[noreturn]] void fail(const std::string& file, int line, const std::string& reason) {
  throw std::runtime_error(file + ":" + std::to_string(line) + ": " + reason);
}

// CSV

void drop_carriage_return(std::string& text) {
  if (!text.empty() && text.back() == '\r') text.pop_back();
}

std::vector<std::string> split_columns(const std::string& text) {
  std::vector<std::string> columns;
  std::size_t start = 0;
  while (true) {
    const std::size_t comma = text.find(',', start);
    columns.push_back(text.substr(start, comma == std::string::npos ? std::string::npos : comma - start));
    if (comma == std::string::npos) return columns;
    start = comma + 1;
  }
}

double parse_number(const std::string& text, const std::string& column, const std::string& file, int line) {
  const bool blank_start = text.empty() || std::isspace(static_cast<unsigned char>(text.front()));
  char* end = nullptr;
  errno = 0;
  const double value = blank_start ? 0 : std::strtod(text.c_str(), &end);
  if (blank_start || end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
    fail(file, line, column + " '" + text + "' is not a finite number");
  return value;
}

std::size_t table_position(const std::string& table) {
  const auto found = std::find(table_names.begin(), table_names.end(), table);
  return static_cast<std::size_t>(found - table_names.begin());
}

// LIBERTY LOOKUP

enum class Sense { positive, negative, non };

struct ArcName {
  std::string related;
  std::string output;
  std::string when;        // normalised, empty for a default group
  bool has_when = false;
};

ArcName split_arc(const ReferenceRow& row, const std::string& csv) {
  ArcName name;
  const std::size_t at = row.arc.find('@');
  const std::string pins = row.arc.substr(0, at);
  if (at != std::string::npos) {
    name.has_when = true;
    name.when = normalised_when(row.arc.substr(at + 1));
    if (name.when.empty()) fail(csv, row.line, "arc '" + row.arc + "' has an empty when");
  }

  const std::size_t dash = pins.find('-');
  if (dash == std::string::npos || dash == 0 || dash + 1 == pins.size() ||
      pins.find('-', dash + 1) != std::string::npos)
    fail(csv, row.line, "arc '" + row.arc + "' is not of the form RELATED-OUTPUT or RELATED-OUTPUT@WHEN");
  name.related = pins.substr(0, dash);
  name.output = pins.substr(dash + 1);
  return name;
}

std::string value_or(const Group& group, const std::string& attribute, const std::string& fallback) {
  return group.attribute(attribute) ? group.value(attribute) : fallback;
}

Sense sense_of(const Group& timing, const std::string& cell, const std::string& liberty_path) {
  const Attribute* found = timing.attribute("timing_sense");
  if (!found)
    fail(liberty_path, timing.line,
         "timing group of cell " + cell + " (related_pin " + value_or(timing, "related_pin", "none") +
             ") has no timing_sense");
  const std::string sense = timing.value("timing_sense");
  if (sense == "positive_unate") return Sense::positive;
  if (sense == "negative_unate") return Sense::negative;
  if (sense == "non_unate") return Sense::non;
  fail(liberty_path, found->line,
       "timing_sense '" + sense + "' is none of positive_unate, negative_unate, non_unate");
}

SenseClass classify_row(const ReferenceRow& row, const std::string& csv, const Group& library,
                        const std::string& liberty_path) {
  const ArcName name = split_arc(row, csv);

  const Group* cell = library.child("cell", row.cell);
  if (!cell) fail(csv, row.line, "cell " + row.cell + " is not in " + liberty_path);
  const Group* pin = cell->child("pin", name.output);
  if (!pin) fail(csv, row.line, "cell " + row.cell + " has no pin " + name.output + " in " + liberty_path);

  // Groups of the arc
  std::vector<const Group*> arc_groups;
  for (const Group* timing : pin->children("timing"))
    if (relates_to(*timing, name.related) && value_or(*timing, "timing_type", "combinational") == row.timing_type)
      arc_groups.push_back(timing);

  // Group of the row
  std::vector<const Group*> matches;
  for (const Group* timing : arc_groups)
    if (normalised_when(value_or(*timing, "when", "")) == name.when) matches.push_back(timing);
  if (matches.empty())
    fail(csv, row.line,
         "no " + row.timing_type + " timing group of " + row.cell + " pin " + name.output + " with related_pin " +
             name.related + (name.has_when ? " and when " + name.when : " without when") + " in " + liberty_path);
  if (matches.size() > 1)
    fail(liberty_path, matches[1]->line,
         "timing group repeats the one at line " + std::to_string(matches[0]->line) + ", so row " + csv + ":" +
             std::to_string(row.line) + " is ambiguous");

  // Sense class
  const Sense own = sense_of(*matches.front(), row.cell, liberty_path);
  if (own == Sense::non) return SenseClass::non_unate;
  if (!name.has_when) return SenseClass::unate;
  bool positive = false, negative = false;
  for (const Group* timing : arc_groups) {
    const Sense sense = sense_of(*timing, row.cell, liberty_path);
    positive = positive || sense == Sense::positive;
    negative = negative || sense == Sense::negative;
  }
  return positive && negative ? SenseClass::non_unate : SenseClass::when_state;
}

// FIGURES

// MARKDOWN


}  // namespace

// ROWS

ReferenceTable read_reference_csv(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot open: " + std::strerror(errno));

  ReferenceTable table;
  table.path = path;
  std::string text;
  if (!std::getline(in, text)) fail(path, 1, "file is empty, where the header " + expected_header + " is expected");
  drop_carriage_return(text);
  if (text != expected_header) fail(path, 1, "header '" + text + "' is not '" + expected_header + "'");

  int line = 1;
  while (std::getline(in, text)) {
    ++line;
    drop_carriage_return(text);
    const std::vector<std::string> columns = split_columns(text);
    if (columns.size() != column_count)
      fail(path, line,
           std::to_string(columns.size()) + " columns where " + std::to_string(column_count) + " are expected");

    ReferenceRow row;
    row.cell = columns[0];
    row.arc = columns[1];
    row.timing_type = columns[2];
    row.table = columns[3];
    row.index = columns[4];
    row.line = line;
    if (row.cell.empty() || row.arc.empty() || row.timing_type.empty() || row.index.empty())
      fail(path, line, "cell, arc, timing_type and index must not be empty");
    if (table_position(row.table) == table_names.size())
      fail(path, line, "table '" + row.table + "' is none of cell_rise, cell_fall, rise_transition, fall_transition");

    row.own_ps = parse_number(columns[5], "own_ps", path, line);
    row.kit_ps = parse_number(columns[6], "kit_ps", path, line);
    if (row.kit_ps == 0) fail(path, line, "kit_ps is zero, so the relative error is undefined");
    table.rows.push_back(std::move(row));
  }
  if (in.bad()) throw std::runtime_error(path + ": cannot read: " + std::strerror(errno));
  if (table.rows.empty()) fail(path, line, "no rows after the header");
  return table;
}

double error_percent(const ReferenceRow& row) { return relative_error_percent(row.own_ps, row.kit_ps); }

// CLASSES

std::string sense_class_name(SenseClass sense) {
  switch (sense) {
    case SenseClass::unate: return "unate";
    case SenseClass::when_state: return "when-state";
    case SenseClass::non_unate: return "non-unate";
  }
  return "unknown";
}

std::string normalised_when(const std::string& when) {
  std::string text;
  for (char c : when) {
    if (std::isspace(static_cast<unsigned char>(c))) continue;
    text += c == '*' ? '&' : c;
  }

  // Outer parentheses
  while (text.size() >= 2 && text.front() == '(' && text.back() == ')') {
    int depth = 0;
    std::size_t close = 0;
    for (std::size_t i = 0; i < text.size(); ++i) {
      if (text[i] == '(') ++depth;
      if (text[i] == ')' && --depth == 0) {
        close = i;
        break;
      }
    }
    if (close != text.size() - 1) break;
    text = text.substr(1, text.size() - 2);
  }
  return text;
}

std::vector<SenseClass> classify_rows(const ReferenceTable& table, const liberty::Group& library,
                                      const std::string& liberty_path) {
  std::map<std::string, SenseClass> known;   // by cell, arc and timing type
  std::vector<SenseClass> senses;
  senses.reserve(table.rows.size());
  for (const ReferenceRow& row : table.rows) {
    const std::string key = row.cell + '\n' + row.arc + '\n' + row.timing_type;
    auto found = known.find(key);
    if (found == known.end())
      found = known.emplace(key, classify_row(row, table.path, library, liberty_path)).first;
    senses.push_back(found->second);
  }
  return senses;
}

// BINS

std::size_t error_bin(double percent) {
  return static_cast<std::size_t>(std::upper_bound(bin_edges.begin(), bin_edges.end(), percent) - bin_edges.begin());
}

std::string bin_label(std::size_t bin) {
  auto edge = [](std::size_t i) {
    std::ostringstream text;
    text << bin_edges[i];
    return text.str();
  };
  if (bin == 0) return "< " + edge(0);
  if (bin + 1 >= bin_count) return ">= " + edge(bin_count - 2);
  return edge(bin - 1) + " to " + edge(bin);
}

// FIGURES

ReferenceFigures reference_figures(const ReferenceTable& table, const std::vector<SenseClass>& senses) {
  if (senses.size() != table.rows.size())
    throw std::runtime_error(table.path + ": " + std::to_string(senses.size()) + " sense classes for " +
                             std::to_string(table.rows.size()) + " rows");
  if (table.rows.empty()) throw std::runtime_error(table.path + ": no rows to report");

  ReferenceFigures figures;
  figures.source = table.path;
  for (const std::string& name : table_names)
    for (SenseClass sense : sense_order) {
      ClassFigures figure;
      figure.table = name;
      figure.sense = sense;
      figures.classes.push_back(figure);
    }

  // Errors by class
  std::vector<std::vector<double>> errors(figures.classes.size());
  std::vector<double> all_absolute;
  for (std::size_t i = 0; i < table.rows.size(); ++i) {
    const ReferenceRow& row = table.rows[i];
    const std::size_t position = table_position(row.table);
    if (position == table_names.size()) fail(table.path, row.line, "table '" + row.table + "' is unknown");
    const double error = error_percent(row);
    if (!std::isfinite(error)) fail(table.path, row.line, "relative error is not finite (kit_ps " + fixed(row.kit_ps) + ")");

    const std::size_t index = position * sense_order.size() + static_cast<std::size_t>(senses[i]);
    ClassFigures& figure = figures.classes[index];
    if (figure.entries == 0 || std::fabs(error) > figure.worst_abs) {
      figure.worst_abs = std::fabs(error);
      figure.worst = row;
    }
    ++figure.entries;
    ++figure.histogram[error_bin(error)];
    errors[index].push_back(error);
    all_absolute.push_back(std::fabs(error));
  }

  // Class statistics
  bool any = false;
  for (std::size_t index = 0; index < figures.classes.size(); ++index) {
    ClassFigures& figure = figures.classes[index];
    if (figure.entries == 0) continue;
    ErrorSummary summary = summarise(errors[index]);
    figure.median_abs = summary.median_abs;
    figure.mean_signed = summary.mean_signed;
    if (!any || figure.median_abs > figures.classes[figures.largest_median].median_abs)
      figures.largest_median = index;
    any = true;
  }

  figures.entries = table.rows.size();
  figures.median_abs = median_of(all_absolute);
  return figures;
}

std::string reference_markdown(const ReferenceFigures& figures) {
  std::ostringstream out;
  const std::string source = std::filesystem::path(figures.source).filename().string();

  out << "## Comparison with the kit tables\n\n";
  out << "Compared by refin " << run::version_text() << ".\n\n";
  out << "Error of an entry is (own - kit) / |kit| in percent, signed, over the " << figures.entries
      << " entries of `" << cell_text(source) << "`. Classes: unate is a default group of a unate arc, "
      << "when-state a `when` group of a unate arc, non-unate a non_unate group or a `when` group of an arc "
      << "whose groups have both senses.\n\n";

  // Table head
  out << "| table | class | entries | median \\|error\\| % | mean error % | worst \\|error\\| % | worst at |";
  for (std::size_t bin = 0; bin < bin_count; ++bin) out << ' ' << bin_label(bin) << " |";
  out << "\n|---|---|--:|--:|--:|--:|---|";
  for (std::size_t bin = 0; bin < bin_count; ++bin) out << "--:|";
  out << '\n';

  // Class rows
  for (const ClassFigures& figure : figures.classes) {
    out << "| " << figure.table << " | " << sense_class_name(figure.sense) << " | " << figure.entries << " | ";
    if (figure.entries == 0) {
      out << "- | - | - | - |";
    } else {
      out << fixed(figure.median_abs) << " | " << fixed(figure.mean_signed) << " | " << fixed(figure.worst_abs)
          << " | `" << cell_text(figure.worst.cell + " " + figure.worst.arc) << "` at " << cell_text(figure.worst.index)
          << " |";
    }
    for (std::size_t count : figure.histogram) out << ' ' << count << " |";
    out << '\n';
  }

  out << "\nBins are in percent and hold their lower edge: an error of exactly -25 counts in -25 to -10, "
      << "exactly 0 in 0 to 2, exactly 25 in >= 25; < -25 holds only errors below -25.\n\n";

  const ClassFigures& largest = figures.classes[figures.largest_median];
  out << "Median |error| over all " << figures.entries << " delay and slew entries: " << fixed(figures.median_abs)
      << " %; the largest class median is " << largest.table << " " << sense_class_name(largest.sense) << ", "
      << fixed(largest.median_abs) << " %.\n";
  return out.str();
}

int write_reference_report(const std::string& csv, const std::string& liberty, const std::string& output_markdown) {
  run::require_report_output(output_markdown, kReferenceReportFirstLine, {csv, liberty});
  const ReferenceTable table = read_reference_csv(csv);
  const liberty::Group library = liberty::read_file(liberty);
  const std::vector<SenseClass> senses = classify_rows(table, library, liberty);
  const std::string text = reference_markdown(reference_figures(table, senses));
  run::write_report(output_markdown, kReferenceReportFirstLine, text);
  return 0;
}

}  // namespace refin::check

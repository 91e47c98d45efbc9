#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <unistd.h>

#include <array>
#include <cmath>
#include <cstddef>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "check/reference_report.h"
#include "kit.h"
#include "liberty/reader.h"

using namespace refin::check;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// HELPERS

std::string case_path(const std::string& name) { return project_path("tests/cases/reference/" + name); }

ReferenceFigures figures_of(const std::string& csv, const std::string& liberty = "small.lib") {
  const ReferenceTable table = read_reference_csv(case_path(csv));
  const refin::liberty::Group library = refin::liberty::read_file(case_path(liberty));
  return reference_figures(table, classify_rows(table, library, case_path(liberty)));
}

const ClassFigures& class_of(const ReferenceFigures& figures, const std::string& table, SenseClass sense) {
  for (const ClassFigures& figure : figures.classes)
    if (figure.table == table && figure.sense == sense) return figure;
  FAIL("no class " + table + " " + sense_class_name(sense));
  return figures.classes.front();
}

ReferenceRow row_of(const std::string& table, const std::string& index, double own_ps, double kit_ps) {
  ReferenceRow row;
  row.cell = "INVx1_T";
  row.arc = "A-Y";
  row.timing_type = "combinational";
  row.table = table;
  row.index = index;
  row.own_ps = own_ps;
  row.kit_ps = kit_ps;
  return row;
}

ReferenceTable table_of(const std::vector<ReferenceRow>& rows) {
  ReferenceTable table;
  table.path = "memory.csv";
  table.rows = rows;
  for (std::size_t i = 0; i < table.rows.size(); ++i) table.rows[i].line = static_cast<int>(i) + 2;
  return table;
}

using Histogram = std::array<std::size_t, bin_count>;

}  // namespace

// READING

TEST_CASE("reference report: reads every row of a well-formed CSV", "[reference]") {
  const ReferenceTable table = read_reference_csv(case_path("small.csv"));

  REQUIRE(table.rows.size() == 14);
  const ReferenceRow& first = table.rows.front();
  CHECK(first.cell == "INVx1_T");
  CHECK(first.arc == "A-Y");
  CHECK(first.timing_type == "combinational");
  CHECK(first.table == "cell_rise");
  CHECK(first.index == "0 0");
  CHECK(first.own_ps == 103);
  CHECK(first.kit_ps == 100);
  CHECK(first.line == 2);
  CHECK(table.rows[4].arc == "B-Y@(!A1&A2)");
  CHECK(table.rows.back().line == 15);
}

TEST_CASE("reference report: a bad CSV fails naming file and line", "[reference]") {
  auto message = [](const std::string& name) { return error_of([&] { read_reference_csv(case_path(name)); }); };

  SECTION("garbled header") {
    const std::string text = message("garbled_header.csv");
    CHECK_THAT(text, ContainsSubstring("garbled_header.csv:1:"));
    CHECK_THAT(text, ContainsSubstring("cell,arc,timing_type,table,index,own,kit"));
  }
  SECTION("short row") {
    const std::string text = message("short_row.csv");
    CHECK_THAT(text, ContainsSubstring("short_row.csv:3:"));
    CHECK_THAT(text, ContainsSubstring("6 columns where 7 are expected"));
  }
  SECTION("long row") {
    CHECK_THAT(message("long_row.csv"), ContainsSubstring("long_row.csv:3: 8 columns where 7 are expected"));
  }
  SECTION("unparsable number") {
    CHECK_THAT(message("bad_number.csv"), ContainsSubstring("bad_number.csv:3: own_ps '9.8e' is not a finite number"));
  }
  SECTION("infinite number") {
    CHECK_THAT(message("infinite_number.csv"),
               ContainsSubstring("infinite_number.csv:3: kit_ps 'inf' is not a finite number"));
  }
  SECTION("zero kit value") {
    const std::string text = message("zero_kit.csv");
    CHECK_THAT(text, ContainsSubstring("zero_kit.csv:3:"));
    CHECK_THAT(text, ContainsSubstring("kit_ps is zero"));
  }
  SECTION("unknown table") {
    CHECK_THAT(message("unknown_table.csv"), ContainsSubstring("unknown_table.csv:3: table 'cell_slope'"));
  }
  SECTION("header and no rows") {
    CHECK_THAT(message("header_only.csv"), ContainsSubstring("header_only.csv:1: no rows after the header"));
  }
  SECTION("missing file") {
    CHECK_THAT(message("absent.csv"), ContainsSubstring("absent.csv: cannot open"));
  }
}

// CLASSES

TEST_CASE("reference report: when conditions compare without spaces, stars or outer parentheses", "[reference]") {
  CHECK(normalised_when("(!B * C)") == "!B&C");
  CHECK(normalised_when("(!B&C)") == "!B&C");
  CHECK(normalised_when(" ( (A) ) ") == "A");
  CHECK(normalised_when("(A) * (B)") == "(A)&(B)");
  CHECK(normalised_when("") == "");
}

TEST_CASE("reference report: each row takes its sense class from the Liberty", "[reference]") {
  const ReferenceTable table = read_reference_csv(case_path("small.csv"));
  const refin::liberty::Group library = refin::liberty::read_file(case_path("small.lib"));
  const std::vector<SenseClass> senses = classify_rows(table, library, case_path("small.lib"));

  using S = SenseClass;
  const std::vector<SenseClass> expected = {
      S::unate, S::unate, S::unate, S::unate,     // INVx1_T A-Y and AO21x1_T B-Y default groups
      S::when_state, S::when_state,               // AO21x1_T B-Y@(!A1&A2), both groups positive
      S::non_unate, S::non_unate,                 // XOR2x1_T A-Y@(!B) positive, A-Y@(B) negative
      S::non_unate,                               // XNOR2x1_T A-Y, timing_sense non_unate
      S::unate, S::unate, S::when_state, S::non_unate, S::unate};
  CHECK(senses == expected);
}

TEST_CASE("reference report: a group the Liberty lacks fails naming file and line", "[reference]") {
  const refin::liberty::Group library = refin::liberty::read_file(case_path("small.lib"));
  auto message = [&](const std::string& name) {
    return error_of([&] { classify_rows(read_reference_csv(case_path(name)), library, case_path("small.lib")); });
  };

  SECTION("when group") {
    const std::string text = message("missing_group.csv");
    CHECK_THAT(text, ContainsSubstring("missing_group.csv:3:"));
    CHECK_THAT(text, ContainsSubstring("related_pin B and when A1&!A2"));
    CHECK_THAT(text, ContainsSubstring("small.lib"));
  }
  SECTION("cell") {
    CHECK_THAT(message("missing_cell.csv"), ContainsSubstring("missing_cell.csv:3: cell NAND2x1_T is not in"));
  }
  SECTION("arc without a dash") {
    CHECK_THAT(message("bad_arc.csv"), ContainsSubstring("bad_arc.csv:3: arc 'AY'"));
  }
  SECTION("timing group without timing_sense") {
    const refin::liberty::Group no_sense = refin::liberty::read_file(case_path("no_sense.lib"));
    const std::string text = error_of(
        [&] { classify_rows(read_reference_csv(case_path("no_sense.csv")), no_sense, case_path("no_sense.lib")); });
    CHECK_THAT(text, ContainsSubstring("no_sense.lib:7:"));
    CHECK_THAT(text, ContainsSubstring("has no timing_sense"));
  }
}

// BINS

TEST_CASE("reference report: each bin holds its lower edge", "[reference]") {
  const double low = -std::numeric_limits<double>::infinity();
  const double high = std::numeric_limits<double>::infinity();
  for (std::size_t i = 0; i < bin_edges.size(); ++i) {
    const double edge = bin_edges[i];
    INFO("edge " << edge);
    CHECK(error_bin(edge) == i + 1);
    CHECK(error_bin(std::nextafter(edge, low)) == i);
    CHECK(error_bin(std::nextafter(edge, high)) == i + 1);
  }
  CHECK(error_bin(-1000) == 0);
  CHECK(error_bin(1000) == bin_count - 1);

  CHECK(bin_label(0) == "< -25");
  CHECK(bin_label(1) == "-25 to -10");
  CHECK(bin_label(5) == "0 to 2");
  CHECK(bin_label(bin_count - 1) == ">= 25");
}

TEST_CASE("reference report: CSV entries on and beside every bin edge", "[reference]") {
  // Own values 100 + edge - 0.01, 100 + edge and 100 + edge + 0.01 against a kit value of 100,
  // with 74.99 alone below -25 and 125, 125.01 in the last bin.
  const ReferenceFigures figures = figures_of("edges.csv");
  const ClassFigures& figure = class_of(figures, "cell_rise", SenseClass::unate);

  CHECK(figure.entries == 27);
  CHECK(figure.histogram == Histogram{1, 3, 3, 3, 3, 3, 3, 3, 3, 2});
}

// FIGURES

TEST_CASE("reference report: class figures of the small CSV", "[reference]") {
  const ReferenceFigures figures = figures_of("small.csv");
  REQUIRE(figures.classes.size() == 12);
  CHECK(figures.entries == 14);

  SECTION("cell_rise unate") {
    // Errors +3, -2, +10, +0.4: |error| sorted 0.4, 2, 3, 10 gives median 2.5; mean 11.4 / 4 = 2.85.
    const ClassFigures& figure = class_of(figures, "cell_rise", SenseClass::unate);
    CHECK(figure.entries == 4);
    CHECK(figure.median_abs == Approx(2.5));
    CHECK(figure.mean_signed == Approx(2.85));
    CHECK(figure.worst_abs == Approx(10));
    CHECK(figure.worst.cell == "AO21x1_T");
    CHECK(figure.worst.arc == "B-Y");
    CHECK(figure.worst.index == "0 0");
    CHECK(figure.histogram == Histogram{0, 0, 0, 0, 1, 1, 1, 0, 1, 0});
  }
  SECTION("cell_rise when-state") {
    // Errors -5 and 100 * 4 / 40 = +10: median 7.5, mean 2.5; -5 sits on the edge of -5 to -2.
    const ClassFigures& figure = class_of(figures, "cell_rise", SenseClass::when_state);
    CHECK(figure.entries == 2);
    CHECK(figure.median_abs == Approx(7.5));
    CHECK(figure.mean_signed == Approx(2.5));
    CHECK(figure.worst_abs == Approx(10));
    CHECK(figure.worst.arc == "B-Y@(!A1&A2)");
    CHECK(figure.worst.index == "0 1");
    CHECK(figure.histogram == Histogram{0, 0, 0, 1, 0, 0, 0, 0, 1, 0});
  }
  SECTION("cell_rise non-unate") {
    // Errors +30, -20, +1: median 20, mean 11 / 3.
    const ClassFigures& figure = class_of(figures, "cell_rise", SenseClass::non_unate);
    CHECK(figure.entries == 3);
    CHECK(figure.median_abs == Approx(20));
    CHECK(figure.mean_signed == Approx(11.0 / 3));
    CHECK(figure.worst_abs == Approx(30));
    CHECK(figure.worst.cell == "XOR2x1_T");
    CHECK(figure.worst.arc == "A-Y@(!B)");
    CHECK(figure.histogram == Histogram{0, 1, 0, 0, 0, 1, 0, 0, 0, 1});
  }
  SECTION("cell_fall unate") {
    // Errors 100 * 10 / 40 = +25 and -1: median 13, mean 12; +25 sits on the edge of the last bin.
    const ClassFigures& figure = class_of(figures, "cell_fall", SenseClass::unate);
    CHECK(figure.entries == 2);
    CHECK(figure.median_abs == Approx(13));
    CHECK(figure.mean_signed == Approx(12));
    CHECK(figure.worst_abs == Approx(25));
    CHECK(figure.worst.cell == "INVx1_T");
    CHECK(figure.histogram == Histogram{0, 0, 0, 0, 1, 0, 0, 0, 0, 1});
  }
  SECTION("single entries and empty classes") {
    // cell_fall when-state -5; rise_transition non-unate -28; fall_transition unate exactly 0.
    CHECK(class_of(figures, "cell_fall", SenseClass::when_state).mean_signed == Approx(-5));
    CHECK(class_of(figures, "rise_transition", SenseClass::non_unate).median_abs == Approx(28));
    CHECK(class_of(figures, "rise_transition", SenseClass::non_unate).histogram ==
          Histogram{1, 0, 0, 0, 0, 0, 0, 0, 0, 0});
    CHECK(class_of(figures, "fall_transition", SenseClass::unate).histogram ==
          Histogram{0, 0, 0, 0, 0, 1, 0, 0, 0, 0});
    CHECK(class_of(figures, "cell_fall", SenseClass::non_unate).entries == 0);
    CHECK(class_of(figures, "rise_transition", SenseClass::unate).entries == 0);
  }
  SECTION("over all entries") {
    // |error| sorted 0, 0.4, 1, 1, 2, 3, 5, 5, 10, 10, 20, 25, 28, 30: median 5.
    // The largest class median is rise_transition non-unate, 28.
    CHECK(figures.median_abs == Approx(5));
    const ClassFigures& largest = figures.classes[figures.largest_median];
    CHECK(largest.table == "rise_transition");
    CHECK(largest.sense == SenseClass::non_unate);
  }
}

TEST_CASE("reference report: the worst entry does not depend on row order", "[reference]") {
  const ReferenceRow smaller = row_of("cell_rise", "0 1", 109, 100);   // +9
  const ReferenceRow larger = row_of("cell_rise", "0 2", 88, 100);     // -12
  const std::vector<SenseClass> senses(2, SenseClass::unate);

  for (const auto& rows : {std::vector<ReferenceRow>{smaller, larger}, std::vector<ReferenceRow>{larger, smaller}}) {
    const ReferenceFigures figures = reference_figures(table_of(rows), senses);
    const ClassFigures& figure = class_of(figures, "cell_rise", SenseClass::unate);
    CHECK(figure.worst_abs == Approx(12));
    CHECK(figure.worst.index == "0 2");
  }

  SECTION("equal magnitudes keep the first row") {
    const ReferenceRow above = row_of("cell_rise", "1 1", 105, 100);
    const ReferenceRow below = row_of("cell_rise", "1 2", 95, 100);
    CHECK(class_of(reference_figures(table_of({above, below}), senses), "cell_rise", SenseClass::unate)
              .worst.index == "1 1");
    CHECK(class_of(reference_figures(table_of({below, above}), senses), "cell_rise", SenseClass::unate)
              .worst.index == "1 2");
  }
}

TEST_CASE("reference report: the largest class median does not depend on class order", "[reference]") {
  const std::vector<SenseClass> senses = {SenseClass::unate, SenseClass::non_unate};

  SECTION("larger in the earlier class") {
    const ReferenceTable table = table_of({row_of("cell_rise", "0 0", 108, 100), row_of("fall_transition", "0 0", 97, 100)});
    const ReferenceFigures figures = reference_figures(table, senses);
    CHECK(figures.classes[figures.largest_median].table == "cell_rise");
    CHECK(figures.classes[figures.largest_median].median_abs == Approx(8));
  }
  SECTION("larger in the later class") {
    const ReferenceTable table = table_of({row_of("cell_rise", "0 0", 103, 100), row_of("fall_transition", "0 0", 92, 100)});
    const ReferenceFigures figures = reference_figures(table, senses);
    CHECK(figures.classes[figures.largest_median].table == "fall_transition");
    CHECK(figures.classes[figures.largest_median].sense == SenseClass::non_unate);
    CHECK(figures.classes[figures.largest_median].median_abs == Approx(8));
  }
}

TEST_CASE("reference report: figures refuse rows they cannot place", "[reference]") {
  const std::vector<SenseClass> one = {SenseClass::unate};

  CHECK_THAT(error_of([&] { reference_figures(table_of({row_of("cell_rise", "0 0", 1, 1)}), {}); }),
             ContainsSubstring("0 sense classes for 1 rows"));
  CHECK_THAT(error_of([&] { reference_figures(table_of({row_of("cell_rise", "0 0", 1, 0)}), one); }),
             ContainsSubstring("memory.csv:2: relative error is not finite"));
  CHECK_THAT(error_of([&] { reference_figures(table_of({row_of("cell_slope", "0 0", 1, 1)}), one); }),
             ContainsSubstring("memory.csv:2: table 'cell_slope' is unknown"));
  CHECK_THAT(error_of([&] { reference_figures(table_of({}), {}); }), ContainsSubstring("memory.csv: no rows"));
}

// MARKDOWN

TEST_CASE("reference report: markdown of the small CSV", "[reference]") {
  const std::string text = reference_markdown(figures_of("small.csv"));

  CHECK_THAT(text, ContainsSubstring("over the 14 entries of `small.csv`"));
  CHECK_THAT(text, ContainsSubstring("| table | class | entries | median \\|error\\| % | mean error % | "
                                     "worst \\|error\\| % | worst at | < -25 | -25 to -10 | -10 to -5 | -5 to -2 | "
                                     "-2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 25 | >= 25 |\n"));
  CHECK_THAT(text, ContainsSubstring("| cell_rise | unate | 4 | 2.50 | 2.85 | 10.00 | `AO21x1_T B-Y` at 0 0 | "
                                     "0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 1 | 0 |\n"));
  CHECK_THAT(text, ContainsSubstring("| cell_rise | non-unate | 3 | 20.00 | 3.67 | 30.00 | `XOR2x1_T A-Y@(!B)` at 0 0 | "
                                     "0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 |\n"));
  CHECK_THAT(text, ContainsSubstring("| cell_fall | non-unate | 0 | - | - | - | - | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |\n"));
  CHECK_THAT(text, ContainsSubstring("hold their lower edge"));
  CHECK_THAT(text, ContainsSubstring("Median |error| over all 14 delay and slew entries: 5.00 %; the largest class "
                                     "median is rise_transition non-unate, 28.00 %.\n"));
  CHECK_THAT(text, !ContainsSubstring("pass") && !ContainsSubstring("fail"));

  std::istringstream lines(text);
  std::string line;
  std::size_t class_rows = 0;
  while (std::getline(lines, line))
    if (line.rfind("| cell_", 0) == 0 || line.rfind("| rise_", 0) == 0 || line.rfind("| fall_", 0) == 0) ++class_rows;
  CHECK(class_rows == 12);
}

TEST_CASE("reference report: the file writer matches the markdown and fails on bad input", "[reference]") {
  const std::string output =
      (std::filesystem::temp_directory_path() / ("refin_reference_" + std::to_string(::getpid()) + ".md")).string();

  REQUIRE(write_reference_report(case_path("small.csv"), case_path("small.lib"), output) == 0);
  std::ifstream in(output);
  std::stringstream written;
  written << in.rdbuf();
  CHECK(written.str() == std::string(kReferenceReportFirstLine) + "\n\n" + reference_markdown(figures_of("small.csv")));
  std::filesystem::remove(output);

  CHECK_THAT(error_of([&] { write_reference_report(case_path("zero_kit.csv"), case_path("small.lib"), output); }),
             ContainsSubstring("zero_kit.csv:3:"));
  CHECK_THAT(error_of([&] { write_reference_report(case_path("small.csv"), case_path("absent.lib"), output); }),
             ContainsSubstring("absent.lib"));
  CHECK_THAT(error_of([&] {
               write_reference_report(case_path("small.csv"), case_path("small.lib"), "/nonexistent/folder/report.md");
             }),
             ContainsSubstring("/nonexistent/folder/report.md: cannot write"));
  CHECK_FALSE(std::filesystem::exists(output));
}

TEST_CASE("reference report: a negative kit value keeps the sign of own minus kit") {
  refin::check::ReferenceRow row;
  row.own_ps = 2.7;
  row.kit_ps = -2.5;
  CHECK(refin::check::error_percent(row) > 0);
  row.own_ps = -3.0;
  CHECK(refin::check::error_percent(row) < 0);
}

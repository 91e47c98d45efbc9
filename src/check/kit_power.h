#pragma once

#include <array>
#include <cstddef>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "check/reference_report.h"
#include "check/statistics.h"

namespace refin::check {

// CONDITIONS

using Literals = std::map<std::string, bool>;   // pin to polarity, false for a negated pin

// Input literals of a when condition; literals on the given output pins are dropped. Throws
// std::runtime_error starting with `where` on anything but a conjunction of the cell's pins,
// on an empty condition, or on a pin given both ways.
Literals input_literals(const std::string& when, const std::set<std::string>& inputs,
                        const std::set<std::string>& outputs, const std::string& where);

std::string literals_text(const Literals& literals);   // "!A1&A2" in pin order, empty for none

// ENTRIES

// Rail and table of an entry that sums both rails and both edges
inline const std::string summed_rail = "VDD+VSS";
inline const std::string summed_table = "rise+fall";

struct InternalEntry {
  std::string cell;
  std::string arc;           // A-Y, or B-Y@(!A1&A2)
  std::string rail;          // VDD, VSS or summed_rail
  std::string table;         // rise_power, fall_power or summed_table
  SenseClass sense = SenseClass::unate;
  double transition = 0;     // shipped index_1
  double load = 0;           // shipped index_2
  double own = 0;            // fJ
  double kit = 0;            // fJ
};

struct LeakageEntry {
  std::string cell;
  std::string state;         // !A&B
  double own = 0;            // pW
  double kit = 0;            // pW
};

struct HiddenEntry {
  std::string cell;
  std::string pin;
  std::string state;         // our condition, A1&!B
  std::string rail;
  std::string table;
  double transition = 0;
  double own = 0;            // fJ
  double kit = 0;            // fJ
};

struct SummedCell {
  std::string cell;
  std::string kit_path;
  bool hidden = false;       // hidden power summed as well
};

struct KitPowerData {
  std::string own_path;
  std::vector<std::string> kit_paths;   // in order of first use
  std::vector<std::string> cells;       // our library order
  std::vector<InternalEntry> internal;
  std::vector<LeakageEntry> leakage;
  std::vector<HiddenEntry> hidden;
  std::vector<SummedCell> summed;       // cells the kit books on VDD alone, our library order
  std::vector<std::string> defaults_left_out;   // kit groups without when beside its when groups, "file name:line what"
};

// Matches every internal_power group of an output pin, every hidden (input-pin) internal_power
// group and every VDD leakage_power group with a when between our library and the newest
// shipped file holding each cell, and takes our tables at the shipped grid points.
//
// Conditions match as sets of input literals. A shipped condition that names fewer inputs than
// ours also matches when all its literals are in ours: the kit writes some hidden conditions as
// cubes, (A2 * B2 * Y) of OA22x2 covering two of our minterms over A2, B1 and B2.
//
// A shipped cell whose output arcs have no VSS internal_power group, where ours has them, books
// its energy on VDD with its own split between the edges. Each of its arcs gives one entry per
// grid point, our VDD and VSS rise_power and fall_power summed against the kit's VDD rise_power
// plus fall_power. Its hidden power is summed the same way when the kit's hidden groups of the
// cell are on VDD alone too, and the kit's hidden group without when on a pin that also has when
// groups is then left out.
//
// Throws std::runtime_error naming both files when a group on either side has no counterpart,
// and on a shipped grid point missing from our grid, a zero kit value, differing table axes or
// anything the reader refuses.
KitPowerData collect_kit_power(const std::string& our_liberty, const std::string& nldm_folder,
                               const std::string& flavour, const std::string& process);


// BINS

constexpr std::size_t power_bin_count = 8;
constexpr std::array<double, power_bin_count - 1> internal_bin_edges = {-100, -40, -10, 0, 10, 40, 100};  // percent
constexpr std::array<double, power_bin_count - 1> hidden_bin_edges = {-0.05, -0.02, -0.01, 0, 0.01, 0.02, 0.05};  // fJ

// Each bin holds its lower edge: -40 goes to -40 to -10, 100 to the last bin.
std::size_t internal_bin(double percent);
std::size_t hidden_bin(double difference_fj);
std::string internal_bin_label(std::size_t bin);
std::string hidden_bin_label(std::size_t bin);

using PowerHistogram = std::array<std::size_t, power_bin_count>;

// FIGURES

constexpr double internal_bound_percent = 40;
constexpr double leakage_bound_percent = 80;

struct InternalClass {
  std::string rail;
  std::string table;
  SenseClass sense = SenseClass::unate;
  std::size_t entries = 0;
  double median_abs = 0;     // percent
  double mean_signed = 0;    // percent
  double worst_abs = 0;      // percent
  InternalEntry worst;       // first entry in data order with the largest |error|
  PowerHistogram histogram{};
};

struct CellFigure {
  std::string cell;
  std::size_t entries = 0;
  double median_abs = 0;     // percent
};

struct KitPowerFigures {
  std::vector<InternalClass> classes;   // rail by table by sense class, empty ones kept, summed last if any
  std::vector<CellFigure> cells;
  std::size_t furthest_cell = 0;        // largest median; the first wins a tie
  std::size_t internal_entries = 0;
  std::size_t summed_entries = 0;       // of internal_entries
  double internal_median_abs = 0;
  bool internal_pass = false;

  std::size_t leakage_states = 0;
  double leakage_median_abs = 0;
  bool leakage_pass = false;

  std::size_t hidden_entries = 0;
  double hidden_median_abs = 0;         // fJ
  double hidden_worst_abs = 0;          // fJ
  HiddenEntry hidden_worst;             // first entry with the largest |difference|
  PowerHistogram hidden_histogram{};
};

// Throws std::runtime_error when there is no internal-power entry or no leakage state to gate.
KitPowerFigures kit_power_figures(const KitPowerData& data);

std::string kit_power_markdown(const KitPowerData& data, const KitPowerFigures& figures);

// The first line of the written report, by which a later run knows the file as its own
inline constexpr const char* kKitPowerFirstLine = "<!-- written by refin kit-power -->";

// Writes the markdown and returns 0 when both gates hold, 1 when either misses; throws
// std::runtime_error on bad input or an output that cannot be written, and before reading anything on an output
// that is the library or any other file than a report of refin kit-power.
int write_kit_power_report(const std::string& our_liberty, const std::string& nldm_folder,
                           const std::string& flavour, const std::string& process,
                           const std::string& output_markdown);

}  // namespace refin::check

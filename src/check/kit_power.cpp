#include "check/kit_power.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "run/markdown.h"
#include "check/statistics.h"
#include "run/output_folder.h"
#include "run/version.h"
#include "liberty/reader.h"
#include "liberty/table.h"

namespace refin::check {

using run::cell_text;
using run::fixed;

namespace {

using liberty::Attribute;
using liberty::Group;
using liberty::Table;

const std::array<std::string, 2> rail_names = {"VDD", "VSS"};
const std::array<std::string, 2> power_tables = {"rise_power", "fall_power"};
constexpr std::array<SenseClass, 3> sense_order = {SenseClass::unate, SenseClass::when_state,
                                                   SenseClass::non_unate};

[[noreturn]] void fail(const std::string& file, int line, const std::string& reason) {
  throw std::runtime_error(file + ":" + std::to_string(line) + ": " + reason);
}

std::string value_or(const Group& group, const std::string& attribute, const std::string& fallback) {
  return group.attribute(attribute) ? group.value(attribute) : fallback;
}

std::string number_text(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

bool is_name_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']';
}

// LIBRARY SIDES

struct Side {
  std::string path;
  const Group* library = nullptr;
  const Group* cell = nullptr;
  std::string cell_name;
  std::set<std::string> inputs;
  std::set<std::string> outputs;
};

Side side_of(const std::string& path, const Group& library, const Group& cell) {
  Side side;
  side.path = path;
  side.library = &library;
  side.cell = &cell;
  side.cell_name = cell.args.empty() ? "" : cell.args.front();
  for (const Group* pin : cell.children("pin")) {
    if (pin->args.empty()) fail(path, pin->line, "pin group of cell " + side.cell_name + " has no name");
    const std::string name = pin->args.front();
    const std::string direction = value_or(*pin, "direction", "");
    if (direction == "input")
      side.inputs.insert(name);
    else if (direction == "output")
      side.outputs.insert(name);
    else
      fail(path, pin->line,
           "pin " + name + " of cell " + side.cell_name + " has direction '" + direction + "', neither input nor output");
  }
  return side;
}

// POWER GROUPS

struct PowerGroup {
  const Group* group = nullptr;
  std::string kind;          // internal_power, hidden internal_power, leakage_power
  std::string pin;
  std::string related;       // output arcs only
  std::string rail;
  std::string when;          // as written, empty for none
  Literals condition;
};

std::string describe(const PowerGroup& power, const Side& side) {
  std::string text = power.kind + " group of " + side.cell_name;
  if (!power.pin.empty()) text += " pin " + power.pin;
  text += " (";
  if (!power.related.empty()) text += "related_pin " + power.related + ", ";
  text += power.rail + ", " + (power.when.empty() ? "no when" : "when " + power.when) + ")";
  return text;
}

std::string trimmed(const std::string& text) {
  const std::size_t first = text.find_first_not_of(" \t");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

PowerGroup power_group(const Group& group, const std::string& kind, const std::string& pin,
                       const std::string& related, const Side& side) {
  PowerGroup power;
  power.group = &group;
  power.kind = kind;
  power.pin = pin;
  power.related = related;

  const Attribute* rail = group.attribute("related_pg_pin");
  if (!rail)
    fail(side.path, group.line,
         kind + " group of " + side.cell_name + (pin.empty() ? "" : " pin " + pin) + " has no related_pg_pin");
  power.rail = group.value("related_pg_pin");

  if (const Attribute* when = group.attribute("when")) {
    power.when = group.value("when");
    power.condition = input_literals(power.when, side.inputs, side.outputs, side.path + ":" + std::to_string(when->line));
  }
  return power;
}

void require_rail(const PowerGroup& power, const Side& side) {
  if (std::find(rail_names.begin(), rail_names.end(), power.rail) == rail_names.end())
    fail(side.path, power.group->line, describe(power, side) + " has related_pg_pin " + power.rail + ", neither VDD nor VSS");
}

std::vector<PowerGroup> output_groups(const Side& side) {
  std::vector<PowerGroup> groups;
  for (const Group* pin : side.cell->children("pin")) {
    const std::string name = pin->args.front();
    if (!side.outputs.count(name)) continue;
    for (const Group* power : pin->children("internal_power")) {
      if (!power->attribute("related_pin"))
        fail(side.path, power->line, "internal_power group of " + side.cell_name + " pin " + name + " has no related_pin");
      groups.push_back(power_group(*power, "internal_power", name, trimmed(power->value("related_pin")), side));
      require_rail(groups.back(), side);
    }
  }
  return groups;
}

std::vector<PowerGroup> hidden_groups(const Side& side) {
  std::vector<PowerGroup> groups;
  for (const Group* pin : side.cell->children("pin")) {
    const std::string name = pin->args.front();
    if (!side.inputs.count(name)) continue;
    for (const Group* power : pin->children("internal_power")) {
      groups.push_back(
          power_group(*power, "hidden internal_power", name, trimmed(value_or(*power, "related_pin", "")), side));
      require_rail(groups.back(), side);
    }
  }
  return groups;
}

// The kit adds VSS groups of value 0 and a default group per cell; only VDD states compare.
std::vector<PowerGroup> leakage_groups(const Side& side) {
  std::vector<PowerGroup> groups;
  for (const Group* leakage : side.cell->children("leakage_power")) {
    if (!leakage->attribute("related_pg_pin"))
      fail(side.path, leakage->line, "leakage_power group of " + side.cell_name + " has no related_pg_pin");
    if (leakage->value("related_pg_pin") != "VDD" || !leakage->attribute("when")) continue;
    groups.push_back(power_group(*leakage, "leakage_power", "", "", side));
  }
  return groups;
}

// MATCHING

struct Pair {
  const PowerGroup* own = nullptr;
  const PowerGroup* kit = nullptr;
};

bool same_bucket(const PowerGroup& a, const PowerGroup& b) {
  return a.pin == b.pin && a.related == b.related && a.rail == b.rail;
}

// A kit condition without literals stands only for a group without when.
bool covers(const Literals& kit, const Literals& own) {
  if (kit.empty()) return own.empty();
  for (const auto& [pin, polarity] : kit) {
    const auto found = own.find(pin);
    if (found == own.end() || found->second != polarity) return false;
  }
  return true;
}

void refuse_repeats(const std::vector<PowerGroup>& groups, const Side& side) {
  for (std::size_t j = 1; j < groups.size(); ++j)
    for (std::size_t i = 0; i < j; ++i)
      if (same_bucket(groups[i], groups[j]) && groups[i].condition == groups[j].condition)
        fail(side.path, groups[j].group->line,
             describe(groups[j], side) + " repeats the condition of the one at line " +
                 std::to_string(groups[i].group->line));
}

std::vector<Pair> match_groups(const std::vector<PowerGroup>& own, const Side& own_side,
                               const std::vector<PowerGroup>& kit, const Side& kit_side) {
  refuse_repeats(own, own_side);
  refuse_repeats(kit, kit_side);

  std::vector<Pair> pairs;
  std::vector<bool> used(kit.size(), false);
  for (const PowerGroup& group : own) {
    std::vector<std::size_t> exact, covering;
    for (std::size_t k = 0; k < kit.size(); ++k) {
      if (!same_bucket(group, kit[k])) continue;
      if (kit[k].condition == group.condition)
        exact.push_back(k);
      else if (covers(kit[k].condition, group.condition))
        covering.push_back(k);
    }

    const std::vector<std::size_t>& found = exact.empty() ? covering : exact;
    if (found.empty())
      fail(own_side.path, group.group->line, describe(group, own_side) + " has no counterpart in " + kit_side.path);
    if (found.size() > 1)
      fail(own_side.path, group.group->line,
           describe(group, own_side) + " is covered by both " + kit_side.path + ":" +
               std::to_string(kit[found[0]].group->line) + " and line " + std::to_string(kit[found[1]].group->line));
    used[found.front()] = true;
    pairs.push_back({&group, &kit[found.front()]});
  }

  for (std::size_t k = 0; k < kit.size(); ++k)
    if (!used[k])
      fail(kit_side.path, kit[k].group->line, describe(kit[k], kit_side) + " has no counterpart in " + own_side.path);
  return pairs;
}

// TABLES

struct TablePair {
  std::string name;
  Table own;
  Table kit;
  int own_line = 0;
  int kit_line = 0;
};

const Group& template_of(const Side& side, const Group& table) {
  if (table.args.empty())
    fail(side.path, table.line, table.type + " of cell " + side.cell_name + " names no template");
  for (const char* type : {"power_lut_template", "lu_table_template"})
    if (const Group* found = side.library->child(type, table.args.front())) return *found;
  fail(side.path, table.line, table.type + " of cell " + side.cell_name + " names template " + table.args.front() +
                                  ", which the library does not define");
}

Table read_table_of(const Side& side, const Group& table, const Group& lu_template) {
  try {
    return liberty::read_table(table, &lu_template);
  } catch (const liberty::ParseError& error) {
    throw std::runtime_error(side.path + ": " + error.what());
  }
}

bool on_axis(const std::vector<double>& axis, double value) {
  for (double point : axis)
    if (std::fabs(point - value) <= 1e-9 * std::max(1.0, std::fabs(value))) return true;
  return false;
}

void require_axes(const TablePair& tables, const PowerGroup& own_group, const Side& own, const Side& kit,
                  std::size_t dimensions) {
  const std::array<const std::vector<double>*, 2> own_axes = {&tables.own.index_1, &tables.own.index_2};
  const std::array<const std::vector<double>*, 2> kit_axes = {&tables.kit.index_1, &tables.kit.index_2};
  const std::string what = tables.name + " of " + describe(own_group, own);
  for (std::size_t axis = 0; axis < 2; ++axis) {
    const std::string index = "index_" + std::to_string(axis + 1);
    const bool wanted = axis < dimensions;
    if (kit_axes[axis]->empty() == wanted)
      fail(kit.path, tables.kit_line, "the counterpart of " + what + (wanted ? " has no " : " has an ") + index);
    if (own_axes[axis]->empty() == wanted)
      fail(own.path, tables.own_line, what + (wanted ? " has no " : " has an ") + index);
    for (double point : *kit_axes[axis])
      if (!on_axis(*own_axes[axis], point))
        fail(own.path, tables.own_line,
             what + " lacks the shipped " + index + " point " + number_text(point) + " of " + kit.path + ":" +
                 std::to_string(tables.kit_line));
  }
}

std::vector<TablePair> table_pairs(const Pair& pair, const Side& own, const Side& kit, std::size_t dimensions) {
  std::vector<TablePair> result;
  for (const std::string& name : power_tables) {
    const std::vector<const Group*> own_groups = pair.own->group->children(name);
    const std::vector<const Group*> kit_groups = pair.kit->group->children(name);
    if (own_groups.size() > 1) fail(own.path, own_groups[1]->line, "second " + name + " in " + describe(*pair.own, own));
    if (kit_groups.size() > 1) fail(kit.path, kit_groups[1]->line, "second " + name + " in " + describe(*pair.kit, kit));
    if (own_groups.empty() && kit_groups.empty()) continue;
    if (own_groups.empty())
      fail(kit.path, kit_groups[0]->line,
           describe(*pair.kit, kit) + " has " + name + " and its counterpart at " + own.path + ":" +
               std::to_string(pair.own->group->line) + " has none");
    if (kit_groups.empty())
      fail(own.path, own_groups[0]->line,
           describe(*pair.own, own) + " has " + name + " and its counterpart at " + kit.path + ":" +
               std::to_string(pair.kit->group->line) + " has none");

    const Group& own_template = template_of(own, *own_groups[0]);
    const Group& kit_template = template_of(kit, *kit_groups[0]);
    for (const char* variable : {"variable_1", "variable_2"}) {
      const std::string own_variable = value_or(own_template, variable, "");
      const std::string kit_variable = value_or(kit_template, variable, "");
      if (own_variable != kit_variable)
        fail(own.path, own_template.line,
             "template " + own_template.args.front() + " has " + variable + " '" + own_variable + "' where " +
                 kit.path + ":" + std::to_string(kit_template.line) + " has '" + kit_variable + "'");
    }

    TablePair tables;
    tables.name = name;
    tables.own = read_table_of(own, *own_groups[0], own_template);
    tables.kit = read_table_of(kit, *kit_groups[0], kit_template);
    tables.own_line = own_groups[0]->line;
    tables.kit_line = kit_groups[0]->line;
    require_axes(tables, *pair.own, own, kit, dimensions);
    result.push_back(std::move(tables));
  }
  if (result.empty())
    fail(own.path, pair.own->group->line,
         describe(*pair.own, own) + " and its counterpart at " + kit.path + ":" + std::to_string(pair.kit->group->line) +
             " have neither rise_power nor fall_power");
  return result;
}

// SUMS OVER RAILS AND EDGES

bool has_rail(const std::vector<PowerGroup>& groups, const std::string& rail) {
  return std::any_of(groups.begin(), groups.end(), [&](const PowerGroup& group) { return group.rail == rail; });
}

// A kit cell without VSS groups, against ours with them, has its own split between rails and edges.
bool booked_on_vdd_alone(const std::vector<PowerGroup>& own, const std::vector<PowerGroup>& kit) {
  return !kit.empty() && !has_rail(kit, "VSS") && has_rail(own, "VSS");
}

std::vector<PowerGroup> on_rail(const std::vector<PowerGroup>& groups, const std::string& rail) {
  std::vector<PowerGroup> result;
  for (const PowerGroup& group : groups)
    if (group.rail == rail) result.push_back(group);
  return result;
}

const PowerGroup& partner_of(const PowerGroup& group, const std::vector<PowerGroup>& groups, const Side& side) {
  const std::string rail = group.rail == "VDD" ? "VSS" : "VDD";
  for (const PowerGroup& other : groups)
    if (other.rail == rail && other.pin == group.pin && other.related == group.related &&
        other.condition == group.condition)
      return other;
  fail(side.path, group.group->line,
       describe(group, side) + " has no " + rail + " group of the same arc and condition to be summed with");
}

bool same_axis(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.size() != b.size()) return false;
  for (double point : b)
    if (!on_axis(a, point)) return false;
  return true;
}

struct SummedTables {
  std::vector<Table> own;    // VDD rise and fall, then VSS rise and fall
  Table kit_rise;
  Table kit_fall;
  int kit_line = 0;
};

SummedTables summed_tables(const Pair& vdd, const Pair& vss, const Side& own, const Side& kit, std::size_t dimensions) {
  SummedTables summed;
  int fall_line = 0;
  for (const Pair& pair : {vdd, vss}) {
    const std::vector<TablePair> tables = table_pairs(pair, own, kit, dimensions);
    if (tables.size() != power_tables.size())
      fail(kit.path, tables.front().kit_line,
           describe(*pair.kit, kit) + " has " + tables.front().name + " alone, so the two edges cannot be summed");
    for (const TablePair& table : tables) summed.own.push_back(table.own);
    summed.kit_rise = tables[0].kit;
    summed.kit_fall = tables[1].kit;
    summed.kit_line = tables[0].kit_line;
    fall_line = tables[1].kit_line;
  }
  if (!same_axis(summed.kit_rise.index_1, summed.kit_fall.index_1) ||
      !same_axis(summed.kit_rise.index_2, summed.kit_fall.index_2))
    fail(kit.path, fall_line,
         "fall_power of " + describe(*vdd.kit, kit) + " is not on the grid of its rise_power, so the two edges cannot "
         "be summed");
  return summed;
}

// Our VDD groups matched with the kit's, after every group of ours has found its other rail.
std::vector<Pair> match_summed(const std::vector<PowerGroup>& own, const std::vector<PowerGroup>& own_vdd,
                               const Side& own_side, const std::vector<PowerGroup>& kit, const Side& kit_side) {
  refuse_repeats(own, own_side);
  for (const PowerGroup& group : own) partner_of(group, own, own_side);
  return match_groups(own_vdd, own_side, kit, kit_side);
}

// SENSE CLASS

enum class Sense { positive, negative, non };

Sense sense_of(const Group& timing, const Side& side) {
  const Attribute* found = timing.attribute("timing_sense");
  if (!found)
    fail(side.path, timing.line,
         "timing group of " + side.cell_name + " (related_pin " + value_or(timing, "related_pin", "none") +
             ") has no timing_sense");
  const std::string sense = timing.value("timing_sense");
  if (sense == "positive_unate") return Sense::positive;
  if (sense == "negative_unate") return Sense::negative;
  if (sense == "non_unate") return Sense::non;
  fail(side.path, found->line, "timing_sense '" + sense + "' is none of positive_unate, negative_unate, non_unate");
}

SenseClass classify(const PowerGroup& power, const Side& own) {
  const Group* pin = own.cell->child("pin", power.pin);
  bool positive = false, negative = false, same_found = false, same_non = false;
  Sense same_sense = Sense::non;
  for (const Group* timing : pin->children("timing")) {
    if (!relates_to(*timing, power.related)) continue;
    const Sense sense = sense_of(*timing, own);
    positive = positive || sense == Sense::positive;
    negative = negative || sense == Sense::negative;

    Literals condition;
    if (const Attribute* when = timing->attribute("when"))
      condition = input_literals(timing->value("when"), own.inputs, own.outputs, own.path + ":" + std::to_string(when->line));
    if (condition != power.condition) continue;
    same_non = same_non || sense == Sense::non || (same_found && sense != same_sense);
    same_sense = sense;
    same_found = true;
  }

  if (!same_found)
    fail(own.path, power.group->line,
         describe(power, own) + " has no timing group of the same arc and condition, so its class is unknown");
  if (same_non) return SenseClass::non_unate;
  if (power.condition.empty()) return SenseClass::unate;
  return positive && negative ? SenseClass::non_unate : SenseClass::when_state;
}

// ENTRIES

double single_number(const Group& group, const std::string& name, const Side& side) {
  const Attribute* found = group.attribute(name);
  if (!found) fail(side.path, group.line, group.type + " group of " + side.cell_name + " has no " + name);
  const std::string text = group.value(name);
  std::vector<double> numbers;
  try {
    numbers = liberty::parse_list(text);
  } catch (const liberty::ParseError& error) {
    fail(side.path, found->line, name + ": " + error.what());
  }
  if (numbers.size() != 1) fail(side.path, found->line, name + " '" + text + "' is not one number");
  return numbers.front();
}

// A kit group without when beside when groups of the same arc and rail is a default, which no state of ours
// stands for; it is left out, and listed, unless ours writes a default for that arc too.
std::vector<PowerGroup> without_defaults(const std::vector<PowerGroup>& kit, const std::vector<PowerGroup>& own,
                                         const Side& kit_side, std::vector<std::string>& left_out) {
  std::vector<PowerGroup> result;
  for (const PowerGroup& group : kit) {
    const auto same_arc = [&](const PowerGroup& other) {
      return other.pin == group.pin && other.related == group.related;
    };
    const bool beside_states = std::any_of(kit.begin(), kit.end(), [&](const PowerGroup& other) {
      return same_arc(other) && other.rail == group.rail && !other.when.empty();
    });
    const bool own_default = std::any_of(own.begin(), own.end(), [&](const PowerGroup& other) {
      return same_arc(other) && other.when.empty();
    });
    if (group.when.empty() && beside_states && !own_default) {
      left_out.push_back(std::filesystem::path(kit_side.path).filename().string() + ":" + std::to_string(group.group->line) +
                         " " + describe(group, kit_side));
      continue;
    }
    result.push_back(group);
  }
  return result;
}

bool add_internal(KitPowerData& data, const Side& own, const Side& kit) {
  const std::vector<PowerGroup> own_groups = output_groups(own);
  const std::vector<PowerGroup> kit_groups = without_defaults(output_groups(kit), own_groups, kit, data.defaults_left_out);
  const bool summed = booked_on_vdd_alone(own_groups, kit_groups);
  const std::vector<PowerGroup> own_vdd = on_rail(own_groups, "VDD");
  const std::vector<Pair> pairs =
      summed ? match_summed(own_groups, own_vdd, own, kit_groups, kit) : match_groups(own_groups, own, kit_groups, kit);

  for (const Pair& pair : pairs) {
    const SenseClass sense = classify(*pair.own, own);
    std::string arc = pair.own->related + "-" + pair.own->pin;
    if (!pair.own->condition.empty()) arc += "@(" + literals_text(pair.own->condition) + ")";

    InternalEntry entry;
    entry.cell = own.cell_name;
    entry.arc = arc;
    entry.sense = sense;

    if (summed) {
      const SummedTables tables = summed_tables(pair, {&partner_of(*pair.own, own_groups, own), pair.kit}, own, kit, 2);
      entry.rail = summed_rail;
      entry.table = summed_table;
      for (std::size_t i = 0; i < tables.kit_rise.index_1.size(); ++i)
        for (std::size_t j = 0; j < tables.kit_rise.index_2.size(); ++j) {
          entry.transition = tables.kit_rise.index_1[i];
          entry.load = tables.kit_rise.index_2[j];
          entry.kit = tables.kit_rise.at(i, j) + tables.kit_fall.at(i, j);
          entry.own = 0;
          for (const Table& table : tables.own) entry.own += table.lookup(entry.transition, entry.load);
          if (entry.kit == 0)
            fail(kit.path, tables.kit_line,
                 "rise_power plus fall_power of " + describe(*pair.kit, kit) + " is zero at (" +
                     number_text(entry.transition) + ", " + number_text(entry.load) +
                     "), so the relative error is undefined");
          data.internal.push_back(entry);
        }
      continue;
    }

    entry.rail = pair.own->rail;
    for (const TablePair& tables : table_pairs(pair, own, kit, 2))
      for (std::size_t i = 0; i < tables.kit.index_1.size(); ++i)
        for (std::size_t j = 0; j < tables.kit.index_2.size(); ++j) {
          entry.table = tables.name;
          entry.transition = tables.kit.index_1[i];
          entry.load = tables.kit.index_2[j];
          entry.kit = tables.kit.at(i, j);
          entry.own = tables.own.lookup(entry.transition, entry.load);
          if (entry.kit == 0)
            fail(kit.path, tables.kit_line,
                 tables.name + " of " + describe(*pair.kit, kit) + " is zero at (" + number_text(entry.transition) +
                     ", " + number_text(entry.load) + "), so the relative error is undefined");
          data.internal.push_back(entry);
        }
  }
  return summed;
}

bool add_hidden(KitPowerData& data, const Side& own, const Side& kit, bool summed_cell) {
  const std::vector<PowerGroup> own_groups = hidden_groups(own);
  const std::vector<PowerGroup> kit_groups = without_defaults(hidden_groups(kit), own_groups, kit, data.defaults_left_out);
  const bool summed = summed_cell && booked_on_vdd_alone(own_groups, kit_groups);
  const std::vector<PowerGroup> own_vdd = on_rail(own_groups, "VDD");
  const std::vector<Pair> pairs =
      summed ? match_summed(own_groups, own_vdd, own, kit_groups, kit) : match_groups(own_groups, own, kit_groups, kit);

  for (const Pair& pair : pairs) {
    HiddenEntry entry;
    entry.cell = own.cell_name;
    entry.pin = pair.own->pin;
    entry.state = literals_text(pair.own->condition);

    if (summed) {
      const SummedTables tables = summed_tables(pair, {&partner_of(*pair.own, own_groups, own), pair.kit}, own, kit, 1);
      entry.rail = summed_rail;
      entry.table = summed_table;
      for (std::size_t i = 0; i < tables.kit_rise.index_1.size(); ++i) {
        entry.transition = tables.kit_rise.index_1[i];
        entry.kit = tables.kit_rise.at(i, 0) + tables.kit_fall.at(i, 0);
        entry.own = 0;
        for (const Table& table : tables.own) entry.own += table.lookup(entry.transition);
        data.hidden.push_back(entry);
      }
      continue;
    }

    entry.rail = pair.own->rail;
    for (const TablePair& tables : table_pairs(pair, own, kit, 1))
      for (std::size_t i = 0; i < tables.kit.index_1.size(); ++i) {
        entry.table = tables.name;
        entry.transition = tables.kit.index_1[i];
        entry.kit = tables.kit.at(i, 0);
        entry.own = tables.own.lookup(entry.transition);
        data.hidden.push_back(entry);
      }
  }
  return summed;
}

void add_leakage(KitPowerData& data, const Side& own, const Side& kit) {
  const std::vector<PowerGroup> own_groups = leakage_groups(own);
  const std::vector<PowerGroup> kit_groups = leakage_groups(kit);
  for (const Pair& pair : match_groups(own_groups, own, kit_groups, kit)) {
    LeakageEntry entry;
    entry.cell = own.cell_name;
    entry.state = literals_text(pair.own->condition);
    entry.own = single_number(*pair.own->group, "value", own);
    entry.kit = single_number(*pair.kit->group, "value", kit);
    if (entry.kit == 0)
      fail(kit.path, pair.kit->group->line, describe(*pair.kit, kit) + " has value 0, so the relative error is undefined");
    data.leakage.push_back(entry);
  }
}

// FIGURES

template <std::size_t N>
std::size_t bin_of(const std::array<double, N>& edges, double value) {
  return static_cast<std::size_t>(std::upper_bound(edges.begin(), edges.end(), value) - edges.begin());
}

template <std::size_t N>
std::string label_of(const std::array<double, N>& edges, std::size_t bin) {
  if (bin == 0) return "< " + number_text(edges.front());
  if (bin >= N) return ">= " + number_text(edges.back());
  return number_text(edges[bin - 1]) + " to " + number_text(edges[bin]);
}

// MARKDOWN


std::string file_name(const std::string& path) { return std::filesystem::path(path).filename().string(); }

std::string verdict(bool pass) { return pass ? "PASS" : "FAIL"; }

}  // namespace

// CONDITIONS

Literals input_literals(const std::string& when, const std::set<std::string>& inputs,
                        const std::set<std::string>& outputs, const std::string& where) {
  auto refuse = [&](const std::string& reason) {
    throw std::runtime_error(where + ": when \"" + when + "\" " + reason);
  };

  // Tokens
  std::vector<std::string> tokens;
  bool named = false;
  for (std::size_t i = 0; i < when.size();) {
    const char c = when[i];
    if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (c == '(' || c == ')' || c == '*' || c == '&' || c == '!') {
      tokens.push_back(c == '&' ? "*" : std::string(1, c));
      ++i;
    } else if (is_name_char(c)) {
      std::size_t last = i;
      while (last < when.size() && is_name_char(when[last])) ++last;
      tokens.push_back(when.substr(i, last - i));
      named = true;
      i = last;
    } else {
      refuse(std::string("has '") + c + "', where only a conjunction of pins is understood");
    }
  }
  int depth = 0;
  for (const std::string& token : tokens) {
    if (token == "(") ++depth;
    if (token == ")" && --depth < 0) refuse("closes a parenthesis it never opened");
  }
  if (depth != 0) refuse("leaves a parenthesis open");
  if (!named) refuse("is empty");

  // Conjunction
  // Each place expects a term ("(", a pin or "!" and a pin) or, after a term, "*" or ")".
  Literals literals;
  bool after_term = false;
  for (std::size_t k = 0; k < tokens.size(); ++k) {
    if (after_term) {
      if (tokens[k] == ")") continue;
      if (tokens[k] != "*")
        refuse("has '" + tokens[k] + "' after " + tokens[k - 1] + ", where '*' or the end is expected");
      after_term = false;
      continue;
    }
    if (tokens[k] == "(") continue;
    const bool negated = tokens[k] == "!";
    if (negated && ++k == tokens.size()) refuse("has an empty term");
    if (negated && tokens[k] == "(") refuse("negates a parenthesised term, which is no conjunction of pins");
    const std::string& pin = tokens[k];
    if (!is_name_char(pin.front())) refuse("has an empty term");
    if (!outputs.count(pin)) {
      if (!inputs.count(pin)) refuse("names " + pin + ", which is no input or output pin of the cell");
      const auto found = literals.find(pin);
      if (found != literals.end() && found->second == negated) refuse("gives " + pin + " both ways");
      literals[pin] = !negated;
    }
    after_term = true;
  }
  if (!after_term) refuse("has an empty term");
  return literals;
}

std::string literals_text(const Literals& literals) {
  std::string text;
  for (const auto& [pin, polarity] : literals) {
    if (!text.empty()) text += '&';
    if (!polarity) text += '!';
    text += pin;
  }
  return text;
}

// ENTRIES

KitPowerData collect_kit_power(const std::string& our_liberty, const std::string& nldm_folder,
                               const std::string& flavour, const std::string& process) {
  const Group own_library = liberty::read_file(our_liberty);
  const std::vector<const Group*> cells = own_library.children("cell");
  if (cells.empty()) throw std::runtime_error(our_liberty + ": no cell groups to compare");

  KitPowerData data;
  data.own_path = our_liberty;
  for (const Group* cell : cells) {
    if (cell->args.empty()) fail(our_liberty, cell->line, "cell group has no name");
    const liberty::ShippedCell shipped = liberty::find_shipped_cell(nldm_folder, flavour, process, cell->args.front());
    if (std::find(data.kit_paths.begin(), data.kit_paths.end(), shipped.file.path) == data.kit_paths.end())
      data.kit_paths.push_back(shipped.file.path);
    data.cells.push_back(cell->args.front());

    const Side own = side_of(our_liberty, own_library, *cell);
    const Side kit = side_of(shipped.file.path, shipped.library, *shipped.cell);
    const bool summed = add_internal(data, own, kit);
    const bool hidden_summed = add_hidden(data, own, kit, summed);
    add_leakage(data, own, kit);
    if (summed) data.summed.push_back({own.cell_name, kit.path, hidden_summed});
  }
  return data;
}

// The kit has negative internal energies, so the sign is taken against |kit| and stays "ours is above".

// BINS

std::size_t internal_bin(double percent) { return bin_of(internal_bin_edges, percent); }
std::size_t hidden_bin(double difference_fj) { return bin_of(hidden_bin_edges, difference_fj); }
std::string internal_bin_label(std::size_t bin) { return label_of(internal_bin_edges, bin); }
std::string hidden_bin_label(std::size_t bin) { return label_of(hidden_bin_edges, bin); }

// FIGURES

KitPowerFigures kit_power_figures(const KitPowerData& data) {
  if (data.internal.empty())
    throw std::runtime_error(data.own_path + ": no internal-power entry of an output arc, so its gate cannot be evaluated");
  if (data.leakage.empty())
    throw std::runtime_error(data.own_path + ": no leakage state, so its gate cannot be evaluated");

  KitPowerFigures figures;
  std::vector<std::pair<std::string, std::string>> rail_tables;
  for (const std::string& rail : rail_names)
    for (const std::string& table : power_tables) rail_tables.push_back({rail, table});
  figures.summed_entries = static_cast<std::size_t>(
      std::count_if(data.internal.begin(), data.internal.end(),
                    [](const InternalEntry& entry) { return entry.rail == summed_rail; }));
  if (figures.summed_entries > 0) rail_tables.push_back({summed_rail, summed_table});
  for (const auto& [rail, table] : rail_tables)
    for (SenseClass sense : sense_order) {
      InternalClass figure;
      figure.rail = rail;
      figure.table = table;
      figure.sense = sense;
      figures.classes.push_back(figure);
    }

  // Internal power by class and cell
  std::vector<std::vector<double>> class_errors(figures.classes.size());
  std::vector<std::vector<double>> cell_absolute(data.cells.size());
  std::vector<double> all_absolute;
  for (const InternalEntry& entry : data.internal) {
    const auto found = std::find_if(figures.classes.begin(), figures.classes.end(), [&](const InternalClass& figure) {
      return figure.rail == entry.rail && figure.table == entry.table && figure.sense == entry.sense;
    });
    const auto cell = std::find(data.cells.begin(), data.cells.end(), entry.cell);
    if (found == figures.classes.end() || cell == data.cells.end())
      throw std::runtime_error(data.own_path + ": entry " + entry.cell + " " + entry.arc + " " + entry.rail + " " +
                               entry.table + " has an unknown cell, rail or table");
    const double error = relative_error_percent(entry.own, entry.kit);
    if (!std::isfinite(error))
      throw std::runtime_error(data.own_path + ": entry " + entry.cell + " " + entry.arc + " " + entry.rail + " " +
                               entry.table + " has no finite relative error (kit " + number_text(entry.kit) + ")");

    const std::size_t index = static_cast<std::size_t>(found - figures.classes.begin());
    InternalClass& figure = figures.classes[index];
    if (figure.entries == 0 || std::fabs(error) > figure.worst_abs) {
      figure.worst_abs = std::fabs(error);
      figure.worst = entry;
    }
    ++figure.entries;
    ++figure.histogram[internal_bin(error)];
    class_errors[index].push_back(error);
    cell_absolute[static_cast<std::size_t>(cell - data.cells.begin())].push_back(std::fabs(error));
    all_absolute.push_back(std::fabs(error));
  }

  for (std::size_t index = 0; index < figures.classes.size(); ++index) {
    InternalClass& figure = figures.classes[index];
    if (figure.entries == 0) continue;
    ErrorSummary summary = summarise(class_errors[index]);
    figure.median_abs = summary.median_abs;
    figure.mean_signed = summary.mean_signed;
  }

  bool any_cell = false;
  for (std::size_t i = 0; i < data.cells.size(); ++i) {
    CellFigure cell;
    cell.cell = data.cells[i];
    cell.entries = cell_absolute[i].size();
    if (cell.entries > 0) cell.median_abs = median_of(cell_absolute[i]);
    figures.cells.push_back(cell);
    if (cell.entries > 0 && (!any_cell || cell.median_abs > figures.cells[figures.furthest_cell].median_abs)) {
      figures.furthest_cell = i;
      any_cell = true;
    }
  }

  figures.internal_entries = data.internal.size();
  figures.internal_median_abs = median_of(all_absolute);
  figures.internal_pass = figures.internal_median_abs <= internal_bound_percent;

  // Leakage
  std::vector<double> leakage_absolute;
  for (const LeakageEntry& entry : data.leakage) {
    const double error = relative_error_percent(entry.own, entry.kit);
    if (!std::isfinite(error))
      throw std::runtime_error(data.own_path + ": leakage of " + entry.cell + " in state " + entry.state +
                               " has no finite relative error (kit " + number_text(entry.kit) + ")");
    leakage_absolute.push_back(std::fabs(error));
  }
  figures.leakage_states = data.leakage.size();
  figures.leakage_median_abs = median_of(leakage_absolute);
  figures.leakage_pass = figures.leakage_median_abs <= leakage_bound_percent;

  // Hidden power
  std::vector<double> hidden_absolute;
  for (const HiddenEntry& entry : data.hidden) {
    const double difference = entry.own - entry.kit;
    if (hidden_absolute.empty() || std::fabs(difference) > figures.hidden_worst_abs) {
      figures.hidden_worst_abs = std::fabs(difference);
      figures.hidden_worst = entry;
    }
    ++figures.hidden_histogram[hidden_bin(difference)];
    hidden_absolute.push_back(std::fabs(difference));
  }
  figures.hidden_entries = data.hidden.size();
  if (!hidden_absolute.empty()) figures.hidden_median_abs = median_of(hidden_absolute);
  return figures;
}

// MARKDOWN

std::string kit_power_markdown(const KitPowerData& data, const KitPowerFigures& figures) {
  std::ostringstream out;

  out << "## Power against the kit\n\n";
  out << "Compared by refin " << run::version_text() << ".\n\n";
  out << "`" << cell_text(file_name(data.own_path)) << "` against";
  for (std::size_t i = 0; i < data.kit_paths.size(); ++i)
    out << (i == 0 ? " " : ", ") << "`" << cell_text(file_name(data.kit_paths[i])) << "`";
  out << ", at the shipped grid points only: our tables are looked up there. A kit `when` matches ours as a set "
      << "of input literals with its output literals dropped; a kit condition over fewer inputs matches each of "
      << "our states that holds all its literals.\n\n";

  // Internal power classes
  out << "### Internal power of output arcs\n\n";
  out << "Error of an entry is (own - kit) / |kit| in percent, signed. Classes: unate is a default group of a "
      << "unate arc, when-state a `when` group of a unate arc, non-unate a non_unate arc or a `when` group of an "
      << "arc whose timing groups have both senses. Worst is the entry of largest |error|, at (input transition, "
      << "load) of the shipped grid.\n\n";
  if (!data.summed.empty()) {
    out << "The kit books the cells below on VDD alone, with its own split of the energy between the rise and fall "
        << "edges, so they are compared as a sum over both rails and both edges: at each grid point our VDD and VSS "
        << "rise_power and fall_power against the kit's VDD rise_power plus fall_power. These entries form the "
        << summed_rail << " " << summed_table << " rows.\n\n";
    out << "| cell | kit file | hidden power |\n|---|---|---|\n";
    for (const SummedCell& summed : data.summed) {
      const bool any_hidden = std::any_of(data.hidden.begin(), data.hidden.end(),
                                          [&](const HiddenEntry& entry) { return entry.cell == summed.cell; });
      out << "| " << cell_text(summed.cell) << " | `" << cell_text(file_name(summed.kit_path)) << "` | "
          << (summed.hidden ? "summed the same way" : any_hidden ? "per group" : "none") << " |\n";
    }
    out << '\n';
  }
  out << "| rail | table | class | entries | median \\|error\\| % | mean error % | worst error % | worst at |";
  for (std::size_t bin = 0; bin < power_bin_count; ++bin) out << ' ' << internal_bin_label(bin) << " |";
  out << "\n|---|---|---|--:|--:|--:|--:|---|";
  for (std::size_t bin = 0; bin < power_bin_count; ++bin) out << "--:|";
  out << '\n';
  for (const InternalClass& figure : figures.classes) {
    out << "| " << figure.rail << " | " << figure.table << " | " << sense_class_name(figure.sense) << " | "
        << figure.entries << " | ";
    if (figure.entries == 0) {
      out << "- | - | - | - |";
    } else {
      const InternalEntry& worst = figure.worst;
      out << fixed(figure.median_abs) << " | " << fixed(figure.mean_signed) << " | "
          << fixed(relative_error_percent(worst.own, worst.kit)) << " | `" << cell_text(worst.cell + " " + worst.arc)
          << "` at (" << number_text(worst.transition) << ", " << number_text(worst.load) << ") |";
    }
    for (std::size_t count : figure.histogram) out << ' ' << count << " |";
    out << '\n';
  }
  out << "\nBins are in percent and hold their lower edge: an error of exactly -40 counts in -40 to -10, "
      << "exactly 0 in 0 to 10, exactly 100 in >= 100.\n\n";

  // Internal power by cell
  out << "| cell | entries | median \\|error\\| % |\n|---|--:|--:|\n";
  for (const CellFigure& cell : figures.cells)
    out << "| " << cell_text(cell.cell) << " | " << cell.entries << " | "
        << (cell.entries == 0 ? std::string("-") : fixed(cell.median_abs)) << " |\n";
  const CellFigure& furthest = figures.cells[figures.furthest_cell];
  out << "\nThe furthest cell is " << cell_text(furthest.cell) << ", median |error| " << fixed(furthest.median_abs)
      << " %.\n\n";
  out << "Internal-power gate: the median |error| over all " << figures.internal_entries << " entries of output arcs";
  if (figures.summed_entries > 0)
    out << " (" << figures.summed_entries << " of them sums over both rails and both edges)";
  out << " is " << fixed(figures.internal_median_abs) << " %, bound "
      << number_text(internal_bound_percent) << " %: " << verdict(figures.internal_pass) << ".\n\n";

  // Kit defaults
  if (!data.defaults_left_out.empty()) {
    out << "The kit writes " << data.defaults_left_out.size() << " groups without `when` beside `when` groups of "
        << "the same arc and rail. refin writes only the state groups there, so none of ours stands for these "
        << "defaults, and they are left out:\n\n";
    for (const std::string& group : data.defaults_left_out) out << "- `" << cell_text(group) << "`\n";
    out << '\n';
  }

  // Leakage
  out << "### Leakage\n\n";
  out << "VDD groups with a `when` only; the kit's VSS groups of value 0 and its default group are left out.\n\n";
  out << "| cell | state | own pW | kit pW | own/kit | error % |\n|---|---|--:|--:|--:|--:|\n";
  for (const LeakageEntry& entry : data.leakage)
    out << "| " << cell_text(entry.cell) << " | `" << cell_text(entry.state) << "` | " << fixed(entry.own, 1) << " | "
        << fixed(entry.kit, 1) << " | " << fixed(entry.own / entry.kit, 3) << " | "
        << fixed(relative_error_percent(entry.own, entry.kit)) << " |\n";
  out << "\nLeakage gate: the median |error| over all " << figures.leakage_states << " states is "
      << fixed(figures.leakage_median_abs) << " %, bound " << number_text(leakage_bound_percent)
      << " %: " << verdict(figures.leakage_pass) << ".\n\n";
  out << "The bound is wide because ngspice, run on the kit's own netlist and model card, reads 21 to 44 % below "
      << "the kit's leakage (median 39 %) in the states of INVx8, BUFx2 and NAND2x1 (signoff's leakage items hold "
      << "refin to ngspice there), so a solver that matched ngspice exactly would sit near 40 % here.\n\n";

  // Hidden power
  out << "### Hidden power\n\n";
  if (figures.hidden_entries == 0) {
    out << "Neither library has hidden-power groups for these cells.\n";
    return out.str();
  }
  out << "Difference of an entry is own - kit in fJ, at each shipped input transition of each matched group, "
      << "rise_power and fall_power. These are figures only, with no bound.\n\n";
  if (std::any_of(data.summed.begin(), data.summed.end(), [](const SummedCell& summed) { return summed.hidden; }))
    out << "The cells whose hidden power is summed above have one " << summed_rail << " " << summed_table
        << " entry per state and input transition.\n\n";
  out << "| entries | median \\|difference\\| fJ | worst difference fJ | worst at |";
  for (std::size_t bin = 0; bin < power_bin_count; ++bin) out << ' ' << hidden_bin_label(bin) << " |";
  out << "\n|--:|--:|--:|---|";
  for (std::size_t bin = 0; bin < power_bin_count; ++bin) out << "--:|";
  const HiddenEntry& worst = figures.hidden_worst;
  std::string where = worst.cell + " " + worst.pin + (worst.state.empty() ? "" : "@(" + worst.state + ")");
  out << "\n| " << figures.hidden_entries << " | " << fixed(figures.hidden_median_abs, 4) << " | "
      << fixed(worst.own - worst.kit, 4) << " | `" << cell_text(where) << "` " << worst.rail << " " << worst.table
      << " at " << number_text(worst.transition) << " |";
  for (std::size_t count : figures.hidden_histogram) out << ' ' << count << " |";
  out << "\n\nBins are in fJ and hold their lower edge, as above.\n";
  return out.str();
}

int write_kit_power_report(const std::string& our_liberty, const std::string& nldm_folder,
                           const std::string& flavour, const std::string& process,
                           const std::string& output_markdown) {
  run::require_report_output(output_markdown, kKitPowerFirstLine, {our_liberty});
  const KitPowerData data = collect_kit_power(our_liberty, nldm_folder, flavour, process);
  const KitPowerFigures figures = kit_power_figures(data);
  const std::string text = kit_power_markdown(data, figures);
  run::write_report(output_markdown, kKitPowerFirstLine, text);
  return figures.internal_pass && figures.leakage_pass ? 0 : 1;
}

}  // namespace refin::check

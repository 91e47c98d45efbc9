#include "liberty/cells.h"

#include <cctype>
#include <map>
#include <set>

#include "liberty/table.h"

namespace refin::liberty {

namespace {

[[noreturn]] void fail(const std::string& label, int line, const std::string& reason) {
  throw ParseError(label + ": line " + std::to_string(line) + ": " + reason);
}

bool is_word(const std::string& text) {
  if (text.empty()) return false;
  for (char c : text)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
  return true;
}

std::string one_name(const Group& group, const std::string& label) {
  if (group.args.size() != 1 || group.args.front().empty())
    fail(label, group.line, group.type + " group needs one name, and has " + std::to_string(group.args.size()));
  return group.args.front();
}

void require_no_args(const Group& group, const std::string& label) {
  if (!group.args.empty()) fail(label, group.line, group.type + " group has a name, and refin writes it with none");
}

void require_no_groups(const Group& group, const std::string& label) {
  if (!group.groups.empty())
    fail(label, group.groups.front().line, "group " + group.groups.front().type + " is not one that refin writes here");
}

// ATTRIBUTES

// The simple attributes of one group, each checked against the names that write() gives that group.
class Attributes {
 public:
  Attributes(const Group& group, std::string label, const std::set<std::string>& known)
      : group_(group), label_(std::move(label)) {
    for (const Attribute& attribute : group.attributes) {
      if (!known.count(attribute.name))
        fail(label_, attribute.line, "attribute " + attribute.name + " is not one that refin writes here");
      if (attribute.complex)
        fail(label_, attribute.line,
             "attribute " + attribute.name + " is complex, and refin writes it as name : value");
      if (!found_.emplace(attribute.name, &attribute).second)
        fail(label_, attribute.line, "attribute " + attribute.name + " is given twice");
    }
  }

  const Attribute* find(const std::string& name) const {
    auto at = found_.find(name);
    return at == found_.end() ? nullptr : at->second;
  }

  std::string text(const std::string& name) const {
    const Attribute* attribute = find(name);
    if (!attribute) fail(label_, group_.line, "no " + name);
    if (attribute->values.front().empty()) fail(label_, attribute->line, name + " is empty");
    return attribute->values.front();
  }

  // Empty when absent; write() leaves out an empty one, so an empty value is refused.
  std::string optional_text(const std::string& name) const { return find(name) ? text(name) : ""; }

  void expect(const std::string& name, const std::string& value) const {
    const std::string found = text(name);
    if (found != value) fail(label_, find(name)->line, name + " is " + found + ", and refin writes " + value);
  }

  double number(const std::string& name) const {
    const Attribute* attribute = find(name);
    if (!attribute) fail(label_, group_.line, "no " + name);
    std::vector<double> numbers;
    try {
      numbers = parse_list(attribute->values.front());
    } catch (const ParseError& error) {
      fail(label_, attribute->line, name + ": " + error.what());
    }
    if (numbers.size() != 1)
      fail(label_, attribute->line, name + " holds " + std::to_string(numbers.size()) + " numbers, not one");
    return numbers.front();
  }

  // Zero when absent; write() leaves out a limit that is not positive, so such a value is refused.
  double optional_limit(const std::string& name) const {
    if (!find(name)) return 0;
    const double value = number(name);
    if (!(value > 0)) fail(label_, find(name)->line, name + " is not positive");
    return value;
  }

 private:
  const Group& group_;
  std::string label_;
  std::map<std::string, const Attribute*> found_;
};

// TABLES

struct Header {
  const Group& library;
  std::string input_voltage, output_voltage;  // the first group of each, as write() takes them
};

// Tables carry their own indices as write() gives them; a missing one comes from the named template.
Table read_table_group(const Group& group, const Header& header, const std::string& template_type,
                       const std::string& label) {
  const std::string table_label = label + " " + group.type;
  const std::string template_name = one_name(group, table_label);
  require_no_groups(group, table_label);

  std::set<std::string> seen;
  for (const Attribute& attribute : group.attributes) {
    if (attribute.name != "index_1" && attribute.name != "index_2" && attribute.name != "values")
      fail(table_label, attribute.line, "attribute " + attribute.name + " is not one that refin writes here");
    if (!attribute.complex)
      fail(table_label, attribute.line,
           "attribute " + attribute.name + " is simple, and refin writes it as name (...)");
    if (!seen.insert(attribute.name).second)
      fail(table_label, attribute.line, "attribute " + attribute.name + " is given twice");
  }

  const Group* lu_template = nullptr;
  if (!seen.count("index_1") || !seen.count("index_2")) {
    lu_template = header.library.child(template_type, template_name);
    if (!lu_template) fail(table_label, group.line, "the library has no " + template_type + " " + template_name);
  }

  Table table;
  try {
    table = read_table(group, lu_template);
  } catch (const ParseError& error) {
    throw ParseError(label + ": " + error.what());
  }
  if (table.index_1.empty()) fail(table_label, group.line, "no index_1 in the table or its template");
  return table;
}

void read_table_into(Table& table, const Group& group, const Header& header, const std::string& template_type,
                     const std::string& label) {
  if (!table.values.empty()) fail(label, group.line, group.type + " is given twice");
  table = read_table_group(group, header, template_type, label);
}

// CELL PARTS

std::string related_label(const Group& group, const std::string& label, const std::string& kind) {
  const Attribute* related = group.attribute("related_pin");
  if (!related || related->complex || related->values.front().empty()) return label + " " + kind;
  return label + " " + kind + " from " + related->values.front();
}

TimingGroup read_timing(const Group& group, const Header& header, const std::string& pin_label) {
  const std::string label = related_label(group, pin_label, "timing");
  require_no_args(group, label);
  const Attributes attributes(group, label, {"related_pin", "timing_sense", "timing_type", "when"});

  TimingGroup timing;
  timing.related_pin = attributes.text("related_pin");
  timing.timing_sense = attributes.optional_text("timing_sense");
  if (!timing.timing_sense.empty() && timing.timing_sense != "positive_unate" &&
      timing.timing_sense != "negative_unate" && timing.timing_sense != "non_unate")
    fail(label, attributes.find("timing_sense")->line,
         "timing_sense " + timing.timing_sense + " is none of positive_unate, negative_unate, non_unate");
  timing.timing_type = attributes.text("timing_type");
  if (!is_word(timing.timing_type))
    fail(label, attributes.find("timing_type")->line, "timing_type '" + timing.timing_type + "' is not one word");
  timing.when = attributes.optional_text("when");

  for (const Group& child : group.groups) {
    Table* table = child.type == "cell_rise"         ? &timing.cell_rise
                   : child.type == "rise_transition" ? &timing.rise_transition
                   : child.type == "cell_fall"       ? &timing.cell_fall
                   : child.type == "fall_transition" ? &timing.fall_transition
                                                     : nullptr;
    if (!table) fail(label, child.line, "group " + child.type + " is not one that refin writes here");
    read_table_into(*table, child, header, "lu_table_template", label);
  }
  return timing;
}

PowerGroup read_power(const Group& group, const Header& header, const std::string& pin_label) {
  const std::string label = related_label(group, pin_label, "internal_power");
  require_no_args(group, label);
  const Attributes attributes(group, label, {"related_pin", "when", "related_pg_pin"});

  PowerGroup power;
  power.related_pin = attributes.optional_text("related_pin");
  power.when = attributes.optional_text("when");
  power.related_pg_pin = attributes.optional_text("related_pg_pin");
  if (!power.related_pg_pin.empty() && power.related_pg_pin != "VDD" && power.related_pg_pin != "VSS")
    fail(label, attributes.find("related_pg_pin")->line,
         "related_pg_pin " + power.related_pg_pin + " is neither VDD nor VSS");

  for (const Group& child : group.groups) {
    Table* table = child.type == "rise_power"   ? &power.rise_power
                   : child.type == "fall_power" ? &power.fall_power
                                                : nullptr;
    if (!table) fail(label, child.line, "group " + child.type + " is not one that refin writes here");
    read_table_into(*table, child, header, "power_lut_template", label);
  }
  return power;
}

// write() names the header's first input_voltage or output_voltage group on every pin, or none.
void check_voltage(const Attributes& attributes, const std::string& name, const std::string& expected,
                   const std::string& label) {
  const Attribute* found = attributes.find(name);
  if (expected.empty()) {
    if (found) fail(label, found->line, name + " " + found->values.front() + " names no group of the library");
    return;
  }
  attributes.expect(name, expected);
}

Pin read_pin(const Group& group, const Header& header, const std::string& cell_label) {
  Pin pin;
  pin.name = one_name(group, cell_label + " pin");
  const std::string label = cell_label + " pin " + pin.name;

  const Attribute* direction = group.attribute("direction");
  if (!direction) fail(label, group.line, "no direction");
  if (direction->complex)
    fail(label, direction->line, "attribute direction is complex, and refin writes it as name : value");
  pin.direction = direction->values.front();
  if (pin.direction != "input" && pin.direction != "output")
    fail(label, direction->line, "direction '" + pin.direction + "' is neither input nor output");

  if (pin.direction == "output") {
    const Attributes attributes(group, label, {"direction", "function", "power_down_function", "related_ground_pin",
                                               "related_power_pin", "max_capacitance", "output_voltage"});
    pin.function = attributes.optional_text("function");
    attributes.expect("power_down_function", "(!VDD) + (VSS)");
    attributes.expect("related_ground_pin", "VSS");
    attributes.expect("related_power_pin", "VDD");
    pin.max_capacitance = attributes.optional_limit("max_capacitance");
    check_voltage(attributes, "output_voltage", header.output_voltage, label);
  } else {
    const Attributes attributes(group, label, {"driver_waveform_fall", "driver_waveform_rise", "direction",
                                               "related_ground_pin", "related_power_pin", "max_transition",
                                               "capacitance", "rise_capacitance", "fall_capacitance", "input_voltage"});
    pin.driver_waveform_fall = attributes.optional_text("driver_waveform_fall");
    pin.driver_waveform_rise = attributes.optional_text("driver_waveform_rise");
    attributes.expect("related_ground_pin", "VSS");
    attributes.expect("related_power_pin", "VDD");
    pin.max_transition = attributes.optional_limit("max_transition");
    pin.capacitance = attributes.number("capacitance");
    pin.rise_capacitance = attributes.number("rise_capacitance");
    pin.fall_capacitance = attributes.number("fall_capacitance");
    check_voltage(attributes, "input_voltage", header.input_voltage, label);
  }

  for (const Group& child : group.groups) {
    if (child.type == "timing")
      pin.timing.push_back(read_timing(child, header, label));
    else if (child.type == "internal_power")
      pin.internal_power.push_back(read_power(child, header, label));
    else
      fail(label, child.line, "group " + child.type + " is not one that refin writes here");
  }
  return pin;
}

LeakageState read_leakage(const Group& group, const std::string& cell_label) {
  const std::string label = cell_label + " leakage_power";
  require_no_args(group, label);
  require_no_groups(group, label);
  const Attributes attributes(group, label, {"value", "when", "related_pg_pin"});

  LeakageState state;
  state.value = attributes.number("value");
  state.when = attributes.optional_text("when");
  attributes.expect("related_pg_pin", "VDD");
  return state;
}

// write() gives every cell the same two supply pins, so they are checked and not kept.
void check_pg_pin(const Group& group, const std::string& cell_label, std::set<std::string>& seen) {
  const std::string name = one_name(group, cell_label + " pg_pin");
  const std::string label = cell_label + " pg_pin " + name;
  if (name != "VDD" && name != "VSS") fail(label, group.line, "refin writes only pg_pin VDD and VSS");
  if (!seen.insert(name).second) fail(label, group.line, "pg_pin " + name + " is given twice");
  require_no_groups(group, label);

  const Attributes attributes(group, label, {"direction", "pg_type", "voltage_name"});
  attributes.expect("direction", "input");
  attributes.expect("pg_type", name == "VDD" ? "primary_power" : "primary_ground");
  attributes.expect("voltage_name", name);
}

Cell read_cell(const Group& group, const Header& header) {
  Cell cell;
  cell.name = one_name(group, "cell");
  const std::string label = "cell " + cell.name;

  const Attributes attributes(group, label, {"area", "cell_leakage_power"});
  cell.area = attributes.number("area");
  cell.cell_leakage_power = attributes.number("cell_leakage_power");

  std::set<std::string> supplies;
  for (const Group& child : group.groups) {
    if (child.type == "pg_pin")
      check_pg_pin(child, label, supplies);
    else if (child.type == "leakage_power")
      cell.leakage.push_back(read_leakage(child, label));
    else if (child.type == "pin")
      cell.pins.push_back(read_pin(child, header, label));
    else
      fail(label, child.line, "group " + child.type + " is not one that refin writes in a cell");
  }
  for (const char* supply : {"VDD", "VSS"})
    if (!supplies.count(supply)) fail(label, group.line, std::string("no pg_pin ") + supply);
  return cell;
}

std::string first_name(const Group& library, const std::string& type) {
  const std::vector<const Group*> found = library.children(type);
  return found.empty() || found.front()->args.empty() ? "" : found.front()->args.front();
}

}  // namespace

// LIBRARY

std::vector<Cell> read_cells(const Group& library) {
  if (library.type != "library")
    throw ParseError("line " + std::to_string(library.line) + ": " + library.type + " group is not a library");
  const Header header{library, first_name(library, "input_voltage"), first_name(library, "output_voltage")};

  std::vector<Cell> cells;
  std::map<std::string, int> first_line;
  for (const Group& group : library.groups) {
    if (group.type != "cell") continue;
    cells.push_back(read_cell(group, header));
    const auto [at, added] = first_line.emplace(cells.back().name, group.line);
    if (!added)
      fail("cell " + cells.back().name, group.line,
           "the cell is given twice, first on line " + std::to_string(at->second));
  }
  return cells;
}

}  // namespace refin::liberty

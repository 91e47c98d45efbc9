#include "liberty/writer.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

namespace refin::liberty {

namespace {

// FORMATTING

std::string number(double value, const std::string& context) {
  if (!std::isfinite(value)) throw std::invalid_argument(context + ": value is not finite");
  if (value == 0) value = 0;  // drops the sign of -0
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

std::string number_list(const std::vector<double>& values, const std::string& context) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) {
    if (i) text += ", ";
    text += number(values[i], context);
  }
  return text;
}

bool plain_word(const std::string& text) {
  if (text.empty()) return false;
  for (char c : text)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '.' && c != '-' && c != '+') return false;
  return true;
}

std::string quote(const std::string& text) { return "\"" + text + "\""; }

std::string render(const std::string& text, bool quoted) { return quoted || !plain_word(text) ? quote(text) : text; }

std::string render_args(const std::vector<std::string>& args) {
  std::string text;
  for (size_t i = 0; i < args.size(); ++i) text += (i ? ", " : "") + render(args[i], false);
  return text;
}

class Text {
 public:
  void line(int depth, const std::string& content) {
    out_.append(static_cast<size_t>(2 * depth), ' ');
    out_ += content;
    out_ += '\n';
  }
  void append(const Text& other) { out_ += other.out_; }
  const std::string& str() const { return out_; }

 private:
  std::string out_;
};

// HEADER COPY

bool quoted_value(const Attribute& attribute, size_t i) {
  return attribute.quoted.size() == attribute.values.size() && attribute.quoted[i];
}

void write_attribute(Text& text, int depth, const Attribute& attribute) {
  if (!attribute.complex) {
    if (attribute.values.size() != 1)
      throw std::invalid_argument("attribute " + attribute.name + " is simple but has " +
                                  std::to_string(attribute.values.size()) + " values");
    text.line(depth, attribute.name + " : " + render(attribute.values.front(), quoted_value(attribute, 0)) + ";");
    return;
  }

  if (attribute.name == "values") {
    text.line(depth, "values ( \\");
    for (size_t i = 0; i < attribute.values.size(); ++i)
      text.line(depth + 1, render(attribute.values[i], quoted_value(attribute, i)) +
                               (i + 1 < attribute.values.size() ? ", \\" : " \\"));
    text.line(depth, ");");
    return;
  }

  std::string args;
  for (size_t i = 0; i < attribute.values.size(); ++i)
    args += (i ? ", " : "") + render(attribute.values[i], quoted_value(attribute, i));
  text.line(depth, attribute.name + " (" + args + ");");
}

// Attributes and groups go out in file order, which the reader kept only as line numbers.
struct Item {
  int line;
  const Attribute* attribute;
  const Group* group;
};

std::vector<Item> in_file_order(const Group& group) {
  std::vector<Item> items;
  for (const Attribute& attribute : group.attributes) items.push_back({attribute.line, &attribute, nullptr});
  for (const Group& child : group.groups) items.push_back({child.line, nullptr, &child});
  std::stable_sort(items.begin(), items.end(), [](const Item& a, const Item& b) { return a.line < b.line; });
  return items;
}

void write_group(Text& text, int depth, const Group& group) {
  text.line(depth, group.type + " (" + render_args(group.args) + ") {");
  for (const Item& item : in_file_order(group)) {
    if (item.attribute)
      write_attribute(text, depth + 1, *item.attribute);
    else
      write_group(text, depth + 1, *item.group);
  }
  text.line(depth, "}");
}

bool is_template(const Group& group) {
  return group.type == "lu_table_template" || group.type == "power_lut_template";
}

// TEMPLATES

struct TableKind {
  const char* group_type;
  const char* prefix;
  const char* variable_1;
  const char* variable_2;
};

const TableKind delay_kind{"lu_table_template", "delay_template", "input_net_transition",
                           "total_output_net_capacitance"};
const TableKind power_kind{"power_lut_template", "power_template", "input_transition_time",
                           "total_output_net_capacitance"};
const TableKind passive_power_kind{"power_lut_template", "passive_power_template", "input_transition_time", ""};

struct Template {
  std::string group_type;
  std::string name;
  std::string variable_1, variable_2;
  std::string index_1, index_2;  // as written, six digits
};

class Templates {
 public:
  explicit Templates(const Group& header) {
    for (const Group& group : header.groups) {
      if (!is_template(group)) continue;
      if (group.args.size() != 1)
        throw ParseError("line " + std::to_string(group.line) + ": " + group.type + " needs one name");
      names_.insert(group.args.front());

      Template shipped;
      shipped.group_type = group.type;
      shipped.name = group.args.front();
      shipped.variable_1 = group.attribute("variable_1") ? group.value("variable_1") : "";
      shipped.variable_2 = group.attribute("variable_2") ? group.value("variable_2") : "";
      const std::string context = "template " + shipped.name;
      if (group.attribute("index_1")) shipped.index_1 = number_list(parse_list(group.value("index_1")), context);
      if (group.attribute("index_2")) shipped.index_2 = number_list(parse_list(group.value("index_2")), context);
      shipped_.push_back(shipped);
    }
  }

  std::string name_for(const TableKind& kind, const std::string& index_1, const std::string& index_2,
                       size_t size_1, size_t size_2) {
    const std::string variable_2 = index_2.empty() ? "" : kind.variable_2;
    auto matches = [&](const Template& candidate) {
      return candidate.group_type == kind.group_type && candidate.variable_1 == kind.variable_1 &&
             candidate.variable_2 == variable_2 && candidate.index_1 == index_1 && candidate.index_2 == index_2;
    };
    for (const Template& candidate : shipped_)
      if (matches(candidate)) return candidate.name;
    for (const Template& candidate : added_)
      if (matches(candidate)) return candidate.name;

    const std::string stem = std::string(kind.prefix) + "_" + std::to_string(size_1) + "x" +
                             std::to_string(std::max<size_t>(size_2, 1)) + "_refin";
    int serial = 1;
    while (names_.count(stem + std::to_string(serial))) ++serial;

    Template added{kind.group_type, stem + std::to_string(serial), kind.variable_1, variable_2, index_1, index_2};
    names_.insert(added.name);
    added_.push_back(added);
    return added.name;
  }

  void write_added(Text& text, int depth) const {
    for (const Template& added : added_) {
      text.line(depth, added.group_type + " (" + added.name + ") {");
      text.line(depth + 1, "variable_1 : " + added.variable_1 + ";");
      if (!added.variable_2.empty()) text.line(depth + 1, "variable_2 : " + added.variable_2 + ";");
      text.line(depth + 1, "index_1 (" + quote(added.index_1) + ");");
      if (!added.index_2.empty()) text.line(depth + 1, "index_2 (" + quote(added.index_2) + ");");
      text.line(depth, "}");
    }
  }

 private:
  std::vector<Template> shipped_, added_;
  std::set<std::string> names_;
};

// CELLS

struct Context {
  Templates& templates;
  std::string input_voltage, output_voltage;  // empty when the header defines none
};

void check_axis(const std::vector<double>& axis, const std::string& name, const std::string& context) {
  for (size_t i = 1; i < axis.size(); ++i)
    if (!(axis[i] > axis[i - 1]))
      throw std::invalid_argument(context + ": " + name + " does not increase at entry " + std::to_string(i + 1));
}

// A table with no values at all is left out, since an arc may carry only one edge;
// a partly filled one is an error.
void write_table(Text& text, int depth, Context& context, const TableKind& kind, const std::string& name,
                 const Table& table, const std::string& where) {
  if (table.values.empty() && table.index_1.empty() && table.index_2.empty()) return;

  const std::string label = where + " " + name;
  if (table.index_1.empty()) throw std::invalid_argument(label + ": no index_1");
  const size_t columns = std::max<size_t>(table.index_2.size(), 1);
  if (table.values.size() != table.index_1.size() * columns)
    throw std::invalid_argument(label + ": " + std::to_string(table.values.size()) + " values for a " +
                                std::to_string(table.index_1.size()) + "x" + std::to_string(columns) + " grid");
  check_axis(table.index_1, "index_1", label);
  check_axis(table.index_2, "index_2", label);

  const std::string index_1 = number_list(table.index_1, label);
  const std::string index_2 = number_list(table.index_2, label);
  const std::string lu_template =
      context.templates.name_for(kind, index_1, index_2, table.index_1.size(), table.index_2.size());

  text.line(depth, name + " (" + lu_template + ") {");
  text.line(depth + 1, "index_1 (" + quote(index_1) + ");");
  if (!table.index_2.empty()) text.line(depth + 1, "index_2 (" + quote(index_2) + ");");
  text.line(depth + 1, "values ( \\");
  const size_t rows = table.index_2.empty() ? 1 : table.index_1.size();
  const size_t width = table.index_2.empty() ? table.index_1.size() : columns;
  for (size_t i = 0; i < rows; ++i) {
    const std::vector<double> row(table.values.begin() + static_cast<long>(i * width),
                                  table.values.begin() + static_cast<long>((i + 1) * width));
    text.line(depth + 2, quote(number_list(row, label)) + (i + 1 == rows ? " \\" : ", \\"));
  }
  text.line(depth + 1, ");");
  text.line(depth, "}");
}

void write_timing(Text& text, int depth, Context& context, const TimingGroup& timing, const std::string& where) {
  if (timing.related_pin.empty()) throw std::invalid_argument(where + ": timing group without related_pin");
  const std::string label = where + " timing from " + timing.related_pin;

  text.line(depth, "timing () {");
  text.line(depth + 1, "related_pin : " + quote(timing.related_pin) + ";");
  if (!timing.timing_sense.empty()) text.line(depth + 1, "timing_sense : " + timing.timing_sense + ";");
  if (timing.timing_type.empty()) throw std::invalid_argument(label + ": no timing_type");
  text.line(depth + 1, "timing_type : " + timing.timing_type + ";");
  if (!timing.when.empty()) text.line(depth + 1, "when : " + quote(timing.when) + ";");
  write_table(text, depth + 1, context, delay_kind, "cell_rise", timing.cell_rise, label);
  write_table(text, depth + 1, context, delay_kind, "rise_transition", timing.rise_transition, label);
  write_table(text, depth + 1, context, delay_kind, "cell_fall", timing.cell_fall, label);
  write_table(text, depth + 1, context, delay_kind, "fall_transition", timing.fall_transition, label);
  text.line(depth, "}");
}

void write_power(Text& text, int depth, Context& context, const PowerGroup& power, const std::string& where) {
  const std::string label = where + " internal_power" + (power.related_pin.empty() ? "" : " from " + power.related_pin);
  auto kind_of = [](const Table& table) -> const TableKind& {
    return table.index_2.empty() ? passive_power_kind : power_kind;
  };

  text.line(depth, "internal_power () {");
  if (!power.related_pin.empty()) text.line(depth + 1, "related_pin : " + quote(power.related_pin) + ";");
  if (!power.when.empty()) text.line(depth + 1, "when : " + quote(power.when) + ";");
  if (!power.related_pg_pin.empty()) text.line(depth + 1, "related_pg_pin : " + power.related_pg_pin + ";");
  write_table(text, depth + 1, context, kind_of(power.rise_power), "rise_power", power.rise_power, label);
  write_table(text, depth + 1, context, kind_of(power.fall_power), "fall_power", power.fall_power, label);
  text.line(depth, "}");
}

void write_pin(Text& text, int depth, Context& context, const Pin& pin, const std::string& where) {
  if (pin.name.empty()) throw std::invalid_argument(where + ": pin without a name");
  const std::string label = where + " pin " + pin.name;
  const bool output = pin.direction == "output";
  if (!output && pin.direction != "input")
    throw std::invalid_argument(label + ": direction '" + pin.direction + "' is neither input nor output");

  text.line(depth, "pin (" + render(pin.name, false) + ") {");
  if (output) {
    text.line(depth + 1, "direction : output;");
    if (!pin.function.empty()) text.line(depth + 1, "function : " + quote(pin.function) + ";");
    text.line(depth + 1, "power_down_function : \"(!VDD) + (VSS)\";");
    text.line(depth + 1, "related_ground_pin : VSS;");
    text.line(depth + 1, "related_power_pin : VDD;");
    if (pin.max_capacitance > 0)
      text.line(depth + 1, "max_capacitance : " + number(pin.max_capacitance, label + " max_capacitance") + ";");
    if (!context.output_voltage.empty()) text.line(depth + 1, "output_voltage : " + context.output_voltage + ";");
  } else {
    if (!pin.driver_waveform_fall.empty())
      text.line(depth + 1, "driver_waveform_fall : " + quote(pin.driver_waveform_fall) + ";");
    if (!pin.driver_waveform_rise.empty())
      text.line(depth + 1, "driver_waveform_rise : " + quote(pin.driver_waveform_rise) + ";");
    text.line(depth + 1, "direction : input;");
    text.line(depth + 1, "related_ground_pin : VSS;");
    text.line(depth + 1, "related_power_pin : VDD;");
    if (pin.max_transition > 0)
      text.line(depth + 1, "max_transition : " + number(pin.max_transition, label + " max_transition") + ";");
    text.line(depth + 1, "capacitance : " + number(pin.capacitance, label + " capacitance") + ";");
    text.line(depth + 1, "rise_capacitance : " + number(pin.rise_capacitance, label + " rise_capacitance") + ";");
    text.line(depth + 1, "fall_capacitance : " + number(pin.fall_capacitance, label + " fall_capacitance") + ";");
    if (!context.input_voltage.empty()) text.line(depth + 1, "input_voltage : " + context.input_voltage + ";");
  }

  for (const TimingGroup& timing : pin.timing) write_timing(text, depth + 1, context, timing, label);
  for (const PowerGroup& power : pin.internal_power) write_power(text, depth + 1, context, power, label);
  text.line(depth, "}");
}

void write_pg_pin(Text& text, int depth, const std::string& name, const std::string& type) {
  text.line(depth, "pg_pin (" + name + ") {");
  text.line(depth + 1, "direction : input;");
  text.line(depth + 1, "pg_type : " + type + ";");
  text.line(depth + 1, "voltage_name : " + quote(name) + ";");
  text.line(depth, "}");
}

void write_cell(Text& text, int depth, Context& context, const Cell& cell) {
  if (cell.name.empty()) throw std::invalid_argument("cell without a name");
  const std::string label = "cell " + cell.name;

  text.line(depth, "cell (" + render(cell.name, false) + ") {");
  text.line(depth + 1, "area : " + number(cell.area, label + " area") + ";");
  write_pg_pin(text, depth + 1, "VDD", "primary_power");
  write_pg_pin(text, depth + 1, "VSS", "primary_ground");

  for (const LeakageState& state : cell.leakage) {
    text.line(depth + 1, "leakage_power () {");
    text.line(depth + 2, "value : " + number(state.value, label + " leakage " + state.when) + ";");
    if (!state.when.empty()) text.line(depth + 2, "when : " + quote(state.when) + ";");
    text.line(depth + 2, "related_pg_pin : VDD;");
    text.line(depth + 1, "}");
  }
  text.line(depth + 1, "cell_leakage_power : " + number(cell.cell_leakage_power, label + " cell_leakage_power") + ";");

  for (const Pin& pin : cell.pins) write_pin(text, depth + 1, context, pin, label);
  text.line(depth, "}");
}

std::string first_name(const Group& header, const std::string& type) {
  const std::vector<const Group*> found = header.children(type);
  return found.empty() || found.front()->args.empty() ? "" : found.front()->args.front();
}

void require_voltage(const Group& header, const std::string& supply) {
  for (const Attribute& attribute : header.attributes)
    if (attribute.name == "voltage_map" && !attribute.values.empty() && attribute.values.front() == supply) return;
  throw std::invalid_argument("shipped header has no voltage_map for " + supply);
}

}  // namespace

// LIBRARY

std::string write(const Library& library, const Group& shipped_header) {
  if (shipped_header.type != "library")
    throw std::invalid_argument("shipped header is a " + shipped_header.type + " group, not a library");
  if (library.name.empty()) throw std::invalid_argument("library without a name");
  require_voltage(shipped_header, "VDD");
  require_voltage(shipped_header, "VSS");

  Templates templates(shipped_header);
  Context context{templates, first_name(shipped_header, "input_voltage"), first_name(shipped_header, "output_voltage")};

  // Cells go first into their own text so that the templates they add can be
  // written in the header ahead of them.
  Text cells;
  for (const Cell& cell : library.cells) write_cell(cells, 1, context, cell);

  Text text;
  text.line(0, "library (" + render(library.name, false) + ") {");
  for (const std::string& comment : library.comments) {
    if (comment.find("*/") != std::string::npos)
      throw std::invalid_argument("library comment contains '*/': " + comment);
    text.line(1, "/* " + comment + " */");
  }

  const std::vector<Item> items = in_file_order(shipped_header);
  size_t last_template = items.size();
  for (size_t i = 0; i < items.size(); ++i)
    if (items[i].group && is_template(*items[i].group)) last_template = i;

  for (size_t i = 0; i < items.size(); ++i) {
    const Item& item = items[i];
    if (item.attribute) {
      const std::string& name = item.attribute->name;
      if (name != "comment" && name != "date" && name != "revision") write_attribute(text, 1, *item.attribute);
    } else if (item.group->type != "cell") {
      write_group(text, 1, *item.group);
    }
    if (i == last_template) templates.write_added(text, 1);
  }
  if (last_template == items.size()) templates.write_added(text, 1);

  text.append(cells);
  text.line(0, "}");
  return text.str();
}

}  // namespace refin::liberty

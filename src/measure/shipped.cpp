#include "measure/shipped.h"

#include <stdexcept>

namespace refin::measure {

namespace {

double number_attribute(const liberty::Group& group, const std::string& name) {
  std::vector<double> values = liberty::parse_list(group.value(name));
  if (values.size() != 1) throw std::runtime_error("attribute " + name + " is not one number");
  return values.front();
}

const liberty::Group* find_template(const liberty::Group& library, const std::string& name) {
  for (const char* type : {"lu_table_template", "power_lut_template"})
    if (const liberty::Group* found = library.child(type, name)) return found;
  return nullptr;
}

}  // namespace

// CONDITIONS FROM THE SHIPPED HEADER
Conditions read_conditions(const liberty::Group& library) {
  Conditions conditions;
  conditions.vdd = number_attribute(library, "nom_voltage");
  conditions.temperature = number_attribute(library, "nom_temperature");
  auto share = [&](const std::string& name) { return number_attribute(library, name) / 100; };
  conditions.input_threshold_rise = share("input_threshold_pct_rise");
  conditions.input_threshold_fall = share("input_threshold_pct_fall");
  conditions.output_threshold_rise = share("output_threshold_pct_rise");
  conditions.output_threshold_fall = share("output_threshold_pct_fall");
  conditions.slew_lower_rise = share("slew_lower_threshold_pct_rise");
  conditions.slew_upper_rise = share("slew_upper_threshold_pct_rise");
  conditions.slew_lower_fall = share("slew_lower_threshold_pct_fall");
  conditions.slew_upper_fall = share("slew_upper_threshold_pct_fall");
  conditions.slew_derate = number_attribute(library, "slew_derate_from_library");
  return conditions;
}

DriverWaveform driver_waveform(const liberty::Group& library, const std::string& name) {
  for (const liberty::Group* group : library.children("normalized_driver_waveform")) {
    const liberty::Attribute* label = group->attribute("driver_waveform_name");
    if (label && !label->values.empty() && label->values.front() == name) {
      const liberty::Group* shape = group->args.empty() ? nullptr : find_template(library, group->args.front());
      return DriverWaveform(name, liberty::read_table(*group, shape));
    }
  }
  throw std::runtime_error("the shipped header has no normalized_driver_waveform named " + name);
}

// CELL SPECIFICATION FROM THE SHIPPED CELL
CellSpec cell_spec(const liberty::ShippedCell& shipped) {
  const liberty::Group& cell = *shipped.cell;
  CellSpec spec;
  spec.name = cell.args.at(0);
  spec.area = number_attribute(cell, "area");
  for (const liberty::Group* pin : cell.children("pin")) {
    std::string name = pin->args.at(0);
    std::string direction = pin->value("direction");
    if (direction == "input") {
      spec.inputs.push_back(name);
      if (pin->attribute("max_transition")) spec.max_transition[name] = number_attribute(*pin, "max_transition");
      const liberty::Attribute* rise = pin->attribute("driver_waveform_rise");
      const liberty::Attribute* fall = pin->attribute("driver_waveform_fall");
      if (!rise || !fall) throw std::runtime_error("pin " + name + " of " + spec.name + " names no driver waveform");
      spec.driver_waveforms[name] = {rise->values.at(0), fall->values.at(0)};
    } else if (direction == "output") {
      spec.functions[name] = pin->value("function");
      if (pin->attribute("max_capacitance")) spec.max_capacitance[name] = number_attribute(*pin, "max_capacitance");
      for (const liberty::Group* timing : pin->children("timing")) {
        const liberty::Group* table = nullptr;
        for (const char* kind : {"cell_rise", "cell_fall"})
          if (!table && !timing->children(kind).empty()) table = timing->children(kind).front();
        if (!table) continue;
        const liberty::Group* shape = table->args.empty() ? nullptr : find_template(shipped.library, table->args.front());
        liberty::Table grid = liberty::read_table(*table, shape);
        if (spec.slews.empty()) {
          spec.slews = grid.index_1;
          spec.loads = grid.index_2;
        } else if (spec.slews != grid.index_1 || spec.loads != grid.index_2) {
          throw std::runtime_error("the shipped tables of " + spec.name + " use more than one grid");
        }
      }
    } else {
      throw std::runtime_error("pin " + name + " of " + spec.name + " has direction " + direction);
    }
  }
  if (spec.inputs.empty() || spec.functions.empty() || spec.slews.size() < 2 || spec.loads.size() < 2)
    throw std::runtime_error("the shipped cell " + spec.name + " lacks pins or timing grids");
  return spec;
}

}  // namespace refin::measure

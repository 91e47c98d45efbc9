#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "check/ngspice.h"
#include "kit.h"
#include "liberty/reader.h"
#include "measure/characterise.h"
#include "measure/shipped.h"
#include "scratch.h"
#include "spice/corner_netlist.h"

// A kit cell of flavour L at TT, written as a corner netlist, with the shipped header's conditions.
struct KitCell {
  std::string name;
  refin::liberty::ShippedCell shipped;
  refin::measure::Conditions conditions;
  refin::spice::Library corner;
  std::shared_ptr<const refin::osdi::Module> module;
  std::vector<std::shared_ptr<ScratchFolder>> run_folders;  // removed with the last copy of the cell

  explicit KitCell(const std::string& cell) : name(cell) {
    using namespace refin;
    shipped = liberty::find_shipped_cell(kit_nldm(), "LVT", "TT", cell);
    conditions = measure::read_conditions(shipped.library);
    conditions.rise = measure::driver_waveform(shipped.library, "PreDriver20.5:rise");
    conditions.fall = measure::driver_waveform(shipped.library, "PreDriver20.5:fall");
    module = osdi::Module::load(kit_osdi(), "bsimcmg_va");
    auto netlist = spice::Library::read(kit_netlist());
    auto cards = spice::Library::read(kit_card());
    spice::CornerOverrides overrides;
    overrides.suffix = "L_tt";
    auto written = spice::write_corner_netlist(netlist, cards, cell, overrides, [&](const std::string& parameter) {
      return module->parameter_id(parameter) >= 0;
    });
    corner = spice::Library::parse(written.text, cell + ".sp");
  }

  refin::measure::Bench bench(const std::vector<std::string>& inputs, const std::vector<std::string>& outputs) {
    return bench(inputs, outputs, conditions);
  }
  refin::measure::Bench bench(const std::vector<std::string>& inputs, const std::vector<std::string>& outputs,
                              const refin::measure::Conditions& with) {
    return refin::measure::Bench(corner, name, inputs, outputs, module, with);
  }

  // An ngspice point on the header's driver edge; ports in the kit subcircuit's order.
  refin::check::ArcPoint point(const std::vector<std::string>& ports, const std::string& input,
                               const std::string& output, bool rises, const std::map<std::string, bool>& side,
                               double slew, double load, bool output_still = false) const {
    refin::check::ArcPoint point;
    point.cell = name;
    point.ports = ports;
    point.input_pin = input;
    point.output_pin = output;
    point.input_rises = rises;
    point.side_inputs = side;
    point.output_still = output_still;
    point.edge = (rises ? conditions.rise : conditions.fall).edge(slew);
    point.load_ff = load;
    return point;
  }

  // The run folder lies in a scratch folder of its own, so that two test runs never share it.
  refin::check::NgspiceSetup ngspice(const std::string& folder) {
    refin::check::NgspiceSetup setup;
    setup.kit_netlist = kit_netlist();
    setup.model_card = kit_card();
    setup.osdi = kit_osdi();
    setup.template_folder = project_path("templates/ngspice");
    run_folders.push_back(std::make_shared<ScratchFolder>("kit_ngspice"));
    setup.run_folder = (run_folders.back()->root / folder).string();
    setup.vdd = conditions.vdd;
    setup.temperature = conditions.temperature;
    return setup;
  }
};

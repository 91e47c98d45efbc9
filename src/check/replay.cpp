#include "check/replay.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>
#include <mutex>
#include <nlohmann/json.hpp>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "cell/plan.h"
#include "check/drop.h"
#include "check/energy.h"
#include "run/markdown.h"
#include "check/ngspice.h"
#include "check/sample.h"
#include "run/jobs.h"
#include "run/output_folder.h"
#include "run/version.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "measure/characterise.h"
#include "measure/shipped.h"
#include "spice/corner_netlist.h"
#include "spice/netlist.h"

namespace fs = std::filesystem;

namespace refin::check {

using run::fixed;

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// "(A1 * !A2)" into a state
cell::State state_of(const std::string& when) {
  cell::State state;
  std::string text;
  for (char c : when)
    if (c != '(' && c != ')' && !std::isspace(static_cast<unsigned char>(c))) text += c;
  std::stringstream parts(text);
  std::string literal;
  while (std::getline(parts, literal, '*')) {
    if (literal.empty()) throw std::runtime_error("condition \"" + when + "\" is not a product of pins");
    bool negated = literal[0] == '!';
    state[negated ? literal.substr(1) : literal] = !negated;
  }
  return state;
}

std::string attribute_or(const liberty::Group& group, const std::string& name) {
  const liberty::Attribute* attribute = group.attribute(name);
  return attribute && !attribute->values.empty() ? attribute->values.front() : "";
}

const liberty::Group* find_group(const liberty::Group& pin, const std::string& type, const std::string& related_pin,
                                 const std::string& when, const std::string& rail = "") {
  for (const liberty::Group* group : pin.children(type)) {
    if (attribute_or(*group, "related_pin") != related_pin || attribute_or(*group, "when") != when) continue;
    if (!rail.empty() && attribute_or(*group, "related_pg_pin") != rail) continue;
    return group;
  }
  throw std::runtime_error("pin " + pin.args.at(0) + " has no " + type + " group from " + related_pin +
                           (when.empty() ? "" : " when " + when) + (rail.empty() ? "" : " on " + rail));
}

double table_at(const liberty::Group& group, const std::string& table, double slew, double load) {
  const auto& tables = group.children(table);
  if (tables.empty()) throw std::runtime_error("group at line " + std::to_string(group.line) + " has no " + table);
  return liberty::read_table(*tables.front(), nullptr).lookup(slew, load);
}


struct CellData {
  std::string name;
  const liberty::Group* group = nullptr;
  std::vector<std::string> inputs, outputs, ports;
  cell::Plan plan;
  Axis slews, loads;
  std::vector<const liberty::Group*> leakage;
  std::shared_ptr<spice::Library> netlist;
  CellSample sample;
};

}  // namespace

// BOUNDS
Bound bound_of(const std::string& kind, const std::string& quantity) {
  bool timing = quantity == "delay" || quantity == "transition";
  bool energy = quantity == "energy_vdd" || quantity == "energy_vss";
  if (kind == "grid" && timing) return {2, 1, false, true};
  if (kind == "grid" && energy) return {3, 0.05, false, true};
  if (kind == "off-grid" && timing) return {5, 2, false, true};
  if (kind == "off-grid" && energy) return {5, 0.1, false, true};
  if (kind == "hidden" && quantity == "hidden_energy") return {3, 0.01, true, true};
  if (kind == "leakage" && quantity == "leakage") return {0, 0, false, false};
  if (kind == "differential" && quantity == "delay_shift") return {20, 0.02, false, true};
  throw std::runtime_error("no class " + kind + " " + quantity);
}

std::vector<ClassResult> classify(const std::vector<ReplayRow>& rows) {
  std::vector<ClassResult> classes;
  for (const ReplayRow& row : rows) {
    Bound bound = bound_of(row.kind, row.quantity);
    auto found = std::find_if(classes.begin(), classes.end(), [&](const ClassResult& c) {
      return c.kind == row.kind && c.quantity == row.quantity;
    });
    if (found == classes.end()) {
      classes.push_back({row.kind, row.quantity});
      found = classes.end() - 1;
    }
    ClassResult& result = *found;
    result.rows++;
    if (!bound.gated) continue;
    double allowed = std::max(bound.percent / 100 * std::fabs(row.ngspice), bound.floor);
    double ratio = std::fabs(row.liberty - row.ngspice) / allowed;
    if (!result.worst || ratio > result.worst_ratio) {
      result.worst_ratio = ratio;
      result.worst = &row;
    }
    if (bound.same_sign && (row.liberty > 0) != (row.ngspice > 0)) result.sign_ok = false;
    result.pass = result.worst_ratio <= 1 && result.sign_ok;
  }
  return classes;
}

// POINTS FILE
namespace {
const char* kHeader = "cell,kind,quantity,arc,edge,slew_ps,load_ff,liberty,ngspice,allowed";
}

void write_points(const std::string& path, const std::vector<ReplayRow>& rows) {
  std::ofstream out(path);
  if (!out) throw std::runtime_error("cannot write " + path);
  out << kHeader << "\n" << std::setprecision(9);
  for (const ReplayRow& row : rows) {
    for (const std::string* field : {&row.cell, &row.kind, &row.quantity, &row.arc, &row.edge})
      if (field->find(',') != std::string::npos) throw std::runtime_error("a comma in point field " + *field);
    out << row.cell << "," << row.kind << "," << row.quantity << "," << row.arc << "," << row.edge << "," << row.slew
        << "," << row.load << "," << row.liberty << "," << row.ngspice << "," << row.allowed << "\n";
  }
}

std::vector<ReplayRow> read_points(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::string line;
  if (!std::getline(in, line) || line != kHeader) throw std::runtime_error(path + ":1: not a points file header");
  std::vector<ReplayRow> rows;
  int number = 1;
  while (std::getline(in, line)) {
    ++number;
    std::string where = path + ":" + std::to_string(number) + ": ";

    // Every comma separates two fields, so an empty last field counts. refin writes no quoted field.
    if (line.find('"') != std::string::npos)
      throw std::runtime_error(where + "a quoted field, which refin never writes");
    std::vector<std::string> fields{""};
    for (char c : line) {
      if (c == ',')
        fields.emplace_back();
      else
        fields.back() += c;
    }
    if (fields.size() != 10) throw std::runtime_error(where + std::to_string(fields.size()) + " fields, not 10");

    ReplayRow row{fields[0], fields[1], fields[2], fields[3], fields[4]};
    double* numbers[] = {&row.slew, &row.load, &row.liberty, &row.ngspice, &row.allowed};
    for (int k = 0; k < 5; ++k) {
      const std::string& field = fields[5 + k];
      size_t used = 0;
      try {
        if (!field.empty() && !std::isspace(static_cast<unsigned char>(field.front())))
          *numbers[k] = std::stod(field, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used == 0 || used != field.size() || !std::isfinite(*numbers[k]))
        throw std::runtime_error(where + "bad number '" + field + "'");
    }
    try {
      bound_of(row.kind, row.quantity);
    } catch (const std::exception& error) {
      throw std::runtime_error(where + error.what());
    }
    rows.push_back(row);
  }
  return rows;
}

// REPLAY
int run_replay(const ReplayOptions& options) {
  // The corner is read once before its lock is taken, so that a folder that is no corner gets no lock file.
  fs::path folder = run::absolute_folder(options.folder);
  fs::path manifest_path = folder / "corner.json";
  run::read_corner(folder);
  run::CornerLock lock(folder);
  run::CornerFiles corner = run::read_corner(folder);
  const nlohmann::json manifest = corner.manifest;
  if (!corner.library_left)
    throw std::runtime_error(folder.string() + " has no library left, because every cell was dropped");
  fs::path check_folder = options.output.empty() ? folder / "check" : fs::path(options.output);
  if (options.output.empty()) run::require_run_folder_replaceable(check_folder);

  // INPUTS
  // Everything the check reads is found before anything is written, so that a check that cannot run
  // leaves the earlier report as it was.
  std::string library_name = manifest.at("library").get<std::string>();
  fs::path library_path = corner.library;
  liberty::Group library = liberty::read_file(library_path.string());
  for (const char* deck : {"arc.sp", "leakage.sp"})
    if (!fs::is_regular_file(fs::path(options.templates) / deck))
      throw std::runtime_error("deck template " + (fs::path(options.templates) / deck).string() + " not found");
  require_ngspice();
  if (options.drop_misses) {
    // The drop reads the kit's header only after every ngspice run, so a header that moved is refused here.
    fs::path header = manifest.at("kit").at("header").get<std::string>();
    if (!fs::is_regular_file(header) || !std::ifstream(header))
      throw std::runtime_error("the kit header " + header.string() + " that " + manifest_path.string() +
                               " names cannot be read");
  }

  measure::Conditions conditions = measure::read_conditions(library);
  std::shared_ptr<const osdi::Module> module =
      osdi::Module::load(manifest.at("kit").at("osdi").get<std::string>(), "bsimcmg_va");
  int workers = options.jobs > 0 ? options.jobs : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));

  // CELLS AND THEIR SAMPLES
  std::vector<CellData> cells;
  std::map<std::string, int> cell_lines;
  for (const liberty::Group* cell_group : library.children("cell")) {
    CellData cell;
    cell.name = cell_group->args.at(0);
    auto [first, added] = cell_lines.emplace(cell.name, cell_group->line);
    if (!added)
      throw std::runtime_error(library_path.string() + ":" + std::to_string(cell_group->line) + ": cell " + cell.name +
                               " is written twice (first at line " + std::to_string(first->second) + ")");
    cell.group = cell_group;
    std::map<std::string, cell::Function> functions;
    std::string rise_waveform, fall_waveform;
    for (const liberty::Group* pin : cell_group->children("pin")) {
      std::string direction = pin->value("direction");
      if (direction == "input") {
        cell.inputs.push_back(pin->args.at(0));
        rise_waveform = attribute_or(*pin, "driver_waveform_rise");
        fall_waveform = attribute_or(*pin, "driver_waveform_fall");
      } else {
        cell.outputs.push_back(pin->args.at(0));
        functions.emplace(pin->args.at(0), cell::Function::parse(pin->value("function")));
      }
    }
    if (conditions.rise.empty()) {
      conditions.rise = measure::driver_waveform(library, rise_waveform);
      conditions.fall = measure::driver_waveform(library, fall_waveform);
    }
    cell.plan = cell::plan_cell(cell.inputs, functions);

    const liberty::Group* output_pin = cell_group->child("pin", cell.outputs.at(0));
    const liberty::Group* timing = output_pin->children("timing").at(0);
    liberty::Table grid = liberty::read_table(*timing->children("cell_rise").at(0), nullptr);
    cell.slews.index = grid.index_1;
    cell.loads.index = grid.index_2;
    const auto& record = manifest.at("cells").at(cell.name);
    cell.slews.probes = record.at("probe_slews").get<std::vector<double>>();
    cell.loads.probes = record.at("probe_loads").get<std::vector<double>>();
    for (const liberty::Group* leakage : cell_group->children("leakage_power"))
      if (!attribute_or(*leakage, "when").empty()) cell.leakage.push_back(leakage);
    if (cell.leakage.empty()) throw std::runtime_error(cell.name + " has no leakage_power group with a when");

    cell.netlist = std::make_shared<spice::Library>(
        spice::Library::read((folder / "netlists" / (cell.name + ".sp")).string()));
    const spice::Subckt* subckt = cell.netlist->find(cell.name);
    if (!subckt) throw std::runtime_error("the corner netlist of " + cell.name + " lacks its subcircuit");
    for (const std::string& port : subckt->ports) {
      std::string name = port == "vss" ? "VSS" : port == "vdd" ? "VDD" : "";
      for (const std::vector<std::string>* pins : {&cell.inputs, &cell.outputs})
        for (const std::string& pin : *pins)
          if (lower(pin) == port) name = pin;
      if (name.empty()) throw std::runtime_error(cell.name + ": port " + port + " is no pin of the library");
      cell.ports.push_back(name);
    }

    std::vector<size_t> states_per_arc;
    for (const auto& arc : cell.plan.arcs) states_per_arc.push_back(arc.states.size());
    cell.sample = draw_cell_sample(cell.name, states_per_arc, cell.slews, cell.loads,
                                   cell.leakage.size(), options.seed);
    cells.push_back(std::move(cell));
  }
  if (cells.empty()) throw std::runtime_error(library_path.string() + " holds no cell");

  // RUN FOLDER
  run::remove_stale(check_folder);
  run::PartialFolder staging(run::partial_path(check_folder));
  fs::create_directories(staging.path());

  // NGSPICE AND BENCHES
  check::NgspiceSetup base;
  base.kit_netlist = manifest.at("kit").at("netlist").get<std::string>();
  base.model_card = manifest.at("kit").at("card").get<std::string>();
  base.osdi = manifest.at("kit").at("osdi").get<std::string>();
  base.template_folder = options.templates;
  base.vdd = conditions.vdd;
  base.temperature = conditions.temperature;
  const nlohmann::json overrides = manifest.value("overrides", nlohmann::json::object());
  auto read_overrides = [&](const char* key, std::map<std::string, double>& into) {
    if (!overrides.contains(key)) return;
    for (const auto& [name, value] : overrides.at(key).items())
      into[name] = value.is_string() ? spice::parse_number(value.get<std::string>()) : value.get<double>();
  };
  read_overrides("nmos_model", base.overrides.nmos_model);
  read_overrides("pmos_model", base.overrides.pmos_model);
  read_overrides("all_models", base.overrides.all_models);
  read_overrides("instance", base.overrides.instance);
  for (const auto& [key, value] : overrides.items())
    if (key != "nmos_model" && key != "pmos_model" && key != "all_models" && key != "instance")
      throw std::runtime_error(manifest_path.string() + ": unknown override group " + key);
  std::vector<std::map<std::string, std::unique_ptr<measure::Bench>>> benches(static_cast<size_t>(workers));
  auto bench_for = [&](int worker, const CellData& cell) -> measure::Bench& {
    auto& slot = benches[static_cast<size_t>(worker)][cell.name];
    if (!slot) slot = std::make_unique<measure::Bench>(*cell.netlist, cell.name, cell.inputs, cell.outputs, module, conditions);
    return *slot;
  };
  auto setup_for = [&](int worker) {
    check::NgspiceSetup setup = base;
    setup.run_folder = (staging.path() / "run" / ("worker" + std::to_string(worker))).string();
    return setup;
  };
  auto point_for = [&](const CellData& cell, const std::string& input, const std::string& output, bool rises,
                       bool output_rises, const cell::State& side, double slew, double load) {
    check::ArcPoint point;
    point.cell = cell.name;
    point.ports = cell.ports;
    point.input_pin = input;
    point.output_pin = output;
    point.input_rises = rises;
    point.side_inputs = side;
    point.edge = (rises ? conditions.rise : conditions.fall).edge(slew);
    point.load_ff = load;
    point.input_threshold = rises ? conditions.input_threshold_rise : conditions.input_threshold_fall;
    point.output_threshold = output_rises ? conditions.output_threshold_rise : conditions.output_threshold_fall;
    point.slew_lower = output_rises ? conditions.slew_lower_rise : conditions.slew_lower_fall;
    point.slew_upper = output_rises ? conditions.slew_upper_rise : conditions.slew_upper_fall;
    return point;
  };

  std::vector<ReplayRow> rows;
  std::mutex rows_mutex;
  std::vector<std::function<void(int)>> jobs;
  for (const CellData& cell : cells) {
    // ARC POINTS
    for (const ArcChoice& choice : cell.sample.arcs)
      for (const Point& sampled : choice.points)
        jobs.push_back([&, choice, sampled](int worker) {
          const cell::Arc& arc = cell.plan.arcs[choice.arc];
          const cell::ArcState& state = arc.states[choice.state];
          measure::ArcResult own = bench_for(worker, cell).arc(arc.input, arc.output, choice.input_rises, state.side,
                                                                sampled.slew, sampled.load);
          check::NgspiceEnergy reference =
              ngspice_energy(setup_for(worker), point_for(cell, arc.input, arc.output, choice.input_rises,
                                                          own.output_rises, state.side, sampled.slew, sampled.load));

          std::string when = arc.states.size() > 1 ? cell::when_condition(state.side) : "";
          const liberty::Group& pin = *cell.group->child("pin", arc.output);
          const liberty::Group* timing = find_group(pin, "timing", arc.input, when);
          bool rises = own.output_rises;
          std::string kind = sampled.on_grid ? "grid" : "off-grid";
          std::string name = arc.input + "-" + arc.output + (when.empty() ? "" : "@" + when);
          std::string edge = rises ? "rise" : "fall";
          std::vector<ReplayRow> found{
              {cell.name, kind, "delay", name, edge, sampled.slew, sampled.load,
               table_at(*timing, rises ? "cell_rise" : "cell_fall", sampled.slew, sampled.load), reference.delay},
              {cell.name, kind, "transition", name, edge, sampled.slew, sampled.load,
               table_at(*timing, rises ? "rise_transition" : "fall_transition", sampled.slew, sampled.load),
               reference.transition}};
          for (const auto& [rail, quantity, value] :
               {std::make_tuple("VDD", "energy_vdd", reference.energy.vdd),
                std::make_tuple("VSS", "energy_vss", reference.energy.vss)}) {
            const liberty::Group* power = find_group(pin, "internal_power", arc.input, when, rail);
            found.push_back({cell.name, kind, quantity, name, edge, sampled.slew, sampled.load,
                             table_at(*power, rises ? "rise_power" : "fall_power", sampled.slew, sampled.load), value});
          }
          for (ReplayRow& row : found) {
            Bound bound = bound_of(row.kind, row.quantity);
            row.allowed = std::max(bound.percent / 100 * std::fabs(row.ngspice), bound.floor);
          }
          std::lock_guard<std::mutex> lock(rows_mutex);
          rows.insert(rows.end(), found.begin(), found.end());
        });

    // HIDDEN STATE OF LARGEST MAGNITUDE
    struct Hidden {
      std::string pin, when;
      bool rises = true;
      double slew = 0, total = 0;
    } largest;
    for (const std::string& input : cell.inputs) {
      const liberty::Group& pin = *cell.group->child("pin", input);
      std::map<std::pair<std::string, bool>, std::vector<double>> totals;
      std::vector<double> slews;
      for (const liberty::Group* power : pin.children("internal_power"))
        for (bool rises : {true, false}) {
          liberty::Table table = liberty::read_table(*power->children(rises ? "rise_power" : "fall_power").at(0), nullptr);
          auto& total = totals[{attribute_or(*power, "when"), rises}];
          total.resize(table.values.size(), 0.0);
          for (size_t k = 0; k < table.values.size(); ++k) total[k] += table.values[k];
          slews = table.index_1;
        }
      for (const auto& [key, total] : totals)
        for (size_t k = 0; k < total.size(); ++k)
          if (std::fabs(total[k]) > std::fabs(largest.total)) largest = {input, key.first, key.second, slews[k], total[k]};
    }
    if (!largest.pin.empty())
      jobs.push_back([&, largest](int worker) {
        cell::State side = state_of(largest.when);
        double load = cell.loads.index.front();
        check::ArcPoint point =
            point_for(cell, largest.pin, cell.outputs.front(), largest.rises, false, side, largest.slew, load);
        point.output_still = true;
        check::NgspiceEnergy reference = ngspice_energy(setup_for(worker), point);
        ReplayRow row{cell.name, "hidden", "hidden_energy", largest.pin + "@" + largest.when,
                      largest.rises ? "rise" : "fall", largest.slew, load, largest.total,
                      reference.energy.vdd + reference.energy.vss};
        Bound bound = bound_of(row.kind, row.quantity);
        row.allowed = std::max(bound.percent / 100 * std::fabs(row.ngspice), bound.floor);
        std::lock_guard<std::mutex> lock(rows_mutex);
        rows.push_back(row);
      });

    // ONE LEAKAGE STATE
    jobs.push_back([&](int worker) {
        const liberty::Group& group = *cell.leakage.at(cell.sample.leakage_state);
        std::string when = attribute_or(group, "when");
        check::LeakageResult reference =
            check::run_leakage(setup_for(worker), {cell.name, cell.ports, state_of(when)});
        ReplayRow row{cell.name, "leakage", "leakage", when, "", 0, 0,
                      liberty::parse_list(group.value("value")).at(0), reference.vdd_current * conditions.vdd * 1e12};
        std::lock_guard<std::mutex> lock(rows_mutex);
        rows.push_back(row);
      });
  }
  // SHIFT AGAINST THE DEFAULT CORNER
  // A 3 mV phig step moves a delay by about a percent, inside every absolute bound, so a misapplied
  // parameter only shows in the shift from the kit's own corner, compared on INVx8.
  if (!overrides.empty() && options.shift) {
    auto inverter = std::find_if(cells.begin(), cells.end(), [](const CellData& cell) {
      return cell.name.rfind("INVx8_ASAP7_75t_", 0) == 0;
    });
    if (inverter == cells.end()) throw std::runtime_error("a shifted corner is checked on INVx8, which the library lacks");
    auto kit_netlist = spice::Library::read(base.kit_netlist);
    auto kit_cards = spice::Library::read(base.model_card);
    spice::CornerOverrides plain;
    plain.suffix = manifest.at("flavour").get<std::string>() + "_" + manifest.at("process").get<std::string>() + "_kit";
    auto default_netlist = std::make_shared<spice::Library>(spice::Library::parse(
        spice::write_corner_netlist(kit_netlist, kit_cards, inverter->name, plain,
                                    [&](const std::string& name) { return module->parameter_id(name) >= 0; })
            .text,
        inverter->name + " (kit corner)"));
    for (bool rises : {true, false})
      jobs.push_back([&, inverter, default_netlist, rises](int worker) {
        const CellData& cell = *inverter;
        double slew = cell.slews.index[cell.slews.index.size() / 2], load = cell.loads.index[cell.loads.index.size() / 2];
        const std::string &input = cell.inputs.front(), &output = cell.outputs.front();
        // Both benches are fresh, so that the shift does not depend on what the worker ran before.
        measure::Bench kit_bench(*default_netlist, cell.name, cell.inputs, cell.outputs, module, conditions);
        measure::Bench own_bench(*cell.netlist, cell.name, cell.inputs, cell.outputs, module, conditions);
        double own_shift = own_bench.arc(input, output, rises, {}, slew, load).delay -
                           kit_bench.arc(input, output, rises, {}, slew, load).delay;
        check::NgspiceSetup shifted = setup_for(worker), unshifted = setup_for(worker);
        unshifted.overrides = {};
        // INVx8 inverts, so its output edge is the opposite of its input's
        check::ArcPoint point = point_for(cell, input, output, rises, !rises, {}, slew, load);
        check::ArcResult moved = check::run_arc(shifted, point);
        double reference_shift = moved.delay_ps - check::run_arc(unshifted, point).delay_ps;
        ReplayRow row{cell.name, "differential", "delay_shift", input + "-" + output, moved.output_rises ? "rise" : "fall",
                      slew, load, own_shift, reference_shift};
        Bound bound = bound_of(row.kind, row.quantity);
        row.allowed = std::max(bound.percent / 100 * std::fabs(row.ngspice), bound.floor);
        std::lock_guard<std::mutex> lock(rows_mutex);
        rows.push_back(row);
      });
  }

  try {
    run::run_jobs(jobs, workers);
  } catch (const std::exception& error) {
    throw std::runtime_error(run::keep_failed(staging, check_folder, error.what()));
  }

  std::sort(rows.begin(), rows.end(), [](const ReplayRow& a, const ReplayRow& b) {
    return std::tie(a.cell, a.kind, a.arc, a.edge, a.slew, a.load, a.quantity) <
           std::tie(b.cell, b.kind, b.arc, b.edge, b.slew, b.load, b.quantity);
  });
  std::string points_path = (staging.path() / "points.csv").string();
  write_points(points_path, rows);

  // REPORT, FROM THE POINTS FILE AS WRITTEN
  std::vector<ReplayRow> read = read_points(points_path);
  std::vector<ClassResult> classes = classify(read);
  bool pass = std::all_of(classes.begin(), classes.end(), [](const ClassResult& c) { return c.pass; });

  std::vector<Miss> misses = options.drop_misses ? misses_of(read) : std::vector<Miss>{};
  std::ofstream report(staging.path() / "report.md");
  report << "# Check of " << library_name << " against ngspice\n\n"
         << "Checked by refin " << run::version_text() << ".\n\n"
         << "Every point of the sample was run in ngspice from the kit's netlist and card (decks built by the check's "
            "own code, not by the corner netlist writer), with the library's driver waveform. ngspice's energy window is the check's own: it closes at the later far slew "
            "crossing of input and output plus 20 times the larger of their slews, whatever window refin used. A differential row compares refin's delay shift from the kit's own corner (the \"liberty\" "
            "column) with ngspice's. Seed " << options.seed << ", " << read.size() << " compared figures in `points.csv`.\n\n"
         << "| class | figure | bound | rows | worst \\|error\\| / bound | worst at | liberty | ngspice | result |\n"
         << "|---|---|---|--:|--:|---|--:|--:|---|\n";
  for (const ClassResult& c : classes) {
    Bound bound = bound_of(c.kind, c.quantity);
    std::string unit = c.quantity == "delay" || c.quantity == "transition" || c.quantity == "delay_shift" ? " ps" : " fJ";
    std::string bound_text = bound.gated ? fixed(bound.percent, 0) + " % or " + fixed(bound.floor, 2) + unit +
                                               (bound.same_sign ? ", same sign" : "")
                                         : "none (a figure)";
    report << "| " << c.kind << " | " << c.quantity << " | " << bound_text << " | " << c.rows << " | ";
    if (c.worst)
      report << fixed(c.worst_ratio, 3) << " | " << c.worst->cell << " " << c.worst->arc << " " << c.worst->edge
             << " at " << fixed(c.worst->slew, 2) << " ps, " << fixed(c.worst->load, 3) << " fF | "
             << c.worst->liberty << " | " << c.worst->ngspice << " | " << (c.pass ? "PASS" : "FAIL") << " |\n";
    else
      report << "- | - | - | - | figure only |\n";
  }
  report << "\n## Leakage states\n\nA figure only: the specification gives no bound for it here, and signoff's "
            "leakage items compare it with ngspice too.\n\n| cell | state | liberty pW | ngspice pW |\n|---|---|--:|--:|\n";
  for (const ReplayRow& row : read)
    if (row.kind == "leakage")
      report << "| " << row.cell << " | " << row.arc << " | " << fixed(row.liberty, 1) << " | " << fixed(row.ngspice, 1)
             << " |\n";
  report << "\n## Sample and probe sets\n\nThe sample is drawn from the seed and the written grids; the probe sets "
            "are the interval centres refin simulated while refining the grids, and no off-grid sample point lies "
            "within " << fixed(100 * kClearance, 0) << " % of an interval of any index or probe coordinate.\n\n"
         << "| cell | sample points (slew ps, load fF) | probe slews ps | probe loads fF |\n|---|---|---|---|\n";
  for (const CellData& cell : cells) {
    report << "| " << cell.name << " | ";
    for (const ArcChoice& choice : cell.sample.arcs) {
      report << cell.plan.arcs[choice.arc].input << (choice.input_rises ? " rise" : " fall") << ":";
      for (const Point& point : choice.points)
        report << " (" << fixed(point.slew, 2) << ", " << fixed(point.load, 3) << (point.on_grid ? ")" : ")*");
      report << "; ";
    }
    report << " | ";
    for (double slew : cell.slews.probes) report << fixed(slew, 1) << " ";
    report << "| ";
    for (double load : cell.loads.probes) report << fixed(load, 2) << " ";
    report << "|\n";
  }
  report << "\nPoints marked * are off the grid.\n\n"
         << (pass ? "Every gated class holds its bound." : "At least one gated class misses its bound.") << "\n";
  if (!misses.empty()) {
    report << "\n## Cells left out\n\nThe library is written again without the cells that missed; the one that refin "
              "corner wrote is kept as `" << library_name << ".lib.unchecked`.\n\n| cell | worst miss |\n|---|---|\n";
    for (const Miss& miss : misses) report << "| " << miss.cell << " | " << miss.reason << " |\n";
  }
  report.close();
  if (!report) throw std::runtime_error("cannot write " + (staging.path() / "report.md").string());

  // PUT IN PLACE
  run::put_in_place(staging, check_folder);
  if (misses.empty()) return pass ? 0 : 1;

  // CELLS THAT MISSED
  // The report goes in place before the library changes, so that a failure at either step never leaves a
  // library without a cell and no report of why. The drop's notes are added to the report in place.
  DropOutcome dropped;
  std::ofstream notes(check_folder / "report.md", std::ios::app);
  try {
    dropped = drop_cells({folder, misses, "refin check", options.templates, options.jobs});
  } catch (const std::exception& error) {
    notes << "\nThe cells could not be left out: " << error.what() << "\n";
    throw std::runtime_error("the check's report is in place at " + check_folder.string() +
                             ", but the cells that missed could not be left out: " + error.what());
  }
  for (const std::string& note : dropped.notes) notes << "\n" << note << "\n";
  if (!dropped.library_left) notes << "\nEvery cell missed, so no library is left.\n";
  notes.close();
  for (const Miss& miss : misses) std::cerr << "refin: " << miss.cell << " left out: " << miss.reason << "\n";
  if (!dropped.library_left) std::cerr << "refin: every cell of " << folder.string() << " missed; no library is left\n";
  return pass ? 0 : 1;
}

}  // namespace refin::check

#include "check/arc.h"

#include <sys/resource.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <map>
#include <memory>
#include <set>
#include <stdexcept>

#include "cell/function.h"
#include "check/energy.h"
#include "run/markdown.h"
#include "check/ngspice.h"
#include "corner/corner.h"
#include "run/interrupt.h"
#include "corner/parameters.h"
#include "liberty/reader.h"
#include "measure/characterise.h"
#include "measure/shipped.h"
#include "spice/corner_netlist.h"

namespace fs = std::filesystem;

namespace refin::check {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string upper(std::string text) {
  for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

double positive_number(const std::string& text, const std::string& option, const std::string& unit) {
  char* end = nullptr;
  double value = text.empty() ? 0 : std::strtod(text.c_str(), &end);
  bool whole = !text.empty() && *end == '\0' && !std::isspace(static_cast<unsigned char>(text[0]));
  if (!whole || !std::isfinite(value) || !(value > 0))
    throw std::runtime_error(option + " must be a positive number of " + unit + ", got '" + text + "'");
  return value;
}

double thread_cpu_seconds() {
  struct rusage usage {};
  if (::getrusage(RUSAGE_THREAD, &usage) != 0) throw std::runtime_error("cannot read the CPU time of this thread");
  return static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
         static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec) * 1e-6;
}

void print(const std::string& name, double value, const std::string& unit) {
  std::printf("%s %.9g %s\n", name.c_str(), value, unit.c_str());
}

void print_count(const std::string& name, long value) { std::printf("%s %ld count\n", name.c_str(), value); }

// The pin of the list that the name gives, in any case; empty when there is none.
std::string pin_named(const std::vector<std::string>& pins, const std::string& name) {
  for (const std::string& pin : pins)
    if (lower(pin) == lower(name)) return pin;
  return "";
}

// Every input but the switching one, each exactly once, at 0 or 1
cell::State side_state(const std::vector<std::string>& entries, const std::vector<std::string>& inputs,
                       const std::string& pin, const std::string& cell) {
  cell::State side;
  for (const std::string& entry : entries) {
    if (entry.empty()) continue;
    std::vector<std::string> items{""};
    for (char c : entry) {
      if (c == ',')
        items.emplace_back();
      else
        items.back() += c;
    }
    for (const std::string& item : items) {
      std::size_t equals = item.find('=');
      std::string name = item.substr(0, equals);
      std::string level = equals == std::string::npos ? "" : item.substr(equals + 1);
      if (equals == std::string::npos || (level != "0" && level != "1"))
        throw std::runtime_error("--state entry '" + item + "' is not NAME=0 or NAME=1");
      std::string input = pin_named(inputs, name);
      if (input.empty())
        throw std::runtime_error("--state names " + name + ", which is no input of " + cell + " (" + run::joined(inputs) +
                                 ")");
      if (input == pin) throw std::runtime_error("--state holds " + input + ", the input that switches");
      if (side.count(input)) throw std::runtime_error("--state gives input " + input + " more than once");
      side[input] = level == "1";
    }
  }
  std::vector<std::string> missing;
  for (const std::string& input : inputs)
    if (input != pin && !side.count(input)) missing.push_back(input);
  if (!missing.empty())
    throw std::runtime_error("--state lacks input " + run::joined(missing) + " of " + cell +
                             "; it must hold every input but --pin");
  return side;
}

std::map<std::string, double> numbers_of(const std::map<std::string, std::string>& values) {
  std::map<std::string, double> numbers;
  for (const auto& [name, value] : values) numbers[name] = spice::parse_number(value);
  return numbers;
}

// The group or pin that makes a shipped cell sequential, or empty for a combinational one.
std::string sequential_group(const liberty::Group& cell) {
  for (const liberty::Group& group : cell.groups) {
    for (const char* type : {"ff", "latch", "ff_bank", "latch_bank", "statetable"})
      if (group.type == type) return group.type + " group";
    const liberty::Attribute* clock = group.type == "pin" ? group.attribute("clock") : nullptr;
    if (clock && !clock->values.empty() && clock->values.front() == "true")
      return "clock pin " + (group.args.empty() ? std::string() : group.args.front());
  }
  return "";
}

// A run folder under TMPDIR. It is removed when the command ends normally or is interrupted, and kept when an
// exception unwinds past it, so that the deck an error names is still there.
struct RunFolder {
  fs::path path;
  RunFolder() {
    std::string pattern = (fs::temp_directory_path() / "refin_arc_XXXXXX").string();
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    if (!::mkdtemp(buffer.data())) throw std::runtime_error("cannot make a run folder from " + pattern);
    path = buffer.data();
    run::remove_on_interrupt(path);
  }
  ~RunFolder() {
    run::keep_on_interrupt(path);
    if (std::uncaught_exceptions() > 0) return;
    std::error_code ignored;
    fs::remove_all(path, ignored);
  }
  RunFolder(const RunFolder&) = delete;
  RunFolder& operator=(const RunFolder&) = delete;
};

}  // namespace

void run_arc(const ArcOptions& options) {
  // ARGUMENTS
  if (options.edge != "rise" && options.edge != "fall")
    throw std::runtime_error("--edge must be rise or fall, got '" + options.edge + "'");
  bool input_rises = options.edge == "rise";
  double slew = positive_number(options.slew, "--slew", "ps");
  double load = positive_number(options.load, "--load", "fF");
  corner::Flavour flavour = corner::flavour_of(options.flavour);
  corner::Corner parameters = corner::parse_corner(flavour.name, options.process, options.set);

  // KIT FILES AND CELL
  corner::KitFiles kit = corner::kit_files(flavour, options.process);
  std::string name = options.cell + flavour.cell_suffix;
  spice::Library kit_netlist = spice::Library::read(kit.netlist);
  if (options.cell.empty() || !kit_netlist.find(name))
    throw std::runtime_error("unknown cell '" + options.cell + "': " + flavour.netlist + " has no " + name);
  liberty::ShippedCell shipped = liberty::find_shipped_cell(kit.nldm, flavour.threshold, upper(options.process), name);
  std::string storage = sequential_group(*shipped.cell);
  if (!storage.empty())
    throw std::runtime_error(name + " is a sequential cell (" + storage + "), and sequential cells are not "
                             "characterised yet");
  measure::CellSpec spec = measure::cell_spec(shipped);
  measure::Conditions conditions = measure::read_conditions(shipped.library);
  const auto& waveform_names = spec.driver_waveforms.begin()->second;
  conditions.rise = measure::driver_waveform(shipped.library, waveform_names.first);
  conditions.fall = measure::driver_waveform(shipped.library, waveform_names.second);

  // PINS AND STATE
  std::string pin = pin_named(spec.inputs, options.pin);
  if (pin.empty())
    throw std::runtime_error("--pin " + options.pin + " is no input of " + name + " (" + run::joined(spec.inputs) + ")");
  std::vector<std::string> outputs;
  for (const auto& [output, function] : spec.functions) outputs.push_back(output);
  std::string output = options.output.empty() && outputs.size() == 1 ? outputs.front()
                                                                      : pin_named(outputs, options.output);
  if (output.empty() && options.output.empty())
    throw std::runtime_error(name + " has outputs " + run::joined(outputs) + "; name one with --output");
  if (output.empty()) throw std::runtime_error("--output " + options.output + " is no output of " + name);
  cell::State side = side_state(options.state, spec.inputs, pin, name);
  cell::Function function = cell::Function::parse(spec.functions.at(output));
  cell::State before = side, after = side;
  before[pin] = !input_rises;
  after[pin] = input_rises;
  bool output_rises = function.evaluate(after);
  if (function.evaluate(before) == output_rises)
    throw std::runtime_error("output " + output + " of " + name + " stays at " + (output_rises ? "1" : "0") +
                             " when " + pin + " makes its " + options.edge + " in this state");

  double ngspice_step = -1;
  if (options.ngspice_step_given && !options.ngspice)
    throw std::runtime_error("--ngspice-step-ceiling sets the step of the --ngspice run, and --ngspice was not given");
  if (options.ngspice_step_given) ngspice_step = positive_number(options.ngspice_step, "--ngspice-step-ceiling", "ps");

  bool ngspice = options.ngspice || options.reference || options.startup;
  if (ngspice) {
    check::require_ngspice();
    for (const char* deck : {"arc.sp", "leakage.sp"})
      if (!fs::is_regular_file(fs::path(options.templates) / deck))
        throw std::runtime_error("deck template " + (fs::path(options.templates) / deck).string() + " not found");
  }

  // CORNER NETLIST AND BENCH
  std::shared_ptr<const osdi::Module> module = osdi::Module::load(kit.osdi, "bsimcmg_va");
  spice::Library kit_cards = spice::Library::read(kit.card);
  auto known = [&](const std::string& parameter) { return module->parameter_id(parameter) >= 0; };
  spice::CornerNetlist written = spice::write_corner_netlist(kit_netlist, kit_cards, name, parameters.overrides, known);
  spice::Library corner_netlist = spice::Library::parse(written.text, name + ".sp");
  measure::Bench bench(corner_netlist, name, spec.inputs, outputs, module, conditions);

  // REFIN
  double cpu_before = thread_cpu_seconds();
  measure::ArcResult own = bench.arc(pin, output, input_rises, side, slew, load);
  double cpu = thread_cpu_seconds() - cpu_before;
  print("delay", own.delay, "ps");
  print("transition", own.transition, "ps");
  print("energy_vdd", own.energy_vdd, "fJ");
  print("energy_vss", own.energy_vss, "fJ");
  print("window", own.window, "ps");
  print_count("steps", own.steps);
  print_count("newton_iterations", own.newton_iterations);
  print("cpu", cpu, "s");
  std::fflush(stdout);
  if (!ngspice) return;

  // NGSPICE SETUP AND POINT
  RunFolder run_folder;
  check::NgspiceSetup setup;
  setup.kit_netlist = kit.netlist;
  setup.model_card = kit.card;
  setup.osdi = kit.osdi;
  setup.template_folder = options.templates;
  setup.run_folder = run_folder.path.string();
  setup.vdd = conditions.vdd;
  setup.temperature = conditions.temperature;
  setup.overrides.nmos_model = numbers_of(parameters.overrides.nmos_params);
  setup.overrides.pmos_model = numbers_of(parameters.overrides.pmos_params);
  setup.overrides.all_models = numbers_of(parameters.overrides.model_params);
  setup.overrides.instance = parameters.overrides.instance_params;

  check::ArcPoint point;
  point.cell = name;
  for (const std::string& port : corner_netlist.find(name)->ports) {
    std::string port_name = lower(port) == "vss" ? "VSS" : lower(port) == "vdd" ? "VDD" : "";
    for (const std::vector<std::string>* pins : {&spec.inputs, &outputs})
      if (port_name.empty()) port_name = pin_named(*pins, port);
    if (port_name.empty()) throw std::runtime_error(name + ": port " + port + " is no pin of the shipped cell");
    point.ports.push_back(port_name);
  }
  point.input_pin = pin;
  point.output_pin = output;
  point.input_rises = input_rises;
  point.side_inputs = side;
  point.edge = (input_rises ? conditions.rise : conditions.fall).edge(slew);
  point.load_ff = load;
  point.input_threshold = input_rises ? conditions.input_threshold_rise : conditions.input_threshold_fall;
  point.output_threshold = output_rises ? conditions.output_threshold_rise : conditions.output_threshold_fall;
  point.slew_lower = output_rises ? conditions.slew_lower_rise : conditions.slew_lower_fall;
  point.slew_upper = output_rises ? conditions.slew_upper_rise : conditions.slew_upper_fall;

  // NGSPICE OVER REFIN'S WINDOW
  check::ArcPoint timed = point;
  timed.window_start_ps = 0;
  timed.window_end_ps = own.window;
  timed.accounting = true;
  timed.step_ceiling_ps = ngspice_step;
  if (options.ngspice) {
    check::ArcResult run = check::run_arc(setup, timed);
    if (run.output_rises != output_rises)
      throw std::runtime_error("ngspice's output " + std::string(run.output_rises ? "rose" : "fell") + " on deck " +
                               run.deck + ", against the cell's function");
    check::BookedEnergy booked = check::book_energy(setup, timed, run);
    print("ngspice_delay", run.delay_ps, "ps");
    print("ngspice_transition", run.transition_ps, "ps");
    print("ngspice_energy_vdd", booked.energy.vdd, "fJ");
    print("ngspice_energy_vss", booked.energy.vss, "fJ");
    print("ngspice_window", timed.window_end_ps, "ps");
    print("ngspice_step_ceiling", run.step_ceiling_ps, "ps");
    print_count("ngspice_timepoints", run.timepoints);
    print_count("ngspice_rejected_timepoints", run.rejected_timepoints);
    print_count("ngspice_iterations", run.iterations);
    print_count("ngspice_transient_iterations", run.transient_iterations);
    print("ngspice_cpu", run.cpu_seconds, "s");
    print("ngspice_leakage_cpu", booked.leakage_cpu_seconds, "s");
    std::fflush(stdout);
  }

  // NGSPICE START-UP
  if (options.startup) {
    print("ngspice_startup_cpu", check::startup_cpu_seconds(setup, timed), "s");
    std::fflush(stdout);
  }

  // REFERENCE
  if (options.reference) {
    check::ArcPoint fine = point;
    fine.step_ceiling_ps = kReferenceStepPs;
    check::NgspiceEnergy reference = check::ngspice_energy(setup, fine);
    if (reference.output_rises != output_rises)
      throw std::runtime_error("the reference run's output " + std::string(reference.output_rises ? "rose" : "fell") +
                               ", against the cell's function");
    print("reference_delay", reference.delay, "ps");
    print("reference_transition", reference.transition, "ps");
    print("reference_energy_vdd", reference.energy.vdd, "fJ");
    print("reference_energy_vss", reference.energy.vss, "fJ");
    print("reference_window", reference.window, "ps");
    print("reference_step_ceiling", kReferenceStepPs, "ps");
  }
}

}  // namespace refin::check

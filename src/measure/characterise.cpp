#include "measure/characterise.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <stdexcept>

namespace refin::measure {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

constexpr double kFemto = 1e-15;
constexpr double kPico = 1e-12;

}  // namespace

std::map<std::string, std::shared_ptr<osdi::Model>> build_models(const spice::Library& corner_netlist,
                                                                 std::shared_ptr<const osdi::Module> module) {
  std::map<std::string, std::shared_ptr<osdi::Model>> models;
  for (const spice::ModelCard& card : corner_netlist.models()) {
    if (lower(card.module) != lower(module->descriptor().name))
      throw std::runtime_error("model " + card.name + " is of module " + card.module + ", not " +
                               module->descriptor().name);
    auto model = std::make_shared<osdi::Model>(module, card.name);
    for (const auto& [name, value] : card.params) model->set(name, spice::parse_number(value));
    model->setup();
    models[card.name] = model;
  }
  return models;
}

// BENCH
Bench::Bench(const spice::Library& corner_netlist, const std::string& cell, const std::vector<std::string>& inputs,
             const std::vector<std::string>& outputs, std::shared_ptr<const osdi::Module> module,
             const Conditions& conditions)
    : conditions_(conditions),
      circuit_(std::make_unique<solver::Circuit>(conditions.tolerances, conditions.limits)) {
  spice::FlatCell flat = spice::flatten(corner_netlist, cell);
  auto models = build_models(corner_netlist, module);

  for (const spice::Element& element : flat.elements) {
    std::vector<int> nodes;
    for (const std::string& name : element.nodes) nodes.push_back(circuit_->node(name));
    switch (element.kind) {
      case 'r':
        circuit_->add_resistor(element.name, nodes.at(0), nodes.at(1), element.value);
        break;
      case 'c':
        circuit_->add_capacitor(element.name, nodes.at(0), nodes.at(1), element.value);
        break;
      case 'n': {
        auto found = models.find(lower(element.model));
        if (found == models.end())
          throw std::runtime_error(element.file + ":" + std::to_string(element.line) + ": no model card " +
                                   element.model);
        circuit_->add_device(element.name, found->second, nodes, element.params);
        break;
      }
      default:
        throw std::runtime_error(element.file + ":" + std::to_string(element.line) + ": element " + element.name +
                                 " of kind '" + std::string(1, element.kind) +
                                 "' cannot be simulated; device lines must be OSDI instances");
    }
  }

  // SUPPLIES, DRIVERS AND LOADS
  for (const std::string& port : flat.ports) pin_nodes_[lower(port)] = circuit_->node(port);
  if (!pin_nodes_.count("vdd") || !pin_nodes_.count("vss"))
    throw std::runtime_error("cell " + cell + " has no VDD and VSS ports");
  vdd_source_ = circuit_->add_source("vdd", pin_nodes_["vdd"], 0, solver::Pwl::constant(conditions.vdd));
  vss_source_ = circuit_->add_source("vss", pin_nodes_["vss"], 0, solver::Pwl::constant(0));
  for (const std::string& input : inputs)
    input_sources_[lower(input)] = circuit_->add_source("v" + lower(input), pin_node(input), 0, solver::Pwl::constant(0));
  for (const std::string& output : outputs)
    output_loads_[lower(output)] = circuit_->add_capacitor("cload_" + lower(output), pin_node(output), 0, 0);
  circuit_->finalize(conditions.temperature + 273.15);
}

int Bench::pin_node(const std::string& pin) const {
  auto found = pin_nodes_.find(lower(pin));
  if (found == pin_nodes_.end()) throw std::runtime_error("cell has no pin " + pin);
  return found->second;
}

void Bench::hold_inputs(const cell::State& inputs) {
  for (const auto& [pin, level] : inputs) {
    std::string key = lower(pin);
    auto found = input_sources_.find(key);
    if (found == input_sources_.end())
      throw std::runtime_error("pin " + pin + " has no driver; the bench was built without it");
    circuit_->set_source(found->second, solver::Pwl::constant(level ? conditions_.vdd : 0));
  }
}

// The edge starts after a short hold so that the first step sees a settled cell.
Bench::Edge Bench::input_edge(bool rises, double slew_ps) const {
  const DriverWaveform& waveform = rises ? conditions_.rise : conditions_.fall;
  double vdd = conditions_.vdd;
  double threshold = rises ? conditions_.input_threshold_rise : conditions_.input_threshold_fall;
  constexpr double start = 1 * kPico;

  Edge edge;
  edge.source.times.push_back(0);
  edge.source.values.push_back(rises ? 0 : vdd);
  double previous_share = 0, previous_time = 0;
  bool found = false;
  for (const auto& [time_ps, share] : waveform.edge(slew_ps)) {
    double t = start + time_ps * kPico;
    if (t <= edge.source.times.back()) continue;
    edge.source.times.push_back(t);
    edge.source.values.push_back(rises ? share * vdd : (1 - share) * vdd);
    if (!found && share >= threshold) {
      edge.crossing = share == previous_share ? t
                                              : previous_time + (t - previous_time) * (threshold - previous_share) /
                                                                    (share - previous_share);
      found = true;
    }
    previous_share = share;
    previous_time = t;
  }
  if (!found) throw std::runtime_error("driver waveform never reaches the input threshold");
  edge.end = edge.source.times.back();
  return edge;
}

solver::Trace Bench::run_edge(const std::string& input, const std::string& output, bool input_rises,
                              const cell::State& side, double slew_ps, double load_ff, bool output_rises,
                              double settle_share, Edge& edge) {
  hold_inputs(side);
  edge = input_edge(input_rises, slew_ps);
  auto source = input_sources_.find(lower(input));
  if (source == input_sources_.end()) throw std::runtime_error("pin " + input + " has no driver");
  circuit_->set_source(source->second, edge.source);
  auto load = output_loads_.find(lower(output));
  if (load == output_loads_.end()) throw std::runtime_error("pin " + output + " has no load");
  circuit_->set_capacitance(load->second, load_ff * kFemto);

  int output_node = pin_node(output);
  double vdd = conditions_.vdd;
  double settled = output_rises ? settle_share * vdd : (1 - settle_share) * vdd;
  solver::TransientOptions options;
  // the run ends as soon as the output has settled; the stop time only bounds a cell that never switches
  options.stop_time = edge.end + 200 * slew_ps * kPico + 20e-9;
  options.max_step = std::max(0.05 * slew_ps, 0.5) * kPico;
  options.probe_nodes = {output_node};
  options.probe_sources = {source->second};
  double end = edge.end;
  options.stop_when = [&](double time, const std::vector<double>& x) {
    if (time < end) return false;
    return output_rises ? x[output_node] >= settled : x[output_node] <= settled;
  };
  std::vector<double> start = circuit_->operating_point(0);
  solver::Trace trace = circuit_->transient(options, &start);
  double last = trace.voltages[0].back();
  if (output_rises ? last < settled : last > settled)
    throw std::runtime_error("output " + output + " did not settle by " + std::to_string(options.stop_time / kPico) +
                             " ps");
  return trace;
}

ArcResult Bench::arc(const std::string& input, const std::string& output, bool input_rises, const cell::State& side,
                     double slew_ps, double load_ff) {
  long steps_before = circuit_->statistics().steps;
  long iterations_before = circuit_->statistics().newton_iterations;

  cell::State low = side, high = side;
  low[input] = false;
  high[input] = true;
  double vdd = conditions_.vdd;
  bool output_starts_high = output_voltage(output, input_rises ? low : high) > 0.5 * vdd;
  bool output_rises = !output_starts_high;

  double lower_share = output_rises ? conditions_.slew_lower_rise : conditions_.slew_lower_fall;
  double upper_share = output_rises ? conditions_.slew_upper_rise : conditions_.slew_upper_fall;
  Edge edge;
  solver::Trace trace = run_edge(input, output, input_rises, side, slew_ps, load_ff, output_rises,
                                 std::max(upper_share, 1 - lower_share), edge);

  const auto& time = trace.time;
  const auto& voltage = trace.voltages[0];
  double threshold = output_rises ? conditions_.output_threshold_rise : conditions_.output_threshold_fall;
  double output_crossing = crossing(time, voltage, threshold * vdd, output_rises, 0);
  double first = crossing(time, voltage, (output_rises ? lower_share : upper_share) * vdd, output_rises, 0);
  double second = crossing(time, voltage, (output_rises ? upper_share : lower_share) * vdd, output_rises, first);

  ArcResult result;
  result.delay = (output_crossing - edge.crossing) / kPico;
  result.transition = (second - first) / kPico * conditions_.slew_derate;
  result.steps = circuit_->statistics().steps - steps_before;
  result.newton_iterations = circuit_->statistics().newton_iterations - iterations_before;
  return result;
}

double Bench::pin_charge(const std::string& input, const std::string& output, bool input_rises,
                         const cell::State& side, bool output_rises, double slew_ps, double load_ff) {
  Edge edge;
  solver::Trace trace = run_edge(input, output, input_rises, side, slew_ps, load_ff, output_rises, 0.99, edge);

  // the source's branch current flows into its + terminal, so the pin receives its negative
  std::vector<double> into_pin(trace.currents[0].size());
  std::transform(trace.currents[0].begin(), trace.currents[0].end(), into_pin.begin(), [](double i) { return -i; });
  return integral(trace.time, into_pin, 0, trace.time.back());
}

double Bench::output_voltage(const std::string& output, const cell::State& inputs) {
  hold_inputs(inputs);
  std::vector<double> x = circuit_->operating_point(0);
  return x[pin_node(output)];
}

double Bench::leakage_power(const cell::State& inputs) {
  hold_inputs(inputs);
  std::vector<double> x = circuit_->operating_point(0);
  return -x[circuit_->source_branch(vdd_source_)] * conditions_.vdd;
}

}  // namespace refin::measure

#include <CLI/CLI.hpp>

#include <cctype>
#include <cstdio>
#include <filesystem>
#include <cstdlib>
#include <iostream>
#include <map>

#include "check/drop.h"
#include "check/kit_power.h"
#include "check/reference_report.h"
#include "check/replay.h"
#include "check/arc.h"
#include "corner/corner.h"
#include "run/install.h"
#include "run/interrupt.h"
#include "run/output_folder.h"
#include "run/version.h"
#include "search/evaluate.h"
#include "search/search.h"
#include "weigh/weigh.h"

int main(int argc, char** argv) {
  CLI::App app{"refin: ASAP7 library corners rebuilt from BSIM-CMG parameters"};
  app.require_subcommand(1);
  app.set_version_flag("--version", refin::run::version_text(), "print the version and the commit built");

  refin::corner::CornerOptions corner;
  CLI::App* corner_command = app.add_subcommand("corner", "characterise a cell list at one corner into a Liberty folder");
  corner_command->add_option("--flavour", corner.flavour, "threshold flavour: L, R or SL")->capture_default_str();
  corner_command->add_option("--process", corner.process, "base card: tt, ff or ss")->capture_default_str();
  corner_command->add_option("--set", corner.set,
                             "technology parameters: phig_n, phig_p, hfin_nm, tfin_nm, lg_nm, lext_nm, lct_nm");
  corner_command->add_option("--cells", corner.cells_file, "file with one kit cell name a line (INVx8)")->required();
  corner_command->add_option("-o,--output", corner.output, "corner folder to write")->required();
  corner_command->add_option("--jobs", corner.jobs, "worker threads (default: one a core)")->check(CLI::Range(1, 1024));
  corner_command->add_option("--refine-rounds", corner.refine_rounds,
                             "rounds of grid midpoints from interval probes; 0 keeps the shipped grid unprobed")
      ->capture_default_str()
      ->check(CLI::Range(0, 8));

  std::string reference_csv, reference_liberty, reference_output;
  CLI::App* reference_command =
      app.add_subcommand("reference-report", "histograms of a library's error against the kit, from signoff's csv");
  reference_command->add_option("csv", reference_csv, "signoff's models/reference.CORNER.csv")->required();
  reference_command->add_option("liberty", reference_liberty, "the library that signoff compared")->required();
  reference_command->add_option("-o,--output", reference_output, "markdown file to write")->required();

  std::string power_liberty, power_output, power_flavour = "L", power_process = "tt";
  CLI::App* power_command = app.add_subcommand(
      "kit-power", "internal, hidden and leakage power against the shipped tables; exits 1 when a bound is missed");
  power_command->add_option("liberty", power_liberty, "the library to compare")->required();
  power_command->add_option("--flavour", power_flavour, "threshold flavour: L, R or SL")->capture_default_str();
  power_command->add_option("--process", power_process, "tt, ff or ss")->capture_default_str();
  power_command->add_option("-o,--output", power_output, "markdown file to write")->required();

  refin::check::ReplayOptions replay;
  std::string against;
  CLI::App* check_command = app.add_subcommand("check", "replay a fixed sample of a corner folder in ngspice");
  check_command->add_option("folder", replay.folder, "corner folder")->required();
  check_command->add_option("--against", against, "the reference simulator")->required()->check(
      CLI::IsMember({"ngspice"}));
  check_command->add_option("--jobs", replay.jobs, "worker threads (default: one a core)")->check(CLI::Range(1, 1024));
  check_command->add_option("--seed", replay.seed, "seed of the sample")->capture_default_str();
  check_command->add_option("--templates", replay.templates, "ngspice deck templates (default: the ngspice folder of the templates found)");

  refin::weigh::WeighOptions weigh;
  CLI::App* weigh_command =
      app.add_subcommand("weigh", "map a design onto a corner, time it and score the corner by its cell contributions");
  weigh_command->add_option("--design", weigh.design, "Verilog design (required unless --fixed is given)");
  weigh_command->add_option("--lib", weigh.corner, "corner folder")->required();
  weigh_command->add_option("--top", weigh.top, "top module (default: the design file's name)");
  weigh_command->add_option("--lambda", weigh.lambda, "sensitivity of the timing contribution, a ns (default: 10)");
  weigh_command->add_option("--fixed", weigh.fixed,
                            "corner whose earlier weigh gives the mapped netlist, the set-up and the weights; "
                            "nothing is mapped");
  weigh_command->add_option("--weights", weigh.weights, "W_delay,W_power")->capture_default_str();
  weigh_command->add_option("--reference", weigh.reference,
                            "reference corner (default: the default corner of the same flavour, process and cells, "
                            "found or built beside the corner)");
  weigh_command->add_option("--jobs", weigh.jobs, "worker threads of a reference build and of the path runs "
                            "(default: one a core)")->check(CLI::Range(1, 1024));
  weigh_command->add_option("--paths", weigh.paths, "replay this many worst paths in ngspice; exits 1 when one "
                            "misses the bound")->check(CLI::Range(1, 1000));

  refin::search::EvaluateOptions evaluate;
  CLI::App* evaluate_command = app.add_subcommand(
      "evaluate", "build a corner on the cells of a reference's mapped netlist and score it with the reference's "
                  "weights; prints y, delay and power");
  evaluate_command->add_option("--reference", evaluate.reference, "corner weighed earlier, whose weigh fixes the "
                               "netlist, the set-up and the weights")->required();
  evaluate_command->add_option("--set", evaluate.set,
                               "technology parameters: phig_n, phig_p, hfin_nm, tfin_nm, lg_nm, lext_nm, lct_nm");
  evaluate_command->add_option("-o,--output", evaluate.output, "corner folder to write")->required();
  evaluate_command->add_option("--weights", evaluate.weights, "W_delay,W_power")->capture_default_str();
  evaluate_command->add_option("--jobs", evaluate.jobs, "worker threads (default: one a core)")
      ->check(CLI::Range(1, 1024));
  evaluate_command->add_option("--refine-rounds", evaluate.refine_rounds,
                               "rounds of grid midpoints from interval probes; 0 keeps the shipped grid unprobed")
      ->capture_default_str()
      ->check(CLI::Range(0, 8));

  refin::search::SearchOptions search;
  CLI::App* search_command = app.add_subcommand(
      "search", "search the technology parameters with the Orthrus paper's surrogate and EnhancedDE around refin "
                "evaluate");
  search_command->add_option("--design", search.design, "Verilog design weighed on the reference")->required();
  search_command->add_option("--reference", search.reference, "L corner weighed with the design")->required();
  search_command->add_option("--lambda", search.lambda, "lambda of the reference's weigh, a ns")->capture_default_str();
  search_command->add_option("--weights", search.weights, "W_delay,W_power")->capture_default_str();
  search_command->add_option("--seed", search.seed, "seed of every random stream")->capture_default_str();
  search_command->add_option("-o,--output", search.output, "search folder to write or resume")->required();
  search_command->add_option("--samples", search.samples, "initial Latin hypercube points, N")
      ->capture_default_str()->check(CLI::Range(4, 10000));
  search_command->add_option("--iterations", search.iterations, "surrogate and EnhancedDE rounds, I_max")
      ->capture_default_str()->check(CLI::Range(0, 1000));
  search_command->add_option("--top", search.top, "points verified a round, s_top")
      ->capture_default_str()->check(CLI::Range(1, 1000));
  search_command->add_option("--population", search.population, "EnhancedDE population, s_pop")
      ->capture_default_str()->check(CLI::Range(4, 100000));
  search_command->add_option("--generations", search.generations, "EnhancedDE generations, n_gen")
      ->capture_default_str()->check(CLI::Range(1, 100000));
  search_command->add_option("--mutation", search.mutation, "mutation factor, MF")
      ->capture_default_str()->check(CLI::Range(0.0, 2.0));
  search_command->add_option("--crossover", search.crossover, "crossover probability, CR")
      ->capture_default_str()->check(CLI::Range(0.0, 1.0));
  search_command->add_option("--threshold", search.threshold, "penalty threshold in normalised distance, PT")
      ->capture_default_str()->check(CLI::Range(0.0, 3.0));
  search_command->add_option("--penalty", search.penalty, "penalty factor, PF")
      ->capture_default_str()->check(CLI::Range(0.0, 1e12));
  search_command->add_option("--epochs", search.epochs, "surrogate training epochs")
      ->capture_default_str()->check(CLI::Range(1, 1000000));
  search_command->add_option("--learning-rate", search.learning_rate, "Adam learning rate of the surrogate")
      ->capture_default_str()->check(CLI::PositiveNumber);
  search_command->add_option("--refine-rounds", search.refine_rounds,
                             "rounds of grid midpoints of every corner built; 0 keeps the shipped grid unprobed")
      ->capture_default_str()->check(CLI::Range(0, 8));
  search_command->add_option("--jobs", search.jobs, "worker threads shared by the evaluations (default: one a core)")
      ->check(CLI::Range(1, 1024));
  search_command->add_option("--phases", search.phases, "stop after this phase (1 is the Latin hypercube); run "
                             "again to go on")->check(CLI::Range(1, 1001));
  search_command->add_option("--history", search.history, "samples.csv of an earlier search of the same reference, "
                             "design, lambda and weights");

  refin::weigh::MapOptions map;
  CLI::App* map_command = app.add_subcommand("map", "map a design onto a corner's library with Yosys");
  map_command->add_option("--design", map.design, "Verilog design")->required();
  map_command->add_option("--lib", map.corner, "corner folder")->required();
  map_command->add_option("--top", map.top, "top module (default: the design file's name)");

  std::string drop_folder, drop_reason;
  std::vector<std::string> drop_cells;
  int drop_jobs = 0;
  CLI::App* drop_command = app.add_subcommand(
      "drop", "leave cells that another tool found to miss out of a corner's library, with the reason");
  drop_command->add_option("folder", drop_folder, "corner folder")->required();
  drop_command->add_option("cells", drop_cells, "cells to leave out, by full name")->required();
  drop_command->add_option("--reason", drop_reason, "the finding, with the tool that made it")->required();
  drop_command->add_option("--jobs", drop_jobs, "worker threads of a stand-in's corner run (default: one a core)")
      ->check(CLI::Range(1, 1024));

  refin::check::ArcOptions arc;
  CLI::App* arc_command =
      app.add_subcommand("arc", "measure one arc point in refin, and in ngspice when asked, one 'name value unit' line "
                                "a figure");
  arc_command->add_option("--cell", arc.cell, "kit cell name without its flavour suffix (XOR2x2)")->required();
  arc_command->add_option("--pin", arc.pin, "the input that switches")->required();
  arc_command->add_option("--edge", arc.edge, "rise or fall, of that input")->required();
  arc_command->add_option("--state", arc.state, "every other input, NAME=0 or NAME=1, comma separated");
  arc_command->add_option("--slew", arc.slew, "input slew, ps")->required();
  arc_command->add_option("--load", arc.load, "output load, fF")->required();
  arc_command->add_option("--output", arc.output, "the output to measure (default: the cell's only output)");
  arc_command->add_option("--flavour", arc.flavour, "threshold flavour: L, R or SL")->capture_default_str();
  arc_command->add_option("--process", arc.process, "base card: tt, ff or ss")->capture_default_str();
  arc_command->add_option("--set", arc.set,
                          "technology parameters: phig_n, phig_p, hfin_nm, tfin_nm, lg_nm, lext_nm, lct_nm");
  arc_command->add_flag("--ngspice", arc.ngspice, "run the point in single-thread ngspice over refin's window too");
  arc_command->add_option("--ngspice-step-ceiling", arc.ngspice_step,
                          "step ceiling of the --ngspice run, ps (default: the check's own)");
  arc_command->add_flag("--ngspice-startup", arc.startup,
                        "time ngspice on the point's deck with its transient and measures taken out");
  arc_command->add_flag("--reference", arc.reference,
                        "run the point in ngspice with a 0.1 ps step ceiling over the check's own window");

  CLI11_PARSE(app, argc, argv);
  refin::run::install_interrupt_handler();

  // A check that could not run exits 3, apart from 1 for a missed bound.
  if (check_command->parsed()) {
    try {
      if (replay.templates.empty()) replay.templates = (refin::run::find_templates() / "ngspice").string();
      return refin::check::run_replay(replay);
    } catch (const std::exception& error) {
      std::cerr << "refin: check could not run: " << error.what() << "\n";
      return 3;
    }
  }

  if (drop_command->parsed()) {
    try {
      return refin::check::run_drop(drop_folder, drop_cells, drop_reason,
                                    (refin::run::find_templates() / "ngspice").string(), drop_jobs);
    } catch (const std::exception& error) {
      std::cerr << "refin: drop could not run: " << error.what() << "\n";
      return 3;
    }
  }

  if (weigh_command->parsed() || map_command->parsed()) {
    try {
      weigh.templates = map.templates = refin::run::find_templates().string();
      if (map_command->parsed()) return refin::weigh::run_map(map);
      // The report is named here, so that evaluate's weigh leaves its own three lines alone on stdout.
      int status = refin::weigh::run_weigh(weigh);
      std::cout << (refin::run::absolute_folder(weigh.corner) / "weigh" / "report.md").string() << "\n";
      return status;
    } catch (const std::exception& error) {
      std::cerr << "refin: " << (weigh_command->parsed() ? "weigh" : "map") << " could not run: " << error.what()
                << "\n";
      return 3;
    }
  }

  // A failed evaluation exits 2, one that could not run 3.
  if (evaluate_command->parsed()) {
    try {
      evaluate.templates = refin::run::find_templates().string();
      return refin::search::run_evaluate(evaluate);
    } catch (const std::exception& error) {
      std::cerr << "refin: evaluate could not run: " << error.what() << "\n";
      return 3;
    }
  }

  // A search that could not run exits 3, one stopped by failed evaluations 1.
  if (search_command->parsed()) {
    try {
      search.binary = std::filesystem::read_symlink("/proc/self/exe").string();
      return refin::search::run_search(search);
    } catch (const std::exception& error) {
      std::cerr << "refin: search could not run: " << error.what() << "\n";
      return 3;
    }
  }

  if (arc_command->parsed()) {
    try {
      arc.templates = (refin::run::find_templates() / "ngspice").string();
      arc.ngspice_step_given = arc_command->count("--ngspice-step-ceiling") > 0;
      refin::check::run_arc(arc);
      return 0;
    } catch (const std::exception& error) {
      std::fflush(stdout);
      std::cerr << "refin arc: " << error.what() << "\n";
      return 1;
    }
  }

  try {
    // The folder is printed here and not by run_corner, whose trial corners in a drop are gone when it ends.
    if (corner_command->parsed()) {
      int status = refin::corner::run_corner(corner);
      std::cout << refin::run::normalised_folder(corner.output, "-o").string() << "\n";
      return status;
    }
    if (power_command->parsed()) {
      const char* flow = std::getenv("FLOW_HOME");
      if (!flow || !*flow) throw std::runtime_error("FLOW_HOME is not set");
      std::map<std::string, std::string> threshold{{"L", "LVT"}, {"R", "RVT"}, {"SL", "SLVT"}};
      if (!threshold.count(power_flavour)) throw std::runtime_error("unknown flavour '" + power_flavour + "'");
      std::string process = power_process;
      for (char& c : process) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
      if (process != "TT" && process != "FF" && process != "SS")
        throw std::runtime_error("unknown process '" + power_process + "'");
      return refin::check::write_kit_power_report(power_liberty, std::string(flow) + "/platforms/asap7/lib/NLDM",
                                                  threshold[power_flavour], process, power_output);
    }
    if (reference_command->parsed())
      return refin::check::write_reference_report(reference_csv, reference_liberty, reference_output);
  } catch (const std::exception& error) {
    std::cerr << "refin: " << error.what() << "\n";
    return 1;
  }
  return 1;
}

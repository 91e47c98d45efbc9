#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace refin::check {

struct NgspiceError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The kit files a deck is built from, and the run's conditions.
struct NgspiceSetup {
  std::string kit_netlist;   // $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp
  std::string model_card;    // $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
  std::string osdi;          // $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
  std::string template_folder;  // templates/ngspice
  std::string run_folder;    // one folder a worker; created if missing
  double vdd = 0.7;
  double temperature = 25;   // Celsius
  double time_limit_seconds = 300;  // ngspice is killed after this long

  // A corner's technology parameters, set on a copy of the model card written into the run folder and on
  // the device lines of the cell netlist. Names are matched without regard to case.
  struct Overrides {
    std::map<std::string, double> nmos_model;  // every .model card with type = 1, e.g. {"phig", 4.31}
    std::map<std::string, double> pmos_model;  // every card with type = -1
    std::map<std::string, double> all_models;  // both polarities, e.g. {"hfin", 3.3e-08}
    std::map<std::string, double> instance;    // every device line: l and tfin only
  };
  Overrides overrides;  // empty: the kit as it is
};

// One timing point: the input edge is given as (time in ps, share of the swing) pairs.
struct ArcPoint {
  std::string cell;                      // INVx8_ASAP7_75t_L
  std::vector<std::string> ports;        // subckt port order, as in the kit netlist
  std::string input_pin;
  std::string output_pin;
  bool input_rises = true;
  std::map<std::string, bool> side_inputs;  // other inputs held at a rail
  std::vector<std::pair<double, double>> edge;
  double load_ff = 0;
  double input_threshold = 0.5, output_threshold = 0.5;
  double slew_lower = 0.1, slew_upper = 0.9;
  double window_start_ps = -1, window_end_ps = -1;  // charge window from the edge start; -1 when unset
  bool output_still = false;  // the input toggles but the output keeps its rail
  double step_ceiling_ps = -1;  // -1: a fiftieth of the edge, within 0.1 to 0.5 ps
  bool accounting = false;      // .option acct, for the run's timepoints and iterations
};

struct ArcResult {
  double delay_ps = 0;
  double transition_ps = 0;
  double seconds = 0;          // wall time of the ngspice run
  std::string deck;            // path of the deck that was run
  bool output_rises = false;   // the edge the output made, read from the run
  double vdd_charge_fc = 0;    // delivered by VDD into the cell over the window
  double vss_charge_fc = 0;    // leaving the cell through VSS
  double input_charge_fc = 0;  // into the driven input pin
  double output_excursion = 0;  // share of VDD, for a point whose output stays still
  double output_far_ps = 0;    // output at its far slew threshold, ps from the edge's time origin
  double cpu_seconds = 0;      // user and system time of the ngspice run
  double step_ceiling_ps = 0;  // of the transient

  // ngspice's own accounting, read only for a point that asks for it
  long timepoints = 0;         // accepted
  long rejected_timepoints = 0;
  long iterations = 0;         // Newton iterations, operating point included
  long transient_iterations = 0;
};

ArcResult run_arc(const NgspiceSetup& setup, const ArcPoint& point);

// User and system time of ngspice on the point's own deck with its transient and measures commented out, so that
// only start-up, the includes and the circuit remain.
double startup_cpu_seconds(const NgspiceSetup& setup, const ArcPoint& point);

// Throws when ngspice is not on PATH.
void require_ngspice();

// A chain of cells, every one a corner netlist included as it is. The caller writes the circuit: the stages
// from node path_in to the output node, their held inputs, their fanout and the output load.
struct PathPoint {
  std::string title;
  std::vector<std::string> netlists;
  std::string circuit;
  std::string output_node;
  std::vector<std::pair<std::string, bool>> stage_nodes;  // each stage's output node and whether it rises
  bool input_rises = true, output_rises = true;
  std::vector<std::pair<double, double>> edge;  // the input edge, (ps, share of the swing)
  double input_threshold = 0.5, output_threshold = 0.5;
  double expected_ps = 0;                       // a delay estimate that only sets the stop time
};

struct PathResult {
  double delay_ps = 0;              // input threshold crossing to output threshold crossing
  std::vector<double> stage_ps;     // the same to each stage's output
  std::string deck;
};

PathResult run_path(const NgspiceSetup& setup, const PathPoint& point);

// One DC state: every input held at a rail, the other signal ports left open.
struct LeakagePoint {
  std::string cell;
  std::vector<std::string> ports;  // subckt port order, as in the kit netlist
  std::map<std::string, bool> inputs;
};

struct LeakageResult {
  double vdd_current = 0;  // A, delivered by VDD into the cell
  double vss_current = 0;  // A, leaving the cell through VSS
  std::string deck;
  double cpu_seconds = 0;  // user and system time of the ngspice run
};

LeakageResult run_leakage(const NgspiceSetup& setup, const LeakagePoint& point);

}  // namespace refin::check

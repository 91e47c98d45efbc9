#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "weigh/contribution.h"

namespace refin::weigh {

// One timing set-up for every run, stated in the report.
struct TimingSetup {
  double input_slew_ps = 0;
  double output_load_ff = 0;
  double activity = 0.1;          // input transitions per clock period, duty 0.5
  double timing_period_ps = 1000; // the virtual clock of the timing run; paths are its period less their slack
};

struct StaRequest {
  std::filesystem::path liberty, netlist;
  std::string top;                // as OpenSTA names the module (sta_name)
  TimingSetup setup;
  double common_period_ps = 0;    // power period; 0 takes the design's own critical delay
  std::filesystem::path folder;   // run folder: script, log and the JSON reports
  std::filesystem::path script;   // templates/sta/weigh.tcl
  std::filesystem::path sdf;      // written when not empty
  std::filesystem::path anchor;   // files inside it are named relative to the run folder, which may be renamed
};

struct PathStage {
  std::string instance, cell, pin;
  double arrival_ps = 0;
};

struct StaResult {
  double critical_ps = 0;
  std::vector<PathStage> critical_path;     // pins of the worst path, from its startpoint
  std::vector<InstanceFigures> instances;   // power at the common period
  double common_period_ps = 0, common_power_w = 0;
  double own_period_ps = 0, own_power_w = 0;
  std::string sdf;                          // the SDF written, as the script named it
};

// SCRIPT RUNS
// A path for a script run; a file inside the anchor is named relative to the run folder, so that the script
// still runs once the partial folder that holds both is renamed into place.
std::string tcl_path(const std::filesystem::path& path, const std::filesystem::path& folder,
                     const std::filesystem::path& anchor);

// Writes run.tcl into the folder (the variables, then a source of the script) and the values themselves into
// values.json, runs OpenSTA there and returns its log; a failed run throws naming the log. The values go
// through the environment as they are; a list arrives as a Tcl list of its items, none of which may be empty
// or hold a newline.
std::string run_sta_script(const std::filesystem::path& folder,
                           const std::vector<std::pair<std::string, std::string>>& variables,
                           const std::filesystem::path& script, const std::string& what,
                           const std::vector<std::pair<std::string, std::vector<std::string>>>& lists = {});

// The log's lines that hold more than blanks, and a finite number, or a throw naming where.
std::vector<std::string> log_lines(const std::string& text);
double log_number(const std::string& text, const std::string& where);

// Runs OpenSTA on the mapped netlist and reads what it wrote. Any warning or error in its log, and any line
// the script did not print, fails the run.
StaResult run_sta(const StaRequest& request);

// Reads the log and JSON reports of a finished run; throws naming the file and line that cannot be read.
StaResult read_sta_run(const std::filesystem::path& folder, const std::string& log_text);

// Reads an SDF back onto the mapped netlist; fails on any warning or error and on an unannotated cell arc.
void read_back_sdf(const StaRequest& request, const std::filesystem::path& script);

}  // namespace refin::weigh

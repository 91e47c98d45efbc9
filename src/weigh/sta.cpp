#include "weigh/sta.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>
#include <stdexcept>

#include "run/process.h"

namespace fs = std::filesystem;

namespace refin::weigh {

namespace {

constexpr double kStaSeconds = 600;

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string decimal(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

nlohmann::json read_json(const fs::path& path) {
  try {
    return nlohmann::json::parse(read_text(path));
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(path.string() + ": " + error.what());
  }
}

double total_power(const fs::path& path) {
  nlohmann::json report = read_json(path);
  try {
    double total = report.at("Total").at("total").get<double>();
    if (!std::isfinite(total) || total <= 0) throw std::runtime_error("a total power of " + decimal(total) + " W");
    return total;
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(path.string() + ": no total power (" + error.what() + ")");
  }
}

std::map<std::string, double> instance_powers(const fs::path& path) {
  nlohmann::json report = read_json(path);
  std::map<std::string, double> powers;
  try {
    for (const auto& entry : report) {
      std::string name = entry.at("name").get<std::string>();
      double total = entry.at("total").get<double>();
      if (!std::isfinite(total) || total < 0)
        throw std::runtime_error(path.string() + ": instance " + name + " has power " + decimal(total) + " W");
      if (!powers.emplace(name, total).second) throw std::runtime_error(path.string() + ": instance " + name + " twice");
    }
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(path.string() + ": not a list of instance powers (" + error.what() + ")");
  }
  return powers;
}

// Every line of the log must be the script's own; OpenSTA's warnings and errors fail the run.
void require_own_lines(const std::vector<std::string>& lines, const fs::path& log,
                       const std::set<std::string>& allowed_heads) {
  for (size_t k = 0; k < lines.size(); ++k) {
    std::istringstream words(lines[k]);
    std::string head;
    words >> head;
    if (!allowed_heads.count(head))
      throw std::runtime_error("OpenSTA printed '" + lines[k] + "' (" + log.string() + ":" + std::to_string(k + 1) +
                               ")");
  }
}

}  // namespace

std::vector<std::string> log_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.find_first_not_of(" \t") != std::string::npos) lines.push_back(line);
  }
  return lines;
}

double log_number(const std::string& text, const std::string& where) {
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (text.empty() || used != text.size() || !std::isfinite(value))
    throw std::runtime_error(where + ": '" + text + "' is not a number");
  return value;
}

std::string tcl_path(const fs::path& path, const fs::path& folder, const fs::path& anchor) {
  fs::path absolute = fs::absolute(path).lexically_normal();
  if (!anchor.empty()) {
    fs::path inside = absolute.lexically_relative(fs::absolute(anchor).lexically_normal());
    if (!inside.empty() && *inside.begin() != "..")
      return absolute.lexically_relative(fs::absolute(folder).lexically_normal()).string();
  }
  return absolute.string();
}

StaResult read_sta_run(const fs::path& folder, const std::string& log_text) {
  fs::path log = folder / "sta.log";
  std::vector<std::string> lines = log_lines(log_text);
  require_own_lines(lines, log, {"refin"});

  StaResult result;
  bool critical_seen = false;
  std::set<std::string> powers_seen;
  std::vector<InstanceFigures> instances;
  for (size_t k = 0; k < lines.size(); ++k) {
    std::string where = log.string() + ":" + std::to_string(k + 1);
    std::istringstream stream(lines[k]);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    const std::string& kind = words.size() > 1 ? words[1] : "";
    if (kind == "critical" && words.size() == 3) {
      result.critical_ps = log_number(words[2], where);
      critical_seen = true;
    } else if (kind == "instance" && words.size() == 6) {
      InstanceFigures instance;
      instance.name = words[2];
      instance.cell = words[3];
      instance.worst_path_ps = log_number(words[4], where);
      instance.arc_delay_ps = log_number(words[5], where);
      if (instance.arc_delay_ps <= 0)
        throw std::runtime_error(where + ": instance " + instance.name + " has no timed arc");
      instances.push_back(instance);
    } else if (kind == "power" && words.size() == 4 && (words[2] == "common" || words[2] == "own")) {
      double period = log_number(words[3], where);
      (words[2] == "common" ? result.common_period_ps : result.own_period_ps) = period;
      powers_seen.insert(words[2]);
    } else if (kind == "sdf" && words.size() == 3) {
      result.sdf = words[2];
    } else {
      throw std::runtime_error(where + ": cannot read '" + lines[k] + "'");
    }
  }
  if (!critical_seen) throw std::runtime_error(log.string() + ": no critical path delay");
  if (instances.empty()) throw std::runtime_error(log.string() + ": no instance");
  for (const char* name : {"common", "own"})
    if (!powers_seen.count(name)) throw std::runtime_error(log.string() + ": no power at the " + std::string(name) + " period");

  // CRITICAL PATH
  fs::path critical = folder / "critical.json";
  try {
    nlohmann::json checks = read_json(critical).at("checks");
    if (checks.empty()) throw std::runtime_error(critical.string() + ": no path");
    for (const auto& point : checks.at(0).at("source_path"))
      result.critical_path.push_back({point.at("instance").get<std::string>(), point.at("cell").get<std::string>(),
                                      point.at("pin").get<std::string>(), point.at("arrival").get<double>() * 1e12});
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(critical.string() + ": not a path report (" + error.what() + ")");
  }
  if (result.critical_path.empty()) throw std::runtime_error(critical.string() + ": an empty path");

  // POWER
  result.common_power_w = total_power(folder / "power_common.json");
  result.own_power_w = total_power(folder / "power_own.json");
  std::map<std::string, double> powers = instance_powers(folder / "instances_common.json");
  double sum = 0;
  for (InstanceFigures& instance : instances) {
    auto found = powers.find(instance.name);
    if (found == powers.end())
      throw std::runtime_error((folder / "instances_common.json").string() + ": no power for instance " + instance.name);
    instance.power_w = found->second;
    sum += found->second;
    powers.erase(found);
  }
  if (!powers.empty())
    throw std::runtime_error((folder / "instances_common.json").string() + ": power for instance " +
                             powers.begin()->first + ", which the timing run did not list");
  // the instance powers must make up the design total, or the shares mean nothing
  if (std::fabs(sum - result.common_power_w) > 1e-3 * result.common_power_w)
    throw std::runtime_error(folder.string() + ": the instance powers add up to " + decimal(sum) +
                             " W, the design total is " + decimal(result.common_power_w) + " W");
  result.instances = instances;
  return result;
}

std::string run_sta_script(const fs::path& folder, const std::vector<std::pair<std::string, std::string>>& variables,
                           const fs::path& script, const std::string& what,
                           const std::vector<std::pair<std::string, std::vector<std::string>>>& lists) {
  std::string program = run::find_on_path("sta");
  if (program.empty()) throw std::runtime_error("OpenSTA (sta) is not on PATH");
  fs::create_directories(folder);

  // Each value reaches Tcl through the environment, never through the script's text, so that a bracket, a
  // dollar or a semicolon in a path or a name stays part of it. An empty value removes its variable, which
  // refin_value reads as empty.
  std::map<std::string, std::string> environment;
  std::ofstream out(folder / "run.tcl");
  out << "proc refin_value {name} { if {[info exists ::env($name)]} { return $::env($name) }; return {} }\n";
  for (const auto& [name, value] : variables) {
    environment["REFIN_TCL_" + name] = value;
    out << "set " << name << " [refin_value REFIN_TCL_" << name << "]\n";
  }
  for (const auto& [name, items] : lists) {
    std::string value;
    for (const std::string& item : items) {
      if (item.empty() || item.find('\n') != std::string::npos)
        throw std::runtime_error("name '" + item + "' cannot be passed to the STA script");
      value += (value.empty() ? "" : "\n") + item;
    }
    environment["REFIN_TCL_" + name] = value;
    out << "set " << name << " [split [refin_value REFIN_TCL_" << name << "] \"\\n\"]\n";
  }
  environment["REFIN_TCL_script"] = fs::absolute(script).string();
  out << "source [refin_value REFIN_TCL_script]\n";
  out.close();
  if (!out) throw std::runtime_error("cannot write " + (folder / "run.tcl").string());

  // the values as the run takes them, for a run by hand
  nlohmann::json values = nlohmann::json::object();
  for (const auto& [name, value] : variables) values[name] = value;
  for (const auto& [name, items] : lists) values[name] = items;
  values["script"] = environment["REFIN_TCL_script"];
  std::ofstream record(folder / "values.json");
  record << values.dump(2) << "\n";
  record.close();
  if (!record) throw std::runtime_error("cannot write " + (folder / "values.json").string());

  run::Program run;
  run.path = program;
  run.arguments = {"-no_init", "-no_splash", "-exit", "run.tcl"};
  run.folder = folder;
  run.log = folder / "sta.log";
  run.time_limit_seconds = kStaSeconds;
  run.what = what;
  run.environment = environment;
  run::ProgramOutcome outcome = run::run_program(run);
  std::string log_text = read_text(run.log);
  if (outcome.status != 0)
    throw std::runtime_error("OpenSTA exited with status " + std::to_string(outcome.status) + " on " + what + " (log " +
                             run.log.string() + ")");
  return log_text;
}

StaResult run_sta(const StaRequest& request) {
  auto word = [&](const fs::path& path) { return tcl_path(path, request.folder, request.anchor); };
  std::string log_text = run_sta_script(request.folder,
                                        {{"liberty", word(request.liberty)},
                                         {"netlist", word(request.netlist)},
                                         {"top", request.top},
                                         {"folder", "."},
                                         {"timing_period", decimal(request.setup.timing_period_ps)},
                                         {"input_slew", decimal(request.setup.input_slew_ps)},
                                         {"output_load", decimal(request.setup.output_load_ff)},
                                         {"activity", decimal(request.setup.activity)},
                                         {"common_period", decimal(request.common_period_ps)},
                                         {"sdf", request.sdf.empty() ? std::string() : word(request.sdf)}},
                                        request.script, "the timing of " + request.netlist.string());
  return read_sta_run(request.folder, log_text);
}

void read_back_sdf(const StaRequest& request, const fs::path& script) {
  fs::path folder = request.folder / "sdf";
  auto word = [&](const fs::path& path) { return tcl_path(path, folder, request.anchor); };
  std::vector<std::string> lines = log_lines(run_sta_script(
      folder, {{"liberty", word(request.liberty)}, {"netlist", word(request.netlist)}, {"top", request.top},
               {"sdf", word(request.sdf)}},
      script, "the SDF read-back of " + request.sdf.string()));
  fs::path log = folder / "sta.log";

  // the annotation table, and nothing else
  bool counted = false;
  for (size_t k = 0; k < lines.size(); ++k) {
    const std::string& line = lines[k];
    std::string where = log.string() + ":" + std::to_string(k + 1);
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
      throw std::runtime_error("OpenSTA said '" + line + "' reading back " + request.sdf.string() + " (" + where + ")");
    if (line.rfind("cell arcs", 0) != 0) continue;
    std::istringstream words(line.substr(9));
    std::string total, annotated, missing, extra;
    if (!(words >> total >> annotated >> missing) || (words >> extra))
      throw std::runtime_error(where + ": cannot read '" + line + "'");
    double arcs = log_number(total, where), unannotated = log_number(missing, where);
    if (arcs <= 0 || unannotated != 0 || log_number(annotated, where) != arcs)
      throw std::runtime_error(request.sdf.string() + " leaves " + missing + " of " + total +
                               " cell arcs unannotated (" + where + ")");
    counted = true;
  }
  if (!counted) throw std::runtime_error(log.string() + ": no count of annotated cell arcs");
}

}  // namespace refin::weigh

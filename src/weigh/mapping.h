#pragma once

#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <string>
#include <vector>

namespace refin::weigh {

struct MappingRequest {
  std::filesystem::path liberty;
  std::filesystem::path design;            // Verilog
  std::string top;                         // a Verilog identifier, as top_name returns it
  std::vector<std::string> dont_use;       // cells ABC must leave alone
  std::filesystem::path folder;            // map.log, yosys.out and the netlist
  std::filesystem::path script;            // templates/yosys/map.tcl
};

struct MappedDesign {
  std::filesystem::path netlist;
  std::map<std::string, int> cells;        // instances by cell type
};

// NAMES
// The top module: the given name, or the design file's stem when none is given. Either must be a Verilog
// identifier, simple or escaped; anything else is refused with the reason.
std::string top_name(const std::string& given, const std::filesystem::path& design);

// The top name as a file stem inside a run folder, where an escaped name could hold "/" or "..".
std::string file_stem(const std::string& top);

// The top name as OpenSTA's Verilog reader names the module: no leading backslash, and brackets, "/" and
// backslashes escaped by a backslash.
std::string sta_name(const std::string& top);

// A user string in a message, on one line.
std::string printable(const std::string& text);

// A design path that names no regular file is refused, saying whether it is missing or a folder.
void require_design_file(const std::filesystem::path& design, const std::string& given);

// Cell names of a Liberty file.
std::set<std::string> library_cells(const std::filesystem::path& liberty);

// ABC crashes without a buffer and stops without a two-input NAND, so a set of cells lacking either is refused
// with the reasons the corners give for the cells they left out. holder says whose cells these are ("the
// reference /x/L_tt").
void require_mapping_cells(const std::set<std::string>& cells, const std::vector<nlohmann::json>& manifests,
                           const std::string& holder = "");

// The reason that the mapped design (Yosys's JSON netlist) cannot be weighed, or empty: no ports, a storage
// element, a cell the library does not hold, no cell at all (no logic, only constants or a pass-through), or
// a combinational loop through library cells.
std::string mapped_design_problem(const nlohmann::json& netlist, const std::set<std::string>& cells);

// Maps the design with Yosys and ABC onto the library; every instance of the netlist must be one of its cells.
MappedDesign map_design(const MappingRequest& request);

// Instances by cell type in a mapped Verilog netlist; an instance of a cell the library lacks fails, naming
// its line.
std::map<std::string, int> count_instances(const std::filesystem::path& netlist, const std::set<std::string>& cells);

// All instances of the mapped design.
int instance_count(const MappedDesign& mapped);

}  // namespace refin::weigh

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
  std::string top;
  std::vector<std::string> dont_use;       // cells ABC must leave alone
  std::filesystem::path folder;            // map.ys, map.log and the netlist
  std::filesystem::path script;            // templates/yosys/map.ys
};

struct MappedDesign {
  std::filesystem::path netlist;
  std::map<std::string, int> cells;        // instances by cell type
};

// Cell names of a Liberty file.
std::set<std::string> library_cells(const std::filesystem::path& liberty);

// ABC crashes without a buffer and stops without a two-input NAND, so a set of cells lacking either is refused
// with the reasons the corners give for the cells they left out.
void require_mapping_cells(const std::set<std::string>& cells, const std::vector<nlohmann::json>& manifests);

// Maps the design with Yosys and ABC onto the library; every instance of the netlist must be one of its cells.
MappedDesign map_design(const MappingRequest& request);

}  // namespace refin::weigh

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace refin::spice {

struct ParseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Value with SPICE scale suffix (a f p n u m k meg g t, mil), case-insensitive;
// trailing unit letters after a suffix are ignored as SPICE does ("2e-08", "0.05f", "1kohm").
double parse_number(const std::string& text);

// One logical line: continuations joined, comments and $ annotations removed,
// lower-cased, split into tokens; key=value pairs kept as one token "key=value".
struct Line {
  std::string file;
  int number = 0;  // first physical line
  std::vector<std::string> tokens;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Line> lines;
  std::string file;  // where .subckt stands
  int line = 0;
};

struct ModelCard {
  std::string name;    // lower case
  std::string module;  // bsimcmg_va
  std::vector<std::pair<std::string, std::string>> params;  // lower-case names, in file order
};

// A kit netlist or model file, or a corner netlist that holds both.
class Library {
 public:
  static Library read(const std::string& path);
  static Library parse(const std::string& text, const std::string& file_name);

  const Subckt* find(const std::string& name) const;  // case-insensitive
  const ModelCard* find_model(const std::string& name) const;
  const std::map<std::string, Subckt>& subckts() const { return subckts_; }
  const std::vector<ModelCard>& models() const { return models_; }

 private:
  std::map<std::string, Subckt> subckts_;
  std::vector<ModelCard> models_;
};

// FLATTENED CIRCUIT
// kind: 'r' resistor, 'c' capacitor, 'm' kit device, 'n' OSDI device.
// Node names are lower case and hierarchical ("x_pm_invx8_asap7_75t_l%a.12");
// the cell's own ports keep their names and "0" or "gnd" is ground.
struct Element {
  char kind = 0;
  std::string name;
  std::vector<std::string> nodes;
  double value = 0;                        // r in ohm, c in farad
  std::string model;                       // m and n
  std::map<std::string, double> params;    // m and n: l, w, nfin, tfin ...
  std::string file;
  int line = 0;
};

struct FlatCell {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Element> elements;
};

FlatCell flatten(const Library& library, const std::string& cell);

}  // namespace refin::spice

#include "corner/parameters.h"

#include <charconv>
#include <cmath>
#include <iomanip>
#include <sstream>
#include <stdexcept>
#include <system_error>

namespace refin::corner {

namespace {

// PARAMETER TABLE
enum class Target { nmos_model, pmos_model, every_model, instance, layout_rule };

struct Parameter {
  const char* name;
  const char* tag;  // in the corner name
  const char* key;  // BSIM-CMG name; empty for a layout rule
  Target target;
  double low;
  double high;
  const char* unit;
};

// Ranges of Table I of the Orthrus paper, the same in every flavour. The order is the corner name's.
const Parameter kParameters[] = {
    {"phig_n", "phign", "phig", Target::nmos_model, 4.302, 4.312, "V"},
    {"phig_p", "phigp", "phig", Target::pmos_model, 4.8631, 4.8731, "V"},
    {"hfin_nm", "hfin", "hfin", Target::every_model, 28, 36, "nm"},
    {"tfin_nm", "tfin", "tfin", Target::instance, 5.8, 7.2, "nm"},
    {"lg_nm", "lg", "l", Target::instance, 17, 23, "nm"},
    {"lext_nm", "lext", "", Target::layout_rule, 4, 6, "nm"},
    {"lct_nm", "lct", "", Target::layout_rule, 19, 29, "nm"},
};

constexpr double kNetlistLgNm = 20;
constexpr double kDefaultLextNm = 5;
constexpr double kContactedPolyPitchNm = 54;  // Lg + 2 Lext + Lct
constexpr double kRuleToleranceNm = 1e-9;

const Parameter* find_parameter(const std::string& name) {
  for (const Parameter& parameter : kParameters)
    if (name == parameter.name) return &parameter;
  return nullptr;
}

std::string parameter_names() {
  std::string names;
  for (const Parameter& parameter : kParameters) names += std::string(names.empty() ? "" : ", ") + parameter.name;
  return names;
}

// TEXT
std::string trim(const std::string& text) {
  const char* blanks = " \t";
  std::size_t first = text.find_first_not_of(blanks);
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(blanks) - first + 1);
}

double read_number(const std::string& name, const std::string& text) {
  double value = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, value);
  if (error != std::errc() || stop != end || !std::isfinite(value))
    throw std::invalid_argument(name + " = " + text + " is not a number");
  return value;
}

// Shortest fixed-point text that reads back to the same value: 4.310 and 4.31 both give 4.31.
std::string canonical(double value) {
  char buffer[64];
  auto written = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::fixed);
  return std::string(buffer, written.ptr);
}

// Shortest text that reads back to the same value, exponent allowed: 3.3e-08.
std::string shortest(double value) {
  char buffer[64];
  auto written = std::to_chars(buffer, buffer + sizeof buffer, value);
  return std::string(buffer, written.ptr);
}

// Scales the decimal text rather than the double, so that 33 nm reads 3.3e-08 and not 3.3000000000000004e-08.
double metres(double nm) {
  std::string text = canonical(nm) + "e-9";
  double value = 0;
  std::from_chars(text.data(), text.data() + text.size(), value);
  return value;
}

// CHECKS
void check_range(const Parameter& parameter, const std::string& text, double value) {
  std::string unit = parameter.unit;
  if (value >= parameter.low && value <= parameter.high) return;
  std::string message = std::string(parameter.name) + " = " + text + " is outside its range, " +
                        canonical(parameter.low) + " to " + canonical(parameter.high) + " " + unit;
  if (unit == "nm") message += "; the value is read in nm, not metres";
  throw std::invalid_argument(message);
}

void check_whole(const Parameter& parameter, const std::string& text, double value) {
  if (value == std::floor(value)) return;
  throw std::invalid_argument(std::string(parameter.name) + " = " + text +
                              " is not a whole number of nm; the layout rule allows 4, 5 or 6");
}

void check_flavour_and_process(const std::string& flavour, const std::string& process) {
  if (flavour != "L" && flavour != "R" && flavour != "SL")
    throw std::invalid_argument("unknown flavour '" + flavour + "' (L, R or SL)");
  if (process != "tt" && process != "ff" && process != "ss")
    throw std::invalid_argument("unknown process '" + process + "' (tt, ff or ss)");
}

// SET LIST
std::map<std::string, double> read_set_list(const std::string& set_list) {
  std::map<std::string, double> given;
  if (trim(set_list).empty()) return given;

  std::size_t start = 0;
  while (true) {
    std::size_t comma = set_list.find(',', start);
    std::string item = trim(set_list.substr(start, comma == std::string::npos ? std::string::npos : comma - start));
    if (item.empty()) throw std::invalid_argument("the parameter list '" + set_list + "' holds an empty item");

    std::size_t equals = item.find('=');
    if (equals == std::string::npos)
      throw std::invalid_argument("parameter item '" + item + "' has no '=' (write name=value)");
    std::string name = trim(item.substr(0, equals));
    std::string text = trim(item.substr(equals + 1));
    const Parameter* parameter = find_parameter(name);
    if (!parameter)
      throw std::invalid_argument("unknown corner parameter '" + name + "'; the parameters are " + parameter_names());
    if (given.count(name)) throw std::invalid_argument(name + " is set twice");
    if (text.empty()) throw std::invalid_argument(name + " has no value");

    double value = read_number(name, text);
    check_range(*parameter, text, value);
    if (name == "lext_nm") check_whole(*parameter, text, value);
    given[name] = value;

    if (comma == std::string::npos) break;
    start = comma + 1;
  }
  return given;
}

}  // namespace

Corner parse_corner(const std::string& flavour, const std::string& process, const std::string& set_list) {
  check_flavour_and_process(flavour, process);
  std::map<std::string, double> given = read_set_list(set_list);

  Corner corner;
  corner.flavour = flavour;
  corner.process = process;
  corner.values = given;

  // CPP RULE
  // With lg_nm and lext_nm in range the derived lct_nm lands in 19 to 29, so only a given one is checked.
  double lg = given.count("lg_nm") ? given["lg_nm"] : kNetlistLgNm;
  double lext = given.count("lext_nm") ? given["lext_nm"] : kDefaultLextNm;
  double derived_lct = kContactedPolyPitchNm - lg - 2 * lext;
  if (given.count("lct_nm")) {
    double lct = given["lct_nm"];
    double sum = lg + 2 * lext + lct;
    if (std::fabs(sum - kContactedPolyPitchNm) > kRuleToleranceNm) {
      // a value not given is named as the default, so that the user sees where it came from
      auto term = [&](const char* name, double value) {
        return std::string(name) + " " + canonical(value) + (given.count(name) ? "" : " (default)");
      };
      std::ostringstream message;
      message << std::setprecision(12) << term("lg_nm", lg) << " + 2 x " << term("lext_nm", lext) << " + lct_nm "
              << canonical(lct) << " = " << sum
              << " nm breaks the contacted poly pitch rule, Lg + 2 Lext + Lct = " << canonical(kContactedPolyPitchNm)
              << " nm";
      throw std::invalid_argument(message.str());
    }
  }
  corner.values["lg_nm"] = lg;
  corner.values["lext_nm"] = lext;
  corner.values.emplace("lct_nm", derived_lct);

  // OVERRIDES
  // A card parameter is written only when set; lg_nm is written only when it moves off the netlist's 20 nm.
  spice::CornerOverrides& overrides = corner.overrides;
  for (const Parameter& parameter : kParameters) {
    auto found = given.find(parameter.name);
    if (found == given.end()) continue;
    double value = found->second;
    switch (parameter.target) {
      case Target::nmos_model:
        overrides.nmos_params[parameter.key] = shortest(value);
        break;
      case Target::pmos_model:
        overrides.pmos_params[parameter.key] = shortest(value);
        break;
      case Target::every_model:
        overrides.model_params[parameter.key] = shortest(metres(value));
        break;
      case Target::instance:
        if (parameter.name != std::string("lg_nm") || value != kNetlistLgNm)
          overrides.instance_params[parameter.key] = metres(value);
        break;
      case Target::layout_rule:
        break;
    }
  }

  // CORNER NAME
  // Flavour, process, then each parameter off its default in table order, as its tag and its shortest
  // fixed-point value with the point written p: phig_n=4.310 and phig_n=4.31 both give phign4p31.
  // A card parameter counts as off its default whenever it is set, since the card values change with
  // flavour and process. lct_nm is never written: a given one equals the value derived from lg_nm and
  // lext_nm, which the name already holds.
  corner.name = flavour + "_" + process;
  for (const Parameter& parameter : kParameters) {
    auto found = given.find(parameter.name);
    if (found == given.end()) continue;
    std::string name = parameter.name;
    if (name == "lct_nm") continue;
    if (name == "lg_nm" && found->second == kNetlistLgNm) continue;
    if (name == "lext_nm" && found->second == kDefaultLextNm) continue;
    std::string value = canonical(found->second);
    for (char& c : value)
      if (c == '.') c = 'p';
    corner.name += "_" + std::string(parameter.tag) + value;
  }
  overrides.suffix = corner.name;

  // NOTES
  if (flavour != "L") {
    for (const char* name : {"phig_n", "phig_p"}) {
      if (!given.count(name)) continue;
      std::string polarity = name == std::string("phig_n") ? "nmos" : "pmos";
      corner.notes.push_back(std::string(name) + " = " + canonical(given[name]) + " replaces the " + flavour + " " +
                             polarity + " card value and moves that threshold towards the L range; the phig ranges " +
                             "are drawn around the L cards.");
    }
  }
  if (given.count("lext_nm") || given.count("lct_nm"))
    corner.notes.push_back("lext_nm and lct_nm are layout rules with no BSIM-CMG target: they change the corner "
                           "name, not the simulated devices.");
  return corner;
}

}  // namespace refin::corner

#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace refin::cell {

struct FunctionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// A Liberty function string: ! and ' for not, * & and juxtaposition for and,
// + | for or, ^ for xor, parentheses, 0 and 1.
class Function {
 public:
  static Function parse(const std::string& text);
  bool evaluate(const std::map<std::string, bool>& inputs) const;
  const std::vector<std::string>& variables() const { return variables_; }  // in order of appearance
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::shared_ptr<const Node> root_;
  std::vector<std::string> variables_;
  std::string text_;
};

// A Liberty `when` condition for a state: "(A * !B)".
std::string when_condition(const std::map<std::string, bool>& state);

}  // namespace refin::cell

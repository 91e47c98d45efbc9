#include "cell/function.h"

#include <algorithm>
#include <cctype>

namespace refin::cell {

struct Function::Node {
  char operation = 0;  // v variable, c constant, ! not, * and, + or, ^ xor
  std::string name;
  bool constant = false;
  std::shared_ptr<const Node> left, right;
};

namespace {

using NodePointer = std::shared_ptr<const Function::Node>;

class Parser {
 public:
  Parser(const std::string& text, std::vector<std::string>& variables) : text_(text), variables_(variables) {}

  NodePointer parse() {
    NodePointer node = parse_or();
    skip_space();
    if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return node;
  }

 private:
  [[noreturn]] void fail(const std::string& reason) {
    throw FunctionError("function \"" + text_ + "\": " + reason + " at character " + std::to_string(position_ + 1));
  }

  void skip_space() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }

  char peek() {
    skip_space();
    return position_ < text_.size() ? text_[position_] : '\0';
  }

  static NodePointer binary(char operation, NodePointer left, NodePointer right) {
    auto node = std::make_shared<Function::Node>();
    node->operation = operation;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }

  NodePointer parse_or() {
    NodePointer left = parse_xor();
    while (peek() == '+' || peek() == '|') {
      ++position_;
      left = binary('+', left, parse_xor());
    }
    return left;
  }

  NodePointer parse_xor() {
    NodePointer left = parse_and();
    while (peek() == '^') {
      ++position_;
      left = binary('^', left, parse_and());
    }
    return left;
  }

  NodePointer parse_and() {
    NodePointer left = parse_unary();
    while (true) {
      char next = peek();
      if (next == '*' || next == '&') {
        ++position_;
        left = binary('*', left, parse_unary());
      } else if (next == '(' || next == '!' || std::isalnum(static_cast<unsigned char>(next)) || next == '_') {
        left = binary('*', left, parse_unary());
      } else {
        return left;
      }
    }
  }

  NodePointer parse_unary() {
    char next = peek();
    NodePointer node;
    if (next == '!') {
      ++position_;
      auto negation = std::make_shared<Function::Node>();
      negation->operation = '!';
      negation->left = parse_unary();
      node = negation;
    } else if (next == '(') {
      ++position_;
      node = parse_or();
      if (peek() != ')') fail("missing ')'");
      ++position_;
    } else if (std::isalnum(static_cast<unsigned char>(next)) || next == '_') {
      size_t start = position_;
      while (position_ < text_.size() &&
             (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
        ++position_;
      std::string name = text_.substr(start, position_ - start);
      auto leaf = std::make_shared<Function::Node>();
      if (name == "0" || name == "1") {
        leaf->operation = 'c';
        leaf->constant = name == "1";
      } else {
        if (std::isdigit(static_cast<unsigned char>(name[0]))) fail("bad name " + name);
        leaf->operation = 'v';
        leaf->name = name;
        if (std::find(variables_.begin(), variables_.end(), name) == variables_.end()) variables_.push_back(name);
      }
      node = leaf;
    } else {
      fail(next ? "unexpected '" + std::string(1, next) + "'" : "unexpected end");
    }
    while (peek() == '\'') {
      ++position_;
      auto negation = std::make_shared<Function::Node>();
      negation->operation = '!';
      negation->left = node;
      node = negation;
    }
    return node;
  }

  const std::string& text_;
  std::vector<std::string>& variables_;
  size_t position_ = 0;
};

bool evaluate_node(const Function::Node& node, const std::map<std::string, bool>& inputs) {
  switch (node.operation) {
    case 'c':
      return node.constant;
    case 'v': {
      auto found = inputs.find(node.name);
      if (found == inputs.end()) throw FunctionError("no value for input " + node.name);
      return found->second;
    }
    case '!':
      return !evaluate_node(*node.left, inputs);
    case '*':
      return evaluate_node(*node.left, inputs) && evaluate_node(*node.right, inputs);
    case '+':
      return evaluate_node(*node.left, inputs) || evaluate_node(*node.right, inputs);
    default:
      return evaluate_node(*node.left, inputs) != evaluate_node(*node.right, inputs);
  }
}

}  // namespace

Function Function::parse(const std::string& text) {
  Function function;
  function.text_ = text;
  Parser parser(text, function.variables_);
  function.root_ = parser.parse();
  return function;
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const { return evaluate_node(*root_, inputs); }

std::string when_condition(const std::map<std::string, bool>& state) {
  std::string text;
  for (const auto& [pin, level] : state) {
    if (!text.empty()) text += " * ";
    text += (level ? "" : "!") + pin;
  }
  return "(" + text + ")";
}

}  // namespace refin::cell

#pragma once

#include <memory>
#include <stdexcept>
#include <string>
#include <unordered_map>
#include <vector>

#include "osdi/osdi.h"

namespace refin::osdi {

struct OsdiError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One compiled model file and one of its modules.
class Module {
 public:
  static std::shared_ptr<Module> load(const std::string& path, const std::string& module_name);
  ~Module();
  Module(const Module&) = delete;
  Module& operator=(const Module&) = delete;

  const Descriptor& descriptor() const { return *descriptor_; }
  const std::string& path() const { return path_; }
  int parameter_id(const std::string& name) const;  // -1 when unknown; names and aliases, any case
  bool is_instance_parameter(int id) const;
  std::string node_name(uint32_t node) const;

 private:
  Module() = default;
  void* handle_ = nullptr;
  const Descriptor* descriptor_ = nullptr;
  std::string path_;
  std::unordered_map<std::string, int> parameter_ids_;
};

// A model object: one card with its parameters, set up once.
class Model {
 public:
  Model(std::shared_ptr<const Module> module, std::string name);
  ~Model();
  Model(const Model&) = delete;
  Model& operator=(const Model&) = delete;

  void set(const std::string& parameter, double value);   // throws OsdiError on an unknown name
  void setup();
  void* data() { return data_; }
  const Module& module() const { return *module_; }
  std::shared_ptr<const Module> module_pointer() const { return module_; }
  const std::string& name() const { return name_; }

 private:
  std::shared_ptr<const Module> module_;
  std::string name_;
  void* data_ = nullptr;
};

// An instance with its node mapping resolved after collapsing.
class Instance {
 public:
  Instance(std::shared_ptr<Model> model, std::string name);
  ~Instance();
  Instance(const Instance&) = delete;
  Instance& operator=(const Instance&) = delete;

  void set(const std::string& parameter, double value);
  void setup(double temperature_kelvin, uint32_t connected_terminals);

  // After setup: the collapsed pairs that the model asked for.
  std::vector<NodePair> collapsed_pairs() const;

  uint32_t* node_mapping();           // one entry a model node, solution indices
  double** resist_pointers();         // one a Jacobian entry
  double** react_pointer(uint32_t entry);  // nullptr when the entry has no reactive part

  uint32_t eval(double* solution, double time, uint32_t flags);
  void load_residual_resist(double* destination);
  void load_residual_react(double* destination);
  void load_jacobian_resist();
  void load_jacobian_tran(double alpha);
  void load_jacobian_react(double alpha);

  const Module& module() const { return model_->module(); }
  const std::string& name() const { return name_; }

 private:
  std::shared_ptr<Model> model_;
  std::string name_;
  void* data_ = nullptr;
};

}  // namespace refin::osdi

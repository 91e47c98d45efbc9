#include "osdi/device.h"

#include <dlfcn.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <cstring>
#include <iostream>

namespace refin::osdi {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

void* aligned_zeroed(size_t size) {
  size_t rounded = (std::max<size_t>(size, 1) + 63) / 64 * 64;
  void* buffer = std::aligned_alloc(64, rounded);
  if (!buffer) throw OsdiError("out of memory for an OSDI object");
  std::memset(buffer, 0, rounded);
  return buffer;
}

// Models report through this hook; errors surface again through the init info.
void log_message(void* handle, const char* message, uint32_t level) {
  if ((level & kLogLevelMask) >= 3)
    std::cerr << "osdi " << (handle ? static_cast<const char*>(handle) : "") << ": " << message << "\n";
}

char* no_names[] = {nullptr};
double no_values[] = {0};
SimulationParameters empty_parameters{no_names, no_values, no_names, no_names};

void check_init(const InitInfo& info, const std::string& what, const Module& module) {
  if (info.error_count == 0) return;
  std::string message = what + ": " + std::to_string(info.error_count) + " setup error(s)";
  for (uint32_t i = 0; i < info.error_count; ++i) {
    const InitError& error = info.errors[i];
    if (error.code == kInitErrorOutOfBounds && error.parameter_id < module.descriptor().parameter_count)
      message += ", parameter " + std::string(module.descriptor().parameters[error.parameter_id].names[0]) +
                 " out of bounds";
  }
  std::free(info.errors);
  throw OsdiError(message);
}

void write_parameter(void* target, uint32_t flags, double value, const std::string& name) {
  if (!target) throw OsdiError("parameter " + name + " cannot be set");
  switch (flags & kParameterTypeMask) {
    case kParameterReal:
      *static_cast<double*>(target) = value;
      break;
    case kParameterInteger:
      *static_cast<int32_t*>(target) = static_cast<int32_t>(value >= 0 ? value + 0.5 : value - 0.5);
      break;
    default:
      throw OsdiError("parameter " + name + " takes a string");
  }
}

}  // namespace

// MODULE
std::shared_ptr<Module> Module::load(const std::string& path, const std::string& module_name) {
  std::shared_ptr<Module> module(new Module());
  module->path_ = path;
  module->handle_ = dlopen(path.c_str(), RTLD_NOW | RTLD_LOCAL);
  if (!module->handle_) {
    const char* reason = dlerror();
    throw OsdiError("cannot load OSDI file " + path + ": " + (reason ? reason : "unknown reason"));
  }

  auto symbol = [&](const char* name) {
    void* address = dlsym(module->handle_, name);
    if (!address) throw OsdiError(path + ": symbol " + name + " missing");
    return address;
  };
  uint32_t major = *static_cast<uint32_t*>(symbol("OSDI_VERSION_MAJOR"));
  uint32_t minor = *static_cast<uint32_t*>(symbol("OSDI_VERSION_MINOR"));
  if (major != 0 || minor != 4)
    throw OsdiError(path + ": OSDI version " + std::to_string(major) + "." + std::to_string(minor) +
                    ", expected 0.4");
  uint32_t count = *static_cast<uint32_t*>(symbol("OSDI_NUM_DESCRIPTORS"));
  auto* descriptors = static_cast<const Descriptor*>(symbol("OSDI_DESCRIPTORS"));
  if (void* hook = dlsym(module->handle_, "osdi_log"))
    *static_cast<void (**)(void*, const char*, uint32_t)>(hook) = log_message;

  for (uint32_t i = 0; i < count; ++i)
    if (lower(descriptors[i].name) == lower(module_name)) module->descriptor_ = &descriptors[i];
  if (!module->descriptor_) throw OsdiError(path + ": no module named " + module_name);

  const Descriptor& d = *module->descriptor_;
  for (uint32_t id = 0; id < d.parameter_count; ++id) {
    const ParameterInfo& info = d.parameters[id];
    for (uint32_t alias = 0; alias <= info.alias_count; ++alias)
      module->parameter_ids_.emplace(lower(info.names[alias]), static_cast<int>(id));
  }
  return module;
}

Module::~Module() {
  if (handle_) dlclose(handle_);
}

int Module::parameter_id(const std::string& name) const {
  auto found = parameter_ids_.find(lower(name));
  return found == parameter_ids_.end() ? -1 : found->second;
}

bool Module::is_instance_parameter(int id) const {
  return (descriptor_->parameters[id].flags & kParameterKindMask) == kParameterInstance;
}

std::string Module::node_name(uint32_t node) const {
  return node < descriptor_->node_count ? descriptor_->nodes[node].name : "ground";
}

// MODEL
Model::Model(std::shared_ptr<const Module> module, std::string name)
    : module_(std::move(module)), name_(std::move(name)) {
  data_ = aligned_zeroed(module_->descriptor().model_size);
}

Model::~Model() { std::free(data_); }

void Model::set(const std::string& parameter, double value) {
  int id = module_->parameter_id(parameter);
  if (id < 0) throw OsdiError("model " + name_ + ": unknown parameter " + parameter);
  const Descriptor& d = module_->descriptor();
  write_parameter(d.access(nullptr, data_, id, kAccessSet), d.parameters[id].flags, value, parameter);
}

void Model::setup() {
  InitInfo info{0, 0, nullptr};
  module_->descriptor().setup_model(const_cast<char*>(name_.c_str()), data_, &empty_parameters, &info);
  check_init(info, "model " + name_, *module_);
}

// INSTANCE
Instance::Instance(std::shared_ptr<Model> model, std::string name)
    : model_(std::move(model)), name_(std::move(name)) {
  data_ = aligned_zeroed(model_->module().descriptor().instance_size);
}

Instance::~Instance() { std::free(data_); }

void Instance::set(const std::string& parameter, double value) {
  const Module& module = model_->module();
  int id = module.parameter_id(parameter);
  if (id < 0 || !module.is_instance_parameter(id))
    throw OsdiError("instance " + name_ + ": unknown instance parameter " + parameter);
  const Descriptor& d = module.descriptor();
  write_parameter(d.access(data_, model_->data(), id, kAccessSet | kAccessInstance), d.parameters[id].flags,
                  value, parameter);
}

void Instance::setup(double temperature_kelvin, uint32_t connected_terminals) {
  InitInfo info{0, 0, nullptr};
  model_->module().descriptor().setup_instance(const_cast<char*>(name_.c_str()), data_, model_->data(),
                                               temperature_kelvin, connected_terminals, &empty_parameters,
                                               &info);
  check_init(info, "instance " + name_, model_->module());
}

std::vector<NodePair> Instance::collapsed_pairs() const {
  const Descriptor& d = model_->module().descriptor();
  const bool* collapsed = reinterpret_cast<const bool*>(static_cast<const char*>(data_) + d.collapsed_offset);
  std::vector<NodePair> pairs;
  for (uint32_t i = 0; i < d.collapsible_count; ++i)
    if (collapsed[i]) pairs.push_back(d.collapsible[i]);
  return pairs;
}

uint32_t* Instance::node_mapping() {
  return reinterpret_cast<uint32_t*>(static_cast<char*>(data_) + module().descriptor().node_mapping_offset);
}

double** Instance::resist_pointers() {
  return reinterpret_cast<double**>(static_cast<char*>(data_) +
                                    module().descriptor().jacobian_pointer_resist_offset);
}

double** Instance::react_pointer(uint32_t entry) {
  uint32_t offset = module().descriptor().jacobian_entries[entry].react_pointer_offset;
  if (offset == UINT32_MAX) return nullptr;
  return reinterpret_cast<double**>(static_cast<char*>(data_) + offset);
}

uint32_t Instance::eval(double* solution, double time, uint32_t flags) {
  SimulationInfo info{empty_parameters, time, solution, nullptr, nullptr, flags};
  return module().descriptor().eval(const_cast<char*>(name_.c_str()), data_, model_->data(), &info);
}

void Instance::load_residual_resist(double* destination) {
  module().descriptor().load_residual_resist(data_, model_->data(), destination);
}

void Instance::load_residual_react(double* destination) {
  module().descriptor().load_residual_react(data_, model_->data(), destination);
}

void Instance::load_jacobian_resist() { module().descriptor().load_jacobian_resist(data_, model_->data()); }

void Instance::load_jacobian_tran(double alpha) {
  module().descriptor().load_jacobian_tran(data_, model_->data(), alpha);
}

void Instance::load_jacobian_react(double alpha) {
  module().descriptor().load_jacobian_react(data_, model_->data(), alpha);
}

}  // namespace refin::osdi

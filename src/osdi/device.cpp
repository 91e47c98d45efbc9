#include "osdi/device.h"

#include <dlfcn.h>
#include <elf.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <vector>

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

// FILE CHECK
// dlopen maps the segments that the program headers name and reads relocations from them, so a file
// cut short is touched past its end and the process dies of SIGBUS with no message. The headers and
// tables are read here first, and a file that does not hold what they promise is refused by name.
static_assert(__BYTE_ORDER__ == __ORDER_LITTLE_ENDIAN__, "the ELF fields are read in the host's byte order");

void check_elf_file(const std::string& path) {
  auto refuse = [&](const std::string& reason) { throw OsdiError("cannot load OSDI file " + path + ": " + reason); };
  namespace fs = std::filesystem;
  std::error_code error;
  fs::file_status status = fs::status(path, error);
  if (!fs::exists(status)) refuse(error ? error.message() : "no such file");
  if (fs::is_directory(status)) refuse("it is a folder, not a file");
  if (!fs::is_regular_file(status)) refuse("it is not a regular file");
  std::uint64_t size = fs::file_size(path, error);
  if (error) refuse(error.message());
  std::ifstream in(path, std::ios::binary);
  if (!in) refuse(std::string("cannot open it: ") + std::strerror(errno));

  std::string file_end =
      "past the end of the file at " + std::to_string(size) + " bytes; the file is cut short or damaged";
  auto read_at = [&](std::uint64_t offset, void* target, std::size_t bytes) {
    in.seekg(static_cast<std::streamoff>(offset));
    in.read(static_cast<char*>(target), static_cast<std::streamsize>(bytes));
    if (!in) refuse("cannot read " + std::to_string(bytes) + " bytes at offset " + std::to_string(offset));
  };
  // count entries of entry bytes from offset lie inside the file
  auto inside = [&](std::uint64_t offset, std::uint64_t count, std::uint64_t entry) {
    return offset <= size && count * entry <= size - offset;
  };

  // HEADER
  Elf64_Ehdr header;
  if (size < sizeof header)
    refuse("the file is " + std::to_string(size) + " bytes, shorter than the " + std::to_string(sizeof header) +
           "-byte ELF64 header; it is cut short or not a compiled model");
  read_at(0, &header, sizeof header);
  if (std::memcmp(header.e_ident, ELFMAG, SELFMAG) != 0)
    refuse("not an ELF file (it does not start with the bytes 7f 45 4c 46); it is not a compiled model");
  if (header.e_ident[EI_CLASS] != ELFCLASS64)
    refuse("not a 64-bit ELF file (class " + std::to_string(header.e_ident[EI_CLASS]) + ")");
  if (header.e_ident[EI_DATA] != ELFDATA2LSB)
    refuse("not a little-endian ELF file (data encoding " + std::to_string(header.e_ident[EI_DATA]) + ")");
  if (header.e_type != ET_DYN)
    refuse("not an ELF shared object (type " + std::to_string(header.e_type) + ", expected " +
           std::to_string(ET_DYN) + ")");

  // TABLES
  std::vector<Elf64_Phdr> segments(header.e_phnum);
  if (header.e_phnum > 0) {
    if (header.e_phentsize != sizeof(Elf64_Phdr))
      refuse("program header entries of " + std::to_string(header.e_phentsize) + " bytes, expected " +
             std::to_string(sizeof(Elf64_Phdr)));
    if (!inside(header.e_phoff, header.e_phnum, header.e_phentsize))
      refuse("the program header table (" + std::to_string(header.e_phnum) + " entries from byte " +
             std::to_string(header.e_phoff) + ", ending at byte " +
             std::to_string(header.e_phoff + header.e_phnum * sizeof(Elf64_Phdr)) + ") runs " + file_end);
    read_at(header.e_phoff, segments.data(), segments.size() * sizeof(Elf64_Phdr));
  }

  std::vector<Elf64_Shdr> sections;
  if (header.e_shoff != 0) {
    if (header.e_shentsize != sizeof(Elf64_Shdr))
      refuse("section header entries of " + std::to_string(header.e_shentsize) + " bytes, expected " +
             std::to_string(sizeof(Elf64_Shdr)));
    if (!inside(header.e_shoff, header.e_shnum, sizeof(Elf64_Shdr)))
      refuse("the section header table (" + std::to_string(header.e_shnum) + " entries from byte " +
             std::to_string(header.e_shoff) + ", ending at byte " +
             std::to_string(header.e_shoff + header.e_shnum * sizeof(Elf64_Shdr)) + ") runs " + file_end);
    sections.resize(header.e_shnum);
    read_at(header.e_shoff, sections.data(), sections.size() * sizeof(Elf64_Shdr));
  }

  // SECTIONS
  for (std::size_t i = 1; i < sections.size(); ++i) {
    const Elf64_Shdr& section = sections[i];
    if (section.sh_type == SHT_NOBITS || section.sh_type == SHT_NULL) continue;
    if (!inside(section.sh_offset, 1, section.sh_size))
      refuse("section " + std::to_string(i) + " (bytes " + std::to_string(section.sh_offset) + " to " +
             std::to_string(section.sh_offset + section.sh_size) + ") runs " + file_end);
  }

  // SEGMENTS
  for (std::size_t i = 0; i < segments.size(); ++i) {
    const Elf64_Phdr& segment = segments[i];
    if (segment.p_filesz > 0 && !inside(segment.p_offset, 1, segment.p_filesz))
      refuse("segment " + std::to_string(i) + " (bytes " + std::to_string(segment.p_offset) + " to " +
             std::to_string(segment.p_offset + segment.p_filesz) + ") runs " + file_end);
  }
}

}  // namespace

// MODULE
std::shared_ptr<Module> Module::load(const std::string& path, const std::string& module_name) {
  std::shared_ptr<Module> module(new Module());
  module->path_ = path;
  check_elf_file(path);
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

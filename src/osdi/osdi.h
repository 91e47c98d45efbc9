#pragma once

#include <cstddef>
#include <cstdint>

// Declarations of the OSDI 0.4 binary interface, written from its published
// header. Field order and types must match the compiled model exactly.

namespace refin::osdi {

// PARAMETER FLAGS
constexpr uint32_t kParameterTypeMask = 3;
constexpr uint32_t kParameterReal = 0;
constexpr uint32_t kParameterInteger = 1;
constexpr uint32_t kParameterString = 2;
constexpr uint32_t kParameterKindMask = 3u << 30;
constexpr uint32_t kParameterModel = 0u << 30;
constexpr uint32_t kParameterInstance = 1u << 30;
constexpr uint32_t kParameterOpvar = 2u << 30;

// ACCESS FLAGS
constexpr uint32_t kAccessRead = 0;
constexpr uint32_t kAccessSet = 1;
constexpr uint32_t kAccessInstance = 4;

// JACOBIAN ENTRY FLAGS
constexpr uint32_t kJacobianResistConst = 1;
constexpr uint32_t kJacobianReactConst = 2;
constexpr uint32_t kJacobianResist = 4;
constexpr uint32_t kJacobianReact = 8;

// EVALUATION FLAGS
constexpr uint32_t kCalcResistResidual = 1;
constexpr uint32_t kCalcReactResidual = 2;
constexpr uint32_t kCalcResistJacobian = 4;
constexpr uint32_t kCalcReactJacobian = 8;
constexpr uint32_t kCalcNoise = 16;
constexpr uint32_t kCalcOperatingPoint = 32;
constexpr uint32_t kCalcResistLimitRhs = 64;
constexpr uint32_t kCalcReactLimitRhs = 128;
constexpr uint32_t kEnableLimiting = 256;
constexpr uint32_t kInitLimiting = 512;
constexpr uint32_t kAnalysisNoise = 1024;
constexpr uint32_t kAnalysisDc = 2048;
constexpr uint32_t kAnalysisAc = 4096;
constexpr uint32_t kAnalysisTransient = 8192;
constexpr uint32_t kAnalysisInitialCondition = 16384;
constexpr uint32_t kAnalysisStatic = 32768;
constexpr uint32_t kAnalysisNodeset = 65536;

// EVALUATION RETURN FLAGS
constexpr uint32_t kEvalLimited = 1;
constexpr uint32_t kEvalFatal = 2;
constexpr uint32_t kEvalFinish = 4;
constexpr uint32_t kEvalStop = 8;

constexpr uint32_t kLogLevelMask = 7;
constexpr uint32_t kInitErrorOutOfBounds = 1;
constexpr uint32_t kNoNode = UINT32_MAX;

// STRUCTURES
struct SimulationParameters {
  char** names;
  double* values;
  char** string_names;
  char** string_values;
};

struct SimulationInfo {
  SimulationParameters parameters;
  double absolute_time;
  double* previous_solve;
  double* previous_state;
  double* next_state;
  uint32_t flags;
};

struct InitError {
  uint32_t code;
  uint32_t parameter_id;
};

struct InitInfo {
  uint32_t flags;
  uint32_t error_count;
  InitError* errors;
};

struct NodePair {
  uint32_t node_1;
  uint32_t node_2;
};

struct JacobianEntry {
  NodePair nodes;
  uint32_t react_pointer_offset;
  uint32_t flags;
};

struct Node {
  char* name;
  char* units;
  char* residual_units;
  uint32_t resist_residual_offset;
  uint32_t react_residual_offset;
  uint32_t resist_limit_rhs_offset;
  uint32_t react_limit_rhs_offset;
  bool is_flow;
};

struct ParameterInfo {
  char** names;             // first is the name, then aliases
  uint32_t alias_count;
  char* description;
  char* units;
  uint32_t flags;
  uint32_t length;
};

struct NoiseSource {
  char* name;
  NodePair nodes;
};

struct AbsDelayInfo {
  uint32_t input_node_1;
  uint32_t input_node_2;
  uint32_t output_node;
  uint32_t delay_offset;
  uint32_t max_delay_offset;
};

struct NatureReference {
  uint32_t reference_type;
  uint32_t index;
};

struct Descriptor {
  char* name;

  uint32_t node_count;
  uint32_t terminal_count;
  Node* nodes;

  uint32_t jacobian_entry_count;
  JacobianEntry* jacobian_entries;

  uint32_t collapsible_count;
  NodePair* collapsible;
  uint32_t collapsed_offset;

  NoiseSource* noise_sources;
  uint32_t noise_source_count;

  uint32_t parameter_count;
  uint32_t instance_parameter_count;
  uint32_t opvar_count;
  ParameterInfo* parameters;

  uint32_t node_mapping_offset;
  uint32_t jacobian_pointer_resist_offset;

  uint32_t state_count;
  uint32_t state_index_offset;

  uint32_t bound_step_offset;

  uint32_t instance_size;
  uint32_t model_size;

  void* (*access)(void* instance, void* model, uint32_t id, uint32_t flags);
  void (*setup_model)(void* handle, void* model, SimulationParameters* parameters, InitInfo* result);
  void (*setup_instance)(void* handle, void* instance, void* model, double temperature,
                         uint32_t connected_terminals, SimulationParameters* parameters,
                         InitInfo* result);
  uint32_t (*eval)(void* handle, void* instance, void* model, SimulationInfo* info);
  void (*load_noise)(void* instance, void* model, double frequency, double* density);
  void (*load_residual_resist)(void* instance, void* model, double* destination);
  void (*load_residual_react)(void* instance, void* model, double* destination);
  void (*load_limit_rhs_resist)(void* instance, void* model, double* destination);
  void (*load_limit_rhs_react)(void* instance, void* model, double* destination);
  void (*load_spice_rhs_dc)(void* instance, void* model, double* destination, double* previous_solve);
  void (*load_spice_rhs_tran)(void* instance, void* model, double* destination,
                              double* previous_solve, double alpha);
  void (*load_jacobian_resist)(void* instance, void* model);
  void (*load_jacobian_react)(void* instance, void* model, double alpha);
  void (*load_jacobian_tran)(void* instance, void* model, double alpha);
  uint32_t (*given_flag_model)(void* model, uint32_t id);
  uint32_t (*given_flag_instance)(void* instance, uint32_t id);
  uint32_t resistive_jacobian_entry_count;
  uint32_t reactive_jacobian_entry_count;
  void (*write_jacobian_array_resist)(void* instance, void* model, double* destination);
  void (*write_jacobian_array_react)(void* instance, void* model, double* destination);
  uint32_t input_count;
  NodePair* inputs;
  void (*load_jacobian_with_offset_resist)(void* instance, void* model, size_t offset);
  void (*load_jacobian_with_offset_react)(void* instance, void* model, size_t offset);
  NatureReference* unknown_nature;
  NatureReference* residual_nature;
  uint32_t* noise_source_type;
  void (*load_noise_params)(void* instance, void* model, double* power, double* exponent);
  uint32_t absdelay_count;
  const AbsDelayInfo* absdelay_info;
};

static_assert(sizeof(Descriptor) == 360, "OSDI 0.4 descriptor layout");
static_assert(sizeof(InitError) == 8, "OSDI 0.4 init error layout");

}  // namespace refin::osdi

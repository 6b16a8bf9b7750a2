// Trace of non-finite values in OSDI devices

// Build it and preload it into one ngspice run, from the run's folder:
//   gcc -O1 -shared -fPIC -o build/nan_trace.so tools/nan_trace.c -ldl -lm
//   LD_PRELOAD=$PWD/build/nan_trace.so ngspice -b run.sp 2> trace.log
// It reports the first OSDI instance whose evaluation gives a non-finite residual from finite node
// voltages, and the evaluations with a terminal beyond 20 V that led up to it.

#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

// leading fields of the OSDI 0.4 interface, as far as eval
typedef struct {
  char **names;
  double *values;
  char **string_names;
  char **string_values;
} SimParameters;

typedef struct {
  SimParameters parameters;
  double time;
  double *previous_solution;
  double *previous_state;
  double *next_state;
  uint32_t flags;
} SimInfo;

typedef struct {
  char *name;
  char *units;
  char *residual_units;
  uint32_t resist_residual;
  uint32_t react_residual;
  uint32_t resist_limit_rhs;
  uint32_t react_limit_rhs;
  bool is_flow;
} Node;

typedef struct {
  uint32_t kind;
  char *name;
} Handle;

typedef uint32_t (*Eval)(void *, void *, void *, SimInfo *);

typedef struct {
  char *name;
  uint32_t num_nodes;
  uint32_t num_terminals;
  Node *nodes;
  uint32_t num_jacobian_entries;
  void *jacobian_entries;
  uint32_t num_collapsible;
  void *collapsible;
  uint32_t collapsed_offset;
  void *noise_sources;
  uint32_t num_noise_sources;
  uint32_t num_parameters;
  uint32_t num_instance_parameters;
  uint32_t num_operating_variables;
  void *parameter_list;
  uint32_t node_mapping_offset;
  uint32_t jacobian_pointer_offset;
  uint32_t num_states;
  uint32_t state_index_offset;
  uint32_t bound_step_offset;
  uint32_t instance_size;
  uint32_t model_size;
  void *access;
  void *setup_model;
  void *setup_instance;
  Eval eval;
} Descriptor;

#define MAX_MODELS 8
#define HISTORY 3000
#define PER_TIME 150
#define LINE 300

static Descriptor *descriptors[MAX_MODELS];
static Eval originals[MAX_MODELS];
static int num_models = 0;

static char history[HISTORY][LINE];
static long history_count = 0;
static double history_time = -1;
static int history_at_time = 0;
static bool reported = false;

static double residual(void *instance, uint32_t offset) {
  return offset == UINT32_MAX ? 0.0 : *(double *)((char *)instance + offset);
}

static uint32_t traced(int model, void *handle, void *instance, void *model_data, SimInfo *info) {
  Descriptor *descriptor = descriptors[model];
  uint32_t *mapping = (uint32_t *)((char *)instance + descriptor->node_mapping_offset);
  const char *name = ((Handle *)handle)->name;

  // check the node voltages that the device is given
  bool inputs_finite = true;
  double largest = 0;
  for (uint32_t node = 0; node < descriptor->num_nodes; node++)
    if (!isfinite(info->previous_solution[mapping[node]]))
      inputs_finite = false;
  for (uint32_t node = 0; node < descriptor->num_terminals; node++)
    largest = fmax(largest, fabs(info->previous_solution[mapping[node]]));

  // keep the evaluations beyond 20 V in transient, at most PER_TIME at each time point
  if (info->time != history_time) {
    history_time = info->time;
    history_at_time = 0;
  }
  if (info->time > 0 && inputs_finite && largest > 20 && history_at_time++ < PER_TIME) {
    char *line = history[history_count++ % HISTORY];
    int length = snprintf(line, LINE, "large t=%.12g %s:", info->time, name);
    for (uint32_t node = 0; node < descriptor->num_terminals && length < LINE - 24; node++)
      length += snprintf(line + length, LINE - length, " %s=%.4g", descriptor->nodes[node].name,
                         info->previous_solution[mapping[node]]);
  }

  uint32_t result = originals[model](handle, instance, model_data, info);

  // report the first non-finite residual from finite inputs, with the history before it
  bool outputs_finite = true;
  for (uint32_t node = 0; node < descriptor->num_nodes; node++)
    if (!isfinite(residual(instance, descriptor->nodes[node].resist_residual)) ||
        !isfinite(residual(instance, descriptor->nodes[node].react_residual)))
      outputs_finite = false;
  if (inputs_finite && !outputs_finite && !reported) {
    reported = true;
    long first = history_count > HISTORY ? history_count - HISTORY : 0;
    for (long entry = first; entry < history_count; entry++)
      fprintf(stderr, "%s\n", history[entry % HISTORY]);
    fprintf(stderr, "non-finite t=%.12g %s %s\n", info->time, descriptor->name, name);
    for (uint32_t node = 0; node < descriptor->num_nodes; node++)
      fprintf(stderr, "  %s = %.6g\n", descriptor->nodes[node].name, info->previous_solution[mapping[node]]);
  }
  return result;
}

#define TRACED(index) \
  static uint32_t traced_##index(void *h, void *i, void *m, SimInfo *s) { return traced(index, h, i, m, s); }
TRACED(0) TRACED(1) TRACED(2) TRACED(3) TRACED(4) TRACED(5) TRACED(6) TRACED(7)
static Eval wrappers[MAX_MODELS] = {traced_0, traced_1, traced_2, traced_3,
                                    traced_4, traced_5, traced_6, traced_7};

// wrap the eval function of each OSDI library that ngspice opens
void *dlopen(const char *file, int mode) {
  static void *(*opener)(const char *, int) = NULL;
  if (!opener)
    opener = dlsym(RTLD_NEXT, "dlopen");
  void *library = opener(file, mode);
  if (!library || !file || !strstr(file, ".osdi") || num_models == MAX_MODELS)
    return library;

  uint32_t *count = dlsym(library, "OSDI_NUM_DESCRIPTORS");
  uint32_t *major = dlsym(library, "OSDI_VERSION_MAJOR");
  uint32_t *minor = dlsym(library, "OSDI_VERSION_MINOR");
  char *table = dlsym(library, "OSDI_DESCRIPTORS");
  if (!count || !table || !major || !minor || *count != 1 || *major != 0 || *minor != 4) {
    fprintf(stderr, "nan_trace: %s left untraced (not one OSDI 0.4 descriptor)\n", file);
    return library;
  }

  // make the descriptor writable and swap in the wrapper
  long page = sysconf(_SC_PAGESIZE);
  mprotect((void *)((uintptr_t)table & ~(uintptr_t)(page - 1)), 2 * page, PROT_READ | PROT_WRITE);
  Descriptor *descriptor = (Descriptor *)table;
  descriptors[num_models] = descriptor;
  originals[num_models] = descriptor->eval;
  descriptor->eval = wrappers[num_models];
  fprintf(stderr, "nan_trace: tracing %s from %s\n", descriptor->name, file);
  num_models++;
  return library;
}

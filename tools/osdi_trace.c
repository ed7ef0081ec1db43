/* newton tries and non-finite results of the kit's OSDI models in an ngspice run (design notes, 33)
 * debugging aid outside CI: LD_PRELOAD=build/osdi_trace.so ngspice -b run.sp
 * env: OSDI_TRACE_FROM, OSDI_TRACE_TO (s), OSDI_TRACE_WATCH (instance name part), OSDI_TRACE_MAX (lines) */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* the leading fields of OSDI 0.4's structures, as ngspice's osdi.h lays them out */
typedef struct { char **names; double *vals; char **names_str; char **vals_str; } SimParas;
typedef struct { SimParas paras; double abstime; double *prev_solve; double *prev_state; double *next_state; uint32_t flags; } SimInfo;
typedef struct { uint32_t node_1, node_2; } NodePair;
typedef struct { NodePair nodes; uint32_t react_ptr_off, flags; } JacobianEntry;
typedef struct {
  char *name, *units, *residual_units;
  uint32_t resist_residual_off, react_residual_off, resist_limit_rhs_off, react_limit_rhs_off;
  bool is_flow;
} Node;
typedef struct {
  char *name;
  uint32_t num_nodes, num_terminals;
  Node *nodes;
  uint32_t num_jacobian_entries;
  JacobianEntry *jacobian_entries;
  uint32_t num_collapsible;
  NodePair *collapsible;
  uint32_t collapsed_offset;
  void *noise_sources;
  uint32_t num_noise_src, num_params, num_instance_params, num_opvars;
  void *param_opvar;
  uint32_t node_mapping_offset, jacobian_ptr_resist_offset, num_states, state_idx_off, bound_step_offset;
  uint32_t instance_size, model_size;
  void *access, *setup_model, *setup_instance;
  uint32_t (*eval)(void *handle, void *inst, void *model, SimInfo *info);
} Descriptor;
typedef struct { uint32_t kind; char *name; } Handle;

#define ANALYSIS_TRAN 8192
#define SLOTS 8

static Descriptor *desc[SLOTS];
static uint32_t (*real_eval[SLOTS])(void *, void *, void *, SimInfo *);
static int used;
static double from = 0, to = 1e30, last_t = -1;
static long max_lines = 2000, lines, per_t;
static const char *watch;
static void *counted;
static double count_t = -1;
static long count_n;

static void dump(int k, void *handle, void *inst, double t, const double *sol, const char *what) {
  Descriptor *d = desc[k];
  uint32_t *map = (uint32_t *)((char *)inst + d->node_mapping_offset);
  if (lines++ >= max_lines) return;
  fprintf(stderr, "OSDITRACE %s t=%.9g %s %s V:", what, t, d->name, ((Handle *)handle)->name);
  for (uint32_t i = 0; i < d->num_terminals; i++) fprintf(stderr, " %s=%.6g", d->nodes[i].name, sol[map[i]]);
  fputc('\n', stderr);
}

/* iterations of one instance at one time; ngspice gives a try at least 100 */
static void count(void *inst, double t) {
  if (!counted) counted = inst;
  if (inst != counted) return;
  if (t != count_t) {
    if (count_n >= 100 && count_t > 0) fprintf(stderr, "OSDITRACE newton-fail t=%.9g iters=%ld\n", count_t, count_n);
    count_t = t;
    count_n = 0;
  }
  count_n++;
}

static uint32_t eval(int k, void *handle, void *inst, void *model, SimInfo *info) {
  double t = info->abstime;
  if (info->flags & ANALYSIS_TRAN) count(inst, t);
  uint32_t ret = real_eval[k](handle, inst, model, info);
  if (t < from || t > to) return ret;
  if (t != last_t) { last_t = t; per_t = 0; }
  Descriptor *d = desc[k];
  for (uint32_t i = 0; i < d->num_nodes; i++) {
    uint32_t r = d->nodes[i].resist_residual_off, q = d->nodes[i].react_residual_off;
    double a = r != UINT32_MAX ? *(double *)((char *)inst + r) : 0;
    double b = q != UINT32_MAX ? *(double *)((char *)inst + q) : 0;
    if (!isfinite(a) || !isfinite(b)) {
      if (per_t++ < 3) dump(k, handle, inst, t, info->prev_solve, "nonfinite");
      break;
    }
  }
  if (watch && strstr(((Handle *)handle)->name, watch)) dump(k, handle, inst, t, info->prev_solve, "watch");
  return ret;
}

#define SLOT(k) static uint32_t eval##k(void *h, void *i, void *m, SimInfo *s) { return eval(k, h, i, m, s); }
SLOT(0) SLOT(1) SLOT(2) SLOT(3) SLOT(4) SLOT(5) SLOT(6) SLOT(7)
static void *slot_eval[SLOTS] = {eval0, eval1, eval2, eval3, eval4, eval5, eval6, eval7};

void *dlopen(const char *file, int mode) {
  static void *(*real_dlopen)(const char *, int);
  if (!real_dlopen) real_dlopen = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
  void *h = real_dlopen(file, mode);
  if (!h || !file || !strstr(file, ".osdi")) return h;
  if (getenv("OSDI_TRACE_FROM")) from = atof(getenv("OSDI_TRACE_FROM"));
  if (getenv("OSDI_TRACE_TO")) to = atof(getenv("OSDI_TRACE_TO"));
  if (getenv("OSDI_TRACE_MAX")) max_lines = atol(getenv("OSDI_TRACE_MAX"));
  watch = getenv("OSDI_TRACE_WATCH");
  uint32_t *n = dlsym(h, "OSDI_NUM_DESCRIPTORS"), *size = dlsym(h, "OSDI_DESCRIPTOR_SIZE");
  char *base = dlsym(h, "OSDI_DESCRIPTORS");
  if (!n || !size || !base) return h;
  /* the descriptor table sits in relro memory */
  long page = sysconf(_SC_PAGESIZE);
  uintptr_t start = (uintptr_t)base & ~(uintptr_t)(page - 1);
  if (mprotect((void *)start, (uintptr_t)base + *n * *size - start, PROT_READ | PROT_WRITE)) {
    perror("OSDITRACE mprotect");
    return h;
  }
  for (uint32_t i = 0; i < *n && used < SLOTS; i++, used++) {
    desc[used] = (Descriptor *)(base + i * *size);
    real_eval[used] = desc[used]->eval;
    desc[used]->eval = (uint32_t (*)(void *, void *, void *, SimInfo *))slot_eval[used];
    fprintf(stderr, "OSDITRACE wrapped %s\n", desc[used]->name);
  }
  return h;
}

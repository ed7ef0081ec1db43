# WHISP: build, demo and tests. Run from the project root.
#   make        build everything from source (the array netlist from its generator, the sequencer as XSPICE gates)
#   make demo   the main job: an enrolment and a field evaluation of one array (16 rows) at typical; prints the
#               256-bit response, the mask and the selected fraction
#   make test   what CI runs: build, the script and logic tests, then `signoff run` on each configuration in
#               signoff/, then the pending list
SHELL := /bin/bash
TCLSH ?= tclsh

include mk/rtl.mk
include mk/sigma_d.mk
include mk/layout.mk
include mk/kitrules.mk
include mk/crossings.mk
include mk/function.mk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists check-generated demo test tests signoff pending clean trace

all: netlists seq-gates layout

# spice/whisp_array.spice is generated and committed; the build regenerates it and fails if it differs.
netlists: build/whisp_array.spice
	cmp -s build/whisp_array.spice spice/whisp_array.spice || \
	  { echo "spice/whisp_array.spice differs from scripts/gen_array.tcl's output: regenerate and commit it"; exit 1; }

build/whisp_array.spice: scripts/gen_array.tcl
	@mkdir -p build
	$(TCLSH) scripts/gen_array.tcl > $@

# The script tests (tcltest) and the sequencer's Icarus bench.
tests: all seq-tb
	$(TCLSH) tests/all.tcl

signoff: all
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: tests kit-rules signoff pending

demo: all
	@echo "demo: the puf bench at typical, 16 mismatch samples (one a row of the array), then scripts/demo.tcl;"
	@echo "demo: a sample (nine ramps) takes about 4 minutes of a core, so about 8 to 10 minutes on 8 free cores"
	signoff sim signoff/whisp.toml puf --corner typical --samples 16
	$(TCLSH) scripts/demo.tcl build/signoff/whisp.sim.puf/spec/puf

# a debugging aid for ngspice runs, outside CI (design notes, 33)
trace: build/osdi_trace.so

build/osdi_trace.so: tools/osdi_trace.c
	@mkdir -p build
	$(CC) -O2 -Wall -shared -fPIC -o $@ $< -ldl -lm

clean: seq-clean
	rm -rf build

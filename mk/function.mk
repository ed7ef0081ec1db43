# Included by the lead's Makefile, so every target and variable here starts with func- or FUNC_.
# Included before the Makefile's own first target, this file must not become its default goal.
FUNC_GOAL_BEFORE := $(.DEFAULT_GOAL)

FUNC_CONFIG  := build/whisp_function.toml
FUNC_OUT     := build/function
FUNC_CORNERS ?= typical,slow,fast,sf,fs
FUNC_JOBS    ?= 4

.PHONY: function-run

# The function bench is listed only in this copy of the configuration, so signoff run never runs it: ten of its
# runs would not fit CI beside the macro bench (design notes, 39).
$(FUNC_CONFIG): signoff/whisp.toml mk/function.mk
	@mkdir -p $(@D)
	{ cat signoff/whisp.toml; printf '\n# needs build/whisp_seq_gates.spice from make\n[[bench]]\nname = "function"\ndeck = "benches/function.sp"\npost = "tclsh scripts/function_figures.tcl"\nminutes = 40\n'; } > $@

# Outside CI; a failed run fails the target.
function-run: all $(FUNC_CONFIG)
	signoff sim $(FUNC_CONFIG) function --corner $(FUNC_CORNERS) --samples 2 -j $(FUNC_JOBS) --out $(FUNC_OUT)

.DEFAULT_GOAL := $(FUNC_GOAL_BEFORE)

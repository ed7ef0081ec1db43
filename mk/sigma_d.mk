# Included by the lead's Makefile, so every target and variable here starts with sigd- or SIGD_.
# Included before the Makefile's own first target, this file must not become its default goal.
SIGD_GOAL_BEFORE := $(.DEFAULT_GOAL)

TCLSH        ?= tclsh
SIGD_CONFIG  := build/whisp_sigma_d.toml
SIGD_SAMPLES ?= 4
SIGD_JOBS    ?= 1
SIGD_CORNERS ?= typical fast
SIGD_OUT     := build/sigma_d

# the table over every sample's log, a group per corner
SIGD_TABLE = args=; for corner in $(SIGD_CORNERS); do \
	  args="$$args -label $$corner $$(ls $(SIGD_OUT)/$$corner/spec/sigma_d/*/run.log)"; \
	done; $(TCLSH) scripts/sigma_d.tcl $$args

.PHONY: sigd-run sigd-table

# the sigma_d bench is listed only in this copy of the configuration, so signoff run never runs it
$(SIGD_CONFIG): signoff/whisp.toml mk/sigma_d.mk
	@mkdir -p $(@D)
	{ cat signoff/whisp.toml; printf '\n[[bench]]\nname = "sigma_d"\ndeck = "benches/sigma_d.sp"\npost = "tclsh scripts/sigma_d.tcl"\nminutes = 15\n'; } > $@

# Outside CI. One corner after the other, SIGD_JOBS runs at a time; a failed corner still lets the other run, and fails
# the target.
sigd-run: $(SIGD_CONFIG)
	@rc=0; for corner in $(SIGD_CORNERS); do \
	  echo "== sigma_d at $$corner"; \
	  signoff sim $(SIGD_CONFIG) sigma_d --corner $$corner --samples $(SIGD_SAMPLES) -j $(SIGD_JOBS) \
	    --out $(SIGD_OUT)/$$corner || rc=1; \
	done; $(SIGD_TABLE) || rc=1; exit $$rc

sigd-table:
	@$(SIGD_TABLE)

.DEFAULT_GOAL := $(SIGD_GOAL_BEFORE)

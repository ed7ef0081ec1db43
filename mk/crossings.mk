# Included by the lead's Makefile, so every target and variable here starts with cross- or CROSS_.
# Included before the Makefile's own first target, this file must not become its default goal.
CROSS_GOAL_BEFORE := $(.DEFAULT_GOAL)

CROSS_CONFIG  := build/whisp_crossings.toml
CROSS_OUT     := build/crossings
CROSS_CORNERS := cross_slow_cold,cross_fast_hot_low,cross_ff_wcs,cross_ss_bcs
CROSS_BENCHES ?= ramp read release
CROSS_JOBS    ?= 4

.PHONY: cross-run

# The crossings are corners of this copy of the configuration only, so signoff run never runs them.
$(CROSS_CONFIG): signoff/whisp.toml benches/crossings.toml mk/crossings.mk
	@mkdir -p $(@D)
	cat signoff/whisp.toml benches/crossings.toml > $@

# Outside CI: each block's shortest bench once at every crossing, nominal devices; a failed run fails the target.
cross-run: $(CROSS_CONFIG)
	@rc=0; for bench in $(CROSS_BENCHES); do \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $(CROSS_CORNERS) --samples 0 -j $(CROSS_JOBS) \
	    --out $(CROSS_OUT)/$$bench || rc=1; \
	done; exit $$rc

.DEFAULT_GOAL := $(CROSS_GOAL_BEFORE)

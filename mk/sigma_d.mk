# Included by the lead's Makefile, so every target and variable here starts with sigd-, puf- or SIGD_, PUF_.
# Included before the Makefile's own first target, this file must not become its default goal.
SIGD_GOAL_BEFORE := $(.DEFAULT_GOAL)

TCLSH        ?= tclsh
SIGD_CONFIG  := build/whisp_sigma_d.toml
SIGD_SAMPLES ?= 4
SIGD_JOBS    ?= 1
SIGD_CORNERS ?= typical fast
SIGD_OUT     := build/sigma_d
SIGD_COMMA   := ,
SIGD_SPACE   := $(subst ,, )
PUF_RUN      ?= build/signoff/whisp.sim.puf
PUF_CORNER   ?= typical

# the table over every sample's log, a group per corner
SIGD_TABLE = args=; for corner in $(SIGD_CORNERS); do \
	  args="$$args -label $$corner $$(ls $(SIGD_OUT)/spec/sigma_d/$${corner}_sample_*/run.log)"; \
	done; $(TCLSH) scripts/sigma_d.tcl $$args

.PHONY: sigd-run sigd-table puf-pool

# The sigma_d bench is listed only in this copy of the configuration, so signoff run never runs it. Its 45 ramps
# take 20 to 30 minutes of a loaded core, hence the 45-minute cap.
$(SIGD_CONFIG): signoff/whisp.toml mk/sigma_d.mk
	@mkdir -p $(@D)
	{ cat signoff/whisp.toml; printf '\n[[bench]]\nname = "sigma_d"\ndeck = "benches/sigma_d.sp"\npost = "tclsh scripts/sigma_d.tcl"\nminutes = 45\n'; } > $@

# Outside CI. Every corner in one signoff sim, SIGD_JOBS runs at a time, so no core waits for the other corner; a
# failed run fails the target and still leaves the table of the rest.
sigd-run: $(SIGD_CONFIG)
	@rc=0; signoff sim $(SIGD_CONFIG) sigma_d --corner $(subst $(SIGD_SPACE),$(SIGD_COMMA),$(strip $(SIGD_CORNERS))) \
	  --samples $(SIGD_SAMPLES) -j $(SIGD_JOBS) --out $(SIGD_OUT) || rc=1; \
	$(SIGD_TABLE) || rc=1; exit $$rc

sigd-table:
	@$(SIGD_TABLE)

# the array's flip-tilt fit over one corner's 16 puf samples, from a signoff sim run of the puf bench
puf-pool:
	@$(TCLSH) scripts/puf_pool.tcl $(PUF_RUN) $(PUF_CORNER)

.DEFAULT_GOAL := $(SIGD_GOAL_BEFORE)

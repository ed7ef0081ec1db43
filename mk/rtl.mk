# Included by the lead's Makefile, so every target and variable here starts with seq- or SEQ_.
# Included before the Makefile's own first target, this file must not become its default goal.
SEQ_GOAL_BEFORE := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

SEQ_RTL    := rtl/whisp_seq.sv
SEQ_BLIF   := build/whisp_seq.blif
SEQ_GATES  := build/whisp_seq_gates.spice
SEQ_TB_VVP := build/whisp_seq_tb.vvp
SEQ_FLAGS  := -g2012

.PHONY: seq-gates seq-tb seq-clean

seq-gates: $(SEQ_GATES)

# abc hangs where TERM is unset and TMPDIR is long
$(SEQ_BLIF): $(SEQ_RTL) scripts/whisp_seq.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l build/whisp_seq_synth.log scripts/whisp_seq.ys

$(SEQ_GATES): $(SEQ_BLIF) scripts/gen_seq_gates.tcl
	$(TCLSH) scripts/gen_seq_gates.tcl $< > $@.tmp && mv $@.tmp $@

$(SEQ_TB_VVP): $(SEQ_RTL) tests/whisp_seq_tb.sv mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(SEQ_FLAGS) -s whisp_seq_tb -o $@ $(SEQ_RTL) tests/whisp_seq_tb.sv

# vvp exits non-zero on the bench's $fatal; -n makes a $stop end the run instead of waiting for input.
seq-tb: $(SEQ_TB_VVP)
	cd build && $(VVP) -n whisp_seq_tb.vvp

seq-clean:
	rm -f $(SEQ_BLIF) $(SEQ_GATES) $(SEQ_TB_VVP)

.DEFAULT_GOAL := $(SEQ_GOAL_BEFORE)

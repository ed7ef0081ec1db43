# Included by the lead's Makefile, so every target and variable here starts with seq- or SEQ_.
# Included before the Makefile's own first target, this file must not become its default goal.
SEQ_GOAL_BEFORE := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP      ?= vvp

SEQ_RTL    := rtl/whisp_seq.sv
SEQ_COSIM  := build/whisp_seq_cosim.vvp
SEQ_TB_VVP := build/whisp_seq_tb.vvp
SEQ_FLAGS  := -g2012

.PHONY: seq-cosim seq-tb seq-clean

seq-cosim: $(SEQ_COSIM)

$(SEQ_COSIM): $(SEQ_RTL) rtl/whisp_seq_cosim.sv mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(SEQ_FLAGS) -s whisp_seq_cosim -o $@ $(SEQ_RTL) rtl/whisp_seq_cosim.sv

$(SEQ_TB_VVP): $(SEQ_RTL) tests/whisp_seq_tb.sv mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(SEQ_FLAGS) -s whisp_seq_tb -o $@ $(SEQ_RTL) tests/whisp_seq_tb.sv

# vvp exits non-zero on the bench's $fatal; -n makes a $stop end the run instead of waiting for input.
seq-tb: $(SEQ_TB_VVP)
	cd build && $(VVP) -n whisp_seq_tb.vvp

seq-clean:
	rm -f $(SEQ_COSIM) $(SEQ_TB_VVP)

.DEFAULT_GOAL := $(SEQ_GOAL_BEFORE)

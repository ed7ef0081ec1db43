# Included before the Makefile's own first target, so it must not become the default goal.
KITRULES_GOAL_BEFORE := $(.DEFAULT_GOAL)

KITRULES_TOP := whisp_array

.PHONY: kit-rules

kit-rules: $(LAYOUT_GDS)
	$(TCLSH) scripts/kit_rules.tcl $(LAYOUT_GDS) $(KITRULES_TOP)

.DEFAULT_GOAL := $(KITRULES_GOAL_BEFORE)

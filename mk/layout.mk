# Included before the Makefile's own first target, so it must not become the default goal.
LAYOUT_GOAL_BEFORE := $(.DEFAULT_GOAL)

MAGIC        ?= magic
LAYOUT_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS   := build/layout/whisp_array.gds
LAYOUT_PNG   := doc/whisp_array.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# the script writes its .mag and GDS into build/layout
$(LAYOUT_GDS): layout/whisp_array.tcl
	@mkdir -p $(@D)
	rm -f $@
	PDK=ihp-sg13g2 $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) layout/whisp_array.tcl < /dev/null > build/layout/magic.log 2>&1 || \
	  { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "$@ was not written; see build/layout/magic.log"; exit 1; }

layout-png: $(LAYOUT_GDS) layout/whisp_array_png.py
	$(PYTHON_EXE) layout/whisp_array_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)

.DEFAULT_GOAL := $(LAYOUT_GOAL_BEFORE)

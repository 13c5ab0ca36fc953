# Core layout: Magic draws it, signoff checks and simulates it

MAGIC ?= magic
SIGNOFF ?= signoff
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CORE_GDS := build/layout/ptat_core.gds

.PHONY: core-gds core-layout core-layout-figure

build: core-gds

core-gds: $(CORE_GDS)

# Magic exits 0 after a Tcl error in a script named on its command line, so the script
# is sourced under catch.
$(CORE_GDS): layout/ptat_core.tcl circuits/ptat_core.spice
	mkdir -p build/layout
	echo 'if {[catch {source layout/ptat_core.tcl} message]} {puts stderr "layout/ptat_core.tcl: $$message"; exit 1}' \
	    | $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) > build/layout/magic.log \
	    || { tail -n 5 build/layout/magic.log >&2; rm -f $(CORE_GDS); exit 1; }
	grep '^ptat_core:' build/layout/magic.log

# DRC, LVS, extraction and the temperature sweep of the extracted core
core-layout: $(CORE_GDS)
	$(SIGNOFF) run signoff/ptat_core.toml

core-layout-figure: $(CORE_GDS)
	@test -n "$(PYTHON_EXE)" || { echo "core-layout-figure: set PYTHON_EXE to a Python with klayout" >&2; exit 1; }
	$(PYTHON_EXE) tools/plot_layout.py $(CORE_GDS) doc/figures/ptat_core_layout.png

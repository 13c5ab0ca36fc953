# Our own LU.b and wide-line space check of one layout

KIT_RULES_PYTHON ?= $(PYTHON_EXE)

.PHONY: kit-rules

# make kit-rules GDS=build/layout/ptat_core.gds CELL=ptat_core (these are the defaults)
kit-rules:
	@test -n "$(KIT_RULES_PYTHON)" || { echo "kit-rules: set PYTHON_EXE to a Python with klayout.db" >&2; exit 1; }
	$(KIT_RULES_PYTHON) tools/kit_rules.py $(or $(GDS),build/layout/ptat_core.gds) $(or $(CELL),ptat_core)

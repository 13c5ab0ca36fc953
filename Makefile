# scion-therm build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= typ

.PHONY: all build typ corners tempsweep model test unit signoff figures clean

all: build

include mk/controller.mk
include mk/controller_flow.mk
include mk/crossings.mk
include mk/kit_rules.mk
include mk/layout.mk

build: ctrl ctrl-cosim

# One wake-sample-sleep cycle at typ, 27 C
typ: build
	$(SIGNOFF) sim signoff/therm.toml cycle --corner typ

# Every corner at -40 and 150 C
corners: build
	for corner in typ slow fast; do \
	  $(SIGNOFF) sim signoff/therm.toml cycle --corner $$corner --at temp=-40,150 || exit 1; \
	done

# VPTAT from -40 to 150 C, e.g. make tempsweep CORNER=slow
tempsweep: build
	$(SIGNOFF) sim signoff/therm.toml tempsweep --corner $(CORNER)

# Trimmed error over temperature and 30 mismatch samples from the model, e.g. make model CORNER=fast
model: build
	$(SIGNOFF) sim signoff/therm.toml model --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: build unit kit-rules signoff

# The README's plots from the tables of the last CI run; needs matplotlib in PYTHON_EXE
figures:
	@test -n "$(PYTHON_EXE)" || { echo "figures: set PYTHON_EXE to a Python with matplotlib" >&2; exit 1; }
	$(PYTHON_EXE) tools/plot_curves.py --spec build/signoff/therm/spec --run "signoff run signoff/therm.toml"

clean:
	rm -rf build

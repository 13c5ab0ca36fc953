# Every bench of the channel at the range crossings, outside CI

CROSSINGS_CONFIG := crossings/therm.toml
CROSSING_BENCHES := tempsweep line core_loop buffer_loop startup first_wake hysteresis cycle
CROSSING_NAMES = $(shell $(PYTHON) tools/crossings.py names $(CROSSINGS_CONFIG))

# cycle first, because it is by far the longest run
CROSSING_LOGS = $(foreach bench,cycle $(filter-out cycle,$(CROSSING_BENCHES)),\
                  $(foreach crossing,$(CROSSING_NAMES),build/crossings/$(bench)/$(crossing).log))

.PHONY: crossings crossing-runs

# The runs are limited to three at a time, whatever -j make was given.
crossings: build
	@test -n "$(CROSSING_NAMES)" || { echo "crossings: no crossing in $(CROSSINGS_CONFIG)" >&2; exit 1; }
	rm -rf build/crossings
	$(PYTHON) tools/crossings.py stamp build/crossings
	$(MAKE) --no-print-directory -j3 crossing-runs
	$(PYTHON) tools/crossings.py collect $(CROSSINGS_CONFIG) build/crossings $(CROSSING_BENCHES) > build/crossings/crossings.rst
	cp build/crossings/crossings.rst doc/crossings.rst

crossing-runs: $(CROSSING_LOGS)

# A missed row makes signoff exit 1, so the status is kept for the collector and the
# run never stops make.
build/crossings/%.log:
	@mkdir -p $(@D)
	@at=$$($(PYTHON) tools/crossings.py at $(CROSSINGS_CONFIG) $(*F)) || exit 1; \
	echo "$(*D) at $(*F)"; \
	$(SIGNOFF) sim -j 1 $(CROSSINGS_CONFIG) $(*D) --corner $(*F) $$at --out build/crossings/$* > $@ 2>&1; \
	echo $$? > build/crossings/$*.status

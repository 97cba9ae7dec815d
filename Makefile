# ==============================================================================
# Makefile    LONAR lane, tests and sweeps
# ==============================================================================

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lonar.toml

export PYTHONPATH := $(CURDIR)

.PHONY: lane test pytest signoff channel plots clean

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------
# The record keeps failures too, so the exit status of signoff sim is kept in
# the file rather than stopping make before the log is written.
lane:
	@mkdir -p runs
	@set -o pipefail; $(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) 2>&1 | tee runs/lane_$(CORNER).log.tmp; \
	status=$$?; \
	{ echo "# make lane CORNER=$(CORNER), $$(date -u +%Y-%m-%d), exit $$status"; cat runs/lane_$(CORNER).log.tmp; \
	  echo "# figures"; grep -h ' = ' build/signoff/lonar.sim.lane/spec/lane/$(CORNER)/command.log || true; } > runs/lane_$(CORNER).log; \
	rm -f runs/lane_$(CORNER).log.tmp; exit $$status

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------
channel:
	$(PYTHON) -m lonar.channel

plots:
	$(PYTHON) -m lonar.plots

clean:
	rm -rf build

# ==============================================================================
# Makefile    LONAR lane, benches, tests and sweeps
# ==============================================================================

CORNER          ?= tt
PYTHON          ?= python3
SIGNOFF         ?= signoff
CONFIG          := signoff/lonar.toml
CROSSED         ?= ss_cold ff_hot ss_rc_low ff_rc_high
CROSSED_BENCHES ?= zq sampler sampler_timing delay model

export PYTHONPATH := $(CURDIR)

# Every target that runs the project's Python installs requirements.txt on
# its first use (cocotb for training, matplotlib for the plots), and again
# after the file changes.
REQUIREMENTS := build/requirements.stamp

$(REQUIREMENTS): requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

.PHONY: lane zq zq_idle_step sampler sampler_timing delay model flow op crossed model_insertion idle train lane_crossed logic_faults wires test pytest signoff channel plots clean

# ------------------------------------------------------------------------------
# Benches through signoff, recorded in runs/
# ------------------------------------------------------------------------------
# The record keeps failures too, so the exit status of signoff sim is kept in
# the file rather than stopping make before the log is written.
define signoff_sim
	@mkdir -p runs
	@set -o pipefail; $(SIGNOFF) sim $(CONFIG) $(1) --corner $(CORNER) 2>&1 | tee runs/$(1)_$(CORNER).log.tmp; \
	status=$$?; \
	{ echo "# make $(1) CORNER=$(CORNER), $$(date -u +%Y-%m-%d), exit $$status"; cat runs/$(1)_$(CORNER).log.tmp; \
	  echo "# figures"; grep -h ' = ' build/signoff/lonar.sim.$(1)/spec/$(1)/$(CORNER)/command.log || true; } > runs/$(1)_$(CORNER).log; \
	rm -f runs/$(1)_$(CORNER).log.tmp; exit $$status
endef

# The 5 Gb/s lane has no signoff bench, so RATE=5 runs lonar.lane directly
# and records it in runs/lane5_<corner>.log
define lane_5g
	@mkdir -p runs
	@set -o pipefail; $(PYTHON) -m lonar.lane --corner $(CORNER) --rate 5 --folder build/lane5/$(CORNER) 2>&1 \
	  | tee runs/lane5_$(CORNER).log.tmp; status=$$?; \
	{ echo "# make lane RATE=5 CORNER=$(CORNER), $$(date -u +%Y-%m-%d), exit $$status (commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- Makefile cells benches lonar rtl 2>/dev/null || echo ', with uncommitted changes'))"; \
	  cat runs/lane5_$(CORNER).log.tmp; } > runs/lane5_$(CORNER).log; rm -f runs/lane5_$(CORNER).log.tmp; exit $$status
endef

lane: $(REQUIREMENTS)
	$(if $(filter 5,$(RATE)),$(lane_5g),$(call signoff_sim,lane))

zq: $(REQUIREMENTS)
	$(call signoff_sim,zq)

sampler: $(REQUIREMENTS)
	$(call signoff_sim,sampler)

sampler_timing: $(REQUIREMENTS)
	$(call signoff_sim,sampler_timing)

delay: $(REQUIREMENTS)
	$(call signoff_sim,delay)

model: $(REQUIREMENTS)
	$(call signoff_sim,model)

# ------------------------------------------------------------------------------
# Sweeps outside signoff
# ------------------------------------------------------------------------------
# Operating point of the whole lane deck at fixed delay codes, plain Newton
op: $(REQUIREMENTS)
	@mkdir -p runs
	@set -o pipefail; $(PYTHON) -m lonar.lane --op-only --corner $(CORNER) 2>&1 | tee runs/op_$(CORNER).log.tmp; \
	status=$$?; { echo "# make op CORNER=$(CORNER), $$(date -u +%Y-%m-%d), exit $$status"; cat runs/op_$(CORNER).log.tmp; } \
	  > runs/op_$(CORNER).log; rm -f runs/op_$(CORNER).log.tmp; exit $$status

# A copy of the model with 20 ps planted in its clock insertion, against the
# transistor figures of the recorded lane run at tt; model_agreement must fail
model_insertion: $(REQUIREMENTS)
	@mkdir -p runs build/planted
	@rm -rf build/planted/lonar build/planted/cells build/planted/benches && cp -r lonar cells benches build/planted/ && patch -s -d build/planted -p1 < tests/faults/model_insertion.patch
	@set -o pipefail; cd build/planted && PYTHONPATH=. $(PYTHON) -m lonar.lane --corner tt --folder run \
	  --against $(CURDIR)/runs/ci_lane_tt.log 2>&1 | tee $(CURDIR)/runs/model_insertion_tt.log.tmp; status=$$?; \
	{ echo "# make model_insertion (20 ps planted in a copy of the model), $$(date -u +%Y-%m-%d), exit $$status"; \
	  cat $(CURDIR)/runs/model_insertion_tt.log.tmp; } > $(CURDIR)/runs/model_insertion_tt.log; \
	rm -f $(CURDIR)/runs/model_insertion_tt.log.tmp; exit $$status

# Time steps of the ZQ idle transient, free and held through each decision
# (CORNER=ss_rc_low is where the free step fails)
zq_idle_step: $(REQUIREMENTS)
	@mkdir -p runs
	@set -o pipefail; $(PYTHON) scripts/zq_idle_step.py --corner $(CORNER) 2>&1 | tee runs/zq_idle_step_$(CORNER).log.tmp; \
	status=$$?; { echo "# make zq_idle_step CORNER=$(CORNER), $$(date -u +%Y-%m-%d), exit $$status; written by scripts/zq_idle_step.py"; \
	  cat runs/zq_idle_step_$(CORNER).log.tmp; } > runs/zq_idle_step_$(CORNER).log; \
	rm -f runs/zq_idle_step_$(CORNER).log.tmp; exit $$status

# Block benches at the crossings of the specification's ranges, or some of
# them (CROSSED=ss_rc_low CROSSED_BENCHES=zq)
crossed: $(REQUIREMENTS)
	@mkdir -p runs
	@for corner in $(CROSSED); do \
	  for bench in $(CROSSED_BENCHES); do \
	    module=$$bench; [ $$bench != model ] || module=characterise; \
	    $(PYTHON) -m lonar.$$module --corner $$corner > runs/crossed_$${bench}_$$corner.log.tmp 2>&1; \
	    status=$$?; { echo "# make crossed: $$bench at $$corner, $$(date -u +%Y-%m-%d), exit $$status"; \
	      cat runs/crossed_$${bench}_$$corner.log.tmp; } > runs/crossed_$${bench}_$$corner.log; \
	    rm -f runs/crossed_$${bench}_$$corner.log.tmp; \
	  done; \
	done

# Idle entry and exit at both rates, lonar_top on the model at tt, with the
# word clocks to the first error-free word and the wake-up time used
idle: $(REQUIREMENTS)
	@mkdir -p runs
	@set -o pipefail; $(PYTHON) -m lonar.logic --cases idle_10g,idle_5g --report --folder build/idle 2>&1 \
	  | tee runs/idle.log.tmp; status=$$?; \
	{ echo "# make idle, $$(date -u +%Y-%m-%d), exit $$status"; cat runs/idle.log.tmp; } > runs/idle.log; \
	rm -f runs/idle.log.tmp; exit $$status

# The trained lane at one crossing of the specification's ranges, outside
# signoff (CORNER=ss_cold, ss_rc_low, ...)
lane_crossed: $(REQUIREMENTS)
	@mkdir -p runs
	@set -o pipefail; $(PYTHON) -m lonar.lane --corner $(CORNER) --folder build/lane_crossed/$(CORNER) 2>&1 \
	  | tee runs/lane_crossed_$(CORNER).log.tmp; status=$$?; \
	{ echo "# make lane_crossed CORNER=$(CORNER), $$(date -u +%Y-%m-%d), exit $$status"; \
	  cat runs/lane_crossed_$(CORNER).log.tmp; } > runs/lane_crossed_$(CORNER).log; \
	rm -f runs/lane_crossed_$(CORNER).log.tmp; exit $$status

# Training of lonar_top on the model at a corner, with its trace in
# doc/plots/; SKEW=30 spreads the pins over +-30 ps
RATE ?= 10
SKEW ?=
TRAIN = train_$(CORNER)_$(RATE)g$(if $(SKEW),_skew$(SKEW))

train: $(REQUIREMENTS)
	@mkdir -p runs doc/plots
	@set -o pipefail; $(PYTHON) -m lonar.train --corner $(CORNER) --rate $(RATE) $(if $(SKEW),--skew $(SKEW)) \
	  --folder build/train/$(TRAIN) --plot doc/plots/$(TRAIN).png 2>&1 | tee runs/$(TRAIN).log.tmp; status=$$?; \
	{ echo "# make train CORNER=$(CORNER) RATE=$(RATE)$(if $(SKEW), SKEW=$(SKEW)), $$(date -u +%Y-%m-%d), exit $$status (commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- rtl lonar cells 2>/dev/null || echo ', with uncommitted changes'))"; \
	  cat runs/$(TRAIN).log.tmp; } > runs/$(TRAIN).log; rm -f runs/$(TRAIN).log.tmp; exit $$status

# The logic's repaired faults put back one at a time into copies of the tree,
# each against the logic bench cases that must catch it
logic_faults: $(REQUIREMENTS)
	@mkdir -p runs
	@set -o pipefail; bash scripts/logic_faults.sh 2>&1 | tee runs/logic_faults.log.tmp; status=$$?; \
	{ echo "# make logic_faults, $$(date -u +%Y-%m-%d), exit $$status; written by scripts/logic_faults.sh"; \
	  cat runs/logic_faults.log.tmp; } > runs/logic_faults.log; rm -f runs/logic_faults.log.tmp; exit $$status

# The routed flow of the logic outside signoff, its figures and stage times in
# runs/flow.log, and the layout drawn from its GDS in doc/plots/layout.png
FLOW_WORK := build/flow/work/results/asap7/lonar/base
flow: $(REQUIREMENTS)
	@mkdir -p runs doc/plots
	@set -o pipefail; $(PYTHON) -m lonar.flow --folder build/flow 2>&1 | tee runs/flow.log.tmp; status=$$?; \
	{ echo "# make flow, $$(date -u +%Y-%m-%d), exit $$status (commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- rtl flow 2>/dev/null || echo ', with uncommitted changes'))"; \
	  cat runs/flow.log.tmp; } > runs/flow.log; rm -f runs/flow.log.tmp; [ $$status -eq 0 ] || exit $$status; \
	$${PYTHON_EXE:?PYTHON_EXE names the Python with the klayout module} -m lonar.layout $(FLOW_WORK)/6_final.gds doc/plots/layout.png \
	  --layers $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest signoff

pytest: $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

# signoff starts its benches in the order of the specification's rows, the
# flow's last, and holds each bench to one of its -j slots, so the flow would
# wait for eight earlier benches. Every bench is started at once instead, and
# the core slots of lonar/cores.py, which every simulator and flow step holds,
# keep the machine to its cores and run the flow first, the lanes next.
SIGNOFF_BENCHES ?= 24

signoff: $(REQUIREMENTS)
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_BENCHES)

# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------
channel: $(REQUIREMENTS)
	$(PYTHON) -m lonar.channel

# Sampler, delay, zq, model and lane benches at the estimated wire load and
# at twice it, outside signoff, with the margin table and plot. About 300 CPU
# minutes; the runs share the cores as WIRES_SLOTS benches of WIRES_WORKERS.
# WIRES_BASE=build/signoff/lonar/spec takes the 0.15 fF figures from a signoff
# run of the same tree instead, and WIRES_REUSE=1 the 0.30 fF runs that an
# earlier make wires left in build/wires. WIRES_ONLY=delay:ss reruns only the
# benches and corners named, at both loads, and takes every other figure from
# the table of the last runs/wires.log.
WIRES_SLOTS   ?= 4
WIRES_WORKERS ?= 2
wires: $(REQUIREMENTS)
	@mkdir -p runs doc/plots
	@set -o pipefail; $(PYTHON) -m lonar.wires --slots $(WIRES_SLOTS) --workers $(WIRES_WORKERS) $(if $(WIRES_BASE),--base $(WIRES_BASE)) $(if $(WIRES_REUSE),--reuse) \
	  $(if $(WIRES_ONLY),--only $(WIRES_ONLY) --earlier runs/wires.log) \
	  --table runs/wires_table.rst --plot doc/plots/wires_margins.png 2>&1 | tee runs/wires.log.tmp; status=$$?; \
	{ echo "# make wires$(if $(WIRES_REUSE), WIRES_REUSE=1)$(if $(WIRES_BASE), WIRES_BASE=$(WIRES_BASE))$(if $(WIRES_ONLY), WIRES_ONLY=$(WIRES_ONLY)), $$(date -u +%Y-%m-%d), exit $$status (commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- cells lonar 2>/dev/null || echo ', with uncommitted changes'))"; \
	  cat runs/wires.log.tmp; } > runs/wires.log; rm -f runs/wires.log.tmp; exit $$status

plots: $(REQUIREMENTS)
	$(PYTHON) -m lonar.plots

# doc/datasheet.rst from the whole CI run that runs/ records (signoff_table.md,
# signoff_values.csv, signoff_ci.log). DATASHEET_SPEC=build/signoff/lonar/spec
# takes a signoff output folder instead, with DATASHEET_RECORD naming its
# record in runs/; DATASHEET_PARTIAL=1 lists the rows that a signoff sim left
# out as not in that run.
.PHONY: datasheet
datasheet: $(REQUIREMENTS)
	$(PYTHON) -m lonar.datasheet $(if $(DATASHEET_SPEC),--spec $(DATASHEET_SPEC)) \
	  $(if $(DATASHEET_RECORD),--record $(DATASHEET_RECORD)) $(if $(DATASHEET_PARTIAL),--partial)

clean:
	rm -rf build

VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
PACKAGES := numpy matplotlib pytest cocotb gdstk
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIZING := $(wildcard sizing/*.py)

.PHONY: all build benches venv layout extracted synth flow sizing test pytest signoff pending lock-typical presc loop-full crossings tuning-plot refit clean

CORNER ?= tt
GDS := build/gds/quad_div2.gds
EXTRACTED := build/extracted/quad_div2_merged.spice
GATES := build/synth/lo_ctrl.sp build/synth/lo_ctrl_lock.ic
ROUTED_GATES := build/flow/lo_ctrl.sp build/flow/lo_ctrl_lock.ic

all: build

build: venv sizing synth flow layout extracted

# What the chip's benches read: the divider's extraction and the logic's gate netlist. The power bench
# and the flow bench also need the routed logic (flow), which only make test waits for.
benches: venv synth extracted

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q $(PACKAGES)
	touch $@

layout: $(GDS)

$(GDS): layout/quad_div2.py blocks/quad_div2.sp | venv
	@mkdir -p build/gds
	$(PYTHON) layout/quad_div2.py --out $@

# Magic's extraction of the divider, with its 145 MOS fingers merged into one instance a device,
# is the netlist that the chip's benches simulate (signoff/parts/quad.toml).
extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) layout/quad_div2_extracted.py signoff/quad_div2.toml
	signoff extract signoff/quad_div2.toml quad_div2
	$(PYTHON) layout/quad_div2_extracted.py build/extracted/quad_div2.spice $@

synth: $(GATES)

$(GATES) &: $(wildcard rtl/*.sv) flow/synth.tcl flow/gate_netlist.py flow/lock_state.py | venv
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -c flow/synth.tcl
	$(PYTHON) flow/gate_netlist.py build/synth/lo_ctrl.v build/synth/lo_ctrl.sp
	$(PYTHON) flow/lock_state.py build/synth/lo_ctrl.v build/synth/lo_ctrl_lock.ic

# lo_ctrl through the kit's OpenROAD flow, and its routed netlist and lock state for the power bench. The
# ports keep the synthesised order, which the power bench's deck follows.
ROUTED := build/flow/results/ihp-sg13g2/lo_ctrl/base/6_final.v

flow: $(ROUTED_GATES)

# The stock flow skips the steps that are up to date, but it writes the GDS again and reruns DRC and
# LVS, so it is only started when the RTL or the flow's own files change.
$(ROUTED_GATES) &: $(GATES) $(wildcard flow/orfs/*) flow/flow.sh flow/fill.py | venv
	sh flow/flow.sh
	$(PYTHON) flow/gate_netlist.py $(ROUTED) build/flow/lo_ctrl.sp --port-order build/synth/lo_ctrl.v
	$(PYTHON) flow/lock_state.py $(ROUTED) build/flow/lo_ctrl_lock.ic

# The sizing scripts share nothing, so they run side by side; each one's output, errors included,
# goes to build/sizing/NAME.txt, and a failed script's output is printed.
sizing: venv
	@mkdir -p build/sizing
	@jobs=""; for script in $(filter-out sizing/tables.py sizing/__init__.py,$(SIZING)); do \
	  name=$$(basename $$script .py); \
	  PYTHONPATH=$(CURDIR) $(PYTHON) $$script > build/sizing/$$name.txt 2>&1 & \
	  jobs="$$jobs $$!:$$name"; \
	done; \
	status=0; for job in $$jobs; do \
	  name=$${job#*:}; \
	  if wait $${job%%:*}; then echo "sizing $$name"; \
	  else echo "sizing $$name failed:"; cat build/sizing/$$name.txt; status=1; fi; \
	done; exit $$status

# The unit tests run beside signoff, on one thread of the eight, and their output follows its own.
test: benches flow
	@mkdir -p build
	@status=0; \
	  $(PYTHON) -m pytest -q > build/pytest.log 2>&1 & unit=$$!; \
	  $(MAKE) --no-print-directory signoff || status=1; \
	  wait $$unit || status=1; \
	  echo "Unit tests (python -m pytest -q, run beside signoff):"; cat build/pytest.log; \
	  $(MAKE) --no-print-directory pending; exit $$status

pytest: benches flow
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# A missed row must not stop the plot, so the run's status is read from its rows instead.
lock-typical: benches
	@mkdir -p build/lock-typical
	@signoff sim signoff/lo.toml loop --corner tt | tee build/lock-typical/loop.txt; true
	@status=0; \
	  $(PYTHON) plots/lock_transient.py build/signoff/lo.sim.loop/spec/loop/tt --out doc/img/lock_transient.png \
	    || { echo "lock-typical: the loop bench left no settling run to plot"; status=1; }; \
	  echo "Rows of this run that are not met:"; \
	  grep '^row ' build/lock-typical/loop.txt | grep -v ', met ' || echo "  none"; \
	  exit $$status

presc: benches
	@mkdir -p runs/presc
	signoff sim signoff/lo.toml presc --corner $(CORNER) | tee runs/presc/$(CORNER).txt

# The whole transistor loop on the cells that signoff gives the loop bench, the extracted divider
# included (make extracted first). The record keeps the commit, the wall time and the time per point,
# and a failed or stopped run leaves its record too. LENGTH below 1.6e-6 ends the run before settled lock.
LENGTH ?= 1.6e-6
STEP_AT ?= 0.8e-6

loop-full: benches
	$(PYTHON) benches/loop_full.py --corner $(CORNER) --length $(LENGTH) --step-at $(STEP_AT) \
	  --out runs/loop_full/$(CORNER).txt --folder build/loop_full/$(CORNER)

# The loop model's committed parameters, model/fitted/CORNER.json, from the model bench at each corner.
# One corner at a time, because the model bench runs its own ngspice jobs side by side. A corner
# whose bench fails keeps its old fit, which its fit rows then show.
refit: benches
	@start=$$(date +%s); for corner in tt ss_hot ff_cold; do \
	  MODEL_WRITE=model/fitted signoff sim signoff/lo.toml model --corner $$corner --samples 0 -j 1 \
	    --out build/sim/model_$$corner; \
	done; echo "refit took $$(( $$(date +%s) - start )) s"
	@git status --short model/fitted

crossings: benches
	signoff/crossings/run

tuning-plot: benches
	signoff sim signoff/lo.toml osc
	$(PYTHON) plots/tuning_curves.py build/signoff/lo.sim.osc/spec/osc/ss_hot build/signoff/lo.sim.osc/spec/osc/tt build/signoff/lo.sim.osc/spec/osc/ff_cold doc/img/tuning_curves.png

clean:
	rm -rf build

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIZING := $(wildcard sizing/*.py)

.PHONY: all build sizing test pytest signoff pending lock-typical plots crossings loop-full clean

all: build

build: sizing

sizing:
	@mkdir -p build/sizing
	@for script in $(filter-out sizing/tables.py sizing/__init__.py,$(SIZING)); do \
	  name=$$(basename $$script .py); \
	  echo "sizing $$name"; \
	  $(PYTHON) $$script > build/sizing/$$name.txt || { cat build/sizing/$$name.txt; exit 1; }; \
	done

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

lock-typical:
	signoff sim signoff/lo.toml loop --corner tt
	$(PYTHON) plots/lock_transient.py build/signoff/lo.sim.loop/spec/loop/tt doc/img/lock_transient.png

clean:
	rm -rf build

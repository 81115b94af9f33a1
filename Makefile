# dobrix build and check targets

PYTHON := build/venv/bin/python
VENV := build/venv/installed
CORNER ?= tt_1v20_25c
RATIO ?= 10
RUNS := build/runs
# Nine loop runs and three oscillator runs start together, so none waits for a slot
SIGNOFF_JOBS ?= 12

.PHONY: all venv gmid plots loop loop-table swaps timing crossings tests signoff test clean

all: test

venv: $(VENV)

$(VENV): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --upgrade pip
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $(VENV)

# gm/ID and delay tables, and their plots in doc/
gmid: venv
	cd model && ../$(PYTHON) gmid.py
	$(PYTHON) model/plots.py gmid

# one transistor loop run at one corner and ratio
loop: venv
	cd model && ../$(PYTHON) loop_bench.py --corner $(CORNER) --ratio $(RATIO) --folder ../$(RUNS)/loop_$(CORNER)_$(RATIO)

# the loop at typical for every ratio, with its table; exits non-zero while a loop row is open
loop-table: venv
	signoff sim signoff/dobrix.toml loop --corner tt_1v20_25c; status=$$?; \
	cat build/signoff/dobrix.sim.loop/spec/table.md; exit $$status

# the loop closed on stand-ins, then each block swapped for its transistors
swaps: venv
	cd model && ../$(PYTHON) swaps.py --folder ../$(RUNS)/swaps

# the lock transient plot of the typical run at N = 10, from make loop-table
plots: venv
	$(PYTHON) model/plots.py lock --run build/signoff/dobrix.sim.loop/spec/loop/tt_1v20_25c_ratio_10

# the project's own tests
tests: venv
	$(PYTHON) -m pytest -v tests

# the sign-off run, whole
signoff: venv
	signoff run -j $(SIGNOFF_JOBS) signoff/dobrix.toml

# what CI runs
test: venv
	$(MAKE) tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run -j $(SIGNOFF_JOBS) signoff/dobrix.toml

clean:
	rm -rf build/runs build/signoff

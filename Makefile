# dobrix build and check targets

PYTHON := build/venv/bin/python
VENV := build/venv/installed
CORNER ?= tt_1v20_25c
RATIO ?= 10
RUNS := build/runs
# Never more ngspice runs at once than cores: each bench run is one single-threaded simulation at a time
SIGNOFF_JOBS ?= $(shell nproc)
SWEEP_JOBS ?= $(shell nproc)
# KLayout's own Python reads KLAYOUT_PYTHONPATH, not PYTHONPATH
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_PYTHONPATH=$(CURDIR) klayout -zz

.PHONY: all venv layout layout-div layout-outbuf signoff-div signoff-outbuf layout-plots leak pfdcp-mismatch gmid plots loop loop-table swaps crossings slipdet logic views cold-start flow flow-plot monitor noise tuning drift off band-plan merge-hold model whole whole-sweep whole-step loop-gain-sweep lock-plot tests signoff test clean

all: test

venv: $(VENV)

$(VENV): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --upgrade pip
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $(VENV)

# the drawn detector, pump, ring, divider and output buffer, their extraction, and the ring's with its
# fingers merged, which signoff and the runs outside it simulate
layout: venv layout-div layout-outbuf
	$(PYTHON) -m layout.pfdcp
	$(PYTHON) -m layout.vco
	signoff extract signoff/pfdcp.toml --to build/extracted
	signoff extract -D merged= signoff/vco.toml --to build/extracted
	$(PYTHON) -m layout.merge_fingers vco
	signoff extract signoff/div.toml --to build/extracted
	signoff extract signoff/outbuf.toml --to build/extracted

# blocks drawn on the kit's own PCells, which load only inside KLayout with the kit's folder on its path
# each run gets its own temporary folder: the kit's PCell library writes its preprocessed modules
# under fixed names in the temporary folder, so two KLayout runs sharing one overwrite and delete
# each other's files
layout-div layout-outbuf: layout-%:
	@mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -r layout/$*.py

# pictures of the drawn cells in doc/, with KLayout's Python
layout-plots: layout
	$(PYTHON_EXE) layout/plot.py pfd cp vco div outbuf

# gm/ID and delay tables, and their plots in doc/
gmid: venv
	$(PYTHON) -m reports.gmid
	$(PYTHON) -m reports.plots gmid

# one transistor loop run at one corner and ratio
loop: layout
	$(PYTHON) -m benches.loop_bench --corner $(CORNER) --ratio $(RATIO) --folder $(RUNS)/loop_$(CORNER)_$(RATIO)

# the loop at typical for every ratio, with its table; exits non-zero while a loop row is open
loop-table: layout
	signoff sim signoff/dobrix.toml loop --corner tt_1v20_25c; status=$$?; \
	cat build/signoff/dobrix.sim.loop/spec/table.md; exit $$status

# one whole transistor acquisition at one corner and ratio
whole: layout
	$(PYTHON) -m benches.whole_bench --corner $(CORNER) --ratio $(RATIO) --folder $(RUNS)/whole_$(CORNER)_$(RATIO)

# whole acquisitions at every corner and ratio, outside CI
whole-sweep: layout
	$(PYTHON) -m reports.whole_sweep acquisitions --workers $(SWEEP_JOBS) --folder $(RUNS)/whole_sweep \
	  --out doc/whole_runs.md

# the model bench at every crossing of supply and temperature with typical, slow and fast transistors, and
# every ratio, outside CI; exits non-zero while a run misses the margin or bandwidth
loop-gain-sweep: layout
	$(PYTHON) -m reports.loop_gain_sweep --workers $(SWEEP_JOBS) --folder $(RUNS)/loop_gain --out doc/loop_gain.md

# a whole transistor phase step at typical, N = 10, against the settling deck, outside CI
whole-step: layout
	$(PYTHON) -m reports.whole_sweep phase-step --folder $(RUNS)/whole_step --out doc/whole_step.md

# the loop closed on stand-ins, then each block swapped for its transistors
swaps: layout
	$(PYTHON) -m reports.swaps --folder $(RUNS)/swaps

# the settling deck's phase and frequency steps of the typical run at N = 10, from make loop-table
plots: venv
	$(PYTHON) -m reports.plots steps --run build/signoff/dobrix.sim.loop/spec/loop/tt_1v20_25c_ratio_10

# the whole transistor acquisition at typical, N = 10, run on until the logic's lock flag rises, and its plot
lock-plot: layout
	$(PYTHON) -m benches.whole_bench --corner tt_1v20_25c --ratio 10 --folder $(RUNS)/lock_plot --until-lock-flag
	$(PYTHON) -m reports.plots lock --run $(RUNS)/lock_plot

# the oscillator bench at the three corners, and doc/tuning_curves.png
tuning: layout
	for corner in tt_1v20_25c ss_1v14_125c ff_1v26_m40c; do \
	  $(PYTHON) -m benches.vco_bench --corner $$corner --folder $(RUNS)/vco/$$corner || exit 1; done
	$(PYTHON) -m reports.tuning_plot $(RUNS)/vco/tt_1v20_25c $(RUNS)/vco/ss_1v14_125c $(RUNS)/vco/ff_1v26_m40c

# the drift bench at the three corners, for doc/drift.md
drift: layout
	for corner in tt_1v20_25c ss_1v14_125c ff_1v26_m40c; do \
	  $(PYTHON) -m benches.drift_bench --corner $$corner --folder $(RUNS)/drift/$$corner || exit 1; done

# the power-down current at the three corners and the hot crossing; make -j runs the corners
# together, and each prints its log whole when it ends
OFF_CORNERS := tt_1v20_25c ss_1v14_125c ff_1v26_m40c
off: $(addprefix off-,$(OFF_CORNERS) ff_1v14_125c)

off-%: layout
	@mkdir -p $(RUNS)/off
	@$(PYTHON) -m benches.off_bench --corner $* --folder $(RUNS)/off/$* > $(RUNS)/off/$*.log 2>&1; \
	  status=$$?; printf "\n== off bench, %s\n" $*; cat $(RUNS)/off/$*.log; exit $$status

# each off pump leg's current at the three control levels, at 125 C
LEAK_CORNERS := ss_1v14_125c tt_1v14_125c ff_1v14_125c ss_1v14_125c_bcs
leak: layout
	for corner in $(LEAK_CORNERS); do \
	  $(PYTHON) -m benches.leak_bench --corner $$corner --folder $(RUNS)/leak/$$corner || exit 1; done

# the detector and pump's 20 mismatch samples at the slow corner, outside CI; make -j runs them together
MISMATCH_SEEDS := $(shell seq 1 20)
pfdcp-mismatch: $(addprefix pfdcp-mismatch-,$(MISMATCH_SEEDS))
	@echo "== static phase error, ss_1v14_125c, samples $(firstword $(MISMATCH_SEEDS)) to $(lastword $(MISMATCH_SEEDS))"
	@for seed in $(MISMATCH_SEEDS); do printf "seed %2d: " $$seed; grep "^spe_ps" $(RUNS)/pfdcp_mismatch/$$seed.log; done

pfdcp-mismatch-%: layout
	@mkdir -p $(RUNS)/pfdcp_mismatch
	@$(PYTHON) -m benches.pfdcp_bench --corner ss_1v14_125c --seed $* --folder $(RUNS)/pfdcp_mismatch/$* \
	  > $(RUNS)/pfdcp_mismatch/$*.log 2>&1

# the band capacitor plan from the oscillator bench's tables at the slow and fast corners (after make tuning)
band-plan: venv
	$(PYTHON) -m reports.band_plan $(RUNS)/vco/ss_1v14_125c/tuning.txt $(RUNS)/vco/ff_1v26_m40c/tuning.txt

# the merged ring's frequencies against Magic's netlist of one device a finger, at one corner
merge-hold: layout
	$(PYTHON) -m reports.merge_hold --corner $(CORNER)

# the model bench at one corner and ratio
model: layout
	$(PYTHON) -m benches.model_bench --corner $(CORNER) --ratio $(RATIO) --folder $(RUNS)/model_$(CORNER)_$(RATIO)

# the jitter estimate at typical, N = 10, and doc/phase_noise.png
noise: layout
	$(PYTHON) -m benches.noise_bench --corner tt_1v20_25c --ratio 10
	$(PYTHON) -m reports.noise_plot --run $(RUNS)/noise/tt_1v20_25c

# every block's shortest bench at the crossings, outside CI, into doc/crossings.json and doc/crossings.md;
# BLOCKS=div CROSSINGS=ff_1v14_125c reruns part of it and keeps the other results
crossings: layout
	$(PYTHON) -m reports.crossings $(if $(BLOCKS),--blocks $(BLOCKS)) $(if $(CROSSINGS),--crossings $(CROSSINGS))

# the slip detector's bench at the three corners, on the extracted detector and pump
slipdet: layout
	$(PYTHON) -m pytest -v tests/test_slipdet.py

# the logic's cocotb bench and reset test
logic: venv
	$(PYTHON) -m tb.run_logic $(RUNS)/logic

# the analog top's real-number model parameters at one corner for integrators, a build product that no bench reads
views: layout
	$(PYTHON) -m views.params --corner $(CORNER) --out build/views/$(CORNER)

# the whole transistor deck's cold start at typical, N = 10, with the logic's RTL in ngspice's d_cosim (Icarus), outside CI
cold-start: layout
	$(PYTHON) -m benches.cold_start --folder $(RUNS)/cold_start --plot doc/cold_start_tt_n10.png

# the logic's OpenROAD flow with its DRC, LVS and antenna figures
flow: venv
	$(PYTHON) -m flow.flow_bench --folder $(RUNS)/flow

# the picture of the routed logic in doc/, from make flow's GDS
flow-plot: flow
	$(PYTHON_EXE) layout/plot.py logic --pixels 600 --file $(RUNS)/flow/orfs/results/ihp-sg13g2/dobrix_ctrl/base/6_final.gds

# the duty-cycle monitor bench at one corner
monitor: layout
	$(PYTHON) -m benches.monitor_bench --corner $(CORNER) --folder $(RUNS)/monitor_$(CORNER)

# the project's own tests
tests: layout
	$(PYTHON) -m pytest -v --durations=10 tests

# the divider's and buffer's sign-offs beside the tests in CI, each log printed whole when it ends: the
# divider's three corners at once where eight cores hold them beside the tests and power-down runs
BLOCK_JOBS := $(shell [ $$(nproc) -ge 8 ] && echo 3 || echo 1)
signoff-div signoff-outbuf: signoff-%: layout
	@mkdir -p $(RUNS)/signoff
	@signoff run -j $(if $(filter div,$*),$(BLOCK_JOBS),1) signoff/$*.toml > $(RUNS)/signoff/$*.log 2>&1; \
	  status=$$?; printf "\n== signoff %s\n" $*; cat $(RUNS)/signoff/$*.log; exit $$status

# the sign-off runs, whole
signoff: layout
	signoff run -j $(SIGNOFF_JOBS) signoff/div.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/outbuf.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/pfdcp.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/vco.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/dobrix.toml

# what CI runs; no row holds the power-down current, so signoff does not run bench off, and it
# runs here at the three corners beside the tests, never more jobs than cores
test: layout
	$(MAKE) -j $(SIGNOFF_JOBS) tests $(addprefix off-,$(OFF_CORNERS)) signoff-div signoff-outbuf
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run -j $(SIGNOFF_JOBS) signoff/pfdcp.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/vco.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/dobrix.toml

clean:
	rm -rf build/runs build/signoff build/gds build/extracted build/merged build/tmp

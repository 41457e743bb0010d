# leotrim: build, simulate and sign off

CONFIG := signoff/leotrim.toml
BENCH ?= ones
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup demo sim plots model-plots gds layout layout-png check signoff crossings chop-sweep chop-model tone test clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the modulator at typical: ones density and power, on the drawn core's extraction
demo: setup layout
	signoff sim $(CONFIG) ones --corner tt --out build/demo

# one bench at one corner while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

# datasheet plots, from the trim curve and the settling bench at tt
plots: setup
	$(PYTHON) -m pip install --quiet matplotlib
	signoff sim $(CONFIG) trim_curve settling --corner tt --schematic --out build/plots
	$(PYTHON) tools/plot_datasheet.py --trim build/plots/spec/trim_curve/tt/trim_curve.txt \
		--settling build/plots/spec/settling/tt/settling.txt --vdd 1.8 --out doc

# the model's spectrum and dead band, from a parameter file (Icarus, outside CI)
MODEL_PARAMS ?= tests/cases/model_params_tt.txt

model-plots: setup
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/model_plots.py --params $(MODEL_PARAMS) --out doc --work build/model_plots

# the drawn core: GDS from the Magic script
gds:
	rm -f build/layout/leotrim_ota.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null >build/layout/magic.log 2>&1
	@grep '^leotrim_ota:' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	test -s build/layout/leotrim_ota.gds

# then the project's own merged extraction
layout: gds
	rm -f build/extracted/leotrim_ota.spice build/layout/leotrim_ota_merged.spice
	# A layout that fails DRC or LVS stops here and leaves no merged netlist.
	signoff extract signoff/leotrim_ota.toml
	test -s build/extracted/leotrim_ota.spice
	$(PYTHON) tools/merge_extracted.py build/extracted/leotrim_ota.spice build/layout/leotrim_ota_merged.spice

layout-png: layout
	$(KLAYOUT_PYTHON) tools/plot_layout.py build/layout/leotrim_ota.gds doc/layout.png

check: setup
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each to its verdict
# Three runs at a time: side by side, ngspice runs took 1.12 times the CPU time each that one
# takes alone with three, 1.29 times with four and 1.5 times with eight, on this machine.
SIGNOFF_JOBS ?= 3
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

# each block's benches at the crossings of the ranges, outside CI
CROSSINGS_CONFIG := crossings/leotrim_crossings.toml
CROSSINGS := ss_cold ff_hot_low ss_lowrc_cold ss_lowrc_hot ff_highrc_cold ff_highrc_hot sf_cold fs_hot
CROSSINGS_BENCHES := ones settling ota_ac ota_loop comparator clkgen
CROSSINGS_SCHEMATIC := ota_ac ota_loop ota_loop_wire
CROSSINGS_LOCKED := tt ss_hot ff_cold ff_hot
CROSSINGS_JOBS ?= 6

# The ones runs are listed first because they are the longest. Every run goes ahead when
# another fails; xargs then exits non-zero, and so does the target, after the figures.
crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	status=0; \
	{ for bench in $(CROSSINGS_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done; \
	  for bench in $(CROSSINGS_SCHEMATIC); do for corner in $(CROSSINGS_LOCKED) $(CROSSINGS); do echo $$bench $$corner --schematic; done; done; } | \
	xargs -P $(CROSSINGS_JOBS) -L 1 sh -c 'out=build/crossings/$$1-$$2$${3:+-schematic}; \
		signoff sim $(CROSSINGS_CONFIG) $$1 --corner $$2 $$3 --out $$out >$$out.log 2>&1 || exit 1' run || status=1; \
	grep -H -E '^(row |[a-z_]+ [a-z_]+: )' build/crossings/*.log; \
	echo "crossings: CPU time (user, system) of the shell, then of the runs:"; times; \
	exit $$status

# chopped offset over supplies, codes and source impedances, one mismatch seed a run, outside CI
# About 16 CPU-minutes a seed here; SWEEP_SAMPLES=2 runs seeds 1 and 2.
SWEEP_SAMPLES ?= 20

chop-sweep: layout
	signoff sim sweeps/leotrim_chop_sweep.toml chop_sweep --corner tt --samples $(SWEEP_SAMPLES) --out build/chop-sweep
	$(PYTHON) tools/chop_offset.py --list build/chop-sweep > build/chop-sweep/cases.txt
	@echo "every case: build/chop-sweep/cases.txt"

# the chopped model through the RTL decimator at the five corners, 1024 outputs a point, outside CI
# The parameters come from model bench runs, or from CHOP_MODEL_PARAMS, a folder that holds them.
CHOP_MODEL_JOBS ?= 4
CHOP_MODEL_PARAMS ?=
CHOP_MODEL_OUTPUTS ?= 1024
CHOP_MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

chop-model: setup
	$(PYTHON) -m pip install --quiet matplotlib
	mkdir -p build/chop-model
ifeq ($(CHOP_MODEL_PARAMS),)
	$(MAKE) layout
	rm -rf build/chop-model/params
	for corner in $(CHOP_MODEL_CORNERS); do echo $$corner; done | \
	xargs -P $(CHOP_MODEL_JOBS) -I CORNER sh -c 'signoff sim $(CONFIG) model --corner CORNER \
		--out build/chop-model/params/CORNER >build/chop-model/model-CORNER.log 2>&1 || \
		{ tail -5 build/chop-model/model-CORNER.log; exit 1; }'
endif
	OPENBLAS_NUM_THREADS=1 $(PYTHON) tools/chop_model.py --params $(or $(CHOP_MODEL_PARAMS),build/chop-model/params) \
		--jobs $(CHOP_MODEL_JOBS) --outputs $(CHOP_MODEL_OUTPUTS) --work build/chop-model/runs --plot doc/chop_model.png

# the -6 dBFS tone at tt on both netlists side by side, beside the model, outside CI
# About two CPU-hours a netlist. The model's parameters come from a model bench run at tt, made
# once while the tone runs go; its SNDR is taken on a record of the same length and window.
TONE_OUT ?= build/tone
TONE_SEEDS ?= 1 2 3
TONE_PARAMS := $(TONE_OUT)/model/spec/model/tt/model_params.txt

tone: layout
	mkdir -p $(TONE_OUT)
	rm -rf $(TONE_OUT)/extracted $(TONE_OUT)/schematic
	signoff sim $(CONFIG) tone --corner tt --out $(TONE_OUT)/extracted > $(TONE_OUT)/extracted.log 2>&1 & extracted=$$!; \
	signoff sim $(CONFIG) tone --corner tt --schematic --out $(TONE_OUT)/schematic > $(TONE_OUT)/schematic.log 2>&1 & schematic=$$!; \
	echo "tone runs: $$extracted (extracted), $$schematic (schematic), logs in $(TONE_OUT)"; \
	status=0; \
	test -s $(TONE_PARAMS) || signoff sim $(CONFIG) model --corner tt --out $(TONE_OUT)/model > $(TONE_OUT)/model.log 2>&1 || status=1; \
	wait $$extracted || status=1; wait $$schematic || status=1; \
	for netlist in extracted schematic; do \
		printf '%-10s ' $$netlist; grep '^tone tt:' $(TONE_OUT)/$$netlist.log || { echo failed; tail -3 $(TONE_OUT)/$$netlist.log; }; \
	done; \
	printf '%-10s ' model; \
	$(PYTHON) tools/tone.py --params $(TONE_PARAMS) --seeds $(TONE_SEEDS) --work $(TONE_OUT)/model_runs | tr '\n' ' ' || status=1; \
	echo; exit $$status

test: check signoff

clean:
	rm -rf build spec

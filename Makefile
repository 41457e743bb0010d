# leotrim: build, simulate and sign off

CONFIG := signoff/leotrim.toml
BENCH ?= ones
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup demo sim plots gds layout layout-png check signoff test clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the modulator at typical: ones density and power
demo: setup
	signoff sim $(CONFIG) ones --corner tt --out build/demo

# one bench at one corner while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

# datasheet plots, from the trim curve and the settling bench at tt
plots: setup
	$(PYTHON) -m pip install --quiet matplotlib
	signoff sim $(CONFIG) trim_curve settling --corner tt --out build/plots
	$(PYTHON) tools/plot_datasheet.py --trim build/plots/spec/trim_curve/tt/trim_curve.txt \
		--settling build/plots/spec/settling/tt/settling.txt --vdd 1.8 --out doc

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
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: check signoff

clean:
	rm -rf build spec

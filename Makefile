PDK ?= sky130A
PYTHON ?= python3

# KIT
# Every path into the kit is made from PDK_ROOT and PDK. Only clean and test run without it.
ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(filter-out clean test,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set: export it as the folder that holds the $(PDK) kit)
endif
endif

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := fdda degen1 degen2 cmfb comparator bias dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout plots curves logic dc crossings test signoff clean
all: netlists layout logic model kit

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(<F)
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# LAYOUT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_TCL := $(wildcard layout/*.tcl)

layout: build/layout/int1_open.gds

build/layout/int1_open.gds: $(LAYOUT_TCL)
	@rm -rf $(@D); mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/int1.tcl) > magic.log 2>&1 </dev/null \
	  || { tail -20 $(@D)/magic.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/magic.log; echo "no GDS written"; exit 1; }

# Committed plots, made outside CI: the drawn first integrator and the datasheet's
# curves and the model's spectrum and SNDR against level (matplotlib). The curves
# bench runs at the three corners of the limits.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
plots: build/layout/int1_open.gds curves model-sweep model-spectrum
	$(KLAYOUT_PYTHON) layout/plot.py $< doc/int1_layout.png \
	  --layers $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
	$(PYTHON) doc/plots.py --spectrum build/model/spectrum.txt --levels build/model/sndr_sweep.txt

curves: all
	signoff sim benches/datasheet.toml curves --corner tt,ss_cold,ff_hot -j 2 --out build/curves
	$(PYTHON) doc/plots.py --curves build/curves/spec/curves

-include mk/*.mk

# RUNS
dc: all
	signoff sim signoff/tobera.toml dc --corner tt

# Once a release, outside CI; the figures go into doc/runs.rst. signoff sim exits 1
# when a row misses, which is a result to record here, so every run goes on.
CROSSINGS := ff_hot_low,ss_cold_passives_low,ff_hot_passives_high,ss_hot
crossings: all
	-for bench in gm_cm cmloop bulk transfer noise startup; do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2; done
	-signoff sim benches/crossings.toml trim --corner $(CROSSINGS) --samples 0 -j 2
	-signoff sim benches/crossings.toml dc --corner ss_hot --at cm=0.3 -j 1
	-signoff sim benches/crossings.toml dc --corner tt --at cm=0.3,1.5 -j 1

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/tobera.toml

clean:
	rm -rf build

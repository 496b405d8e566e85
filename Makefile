PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := fdda cmfb comparator bias dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic dc test signoff clean
all: netlists logic

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(<F)
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

-include mk/*.mk

# RUNS
dc: all
	signoff sim signoff/tobera.toml dc --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/tobera.toml

clean:
	rm -rf build

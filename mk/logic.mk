LOGIC_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY := $(LOGIC_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_SPICE := $(LOGIC_CELLS)/spice/sky130_fd_sc_hd.spice

.PHONY: logic
logic: build/logic/tobera_logic.spice

# SYNTHESIS
# Yosys runs with TMPDIR=/tmp because abc hangs on a long temporary path.
build/logic/tobera_logic.json: rtl/tobera_logic.sv synth/tobera_logic.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LOGIC_LIBERTY) RTL=$< NETLIST=$@.tmp \
	  yosys -q -l $(@D)/yosys.log -c synth/tobera_logic.tcl
	mv $@.tmp $@

# SPICE NETLIST
build/logic/tobera_logic.spice: build/logic/tobera_logic.json synth/json_to_spice.py
	$(PYTHON) synth/json_to_spice.py --cells $(LOGIC_SPICE) --top tobera_logic \
	  --source rtl/tobera_logic.sv -o $@.tmp $<
	mv $@.tmp $@

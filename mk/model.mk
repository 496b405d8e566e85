VERILATOR ?= verilator
MODEL_SOURCES := model/tobera_bench.sv model/tobera.sv rtl/tobera_logic.sv
MODEL_BINARY := build/model/Vtobera_bench

.PHONY: model
model: $(MODEL_BINARY)

# VERILATOR BUILD
# Plain -O2 and no host-specific flags, under which gcc 12.2 miscompiles on some hosts.
$(MODEL_BINARY): $(MODEL_SOURCES) mk/model.mk
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -Wno-fatal -Wno-WIDTHTRUNC -Wno-WIDTHEXPAND -Wno-ZERODLY \
	  --top-module tobera_bench -Mdir build/model/obj -CFLAGS -O2 -o $(abspath $@) \
	  $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { tail -30 build/model/verilator.log; exit 1; }

# RUNS OUTSIDE CI
# SNDR against input level and a spectrum of 2^18 clocks, both at tt, on the netlists
# and layout that make all built. signoff sim exits 1 when a row misses, which is a
# result to record, so the table is copied anyway.
MODEL_RUNS := build/signoff/model_runs.sim
.PHONY: model-sweep model-spectrum tone
model-sweep: model
	-signoff sim benches/model_runs.toml model_sweep --corner tt --out $(MODEL_RUNS).model_sweep
	cp $(MODEL_RUNS).model_sweep/spec/model_sweep/tt/sndr_sweep.txt build/model/sndr_sweep.txt

model-spectrum: model
	-signoff sim benches/model_runs.toml model_spectrum --corner tt --out $(MODEL_RUNS).model_spectrum
	cp $(MODEL_RUNS).model_spectrum/spec/model_spectrum/tt/spectrum.txt build/model/spectrum.txt

# A -6 dBFS tone of 4096 clocks through the whole macro on transistors at ss_cold,
# against the model at the same code. It takes hours on one thread.
tone: all
	-signoff sim benches/model_runs.toml tone --corner ss_cold --out $(MODEL_RUNS).tone

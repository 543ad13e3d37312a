# COSIMULATION LIBRARY
# vlnggen names its library after the first .v file it is given, so the
# wrapper goes in under a .v name. Compiler flags from the environment are
# dropped to keep -march=native out of the build.
COSIM_DIR := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/dwa_cosim.so
COSIM_SOURCES := rtl/dwa.sv benches/dwa_cosim.sv

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp benches/dwa_cosim.sv $(COSIM_DIR)/dwa_cosim.v
	cd $(COSIM_DIR) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  ngspice vlnggen -- --top-module dwa_cosim $(abspath rtl/dwa.sv) dwa_cosim.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

# REAL-NUMBER MODEL
# Verilator, because the same model also runs inside the self-checking DWA bench, and a
# 16384-cycle run takes a tenth of a second.
MODEL_DIR := build/model
MODEL_BINARY := $(MODEL_DIR)/model_run
MODEL_SOURCES := rtl/dwa.sv model/modulator_model.sv model/model_run.sv

.PHONY: model
model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES)
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  verilator --binary --timing --timescale 1ps/1ps --top-module model_run \
	  -Mdir $(MODEL_DIR)/obj -o $(abspath $@) $(MODEL_SOURCES) > $(MODEL_DIR)/verilator.log 2>&1 \
	  || { cat $(MODEL_DIR)/verilator.log; exit 1; }
	test -x $@

# DWA BENCH
# The self-checking testbench around the model, built without the
# environment's compiler flags like the co-simulation library.
DWA_BENCH_DIR := build/dwa_bench
DWA_BENCH := $(DWA_BENCH_DIR)/Vdwa_bench
DWA_BENCH_SOURCES := benches/dwa_bench.sv model/modulator_model.sv rtl/dwa.sv

.PHONY: dwa-bench
dwa-bench: $(DWA_BENCH)

$(DWA_BENCH): $(DWA_BENCH_SOURCES)
	rm -rf $(DWA_BENCH_DIR)
	mkdir -p $(DWA_BENCH_DIR)
	env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  verilator --binary --timing -j 2 --top-module dwa_bench -Mdir $(DWA_BENCH_DIR) -o Vdwa_bench \
	  $(DWA_BENCH_SOURCES) > $(DWA_BENCH_DIR)/verilator.log 2>&1 \
	  || { cat $(DWA_BENCH_DIR)/verilator.log; exit 1; }

# LAYOUT
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout plot
layout: build/gds/integrator1.gds

build/gds/integrator1.gds: layout/integrator1.py
	$(PYTHON_EXE) layout/integrator1.py

plot: doc/integrator1_layout.png

doc/integrator1_layout.png: build/gds/integrator1.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/gds/integrator1.gds $@

# SIMULATION, TESTS AND SIGN-OFF
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim trim-demo pytest signoff test crossed mismatch-run records power clean
all: build

# Everything that a bench needs: the co-simulation library, the model, the DWA bench and the
# drawn first integrator. sim and test share it, so CI builds what sim runs.
build: cosim model dwa-bench layout

sim: build
	signoff sim signoff/imprill.toml modulator --corner tt

# The user's trim procedure on the transistor replica at tt, about 50 CPU minutes
trim-demo:
	signoff sim offline/trim_demo.toml trim_demo --corner tt

pytest: build
	$(PYTHON) -m pytest -q

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# RECORDS OUTSIDE CI
# Each block's shortest bench at the crossed corners, written to doc/crossed_corners.md
crossed: cosim layout
	$(PYTHON) crossed/run.py -j 2

# The whole modulator at tt with two fixed-seed mismatch samples (seeds 1 and 2), the fewest
# that signoff draws
mismatch-run: cosim layout
	signoff sim offline/mismatch_run.toml modulator --corner tt -j 2 --out build/mismatch_run

# Model records at tt and the slow corners, and two mismatch samples at tt, written to
# doc/model_records.md with its plots
records: model layout
	signoff sim signoff/imprill.toml model --corner tt,ss_hot,ss_cold -j 3 --samples 0 --out build/records
	signoff sim signoff/imprill.toml model --corner tt -j 2 --samples 2 --out build/records_mismatch
	PYTHONPATH=. $(PYTHON) benches/model_records.py build/records build/records_mismatch

# DWA LOGIC THROUGH THE STOCK FLOW
.PHONY: flow
flow:
	flow/run.sh

# Supply power of each block at the four corners
power: layout
	signoff sim offline/power_split.toml power_split -j 4 --out build/power_split

clean:
	rm -rf build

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

# SIMULATION, TESTS AND SIGN-OFF
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim trim-demo pytest signoff test clean
all: cosim

sim: cosim
	signoff sim signoff/imprill.toml modulator --corner tt

# The user's trim procedure on the transistor replica at tt, about 50 CPU minutes
trim-demo:
	signoff sim offline/trim_demo.toml trim_demo --corner tt

pytest: cosim
	$(PYTHON) -m pytest -q

signoff: cosim
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build

PYTHON ?= python3
CONFIG := signoff/kimtrimsram.toml
COSIM := build/cosim
BENCH_SOURCES := rtl/controller.sv benches/controller_cosim.sv benches/host.sv benches/bench_top.sv

.PHONY: all cosim layout decks march test signoff clean

all: cosim layout

# CO-SIMULATION
cosim: $(COSIM)/march.vvp $(COSIM)/wake.vvp $(COSIM)/standby.vvp

$(COSIM)/march.vvp: $(BENCH_SOURCES)
	mkdir -p $(COSIM)
	iverilog -g2012 -DMARCH -o $@ $(BENCH_SOURCES)

$(COSIM)/wake.vvp: $(BENCH_SOURCES)
	mkdir -p $(COSIM)
	iverilog -g2012 -DWAKE -o $@ $(BENCH_SOURCES)

$(COSIM)/standby.vvp: $(BENCH_SOURCES)
	mkdir -p $(COSIM)
	iverilog -g2012 -DSTANDBY -o $@ $(BENCH_SOURCES)

# LAYOUT
# The drawn column slice; signoff extracts it for every configuration that lists its layout.
layout: build/layout/column_slice.gds

build/layout/column_slice.gds: layout/column_slice.py build/requirements.done
	$(PYTHON) layout/column_slice.py

# GENERATED NETLISTS
decks:
	$(PYTHON) benches/make_decks.py
	$(PYTHON) spice/make_kimtrimsram.py

build/requirements.done: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# MAIN JOB AND TESTS
march: cosim layout build/requirements.done
	signoff sim $(CONFIG) march --corner tt

test: cosim layout build/requirements.done
	$(PYTHON) -m pytest -q tests

signoff: cosim layout build/requirements.done
	signoff run $(CONFIG)

clean:
	rm -rf build

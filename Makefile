PYTHON ?= python3
CONFIG := signoff/kimtrimsram.toml
COSIM := build/cosim
BENCH_SOURCES := rtl/controller.sv benches/controller_cosim.sv benches/host.sv benches/bench_top.sv

.PHONY: all cosim decks march test signoff clean

all: cosim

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

# GENERATED NETLISTS
decks:
	$(PYTHON) benches/make_decks.py
	$(PYTHON) spice/make_kimtrimsram.py

build/requirements.done: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# MAIN JOB AND TESTS
march: cosim build/requirements.done
	signoff sim $(CONFIG) march --corner tt

test: cosim build/requirements.done
	$(PYTHON) -m pytest -q tests

signoff: cosim build/requirements.done
	signoff run $(CONFIG)

clean:
	rm -rf build

PYTHON ?= python3
CONFIG := signoff/kimtrimsram.toml
COSIM := build/cosim
BENCH_SOURCES := rtl/controller.sv benches/controller_cosim.sv benches/host.sv benches/bench_top.sv

.PHONY: all cosim layout decks march test signoff offset300 figures clean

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

# LONG RECORDS
# 300 mismatch samples of the offset bench at each corner, outside CI.
RECORDS := build/records
offset300: cosim layout build/requirements.done
	for corner in tt ss_cold ff_hot fs_cold sf_hot; do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 300 --out $(RECORDS)/offset300_$$corner || exit 1; \
	done

# DATASHEET FIGURES
# RUN is the folder of a whole sign-off run of the main configuration, MODEL and MODEL_READ sample folders of its model bench.
RUN ?= build/signoff/kimtrimsram
MODEL ?= $(RUN)/spec/model/ss_cold_sample_1
MODEL_READ ?= $(RUN)/spec/model/fs_cold_sample_1
figures: build/requirements.done
	$(PYTHON) doc/plots/offset_histogram.py $(RUN)/spec/values.csv --out doc/offset_histogram.png
	$(PYTHON) doc/plots/read_waves.py $(RUN)/spec/march/fs_cold --vdd 1.62 --out doc/read_fs_cold.png
	$(PYTHON) doc/plots/failure_vs_time.py $(MODEL)/model_parameters.json --out doc/failure_vs_time.png
	$(PYTHON) doc/plots/model_read.py $(MODEL_READ) --out doc/model_read.png
	$(PYTHON) layout/plot_layout.py

clean:
	rm -rf build

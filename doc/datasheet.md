# kimtrimsram datasheet

kimtrimsram is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 for the lookup and flow-state tables of a network switch chip. It keeps its data in a retention power-down. Each of its 16 columns has its own voltage-latch sense amplifier (VLSA) with a 4-bit binary-weighted MIM trim on its internal nodes, and on every wake-up a controller trims all 16 by successive approximation before it raises READY. The trim keeps the residual offset within a few millivolts, so a read needs only about 100 mV of bitline swing.

Every analog block is a hand-written SPICE subcircuit on the kit's devices. The column slice (precharge, VLSA, trim banks, half unit, write driver and buffers) is drawn, passes Magic DRC and netgen LVS, and its extraction (capacitance only) stands in every column of the whole-macro benches. The controller is SystemVerilog, co-simulated with the transistors and placed and routed by the stock OpenROAD flow.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| CLK | in | gated | clock, 100 MHz |
| CS | in | gated | access in this cycle when high at the rising edge |
| WE | in | gated | write when high, read when low |
| A[3:0] | in | gated | word address |
| D[15:0] | in | gated | write data |
| Q[15:0] | out | isolated | read data, held until the next read, low in power-down; driven for a 10 fF load |
| PD | in | always-on | power-down request, active high |
| READY | out | isolated | high once calibrated, low in power-down and during calibration; driven for a 10 fF load |
| VDD, VSS | supply | | 1.62 to 1.98 V, -40 to 85 C |

## Timing

| Parameter | Value | Note |
|---|---|---|
| clock period | 10 ns | 100 MHz, 50% duty |
| A, CS, WE, D valid | from the falling edge of CLK to 0.2 ns after the rising edge | latches open while CLK is low |
| read access, rising edge to valid Q | 3.88 ns at most (4 ns limit) | ss_cold, extracted slice, 10 fF on each Q pin |
| PD release to first correct read | 10.9 cycles at most (20 cycle limit) | calibration included |
| access before READY | ignored | requests are gated by READY |
| PD during a VDD ramp | must be high | a wake-up calibrates at the VDD of that moment |

## Operation

A read precharges and equalizes the bitline pairs while CLK is low. At the rising edge the row decoder raises one wordline, the cells develop a differential, the wordline falls, and SAE closes the isolation devices so that each VLSA decides on its own nodes. The decision is latched into Q, which holds until the next read. A write drives one bitline of each pair low through the write driver while the wordline is high.

In power-down a PMOS header removes VDDP from the periphery and the trim registers, and the array stays on VDD. Always-on NMOS clamps hold every wordline low and the output gates hold Q and READY low until the periphery has settled. On release the header brings up VDDP, PGOOD releases the controller, and the controller runs four decision cycles in which the equalizer lets go of the bitlines shortly before SAE and the half unit leaves SN, so that the search rounds towards the nearest code instead of truncating. READY then rises and the controller's clock stops.

## Results

Every figure below is from the clean-clone `.ci/run` of commit fe056e1 on 2026-12-26 (`build/signoff/kimtrimsram/spec/table.md`, the same table as the README's). "Extracted" means the whole macro on transistors with the drawn column slice's extraction (capacitance only) in all 16 columns and every other block as its schematic with junction areas and estimated wire loads, which signoff labels "on the schematic" because those blocks are not drawn. "Model" rows come from the yield model fed by block simulations of the same corner and sample, "RTL" from Icarus and "routed" from the controller's routed netlist. The five corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 85 C), fs_cold (1.62 V, -40 C) and sf_hot (1.98 V, 85 C), and mismatch rows use 30 fixed-seed samples a corner (2 for the model).

| Figure | Limit | Result | Worst at | Source | Status |
|---|---|---|---|---|---|
| read access, clock edge to valid Q, 10 fF on each Q pin | at most 4 ns | 1.93 to 3.88 ns | ss_cold | extracted | met |
| bitline differential at the sense onset | at least 60 mV | 73.6 to 152.8 mV | ss_cold | extracted | met |
| read energy per 16-bit access | at most 10 pJ | 13.52 pJ | tt | extracted | missed |
| \|offset\| after trim | at most 4 mV | 0.05 to 3.53 mV | ss_cold | extracted | met |
| \|offset\| after trim, stretch | at most 2 mV | 3.53 mV, 38 of 150 samples above | ss_cold | extracted | missed (stretch) |
| \|offset\| before trim | reported | 0.06 to 15.56 mV | | extracted | |
| trim range beyond each sample's offset | at least 0 mV | 2.65 to 36.0 mV | ss_cold | extracted | met |
| trim rounding: half the step to the better neighbouring code plus 0.5 mV, less the excess of \|offset\| at the found code (project row) | at least 0 mV | -0.98 to 3.03 mV, 13 of 150 samples below | sf_hot | extracted | missed |
| power-down release to first correct read | at most 20 cycles | 9.71 to 10.90 cycles | ss_cold | extracted, controller co-simulated | met |
| power-down current, array included | at most 2 uA | 0.033 uA | ff_hot | extracted | met |
| wrong bits, march and after wake-up | 0 | 0 | | extracted | met |
| bitline loss after the wordline falls (project row) | at most 20 mV | 10.8 to 20.9 mV | ff_hot | extracted | missed |
| bitcell read flips and write failures (30 samples) | 0 | 0 | fs_cold, sf_hot | schematic | met |
| failure probability per word read, SAE timed for a 4 ns read | at most 1e-6 | 7.2e-201 to 4.9e-44 | ss_cold | model | met |
| the same with 64 cells per bitline, stretch | at most 1e-6 | 2.5e-43 | ss_cold | model | met (stretch) |
| model differential at the sense onset against the transistor column | at most 10% | 0.5 to 3.5% | sf_hot | model | met |
| sense amplifier input noise, an estimate from `.noise` | reported | 273 to 352 uV | ff_hot | model | |
| controller bench failures | 0 | 0 of 9 cases | | RTL | met |
| controller outputs unknown after reset | 0 | 0 | | RTL | met |
| controller routing violations | 0 | 0 | | routed | met |
| controller worst slack, slow / fast Liberty, 5% derate | at least 0 ns | 0.570 / 0.172 ns | | routed | met |

One limit of the specification is missed with the drawn slice, the read energy, and so are two of the project's own rows, the bitline disturbance and the trim rounding. All three stand in `signoff/pending` with their attempts. The kick dummies, their driver and the wider trim switches on the sense nodes account for the energy, and the slice's drawn wiring for the disturbance (`doc/sense_notes.rst`, `doc/layout_notes.rst`). The rounding misses in 13 of 150 samples, in which the calibration ends one code past the best read-mode code. The half unit's shift without mismatch does not account for it, and the bias between calibration and reads that remains was not found (`doc/sense_notes.rst`). The macro is therefore not released. The yield model is in `doc/model_notes.rst` and the controller's verification and flow in `doc/controller_notes.rst`.

## Curves

|offset| before and after trim over the 150 mismatch samples of that run, 30 at each corner, with the 4 mV limit in grey. Drawn by `python3 doc/plots/offset_histogram.py build/signoff/kimtrimsram/spec/values.csv --out doc/offset_histogram.png` (`make figures`). The untrimmed offset reaches 15.6 mV and the trimmed offset 3.5 mV, and 38 of the 150 trimmed samples are above the 2 mV stretch goal. The step at code 8 is 2.6 to 4.6 mV over the corners, and in 13 samples the search ends one code past the best, so the residual can exceed half a step.

![|offset| before and after trim](offset_histogram.png)

The first read of word 0 at fs_cold in the march bench of that run, column 0. The grey line is the sense onset, where SAE leaves 10% of VDDP, and the differential there is 92.6 mV. The wordline falls below the cells' threshold about 20 ps after the onset and 0.1 ns before SAE's 50% crossing, SNB (the loser) falls to ground and SN dips and is restored. Drawn by `python3 doc/plots/read_waves.py build/signoff/kimtrimsram/spec/march/fs_cold --vdd 1.62 --out doc/read_fs_cold.png`.

![Bitlines and sense nodes around one read at fs_cold](read_fs_cold.png)

Failure probability per word read against the time from the read wordline's 50% crossing to the sense instant, for 16 and 64 cells per bitline, from the model parameters of the model bench's ss_cold sample 1 in that run. A later sense instant is taken as a longer SAE chain, so the recorded wordline's fall moves with it. Drawn by `python3 doc/plots/failure_vs_time.py build/signoff/kimtrimsram/spec/model/ss_cold_sample_1/model_parameters.json --out doc/failure_vs_time.png`. The residual offset enters as a Gaussian with the sample's own trimmed offset as its mean and (step^2/12 + noise^2)^0.5 as its sigma, an assumption of the model (`doc/model_notes.rst`).

![Failure probability per word read against wordline-to-sense time](failure_vs_time.png)

At ss_cold the model reaches 1e-6 a word at about 155 ps (16 cells) and 175 ps (64 cells) from the wordline's 50% crossing to the sense instant, against 0.41 ns in the model bench's column.

The drawn column slice (`layout/column_slice.py`, plotted by `layout/plot_layout.py`):

![Column slice](column_slice.png)

## Records outside CI

- The 300-sample offset record at each corner (`make offset300`, before and after trim) was not run. At 2 to 4 minutes a sample it takes about 10 hours on 8 cores. The histogram above is from CI's 30 samples a corner, and the record stays listed in `signoff/pending`.
- The crossings of supply, temperature and passives (`signoff/crossings.toml`) run in every CI. Every block works there, and the one miss is an early PGOOD on a slow VDD ramp with PD low, which the port table excludes (`doc/control_notes.rst`).
- The offset against trim code without mismatch at fs_cold (`benches/code_sweep.py`) is in `doc/sense_notes.rst`.

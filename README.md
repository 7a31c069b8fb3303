# kimtrimsram

kimtrimsram is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 for the lookup and flow-state tables of a network switch. Each of its 16 columns has its own voltage-latch sense amplifier (VLSA) whose offset is trimmed by a 4-bit binary-weighted MIM capacitor DAC. The macro keeps its data in a retention power-down. On every wake-up a small controller trims all 16 sense amplifiers in parallel by successive approximation, with a half-step offset that makes the search end on the nearest code, and then raises READY. Offset after trim is the main figure, because it sets the bitline swing that a read must wait for.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (nfet_01v8, pfet_01v8, their hvt forms and cap_mim_m3_1). The controller is synthesisable SystemVerilog and is co-simulated with the transistors in ngspice through d_cosim and Icarus Verilog. The column slice is drawn by a gdstk script (`layout/column_slice.py`), and its extraction stands in every column of the whole-macro benches.

## Block diagram

```
                 VDD (always on)                               VDDP (gated)
   PD ──► power_switch ── header ──────────────────────────────────────────┐
            │  PGOOD ─────────────────────────────► controller (SV) ◄── CCLK
            │  CLAMP ──► wl_clamp, iso_gate, Q reset    │ trim[63:0], CAL, CALH,
            ▼                                           │ SETTLED, RDY
   CLK, CS, WE, D ──► timing ── PCB EQB WLEN SAE QEN WEN DR ──┐      ▲ DEC[15:0]
   A[3:0] ──► row_decoder ── WL[15:0] ──┐                     │      │
                                        ▼                     ▼      │
                        array (16 x 16 bitcells) ══ BL/BLB ══ column_slice x16
                                                              (precharge, VLSA with
                                                               decision and Q latches,
                                                               trim banks, half unit,
                                                               write driver)
                                                                     │ Q
                                                     iso_gate x17 ◄──┘ ──► Q[15:0], READY
```

## Results

The table below is `build/signoff/kimtrimsram/spec/table.md` of one `.ci/run` on a clean clone of commit fe056e1 on 2026-12-26, copied unchanged. The column slice is the extraction of its drawn layout (capacitance only) in all 16 columns of march, wake and standby, in the offset bench and in the model bench, and every other block is its schematic, which is why signoff labels the status "on the schematic". The model rows come from the yield model, which takes its figures from block simulations at the same corner and sample. Every macro bench loads each Q pin and READY with 10 fF. The datasheet (`doc/datasheet.md`) marks each figure as extracted, model, RTL or routed.

One limit of the specification is missed on the drawn slice, the read energy at tt (13.52 pJ against 10), and so are two of the project's own rows: the bitline disturbance (20.9 mV at ff_hot against 20) and the trim rounding (in 13 of 150 samples the calibration ends one code past the best read-mode code, by up to 0.98 mV beyond the bound at sf_hot). All three stand in `signoff/pending` with their attempts. The read access is 3.88 ns at ss_cold against the 4 ns limit, and the smallest bitline differential at the sense onset is 73.6 mV, also at ss_cold. The run took 82 minutes on 8 cores, over the 30 minutes that CI aims at (`ci_time`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bits of the written pattern not read back (a bit never read counts as wrong), typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits of the written pattern not read back (a bit never read counts as wrong) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits of the pattern written before power-down not read back after wake-up | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| read access, clock edge to valid data | at most 4 | 3.8843 | ns | ss_cold | 1.9271 | 3.8843 | met on the schematic |
| bitline differential at SAE, smallest over the reads | at least 60 | 73.561 | mV | ss_cold | 73.561 | 152.79 | met on the schematic |
| energy per 16-bit read | at most 10 | 13.521 | pJ | tt | 13.521 | 13.521 | missed on the schematic |
| \|offset\| after trim, 30 fixed-seed mismatch samples | at most 4 | 3.527 | mV | ss_cold sample 29 | 0.05 | 3.527 | met on the schematic |
| \|offset\| after trim, stretch goal | at most 2 | 3.527 | mV | ss_cold sample 29 | 0.05 | 3.527 | missed on the schematic (stretch) |
| \|offset\| before trim, reported | no limit | 1.688 | mV | tt sample 1 | 0.062 | 15.562 | measured on the schematic (stretch) |
| trim range left beyond each sample's untrimmed offset | at least 0 | 2.647 | mV | ss_cold sample 14 | 2.647 | 36.014 | met on the schematic |
| power-down release to first correct read, calibration included | at most 20 | 10.9 | cycles | ss_cold | 9.7104 | 10.9 | met on the schematic |
| supply current in power-down, array included | at most 2 | 0.033097 | uA | ff_hot | 0.033097 | 0.033097 | met on the schematic |
| failure probability per word read, SAE timed for a 4 ns read (model) | at most 1e-06 | 1.074e-137 |  | tt sample 1 | 7.239e-201 | 4.907e-44 | met on the schematic |
| failure probability per word read with 64 cells per bitline (model) | at most 1e-06 | 2.346e-137 |  | tt sample 1 | 1.672e-200 | 2.506e-43 | met on the schematic (stretch) |
| model differential at SAE against the transistors | at most 10 | 3.529 | % | sf_hot sample 2 | 0.515 | 3.529 | met on the schematic |
| sense amplifier input noise, an estimate from .noise | no limit | 303.83 | uV | tt sample 1 | 273.2 | 351.99 | measured on the schematic (stretch) |
| failed or unrun tests of the self-checking controller bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| controller outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left after detailed routing of the controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack at the slow Liberty corner, 5% derate | at least 0 | 0.5701 | ns | tt | 0.5701 | 0.5701 | met |
| worst setup or hold slack at the fast Liberty corner, 5% derate | at least 0 | 0.1718 | ns | tt | 0.1718 | 0.1718 | met |
| largest difference between the columns' trim codes after wake-up, march | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| lowest trim code after wake-up, march | at least 1 | 8 | codes | tt | 8 | 9 | met on the schematic |
| highest trim code after wake-up, march | at most 14 | 9 | codes | ss_cold | 8 | 9 | met on the schematic |
| largest difference between the columns' trim codes after a cold wake-up | at most 1 | 1 | codes | ss_cold | 0 | 1 | met on the schematic |
| lowest trim code after a cold wake-up | at least 1 | 8 | codes | tt | 8 | 8 | met on the schematic |
| highest trim code after a cold wake-up | at most 14 | 9 | codes | ss_cold | 8 | 9 | met on the schematic |
| largest loss of BL - BLB against the data from the wordline's fall below 0.45 V until SAE falls or the precharge starts | at most 20 | 20.877 | mV | ff_hot | 10.773 | 20.877 | missed on the schematic |
| smallest of the steps from code 0 to 1, 7 to 8, 8 to 9 and 14 to 15, 30 fixed-seed mismatch samples | at least 0.25 | 1.83 | mV | fs_cold sample 15 | 1.83 | 3.52 | met on the schematic |
| smallest step of the rising threshold between neighbouring codes over all 16 codes, without mismatch | at least 0.25 | 1.875 | mV | fs_cold | 1.875 | 2.625 | met on the schematic |
| half the step to the better neighbouring code plus 0.5 mV, less the excess of \|offset\| at the found code over the best of it and its neighbours, 30 fixed-seed mismatch samples | at least 0 | -0.977 | mV | sf_hot sample 29 | -0.977 | 3.033 | missed on the schematic |
| shift of the rising threshold at the found code when four idle cycles follow the preset decision, 5 fixed-seed mismatch samples | at most 1 | 0.562 | mV | ff_hot sample 2 | 0.062 | 0.562 | met on the schematic |
| kick dummies' gate through half of VDD after SAE reaches 90%, by which the isolation has cut off | at least 0 | 0.064 | ns | ff_hot | 0.064 | 0.216 | met on the schematic |
| tail gate at 10% of VDD after the kick dummies' gate passes half of VDD | at least 0 | 0.045 | ns | ff_hot | 0.045 | 0.153 | met on the schematic |
| EQB rise ahead of SAE's rise in a calibration cycle, 50% to 50% | at least 0.1, at most 0.5 | 0.16432 | ns | ff_hot | 0.16432 | 0.26534 | met on the schematic |
| EQB fall ahead of PCB's fall at the end of a calibration cycle, 50% to 50% | at least 0 | 0.01027 | ns | fs_cold | 0.01027 | 0.0177 | met on the schematic |
| VDDP when PD is released after the power-down | at most 0.1 | 0.00047295 | V | sf_hot | 0.00026617 | 0.00047295 | met on the schematic |
| bitcell flipped by a read with both bitlines held at VDD, 30 fixed-seed mismatch samples | at most 0 | 0 |  | fs_cold sample 1 | 0 | 0 | met on the schematic |
| bitcell not written by the stand-in write stack on 30 fF bitlines, 30 fixed-seed mismatch samples | at most 0 | 0 |  | fs_cold sample 1 | 0 | 0 | met on the schematic |
| bitline level at which the cell flips as bl is ramped down with the wordline on, reported | no limit | 455.81 | mV | fs_cold sample 1 | 414.45 | 750.21 | measured on the schematic (stretch) |
| highest level of the stored 0 during a read with both bitlines held at VDD, reported | no limit | 101.42 | mV | fs_cold sample 1 | 75.248 | 152.13 | measured on the schematic (stretch) |

## Sign-off

The project is signed off by the `signoff` command installed on the build machine (read `signoff help`). The project needs it: CI runs `signoff run` on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row with its best figure and every part of the specification that is not built yet.

Also needed on the machine: ngspice 45 with the XSPICE code models and the Icarus shim (`ivlng`), Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its sky130hd platform (OpenROAD, and Yosys with `read_slang`), GNU make and Python 3.11 with the packages in `requirements.txt` (gdstk draws the layout, cocotb drives the controller's testbench). `signoff` runs Magic, netgen and KLayout for the drawn slice.

## Getting started

Run the main job, the march bench of the whole macro at the typical corner:

    make march

It takes about 14 minutes on one core (five such runs at once took 14.2 to 14.7 minutes each, runs `t_march_*`) and holds 4.0 GB, and ngspice prints nothing until the run ends.

Pass the tests:

    make test

Each command builds what it needs (the co-simulation images under `build/cosim`, the slice's GDS under `build/layout` and the Python packages). `make signoff` runs the main configuration, which took 73 minutes on 8 cores in the CI run above, 13.6 of them for the planted faults.

Single benches run at one corner while working, for example the yield model, the controller's testbench, its reset test and its flow:

    signoff sim signoff/kimtrimsram.toml model --corner ss_cold
    signoff sim signoff/kimtrimsram.toml controller --corner tt
    signoff sim signoff/kimtrimsram.toml reset --corner tt
    signoff sim signoff/kimtrimsram.toml flow --corner tt

`make figures` draws the datasheet's curves from the folder of a whole sign-off run (`RUN=build/signoff/kimtrimsram` by default), and `make offset300` runs the 300-sample offset record at each corner, which CI does not run. The datasheet is `doc/datasheet.md`.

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
| VDD, VSS | supply | | 1.62 to 1.98 V |

A, CS, WE and D must be valid from the falling edge of CLK until 0.2 ns after the rising edge. An access counts only if READY was high before its rising edge, so requests held during a wake-up are ignored. PD must be held high while VDD ramps up, because a wake-up calibrates at the VDD of that moment. The SPICE top level `kimtrimsram` also brings out the controller's side (CCLK, PGOOD, DEC, the trim codes, CAL, CALH, SETTLED, RDY and VDDP), where the benches attach the co-simulated RTL.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `kimtrimsram.spice` is typed out by `make_kimtrimsram.py` |
| `rtl/` | the controller |
| `benches/` | ngspice decks, the co-simulation wrappers and host, the post-processing, the offset search |
| `layout/` | the gdstk script of the column slice and its plot |
| `signoff/` | the macro's configuration with the copied limits, the drawn slice's, the crossings' and the pending list |
| `model/` | the yield model (bitline differential, failure integral) and the trimmed column's decision model |
| `flow/` | the controller's configuration and constraints for the stock OpenROAD flow, and the script that runs and times it |
| `tests/` | pytest tests, the controller's cocotb testbench and reset test in `tests/controller/`, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, design notes, the layout and model notes, the design review table, the failure notes and plot scripts |

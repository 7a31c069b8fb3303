# kimtrimsram

kimtrimsram is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 for the lookup and flow-state tables of a network switch. Each of its 16 columns has its own voltage-latch sense amplifier (VLSA) whose offset is trimmed by a 4-bit binary-weighted MIM capacitor DAC. The macro keeps its data in a retention power-down. On every wake-up a small controller trims all 16 sense amplifiers in parallel by successive approximation, with a half-step offset that makes the search end on the nearest code, and then raises READY. Offset after trim is the main figure, because it sets the bitline swing that a read must wait for.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (nfet_01v8, pfet_01v8, their hvt forms and cap_mim_m3_1). The controller is synthesisable SystemVerilog and is co-simulated with the transistors in ngspice through d_cosim and Icarus Verilog.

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

RESULTS_TABLE

## Sign-off

The project is signed off by the `signoff` command installed on the build machine (read `signoff help`). The project needs it: CI runs `signoff run` on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row with its best figure and every part of the specification that is not built yet.

Also needed on the machine: ngspice 45 with the XSPICE code models and the Icarus shim (`ivlng`), Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3.11 with the packages in `requirements.txt`.

## Getting started

Run the main job, the march bench of the whole macro at the typical corner:

    make march

It takes about 15 minutes on one core and holds about 3.8 GB, and ngspice prints nothing until the run ends.

Pass the tests:

    make test

Each command builds what it needs (the co-simulation images under `build/cosim` and the Python packages). `make signoff` runs the whole sign-off, which takes most of an hour on 8 cores.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| CLK | in | gated | clock, 100 MHz |
| CS | in | gated | access in this cycle when high at the rising edge |
| WE | in | gated | write when high, read when low |
| A[3:0] | in | gated | word address |
| D[15:0] | in | gated | write data |
| Q[15:0] | out | isolated | read data, held until the next read, low in power-down |
| PD | in | always-on | power-down request, active high |
| READY | out | isolated | high once calibrated, low in power-down and during calibration |
| VDD, VSS | supply | | 1.62 to 1.98 V |

A, CS, WE and D must be valid from the falling edge of CLK until 0.2 ns after the rising edge. An access counts only if READY was high before its rising edge, so requests held during a wake-up are ignored. PD must be held high while VDD ramps up, because a wake-up calibrates at the VDD of that moment. The SPICE top level `kimtrimsram` also brings out the controller's side (CCLK, PGOOD, DEC, the trim codes, CAL, CALH, SETTLED, RDY and VDDP), where the benches attach the co-simulated RTL.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `kimtrimsram.spice` is typed out by `make_kimtrimsram.py` |
| `rtl/` | the controller |
| `benches/` | ngspice decks, the co-simulation wrappers and host, the post-processing, the offset search |
| `signoff/` | the configuration, the copied limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and the failure notes |

Not built yet (see `signoff/pending`): the yield model, the cocotb bench and reset test of the controller, its OpenROAD flow, the drawn column slice and the datasheet.

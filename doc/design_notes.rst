Design notes
============

These notes cover the macro as a whole: how the blocks work together, what the budgets of the plan came to in simulation, and how the whole-macro benches are built. The blocks themselves are described in ``array_notes.rst`` (cell, array, row decoder, wordline clamps), ``sense_notes.rst`` (precharge, VLSA, trim banks, write driver, column slice) and ``control_notes.rst`` (timing, power switch, output gates). Failures met at the top level are in ``failures.rst``.

Every figure here is from the schematics, with junction areas and estimated wire loads, simulated by ``signoff sim`` on 2026-12-24 with the bench and corner named beside it. None is from an extracted layout or from the model.

Operation as built
------------------

The macro follows the plan with these differences:

- CS, WE and D are held by latches that are open while CLK is low, not by flip-flops. Every control that uses them is gated by CLK, so they act as a rising-edge register, and the data reaches the write drivers about 5 ns before WLEN.
- CS is ANDed with READY and with the inverse of CAL ahead of its latch, so an access counts only if READY was high before the edge and never during calibration.
- The controller acts on the falling edge. Trim codes, CAL and CALH change while CLK is low and settle during precharge, and the controller reads the decision taps at the same falling edge.
- The controller's clock is CLK gated by its own READY, which changes only while CLK is low, so the controller draws no clock energy after calibration.
- The SAE chain is two stages long. SAE rises about 0.8 ns after the clock edge at tt and ends WLEN in reads.
- The sense nodes carry no fixed MIM. The trim bank is most of each node, and the latch pair and tail were cut to meet the read energy (see ``sense_notes.rst``).
- PD must be high while VDD ramps. The power-good detector also waits for VDD itself (between 0.76 V at ff_hot and 1.36 V at ss_cold on a 10 us ramp, benches/power_up.sp), but a wake-up during the ramp would calibrate at that VDD.

Budgets measured
----------------

.. list-table:: march bench, schematic, one signoff sim run at each corner
   :header-rows: 1

   * - Figure
     - Plan
     - tt
     - ss_cold
     - sf_cold
     - fs_hot
   * - read access (ns)
     - 2.7 at ss_cold
     - 1.64
     - 2.53
     - 2.13
     - 1.50
   * - bitline differential at SAE (mV)
     - 100 to 250
     - 252
     - 259
     - 406
     - 196
   * - read energy (pJ)
     - 7.9 at tt
     - 7.83
     - 6.49
     - 6.20
     - 10.10

The sf_cold and fs_hot columns are runs under an earlier copy of the limits, before it named fs_cold and sf_hot as the memory corners. Every word read back at each of these corners. The ff_hot figures of the present design are those of the sign-off run in the README. The read energy is held only at tt. It is highest at fs_hot (1.98 V, 85 C).

The bitline is lighter than the plan assumed (11 fF of cells and wire against 30 fF) and the cell's read current larger (79 uA at ss_cold against 30 uA), so the differential grows about three times faster and SAE comes early. The read energy is dominated by the sense amplifiers: 0.35 pJ a column at tt (benches/slice_energy.sp), of which the precharge of the losing node and the bitline takes 0.22 pJ. An idle cycle costs 0.7 to 0.8 pJ, a calibration cycle about 7 pJ and a write about 7.5 pJ.

.. list-table:: wake and standby benches, schematic
   :header-rows: 1

   * - Figure
     - Plan
     - Measured
   * - power-down release to first correct read (cycles)
     - 12
     - 9.7 at tt (wake)
   * - VDDP at release (V)
     - below 0.1
     - 0.0001 at tt (wake)
   * - power-down current (uA)
     - 1.6 at ff_hot
     - 0.033 at ff_hot (standby)

The wake-up is faster than budgeted because the header brings VDDP within 1% of VDD in 6 to 11 ns and PGOOD follows within 13 ns at every corner (benches/power_up.sp). The power-down current is far under the budget because the pull-up channel length of the cell (0.25 um) cuts its leakage about thirtyfold and the header is an hvt device.

Whole-macro benches
-------------------

The march, wake and standby decks are typed out by ``benches/make_decks.py`` and instantiate the top level ``kimtrimsram`` with all blocks on transistors. A bench-side Verilog top (``benches/bench_top.sv``) holds the host, which drives the pins cycle by cycle, and the controller RTL inside a wrapper (``benches/controller_cosim.sv``). Both run in Icarus through d_cosim. The host's outputs reach the pins through bridges with 150 ps edges and 500 ohm. The controller's outputs leave through bridges with 100 ps edges and 1 kOhm into the transistor buffers of the slices and the timing block, 2 ns after the falling edge as a stand-in for the routed clock-to-output delay. Q and READY carry 10 fF, and VDD is fed through 0.5 ohm.

The wrapper models the controller's supply. While VDDP is below half of VDD its outputs are low and its registers take random values. When VDDP returns under a PGOOD that is still low, the RTL is reset as the flip-flops would be. If PGOOD were high by then, the scrambled state would stay and the trim-code rows would catch it.

The host logs every access with its clock edge and the READY that it saw (``schedule.txt``), and ``benches/macro_post.py`` replays that log by the port rules to know what Q must show at the end of each cycle. It counts wrong bits, takes the access time from the clock pin to the last crossing of any Q bit, the bitline differential at the SAE crossing in the direction of the data, and the energy drawn from the VDD source over each read cycle.

- march: power-up, calibration, the identity pattern written in a stride of 7 over inverse initial data, all 16 words read, two idle cycles whose Q is checked, a write of word 3 followed by an idle cycle presenting address 9 and reads of words 9 and 3, and a write of word 15 followed at once by reads of words 0 and 15.
- wake: the cells start holding the pattern. The macro powers up, calibrates, runs three cycles and goes down with the clock stopped for 300 ns. From the release the host holds writes of inverse data until it sees READY, and then reads all 16 words.
- standby: the cells hold the pattern, PD is high and VDDP starts at 0 V. The current is the mean from 2.5 to 3 us.

Memory corners of the present limits
------------------------------------

The limits now name fs_cold (fs, 1.62 V, -40 C), the hard write and the weakest cell against the sense timing, and sf_hot (sf, 1.98 V, 85 C), the hard read disturb. One ``signoff sim`` run of each macro bench and of the offset bench (30 samples) at each, on commit a84af00, 2026-12-24, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - fs_cold
     - sf_hot
   * - wrong bits, march and wake
     - 0, 0
     - 0, 0
   * - read access (ns)
     - 2.00
     - 1.46
   * - bitline differential at SAE's 50% crossing (mV)
     - 219
     - 278
   * - read energy (pJ)
     - 6.21
     - 9.62
   * - power-down release to first correct read (cycles)
     - 9.7
     - 9.7
   * - trim codes after wake-up, march and wake
     - all 8
     - all 8
   * - worst \|offset\| after trim, 30 samples (mV)
     - 1.50
     - 2.25
   * - trim step at code 8 (mV)
     - 2.06 to 2.56
     - 4.19 to 4.69

At sf_hot half a trim step is above 2 mV, so 5 of the 30 samples miss the 2 mV stretch goal while all stay inside the 4 mV limit. The row stands in ``signoff/pending``. The bitline differential above is still taken at SAE's 50% crossing, which counts the sense amplifier's own pull-down of the losing bitline; it is to be taken where the sense amplifier starts to act on the bitlines.

Run times
---------

One ngspice run uses one core. The plan budgeted 6 CPU minutes for a march run, 11 for wake, 2 for standby and 0.5 for an offset sample. Measured on this machine: march about 15 minutes at tt, wake about 15 minutes at tt, standby 3 minutes at ff_hot and an offset sample 0.5 to 0.8 minutes. Every macro bench is over its budget. About 35 s of each run is ngspice reading the 3,200 transistors, and each iteration of the transient costs about 15 ms of device evaluation.

Kit corner names
----------------

In this kit's models the ``sf`` section has the faster NMOS and the slower PMOS, and ``fs`` the reverse (``array_notes.rst``). The named corners keep the kit's process letters, so the earlier sf_cold was not the slow-NMOS write corner that the plan meant. The limits now name the hard write case fs_cold (fs, -40 C, 1.62 V) and the hard read-disturb case sf_hot (sf, 85 C, 1.98 V), and every row runs there. Tables in the block notes with sf_cold and fs_hot columns are runs made before that change.

Design notes
============

These notes cover the macro as a whole: how the blocks work together, what the budgets of the plan came to in simulation, and how the whole-macro benches are built. The blocks themselves are described in ``array_notes.rst`` (cell, array, row decoder, wordline clamps), ``sense_notes.rst`` (precharge, VLSA, trim banks, write driver, column slice) and ``control_notes.rst`` (timing, power switch, output gates). Failures met at the top level are in ``failures.rst``.

Figures here are from the schematics, with junction areas and estimated wire loads, simulated by ``signoff sim`` with the bench and corner named beside them, unless they name the extracted slice or a CI run with it. The yield model's figures are in ``model_notes.rst``.

Operation as built
------------------

The macro follows the plan with these differences:

- CS, WE and D are held by latches that are open while CLK is low, not by flip-flops. Every control that uses them is gated by CLK, so they act as a rising-edge register, and the data reaches the write drivers about 5 ns before WLEN.
- CS is ANDed with READY and with the inverse of CAL ahead of its latch, so an access counts only if READY was high before the edge and never during calibration.
- The controller acts on the falling edge. Trim codes, CAL and CALH change while CLK is low and settle during precharge, and the controller reads the decision taps at the same falling edge.
- The controller's clock is CLK gated by its own READY, which changes only while CLK is low, so the controller draws no clock energy after calibration.
- The wordline is ended in a read two delay stages before SAE rises, so it is below the cells' threshold before SAE closes the isolation devices. SAE rises about 0.98 ns after the clock edge at tt (timing bench).
- SAE drives only the isolation devices and a local delay in each VLSA, and the tail follows that delay. The latch decides on its own nodes, and the bitlines keep what the cells developed (``failures.rst``).
- SN carries the trim bank and SNB a reference with the same switches and no MIM, with five fixed units on SNB for the balance, so a code step is one weight's MIM. Kick dummies take back the charge that SAE puts on the nodes, and the half unit on SN leaves the node in calibration (Sense path and trim).
- PD must be high while VDD ramps. The power-good detector also waits for VDD itself (between 0.76 V at ff_hot and 1.36 V at ss_cold on a 10 us ramp, benches/power_up.sp), but a wake-up during the ramp would calibrate at that VDD.

Budgets measured
----------------

The figures below are from the schematics of commit 6696042, one ``signoff sim`` run of each bench at each corner on 2026-12-24. The bitline differential is taken where SAE leaves 10% of VDDP, before the sense amplifier acts on the bitlines.

.. list-table:: march bench, schematic
   :header-rows: 1

   * - Figure
     - Plan
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
   * - read access (ns)
     - 2.7 at ss_cold
     - 2.08
     - 3.18
     - 1.59
     - 2.51
     - 1.86
   * - bitline differential at the sense onset (mV)
     - 100 to 250
     - 193
     - 141
     - 223
     - 146
     - 227
   * - bitline loss after the wordline falls (mV)
     -
     - 6.1
     - 5.9
     - 6.9
     - 4.2
     - 8.5
   * - read energy (pJ)
     - 7.9 at tt
     - 8.05
     - 6.53
     - 10.29
     - 6.34
     - 9.94

Every word read back at every corner. The read energy is held only at tt, and it is highest at ff_hot and sf_hot (1.98 V, 85 C). The first circuit took the differential at SAE's 50% crossing, where the latch had already pulled the losing bitline, and reported 252 mV at tt and 259 mV at ss_cold. Read at the sense onset on the waveforms of the first circuit's CI run, it had 93 mV at tt and 58 mV at ss_cold.

.. figure:: read_fs_cold.png

   First read of word 0 in the march run at fs_cold of the clean-clone ``.ci/run`` of commit fe056e1 (extracted slice in every column), column 0. The grey line is the sense onset, where SAE leaves 10% of VDDP and the differential is 92.6 mV. The wordline falls below the cells' threshold (0.45 V) about 20 ps after the onset and 0.1 ns before SAE's 50% crossing, and SAE's edge lifts both bitlines by 0.11 to 0.12 V and both sense nodes by about 0.06 V through the isolation gates. SNB, the loser, falls to ground and SN dips and is restored. Drawn by ``doc/plots/read_waves.py build/signoff/kimtrimsram/spec/march/fs_cold --vdd 1.62 --out doc/read_fs_cold.png`` (matplotlib) from the run folder that ``signoff run signoff/kimtrimsram.toml`` leaves.

The bitline is lighter than the plan assumed (11 fF of cells and wire against 30 fF) and the cell's read current larger (79 uA at ss_cold against 30 uA), so the differential grows about three times faster than planned. The wordline time was set with the second stage of ``timing_sae_chain`` (``control_notes.rst``): two long stages gave 293 mV at ss_cold and 8.2 pJ at tt, a short stage at L = 0.15 um gave 81 mV at ss_cold, and 0.2 um gives the figures above. The read energy is dominated by the sense amplifiers. An idle cycle costs 0.7 to 0.8 pJ, a calibration cycle about 7 pJ and a write about 7.5 pJ (first-circuit runs, not repeated).

.. list-table:: wake and standby benches, schematic
   :header-rows: 1

   * - Figure
     - Plan
     - Measured
   * - power-down release to first correct read (cycles)
     - 12
     - 9.67 (ff_hot) to 9.83 (ss_cold), wake
   * - VDDP at release (V)
     - below 0.1
     - below 0.0001 at every corner, wake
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
- wake: the cells start holding the pattern. The macro powers up, calibrates, runs three cycles and goes down with the clock stopped for 100 ns. The discharge device takes the domain below 0.1 V in under 10 ns on the stand-in load of ``benches/power_up.sp``, and the row ``vddp_at_release`` checks VDDP on the whole macro when PD falls. The runs before this change held PD high for 300 ns. From the release the host holds writes of inverse data until it sees READY, and then reads all 16 words.
- standby: the cells hold the pattern, PD is high and VDDP starts at 0 V. The current is the mean from 2.5 to 3 us.

Run times
---------

One ngspice run uses one core. The plan budgeted 6 CPU minutes for a march run, 11 for wake, 2 for standby and 0.5 for an offset sample. In the ``.ci/run`` of commit 163e211 on a clean clone (62.5 minutes in all, at most five runs at once) march took 17 minutes at five corners at once, wake 17, the offset bench 24 for 150 samples, standby 3 and the planted fault 3.3.

A macro run holds 3.8 GB whatever its length. ngspice reads the 3,200 kit transistors in about 35 s, and each instance carries its own copy of the binned model cards (about 1 MB), so the memory is fixed when the netlist is read. Neither a shorter run nor returning freed memory to the system lowered the peak, and five runs at once is still the most that fits. The time was cut instead:

- The simulated time. The wake bench holds PD high for 100 ns instead of 300 ns, and march and wake end at 540 and 530 ns (from 640 and 820 ns), 10 ns after the host's last entry in march and 10 to 30 ns after it in wake. READY comes one cycle later at ss_cold than at tt, and a first stop at 510 ns cut the last idle cycle of the wake host there (CI run of commit 8e4f0d3).
- The truncation tolerance. ngspice drops ``trtol`` to 1 when XSPICE devices are present. The macro decks set ``xtrtol=3``, which is still tighter than ngspice's default of 7 for analog circuits.
- The offset search. Both thresholds are bisected only at code 8 and at the trimmed code, the other six codes by their rising threshold (``sense_notes.rst``), which takes a sample from 50 to 57 short transients to 35 to 39.

A step limit of 1 ns through the power-down stopped the co-simulation and was dropped (``failures.rst``).

Single runs at tt with three macro runs and two block-bench jobs on the machine (runs named by their folder under ``build/runs``):

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - CPU (s)
     - Wall (min)
     - Peak memory (GB)
     - access (ns)
     - bl_diff (mV)
     - disturbance (mV)
     - energy (pJ)
   * - ``base_march_tt``
     - march to 540 ns, trtol 1
     - 1083
     - 18.6
     - 3.84
     - 2.081
     - 193.4
     - 6.10
     - 8.048
   * - ``xt3_march_tt``
     - march to 540 ns, xtrtol 3
     - 837
     - 14.3
     - 3.83
     - 2.128
     - 193.4
     - 6.64
     - 8.058
   * - ``base_wake_tt``
     - wake to 510 ns, trtol 1
     - 915
     - 15.6
     - 3.83
     -
     -
     -
     -

The figures of ``base_march_tt`` agree to four digits with those of the 640 ns run ``m4_tt`` made before the cut, so the cut tail held nothing that a row reads.

With the extracted slice in every column a macro run holds 4.0 GB. Five march runs at once on the extracted top-plate slice (runs ``t_march_*``, before the half unit lost its MIMs) took 821 to 852 s of CPU and 14.2 to 14.7 minutes each, with a peak of 4.00 GB each. With five macro runs and the crossings' block benches (up to 2.5 GB for the 16-slice timing bench) on the machine at once, the kernel killed the macro runs of a full sign-off (run ``dry_main``), so ``.ci/run`` now runs the main configuration alone and the others after it on every core. The clean-clone ``.ci/run`` of commit 8e4f0d3 took 65.8 minutes on 8 cores: the main configuration's benches 53.7 minutes and its planted fault 4.1, the crossings 7.8 and the drawn slice's configuration under a minute. The march and wake runs at five corners at once are the longest items, and the 150 offset samples follow them on the same five slots. With the yield model, the controller's benches and flow and a third planted fault, the clean-clone ``.ci/run`` of commit 96dd0f7 took 73 minutes: the main configuration's benches 53.5 minutes (the model bench about 2.5 minutes a sample for 10 samples, the flow about 2 minutes), its planted faults 12.1 (the clamp fault reruns the model bench at every corner), the crossings 7.3 and the drawn slice under a minute.

.. list-table:: march on the extracted slice, five corners at once (runs ``t_march_*``)
   :header-rows: 1

   * - Corner
     - access (ns)
     - bl_diff (mV)
     - disturbance (mV)
     - energy (pJ)
   * - tt
     - 2.76
     - 148.4
     - 54.6
     - 10.85
   * - ss_cold
     - 4.14
     - 99.1
     - 52.3
     - 8.45
   * - ff_hot
     - 2.14
     - 157.6
     - 56.8
     - 14.42
   * - fs_cold
     - 3.35
     - 114.1
     - 46.3
     - 8.51
   * - sf_hot
     - 2.47
     - 172.0
     - 65.9
     - 13.55

The read energy is judged at tt only. Against the schematic (2.08 ns, 193 mV, 6.1 mV and 8.05 pJ at tt) the drawn slice's wiring costs 0.7 ns of access at tt, 1 ns at ss_cold and 2.8 pJ a read, and its couplings into the bitlines show in the disturbance row (``layout_notes.rst``).

Access and read energy on the extracted slice
---------------------------------------------

With the extracted slice the read at ss_cold missed the 4 ns access by 0.14 ns. In the worst read of ``t_march_ss_cold`` the wordline crosses half of VDDP 0.84 ns after the clock edge and falls below 0.45 V at 1.27 ns, SAE leaves 10% at 1.42 ns and reaches 90% only at 2.03 ns, and the last Q bit settles at 4.14 ns. The wordline was therefore off 0.15 ns before the sense onset, and SAE's slow rise under about 450 fF of load delayed the tail in every column. Both belong to the timing block, which stays a schematic, so each attempt below changes ``spice/timing.spice`` alone and was run at ss_cold in a copy of the tree (march bench, extracted slice, runs named by their folder).

.. list-table:: attempts on the access time, march at ss_cold
   :header-rows: 1

   * - Attempt
     - access (ns)
     - bl_diff (mV)
     - disturbance (mV)
     - energy at ss_cold (pJ)
   * - top-plate drawing as committed (``t_march_ss_cold``)
     - 4.14
     - 99.1
     - 52.3
     - 8.45
   * - second stage of ``timing_sae_hold`` at L = 0.2 um (``var_hold``)
     - 4.00
     - 104.6
     - 49.8
     - 8.44
   * - SAE taper and driver widened, 8 / 20 um at the output (``var_drive``)
     - 3.97
     - 99.9
     - 52.9
     - 8.51
   * - second stage of ``timing_sae_chain`` removed (``var_chain``)
     - 4.28
     - -0.4
     - 44.1
     - 8.65
   * - hold stage and driver together (``var_both``)
     - 3.84
     - 105.9
     - 47.4
     - 8.51

The shorter chain ended the wordline so early that one read reached SAE with its differential still of the wrong sign, so it was dropped (``failures.rst``). The hold stage and the wider driver together are in the design. In the timing bench at ss_cold SAE still rises 0.45 ns after WLEN falls (``sae_after_wlen_ns``, 0.56 ns before). In the march of the clean-clone CI of commit 96dd0f7 the read wordline is below 0.45 V 48 (ff_hot) to 142 ps (ss_cold) before SAE's 50% crossing, so it is off before the isolation closes, but SAE now leaves 10% of VDDP up to 40 ps before the wordline reaches 0.45 V (at ss_cold up to 5 ps after it). ``bl_diff_mv`` is still taken at that 10% crossing, so it leaves out the little that the cell adds in those picoseconds.

The same timing costs read energy at tt, 10.94 pJ against 10.85 pJ (``var_both``, march at tt), because the wider driver switches more of its own capacitance. The read energy stays missed. The sense node is 75 fF with the isolation open (model bench, tt), and the losing node swings fully in each of the 16 columns, which alone is about 3.9 pJ a read. SAE carries 28 fF a column, 13.6 fF of it the slice's drawn wire. Neither moves without a compact drawing of the slice, which is the next attempt.

Crossings
---------

``signoff/crossings.toml`` runs each block's shortest bench at the crossings that the specification's ranges allow but the named corners leave out: each process at the other end of supply and temperature from its named corner (ss_hot_high: ss, 1.98 V, 85 C; ff_cold_low: ff, 1.62 V, -40 C; fs_hot_high: fs, 1.98 V, 85 C; sf_cold_low: sf, 1.62 V, -40 C) and the passives against the transistors (ss_cold_rc_low: ss, 1.62 V, -40 C with low resistance and capacitance; ff_hot_rc_high: ff, 1.98 V, 85 C with high). The offset bench runs three fixed-seed samples at each crossing on the extracted slice. CI runs this configuration like every other. Figures of run ``dry_cross`` (``signoff run signoff/crossings.toml`` on the working tree after commit dc421e5), worst over the crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - bitcell read_flipped / write_failed
     - 0 / 0
     - 0 / 0
     - every crossing
   * - cell read current
     - at least 30 uA
     - 79.1 uA
     - ss_cold_rc_low
   * - slice_read bits wrong
     - 0
     - 0
     - every crossing
   * - offset after trim (3 samples)
     - at most 4 mV
     - 3.06 mV
     - ff_hot_rc_high
   * - trim range margin (3 samples)
     - at least 0 mV
     - 1.83 mV
     - ss_cold_rc_low
   * - timing capture errors / glitch
     - 0 / 0.2 V
     - 0 / 0.034 V
     - fs_hot_high
   * - SAE after WLEN / data before WLEN
     - at least 0 ns
     - 0.38 / 4.94 ns
     - ff_hot_rc_high / ss_cold_rc_low
   * - PD fall to PGOOD
     - at most 20 ns
     - 12.8 ns
     - ss_cold_rc_low
   * - lowest PGOOD in a read
     - at least 1.5 V
     - 1.62 V
     - ff_cold_low
   * - VDD at the final PGOOD rise
     - at most 1.62 V
     - 1.36 V
     - ss_cold_rc_low
   * - PGOOD before its final rise, PD low
     - at most 0.1 V
     - 0.90 V
     - ss_hot_high
   * - PGOOD on the ramp, PD high
     - at most 0.1 V
     - 0.08 mV
     - ss_hot_high
   * - power-down current of switch and output gates
     - at most 600 nA
     - 7.6 nA
     - ff_hot_rc_high
   * - clamped output, input at half VDD
     - at most 0.1 V
     - 36 nV
     - fs_hot_high

Every block works at every crossing. The one miss is the early PGOOD on a slow ramp with PD low, which the port table excludes and ``control_notes.rst`` explains. It is kept as the row ``pgood_early_ramp`` and listed in ``signoff/pending``. The trim range is narrowest at ss_cold_rc_low (1.8 mV of margin in three samples), where the low codes of the bank give little step (``sense_notes.rst``).

Kit corner names
----------------

In this kit's models the ``sf`` section has the faster NMOS and the slower PMOS, and ``fs`` the reverse (``array_notes.rst``). The named corners keep the kit's process letters, so the earlier sf_cold was not the slow-NMOS write corner that the plan meant. The limits now name the hard write case fs_cold (fs, -40 C, 1.62 V) and the hard read-disturb case sf_hot (sf, 85 C, 1.98 V), and every row runs there. Tables in the block notes with sf_cold and fs_hot columns are runs made before that change.

Sense path and trim
===================

Every column ends in a column slice: a PMOS precharge and equalizer, a voltage-latch sense amplifier (VLSA) with a decision latch and a Q latch, the trim on the sense nodes, the half units for calibration, the write driver and the buffers for the trim code, CALH and D. All of it runs from VDDP. A 4-bit bank of MIM units on SN follows the controller's code, and a reference on SNB follows the same code with the same switches but no MIM, so a code step is one weight's MIM and a higher code pulls the decision at zero input towards ``dec`` = 1. Five fixed MIM units on SNB put the balance near mid-code. A PMOS dummy on each sense node takes back the charge that SAE puts on the node as it closes the isolation device, so the trim moves the decision the same way at every code and corner. In calibration the half unit on SN leaves the node, so every decision tests the trial code less about half a step and the search ends on the nearest code.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - ``precharge``
     - bl blb pcb eqb vddp
   * - ``vlsa``
     - bl blb sn snb sae qen qrst dec q vddp vss
   * - ``trim_bank``, ``trim_reference``
     - n s0 s1 s2 s3 h0 h1 h2 h3 vddp vss
   * - ``write_driver``
     - bl blb d db wen wlen vss
   * - ``column_slice``
     - bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp vss

``dec`` = 1 means SN resolved high, a read of '1' (BL above BLB). ``q`` follows the decision only in cycles with ``qen`` high and is reset low by ``qrst``. The inputs ``t0`` to ``t3``, ``calh`` and ``d`` each see one minimum inverter.

Sense amplifier
---------------

The PMOS isolation devices let SN and SNB follow the bitlines while SAE is low. SAE turns them off, and the NMOS tail follows only after two inverters inside the VLSA, the second a slow one, so the latch decides on its own nodes and never pulls a bitline. The tail's gate is the AND of SAE and its delayed copy, so it turns off as soon as SAE falls, before the isolation devices reconnect the nodes to the bitlines. Two plain inverters watch the sense nodes, and NAND gates with SAE turn their outputs into the set and reset of the decision latch, so a write (SAE low, nodes pulled down with the bitline) never reaches ``dec``. The Q latch takes the same inverter outputs gated by ``qen``, and its reset by ``qrst`` wins over a set.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Reason
   * - isolation ``xiso_sn``, ``xiso_snb``
     - 4 / 0.15
     - The node settles to a bitline step in 49 ps at tt and 69 ps at ss_cold. A wider device adds SAE load and channel charge in every cycle.
   * - kick dummies ``xkick_sn``, ``xkick_snb``
     - 3 / 0.15
     - Source and drain on the sense node, gate on ``kick_g``. 3 um leaves +6 to +11 mV of net lift over the corners with the macro's SAE edge, where 4 um cancels at a 100 ps edge but over-cancels by up to -27 mV at the cold corners.
   * - kick driver ``xkd1``, ``xkd2``
     - 0.42 / 0.84, then 0.84 / 1.68
     - From the tail delay's first slow stage, so ``kick_g`` falls after the isolation has cut off and before the tail conducts at every corner, and the dummies' gates do not load the tail delay.
   * - NMOS pair ``xn_sn``, ``xn_snb``
     - 6 / 0.3
     - 1.8 um^2 of gate for an untrimmed sigma of about 4 to 5 mV. 12 / 0.15 cut the trim step by a third but raised the sigma by a fifth. 12 / 0.3 with a 1 um tail kept the step and cut the sigma by a third, but the macro's calibration then ended on code 15 at ss_cold (failures below).
   * - PMOS pair ``xp_sn``, ``xp_snb``
     - 1 / 0.3
     - They turn on only after the NMOS pair has decided, so their mismatch enters attenuated.
   * - tail ``xtail``
     - 0.75 / 0.15
     - A weak tail keeps the pair at a low I/gm, which keeps the trim step small. 0.75 um (0.5 um before) won back the decision time that the dummies and the heavier nodes cost at ss_cold, for about a sixth more step.
   * - tail delay ``xtd1``, ``xtd2``
     - 0.42 N, 0.84 P; L = 0.15, then 0.35
     - The first stage is short so that the kick dummies and the tail start early; the second sets the time between them.
   * - tail gate ``xtg_*``
     - minimum NAND2 and inverter
     - Its load is the 0.5 um tail gate.
   * - sense inverters
     - 0.84 N, 0.42 P
     - Switching point near 0.7 V, under the winner's lowest point.
   * - decision and Q latch gates
     - 0.42 N and P, 0.63 N in the three-high stacks
     - Their gates toggle in every read.
   * - Q driver
     - 0.84 N, 1.68 P
     - Drives the iso gate input and its wire.

Kick cancellation
-----------------

When SAE closes an isolation device, the device's gate overlap and the share of its channel charge that goes to the sense node lift the node. With the macro's SAE edge the lift is 59 mV at ss_cold and 126 mV at ff_hot on the slice drawn before this change (table below); a slow edge lets more of the channel charge go to the bitline while the device still conducts. A code that adds capacitance to SN shrinks SN's lift, which works against the trim as the square of the node's capacitance, so the light codes reversed: without mismatch at fs_cold the rising threshold was 7.9, 10.5, 10.1 and 10.0 mV at codes 0 to 3 (100 ps edges, the figures of the design review).

The dummy takes the charge back. Its gate falls when ``kick_g`` falls, which is two inverters after the tail delay's first stage. The dummy's own channel and overlaps draw a charge from the node of about the same size, because the isolation device is off by then and the node is the only source. We measured the lift of SN from SAE's 5% point to the tail gate's 50% point on the static deck of the offset bench with the macro's SAE edge, at code 8 without mismatch, on the extraction of commit 0505daf and on that of commit f727416:

.. list-table:: net lift of SN at code 8 (mV)
   :header-rows: 1

   * - Slice
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
   * - no dummy (commit 0505daf)
     - 91
     - 59
     - 126
     - 75
     - 105
   * - 3 um dummies on ``kick_g`` (commit f727416)
     - 6.5
     - 5.7
     - 10.6
     - 6.3
     - 7.3

Because the isolation device's lift follows the SAE edge and the dummy's does not, no single width cancels at every corner. A 4 um dummy, which cancels at a 100 ps SAE edge, left -21 to -27 mV at the cold corners with the macro's edge. 3 um keeps the residual under 11 mV everywhere and on the positive side, which the code's own step outweighs at every code. ``code_steps`` prints when the dummies turn on against SAE and the tail (rows ``kick_after_isolation`` and ``kick_before_tail``), and the figure below shows one read at ff_hot.

.. image:: kick_ff_hot.png
   :width: 60%

``doc/plots/kick_waves.py`` drew it from the ff_hot folder of the code_steps bench in the run named in the results below. SN and SNB rise with the bitlines until the isolation devices cut off, fall back to VDDP when ``kick_g`` falls, and only then does the tail turn on.

Trim bank and reference
-----------------------

A bank unit is a 1 um square ``cap_mim_m3_1`` (2.65 fF nominal, the kit's smallest) from a switched node to VSS, so its bottom plate is on VSS and its top plate is the switched node. A series PMOS joins the switched node to the sense node while the bit is 1, and a minimum tie PMOS holds it at VDDP while the bit is 0. A weight of 2, 4 or 8 is that many units on one switched node with one series PMOS of 0.84 um a unit. The series gate is driven by the first, minimum inverter of the bit's buffer, which gives the inverted bit, and the tie by the second. With the switch at the top plate, all wiring on a switched node adds to its weight only while the weight is on.

The reference on SNB (``trim_reference``) has the same switches, ties and switched-node wiring and follows the same code, but carries no MIM. The switches' gate, junction and channel charge and the switched nodes' wiring therefore load both nodes alike, and a step is one weight's MIM. Before this change SNB carried a copy of the bank held at code 1000, and a step was MIM, switch and wiring together, which follow different corners and, with the SAE kick, reversed the light codes.

Each series switch is 0.84 um a unit. With one minimum finger a unit the step from code 7 to 8 was 1.6 to 1.8 times the step from 8 to 9 on the drawn slice, because the decision saw less of the units behind the smaller switches. At 0.84 um a unit the two steps are within 1.0 to 1.24 of each other.

Five fixed units of 1.12 x 1.6 um straight on SNB put the zero crossing near code 8 without mismatch. The MIM and switch corners move both nodes alike.

.. image:: code_sweep.png
   :width: 60%

The figure is drawn by ``doc/plots/code_sweep.py`` from ``benches/code_sweep.py`` runs without mismatch at fs_cold and sf_hot, with the offset bench's SAE driver, on the slice drawn before this change and on the present one (commands in the results below).

Half unit and rounding
----------------------

The search tests each trial code with the half unit shifted, so it ends on the nearer of the two codes around the balance. With a shift of s steps, correct rounding leaves the found code worse than its neighbour by up to (2s - 1) steps, and the offset after trim reaches max(s, 1 - s) of the local step. The candidates were measured as the move of the read-mode rising threshold when the half unit is switched, without mismatch, at 0.0625 mV resolution, over the step from code 8 to 9, with the macro's SAE edge:

.. list-table:: half unit's shift over the step, on the drawn slice
   :header-rows: 1

   * - Half unit
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
   * - bare switch on SNB, SNB bank held at 1000 (before this change)
     - 0.67
     - 0.45
     -
     -
     - 0.73
   * - one unit behind a 0.42 um switch on SNB, bare switch on SN, reference on SNB, 0.42 um switches
     -
     - 0.41
     - 0.62
     - 0.63
     - 0.43
   * - the same with 0.84 um switches
     - 0.80
     - 0.79
     - 0.84
     - 0.92
     - 0.74
   * - two units in series on SNB, middle plate on a long bus
     - 0.20
     - 0.25
     - 0.19
     - 0.23
     - 0.18
   * - two units in series on SNB, middle plate on a short bus
     - 0.43
     - 0.45
     - 0.43
     - 0.43
     - 0.37
   * - two units in series on SN, in reads only, after a decision (present)
     - 0.52
     - 0.55
     - 0.48
     - 0.52
     - 0.53
   * - the same, after four idle cycles
     - 0.52
     - 0.57
     - 0.50
     - 0.52
     - 0.54

A half unit on SNB moves the decision by a fixed voltage, because SNB's capacitance does not follow the code, while the steps shrink from about 9 mV at code 0 to 2 mV at code 15. Its shift in steps therefore fell at the light codes, where the steps and the offsets after trim are largest. The present half unit sits on SN: two units in series behind a weight-1 switch join SN in reads and leave it in calibration, when CALH is high, so every calibration decision tests the trial code less the pair. A bare weight-1 switch on SNB switches with it. On SN the pair scales with the node as the code's units do. The pair's middle plate is reset to VDDP by a tie in calibration and floats in reads, where it only follows the upper plate.

The pair's middle plate reaches its tie on a bus, and its wiring makes the pair worth more than half a unit, so the SNB half unit's node carries a matching metal 4 stub, whose length sets the shift: down to the core's first row it gave 0.26 to 0.42 of the step, down to its third row 0.48 to 0.55. Across the code the present half unit moves the threshold by

.. list-table:: present half unit's shift over the local step (no mismatch)
   :header-rows: 1

   * - Code
     - 4
     - 8
     - 12
   * - sf_hot
     - 0.59
     - 0.53
     - 0.35
   * - ss_cold
     - 0.63
     - 0.55
     - 0.39

At code 12 and above the step is 3.5 mV or less, so a shift of 0.35 of it leaves at most 2.3 mV after trim and an excess inside the rounding row's bound. The shifts were measured by ``benches/code_sweep.py --half`` on the extraction of commit f727416, with the headers of the offset bench's runs at each corner and mismatch switched off. A decision that follows four idle cycles moves by the same fraction as one that follows a decision, within 0.06 mV at code 8 and 0.19 mV elsewhere. The bare switch of the earlier design moved a decision that followed four idle cycles by more than a whole step, because the tail node sat 0.3 V higher than after a decision and the switch's charge depends on the latch's state. With switches on both nodes that charge cancels, and the read-mode threshold of the first decision after four idle cycles stays within 0.4 mV of the preset one without any hold on the tail (row ``idle_threshold_shift``).

We did not take the other two ways. A discarded decision before the search puts every counted decision after a decision, but it leaves the half unit's size. Truncation without a half unit leaves up to a whole step after trim, 3.9 mV at sf_hot at code 8 and more at the light codes, against the 4 mV limit.

Calibration timing
------------------

In calibration the equalizer now lets go of the bitline pair 0.17 to 0.28 ns before SAE (timing bench), so the isolation devices close on two floating bitlines as in a read; before, it held the pair through SAE. The offset bench does the same.

QEN, the Q latch's enable, fires in reads and not in calibration. Its wire couples about 0.1 fF more into BL than into BLB, and while it rose with SAE the read-mode thresholds sat about 1 mV from the ones that the calibration saw, so samples near the balance ended one code high. QEN now follows SAE itself and rises 0.22 to 0.43 ns after SAE's 50% point, after the isolation devices have cut off, and the drawn slice runs its QEN track past BLB's line as it runs past BL's.

Results
-------

Offset bench on the extracted slice of commit f727416, 30 samples a corner on the configuration's seeds (``signoff sim signoff/kimtrimsram.toml offset code_steps offset_idle --corner tt,ss_cold,ff_hot,fs_cold,sf_hot``, run on 2026-12-25; the figures are those of each row's worst sample, or the range over the samples):

.. list-table::
   :header-rows: 1

   * - Corner
     - untrimmed sigma / largest (mV)
     - after trim, largest (mV)
     - range margin, least (mV)
     - step at code 8 (mV)
     - smallest sampled step (mV)
     - rounding margin, least (mV)
     - codes found
   * - tt
     - 4.88 / 14.1
     - 2.66
     - 7.0
     - 3.4 to 3.9
     - 2.59
     - -0.14 (1 of 30 below 0)
     - 5 to 13
   * - ss_cold
     - 4.94 / 15.6
     - 3.53
     - 2.7
     - 2.6 to 3.1
     - 2.08
     - -0.83 (7 of 30)
     - 5 to 15
   * - ff_hot
     - 4.81 / 13.4
     - 2.69
     - 8.3
     - 3.9 to 4.4
     - 2.51
     - 1.31
     - 5 to 13
   * - fs_cold
     - 4.84 / 12.9
     - 2.29
     - 3.1
     - 2.6 to 3.1
     - 1.83
     - -0.54 (4 of 30)
     - 4 to 15
   * - sf_hot
     - 4.90 / 15.1
     - 2.96
     - 10.4
     - 4.1 to 4.6
     - 3.10
     - -0.98 (1 of 30)
     - 6 to 13

Every sample is inside the 4 mV limit and inside the range at every corner, and every sampled step is positive. In this bench the bitline sources hold both bitlines at VDD through 1 kOhm while CLK is low, so the hysteresis here is at most 0.375 mV. In the macro the precharge alone restores the pair, and at ss_cold it leaves a few millivolts in favour of the datum just read, so a read that follows the opposite datum needs that much more swing than the offset. In 13 of 150 samples the calibration ends one code past the code that leaves the smallest read-mode offset, by more than half that step and 0.5 mV (``trim_rounding`` in ``signoff/pending``): the found code's offset is on the far side of zero and one code back is nearer. It happens most at the cold corners, where the zero crossing without mismatch sits near code 9 and the samples with positive offsets run to code 15.

The same bench on two other draws (``--seed 7`` and ``--seed 13``, 10 samples at fs_cold, sf_hot and ff_hot, runs of 2026-12-25 on commit f727416):

.. list-table::
   :header-rows: 1

   * - Draw
     - Corner
     - untrimmed sigma / largest (mV)
     - after trim, largest (mV)
     - range margin, least (mV)
     - rounding margin, least (mV)
   * - seed 7
     - fs_cold
     - 5.35 / 10.4
     - 2.67
     - 6.0
     - 0.84
   * - seed 7
     - sf_hot
     - 5.38 / 12.3
     - 2.45
     - 13.3
     - 0.68
   * - seed 7
     - ff_hot
     - 5.26 / 10.8
     - 2.75
     - 11.5
     - 0.41
   * - seed 13
     - fs_cold
     - 3.75 / 9.3
     - 2.17
     - 12.1
     - 0.56
   * - seed 13
     - sf_hot
     - 3.77 / 7.4
     - 2.83
     - 19.5
     - 1.88
   * - seed 13
     - ff_hot
     - 3.68 / 8.6
     - 1.92
     - 17.3
     - 0.94

On both draws every sample is inside 4 mV after trim and inside the range, and every calibration ends within the rounding row's bound. The 2 mV stretch goal is missed on all three draws.

The code-step and idle benches of the same run, without mismatch and on five samples a corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - threshold at code 0 / 8 / 15 (mV)
     - smallest step, at code (mV)
     - dummies on after SAE's 90% (ns)
     - tail on after the dummies (ns)
     - idle shift, largest (mV)
   * - tt
     - 40.4 / 0.4 / -20.3
     - 2.13 at 11
     - 0.113
     - 0.079
     - 0.44
   * - ss_cold
     - 34.9 / 1.4 / -16.5
     - 2.25 at 14
     - 0.216
     - 0.153
     - 0.31
   * - ff_hot
     - 43.1 / -0.1 / -21.3
     - 2.13 at 11
     - 0.064
     - 0.045
     - 0.56
   * - fs_cold
     - 31.4 / -0.6 / -16.8
     - 1.88 at 11
     - 0.193
     - 0.125
     - 0.19
   * - sf_hot
     - 48.4 / 1.1 / -23.5
     - 2.63 at 11
     - 0.068
     - 0.053
     - 0.56

With the floorplan's wire estimates on the schematic (``--schematic -D slice_dir=build/planned``, balance units of 1.12 x 1.12 um), the code sweep without mismatch at tt is monotonic, and the present half unit moves the decision by 0.96 to 1.05 of the step at code 8 over the five corners, because the estimates carry no stub on the SNB half unit's node. The pitched drawing sizes that stub from its own extraction, as the present drawing did.

Write driver and precharge
--------------------------

Each side of the write driver is a stack of three 2 um NMOS from the bitline to VSS: WEN next to the bitline, then the data gate, then WLEN. WEN is low in reads, so the inner nodes never share charge with a bitline. The driver pulls the bitline to 2 mV or less within the write window at every corner, with the sense node following through the isolation device.

The precharge devices are 1 um PMOS and the equalizer 0.6 um.

Offset bench
------------

``benches/offset.py`` is a command bench. The slice sits on its column of 16 cells, every cell storing 0 and every wordline held low through 1 kOhm as its driver holds it. ``q`` carries 6 fF and ``dec`` 10 fF, and every control comes through 500 Ohm with 100 to 150 ps edges. SAE comes through the timing block's own SAE driver (``timing_sae_driver``) loaded with 410 fF for the other 15 slices and the wire; the load was fitted so that SAE rises from 10 to 90% in 0.26 ns at tt and 0.39 ns at ss_cold against 0.27 and 0.37 ns in the timing bench with 16 extracted slices, and the bench prints its own rise (``sae_rise_ns``). SAE's 50% point is 0.97 ns after the edge at tt. In calibration the equalizer lets go of the pair 0.2 ns before SAE, as the timing block drives it, and in reads QEN follows SAE by 0.28 ns. Each run has two processes that include the same header and netlist in the same order, so they draw the same mismatch.

- The calibration process co-simulates the controller RTL (``benches/offset_cosim.sv`` around ``kimtrimsram_ctrl`` with one column) through ``d_cosim`` and Icarus in one transient of 14 cycles, with 2.65 ns of clock-to-output delay in the wrapper. The bench gates PCB, EQB and SAE with the controller's CAL, as the timing block does, and records CAL, CALH, the code and ``dec`` in every cycle.
- The search process keeps ngspice open in pipe mode and alters PWL sources between short transients. It first replays the calibration from PWL sources with its bitline sources cut off, then compares seven instance parameters that carry the mismatch draw, taken from the netlist (the first, middle and last transistor and the first and last MIM of the slice, and two cells), with those of the calibration process, and stops with an error if any differs. In the search the bitline sources set the differential through 1 kOhm and let go of the bitlines 0.2 ns before SAE, so the isolation devices close on a floating pair as in a read, and hold both bitlines at VDD through 1 kOhm again while CLK is low, which a read does not.
- Every threshold is bisected to 0.25 mV, with a decision on 100 mV of the opposite sign before each test, as in the hysteresis method of Patel, Wright and Sachdev (Sense Amplifier Offset Characterisation and Test Implications for Low-Voltage SRAMs in 65 nm, section IV.B). The offset is the mean of the rising and falling thresholds and the hysteresis their difference. ``dec`` is read 0.2 ns before CLK falls at the controller's threshold of VDD/2.
- Both thresholds are bisected at code 8 and at the code the controller found. The rising threshold alone is bisected at codes 0, 1, 7, 9, 14 and 15 and at the found code's neighbours, bracketed from the found one by the weight-1 step. The steps are differences of rising thresholds, and ``step_min_mv`` is the smallest of the steps from 0 to 1, 7 to 8, 8 to 9 and 14 to 15. The offsets at the ends and at the neighbours are their rising thresholds less half of the hysteresis at the found code. The range margin is the smaller of offset(0) plus half the step from code 0 and half the step into code 15 less offset(15).
- ``excess_mv`` is how far |offset| at the found code lies above the smallest |offset| among it and its neighbours, and ``excess_margin_mv`` is half the step to the better neighbour plus 0.5 mV less that excess (row ``trim_rounding``). Correct rounding with a half unit of s steps leaves (2s - 1) steps of excess, so the bound passes it for s up to 0.75.

``python3 benches/offset.py idle`` (bench ``offset_idle``) calibrates a sample and bisects at the found code the rising threshold after a decision of -100 mV in the cycle before and after the same decision followed by four idle cycles (no access), and prints their difference (``idle_shift_mv``, row ``idle_threshold_shift`` on five samples a corner). This compares the hysteresis pattern that the offset bench runs with the staircase pattern of the same paper, which has no preset. ``benches/code_steps.py`` (bench ``code_steps``) bisects the rising threshold at all 16 codes without mismatch and prints the smallest step (row ``trim_step_nominal``) and the kick dummies' timing against SAE and the tail; ``benches/code_sweep.py`` does the same by hand on any netlist, and with ``--half`` measures the half unit's shift.

A sample now takes about 40 to 55 short transients. Each costs about 40% more than before, because the SAE driver is simulated, and the windows were retuned, so a sample costs 16 to 18% more CPU than before (one tt and one ss_cold sample on the same extraction, 56 against 66 s and 50 against 60 s).

Energy
------

``benches/slice_energy.sp`` runs the array's column with the slice: two calibration cycles, a read of '0', a read of '1', a write and an idle cycle, with the macro's control timing at tt. The precharge and latch shares are integrated from device currents, so it runs on the schematic. Against the schematic before this change, at tt, a read costs 0.405 pJ a column against 0.334 pJ: the precharge share (the loser's node, its bitline and the isolation channel) rose from 0.158 to 0.179 pJ with the dummies and the wider switches on the nodes, the latch share from 0.032 to 0.042 pJ, and the rest of VDDP from 0.062 to 0.103 pJ, most of it the kick dummies' gates and their driver. On the extracted slice the march's read energy at tt rose from 10.94 to 13.5 pJ, which is still open (``signoff/pending``).

Design failures met
-------------------

- A series pair of MIMs with nothing else on its middle node stopped the operating point (singular matrix). Every middle node now reaches a device junction; the present half unit's middle plate has its own tie.
- Off units with floating bottom plates were pumped to about 1.1 V by the loser's full swing, and a plate left at 0 V clamped on its junction while the node fell. This gave 3.75 mV of hysteresis at mid-code. Each unit now has a PMOS that holds its plate while it is off.
- A NOR of the sense node and SAE kept a series node whose level followed the last decision, and its coupling into the sense node gave -0.53 mV of hysteresis. Plain inverters now watch the nodes and SAE gates one stage later.
- At ss_cold a decision a few tens of microvolts from its threshold was still resolving 2 ns after SAE, and the bench stopped on a mid-level ``dec``. The bench now reads ``dec`` just before CLK falls, at the controller's threshold.
- The first energy bench asked for the source current (``[is]``) of the precharge and latch devices, which ngspice records for the kit's devices only with ``savecurrents``, and the run ended on an empty vector. The bench integrates the drain current (``[id]``) of the inner model instance.
- The light codes reversed on the drawn slice (rising threshold 7.9, 10.5, 10.1 mV at codes 0 to 2, fs_cold), which limited the trim range. SAE's lift of each node through the isolation device shrinks as the code adds capacitance and works against the trim. Kick dummies now take the lift back (``Kick cancellation``).
- The first kick dummies hung on ``sae_b``, the tail delay's first stage, which slowed the tail by 110 to 160 ps at ff_hot and fs_cold. They now have their own two-inverter driver.
- With the full 4 um dummy, which cancels the lift at a 100 ps SAE edge, the macro's slower edge left -21 to -27 mV at the cold corners, because a slow edge lets the isolation device's charge go to the bitline. The dummy is 3 um.
- With the reference bank and one minimum finger a unit, the step from code 7 to 8 was 1.6 to 1.8 times the step from 8 to 9 on the drawn slice, and a sample near the balance could be left with most of that step. The series switches are 0.84 um a unit.
- Half units on SNB moved the decision by a fixed voltage while the steps shrink from code 0 to 15, and a series pair on SNB whose middle plate ran on a long bus moved it by only 0.18 to 0.25 of the step. The pair now sits on SN in reads (``Half unit and rounding``).
- QEN couples about 0.1 fF more into BL than into BLB and fired in reads only, with SAE. The read-mode thresholds sat about 1 mV from the calibrated ones and samples near the balance ended one code high. QEN now follows SAE itself, after the isolation has cut off.
- The trim's changes put about 12 fF more on each sense node, and the access at ss_cold went from 3.84 to 4.32 ns. A 12/0.3 pair with a 1 um tail brought the decision back at the same step and cut the untrimmed sigma by a third, but in the macro at ss_cold all 16 columns then calibrated to code 15, while the offset bench calibrated the same slice to code 9; the cause was not found and the change was taken back. A 0.75 um tail and a short first tail-delay stage brought the access to 3.87 ns at ss_cold.
- Balance units wider than 1.12 um broke the 1.2 um spacing of the ring's bottom plates (capm.2b), and a unit's riser next to SNB's own metal 4 line broke metal 3 and 4 spacing. The units grow in height instead, and the riser shares the line's landing.

Open points
-----------

- The calibration still ends one code past the best read-mode code in a few samples at ss_cold (``trim_rounding`` in ``signoff/pending``). The half unit's shift is 0.48 to 0.55 of the step without mismatch, so the remaining bias is between calibration and reads, and it was not found.
- The read energy is 13.5 pJ at tt on the present drawing (``signoff/pending``). The kick dummies' gates, their driver and the heavier nodes cost about 1.1 pJ on the schematic.
- The pitched drawing must set its own balance units and the SNB half unit's stub, because both follow the wiring; the floorplan's estimates give a half unit of 0.39 to 0.53 of the step at code 8 before the stub was tuned.
- The restore PMOS devices have their bodies on VDDP, and every bank unit's tie adds a junction to its switched node.

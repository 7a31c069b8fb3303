Sense path and trim
===================

Every column ends in a column slice: a PMOS precharge and equalizer, a voltage-latch sense amplifier (VLSA) with a decision latch and a Q latch, two 4-bit MIM trim banks on the sense nodes, a half unit for calibration, the write driver and the buffers for the trim code, CALH and D. All of it runs from VDDP. The bank on SN follows the controller's code, the bank on SNB is held at 1000, and a higher code puts more capacitance on SN, which moves the decision at zero input towards ``dec`` = 1. On the extracted slice the offset falls by 1.6 (fs_cold) to 4.1 mV (sf_hot) for the step from code 8 to 9 over the mismatch samples, and by less at the lowest codes (below). Over 150 mismatch samples (30 at each corner, clean-clone CI of commit 8e4f0d3) the untrimmed offset reaches 12.6 mV and the worst offset after trim is 3.70 mV (sf_hot), inside the 4 mV limit.

The slice was sized a second time to cut the read energy. A read now draws 0.35 pJ a column at tt against 0.54 pJ before, and the march reads a word for 7.83 pJ.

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
   * - ``trim_bank``
     - n s0 s1 s2 s3 h0 h1 h2 h3 vddp vss
   * - ``write_driver``
     - bl blb d db wen wlen vss
   * - ``column_slice``
     - bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp vss

``dec`` = 1 means SN resolved high, a read of '1' (BL above BLB). ``q`` follows the decision only in cycles with ``qen`` high and is reset low by ``qrst``. The inputs ``t0`` to ``t3``, ``calh`` and ``d`` each see one minimum inverter.

Sense amplifier
---------------

The PMOS isolation devices let SN and SNB follow the bitlines while SAE is low. SAE turns them off, and the NMOS tail follows only after two slow inverters inside the VLSA, so the latch decides on its own nodes and never pulls a bitline. The tail's gate is the AND of SAE and its delayed copy, so it turns off as soon as SAE falls, before the isolation devices reconnect the nodes to the bitlines. Two plain inverters watch the sense nodes, and NAND gates with SAE turn their outputs into the set and reset of the decision latch, so a write (SAE low, nodes pulled down with the bitline) never reaches ``dec``. The Q latch takes the same inverter outputs gated by ``qen``, and its reset by ``qrst`` wins over a set.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Reason
   * - isolation ``xiso_sn``, ``xiso_snb``
     - 4 / 0.15
     - The node settles to a bitline step in 49 ps at tt and 69 ps at ss_cold, slightly faster than with 5.5 um on the old node. A wider device adds SAE load and channel charge in every cycle.
   * - NMOS pair ``xn_sn``, ``xn_snb``
     - 6 / 0.3
     - 1.8 um^2 of gate for an untrimmed sigma of 4.9 mV (tt, 30 samples), under the 6 mV that the trim range allows. The gate is the largest device share of the node.
   * - PMOS pair ``xp_sn``, ``xp_snb``
     - 1 / 0.3
     - They turn on only after the NMOS pair has decided, so their mismatch enters attenuated. 1 um restores the winner's dip with less load on the node.
   * - tail ``xtail``
     - 0.5 / 0.15
     - A weak tail keeps the smaller pair at a low I/gm, which holds the step at code 8 near 3.2 mV on a node without fixed MIM.
   * - tail delay ``xtd1``, ``xtd2``
     - 0.42 N, 0.84 P at L = 0.35
     - About 0.1 ns a stage at tt. In the march runs of commit 6696042 the tail reaches 10% of VDDP 0.13 ns (ff_hot) to 0.28 ns (ss_cold) after SAE reaches 65%, where the isolation is off.
   * - tail gate ``xtg_*``
     - minimum NAND2 and inverter
     - Its load is the 0.5 um tail gate.
   * - sense inverters
     - 0.84 N, 0.42 P
     - Switching point near 0.7 V, under the winner's lowest point (1.27 V in calibration at tt).
   * - decision and Q latch gates
     - 0.42 N and P, 0.63 N in the three-high stacks
     - Their gates toggle in every read. SAE to Q stays at 0.59 ns at tt and 1.06 ns at ss_cold.
   * - Q driver
     - 0.84 N, 1.68 P
     - Drives the iso gate input and its wire.

Trim banks and half unit
------------------------

A bank unit is a 1 um square ``cap_mim_m3_1`` (2.65 fF nominal, the kit's smallest) from a switched node to VSS, so its bottom plate is on VSS and its top plate is the switched node. A series PMOS joins the switched node to the sense node while the bit is 1, and a minimum tie PMOS holds it at VDDP while the bit is 0. A weight of 2, 4 or 8 is that many units on one switched node with one series PMOS of as many minimum fingers. The series gate is driven by the first, minimum inverter of the bit's buffer, which gives the inverted bit, and the tie by the second. With the switch at the top plate, all wiring on a switched node adds to its weight only while the weight is on, and an off weight leaves only the junction of its series device on the sense node.

The first drawing switched each unit at its bottom plate (NMOS to VSS for on, PMOS back to the node for off). Its extraction hung the bottom-plate wiring on the sense node whenever a weight was off, and the top of the code turned the wrong way (``failures.rst``). Top-plate switching also let the sense nodes stay off the array, which cut their extracted wiring from 36 fF to 15 fF.

The half unit is the series PMOS and the tie of a unit without its MIM, on SNB, switched on by CALH. A weight-1 step is about half MIM and half the switch's own gate, junction and channel charge, so the switch alone moves the offset by about half a step. Two 1.03 um MIMs in series behind the switch moved it by 0.83 to 0.92 of the step at code 8. An identical half unit on SN stays off, so the nodes balance in reads. On the extracted slice the switch alone moves the offset by 0.67 (tt), 0.45 (ss_cold) and 0.73 (sf_hot) of the step at code 8, measured at 0.25 mV resolution without mismatch.

The nodes carry no fixed MIM. The four fixed units that each node held before were a third of the node's MIM and made the step follow the MIM corner less.

Codes 0 to 3 give little or reversed steps on the top-plate bank. Without mismatch at fs_cold the extracted slice's threshold is -18.6, -12.1, -10.1, -8.1 and -8.4 mV at codes 0 to 4 and then falls by about 1.3 mV a code to -23.6 mV at code 15. The schematic shows the same start in weaker form (0.7 mV from code 0 to 1 at tt, then 3.1 to 4.4 mV). The first units that join a light SN move the decision the wrong way, and with 8 fF fixed on each node the low codes still rise (-12.9 to -6.9 mV over codes 0 to 3), so the node's lightness is not the whole cause, which is not found yet. The positive end of the range therefore stops near code 1 to 3, and three of 150 samples at fs_cold fall outside it (``trim_range`` in ``signoff/pending``).

We then tested whether the edge of SAE causes it, because a light node takes a larger kick through the isolation devices' overlap. The static deck of the offset bench was run without mismatch at fs_cold on the extracted slice of commit b239e53 by ``benches/code_sweep.py``, with the bench's control edges at 30, 100 and 400 ps and the rising threshold bisected at each code to 0.25 mV. Its header was that of a tt sample of the model bench, edited to the fs models (nominal passives), 1.62 V and -40 C.

.. list-table:: rising threshold (mV) against code, fs_cold without mismatch
   :header-rows: 1

   * - edge
     - 0
     - 1
     - 2
     - 3
     - 4
     - 7
     - 8
     - 9
     - 12
     - 15
   * - 30 ps
     - 7.50
     - 10.38
     - 10.25
     - 10.13
     - 7.75
     - 1.38
     - -0.88
     - -3.25
     - -10.50
     - -17.38
   * - 100 ps
     - 7.75
     - 10.63
     - 10.25
     - 9.88
     - 7.75
     - 1.88
     - -0.88
     - -3.00
     - -10.00
     - -16.63
   * - 400 ps
     - 10.25
     - 11.63
     - 10.75
     - 9.88
     - 7.50
     - 1.88
     - -0.63
     - -2.50
     - -8.75
     - -14.63

The edge changes the upper codes by up to 2 mV, but codes 0 to 3 stay flat or reversed at every edge, so the kick is not the cause. The weight-1 unit moves the threshold by 2.1 mV between codes 7 and 6 and by 0.4 mV between codes 3 and 2, so a unit acts weakly only while the weight-4 and weight-8 units are off. This is recorded as an analysis, not as an attempt, and the cause is still open.

The bank buffers in the slice keep their sizes from the bottom-plate banks, and the SNB bank is held at 1000 through the same buffers, so both banks see the same gate drive while the nodes fall.

The tables below that give steps, offsets and energies were measured on the bottom-plate banks of commit 6696042 unless they name another run. The figures of the present slice are in ``design_notes.rst``.

Write driver and precharge
--------------------------

Each side of the write driver is a stack of three 2 um NMOS from the bitline to VSS: WEN next to the bitline, then the data gate, then WLEN. WEN is low in reads, so the inner nodes never share charge with a bitline. The driver pulls the bitline to 2 mV or less within the write window at every corner, with the sense node following through the isolation device.

The precharge devices are 1 um PMOS and the equalizer 0.6 um. The equalizer holds the pair together through a calibration SAE.

Energy
------

The sense node is the largest load. We measure it by stepping both bitlines by 10 mV with the precharge off and SAE low and subtracting the charge with SAE high. It is 57 fF at tt and 64 fF at ss_cold, against 83 fF and 95 fF with the previous sizes. The loser swings fully in every read and calibration cycle, and the winner dips and is restored.

``benches/slice_energy.sp`` runs the array's column with the slice: two calibration cycles, a read of '0', a read of '1', a write and an idle cycle, with the macro's control timing at tt. The slice has its own VDDP source, and each control pin its own source through 500 Ohm. A pin is charged with the charge that flows into it times VDD, as its CMOS driver would draw. The precharge and latch shares are integrated from device currents, so they need the schematic. The write and idle cycles are printed for reference. The read of '1' costs more because the Q latch and ``dec`` toggle.

.. list-table:: slice_energy, tt, pJ per column and cycle
   :header-rows: 1

   * - Figure
     - previous sizes
     - this design
   * - ``calibration_pj``
     - 0.565
     - 0.354
   * - ``read_pj``
     - 0.545
     - 0.351
   * - ``read_one_pj``
     - 0.653
     - 0.438
   * - ``write_pj``
     - 0.405
     - 0.341
   * - ``read_precharge_pj`` (loser node, bitline, isolation channel)
     - 0.319
     - 0.219
   * - ``read_latch_pj`` (winner's dip and crowbar)
     - 0.080
     - 0.035
   * - ``read_logic_pj`` (rest of VDDP: sense inverters, latches, code buffers)
     - 0.048
     - 0.027
   * - ``read_sae_pj``
     - 0.057
     - 0.037
   * - ``read_controls_pj`` (PCB, EQB, QEN, WLEN, WEN)
     - 0.040
     - 0.033

With this design ``read_pj`` is 0.291 at ss_cold, 0.272 at sf_cold, 0.441 at ff_hot and 0.458 at fs_hot, and ``calibration_pj`` is 0.289, 0.267, 0.462 and 0.475. The SAE charge per column fell from 32 fC to 21 fC (about 11.5 fF at tt).

The cuts, each measured in this bench at tt with the nominal offset bench beside it:

- The pair went from 12 to 6 um and the tail from 1.2 to 0.5 um, about 0.08 pJ a read.
- The fixed MIM units went, the units shrank to 1 um and the isolation devices to 4 um, about 0.07 pJ.
- The PMOS pair went from 2 to 1 um, under 0.01 pJ.
- The decision and Q latch gates went to minimum, about 0.035 pJ.

Offset bench
------------

``benches/offset.py`` is a command bench. The slice sits on its column of 16 cells, every cell storing 0 and every wordline held low through 1 kOhm as its driver holds it. ``q`` carries 6 fF and ``dec`` 10 fF, and every control comes through 500 Ohm with 100 to 150 ps edges. SAE fires 0.98 ns after the rising edge, the timing bench's ``sae_cal_ns`` at tt. In calibration the precharge is off while CLK is high and the equalizer stays on, as the timing block drives them, and no source touches a bitline. Each run has two processes that include the same header and netlist in the same order, so they draw the same mismatch.

- The calibration process co-simulates the controller RTL (``benches/offset_cosim.sv`` around ``kimtrimsram_ctrl`` with one column) through ``d_cosim`` and Icarus in one transient of 14 cycles, with 2 ns of clock-to-output delay in the wrapper. The bench gates PCB, EQB and SAE with the controller's CAL, as the timing block does, and records CAL, CALH, the code and ``dec`` in every cycle.
- The search process keeps ngspice open in pipe mode and alters PWL sources between short transients. It first replays the calibration from PWL sources with its bitline sources cut off, then compares eleven instance parameters that carry the mismatch draw (among them the first and last device of the deck) with those of the calibration process, and stops with an error if any differs. In the search the bitline sources set the differential through 1 kOhm and let go of the bitlines 0.2 ns before SAE, so the isolation devices close on a floating pair as in a read. It prints how many of the four decisions came out the same (``decisions_agree``). A decision within numerical noise of its threshold can differ between the processes, which happened in one of 50 samples (ss_cold) with the previous sizes.
- Every threshold is bisected to 0.25 mV, with a decision on 100 mV of the opposite sign before each test, as in the hysteresis method of Patel, Wright and Sachdev (Sense Amplifier Offset Characterisation and Test Implications for Low-Voltage SRAMs in 65 nm, section IV.B). The offset is the mean of the rising and falling thresholds and the hysteresis their difference. ``dec`` is read 0.2 ns before CLK falls at the controller's threshold of VDD/2.
- Both thresholds, and so the offset and the hysteresis, are bisected at code 8 and at the code the controller found. At codes 0, 1, 7, 9, 14 and 15 only the rising threshold is bisected. The steps are differences of rising thresholds, which hold the same hysteresis on both sides. The offsets at codes 0 and 15 are their rising thresholds less half of the hysteresis at code 8. The range margin is the smaller of offset(0) plus half the step from code 0 and half the step into code 15 less offset(15).

A search window that misses moves outward and doubles, and the windows are centred from the steps already measured. With one threshold at six codes a sample takes 35 to 39 short transients instead of 50 to 57 (77 to 88 before the windows were centred). In three tt samples (runs ``o4_tt`` with both thresholds everywhere and ``o5_tt`` with one, made on the working tree after commit dc421e5) the untrimmed and trimmed offsets and the codes agree except one trimmed offset (0.25 mV against 0.19 mV, within one bisection step), and the range margins agree within 0.3 mV. Hysteresis over 0.3 mV at a code other than 8 or the trimmed one would now go unseen (one tt sample showed 0.41 mV at code 1 before).

Calibration on the column changed the codes found. With the bitlines held by the sources in the search, the controller often ended one code off the best read-mode code (3.54 mV worst after trim at tt), because the isolation devices kick a floating pair and a held pair differently and the kick depends on the code. With the search releasing the bitlines before SAE the worst after trim at tt is 1.81 mV.


Results
-------

Offset bench, schematic, 30 fixed-seed samples at each corner (worst sample, or the range over the samples), one ``signoff sim`` run a corner on commit 6696042 with the search that releases the bitlines before SAE.

.. list-table::
   :header-rows: 1

   * - Corner
     - untrimmed offset, largest magnitude (mV)
     - trimmed offset, largest magnitude (mV)
     - range margin (mV)
     - step at code 0 / 7 / 8 / 15 (mV)
     - codes found
   * - tt
     - 10.94 (sigma 4.10)
     - 1.81
     - 13.5
     - 3.4-4.1 / 2.6-3.4 / 2.7-3.2 / 2.3-2.7
     - 4 to 10
   * - ss_cold
     - 11.06 (sigma 4.12)
     - 2.04
     - 13.4
     - 3.5-4.5 / 2.8-3.5 / 2.7-3.2 / 2.2-2.7
     - 4 to 11
   * - ff_hot
     - 10.94 (sigma 4.11)
     - 1.50
     - 12.5
     - 3.1-3.8 / 2.5-3.1 / 2.6-3.1 / 2.2-2.6
     - 4 to 10
   * - fs_cold
     - 10.81 (sigma 4.07)
     - 1.12
     - 7.5
     - 2.1-2.8 / 1.9-2.5 / 1.8-2.2 / 1.6-2.0
     - 3 to 11
   * - sf_hot
     - 10.94 (sigma 4.09)
     - 2.19
     - 19.8
     - 4.8-5.6 / 3.5-4.1 / 3.7-4.2 / 3.1-3.9
     - 5 to 10

Every sample is inside the 4 mV limit at every corner. The 2 mV stretch goal is missed by one sample at ss_cold (2.04 mV) and one at sf_hot (2.19 mV), where the step at code 8 reaches 3.2 and 4.2 mV. The step spans 1.8 mV (fs_cold) to 4.2 mV (sf_hot) at code 8, outside the plan's 3 to 4 mV at both ends. The hysteresis was at most 0.625 mV in magnitude (tt and sf_hot).

The first-circuit runs below were made with the bitlines held by the sources and SAE at 1.3 ns, before the tail delay.

The hysteresis was at most 0.625 mV in magnitude at tt (sample 13) and 0.375 mV at the other corners. At 0.0625 mV resolution the 0.625 mV of sample 13 is 0.41 mV at code 1, while its other codes show at most 0.03 mV.

The half unit was measured in reads without mismatch at 0.05 mV resolution, against the step from code 8 to 9:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - step at code 8 (mV)
     - 3.29
     - 3.10
     - 3.29
     - 3.34
     - 3.23
   * - half unit (steps)
     - 0.50
     - 0.51
     - 0.46
     - 0.52
     - 0.46

Slice read bench (``benches/slice_read.sp``), the array's column with the slice, write 1, read, write 0, read, read the other row:

.. list-table::
   :header-rows: 1

   * - Corner
     - bits wrong
     - SAE to Q, worst (ns)
     - bitline differential before SAE, least (mV)
     - node behind the bitline at SAE (%)
     - bitlines apart at the edge after a write (mV)
   * - tt
     - 0
     - 0.59
     - 667
     - 21
     - 0.07
   * - ss_cold
     - 0
     - 1.06
     - 516
     - 34
     - 0.09
   * - sf_cold
     - 0
     - 0.80
     - 1026
     - 60
     - 0.07
   * - fs_hot
     - 0
     - 0.54
     - 610
     - 13
     - 0.08
   * - ff_hot
     - 0
     - 0.38
     - 876
     - 17
     - 0.06

The wordline in this bench is on for 0.6 ns before SAE, so the differentials are far above the 60 mV floor. The lighter node lets the bitline fall faster than before, so the node lags it by more at SAE. It lags most at sf_cold, where the read pulls the bitline below 0.6 V and the isolation PMOS starves. The written bitline reaches 0.4 to 2.0 mV at every corner.

March bench, whole macro with this slice in all 16 columns:

.. list-table::
   :header-rows: 1

   * - Corner
     - bits wrong
     - access (ns)
     - bitline differential at SAE (mV)
     - read energy, mean / largest (pJ)
     - trim codes
   * - tt
     - 0
     - 1.64
     - 252
     - 7.83 / 8.75
     - all 8
   * - ss_cold
     - 0
     - 2.53
     - 259
     - 6.49 / 7.18
     - all 8

The march runs of the previous slice in this checkout gave 10.82 pJ and 1.57 ns at tt, and 2.35 ns at ss_cold. At tt a calibration cycle now draws 6.9 to 7.5 pJ and a write 7.5 to 7.6 pJ.

Design failures met
-------------------

- A series pair of MIMs with nothing else on its middle node stopped the operating point (singular matrix). Every middle node now reaches a device junction.
- Off units with floating bottom plates were pumped to about 1.1 V by the loser's full swing, and a plate left at 0 V clamped on its junction while the node fell. This gave 3.75 mV of hysteresis at mid-code. Each unit now has a PMOS that holds its plate at the node.
- One minimum switch per weight did not scale its junction capacitance with the weight. The switch and restore device of a weight now have one minimum finger per unit, with the units' junctions summed.
- The SNB bank tied straight to the rails, against the SN bank behind buffers, gave 0.66 mV of offset at mid-code, and equal buffers for all weights gave a 27% larger step across the MSB. The SNB bank now uses the same buffers, and the buffers grow with the weight.
- A NOR of the sense node and SAE kept a series node whose level followed the last decision, and its coupling into the sense node gave -0.53 mV of hysteresis. Plain inverters now watch the nodes and SAE gates one stage later.
- The first half units, two 1 um MIMs in series, moved the offset by 0.6 of a step, and a floating middle node clamped on the first decisions after the operating point (+0.36 mV of hysteresis). With the switch in the middle of the pair its channel sat near VDD and it barely conducted (0.24 to 0.36 of a step). The half unit now has the unit cell at the bottom, a keeper on the middle node and 1.13 um MIMs, and the bank unit grew to 1.1 um.
- The 3 um isolation devices gave 132 ps of RC at ss_cold. Widening them cut the step at code 8 from 3.55 to 2.78 mV (6 um, tt), although the node grew by only a few fF. We attribute this to the SAE edge kicking the node through the isolation overlap and channel, because a node with more capacitance takes a smaller kick, which works against the trim. Delaying the tail by four inverters changed nothing. We settled on 5.5 um and went from eight fixed MIM units a node to four to restore the step.
- At ss_cold a decision a few tens of microvolts from its threshold was still resolving 2 ns after SAE, and the bench stopped on a mid-level ``dec``. The bench now reads ``dec`` just before CLK falls, at the controller's threshold.
- Halving the pair to 6 um with the old 1.2 um tail raised the step at code 8 from 3.3 to 4.8 mV and at code 0 to 6.4 mV (tt, no mismatch), because the current density and with it I/gm rose while the node shrank. The tail went to 0.5 um, which brought the step at code 8 back to 3.2 mV and cut the read energy a little further.
- With the fixed MIM units removed, the offset bench stopped on ``no such device`` because one of its mismatch probes named ``xfix_snb_0``. The probe now reads the first unit of the SNB bank.
- Narrowing the isolation devices from 5.5 to 3.5 um with the old pair raised the step at code 8 from 3.3 to 3.9 mV (tt), the SAE kick again. We kept 4 um, where the smaller node settles as fast as the old one did with 5.5 um, and the weaker tail takes the step back.
- The first energy bench asked for the source current (``[is]``) of the precharge and latch devices, which ngspice records for the kit's devices only with ``savecurrents``, and the run ended on an empty vector. The bench integrates the drain current (``[id]``) of the inner model instance.

Open points
-----------

- The step should be 3 to 4 mV at every code and corner. It is 2.8 to 3.6 mV at code 8 over the mismatch samples, but 4.1 to 5.4 mV at code 0 and 2.4 to 3.1 mV into code 15. Without fixed MIM the bank is a larger part of SN, so the spread over the code is a little wider than before. The samples land on codes 5 to 11, where the step is 2.9 to 4.0 mV.
- One tt sample shows 0.41 mV of hysteresis at code 1. Every code that the trim uses showed 0.2 mV or less, but the cause is not known.
- The bench holds SAE 1.06 ns after the edge at every corner, the timing block's delay at tt. At ss_cold the timing block fires it at 1.52 ns and at ff_hot at 0.85 ns. The bench also ends SAE and the precharge together with CLK, where the macro ends the precharge about 0.3 ns and SAE about 0.8 ns after CLK falls. Both happen after the decision is read.
- The slice now loads SAE with about 11.5 fF a column instead of 17.5 fF, and QEN with less as well. The SAE driver in the timing block (6 / 12 um for about 400 fF) can shrink, which would save a little more.
- WLEN charges 4 um of write driver gate in every read (0.016 pJ a column). A shared WLEN device at the bottom of both stacks would halve that. It was not done.
- In the slice read bench WEN falls 0.4 ns after the edge and WLEN rises at 0.5 ns, with 150 ps edges, so the two overlap for 50 ps after a write. No bitline disturbance was seen, but the timing block should keep WEN low before WLEN rises.
- The restore PMOS devices have their bodies on the sense node, so each bank needs its own n-well, which adds well capacitance to the node in the layout.
- The slice's wire estimates (``cw_sn``, ``cw_snb``, ``cw_bl``, ``cw_blb``) are guesses until the slice is drawn. With the fixed units gone the MIM array is smaller, so ``cw_sn`` may come out below its 8 fF.

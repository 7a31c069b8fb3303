Sense path and trim
===================

Every column ends in a column slice: a PMOS precharge and equalizer, a voltage-latch sense amplifier (VLSA) with a decision latch and a Q latch, two 4-bit MIM trim banks on the sense nodes, a half unit for calibration, the write driver and the buffers for the trim code, CALH and D. All of it runs from VDDP. The bank on SN follows the controller's code, the bank on SNB is held at 1000, and a higher code puts more capacitance on SN, which moves the decision at zero input towards ``dec`` = 1. We checked the sense in the offset bench: the offset falls by 2.5 to 4.8 mV for every code step at every corner.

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
     - n c0 c1 c2 c3 vss
   * - ``write_driver``
     - bl blb d db wen wlen vss
   * - ``column_slice``
     - bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp vss

``dec`` = 1 means SN resolved high, a read of '1' (BL above BLB). ``q`` follows the decision only in cycles with ``qen`` high and is reset low by ``qrst``. The inputs ``t0`` to ``t3``, ``calh`` and ``d`` each see one minimum inverter.

Sense amplifier
---------------

The PMOS isolation devices let SN and SNB follow the bitlines while SAE is low. SAE turns them off and turns on the NMOS tail. Two plain inverters watch the sense nodes, and NAND gates with SAE turn their outputs into the set and reset of the decision latch, so a write (SAE low, nodes pulled down with the bitline) never reaches ``dec``. The Q latch takes the same inverter outputs gated by ``qen``, and its reset by ``qrst`` wins over a set.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Reason
   * - isolation ``xiso_sn``, ``xiso_snb``
     - 5.5 / 0.15
     - Ron times the node is 41 ps at tt and 59 ps at ss_cold, under a tenth of the 0.8 ns from wordline to SAE.
   * - NMOS pair ``xn_sn``, ``xn_snb``
     - 12 / 0.3
     - 3.6 um^2 of gate for an untrimmed sigma of 3.4 mV (tt, 30 samples). The width keeps the pair near moderate inversion, so I/gm and the step per trim unit stay small.
   * - PMOS pair ``xp_sn``, ``xp_snb``
     - 2 / 0.3
     - They turn on only after the NMOS pair has decided, so their mismatch enters attenuated.
   * - tail ``xtail``
     - 1.2 / 0.15
     - A weak tail sets the pair's current density and with it the trim step.
   * - sense inverters
     - 0.84 N, 0.42 P
     - Switching point near 0.7 V, under the dip of the winning node.
   * - Q driver
     - 0.84 N, 1.68 P
     - Drives the iso gate input and its wire.

All other gates are minimum logic.

Trim banks and half unit
------------------------

A bank unit is a 1.1 um square ``cap_mim_m3_1`` (3.1 fF nominal) from the node to its own bottom plate, with a minimum NMOS from the plate to VSS and a minimum PMOS from the plate back to the node, both gated by the code bit. A weight of 2, 4 or 8 is that many unit cells with their gates tied, so the off-state parasitics scale exactly with the weight. An off unit has its plate held at the node by the PMOS, whose body is the node itself, so the plate neither floats nor clamps on a junction.

The half unit is two 1.13 um MIMs in series on SNB, with the same unit cell at the bottom, switched on by CALH. A keeper PMOS, off, gives the middle node a DC path referred to SNB. An identical half unit on SN stays off, so the nodes balance in reads. The off-state parasitics of a unit (mostly the channel of the restore PMOS) make its step smaller than its MIM, so two MIMs of the unit's size in series move more than half a step. We set the sizes by simulation: with 1 um everywhere the half unit moved 0.6 of a step, and with 1.1 um units a 1.1 um half pair moved 0.47 and a 1.3 um pair 0.67 of a step.

Each node also carries four fixed 1.1 um MIM units, so the banks and the fixed units make about half of the node. The rest is device and wire capacitance. With ideal node capacitors, an early sizing of the latch gave a step 19% lower at ss_cold and 20% higher at ff_hot than at tt, because its I/gm moves that way. The MIM is high at ss_cold and low at ff_hot, so the two partly cancel, and the step at code 8 now spans 2.8 to 3.6 mV over the five corners.

The bank buffers in the slice grow with the weight (0.42 um of NMOS per unit of weight), and the SNB bank is held at 1000 through the same buffers, so every gate line moves alike while the node falls.

Write driver and precharge
--------------------------

Each side of the write driver is a stack of three 2 um NMOS from the bitline to VSS: WEN next to the bitline, then the data gate, then WLEN. WEN is low in reads, so the inner nodes never share charge with a bitline. The driver pulls the bitline to 1 mV at sf_cold within the write window, with the sense node following through the isolation device.

The precharge devices are 1 um PMOS and the equalizer 0.6 um. The equalizer holds the pair together through a calibration SAE.

Offset bench
------------

``benches/offset.py`` is a command bench. It drives the slice's bitlines from sources through 1 kOhm and 24 fF, which stand for the column, loads ``q`` with 6 fF and ``dec`` with 10 fF, and brings every control through 500 Ohm with 100 to 150 ps edges. SAE fires 1.3 ns after the rising edge. Each run has two processes that include the same header and netlist in the same order, so they draw the same mismatch.

- The calibration process co-simulates the controller RTL (``benches/offset_cosim.sv`` around ``kimtrimsram_ctrl`` with one column) through ``d_cosim`` and Icarus in one transient of 14 cycles, with 2 ns of clock-to-output delay in the wrapper. The bench gates PCB, EQB and SAE with the controller's CAL, as the timing block does, and records CAL, CALH, the code and ``dec`` in every cycle.
- The search process keeps ngspice open in pipe mode and alters PWL sources between short transients. It first replays the calibration from PWL sources, then compares eight instance parameters that carry the mismatch draw with those of the calibration process, and stops with an error if any differs. It prints how many of the four decisions came out the same (``decisions_agree``). A decision within numerical noise of its threshold can differ between the processes, which happened in one of 50 samples (ss_cold).
- Every threshold is bisected to 0.25 mV, with a decision on 100 mV of the opposite sign before each test, as in the hysteresis method of Patel, Wright and Sachdev (Sense Amplifier Offset Characterisation and Test Implications for Low-Voltage SRAMs in 65 nm, section IV.B). The offset is the mean of the rising and falling thresholds and the hysteresis their difference. ``dec`` is read 0.2 ns before CLK falls at the controller's threshold of VDD/2.
- Offsets are measured at codes 0, 1, 7, 8, 9, 14, 15 and the code the controller found. The range margin is the smaller of offset(0) plus half the step from code 0 and half the step into code 15 less offset(15).

A sample takes about 40 s of one core: 4 s for the calibration and 36 s for 77 short transients.

Results
-------

Offset bench, schematic, fixed seeds (worst sample, or the range over the samples):

.. list-table::
   :header-rows: 1

   * - Corner, samples
     - untrimmed offset, largest magnitude (mV)
     - trimmed offset, largest magnitude (mV)
     - range margin (mV)
     - step at code 0 / 7 / 8 / 15 (mV)
   * - tt, 30
     - 7.81 (sigma 3.4)
     - 1.94
     - 16.4
     - 4.2-4.6 / 3.1-3.8 / 3.2-3.6 / 2.8-3.1
   * - ss_cold, 6
     - 4.94
     - 1.63
     - 16.8
     - 3.8-4.3 / 2.8-3.4 / 2.8-3.2 / 2.5-2.8
   * - ff_hot, 6
     - 5.06
     - 1.56
     - 19.3
     - 4.3-4.6 / 3.4-3.8 / 3.3-3.6 / 3.0-3.1
   * - sf_cold, 4
     - 4.06
     - 1.44
     - 19.8
     - 4.2-4.8 / 3.1-3.4 / 3.2-3.3 / 2.8-2.9
   * - fs_hot, 4
     - 4.31
     - 1.44
     - 20.8
     - 4.1-4.4 / 3.1-3.6 / 3.2-3.4 / 2.9-3.0

The hysteresis was at most 0.375 mV in magnitude (sf_cold) and 0.125 mV at the other corners. The half unit, measured in reads without mismatch at 0.05 mV resolution, moves the offset by 0.51 (tt), 0.54 (ss_cold) and 0.48 (ff_hot) of the step at code 8.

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
     - 0.54
     - 465
     - 17
     - 0.07
   * - ss_cold
     - 0
     - 0.87
     - 344
     - 26
     - 0.11
   * - sf_cold
     - 0
     - 0.72
     - 654
     - 47
     - 0.08
   * - fs_hot
     - 0
     - 0.48
     - 436
     - 13
     - 0.08
   * - ff_hot
     - 0
     - 0.37
     - 630
     - 13
     - 0.06

The wordline in this bench is on for 0.6 ns before SAE, so the differentials are far above the 60 mV floor. The node lags most at sf_cold because the read there pulls the bitline below 0.9 V, where the isolation PMOS starts to starve. The written bitline reaches 0.7 to 3.5 mV at every corner.

Without mismatch, the charge drawn through a bitline for a 10 mV step gives 84 fF at tt and 93 fF at ss_cold, of which about 10 fF is on the slice's own bitline side. The sense node is therefore about 75 fF at tt, and 16 of them swinging fully cost about 3.9 pJ per read at tt.

Design failures met
-------------------

- A series pair of MIMs with nothing else on its middle node stopped the operating point (singular matrix). Every middle node now reaches a device junction.
- Off units with floating bottom plates were pumped to about 1.1 V by the loser's full swing, and a plate left at 0 V clamped on its junction while the node fell. This gave 3.75 mV of hysteresis at mid-code. Each unit now has a PMOS that holds its plate at the node.
- One switch per weight did not scale its junction capacitance with the weight. Each unit now has its own switch pair.
- The SNB bank tied straight to the rails, against the SN bank behind buffers, gave 0.66 mV of offset at mid-code, and equal buffers for all weights gave a 27% larger step across the MSB. The SNB bank now uses the same buffers, and the buffers grow with the weight.
- A NOR of the sense node and SAE kept a series node whose level followed the last decision, and its coupling into the sense node gave -0.53 mV of hysteresis. Plain inverters now watch the nodes and SAE gates one stage later.
- The first half units, two 1 um MIMs in series, moved the offset by 0.6 of a step, and a floating middle node clamped on the first decisions after the operating point (+0.36 mV of hysteresis). With the switch in the middle of the pair its channel sat near VDD and it barely conducted (0.24 to 0.36 of a step). The half unit now has the unit cell at the bottom, a keeper on the middle node and 1.13 um MIMs, and the bank unit grew to 1.1 um.
- The 3 um isolation devices gave 132 ps of RC at ss_cold. Widening them cut the step at code 8 from 3.55 to 2.78 mV (6 um, tt), although the node grew by only a few fF. We attribute this to the SAE edge kicking the node through the isolation overlap and channel, because a node with more capacitance takes a smaller kick, which works against the trim. Delaying the tail by four inverters changed nothing. We settled on 5.5 um and went from eight fixed MIM units a node to four to restore the step.
- At ss_cold a decision a few tens of microvolts from its threshold was still resolving 2 ns after SAE, and the bench stopped on a mid-level ``dec``. The bench now reads ``dec`` just before CLK falls, at the controller's threshold.

Open points
-----------

- The step should be 3 to 4 mV at every code and corner. It is 2.8 to 3.6 mV at code 8, but 3.8 to 4.8 mV at code 0 and 2.5 to 3.1 mV into code 15. The bank's own units change C_SN by about 40% over the code range, and holding every code within 3 to 4 mV would need a node of several hundred fF.
- The trimmed offset stays under 2 mV in every sample run, but by little at tt (1.94 mV in sample 19, whose calibration decision at code 7.5 lay about 0.2 mV from its threshold). The half unit drifts from 0.48 to 0.54 of a step over the corners, and that drift adds directly to the residual.
- The bench holds SAE 1.3 ns after the edge at every corner. The offset depends on the SAE edge through the isolation kick, so it should be checked again with the timing block's SAE.
- In the slice read bench WEN falls 0.4 ns after the edge and WLEN rises at 0.5 ns, with 150 ps edges, so the two overlap for 50 ps after a write. No bitline disturbance was seen, but the timing block should keep WEN low before WLEN rises.
- The restore PMOS devices have their bodies on the sense node, so each bank needs its own n-well, which adds well capacitance to the node in the layout.
- The slice's wire estimates (``cw_sn``, ``cw_snb``, ``cw_bl``, ``cw_blb``) are guesses until the slice is drawn.

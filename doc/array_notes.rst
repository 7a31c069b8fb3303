Array and row decoder
=====================

The array holds 256 six-transistor cells in 16 columns of 16. A word is one row, so every column has its own bitline pair and its own sense amplifier, and there is no column multiplexer. The cells run from VDD and keep their data in power-down. The row decoder runs from the gated VDDP and drives the wordlines across the array. The always-on wordline clamps hold every wordline low while CLAMP is asserted.

Bitcell
-------

The cell uses the kit's ``nfet_01v8`` and ``pfet_01v8`` under logic rules. Node ``q`` faces ``bl``, so a stored '1' keeps ``bl`` high and discharges ``blb`` in a read.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Reason
   * - pass gates ``xpg0``, ``xpg1``
     - 0.42 / 0.35
     - Minimum width. The long channel costs about a quarter of the read current at tt and cuts the read bump by a third at the fast NMOS corner.
   * - pull-downs ``xpd0``, ``xpd1``
     - 0.84 / 0.15
     - Cell ratio 2 in width (4.7 in W/L) over the pass gate.
   * - pull-ups ``xpu0``, ``xpu1``
     - 0.42 / 0.25
     - The kit's short-channel PMOS leaks about 4 nA at ff_hot. At 0.25 um it leaks about 50 pA, and the weaker pull-up eases the write.

We swept the pass gate length from 0.15 to 0.5 um. Read current changes little up to 0.25 um and then falls steadily, while the read bump falls throughout. At 0.35 um the read current at ss_cold is still 2.6 times the 30 uA of the read-path budget.

Column and array
----------------

We estimate a logic-rule cell of 3.6 um along the wordline by 2.0 um along the bitline (7.2 um^2). Across the wordline the cell holds two NMOS diffusions and the PMOS pair in a shared n-well, so the well enclosure and the n-to-p diffusion spacing appear twice. Along the bitline it holds the wordline poly and two contacted gate pitches.

- Each bitline is 32 um of metal 1 (``cw_bl``, ``cw_blb``, 6.4 fF at 0.2 fF/um).
- Each wordline is a 58 um metal 2 strap contacted to the poly in every cell (``cw_wl<i>``, 11.5 fF). The strap resistance is about 50 Ohm, which gives a time constant of a few picoseconds against the row load, so the wire capacitance is lumped at the driver.

Row decoder
-----------

Each address bit passes an input inverter and a transmission-gate latch with a clocked keeper. The latch enable is NOR(CLK, WLEN), so a latch is open only while CLK is low and WLEN has fallen. WLEN is tapped at the far end of its wire, which keeps the latches closed until every wordline driver has seen WLEN fall. This covers the write of one word followed at once by another address, where the new address is already at the pins while the write wordline is still on.

Two 2-to-4 NAND predecoders (on A1:A0 and A3:A2) drive active-low predecode lines along the 16 rows. A NOR2 row gate selects the row, and the wordline driver is a NAND2 of the row select and WLEN followed by an inverter. WLEN sits on the NAND transistor next to the output, because the row select settles while CLK is low and WLEN is the late input.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS / PMOS W (um), L = 0.15 um
     - Reason
   * - inverters, latch
     - 0.42 / 0.84
     - Light local loads.
   * - keeper (four-high)
     - 0.42 / 0.42
     - Off while the latch is open, so it never fights the input.
   * - predecoder NAND2
     - 0.84 / 0.84
     - Drives four row gates and 6.4 fF of predecode wire.
   * - row NOR2
     - 0.42 / 0.84
     - Settles while CLK is low and is not on the access path.
   * - enable NAND2
     - 1.0 / 0.84
     - Pulls the driver gate down quickly when WLEN rises.
   * - wordline driver
     - 1.0 / 1.5
     - About 40 fF of wordline (array, clamp and driver drains) in under 0.3 ns at ss_cold, and small enough for the clamp to win.

Wire estimates inside the decoder are ``cw_wlen`` (10 fF, 50 um of metal 2 from the timing block along the rows) and one ``cw_pa<k>b`` or ``cw_pb<k>b`` of 6.4 fF on each predecode line.

Wordline clamps
---------------

Each wordline has one always-on NMOS of 3 um by 0.15 um to VSS, gated by CLAMP from the VDD domain. It must hold a wordline below 0.2 V against a driver that is fully on, which is the case on a wake-up with the decoder not yet reset. The strongest driver against the weakest clamp is a fast PMOS and slow NMOS at high supply and high temperature, which is fs_hot in this kit. When CLAMP is low the clamp adds about 3 fF of drain to the wordline and leaks only while its wordline is high.

Kit corner names
----------------

In the kit's models the ``sf`` section has the faster NMOS and the slower PMOS (at 1.8 V and 27 C, NMOS drive +8% and PMOS drive -13% against ``tt``), and ``fs`` is the reverse. The hard case for a write (slow NMOS, fast PMOS) is therefore fs, and the hard case for a read disturb (fast NMOS, slow PMOS) is sf. The named corners keep their process letters as the kit defines them. We ran the write at fs, -40 C and 1.62 V, and the read disturb at sf, 85 C and 1.98 V, in addition to the named corners.

Measured figures
----------------

All figures are from the schematics with junction areas and the wire estimates above. The bitcell testbench holds the read cell's bitlines at VDD, writes through a three-NMOS stack of 1.5 um devices on a 30 fF bitline, and ramps a bitline slowly to find the write trip point.

.. list-table:: benches/bitcell.sp
   :header-rows: 1

   * - Corner
     - i_read_ua
     - read_bump_mv
     - i_leak_cell_na
     - i_leak_bl_na
     - write_ns
     - write_trip_mv
   * - tt
     - 104.3
     - 114.5
     - 0.012
     - 0.0020
     - 0.262
     - 597
   * - ss_cold
     - 79.1
     - 90.0
     - 0.009
     - 0.0016
     - 0.309
     - 513
   * - ff_hot
     - 133.3
     - 138.1
     - 0.104
     - 0.0129
     - 0.227
     - 654
   * - fs_hot
     - 102.5
     - 130.5
     - 0.146
     - 0.0034
     - 0.309
     - 525
   * - sf_cold
     - 106.9
     - 98.1
     - 0.009
     - 0.0016
     - 0.229
     - 642
   * - fs, -40 C, 1.62 V
     - 83.4
     - 89.1
     - 0.009
     -
     - 0.309
     - 459
   * - fs, 85 C, 1.62 V
     - 62.9
     - 98.6
     - 0.119
     -
     - 0.418
     - 400
   * - ss, 85 C, 1.62 V
     - 58.7
     - 98.6
     - 0.017
     -
     - 0.415
     - 458
   * - sf, 85 C, 1.98 V
     - 123.6
     - 139.4
     - 0.071
     -
     - 0.230
     - 719

No cell flipped in a read and every write completed (``read_flipped`` and ``write_failed`` are 0 in every run). The cell leakage is the larger of two cases, bitlines at VDD and bitlines at VSS. At 0.146 nA a cell the 256 cells draw about 37 nA, far inside the 1 uA share of the power-down budget. The leakage of 15 unselected cells onto a bitline is about 0.05 nA at fs_hot, against a read current of 102 uA.

Mismatch at the memory corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The rows ``bitcell_read_stability`` and ``bitcell_writability`` of ``signoff/kimtrimsram.toml`` run the same bench over 30 fixed-seed mismatch samples at fs_cold (slow NMOS, fast PMOS, 1.62 V, -40 C), where the write is hardest, and at sf_hot (fast NMOS, slow PMOS, 1.98 V, 85 C), where the read disturb is hardest. Every device of the cell is its own instance, so each draws its own mismatch. Runs bc_fs_cold and bc_sf_hot (``signoff sim signoff/kimtrimsram.toml bitcell --corner C --samples 30``, uncommitted tree after commit dc421e5):

.. list-table:: benches/bitcell.sp, 30 samples
   :header-rows: 1

   * - Corner
     - read_flipped
     - write_failed
     - read_bump_mv
     - write_trip_mv
     - i_read_ua
   * - fs_cold
     - 0 of 30
     - 0 of 30
     - 75 to 102
     - 414 to 485
     - 73 to 90
   * - sf_hot
     - 0 of 30
     - 0 of 30
     - 125 to 152
     - 669 to 750
     - 114 to 131

The largest read bump, 152 mV at sf_hot, leaves the stored 0 far below the switching point of the other inverter, and the lowest write trip, 414 mV at fs_cold, still lies well above ground, where the write driver takes the bitline. The write trip and the read bump are printed as reported figures beside the two rows.

The column testbench reads row 5 of one column that stores a '1' among fifteen '0's and of one that stores the reverse. The bitlines are precharged by PMOS devices in the testbench, and a stand-in for the column slice loads each bitline (precharge, equalizer, write driver drains, 6 fF of wire and a 90 fF sense node behind a 3 um isolation PMOS). Times are taken from the wordline's 50% crossing, and each figure is the smaller of the two patterns. A third column with every wordline off is discharged by 10 uA to measure the capacitance of the cells and wire alone.

.. list-table:: benches/column_read.sp
   :header-rows: 1

   * - Corner
     - bl_diff_100ps_mv
     - bl_diff_400ps_mv
     - node_diff_400ps_mv
     - bl_rate_mv_per_ps
     - t_120mv_ps
     - c_bl_ff
   * - tt
     - 127.0
     - 423.7
     - 290.7
     - 0.99
     - 95
     - 10.9
   * - ss_cold
     - 100.7
     - 351.3
     - 206.1
     - 0.84
     - 118
     - 11.4
   * - ff_hot
     - 159.3
     - 524.4
     - 385.8
     - 1.22
     - 78
     - 10.4
   * - fs_hot
     - 116.6
     - 390.3
     - 291.8
     - 0.92
     - 103
     - 11.5
   * - sf_cold
     - 149.5
     - 572.4
     - 268.0
     - 1.30
     - 84
     - 10.3
   * - ss, 85 C, 1.62 V
     - 74.2
     - 240.7
     - 158.4
     - 0.57
     - 172
     - 11.4

The two patterns give the same differential to the printed 0.01 mV, because the leakage of the unselected cells is six orders below the read current. The high bitline rises by 9 to 15 mV as the wordline couples into it.

The decoder testbench drives the decoder into the full array (every cell storing '0', the heaviest row load) and the clamps. The address counts through all 16 words and moves to the next word 0.2 ns after each rising edge, at the end of its hold window. Even cycles are writes, with WLEN falling 0.3 ns after CLK falls, and odd cycles are reads, with WLEN falling 2 ns after the edge. A final cycle asserts CLAMP on a selected word.

.. list-table:: benches/decoder.sp
   :header-rows: 1

   * - Corner
     - wl_rise_ns
     - wl_fall_ns
     - wl_errors
     - wl_unselected_max_mv
     - c_wlen_ff
     - clamp_wl_mv
   * - tt
     - 0.190
     - 0.176
     - 0
     - 0.31
     - 37.0
     - 74
   * - ss_cold
     - 0.281
     - 0.246
     - 0
     - 0.27
     - 35.5
     - 41
   * - ff_hot
     - 0.154
     - 0.139
     - 0
     - 0.48
     - 38.2
     - 98
   * - fs_hot
     - 0.163
     - 0.159
     - 0
     - 0.42
     - 38.3
     - 121
   * - sf_cold
     - 0.268
     - 0.217
     - 0
     - 0.25
     - 35.2
     - 36
   * - ss, 85 C, 1.62 V
     - 0.254
     - 0.239
     - 0
     - 0.33
     - 36.7
     - 76

``wl_rise_ns`` and ``wl_fall_ns`` run from WLEN at 50% to the wordline at 50% and are the worst of the 16 words. ``wl_errors`` counts selected wordlines that stayed below 90% of VDD and unselected ones that rose above 0.2 V.

The clamp testbench holds a selected wordline with WLEN high and CLAMP asserted, then releases it. The wordline carries the row load that the wordline testbench measures. fs_hot is the worst of the runs below.

.. list-table:: benches/clamp.sp
   :header-rows: 1

   * - Corner
     - clamp_wl_mv
     - clamp_fight_ua
   * - tt
     - 74
     - 274
   * - fs_hot
     - 121
     - 384
   * - fs, -40 C, 1.62 V
     - 56
     - 220
   * - fs, -40 C, 1.98 V
     - 77
     - 373
   * - fs, 27 C, 1.62 V
     - 75
     - 235
   * - fs, 27 C, 1.98 V
     - 99
     - 379
   * - fs, 85 C, 1.62 V
     - 94
     - 247

The wordline testbench drives one row of the array, with every cell storing '0', through 500 Ohm and integrates the charge. ``c_wl_ff`` (cells and wire, without the driver and clamp drains) is 32.0 fF at tt, 31.7 fF at ss_cold, 32.3 fF at ff_hot and 32.0 fF at fs_hot.

Design failures
---------------

- The first cell had a 0.15 um pass gate. It read 144 uA at tt and its read bump reached 219 mV at sf, 85 C and 1.98 V. A 0.35 um pass gate brought these to 104 uA and 139 mV and raised the worst write trip point.
- With a 2 um driver PMOS the clamp held the wordline at 163 mV at fs_hot, only 37 mV inside the limit. A 1.5 um driver brought it to 121 mV, and the wordline rise at ss_cold grew from 0.23 ns to 0.28 ns, still well inside the 0.5 ns budget.

Open items
----------

- The read current is well above the 30 uA of the read-path budget, and the bitline is lighter than the 30 fF assumed there, so the differential grows at 0.6 to 1.3 mV/ps. SAE must come early after the wordline to keep the swing near the 100 to 250 mV target. A longer pass gate would lower the current, at the cost of wordline load.
- Read current is lowest and the write slowest at slow process, 85 C and 1.62 V, which is not a named corner.
- The write in the bitcell testbench uses a stand-in stack of 1.5 um devices, weaker than the write driver of the column slice.
- The decoder testbench takes 6 to 7 minutes a corner, of which about 1 minute goes to reading its 1,800 devices.

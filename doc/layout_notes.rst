Column slice layout
===================

One column slice is drawn by ``layout/column_slice.py``, a gdstk script of its own that places the devices in rows, joins them on fixed metal tracks and writes ``build/layout/column_slice.gds``. ``make layout`` runs it, and ``layout/plot_layout.py`` draws ``doc/column_slice.png`` from the GDS. The slice is 37.6 um wide and about 1990 um^2 in all. It is not pitched to the bitcell column yet; the pitched floorplan is below.

.. image:: column_slice.png
   :width: 45%

Floorplan
---------

From the bottom up the slice holds the MIM array, then five rows of devices, each with VSS at its foot and VDDP at its top:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - bank
     - the series and tie PMOS of the trim bank on SN, of the reference on SNB and of both half units, and the tie of the half unit's middle plate, n-well on VDDP
   * - buffers
     - the trim code, CALH and D buffers
   * - latch
     - the isolation PMOS, the kick dummies, the sense inverters, the cross-coupled pairs with the tail, and the kick driver
   * - logic
     - the decision and Q latches, the tail delay and the tail gate
   * - bitline
     - the write driver stacks, the precharge and the equalizer

Every net of a row runs on a metal 2 track over the row, and nets that join rows run on metal 3 lines. The sense nodes leave the latch on metal 4 straight down to the bank row, so they never cross the array. Every port is labelled on metal in the top cell. The bank and latch rows have their tracks fixed by hand. In the latch row SAE runs between SN and SNB, and each sense node's other neighbour is its own inverter's output.

Matching
--------

- The NMOS pair is split into two fingers a side, placed ABBA in one row, and the PMOS pair likewise. Each side's drains lie outside its diffusion, so SN and SNB carry the same junctions. The kick dummies sit beside the isolation devices, one mirrored on each side.
- The MIM array is 14 by 5 sites with a ring of dummies. The SN bank fills the left half of the 12 by 3 core, and the units of weight 2, 4 and 8 have their centroid at the half's centre. The reference on SNB has no units, so the right half of the core holds dummies, and the buses of its switched nodes run there as the mirror of the bank's, without straps, so both sides carry nearly the same switched-node wiring (3.0 / 2.9 / 8.3 / 8.3 fF on SN against 3.0 / 2.5 / 7.6 / 6.9 fF on SNB for weights 1 to 8).
- The five balance units on SNB (1.12 x 1.6 um) take the right half of the top ring row and rise straight to the bank row. A wider unit breaks the 1.2 um spacing of the ring's bottom plates, so they grow in height, into the room below the bank row.
- The half unit's series pair sits at the left end: its upper unit in the top ring row rises to the bank row, and its lower unit in the core, two sites below, reaches the middle plate's tie on a bus in the gap next to the ring. The SNB half unit's node runs as far the other way on its track and down a metal 4 stub beside the ring, so the pair makes about half of a weight-1 step (``sense_notes.rst``).
- QEN fires in reads and not in calibration, so its logic-row track runs past BLB's line as it runs past BL's. The bitlines' metal 3 lines sit 0.8 um clear of the Q latch's QEN gate.
- Every bottom plate but the pair's middle plate is on VSS, joined up the columns and along the ring rows into one grid at least as wide as a plate, because Magic takes any other metal 3 edge within 1.34 um of a MIM for unrelated metal.

Extraction
----------

``signoff extract signoff/column_slice.toml column_slice`` extracts the drawn slice with capacitance only and matches it to the schematic. The extracted slice has 205 device instances (135 MOS and 70 MIM, 48 of them dummies) against 218 before the trim was changed; the held bank's MIMs and buffers left, and the dummies, their driver, the half units and the balance units came. A whole-macro march run with 16 extracted slices peaked at 3.81 GB resident at tt and at ss_cold (``/usr/bin/time -v`` around ``signoff sim signoff/kimtrimsram.toml march --corner ss_cold,tt`` on the tree of commit 788fdb4), against 4.0 GB before, so five still run at once on this machine's 23 GB.

.. list-table:: extracted wiring capacitance, fF (sum of the coupling and ground capacitors on the net)
   :header-rows: 1

   * - Net
     - first drawing, bottom-plate switches
     - top-plate drawing, held bank on SNB
     - present drawing, reference on SNB
   * - SN
     - 36.0
     - 14.9
     - 16.1
   * - SNB
     - 35.6
     - 14.4
     - 19.5
   * - SN to VSS alone
     - 14.4
     - 2.6
     - 2.8
   * - switched node on SN, weight 1 / 2 / 4 / 8
     - 7.5 / 14.5 / 21.8 / 30.1
     - 2.3 / 3.3 / 7.4 / 7.6
     - 3.0 / 2.9 / 8.3 / 8.3
   * - switched node on SNB, weight 1 / 2 / 4 / 8
     -
     - 2.3 / 3.3 / 7.4 / 7.6
     - 3.0 / 2.5 / 7.6 / 6.9
   * - ``half_sn_x`` / ``half_snb_x`` / ``half_sn_y``
     -
     - 0.9 / 0.9 / -
     - 4.4 / 4.5 / 3.4
   * - ``kick_g``
     -
     -
     - 5.9
   * - SAE
     - 13.9
     - 13.6
     - 15.2
   * - BL / BLB
     - 8.1 / 6.6
     - 8.1 / 6.6
     - 7.2 / 6.8

The ``column_slice`` configuration (kind analog, tt, ss_cold and ff_hot) checks the slice alone: Magic and KLayout DRC with zero errors, an LVS match, and two reads of 60 mV of opposite sign on the extracted slice, whose SAE-to-Q time must stay within 2.7 ns (4 ns of access less the 1.3 ns from the clock edge to SAE). The planted fault ``tests/faults/trim_unit_wrong_plate.patch`` straps the weight-1 unit of the SN bank to the SNB reference's weight-1 switched node and must fail LVS.

Pitched floorplan
-----------------

The next drawing is two column pitches wide, 7.2 um. The slices of odd columns sit on one side of the array and those of even columns on the other, and each side holds eight slices in 57.6 um, the width of the array. This section places the rows, lines and MIM units of that drawing and estimates the wiring that it puts on the sense nodes, SAE and the trim. It was laid out for the schematic as it stood while the trim was being changed, with the reference on SNB and six fixed units on SNB, and it holds the circuit that was settled on: the kick dummies on their own line ``kick_g`` with a two-inverter driver in the tail row, five fixed units, and the half unit's series pair on SN. The count and size of the fixed units is the pitched drawing's to set, because its wiring on SNB differs from the present drawing's.

The MIM units set the width. The kit keeps ``capm`` 0.84 um apart, but it also keeps the bottom plates, taken as ``capm`` grown by 0.14 um, 1.2 um apart (rule capm.2b). A 1 um unit therefore needs a pitch of at least 2.48 um, and two columns of units fit in 7.2 um where three would need 7.44 um. At one column pitch (3.6 um) the slice would hold a single column of units and need two rows for the latch pair, and the slice and its sense nodes would be about twice as long.

Rows
^^^^

From the array edge outward the slice holds the rows below. The heights come from the present drawing's row generator with 16 columns of 0.43 um across the slice. The decision and buffer rows follow its row formula, and a bank row is two of its single-type rows sharing one rail.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
     - Columns
     - Height (um)
   * - driver
     - write-driver stacks, one chain of six NMOS 2/0.15
     - 13
     - 4.45
   * - precharge
     - precharge PMOS 2 x 1/0.15 and equalizer 0.6/0.15
     - 9
     - 3.45
   * - isolation
     - isolation PMOS 4/0.15 and kick dummy 3/0.15 on each side, mirrored, with the bitlines in the middle
     - 10
     - 6.45
   * - tail
     - tail delay pair (L = 0.35 um), tail NAND2 and inverter
     - 15
     - 3.29
   * - latch
     - NMOS pair 4 x 3/0.3 in ABBA, PMOS pair 4 x 0.5/0.3, tail 0.5/0.15 between the halves
     - 15
     - 5.53
   * - sense
     - sense inverters at the two ends, SAE NAND2 pair between them
     - 15
     - 3.29
   * - decision, 3 rows
     - decision latch, Q latch and D buffer
     - about 42
     - 10.5
   * - gap
     - keeps the decision rows' metal 3 1.2 um from the first MIM plate
     -
     - 1.5
   * - bank 1
     - weight-1 switch and tie, both CALH half units
     - 9
     - 6.8
   * - bank 2
     - switches of weight 8 (two 1.68 um fingers), weight 4 (1.68 um) and weight 2 (0.84 um) and their ties
     - 15
     - 8.8
   * - buffers, 3 rows
     - code and CALH buffers
     - about 44
     - 13.65

Each bank row holds the bank's strip on SN and the reference's strip on SNB as mirror images about one line of gate contacts, and both sides share every gate. The weights are drawn as a few wide fingers, as in the present drawing. One 0.42 um finger a unit would need a third bank row, which puts 3.7 fF more on each sense node and 20 more devices in the extracted slice.

The slice is 70.7 um long and 509 um^2 in all, against 2197 um^2 now, and each side's row of eight slices is 57.6 um by 70.7 um.

MIM block
^^^^^^^^^

The MIM block lies over the two bank rows and the buffers. The rows under it use li, metal 1 and metal 2 only, with metal 1 tracks along the rows and metal 2 lines across them. The block has two columns of units, at 1.3 and 5.9 um from the slice's edge, and 13 rows at a pitch of 2.5 um. The neighbouring slice is mirrored, and across the row the columns alternate 2.6 and 4.6 um apart. Every ``capm`` is then 1.5 um or more from the next, and the bottom plates are 1.22 um apart along the slice. Between the columns a strip from 3.14 to 4.06 um lies 1.2 um from both plates and may carry metal 3. Each unit's top plate reaches metal 2 there through its own strap and via stack, and no strap has to cross the line of another weight. With the columns at 1.8 and 5.4 um, four metal 4 buses fit between them, but buses that all start at the bank's end of the block cannot reach four weights placed about one centroid without a crossing.

.. list-table:: MIM sites from the bank rows outward (L at 1.3 um, R at 5.9 um)
   :header-rows: 1

   * - Row
     - L
     - R
   * - 0
     - half unit on SN, upper MIM of the series pair
     - half unit on SN, lower MIM of the series pair
   * - 1 to 3
     - fixed on SNB
     - fixed on SNB
   * - 4, 5
     - weight 8
     - weight 8
   * - 6
     - weight 4
     - weight 4
   * - 7
     - weight 1
     - weight 2
   * - 8
     - weight 2
     - dummy
   * - 9
     - weight 4
     - weight 4
   * - 10, 11
     - weight 8
     - weight 8
   * - 12
     - dummy
     - dummy

Every weight is point-symmetric about the middle of rows 4 to 11. The weights 2, 4 and 8 share one centroid, and the single weight-1 unit sits next to it with a dummy at its mirror site. The fixed units and the half unit keep row 4 away from the block's near edge and the dummy row keeps row 11 from its far edge. Every bottom plate but the middle node of a series half unit is on VSS and joined up its column by metal 3 as wide as the plates, which also shields the metal 2 lines under them. The two end slices of each row need a column of dummies beyond their outer column. The block holds 26 sites, against 70 in the present drawing.

Each switched node runs on metal 2 from its bank row to its farthest unit, 15.3 um for weight 1, 10.0 um for weight 2, 12.5 um for weight 4 and 17.5 um for weight 8. The reference's switched nodes get lines of the same length with the same neighbours, mirrored on the SNB side of the middle. The lines and the bank rows' wiring therefore load both nodes while a weight is on, and a weight moves the decision by its MIMs and by one strap and via stack a unit (0.61 fF), which scales exactly with the weight.

Lines
^^^^^

Seven control lines run along the row on metal 2 and the supplies on the rows' metal 1 rails. The lines along the slice are listed below.

.. list-table::
   :header-rows: 1

   * - Line
     - Metal
     - Where
   * - VDDP, VSS
     - 1
     - rails of every row, shared with the neighbouring slices
   * - PCB, EQB, WEN, WLEN, SAE, QEN, QRST
     - 2
     - tracks along the row through every slice, WEN and WLEN over the driver row, PCB and EQB over the precharge row, SAE over the isolation and sense rows (joined at the ends of the row), QEN and QRST over the decision rows
   * - SN, SNB
     - 4, then 2
     - 1.1 um from the slice's edges, on metal 4 from the isolation row to the gap and on metal 2 under the plates through the bank rows
   * - VSS shield
     - 4
     - on the slice's edges, shared with the neighbouring slice
   * - BL, BLB
     - 3
     - at 2.5 and 4.7 um from the array edge to the isolation row, with VSS at 1.8 and 5.4 um and VDDP at 3.6 um
   * - SAE drop, ``kick_g``, ``tail_g``
     - 3
     - isolation row to tail row, tail row to each kick gate, tail row to latch
   * - ``dw``, ``dbw``
     - 3
     - D buffer to the driver row
   * - switched nodes, half unit, fixed units
     - 4, 3, 2
     - strap to the middle strip, via stack, line to the bank rows
   * - buffer outputs (10)
     - 2
     - buffers to the bank rows' gates, under the plates
   * - ``t0`` to ``t3``, ``calh``, ``d``, ``dec``, ``q``
     - 2 and 3
     - the slice's outer edge to the buffers and decision rows

SN and SNB are mirror images about the middle of the slice, of the same length and with the same neighbours. The VSS shield lies 0.8 um from each and keeps the neighbouring slice's sense node away. Each bitline runs between a VSS and a VDDP line and crosses only the tracks of the driver, precharge and isolation rows. Of these only SAE and WLEN move near the decision, SAE at the isolation gates that already couple it into the bitlines and WLEN at the foot of the write stacks. ``kick_g`` reaches the kick gates by two drops at the sides of the slice and never crosses a bitline.

Capacitance estimates
^^^^^^^^^^^^^^^^^^^^^

We measured the capacitance per length by adding probe lines of two lengths to the present drawing (commit 0505daf) and extracting it with the Magic script that ``signoff extract`` runs, capacitance only, with every coupling kept. A figure is the difference of the probe's total capacitance, to ground and to every other net, over the difference of its length. The metal 3 and metal 4 probes run up the bank and buffer rows at 9.2 um, the MIM probe up the free gap beside the ring of dummies, the plate probe under the ring column's plates and the track probe along a free track of the logic row (one pair of runs a line, such as ``m4_rows_long`` and ``m4_rows_short``).

.. list-table:: capacitance per length, lines 0.3 um wide on metal 3 and 4 and 0.28 um on metal 2 unless noted
   :header-rows: 1

   * - Line
     - fF/um
   * - metal 4 over device rows, alone
     - 0.104
   * - metal 4 over device rows, VSS metal 4 0.9 um away on one side
     - 0.133
   * - metal 4 over device rows, VSS 0.45 um away on one side
     - 0.152
   * - metal 4 over device rows, VSS 0.45 um away on both sides
     - 0.204
   * - metal 4 over device rows, VSS 0.3 um away on both sides
     - 0.234
   * - metal 4 between MIM columns, alone
     - 0.163
   * - metal 4 between MIM columns, VSS 0.3 um away on both sides
     - 0.246
   * - metal 3 over device rows, other lines 0.45 to 0.55 um away
     - 0.162
   * - metal 3 over device rows, other lines 0.3 um away on both sides
     - 0.237
   * - metal 2 track over a logic row between used tracks (0.46 um pitch)
     - 0.213
   * - metal 2 under a VSS plate, alone
     - 0.155
   * - metal 2 (0.14 um) under a VSS plate, lines 0.18 um away on both sides
     - 0.243

A via stack from metal 2 to metal 4 with its pads adds 0.28 fF. A fit over the 13 nets of the present drawing that stay within one row gives 0.216 fF/um of track and 0.44 fF a pin (stub, contacts and field poly).

The wiring inside the planned rows was measured in the same way. The driver, precharge, isolation, tail, latch and sense rows and the SN strips of the two bank rows were rebuilt with the present drawing's row generator at 16 columns, with their metal 3 and metal 4 lines, and extracted alone (runs ``sketch`` and ``merged``). SNB mirrors SN. Each estimate adds to these rows the runs that they leave out, at the figures above. ``spice/make_planned_slice.py`` holds every estimate as that sum.

.. list-table:: wiring capacitance, fF (sum of the coupling and ground capacitors on the net)
   :header-rows: 1

   * - Net
     - present drawing
     - pitched floorplan
     - parts of the estimate
   * - SN
     - 14.9
     - 15.5
     - rebuilt rows 12.9, the VSS shield along 14.3 um, 10.5 um of metal 4 past the decision rows, 3.5 um of metal 2 between the bank rows' SN strips, one via stack
   * - SNB
     - 14.4
     - 20.3
     - as SN, and 4.8 for the straps and the 5.3 um line of the six fixed units
   * - SAE
     - 13.6
     - 5.3
     - tracks across the isolation and sense rows and the drop to the tail row
   * - tail
     - 5.7
     - 4.2
     - latch row
   * - ``kick_g``, the kick gates' line
     - 1.7
     - 6.4
     - tail row, two drops and both kick gates
   * - switched node on SN, weight 1 / 2 / 4 / 8
     - 2.3 / 3.3 / 7.4 / 7.6
     - 4.6 / 4.0 / 5.6 / 10.2
     - bank rows, 0.61 a unit, line to the farthest unit
   * - switched node on SNB, weight 1 / 2 / 4 / 8
     - 2.3 / 3.3 / 7.4 / 7.6 (bank held at 1000)
     - 4.0 / 2.7 / 3.2 / 5.3 (reference)
     - bank rows and the mirrored line
   * - ``half_sn_x``
     - 0.9
     - 1.7
     - bank row, 2.2 um line and the upper unit's strap
   * - ``half_snb_x``
     - 0.9
     - 1.1
     - bank row and a 2.2 um line mirroring SN's
   * - ``half_sn_y`` (two MIMs in series)
     -
     - 1.3
     - 3.6 um strap to the second MIM, its via stack, one junction's pin
   * - BL / BLB
     - 8.1 / 6.6
     - 5.0 / 5.0
     - driver, precharge and isolation rows and the metal 3 line from the array

- The sense nodes do not get lighter. Each runs about 36 um from the isolation devices to the bank, and the narrower rows only make up for the length. The 10.5 um past the decision rows cost 1.4 fF a node, which is less than taking ``lo_sn``, ``lo_snb``, ``dec_setb`` and ``dec_rstb`` across the bank rows (about 2.6 fF a line, and two of the four switch in every read).
- The latch row couples SN and SNB by 3.1 fF (2.8 fF now), and ``kick_g`` couples 0.77 fF into SN and 0.72 fF into SNB, which adds to the kick that the dummies take back.
- With the reference on SNB the bank rows' wiring and the switched-node lines cancel between the nodes. A half unit of one MIM then moves the decision by a MIM and 0.61 fF, as a weight-1 unit does, and half a step needs two MIMs in series.
- The mirrored lines load both nodes by 5.3 fF at code 8 and by 15.2 fF at code 15. The steps therefore shrink towards the top of the code by about that share of the node. The present drawing puts 20.6 fF on SN alone over the same range.
- Over the buffers, metal 2 carries the eight switched-node lines and three port lines beside the buffers' own, close to the 15 lines at 0.46 um that 7.2 um holds. The drawing may have to narrow the pitch of the switched-node lines.
- The extracted slice will hold about 160 devices (26 MIM sites) against 218 now.

Planned netlist
^^^^^^^^^^^^^^^

``spice/make_planned_slice.py`` reads the files that the models configuration lists for the ``column_slice`` cell from ``spice/`` and writes copies with the same names to ``build/planned/``. In each copy every estimate is a capacitor from its net to VSS at the end of its subcircuit, with its reason beside it. A net that is not in its subcircuit, a subcircuit without VSS or a missing file stops the script. With the models configuration's ``slice_dir`` set to ``build/planned`` (``signoff sim signoff/kimtrimsram.toml BENCH --schematic -D slice_dir=build/planned``) a bench simulates the slice with these estimates.

.. list-table:: slice_read at tt on the schematic of the working tree after commit 0505daf (runs ``sr_base`` and ``sr_planned``)
   :header-rows: 1

   * - Figure
     - schematic
     - with the estimates
   * - SAE to Q, worst (ns)
     - 0.82
     - 1.05
   * - bitline differential before SAE, least (mV)
     - 722
     - 523
   * - bits wrong
     - 0
     - 0

The bench keeps the wordline on for a fixed time, and the heavier bitlines and sense nodes show as a smaller differential.

Read energy
^^^^^^^^^^^

SAE carries 28 fF a column on the present drawing, 13.6 fF of it wire (Design notes, Access and read energy on the extracted slice). On the pitched floorplan it carries 19.7 fF, or 35 fC a slice at 1.8 V against 50 fC. The changes below are per read of 16 columns at tt, with the losing node and the tail swinging fully and a bitline falling by 0.5 V.

.. list-table::
   :header-rows: 1

   * - Net
     - present drawing (fF)
     - pitched floorplan (fF)
     - read energy (pJ)
   * - SAE, per slice
     - 28
     - 19.7
     - -0.43
   * - sense-node wiring at code 8, SN / SNB
     - 22.5 / 22.0
     - 25.7 / 25.6
     - +0.18
   * - ``kick_g``
     - 1.7
     - 6.4
     - +0.24
   * - tail
     - 5.7
     - 4.2
     - -0.08
   * - BL / BLB
     - 8.1 / 6.6
     - 5.0 / 5.0
     - -0.03
   * - total
     -
     -
     - -0.12

The pitched row takes the present drawing's 10.94 pJ to about 10.8 pJ, still over 10 pJ, and the losing node's swing stays the lever. Each line along the row is 57.6 um on each side, 115 um in all, where the present drawing's row implies 600 um and the timing block's estimates assume 60 um (12 fF). The slices' own tracks are now that line (2.0 to 3.1 fF a slice for PCB, EQB, WEN and WLEN in the rebuilt rows), and the timing block's estimates should cover only the run from the timing block to the ends of the two rows.

Open items
----------

- The slice is far wider than a bitcell column, and its wiring costs read energy in the macro and cost access time until the SAE timing was shortened (``design_notes.rst``). A drawing pitched to the column, with the logic gates that SAE and the sense inverters drive placed together, is the next step.
- The decision couples into the bitlines through the drawn wiring, which the bitline disturbance row sees. The largest term is BL to the output of the SN sense inverter (1.0 fF), whose metal 3 line runs 0.75 um from BL's, against 0.26 fF on the BLB side. Moving that line 4.5 um away cut the term to 0.3 fF, but the tracks of the latch row were then assigned differently and SAE coupled 1.69 fF into SN against 0.98 fF into SNB, so the untrimmed offsets moved by about -20 mV and the trimmed offset reached 25 mV in a crossing run. The move was taken back. Such a change needs the latch row's tracks fixed by hand, as the bank row's are.

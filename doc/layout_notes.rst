Column slice layout
===================

One column slice is drawn by ``layout/column_slice.py``, a gdstk script of its own that places the devices in rows, joins them on fixed metal tracks and writes ``build/layout/column_slice.gds``. ``make layout`` runs it, and ``layout/plot_layout.py`` draws ``doc/column_slice.png`` from the GDS. The slice is 37.6 um wide and 2197 um^2 in all. It is not pitched to the bitcell column yet.

.. image:: column_slice.png
   :width: 45%

Floorplan
---------

From the bottom up the slice holds the MIM array, then six rows of devices, each with VSS at its foot and VDDP at its top:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - bank
     - the series and tie PMOS of both trim banks and of both half units, n-well on VDDP
   * - buffers_m
     - the buffers that hold the SNB bank at 1000, and the dummy half unit's buffer
   * - buffers_t
     - the trim code, CALH and D buffers
   * - latch
     - the isolation PMOS, the sense inverters and the cross-coupled pairs with the tail
   * - logic
     - the decision and Q latches, the tail delay and the tail gate
   * - bitline
     - the write driver stacks, the precharge and the equalizer

Every net of a row runs on a metal 2 track over the row, and nets that join rows run on metal 3 lines. The sense nodes leave the latch on metal 4 straight down to the bank row, so they never cross the array. Every port is labelled on metal in the top cell.

Matching
--------

- The NMOS pair is split into two fingers a side, placed ABBA in one row, and the PMOS pair likewise. Each side's drains lie outside its diffusion, so SN and SNB carry the same junctions.
- The MIM array is 14 by 5 sites with a ring of dummies. The SN bank fills the left half of the 12 by 3 core and the SNB bank mirrors it on the right, and in each half the units of weight 2, 4 and 8 have their centroid at the half's centre. Three core sites a half are dummies.
- The banks are not interleaved. With interleaved banks each SN weight crossed the SNB buses, and the first top-plate drawing put 3 to 9 fF of fixed wiring on the switched nodes. A gradient between the halves shows as an offset at mid-code, which the calibration removes.
- Every bottom plate is on VSS, joined up the columns and along the ring rows into one grid at least as wide as a plate, because Magic takes any other metal 3 edge within 1.34 um of a MIM for unrelated metal.

Extraction
----------

``signoff extract signoff/column_slice.toml column_slice`` extracts the drawn slice with capacitance only and matches it to the schematic. The extracted slice has 218 device instances (148 MOS and 70 MIM, 40 of them dummies) against 136 MOS and 30 MIM in the schematic. A whole-macro run with 16 extracted slices held 4.0 GB against 3.8 GB on the schematic (runs ``t_march_*``).

.. list-table:: extracted wiring capacitance, fF (sum of the coupling and ground capacitors on the net)
   :header-rows: 1

   * - Net
     - first drawing, bottom-plate switches
     - present drawing
   * - SN
     - 36.0
     - 14.9
   * - SNB
     - 35.6
     - 14.4
   * - SN to VSS alone
     - 14.4
     - 2.6
   * - switched node, weight 1 / 2 / 4 / 8
     - 7.5 / 14.5 / 21.8 / 30.1
     - 2.3 / 3.3 / 7.4 / 7.6
   * - SAE
     - 13.9
     - 13.6
   * - BL / BLB
     - 8.1 / 6.6
     - 8.1 / 6.6

The first drawing switched each unit at its bottom plate and its extraction turned the trim the wrong way at the top of the code (``failures.rst``). The present drawing switches each unit at its top plate (``sense_notes.rst``).

The ``column_slice`` configuration (kind analog, tt, ss_cold and ff_hot) checks the slice alone: Magic and KLayout DRC with zero errors, an LVS match, and two reads of 60 mV of opposite sign on the extracted slice, whose SAE-to-Q time must stay within 2.7 ns (4 ns of access less the 1.3 ns from the clock edge to SAE). The planted fault ``tests/faults/trim_unit_wrong_plate.patch`` straps the weight-1 unit of the SN bank to the SNB bank's weight-1 bus and must fail LVS.

.. list-table:: slice_layout on the extracted slice (``signoff run signoff/column_slice.toml``, working tree after commit dc421e5)
   :header-rows: 1

   * - Corner
     - SAE to Q (ns)
     - wrong decisions
   * - tt
     - 1.45
     - 0
   * - ss_cold
     - 2.18
     - 0
   * - ff_hot
     - 1.08
     - 0

On the schematic the same bench gives 1.51 ns at ss_cold. Every gate of the decision path drives 2 to 6 fF of wire in the drawing, which accounts for the difference.

Open items
----------

- The slice is far wider than a bitcell column, and its wiring costs read energy in the macro and cost access time until the SAE timing was shortened (``design_notes.rst``). A drawing pitched to the column, with the logic gates that SAE and the sense inverters drive placed together, is the next step.
- The decision couples into the bitlines through the drawn wiring, which the bitline disturbance row sees. The largest term is BL to the output of the SN sense inverter (1.0 fF), whose metal 3 line runs 0.75 um from BL's, against 0.26 fF on the BLB side. Moving that line 4.5 um away cut the term to 0.3 fF, but the tracks of the latch row were then assigned differently and SAE coupled 1.69 fF into SN against 0.98 fF into SNB, so the untrimmed offsets moved by about -20 mV and the trimmed offset reached 25 mV in a crossing run. The move was taken back. Such a change needs the latch row's tracks fixed by hand, as the bank row's are.

Controller verification and flow
================================

The controller RTL is checked in three ways outside the macro's co-simulation: a self-checking cocotb bench, a reset test in Icarus and the stock OpenROAD flow. Each is a command bench of the main configuration with ``no_corners``, because no process corner bears on a logic simulation and the flow has its own Liberty corners.

Cocotb bench
------------

``tests/controller/run.py`` (bench ``controller``, 9 cases in about 2 s) runs ``tests/controller/controller_checks.py`` under Icarus around ``tests/controller/controller_harness.sv``, which adds the timing block's gating to the RTL: CCLK is CLK gated by READY, and an access counts only with READY high and CAL low, latched while CLK is low. Each of the 16 columns is a ``model.column.Column``, whose decision at code c with the half unit on is 1 when offset + trim(c) - half x step + noise > 0, with its own seeded noise. The cases live in ``tests/cases/controller_cases.json``, and the column figures default to those of the transistor runs (steps 1.6 to 4.1 mV at code 8, the half unit 0.45 to 0.73 of a step, offsets within about 20 mV, 0.1 mV of noise).

.. list-table::
   :header-rows: 1

   * - Case
     - What it drives
   * - ``nominal_wake``
     - one wake-up with spread offsets
   * - ``half_step_inside``, ``half_step_outside``
     - residuals 0.4 mV inside and outside the decision point with noise, and 0.02 mV on four noise-free columns
   * - ``every_code``
     - the 16 columns on the 16 codes
   * - ``code_ends``
     - offsets beyond the range, which must saturate at 0 and 15
   * - ``pgood_drop_in_search``
     - PGOOD falling in the middle of the search, once with CLK high and once with CLK low, then a clean restart from mid-code
   * - ``access_before_ready``
     - accesses requested before READY, which must not be accepted or disturb the search
   * - ``pgood_glitch_in_settle``
     - three short PGOOD pulses in the settle cycles, one across a falling edge
   * - ``uneven_steps``
     - columns with a per-code table of offsets instead of one step

Every case checks that READY rises within 17 cycles of PGOOD (the 20 cycles of the wake-up less 2 for PGOOD and 1 for the read), that CAL and CAL_HALF are high exactly through the search, that no output is unknown after reset, that the codes stay frozen once CCLK stops, and that each column ends on the code where its own noise-free decisions turn from 0 to 1, or on a neighbour where that comparison is within 3 noise sigma. Because the half unit is 0.45 to 0.73 of a step rather than exactly half, no search that sees only these decisions can always reach the code of least residual, so the bench checks the code that the decisions point to. The residual lost to the half unit's spread is measured by the offset rows on transistors. ``failures`` counts failed and unrun cases.

Reset test
----------

``tests/controller/reset.py`` (bench ``reset``) compiles ``tests/controller/reset_tb.sv`` with the RTL, holds PGOOD low while the clock runs, and counts every output bit that is X or Z after reset and again after the first falling edge past its release (``unknown_outputs``).

Planted logic fault
-------------------

``tests/faults/sar_keep_clear_swapped.patch`` clears the trial bit when the decision is 0 instead of 1. The codes then run to the ends, and the cocotb bench fails every case (``failures`` = 9 in ``signoff run --only faults`` on the working tree, and the fault check of the clean-clone ``.ci/run`` of commit b239e53 caught it).

Flow
----

``flow/run.py`` (bench ``flow``) runs the stock OpenROAD flow on sky130hd with ``flow/config.mk`` and ``flow/constraint.sdc``, every output under ``build/flow``, and then times the routed design in one OpenSTA session a corner with that corner's Liberty and extracted parasitics and a 5% derate. The flow repairs both corners (``CORNERS = slow fast``). The slow corner is ``ss_n40C_1v60``, which is slower at 1.60 V than the hot ss library and nearest to the macro's ss_cold, and the fast corner is ``ff_n40C_1v95``. Left to itself, ``buffer_ports`` chose a delay buffer that added 0.9 ns to CAL_HALF, so the flow names ``buf_2``.

The trim codes, CAL, CAL_HALF, SETTLED and READY are launched at the falling edge and must settle by the next rising edge less the precharge restore time at ss_cold, because in calibration the sense nodes are restored only while CLK is low. The restore bench (``benches/restore.sp``) switches the weight-8 and weight-4 lines of the SAR's first step during precharge and measures the time until SN - SNB is back within 0.25 mV. At ss_cold it is 1.43 ns on the extracted slice (``signoff sim signoff/kimtrimsram.toml restore --corner ss_cold`` on the working tree that became commit b239e53, with a kick of 8.2 mV), which the SDC rounds up to 1.45 ns. No row uses the restore bench, so ``signoff run`` does not run it. The decision inputs are taken as valid from 2.0 ns after the rising edge, and PGOOD's release is bounded to one period, as only the synchroniser's first stage moves until the state machine runs two falling edges later.

.. list-table:: flow bench, clean-clone ``.ci/run`` of commit 96dd0f7 (the same figures as that of b239e53)
   :header-rows: 1

   * - Figure
     - Value
   * - violations after detailed routing
     - 0
   * - worst slack, slow corner (setup 1.36 ns at ``trim[7]``, hold 0.57 ns)
     - 0.570 ns
   * - worst slack, fast corner (setup 2.80 ns, hold 0.17 ns at ``reset_sync[1]``)
     - 0.172 ns
   * - worst clock-to-output at the slow corner, from the falling edge (``trim[7]``)
     - 2.644 ns
   * - leakage energy a 10 ns cycle after READY, typical corner
     - 2.0e-5 pJ
   * - die
     - 101.9 x 101.9 um, 311 cells after synthesis (75 flip-flops), 546 instances after the flow with taps

The setup, hold and die figures are from the flow's reports of the same script in a working-tree run before that commit. The flow takes about 2 minutes and 640 MB.

The co-simulation's stand-in for the clock-to-output delay is the routed worst case at the slow corner, 2.65 ns (``OUTPUT_DELAY`` of ``benches/controller_cosim.sv`` and ``benches/offset_cosim.sv``).

After READY the controller's clock is gated off, so it only leaks. The power report of the routed netlist at the typical corner, with every activity zero and CLK held, gives 2.0 nW, or 20 aJ a 10 ns cycle, so the controller adds nothing measurable to ``read_energy_pj``, and nothing is added. OpenSTA takes the registers' states at its default duty, so the post-READY state itself is not modelled.

Design review
=============

The plan was reviewed before any circuit existed, against the specification alone, by working concrete cases through it. A second reading of the plan added the cases R1 to R5. Rows 11 to 19 come from a review of the first circuit's runs and of the changes that followed it. Each case below held against the plan as it then stood. The fix is in the design from its first cut, and the last column names the bench or row that covers it. A row that is not built yet is named by its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Write of word 15, then at once a read of word 0, at ss_cold. A two-device write driver gated by registered WE and D keeps pulling for about 0.3 ns after precharge has ended, and drags a bitline and its sense node down by about 0.4 V, so columns 0 and 15 read wrong.
     - serious
     - Three-device stack gated by D, WE and WLEN, so the driver conducts only inside the wordline window.
     - march (``function``, ``function_typical``): write of word 15 followed by a read of word 0.
   * - 2
     - A SAR that sees only signs stops on one side of zero. With a 4 mV step and +11.9 mV untrimmed it keeps 1010 and leaves +3.9 mV, where 1011 would leave -0.1 mV.
     - serious
     - A half unit (two units in series) is switched onto SNB during calibration, so every decision tests the trial code less half a step and the search ends on the nearest code.
     - offset (``offset_after_trim`` at every corner, 30 samples).
   * - 3
     - The correctable range is -8 to +7 steps and the code-dependent node capacitance compresses its top. With a 2.5 mV step and 8 mV sigma, one sample in 30 falls outside in about half of all runs, and the unit MIM moves by -25% to +31% over the cap corners.
     - serious
     - Untrimmed sigma at most 6 mV and a step of 3 to 4 mV near mid-code at every corner, measured at codes 0, 8 and 15. The plan's fixed balanced MIM on each node was built and later removed to meet the read energy: with the trim bank as most of the node the step at code 8 still spans only 3.1 to 3.3 mV over the corners (``sense_notes.rst``). The step at the ends of the range (4.1 to 5.4 mV at code 0, 2.4 to 3.1 mV at code 15) stays outside 3 to 4 mV.
     - offset (``trim_range`` and ``offset_after_trim`` at every corner, 30 samples).
   * - 4
     - The yield model lumped the sense node into the bitline although it sits behind the isolation device. With 2 kOhm, 80 fF and 0.8 ns from wordline to SAE the lumped model errs by -13%, and by -22% at 0.4 ns.
     - moderate
     - Isolation sized for R times C_node under a tenth of the wordline-to-SAE time, and a two-node model with the measured isolation resistance and a start time taken at the wordline threshold.
     - Not built yet: ``kimtrimsram:spec:model_agreement``.
   * - 5
     - The wordline stayed on for all of CLK high, so every bitline swung fully (1.6 pJ a read), and the winning node's dip (about 0.7 pJ) was not in the budget. The energy margin fell from 2.6 pJ to about 0.5 pJ.
     - moderate
     - SAE ends WLEN in reads, and the budget counts the dip.
     - march (``read_energy`` at tt).
   * - 6
     - PD was the controller's only reset. On a cold wake the flip-flops came up arbitrary, a SETTLED that came up high released the clamps while the decoder was unreset, and READY could come up set and skip calibration.
     - serious
     - An always-on power-good detector on VDDP holds the controller in reset, CLAMP is PD or not PGOOD or not SETTLED, and the settle count starts after PGOOD.
     - wake (``retention``, ``wake_to_read``), with the controller's registers scrambled while VDDP is down.
   * - 7
     - The wake bench's power-down lasted about 100 ns, while VDDP falls by leakage alone over microseconds or more. VDDP stayed up, the registers kept their state, and the rows passed without testing a cold wake.
     - serious
     - A discharge NMOS on VDDP driven by PD, the clock stopped in power-down, and VDDP at release printed and held below 0.1 V.
     - wake (``vddp_at_release``, project row), standby (``power_down_current``).
   * - 8
     - Nothing tied the RTL's calibration to the transistor trim. With keep and clear swapped in the RTL the codes run to 0000 or 1111, yet the large read differential still reads every bit, so every row passed.
     - serious
     - The offset rows judge the code that the co-simulated controller finds on the slice, and the macro benches print every column's code, held by project rows within one of each other and clear of 0 and 15.
     - offset rows, and the project rows ``trim_code_*`` on march and wake.
   * - 9
     - SAE fired on every edge, so an idle cycle after a read replaced Q by the columns' residual signs, and a write or calibration cycle overwrote Q. Each idle cycle also cost about 4 pJ.
     - moderate
     - SAE fires only in read and calibration cycles, the controller reads a tap on the decision latch, and the Q latch opens only in reads.
     - march: idle cycles with CS low, and Q checked after them (``function``).
   * - 10
     - The access budget gave 0.4 ns to the clock buffer and input register, but a registered address alone costs 0.64 to 0.75 ns at ss, 1.60 V, -40 C. The margin fell from 1.3 ns to about 0.6 ns.
     - moderate
     - The address latches are transparent while CLK is low, so the decoder settles before the edge and only WLEN waits for it.
     - march (``access_time`` at every corner).
   * - R1
     - The controller updated each trial code at the rising edge that also fires the sense amplifier. At ss_cold the code would arrive about 1.5 ns after the edge, with precharge already off, and switching 8 units would disturb the sense node by 100 mV or more with only 0.3 ns left to settle. Co-simulated RTL has no routed delay, so no bench would see it.
     - serious
     - The controller acts on the falling edge, so codes, CAL and the half unit settle during precharge. The co-simulation delays every controller output by 2 ns as a stand-in for the routed clock-to-output delay. Constraining these outputs in the flow is left to the flow.
     - offset (trim found with the delayed outputs). The flow constraint is not built yet: ``kimtrimsram:spec:controller_slack_slow``.
   * - R2
     - A host that holds CS and WE high while it waits for READY. The clamps open at SETTLED, before calibration, and in the cycle between calibration and READY nothing kept the write off, so a retained word was lost.
     - serious
     - CS is ANDed with READY ahead of the CS register, so an access counts only if READY was high before the edge. READY rises in the same falling edge that ends calibration.
     - wake: the host holds writes of inverse data from release until it sees READY (``retention``).
   * - R3
     - VDD ramps from 0 V over 10 us with PD low. The header follows, the ratio test of the power-good detector passes at a few hundred millivolts, and the controller leaves reset before its flip-flops can work.
     - serious
     - The power-good detector also holds PGOOD low until VDD itself is high enough for the logic, and the port table asks for PD high throughout the VDD ramp.
     - power_up block bench (VDD ramp with PD low, ``pgood_early_v``). One crossing, ss at 1.98 V and 85 C, lets PGOOD reach 0.90 V early; it is listed under ``crossings`` in ``signoff/pending``.
   * - R4
     - Write word 3, then access word 9. The address latches open at the falling edge while WLEN of the write is still high, so row 9 opens with word 3's data on the bitlines. Writing the pattern in address order hides it.
     - serious
     - The address latches open only while CLK is low and WLEN has fallen at the far end of its wire.
     - march: write of word 3, an idle cycle presenting address 9, then reads of words 9 and 3 (``function``).
   * - R5
     - The controller is clocked in every read after READY. About 75 flip-flops at 30 fJ each add about 2.3 pJ a read, and the co-simulated RTL draws no current, so ``read_energy`` would report about 7.9 pJ against a true 10.2 pJ.
     - moderate
     - The controller's clock is gated by its own READY, which changes only while CLK is low. What it still draws (leakage) is to be taken from the routed netlist's power report.
     - march (``read_energy``, transistors only). The controller's share is not built yet: ``kimtrimsram:spec:controller_route``.
   * - 11
     - A read at ss_cold. SAE drove the isolation gates and the tail together, so the tail conducted while the isolation was still on and the latch pulled the losing bitline from 1.75 V to 0.82 V. ``bl_diff_mv``, taken at SAE's 50% crossing, reported 259 mV where the cells had developed 58 mV when SAE left 10% of VDD.
     - serious
     - SAE closes the isolation devices, and each VLSA turns its tail on only after a local delay, ANDed with SAE so that the tail turns off as soon as SAE falls. The differential is taken where SAE leaves 10% of VDDP. The wordline time was set again for at least 60 mV at every corner.
     - march (``bitline_differential`` at five corners, project row ``bitline_disturbance``).
   * - 12
     - The offset bench calibrated with both bitlines held at VDD through 1 kOhm from ideal sources, while the macro calibrates on a floating, equalized pair with 16 cells on it, so the bench's code was not shown to be the macro's.
     - serious
     - The bench calibrates the slice on its column of cells, with precharge and equalize driven as the timing block drives them in calibration and no source on a bitline. Only the offset search applies a differential through a source impedance.
     - offset (``offset_after_trim``, ``trim_range`` at five corners, 30 samples).
   * - 13
     - PD low while VDD ramps over 10 us at ss, 1.98 V, 85 C. PGOOD reaches 0.90 V before its final rise, while it stays near 0 V at the five named corners.
     - moderate
     - Explained, not mended. Below 0.9 V at that corner the VDD detector reads high, so PGOOD follows VDD for 0.2 us once the main header turns on, and the controller leaves reset. PGOOD falls again at 0.90 V and rises for good at 1.00 V, so the final release always starts from a cleared controller. With PD high through the ramp, as the port table asks, PGOOD stays below 0.1 mV (``control_notes.rst``).
     - power_up (``pgood_early_v``, ``pgood_pd_high_v``); the row ``pgood_early_ramp`` of ``signoff/crossings.toml``, missed and listed in ``signoff/pending``.
   * - 14
     - In power-down at tt SAE sits at -0.3 V, pulled below ground through the isolation gates by the falling bitlines while its driver is unpowered.
     - minor
     - Explained, not clamped: the junction that it forward-biases carries far less than a picoampere, every gate on SAE stays off or sits between discharged nodes, and SAE is back at ground before the clamps open (``control_notes.rst``, -0.26 to -0.36 V over the five corners).
     - wake (``retention`` at five corners), standby (``power_down_current``).
   * - 15
     - The limits named sf at 1.62 V, -40 C and fs at 1.98 V, 85 C. In this kit sf has the faster NMOS, so those were the easy corners for a write and for a read disturb.
     - moderate
     - The limits now name fs_cold and sf_hot, and every row runs there.
     - Every row at fs_cold and sf_hot (``design_notes.rst``).
   * - 16
     - A disturbance row that holds the bitlines within 50 mV after the sense instant fails on a correct circuit, because a wordline that ends from SAE takes 0.25 ns to fall at ss_cold and its cell moves the isolated bitline by hundreds of millivolts.
     - serious
     - The wordline ends two delay stages before SAE, so it is below the cells' threshold before the isolation closes at every corner. The row judges the loss of BL - BLB against the data from the wordline's fall below 0.45 V until SAE falls or PCB falls through 90% of VDD, whichever is first, because the precharge starts before SAE falls.
     - march, project row ``bitline_disturbance``.
   * - 17
     - The sense instant lies inside the wordline's rising edge, so a model that integrates a constant I_ON from the threshold crossing gives 2.4 to 3.7 times the charge.
     - serious
     - The model takes the cell current at wordline voltages from 0 to VDD in 50 mV steps and integrates it along the wordline waveform that its own column read records, through the bitline and the sense node joined by the isolation resistance.
     - model bench, row ``model_agreement`` at five corners (``model_notes.rst``).
   * - 18
     - An extraction that lists every finger as its own device brings a macro run to about 5,200 instances and 4.2 GB, so CI could not close in 30 minutes.
     - serious
     - The simulated time, the truncation tolerance and the offset search were cut before the extraction went in (memory per run is fixed when ngspice reads the netlist, so it could not be cut). The drawn slice has one finger per weight in the banks, and its extraction holds 218 instances (70 of them MIM) against 166 in the schematic. A macro run with it holds 4.0 GB against 3.8 GB, so five still fit. ``m=`` is on no device.
     - ``design_notes.rst`` (run times, runs ``t_march_*``); the CI time is still over its aim (``ci_time`` in ``signoff/pending``).
   * - 19
     - A flow that constrains the trim code, CAL and CALH against the next sense enable passes a weight-4 line that switches 0.3 ns after the rising edge, which leaves about 25 mV of false differential on a node that is restored only while CLK is low.
     - moderate
     - The required time is the rising edge less the precharge restore time measured at ss_cold (restore bench, 1.43 ns on the extracted slice, 1.45 ns in the SDC).
     - flow bench, rows ``controller_slack_slow`` and ``controller_slack_fast``; restore bench (``control_notes.rst``).

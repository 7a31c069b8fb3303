Design review
=============

The plan was reviewed before any circuit existed, against the specification alone, by working concrete cases through it. A second reading of the plan added the cases R1 to R5. Rows 11 to 19 come from a review of the first circuit's runs and of the changes that followed it. Rows 20 to 33 come from a review of the drawn slice in every column and of the plan's changes that followed it, and rows 34 to 41 from a review of the trim as it was then changed (the reference on SNB, the kick dummies and a series-pair half unit on SNB), made by hand from the specification and a page describing the change. Each case below held against the plan as it then stood. The fix is in the design from its first cut, and the last column names the bench or row that covers it. A row that is not built yet is named by its entry in ``signoff/pending``.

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
   * - 20
     - Trim against code on the extracted slice at fs_cold without mismatch: the threshold rose from 7.75 mV at code 0 to 10.63 mV at code 1 and stayed near 10 mV to code 3, so the positive end of the range stopped near code 1 and 3 of 150 samples fell outside it. SAE's edge lifts each sense node through its isolation device by Q / C_node, which opposes the trim most on the light codes.
     - serious
     - A PMOS dummy of 3 um on each sense node, source and drain on the node, takes the charge back from its own driver (``kick_g``, two short stages after the tail delay's first stage). With the macro's SAE edge the net lift is 6 to 11 mV at the five corners (59 to 126 mV without the dummies). The SNB bank became a reference of switches without MIM that follows the code, so only each weight's MIM moves the decision, and each series switch is 0.84 um a unit, so the MSB step is no longer 1.8 times the others. Every step is positive at every code and corner.
     - ``code_steps`` (``trim_step_nominal``, all 16 codes without mismatch) at five corners and seven crossings; ``offset`` (``trim_step_samples``, steps 0 to 1, 7 to 8, 8 to 9 and 14 to 15); code sweeps at fs_cold and sf_hot before and after in ``sense_notes.rst``.
   * - 21
     - Another mismatch draw at sf_hot and ff_hot: one sample ended at code 8 with -4.69 mV where code 7 left -0.1 mV. Its first calibration decision, after four cycles without SAE and with the tail node at 1.68 V, came out as if the half unit (a switch without MIM) had moved it by a whole step.
     - serious
     - The half unit is now two MIM units in series behind a weight-1 switch on SN, in reads only, against a bare weight-1 switch on SNB that switches with it, so the switches' state-dependent charge appears on both nodes and cancels (rows 34 and 25). The read-mode threshold after four idle cycles lies within 0.6 mV of the preset one without a tail hold. QEN, which fires in reads and not in calibration and couples into BL more than BLB, now rises after the isolation has cut off. The rounding is judged on the code found (excess row).
     - ``offset_idle`` (``idle_threshold_shift``), ``offset`` (``trim_rounding``, ``offset_after_trim``) on CI's seed and on two other draws in ``sense_notes.rst``. Misses stand in ``signoff/pending``.
   * - 22
     - The top level estimates every line along the row for 16 columns of 3.6 um, but the drawn slice is 37.6 um wide, so access and read energy were measured with lines a tenth of their length.
     - serious
     - Not built in this change. The pitched floorplan (7.2 um, ``layout_notes.rst``) is drawn next; the row-line estimates follow it.
     - ``signoff/pending``: ``pitched_slice``, ``kimtrimsram:spec:read_energy``.
   * - 23
     - A step window of 2 to 4 mV at every corner and sample cannot hold: corner spread times sample spread is 2.0 before the passives.
     - serious
     - The window is replaced by what the rows need: at least about 1.8 mV at fs_cold for the range and little enough at sf_hot that rounding stays inside 4 mV. On the drawn slice the step from 8 to 9 is 2.6 to 4.6 mV over the corners and samples, the range margin at least 2.7 mV (ss_cold) and the offset after trim at most 3.53 mV on CI's seed.
     - ``offset`` (``trim_range``, ``offset_after_trim``).
   * - 24
     - Read energy with the pitched slice tabulated at 11.2 to 11.4 pJ, still over 10.
     - serious
     - Not built in this change; the floorplan's energy view is in ``layout_notes.rst``.
     - ``signoff/pending``: ``kimtrimsram:spec:read_energy``.
   * - 25
     - A half unit of 0.5 +- 0.1 step cannot be made from minimum parts: the switch alone gave 0.45 to 0.73 of the step, and CI's worst samples sat one step below zero.
     - serious
     - Rounding by a half unit whose switches cancel (row 21): on the drawn slice it moves a decision by 0.48 to 0.55 of the step at code 8 over the five corners, after a decision and after idle cycles alike; the arrangements tried are recorded in ``sense_notes.rst``. Rounding still misses in 13 of CI's 150 samples (``signoff/pending``: ``kimtrimsram:spec:trim_rounding``).
     - ``offset`` (``trim_rounding``, ``offset_after_trim``).
   * - 26
     - At 3.6 um one MIM site column with two buses fits, against eight buses, and stacked banks run one sense node far further than the other.
     - serious
     - The floorplan at 7.2 um with odd and even columns on opposite sides, SN and SNB on equal runs with the same neighbours, and its capacitance estimates (``layout_notes.rst``, ``spice/make_planned_slice.py``). Drawing it is the next change.
     - ``signoff/pending``: ``pitched_slice``.
   * - 27
     - CI needs about 430 CPU minutes, at least 54 minutes on 8 cores when perfectly packed.
     - serious
     - Not built in this change. The new rows were added with at most a fifth more CPU (``offset_idle`` on 5 samples a corner, ``code_steps`` without mismatch, the offset bench's neighbours bracketed around the found code).
     - ``signoff/pending``: ``ci_time``.
   * - 28
     - The offset bench drove SAE with a 100 ps edge while the macro's SAE takes 0.37 ns from 10 to 90% at ss_cold, and the equalizer was kept on through SAE in calibration.
     - moderate
     - The offset bench drives SAE through the timing block's SAE driver with a load fitted to the macro's edge (0.26 ns at tt, 0.39 ns at ss_cold against 0.27 and 0.37 ns in the timing bench). The timing block and the bench release the equalizer 0.17 to 0.28 ns before SAE in calibration. The dummies turn on 0.06 to 0.22 ns after SAE reaches 90% and 0.045 to 0.15 ns before the tail.
     - ``timing`` (``timing_equalizer_release``, ``timing_equalizer_on_with_precharge``), ``code_steps`` (``kick_after_isolation``, ``kick_before_tail``) at five corners and seven crossings, ff 1.62 V 85 C among them.
   * - 29
     - The trim order sized the step, the kick cancellation and the rounding on the 37.6 um slice, which the pitched drawing changes by 5 to 19%.
     - serious
     - The floorplan and its estimates came first, and the trim's changes were checked on the schematic with them (``--schematic -D slice_dir=build/planned``): monotonic at tt with balance units of 1.12 x 1.12 um. Its half unit moves 0.96 to 1.05 of the step, because the estimates carry no stub on the SNB half unit's node, which the pitched drawing must size from its extraction as the present drawing did.
     - ``layout_notes.rst``; the pitched drawing reruns the sweeps (``signoff/pending``: ``pitched_slice``).
   * - 30
     - A macro run holds 4.0 GB and five run at once in 23 GB; the fixes add devices to every column.
     - serious
     - The slice's extraction went from 218 to 205 instances (the held SNB bank's MIMs and buffers left, the dummies, their driver and the half units came), and a macro run's peak memory was measured (``design_notes.rst``).
     - march run at tt, peak memory in ``design_notes.rst``.
   * - 31
     - With a half unit of s steps, correct rounding leaves the found code worse than its neighbour by up to (2s - 1) steps, so a 1 mV excess limit fails correct rounding.
     - serious
     - The excess row holds half the step to the better neighbour plus 0.5 mV.
     - ``offset`` (``trim_rounding``).
   * - 32
     - A tail held low while SAE is low turns the pair fully on between the precharged bitlines and VSS.
     - serious
     - No hold is used: the read-mode shift after idle cycles is within 0.6 mV without one.
     - ``offset_idle`` (``idle_threshold_shift``).
   * - 33
     - Tail-off after the decision latch sets takes five gates and saves only 0.2 to 0.65 pJ.
     - serious
     - Not built in this change; it belongs to the read-energy work.
     - ``signoff/pending``: ``kimtrimsram:spec:read_energy``.
   * - 34
     - The half unit on SNB moves the decision by a fixed voltage, because SNB's capacitance does not follow the code, while the steps fall from 8 mV at code 0 to 2 mV at code 15 at tt. Measured as 0.37 of the step at code 8, it is 0.28 of the 4.6 mV step at codes 3 to 5, where rounding can leave 3.3 mV, and 3.4 to 4.1 mV at ff_hot with the history term.
     - serious
     - The series pair moved to SN: it joins SN in reads and leaves it in calibration, so it scales with the node as the code's units do. Measured 0.59 to 0.63 of the local step at code 4, 0.53 to 0.55 at code 8 and 0.35 to 0.39 at code 12 (sf_hot, ss_cold), where the step is 3.5 mV or less.
     - ``offset`` (``trim_rounding``, ``offset_after_trim``); shifts per corner and code in ``sense_notes.rst``.
   * - 35
     - QEN now rises after SAE but before the tail conducts, in reads only, so any coupling from its wire or the Q latch into the isolated sense nodes is seen by reads and not by calibration: 0.04 fF of asymmetry is 1 mV.
     - moderate
     - The extraction has no coupling from QEN into SN or SNB (below 1 aF) and 0.002 fF from the Q latch's set node; QEN's rise on the bitlines comes after the isolation has cut off. No change.
     - ``offset`` (``trim_rounding``) at five corners.
   * - 36
     - The kick figures were quoted as +3 to +11 mV of residual, but the isolation device's lift follows the SAE edge (33 to 130 mV) and the dummy's does not, so no width holds the residual to an 8 mV band at every corner and crossing.
     - moderate
     - Agreed on the mechanism. The residual is measured per corner on the present extraction and reported with the code sweeps; every step stays positive at the five corners and the seven crossings, which is what the trim needs.
     - ``code_steps`` (``trim_step_nominal``, ``kick_after_isolation``, ``kick_before_tail``) in both configurations.
   * - 37
     - The range is lopsided: at tt the zero crossing sits at code 7.7 and the range reaches -19.5 mV, 3.5 sigma at 5.5 mV, with about a 5% chance that one of 30 samples falls outside.
     - moderate
     - The range margin is a row at every corner: at least 2.7 mV on CI's seed (ss_cold, 30 samples a corner) and 6.0 mV on seeds 7 and 13. A 12/0.3 pair cut the untrimmed sigma to about 3 mV but was taken back (row 38).
     - ``offset`` (``trim_range``).
   * - 38
     - The dummies, the wider switches and the half unit add about 12 fF to each sense node, which was never budgeted against the bitline differential, the access and the read energy.
     - moderate
     - Measured on the march: at ss_cold the access went from 3.84 to 4.32 ns and the differential at SAE from 106 to 77 mV, and the read energy at tt from 10.94 to 13.2 pJ. A 12/0.3 pair with a 1 um tail restored the decision's speed at the same step, but the macro's 16 columns then calibrated to code 15 at ss_cold, so the pair stays 6/0.3 with a 0.75 um tail and a short first tail-delay stage: 3.87 ns and 77 mV at ss_cold. The read energy (13.5 pJ at tt) stays open for the pitched drawing.
     - march (``access_time``, ``bitline_differential``, ``read_energy``); ``signoff/pending``: ``kimtrimsram:spec:read_energy``.
   * - 39
     - Widening the series switches cannot change the step from code 7 to 8 against the others, because the switch's resistance scales with the weight and its RC of about 7 to 13 ps is short against the decision.
     - minor
     - Measured the other way: at sf_hot the step from 7 to 8 was 1.83 times the step from 8 to 9 with one minimum finger a unit and 1.24 times with 0.84 um a unit (code sweeps, no mismatch). The mechanism is not settled, so the wider switches stay on the measurement.
     - ``code_steps`` (``trim_step_nominal``).
   * - 40
     - The 2 mV stretch goal is out of reach with steps of 4 to 8 mV at the light codes.
     - minor
     - Agreed. The stretch row is printed as it falls.
     - ``signoff/pending``: ``offset_after_trim_stretch``.
   * - 41
     - The fixed units (1.12 x 1.6 um) do not share the unit's shape, so an edge bias moves the balance by about 0.2 of a unit (0.6 mV) over the passives' corners.
     - minor
     - Accepted: the calibration takes the balance out, and a wider unit would break the 1.2 um plate spacing of the ring.
     - ``offset`` (``trim_range``) at the passives crossings.

Timing, power switch and output gates
=====================================

The timing block turns the clock pin into the periphery's control lines and holds the cycle's inputs. It runs from the gated VDDP. The power switch gates VDDP from VDD, discharges it in power-down, tells the controller when the periphery may run and forms CLAMP. The output gates force Q and READY low while CLAMP is asserted. The power switch and the output gates run from the always-on VDD.

All figures below are schematic figures from ``signoff sim`` runs of the named bench. The benches are block benches and feed no specification row.

Timing
------

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - clock pin, through 500 Ohm in the benches
   * - ``cs``, ``we``, ``d0`` to ``d15``
     - in
     - access, write and data pins, valid from the falling edge to 0.2 ns after the rising edge
   * - ``cal``, ``rdy``
     - in
     - controller outputs, which change only while CLK is low
   * - ``clki``
     - out
     - buffered clock to the decoder's address latches
   * - ``cclk``
     - out
     - controller clock, CLK AND NOT ``rdy``
   * - ``pcb``, ``eqb``
     - out
     - precharge and equalize, active low
   * - ``wlen``, ``wen``
     - out
     - wordline enable and write enable
   * - ``sae``, ``qen``
     - out
     - sense enable and Q latch enable
   * - ``dr0`` to ``dr15``
     - out
     - data for the write drivers
   * - ``vddp``, ``vss``
     - supply
     -

Operation
~~~~~~~~~

The pin clock drives a small first inverter, which feeds two branches: the internal clock ``ck`` for the gating and ``clki`` for the decoder. The latch clocks ``rck`` and ``rck_b`` are buffered from ``ck``. CS (gated with ``rdy`` and NOT ``cal``), WE and every data bit pass a four-stage input buffer into a transmission-gate latch that is open while CLK is low. Every control is a NAND of ``ck`` with the latched state, so nothing moves while CLK is low and the latched state is stable before the rising edge. We use latches rather than edge flip-flops for two reasons:

- The control lines start from ``ck`` and not from a clock-to-Q delay.
- The data reach the write drivers before WLEN. With a master-slave flip-flop, ``dr`` settled 0.17 ns after WLEN rose at ss_cold (see the failures below).

For every line that acts while CLK is high, the latch behaves exactly as a rising-edge register. ``dr<i>`` follows D while CLK is low, which the write drivers never see, because ``wen`` and ``wlen`` are low then.

The controls in each kind of cycle are as follows:

.. list-table::
   :header-rows: 1

   * - Cycle
     - ``pcb``
     - ``eqb``
     - ``wlen``
     - ``sae``
     - ``qen``
     - ``wen``
   * - read
     - CLK
     - CLK
     - CLK, ends at SAE
     - chain
     - with SAE
     - low
   * - write
     - CLK
     - CLK
     - CLK
     - low
     - low
     - CLK
   * - calibration
     - CLK
     - CLK, from ``sae_early``
     - low
     - chain
     - low
     - low
   * - idle
     - low
     - low
     - low
     - low
     - low
     - low

``sae_n`` is the NAND of ``ck``, the delayed clock ``ck_late`` and the read-or-calibration flag, so the chain sets its fall and CLK ends it directly. In a read it ends ``wlen`` at once, and SAE follows through ``timing_sae_hold`` and the taper, so the wordline is below the cells' threshold before SAE closes the isolation devices. ``qen`` is taken from SAE itself, so it rises after the isolation devices have cut off: its wire couples more into BL than into BLB, and it fires in reads and not in calibration, so a rise while the isolation still conducted moved the read thresholds against the calibrated ones (Sense path and trim, "Calibration timing"). The hold delays SAE's fall as well, which keeps the isolation closed while the precharge restores the bitlines.

In a calibration cycle SAE fires with the precharge off and no wordline. The equalizer holds the pair together until shortly before SAE and then lets go, so the isolation devices close on two floating bitlines, as they do in a read once the wordline has fallen. ``timing_eqb_gate`` makes ``eqb_n`` the complement of ``ck`` AND (``access`` OR ``sae_early``). ``sae_early`` is the node between the two inverters of the first stage of ``timing_sae_hold``. It rises one long inverter after ``sae_n`` falls, ahead of the rest of the hold and the taper, so the release follows SAE from corner to corner instead of keeping a fixed delay. In reads and writes ``access`` is already high and ``sae_early`` cannot move EQB. In writes and idle cycles ``sae_n`` stays high, so ``sae_early`` stays low. CK's fall turns the equalizer on again in every cycle, in calibration slightly ahead of the precharge.

SAE delay
~~~~~~~~~

Two chains of ``timing_sae_stage`` instances set the read. Each stage is an inverter pair of 0.42/0.84 um devices whose channel length sets its delay. At L = 0.35 um a stage adds about 0.17 ns at tt, 0.25 ns at ss_cold and 0.13 ns at ff_hot (at 0.25 um about 0.1 ns at tt, at 0.5 um about 0.3 ns).

- ``timing_sae_chain`` sets how long the wordline stays on. It holds one stage at L = 0.35 um and one at 0.2 um. The first cut had five long stages, which gave about 1 V of bitline swing (Design failures, "Read energy over the limit with a late SAE").
- ``timing_sae_hold`` holds SAE for one stage at L = 0.32 um and one at 0.2 um after the wordline has been ended. It had two long stages until the extracted slice missed the 4 ns access at ss_cold, and the shorter second stage with the wider SAE driver took the access there from 4.14 to 3.84 ns (Design notes, "Access and read energy on the extracted slice"). The first stage went from 0.35 to 0.32 um when the equalize gate was hung on its inner node, which keeps SAE within 3 ps of its earlier read delay at the five corners (timing bench before and after the change, run on 2026-12-25 with the column slice of commit 0505daf).

Both chains together must stay shorter than the 5 ns low phase.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Gate
     - NMOS / PMOS W (um)
     - Reason
   * - ``xck0``
     - 0.84 / 1.68
     - small load on the pin behind 500 Ohm
   * - ``xck1`` (``ck``)
     - 2 / 4
     - seven gate inputs and the chain
   * - ``xcki`` (``clki``)
     - 1 / 2
     - own branch, so the decoder latches close early
   * - ``xrckb``, ``xrck``
     - 1.5 / 3
     - 18 latch clocks and 12 fF of wire each
   * - ``xpcb``
     - 2 / 4
     - 32 precharge gates and wire
   * - ``xeqb_n`` (``timing_eqb_gate``)
     - 0.84 / 0.84 (``ck``), 0.84 / 0.42 (``access``), 0.42 / 0.42 (``sae_early``)
     - ``ck`` and ``access`` as in a standard NAND2. The ``sae_early`` devices and the series PMOS are minimum, because they load the hold stage and only keep ``eqb_n`` high while CLK is high
   * - ``xeqb``
     - 1 / 2
     - 16 equalizer gates and wire
   * - ``xsae``
     - 8 / 20
     - 16 slices of 28 fF each (model bench's pin charge), the wide PMOS for a fast close of the isolation
   * - ``xqen``
     - 2 / 4
     - 16 Q latches and wire
   * - ``xwlen``
     - 3 / 6
     - 16 row gates and 32 write-driver gates, about 170 fF
   * - ``xwen``
     - 3 / 6
     - 32 write-driver gates, about 110 fF
   * - latches and input buffers
     - 0.42 / 0.84
     - minimum, off the access path

The lines that cross the 16 columns carry 12 fF each (``cw_pcb``, ``cw_eqb``, ``cw_sae``, ``cw_qen``, ``cw_wen``, ``cw_wlen``, 60 um at 0.2 fF/um). ``cw_rck`` and ``cw_rck_b`` carry 12 fF along the data latches, ``cw_clki`` 10 fF and ``cw_cclk`` 20 fF. The decoder carries its own ``wlen`` wire along the rows.

Results
~~~~~~~

``benches/timing.sp`` is typed out by ``benches/make_timing_bench.py``. It loads the block with 16 ``column_slice`` instances (25 fF on each bitline, trim code 1000, clamp low), the ``row_decoder`` with 60 fF on each wordline and 10 fF on ``cclk``. It runs idle, calibration, write, read, idle, write, read and idle cycles. Every pin changes 0.2 ns after the clock's 50% point, so every capture is also a hold test. Delays are from the 50% point of the clock pin to the 50% point of the line, the falls of ``pcb``, ``sae``, ``wen`` and the write's ``wlen`` from the falling edge. Rise times are from 10 to 90% of VDD. The figures below come from ``signoff sim signoff/kimtrimsram.toml timing --corner tt,ss_cold,ff_hot,fs_cold,sf_hot`` and ``signoff sim signoff/kimtrimsram.toml timing --corner ff_hot --at vdd=1.62 --at temp=85``, run on 2026-12-25 on the working tree of that day (ns unless noted):

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
     - ff, 1.62 V, 85 C
   * - ``clki``
     - 0.12
     - 0.17
     - 0.10
     - 0.14
     - 0.11
     - 0.13
   * - ``cclk``
     - 0.27
     - 0.38
     - 0.22
     - 0.32
     - 0.25
     - 0.28
   * - ``pcb`` rise / fall
     - 0.31 / 0.31
     - 0.43 / 0.42
     - 0.25 / 0.26
     - 0.36 / 0.35
     - 0.28 / 0.29
     - 0.31 / 0.32
   * - ``eqb`` rise, read
     - 0.29
     - 0.41
     - 0.24
     - 0.34
     - 0.27
     - 0.30
   * - ``wlen`` rise, read
     - 0.35
     - 0.48
     - 0.29
     - 0.40
     - 0.33
     - 0.36
   * - ``wlen`` fall, read
     - 0.69
     - 0.96
     - 0.56
     - 0.80
     - 0.61
     - 0.72
   * - ``wlen`` rise / fall, write
     - 0.35 / 0.39
     - 0.48 / 0.53
     - 0.29 / 0.33
     - 0.41 / 0.44
     - 0.33 / 0.36
     - 0.37 / 0.41
   * - ``sae`` rise, read
     - 0.99
     - 1.42
     - 0.79
     - 1.16
     - 0.90
     - 1.03
   * - ``sae`` rise after ``wlen`` fall, read
     - 0.30
     - 0.46
     - 0.23
     - 0.36
     - 0.29
     - 0.31
   * - ``sae`` rise, calibration
     - 0.98
     - 1.42
     - 0.79
     - 1.16
     - 0.90
     - 1.03
   * - ``eqb`` rise before ``sae`` rise, calibration
     - 0.21
     - 0.28
     - 0.17
     - 0.22
     - 0.21
     - 0.22
   * - ``eqb`` fall before ``pcb`` fall, calibration
     - 0.01
     - 0.02
     - 0.02
     - 0.01
     - 0.01
     - 0.02
   * - ``sae`` 10 to 90%, read
     - 0.28
     - 0.38
     - 0.24
     - 0.30
     - 0.27
     - 0.30
   * - ``sae`` 10 to 90%, calibration
     - 0.28
     - 0.39
     - 0.24
     - 0.30
     - 0.27
     - 0.30
   * - ``sae`` fall
     - 0.73
     - 1.03
     - 0.60
     - 0.85
     - 0.69
     - 0.77
   * - ``qen``
     - 1.26
     - 1.85
     - 1.00
     - 1.50
     - 1.14
     - 1.06
   * - ``wen`` rise / fall
     - 0.32 / 0.36
     - 0.45 / 0.50
     - 0.26 / 0.31
     - 0.38 / 0.41
     - 0.29 / 0.34
     - 0.34 / 0.38
   * - ``dr`` settled ahead of ``wlen``
     - 4.99
     - 4.94
     - 5.00
     - 4.96
     - 5.01
     - 4.99
   * - ``glitch_v`` (V)
     - 0.06
     - 0.04
     - 0.08
     - 0.05
     - 0.07
     - 0.06

The ``qen`` row at the five corners comes from the same command run again after QEN was taken from SAE; its figure at ff, 1.62 V, 85 C is from before that change.

``capture_errors`` is 0 in every run. ``glitch_v`` is the highest level reached by a line that must stay low through a cycle, ``cclk`` after READY included. In calibration EQB may rise from 0.5 ns before SAE and must be low again 1 ns after the falling edge. In reads ``eqb_n`` must stay low while EQB is high, because ``sae_early`` toggles under it. WLEN reaches the 0.5 ns budget with 0.02 ns to spare at ss_cold.

When SAE leaves 10% in calibration, EQB is at 1.27 V of 1.62 V at ss_cold and at 1.60 V of 1.98 V at ff_hot, so the equalizer is nearly off before the isolation devices start to close. From EQB's release to the end of SAE's rise only SAE, EQB and the slices' bitlines and sense nodes move. SAE lifts the floating bitlines through the isolation gates, by about 0.09 V (ss_cold) and 0.13 V (ff_hot), and BLB more than BL, so the pair is 4.6 mV (ss_cold) and 4.0 mV (ff_hot) apart at SAE's 50% point. The equalizer used to hide this imbalance of the drawn slice in calibration, while every read sees it. These waveforms come from the ss_cold and ff_hot decks of the run above, rerun with the bitlines and sense nodes of ``xslice0`` saved.

The crossings configuration gave EQB's release 0.18 (ff_hot_rc_high) to 0.30 ns (ss_cold_rc_low) ahead of SAE and EQB's fall 0.008 to 0.028 ns ahead of PCB's, and it met its four timing rows with ``glitch_v`` at most 0.08 V (``signoff sim signoff/crossings.toml timing`` on 2026-12-25). A rerun of its fs_hot_high deck with every window printed puts that level on QEN in the low phase of the calibration cycle, where SAE falls. The crossings configuration holds ``sae_after_wlen_ns`` at its corners in every CI run.

The bench also prints the VDDP current of the periphery in the first read: 4.0 mA peak and 8.5 pC at tt, 2.4 mA and 7.4 pC at ss_cold, 5.7 mA and 9.4 pC at ff_hot. The bitlines in this bench carry no cells, so every VLSA resolves from zero input and conducts through both sides for about a nanosecond. The charge is therefore higher than in a real read, and it is not a read energy figure.

We measured the latch window on the data inputs in a separate sweep of the data edge against the clock edge (16 data pins at once, light loads on the controls). A data change 0.06 ns or more after the clock's 50% point is no longer captured at any of the five corners (0.00 ns is enough at ss_cold), so the 0.2 ns hold window leaves at least 0.14 ns. Setup is 0.05 ns at ss_cold, against the 5 ns given.

Power switch
------------

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``pd``
     - in
     - power-down pin, active high
   * - ``settled``
     - in
     - controller output from the VDDP domain
   * - ``vdd``, ``vss``
     - supply
     - always-on supply
   * - ``vddp``
     - out
     - gated periphery supply
   * - ``pgood``
     - out
     - controller reset release, active high
   * - ``clamp``
     - out
     - PD OR NOT ``pgood`` OR NOT ``settled``

Operation
~~~~~~~~~

While PD is high both header stages are off and ``xdischarge`` holds VDDP at VSS. ``pgood`` is low and CLAMP is high.

When PD falls, the discharge device is released and the weak stage turns on, both two gates after the pin. The weak stage charges the domain alone until the VDDP detector trips, at 55 to 70% of VDD. The detector then lets the main gate fall through a slow pull-down, so the main stage turns on over 2.4 to 4.0 ns. ``pgood`` rises once the main gate is near VSS (``main_on``) and the VDD level detector agrees. CLAMP falls when ``settled`` rises.

When PD rises, ``pdb`` lifts the main gate through an 8 um PMOS and the weak gate through the PD buffer. The discharge device turns on only after ``main_off_b`` reports the main gate near VDD, which avoids a path from VDD through the header to VSS.

The VDD level detector covers a slow VDD ramp with PD low, where the header follows VDD and the VDDP test alone would release the reset at a few hundred millivolts. An NMOS diode drops one threshold from VDD, and a skewed inverter senses the result, so ``vdd_ok`` waits for roughly two NMOS thresholds. The detector is cut off by ``xvd_en`` in power-down. Below about 0.5 V of VDD the detector's output is undefined, which is harmless because nothing in the macro runs there.

CLAMP is a NAND3 of ``pdb``, ``pgood`` and ``settled`` with two inverters after it. ``settled`` may float while VDDP is off, but ``pdb`` low holds the NMOS stack open, so no level on ``settled`` can draw current or release CLAMP.

Nets of the gated domain below ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When VDDP and the bitlines collapse at power-down, the isolation gates couple SAE below ground while its driver is unpowered. In the wake runs of commit 6696042 SAE reaches -0.26 V (sf_hot, ss_cold) to -0.36 V (ff_hot) as the domain falls, and drifts back towards -0.13 to -0.25 V through the 300 ns power-down of those runs. We add no clamp, for three reasons:

- The only junctions that this forward-biases are the small drains of the SAE driver's NMOS, at 0.36 V at most, where they pass a leakage-level current. The standby bench measures the power-down current in this state (0.033 uA at ff_hot for the whole macro).
- Every gate on SAE is then either an NMOS that is held off harder or an isolation PMOS between two discharged nodes.
- SAE is back above -20 mV within 1.2 ns of PD falling at every corner, long before the clamps open, and the wake rows hold at every corner.

Gated domain
~~~~~~~~~~~~

We estimate the gated domain at 3 pF that sits directly on VDDP (wells, logic nodes, the VDDP grid) and 2.5 pF of bitlines and sense nodes behind the precharge and isolation devices of 16 columns, which we model as 150 Ohm in series. The read stand-in in ``benches/power_up.sp`` draws 4 mA for 0.2 ns at SAE and 8 mA falling over 1.5 ns at precharge (6.4 pC). Its peak is above the 6.2 mA that the timing bench draws at ff_hot, and its charge is close to that bench's figures.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Type, W / L (um)
     - Reason
   * - ``xmain``
     - pfet_01v8_hvt, 1000 / 0.15, 100 fingers
     - hvt because the kit's 0.15 um ``pfet_01v8`` leaks 9 to 57 nA/um at ff_hot against 6 to 95 pA/um for hvt; about 5 Ohm at ss_cold, so the read droop stays near 40 mV
   * - ``xweak``
     - pfet_01v8_hvt, 12 / 0.15
     - 0.8 to 2.2 mA of charging current
   * - ``xdischarge``
     - nfet_01v8, 4 / 0.15
     - VDDP below 0.1 V in under 10 ns
   * - ``xmg_na``, ``xmg_nb``
     - nfet_01v8, 2 / 0.15
     - slow main gate fall sets the main stage turn-on
   * - ``xmg_pa``
     - pfet_01v8, 8 / 0.15
     - fast main stage turn-off on PD
   * - ``xvl_p``, ``xvl_n``
     - 1 / 0.15 against 0.42 / 2
     - VDDP detector skewed high
   * - ``xvd_dio``, ``xvd_sn``, ``xvd_sp``
     - 6 / 0.5, 2 / 0.5, 0.84 / 0.5
     - VDD level detector
   * - ``xvd_la``, ``xvd_lb``
     - nfet_01v8, 0.84 / 15 each
     - load, which keeps the switch at 3.5 to 5.6 uA while on

Every PMOS that is off in power-down is hvt or at least 0.35 um long. Long devices are at least 0.84 um wide and at most 15 um long, because narrower or longer ones hit a model parameter check at ss_cold (see the failures below).

Results
~~~~~~~

``benches/power_up.sp`` wakes the switch from VDDP at 0 V, applies ``settled``, draws the read stand-in and powers down again, with VDD fed through 0.5 Ohm. A second instance sees VDD ramp from 0 V over 10 us with PD low. Times are from the 50% point of the PD pin.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - VDDP to 90% of VDD (ns)
     - 6.4
     - 10.5
     - 6.2
     - 9.4
     - 5.6
   * - PD to ``pgood`` (ns)
     - 8.1
     - 12.8
     - 7.8
     - 11.3
     - 7.5
   * - VDDP at ``pgood`` (% of VDD)
     - 99.97
     - 99.99
     - 99.94
     - 99.97
     - 99.94
   * - detector trip (% of VDD)
     - 63
     - 61
     - 71
     - 56
     - 71
   * - weak stage current (mA)
     - 1.6
     - 0.9
     - 1.9
     - 0.8
     - 2.2
   * - inrush peak, main stage on (mA)
     - 5.0
     - 2.9
     - 5.4
     - 5.8
     - 4.0
   * - read droop of VDDP (mV)
     - 32
     - 40
     - 29
     - 41
     - 29
   * - ``settled`` to CLAMP low (ns)
     - 0.25
     - 0.31
     - 0.23
     - 0.27
     - 0.25
   * - PD to CLAMP high (ns)
     - 0.29
     - 0.46
     - 0.22
     - 0.45
     - 0.23
   * - PD to ``pgood`` low (ns)
     - 0.49
     - 0.68
     - 0.39
     - 0.58
     - 0.49
   * - PD to VDDP below 0.1 V (ns)
     - 8.3
     - 9.5
     - 7.6
     - 8.3
     - 8.6
   * - VDD at ``pgood`` on the slow ramp (V)
     - 1.13
     - 1.36
     - 0.76
     - 1.28
     - 1.15
   * - highest ``pgood`` before that, from VDD = 0.6 V (V)
     - 0.0001
     - 0.022
     - 0.0000
     - 0.021
     - 0.017

Through the read stand-in ``pgood`` stays within 4 mV of VDD and CLAMP below 0.3 mV at every corner. ``pgood`` comes within the 2-cycle (20 ns) wake-up budget with 7 ns to spare at ss_cold.

Output gate
-----------

``iso_gate`` is a NAND of ``a`` and the complement of ``clamp``, followed by an inverter into the pin. With ``clamp`` high the NMOS stack of the NAND is open at its foot, so a floating ``a`` draws no current and ``y`` is held low. The PMOS devices that are off in power-down (the clamp inverter and the output pull-up) are hvt.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS / PMOS W (um), L = 0.15 um
     - Reason
   * - clamp inverter
     - 0.42 / 0.42 hvt
     - one gate load, hvt for leakage
   * - NAND, ``a`` side
     - 0.84 / 0.64
     - about 2 fF on ``a``
   * - NAND, ``clamp_b`` side
     - 0.84 / 0.64
     - matches the ``a`` side
   * - output inverter
     - 0.84 / 1.68 hvt
     - 10 fF pin

``benches/iso_gate.sp`` drives ``a`` from an inverter sized as the VLSA's Q driver and loads ``y`` with 10 fF.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - ss_cold
     - ff_hot
   * - ``a`` to ``y``, rise / fall
     - 0.11 / 0.11
     - 0.17 / 0.17
     - 0.09 / 0.09
   * - ``y`` edge 20 to 80%, rise / fall
     - 0.073 / 0.045
     - 0.122 / 0.058
     - 0.063 / 0.038
   * - ``clamp`` pin to ``y`` low
     - 0.18
     - 0.28
     - 0.13

Power-down current
------------------

``benches/switch_leak.sp`` holds PD high with VDDP discharged, ``settled`` at half of VDD and the inputs of the 17 output gates at 0 V, and averages the VDD current from 1.5 to 2 us of a transient. One more gate with its input at half of VDD shows the floating case.

.. list-table::
   :header-rows: 1

   * - Figure (nA)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - power switch
     - 0.12
     - 0.04
     - 6.6
     - 0.05
     - 6.1
   * - 17 output gates
     - 0.15
     - 0.10
     - 1.0
     - 0.10
     - 1.4
   * - total
     - 0.27
     - 0.14
     - 7.6
     - 0.15
     - 7.4
   * - one gate with its input at half of VDD
     - 0.010
     - 0.007
     - 0.069
     - 0.007
     - 0.082

At ff_hot the switch and the output gates draw 7.6 nA, against the 0.6 uA that the budget gives the header, the always-on gates and the detector. Most of it is the main header's off current.

Early PGOOD on a slow ramp
--------------------------

At ss with 1.98 V and 85 C, which the lock does not name, ``pgood`` rises early on the slow VDD ramp with PD low (``pgood_early_v`` 0.90 V, run ``build/runs/pg2_ss_hot``, working tree of 2026-12-24). Reading the detector's nodes around the event gives this sequence.

.. list-table::
   :header-rows: 1

   * - time (us)
     - VDD (V)
     - what happens
   * - up to 4.25
     - 0.84
     - ``vdd_low`` reaches only 0.25 to 0.43 V, because the skewed sense inverter barely conducts with its gate one diode drop below VDD. ``vdd_ok`` therefore reads high.
   * - 4.33
     - 0.86
     - The main header stage turns on (``main_on``), so all three inputs of the PGOOD gate are high and ``pgood`` follows VDD.
   * - 4.55
     - 0.90
     - ``vdd_low`` reaches 0.54 V, ``vdd_ok`` falls and ``pgood`` falls again.
   * - 5.05
     - 1.00
     - The detector trips for good and ``pgood`` rises with VDD.

The controller does leave reset in that 0.2 us window, because ``pgood`` is a full logic level there. With the clock running, its synchronizer releases the state machine after two falling edges, and a calibration can start at about 0.87 V. The fall at 4.55 us resets the controller asynchronously, so the final release at 5.05 us always starts from a cleared state, and the codes in use come from a calibration that began after the last rise of ``pgood``. A host that sees READY in the window and accesses the macro would be reading at 0.9 V, which the specification does not allow.

The port table asks for PD high through every VDD ramp. A third switch in ``benches/power_up.sp`` sees the same ramp with PD held high, and there ``pgood`` stays below 0.1 mV and VDDP below 35 mV at ss, 1.98 V, 85 C (``pgood_pd_high_v``, ``vddp_pd_high_v``). We therefore explain the case rather than mend it. A mend would need a detector with hysteresis that resolves below 0.9 V at that corner and still trips below 1.62 V at ss_cold (1.36 V now), which was not attempted. The case is kept as the row ``pgood_early_ramp`` of ``signoff/crossings.toml``, which is missed and listed in ``signoff/pending``. The crossing run of that configuration gives the same 0.897 V, and ``doc/plots/ramp_waves.py`` redraws both ramps from its run folder (``python3 doc/plots/ramp_waves.py build/signoff/crossings/spec/power_up/ss_hot_high --start 3 --stop 6 --out ramp.png``). Between VDD = 0.6 V and the final rise only this pulse moves ``pgood``, and with PD high ``pgood`` stays at ground through the whole ramp.

Design failures
---------------

- **VDD detector too high.** The first detector stacked a PMOS diode and an NMOS sense, two thresholds of different types. It tripped at 1.5 V at tt and above 1.62 V at ss_cold, so ``pgood`` could never rise there. We replaced it with an NMOS diode and a skewed inverter, which trips between 0.76 V (ff_hot) and 1.36 V (ss_cold).
- **Detector in weak inversion.** An NMOS sense against a long PMOS load lost to its own leakage at low VDD, and ``vdd_ok`` was high from 0.72 to 0.93 V on the slow ramp at tt. A CMOS inverter whose PMOS gate follows the diode node fixed it, and ``pgood`` now stays below 0.03 V from VDD = 0.6 V up to its threshold.
- **Model check at ss_cold.** ``pfet_01v8_hvt`` at W = 0.42 um with L = 0.5 um or L of 8 um and more, and ``nfet_01v8`` and ``pfet_01v8`` at 0.42 / 20 um, stop ngspice at ss with a negative ``Pclm``. Long devices are now 0.84 um wide and at most 15 um long.
- **SAE chain too long.** With L = 1 um the chain took 5.8 ns at tt, longer than the low phase, and the first timing run stopped with a time step too small inside the chain. We did not isolate that stop. With five stages at L = 0.35 um the runs complete at every corner.
- **Data after WLEN.** With master-slave flip-flops ``dr`` settled 0.06 ns after WLEN rose at ff_hot and 0.17 ns after at ss_cold, so a write driver could pull the old data's bitline at the start of a write. ``dr`` now comes from a latch that is open while CLK is low, and it settles about 5 ns before WLEN.
- **Hold margin.** With two input buffer stages a data change up to 0.08 ns after the clock edge was still captured, which left about 0.11 ns of the 0.2 ns hold window. Four stages leave at least 0.14 ns at every corner.
- **SAE behind QEN.** When the VLSA's isolation devices grew to 6 um, SAE rose 0.08 to 0.12 ns after QEN at ff_hot and sf_cold. The SAE driver went from 4 / 8 um to 6 / 12 um, and SAE now rises within 0.04 ns of QEN.
- **Bench run time.** The first timing bench took 7.5 minutes at tt, because a 2 ps print step also capped the time step. With a 10 ps step and a 50 ps cap it takes about 2.3 minutes.

Open items
----------

- The VDD threshold of ``pgood`` spreads from 0.76 V at ff_hot to 1.36 V at ss_cold. On a slow VDD ramp with PD low the controller will therefore calibrate at that voltage and not at the final VDD. Only a new PD pulse or a recalibration after the ramp would fix that.
- The domain capacitance, the read stand-in and the main header size are estimates. The macro benches should confirm the droop and the discharge time on the real domain.
- The wake-up and droop figures rest on the load model in ``benches/power_up.sp``, not on the macro.
- The timing bench loads the block with the current ``column_slice`` and ``row_decoder``, so its figures move when those change.
- CLAMP's own wire is in the top level (``cw_clamp``), and the power switch adds none.

Yield model
===========

The yield model predicts how often a word read fails because a weak cell meets a sense amplifier whose residual offset opposes it. It follows Section III of "Sense Amplifier Offset Characterisation and Test Implications for Low-Voltage SRAMs in 65 nm" (Patel, Wright and Sachdev), with two changes for this macro, and it takes every parameter from block simulations of the same corner and mismatch sample. The code is in ``model/`` and the bench that feeds it is ``benches/yield_bench.py`` (bench ``model``).

Equations
---------

- ``model/bitline.py`` holds equations (1) and (7) to (10): the differential that a cell current develops on the bitline, the loss to the leakage of the l - 1 unselected cells, and the mean and sigma of the result.
- The paper takes a constant cell current from the wordline's threshold crossing. Here the sense onset lies inside the wordline's edge, so the cell current is measured at wordline voltages from 0 to VDD in 50 mV steps and integrated along the wordline waveform that the column read records.
- The bitline and the sense node are two nodes joined by the isolation resistance, and the differential that the latch sees is the sense nodes' difference at the onset. The network is solved exactly for a current that is linear between time points.
- ``model/failure.py`` holds equations (2) to (6). The failure integral is evaluated in log space, so that a probability of 1e-30 or far below stays finite, and 1 - (1 - p)^l is taken with ``log1p`` and ``expm1``. The failure per word read is that of 16 columns, each on its own bitline pair.

We read three points of the paper as follows. The bracket of equation (5) is printed with erfc and runs from 0.5 to 1.5, so we take it as 1/2 erf(...) + 1/2, the probability that a cell's differential exceeds v. Equation (10) scales the leakage sigma by l - 1, treating the unselected cells as one shared deviation, and we keep that. The post-trim offset has a mean, so equation (2) is centred on it, the two data values are integrated over the whole range from -VDD to VDD, and their overlap is taken off once.

The offset that enters the integral is Gaussian with the mean of this sample's own trimmed offset and a sigma of (step^2 / 12 + noise^2)^0.5, the quantisation of the search at its step plus the noise estimate. With two samples a corner no sigma of the trimmed offset itself can be measured, so this is a model assumption.

The bench
---------

``model`` is a command bench that simulates its cells through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` at each corner and sample. Each sample runs four decks and one offset search.

.. list-table::
   :header-rows: 1

   * - Run
     - What it measures
   * - ``cells``
     - 100 separate bitcells storing 0 with both bitlines held at VDD, the wordlines ramped together from 0 to VDD over 20 ns. Mean and sigma of the cell current at each wordline voltage (I_ON at VDD), I_OFF at 0 V, and each cell's bitline capacitance by a 1 MHz AC source
   * - ``nodes``
     - the column of 16 cells and the extracted slice at the bias before a read (precharge and equalizer off, wordlines low). C_BL with SAE high, C_BL + C_SN with SAE low, R_ISO as 1/gds of every isolation finger, and the ``.noise`` of SN - SNB
   * - ``pins``
     - the slice's charge on PCB, EQB, WLEN, WEN, SAE and QEN over a full swing, which loads the timing block as fifteen more slices
   * - ``column``
     - one column read through the timing block, the row decoder and the wordline clamps, with the read row loaded by fifteen more cells and its wire estimate and the other slices by their pin charge. The same process then holds BL, BLB and the read wordline through 1 ohm and ramps the wordline, so the read cell's own current is measured on the draw that the read used
   * - offset search
     - the co-simulated calibration and the offset search of ``benches/offset.py`` on the slice (mid-code, codes 7 and 9, and the trimmed code), for the step and the trimmed offset

The bench then prints:

- ``diff_error_pct``, the model's BL - BLB at the sense onset against the transistor column's, both at SAE's 10% crossing as ``march.bl_diff_mv`` is taken. The model uses the read cell's own current table and the column's own leakage here, so the comparison is of the same draw.
- ``fail_per_word`` and ``fail_per_word_64``, with SAE timed for a 4 ns read. The column's access time fixes how far the sense instant and the wordline's fall move (4 ns less the column's access), and the population's current table and leakage are used. With 64 cells the bitline grows by the measured capacitance of a cell and its share of wire.
- ``noise_estimate_uv``, the ``.noise`` of SN - SNB integrated from 1 kHz to 100 GHz with the isolation open and the bitlines held. It is the thermal noise that the sense nodes hold when the isolation closes, and it leaves out the noise of the latch while it regenerates. It is an estimate, as ngspice has no periodic noise analysis.

The bench writes ``model_parameters.json`` in each sample folder, from which ``doc/plots/failure_vs_time.py`` draws the failure against the wordline-to-sense time.

Agreement with the transistors
------------------------------

The first cut of the bench swept the read cell's current with a DC sweep, and at fs_cold its points jumped between the states of the column's bistable nodes, which put the model 51% below the transistors in one sample (clean-clone CI of commit b239e53). The sweeps are now slow transient ramps of 20 ns, in which every cell stays on its state, and the bench fails if a current falls as its wordline rises.

The figure shows the model bench's column read at fs_cold, sample 1, of the clean-clone ``.ci/run`` of commit fe056e1. The model follows BL - BLB through the wordline's rise. Once the wordline falls, the bitline and the sense node settle towards each other through the isolation resistance, which both show, and at the sense onset (grey) the two differ by 0.65%. At this corner the wordline is still at about 0.76 V when SAE leaves 10%, and it is below the cells' threshold before the isolation closes. Drawn by ``python3 doc/plots/model_read.py build/signoff/kimtrimsram/spec/model/fs_cold_sample_1 --out doc/model_read.png``.

.. image:: model_read.png

Results
-------

.. list-table:: model bench, clean-clone ``.ci/run`` of commit fe056e1, samples 1 / 2 (one figure where both agree)
   :header-rows: 1

   * - Corner
     - I_ON (uA)
     - sigma I_ON (uA)
     - I_OFF (pA)
     - C_BL (fF)
     - C_SN (fF)
     - R_ISO (Ohm)
     - wordline to sense (ns)
     - column BL - BLB (mV)
     - diff_error_pct
     - log10 fail_per_word
     - log10 fail_per_word_64
     - step (mV)
     - noise (uV)
   * - tt
     - 104.5 / 104.6
     - 3.38 / 3.54
     - 2.0
     - 24.3
     - 111.4
     - 759 / 743
     - 0.361 / 0.342
     - 131.4 / 116.3
     - 2.47 / 2.64
     - -137.0 / -117.0
     - -136.6 / -116.6
     - 3.62 / 3.38
     - 304 / 314
   * - ss_cold
     - 79.2 / 79.4
     - 3.14 / 3.30
     - 1.6
     - 25.0
     - 118.4 / 118.2
     - 1018 / 988
     - 0.507 / 0.469
     - 92.5 / 75.5
     - 2.76 / 2.03
     - -55.0 / -43.3
     - -54.9 / -42.6
     - 2.88 / 2.62
     - 273 / 276
   * - ff_hot
     - 133.4 / 133.6
     - 3.70 / 3.87
     - 14.6 / 15.2
     - 24.7 / 23.4
     - 103.6 / 104.8
     - 619 / 608
     - 0.280 / 0.268
     - 145.5 / 133.9
     - 1.42 / 1.57
     - -193.6 / -169.1
     - -193.1 / -168.7
     - 4.12 / 3.88
     - 352
   * - fs_cold
     - 83.5 / 83.7
     - 3.45 / 3.62
     - 1.6
     - 24.7
     - 107.3 / 107.2
     - 784 / 766
     - 0.416 / 0.388
     - 107.1 / 101.1
     - 0.65 / 0.52
     - -82.5 / -76.2
     - -82.3 / -75.8
     - 2.62
     - 278 / 275
   * - sf_hot
     - 123.7 / 123.9
     - 3.37 / 3.52
     - 26.0 / 26.9
     - 23.9
     - 115.7 / 115.6
     - 766 / 751
     - 0.330 / 0.316
     - 153.5 / 140.1
     - 3.16 / 3.53
     - -200.1 / -175.0
     - -199.8 / -174.6
     - 4.12
     - 328 / 327

I_OFF is per cell at VDD on the bitline, C_BL is the bitline of 16 cells with the isolation closed and C_SN the sense node behind it. The wordline-to-sense time runs from the read wordline's 0.45 V crossing to SAE's 10% crossing in the model bench's column. ``diff_error_pct`` is at most 3.5% (sf_hot), within the 10% of ``model_agreement`` at every corner. ``fail_per_word`` is at most 4.9e-44 (ss_cold, sample 2), far inside 1e-6, and it stays there with 64 cells a bitline (2.5e-43). The noise estimate is 0.27 to 0.35 mV, below the trim step, and it enters the integral beside the step's quantisation.

At ss_cold the model puts 1e-6 a word at about 155 ps from the wordline's 50% crossing to the sense instant with 16 cells, and about 175 ps with 64 (``doc/failure_vs_time.png``), against 0.41 ns in the model bench's column and 0.66 ns with SAE timed for a 4 ns read (ss_cold, sample 1). The margin comes from the current of the cell (79 uA at ss_cold) against a residual offset of a few millivolts, so the wordline time is set by the offset rows and the access time rather than by this bound.

The model bench's column is a stand-in for one column of the macro. At tt it reads 131.4 mV at the sense onset (sample 1), against 129.3 mV, the smallest over the reads, in the march of the same run, which draws no mismatch. Its timing block drives one slice and fifteen slices' pin charge rather than sixteen slices, and its VDDP comes from VDD through 0.5 Ohm rather than through the header. The agreement row compares the model with this column, so it holds for the column that the bench draws.

A model sample takes about 2.5 minutes of one core, most of it in the offset search of its slice (mid-code, codes 7 and 9 and the trimmed code, without the ends).

Planted fault
-------------

``tests/faults/wordline_clamp_gate_on_wordline.patch`` joins the gate of the clamp on wordline 5 to the wordline itself, a slip in the clamp list. The clamp then conducts as a diode and holds the read row near its threshold. In ``signoff sim`` runs of the patched tree of commit 96dd0f7 at ss_cold, ``fail_per_word`` rose to 1.7e-6 and 2.6e-5 in the two samples, above the 1e-6 limit, and ``diff_error_pct`` to 10.0 and 10.7%. The ``[[fault]]`` entry expects ``failure_probability`` to fail, and the fault check of every CI run applies the patch to a copy.

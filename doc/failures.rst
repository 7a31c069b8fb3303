Design failures
===============

Each note gives what failed, its cause and the fix. Failures met inside one block while it was designed are in that block's notes (``array_notes.rst``, ``sense_notes.rst``, ``control_notes.rst``). The notes here were met at the top level or in the whole-macro benches.

VDD-domain nets floating at 0.8 V in the macro
----------------------------------------------

In the first march run every always-on net (the PD buffer, CLAMP, the header gate, the bitcell supply) sat between 0.7 and 0.9 V, and VDDP never came up. The deck fed the macro from a node called ``vdd`` through the supply resistor. With ``ngbehavior=hsa``, ngspice reads a bare word on an X line that names a parameter as that parameter, so the macro's VDD port went to a node literally called ``{vdd}``, connected to nothing but the cells. The supply node is now ``vdd_macro``. No node on an X line may carry the name of a parameter.

Controller outputs never reached the macro
------------------------------------------

With the host and the controller in one d_cosim instance, not one bridge output moved. The Icarus shim drops every port wider than 32 bits without a message, and the first wrapper had one 92-bit output. The wrapper now has ports of at most 32 bits, which d_cosim takes in order, each from its most significant bit down. Two more defaults were met at the same time: d_cosim delays every output by 1 ns unless ``delay`` is set, and it passes on changes only, so a port that starts high is seen low until it first moves. The host now raises PD just after time zero.

Co-simulation stopped with a time reversal
------------------------------------------

A march run that got past power-up ended with ``Error: time reversal (2.3495e-08->2.344e-08) in Icarus Shim VPI``. ngspice had rejected a time step after Icarus had already advanced to its end. The shim allows a step back of less than one Verilog tick, and the tick was 1 ps. The bench side now runs with a 100 ps precision, which is finer than any timing that the host or the controller's stand-in delay needs and coarser than any step that ngspice takes back with a 100 ps step limit.

Macro benches too slow for CI
-----------------------------

The first march run took over 19 minutes and had not reached READY. Three causes were found. The transient step of 20 ps also capped the internal step at 20 ps. The operating point with the cells' initial states took about 5 minutes. The default sparse solver spent a third of the run factoring a matrix of 27,000 equations. The decks now give a 100 ps step, start from the initial states with ``uic``, and use KLU with device bypass. A full march run at tt takes about 15 minutes.

Read energy over the limit with a late SAE
------------------------------------------

With the five-stage SAE chain of the first cut the bitline differential at SAE was about 1 V at tt and the read energy 11.3 pJ against the 10 pJ limit. One stage left only 45 mV at SAE, under the 60 mV floor, and still 10.7 pJ, so the bitline swing was not the cause. A calibration cycle, which fires every sense amplifier with no wordline, cost 10.5 pJ: the sense amplifiers themselves took about 0.55 pJ a column. The chain now has two stages (252 mV at SAE at tt), and the latch pair, the tail and the sense nodes were made smaller, which brought a read to 0.35 pJ a column and 7.8 pJ in all at tt (``sense_notes.rst``).

A word written twice was never read back
----------------------------------------

The first march schedule wrote word 15 again near its end and read only word 0 after it. The post-processing counts a word that is never read after its last write as 16 wrong bits, so ``bits_wrong`` was 16 with every read correct. The host now reads word 15 after that write.

Retention counted as 256 wrong bits
-----------------------------------

The first wake run read every word back correctly and reported 256 wrong bits. The bench starts with the pattern already in the cells, and the replay of the host's log did not know it, so every word read was taken as never written. The host now logs each word that the cells hold at the start (``stored`` lines), and the replay takes them as written.

Whole-macro runs killed for memory
----------------------------------

The first full sign-off run started ten whole-macro runs on eight cores, and the kernel killed five of them (exit code -9). Each ngspice run of the macro held 4.2 GB. Every instance of a kit transistor carries its own copy of the model's binned cards, about 0.8 MB, and the macro had 5,155 of them. The trim banks now have one switch and one restore device of as many fingers per weight instead of one per unit, with the junctions of the units summed, which takes 704 devices out and a run to 3.7 GB. CI runs the sign-off on at most five cores, so that the whole-macro runs fit in memory.

Sense amplifier decided with the bitlines attached
--------------------------------------------------

SAE drove the isolation gates and the tail together. The tail conducted while the isolation devices were still on, so the latch decided with about 20 fF of bitline on each node and pulled the losing bitline from about 1.75 V to 0.82 V in every read at tt. ``bl_diff_mv`` was taken at SAE's 50% crossing and counted that pull-down as signal (259 mV at ss_cold, where the cells had developed 58 mV when SAE left 10%). The wordline also stayed on until SAE, so a cell kept discharging a bitline that had already lost its sense node. SAE now closes the isolation devices alone, and the tail follows inside each VLSA after two slow inverters and an AND with SAE. The wordline is ended two delay stages before SAE rises. The differential is taken where SAE leaves 10% of VDDP, and a project row (``bitline_disturbance``) holds the bitlines still from the wordline's fall until SAE falls or the precharge starts.

A first version of that row ended its window at the precharge's 50% point and reported 40 mV at tt. The precharge PMOS already conducts well above 50% of PCB, and the loss was the precharge itself restoring the low bitline. The window now ends where PCB falls through 90% of VDD.

A longer step limit through the power-down stopped the co-simulation
--------------------------------------------------------------------

To shorten the wake run we tried a 1 ns step limit (``tran 1n ... 0 1n``), since nothing but the discharge of the domain moves while the clock is stopped. The run ended at the first rejected step with ``time reversal in Icarus Shim VPI``, as in the note above: ngspice rejected a step of up to 1 ns after Icarus had advanced to its end, and the shim accepts a step back of less than one Verilog tick (100 ps). The step limit stays at 100 ps. The run was shortened instead by holding PD high for 100 ns rather than 300 ns and by ending each deck 10 ns after its last check.

The drawn slice broke the trim banks
------------------------------------

The first drawing of the column slice passed DRC and LVS, but its extraction moved the offset the wrong way at the top of the code. Each trim unit was switched at its bottom plate, NMOS to VSS for a unit that is on and PMOS to the sense node for one that is off. The bottom-plate nets ran as metal 2 tracks under every row of the MIM array and up metal 3 lines beside it to the bank row, and they carried 7.5 fF (weight 1) to 32 fF (weight 8) of wiring against 2.4 fF for one unit. An off unit hangs that wiring on the sense node, so turning a bit on could remove more capacitance than it added. The sense nodes themselves carried 36 fF of wiring against the 8 fF estimate, because they ran over the whole array to the latch.

The offset bench on the extracted slice at tt (run ``x_offset_tt``, two samples) gave a step of -0.6 and -0.8 mV into code 15 and a range margin of -1.1 mV. With the wiring on the bottom-plate and half-unit nets scaled to zero in a copy of the extracted netlist (sample 1, runs ``exp_b0`` and ``exp_b0.3``) the steps were 1.7 to 2.2 mV and the margin 14.4 mV, and with 0.3 of it the step into code 15 fell to 0.77 mV. The slice alone was also slower, 2.78 ns from SAE to Q at ss_cold against 1.51 ns on the schematic, because every small gate of the decision path and both sense nodes drive several femtofarads of wire.

Each unit is now switched at its top plate. Its bottom plate is on VSS, a series PMOS joins the top plate to the sense node while the bit is 1, and a tie PMOS holds it at VDDP while the bit is 0. Wiring on a switched node then adds to its weight only while the weight is on, and the sense nodes no longer cross the array (``sense_notes.rst``, ``layout_notes.rst``). The sense nodes carry 15 fF of wiring and SAE to Q at ss_cold is 2.18 ns. The half unit first kept its two MIMs in series behind the new switch and moved the offset by 0.83 (schematic) to 0.92 (extracted) of a step, because a unit's step is about half switch charge. It is now the switch and tie alone.

A wake run that stopped before its host
---------------------------------------

The wake deck was cut to end at 510 ns, 10 ns after the host's last entry at tt. At ss_cold READY rose one cycle later than at tt, the host's last idle cycle ran to 510.1 ns, and the post-processing refused the run because the schedule had no end line (clean-clone CI of commit 8e4f0d3). The deck now ends at 530 ns.

A shorter SAE chain read a differential of the wrong sign
---------------------------------------------------------

To shorten the read at ss_cold, the second stage of ``timing_sae_chain`` was removed. The wordline then ended so early that in one read of the march at ss_cold the bitline differential at SAE's 10% crossing was -0.4 mV, and the access grew to 4.28 ns because that column resolved late. The chain keeps both stages. The access was recovered in the hold instead, by a shorter second stage of ``timing_sae_hold`` and a wider SAE driver (``design_notes.rst``).


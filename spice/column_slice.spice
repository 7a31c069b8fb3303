.subckt column_slice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp vss

* BLOCKS
xpre bl blb pcb eqb vddp precharge
xsa bl blb sn snb sae qen qrst dec q vddp vss vlsa
xwd bl blb dw dbw wen wlen vss write_driver

* TRIM
* The bank on SN and the reference on SNB follow the same code through the same gates, so the step is
* a weight's MIM alone. Fixed units on SNB put the balance at mid-code.
xtrim_sn sn t0n t1n t2n t3n t0_buf t1_buf t2_buf t3_buf vddp vss trim_bank
xtrim_snb snb t0n t1n t2n t3n t0_buf t1_buf t2_buf t3_buf vddp vss trim_reference
xfix_snb_0 snb vss sky130_fd_pr__cap_mim_m3_1 w=1.12 l=1.6 $ five units of 1.79 um2 straight on SNB, in the ring row above the dummies
xfix_snb_1 snb vss sky130_fd_pr__cap_mim_m3_1 w=1.12 l=1.6
xfix_snb_2 snb vss sky130_fd_pr__cap_mim_m3_1 w=1.12 l=1.6
xfix_snb_3 snb vss sky130_fd_pr__cap_mim_m3_1 w=1.12 l=1.6
xfix_snb_4 snb vss sky130_fd_pr__cap_mim_m3_1 w=1.12 l=1.6

* HALF UNITS
* Two units in series behind a weight-1 switch sit on SN in reads and leave it in calibration, when
* CALH is high, so every calibration decision tests the trial code less half a unit. On SN the half
* unit scales with the node as the code's units do, so it stays near half of the local step at every
* code. A bare weight-1 switch on SNB switches with it, so the switches' charge appears on both nodes.
* The ties hold the plates at VDDP in calibration.
xhalf_sn_sw sn calh_buf half_sn_x vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as a weight-1 switch
xhalf_sn_t half_sn_x calhn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as in the banks
xhalf_sn_c0 half_sn_x half_sn_y sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xhalf_sn_c1 half_sn_y vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xhalf_sn_ty half_sn_y calhn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets the middle plate in calibration
xhalf_snb_sw snb calh_buf half_snb_x vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as a weight-1 switch
xhalf_snb_t half_snb_x calhn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BUFFERS
* The first inverter of a bit drives the series gates of both sides, the second their ties.
xt0a_n t0n t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a plain gate load for the controller's bridge
xt0a_p t0n t0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt0b_n t0_buf t0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0b_p t0_buf t0n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1a_n t1n t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1a_p t1n t1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1b_n t1_buf t1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1b_p t1_buf t1n vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt2a_n t2n t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2a_p t2n t2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2b_n t2_buf t2n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt2b_p t2_buf t2n vddp vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xt3a_n t3n t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3a_p t3n t3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3b_n t3_buf t3n vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xt3b_p t3_buf t3n vddp vddp sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xcalha_n calhn calh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalha_p calhn calh vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcalhb_n calh_buf calhn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalhb_p calh_buf calhn vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xda_n dbw d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, each output drives one 2 um gate
xda_p dbw d vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb_n dw dbw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_p dw dbw vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends column_slice

.subckt column_slice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp vss

* BLOCKS
xpre bl blb pcb eqb vddp precharge
xsa bl blb sn snb sae qen qrst dec q vddp vss vlsa
xwd bl blb dw dbw wen wlen vss write_driver

* TRIM BANKS
* SN follows the code. SNB carries the same bank held at 1000 through the same buffers, so both
* banks see the same gate impedance while the nodes fall. Tying SNB's gates straight to the rails
* left 0.66 mV of offset at mid-code.
xtrim_sn sn t0_buf t1_buf t2_buf t3_buf vss trim_bank
xtrim_snb snb m0_buf m1_buf m2_buf m3_buf vss trim_bank

* HALF UNIT
* Two MIMs in series, switched onto SNB by CALH, with the same unit cell at the bottom as the
* banks. The keeper gives the middle node a DC path referred to SNB, so it never clamps on a
* junction while the node swings. The copy on SN stays off and balances SNB in reads.
xhalf_snb_a snb half_snb_1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 $ 1.03 um squares move the offset by 0.46 to 0.52 of a step at code 8 over the five corners
xhalf_snb_b half_snb_1 half_snb_2 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xhalf_snb_sw half_snb_2 calh_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as in the banks
xhalf_snb_rs half_snb_2 calh_buf snb snb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as in the banks
xhalf_snb_kp half_snb_1 vddp snb snb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off, only its junction matters
xhalf_sn_a sn half_sn_1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xhalf_sn_b half_sn_1 half_sn_2 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xhalf_sn_sw half_sn_2 dummy_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_sn_rs half_sn_2 dummy_buf sn sn sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_sn_kp half_sn_1 vddp sn sn sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BUFFERS
* The bank buffers grow with the weight so that every code line moves alike while the node falls.
xt0a_n t0n t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a plain gate load for the controller's bridge
xt0a_p t0n t0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt0b_n t0_buf t0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um per unit of weight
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
xt3b_n t3_buf t3n vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ eight units of weight
xt3b_p t3_buf t3n vddp vddp sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xm0a_n m0n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm0a_p m0n vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm0b_n m0_buf m0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm0b_p m0_buf m0n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1a_n m1n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1a_p m1n vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1b_n m1_buf m1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1b_p m1_buf m1n vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2a_n m2n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2a_p m2n vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2b_n m2_buf m2n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2b_p m2_buf m2n vddp vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xm3a_n m3n vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3a_p m3n vddp vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3b_n m3_buf m3n vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xm3b_p m3_buf m3n vddp vddp sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xcalha_n calhn calh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalha_p calhn calh vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcalhb_n calh_buf calhn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalhb_p calh_buf calhn vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummya_n dummyn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummya_p dummyn vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummyb_n dummy_buf dummyn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummyb_p dummy_buf dummyn vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xda_n dbw d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, each output drives one 2 um gate
xda_p dbw d vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb_n dw dbw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_p dw dbw vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRES
cw_sn sn vss 8f $ 40 um of metal 2 to the MIM array
cw_snb snb vss 8f $ 40 um of metal 2 to the MIM array
cw_bl bl vss 6f $ 30 um of metal 1 through the slice
cw_blb blb vss 6f $ 30 um of metal 1 through the slice

.ends column_slice

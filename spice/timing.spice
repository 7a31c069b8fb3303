.subckt timing clk cs we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cal rdy clki cclk pcb eqb wlen sae qen wen
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 vddp vss

* CLOCK BUFFER
xck0 clk clk_b vddp vss timing_inv wn=0.84 wp=1.68 $ small pin load behind the 500 ohm source
xck1 clk_b ck vddp vss timing_inv wn=2 wp=4 $ drives seven gate inputs and the SAE chain
xcki clk_b clki vddp vss timing_inv wn=1 wp=2 $ own branch to the decoder latches, so they close early
xrckb ck rck_b vddp vss timing_inv wn=1.5 wp=3 $ register clocks, 18 latches across the columns
xrck rck_b rck vddp vss timing_inv wn=1.5 wp=3 $ register clocks, 18 latches across the columns

* CONTROLLER CLOCK
* rdy changes only while CLK is low, so this gate cannot glitch.
xrdyb rdy rdy_b vddp vss timing_inv wn=0.42 wp=0.84 $ minimum
xcclk_n ck rdy_b cclk_n vddp vss timing_nand2 wn=0.84 wp=0.84 $ standard NAND2
xcclk cclk_n cclk vddp vss timing_inv wn=1 wp=2 $ controller clock tree input

* ACCESS AND WRITE LATCHES
* CS and WE are held by latches that are open while CLK is low. Every control that uses them is gated by CLK,
* so they act as a rising-edge register and keep the clock-to-Q delay out of the control path.
xcs_in cs cs_buf vddp vss timing_input
xcalb cal cal_b vddp vss timing_inv wn=0.42 wp=0.84 $ minimum
xcsgate cs_buf rdy cal_b access_in_b vddp vss timing_nand3 wn=0.84 wp=0.42 $ an access counts only with READY high and CAL low
xcslatch access_in_b rck rck_b access_b access vddp vss timing_latch
xwe_in we we_buf vddp vss timing_input
xwelatch we_buf rck rck_b write write_b vddp vss timing_latch

* CYCLE DECODE
xactive access cal active_b vddp vss timing_nor2 wn=0.42 wp=0.84 $ access or calibration
xactive_i active_b active vddp vss timing_inv wn=0.42 wp=0.84 $ minimum
xread access write_b read_b vddp vss timing_nand2 wn=0.84 wp=0.84 $ standard NAND2
xread_i read_b read vddp vss timing_inv wn=0.42 wp=0.84 $ minimum
xsense read_b cal_b sense vddp vss timing_nand2 wn=0.84 wp=0.84 $ read or calibration fires SAE

* PRECHARGE AND EQUALIZE
xpcb_n ck active pcb_n vddp vss timing_nand2 wn=1 wp=1 $ drives the output inverter
xpcb pcb_n pcb vddp vss timing_inv wn=2 wp=4 $ 32 precharge gates and 12 fF of wire
* In calibration the equalizer lets go of the pair about 0.2 ns ahead of SAE, so the isolation devices close
* on two floating bitlines as in a read. sae_early sets that release and tracks SAE at every corner.
xeqb_n ck access sae_early eqb_n vddp vss timing_eqb_gate
xeqb eqb_n eqb vddp vss timing_inv wn=1 wp=2 $ 16 equalizer gates and 12 fF of wire

* SAE CHAIN
xsae_chain ck ck_late vddp vss timing_sae_chain
xsae_n ck ck_late sense sae_n vddp vss timing_nand3 wn=1.26 wp=0.84 $ CLK ends the read directly, not through the chain
* SAE waits for the wordline to fall, so that it is below the cells' threshold before the isolation closes
* and no cell acts on a bitline that no longer carries its sense node.
xsae_hold sae_n sae_nd sae_early vddp vss timing_sae_hold
xsae_driver sae_nd sae_1 sae vddp vss timing_sae_driver

* Q LATCH ENABLE
* QEN follows SAE itself, so it rises after the isolation devices have cut off. Its wire couples into
* BL more than into BLB, and QEN fires in reads but not in calibration, so a rise while the isolation
* still conducts moved the read thresholds against the calibrated ones by about a millivolt.
xqen_n sae read qen_n vddp vss timing_nand2 wn=0.84 wp=0.84 $ reads only
xqen qen_n qen vddp vss timing_inv wn=2 wp=4 $ 16 Q latches and 12 fF of wire

* WORDLINE ENABLE
* sae_n ends WLEN in reads, two delay stages before SAE rises. In writes sae_n stays high and CLK ends WLEN.
xwlen_n ck access sae_n wlen_n vddp vss timing_nand3 wn=1.26 wp=1 $ drives the output inverter
xwlen wlen_n wlen vddp vss timing_inv wn=3 wp=6 $ 16 row gates, 32 write driver gates and wire, about 170 fF

* WRITE ENABLE
xwen_n ck access write wen_n vddp vss timing_nand3 wn=1.26 wp=1 $ drives the output inverter
xwen wen_n wen vddp vss timing_inv wn=3 wp=6 $ 32 write driver gates and wire, about 110 fF

* DATA LATCHES
xd0 d0 dr0 rck rck_b vddp vss timing_data
xd1 d1 dr1 rck rck_b vddp vss timing_data
xd2 d2 dr2 rck rck_b vddp vss timing_data
xd3 d3 dr3 rck rck_b vddp vss timing_data
xd4 d4 dr4 rck rck_b vddp vss timing_data
xd5 d5 dr5 rck rck_b vddp vss timing_data
xd6 d6 dr6 rck rck_b vddp vss timing_data
xd7 d7 dr7 rck rck_b vddp vss timing_data
xd8 d8 dr8 rck rck_b vddp vss timing_data
xd9 d9 dr9 rck rck_b vddp vss timing_data
xd10 d10 dr10 rck rck_b vddp vss timing_data
xd11 d11 dr11 rck rck_b vddp vss timing_data
xd12 d12 dr12 rck rck_b vddp vss timing_data
xd13 d13 dr13 rck rck_b vddp vss timing_data
xd14 d14 dr14 rck rck_b vddp vss timing_data
xd15 d15 dr15 rck rck_b vddp vss timing_data

* WIRES
cw_pcb pcb vss 12f $ 60 um across 16 columns of 3 um
cw_eqb eqb vss 12f $ 60 um across 16 columns of 3 um
cw_sae sae vss 12f $ 60 um across 16 columns of 3 um
cw_qen qen vss 12f $ 60 um across 16 columns of 3 um
cw_wen wen vss 12f $ 60 um across 16 columns of 3 um
cw_wlen wlen vss 12f $ 60 um across 16 columns to the write drivers
cw_rck rck vss 12f $ 60 um along the data latches
cw_rck_b rck_b vss 12f $ 60 um along the data latches
cw_clki clki vss 10f $ 50 um to the decoder latches
cw_cclk cclk vss 20f $ 100 um to the controller

.ends timing

* SAE DRIVER
* The offset bench drives its slice through this driver, so its sense enable has the macro's edge.
.subckt timing_sae_driver in sae_1 sae vddp vss
xsae_1 in sae_1 vddp vss timing_inv wn=1.26 wp=2.52 $ taper to the SAE driver
xsae_2 sae_1 sae_2 vddp vss timing_inv wn=4 wp=8 $ taper to the SAE driver
xsae sae_2 sae vddp vss timing_inv wn=8 wp=20 $ 16 slices of 28 fF each; the wide PMOS took 0.17 ns off the read at ss_cold
.ends timing_sae_driver

* SAE DELAY
* Each long stage adds about 0.17 ns at tt and 0.25 ns at ss_cold, a short one about a third of that.
* timing_sae_chain sets how long the wordline stays on, and timing_sae_hold holds SAE until the
* wordline has fallen. Stages in timing_sae_chain widen the swing, which costs read energy.
.subckt timing_sae_chain in out vddp vss
xstage0 in mid1 inner0 vddp vss timing_sae_stage l=0.35
xstage1 mid1 out inner1 vddp vss timing_sae_stage l=0.2
.ends timing_sae_chain
* The first stage is 0.32 um long rather than 0.35, which makes up for the equalize gate on its inner node
* and keeps SAE where it was in reads.
.subckt timing_sae_hold in out early vddp vss
xstage0 in mid1 early vddp vss timing_sae_stage l=0.32 $ early rises one inverter after sae_n falls
xstage1 mid1 out inner1 vddp vss timing_sae_stage l=0.2 $ short stage; the wordline is below 0.45 V 48 to 142 ps before SAE's 50% crossing
.ends timing_sae_hold
.subckt timing_sae_stage in out mid vddp vss params: l=0.35
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ channel length sets the stage delay
xp1 mid in vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l={l} ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l={l} ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_sae_stage

* EQUALIZE GATE
* eqb_n is NOT (ck AND (access OR release)). In reads and writes it is the NAND of CK and access. In
* calibration it falls only once release has risen, and CK's fall turns the equalizer on with the precharge.
.subckt timing_eqb_gate ck access release eqb_n vddp vss
xn_ck eqb_n ck mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard NAND2
xn_access mid access vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard NAND2
xn_release mid release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a small load on the hold stage
xp_ck eqb_n ck vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard NAND2, turns the equalizer on with the precharge
xp_access eqb_n access hold vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds eqb_n while CK is high
xp_release hold release vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds eqb_n while CK is high
.ends timing_eqb_gate

* DATA LATCH
* dr follows D while CLK is low and holds from the rising edge, so it is settled before WLEN and WEN rise.
.subckt timing_data d q ck ck_b vddp vss
xin d d_buf vddp vss timing_input
xlatch d_buf ck ck_b q q_b vddp vss timing_latch
.ends timing_data

* INPUT BUFFER
* Four stages delay the pin so that the latches hold for 0.2 ns after the clock edge with margin.
.subckt timing_input a y vddp vss
xstage0 a mid1 vddp vss timing_inv wn=0.42 wp=0.84 $ minimum, small pin load
xstage1 mid1 mid2 vddp vss timing_inv wn=0.42 wp=0.84 $ minimum
xstage2 mid2 mid3 vddp vss timing_inv wn=0.42 wp=0.84 $ minimum
xstage3 mid3 y vddp vss timing_inv wn=0.42 wp=0.84 $ minimum
.ends timing_input

* LATCH
* Open while ck is low. q follows d, q_b is its complement.
.subckt timing_latch d ck ck_b q q_b vddp vss
xpass_n d ck_b store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small storage node
xpass_p d ck store vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small storage node
xinv store q_b vddp vss timing_inv wn=0.42 wp=0.84 $ drives the keeper and the output buffer
xkeep q_b keep vddp vss timing_inv wn=0.42 wp=0.42 $ keeper, minimum
xhold_n keep ck store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, closes the loop while ck is high
xhold_p keep ck_b store vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, closes the loop while ck is high
xout q_b q vddp vss timing_inv wn=0.84 wp=1.68 $ drives the decode gates or the data buffer of a slice
.ends timing_latch

* GATES
.subckt timing_inv a y vddp vss params: wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends timing_inv

.subckt timing_nand2 a b y vddp vss params: wn=0.84 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends timing_nand2

.subckt timing_nand3 a b c y vddp vss params: wn=1.26 wp=0.84
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vddp vddp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends timing_nand3

.subckt timing_nor2 a b y vddp vss params: wn=0.42 wp=0.84
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vddp vddp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vddp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends timing_nor2

.subckt power_switch pd settled vdd vddp pgood clamp vss

* PD BUFFER
xpd_bp pdb pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, off through power-down
xpd_bn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small load on the pin
xpd_dp pdbuf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ turns the weak stage off within one gate delay
xpd_dn pdbuf pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the weak stage gate

* HEADER
xweak vddp pdbuf vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ limits the charging current to about 2 mA until the detector trips
xmain vddp main_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1000 l=0.15 nf=100 ad=290 as=290 pd=2058 ps=2058 $ hvt for power-down leakage; width for the read droop at ss_cold

* DISCHARGE
xdischarge vddp discharge vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes 5 pF of VDDP below 0.1 V in about 10 ns

* VDDP DETECTOR
xvl_p vddp_low vddp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the long NMOS, trips at 55 to 70% of VDD
xvl_n vddp_low vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel pushes the trip point up and limits the crowbar during the ramp
xvo_p vddp_ok vddp_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, off through power-down
xvo_n vddp_ok vddp_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* MAIN GATE DRIVER
xmg_pa main_gate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ turns the main stage off fast on PD
xmg_po main_gate vddp_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate high while VDDP ramps
xmg_na main_gate vddp_ok mg_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow pull-down spreads the main stage turn-on over about 3 ns
xmg_nb mg_mid pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above

* MAIN STAGE SENSE
xmon_p main_on main_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak against the NMOS, so main_on rises only once the gate is nearly at VSS
xmon_n main_on main_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, sets the low trip point
xmof_p main_off_b main_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, sets the high trip point; 0.35 um because it is off through power-down
xmof_n main_off_b main_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so main_off_b falls only once the gate is near VDD

* DISCHARGE CONTROL
xdc_pa dc_mid pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack
xdc_pb discharge main_off_b dc_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack
xdc_na discharge pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases the discharge first on wake-up
xdc_nb discharge main_off_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* VDD LEVEL DETECTOR
* One NMOS threshold is dropped by the diode and a second is sensed by the skewed inverter, so vdd_ok stays low
* until VDD is near two NMOS thresholds, where the controller's flip-flops work.
xvd_en vd_top pdbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.35 um keeps the off-state leakage low in power-down
xvd_dio vd_top vd_top vd_drop vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ diode, wide so that its drop stays near one threshold
xvd_la vd_drop vdd vd_load vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long load, keeps the detector to a few uA
xvd_lb vd_load vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long load, keeps the detector to a few uA
xvd_sn vdd_low vd_drop vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ skewed strong, so the sense trips low
xvd_sp vdd_low vd_drop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ skewed weak
xvk_p vdd_ok vdd_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, off through power-down
xvk_n vdd_ok vdd_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* PGOOD
xpg_pa pgood_b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpg_pb pgood_b main_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpg_pc pgood_b vdd_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpg_na pgood_b main_on pg_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xpg_nb pg_mid1 vdd_ok pg_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xpg_nc pg_mid2 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xpg_op pgood pgood_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ hvt, off through power-down; drives the controller reset
xpg_on pgood pgood_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the controller reset

* CLAMP
* settled may float while VDDP is off. pdb low holds the stack open and clamp_b high, so no level on settled draws current.
xcl_pa clamp_b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcl_pb clamp_b pgood vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcl_pc clamp_b settled vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcl_na clamp_b settled cl_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xcl_nb cl_mid1 pgood cl_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xcl_nc cl_mid2 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xcl_mp clamp_mid clamp_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ hvt, off through power-down
xcl_mn clamp_mid clamp_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper to the output stage
xcl_op clamp clamp_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ drives 16 wordline clamps, 16 Q latch resets and 17 output gates
xcl_on clamp clamp_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the clamps

.ends power_switch

.subckt trim_bank n c0 c1 c2 c3 vss

* UNIT CELLS
* The units of one weight share their bottom plate, one switch and one restore device of as
* many fingers, whose junctions are the sum of the units', so the off-state parasitics scale
* exactly with the weight. An off weight has its plate held at n by the PMOS, so the plate never
* floats, never clamps on a junction and keeps no memory of the last decision.
* The merge keeps one model instance per weight, which the whole-macro benches need to fit in memory.

* WEIGHT 1
xc0_0 n b0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the kit's smallest MIM, 1 um square, so the banks add as little as possible to the node
xs0 b0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum finger a unit, a few kOhm against 3 fF is far faster than the decision
xr0 b0 c0 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum finger a unit, its body on n so the plate follows n without bias

* WEIGHT 2
xc1_0 n b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_1 n b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs1 b1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xr1 b1 c1 n n sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84

* WEIGHT 4
xc2_0 n b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_1 n b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_2 n b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_3 n b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs2 b2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xr2 b2 c2 n n sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68

* WEIGHT 8
xc3_0 n b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_1 n b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_2 n b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_3 n b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_4 n b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_5 n b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_6 n b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_7 n b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3 b3 c3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xr3 b3 c3 n n sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
.ends trim_bank

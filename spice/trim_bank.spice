.subckt trim_bank n c0 c1 c2 c3 vss

* UNIT CELLS
* Each unit has its own switch and restore device, so the off-state parasitics scale exactly
* with the weight. An off unit has its bottom plate held at n by the PMOS, so the plate never
* floats, never clamps on a junction and keeps no memory of the last decision.

* WEIGHT 1
xc0_0 n b0_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the kit's smallest MIM, 1 um square, so the banks add as little as possible to the node
xs0_0 b0_0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a few kOhm against 3 fF is far faster than the decision
xr0_0 b0_0 c0 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its body on n so the plate follows n without bias

* WEIGHT 2
xc1_0 n b1_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs1_0 b1_0 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1_0 b1_0 c1 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_1 n b1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs1_1 b1_1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1_1 b1_1 c1 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WEIGHT 4
xc2_0 n b2_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs2_0 b2_0 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2_0 b2_0 c2 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_1 n b2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs2_1 b2_1 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2_1 b2_1 c2 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_2 n b2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs2_2 b2_2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2_2 b2_2 c2 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_3 n b2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs2_3 b2_3 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2_3 b2_3 c2 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WEIGHT 8
xc3_0 n b3_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3_0 b3_0 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3_0 b3_0 c3 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_1 n b3_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3_1 b3_1 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3_1 b3_1 c3 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_2 n b3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3_2 b3_2 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3_2 b3_2 c3 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_3 n b3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3_3 b3_3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3_3 b3_3 c3 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_4 n b3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3_4 b3_4 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3_4 b3_4 c3 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_5 n b3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3_5 b3_5 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3_5 b3_5 c3 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_6 n b3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3_6 b3_6 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3_6 b3_6 c3 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_7 n b3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3_7 b3_7 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3_7 b3_7 c3 n n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim_bank

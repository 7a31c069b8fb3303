.subckt trim_bank n s0 s1 s2 s3 h0 h1 h2 h3 vddp vss

* UNIT CELLS
* Every unit sits between its weight's switched node x and VSS. The series PMOS joins x to n while the
* bit is 1, and the tie holds x at VDDP while it is 0, so an off weight leaves only the series junction
* on n, and wiring on x adds to a weight only while it is on.
* The series device of a weight is one instance of as many fingers as units, which the whole-macro
* benches need to fit in memory.

* WEIGHT 1
xc0_0 x0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the kit's smallest MIM, 1 um square, for the finest step
xs0 n s0 x0 vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um a unit, twice minimum, so the decision sees most of each MIM at every weight; one minimum finger a unit made weight 8 worth 1.8 of weights 1 to 4
xt0 x0 h0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only holds x while the weight is off

* WEIGHT 2
xc1_0 x1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs1 n s1 x1 vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt1 x1 h1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WEIGHT 4
xc2_0 x2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_1 x2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_2 x2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_3 x2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs2 n s2 x2 vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xt2 x2 h2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WEIGHT 8
xc3_0 x3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_1 x3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_2 x3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_3 x3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_4 x3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_5 x3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_6 x3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_7 x3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3 n s3 x3 vddp sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xt3 x3 h3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim_bank

.subckt trim_reference n s0 s1 s2 s3 h0 h1 h2 h3 vddp vss

* SWITCHES WITHOUT UNITS
* The SNB side of the trim. It follows the same code as the bank on SN with the same series and tie
* devices but no MIM, so the switches' gate, junction and channel charge appear on both nodes and only
* the MIM of a weight moves the decision.
xs0 n s0 x0 vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in trim_bank
xt0 x0 h0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1 n s1 x1 vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt1 x1 h1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 n s2 x2 vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xt2 x2 h2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 n s3 x3 vddp sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xt3 x3 h3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim_reference

.subckt row_decoder a0 a1 a2 a3 clk wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss

* LATCH ENABLE
* Taken from the far end of the wlen wire, so no latch opens while any driver still sees wlen high.
xennor clk wlen en vddp vss row_decoder_nor2
xeninv en enb vddp vss row_decoder_inv

* ADDRESS LATCHES
xlatch0 a0 en enb l0 l0b vddp vss row_decoder_latch
xlatch1 a1 en enb l1 l1b vddp vss row_decoder_latch
xlatch2 a2 en enb l2 l2b vddp vss row_decoder_latch
xlatch3 a3 en enb l3 l3b vddp vss row_decoder_latch

* PREDECODERS
xpreda0 l1b l0b pa0b vddp vss row_decoder_nand2
xpreda1 l1b l0 pa1b vddp vss row_decoder_nand2
xpreda2 l1 l0b pa2b vddp vss row_decoder_nand2
xpreda3 l1 l0 pa3b vddp vss row_decoder_nand2
xpredb0 l3b l2b pb0b vddp vss row_decoder_nand2
xpredb1 l3b l2 pb1b vddp vss row_decoder_nand2
xpredb2 l3 l2b pb2b vddp vss row_decoder_nand2
xpredb3 l3 l2 pb3b vddp vss row_decoder_nand2

* ROW GATES
xrow0 pa0b pb0b row0 vddp vss row_decoder_nor2
xrow1 pa1b pb0b row1 vddp vss row_decoder_nor2
xrow2 pa2b pb0b row2 vddp vss row_decoder_nor2
xrow3 pa3b pb0b row3 vddp vss row_decoder_nor2
xrow4 pa0b pb1b row4 vddp vss row_decoder_nor2
xrow5 pa1b pb1b row5 vddp vss row_decoder_nor2
xrow6 pa2b pb1b row6 vddp vss row_decoder_nor2
xrow7 pa3b pb1b row7 vddp vss row_decoder_nor2
xrow8 pa0b pb2b row8 vddp vss row_decoder_nor2
xrow9 pa1b pb2b row9 vddp vss row_decoder_nor2
xrow10 pa2b pb2b row10 vddp vss row_decoder_nor2
xrow11 pa3b pb2b row11 vddp vss row_decoder_nor2
xrow12 pa0b pb3b row12 vddp vss row_decoder_nor2
xrow13 pa1b pb3b row13 vddp vss row_decoder_nor2
xrow14 pa2b pb3b row14 vddp vss row_decoder_nor2
xrow15 pa3b pb3b row15 vddp vss row_decoder_nor2

* WORDLINE DRIVERS
xdriver0 row0 wlen wl0 vddp vss row_decoder_driver
xdriver1 row1 wlen wl1 vddp vss row_decoder_driver
xdriver2 row2 wlen wl2 vddp vss row_decoder_driver
xdriver3 row3 wlen wl3 vddp vss row_decoder_driver
xdriver4 row4 wlen wl4 vddp vss row_decoder_driver
xdriver5 row5 wlen wl5 vddp vss row_decoder_driver
xdriver6 row6 wlen wl6 vddp vss row_decoder_driver
xdriver7 row7 wlen wl7 vddp vss row_decoder_driver
xdriver8 row8 wlen wl8 vddp vss row_decoder_driver
xdriver9 row9 wlen wl9 vddp vss row_decoder_driver
xdriver10 row10 wlen wl10 vddp vss row_decoder_driver
xdriver11 row11 wlen wl11 vddp vss row_decoder_driver
xdriver12 row12 wlen wl12 vddp vss row_decoder_driver
xdriver13 row13 wlen wl13 vddp vss row_decoder_driver
xdriver14 row14 wlen wl14 vddp vss row_decoder_driver
xdriver15 row15 wlen wl15 vddp vss row_decoder_driver

* WIRES
cw_wlen wlen vss 10f $ 50 um of metal 2, from the timing block along 16 rows
cw_pa0b pa0b vss 6.4f $ 32 um of metal 1 along 16 rows
cw_pa1b pa1b vss 6.4f $ 32 um of metal 1 along 16 rows
cw_pa2b pa2b vss 6.4f $ 32 um of metal 1 along 16 rows
cw_pa3b pa3b vss 6.4f $ 32 um of metal 1 along 16 rows
cw_pb0b pb0b vss 6.4f $ 32 um of metal 1 along 16 rows
cw_pb1b pb1b vss 6.4f $ 32 um of metal 1 along 16 rows
cw_pb2b pb2b vss 6.4f $ 32 um of metal 1 along 16 rows
cw_pb3b pb3b vss 6.4f $ 32 um of metal 1 along 16 rows

.ends row_decoder

.subckt row_decoder_inv a y vddp vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light local load
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
.ends row_decoder_inv

.subckt row_decoder_nand2 a b y vddp vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four row gates and 6 fF of wire
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four row gates and 6 fF of wire
.ends row_decoder_nand2

.subckt row_decoder_nor2 a b y vddp vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate of load
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate of load
xpa mid a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise settles while CLK is low, not on the access path
xpb y b mid vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise settles while CLK is low, not on the access path
.ends row_decoder_nor2

.subckt row_decoder_latch d en enb q qb vddp vss

* INPUT BUFFER
xnin db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the pin load small
xpin db d vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge

* PASS GATE
xntg db en m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the storage node is small
xptg db enb m vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the storage node is small

* STORAGE
xnq q m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two predecoders and the feedback
xpq q m vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
xpf1 f1 q vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, off while the latch is open
xpf2 m en f1 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, off while the latch is open
xnf2 m enb f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, off while the latch is open
xnf1 f2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, off while the latch is open

* COMPLEMENT
xnqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two predecoders
xpqb qb q vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge

.ends row_decoder_latch

.subckt row_decoder_driver row wlen wl vddp vss

* ENABLE GATE
xna x wlen mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wlen on top so the row input settles the stack early
xnb mid row vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack sized to pull the driver gate down in 60 ps
xpa x wlen vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the wordline off when wlen falls
xpb x row vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the wlen side

* DRIVER
xpd wl x vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 40 fF of wordline in 0.3 ns at ss_cold, small enough for the clamp to win
xnd wl x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wordline fall that ends the read at SAE

.ends row_decoder_driver

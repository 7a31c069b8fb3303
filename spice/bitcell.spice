.subckt bitcell bl blb wl vdd vss

* PASS GATES
xpg0 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, long channel trims read current and read bump
xpg1 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, long channel trims read current and read bump

* PULL-DOWNS
xpd0 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cell ratio 2 over the pass gate in width
xpd1 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cell ratio 2 over the pass gate in width

* PULL-UPS
xpu0 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel cuts off-state leakage 30x at ff_hot
xpu1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel cuts off-state leakage 30x at ff_hot

.ends bitcell

column read: bitline differential after the wordline rises

.include ../spice/column.spice

* SUPPLY
vsup vdd 0 {vdd}

* COLUMNS
* col1 reads a 1 on row 5 among fifteen 0s, col0 reads a 0 on row 5 among fifteen 1s.
* ccap has every wordline off and measures the bitline capacitance.
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column
xccap blc blbc wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0 wl0 vdd 0 column

* PERIPHERY STAND-IN
* Precharge, equalizer, write driver drains, slice wiring and the sense node behind its isolation device,
* at the sizes of the column slice.
.subckt bench_periphery bl blb pcb vdd
xpre bl pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreb blb pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeq bl pcb blb vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwd bl 0 wd 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwdb blb 0 wdb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire bl 0 6f
cwireb blb 0 6f
xiso bl 0 sn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xisob blb 0 snb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
csn sn 0 90f
csnb snb 0 90f
.ends bench_periphery
xper1 bl1 blb1 pcb vdd bench_periphery
xper0 bl0 blb0 pcb vdd bench_periphery

* CONTROLS
vpcb pcb_src 0 pwl(0 0 1n 0 1.15n {vdd})
rpcb pcb_src pcb 500
vwl5 wl5_src 0 pwl(0 0 1.2n 0 1.35n {vdd})
rwl5 wl5_src wl5 500
vwloff wloff_src 0 0
rwl0 wloff_src wl0 500
rwl1 wloff_src wl1 500
rwl2 wloff_src wl2 500
rwl3 wloff_src wl3 500
rwl4 wloff_src wl4 500
rwl6 wloff_src wl6 500
rwl7 wloff_src wl7 500
rwl8 wloff_src wl8 500
rwl9 wloff_src wl9 500
rwl10 wloff_src wl10 500
rwl11 wloff_src wl11 500
rwl12 wloff_src wl12 500
rwl13 wloff_src wl13 500
rwl14 wloff_src wl14 500
rwl15 wloff_src wl15 500

* CAPACITANCE PROBE
* 10 uA drawn from a bitline that starts at VDD; C is taken from the time to fall 0.3 V.
icap blc 0 10u
cprobe blbc 0 1f

* PATTERN
.ic v(xcol1.xcell0.q)=0 v(xcol1.xcell1.q)=0 v(xcol1.xcell2.q)=0 v(xcol1.xcell3.q)=0
.ic v(xcol1.xcell4.q)=0 v(xcol1.xcell5.q)={vdd} v(xcol1.xcell6.q)=0 v(xcol1.xcell7.q)=0
.ic v(xcol1.xcell8.q)=0 v(xcol1.xcell9.q)=0 v(xcol1.xcell10.q)=0 v(xcol1.xcell11.q)=0
.ic v(xcol1.xcell12.q)=0 v(xcol1.xcell13.q)=0 v(xcol1.xcell14.q)=0 v(xcol1.xcell15.q)=0
.ic v(xcol1.xcell0.qb)={vdd} v(xcol1.xcell1.qb)={vdd} v(xcol1.xcell2.qb)={vdd} v(xcol1.xcell3.qb)={vdd}
.ic v(xcol1.xcell4.qb)={vdd} v(xcol1.xcell5.qb)=0 v(xcol1.xcell6.qb)={vdd} v(xcol1.xcell7.qb)={vdd}
.ic v(xcol1.xcell8.qb)={vdd} v(xcol1.xcell9.qb)={vdd} v(xcol1.xcell10.qb)={vdd} v(xcol1.xcell11.qb)={vdd}
.ic v(xcol1.xcell12.qb)={vdd} v(xcol1.xcell13.qb)={vdd} v(xcol1.xcell14.qb)={vdd} v(xcol1.xcell15.qb)={vdd}
.ic v(xcol0.xcell0.q)={vdd} v(xcol0.xcell1.q)={vdd} v(xcol0.xcell2.q)={vdd} v(xcol0.xcell3.q)={vdd}
.ic v(xcol0.xcell4.q)={vdd} v(xcol0.xcell5.q)=0 v(xcol0.xcell6.q)={vdd} v(xcol0.xcell7.q)={vdd}
.ic v(xcol0.xcell8.q)={vdd} v(xcol0.xcell9.q)={vdd} v(xcol0.xcell10.q)={vdd} v(xcol0.xcell11.q)={vdd}
.ic v(xcol0.xcell12.q)={vdd} v(xcol0.xcell13.q)={vdd} v(xcol0.xcell14.q)={vdd} v(xcol0.xcell15.q)={vdd}
.ic v(xcol0.xcell0.qb)=0 v(xcol0.xcell1.qb)=0 v(xcol0.xcell2.qb)=0 v(xcol0.xcell3.qb)=0
.ic v(xcol0.xcell4.qb)=0 v(xcol0.xcell5.qb)={vdd} v(xcol0.xcell6.qb)=0 v(xcol0.xcell7.qb)=0
.ic v(xcol0.xcell8.qb)=0 v(xcol0.xcell9.qb)=0 v(xcol0.xcell10.qb)=0 v(xcol0.xcell11.qb)=0
.ic v(xcol0.xcell12.qb)=0 v(xcol0.xcell13.qb)=0 v(xcol0.xcell14.qb)=0 v(xcol0.xcell15.qb)=0
.ic v(blc)={vdd} v(blbc)={vdd}

.option num_threads=1
.csparam half={vdd/2}
.csparam vcap={vdd-0.3}
.save v(wl5) v(bl1) v(blb1) v(bl0) v(blb0) v(blc) v(xper1.sn) v(xper1.snb) v(xper0.sn) v(xper0.snb)
.tran 2p 3n

.control
run

* DIFFERENTIALS
let diff1 = (v(bl1) - v(blb1))*1e3
let diff0 = (v(blb0) - v(bl0))*1e3
let node1 = (v(xper1.sn) - v(xper1.snb))*1e3
let node0 = (v(xper0.snb) - v(xper0.sn))*1e3
meas tran t_wl when v(wl5)=$&half rise=1
let t100 = t_wl + 100p
let t200 = t_wl + 200p
let t300 = t_wl + 300p
let t400 = t_wl + 400p
meas tran d1_100 find diff1 at=$&t100
meas tran d0_100 find diff0 at=$&t100
meas tran d1_200 find diff1 at=$&t200
meas tran d0_200 find diff0 at=$&t200
meas tran d1_300 find diff1 at=$&t300
meas tran d0_300 find diff0 at=$&t300
meas tran d1_400 find diff1 at=$&t400
meas tran d0_400 find diff0 at=$&t400
meas tran n1_400 find node1 at=$&t400
meas tran n0_400 find node0 at=$&t400
meas tran t1_120 when diff1=120 rise=1
meas tran t0_120 when diff0=120 rise=1

* HIGH SIDE SHIFT
let shift1 = (v(bl1) - v(bl1)[0])*1e3
let shift0 = (v(blb0) - v(blb0)[0])*1e3
meas tran h1 find shift1 at=$&t400
meas tran h0 find shift0 at=$&t400

* BITLINE CAPACITANCE
meas tran t_cap when v(blc)=$&vcap fall=1

* FIGURES
let bl_diff_100ps_mv = min(d1_100, d0_100)
let bl_diff_200ps_mv = min(d1_200, d0_200)
let bl_diff_400ps_mv = min(d1_400, d0_400)
let node_diff_400ps_mv = min(n1_400, n0_400)
let bl_rate_mv_per_ps = min(d1_300 - d1_100, d0_300 - d0_100)/200
let t_120mv_ps = max(t1_120, t0_120)*1e12 - t_wl*1e12
let bl_high_shift_mv = min(h1, h0)
let c_bl_ff = 10e-6*t_cap/0.3*1e15
echo "bl_diff_100ps_mv = $&bl_diff_100ps_mv"
echo "bl_diff_200ps_mv = $&bl_diff_200ps_mv"
echo "bl_diff_400ps_mv = $&bl_diff_400ps_mv"
echo "node_diff_400ps_mv = $&node_diff_400ps_mv"
echo "bl_rate_mv_per_ps = $&bl_rate_mv_per_ps"
echo "t_120mv_ps = $&t_120mv_ps"
echo "bl_high_shift_mv = $&bl_high_shift_mv"
echo "c_bl_ff = $&c_bl_ff"
.endc

.end

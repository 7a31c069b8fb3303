power_up: VDDP ramp, pgood, read droop and discharge of the power switch, and pgood on a slow VDD ramp

.option num_threads=1

* GATED DOMAIN LOAD
* The domain is an estimate: 3 pF that sits on VDDP (wells, logic nodes, the VDDP grid) and 2.5 pF of
* bitlines and sense nodes seen through the precharge and isolation devices of 16 columns.
.subckt power_up_domain vddp vss
cstiff vddp vss 3p
rcolumns vddp columns 150
ccolumns columns vss 2.5p
.ends power_up_domain

* CLAMP LOAD
* Stand-ins for the 16 wordline clamp gates and the 16 Q latch resets, and the 17 real output gates.
.subckt power_up_clamp_load clamp vdd vss
xwl0 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl1 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl2 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl3 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl4 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl5 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl6 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl7 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl8 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl9 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl10 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl11 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl12 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl13 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl14 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl15 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqr0 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr1 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr2 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr3 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr4 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr5 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr6 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr7 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr8 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr9 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr10 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr11 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr12 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr13 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr14 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqr15 vss clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiso0 vss clamp q0 vdd vss iso_gate
xiso1 vss clamp q1 vdd vss iso_gate
xiso2 vss clamp q2 vdd vss iso_gate
xiso3 vss clamp q3 vdd vss iso_gate
xiso4 vss clamp q4 vdd vss iso_gate
xiso5 vss clamp q5 vdd vss iso_gate
xiso6 vss clamp q6 vdd vss iso_gate
xiso7 vss clamp q7 vdd vss iso_gate
xiso8 vss clamp q8 vdd vss iso_gate
xiso9 vss clamp q9 vdd vss iso_gate
xiso10 vss clamp q10 vdd vss iso_gate
xiso11 vss clamp q11 vdd vss iso_gate
xiso12 vss clamp q12 vdd vss iso_gate
xiso13 vss clamp q13 vdd vss iso_gate
xiso14 vss clamp q14 vdd vss iso_gate
xiso15 vss clamp q15 vdd vss iso_gate
xisor vss clamp ready vdd vss iso_gate
cw_clamp clamp vss 12f
.ends power_up_clamp_load

* WAKE, READ AND POWER-DOWN
* PD falls at 20 ns, settled rises at 60 ns, a read draws its peak at 80 ns and PD rises at 120 ns.
vsup supply 0 {vdd}
rsup supply vdd 0.5
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.15n 0 120n 0 120.15n {vdd})
rpd pd_src pd 500
vsettled settled_src 0 pwl(0 0 60n 0 60.15n {vdd} 120n {vdd} 120.15n 0)
rsettled settled_src settled 500
xdut pd settled vdd vddp pgood clamp 0 power_switch
xdomain vddp 0 power_up_domain
xclampload clamp vdd 0 power_up_clamp_load
cpgood pgood 0 40f

* Read stand-in: SAE fires 16 VLSAs, then precharge restores the sense nodes and bitlines. The timing bench
* draws at most 6.9 mA and 6.8 pC in a read cycle, so the 8 mA peak and 6.4 pC here cover it.
iread vddp 0 pwl(0 0 80n 0 80.1n 4m 80.3n 0 85n 0 85.1n 8m 86.6n 0)

* SLOW VDD RAMP
* VDD rises from 0 V over 10 us with PD low. A divider gives half of VDD for the pgood test.
vsup2 supply2 0 pwl(0 0 10u {vdd})
rsup2 supply2 vdd2 0.5
rpd2 pd2 0 500
rset2 settled2 0 500
xdut2 pd2 settled2 vdd2 vddp2 pgood2 clamp2 0 power_switch
xdomain2 vddp2 0 power_up_domain
xclampload2 clamp2 vdd2 0 power_up_clamp_load
cpgood2 pgood2 0 40f
rhalf_a vdd2 half2 1meg
rhalf_b half2 0 1meg

* A third switch sees the same ramp with PD held high, as the port table asks.
rpd3 vdd2 pd3 500
rset3 settled3 0 500
xdut3 pd3 settled3 vdd2 vddp3 pgood3 clamp3 0 power_switch
xdomain3 vddp3 0 power_up_domain
xclampload3 clamp3 vdd2 0 power_up_clamp_load
cpgood3 pgood3 0 40f

.ic v(vddp)=0 v(vddp2)=0 v(vddp3)=0 v(xdomain.columns)=0 v(xdomain2.columns)=0 v(xdomain3.columns)=0
.save v(vdd) v(vddp) v(pd) v(pgood) v(clamp) v(settled) i(vsup) v(vdd2) v(vddp2) v(pgood2) v(half2) v(xdut.vddp_ok) v(xdut.main_on) v(pgood3) v(vddp3)

.control
tran 5p 10.5u 0 0.5n uic

* WAKE-UP
let isupply = -i(vsup)
meas tran inrush_a max isupply from=20n to=60n > /dev/null
meas tran t_pd_fall when v(pd)=0.9 fall=1 > /dev/null
meas tran vddp_settled find v(vddp) at=59n > /dev/null
let vddp_90 = 0.9 * vddp_settled
meas tran t_vddp90 when v(vddp)=$&vddp_90 rise=1 > /dev/null
meas tran t_pgood when v(pgood)=0.9 rise=1 > /dev/null
meas tran vddp_at_pgood find v(vddp) at=$&t_pgood > /dev/null
meas tran vdd_at_pgood find v(vdd) at=$&t_pgood > /dev/null
meas tran t_settled when v(settled)=0.9 rise=1 > /dev/null
meas tran t_clamp_fall when v(clamp)=0.9 fall=1 > /dev/null
meas tran t_trip when v(xdut.vddp_ok)=0.9 rise=1 td=20n > /dev/null
meas tran vddp_trip find v(vddp) at=$&t_trip > /dev/null
meas tran weak_a max isupply from=20n to=$&t_trip > /dev/null
meas tran t_main_on when v(xdut.main_on)=0.9 rise=1 td=20n > /dev/null
let inrush_peak_ma = inrush_a * 1e3
let weak_stage_ma = weak_a * 1e3
let trip_pct = vddp_trip / vddp_settled * 100
let main_turn_on_ns = (t_main_on - t_trip) * 1e9
let vddp_ramp_ns = (t_vddp90 - t_pd_fall) * 1e9
let pgood_ns = (t_pgood - t_pd_fall) * 1e9
let vddp_at_pgood_pct = vddp_at_pgood / vdd_at_pgood * 100
let clamp_release_ns = (t_clamp_fall - t_settled) * 1e9

* READ
meas tran vddp_before find v(vddp) at=79n > /dev/null
meas tran vddp_min min v(vddp) from=79n to=100n > /dev/null
meas tran pgood_min min v(pgood) from=79n to=100n > /dev/null
meas tran clamp_max max v(clamp) from=79n to=100n > /dev/null
let droop_mv = (vddp_before - vddp_min) * 1e3
let pgood_read_min_v = pgood_min
let clamp_read_mv = clamp_max * 1e3

* POWER-DOWN
meas tran t_pd_rise when v(pd)=0.9 rise=1 td=100n > /dev/null
meas tran t_clamp_rise when v(clamp)=0.9 rise=1 td=100n > /dev/null
meas tran t_vddp_low when v(vddp)=0.1 fall=1 td=100n > /dev/null
meas tran t_pgood_fall when v(pgood)=0.9 fall=1 td=100n > /dev/null
let clamp_on_ns = (t_clamp_rise - t_pd_rise) * 1e9
let discharge_ns = (t_vddp_low - t_pd_rise) * 1e9
let pgood_off_ns = (t_pgood_fall - t_pd_rise) * 1e9

* SLOW VDD RAMP
* pgood is judged from VDD = 0.6 V on, where the logic has defined levels.
meas tran t_vdd06 when v(vdd2)=0.6 rise=1 > /dev/null
meas tran t_pgood2 when v(pgood2)=v(half2) rise=last > /dev/null
meas tran vdd_ramp_at_pgood_v find v(vdd2) at=$&t_pgood2 > /dev/null
let t_early_end = t_pgood2 - 0.3u
meas tran pgood_early_v max v(pgood2) from=$&t_vdd06 to=$&t_early_end > /dev/null
meas tran pgood_pd_high_v max v(pgood3) from=$&t_vdd06 to=10.5u > /dev/null
meas tran vddp_pd_high_v max v(vddp3) from=$&t_vdd06 to=10.5u > /dev/null

echo inrush_peak_ma = $&inrush_peak_ma
echo weak_stage_ma = $&weak_stage_ma
echo trip_pct = $&trip_pct
echo main_turn_on_ns = $&main_turn_on_ns
echo vddp_ramp_ns = $&vddp_ramp_ns
echo pgood_ns = $&pgood_ns
echo vddp_at_pgood_pct = $&vddp_at_pgood_pct
echo clamp_release_ns = $&clamp_release_ns
echo droop_mv = $&droop_mv
echo pgood_read_min_v = $&pgood_read_min_v
echo clamp_read_mv = $&clamp_read_mv
echo clamp_on_ns = $&clamp_on_ns
echo discharge_ns = $&discharge_ns
echo pgood_off_ns = $&pgood_off_ns
echo vdd_ramp_at_pgood_v = $&vdd_ramp_at_pgood_v
echo pgood_early_v = $&pgood_early_v
echo pgood_pd_high_v = $&pgood_pd_high_v
echo vddp_pd_high_v = $&vddp_pd_high_v
.endc

.end

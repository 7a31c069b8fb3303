bitcell: read current, read disturb, leakage and write

* SUPPLY
vsup vdd 0 {vdd}

* READ CELL
* Stores 0 on q with both bitlines held at VDD, the hardest case for a read disturb.
xread blr blbr wlr vddr 0 bitcell
vblr vdd blr 0
vblbr vdd blbr 0
vsupr vdd vddr 0
vwlr wlr_src 0 pwl(0 0 1n 0 1.15n {vdd} 6n {vdd} 6.15n 0)
rwlr wlr_src wlr 500

* LEAKAGE CELLS
* Stores 1 with the wordline off, bitlines at VDD (standby) or at VSS (power-down).
xleak1 bll1 blbl1 0 vddl1 0 bitcell
vbll1 vdd bll1 0
vblbl1 vdd blbl1 0
vsupl1 vdd vddl1 0
xleak0 bll0 blbl0 0 vddl0 0 bitcell
vbll0 bll0 0 0
vblbl0 blbl0 0 0
vsupl0 vdd vddl0 0

* WRITE CELL
* Stores 1 and is written to 0 by a three-NMOS stack on bl, with 30 fF on each bitline.
xwrite blw blbw wlw vdd 0 bitcell
cblw blw 0 30f
cblbw blbw 0 30f
xprew blw pcbw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprebw blbw pcbw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwd1 blw dw sw1 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwd2 sw1 wenw sw2 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwd3 sw2 wlenw 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwdb1 blbw dbw swb1 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwdb2 swb1 wenw swb2 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwdb3 swb2 wlenw 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
vpcbw pcbw_src 0 pwl(0 0 0.8n 0 0.95n {vdd} 5n {vdd} 5.15n 0)
rpcbw pcbw_src pcbw 500
vwlw wlw_src 0 pwl(0 0 1n 0 1.15n {vdd} 5n {vdd} 5.15n 0)
rwlw wlw_src wlw 500
vwenw wenw_src 0 pwl(0 0 1n 0 1.15n {vdd} 5n {vdd} 5.15n 0)
rwenw wenw_src wenw 500
vwlenw wlenw_src 0 pwl(0 0 1n 0 1.15n {vdd} 5n {vdd} 5.15n 0)
rwlenw wlenw_src wlenw 500
vdw dw_src 0 {vdd}
rdw dw_src dw 500
vdbw dbw_src 0 0
rdbw dbw_src dbw 500

* WRITE TRIP CELL
* Wordline on and bl ramped slowly down until the cell flips.
xtrip blt blbt vdd vdd 0 bitcell
vblt blt_src 0 pwl(0 {vdd} 8n {vdd} 28n 0)
rblt blt_src blt 500
vblbt vdd blbt 0

.ic v(xread.q)=0 v(xread.qb)={vdd}
.ic v(xleak1.q)={vdd} v(xleak1.qb)=0 v(xleak0.q)={vdd} v(xleak0.qb)=0
.ic v(xwrite.q)={vdd} v(xwrite.qb)=0 v(blw)={vdd} v(blbw)={vdd}
.ic v(xtrip.q)={vdd} v(xtrip.qb)=0

.option num_threads=1
.csparam half={vdd/2}
.tran 5p 30n

.control
run

* READ
let iread = i(vblr)*1e6
meas tran i_read_ua avg iread from=3n to=5n
let bump = v(xread.q)*1e3
meas tran read_bump_mv max bump from=1n to=6.5n
meas tran read_final_v find v(xread.q) at=8n

* LEAKAGE
let istandby = i(vsupl1)+i(vbll1)+i(vblbl1)
meas tran i_standby avg istandby from=20n to=30n
let ipowerdown = i(vsupl0)
meas tran i_powerdown avg ipowerdown from=20n to=30n
let ileakbl = i(vblbl1)*1e9
meas tran i_leak_bl_na avg ileakbl from=20n to=30n

* WRITE
meas tran write_time trig v(wlw) val=$&half rise=1 targ v(xwrite.q) val=$&half fall=1
meas tran write_final_v find v(xwrite.q) at=8n
let bltrip = v(blt)*1e3
meas tran write_trip_mv find bltrip when v(xtrip.q)=$&half fall=1

* FIGURES
let i_leak_cell_na = 1e9*i_standby
if i_powerdown gt i_standby
  let i_leak_cell_na = 1e9*i_powerdown
end
let read_flipped = read_final_v gt half
let write_failed = write_final_v gt half
let write_ns = write_time*1e9
echo "i_leak_cell_na = $&i_leak_cell_na"
echo "read_flipped = $&read_flipped"
echo "write_failed = $&write_failed"
echo "write_ns = $&write_ns"
.endc

.end

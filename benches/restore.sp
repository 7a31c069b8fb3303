restore: sense nodes after a trim line switches in the precharge phase of calibration

.include ../spice/column.spice
.include ../spice/column_slice.spice

* SUPPLY
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5
rsupp vdd_source vddp 0.5

* COLUMN AND SLICE
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column
xslice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp 0 column_slice
cq q 0 10f
cdec dec 0 10f

* CONTROLS
* CLK low in calibration: precharge and equalizer on, SAE low. The weight-8 line falls at 2 ns and the
* weight-4 line rises with it, the largest move of the SAR's first step, with the controller's 100 ps edge.
vlow low_source 0 0
vhigh high_source 0 {vdd}
vt3 t3_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vt2 t2_source 0 pwl(0 0 2n 0 2.1n {vdd})
rpcb low_source pcb 500
reqb low_source eqb 500
rsae low_source sae 500
rqen low_source qen 500
rwen low_source wen 500
rwlen low_source wlen 500
rd low_source d 500
rqrst low_source qrst 500
rt3 t3_source t3 500
rt2 t2_source t2 500
rt1 low_source t1 500
rt0 low_source t0 500
rcalh high_source calh 500
rwl0 0 wl0 500
rwl1 0 wl1 500
rwl2 0 wl2 500
rwl3 0 wl3 500
rwl4 0 wl4 500
rwl5 0 wl5 500
rwl6 0 wl6 500
rwl7 0 wl7 500
rwl8 0 wl8 500
rwl9 0 wl9 500
rwl10 0 wl10 500
rwl11 0 wl11 500
rwl12 0 wl12 500
rwl13 0 wl13 500
rwl14 0 wl14 500
rwl15 0 wl15 500

* PATTERN
.ic v(xcol.xcell0.q)=0 v(xcol.xcell1.q)=0 v(xcol.xcell2.q)=0 v(xcol.xcell3.q)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell5.q)=0 v(xcol.xcell6.q)=0 v(xcol.xcell7.q)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell9.q)=0 v(xcol.xcell10.q)=0 v(xcol.xcell11.q)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell13.q)=0 v(xcol.xcell14.q)=0 v(xcol.xcell15.q)=0
.ic v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.qb)={vdd} v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.qb)={vdd} v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.qb)={vdd} v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.qb)={vdd} v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.qb)={vdd}

.tran 5p 7n

.control
run
let half = v(vdd_source)[0]/2
let node_diff = abs(v(xslice.sn) - v(xslice.snb))

* RESTORE
* From the weight-8 line's crossing of VDD/2 at the slice pin until |SN - SNB| last leaves 0.25 mV,
* the offset search's resolution.
meas tran switched when v(t3)=$&half fall=1
meas tran kick max node_diff from=2n to=7n
meas tran settled when node_diff=0.25m fall=last
let restore_ns = 1e9*(settled - switched)
let kick_mv = 1e3*kick
print restore_ns kick_mv
.endc
.end

column slice energy: two calibration cycles, read 0, read 1, write, idle

.include ../spice/column.spice
.include ../spice/column_slice.spice

* SUPPLIES
* The slice and the array have separate sources, and every control pin has its own.
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5
vsupp vddp_source 0 {vdd}
rsupp vddp_source vddp 0.5

* COLUMN AND SLICE
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column
xslice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp 0 column_slice
cq q 0 6f
cdec dec 0 10f

* CYCLES
* Edges at 2, 12, 22, 32, 42 and 52 ns: calibrate, calibrate, read row 0, read row 1, write 0 to row 0, idle.
* Controls follow the macro at tt: PCB and EQB 0.15 ns after the edge, WLEN at 0.5 ns, the wordline at
* 0.6 ns, SAE and QEN at 0.8 ns. SAE ends WLEN and the wordline in reads, and the falling clock in writes.
vpcb pcb_source 0 pwl(0 0 2.15n 0 2.3n {vdd} 7n {vdd} 7.15n 0 12.15n 0 12.3n {vdd} 17n {vdd} 17.15n 0
+ 22.15n 0 22.3n {vdd} 27n {vdd} 27.15n 0 32.15n 0 32.3n {vdd} 37n {vdd} 37.15n 0 42.15n 0 42.3n {vdd} 47n {vdd} 47.15n 0)
veqb eqb_source 0 pwl(0 0
+ 22.15n 0 22.3n {vdd} 27n {vdd} 27.15n 0 32.15n 0 32.3n {vdd} 37n {vdd} 37.15n 0 42.15n 0 42.3n {vdd} 47n {vdd} 47.15n 0)
vsae sae_source 0 pwl(0 0 2.8n 0 2.9n {vdd} 7n {vdd} 7.1n 0 12.8n 0 12.9n {vdd} 17n {vdd} 17.1n 0
+ 22.8n 0 22.9n {vdd} 27n {vdd} 27.1n 0 32.8n 0 32.9n {vdd} 37n {vdd} 37.1n 0)
vqen qen_source 0 pwl(0 0 22.8n 0 22.9n {vdd} 27n {vdd} 27.1n 0 32.8n 0 32.9n {vdd} 37n {vdd} 37.1n 0)
vwlen wlen_source 0 pwl(0 0 22.5n 0 22.65n {vdd} 22.8n {vdd} 22.95n 0 32.5n 0 32.65n {vdd} 32.8n {vdd} 32.95n 0
+ 42.5n 0 42.65n {vdd} 47n {vdd} 47.15n 0)
vwen wen_source 0 pwl(0 0 42.4n 0 42.55n {vdd} 52.4n {vdd} 52.55n 0)
vwl0 wl0_source 0 pwl(0 0 22.62n 0 22.77n {vdd} 22.85n {vdd} 23n 0 42.7n 0 42.85n {vdd} 47.2n {vdd} 47.35n 0)
vwl1 wl1_source 0 pwl(0 0 32.62n 0 32.77n {vdd} 32.85n {vdd} 33n 0)
vcalh calh_source 0 pwl(0 {vdd} 20n {vdd} 20.15n 0)
vt3 t3_source 0 {vdd}
rpcb pcb_source pcb 500
reqb eqb_source eqb 500
rsae sae_source sae 500
rqen qen_source qen 500
rwlen wlen_source wlen 500
rwen wen_source wen 500
rwl0 wl0_source wl0 500
rwl1 wl1_source wl1 500
rcalh calh_source calh 500
rt3 t3_source t3 500
rd 0 d 500
rqrst 0 qrst 500
rt0 0 t0 500
rt1 0 t1 500
rt2 0 t2 500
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
.ic v(xcol.xcell0.q)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell2.q)=0 v(xcol.xcell3.q)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell5.q)=0 v(xcol.xcell6.q)=0 v(xcol.xcell7.q)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell9.q)=0 v(xcol.xcell10.q)=0 v(xcol.xcell11.q)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell13.q)=0 v(xcol.xcell14.q)=0 v(xcol.xcell15.q)=0
.ic v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.qb)={vdd} v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.qb)={vdd} v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.qb)={vdd} v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.qb)={vdd}
.ic v(xslice.xsa.dq)=0 v(xslice.xsa.dqb)={vdd} v(xslice.xsa.qx)=0 v(xslice.xsa.qy)={vdd}

.save v(vddp_source) i(vsupp) i(vpcb) i(veqb) i(vsae) i(vqen) i(vwlen) i(vwen) i(vcalh) i(vt3)
.save @m.xslice.xpre.xpre_bl.msky130_fd_pr__pfet_01v8[id] @m.xslice.xpre.xpre_blb.msky130_fd_pr__pfet_01v8[id]
.save @m.xslice.xsa.xp_sn.msky130_fd_pr__pfet_01v8[id] @m.xslice.xsa.xp_snb.msky130_fd_pr__pfet_01v8[id]

.tran 5p 62n

.control
run
let supply = v(vddp_source)[0]

* CURRENTS
* A pin counts the charge that flows into it, which is what a CMOS driver draws from its supply.
* The precharge and latch currents are device currents, so they need the schematic of the slice.
let slice_in = -i(vsupp)
let precharge_in = @m.xslice.xpre.xpre_bl.msky130_fd_pr__pfet_01v8[id] + @m.xslice.xpre.xpre_blb.msky130_fd_pr__pfet_01v8[id]
let latch_in = @m.xslice.xsa.xp_sn.msky130_fd_pr__pfet_01v8[id] + @m.xslice.xsa.xp_snb.msky130_fd_pr__pfet_01v8[id]
let sae_in = (abs(i(vsae)) - i(vsae))/2
let controls_in = (abs(i(vpcb)) - i(vpcb))/2 + (abs(i(veqb)) - i(veqb))/2 + (abs(i(vqen)) - i(vqen))/2
+ + (abs(i(vwlen)) - i(vwlen))/2 + (abs(i(vwen)) - i(vwen))/2 + (abs(i(vcalh)) - i(vcalh))/2 + (abs(i(vt3)) - i(vt3))/2

* CHARGE PER CYCLE
meas tran q_slice_cal integ slice_in from=12n to=22n
meas tran q_slice_read0 integ slice_in from=22n to=32n
meas tran q_slice_read1 integ slice_in from=32n to=42n
meas tran q_slice_write integ slice_in from=42n to=52n
meas tran q_slice_idle integ slice_in from=52n to=62n
meas tran q_sae_cal integ sae_in from=12n to=22n
meas tran q_sae_read0 integ sae_in from=22n to=32n
meas tran q_sae_read1 integ sae_in from=32n to=42n
meas tran q_sae_write integ sae_in from=42n to=52n
meas tran q_sae_idle integ sae_in from=52n to=62n
meas tran q_controls_cal integ controls_in from=12n to=22n
meas tran q_controls_read0 integ controls_in from=22n to=32n
meas tran q_controls_read1 integ controls_in from=32n to=42n
meas tran q_controls_write integ controls_in from=42n to=52n
meas tran q_controls_idle integ controls_in from=52n to=62n
meas tran q_precharge_cal integ precharge_in from=12n to=22n
meas tran q_precharge_read0 integ precharge_in from=22n to=32n
meas tran q_latch_cal integ latch_in from=12n to=22n
meas tran q_latch_read0 integ latch_in from=22n to=32n

* FIGURES
let calibration_pj = 1e12*supply*(q_slice_cal + q_sae_cal + q_controls_cal)
let read_pj = 1e12*supply*(q_slice_read0 + q_sae_read0 + q_controls_read0)
let read_one_pj = 1e12*supply*(q_slice_read1 + q_sae_read1 + q_controls_read1)
let write_pj = 1e12*supply*(q_slice_write + q_sae_write + q_controls_write)
let idle_pj = 1e12*supply*(q_slice_idle + q_sae_idle + q_controls_idle)
let calibration_precharge_pj = 1e12*supply*q_precharge_cal
let calibration_latch_pj = 1e12*supply*q_latch_cal
let calibration_sae_pj = 1e12*supply*q_sae_cal
let read_precharge_pj = 1e12*supply*q_precharge_read0
let read_latch_pj = 1e12*supply*q_latch_read0
let read_sae_pj = 1e12*supply*q_sae_read0
let read_logic_pj = 1e12*supply*(q_slice_read0 - q_precharge_read0 - q_latch_read0)
let read_controls_pj = 1e12*supply*q_controls_read0
print calibration_pj read_pj read_one_pj write_pj idle_pj
print calibration_precharge_pj calibration_latch_pj calibration_sae_pj
print read_precharge_pj read_latch_pj read_logic_pj read_sae_pj read_controls_pj
.endc
.end

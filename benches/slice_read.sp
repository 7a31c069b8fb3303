column slice on a column: write 1, read, write 0, read, read the other datum

.include ../spice/column.spice
.include ../spice/column_slice.spice

* SUPPLY
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.5
rsupp vdd_source vddp 0.5

* COLUMN AND SLICE
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column
xslice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp 0 column_slice
cq q 0 6f
cdec dec 0 10f

* CYCLES
* Edges at 2, 12, 22, 32 and 42 ns: write 1 to row 0, read row 0, write 0 to row 0, read row 0, read row 1.
* Controls follow the timing block's plan: WEN and D 0.4 ns after the edge, WLEN at 0.5 ns, the wordline
* 0.2 ns after WLEN, SAE at 1.3 ns, and WLEN ended by SAE in reads and by the falling clock in writes.
vpcb pcb_source 0 pulse(0 {vdd} 2n 150p 150p 4.85n 10n)
veqb eqb_source 0 pulse(0 {vdd} 2n 150p 150p 4.85n 10n)
vwen wen_source 0 pwl(0 0 2.4n 0 2.55n {vdd} 12.4n {vdd} 12.55n 0 22.4n 0 22.55n {vdd} 32.4n {vdd} 32.55n 0)
vd d_source 0 pwl(0 0 2.4n 0 2.55n {vdd} 22.4n {vdd} 22.55n 0)
vwlen wlen_source 0 pwl(0 0 2.5n 0 2.65n {vdd} 7n {vdd} 7.15n 0
+ 12.5n 0 12.65n {vdd} 13.3n {vdd} 13.45n 0
+ 22.5n 0 22.65n {vdd} 27n {vdd} 27.15n 0
+ 32.5n 0 32.65n {vdd} 33.3n {vdd} 33.45n 0
+ 42.5n 0 42.65n {vdd} 43.3n {vdd} 43.45n 0)
vwl0 wl0_source 0 pwl(0 0 2.7n 0 2.85n {vdd} 7.2n {vdd} 7.35n 0
+ 12.7n 0 12.85n {vdd} 13.5n {vdd} 13.65n 0
+ 22.7n 0 22.85n {vdd} 27.2n {vdd} 27.35n 0
+ 32.7n 0 32.85n {vdd} 33.5n {vdd} 33.65n 0)
vwl1 wl1_source 0 pwl(0 0 42.7n 0 42.85n {vdd} 43.5n {vdd} 43.65n 0)
vsae sae_source 0 pwl(0 0 13.3n 0 13.45n {vdd} 17n {vdd} 17.15n 0
+ 33.3n 0 33.45n {vdd} 37n {vdd} 37.15n 0
+ 43.3n 0 43.45n {vdd} 47n {vdd} 47.15n 0)
vqrst qrst_source 0 pwl(0 {vdd} 1n {vdd} 1.15n 0)
vhigh high_source 0 {vdd}
rpcb pcb_source pcb 500
reqb eqb_source eqb 500
rwen wen_source wen 500
rd d_source d 500
rwlen wlen_source wlen 500
rsae sae_source sae 500
rqen sae_source qen 500
rqrst qrst_source qrst 500
rt3 high_source t3 500
rt0 0 t0 500
rt1 0 t1 500
rt2 0 t2 500
rcalh 0 calh 500
rwl0 wl0_source wl0 500
rwl1 wl1_source wl1 500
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
* Row 1 holds a 1 and every other row a 0.
.ic v(xcol.xcell0.q)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell2.q)=0 v(xcol.xcell3.q)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell5.q)=0 v(xcol.xcell6.q)=0 v(xcol.xcell7.q)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell9.q)=0 v(xcol.xcell10.q)=0 v(xcol.xcell11.q)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell13.q)=0 v(xcol.xcell14.q)=0 v(xcol.xcell15.q)=0
.ic v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.qb)={vdd} v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.qb)={vdd} v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.qb)={vdd} v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.qb)={vdd}
.ic v(xslice.xsa.dq)=0 v(xslice.xsa.dqb)={vdd} v(xslice.xsa.qx)=0 v(xslice.xsa.qy)={vdd}

.tran 10p 52n

.control
run
let half = v(vdd_source)[0]/2
let bitline_diff = v(bl) - v(blb)
let node_diff = v(xslice.sn) - v(xslice.snb)

* WRITES
* the written cell at the end of each write cycle, and the lowest bitline in it
meas tran cell_after_write1 find v(xcol.xcell0.q) at=11.9n
meas tran cell_after_write0 find v(xcol.xcell0.q) at=31.9n
meas tran blb_low_write1 min v(blb) from=2n to=7n
meas tran bl_low_write0 min v(bl) from=22n to=27n

* PRECHARGE
* bitline pair left unequal at the edge after each write
meas tran bl_start_read1 find v(bl) at=12n
meas tran blb_start_read1 find v(blb) at=12n
meas tran bl_start_read0 find v(bl) at=32n
meas tran blb_start_read0 find v(blb) at=32n

* READS
* differential at SAE on the bitlines and on the sense nodes, and Q before the next edge
meas tran bl_diff_read1 find bitline_diff at=13.29n
meas tran bl_diff_read0 find bitline_diff at=33.29n
meas tran bl_diff_read1b find bitline_diff at=43.29n
meas tran node_diff_read1 find node_diff at=13.29n
meas tran node_diff_read0 find node_diff at=33.29n
meas tran q_read1 find v(q) at=21.8n
meas tran q_read0 find v(q) at=41.8n
meas tran q_read1b find v(q) at=51.8n
meas tran dec_read1 find v(dec) at=21.8n

* SAE TO Q
meas tran sae_to_q_rise trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran sae_to_q_fall trig v(sae) val=$&half rise=2 targ v(q) val=$&half fall=1

* FIGURES
let bits_wrong = (q_read1 lt half) + (q_read0 gt half) + (q_read1b lt half) + (cell_after_write1 lt half) + (cell_after_write0 gt half)
let residual1 = abs(bl_start_read1 - blb_start_read1)
let residual0 = abs(bl_start_read0 - blb_start_read0)
let precharge_residual_mv = 500*(residual1 + residual0 + abs(residual1 - residual0))
let diff_low = (bl_diff_read1 - bl_diff_read0 - abs(bl_diff_read1 + bl_diff_read0))/2
let bl_diff_min_mv = 500*(diff_low + bl_diff_read1b - abs(diff_low - bl_diff_read1b))
let kept1 = node_diff_read1/bl_diff_read1
let kept0 = node_diff_read0/bl_diff_read0
let node_loss_pct = 100*(1 - (kept1 + kept0 - abs(kept1 - kept0))/2)
let sae_to_q_worst_ns = 0.5e9*(sae_to_q_rise + sae_to_q_fall + abs(sae_to_q_rise - sae_to_q_fall))
let write_bitline_max_mv = 500*(blb_low_write1 + bl_low_write0 + abs(blb_low_write1 - bl_low_write0))
print bits_wrong precharge_residual_mv bl_diff_min_mv node_loss_pct sae_to_q_worst_ns write_bitline_max_mv
.endc
.end

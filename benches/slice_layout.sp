Column slice alone: two reads of 60 mV of opposite sign at trim code 8

.include ../spice/column_slice.spice

* SUPPLY
vsup vdd_source 0 {vdd}
rsupp vdd_source vddp 0.5

* SLICE
xslice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp 0 column_slice
cq q 0 6f
cdec dec 0 10f

* BITLINES
* Each bitline is 30 fF held through 1 kOhm, so the isolation devices close on a loaded pair.
* Read A leaves BLB 60 mV low (a read of 1), read B leaves BL 60 mV low (a read of 0),
* the least differential at SAE that the macro guarantees.
vbl bl_source 0 pwl(0 {vdd} 8.2n {vdd} 8.5n {vdd-0.06})
vblb blb_source 0 pwl(0 {vdd} 1.7n {vdd} 2n {vdd-0.06} 6.8n {vdd-0.06} 7.1n {vdd})
rbl bl_source bl 1k
rblb blb_source blb 1k
cbl bl 0 30f
cblb blb 0 30f

* CONTROLS
* Precharge and equalizer off from 1.5 to 6.8 ns and from 8.5 ns on, SAE at 3 and 10 ns for 3.7 ns
* as in a read cycle, QEN with SAE, QRST only at the start, write path off and the trim code at 1000.
vpcb pcb_source 0 pwl(0 0 1.5n 0 1.65n {vdd} 6.8n {vdd} 6.95n 0 8.5n 0 8.65n {vdd})
vsae sae_source 0 pwl(0 0 3n 0 3.15n {vdd} 6.7n {vdd} 6.85n 0 10n 0 10.15n {vdd} 13.7n {vdd} 13.85n 0)
vqrst qrst_source 0 pwl(0 {vdd} 1n {vdd} 1.15n 0)
vhigh high_source 0 {vdd}
rpcb pcb_source pcb 500
reqb pcb_source eqb 500
rsae sae_source sae 500
rqen sae_source qen 500
rqrst qrst_source qrst 500
rwen 0 wen 500
rwlen 0 wlen 500
rd 0 d 500
rt0 0 t0 500
rt1 0 t1 500
rt2 0 t2 500
rt3 high_source t3 500
rcalh 0 calh 500

.ic v(xslice.xsa.dq)=0 v(xslice.xsa.dqb)={vdd} v(xslice.xsa.qx)=0 v(xslice.xsa.qy)={vdd}

.tran 10p 14n

.control
run
let half = v(vdd_source)[0]/2

* DECISIONS
meas tran q_read_a find v(q) at=6.6n
meas tran q_read_b find v(q) at=13.6n
meas tran dec_read_a find v(dec) at=6.6n
meas tran dec_read_b find v(dec) at=13.6n
meas tran sae_to_q_rise trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran sae_to_q_fall trig v(sae) val=$&half rise=2 targ v(q) val=$&half fall=1

* FIGURES
let read_errors = (q_read_a lt half) + (q_read_b gt half) + (dec_read_a lt half) + (dec_read_b gt half)
let sae_to_q_ns = 0.5e9*(sae_to_q_rise + sae_to_q_fall + abs(sae_to_q_rise - sae_to_q_fall))
print read_errors sae_to_q_ns
.endc
.end

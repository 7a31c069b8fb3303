iso_gate: delay and edge of an output gate into a 10 fF pin, and the clamp taking the pin low

.option num_threads=1

* SUPPLIES
vsupply vdd 0 {vdd}
vperiphery vddp 0 {vdd}

* Q DRIVER STAND-IN
* An inverter sized as the VLSA's Q driver feeds the gate, as in the macro.
vin in 0 pwl(0 {vdd} 2n {vdd} 2.15n 0 6n 0 6.15n {vdd} 10n {vdd} 10.15n 0)
xqn a in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp a in vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cwa a 0 4f

* CLAMP
* Low through the two data edges, then high while a is still high.
vclamp clamp_source 0 pwl(0 0 14n 0 14.2n {vdd})
rclamp clamp_source clamp 500

xdut a clamp y vdd 0 iso_gate
cpin y 0 10f

.control
tran 2p 18n
meas tran supply find v(vdd) at=1n > /dev/null
let half = 0.5 * supply
let lo = 0.2 * supply
let hi = 0.8 * supply
meas tran ta_r when v(a)=$&half rise=1 > /dev/null
meas tran ty_r when v(y)=$&half rise=1 > /dev/null
meas tran ta_f when v(a)=$&half fall=1 > /dev/null
meas tran ty_f when v(y)=$&half fall=1 > /dev/null
meas tran tc_r when v(clamp)=$&half rise=1 > /dev/null
meas tran ty_c when v(y)=$&half fall=2 > /dev/null
meas tran t20 when v(y)=$&lo rise=1 > /dev/null
meas tran t80 when v(y)=$&hi rise=1 > /dev/null
meas tran t80f when v(y)=$&hi fall=1 > /dev/null
meas tran t20f when v(y)=$&lo fall=1 > /dev/null
let rise_ns = (ty_r - ta_r) * 1e9
let fall_ns = (ty_f - ta_f) * 1e9
let clamp_ns = (ty_c - tc_r) * 1e9
let edge_rise_ns = (t80 - t20) * 1e9
let edge_fall_ns = (t20f - t80f) * 1e9
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns
echo clamp_ns = $&clamp_ns
echo edge_rise_ns = $&edge_rise_ns
echo edge_fall_ns = $&edge_fall_ns
.endc

.end

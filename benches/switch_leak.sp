switch_leak: power switch and output gates in power-down, current from VDD after settling

.option num_threads=1

* POWER-DOWN
* PD is high from the start and VDDP starts discharged. settled is left at half of VDD, as a floating
* controller output would be.
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vpd pd_source 0 {vdd}
rpd pd_source pd 500
vsettled settled_source 0 {vdd/2}
rsettled settled_source settled 500
xdut pd settled vdd vddp pgood clamp 0 power_switch
cvddp vddp 0 5.5p
cpgood pgood 0 40f

* OUTPUT GATES
* The 16 Q gates and the READY gate, with their inputs at 0 V as VDDP discharged leaves them.
vgates gates_supply 0 {vdd}
xiso0 0 clamp q0 gates_supply 0 iso_gate
xiso1 0 clamp q1 gates_supply 0 iso_gate
xiso2 0 clamp q2 gates_supply 0 iso_gate
xiso3 0 clamp q3 gates_supply 0 iso_gate
xiso4 0 clamp q4 gates_supply 0 iso_gate
xiso5 0 clamp q5 gates_supply 0 iso_gate
xiso6 0 clamp q6 gates_supply 0 iso_gate
xiso7 0 clamp q7 gates_supply 0 iso_gate
xiso8 0 clamp q8 gates_supply 0 iso_gate
xiso9 0 clamp q9 gates_supply 0 iso_gate
xiso10 0 clamp q10 gates_supply 0 iso_gate
xiso11 0 clamp q11 gates_supply 0 iso_gate
xiso12 0 clamp q12 gates_supply 0 iso_gate
xiso13 0 clamp q13 gates_supply 0 iso_gate
xiso14 0 clamp q14 gates_supply 0 iso_gate
xiso15 0 clamp q15 gates_supply 0 iso_gate
xisor 0 clamp ready gates_supply 0 iso_gate
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
cready ready 0 10f

* FLOATING INPUT
* One output gate with its input held at half of VDD, to show that clamp alone keeps it quiet.
vfloat float_supply 0 {vdd}
vhalf half 0 {vdd/2}
xfloat half clamp qfloat float_supply 0 iso_gate
cqfloat qfloat 0 10f

.ic v(vddp)=0
.save v(vddp) v(clamp) v(pgood) v(q0) v(qfloat) i(vsupply) i(vgates) i(vfloat)

.control
tran 1n 2u 0 5n
let iswitch = -i(vsupply)
let igates = -i(vgates)
let ifloat = -i(vfloat)
meas tran switch_a avg iswitch from=1.5u to=2u > /dev/null
meas tran gates_a avg igates from=1.5u to=2u > /dev/null
meas tran float_a avg ifloat from=1.5u to=2u > /dev/null
meas tran vddp_v find v(vddp) at=2u > /dev/null
meas tran clamp_v find v(clamp) at=2u > /dev/null
meas tran qfloat_v find v(qfloat) at=2u > /dev/null
let switch_na = switch_a * 1e9
let gates_na = gates_a * 1e9
let float_gate_na = float_a * 1e9
let pd_current_na = switch_na + gates_na
echo switch_na = $&switch_na
echo gates_na = $&gates_na
echo pd_current_na = $&pd_current_na
echo float_gate_na = $&float_gate_na
echo vddp_v = $&vddp_v
echo clamp_v = $&clamp_v
echo qfloat_v = $&qfloat_v
.endc

.end

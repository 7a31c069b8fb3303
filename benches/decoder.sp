decoder: address latches, predecode and wordline rise into the array

.include ../spice/column.spice
.include ../spice/array.spice

* SUPPLY
vsup vdd 0 {vdd}

* DECODER, CLAMPS AND ARRAY
* Bitlines sit at VDD as if precharged, and every cell stores 0 so that each pass gate turns on as its wordline rises.
xdecoder a0 a1 a2 a3 clk wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xclamps wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 clamp 0 wl_clamp
xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array

* CLOCK AND ADDRESS
* The address counts 0 to 15 and moves to the next word 0.2 ns after each rising edge, the end of its hold window.
vclk clk_src 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n)
rclk clk_src clk 500
va0 a0_src 0 pulse(0 {vdd} 5.2n 150p 150p 9.85n 20n)
ra0 a0_src a0 500
va1 a1_src 0 pulse(0 {vdd} 15.2n 150p 150p 19.85n 40n)
ra1 a1_src a1 500
va2 a2_src 0 pulse(0 {vdd} 35.2n 150p 150p 39.85n 80n)
ra2 a2_src a2 500
va3 a3_src 0 pulse(0 {vdd} 75.2n 150p 150p 79.85n 160n)
ra3 a3_src a3 500

* WORDLINE ENABLE
* Even cycles are writes, with wlen falling 0.3 ns after CLK falls and the next address already at the latches.
* Odd cycles are reads, with wlen falling 2 ns after the rising edge as if at SAE.
vwlen wlen_src 0 pwl(0 0 5.5n 0 5.65n {vdd} 10.3n {vdd} 10.45n 0 15.5n 0 15.65n {vdd} 17n {vdd} 17.15n 0 20n 0) r=0
rwlen wlen_src wlen 500

* CLAMP
* Asserted through cycle 16, a write of word 0, with the driver fully on.
vclamp clamp_src 0 pwl(0 0 163n 0 163.15n {vdd} 172n {vdd} 172.15n 0)
rclamp clamp_src clamp 500

* PATTERN
.ic v(xarray.xcol0.xcell0.q)=0 v(xarray.xcol0.xcell0.qb)={vdd} v(xarray.xcol0.xcell1.q)=0 v(xarray.xcol0.xcell1.qb)={vdd} v(xarray.xcol0.xcell2.q)=0 v(xarray.xcol0.xcell2.qb)={vdd} v(xarray.xcol0.xcell3.q)=0 v(xarray.xcol0.xcell3.qb)={vdd} v(xarray.xcol0.xcell4.q)=0 v(xarray.xcol0.xcell4.qb)={vdd} v(xarray.xcol0.xcell5.q)=0 v(xarray.xcol0.xcell5.qb)={vdd} v(xarray.xcol0.xcell6.q)=0 v(xarray.xcol0.xcell6.qb)={vdd} v(xarray.xcol0.xcell7.q)=0 v(xarray.xcol0.xcell7.qb)={vdd} v(xarray.xcol0.xcell8.q)=0 v(xarray.xcol0.xcell8.qb)={vdd} v(xarray.xcol0.xcell9.q)=0 v(xarray.xcol0.xcell9.qb)={vdd} v(xarray.xcol0.xcell10.q)=0 v(xarray.xcol0.xcell10.qb)={vdd} v(xarray.xcol0.xcell11.q)=0 v(xarray.xcol0.xcell11.qb)={vdd} v(xarray.xcol0.xcell12.q)=0 v(xarray.xcol0.xcell12.qb)={vdd} v(xarray.xcol0.xcell13.q)=0 v(xarray.xcol0.xcell13.qb)={vdd} v(xarray.xcol0.xcell14.q)=0 v(xarray.xcol0.xcell14.qb)={vdd} v(xarray.xcol0.xcell15.q)=0 v(xarray.xcol0.xcell15.qb)={vdd}
.ic v(xarray.xcol1.xcell0.q)=0 v(xarray.xcol1.xcell0.qb)={vdd} v(xarray.xcol1.xcell1.q)=0 v(xarray.xcol1.xcell1.qb)={vdd} v(xarray.xcol1.xcell2.q)=0 v(xarray.xcol1.xcell2.qb)={vdd} v(xarray.xcol1.xcell3.q)=0 v(xarray.xcol1.xcell3.qb)={vdd} v(xarray.xcol1.xcell4.q)=0 v(xarray.xcol1.xcell4.qb)={vdd} v(xarray.xcol1.xcell5.q)=0 v(xarray.xcol1.xcell5.qb)={vdd} v(xarray.xcol1.xcell6.q)=0 v(xarray.xcol1.xcell6.qb)={vdd} v(xarray.xcol1.xcell7.q)=0 v(xarray.xcol1.xcell7.qb)={vdd} v(xarray.xcol1.xcell8.q)=0 v(xarray.xcol1.xcell8.qb)={vdd} v(xarray.xcol1.xcell9.q)=0 v(xarray.xcol1.xcell9.qb)={vdd} v(xarray.xcol1.xcell10.q)=0 v(xarray.xcol1.xcell10.qb)={vdd} v(xarray.xcol1.xcell11.q)=0 v(xarray.xcol1.xcell11.qb)={vdd} v(xarray.xcol1.xcell12.q)=0 v(xarray.xcol1.xcell12.qb)={vdd} v(xarray.xcol1.xcell13.q)=0 v(xarray.xcol1.xcell13.qb)={vdd} v(xarray.xcol1.xcell14.q)=0 v(xarray.xcol1.xcell14.qb)={vdd} v(xarray.xcol1.xcell15.q)=0 v(xarray.xcol1.xcell15.qb)={vdd}
.ic v(xarray.xcol2.xcell0.q)=0 v(xarray.xcol2.xcell0.qb)={vdd} v(xarray.xcol2.xcell1.q)=0 v(xarray.xcol2.xcell1.qb)={vdd} v(xarray.xcol2.xcell2.q)=0 v(xarray.xcol2.xcell2.qb)={vdd} v(xarray.xcol2.xcell3.q)=0 v(xarray.xcol2.xcell3.qb)={vdd} v(xarray.xcol2.xcell4.q)=0 v(xarray.xcol2.xcell4.qb)={vdd} v(xarray.xcol2.xcell5.q)=0 v(xarray.xcol2.xcell5.qb)={vdd} v(xarray.xcol2.xcell6.q)=0 v(xarray.xcol2.xcell6.qb)={vdd} v(xarray.xcol2.xcell7.q)=0 v(xarray.xcol2.xcell7.qb)={vdd} v(xarray.xcol2.xcell8.q)=0 v(xarray.xcol2.xcell8.qb)={vdd} v(xarray.xcol2.xcell9.q)=0 v(xarray.xcol2.xcell9.qb)={vdd} v(xarray.xcol2.xcell10.q)=0 v(xarray.xcol2.xcell10.qb)={vdd} v(xarray.xcol2.xcell11.q)=0 v(xarray.xcol2.xcell11.qb)={vdd} v(xarray.xcol2.xcell12.q)=0 v(xarray.xcol2.xcell12.qb)={vdd} v(xarray.xcol2.xcell13.q)=0 v(xarray.xcol2.xcell13.qb)={vdd} v(xarray.xcol2.xcell14.q)=0 v(xarray.xcol2.xcell14.qb)={vdd} v(xarray.xcol2.xcell15.q)=0 v(xarray.xcol2.xcell15.qb)={vdd}
.ic v(xarray.xcol3.xcell0.q)=0 v(xarray.xcol3.xcell0.qb)={vdd} v(xarray.xcol3.xcell1.q)=0 v(xarray.xcol3.xcell1.qb)={vdd} v(xarray.xcol3.xcell2.q)=0 v(xarray.xcol3.xcell2.qb)={vdd} v(xarray.xcol3.xcell3.q)=0 v(xarray.xcol3.xcell3.qb)={vdd} v(xarray.xcol3.xcell4.q)=0 v(xarray.xcol3.xcell4.qb)={vdd} v(xarray.xcol3.xcell5.q)=0 v(xarray.xcol3.xcell5.qb)={vdd} v(xarray.xcol3.xcell6.q)=0 v(xarray.xcol3.xcell6.qb)={vdd} v(xarray.xcol3.xcell7.q)=0 v(xarray.xcol3.xcell7.qb)={vdd} v(xarray.xcol3.xcell8.q)=0 v(xarray.xcol3.xcell8.qb)={vdd} v(xarray.xcol3.xcell9.q)=0 v(xarray.xcol3.xcell9.qb)={vdd} v(xarray.xcol3.xcell10.q)=0 v(xarray.xcol3.xcell10.qb)={vdd} v(xarray.xcol3.xcell11.q)=0 v(xarray.xcol3.xcell11.qb)={vdd} v(xarray.xcol3.xcell12.q)=0 v(xarray.xcol3.xcell12.qb)={vdd} v(xarray.xcol3.xcell13.q)=0 v(xarray.xcol3.xcell13.qb)={vdd} v(xarray.xcol3.xcell14.q)=0 v(xarray.xcol3.xcell14.qb)={vdd} v(xarray.xcol3.xcell15.q)=0 v(xarray.xcol3.xcell15.qb)={vdd}
.ic v(xarray.xcol4.xcell0.q)=0 v(xarray.xcol4.xcell0.qb)={vdd} v(xarray.xcol4.xcell1.q)=0 v(xarray.xcol4.xcell1.qb)={vdd} v(xarray.xcol4.xcell2.q)=0 v(xarray.xcol4.xcell2.qb)={vdd} v(xarray.xcol4.xcell3.q)=0 v(xarray.xcol4.xcell3.qb)={vdd} v(xarray.xcol4.xcell4.q)=0 v(xarray.xcol4.xcell4.qb)={vdd} v(xarray.xcol4.xcell5.q)=0 v(xarray.xcol4.xcell5.qb)={vdd} v(xarray.xcol4.xcell6.q)=0 v(xarray.xcol4.xcell6.qb)={vdd} v(xarray.xcol4.xcell7.q)=0 v(xarray.xcol4.xcell7.qb)={vdd} v(xarray.xcol4.xcell8.q)=0 v(xarray.xcol4.xcell8.qb)={vdd} v(xarray.xcol4.xcell9.q)=0 v(xarray.xcol4.xcell9.qb)={vdd} v(xarray.xcol4.xcell10.q)=0 v(xarray.xcol4.xcell10.qb)={vdd} v(xarray.xcol4.xcell11.q)=0 v(xarray.xcol4.xcell11.qb)={vdd} v(xarray.xcol4.xcell12.q)=0 v(xarray.xcol4.xcell12.qb)={vdd} v(xarray.xcol4.xcell13.q)=0 v(xarray.xcol4.xcell13.qb)={vdd} v(xarray.xcol4.xcell14.q)=0 v(xarray.xcol4.xcell14.qb)={vdd} v(xarray.xcol4.xcell15.q)=0 v(xarray.xcol4.xcell15.qb)={vdd}
.ic v(xarray.xcol5.xcell0.q)=0 v(xarray.xcol5.xcell0.qb)={vdd} v(xarray.xcol5.xcell1.q)=0 v(xarray.xcol5.xcell1.qb)={vdd} v(xarray.xcol5.xcell2.q)=0 v(xarray.xcol5.xcell2.qb)={vdd} v(xarray.xcol5.xcell3.q)=0 v(xarray.xcol5.xcell3.qb)={vdd} v(xarray.xcol5.xcell4.q)=0 v(xarray.xcol5.xcell4.qb)={vdd} v(xarray.xcol5.xcell5.q)=0 v(xarray.xcol5.xcell5.qb)={vdd} v(xarray.xcol5.xcell6.q)=0 v(xarray.xcol5.xcell6.qb)={vdd} v(xarray.xcol5.xcell7.q)=0 v(xarray.xcol5.xcell7.qb)={vdd} v(xarray.xcol5.xcell8.q)=0 v(xarray.xcol5.xcell8.qb)={vdd} v(xarray.xcol5.xcell9.q)=0 v(xarray.xcol5.xcell9.qb)={vdd} v(xarray.xcol5.xcell10.q)=0 v(xarray.xcol5.xcell10.qb)={vdd} v(xarray.xcol5.xcell11.q)=0 v(xarray.xcol5.xcell11.qb)={vdd} v(xarray.xcol5.xcell12.q)=0 v(xarray.xcol5.xcell12.qb)={vdd} v(xarray.xcol5.xcell13.q)=0 v(xarray.xcol5.xcell13.qb)={vdd} v(xarray.xcol5.xcell14.q)=0 v(xarray.xcol5.xcell14.qb)={vdd} v(xarray.xcol5.xcell15.q)=0 v(xarray.xcol5.xcell15.qb)={vdd}
.ic v(xarray.xcol6.xcell0.q)=0 v(xarray.xcol6.xcell0.qb)={vdd} v(xarray.xcol6.xcell1.q)=0 v(xarray.xcol6.xcell1.qb)={vdd} v(xarray.xcol6.xcell2.q)=0 v(xarray.xcol6.xcell2.qb)={vdd} v(xarray.xcol6.xcell3.q)=0 v(xarray.xcol6.xcell3.qb)={vdd} v(xarray.xcol6.xcell4.q)=0 v(xarray.xcol6.xcell4.qb)={vdd} v(xarray.xcol6.xcell5.q)=0 v(xarray.xcol6.xcell5.qb)={vdd} v(xarray.xcol6.xcell6.q)=0 v(xarray.xcol6.xcell6.qb)={vdd} v(xarray.xcol6.xcell7.q)=0 v(xarray.xcol6.xcell7.qb)={vdd} v(xarray.xcol6.xcell8.q)=0 v(xarray.xcol6.xcell8.qb)={vdd} v(xarray.xcol6.xcell9.q)=0 v(xarray.xcol6.xcell9.qb)={vdd} v(xarray.xcol6.xcell10.q)=0 v(xarray.xcol6.xcell10.qb)={vdd} v(xarray.xcol6.xcell11.q)=0 v(xarray.xcol6.xcell11.qb)={vdd} v(xarray.xcol6.xcell12.q)=0 v(xarray.xcol6.xcell12.qb)={vdd} v(xarray.xcol6.xcell13.q)=0 v(xarray.xcol6.xcell13.qb)={vdd} v(xarray.xcol6.xcell14.q)=0 v(xarray.xcol6.xcell14.qb)={vdd} v(xarray.xcol6.xcell15.q)=0 v(xarray.xcol6.xcell15.qb)={vdd}
.ic v(xarray.xcol7.xcell0.q)=0 v(xarray.xcol7.xcell0.qb)={vdd} v(xarray.xcol7.xcell1.q)=0 v(xarray.xcol7.xcell1.qb)={vdd} v(xarray.xcol7.xcell2.q)=0 v(xarray.xcol7.xcell2.qb)={vdd} v(xarray.xcol7.xcell3.q)=0 v(xarray.xcol7.xcell3.qb)={vdd} v(xarray.xcol7.xcell4.q)=0 v(xarray.xcol7.xcell4.qb)={vdd} v(xarray.xcol7.xcell5.q)=0 v(xarray.xcol7.xcell5.qb)={vdd} v(xarray.xcol7.xcell6.q)=0 v(xarray.xcol7.xcell6.qb)={vdd} v(xarray.xcol7.xcell7.q)=0 v(xarray.xcol7.xcell7.qb)={vdd} v(xarray.xcol7.xcell8.q)=0 v(xarray.xcol7.xcell8.qb)={vdd} v(xarray.xcol7.xcell9.q)=0 v(xarray.xcol7.xcell9.qb)={vdd} v(xarray.xcol7.xcell10.q)=0 v(xarray.xcol7.xcell10.qb)={vdd} v(xarray.xcol7.xcell11.q)=0 v(xarray.xcol7.xcell11.qb)={vdd} v(xarray.xcol7.xcell12.q)=0 v(xarray.xcol7.xcell12.qb)={vdd} v(xarray.xcol7.xcell13.q)=0 v(xarray.xcol7.xcell13.qb)={vdd} v(xarray.xcol7.xcell14.q)=0 v(xarray.xcol7.xcell14.qb)={vdd} v(xarray.xcol7.xcell15.q)=0 v(xarray.xcol7.xcell15.qb)={vdd}
.ic v(xarray.xcol8.xcell0.q)=0 v(xarray.xcol8.xcell0.qb)={vdd} v(xarray.xcol8.xcell1.q)=0 v(xarray.xcol8.xcell1.qb)={vdd} v(xarray.xcol8.xcell2.q)=0 v(xarray.xcol8.xcell2.qb)={vdd} v(xarray.xcol8.xcell3.q)=0 v(xarray.xcol8.xcell3.qb)={vdd} v(xarray.xcol8.xcell4.q)=0 v(xarray.xcol8.xcell4.qb)={vdd} v(xarray.xcol8.xcell5.q)=0 v(xarray.xcol8.xcell5.qb)={vdd} v(xarray.xcol8.xcell6.q)=0 v(xarray.xcol8.xcell6.qb)={vdd} v(xarray.xcol8.xcell7.q)=0 v(xarray.xcol8.xcell7.qb)={vdd} v(xarray.xcol8.xcell8.q)=0 v(xarray.xcol8.xcell8.qb)={vdd} v(xarray.xcol8.xcell9.q)=0 v(xarray.xcol8.xcell9.qb)={vdd} v(xarray.xcol8.xcell10.q)=0 v(xarray.xcol8.xcell10.qb)={vdd} v(xarray.xcol8.xcell11.q)=0 v(xarray.xcol8.xcell11.qb)={vdd} v(xarray.xcol8.xcell12.q)=0 v(xarray.xcol8.xcell12.qb)={vdd} v(xarray.xcol8.xcell13.q)=0 v(xarray.xcol8.xcell13.qb)={vdd} v(xarray.xcol8.xcell14.q)=0 v(xarray.xcol8.xcell14.qb)={vdd} v(xarray.xcol8.xcell15.q)=0 v(xarray.xcol8.xcell15.qb)={vdd}
.ic v(xarray.xcol9.xcell0.q)=0 v(xarray.xcol9.xcell0.qb)={vdd} v(xarray.xcol9.xcell1.q)=0 v(xarray.xcol9.xcell1.qb)={vdd} v(xarray.xcol9.xcell2.q)=0 v(xarray.xcol9.xcell2.qb)={vdd} v(xarray.xcol9.xcell3.q)=0 v(xarray.xcol9.xcell3.qb)={vdd} v(xarray.xcol9.xcell4.q)=0 v(xarray.xcol9.xcell4.qb)={vdd} v(xarray.xcol9.xcell5.q)=0 v(xarray.xcol9.xcell5.qb)={vdd} v(xarray.xcol9.xcell6.q)=0 v(xarray.xcol9.xcell6.qb)={vdd} v(xarray.xcol9.xcell7.q)=0 v(xarray.xcol9.xcell7.qb)={vdd} v(xarray.xcol9.xcell8.q)=0 v(xarray.xcol9.xcell8.qb)={vdd} v(xarray.xcol9.xcell9.q)=0 v(xarray.xcol9.xcell9.qb)={vdd} v(xarray.xcol9.xcell10.q)=0 v(xarray.xcol9.xcell10.qb)={vdd} v(xarray.xcol9.xcell11.q)=0 v(xarray.xcol9.xcell11.qb)={vdd} v(xarray.xcol9.xcell12.q)=0 v(xarray.xcol9.xcell12.qb)={vdd} v(xarray.xcol9.xcell13.q)=0 v(xarray.xcol9.xcell13.qb)={vdd} v(xarray.xcol9.xcell14.q)=0 v(xarray.xcol9.xcell14.qb)={vdd} v(xarray.xcol9.xcell15.q)=0 v(xarray.xcol9.xcell15.qb)={vdd}
.ic v(xarray.xcol10.xcell0.q)=0 v(xarray.xcol10.xcell0.qb)={vdd} v(xarray.xcol10.xcell1.q)=0 v(xarray.xcol10.xcell1.qb)={vdd} v(xarray.xcol10.xcell2.q)=0 v(xarray.xcol10.xcell2.qb)={vdd} v(xarray.xcol10.xcell3.q)=0 v(xarray.xcol10.xcell3.qb)={vdd} v(xarray.xcol10.xcell4.q)=0 v(xarray.xcol10.xcell4.qb)={vdd} v(xarray.xcol10.xcell5.q)=0 v(xarray.xcol10.xcell5.qb)={vdd} v(xarray.xcol10.xcell6.q)=0 v(xarray.xcol10.xcell6.qb)={vdd} v(xarray.xcol10.xcell7.q)=0 v(xarray.xcol10.xcell7.qb)={vdd} v(xarray.xcol10.xcell8.q)=0 v(xarray.xcol10.xcell8.qb)={vdd} v(xarray.xcol10.xcell9.q)=0 v(xarray.xcol10.xcell9.qb)={vdd} v(xarray.xcol10.xcell10.q)=0 v(xarray.xcol10.xcell10.qb)={vdd} v(xarray.xcol10.xcell11.q)=0 v(xarray.xcol10.xcell11.qb)={vdd} v(xarray.xcol10.xcell12.q)=0 v(xarray.xcol10.xcell12.qb)={vdd} v(xarray.xcol10.xcell13.q)=0 v(xarray.xcol10.xcell13.qb)={vdd} v(xarray.xcol10.xcell14.q)=0 v(xarray.xcol10.xcell14.qb)={vdd} v(xarray.xcol10.xcell15.q)=0 v(xarray.xcol10.xcell15.qb)={vdd}
.ic v(xarray.xcol11.xcell0.q)=0 v(xarray.xcol11.xcell0.qb)={vdd} v(xarray.xcol11.xcell1.q)=0 v(xarray.xcol11.xcell1.qb)={vdd} v(xarray.xcol11.xcell2.q)=0 v(xarray.xcol11.xcell2.qb)={vdd} v(xarray.xcol11.xcell3.q)=0 v(xarray.xcol11.xcell3.qb)={vdd} v(xarray.xcol11.xcell4.q)=0 v(xarray.xcol11.xcell4.qb)={vdd} v(xarray.xcol11.xcell5.q)=0 v(xarray.xcol11.xcell5.qb)={vdd} v(xarray.xcol11.xcell6.q)=0 v(xarray.xcol11.xcell6.qb)={vdd} v(xarray.xcol11.xcell7.q)=0 v(xarray.xcol11.xcell7.qb)={vdd} v(xarray.xcol11.xcell8.q)=0 v(xarray.xcol11.xcell8.qb)={vdd} v(xarray.xcol11.xcell9.q)=0 v(xarray.xcol11.xcell9.qb)={vdd} v(xarray.xcol11.xcell10.q)=0 v(xarray.xcol11.xcell10.qb)={vdd} v(xarray.xcol11.xcell11.q)=0 v(xarray.xcol11.xcell11.qb)={vdd} v(xarray.xcol11.xcell12.q)=0 v(xarray.xcol11.xcell12.qb)={vdd} v(xarray.xcol11.xcell13.q)=0 v(xarray.xcol11.xcell13.qb)={vdd} v(xarray.xcol11.xcell14.q)=0 v(xarray.xcol11.xcell14.qb)={vdd} v(xarray.xcol11.xcell15.q)=0 v(xarray.xcol11.xcell15.qb)={vdd}
.ic v(xarray.xcol12.xcell0.q)=0 v(xarray.xcol12.xcell0.qb)={vdd} v(xarray.xcol12.xcell1.q)=0 v(xarray.xcol12.xcell1.qb)={vdd} v(xarray.xcol12.xcell2.q)=0 v(xarray.xcol12.xcell2.qb)={vdd} v(xarray.xcol12.xcell3.q)=0 v(xarray.xcol12.xcell3.qb)={vdd} v(xarray.xcol12.xcell4.q)=0 v(xarray.xcol12.xcell4.qb)={vdd} v(xarray.xcol12.xcell5.q)=0 v(xarray.xcol12.xcell5.qb)={vdd} v(xarray.xcol12.xcell6.q)=0 v(xarray.xcol12.xcell6.qb)={vdd} v(xarray.xcol12.xcell7.q)=0 v(xarray.xcol12.xcell7.qb)={vdd} v(xarray.xcol12.xcell8.q)=0 v(xarray.xcol12.xcell8.qb)={vdd} v(xarray.xcol12.xcell9.q)=0 v(xarray.xcol12.xcell9.qb)={vdd} v(xarray.xcol12.xcell10.q)=0 v(xarray.xcol12.xcell10.qb)={vdd} v(xarray.xcol12.xcell11.q)=0 v(xarray.xcol12.xcell11.qb)={vdd} v(xarray.xcol12.xcell12.q)=0 v(xarray.xcol12.xcell12.qb)={vdd} v(xarray.xcol12.xcell13.q)=0 v(xarray.xcol12.xcell13.qb)={vdd} v(xarray.xcol12.xcell14.q)=0 v(xarray.xcol12.xcell14.qb)={vdd} v(xarray.xcol12.xcell15.q)=0 v(xarray.xcol12.xcell15.qb)={vdd}
.ic v(xarray.xcol13.xcell0.q)=0 v(xarray.xcol13.xcell0.qb)={vdd} v(xarray.xcol13.xcell1.q)=0 v(xarray.xcol13.xcell1.qb)={vdd} v(xarray.xcol13.xcell2.q)=0 v(xarray.xcol13.xcell2.qb)={vdd} v(xarray.xcol13.xcell3.q)=0 v(xarray.xcol13.xcell3.qb)={vdd} v(xarray.xcol13.xcell4.q)=0 v(xarray.xcol13.xcell4.qb)={vdd} v(xarray.xcol13.xcell5.q)=0 v(xarray.xcol13.xcell5.qb)={vdd} v(xarray.xcol13.xcell6.q)=0 v(xarray.xcol13.xcell6.qb)={vdd} v(xarray.xcol13.xcell7.q)=0 v(xarray.xcol13.xcell7.qb)={vdd} v(xarray.xcol13.xcell8.q)=0 v(xarray.xcol13.xcell8.qb)={vdd} v(xarray.xcol13.xcell9.q)=0 v(xarray.xcol13.xcell9.qb)={vdd} v(xarray.xcol13.xcell10.q)=0 v(xarray.xcol13.xcell10.qb)={vdd} v(xarray.xcol13.xcell11.q)=0 v(xarray.xcol13.xcell11.qb)={vdd} v(xarray.xcol13.xcell12.q)=0 v(xarray.xcol13.xcell12.qb)={vdd} v(xarray.xcol13.xcell13.q)=0 v(xarray.xcol13.xcell13.qb)={vdd} v(xarray.xcol13.xcell14.q)=0 v(xarray.xcol13.xcell14.qb)={vdd} v(xarray.xcol13.xcell15.q)=0 v(xarray.xcol13.xcell15.qb)={vdd}
.ic v(xarray.xcol14.xcell0.q)=0 v(xarray.xcol14.xcell0.qb)={vdd} v(xarray.xcol14.xcell1.q)=0 v(xarray.xcol14.xcell1.qb)={vdd} v(xarray.xcol14.xcell2.q)=0 v(xarray.xcol14.xcell2.qb)={vdd} v(xarray.xcol14.xcell3.q)=0 v(xarray.xcol14.xcell3.qb)={vdd} v(xarray.xcol14.xcell4.q)=0 v(xarray.xcol14.xcell4.qb)={vdd} v(xarray.xcol14.xcell5.q)=0 v(xarray.xcol14.xcell5.qb)={vdd} v(xarray.xcol14.xcell6.q)=0 v(xarray.xcol14.xcell6.qb)={vdd} v(xarray.xcol14.xcell7.q)=0 v(xarray.xcol14.xcell7.qb)={vdd} v(xarray.xcol14.xcell8.q)=0 v(xarray.xcol14.xcell8.qb)={vdd} v(xarray.xcol14.xcell9.q)=0 v(xarray.xcol14.xcell9.qb)={vdd} v(xarray.xcol14.xcell10.q)=0 v(xarray.xcol14.xcell10.qb)={vdd} v(xarray.xcol14.xcell11.q)=0 v(xarray.xcol14.xcell11.qb)={vdd} v(xarray.xcol14.xcell12.q)=0 v(xarray.xcol14.xcell12.qb)={vdd} v(xarray.xcol14.xcell13.q)=0 v(xarray.xcol14.xcell13.qb)={vdd} v(xarray.xcol14.xcell14.q)=0 v(xarray.xcol14.xcell14.qb)={vdd} v(xarray.xcol14.xcell15.q)=0 v(xarray.xcol14.xcell15.qb)={vdd}
.ic v(xarray.xcol15.xcell0.q)=0 v(xarray.xcol15.xcell0.qb)={vdd} v(xarray.xcol15.xcell1.q)=0 v(xarray.xcol15.xcell1.qb)={vdd} v(xarray.xcol15.xcell2.q)=0 v(xarray.xcol15.xcell2.qb)={vdd} v(xarray.xcol15.xcell3.q)=0 v(xarray.xcol15.xcell3.qb)={vdd} v(xarray.xcol15.xcell4.q)=0 v(xarray.xcol15.xcell4.qb)={vdd} v(xarray.xcol15.xcell5.q)=0 v(xarray.xcol15.xcell5.qb)={vdd} v(xarray.xcol15.xcell6.q)=0 v(xarray.xcol15.xcell6.qb)={vdd} v(xarray.xcol15.xcell7.q)=0 v(xarray.xcol15.xcell7.qb)={vdd} v(xarray.xcol15.xcell8.q)=0 v(xarray.xcol15.xcell8.qb)={vdd} v(xarray.xcol15.xcell9.q)=0 v(xarray.xcol15.xcell9.qb)={vdd} v(xarray.xcol15.xcell10.q)=0 v(xarray.xcol15.xcell10.qb)={vdd} v(xarray.xcol15.xcell11.q)=0 v(xarray.xcol15.xcell11.qb)={vdd} v(xarray.xcol15.xcell12.q)=0 v(xarray.xcol15.xcell12.qb)={vdd} v(xarray.xcol15.xcell13.q)=0 v(xarray.xcol15.xcell13.qb)={vdd} v(xarray.xcol15.xcell14.q)=0 v(xarray.xcol15.xcell14.qb)={vdd} v(xarray.xcol15.xcell15.q)=0 v(xarray.xcol15.xcell15.qb)={vdd}

.option num_threads=1 klu
.csparam half={vdd/2}
.csparam high={0.9*vdd}
.save v(clk) v(wlen) v(clamp) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) i(vwlen)
.tran 10p 175n

.control
run

* EVERY WORD
let wl_errors = 0
let unselected_max = 0
let rise_max = 0
let fall_max = 0
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_edge = 10n*$word + 5n
  let t_next = t_edge + 10n
  meas tran selected max v(wl$word) from=$&t_edge to=$&t_next
  if selected lt high
    let wl_errors = wl_errors + 1
  end
  if $word gt 0
    meas tran before max v(wl$word) from=0 to=$&t_edge
    if before gt unselected_max
      let unselected_max = before
    end
  end
  if $word lt 15
    let t_stop = 162n
    meas tran after max v(wl$word) from=$&t_next to=$&t_stop
    if after gt unselected_max
      let unselected_max = after
    end
  end
  let cycle = $word + 1
  meas tran rise trig v(wlen) val=$&half rise=$&cycle targ v(wl$word) val=$&half rise=1
  meas tran fall trig v(wlen) val=$&half fall=$&cycle targ v(wl$word) val=$&half fall=1
  if rise gt rise_max
    let rise_max = rise
  end
  if fall gt fall_max
    let fall_max = fall
  end
end
if unselected_max gt 0.2
  let wl_errors = wl_errors + 1
end

* WLEN LOAD
let q_wlen = -i(vwlen)
meas tran charge integ q_wlen from=5.4n to=7n
let c_wlen_ff = charge*1e15/(2*half)

* CLAMP
meas tran clamp_wl_v max v(wl0) from=166n to=170n

* FIGURES
let wl_rise_ns = rise_max*1e9
let wl_fall_ns = fall_max*1e9
let wl_unselected_max_mv = unselected_max*1e3
let clamp_wl_mv = clamp_wl_v*1e3
echo "wl_errors = $&wl_errors"
echo "wl_unselected_max_mv = $&wl_unselected_max_mv"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "c_wlen_ff = $&c_wlen_ff"
echo "clamp_wl_mv = $&clamp_wl_mv"
.endc

.end

wordline load: charge into one row of the array

.include ../spice/column.spice
.include ../spice/array.spice

* SUPPLY
vsup vdd 0 {vdd}

* ARRAY
* Bitlines sit at VDD and every cell stores 0, so each pass gate turns on as the wordline rises.
xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array

* WORDLINE
vwl wl_src 0 pwl(0 0 1n 0 1.15n {vdd})
rwl wl_src wl_probe 500
vprobe wl_probe wl0 0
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
.save v(wl0) i(vprobe)
.tran 5p 4n

.control
run
meas tran charge integ i(vprobe) from=0.9n to=4n
meas tran level find v(wl0) at=4n
let c_wl_ff = charge*1e15/level
echo "c_wl_ff = $&c_wl_ff"
.endc

.end

wordline clamp: hold against a driver that is fully on

* SUPPLIES
vsup vdd 0 {vdd}
vsupp vddp 0 {vdd}

* DECODER AND CLAMPS
* Word 5 is selected and wlen is high while the clamp is asserted, then the clamp lets go at 8 ns.
xdecoder a0 a1 a2 a3 clk wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder
xclamps wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 clamp 0 wl_clamp

* ROW LOAD
* Charge measured into one row of the array by the wordline testbench.
cload wl5 0 32f

* CONTROLS
va0 a0_src 0 {vdd}
ra0 a0_src a0 500
va1 a1_src 0 0
ra1 a1_src a1 500
va2 a2_src 0 {vdd}
ra2 a2_src a2 500
va3 a3_src 0 0
ra3 a3_src a3 500
vclk clk_src 0 pwl(0 0 2n 0 2.15n {vdd})
rclk clk_src clk 500
vwlen wlen_src 0 pwl(0 0 2.5n 0 2.65n {vdd})
rwlen wlen_src wlen 500
vclamp clamp_src 0 pwl(0 {vdd} 8n {vdd} 8.15n 0)
rclamp clamp_src clamp 500

.option num_threads=1
.save v(wl5) v(wl4) i(vsupp)
.tran 5p 10n

.control
run
meas tran clamp_wl_v max v(wl5) from=3n to=8n
meas tran fight avg i(vsupp) from=6n to=8n
meas tran released_v find v(wl5) at=10n
let clamp_wl_mv = clamp_wl_v*1e3
let clamp_fight_ua = -fight*1e6
let wl_released_v = released_v
echo "clamp_wl_mv = $&clamp_wl_mv"
echo "clamp_fight_ua = $&clamp_fight_ua"
echo "wl_released_v = $&wl_released_v"
.endc

.end

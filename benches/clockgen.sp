fll clockgen bench
.include ../spice/fll_clockgen.spice

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* RCLK like the ring output, 200 kHz, near half duty, 5 ns edges through 1 kOhm
vclk rclk_src 0 pulse(0 {vdd} 2u 5n 5n 2.4u 5u)
rclk rclk_src rclk 1k

xdut vdd vss rclk ph1 ph2 clk fll_clockgen

* loads
cph1 ph1 0 130f
cph2 ph2 0 130f
cclk clk 0 50f

.control
set num_threads=1

* The default chgtol (10 fC) exceeds the charge of every node in this cell, which turns off
* truncation-error control and lets the divider toggle on the wrong edge.
option chgtol=1e-16
save v(ph1) v(ph2) v(clk) v(rclk) v(vdd) i(vdd)
tran 5n 45u
rusage all

* measure after 20 us, the divider starts in either state
meas tran supply avg v(vdd) from=1u to=2u
let lo = 0.1*supply
let mid = 0.5*supply
meas tran clk_rise1 when v(clk)=mid rise=1 td=20u
meas tran clk_fall1 when v(clk)=mid fall=1 td=clk_rise1
meas tran clk_rise2 when v(clk)=mid rise=2 td=20u
meas tran ph1_fall when v(ph1)=lo fall=1 td=20u
meas tran ph2_rise when v(ph2)=lo rise=1 td=ph1_fall
meas tran ph2_fall when v(ph2)=lo fall=1 td=20u
meas tran ph1_rise when v(ph1)=lo rise=1 td=ph2_fall
meas tran ph1_up when v(ph1)=mid rise=1 td=20u
meas tran ph1_down when v(ph1)=mid fall=1 td=ph1_up
meas tran ph2_up when v(ph2)=mid rise=1 td=20u
meas tran ph2_down when v(ph2)=mid fall=1 td=ph2_up
meas tran isupply avg i(vdd) from=clk_rise1 to=clk_rise2

let gap1 = (ph2_rise - ph1_fall)*1e9
let gap2 = (ph1_rise - ph2_fall)*1e9
let gap = gap1
if gap2 < gap1
  let gap = gap2
end
let duty = 100*(clk_fall1 - clk_rise1)/(clk_rise2 - clk_rise1)
let ph1_high = (ph1_down - ph1_up)*1e6
let ph2_high = (ph2_down - ph2_up)*1e6
let current = -isupply*1e9
let points_per_us = length(time)/45

* subtract the charge of the three loads, C VDD f at 100 kHz
let load = 310e-15*supply*1e5*1e9
let own = current - load
echo "gap_ns = $&gap"
echo "duty_pct = $&duty"
echo "ph1_high_us = $&ph1_high"
echo "ph2_high_us = $&ph2_high"
echo "current_na = $&current"
echo "own_current_na = $&own"
echo "points_per_us = $&points_per_us"
.endc
.end

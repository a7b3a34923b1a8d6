fll ring bench
.include ../spice/fll_ring.spice
.include ../spice/fll_clockgen.spice

* supplies
vring vdd_ring 0 {vdd}
vclock vdd_clock 0 {vdd}
vss vss 0 0

* VCTRL through an OTA-like source impedance
vc vctrl_src 0 pwl(0 0.7 1 0.7)
rsource vctrl_src vctrl 1meg
cint vctrl 0 10p

xdut vdd_ring vss vctrl rclk fll_ring

* next stage and its loads
xclock vdd_clock vss rclk ph1 ph2 clk fll_clockgen
cph1 ph1 0 130f
cph2 ph2 0 130f
cclk clk 0 50f

* kick the ring out of its operating point
.ic v(xdut.n1)=0

.control
set num_threads=1

* The default chgtol (10 fC) exceeds the charge of every node in these cells, which turns off
* truncation-error control and lets the divider toggle on the wrong edge.
option chgtol=1e-16
save v(rclk) v(vdd_clock) i(vring) i(vclock) v(ph1) v(ph2) v(clk)
compose points values 0.25 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.8 0.9 1.0 1.15 1.25 1.63
let count = length(points)
let freq = points*0
let mid = 0.9

* sweep VCTRL up to VDD - 0.35 V
* A point counts only with three RCLK rising edges after 12 us, otherwise the ring is stopped.
* The last point is replaced by VDD - 0.35 V. The point before it stays below 1.27 V, so the sweep
* still rises at 1.62 V and the monotonic check compares neighbours in order.
let k = 0
while k < count
  let vnow = points[k]
  if k = count - 1
    let vnow = v(vdd_clock)[0] - 0.35
    let points[k] = vnow
  end
  alter @vc[pwl] = [ 0 $&vnow 1 $&vnow ]
  tran 20n 60u 0 50n
  let above = v(rclk) gt mid
  let size = length(above)
  let rising = ((above[1,size-1] - above[0,size-2]) gt 0.5)*(time[1,size-1] gt 12u)
  let edges = mean(rising)*length(rising)
  if edges > 2.5
    meas tran t1 when v(rclk)=mid rise=1 from=12u
    meas tran t2 when v(rclk)=mid rise=2 from=12u
    let freq[k] = 1e-3/(t2 - t1)
  end
  let fnow = freq[k]
  echo "progress: vctrl $&vnow V, $&fnow kHz"
  let k = k + 1
end

* check that ln f rises with VCTRL
let monotonic = 1
let k = 0
while k < count - 1
  if freq[k] > 0 and freq[k+1] <= freq[k]
    let monotonic = 0
  end
  let k = k + 1
end

* interpolate ln f for 200 kHz
let vctrl_200k = 0
let kv = 0
let k = 0
while k < count - 1
  if freq[k] < 200 and freq[k+1] >= 200 and freq[k] > 0
    let slope = (ln(freq[k+1]) - ln(freq[k]))/(points[k+1] - points[k])
    let vctrl_200k = points[k] + (ln(200) - ln(freq[k]))/slope
    let kv = slope
  end
  let k = k + 1
end
let fmax = freq[count-1]
set vctrl_200k = "$&vctrl_200k"
set kv = "$&kv"
set fmax = "$&fmax"
set monotonic = "$&monotonic"

* refine the 200 kHz point with the local slope
set vnow = "$vctrl_200k"
repeat 2
  alter @vc[pwl] = [ 0 $vnow 1 $vnow ]
  tran 10n 35u
  meas tran t1 when v(rclk)=mid rise=1 from=12u
  meas tran t2 when v(rclk)=mid rise=3 from=12u
  let fnow = 2e-3/(t2 - t1)
  echo "progress: refine vctrl $vnow V, $&fnow kHz"
  set fcheck = "$&fnow"
  set vctrl_200k = "$vnow"
  let vnext = $vnow + (ln(200) - ln(fnow))/$kv
  set vnow = "$&vnext"
end

* local K_V at 200 kHz, from two points 50 mV apart
let vlow = $vctrl_200k - 0.025
let vhigh = $vctrl_200k + 0.025
set vlow = "$&vlow"
set vhigh = "$&vhigh"
alter @vc[pwl] = [ 0 $vlow 1 $vlow ]
tran 10n 35u
meas tran t1 when v(rclk)=mid rise=1 from=12u
meas tran t2 when v(rclk)=mid rise=3 from=12u
let flow = 2e-3/(t2 - t1)
set flow = "$&flow"
alter @vc[pwl] = [ 0 $vhigh 1 $vhigh ]
tran 10n 35u
meas tran t1 when v(rclk)=mid rise=1 from=12u
meas tran t2 when v(rclk)=mid rise=3 from=12u
let fhigh = 2e-3/(t2 - t1)
let kv_local = (ln(fhigh) - ln($flow))/0.05
set kv_local = "$&kv_local"
echo "progress: local K_V from $flow to $&fhigh kHz"

* loaded run at 200 kHz, 300 us, figures from 20 us on
* Keep the step at or below 10 ns. With longer steps ngspice can cross a whole RCLK edge and the
* divider's settling in one step, and the divider then misses or adds a toggle.
echo "progress: loaded run at $vctrl_200k V"
alter @vc[pwl] = [ 0 $vctrl_200k 1 $vctrl_200k ]
rusage totaltime
tran 10n 300u 0 10n
rusage totaltime
meas tran iring avg i(vring) from=20u to=300u
meas tran iclock avg i(vclock) from=20u to=300u
let ring_na = -iring*1e9
let total_na = -(iring + iclock)*1e9
let points_per_us = length(time)/300
let lo = 0.1*v(vdd_clock)[0]
let half = 0.5*v(vdd_clock)[0]
meas tran ph1_fall when v(ph1)=lo fall=1 td=50u
meas tran ph2_rise when v(ph2)=lo rise=1 td=ph1_fall
meas tran ph2_fall when v(ph2)=lo fall=1 td=50u
meas tran ph1_rise when v(ph1)=lo rise=1 td=ph2_fall
let gap = (ph2_rise - ph1_fall)*1e9
let gap_other = (ph1_rise - ph2_fall)*1e9
if gap_other < gap
  let gap = gap_other
end

* CLK edges, 24 periods after 20 us
let count_edges = 25
let rises = vector(count_edges)
let falls = vector(count_edges)
let k = 0
while k < count_edges
  let kk = k + 1
  set kk = "$&kk"
  meas tran t_rise when v(clk)=half rise=$kk td=20u
  meas tran t_fall when v(clk)=half fall=1 td=t_rise
  let rises[k] = t_rise
  let falls[k] = t_fall
  let k = k + 1
end
let periods = rises[1,count_edges-1] - rises[0,count_edges-2]
let highs = falls[0,count_edges-2] - rises[0,count_edges-2]
let period_mean = mean(periods)
let deviating = mean(abs(periods/period_mean - 1) gt 0.01)*length(periods)
let duty = 100*mean(highs/periods)
let duty_min = 100*vecmin(highs/periods)
let duty_max = 100*vecmax(highs/periods)
let period_us = period_mean*1e6
set gap = "$&gap"
set duty = "$&duty"
set duty_min = "$&duty_min"
set duty_max = "$&duty_max"
set deviating = "$&deviating"
set period_us = "$&period_us"
set ring_na = "$&ring_na"
set total_na = "$&total_na"
set points_per_us = "$&points_per_us"

* restart: VCTRL held at 0.3 V for 30 us, then raised to 0.9 V
echo "progress: restart from 0.3 V"
alter @vc[pwl] = [ 0 0.3 30u 0.3 35u 0.9 1 0.9 ]
tran 10n 120u
let above = v(rclk) gt mid
let size = length(above)
let rising = (above[1,size-1] - above[0,size-2]) gt 0.5
let early = rising*(time[1,size-1] gt 10u)*(time[1,size-1] lt 30u)
let late = rising*(time[1,size-1] gt 90u)
let edges_held = mean(early)*length(early)
let edges_raised = mean(late)*length(late)

echo "vctrl_200k_v = $vctrl_200k"
echo "kv_per_v = $kv"
echo "kv_local_per_v = $kv_local"
echo "f_check_khz = $fcheck"
echo "f_max_khz = $fmax"
echo "monotonic = $monotonic"
echo "ring_current_na = $ring_na"
echo "loaded_current_na = $total_na"
echo "points_per_us = $points_per_us"
echo "gap_ns = $gap"
echo "clk_duty_pct = $duty"
echo "clk_duty_min_pct = $duty_min"
echo "clk_duty_max_pct = $duty_max"
echo "clk_period_us = $period_us"
echo "clk_periods_off_1pct = $deviating"
echo "edges_at_0p3 = $&edges_held"
echo "edges_after_raise = $&edges_raised"
.endc
.end

fll ring bench
.include ../spice/fll_ring.spice
.include ../spice/fll_clockgen.spice

* supplies
vring vdd_ring 0 {vdd}
vclock vdd_clock 0 {vdd}
vss vss 0 0

* VCTRL through an OTA-like source impedance
vc vctrl_src 0 0.7
rsource vctrl_src vctrl 1meg
cint vctrl 0 10p

xdut vdd_ring vss vctrl rclk fll_ring

* next stage and its loads
xclock vdd_clock vss rclk ph1 ph2 clk fll_clockgen
cph1 ph1 0 100f
cph2 ph2 0 100f
cclk clk 0 50f

* kick the ring out of its operating point, which also settles the degeneration line
.ic v(xdut.n1)=0

.control
set num_threads=1
save v(rclk) v(vdd_clock) i(vring)
compose points values 0.25 0.4 0.55 0.6 0.65 0.7 0.85 1.0 1.15 1.3 1.45 1.63
let count = length(points)
let freq = points*0
let current = points*0
let mid = 0.9

* sweep VCTRL, and cut the top point to VDD - 0.35 V
* A point is measured only when RCLK shows three rising edges after 12 us, otherwise the ring counts as stopped.
let k = 0
while k < count
  let vnow = points[k]
  if k = count - 1
    let vnow = v(vdd_clock)[0] - 0.35
    let points[k] = vnow
  end
  alter vc dc = $&vnow
  tran 10n 35u
  let above = v(rclk) gt mid
  let size = length(above)
  let rising = ((above[1,size-1] - above[0,size-2]) gt 0.5)*(time[1,size-1] gt 12u)
  let edges = mean(rising)*length(rising)
  if edges > 2.5
    meas tran t1 when v(rclk)=mid rise=1 from=12u
    meas tran t2 when v(rclk)=mid rise=2 from=12u
    meas tran iavg avg i(vring) from=t1 to=t2
    let freq[k] = 1e-3/(t2 - t1)
    let current[k] = -iavg*1e9
  end
  let fnow = freq[k]
  let inow = current[k]
  echo "progress: vctrl $&vnow V, $&fnow kHz, $&inow nA"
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

let fmin = freq[0]
let fmax = freq[count-1]
set vctrl_200k = "$&vctrl_200k"
set kv = "$&kv"
set fmin = "$&fmin"
set fmax = "$&fmax"

* refine the 200 kHz point twice with the local slope, then take its current
set vnow = "$vctrl_200k"
repeat 2
  alter vc dc = $vnow
  tran 10n 35u
  meas tran t1 when v(rclk)=mid rise=1 from=12u
  meas tran t2 when v(rclk)=mid rise=3 from=12u
  meas tran iavg avg i(vring) from=t1 to=t2
  let fnow = 2e-3/(t2 - t1)
  let inow = -iavg*1e9
  echo "progress: refine vctrl $vnow V, $&fnow kHz, $&inow nA"
  set fcheck = "$&fnow"
  set i200 = "$&inow"
  set vctrl_200k = "$vnow"
  let vnext = $vnow + (ln(200) - ln(fnow))/$kv
  set vnow = "$&vnext"
end

echo "vctrl_200k_v = $vctrl_200k"
echo "kv_per_v = $kv"
echo "f_check_khz = $fcheck"
echo "f_min_khz = $fmin"
echo "f_max_khz = $fmax"
echo "current_na = $i200"
.endc
.end

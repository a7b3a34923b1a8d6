fll_bias start-up and reference current
.include ../spice/fll_bias.spice
.include ../spice/fll_branch.spice
.include ../spice/fll_ota.spice
.include ../spice/fll_assist.spice
.include ../spice/fll_curvature.spice

.param vdd=1.8
.param trise=100u
.param tdip=1
.param vlow={vdd}
.param pvbp=0 pvbpc=0 pvbn=0 pvbnc=0

* supply ramp from zero, then a dip to vlow with 1 us edges
vsup src 0 pwl(0 0 {trise} {vdd} {tdip} {vdd} {tdip+1u} {vlow} {tdip+11u} {vlow} {tdip+12u} {vdd})
rsup src vdd 100
vcell vdd vddcell 0
xbias vddcell 0 vbp vbpc vbn vbnc fll_bias

* lines preset for one start, zero for the others
.ic v(vbp)={pvbp} v(vbpc)={pvbpc} v(vbn)={pvbn} v(vbnc)={pvbnc}

* consumers as in fll_top during a start, without the ring
* The amplifier's START ties hang its fold sinks on VBN until the assist releases, which
* is the heaviest load the core meets. The branch, with both phases low, and the curvature
* correction drive fixed levels near their lock values.
xota vdd 0 vbp vbpc vbn vbnc branch branch out int start fll_ota
xassist vdd 0 vbp vbn int s s start fll_assist
xbranch vdd 0 vbp vbpc 0 0 0 0 0 0 0 0 branch branch s tap fll_branch
xcurvature vdd 0 vbp vbpc vbn vbnc s fll_curvature
vbranch branch 0 0.35
vs s 0 0.15

* estimated wire loads
cwire_vbp vbp 0 20f
cwire_vbpc vbpc 0 20f
cwire_vbn vbn 0 10f
cwire_vbnc vbnc 0 10f
cwire_start start 0 5f
cwire_int int 0 5f

* cascoded unit copies, drains at the opposite rail
xpu pu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc pc vbpc pu vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpmeas pc 0 0
xnu nu vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc nc vbnc nu 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnmeas vdd nc 0

.control
set num_threads=1
save vdd vbp vbpc vbn vbnc pu nu vpmeas#branch vnmeas#branch vcell#branch

* fast ramp
alterparam trise=100u
reset
tran 1u 1.1m 0 5u uic
meas tran ip_fast avg i(vpmeas) from=1.0m to=1.1m
set fast = "$&ip_fast"
echo "progress: fast ramp done"

* slow ramp
alterparam trise=10m
reset
tran 10u 11m 0 20u uic
meas tran ip_slow avg i(vpmeas) from=10.9m to=11m
meas tran in_slow avg i(vnmeas) from=10.9m to=11m
meas tran isup_slow avg i(vcell) from=10.9m to=11m
meas tran vbp_end find v(vbp) at=11m
meas tran vbpc_end find v(vbpc) at=11m
meas tran vbn_end find v(vbn) at=11m
meas tran vbnc_end find v(vbnc) at=11m
meas tran vdd_end find v(vdd) at=11m
meas tran pu_end find v(pu) at=11m
meas tran nu_end find v(nu) at=11m
let vdsp = vdd_end - pu_end
set slow = "$&ip_slow"
set unit_n = "$&in_slow"
set supply = "$&isup_slow"
set vbp_end = "$&vbp_end"
set vbpc_end = "$&vbpc_end"
set vbn_end = "$&vbn_end"
set vbnc_end = "$&vbnc_end"
set vdsp = "$&vdsp"
set vdsn = "$&nu_end"
echo "progress: slow ramp done"

* line levels at 27 C
alterparam trise=100u
reset
option temp=27
tran 1u 1.1m 0 5u uic
meas tran vbp_27 find v(vbp) at=1.1m
meas tran vbpc_27 find v(vbpc) at=1.1m
meas tran vbn_27 find v(vbn) at=1.1m
meas tran vbnc_27 find v(vbnc) at=1.1m

* Start at 125 C with the lines left at their 27 C levels while VDD ramps. A start-up
* that acts only on the ramp leaves the core off here, with VBP above VDD and VBN decayed.
alterparam pvbp=$&vbp_27
alterparam pvbpc=$&vbpc_27
alterparam pvbn=$&vbn_27
alterparam pvbnc=$&vbnc_27
reset
option temp=125
tran 1u 2.1m 0 5u uic
meas tran ip_preset avg i(vpmeas) from=2.0m to=2.1m
set preset = "$&ip_preset"
echo "progress: preset start at 125 C done"

* supply dip to 0.6 V at 125 C
alterparam pvbp=0
alterparam pvbpc=0
alterparam pvbn=0
alterparam pvbnc=0
alterparam tdip=0.5m
alterparam vlow=0.6
reset
option temp=125
tran 1u 1.6m 0 5u uic
meas tran ip_hot_before avg i(vpmeas) from=0.4m to=0.5m
meas tran ip_hot avg i(vpmeas) from=1.5m to=1.6m
set hot_before = "$&ip_hot_before"
set hot = "$&ip_hot"
echo "progress: dip at 125 C done"

* supply dip to 0.6 V at -40 C
alterparam tdip=1.5m
reset
option temp=-40
tran 1u 3.1m 0 5u uic
meas tran ip_cold_before avg i(vpmeas) from=1.4m to=1.5m
meas tran ip_cold avg i(vpmeas) from=3.0m to=3.1m
set cold_before = "$&ip_cold_before"
set cold = "$&ip_cold"
echo "progress: dip at -40 C done"

* 10 ms ramp at -40 C
* Near off, the core at -40 C is pulled back by only a few picoamperes, so a slow
* ramp there can leave it off long after the supply has settled.
alterparam trise=10m
alterparam tdip=1
reset
option temp=-40
tran 10u 11m 0 20u uic
meas tran ip_slow_cold avg i(vpmeas) from=10.9m to=11m
set slow_cold = "$&ip_slow_cold"
echo "progress: 10 ms ramp at -40 C done"

* 100 ms ramp at -40 C, a robustness case outside the worst
alterparam trise=100m
reset
option temp=-40
tran 100u 101m 0 100u uic
meas tran ip_long_cold avg i(vpmeas) from=100.9m to=101m
set long_cold = "$&ip_long_cold"
echo "progress: 100 ms ramp at -40 C done"

* worst of all starts
let fast = $fast * 1e9
let slow = $slow * 1e9
let preset = $preset * 1e9
let dip_hot = $hot * 1e9
let dip_cold = $cold * 1e9
let before_hot = $hot_before * 1e9
let before_cold = $cold_before * 1e9
let ref = fast
if slow < ref
  let ref = slow
end
if preset < ref
  let ref = preset
end
if dip_hot < ref
  let ref = dip_hot
end
if dip_cold < ref
  let ref = dip_cold
end
let slow_cold = $slow_cold * 1e9
if slow_cold < ref
  let ref = slow_cold
end
let long_cold = $long_cold * 1e9

let unit_n = $unit_n * 1e9
let supply = $supply * 1e9
echo "reference_na = $&ref"
echo "reference_fast_na = $&fast"
echo "reference_slow_na = $&slow"
echo "reference_preset_hot_na = $&preset"
echo "reference_dip_hot_na = $&dip_hot"
echo "reference_dip_cold_na = $&dip_cold"
echo "reference_slow_cold_na = $&slow_cold"
echo "reference_ramp_100ms_cold_na = $&long_cold"
echo "before_dip_hot_na = $&before_hot"
echo "before_dip_cold_na = $&before_cold"
echo "unit_p_na = $&slow"
echo "unit_n_na = $&unit_n"
echo "supply_na = $&supply"
echo "vbp_v = $vbp_end"
echo "vbpc_v = $vbpc_end"
echo "vbn_v = $vbn_end"
echo "vbnc_v = $vbnc_end"
echo "unit_p_vds_v = $vdsp"
echo "unit_n_vds_v = $vdsn"
.endc
.end

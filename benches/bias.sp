fll_bias start-up and reference current
.include ../spice/fll_bias.spice

.param vdd=1.8
.param trise=100u

* supply ramp from zero
vsup vdd 0 pwl(0 0 {trise} {vdd})
vcell vdd vddcell 0
xbias vddcell 0 vbp vbpc vbn vbnc fll_bias

* consumer gates: 50 unit pfets and cascodes, 20 unit nfets and cascodes
xlbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xlbpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xlbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlbnc 0 vbnc 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
meas tran in_fast avg i(vnmeas) from=1.0m to=1.1m
meas tran isup_fast avg i(vcell) from=1.0m to=1.1m
set ipf = "$&ip_fast"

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

let fast = $ipf * 1e9
let ref = fast
if ip_slow < $ipf
  let ref = ip_slow * 1e9
end
let unit_p = ip_slow * 1e9
let unit_n = in_slow * 1e9
let supply = isup_slow * 1e9
let vdsp = vdd_end - pu_end
echo "reference_na = $&ref"
echo "reference_fast_na = $&fast"
echo "unit_p_na = $&unit_p"
echo "unit_n_na = $&unit_n"
echo "supply_na = $&supply"
echo "vbp_v = $&vbp_end"
echo "vbpc_v = $&vbpc_end"
echo "vbn_v = $&vbn_end"
echo "vbnc_v = $&vbnc_end"
echo "unit_p_vds_v = $&vdsp"
echo "unit_n_vds_v = $&nu_end"
.endc
.end

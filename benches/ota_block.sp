fll_ota transconductance and systematic offset, amplifier alone
.include ../spice/fll_bias.spice
.include ../spice/fll_ota.spice

.param vhold=0.7

* supply and bias
vsup vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbn vbnc fll_bias

* input level of the branches, following the bias current as in the loop
bcm cmset 0 v=0.35+1.4m*(temper-27)
vcm cm cmset 0

* amplifier with its output held near the lock level of VCTRL
vdiff inp cm 0
xota vdd 0 vbp vbpc vbn vbnc inp cm out int 0 fll_ota
vforce out 0 {vhold}

.control
set num_threads=1
save vforce#branch

* transconductance at the null, 1 mV steps either side
echo "step: transfer"
dc vdiff -6m 6m 0.5m
let gmv = deriv(vforce#branch)
meas dc vos_v when vforce#branch=0 cross=1
meas dc gm_s find gmv at=$&vos_v
let gm_us = gm_s * 1e6
let vos_mv = vos_v * 1e3
echo "gm_us = $&gm_us"
echo "systematic_offset_mv = $&vos_mv"
.endc
.end

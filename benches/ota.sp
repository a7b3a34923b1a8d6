fll_ota transconductance, gain, slew and supply rejection
.include ../spice/fll_bias.spice
.include ../spice/fll_ota.spice

.param vdd=1.8
.param vout=0.9

* supply and bias
vsup vdd 0 {vdd}
vbiascell vdd vddb 0
xbias vddb 0 vbp vbpc vbn vbnc fll_bias
votacell vdd vddo 0

* inputs: INN at VA, INP at VA plus the error
vcm cm 0 0.35
vdiff inp cm 0
vinn inn cm 0

* output forced for the DC sweeps
xota vddo 0 vbp vbpc vbn vbnc inp inn out fll_ota
vforce out 0 {vout}

* ring V-to-I gate on OUT, a few fF
xring 0 out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* open-loop copy for AC, held at 0.9 V by a DC-only loop through lfb
votaac vdd vddac 0
xotaac vddac 0 vbp vbpc vbn vbnc inpac innac outac fll_ota
vshift outac fbac 0.55
lfb fbac innac 1e9
cac innac 0 1
vac inpac cm dc 0 ac 1
xringac 0 outac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* open-loop copy for slew, error steps of +0.2 V and -0.2 V with 50 ns edges
votasr vdd vddsr 0
xotasr vddsr 0 vbp vbpc vbn vbnc inpsr cm outsr fll_ota
vstep inpsr cm pwl(0 -0.2 0.1m -0.2 0.10005m 0.2 1.2m 0.2 1.20005m -0.2)
xringsr 0 outsr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vforce#branch votacell#branch vbiascell#branch vbp vbpc vbn vbnc vdd outac inpac outsr

* operating point and supply current
op
let iota = votacell#branch * 1e9
let ibias = vbiascell#branch * 1e9
let vbp_op = v(vbp)
let vbpc_op = v(vbpc)
let vbn_op = v(vbn)
let vbnc_op = v(vbnc)
echo "supply_na = $&iota"
echo "bias_supply_na = $&ibias"
echo "vbp_v = $&vbp_op"
echo "vbpc_v = $&vbpc_op"
echo "vbn_v = $&vbn_op"
echo "vbnc_v = $&vbnc_op"
let vddv = v(vdd)
let vtop = vddv - 0.05
let vhigh = vddv - 0.35
let vsupl = vddv - 0.05
let vsuph = vddv + 0.05
set vddv = "$&vddv"
set vtop = "$&vtop"
set vhigh = "$&vhigh"
set vsupl = "$&vsupl"
set vsuph = "$&vsuph"

* transconductance and offset at three input levels
foreach level 0.35 0.2 0.27 0.6
  alter vcm dc=$level
  dc vdiff -0.3 0.3 2m
  let iout = vforce#branch
  let gmv = deriv(iout)
  meas dc vos_v when vforce#branch=0 cross=1
  meas dc gm_s find gmv at=$&vos_v
  meas dc imax_a find iout at=0.3
  meas dc imin_a find iout at=-0.3
  let gm_ns = gm_s * 1e9
  let vos_mv = vos_v * 1e3
  let imax_na = imax_a * 1e9
  let imin_na = imin_a * -1e9
  if $level = 0.35
    echo "gm_ns = $&gm_ns"
    echo "offset_mv = $&vos_mv"
    echo "isource_na = $&imax_na"
    echo "isink_na = $&imin_na"
    set gm_mid = "$&gm_s"
    set vos_mid = "$&vos_v"
  end
  if $level = 0.2
    echo "gm_cm0p2_ns = $&gm_ns"
  end
  if $level = 0.27
    echo "gm_cm0p27_ns = $&gm_ns"
  end
  if $level = 0.6
    echo "gm_cm0p6_ns = $&gm_ns"
  end
end
alter vcm dc=0.35
alter vdiff dc=$vos_mid

* output conductance across the swing, gain where the loop can put VCTRL
dc vforce 0.05 $vtop 5m
let gout = abs(deriv(vforce#branch))
let gain_db = db($gm_mid / gout)
meas dc gain_mid_db find gain_db at=0.9
meas dc gain_low_db find gain_db at=0.25
meas dc gain_high_db find gain_db at=$vhigh
echo "dc_gain_db = $&gain_mid_db"
echo "gain_swing_low_db = $&gain_low_db"
echo "gain_swing_high_db = $&gain_high_db"
meas dc out_low_60db_v when gain_db=60 cross=1
meas dc out_high_60db_v when gain_db=60 cross=last

* supply rejection, input-referred, output held
dc vsup $vsupl $vsuph 5m
let dev = abs(deriv(vforce#branch)) / $gm_mid
meas dc dvin_per_v find dev at=$vddv
let psrr = -db(dvin_per_v)
echo "psrr_db = $&psrr"

* gain and phase into C_INT
ac dec 10 10 100k
let hac = v(outac) / v(inpac)
let mag = db(hac)
let ph = 180 / pi * cph(hac)
meas ac g100_db find mag at=100
meas ac g1k_db find mag at=1k
meas ac g10k_db find mag at=10k
meas ac ph100_deg find ph at=100
meas ac ph1k_deg find ph at=1k
meas ac ph10k_deg find ph at=10k
meas ac unity_hz when mag=0 cross=1
echo "gain_100hz_db = $&g100_db"
echo "gain_10khz_db = $&g10k_db"
echo "phase_1khz_deg = $&ph1k_deg"
echo "phase_10khz_deg = $&ph10k_deg"

* slew into C_INT
tran 2u 2.2m 0 5u
meas tran trise_s trig v(outsr) val=0.5 rise=1 targ v(outsr) val=1.2 rise=1
meas tran tfall_s trig v(outsr) val=1.2 fall=1 targ v(outsr) val=0.5 fall=1
meas tran out_max_v max v(outsr) from=1.0m to=1.2m
meas tran out_min_v min v(outsr) from=2.1m to=2.2m
let sr_up = 0.7e-3 / trise_s
let sr_down = 0.7e-3 / tfall_s
let sr = sr_up
if sr_down < sr_up
  let sr = sr_down
end
echo "slew_up_v_per_ms = $&sr_up"
echo "slew_down_v_per_ms = $&sr_down"
echo "slew_v_per_ms = $&sr"
.endc
.end

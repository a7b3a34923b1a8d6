fll_branch composite resistor drift
.include ../spice/fll_branch.spice

* whole cell with its sources off and both phases low
* The ladders are driven at the branch current from VA and VB, and S is held at
* ground, so the drawn and the schematic cell are read the same way. Each
* resistance is read from a 5 nA change of its current, because the off
* sources leak a few hundred pA into VA and VB at 125 C.
xdut vdd 0 vdd vdd 0 0 0 0 0 0 0 0 a b s tap fll_branch
vsupply vdd 0 {vdd}
vswitched s 0 0
ihigh 0 a 50n
igeneric 0 b 50n

.control
set num_threads=1
set conductances = ( )

* visit each temperature
foreach t -40 0 27 85 125
  option temp=$t
  op
  set high_low = $&v(a)
  set generic_low = $&v(b)
  alter ihigh dc=55n
  alter igeneric dc=55n
  op
  let high = v(a) - $high_low
  let generic = v(b) - $generic_low
  alter ihigh dc=50n
  alter igeneric dc=50n
  let conductance = 5n / (high - generic)
  let ratio_now = generic / high
  echo "temperature $t C: V(A) $high_low V, R_G/R_H $&ratio_now"
  set conductances = ( $conductances $&conductance )
  if $t = 27
    set ratio_room = $&ratio_now
    set reference = $&conductance
  end
end

* deviation from 27 C
let drift = 0
foreach g $conductances
  let deviation = abs($g / $reference - 1) * 100
  if deviation > drift
    let drift = deviation
  end
end
echo "drift_pct = $&drift"
echo "ratio = $ratio_room"
.endc
.end

# fll

fll is an always-on 100 kHz reference oscillator, hard IP in SKY130 for a sensor-node processor. It paces the sleep timer and is the reference of the core's digital PLL. It is a resistive frequency-locked loop: a switched-capacitor resistor of value 1/(f C) is forced equal to the difference of two poly resistors whose temperature coefficients cancel to first order. After one trim at 27 C it is meant to hold 100 kHz within ±1.5% from -40 to 125 C on a few hundred nanowatts from a 1.62 to 1.98 V supply.

```
 VDD ─┬───────────────┬─────────────────────────────────────┐
   fll_bias        fll_branch                            fll_ring ── RCLK (200 kHz)
   VBP VBPC ─────> two sources, swapped by PH1/PH2          ^             │
   VBN VBNC        A: R_H ─ VSS                            VCTRL          v
      │            B: R_G ─ S: SC(C, TRIM0..5) ‖ C_D         │      fll_clockgen ── CLK (100 kHz, 50 fF)
      │              │VA   │VB          ^                    │        ÷2, PH1, PH2
      │              v     v            └──── PH1, PH2 ──────┼────────────┘
      └────────> fll_ota: INN=VA, INP=VB, C_INT ── VCTRL ────┘
```

At lock V_A = V_B, so f = 1/((R_H − R_G) C). The branch current cancels, the two sources swap branches every phase so that their mismatch averages out, and the ring runs at twice the output so that both phases are exactly half a period.

## Results

RESULTS_TABLE

Every figure above comes from the schematic, with the kit's devices, junction areas and estimated wire loads. No block is drawn yet. The list of what is still open, with the measured figure and the reason, is `signoff/pending`, which CI prints.

## Using it

Simulate the oscillator at the typical corner, trim it and print its frequency:

    make sim

Run the tests (the bench library's unit tests, then `signoff run` on every configuration in `signoff/`):

    make test

`make sim CORNER=ss_cold` picks another corner, and `make crossings` runs the block benches once at the corner crossings, outside CI.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 and the sky130A PDK under `$PDK_ROOT`, which the machine provides, and `tclsh` 8.6 with tcllib and GNU make, which `.ci/run` installs from Debian.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: fll_top, fll_branch, fll_ota, fll_ring, fll_clockgen, fll_bias |
| benches/ | ngspice testbenches, and the Tcl loop benches (loop.tcl on the library fll.tcl) |
| signoff/ | the configuration fll.toml, the locked limits fll.limits.toml and the pending list |
| tests/ | unit tests of the bench library, their cases, and the crossing configuration |
| doc/ | design review and design failures |

## Run time

CI_TIME

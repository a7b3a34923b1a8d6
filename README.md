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

Figures at the three locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). Each frequency is taken after the bench's own trim at 27 C.

| row | limit | tt | ss_cold | ff_hot | run | status |
|---|---|---|---|---|---|---|
| frequency_trimmed, function_typical | 99 to 101 kHz | 95.4 kHz at code 32, 101.4 kHz at code 27, then code 28 | 74.5 kHz at code 32, 104.4 kHz at code 4, then code 8 | 144.8 kHz at code 32, then code 63 | CI trim bench | last runs not finished when this was written; frequency_trimmed is pending |
| power | at most 600 nW | 423 nW at code 27 (235 nA) | | | CI power bench, second run | final run not finished when this was written |
| trim_step | under 1.2% | 1.134% | 1.136% | 1.143% | CI | met |
| trim_range_up, trim_range_down | at least 20% | 39.7%, 27.2% | 39.8%, 27.2% | 39.7%, 27.1% | CI | met |
| bias_startup | at least 1 nA | 2.53 nA | 2.14 nA | 4.43 nA | CI | met |
| composite_drift (own row) | at most 1.5% | 1.354% | 1.424% | 1.424% | CI | met |
| drift | within 1.5% | not run yet | | | make long | pending |
| trim_overshoot | under 20% | not run yet | | | make long | pending |
| startup_settle | at most 2 ms | not run yet | | | make long | pending |
| supply_sensitivity | at most 1%/V | not run yet | | | make long | pending |
| drift_mismatch | within 2% | not run yet | | | make long | pending |
| frequency_noise (stretch) | at most 100 ppm | 697 ppm | | | CI | missed, gates nothing |
| model_agreement, trim_step_model | at most 0.3%, under 1.2% | no model yet | | | | pending |

The composite resistor's own drift is the difference of the two poly resistors alone, from -40 to 125 C. The trim steps and ranges come from the bank's capacitance at each of the 64 codes, measured by an AC analysis at the corner, because the loop's frequency follows 1/C. The noise figure is an estimate from .noise with the switched capacitor replaced by its mean resistance and the branch sources held unswapped, so it reads high.

Before trim, the loop runs at 95.2 kHz at code 32 at tt and 75.7 kHz at ss_cold (whole loop, CI trim bench). The branch alone, clocked from the bench, predicts 96.2 kHz at tt, 76.2 kHz at ss_cold and 128.6 kHz at ff_hot (branch bench), a spread of 1.69 to 1, which the bank's range of +39.7% and -27.2% covers.

Every figure above comes from the schematic, with the kit's devices, junction areas and estimated wire loads. No block is drawn yet. The list of what is still open, with the measured figure and the reason, is `signoff/pending`, which CI prints.

## Using it

Simulate the oscillator at the typical corner, trim it and print its frequency (two or three loop simulations of 1.3 ms, about 20 minutes of CPU each):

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

## Verification

`signoff/fll.toml` holds the locked rows of the specification (`signoff/fll.limits.toml`, an equal copy of the locked file) and the benches that CI runs: the trim search and the power bench on the whole loop, the trim bank, the bias start-up, the composite resistor and the noise estimate. The loop benches of drift, supply sensitivity, start-up and trim steps are in `tests/long.toml` and run with `make long CORNER=tt` (or ss_cold, ff_hot), because each needs 6 to 10 ms of loop simulation at every corner and one millisecond costs about 16 minutes of CPU. Their rows stay in `signoff/pending` until they run in CI. In a mismatch sample the temperature bench visits only -40, 27 and 125 C, where the drift peaks, to save CPU time.

Every loop run starts from a state near lock: the bias lines come from a short simulation of fll_bias alone, and VCTRL, VA, VB and node S start at typical values. A trim search simulates code 32, computes the code whose capacitance brings the frequency nearest 100 kHz, and confirms it from the locked state, correcting it once if needed. All simulations use `reltol=1e-4`, `chgtol=1e-16` and the gear method, because the ring's node charges are far below the default charge tolerance and the trapezoidal rule made its period wander.

## Run time

A loop simulation of 1.3 ms takes 1,100 to 2,000 s of CPU on one core of this machine (about 1,470 s at tt, 1,100 s at ss_cold and 2,010 s at ff_hot in CI, with 186,000 time points at tt), so the trim search of one corner takes 40 to 100 minutes. CI runs the three corners and the power bench side by side, so its wall time is that of the slowest trim search, about 75 to 80 minutes, and each of those benches is stopped after 90 minutes.

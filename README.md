# fll

fll is an always-on 100 kHz reference oscillator, hard IP in SKY130 for a sensor-node processor. It paces the sleep timer and is the reference of the core's digital PLL. It is a resistive frequency-locked loop: a switched-capacitor resistor of value 1/(f C) is forced equal to the difference of two poly resistors whose temperature coefficients cancel to first order. After one trim at 27 C it is meant to hold 100 kHz within ±1.5% from -40 to 125 C on a few hundred nanowatts from a 1.62 to 1.98 V supply.

```
 VDD ─┬──────────────────┬──────────────────────────────────────┐
   fll_bias           fll_branch                              fll_ring ── RCLK (200 kHz)
   VBP VBPC ────────> two sources, swapped by PH1/PH2            ^             │
   VBN VBNC           A: R_H ─ VSS (tap TAP)                   VCTRL          v
      │               B: R_G ─ S: SC(C, TRIM0..5) ‖ C_D           │      fll_clockgen ── CLK (100 kHz, 50 fF)
      ├─> fll_curvature ──> S  │VA   │VB        ^                 │        ÷2, PH1, PH2
      │                        v     v          └── PH1, PH2 ──────┼────────────┘
      ├────────────────> fll_ota: INN=VA, INP=VB, R_Z + C_INT ── VCTRL
      └─> fll_assist: holds INT at a replica of the ring control, S at TAP and the amplifier's
                      bias lines at the core's until about 0.2 ms after the bias runs
```

At lock V_A = V_B, so f = (1 + I_X/I)/((R_H − R_G) C). The branch current cancels, the two sources swap branches every phase so that their mismatch averages out, and the ring runs at twice the output so that both phases are exactly half a period. The curvature correction I_X into S is V-shaped in temperature with its breakpoint near 33 C, and bends the frequency back up where the two resistors bow it down.

## Results

Figures at the three locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). Each frequency is taken after the bench's own trim at 27 C. Every figure comes from the schematic, with the kit's devices, junction areas and estimated wire loads; no block is drawn yet. The run named CI is `.ci/run` on a clean clone of the commit given in the run table below.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| frequency_trimmed, function_typical | 99 to 101 kHz | 100.16 kHz (code 28) | 99.62 kHz (code 8) | 100.42 kHz (code 58) | met |
| drift, ends at -40 and 125 C | within 1.5% | +0.02%, +0.13% | -0.53%, +0.82% | +0.02%, -0.24% | met |
| drift_mismatch, ten samples at tt | within 2% | worst +0.78% (sample 1), others -0.34 to +0.53% | | | met |
| supply_sensitivity, at the corner's temperature | at most 1 %/V | -0.04 %/V | +0.01 %/V | -0.19 %/V | met |
| power | at most 600 nW | 444 nW (246.7 nA) | | | met |
| startup_settle | at most 2 ms | 1.17 ms | 1.32 ms | 0.93 ms | met |
| trim_overshoot | under 20% | 5.6% | 9.4% | 7.3% | met |
| trim_step | under 1.2% | 1.136% | 1.137% | 1.149% | met |
| trim_range_up, trim_range_down | at least 20% | 39.8%, 27.2% | 39.8%, 27.2% | 39.7%, 27.2% | met |
| bias_startup, worst of ramps, preset lines and dips | at least 1 nA | 2.10 nA | 2.10 nA | 1.98 nA | met |
| composite_drift (own row) | at most 1.5% | 1.354% | 1.424% | 1.424% | met |
| frequency_noise (stretch) | at most 100 ppm | 765 ppm | | | missed, gates nothing |
| model_agreement, trim_step_model | at most 0.3%, under 1.2% | no model yet | | | pending |

Every figure comes from the CI run of commit e33acae (schematic), which ended SIGNOFF OPEN with only the two model rows open. The planted fault bias_startup_open was caught in the same run (0.0019 to 0.0024 nA against the 1 nA row). A figure of a loop bench is the mean of 20 clock periods. Their scatter in simulation is 0.1 to 0.3% rms at tt and ss_cold, so each frequency there is good to about 0.05% and each drift and supply figure to about 0.1%. At ff_hot the scatter is about 1.5 times larger with the loop runs' `reltol=3e-4` (see Verification), which doubles those figures' uncertainty there.

Untrimmed, the branch alone clocked at 100 kHz predicts 96.4 kHz at code 32 at tt, 78.0 kHz at ss_cold and 129.8 kHz at ff_hot (27 C, corner process and supply), a spread of 1.66 to 1 that the bank's +39.7% and -27.2% cover. At the corner's own temperature a four-code step overshoots by 5.6, 9.4 and 7.3% and settles to 10% of the step in 0.23, 0.18 and 0.34 ms (tt, ss_cold, ff_hot). The loop's phase margin computed from the block figures is 75 to 82 degrees, and lower by the amplifier's own lag, which the lumped model leaves out (Design review, section Loop stability). Without the curvature correction the loop drifts -0.97 and -1.38% at tt, -1.40 and -0.87% at ss_cold and -0.97 and -1.46% at ff_hot at -40 and 125 C (section Sweeps outside CI). The stretch noise estimate rose from 474 to 766 ppm when the amplifier took its local bias lines. It gates nothing and was not pursued.

The composite resistor's own drift is the difference of the two poly resistors alone, from -40 to 125 C. The trim steps and ranges come from the bank's capacitance at each of the 64 codes, measured by an AC analysis at the corner, because the loop's frequency follows 1/C. The noise figure is an estimate from .noise with the switched capacitor replaced by its mean resistance and the branch sources held unswapped, so it reads high.

What is still open, with its figure and reason, is `signoff/pending`, which CI prints.

## Using it

Simulate the oscillator at the typical corner, trim it and print its frequency (two branch predictions, two ring decks and one loop run of 0.45 ms, whose CPU the section Run time gives; the bench log `build/signoff/sim/spec/trim/tt_temp_27/command.log` shows each step as it runs):

    make sim

Run the tests (the bench library's unit tests, then `signoff run` on every configuration in `signoff/`):

    make test

`make sim CORNER=ss_cold` picks another corner. `make crossings` runs the block benches once at the corner crossings, and `make long CORNER=tt` the sweeps that stay outside CI (five temperatures, supply at three temperatures, starts with VCTRL at either rail, and the simulator-setting comparison).

## Tools

The project needs `signoff`, the sign-off command installed on this machine. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45, Magic, KLayout and Netgen, and the sky130A PDK under `$PDK_ROOT`, which the machine provides, and `tclsh` 8.6 with tcllib and GNU make, which `.ci/run` installs from Debian.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: fll_top, fll_branch, fll_ota, fll_ring, fll_clockgen, fll_bias, fll_assist, fll_curvature |
| benches/ | ngspice testbenches, and the Tcl loop benches (loop.tcl on the library fll.tcl) |
| layout/ | the Magic script of the drawn amplifier (fll_ota.tcl, `make layout`) and the extraction that merges parallel fingers (extract.tcl, `make extract`) |
| signoff/ | the configuration fll.toml, the drawn amplifier's fll_ota.toml, the locked limits fll.limits.toml and the pending list |
| tests/ | unit tests of the bench library and their cases, the planted bias fault, and the configurations of the crossings and the long sweeps |
| doc/ | design review, loop stability and design failures |

## Verification

`signoff/fll.toml` holds the locked rows of the specification (`signoff/fll.limits.toml`, an equal copy of the locked file) and every bench that CI runs: the loop benches trim, power, temperature, supply, startup and step, and the block benches of the trim bank, the bias start-up, the composite resistor and the noise estimate. The temperature bench also runs in the ten mismatch samples at tt. The planted fault `bias_startup_open` disconnects the start-up pull-down of fll_bias in a copy and must move bias.reference_na below 1 nA.

Every loop bench makes its own trim. It simulates the bias, branch, curvature correction and clock generator alone at code 32, clocked from a 200 kHz source, and computes from VB − VA the code whose capacitance brings the loop nearest 100 kHz, and the level of S at lock. Rings at fixed control levels, one ring and its clock generator a deck, give the level of VCTRL where the ring runs at 200 kHz; the bench steps from 0.62 V up or down until two neighbouring levels bracket 200 kHz, so two decks usually do, and interpolates the frequency, which is nearly linear in the level, between them. The whole loop then starts from its operating point with the bias lines held at the levels of the branch's own operating point, VA = VB and VCTRL held at those levels, and S held where it would be at lock at the start of the clock phase that is on at the operating point (S ripples by about 9% of its level through a period). It runs 0.25 ms to settle and 20 periods to measure, and is corrected once if it misses by more than 0.5%. A window counts as locked when its two halves agree within 0.1%, or within 2.5 standard deviations of the difference of two half-window means when the scatter of the simulator's periods about a straight line is larger. Runs at another temperature or supply start in the same way near their own lock, with the predicted S scaled and the ring's level shifted by what the bench's locked run at 27 C showed (the amplifier's offset and the loop's loads, which the branch prediction leaves out), and settle 0.2 ms. A window that is not locked is continued from its own final state for 0.1 ms and a new window, at most twice. The trim step runs out and back inside one transient from the full state of the trimmed run, written by `wrnodev`. A start-up runs 2.05 ms from zero.

All simulations use `chgtol=1e-16` and the gear method, because the ring's node charges are far below the default charge tolerance and the trapezoidal rule made its period wander. Block benches run at `reltol=1e-4`. The loop runs and the decks that start them use the KLU solver, `trtol=10` and `reltol=3e-4`, judged against a sparse-solver reference run at `reltol=1e-4` and the default trtol of 7 (below), and keep their time step under 20 ns, because at 100 ns the ring's periods split into a long and a short group in simulation (Design failures, section Supply sensitivity at ss_cold, attempt 2).

Each setting was run for 40 periods from the same locked state at tt (code 28) and compared on the mean frequency and the rms period spread of the last 30 periods. These runs used the loop with the first cut's current-mirror amplifier (given an integrator plate and a zero), the present bias, assist and curvature correction. The CPU column is the time of 0.1 ms of the same loop on a shared machine. `make long` repeats the comparison of the chosen setting on the present design (bench tolerance).

| setting | mean (kHz) | from reference | period spread (rms) | CPU for 0.1 ms |
|---|---|---|---|---|
| sparse solver, trtol 7 (reference) | 100.1607 | | 0.198% | |
| KLU, trtol 7 | 100.1582 | -0.003% | 0.210% | 34.1 s |
| KLU, chgtol 1e-15 | 100.1770 | +0.016% | 0.316% | 24.8 s |
| KLU, trtol 10 (chosen) | 100.1653 | +0.005% | 0.210% | 26.1 s |
| KLU, trtol 10 and chgtol 1e-15 | 100.2239 | +0.063% | 0.245% | |
| KLU, trtol 15 | 100.4479 | +0.287% | 0.757% | |
| KLU, trtol 20 | 100.4688 | +0.308% | 0.631% | |

chgtol 1e-15 widens the period spread by half and was not taken; trtol 15 and above move the mean by nearly 0.3%.

The same comparison was repeated once at the 100 ns step on the design before the amplifier took its local bias lines, from the full locked state of the tt trim run at code 28 (decks written from `signoff sim signoff/fll.toml trim --corner tt` and run by hand with ngspice, 40 periods, the last 30 compared, CPU for the whole 0.4 ms on a machine shared with two other runs). Device bypass (`option bypass=1`) saves a quarter of the time but moves the mean by a quarter of a percent, so it was not taken.

| setting | mean (kHz) | from reference | period spread (rms) | CPU for 0.4 ms |
|---|---|---|---|---|
| sparse solver, trtol 7 (reference) | 100.1380 | | 0.184% | 143 s |
| KLU, trtol 10 (chosen) | 100.1146 | -0.023% | 0.322% | 115 s |
| KLU, trtol 10, bypass | 100.3842 | +0.245% | 0.290% | 85 s |

A looser relative tolerance was then compared at tt, code 28, with the tolerance bench (`signoff sim tests/long.toml tolerance --corner tt` on copies of commit 89ba303, with the 10 pF integrator). The reference ran with the sparse solver, trtol 7 and `reltol=1e-4`, the other with KLU, trtol 10 and the looser tolerance, both from the full state of the bench's own trim run. Over 40 periods with the last 30 compared, `reltol=3e-4` read +0.053% and `reltol=1e-3` +0.072% from their references, at about the noise of a 30-period mean (0.03%). The run of 100 periods with the last 90 compared, which resolves the mean to about 0.02%, decided it, and `reltol=3e-4` was taken. Both runs shared the machine with five other decks. The tolerance bench now runs those 100 periods.

| setting | mean (kHz) | from reference | period spread (rms) | CPU for 1 ms |
|---|---|---|---|---|
| sparse solver, trtol 7, reltol 1e-4 (reference) | 100.1489 | | 0.144% | 354 s |
| KLU, trtol 10, reltol 3e-4 (chosen) | 100.1590 | +0.010% | 0.169% | 211 s |

The chosen setting stays within 0.05% of the reference on the mean, but its period spread is 1.7 times the reference's, which widens the noise allowance of the lock test. In the prediction deck the KLU solver took 1.4 s to factor the matrix where the sparse solver took 9.7 s, for the same 12,280 time points.

## Sweeps outside CI

`make long` runs the loop benches that are too long for CI, one corner at a time. They ran once at tt, ss_cold and ff_hot on commit e67acf2, with `signoff sim tests/long.toml BENCH --corner CORNER` (runs build/long-CORNER-BENCH), on the 6.7 pF integrator but before the loop runs took `reltol=3e-4`, before the trim switches were shortened and the bias took its current-sensing start-up, and before the prediction's clock went through two inverters. At ff_hot the predictions at 125 C and 1.98 V of that commit set S about 6% low, so those runs took continuations before their windows locked. Every figure is from the schematic. The trimmed codes are 28, 8 and 58.

Drift from the 27 C trimmed frequency over five temperatures (bench temperature_sweep):

| corner | 27 C | -40 C | 0 C | 85 C | 125 C | worst |
|---|---|---|---|---|---|---|
| tt | 100.165 kHz | +0.023% | +0.204% | +0.318% | +0.032% | +0.318% |
| ss_cold | 99.584 kHz | -0.511% | -0.081% | +0.764% | +0.780% | +0.780% |
| ff_hot | 100.288 kHz | +0.171% | +0.381% | +0.158% | -0.123% | +0.381% |

The same drift with the curvature correction left out of the netlist, trimmed without it as well (bench temperature_uncorrected, which writes a copy of fll_top without its instance):

| corner | 27 C | -40 C | 125 C | worst |
|---|---|---|---|---|
| tt | 100.012 kHz | -0.967% | -1.380% | -1.380% |
| ss_cold | 99.492 kHz | -1.402% | -0.871% | -1.402% |
| ff_hot | 100.030 kHz | -0.970% | -1.457% | -1.457% |

Supply sensitivity from 1.62 to 1.98 V at three temperatures (bench supply_sweep):

| corner | -40 C | 27 C | 125 C | worst |
|---|---|---|---|---|
| tt | -0.082 %/V | -0.263 %/V | -0.412 %/V | -0.412 %/V |
| ss_cold | -0.066 %/V | -0.441 %/V | -0.136 %/V | -0.441 %/V |
| ff_hot | -0.012 %/V | -0.470 %/V | -0.244 %/V | -0.470 %/V |

Starts from a 100 us supply ramp with VCTRL and the integrator plate held at 0 V or at VDD until the run begins (bench startup_rails), and the recovery from a supply dip to 0.6 V for 10 us out of a locked state at the corner's temperature (bench startup_dip), each to the time after which every three-period mean stays within 1% of the final or locked frequency:

| corner | VCTRL at 0 V | VCTRL at VDD | after the dip | frequency at the end of the dip run |
|---|---|---|---|---|
| tt | 1.115 ms | 1.125 ms | 1.146 ms | 99.839 kHz, locked at 100.165 kHz |
| ss_cold | 1.225 ms | 1.179 ms | 1.407 ms | 98.760 kHz, locked at 99.075 kHz |
| ff_hot | 0.981 ms | 1.041 ms | 0.323 ms | 100.079 kHz, locked at 100.165 kHz |

At tt and ss_cold the dip recovers slowly, because the bias core itself took about a millisecond to return, and at ss_cold the run was continued once before its last window locked. These dips ran on the earlier bias start-up. With the current-sensing start-up, hand decks of the oscillator without the ring bring the bias lines within 3.3 mV of their final levels 0.5 ms after such dips (Design failures, section Bias start-up that senses the core's current). The 87 loop runs of these sweeps took 14,285 s of deck time on a shared machine.

## Corner crossings

`make crossings` runs the block benches once at the corner crossings: ss hot (ss, 1.62 V, 125 C, resistors and capacitors low), ff cold (ff, 1.98 V, -40 C, resistors and capacitors high), and tt at 1.8 V and 27 C with the resistors high and the capacitors low (tt_res_high) or the reverse (tt_res_low). The figures below come from the schematic with the earlier trim switches of L=1 um, one `signoff sim` call per bench and crossing (run build/crossings). The bank with the present switches is given further down. At 1.62 V the ring bench's last sweep point (VDD - 0.35 V, 1.27 V) came after 1.3 V, so its first run at ss hot reported the sweep as not monotonic. The sweep's second-last point is now 1.25 V, and the rerun at ss hot (run build/crossings/ring-ss_hot-sweep) reports it monotonic with the same figures. The amplifier rows come from a rerun after the integrator was cut to 6.7 pF (run build/crossings-main), which left its DC figures unchanged.

| bench | figure | ss hot | ff cold | tt_res_high | tt_res_low |
|---|---|---|---|---|---|
| clockgen | CLK duty (%) | 49.99 | 49.99 | 49.99 | 49.99 |
| clockgen | non-overlap gap (ns) | 117.6 | 46.1 | 74.0 | 74.0 |
| ring | VCTRL at 200 kHz (V) | 0.697 | 0.683 | 0.681 | 0.615 |
| ring | K_V at 200 kHz (1/V) | 2.65 | 3.61 | 3.12 | 3.97 |
| ring | frequency at VDD - 0.35 V (kHz) | 529.7 | 792.0 | 662.9 | 852.8 |
| ring | ring current (nA) | 26.0 | 22.8 | 21.9 | 21.9 |
| ring | loaded CLK duty (%) | 50.04 | 50.01 | 50.03 | 50.05 |
| ring | RCLK edges after the restart from 0.3 V | 9 | 10 | 10 | 13 |
| ota | G_M (uS) | 0.175 | 0.133 | 0.140 | 0.153 |
| ota | DC gain (dB) | 76.7 | 77.0 | 76.7 | 77.3 |
| ota | PSRR (dB) | 77.7 | 78.2 | 77.7 | 78.3 |
| ota | supply current (nA) | 77.2 | 42.3 | 56.1 | 56.1 |
| ota | slew up (V/ms) | 4.49 | 2.13 | 3.45 | 2.72 |
| ota | unity-gain frequency into the integrator (kHz) | 14.0 | 8.7 | 11.6 | 9.3 |
| bias | reference, lowest of its starts (nA) | 1.18 | 1.96 | 2.09 | 2.09 |
| bias | reference after the 100 us ramp (nA) | 3.30 | 2.01 | 2.51 | 2.51 |
| trim_curve | largest step (%) | 1.243 | 1.137 | 1.167 | 1.149 |
| trim_curve | range from code 32, up and down (%) | 39.5, 27.0 | 39.8, 27.2 | 39.7, 27.2 | 39.8, 27.2 |
| branch | frequency at code 32 (kHz) | 144.6 | 68.7 | 101.7 | 99.9 |
| composite | drift over -40 to 125 C (%) | 1.548 | 1.545 | 1.204 | 1.218 |

Every block works at every crossing, and three results miss a limit. The bank's largest step at ss hot was 1.243%, over the specification's 1.2%, and minimum-length trim switches bring it to 1.144% (below). The composite resistor alone drifts 1.548% at ss hot and 1.545% at ff cold, over its own row's 1.5%, because these crossings pair the transistor corner's poly width with the opposite resistor corner and move R_G/R_H at 27 C to 0.617 and 0.573, away from the 0.5835 that the ratio was set for. The branch alone runs at 144.6 kHz at ss hot and 68.7 kHz at ff cold at code 32, beyond the bank's range, which is the untrimmable tail that the design review foresaw. These two are listed in `signoff/pending`.

Note that the bias at ss hot reaches only 1.18 nA 0.9 ms after its 10 ms supply ramp, against 3.30 nA after the 100 us ramp, so it meets bias_startup's 1 nA with little margin there.

At 125 C the kit's nfet model puts about 1 fF on the drain of an off trim switch, in series with its open group (at ss hot codes 1, 2, 4, 8 and 16 each add 1.0 to 1.05 fF less than their cells, at tt_res_high about 0.3 fF less). A code step that opens more switches than it closes therefore grows by about 1 fF for each extra switch. The carry from code 31 to 32 opens the four bit switches, the four grow switches and the offset switch of segment 1 and closes only the offset switch of segment 2, so at ss hot it grows from the nominal 0.98% to 1.243%. Code 23 to 24, which opens four more switches than it closes, reaches 1.20% there.

The trim switches are therefore of minimum length (L=0.15 um). At W=0.42 um the kit's model gives them a much smaller off capacitance at 125 C, and about the same off current at 125 C as at L=1 um (7 to 26 pA at 0.3 to 0.6 V, one switch at ss and ff). The cells of every code are unchanged. The bank bench then gives the figures below at the locked corners and the crossings (run build/bank-switch), against 1.157%, 1.136% and 1.189% at tt, ss_cold and ff_hot before the change (run build/bank-base). The branch at code 32 moves by at most 0.12% (144.8, 68.7, 101.7 and 99.9 kHz at ss hot, ff cold, tt_res_high and tt_res_low). `make crossings` then ran all seven benches at the four crossings with these switches, three decks at a time, in 406 s (run build/signoff/crossings) and gave the same figures as both tables, apart from the amplifier's slew and unity-gain frequency, which it took before the integrator was cut to 6.7 pF. The loop benches were not rerun with these switches, so the figures under Results predate them.

| corner | largest step (%) | between codes | range from code 32, up and down (%) |
|---|---|---|---|
| tt | 1.136 | 19 and 20 | 39.8, 27.2 |
| ss_cold | 1.136 | 17 and 18 | 39.8, 27.2 |
| ff_hot | 1.149 | 19 and 20 | 39.7, 27.2 |
| ss hot | 1.144 | 19 and 20 | 39.7, 27.2 |
| ff cold | 1.137 | 17 and 18 | 39.8, 27.2 |
| tt_res_high | 1.140 | 19 and 20 | 39.8, 27.2 |
| tt_res_low | 1.136 | 17 and 18 | 39.8, 27.2 |

The ring bench takes 134 to 183 s of wall time at each crossing and the amplifier bench 40 to 134 s, each deck in its own call and up to three at a time. An earlier run of the seven benches in one call, on the design before the amplifier took its local bias lines, left the ring and amplifier benches at ff cold unfinished after their 30 minutes. Commit 3cfa6e9 has the ring, amplifier and bias cells and benches of that run. Its ring deck at ff cold is identical to the present one and finishes alone in 179 s (run build/crossings-old/ring-ff_cold), so the time-out was not the deck's own. The likely cause is the load, because that call started as many decks as the machine has cores on a machine shared with other runs, and each deck's 30 minutes are wall time. `make crossings` now runs three decks at a time. The amplifier of that design took 245 s alone at ff cold (run build/crossings-old/ota-ff_cold), because 311 points of its DC sweeps failed dynamic gmin stepping and fell back to true gmin stepping. The present amplifier converges at every point and takes 40 s.

## Run time

CI's time is set by the loop benches, each a single-threaded ngspice run. The CI run of commit e33acae took 39.5 minutes of wall time and 256.5 minutes of user CPU time on 8 cores, over the plan's 3.5 CPU-hours (listed in `signoff/pending`). Its loop transients, counted from each bench's log (run time is each deck's wall time with eight decks sharing the machine, which there equals its CPU time):

| bench | corners and samples | loop runs | simulated | run time (s) | other decks (s) |
|---|---|---|---|---|---|
| trim | tt, ss_cold, ff_hot | 6 | 2.35 ms | 759 | 156 |
| power | tt | 1 | 0.45 ms | 119 | 49 |
| temperature | tt, ss_cold, ff_hot | 13 | 5.05 ms | 1,775 | 328 |
| temperature | ten mismatch samples at tt | 46 | 17.80 ms | 5,795 | 1,145 |
| supply | tt, ss_cold, ff_hot | 12 | 4.75 ms | 1,308 | 305 |
| startup | tt, ss_cold, ff_hot | 9 | 8.50 ms | 2,275 | 155 |
| step | tt, ss_cold, ff_hot | 11 | 6.81 ms | 1,699 | 197 |
| all | | 98 | 45.71 ms | 13,730 | 2,336 |

That is 300 s per simulated millisecond of the whole loop. At ff_hot every bench ran its predicted code 57 at about 101.4 kHz and then code 58, and most of its runs were continued once or twice, so ff_hot took 27 of the 98 runs. The ten samples took 5 code corrections and 11 continuations, because the branch prediction and the ring levels of a sample draw other mismatch than its loop.

The CI run of commit bd673c1, the same loop and settings before the current-sensing bias start-up and the prediction's clock buffer, took 200.0 minutes of user CPU time for 91 loop runs and 43.5 ms, on a machine shared with five other ngspice runs (49.2 minutes of wall time). It failed supply_sensitivity at ff_hot on a bad start (Design failures, section Supply sensitivity at ff_hot after the faster loop). The start-up itself costs little: the same 0.15 ms of the tt trim run took 34.4 and 34.6 s of CPU on the netlist of commit bd673c1 and 35.5 and 35.8 s on that of commit e33acae, four decks at a time on a quiet machine (230 to 240 s per millisecond). A first comparison of the whole 0.45 ms run, two decks at a time, read 87.5 against 101.0 s. A deck's CPU time per millisecond was thus about 235 s with four decks on the machine and 300 s with eight in CI, so it depends on the load as much as on the netlist, and the budget is still missed. The CI run of commit a9726e9, whose benches and circuits give the same figures as that of commit e33acae, repeated the same 98 loop runs in 33.2 minutes of wall time and 225.5 minutes of user CPU time (250 s per millisecond), still over the budget.

The earlier CI runs took 397.7 minutes of CPU (commit 3cfa6e9, 84 loop runs, 54.7 ms), 286.1 minutes (commit 442bcc8, 118 loop runs, 56.4 ms) and 255.2 minutes (commit e813b09, 99 loop runs, 51.8 ms, 266 s per millisecond). Since e813b09 the loop settles about twice as fast (a 6.7 pF integrator, Design review, section Loop stability), each run settles 0.25 ms for a trim and 0.2 ms elsewhere, and the loop runs take `reltol=3e-4`. The next steps are a code prediction that takes the bank's capacitance at the corner from an AC run (ff_hot's corrections), and starts of the mismatch samples that share the loop's own mismatch draws.

Design review
=============

The plan of the oscillator was reviewed before design work by readers who had no part in it and were given only the requirements and the plan. Each finding below is a case they worked through and showed to fail. A second reading of the plan later added S1 and S2. The table gives the fix carried into the design and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 0.35 pF of integrator, a bare weak-inversion V-to-I (K_V near 30 per volt) and 0.3 uS in the amplifier, the loop time constant is 0.2 us, not 0.2 ms. The loop crosses over near 35 kHz with a few degrees of margin and oscillates.
     - serious
     - K_V near 3 per volt from a degenerated V-to-I in the ring, amplifier output current scaled down to about 0.12 uS, C_INT near 10 pF. The phase margin target is 50 degrees with the half-period sampling delay. C_INT is now 6.7 pF with a zero (section Loop stability).
     - trim_overshoot and startup_settle (step and startup benches in CI)
   * - R2
     - A 342 pF integrator slewed by 20 nA takes about 7 ms to start from 0 V against the 2 ms start-up limit.
     - serious
     - C_INT near 10 pF, slewed at 2 V/ms or more, now 6.7 pF. The start-up bench also starts with VCTRL at each rail.
     - startup_settle in CI, and the rail starts of bench startup_rails (make long)
   * - R3
     - The kit ties poly width to the transistor corner, so narrow R_H and R_G bodies move their ratio from 0.587 to 0.669 at ss and no ratio holds the composite better than 2.3% over the corners.
     - serious
     - Widths of 1.41 um (R_H) and 1.0 um (R_G), ratio chosen by minimax over the three corners.
     - composite_drift at the three corners in CI; drift (temperature bench, make long)
   * - R4
     - At the crossings (ss with resistors and capacitors low, ff with them high) the fixed-code frequency spreads beyond what the bank can trim.
     - serious
     - Wide resistors cut the spread to about 2.1:1. The crossings are run once outside CI and their untrimmable tail is listed.
     - crossing runs; frequency_trimmed at the locked corners
   * - R5
     - A bank of whole cells with weights 1, 2, 5 and 10 makes a 1.9% step at a carry, and no bench measured that code.
     - serious
     - Fractional weights as series strings of the unit cell. The trim curve bench measures both sides of every carry.
     - trim_step (trim_curve bench), the bank block bench at both cap corners
   * - R6
     - Weak-inversion source mismatch grows 29% from 27 to -40 C and is multiplied by about 2.4 in the subtraction, 1.7% per sigma, failing the 2% mismatch row.
     - serious
     - The two branch sources swap branches at every clock phase.
     - drift_mismatch (temperature bench with 10 samples, make long)
   * - R7
     - V_S follows the bias current, so a constant amplifier offset moves the trimmed frequency by about 0.13% per mV at the ends of the temperature range.
     - moderate
     - Amplifier sized for an offset sigma of 0.6 mV or less, about 400 um2 per matched device.
     - drift_mismatch (make long), the amplifier bench's offset samples
   * - R8
     - With V_A - V_B into the amplifier and f rising with VCTRL the loop is positive and sticks at VSS at power-up.
     - moderate
     - VB on the non-inverting input, VA on the inverting input, f rising with VCTRL.
     - function_typical in CI, startup_settle (make long)
   * - R9
     - The switched capacitor removes C V_S sampled at the end of PH1 while the amplifier holds the mean, so the lock moves about 0.1% per 1% of duty.
     - moderate
     - The ring runs at 200 kHz and the clock generator divides by two.
     - function_typical; drift and supply_sensitivity (make long)
   * - R10
     - Trimmed codes land near the ends of the bank at ss and ff, so a four-code step up and down needs codes outside 0 to 63.
     - moderate
     - The step goes four codes toward mid-scale and back, inside one segment.
     - trim_overshoot (step bench, make long)
   * - R11
     - A bisection trim in every bench (7 simulations) brings CI to about 350 loop simulations.
     - moderate
     - The trim search measures one code, computes the code from f proportional to 1/C(code) and confirms it, at most three simulations. Supply has its own bench.
     - trim and power benches in CI; CI wall time in the README
   * - R12
     - The 50 fF output alone takes 9 nA at 100 kHz of the 17 nA budgeted for ring, buffer and clocks.
     - moderate
     - 25 nA budgeted for ring, divider, phases and output.
     - power (power bench)
   * - S1
     - R_G is about 85,000 um2 of poly whose capacitance to the substrate (9 to 15 pF) charges through node S. A plain resistor model lacks it, so the overshoot row could pass in simulation while the loop rings when hot.
     - moderate
     - R_H and R_G are segmented ladders with the kit's poly-to-substrate capacitance at every node in every loop bench.
     - trim_overshoot at ff_hot (step bench, make long)
   * - S2
     - A weak-inversion pair's full output current is 2 n U_T G_M, about 8 nA at 0.12 uS, so C_INT slews at 0.8 V/ms and a start from 0 V misses 2 ms.
     - moderate
     - The amplifier's linear range is widened so that its full output current slews C_INT at 2 V/ms or more at the same G_M.
     - startup_settle (make long), the amplifier block bench's slew figure

Second round
------------

The first cut was simulated on the schematic and its CI run on a clean clone. R13 to R19 come from those runs. The revised plan was then read by one reader who had no part in it, given the requirements and the plan, and V1 to V5 are that reading's findings, each checked against the plan's arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - From the bench's start state the loop at tt ran 40, 174, 94.2 and then 96.45 kHz and needed 1.7 ms to come within 0.05%. The trim search measured at 1.0 to 1.3 ms and missed frequency_trimmed at ss_cold (98.76 kHz) and ff_hot (101.64 kHz).
     - serious
     - fll_assist precharges the integrator plate from a replica of the ring control and S from a tap of R_H until about 150 us after the bias runs. A resistor in series with C_INT gives the loop a zero. Every loop run starts near lock (predicted code, S and VCTRL) or from the full state of a locked run.
     - frequency_trimmed, startup_settle and trim_overshoot at the three corners (trim, startup and step benches, CI)
   * - R14
     - One loop millisecond cost about 380 s of CPU, so five loop rows were taken out of CI.
     - serious
     - The trim decoder went from 54 to 28 MOS, the bias from 58 to 20, and the loop runs use the KLU solver, which halves the time of a run.
     - CI user time printed by .ci/run; the run table in the README
   * - R15
     - reltol=1e-3 runs 2.6 times faster but spreads the locked periods to 1.1% rms and moves 0.1 ms means by up to 0.5%.
     - moderate
     - reltol stays at 1e-4. Every other setting is compared with the sparse solver's reference run on the locked mean and the period spread.
     - tolerance bench (make long), recorded in the README
   * - R16
     - The first cut's amplifier was a current-mirror OTA on the claim that a folded cascode cannot slew C_INT within 40 nA. A folded cascode whose fold sinks each carry the tail current swings its output by the whole tail current as well.
     - moderate
     - fll_ota is a PMOS-input folded cascode with fold sinks a little above the tail current. G_M is set by degenerating the input pair.
     - amplifier bench (slew, offset samples); trim_overshoot
   * - R17
     - The ring, clock generator, branch and amplifier benches had not been run at ss hot 1.62 V or ff cold 1.98 V, and the bank's largest step there was 1.24%.
     - moderate
     - The crossings are run once with make crossings and their results recorded. The trim switches are of minimum length, which keeps the bank's step under 1.2% there.
     - make crossings, recorded in the README
   * - R18
     - Started with its lines at their 27 C values while VDD ramps, the bias core at 125 C stayed off for 2.5 ms at tt, ss and ff, and the loop ran open at 30 to 55 kHz. Its start-up acted only through the ramp.
     - serious
     - The start-up compares a copy of the core's current with a native pull-up of a few picoamperes and pulls VBP down while the copy is short, and a capacitor from VDD arms it at every start and deep dip. The bias bench loads the core with the amplifier, the assist and copies of the branch sources and the curvature correction, as the oscillator does, and adds supply dips to 0.6 V for 10 us at 125 C and at -40 C, a start with preset lines at 125 C, and a 10 ms ramp at -40 C. A near-off core at -40 C with a steady supply is not restarted (listed).
     - bias_startup with the dip, preset and cold ramp starts; the planted fault bias_startup_open
   * - R19
     - After the 27 C trim the loop bowed low at both ends: -1.00, -1.34 and -0.87% at -40 C and about -1.5, -0.4 and -1.46% at 125 C (tt, ss, ff). The drift row had no margin.
     - serious
     - fll_curvature adds a V-shaped current into S with its breakpoint near 33 C and about 150 to 180 ppm/K of the branch current on either side.
     - drift at the three corners and drift_mismatch (temperature bench, CI)
   * - V1
     - The plan's run total counted one trim search per corner while every bench trims for itself. With three-run searches everywhere and five temperatures CI needs about 6.8 CPU-hours.
     - serious
     - Each bench's trim is a predicted code and one whole-loop run that is also its reference. CI visits -40, 27 and 125 C; the five-point sweep and the rail starts run once outside CI.
     - CI user time; the run table in the README
   * - V2
     - With C_D = 3 C the amplifier nulls the mean of V_B while the switched capacitor takes C V_S at the end of PH1, which moves f by about 1%.
     - serious
     - C_D stays near 10 C (6 x 1.82 pF against about 3.4 pF), so that term is about 0.1%.
     - model_agreement (model bench, not built yet)
   * - V3
     - A precharge switch on S or VCTRL leaks about 9 pA at 125 C, on a drift budget that already sums to 1.49%.
     - serious
     - The S precharge switch sits between S and the R_H tap, which is within about 8 mV of S at lock. The integrator precharge is two long switches in series on INT, behind the zero resistor. Their junctions are in every loop bench.
     - drift at ff_hot (temperature bench, CI)
   * - V4
     - A 0.5% rms period spread would leave a 30-period mean uncertain by 0.09%.
     - moderate
     - Windows of 20 periods, and a run counts as locked only when the halves of its window agree within 0.1%.
     - the tolerance bench's period spread, recorded in the README
   * - V5
     - Scaling the folded cascode's output down to reach G_M leaves about 8 nA to slew C_INT, and a precharged VCTRL behind a series zero resistor falls back on release.
     - moderate
     - G_M by degeneration, so the whole tail slews C_INT; the integrator plate, not VCTRL, is precharged.
     - startup_settle; rail starts outside CI (make long)

Curvature correction
--------------------

Before fll_curvature was built, its plan was read by one reader who had no part in it, given the requirements and the plan's drift sections, and asked to break it. The findings, and what the cell does about each:

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Tag
     - Finding
     - Design response
   * - C1
     - 150 ppm/K per side overcorrects where the bow is shallow, and unequal arms move the residual.
     - Arms of about 150 and 180 ppm/K (tt); the residual is judged on the loop at -40 and 125 C in CI and over the five-point sweep outside it.
   * - C2
     - The breakpoint must sit between 30 and 40 C and hold within about 10 K.
     - 32.9 C at tt, 23.8 C at ss_cold and 41.7 C at ff_hot from the curvature bench; mismatch spread 2.0 K (one sigma, 100 instances).
   * - C3
     - A second self-biased reference would need a second start-up.
     - Both legs hang on VBP of the main bias.
   * - C4
     - The comparison's matching sets the breakpoint's spread.
     - The PMOS pair is 100 um^2 per device in series pairs and the lvt diode 90 um^2.
   * - C5
     - Every junction on S leaks into the loop at 125 C.
     - One W=1 L=8 pfet drain on S; the cell leaks 13.6 pA into S at ff and 125 C with its output off, about 0.03% of the branch current.
   * - C6
     - Headroom of the stacked legs at 1.62 V and -40 C.
     - PTAT stack headroom 0.26 V at ss_cold.
   * - C7
     - The noise of the correction current adds to the frequency noise.
     - The review estimated about 32 ppm. The noise bench does not include the cell yet.
   * - C8
     - res_xhigh_po simulates with no temperature coefficient and diffusion resistors leak, so neither can set the CTAT leg.
     - The CTAT leg is the threshold difference of an lvt and a standard nfet; no resistor is used.

Loop stability
--------------

The loop gain is K_V G_M V_S (1 + s R_Z C_INT) / (s C_INT (1 + s/w_S) (1 + s R_Z C_R)) with half a clock period of delay. K_V comes from the ring control levels that each loop bench simulates at 27 C (tt, ss at 1.62 V) and at the corner's own temperature (ss_cold, ff_hot), G_M from the amplifier bench at the corner, V_S from the branch prediction of the same runs, and the S pole w_S = 1/(R_SC C_S) from the switched-capacitor resistance (about 2.9 MOhm at tt) and the hold capacitance with about a third of R_G's body capacitance (37 pF at tt). Resistor and capacitor corners scale R_Z, R_SC, C_INT and C_S.

The zero sits close to the S pole, so the loop is nearly an integrator with a crossover of K_V G_M V_S / (2 pi C_INT). C_INT is 6.7 pF, R_Z about 18 MOhm and the ripple capacitor C_R 0.67 pF. The plan's 10 pF, 12 MOhm and 1 pF crossed over at 1.1 to 1.8 kHz, and the loop's settling then set most of CI's simulation time, so C_INT was cut by a third and R_Z and C_R scaled to keep the zero and the ripple pole where they were. The crossover rose by half.

.. list-table::
   :header-rows: 1

   * - Corner
     - K_V (1/V)
     - G_M (uS)
     - V_S (mV)
     - Zero (kHz)
     - S pole (kHz)
     - Crossover (kHz)
     - Phase margin
     - At 0.6 and 1.6 times the gain
   * - tt
     - 3.47
     - 0.146
     - 144
     - 1.33
     - 1.48
     - 1.84
     - 82 deg
     - 86, 74 deg
   * - ss_cold
     - 5.48
     - 0.147
     - 148
     - 1.05
     - 1.17
     - 2.72
     - 75 deg
     - 83, 66 deg
   * - ff_hot
     - 2.52
     - 0.168
     - 150
     - 1.68
     - 1.86
     - 1.79
     - 82 deg
     - 86, 75 deg

The margins come from the lumped loop gain above with a 13 kHz ripple pole. G_M is the amplifier bench's figure with the local bias lines (Design failures, section Slow start-up after the assist, attempt 2). K_V and V_S come from the loop benches of the design before that change and were not rerun, and the zero and S pole are those of the 10 pF design, which the cut keeps. The amplifier bench measures about 7 degrees more lag at 1 kHz than the lumped model (the top mirror's pole and zero and R_Z's own capacitance), and that lag grows with frequency, so the true margins lie below the table. The step bench's overshoot on transistors is the check. With the 10 pF integrator a four-code step overshot by 4.7, 5.6 and 5.5% (tt, ss_cold, ff_hot) in CI. With 6.7 pF it overshot by 5.9% at tt and 8.5% at ss_cold and settled to 10% of the step in 0.20 and 0.18 ms (step bench at reltol 1e-4, runs build/s_tt and build/s_ss_cold of the design branch). A 5 pF integrator with R_Z doubled overshot by 8.1% at tt and 14.4% at ss_cold in the same bench, which was too little margin at ss_cold. In the CI run of commit e33acae, with the present bias start-up and `reltol=3e-4`, the step overshot by 5.6, 9.4 and 7.3% and settled to 10% in 0.23, 0.18 and 0.34 ms at tt, ss_cold and ff_hot.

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
     - K_V near 3 per volt from a degenerated V-to-I in the ring, amplifier output current scaled down to about 0.12 uS, C_INT near 10 pF. The phase margin target is 50 degrees with the half-period sampling delay.
     - trim_overshoot and startup_settle (step and startup benches, make long)
   * - R2
     - A 342 pF integrator slewed by 20 nA takes about 7 ms to start from 0 V against the 2 ms start-up limit.
     - serious
     - C_INT near 10 pF, slewed at 2 V/ms or more. The start-up bench also starts with VCTRL at each rail.
     - startup_settle, with the start-up bench's rail cases (make long)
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

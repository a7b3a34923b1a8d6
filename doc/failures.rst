Design failures
===============

Each entry is a failure met while the oscillator was designed, with its cause and its fix. A missed limit of the specification also has one entry for each design attempt at it, with the figure that attempt reached.

Included cell files lost their first line
-----------------------------------------

A cell file that began with a plain title line broke every deck that included it, because signoff keeps the first line of an included cell and ngspice then reads the title as an element. Every file in ``spice/`` now begins with a comment line.

Singular operating point in the trim bank
-----------------------------------------

The fractional trim weights are strings of five unit cells in series, whose inner nodes have no DC path, so the operating point was singular. Every simulation now runs with ``rshunt=1e15``, which adds 1e15 Ohm from each node to ground and moves no figure by a measurable amount.

Narrow PMOS do not scale with width
-----------------------------------

A single pfet_01v8 of W=8 um and L=8 um on the unit bias line carried about two unit currents, not eight, because the kit's threshold depends strongly on width below a few microns. Multiples of the bias unit are therefore either repeated unit instances or devices of unit-width fingers (nf equal to the multiple), which carried close to the expected multiple.

Broken model bin for nfet W=0.42 um, L=20 um
--------------------------------------------

The nfet_01v8 bin for W=0.42 um and L=20 um has a negative pclm in the combined ss models, which is fatal in ngspice. Long NMOS devices use W=0.5 um at L=20 um or W=0.42 um at L=16 um.

Loop simulation too slow with repeated units
--------------------------------------------

The first loop simulation took about ten minutes of CPU for 1.8 ms. About 20 ms of each millisecond went to evaluating 80 repeated unit devices in the two branch sources and the amplifier's repeated tail and cascode units. Because the branch sources swap at every phase, their matching does not depend on unit geometry, so each source became one device of 20 unit-width fingers, and the amplifier's tail and cascodes became single multi-finger devices. The loop then needed about 35% less CPU time per iteration.

Erratic clock with loose step control
-------------------------------------

In the first loop simulations the output frequency jumped by tens of percent from one 100 us window to the next, and the divider toggled on wrong edges. ngspice's default charge tolerance (10 fC) is larger than the charge of every node of the ring and the clock generator, so its time-step control was off, the ring period came out about 10% short with 10% jitter, and steps jumped across whole clock edges. A relative tolerance of 1e-3 made it worse. Every simulation now runs with ``reltol=1e-4`` and ``chgtol=1e-16``.

Ring buffer crowbar current
---------------------------

The first ring drove RCLK through two starved Schmitt buffers and a pulse gate. With slow ring edges they drew 25 nA of crowbar current, and the ring and clock generator together drew 155 nA at tt against a budget of about 25 nA plus the loads. The second cut makes the fifth ring stage its own current-limited buffer that slides and then snaps, and derives the non-overlap gap inside the clock generator. It draws 114 to 123 nA at tt with 130 fF on each phase, still over the budget, and remains open.

Loop ringing with a small integrator
------------------------------------

With 6.5 pF of integrator and a ring whose K_V reaches 5 per volt at ss_cold, the loop crosses over near 1.3 kHz, close to the 1.7 kHz pole of node S, and the frequency rang after a start and after a trim step. A loop with the same branch and amplifier and an ideal bench VCO of 3 per volt overshot a start by about 15% and still wandered by 1% a millisecond later; at 6 per volt it oscillated. C_INT is now 10.9 pF, which puts the crossover near 0.75 kHz at typical.

Divider toggling on wrong edges
-------------------------------

Driven by the ring, the six-NAND divider of the second clock generator toggled on wrong RCLK edges, so CLK periods came out at 0.5, 1 and 1.5 times the nominal. In the whole loop this gave a frequency that moved by tens of percent from one period to the next and a loop that never locked. Two causes were found. The gates that see RCLK tripped in the wrong order on a slow falling edge, and a time step that crossed the next RCLK edge and was then rejected left the latch's bistable nodes in their other state. Skewing the gates and slowing the latch node fixed it at a 10 ns step but not at the 100 ns step of the loop benches. The divider is now a true single-phase-clock flip-flop, whose nodes are dynamic and have a single solution at each step. Driven by the ring for 300 us at tt it gave 23 CLK periods within 1.3% of each other, the same spread as RCLK.

Ring period wander at long time steps
-------------------------------------

With the trapezoidal rule and a 100 ns step limit the node before the snap of the fifth ring stage rang from step to step, so the snap fired at a varying point and RCLK periods varied from -5% to +3%. The gear method cut this to about 1.5% in a ring-and-clock bench. In the whole loop at tt the CLK periods of the last 0.5 ms of a trim run still spread by 14% from shortest to longest, while their mean settled within 0.2%. The mean frequency is what the trim and temperature benches use, but the start-up row judges every period, so this spread is still open.

Start state far from lock
-------------------------

The first trim run started VCTRL at 0.75 V, while the loop locks near 0.63 V at tt. The frequency first fell to 53 kHz while node S charged, rose to 163 kHz, and settled to 94.6 kHz only after about 1.1 ms, so the first measurement of a trim search (1.0 to 1.3 ms) read 0.6% high. The confirming run started from the final values of VCTRL, VA, VB, S and the four bias lines and lasted 0.8 ms. The other nodes (the amplifier's, the bias core's, the bank's) started at zero, the loop had not settled again by 0.8 ms, and it read 143 kHz at code 27, so the search then chose code 62. ngspice 45 here has no command that writes every node voltage for a later run. VCTRL now starts at 0.63 V, and a confirming run lasts 1.3 ms like the first.

Loop benches too slow for CI
----------------------------

One millisecond of the whole loop takes about 16 minutes of CPU at tt with these settings (186,000 time points for 1.3 ms), so the drift, supply, start-up and step benches, which need 6 to 10 ms at each corner and ten mismatch samples for drift, would take many hours. They run outside CI with make long, and their rows stay pending. Fewer fast nodes in the ring and clock generator, and fewer devices in the trim decoder and the bias stacks, are the next steps to bring them back.

Frequency noise estimate
------------------------

The .noise estimate gives 697 ppm from 1 Hz to 1 kHz against the stretch goal of 100 ppm. The amplifier alone contributes 383 ppm, mostly the flicker noise of its input pair and degeneration diodes referred to V_S of 0.147 V. The branch part (582 ppm) holds the two sources static, so their noise reaches VB - VA, which the swap cancels in the loop, and it reads high.

Trim search not settled (frequency_trimmed, attempt 1)
------------------------------------------------------

The trim search measures the frequency over the last 0.3 ms of a 1.3 ms loop run. In CI at ss_cold, code 32 read 74.5 kHz, the computed code 4 then read 104.4 kHz instead of 100 kHz, and a third run was needed. At ff_hot code 32 read 144.8 kHz, where the branch alone predicts about 128 kHz, and the search went to code 63, the end of the bank. Each run starts with the amplifier, bias core and bank at zero, so the loop is still moving by a few percent after 1.3 ms. The fix is a start that carries every node of the previous run, or a search inside one transient that changes the code and waits for lock, together with a faster simulation of the ring and clock generator.


Divider missing edges from a slow bench clock
---------------------------------------------

The trim prediction clocks the branch through fll_clockgen from a bench source. With 50 ns edges through 10 kOhm, PH1 never rose and the divider toggled erratically. With 5 ns edges through 1 kOhm, close to the ring's own output, it divides cleanly. The divider relies on fast RCLK edges, which the ring gives, so the prediction bench uses the faster source. A ring whose buffer slows down would meet the same fault, and the ring bench's edge times are the check for it.

Prediction from a partly preset bias
------------------------------------

The first prediction of the trim code started the branch with only the four bias lines preset and every other node at zero (uic). The bias core's inner nodes then took longer than the 0.3 ms run to settle, VA sat near 1 V, and the predicted lock came out at 131 kHz at code 32 instead of about 96 kHz. The prediction now starts from its operating point with the bias lines as node-set hints, and reads 96.5 kHz at tt, 0.05% from the loop.

Start point read from a plain operating point
---------------------------------------------

The first start point of the loop benches came from an ``op`` with the assist's timer set by ``.ic``. ngspice applies ``.ic`` only to the initial point of a transient, so the assist was released in that operating point, S floated and the replica level read 1.14 V. The loop then started near 1 MHz and its first 50 us took 91 s of CPU. The start point is now the first point of a 2 ns transient.

Start-up assist released at once
--------------------------------

The first assist charged its timer from a unit pfet on VBP, on the assumption that VBP sits at VDD until the bias starts. It sits at 0 V, so the pfet was fully on, the timer charged within 0.1 ms of a start from zero, and the assist released before the bias ran. INT and S were never precharged, VCTRL slewed up from zero, and the loop reached 1% of its final frequency only after about 1.5 ms at tt. The timer capacitor now hangs from VDD and a unit nfet on VBN discharges it, so the assist stays on until the bias runs and then holds for about 150 us.

Replica level too high
----------------------

With sixteen unit sources the assist's replica of the ring control sat at 0.70 V at tt, where the ring runs at 240 kHz, so a loop started from it began about 20% fast. Thirteen units bring it to 0.638 V (192 kHz). The loop benches take their start level from two short ring runs instead, which put it within about 1% of 200 kHz.

Sparse solver time
------------------

A profile of the prediction deck (bias, branch and clock generator for 0.1 ms) spent 9.7 s of its 22.7 s factoring a 216-equation matrix with the default sparse solver. The KLU solver took 1.4 s for the same 12,280 time points, and the run took 10.7 s. The loop benches therefore run with KLU, and the tolerance bench compares it with the sparse solver on a locked run. KLU is not used for .noise, which it breaks.

Bias core stacks
----------------

The self-cascode bias had 36 series devices of W=0.5 L=20 um in its two stacks and series pairs in its mirrors, 58 MOS in all, which cost as much simulation time as the trim decoder. Longer 1.8 V devices are not an option, because the kit's models that signoff loads stop at L=20.2 um (L=100 failed with no valid model name). Fewer 1.8 V stack devices at a lower ratio made the current too sensitive to node x (0.2 to 0.5 nA at -40 C). The stacks are now four plus four thick-oxide nfet_g5v0d10v5 of W=0.42 L=20 um, whose specific current is about half that of the 1.8 V devices, and the cell has 20 MOS. A pfet on VBP with nf=4 at W=4 um failed with a non-positive pclm, because ngspice selects the bin by total width and evaluates each finger, so nf is used only where W and W/nf share a bin.

Bias start-up without a DC path
-------------------------------

The first start-up acted through a capacitor on the supply ramp. With its lines preset to their 27 C values while VDD ramped, the core stayed off at 125 C at every corner (0.05 to 0.08 nA of reference current). A start-up pull-down gated by gs alone let go before the stacks conducted on a slow ramp (0.002 nA), and one gated by VBN alone was held off by a stale VBN of 0.6 V at -40 C (0.011 nA at ss_cold). The pull-down is now gated by gs and VBN in series, and every start, dip and preset state of the bias bench ends above 1.9 nA. A start with every node preset to VDD still stays off for at least 30 ms at -40 C; no supply dip that was run reaches that state.

Temperature lost on reset
-------------------------

In the bias bench an ``option temp`` set before ``reset`` was undone, because ``reset`` reloads the deck's temperature. ``reset`` now comes first. Values measured in one ``tran`` are also lost at the next, so the bench keeps them with ``set``.

Scratch runs without the sign-off start-up file
-----------------------------------------------

Decks run by hand outside signoff lacked its ``.spiceinit`` (``ngbehavior=hsa`` among others). Currents came out about 2% different, a 20-finger branch source carried 28 nA instead of 50 nA, and the deck's own ``.param vdd`` took effect. Sizing is therefore done only through ``signoff sim``, or with ``SPICE_USERINIT_DIR`` pointing at a copy of the same lines.

Curvature correction at a failed operating point
------------------------------------------------

At ss and -28 C the curvature bench's operating point failed and ngspice fell back silently to a transient start, which read I_X/I as 10%. The bench now gives node-set hints on the cell's inner nodes and prints the largest jump between 1 K points (ratio_step_max_pct), so such a fall-back shows.

Amplifier degeneration by an lvt diode
--------------------------------------

The folded cascode's G_M was first to be set by a diode in series with each device of an lvt input pair. The kit's lvt pfet has an offset coefficient of about 10.9 mV um, nearly twice that of the standard pfet, and its diode drops only about 50 mV at ff and 125 C. The pair is now a standard pfet with its well at its own source, and a 4.3 MOhm res_high_po between the two halves of a split tail sets G_M (0.144 uS at tt). An 8 MOhm resistor first gave only 0.108 uS.

Amplifier slew at ss_cold
-------------------------

With a tail of about 21.6 nA the amplifier slewed C_INT at 1.41 V/ms at ss_cold, because the bias unit is about 15% lower there, C_INT about 12% higher, and a 0.2 V error steers only about 85% of the tail. The tail is now 4.8 units a side and the fold sinks 8% wider, which gives 1.53 V/ms at ss_cold and 52 nA of supply at tt, over the 40 nA of the budget.

Amplifier bench bias off at ss_cold
-----------------------------------

The amplifier bench's operating point at ss_cold fell back to the bias core's zero-current state (0.06 nA), because the open slew copy and the AC copy pulled their outputs to a rail. Each such output is now held through a 1 GH choke to a source.

Amplifier offset over its target
--------------------------------

The amplifier's offset is about 0.84 mV (pooled sigma over two samples of ten instances) against a target of 0.6 mV. Referred to the input, the fold sinks' current mismatch is multiplied by about 5.6 and the top mirror's by about 2.7, so the target would need about twice their area (about 6,000 um^2 more). At 0.13% of frequency per mV at the ends of the temperature range this adds about 0.11% in a mismatch sample, which drift_mismatch judges.

Slow start-up after the assist (startup_settle, attempt 1)
-----------------------------------------------------------

A start from zero at tt, code 28, with the assist releasing about 50 us after the bias lines rise, reached 121 kHz at 0.43 ms and then fell only slowly: 110.0 kHz at 0.8 ms, 105.4 kHz at 1.2 ms and 103.4 kHz at 1.6 ms (one 1.2 ms and one 1.6 ms run of the startup bench, and a 1.2 ms scratch run that saved the inner nodes). The bias currents settle over more than a millisecond: VBP rose from 0.90 to 0.92 V and VBN fell from 0.48 to 0.46 V between 0.4 and 1.2 ms (0.937 and 0.445 V locked), so VA was still 0.45 V at 1.2 ms against 0.35 V locked. A run without fll_curvature settled the same way, so the correction current is not the cause. The loop follows the falling branch current with a lag of about 5% in frequency. The amplifier's fold sinks put about 3,100 um^2 of gate on VBN, which the bias's diode drives with a few nanoamps, and the bias core itself takes milliseconds to settle to 0.1% in its own bench. The fix still to be tried is a faster bias line for the amplifier sinks (a local diode carrying the sink current), and a release of the assist that waits for the bias to settle. The row stays pending with this attempt recorded.

Slow start-up after the assist (startup_settle, attempt 2)
-----------------------------------------------------------

Scratch runs of the bias with every consumer but the ring, 3 ms from the 100 us ramp, showed that the amplifier alone held the core away from its final current. At tt the unit current was 3.40 nA at 1 ms and 2.64 nA at 3 ms against 2.49 nA final; without the amplifier it was within 1.2% from 1 ms. The core's own positive feedback slows a loaded line by about five, and the amplifier put about 3,400 um^2 of fold sink gate on VBN and 480 um^2 of tail gate on VBP. Two more units of diode on VBN only brought the error at 1 ms from 37% to 10%. Sinks on a local diode fed from VBP, with the tails left on VBP, still left it 3.5% high at 1 ms.

The amplifier now mirrors its tails and fold sinks from two local diodes, fed by a 3 nA copy on VBP, so the core carries only the feed. The feed alone charged the sinks' gates far too slowly. In a loop run at tt the sink line was still 30 mV low at 1 ms, the loop ran at 15 kHz, and it had not settled by 2.4 ms. The assist therefore ties both local lines to VBN and VBP until it releases, through a new port START on fll_assist and fll_ota, which fll_top connects. Each local line sits within a few millivolts of the core's line, so the open ties leak nothing that counts.

Loop runs with the ties settled at 1.16 ms at tt and 1.48 ms at ss_cold, but the frequency dipped to 29 and 12 kHz on the way. VBPC followed the supply up before the core ran and took 0.15 to 0.3 ms to come down through the follower's 1 nA sink, so the branch carried no current while the assist held S at the tap. A pull-down on VBPC now acts with the bias start-up (nsuc beside nsu). The core also starts several times above its final current, and the assist's unit timer sink, driven by that overshoot, released the assist 10 to 60 us after the core started. The sink is now a series stack of four units, which releases at 0.14 to 0.28 ms in the scratch runs (ff_hot to ss_cold).

With these changes a start from zero settles within 1% from 1.26 ms at tt (run build/su_tt, code 28, 100.247 kHz at 2.4 ms against 100.366 kHz trimmed), 1.16 ms at ff_hot (run build/su_ff_hot, code 59, 99.199 kHz in the last window) and 1.26 ms at ss_cold (run build/su_ss_cold, code 8, 99.176 kHz in the last window), all with `signoff sim` on commit f4cafda. The frequency now comes down from above without a dip, because the replica precharges INT at the core's start-up current and sits high when the assist releases. The two local diodes add about 6 nA, and the trim run at tt draws 251.6 nA (453 nW) against 246 nA in the CI run of commit 3cfa6e9. The bias bench still starts at every corner, with 2.09, 1.99 and 1.96 nA at tt, ss_cold and ff_hot. The amplifier bench (benches/ota.sp through a scratch configuration at the locked corners, runs build/ota0_tt and build/ota0_ff before, build/ota3_tt, build/ota3_ss and build/ota3_ff after) gives G_M 0.146, 0.147 and 0.168 uS at tt, ss_cold and ff_hot, 77.0 dB of gain and 77.9 dB of PSRR at tt, slews of 2.02 and 1.90 V/ms at tt and 1.61 and 1.52 V/ms at ss_cold, and a systematic offset of -0.034 mV at tt. Before, tt gave 0.144 uS, 76.6 dB, 77.5 dB, 1.85 and 1.86 V/ms and -0.035 mV. The amplifier's supply rises from 52.2 to 56.1 nA at tt. A first version fed the tail diode through a cascode on VBNC, which sits above the tail line at ss and -40 C, and its PSRR there read -10.5 dB (build/ota2_ss). The feed is now a plain stack. The start-up runs above were made before that change, which moves the tail current at ss_cold by about 1%, and were not repeated. The offset samples were not run with mismatch. The temperature, supply and step benches were not rerun either, so drift and loop stability with the local lines are not yet checked. The planted fault bias_startup_open still leaves the core off (0.002 nA at tt).

Supply sensitivity at ss_cold (supply_sensitivity, attempt 1)
-------------------------------------------------------------

In CI the supply bench at ss_cold read 99.209 kHz at 1.62 V and 99.741 kHz at 1.98 V at -40 C, 1.48 %/V against the limit of 1 %/V (0.60 %/V at tt and -0.32 %/V at ff_hot). Each point is the mean of 20 periods after a start near its own lock. The 1.98 V window's periods spread 1.2% rms, ten times the spread at tt, and its halves differed by 0.61%, so the lock test accepted it under its noise allowance. Over 0.36 V of supply, an error of 0.2% in either point is 0.55 %/V, so the figure lies within the method's own resolution. The fix to try is a window of 100 periods for the supply points, and a look at why the ring's periods spread so much at ss, -40 C and 1.98 V.

Supply sensitivity at ss_cold (supply_sensitivity, attempt 2)
-------------------------------------------------------------

The bench of attempt 1, rerun with ``signoff sim`` at ss_cold (run build/sup_ss), gave the CI figures again, 99.209 and 99.741 kHz and +1.48 %/V. Each run was then continued from its final state for 0.6 ms in a copy of its deck that also saved VCTRL, INT, S, VA, VB and the four bias lines. The 1.62 V run settled near 99.02 kHz, and the means of ten periods of the 1.98 V run moved between 98.15 and 99.40 kHz while INT moved by less than 3 mV. Neither window had settled, and the figure was one of the measurement. The bias lines stayed flat within 0.1 mV in both runs, and no slow oscillation of the loop was seen. Three causes were found in the bench.

The first is the start. At -40 C the start point's bias is off, so the 12-period prediction began with S near zero and set S 6% above its lock level (148.0 against 139.5 mV at 1.62 V, 160.3 against 151.5 mV at 1.98 V). Both runs started about 6% fast, and S took longer than the run to return. A 40-period prediction from the same start gives 140.0 and 151.8 mV.

The second is the time step. At 1.98 V the periods fell into two groups 0.23 us (2.3%) apart, with one period in three in the short group, which is the 1.2% rms spread of attempt 1. In a short cycle the delays of several ring stages shorten together. From the same state, 0.2 ms runs at ``reltol=1e-5`` or at trtol 7 instead of 10 had no short group (spread 0.27% and 0.2% against 1.1%), so the short cycles are the simulator's, most likely the ring's snap falling on the 100 ns step grid. At tt and 1.62 V with trtol 7, ten-period means still wandered by 0.5% at a 100 ns step. A 20 ns step brought the spread to 0.09% in 57 s for 0.2 ms, while ``reltol=1e-5`` at 100 ns still left two groups 40 ns apart and took 96 s. Spelling the default step 5e-08 and 1e-07 in place of 50n and 100n moved the 20-period trim windows by 0.11% at ss and 0.10% at tt (runs build/sup2_ss, build/sup3_ss, build/sup2_tt, build/sup3_tt), so the loop benches that keep the 100 ns step carry noise of about that size.

The third is settling. With the first two mended (run build/sup2_ss), the runs still started 1 to 3% fast and their windows after 0.4 ms moved 0.15% between halves, within the lock test's allowance of 0.22%. That run read +0.17 %/V at ss_cold and -0.33 %/V at tt (build/sup2_tt), and continued for 0.4 ms its ss_cold points settled at 99.01 and 99.06 kHz.

The circuit's own supply dependence at ss and -40 C was measured on the blocks, started from the locked states of build/sup_ss. Each branch source's current rises 8.4% from 1.62 to 1.98 V (44.6 to 48.4 nA), because the bias mirrors have no cascode, but this cancels in the frequency to first order. The curvature current rises 14.7%, which moves I_X/I from 0.980% to 1.036% (+0.16 %/V), and the amplifier's offset moves by -0.054 mV, which is +0.11 %/V of V_S. Together these predict about +0.27 %/V.

The supply points now start from a 40-period prediction, settle 0.6 ms, and run at a 20 ns step and trtol 7. With ``signoff sim`` the bench reads 99.005 kHz at 1.62 V and 99.119 kHz at 1.98 V at ss_cold, +0.32 %/V (run build/sup3_ss), 100.172 and 100.142 kHz at tt, -0.08 %/V (run build/sup3_tt), and 99.302 and 99.296 kHz at ff_hot, -0.02 %/V (run build/sup3_ff). The spread of the windows is 0.11 to 0.14% rms at ss_cold and tt and 0.22% at ff_hot. Over 0.36 V, an error of 0.05% in either point is 0.14 %/V, which is the resolution of these figures. The mended bench has not yet run in CI. In the whole loop the 20 ns step costs no more CPU per simulated millisecond (286 against 298 s at tt, both at trtol 7), but the longer settling brings the supply bench to about 1,190 s of deck time at ss_cold and at tt, against 914 s at ss_cold before. The circuit was not changed. The temperature bench still started its -40 C and 125 C runs from 12-period predictions at the 100 ns step when these figures were taken.

The bench that CI runs differs from the one of these figures. Every loop run now keeps its step under 20 ns at trtol 10: from the locked state of the tt trim, 0.3 ms at a 20 ns step scattered its last 20 periods by 0.17% against 0.31% at 100 ns, for 81 against 77 s of CPU, and the means differed by 0.014%. The supply points, like every start near lock, now take the bias lines from the branch alone, predict S at the trimmed code and start S for the clock phase of the loop's own operating point (sections below), and settle 0.25 ms.

Trim step measured across a temperature change
----------------------------------------------

In CI the step bench at ss_cold and ff_hot started its step from the state of the 27 C trim but ran at the corner's temperature, so the loop drifted to its -40 C or 125 C frequency while it stepped. It read 142% overshoot at ss_cold and 337% at ff_hot, figures of the bench, not of the loop. The bench now first locks at the corner's temperature from a start near lock and steps from that state. Run once outside CI with `signoff sim` after the fix, the overshoot is 7.8% at ss_cold and 12.7% at ff_hot.

CI over its CPU budget
----------------------

The CI run of this design took 56.5 minutes of wall time and 397.7 minutes of user CPU time on 8 cores, against the budget of 3.5 hours. Its 84 loop transients simulated 54.7 ms in 14,824 s (271 s per millisecond, one thread each on a shared machine). The rest, about 9,000 s, went mostly to the start points, branch predictions and ring control levels that every loop run at a new temperature or supply begins with, and to the block benches. Since then the ring control levels run one ring a deck, two levels where five shared one deck, because two free-running rings in one deck multiply the time points (121 s against about 9 s for the tt level), the branch prediction of a trim runs 24 periods in place of 40, a run starting near lock settles 0.25 ms in place of 0.4 ms, and a start-up runs 2.05 ms in place of 2.4 ms. Device bypass would save a quarter of a loop run but moved the locked mean by 0.25% (see the section Verification of the README), so it was not taken. Half of a loop run's time points fall in bursts of 3 to 40 ps steps at the clock generator's edges, and one middle node of its gap delay rang numerically; a 2 fF load on that node, or one L=20 device in place of the series pair, cut the time points of a 0.1 ms run by only 1 to 2%, so the clock generator was left as it is.

The CI run of commit 442bcc8, with those changes, the start and lock fixes of the sections below and the 20 ns step, took 43.0 minutes of wall time and 286.1 minutes of user CPU time, still over the budget. Its 118 loop transients simulated 56.4 ms in 15,542 s (276 s per millisecond), and the start points, predictions, ring levels and block benches took about 1,700 s. Of the 118 runs, 44 were continuations of windows that had not settled and 8 were code corrections: with the 20 ns step the lock test's allowance fell to about 0.1%, and 0.25 ms from a start 1 to 2% off left most trim windows still moving. The trim's first run now settles 0.35 ms, a continuation 0.15 ms, a start-up runs 2.05 ms, and later starts of a bench are corrected by its own locked run at 27 C. The loop's settling itself, about 0.3 ms to 10% of a step, sets what remains. The CI run of commit e813b09 with these took 37.2 minutes of wall time and 255.2 minutes of user CPU time: 99 loop runs, 51.8 ms, 13,748 s, of which 25 were continuations of windows that had not settled and 8 were code corrections. It is still over the budget, and the item stays in `signoff/pending`. A loop that settles faster (a higher crossover with the same phase margin) is the next step, because every start near lock waits for it.

The loop now crosses over 1.5 times higher, with C_INT cut from 10 to 6.7 pF and R_Z and the ripple capacitor scaled to keep the zero and the ripple pole, and the step bench at tt and ss_cold settles to 10% of a step in 0.20 and 0.18 ms against 0.34 and 0.26 ms (Design review, section Loop stability). A 5 pF integrator overshot by 14.4% at ss_cold and was not taken. The first trim run settles 0.25 ms, later starts 0.2 ms and a continuation 0.1 ms, the prediction includes the curvature current, and the loop runs take `reltol=3e-4` (README, section Verification). The CI run of commit bd673c1 with these took 200.0 minutes of user CPU time, on a machine shared with five other ngspice runs, and failed supply_sensitivity at ff_hot on a bad start (section below). The CI run of commit e33acae, which adds the current-sensing bias start-up and the prediction's clock buffer, took 256.5 minutes on a quiet machine, for 98 loop runs and 45.7 ms at 300 s per millisecond. The same 0.15 ms deck took about 235 s per millisecond with four decks on the machine, so the two CI figures differ by the load more than by the netlist. ff_hot's code corrections and continuations (27 of the 98 runs) and the mismatch samples' corrections and continuations take about a fifth of the time, and a code prediction from the bank's capacitance at the corner is the next step. The budget is still missed, and the item stays in `signoff/pending`. The branch prediction of that CI run at ff_hot, run by hand for 48 periods in place of 12 at the chosen code (decks derived from its trim folder), reads 101.32 kHz at code 57, where the loop ran at 101.44 kHz and the 12-period prediction had read 106.98 kHz, and 100.36 kHz at code 58. A settled prediction at the chosen code would thus have picked code 58 before any loop run. In the mismatch samples the predictions at the chosen code read 99.98 to 100.70 kHz where the loops ran at 98.72 to 101.02 kHz, because their decks draw other mismatch than the loop, so a longer prediction does not help there.

Near-lock start in the wrong part of the ripple
-----------------------------------------------

A loop run that started near lock at tt rose to 102.2 kHz (three-period mean) within 70 us and came back to within 0.3% of its lock only after about 0.35 ms, although S, VCTRL and the bias lines started within 1.6 mV of their locked values. Runs from the locked state with parts of it replaced by the operating point showed that the clock phase decides it (decks derived from the tt trim run of `signoff sim signoff/fll.toml trim --corner tt`, run by hand). The operating point starts at the beginning of PH1 with the bank charged to S, and S was held at its mean over a period. S ripples by 14 mV at lock, from 137.8 mV at the start of PH1 to 151.6 mV at the end of PH2, so the first phase carried S 7 mV too high. S now starts at the level for the start of the phase that is on at the operating point, computed from the mean and the bank's share of C + C_D. The first 0.5 ms of the trim run at tt (`signoff sim signoff/fll.toml trim --corner tt`, run build/t2) then stayed within 0.35% of 100.07 kHz, and the settling time before the window was cut from 0.4 to 0.25 ms.

Ring control level from two points at -40 C
-------------------------------------------

With one ring a deck, the control level was first interpolated on the logarithm of the frequency between the two levels that bracket 200 kHz. At tt and -40 C that set VCTRL at 0.681 V, where the ring alone runs at 205.8 kHz, so the -40 C run of the temperature bench (`signoff sim signoff/fll.toml temperature --corner tt`, run build/t3) started 5 to 7% fast. After 0.3 ms its window still fell by 0.81% between its halves, and the lock test passed it, because its noise allowance came from the rms spread of the periods, which the steady fall itself widened to 0.95%. The ring's frequency is nearly linear in its control level, so the level is now interpolated on the frequency itself (0.6736 V from the same two levels and 0.6759 V from three, where 0.674 V ran at 199.98 kHz), and the lock test takes the scatter of the periods about a straight line, which a steady drift does not widen.

Start point in a low-current state at -40 C
-------------------------------------------

The loop benches took the bias lines, the clock phase and the R_H tap from an operating point of the whole oscillator with the amplifier's output free. At tt and -40 C (temperature bench with `signoff sim`, run build/t4, and its decks rerun by hand with changes) that operating point had the bias core almost off (VBP 1.103 V and VBN 0.260 V against 0.794 and 0.505 V locked, the R_H tap at 0.6 mV), with and without the start-up assist held on and with node-set hints at the locked levels. The branch prediction then started S from 0.6 mV and overestimated the level of S at lock by about 4%, and the phase it reported (PH2) was not the phase of the loop's own operating point (PH1), so the -40 C run started 5% fast. The same operating point with S, VA, VB and the integrator held near lock, and the branch, bias and clock generator alone, both find the bias on. The start point is now taken from the branch alone and fails when the R_H tap is below 30 mV, and the phase comes from a 2 ns run of the loop's own operating point. At ss_cold and -40 C (temperature bench, run build/t5) the branch prediction, started with node-set hints at the start point's bias levels, still found the low state (VA at 2 mV), predicted S at lock as -7.5 mV, and the loop run that followed ran at less than half its frequency. The prediction and the loop runs now hold the bias lines at the start point's levels for their operating point, and a prediction with VA under 30 mV fails. That the whole oscillator has an operating point with the bias core almost off at -40 C is a second DC state that the bias start-up does not remove. It is listed as open in `signoff/pending`.

Bias core near off after a slow supply ramp
-------------------------------------------

The low-current operating point of the whole oscillator at -40 C is not a DC solution. Newton's method fails on the whole top, and ngspice then takes the last point of a 10 us transient as the operating point. That fallback also gives a core near off at tt and 27 C, and one above its current at tt and ff at 125 C, while at ff and 27 C Newton's method converges to the normal state (decks build/lowstate/op_*). Without the ring and the clock generator, Newton's method finds the normal state at tt and -40 C, and a sweep of VBP with every other node solved finds no other state at tt and ss at -40 C, at tt at 27 and 125 C, and at ff at 125 C, with the amplifier's start-up ties open or closed (decks build/lowstate/cut_* and core_*).

The near-off region still traps the core. Above its normal level, VBP is pulled back by only 2 to 7 pA at -40 C, no more than ngspice's gmin, and the start-up is off there, because a core at a few picoamperes already holds gs within about 0.35 V of VBP, or above it during a slow ramp. From the fallback's state, the core without the ring comes up after 79 ms at tt and 94 ms at ss, and after 0.87 s and 0.98 s with gmin at 1e-15 (decks build/lowstate/slow_*_m40_long*). A 100 ms supply ramp at -40 C leaves the core near off 100 ms after the supply has settled, at tt and at ss (VBP 1.02 and 0.89 V against 0.79 and 0.60 V, with START still high), and after a 10 ms ramp at tt it needs 5 ms more. Ramps of 1 us to 1 ms come up within the ramp. Supply dips at tt and -40 C to 0 to 1.2 V, for 10 us or 1 ms, all recover, but up to 9.7 ms after the supply returns (0.3 V for 1 ms). While START is high, the ties hang the fold sinks' gates on VBN and slow the escape about six times, but with them open the core still needs 151 ms. Tying the start-up pfet's well to its source shortened the escape at tt to 0.32 s, left it unchanged at ss, and raised the supply current at ff and 125 C from 181 to 216 nA, so it was dropped. The start-up has to sense the core's current instead of gs against VBP, and that change is still open.

Bias start-up that senses the core's current
--------------------------------------------

The bias bench now loads the core as fll_top does during a start: the amplifier with its START ties and local lines, the assist with the timer that drives START, and the branch sources and the curvature correction into fixed levels. It also starts from a 10 ms ramp at -40 C, and it prints a 100 ms ramp at -40 C as a figure of its own (reference_ramp_100ms_cold_na). With the start-up that compared gs with VBP it read 0.037, 0.042 and 0.097 nA at tt, ss_cold and ff_hot (runs build/bench0_tt, build/bench0_ss_cold and build/bench0_ff_hot). The 10 ms ramp left 0.36 nA at tt and 27 C, and the 100 ms ramp at -40 C left 0.025, 0.025 and 0.008 nA.

The start-up now senses the core's current. A unit nfet at VBN, in series with a switch at gs, holds node RUN low against the current of a stack of eight native devices with their gates at VSS, mirrored one to one. The stack draws about 6 pA at 27 C and 0.2 nA at ff and 125 C, and once the core runs the sense carries only that. While RUN is high, nsu pulls VBP down to an lvt threshold above VSS. A 72 fF capacitor from VDD lifts RUN whenever the supply rises, so a start from zero or a return from a dip to 0.9 V or lower trips the kick unless the sense still holds RUN down, and the kick lets go only after the sense has drawn about 0.1 pC out of it and the gates on RUN. The kick must hold that long, because a kick released at the first picoamperes of the sense would leave the core in the same slow climb. Two earlier versions failed. With VBP pulled to VSS at ss and -40 C, pmb fell into triode and the kick never let go (970 nA in the bias bench at ss_cold, run build/b1_ss_cold). A hold fed by a copy of the kick current latched in the operating point of any deck that sets the bias lines with ``.ic``, so the branch prediction of the loop benches started with the kick on (hand deck build/su/pred_hold.sp, the startup bench's prediction at tt with that version).

Once the core runs, RUN sits within 2.3 mV of VSS and k within 0.2 uV at tt, ss and ff, at -40, 27 and 125 C and at 1.62 and 1.98 V, and the kick lets go 85 to 277 us after the start of a 100 us ramp (hand decks build/su/st_*). The bias draws 7.474 nA at tt against 7.452 nA before. The old start-up pulled VBP up at 125 C through psu, so the unit current there is now 1.3 to 2.3% higher at the three processes, and within 0.15% of its old value at -40 and 27 C (hand decks build/su/st_* and build/su/stold_*).

With `signoff sim` on the final netlist, the bias bench reads 2.100, 2.104 and 1.978 nA at tt, ss_cold and ff_hot (runs build/bias_tt, build/bias_ss_cold and build/bias_ff_hot), with 2.100, 2.145 and 1.976 nA after the 100 ms ramp at -40 C. At the crossings it reads 2.111, 1.976, 2.100 and 2.100 nA at ss_hot, ff_cold, tt_res_high and tt_res_low (run build/crossings_bias). The planted fault bias_startup_open now moves the drain of the new nsu, and in a patched copy every start stays off (0.0019 to 0.0024 nA at the three corners).

Hand decks of the oscillator without the ring, built on the decks of the previous section, check the escape (build/escape). From the near-off state at tt and 27 C, from the same state run at 125 C at tt and ff, and from the near-off state at tt and -40 C run at ff, the kick lets go within 2 to 43 us, with the amplifier's ties closed or open, and the lines stand at their final levels 1 ms later. Ramps of 100 us to 100 ms at -40 C at tt and ss, and dips at tt and -40 C to 0 to 1.2 V for 10 us or 1 ms, leave VBP within 3.3 mV of its final level 0.5 to 1 ms after the supply settles.

A near-off state at -40 C with a steady supply is not escaped. There the sense carries about 0.1 pA, as much as the native stack (0.11 pA at tt and 0.03 pA at ss with gmin at 1e-15). With gmin at 1e-12 the junction conductances lift RUN, and the kick starts at once and lets go within 6 to 93 us. With gmin at 1e-15, RUN stays low and the core is still near off after 20 ms at tt and ss, with the ties closed or open. No fixed pull-up can cover both ends, because the native current falls by about 6,600 from ff and 125 C to ss and -40 C (hand decks build/su/natg_*). With RUN forced low in a near-off state, the kick fired after 13 ms at tt and 27 C, and at 125 C the core came up by itself after 2 to 4 ms at tt and ff, before the native current had lifted RUN. RUN is low only after the core has run, and every dip and ramp that was run lifted it again through the capacitor, so reaching that state needs the core to fall near off without a supply dip deep enough to trip the kick on its return. No such sequence is known, but none was searched for.

With `signoff sim` the startup bench settles within 1% after 1.165, 1.323 and 0.933 ms at tt, ss_cold and ff_hot (runs build/startup_tt, build/startup_ss_cold and build/startup_ff_hot, codes 28, 8 and 58). The trim, temperature, supply and step benches were not run with the new start-up, so drift with it is not checked, and no mismatch sample was run.

State files lost in a folder with capitals
------------------------------------------

`.ci/run` on a clone in a `mktemp -d` folder (commit 6eef44c) failed every loop bench with "state file ... trim_28.ic is missing". ngspice's `wrnodev` writes its file under its argument in lower case, so a path with capitals (`/tmp/tmp.PxvbTxZhIz/...`) pointed at a folder that does not exist, while `wrdata` kept the case. Earlier CI runs used clones in lower-case folders and never met it. ngspice now runs in the deck's own folder, and `wrnodev` gets a lower-case file name alone.

Trim step at ss hot
-------------------

At the ss hot crossing (ss, 1.62 V, 125 C, resistors and capacitors low) the bank bench measured a largest step of 1.243% between codes 31 and 32, and 1.201% between codes 23 and 24 (run build/crossings/trim_curve-ss_hot). Every code that closes a switch there added 1.0 to 1.05 fF less than its cells, because an off switch of L=1 um carries about 1 fF on its drain at 125 C in the kit's model, in series with its open group. The carry from code 31 to 32 opens nine switches and closes one, so it gained about eight of those. Switches of L=2 um made it worse (1.597%) and shorter ones better (1.187% at 0.5 um), in the bank bench at ss hot (runs build/exp/build/l2-ss_hot and build/exp/build/L0.5-ss_hot). The trim switches are now of minimum length, and the largest step is 1.136 to 1.149% at the three locked corners and the four crossings (run build/bank-switch).

Supply sensitivity at ff_hot after the faster loop
--------------------------------------------------

In the CI run of commit bd673c1 the supply bench at ff_hot read 100.291 kHz at 1.62 V and 99.899 kHz at 1.98 V at 125 C, -1.088 %/V against the limit of 1 %/V. The 1.98 V point was a measurement. Its branch prediction reported VB - VA settling to -78.6 mV and a lock near 49.7 kHz at code 58, because the clock generator in that deck passed every edge of the bench's 200 kHz source, so the branch was clocked at twice the rate and S kept falling. The level of S taken from it was 6% low (156 against 165.5 mV in the locked window), the loop started 2.6% slow, and after the 0.2 ms of settling its window still rose by 0.26% between halves, inside the lock test's allowance of 0.36% at that period scatter. The same prediction had failed in the CI run of commit e813b09 (-79.7 mV), where the slower loop's window missed the allowance and was continued. The prediction now drives the clock generator through two inverters of the ring's output size.

Divider at ff with a bench clock
--------------------------------

Driven by a 200 kHz pulse with 5 ns edges through 1 kOhm, the clock generator at ff, 1.98 V and 125 C toggles CLK on every RCLK edge instead of every second one (clock generator bench through a scratch configuration, run build/ck, with CLK rising at 22.0 and 27.0 us). Edges of 30 ns and a temperature of 85 C fail the same way, and so does one minimum inverter between the source and RCLK. Two minimum inverters, whose output edge is far sharper, make it divide (decks run by hand from the same folder). In the oscillator RCLK comes from the ring's snap stage and output inverter, and every loop run at ff_hot in CI locked with the ring near 200 kHz and CLK near 100 kHz. How much edge rate the divider needs at ff was not measured, so its margin is listed in `signoff/pending`.

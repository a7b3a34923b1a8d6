* fll_ota integrator OTA
.subckt fll_ota VDD VSS VBP VBPC VBN VBNC INP INN OUT INT START

* split tail
Xtaila sa tail VDD VDD sky130_fd_pr__pfet_01v8 w=12 nf=12 l=20 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ four times the tail diode, 12 nA
Xtailb sb tail VDD VDD sky130_fd_pr__pfet_01v8 w=12 nf=12 l=20 ad=3.48 as=3.48 pd=30.96 ps=30.96  $ matches taila

* degenerated input pair
* A poly resistor between the split tails sets G_M, so the pair can be a plain pfet with its
* well at its own source. A diode in series with an lvt pair is avoided because the lvt pfet
* has nearly twice the mismatch, and its diode drops only about 50 mV at ff and 125 C.
Xina fa INP sa sa sky130_fd_pr__pfet_01v8 w=40 nf=4 l=20 ad=11.6 as=11.6 pd=82.32 ps=82.32  $ 800 um2 for offset
Xinb fb INN sb sb sky130_fd_pr__pfet_01v8 w=40 nf=4 l=20 ad=11.6 as=11.6 pd=82.32 ps=82.32  $ matches ina
Xdegen1 sa sdeg VSS sky130_fd_pr__res_high_po w=0.35 l=2150  $ half of 4.3 MOhm between the split tails, sets G_M near 0.14 uS
Xdegen2 sdeg sb VSS sky130_fd_pr__res_high_po w=0.35 l=2150  $ other half

* local bias lines
* The tails and the fold sinks mirror two local diodes, and only a 3 nA feed hangs on VBP.
* Their 4,000 um2 of gate on the core's lines held the bias current more than a
* millisecond from its final value after a start, and the loop ran fast until it settled.
Xfeed feedmid VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 nf=3 l=20 ad=0.87 as=0.87 pd=7.74 ps=7.74  $ three tail fingers, about 3 nA
Xfeedcas sink VBPC feedmid VDD sky130_fd_pr__pfet_01v8 w=3 nf=3 l=2 ad=0.87 as=0.87 pd=7.74 ps=7.74  $ cascode, keeps the feed off the supply
Xsinkdiode1 sinkmid sink VSS VSS sky130_fd_pr__nfet_01v8 w=5 nf=5 l=20 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ five sink fingers, sinks at 8.4 times the feed
Xsinkdiode2 sink sink sinkmid VSS sky130_fd_pr__nfet_01v8 w=5 nf=5 l=20 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ series half, as in the sinks
Xtailfeed1 tailfeedmid sink VSS VSS sky130_fd_pr__nfet_01v8 w=5 nf=5 l=20 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ copy of the sink diode, the feed current again
Xtailfeed2 tail sink tailfeedmid VSS sky130_fd_pr__nfet_01v8 w=5 nf=5 l=20 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ series half, uncascoded because VBNC sits above the tail line at ss and -40 C
Xtaildiode tail tail VDD VDD sky130_fd_pr__pfet_01v8 w=3 nf=3 l=20 ad=0.87 as=0.87 pd=7.74 ps=7.74  $ three tail fingers, the current density of the core's VBP diode

* start-up ties
* A 3 nA feed would take more than a millisecond to charge the sinks' gates from zero, so
* the assist ties both local lines to the core's lines until it releases. Each line sits
* within a few millivolts of the core's line, so the open switches leak nothing that counts.
Xsinktie sink START VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch, charges a few pF in microseconds
Xtailtie tail START VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as sinktie

* fold sinks, two devices in series
* Each sink is a stack of 1680 um2, because its current mismatch, referred through
* the degenerated G_M, is the largest part of the offset.
Xsinka1 fa1 sink VSS VSS sky130_fd_pr__nfet_01v8 w=42 nf=42 l=20 ad=12.18 as=12.18 pd=108.36 ps=108.36  $ 25 nA with sinka2, about twice the tail
Xsinka2 fa sink fa1 VSS sky130_fd_pr__nfet_01v8 w=42 nf=42 l=20 ad=12.18 as=12.18 pd=108.36 ps=108.36  $ series half of sinka
Xsinkb1 fb1 sink VSS VSS sky130_fd_pr__nfet_01v8 w=42 nf=42 l=20 ad=12.18 as=12.18 pd=108.36 ps=108.36  $ matches sinka
Xsinkb2 fb sink fb1 VSS sky130_fd_pr__nfet_01v8 w=42 nf=42 l=20 ad=12.18 as=12.18 pd=108.36 ps=108.36  $ series half of sinkb

* folding cascodes
Xcasna xa VBNC fa VSS sky130_fd_pr__nfet_01v8 w=5 nf=5 l=2 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ 5 units, the balanced branch current
Xcasnb OUT VBNC fb VSS sky130_fd_pr__nfet_01v8 w=5 nf=5 l=2 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ matches casna

* top mirror, low-voltage cascode
Xtopa pa xa VDD VDD sky130_fd_pr__pfet_01v8 w=80 nf=4 l=20 ad=23.2 as=23.2 pd=162.32 ps=162.32  $ 1600 um2 for offset, free of the VBP convention
Xtopb pb xa VDD VDD sky130_fd_pr__pfet_01v8 w=80 nf=4 l=20 ad=23.2 as=23.2 pd=162.32 ps=162.32  $ matches topa
Xcaspa xa VBPC pa VDD sky130_fd_pr__pfet_01v8 w=5 nf=5 l=2 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ 5 units, the balanced branch current
Xcaspb OUT VBPC pb VDD sky130_fd_pr__pfet_01v8 w=5 nf=5 l=2 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ matches caspa

* integrator and stabilising zero
Xzero1 OUT zmid VSS sky130_fd_pr__res_high_po w=0.35 l=9000  $ half of R_Z, 18 MOhm in all, zero near 1.3 kHz with C_INT
Xzero2 zmid INT VSS sky130_fd_pr__res_high_po w=0.35 l=9000  $ other half of R_Z
Xint1 INT VSS sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5  $ one fifth of C_INT, 6.7 pF in all, crossover near 1.8 kHz at tt
Xint2 INT VSS sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5  $ C_INT
Xint3 INT VSS sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5  $ C_INT
Xint4 INT VSS sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5  $ C_INT
Xint5 INT VSS sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5  $ C_INT

* ripple filter
Xripple OUT VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 0.67 pF, pole near 13 kHz with the zero resistor
.ends fll_ota

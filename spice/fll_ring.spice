* fll ring oscillator
.subckt fll_ring VDD VSS VCTRL RCLK

* control voltage to current
* W=1 L=1 keeps the gate load on C_INT small and the device in weak inversion
xvi bias_p VCTRL degen VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degeneration
* About 62 MOhm at minimum width (62,000 um of 0.35 um poly, 21,700 um2 of body) drops about 0.25 V
* at 200 kHz, which holds K_V near 3 per volt.
xdeg1 degen deg1 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg2 deg1 deg2 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg3 deg2 deg3 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg4 deg3 deg4 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg5 deg4 deg5 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg6 deg5 deg6 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg7 deg6 deg7 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg8 deg7 deg8 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg9 deg8 deg9 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg10 deg9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6200

* bias mirrors
* The diode is W=1 L=8 and the NMOS branch W=1 L=16, so that branch runs near half the reference.
* Narrow starving devices carry about 2.5 times their W/L share in weak inversion.
xpd bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring stages
* Starving devices at W=0.42 L=6 carry about 1.6 times the reference. Inverters are minimum size
* because the node charge sets the current, except that every PMOS takes L=0.35: at L=0.15 it
* leaks about 7 nA at ff and 125 C, more than the starving current.
xps1 top1 bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1 n1 n5 top1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni1 n1 n5 bot1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns1 bot1 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xps2 top2 bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2 n2 n1 top2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni2 n2 n1 bot2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns2 bot2 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xps3 top3 bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi3 n3 n2 top3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni3 n3 n2 bot3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns3 bot3 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xps4 top4 bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi4 n4 n3 top4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni4 n4 n3 bot4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns4 bot4 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xps5 top5 bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi5 n5 n4 top5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni5 n5 n4 bot5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns5 bot5 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* Each tap has a starved Schmitt stage. The side that opposes the slow ring edge is held to the
* bias current until a feedback inverter, itself starved to trip near the rail that the output leaves,
* turns on the bypass device, so the edge snaps without crowbar current. Its starving devices
* copy a ring stage. Weaker ones leave the snap too late and the gates after it draw crowbar current.
xpbsa ptopa bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbfa ptopa fbpa VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbia snap_a n5 ptopa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbia snap_a n5 nbota VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbfa nbota fbna VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbsa nbota bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfna fbna snap_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfna fbna snap_a fnbota VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfsa fnbota bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfsa fptopa bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfpa fbpa snap_a fptopa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfpa fbpa snap_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xpbsb ptopb bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbfb ptopb fbpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbib snap_b n2 ptopb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbib snap_b n2 nbotb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbfb nbotb fbnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbsb nbotb bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfnb fbnb snap_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfnb fbnb snap_b fnbotb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfsb fnbotb bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfsb fptopb bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfpb fbpb snap_b fptopb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfpb fbpb snap_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RCLK pulse
* Both taps see the same falling edge two stages apart, so RCLK is high for exactly two stage delays
* (a fifth of the period) at every corner. The clock generator blanks both phases while RCLK is high.
xpinv late snap_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xninv late snap_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpna pulse_b snap_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnb pulse_b late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnna pulse_b snap_a nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnnb nand_mid late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpout RCLK pulse_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnout RCLK pulse_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fll_ring

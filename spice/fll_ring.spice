* fll ring oscillator
.subckt fll_ring VDD VSS VCTRL RCLK

* control voltage to current
* W=1 L=1 keeps the gate load on C_INT small and the device in weak inversion
xvi bias_p VCTRL degen VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degeneration
* About 40 MOhm at minimum width drops about 0.2 V at 200 kHz (0.28 V at ff and 125 C). The source
* follows VCTRL with a gain near 0.7, so K_V = 0.7/(I R) stays between 2 and 6 at every corner.
xdeg1 degen deg1 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg2 deg1 deg2 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg3 deg2 deg3 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg4 deg3 deg4 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg5 deg4 deg5 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg6 deg5 deg6 VSS sky130_fd_pr__res_high_po w=0.35 l=6200
xdeg7 deg6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6200

* bias mirrors
xpd bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference diode
xpm bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the reference
xnd bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS diode, same L as the copy

* ring stages
* Starving devices at W=0.42 L=6 carry about 1.6 times the reference. Inverter PMOS take L=0.35
* for a balanced trip point.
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
xpb5 top5 snap_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi5 n5 n4 top5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni5 n5 n4 bot5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns5 bot5 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb5 bot5 snap_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* snap feedback
* Each feedback inverter is strong on one side and starved on the other, so it trips close to the
* rail that n5 leaves and turns on the bypass across the starving device of stage 5. The strong and
* bypass devices are minimum size, the starving ones copy a ring stage.
xpfn snap_n n5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfn snap_n n5 fnbot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfs fnbot bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfs fptop bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfp snap_p n5 fptop VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfp snap_p n5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* Minimum size, because n5 already has fast edges and RCLK drives only the divider gates.
xpo RCLK n5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno RCLK n5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fll_ring

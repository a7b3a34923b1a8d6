* fll clock generator
.subckt fll_clockgen VDD VSS RCLK PH1 PH2 CLK

* divider
* True single-phase-clock flip-flop with q_b fed back to D, so it toggles on every rising RCLK
* edge from any power-up state and needs no second clock phase that could overlap. Its nodes
* are dynamic for at most half an RCLK period. A static latch was used first, but a rejected time
* step could flip its bistable nodes in simulation and the divider then toggled on wrong edges.
xdp1 d_top q_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a few gates
xdp2 sample RCLK d_top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a few gates
xdn1 sample q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a few gates
xdp3 evaluate RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow precharge, after the output stage has let go on a falling RCLK
xdn2 evaluate sample evaluate_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a few gates
xdn3 evaluate_low RCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a few gates
xdp4 q_b evaluate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a few gates
xdn4 q_b RCLK output_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so q_b dips little before evaluate falls
xdn5 output_low evaluate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, as xdn4
xqp q q_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a few gates
xqn q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a few gates

* phase 1
* Minimum gate and reset devices. The driver PMOS is twice as wide to match the NMOS edge.
xpe1 ph1_b q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw1 ph1_b delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so crowbar on the slow input stays small
xne1 ph1_b q and1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw1 and1 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so crowbar on the slow input stays small
xpd1 PH1 ph1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 130 fF of switch gates
xnd1 PH1 ph1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr1 delay1 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Long PMOS in series (L=16 and L=12) pull delay1 up slowly, which sets the gap.
xpr11 stack1_1 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr12 delay1 PH1 stack1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2
* Minimum gate and reset devices. The driver PMOS is twice as wide to match the NMOS edge.
xpe2 ph2_b q_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw2 ph2_b delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so crowbar on the slow input stays small
xne2 ph2_b q_b and2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw2 and2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so crowbar on the slow input stays small
xpd2 PH2 ph2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 130 fF of switch gates
xnd2 PH2 ph2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2 delay2 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Long PMOS in series (L=16 and L=12) pull delay2 up slowly, which sets the gap.
xpr21 stack2_1 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr22 delay2 PH2 stack2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
xpo CLK q_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 50 fF outside
xno CLK q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fll_clockgen

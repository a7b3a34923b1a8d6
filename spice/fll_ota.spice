* fll_ota integrator OTA
.subckt fll_ota VDD VSS VBP VBPC VBN VBNC INP INN OUT

* A folded cascode cannot slew 10 pF at 2 V/ms within 40 nA, because its fold sinks must
* carry the tail current again. The pair currents are therefore folded into NMOS diodes
* and mirrored 1:1 to a cascoded output (current-mirror OTA), so the full 20 nA tail
* reaches OUT for 40 nA in all. A diode in series with each input widens the linear
* range by about 3, which brings G_M down to about 0.09 uS at that tail current.

* tail
Xtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 nf=8 l=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ eight unit fingers, 20 nA

* degenerated input pair, INN side feeds the sourcing mirror
Xdga sa sa tail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 400 um2 for offset, lvt for headroom at 1.62 V
Xina da INN sa sa sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 400 um2 for offset, own well at its source for headroom at ss and -40 C
Xdgb sb sb tail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches dga
Xinb db INP sb sb sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches ina

* NMOS diodes and their copies
Xnda da da VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 400 um2 for offset
Xnma nma da VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1:1 copy of nda
Xndb db db VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 400 um2 for offset
Xnmb nmb db VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1:1 copy of ndb
Xnca gp VBNC nma VSS sky130_fd_pr__nfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ four unit fingers for 10 nA
Xncb OUT VBNC nmb VSS sky130_fd_pr__nfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ four unit fingers for 10 nA

* PMOS mirror, low-voltage cascode
Xpma pma gp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 400 um2 for offset
Xpca gp VBPC pma VDD sky130_fd_pr__pfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ four unit fingers for 10 nA
Xpmo pmo gp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1:1 copy of pma
Xpco OUT VBPC pmo VDD sky130_fd_pr__pfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=10.32 ps=10.32  $ four unit fingers for 10 nA

* integrator capacitor
* 10.9 pF, so that the loop time constant C_INT/(K_V G_M V_S) is near 0.2 ms with G_M near
* 0.1 uS and K_V from 3 to 5 per volt. 6.5 pF left the loop crossing over near the pole of
* node S, and it rang. A 0.2 V error still slews it at about 1.8 V/ms.
Xc1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33
Xc2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33
Xc3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33
Xc4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33
Xc5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33
.ends fll_ota

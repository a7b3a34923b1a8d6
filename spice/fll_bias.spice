* fll_bias nanoamp reference
.subckt fll_bias VDD VSS VBP VBPC VBN VBNC

* Self-cascode reference after Camacho-Galeano: x sits U_T ln 8 above VSS, and the
* moderately inverted bottom stack nb fixes the current at about 2.7 times the specific
* current of the top stack nt. A poly resistor of about 30 MOhm would cost 90k squares.

* mirror, three branches of two unit pfets in series, I_UNIT/2 each
Xpma1 pma VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit device, so VBP holds the convention
Xpma2 gs VBP pma VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series copy halves the branch current
Xpmb1 pmb VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit device, so VBP holds the convention
Xpmb2 VBN VBP pmb VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series copy halves the branch current
Xpmc1 pmc VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit device, so VBP holds the convention
Xpmc2 VBP VBP pmc VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series copy halves the branch current

* PTAT pair
Xnd1 nd VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units in series at I_UNIT/2: a unit at VBN carries I_UNIT
Xnd2 VBN VBN nd VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnp1 np VBN x VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ eight times the diode pair: U_T ln 8 at x
Xnp2 VBP VBN np VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* self-cascode, bottom stack carries both branches
* 18 narrow devices per stack bring the specific current to about 1 nA (tt, 27 C).
* W=0.42 L=20 is avoided because its ss model bin has a negative pclm.
Xnb1 sb1 gs VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb2 sb2 gs sb1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb3 sb3 gs sb2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb4 sb4 gs sb3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb5 sb5 gs sb4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb6 sb6 gs sb5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb7 sb7 gs sb6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb8 sb8 gs sb7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb9 sb9 gs sb8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb10 sb10 gs sb9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb11 sb11 gs sb10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb12 sb12 gs sb11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb13 sb13 gs sb12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb14 sb14 gs sb13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb15 sb15 gs sb14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb16 sb16 gs sb15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb17 sb17 gs sb16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb18 x gs sb17 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt1 st1 gs x VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt2 st2 gs st1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt3 st3 gs st2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt4 st4 gs st3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt5 st5 gs st4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt6 st6 gs st5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt7 st7 gs st6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt8 st8 gs st7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt9 st9 gs st8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt10 st10 gs st9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt11 st11 gs st10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt12 st12 gs st11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt13 st13 gs st12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt14 st14 gs st13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt15 st15 gs st14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt16 st16 gs st15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt17 st17 gs st16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnt18 gs gs st17 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NMOS cascode gate
* The lvt diode gives the unit sink 0.22 to 0.38 V across the corners. Its VGS falls
* with temperature about as fast as the saturation margin needs.
Xpn1 pn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ I_UNIT/2 source, as the mirror branches
Xpn2 VBNC VBP pn VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnc1 VBNC VBNC nc VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica of the consumers' W=1 L=2 cascode
Xnc2 nc nc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt diode, twice a unit to keep 0.2 to 0.38 V across the unit sink

* PMOS cascode gate
* A weak-inversion pfet diode cannot drop VBPC far enough below VBP, so an lvt nfet
* follower shifts VBP down by its VGS, giving the unit source 0.24 to 0.38 V.
Xnf VDD VBP VBPC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide lvt follower, low VGS at I_UNIT/4
Xnfs1 VBPC VBN fs1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four units in series, about I_UNIT/4
Xnfs2 fs1 VBN fs2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnfs3 fs2 VBN fs3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnfs4 fs3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* Node k follows VDD through the capacitor and the leakage of psu while the core is off,
* and nsu then pulls VBP down. Once VBN rises nk holds k near VSS, so only leakage remains.
Xcsu VDD k sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ about 0.1 pF, lifts k on fast and slow ramps
Xpsu k VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ off device, its leakage holds k up in DC
Xnk k VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit sink, far above the leakage of psu
Xnsu VBP k VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, its leakage adds little when k is low
.ends fll_bias

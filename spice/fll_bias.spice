* fll_bias nanoamp reference
.subckt fll_bias VDD VSS VBP VBPC VBN VBNC

* Self-cascode reference after Camacho-Galeano: the PTAT pair holds x about 3 U_T above
* VSS, and the moderately inverted bottom stack nb fixes the current at a few times the
* specific current of the top stack nt. A poly resistor of about 30 MOhm would cost 90k squares.

* mirror
Xpma gs VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit device, I_UNIT into the top stack
Xpmb VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice the unit length, about I_UNIT/2
Xpmc VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit diode, so VBP holds the convention

* PTAT pair
Xnd VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a unit at VBN carries about 1.1 I_UNIT, as the consumers expect
Xnp VBP VBN x VSS sky130_fd_pr__nfet_01v8 w=12.5 l=16 ad=3.625 as=3.625 pd=25.58 ps=25.58  $ a seventh of the current density of nd

* self-cascode, bottom stack carries both branches
* The kit's models stop at L=20. Thick-oxide devices have about half the specific current
* of 1.8 V ones, and with I_UNIT in the top branch four of them make a stack. Their
* W=0.42 L=20 bin is sound at ss, unlike the 1.8 V one, whose pclm turns negative there.
Xnb1 x gs sb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ thick oxide, half the specific current of 1.8 V devices, so four make the bottom stack
Xnb2 sb1 gs sb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bottom stack
Xnb3 sb2 gs sb3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bottom stack
Xnb4 sb3 gs VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bottom stack
Xnt1 gs gs st1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ top stack, same device as the bottom
Xnt2 st1 gs st2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ top stack
Xnt3 st2 gs st3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ top stack
Xnt4 st3 gs x VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ top stack

* NMOS cascode gate
* The lvt diode stacks on nd, so VBNC follows VBN and the unit sink keeps 0.22 to 0.39 V.
Xnc VBNC VBNC VBN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt at the consumers' cascode length, doubled width trims the margin

* PMOS cascode gate
* A weak-inversion pfet diode cannot drop VBPC far enough below VBP, so an lvt nfet
* follower shifts VBP down by its VGS, giving the unit source 0.25 to 0.38 V.
Xnf VDD VBP VBPC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide lvt follower, low VGS at 0.4 I_UNIT
Xnfs VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ longest length in the bins, 0.4 I_UNIT

* start-up
* A copy of the core's nfet current holds RUN low against a native stack of a few
* picoamperes at 27 C. While RUN is high, k is high and nsu pulls VBP down. The copy
* needs gs as well as VBN, so a VBN left high by a brown-out reads as off.
Xsenseguard run gs sense VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off while gs is low, whatever VBN holds
Xsense sense VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit sink, it carries only what the pull-up supplies

* native pull-up
* The gates sit at VSS, so the stack draws about 6 pA at 27 C and 0.2 nA at ff and 125 C,
* far under the copy once the core runs. Below 27 C it is too weak to lift RUN quickly,
* so a start relies on Xarm there.
Xnative1 pull VSS native1 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ longest native bin, eight in series
Xnative2 native1 VSS native2 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series stack
Xnative3 native2 VSS native3 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series stack
Xnative4 native3 VSS native4 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series stack
Xnative5 native4 VSS native5 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series stack
Xnative6 native5 VSS native6 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series stack
Xnative7 native6 VSS native7 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series stack
Xnative8 native7 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series stack
Xpulldiode pull pull VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit diode for the native current
Xpullmirror run pull VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one to one

* kick
* The kick lets go only once the copy has drawn about 0.1 pC out of Xarm and the gates
* on RUN, so it holds until VBN has caught up with VBP.
* A hold fed by the kick current latched whenever a deck held VBP in its operating point.
* The clamp keeps VBP an lvt threshold above VSS, which keeps pmb out of triode at ss and
* -40 C during the kick and limits the overshoot after it.
* nsuc pulls VBPC down with VBP, because the follower only lifts it and nfs takes
* several hundred microseconds to bring it down from the supply, starving the branch.
Xreleasep release run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits crowbar current while RUN moves
Xreleasen release run VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong, so RUN trips the kick a little above an nfet threshold
Xarm VDD run sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 72 fF, lifts RUN with the supply so a start or a deep dip trips the kick, and sets how long it holds
Xkickp k release VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, drives two gates
Xkickn k release VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as kickp
Xnsuc VBPC k VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as nsu
Xnsu VBP k clamp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, its leakage adds little when k is low
Xclamp clamp clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ short lvt diode, still leaves the kick several times the normal current at ss and -40 C
.ends fll_bias

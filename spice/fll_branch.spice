* fll_branch resistor and switched-capacitor branch
.subckt fll_branch VDD VSS VBP VBPC PH1 PH2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VA VB S TAP

* branch sources
xsource1 VDD VBP VBPC Q1 fll_branch_source
xsource2 VDD VBP VBPC Q2 fll_branch_source

* phase complements
* PH1B also keeps both sources loaded through the non-overlap gap, because it is PH1's own inverse.
* L=1 limits the crowbar current on slow clock edges.
mp1 PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mn1 PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp2 PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mn2 PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source swap
* NMOS switches, because VA and VB sit at 0.27 to 0.5 V. Minimum width for little charge.
mswap1a VA PH1 Q1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mswap1b VB PH1B Q1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mswap2b VB PH1 Q2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mswap2a VA PH1B Q2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* branch A resistor
* TAP sits 7/16 of the way up R_H, within about 7 mV of S at lock, and gives the start-up
* assist a level for S that tracks every corner.
xrh VA VSS VSS TAP fll_branch_rh

* branch B resistor
xrg VB S VSS fll_branch_rg

* hold capacitor
xhold1 S VSS fll_branch_hold
xhold2 S VSS fll_branch_hold
xhold3 S VSS fll_branch_hold

* switched-capacitor switches
* Each switch is a stack of two, because the stack cuts the subthreshold leakage out of S at 125 C.
mcharge1 S PH1 CHARGE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mcharge2 CHARGE PH1 T VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdump1 T PH2 DUMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdump2 DUMP PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch dummies
* Both dummies sit on T, because only the channel charge left on T is carried away from S.
* Each has half the channel area of its stack.
mdummy1 T PH1B T VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mdummy2 T PH2B T VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim complements
* Minimum inverters on static pins, so only their leakage remains.
mi0p TRIM0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mi0n TRIM0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mi1p TRIM1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mi1n TRIM1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mi2p TRIM2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mi2n TRIM2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mi3p TRIM3B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mi3n TRIM3B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mi5p TRIM5B TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mi5n TRIM5B TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* step growth decode
* Each AND is a pass nfet that hands the segment bit on while the trim bit is high, and a
* pull-down on the trim bit's complement. The high level is a threshold below VDD, which
* still turns a trim switch fully on at its grounded source. Every sub-capacitor keeps one
* switch of its own, because a series pair of switches would leave the first switch's
* channel on the bottom plate and add several fF to the step.
mpass0a GROW0A TRIM0 TRIM4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpull0a GROW0A TRIM0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpass0b GROW0B TRIM0 TRIM5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpull0b GROW0B TRIM0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpass1a GROW1A TRIM1 TRIM4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpull1a GROW1A TRIM1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpass1b GROW1B TRIM1 TRIM5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpull1b GROW1B TRIM1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpass2a GROW2A TRIM2 TRIM4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpull2a GROW2A TRIM2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpass2b GROW2B TRIM2 TRIM5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpull2b GROW2B TRIM2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpass3a GROW3A TRIM3 TRIM4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpull3a GROW3A TRIM3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpass3b GROW3B TRIM3 TRIM5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpull3b GROW3B TRIM3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpass_segment3 SEGMENT3 TRIM5 TRIM4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpull_segment3 SEGMENT3 TRIM5B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed bank, 88 cells
xminimum64 T VSS fll_branch_cells64
xminimum16 T VSS fll_branch_cells16
xminimum8 T VSS fll_branch_cells8

* segment offsets
* The third segment's offset is the sum of both others plus 6.4 cells.
xoffset1 T OFFSET1 fll_branch_cells16
xoffset2a T OFFSET2 fll_branch_cells32
xoffset2b T OFFSET2 fll_branch_cells2
xoffset2c T OFFSET2 fll_branch_cell
xoffset2d T OFFSET2 fll_branch_fifth
xoffset3a T OFFSET3 fll_branch_cells4
xoffset3b T OFFSET3 fll_branch_cells2
xoffset3c T OFFSET3 fll_branch_fifth
xoffset3d T OFFSET3 fll_branch_fifth
xswitch_offset1 OFFSET1 TRIM4 VSS VSS fll_branch_switch
xswitch_offset2 OFFSET2 TRIM5 VSS VSS fll_branch_switch
xswitch_offset3 OFFSET3 SEGMENT3 VSS VSS fll_branch_switch

* bit 0, steps of 1, 1.2, 1.4 and 1.6 cells
xbit0 T BIT0 fll_branch_cell
xbit0a T BIT0A fll_branch_fifth
xbit0b1 T BIT0B fll_branch_fifth
xbit0b2 T BIT0B fll_branch_fifth
xswitch_bit0 BIT0 TRIM0 VSS VSS fll_branch_switch
xswitch_bit0a BIT0A GROW0A VSS VSS fll_branch_switch
xswitch_bit0b BIT0B GROW0B VSS VSS fll_branch_switch

* bit 1
xbit1 T BIT1 fll_branch_cells2
xbit1a1 T BIT1A fll_branch_fifth
xbit1a2 T BIT1A fll_branch_fifth
xbit1b1 T BIT1B fll_branch_fifth
xbit1b2 T BIT1B fll_branch_fifth
xbit1b3 T BIT1B fll_branch_fifth
xbit1b4 T BIT1B fll_branch_fifth
xswitch_bit1 BIT1 TRIM1 VSS VSS fll_branch_switch
xswitch_bit1a BIT1A GROW1A VSS VSS fll_branch_switch
xswitch_bit1b BIT1B GROW1B VSS VSS fll_branch_switch

* bit 2
xbit2 T BIT2 fll_branch_cells4
xbit2a1 T BIT2A fll_branch_fifth
xbit2a2 T BIT2A fll_branch_fifth
xbit2a3 T BIT2A fll_branch_fifth
xbit2a4 T BIT2A fll_branch_fifth
xbit2b1 T BIT2B fll_branch_cell
xbit2b2 T BIT2B fll_branch_fifth
xbit2b3 T BIT2B fll_branch_fifth
xbit2b4 T BIT2B fll_branch_fifth
xswitch_bit2 BIT2 TRIM2 VSS VSS fll_branch_switch
xswitch_bit2a BIT2A GROW2A VSS VSS fll_branch_switch
xswitch_bit2b BIT2B GROW2B VSS VSS fll_branch_switch

* bit 3
xbit3 T BIT3 fll_branch_cells8
xbit3a1 T BIT3A fll_branch_cell
xbit3a2 T BIT3A fll_branch_fifth
xbit3a3 T BIT3A fll_branch_fifth
xbit3a4 T BIT3A fll_branch_fifth
xbit3b1 T BIT3B fll_branch_cells2
xbit3b2 T BIT3B fll_branch_cell
xbit3b3 T BIT3B fll_branch_fifth
xswitch_bit3 BIT3 TRIM3 VSS VSS fll_branch_switch
xswitch_bit3a BIT3A GROW3A VSS VSS fll_branch_switch
xswitch_bit3b BIT3B GROW3B VSS VSS fll_branch_switch
.ends fll_branch

* one source of 20 unit fingers
* One device of 20 fingers in place of 20 repeated units, because the swap
* cancels the pair's mismatch and the loop simulates much faster with fewer devices.
.subckt fll_branch_source VDD VBP VBPC OUT
xsource MID VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=20 ad=5.8 as=5.8 pd=49.8 ps=49.8
xcascode OUT VBPC MID VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=20 ad=5.8 as=5.8 pd=49.8 ps=49.8
.ends fll_branch_source


* R_H, 16 segments
* Segments stay long (1900 um) because the head resistance carries no temperature coefficient.
.subckt fll_branch_rh TOP BOTTOM SUB TAP
xsegment1 TOP N1 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment2 N1 N2 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment3 N2 N3 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment4 N3 N4 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment5 N4 N5 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment6 N5 N6 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment7 N6 N7 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment8 N7 N8 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment9 N8 TAP SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment10 TAP N10 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment11 N10 N11 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment12 N11 N12 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment13 N12 N13 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment14 N13 N14 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment15 N14 N15 SUB sky130_fd_pr__res_high_po w=1.41 l=1900
xsegment16 N15 BOTTOM SUB sky130_fd_pr__res_high_po w=1.41 l=1900
.ends fll_branch_rh

* R_G, 16 segments
* 16 x 5004 um sets R_G/R_H to 0.5835, where the drift at ss and ff is equal.
.subckt fll_branch_rg TOP BOTTOM SUB
xsegment1 TOP N1 SUB fll_branch_generic
xsegment2 N1 N2 SUB fll_branch_generic
xsegment3 N2 N3 SUB fll_branch_generic
xsegment4 N3 N4 SUB fll_branch_generic
xsegment5 N4 N5 SUB fll_branch_generic
xsegment6 N5 N6 SUB fll_branch_generic
xsegment7 N6 N7 SUB fll_branch_generic
xsegment8 N7 N8 SUB fll_branch_generic
xsegment9 N8 N9 SUB fll_branch_generic
xsegment10 N9 N10 SUB fll_branch_generic
xsegment11 N10 N11 SUB fll_branch_generic
xsegment12 N11 N12 SUB fll_branch_generic
xsegment13 N12 N13 SUB fll_branch_generic
xsegment14 N13 N14 SUB fll_branch_generic
xsegment15 N14 N15 SUB fll_branch_generic
xsegment16 N15 BOTTOM SUB fll_branch_generic
.ends fll_branch_rg

* generic poly segment
* The plain model has no body capacitance, so half of the segment's poly area is placed at each end.
.subckt fll_branch_generic TOP BOTTOM SUB
xbody TOP BOTTOM sky130_fd_pr__res_generic_po w=1 l=5004
xtop TOP SUB sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=2502
xbottom BOTTOM SUB sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=2502
.ends fll_branch_generic

* hold capacitor, 6 x 1.82 pF
.subckt fll_branch_hold TOP BOTTOM
xc1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends fll_branch_hold

* trim switch
* Minimum length, because an off switch of L=1 puts about 1 fF on its bottom plate at 125 C, and the
* carry from code 31 to 32 opens eight more switches than it closes (a 1.24% step in the bank bench
* at ss hot). At W=0.42 the off current at 125 C is about the same at either length (7 to 26 pA at
* 0.3 to 0.6 V, one switch at ss and ff).
.subckt fll_branch_switch DRAIN GATE SOURCE VSS
mswitch DRAIN GATE SOURCE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fll_branch_switch

* bank unit cell, 28.9 fF
.subckt fll_branch_cell TOP BOTTOM
xc TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
.ends fll_branch_cell

* fifth of a cell
* Five unit cells in series, so the fraction holds at both cap corners and at the edge corner.
.subckt fll_branch_fifth TOP BOTTOM
xc1 TOP N1 fll_branch_cell
xc2 N1 N2 fll_branch_cell
xc3 N2 N3 fll_branch_cell
xc4 N3 N4 fll_branch_cell
xc5 N4 BOTTOM fll_branch_cell
.ends fll_branch_fifth

* cell groups
.subckt fll_branch_cells2 TOP BOTTOM
xc1 TOP BOTTOM fll_branch_cell
xc2 TOP BOTTOM fll_branch_cell
.ends fll_branch_cells2

.subckt fll_branch_cells4 TOP BOTTOM
xc1 TOP BOTTOM fll_branch_cells2
xc2 TOP BOTTOM fll_branch_cells2
.ends fll_branch_cells4

.subckt fll_branch_cells8 TOP BOTTOM
xc1 TOP BOTTOM fll_branch_cells4
xc2 TOP BOTTOM fll_branch_cells4
.ends fll_branch_cells8

.subckt fll_branch_cells16 TOP BOTTOM
xc1 TOP BOTTOM fll_branch_cells8
xc2 TOP BOTTOM fll_branch_cells8
.ends fll_branch_cells16

.subckt fll_branch_cells32 TOP BOTTOM
xc1 TOP BOTTOM fll_branch_cells16
xc2 TOP BOTTOM fll_branch_cells16
.ends fll_branch_cells32

.subckt fll_branch_cells64 TOP BOTTOM
xc1 TOP BOTTOM fll_branch_cells32
xc2 TOP BOTTOM fll_branch_cells32
.ends fll_branch_cells64
